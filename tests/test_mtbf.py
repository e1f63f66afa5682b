import numpy as np
import pytest

from qdll import mtbf

PS = 1e-12
FS = 1e-15
FAST = 312.5 * PS


# WINDOW

def test_window_at_known_answer():
    # resolution delay = intercept - tau * ln(offset) equals TIME at offset exp((intercept - time) / tau)
    tau = 4 * PS
    time = 100 * PS
    sides = [(time + tau * np.log(2 * FS), tau), (time + tau * np.log(3 * FS), tau)]
    assert mtbf.window_at(sides, time) == pytest.approx(5 * FS, rel=1e-9)
    assert mtbf.window_at(sides, time + tau) == pytest.approx(5 * FS / np.e, rel=1e-9)


def test_window_at_refuses_no_sides_or_a_bad_tau():
    with pytest.raises(mtbf.MtbfError):
        mtbf.window_at([], 0.0)
    with pytest.raises(mtbf.MtbfError):
        mtbf.window_at([(1e-12, -4 * PS)], 0.0)


# MTBF

def hand_case(tau_detector=5 * PS, tau_flop=5 * PS, window=2 * FS):
    intervals = [(100 * PS, tau_detector), (300 * PS, tau_flop)]
    return mtbf.failure_log(window, 1.5 * PS, 4, intervals)


def test_failure_log_known_answer():
    expected = np.log(2 * FS / (2 * 4 * 1.5 * PS)) - 100 / 5 - 300 / 5
    assert hand_case() == pytest.approx(expected, rel=1e-12)


def test_mtbf_known_answer():
    log_probability = np.log(1e-30)
    years = FAST / 1e-30 / mtbf.SECONDS_PER_YEAR
    assert mtbf.mtbf_log10_years(FAST, log_probability) == pytest.approx(np.log10(years), rel=1e-12)


def test_mtbf_catches_a_factor_of_two_in_tau_or_window():
    base = mtbf.mtbf_log10_years(FAST, hand_case())
    assert mtbf.mtbf_log10_years(FAST, hand_case(tau_flop=10 * PS)) == pytest.approx(base - 30 / np.log(10))
    assert mtbf.mtbf_log10_years(FAST, hand_case(tau_detector=10 * PS)) == pytest.approx(base - 10 / np.log(10))
    assert mtbf.mtbf_log10_years(FAST, hand_case(window=4 * FS)) == pytest.approx(base - np.log10(2))


def test_failure_log_is_the_same_in_either_order_of_intervals():
    forward = mtbf.failure_log(2 * FS, 1.5 * PS, 4, [(100 * PS, 5 * PS), (300 * PS, 8 * PS)])
    backward = mtbf.failure_log(2 * FS, 1.5 * PS, 4, [(300 * PS, 8 * PS), (100 * PS, 5 * PS)])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("arguments", [
    (0.0, 1.5 * PS, 4, [(100 * PS, 5 * PS)]),
    (2 * FS, 1.5 * PS, 4, []),
    (2 * FS, 1.5 * PS, 4, [(100 * PS, 0.0)]),
    (2 * FS, np.nan, 4, [(100 * PS, 5 * PS)]),
    (2 * FS, 1.5 * PS, 4, [(np.inf, 5 * PS)]),
])
def test_failure_log_refuses_garbled_input(arguments):
    with pytest.raises(mtbf.MtbfError):
        mtbf.failure_log(*arguments)


@pytest.mark.parametrize("time", [-1 * PS, -np.inf, np.inf, np.nan])
def test_failure_log_refuses_a_negative_or_endless_resolution_time(time):
    with pytest.raises(mtbf.MtbfError, match="resolution time"):
        mtbf.failure_log(2 * FS, 1.5 * PS, 4, [(100 * PS, 5 * PS), (time, 5 * PS)])
    with pytest.raises(mtbf.MtbfError, match="resolution time"):
        mtbf.longest_tau(2 * FS, 1.5 * PS, 4, [(time, 5 * PS)], 400 * PS, FAST, 10)


def test_failure_log_takes_a_zero_resolution_time():
    assert mtbf.failure_log(2 * FS, 1.5 * PS, 4, [(0.0, 5 * PS)]) == pytest.approx(np.log(2 * FS / (2 * 4 * 1.5 * PS)))


@pytest.mark.parametrize("function, arguments", [
    (mtbf.window_at, ([(-100 * PS, 3 * PS)], -1 * PS)),
    (mtbf.window_at, ([(-100 * PS, 3 * PS)], np.nan)),
    (mtbf.window_from, ([(1e-13, 40e-12)], 5e-12, -1 * PS)),
    (mtbf.window_from, ([(1e-13, 40e-12)], 5e-12, -np.inf)),
])
def test_windows_refuse_a_negative_or_endless_resolution_time(function, arguments):
    with pytest.raises(mtbf.MtbfError, match="resolution time"):
        function(*arguments)


def test_failure_log_refuses_a_window_wider_than_the_edges_spread():
    # edges spread evenly over +-1.5 ps: a 3 ps window would catch every one of them
    assert mtbf.failure_log(3 * PS, 1.5 * PS, 1, [(0.0, 5 * PS)]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(mtbf.MtbfError, match="wider than the edges' spread"):
        mtbf.failure_log(3.1 * PS, 1.5 * PS, 1, [(0.0, 5 * PS)])
    with pytest.raises(mtbf.MtbfError, match="wider than the edges' spread"):
        mtbf.longest_tau(3.1 * PS, 1.5 * PS, 4, [], 400 * PS, FAST, 10)


def test_mtbf_refuses_a_certain_failure():
    with pytest.raises(mtbf.MtbfError):
        mtbf.mtbf_log10_years(FAST, 0.0)
    with pytest.raises(mtbf.MtbfError):
        mtbf.mtbf_log10_years(FAST, np.nan)


def test_longest_tau_meets_the_floor_exactly():
    fixed = [(20 * PS, 5 * PS)]
    tau = mtbf.longest_tau(2 * FS, 1.5 * PS, 4, fixed, 400 * PS, FAST, 10)
    log_probability = mtbf.failure_log(2 * FS, 1.5 * PS, 4, fixed + [(400 * PS, tau)])
    assert mtbf.mtbf_log10_years(FAST, log_probability) == pytest.approx(10, abs=1e-9)
    shorter = mtbf.failure_log(2 * FS, 1.5 * PS, 4, fixed + [(400 * PS, tau / 2)])
    assert mtbf.mtbf_log10_years(FAST, shorter) > 10


# PAIR TIME CONSTANT

def test_pair_tau_of_equal_gates_is_the_reference_expression():
    gate = (12.0, 20e3, 3e-15)
    assert mtbf.pair_tau(gate, gate) == pytest.approx(20e3 * 3e-15 / 11.0, rel=1e-9)


def test_pair_tau_is_the_same_in_either_order_and_grows_with_the_load():
    light, heavy = (10.0, 20e3, 2e-15), (8.0, 25e3, 4e-15)
    assert mtbf.pair_tau(light, heavy) == pytest.approx(mtbf.pair_tau(heavy, light))
    assert mtbf.pair_tau(light, light) < mtbf.pair_tau(light, heavy) < mtbf.pair_tau(heavy, heavy)
    doubled = (12.0, 20e3, 6e-15)
    assert mtbf.pair_tau(doubled, doubled) == pytest.approx(2 * mtbf.pair_tau((12.0, 20e3, 3e-15), (12.0, 20e3, 3e-15)))


def test_pair_tau_refuses_a_pair_that_does_not_regenerate():
    with pytest.raises(mtbf.MtbfError):
        mtbf.pair_tau((0.9, 20e3, 3e-15), (1.0, 20e3, 3e-15))
    with pytest.raises(mtbf.MtbfError):
        mtbf.pair_tau((12.0, -20e3, 3e-15), (12.0, 20e3, 3e-15))


def test_longest_tau_with_the_last_stage_alone():
    tau = mtbf.longest_tau(2 * FS, 1.5 * PS, 4, [], 400 * PS, FAST, 10)
    log_probability = mtbf.failure_log(2 * FS, 1.5 * PS, 4, [(400 * PS, tau)])
    assert mtbf.mtbf_log10_years(FAST, log_probability) == pytest.approx(10, abs=1e-9)


def test_window_from_anchors_known_answer():
    assert mtbf.window_from([(1e-13, 40e-12)], 5e-12, 40e-12) == pytest.approx(1e-13)
    assert mtbf.window_from([(1e-13, 40e-12)], 5e-12, 45e-12) == pytest.approx(1e-13 / np.e)
    both = mtbf.window_from([(1e-13, 40e-12), (3e-13, 35e-12)], 5e-12, 50e-12)
    assert both == pytest.approx(1e-13 * np.exp(-2) + 3e-13 * np.exp(-3))


def test_window_from_grows_with_tau_and_is_the_fit_window_on_its_own_line():
    tau, intercept = 3e-12, -60e-12
    offset = 1e-13
    delay = intercept - tau * np.log(offset)
    assert mtbf.window_from([(offset, delay)], tau, 80e-12) == pytest.approx(mtbf.window_at([(intercept, tau)], 80e-12))
    assert mtbf.window_from([(offset, delay)], 2 * tau, 80e-12) > 1e3 * mtbf.window_from([(offset, delay)], tau, 80e-12)


@pytest.mark.parametrize("anchors, tau, time", [
    ([], 5e-12, 40e-12),
    ([(0.0, 40e-12)], 5e-12, 40e-12),
    ([(1e-13, float("nan"))], 5e-12, 40e-12),
    ([(1e-13, 40e-12)], -5e-12, 40e-12),
    ([(1e-13, 40e-12)], 5e-12, float("inf")),
])
def test_window_from_refuses_garbled_input(anchors, tau, time):
    with pytest.raises(mtbf.MtbfError):
        mtbf.window_from(anchors, tau, time)
