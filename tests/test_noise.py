import numpy as np
import pytest

from qdll import noise

PS = 1e-12
AC = 1e-18
FAST = 312.5 * PS
SLOW = 625 * PS
VDD = 0.7


def table(white, flicker, slope=1.0):
    frequency = np.logspace(3, 10, 36)
    return frequency, np.sqrt(white + flicker / frequency ** slope)


# NOISE TABLES

@pytest.mark.parametrize("white, flicker", [(1e-23, 2e-17), (4e-24, 5e-16)])
def test_split_density_known_answer(white, flicker):
    found_white, found_flicker = noise.split_density(*table(white, flicker))
    assert found_white == pytest.approx(white, rel=1e-6)
    assert found_flicker == pytest.approx(flicker, rel=1e-6)


def test_split_density_white_only():
    white, flicker = noise.split_density(*table(2e-23, 0.0))
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-25)


def test_split_density_refuses_a_table_that_is_not_white_plus_one_over_f():
    with pytest.raises(noise.NoiseError):
        noise.split_density(*table(1e-23, 1e-10, slope=2.0))


@pytest.mark.parametrize("damage", ["nan", "negative", "short", "unsorted", "mismatch"])
def test_split_density_refuses_garbled_tables(damage):
    frequency, density = table(1e-23, 2e-17)
    if damage == "nan":
        density[5] = np.nan
    elif damage == "negative":
        density[5] = -density[5]
    elif damage == "short":
        frequency, density = frequency[:3], density[:3]
    elif damage == "unsorted":
        frequency = frequency[::-1]
    else:
        density = density[:-1]
    with pytest.raises(noise.NoiseError):
        noise.split_density(frequency, density)


def test_loop_corner_known_answer():
    assert noise.loop_corner(FAST, 15) == pytest.approx(8.488e6, rel=1e-3)
    assert noise.loop_corner(SLOW, 15) == pytest.approx(4.244e6, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.loop_corner(FAST, 0)


def test_band_segments():
    assert noise.band(FAST, 1e4) == [(1e4, 1.6e9, 1.0)]
    assert noise.band(SLOW, 1e4, 4e6, 0.5) == [(1e4, 4e6, 0.5), (4e6, 0.8e9, 1.0)]


@pytest.mark.parametrize("floor, corner, share", [(2e9, None, 1.0), (1e4, 5e3, 0.5), (1e4, 2e9, 0.5),
                                                  (1e4, 4e6, 1.5), (1e4, 4e6, -0.1), (0.0, None, 1.0),
                                                  (float("nan"), None, 1.0)])
def test_band_refuses_an_empty_band_or_a_bad_corner(floor, corner, share):
    with pytest.raises(noise.NoiseError):
        noise.band(FAST, floor, corner, share)


# KICK RESPONSE

def test_kick_sensitivity_known_answer_and_sign():
    delays = np.array([100.0, 100.005, 100.0, 99.990, 100.0]) * PS
    labels = [None, "early", None, "late", None]
    shifts, floor = noise.kick_sensitivity(delays, labels, 5 * AC)
    assert shifts["early"] == pytest.approx(5e-15 / 5e-18, rel=1e-6)
    assert shifts["late"] == pytest.approx(-10e-15 / 5e-18, rel=1e-6)
    assert floor == pytest.approx(0.0, abs=1e-6)


def test_kick_sensitivity_reference_is_the_unkicked_edges():
    delays = np.array([100.0, 100.0, 120.0, 100.0]) * PS
    shifts, _ = noise.kick_sensitivity(delays, [None, None, "node", None], 10 * AC)
    assert shifts["node"] == pytest.approx(20e-12 / 10e-18, rel=1e-6)


@pytest.mark.parametrize("labels", [[None, "a", "a", None, None], [None, "a", "b", "c", None], [None, None, None, None]])
def test_kick_sensitivity_refuses_bad_plans(labels):
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(np.full(5, 100 * PS), labels, 5 * AC)


def test_kick_sensitivity_divides_by_the_delivered_charge():
    delays = np.array([100.0, 100.010, 100.010, 100.0, 100.0]) * PS
    shifts, _ = noise.kick_sensitivity(delays, [None, "full", "double", None, None], 5 * AC,
                                       delivered={"double": 10 * AC, "absent": 1 * AC})
    assert shifts["full"] == pytest.approx(10e-15 / 5e-18, rel=1e-6)
    assert shifts["double"] == pytest.approx(10e-15 / 10e-18, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(delays, [None, "full", "double", None, None], 5 * AC, delivered={"double": 0.0})


TRIANGLE = (np.array([-1.0, 0.0, 1.0]) * PS, np.array([0.0, 10e-6, 0.0]))  # 10 aC over a 2 ps base


@pytest.mark.parametrize("step, phase, share", [(2.0, 0.0, 2.0), (2.0, 0.5, 1.0), (2.0, 0.9, 0.2),
                                                (1.0, 0.0, 1.0), (1.0, 0.3, 1.0), (0.5, 0.2, 1.0)])
def test_delivered_charge_known_answer(step, phase, share):
    # a 2 ps pulse at 2 ps time steps gets twice its charge or a fraction, by where the points fall
    time = (np.arange(-10, 10, step) + phase) * PS
    assert noise.delivered_charge(time, *TRIANGLE) == pytest.approx(share * 10 * AC, rel=1e-9)


def test_delivered_charge_of_a_wide_pulse_at_coarse_steps_stays_near_its_charge():
    times, currents = np.array([-3.0, 0.0, 3.0]) * PS, np.array([0.0, 2 * 10 * AC / (6 * PS), 0.0])
    for phase in np.linspace(0, 2, 9):
        time = (np.arange(-10, 10, 2.0) + phase) * PS
        assert noise.delivered_charge(time, times, currents) == pytest.approx(10 * AC, rel=0.12)


@pytest.mark.parametrize("damage", ["outside", "backwards", "nan", "short"])
def test_delivered_charge_refuses_garbled_input(damage):
    time, pulse = np.arange(-10, 10, 0.5) * PS, TRIANGLE
    if damage == "outside":
        time = np.arange(2, 10, 0.5) * PS
    elif damage == "backwards":
        time = time[::-1]
    elif damage == "nan":
        time = time.copy()
        time[3] = np.nan
    else:
        pulse = (pulse[0][:1], pulse[1][:1])
    with pytest.raises(noise.NoiseError):
        noise.delivered_charge(time, *pulse)


def test_kick_sensitivity_refuses_garbled_delays():
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity([100 * PS, np.nan, 100 * PS, 100 * PS], [None, "a", None, None], 5 * AC)
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity([100 * PS] * 4, [None, "a", None, None], 0.0)


def ramp(rising, duration, start=50 * PS, step=0.1 * PS):
    time = np.arange(0, 150 * PS, step)
    share = np.clip((time - start) / duration, 0, 1)
    return time, VDD * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("duration", [10 * PS, 20 * PS])
def test_ramp_duration_known_answer(rising, duration):
    time, wave = ramp(rising, duration)
    assert noise.ramp_duration(time, wave, VDD, 40 * PS, 90 * PS) == pytest.approx(duration, rel=1e-3)


def test_ramp_duration_refuses_a_window_inside_the_transition_or_without_one():
    time, wave = ramp(True, 20 * PS)
    with pytest.raises(noise.NoiseError):
        noise.ramp_duration(time, wave, VDD, 55 * PS, 100 * PS)
    with pytest.raises(noise.NoiseError):
        noise.ramp_duration(time, wave, VDD, 100 * PS, 140 * PS)


# JITTER

def test_node_variance_known_answer():
    low = 1e6
    high = 1 / (2 * FAST)
    thermal, slow = noise.node_variance(1e4, 1e-23, 2e-17, 10 * PS, FAST, [(low, high, 1.0)])
    assert thermal == pytest.approx(1e8 * 0.5e-23 * 10 * PS * (1 - low / high), rel=1e-9)
    assert slow == pytest.approx(1e8 * (10 * PS) ** 2 * 2e-17 * np.log(high / low), rel=1e-9)


def test_flicker_from_the_floor_known_answer():
    # ln(1.6 GHz / 10 kHz) = 11.98: sensitivity 1e4 s/C, 10 ps, K = 2e-17 A^2
    _, slow = noise.node_variance(1e4, 0.0, 2e-17, 10 * PS, FAST, noise.band(FAST, 1e4))
    assert slow == pytest.approx(1e8 * 1e-22 * 2e-17 * 11.983, rel=1e-4)
    assert noise.FLICKER_FLOOR == 1e4


def test_loop_share_keeps_half_of_the_line_below_the_corner():
    # 10 kHz to 4 MHz at one half and 4 MHz to 800 MHz whole: 0.5 * 5.991 + 5.298 = 8.294
    bands = noise.band(SLOW, 1e4, 4e6, noise.LOOP_SHARE)
    _, slow = noise.node_variance(1e4, 0.0, 2e-17, 10 * PS, SLOW, bands)
    assert slow == pytest.approx(1e8 * 1e-22 * 2e-17 * 8.2942, rel=1e-4)
    thermal, _ = noise.node_variance(1e4, 1e-23, 0.0, 10 * PS, SLOW, bands)
    share = (0.5 * (4e6 - 1e4) + (0.8e9 - 4e6)) / 0.8e9
    assert thermal == pytest.approx(1e8 * 0.5e-23 * 10 * PS * share, rel=1e-9)
    assert noise.LOOP_SHARE == 0.5


def test_node_variance_scales_with_the_sensitivity_squared_and_the_duration():
    bands = noise.band(FAST, 1e6)
    base = noise.node_variance(1e4, 1e-23, 2e-17, 10 * PS, FAST, bands)
    double_gain = noise.node_variance(2e4, 1e-23, 2e-17, 10 * PS, FAST, bands)
    double_time = noise.node_variance(1e4, 1e-23, 2e-17, 20 * PS, FAST, bands)
    assert double_gain[0] == pytest.approx(4 * base[0])
    assert double_time[0] == pytest.approx(2 * base[0])
    assert double_time[1] == pytest.approx(4 * base[1])


@pytest.mark.parametrize("arguments", [
    (1e4, 1e-23, 2e-17, 10 * PS, FAST, [(1e6, 2e9, 1.0)]),
    (1e4, 1e-23, 2e-17, 10 * PS, FAST, []),
    (1e4, 1e-23, 2e-17, 10 * PS, FAST, [(1e6, 1e5, 1.0)]),
    (1e4, 1e-23, 2e-17, 10 * PS, FAST, [(1e6, 1e8, 2.0)]),
    (1e4, -1e-23, 2e-17, 10 * PS, FAST, [(1e6, 1e8, 1.0)]),
    (1e4, 1e-23, 2e-17, 0.0, FAST, [(1e6, 1e8, 1.0)]),
    (float("nan"), 1e-23, 2e-17, 10 * PS, FAST, [(1e6, 1e8, 1.0)]),
])
def test_node_variance_refuses_a_bad_band_or_bad_noise(arguments):
    with pytest.raises(noise.NoiseError):
        noise.node_variance(*arguments)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_both_orders(order):
    cases = [(("1g6", 73, "rise"), {"a": 3.0, "b": 1.0}), (("3g2", 24, "fall"), {"a": 2.0, "b": 1.5})]
    if order:
        cases.reverse()
    assert noise.worst_case(dict(cases)) == ("1g6", 73, "rise")
    cases[0 if order else 1][1]["b"] = 2.5
    assert noise.worst_case(dict(cases)) == ("3g2", 24, "fall")


@pytest.mark.parametrize("variances", [{}, {"k": {}}, {"k": {"a": float("nan")}}, {"k": {"a": -1.0}}])
def test_worst_case_refuses_missing_or_garbled_variances(variances):
    with pytest.raises(noise.NoiseError):
        noise.worst_case(variances)


def test_rms_ps_adds_variances():
    assert noise.rms_ps([(3 * PS) ** 2, (4 * PS) ** 2]) == pytest.approx(5.0)
