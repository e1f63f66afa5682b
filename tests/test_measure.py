import pathlib

import numpy as np
import pytest

from qdll import measure

PS = 1e-12
VDD = 0.7
PERIOD = 400 * PS
RISES = 100 * PS + PERIOD * np.arange(5)  # 40% duty, so rise and fall are told apart
FALLS = 260 * PS + PERIOD * np.arange(5)
STOP = 2100 * PS


# SYNTHETIC WAVEFORMS

def square(rises, falls, vdd=VDD, edge=20 * PS, step=0.7 * PS, stop=STOP):
    """Ramp-edged square wave whose 50% points are exactly the given edge times."""
    events = sorted([(c, True) for c in rises] + [(c, False) for c in falls])
    level = 0.0 if events[0][1] else vdd
    points, values = [0.0], [level]
    for center, rising in events:
        points += [center - edge / 2, center + edge / 2]
        values += [level, vdd if rising else 0.0]
        level = values[-1]
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, points, values)


def bump(time, value, center, width, height):
    """Add a triangular excursion of the given signed height."""
    return value + height * np.clip(1 - np.abs(time - center) / (width / 2), 0, None)


def near(actual, expected, tolerance=1e-3 * PS):
    actual = np.asarray(actual)
    expected = np.asarray(expected)
    return actual.shape == expected.shape and np.allclose(actual, expected, rtol=0, atol=tolerance)


# CROSSINGS

def test_crossings_square_wave():
    time, value = square(RISES, FALLS)
    assert near(measure.crossings(time, value, VDD / 2, "rise"), RISES)
    assert near(measure.crossings(time, value, VDD / 2, "fall"), FALLS)
    assert near(measure.crossings(time, value, VDD / 2), np.sort(np.concatenate([RISES, FALLS])))


def test_crossings_off_center_level():
    # on a 20 ps ramp the 20% point is 6 ps before the center on a rise, 6 ps after on a fall
    time, value = square(RISES, FALLS)
    assert near(measure.crossings(time, value, 0.2 * VDD, "rise"), RISES - 6 * PS)
    assert near(measure.crossings(time, value, 0.2 * VDD, "fall"), FALLS + 6 * PS)


def test_crossings_hysteresis_rejects_ringing():
    # rise to 0.40, ring down to 0.30, rise through 0.35 again at 13 ps and on to 0.7
    time = np.linspace(0, 100 * PS, 10001)
    value = np.interp(time, [0, 10 * PS, 12 * PS, 20 * PS, 100 * PS], [0, 0.40, 0.30, 0.7, 0.7])
    assert near(measure.crossings(time, value, 0.35), [8.75 * PS, 11 * PS, 13 * PS])
    assert near(measure.crossings(time, value, 0.35, hysteresis=0.07), [13 * PS])
    assert near(measure.crossings(time, value, 0.35, "fall", hysteresis=0.07), [])


def test_crossings_start_inside_band():
    time = np.linspace(0, 50 * PS, 501)
    value = np.interp(time, [0, 20 * PS, 30 * PS], [0.35, 0.35, 0.0])
    # a level it never was above gives no falling edge, a start above it gives one
    assert near(measure.crossings(time, value, 0.35), [])
    assert near(measure.crossings(time, value, 0.28, "fall", hysteresis=0.05), [(20 + 10 * 0.07 / 0.35) * PS])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0]),
])
def test_crossings_bad_input(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)


def test_crossings_bad_options():
    time, value = square(RISES, FALLS)
    with pytest.raises(ValueError):
        measure.crossings(time, value, VDD / 2, "up")
    with pytest.raises(ValueError):
        measure.crossings(time, value, VDD / 2, hysteresis=-0.01)
    with pytest.raises(ValueError):
        measure.crossings(time, value, np.nan)


def test_edge_times():
    vdd = 0.665
    time, value = square(RISES, FALLS, vdd=vdd)
    assert near(measure.edge_times(time, value, vdd, "rise"), RISES)
    assert near(measure.edge_times(time, value, vdd, "fall"), FALLS)

    # a bump to 55% of vdd stays inside the band
    value = bump(time, value, 380 * PS, 20 * PS, 0.55 * vdd)
    assert measure.crossings(time, value, vdd / 2, "rise").size == RISES.size + 1
    assert near(measure.edge_times(time, value, vdd, "rise"), RISES)
    with pytest.raises(ValueError):
        measure.edge_times(time, value, 0.0, "rise")


# DELAYS AND PERIODS

def test_edge_delays_known():
    delay = np.array([30, 35, 28, 31, 0]) * PS
    outputs = np.concatenate([[50 * PS], RISES + delay])  # an early output edge is ignored
    assert near(measure.edge_delays(RISES, outputs), delay)


def test_edge_delays_no_match():
    outputs = RISES + 30 * PS
    with pytest.raises(ValueError):
        measure.edge_delays(RISES, np.delete(outputs, 2))
    with pytest.raises(ValueError):
        measure.edge_delays(RISES, outputs[:-1])
    with pytest.raises(ValueError):
        measure.edge_delays(RISES, outputs, max_delay=25 * PS)
    with pytest.raises(ValueError):
        measure.edge_delays([], outputs)
    with pytest.raises(ValueError):
        measure.edge_delays(RISES[::-1], outputs)
    with pytest.raises(ValueError):
        measure.edge_delays(RISES, [], drop_tail=True)


def test_edge_delays_drop_tail():
    outputs = RISES[:-2] + 30 * PS
    assert near(measure.edge_delays(RISES, outputs, drop_tail=True), [30 * PS] * 3)
    assert near(measure.edge_delays(RISES, outputs, max_delay=30.5 * PS, drop_tail=True), [30 * PS] * 3)


def test_periods():
    edges = np.array([0, 400, 810, 1200, 1590]) * PS
    assert near(measure.periods(edges), np.array([400, 410, 390, 390]) * PS)
    assert measure.mean_period(edges) == pytest.approx(397.5 * PS, rel=1e-12)
    for bad in ([], [1 * PS], [0, 400 * PS, 300 * PS], [0, np.nan]):
        with pytest.raises(ValueError):
            measure.periods(bad)
        with pytest.raises(ValueError):
            measure.mean_period(bad)


# FIGURES

def test_peak_to_peak():
    assert measure.peak_to_peak([3.0, -2.0, 5.0, 1.0]) == pytest.approx(7.0)
    assert measure.peak_to_peak([-4.0, -1.5]) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        measure.peak_to_peak([])
    with pytest.raises(ValueError):
        measure.peak_to_peak([1.0, np.nan])


def test_worst_both_orders():
    assert measure.worst({"ss": 1.0, "ff": 3.0}) == ("ff", 3.0)
    assert measure.worst({"ff": 3.0, "ss": 1.0}) == ("ff", 3.0)
    assert measure.worst({"ss": 1.0, "ff": 3.0}, "min") == ("ss", 1.0)
    assert measure.worst({"ff": 3.0, "ss": 1.0}, "min") == ("ss", 1.0)
    assert measure.worst({"tt": -4.0, "ss": 3.0}, "abs") == ("tt", -4.0)
    assert measure.worst({"ss": 3.0, "tt": -4.0}, "abs") == ("tt", -4.0)
    assert measure.worst({"tt": -4.0, "ss": 3.0}) == ("ss", 3.0)


def test_worst_bad_input():
    with pytest.raises(ValueError):
        measure.worst({})
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0, "ss": np.nan})
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0}, "largest")


# LOCK

def test_settle_known():
    errors = [5.0, -4.0, 3.0, 0.5, -0.8, 0.2, 1.0, -0.1]
    assert measure.settle(errors, 1.0, 5) == (True, 3)
    assert measure.settle(errors, 1.0, 6) == (False, 3)
    assert measure.settle(errors, 0.9, 1) == (True, 7)


def test_settle_sign_and_late_excursion():
    # a negative error beyond the tolerance counts as much as a positive one
    assert measure.settle([0.1, 0.2, -1.5, 0.1, 0.0], 1.0, 2) == (True, 3)
    assert measure.settle([0.1, 0.2, 1.5, 0.1, 0.0], 1.0, 2) == (True, 3)
    assert measure.settle([0.0, 0.0, 0.0, 0.0], 1.0, 4) == (True, 0)


def test_settle_never_or_short():
    assert measure.settle([0.0, 0.1, 2.0], 1.0, 1) == (False, None)
    assert measure.settle([3.0, 0.1], 1.0, 2) == (False, 1)
    with pytest.raises(ValueError):
        measure.settle([0.0, np.nan, 0.0], 1.0, 1)
    with pytest.raises(ValueError):
        measure.settle([], 1.0, 1)
    with pytest.raises(ValueError):
        measure.settle([0.0, 0.0], 1.0, 0)


def test_limit_cycle():
    assert measure.limit_cycle([40, 41, 40, 41, 42, 41, 41, 40]) == (2.0, 3)
    assert measure.limit_cycle([40, 40, 41, 41, 40, 40]) == (1.0, 1)
    assert measure.limit_cycle([38, 39, 40, 41]) == (3.0, 0)
    assert measure.limit_cycle([40, 41, 43, 42]) == (3.0, 1)
    assert measure.limit_cycle([40]) == (0.0, 0)
    with pytest.raises(ValueError):
        measure.limit_cycle([])
    with pytest.raises(ValueError):
        measure.limit_cycle([40, np.nan])


# GLITCHES

RISE_DELAY = 30 * PS
FALL_DELAY = 45 * PS


def delayed_output(rises=RISES + RISE_DELAY, falls=FALLS + FALL_DELAY):
    return square(rises, falls, stop=STOP)


def test_glitches_clean():
    time, value = delayed_output()
    counts, deviation = measure.count_glitches(time, value, VDD, (RISES, FALLS), (RISE_DELAY, FALL_DELAY), 5 * PS)
    assert counts == {"missing": 0, "extra": 0, "runts": 0, "total": 0}
    assert abs(deviation) < 1e-3 * PS


def test_glitches_swapped_delays_fail():
    time, value = delayed_output()
    counts, _ = measure.count_glitches(time, value, VDD, (RISES, FALLS), (FALL_DELAY, RISE_DELAY), 5 * PS)
    assert counts["missing"] == 10 and counts["extra"] == 10
    counts, _ = measure.count_glitches(time, value, VDD, (FALLS, RISES), (RISE_DELAY, FALL_DELAY), 5 * PS)
    assert counts["missing"] == 10 and counts["extra"] == 10


def test_glitches_inverted_output():
    time, value = square(FALLS + RISE_DELAY, RISES + FALL_DELAY)
    counts, _ = measure.count_glitches(time, value, VDD, {"rise": RISES, "fall": FALLS},
                                       (RISE_DELAY, FALL_DELAY), 5 * PS, invert=True)
    assert counts["total"] == 0


def test_glitches_missing_and_extra_pulse():
    time, value = delayed_output(np.delete(RISES, 2) + RISE_DELAY, np.delete(FALLS, 2) + FALL_DELAY)
    counts, _ = measure.count_glitches(time, value, VDD, (RISES, FALLS), (RISE_DELAY, FALL_DELAY), 5 * PS)
    assert counts == {"missing": 2, "extra": 0, "runts": 0, "total": 2}

    rises = np.sort(np.append(RISES + RISE_DELAY, 780 * PS))
    falls = np.sort(np.append(FALLS + FALL_DELAY, 840 * PS))
    time, value = delayed_output(rises, falls)
    counts, _ = measure.count_glitches(time, value, VDD, (RISES, FALLS), (RISE_DELAY, FALL_DELAY), 5 * PS)
    assert counts == {"missing": 0, "extra": 2, "runts": 0, "total": 2}


@pytest.mark.parametrize("center, height", [
    (420 * PS, 0.6 * VDD),    # crosses vdd/2, misses 80%
    (420 * PS, 0.3 * VDD),    # crosses 20%, misses vdd/2
    (620 * PS, -0.55 * VDD),  # dip from high through vdd/2
    (620 * PS, -0.25 * VDD),  # dip through 80% only
])
def test_glitches_runts(center, height):
    time, value = delayed_output()
    value = bump(time, value, center, 30 * PS, height)
    counts, _ = measure.count_glitches(time, value, VDD, (RISES, FALLS), (RISE_DELAY, FALL_DELAY), 5 * PS)
    assert counts == {"missing": 0, "extra": 0, "runts": 1, "total": 1}


def test_glitches_largest_deviation_both_orders():
    for first, second in ((-5 * PS, 3 * PS), (3 * PS, -5 * PS)):
        rises = RISES + RISE_DELAY
        falls = FALLS + FALL_DELAY
        rises[1] += first
        falls[3] += second
        time, value = delayed_output(rises, falls)
        counts, deviation = measure.count_glitches(time, value, VDD, (RISES, FALLS), (RISE_DELAY, FALL_DELAY), 8 * PS)
        assert counts["total"] == 0
        assert deviation == pytest.approx(-5 * PS, abs=1e-3 * PS)


def test_glitches_bad_input():
    time, value = delayed_output()
    with pytest.raises(ValueError):
        measure.count_glitches(time, np.where(time > 1e-9, np.nan, value), VDD, (RISES, FALLS), 30 * PS, 5 * PS)
    with pytest.raises(ValueError):
        measure.count_glitches(time, value, VDD, ([], []), 30 * PS, 5 * PS)
    with pytest.raises(ValueError):
        measure.count_glitches(time, value, VDD, (RISES + 1e-6, FALLS + 1e-6), 30 * PS, 5 * PS)
    with pytest.raises(ValueError):
        measure.count_glitches(time[:-1], value, VDD, (RISES, FALLS), 30 * PS, 5 * PS)


# QUARTER-CYCLE ERROR

def test_quarter_error_known():
    # rise 3 ps late, fall 4 ps early against T/4
    out_rise = RISES + PERIOD / 4 + 3 * PS
    out_fall = FALLS + PERIOD / 4 - 4 * PS
    rise, fall, worse = measure.quarter_error(RISES, FALLS, out_rise, out_fall, PERIOD)
    assert rise == pytest.approx(3 * PS, abs=1e-3 * PS)
    assert fall == pytest.approx(-4 * PS, abs=1e-3 * PS)
    assert worse == pytest.approx(-4 * PS, abs=1e-3 * PS)

    rise, fall, worse = measure.quarter_error(RISES, FALLS, out_fall - FALLS + RISES, out_rise - RISES + FALLS, PERIOD)
    assert (rise, fall) == (pytest.approx(-4 * PS, abs=1e-3 * PS), pytest.approx(3 * PS, abs=1e-3 * PS))
    assert worse == pytest.approx(-4 * PS, abs=1e-3 * PS)


def test_quarter_error_worse_both_orders():
    for rise_shift, fall_shift in ((5 * PS, -2 * PS), (-2 * PS, 5 * PS)):
        _, _, worse = measure.quarter_error(RISES, FALLS, RISES + PERIOD / 4 + rise_shift,
                                            FALLS + PERIOD / 4 + fall_shift, PERIOD)
        assert worse == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_quarter_error_from_waveforms():
    time, ck0 = square(RISES, FALLS)
    _, ck90 = square(RISES + 101.5 * PS, FALLS + 98 * PS)
    rise, fall, worse = measure.quarter_error(measure.edge_times(time, ck0, VDD, "rise"),
                                              measure.edge_times(time, ck0, VDD, "fall"),
                                              measure.edge_times(time, ck90, VDD, "rise"),
                                              measure.edge_times(time, ck90, VDD, "fall"), PERIOD)
    assert rise == pytest.approx(1.5 * PS, abs=1e-3 * PS)
    assert fall == pytest.approx(-2 * PS, abs=1e-3 * PS)
    assert worse == pytest.approx(-2 * PS, abs=1e-3 * PS)


def test_quarter_error_bad_input():
    out_rise = RISES + PERIOD / 4
    out_fall = FALLS + PERIOD / 4
    with pytest.raises(ValueError):
        measure.quarter_error(RISES, FALLS, np.delete(out_rise, 1), out_fall, PERIOD)
    with pytest.raises(ValueError):
        measure.quarter_error(RISES, FALLS, out_rise, [], PERIOD)
    with pytest.raises(ValueError):
        measure.quarter_error(RISES, FALLS, out_rise, out_fall, -PERIOD)


# LOCK WORD OVER A HOLD WINDOW

def test_held_high_known():
    time, value = square([500 * PS], [1500 * PS])
    assert measure.held_high(time, value, VDD, 600 * PS, 1400 * PS)
    assert not measure.held_high(time, value, VDD, 400 * PS, 1400 * PS)  # rises inside the window
    assert not measure.held_high(time, value, VDD, 600 * PS, 1600 * PS)  # falls inside the window


def test_held_high_catches_a_short_dip():
    time, value = square([200 * PS], [2000 * PS])
    value = bump(time, value, 1000 * PS, 6 * PS, -0.5)
    assert not measure.held_high(time, value, VDD, 300 * PS, 1900 * PS)
    assert measure.held_high(time, value, VDD, 1100 * PS, 1900 * PS)


def test_held_high_bad_window():
    time, value = square([200 * PS], [2000 * PS])
    with pytest.raises(ValueError):
        measure.held_high(time, value, VDD, 1000 * PS, 900 * PS)
    with pytest.raises(ValueError):
        measure.held_high(time, value, VDD, 1000 * PS, 3000 * PS)
    with pytest.raises(ValueError):
        measure.held_high(time[:-1], value, VDD, 300 * PS, 900 * PS)


# DITHER IN A WINDOW

def test_window_peak_to_peak_splits_windows():
    reference = 100 * PS * np.arange(1, 13)
    delays = np.array([30, 31, 30, 31, 30, 33, 29, 33, 29, 33, 29, 33]) * PS
    first = measure.window_peak_to_peak(reference, reference + delays, 0, 550 * PS, 80 * PS)
    second = measure.window_peak_to_peak(reference, reference + delays, 550 * PS, 1300 * PS, 80 * PS)
    assert first == pytest.approx(1 * PS)
    assert second == pytest.approx(4 * PS)


def test_window_peak_to_peak_needs_two_edges():
    reference = 100 * PS * np.arange(1, 6)
    with pytest.raises(ValueError):
        measure.window_peak_to_peak(reference, reference + 30 * PS, 250 * PS, 350 * PS, 80 * PS)
    with pytest.raises(ValueError):
        measure.window_peak_to_peak(reference, np.delete(reference, 2) + 30 * PS, 0, 600 * PS, 80 * PS)


# MISMATCH

SEEDS = 16
BASE = 78 * PS
ALTERNATE = np.array([1.0, -1.0] * (SEEDS // 2)) * PS


def test_seed_errors_rising_spread_moves_only_the_rising_edge():
    spread = np.linspace(-3, 3, SEEDS) * PS
    rise, fall = measure.seed_errors(BASE + 2 * PS + spread, np.full(SEEDS, BASE), np.full(SEEDS, BASE - 1 * PS))
    assert near(rise, 2.5 * PS + spread)
    assert near(fall, np.full(SEEDS, 0.5 * PS))
    assert measure.sample_sigma(fall) == pytest.approx(0, abs=1e-18)
    assert measure.sample_sigma(rise) == pytest.approx(np.std(spread, ddof=1))


def test_seed_errors_falling_spread_moves_both_edges():
    a_fall = BASE + np.array([3, -1, 1, -3]) * PS
    b_fall = BASE + np.array([1, 1, -1, -1]) * PS
    rise, fall = measure.seed_errors(np.full(4, BASE), a_fall, b_fall)
    assert near(rise, np.array([-2, 0, 0, 2]) * PS)  # the lock point moves with the mean of the falling delays
    assert near(fall, np.array([1, -1, 1, -1]) * PS)
    assert measure.sample_sigma(rise) == pytest.approx(np.sqrt(8 / 3) * PS)
    assert measure.sample_sigma(fall) == pytest.approx(np.sqrt(4 / 3) * PS)


def test_seed_errors_halve_line_a_alone():
    rise, fall = measure.seed_errors(np.full(SEEDS, BASE), BASE + ALTERNATE, np.full(SEEDS, BASE))
    assert measure.sample_sigma(fall) == pytest.approx(np.sqrt(16 / 15) / 2 * PS)
    assert measure.sample_sigma(rise) == pytest.approx(np.sqrt(16 / 15) / 2 * PS)
    assert near(fall, ALTERNATE / 2) and near(rise, -ALTERNATE / 2)


def test_seed_errors_of_independent_delays():
    draws = np.random.default_rng(7).normal(BASE, 1 * PS, size=(3, 20000))
    rise, fall = measure.seed_errors(*draws)
    assert measure.sample_sigma(rise) == pytest.approx(np.sqrt(1.5) * PS, rel=0.02)
    assert measure.sample_sigma(fall) == pytest.approx(np.sqrt(0.5) * PS, rel=0.02)


def test_seed_errors_bad_input():
    delays = np.full(SEEDS, BASE)
    with pytest.raises(ValueError):
        measure.seed_errors(delays, delays, delays[:-1])
    with pytest.raises(ValueError):
        measure.seed_errors(delays[:1], delays[:1], delays[:1])
    with pytest.raises(ValueError):
        measure.seed_errors([], [], [])
    with pytest.raises(ValueError):
        measure.seed_errors(np.append(delays[1:], np.nan), delays, delays)
    with pytest.raises(ValueError):
        measure.seed_errors(["garbled"] * SEEDS, delays, delays)


def test_sample_sigma_known():
    assert measure.sample_sigma(ALTERNATE) == pytest.approx(np.sqrt(16 / 15) * PS)
    assert measure.sample_sigma(2 * ALTERNATE + BASE) == pytest.approx(2 * np.sqrt(16 / 15) * PS)
    with pytest.raises(ValueError):
        measure.sample_sigma([1 * PS])
    with pytest.raises(ValueError):
        measure.sample_sigma([1 * PS, float("inf")])


def test_sigma_upper_bound_against_the_table():
    # lower 5% points of chi-square at 15, 9 and 1 degrees of freedom: 7.261, 3.325, 0.00393
    assert measure.sigma_upper_bound(1 * PS, 16) == pytest.approx(np.sqrt(15 / 7.261) * PS, rel=1e-3)
    assert measure.sigma_upper_bound(2 * PS, 16) == pytest.approx(2 * np.sqrt(15 / 7.261) * PS, rel=1e-3)
    assert measure.sigma_upper_bound(1 * PS, 10) == pytest.approx(np.sqrt(9 / 3.325) * PS, rel=1e-3)
    assert measure.sigma_upper_bound(1 * PS, 2) == pytest.approx(np.sqrt(1 / 0.00393) * PS, rel=1e-3)
    assert measure.sigma_upper_bound(0.0, 16) == 0


def test_sigma_upper_bound_bad_input():
    with pytest.raises(ValueError):
        measure.sigma_upper_bound(1 * PS, 1)
    with pytest.raises(ValueError):
        measure.sigma_upper_bound(1 * PS, 15.5)
    with pytest.raises(ValueError):
        measure.sigma_upper_bound(-1 * PS, 16)
    with pytest.raises(ValueError):
        measure.sigma_upper_bound(1 * PS, 16, confidence=1.0)
    with pytest.raises(ValueError):
        measure.sigma_upper_bound(float("nan"), 16)
    with pytest.raises(ValueError):
        measure.sigma_upper_bound(1 * PS, "garbled")


def test_quarter_error_total_known_both_orders():
    totals, edge, total = measure.quarter_error_total(-1.5, 0.5, 0.2, 0.5)
    assert totals == pytest.approx({"rise": 2.1, "fall": 2.0})
    assert (edge, total) == ("rise", pytest.approx(2.1))
    totals, edge, total = measure.quarter_error_total(0.5, -1.5, 0.5, 0.2)
    assert totals == pytest.approx({"rise": 2.0, "fall": 2.1})
    assert (edge, total) == ("fall", pytest.approx(2.1))


def test_quarter_error_total_takes_each_edge_with_its_own_sigma():
    # the larger systematic error loses to the other edge's larger spread
    _, edge, total = measure.quarter_error_total(-1.5, 0.5, 0.1, 0.5)
    assert (edge, total) == ("fall", pytest.approx(2.0))
    _, edge, total = measure.quarter_error_total(0.5, -1.5, 0.5, 0.1)
    assert (edge, total) == ("rise", pytest.approx(2.0))
    totals, _, _ = measure.quarter_error_total(1.0, 0.2, 0.0, 0.0)
    assert totals == pytest.approx({"rise": 1.0, "fall": 0.2})


def test_quarter_error_total_bad_input():
    with pytest.raises(ValueError):
        measure.quarter_error_total(1.0, 1.0, -0.1, 0.1)
    with pytest.raises(ValueError):
        measure.quarter_error_total(1.0, 1.0, 0.1, -0.1)
    with pytest.raises(ValueError):
        measure.quarter_error_total(float("nan"), 1.0, 0.1, 0.1)
    with pytest.raises(ValueError):
        measure.quarter_error_total(1.0, "garbled", 0.1, 0.1)
    with pytest.raises(TypeError):
        measure.quarter_error_total(1.0, 1.0, 0.1, None)


# MODEL AGREEMENT

def steps_then_zero(cycles, level, until):
    """Error LEVEL before cycle UNTIL and a small alternation from there on."""
    values = np.where(cycles < until, level, 0.5 * (-1) ** cycles)
    return values.astype(float)


def test_model_error_known_rms_dominates():
    cycles = np.arange(0, 60)
    reference = steps_then_zero(cycles, -8.0, 10)
    model = steps_then_zero(cycles, -8.0, 12)
    found = measure.model_error(cycles, reference, cycles, model, 2.0, 8.0, 20)
    assert found["settle_reference"] == 10 and found["settle_model"] == 12
    assert found["settle_pct"] == pytest.approx(20.0)
    # cycles 10 and 11 differ by 8.5 and 7.5, over cycles 0 to 12
    assert found["rms_pct"] == pytest.approx(100 * np.sqrt((8.5 ** 2 + 7.5 ** 2) / 13) / 8)
    assert found["worse_pct"] == pytest.approx(found["rms_pct"])


def test_model_error_known_settle_dominates_in_both_orders():
    cycles = np.arange(0, 80)
    reference = steps_then_zero(cycles, -2.5, 10)
    model = steps_then_zero(cycles, -2.5, 20)
    found = measure.model_error(cycles, reference, cycles, model, 2.0, 10.0, 20)
    assert found["settle_pct"] == pytest.approx(100.0)
    # cycles 10 to 19 differ by 3 and 2 in turn, over cycles 0 to 20
    assert found["rms_pct"] == pytest.approx(100 * np.sqrt((5 * 3 ** 2 + 5 * 2 ** 2) / 21) / 10)
    assert found["worse_pct"] == pytest.approx(100.0)
    swapped = measure.model_error(cycles, model, cycles, reference, 2.0, 10.0, 20)
    assert swapped["settle_pct"] == pytest.approx(50.0)
    assert swapped["rms_pct"] == pytest.approx(found["rms_pct"])
    assert swapped["worse_pct"] == pytest.approx(50.0)


def test_model_error_holds_a_coarse_model_onto_cycles():
    cycles = np.arange(0, 60)
    reference = steps_then_zero(cycles, -8.0, 12)
    coarse = np.arange(0, 60, 4)  # one model row every four cycles
    model = steps_then_zero(coarse, -8.0, 12)
    found = measure.model_error(cycles - 0.3, reference, coarse, model, 2.0, 8.0, 20)
    assert found["settle_model"] == 12 and found["settle_reference"] == 12
    assert found["settle_pct"] == 0


def test_model_error_sign_counts():
    cycles = np.arange(0, 60)
    reference = steps_then_zero(cycles, -8.0, 10)
    mirrored = steps_then_zero(cycles, 8.0, 10)
    found = measure.model_error(cycles, reference, cycles, mirrored, 2.0, 8.0, 20)
    assert found["settle_pct"] == 0
    assert found["rms_pct"] == pytest.approx(100 * 16 * np.sqrt(10 / 11) / 8)


def test_model_error_fails_on_bad_input():
    cycles = np.arange(0, 60)
    reference = steps_then_zero(cycles, -8.0, 10)
    never = np.full(60, -8.0)
    with pytest.raises(ValueError):
        measure.model_error(cycles, reference, cycles, never, 2.0, 8.0, 20)
    with pytest.raises(ValueError):
        measure.model_error(cycles, reference, cycles + 100, reference, 2.0, 8.0, 20)
    with pytest.raises(ValueError):
        measure.model_error(cycles, reference, cycles, reference, 2.0, 0.0, 20)
    with pytest.raises(ValueError):
        measure.model_error(cycles, reference[:-1], cycles, reference, 2.0, 8.0, 20)
    garbled = reference.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        measure.model_error(cycles, garbled, cycles, reference, 2.0, 8.0, 20)
    with pytest.raises(ValueError):
        measure.model_error(cycles[::-1], reference, cycles, reference, 2.0, 8.0, 20)


# WALK EDGES

CASES = pathlib.Path(__file__).resolve().parent / "cases"
WALK_TOLERANCE = 1.9 * PS
WALK_REACH = 39 * PS
WALK_RUNT_WIDTH = 78 * PS


def walk_counts(name, tolerance=WALK_TOLERANCE):
    return measure.classify_edges(*measure.read_walk_record(CASES / name), tolerance, WALK_REACH)


def test_walk_record_clean():
    counts, deviation = walk_counts("walk_clean.csv")
    assert counts == {"late": 0, "early": 0, "missing": 0, "extra": 0, "runt": 0, "total": 0}
    assert deviation == pytest.approx(1.15 * PS, abs=1e-4 * PS)  # the edge that met a code change in flight


@pytest.mark.parametrize("name, kind", [("walk_late.csv", "late"), ("walk_early.csv", "early"),
                                        ("walk_missing.csv", "missing"), ("walk_extra.csv", "extra"),
                                        ("walk_runt.csv", "runt")])
def test_walk_record_one_glitch(name, kind):
    counts, _ = walk_counts(name)
    assert counts[kind] == 1 and counts["total"] == 1


def test_walk_late_against_tolerance():
    # one edge 1.5 ps past its window, one 2.25 ps past
    counts, deviation = walk_counts("walk_late.csv")
    assert counts["late"] == 1
    assert deviation == pytest.approx(2.25 * PS, abs=1e-4 * PS)
    assert walk_counts("walk_late.csv", WALK_TOLERANCE / 2)[0]["late"] == 2
    assert walk_counts("walk_late.csv", WALK_TOLERANCE * 2)[0]["late"] == 0


def test_walk_record_either_order(tmp_path):
    for name in ("walk_clean.csv", "walk_early.csv"):
        lines = (CASES / name).read_text().splitlines()
        reverse = tmp_path / name
        reverse.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
        forward = walk_counts(name)
        backward = measure.classify_edges(*measure.read_walk_record(reverse), WALK_TOLERANCE, WALK_REACH)
        assert forward[0] == backward[0]
        assert forward[1] == pytest.approx(backward[1], abs=1e-6 * PS)
    assert walk_counts("walk_early.csv")[1] == pytest.approx(-2.5 * PS, abs=1e-4 * PS)


def test_walk_record_swapped_polarity(tmp_path):
    text = (CASES / "walk_clean.csv").read_text()
    swapped = text.replace("edge,rise", "edge,RISE").replace("edge,fall", "edge,rise").replace("edge,RISE", "edge,fall")
    (tmp_path / "swapped.csv").write_text(swapped)
    counts, _ = measure.classify_edges(*measure.read_walk_record(tmp_path / "swapped.csv"), WALK_TOLERANCE, WALK_REACH)
    assert counts["missing"] == 8 and counts["extra"] == 8


@pytest.mark.parametrize("text", [
    None,
    "",
    "kind,polarity,time_ps\nexpected,rise,190.0\n",
    "kind,polarity,time_ps,low_ps,high_ps\n",
    "kind,polarity,time_ps,low_ps,high_ps\nexpected,up,190.0,190.0,190.0\n",
    "kind,polarity,time_ps,low_ps,high_ps\nexpected,rise,190.0,190.0,190.0\nglitch,rise,200.0,,\n",
    "kind,polarity,time_ps,low_ps,high_ps\nexpected,rise,190.0,190.0,190.0\nedge,rise,190.0,1.0,\n",
    "kind,polarity,time_ps,low_ps,high_ps\nexpected,rise,190.0,190.0\n",
])
def test_walk_record_bad_file(tmp_path, text):
    path = tmp_path / "record.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_walk_record(path)


def test_walk_record_garbled_case():
    with pytest.raises(ValueError, match="line 15"):
        measure.read_walk_record(CASES / "walk_garbled.csv")


def test_classify_bad_input():
    expected, edges, runts = measure.read_walk_record(CASES / "walk_clean.csv")
    with pytest.raises(ValueError):
        measure.classify_edges(expected, edges, runts, 0.0, WALK_REACH)
    with pytest.raises(ValueError):
        measure.classify_edges(expected, edges, runts, WALK_REACH, WALK_TOLERANCE)
    with pytest.raises(ValueError):
        measure.classify_edges([], edges, runts, WALK_TOLERANCE, WALK_REACH)
    with pytest.raises(ValueError):
        measure.classify_edges([(1, 190 * PS, 191 * PS, 192 * PS)], edges, runts, WALK_TOLERANCE, WALK_REACH)
    with pytest.raises(ValueError):
        measure.classify_edges(expected, [(1, np.nan)], runts, WALK_TOLERANCE, WALK_REACH)


def test_walk_record_round_trip(tmp_path):
    expected, edges, runts = measure.read_walk_record(CASES / "walk_runt.csv")
    measure.write_walk_record(tmp_path / "copy.csv", expected, edges, runts)
    again = measure.read_walk_record(tmp_path / "copy.csv")
    assert np.allclose(again[0], expected, rtol=0, atol=1e-4 * PS)
    assert np.allclose(again[1], edges, rtol=0, atol=1e-4 * PS)
    assert np.allclose(again[2], runts, rtol=0, atol=1e-4 * PS)


def test_output_events_clean():
    time, value = square(RISES, FALLS)
    when, polarity, runts = measure.output_events(time, value, VDD, WALK_RUNT_WIDTH)
    assert near(when, np.sort(np.concatenate([RISES, FALLS])))
    assert list(polarity) == [1, -1] * 5
    assert runts.size == 0


@pytest.mark.parametrize("center, height", [
    (420 * PS, 0.6 * VDD),    # from low through vdd/2, short of 80%
    (620 * PS, -0.55 * VDD),  # from high through vdd/2, short of 20%
])
def test_output_events_runt(center, height):
    time, value = square(RISES, FALLS)
    when, _, runts = measure.output_events(time, bump(time, value, center, 30 * PS, height), VDD, WALK_RUNT_WIDTH)
    assert near(when, np.sort(np.concatenate([RISES, FALLS])))
    assert runts.size == 1 and abs(runts[0] - center) < 15 * PS


def test_output_events_bump_under_mid_rail():
    time, value = square(RISES, FALLS)
    when, _, runts = measure.output_events(time, bump(time, value, 420 * PS, 30 * PS, 0.4 * VDD), VDD, WALK_RUNT_WIDTH)
    assert when.size == 10 and runts.size == 0


def test_output_events_narrow_pulse():
    # a full-swing pulse 40 ps wide in the middle of a low phase
    time, value = square(np.sort(np.append(RISES, 360 * PS)), np.sort(np.append(FALLS, 400 * PS)))
    when, _, runts = measure.output_events(time, value, VDD, WALK_RUNT_WIDTH)
    assert when.size == 10 and runts.size == 1 and runts[0] == pytest.approx(360 * PS, abs=0.1 * PS)
    when, _, runts = measure.output_events(time, value, VDD, 30 * PS)
    assert when.size == 12 and runts.size == 0


def test_output_events_trace_ends_in_edge():
    time, value = square(RISES, FALLS)
    keep = time < FALLS[-1] + 2 * PS
    when, polarity, _ = measure.output_events(time[keep], value[keep], VDD, WALK_RUNT_WIDTH)
    assert when.size == 9 and polarity[-1] == 1


def test_output_events_bad_input():
    time, value = square(RISES, FALLS)
    with pytest.raises(ValueError):
        measure.output_events(time, np.where(time > 1e-9, np.nan, value), VDD, WALK_RUNT_WIDTH)
    with pytest.raises(ValueError):
        measure.output_events(time, value, VDD, 0.0)
    with pytest.raises(ValueError):
        measure.output_events(time[:-1], value, VDD, WALK_RUNT_WIDTH)


# RAIL PULSES

def test_rail_pulses_clean():
    # 40% duty: high pulses 160 ps, low pulses 240 ps, dated at vdd/2
    time, value = square(RISES, FALLS)
    pulses = measure.rail_pulses(time, value, VDD)
    assert [pulse["level"] for pulse in pulses["full"]] == [1, -1] * 4 + [1]
    assert near([pulse["start"] for pulse in pulses["full"]], np.sort(np.concatenate([RISES, FALLS]))[:-1])
    assert near([pulse["width"] for pulse in pulses["full"]], [160 * PS, 240 * PS] * 4 + [160 * PS])
    assert pulses["partial"] == []
    assert measure.glitches(pulses, 150 * PS) == []


def test_rail_pulses_narrow_pulse_counts_by_width():
    # a full-swing pulse 40 ps wide in the middle of the low phase after the first fall
    time, value = square(np.sort(np.append(RISES, 360 * PS)), np.sort(np.append(FALLS, 400 * PS)))
    found = measure.glitches(measure.rail_pulses(time, value, VDD), 35 * PS)
    assert found == []
    found = measure.glitches(measure.rail_pulses(time, value, VDD), 45 * PS)
    assert [glitch["what"] for glitch in found] == ["high pulse of 40.0 ps"]
    assert found[0]["time"] == pytest.approx(360 * PS, abs=0.1 * PS)


def test_rail_pulses_narrow_low_pulse():
    # the high phase from 500 ps is cut low for 30 ps at 560 ps
    time, value = square(np.sort(np.append(RISES, 590 * PS)), np.sort(np.append(FALLS, 560 * PS)))
    found = measure.glitches(measure.rail_pulses(time, value, VDD), 100 * PS)
    assert [glitch["what"] for glitch in found] == ["high pulse of 60.0 ps", "low pulse of 30.0 ps", "high pulse of 70.0 ps"]


@pytest.mark.parametrize("center, height, origin, far", [
    (420 * PS, 0.6 * VDD, "low", 0.6 * VDD),       # through vdd/2, short of 80%
    (420 * PS, 0.4 * VDD, "low", 0.4 * VDD),       # out of the low zone, under vdd/2
    (620 * PS, -0.55 * VDD, "high", 0.45 * VDD),   # from high, short of 20%
])
def test_rail_pulses_partial(center, height, origin, far):
    time, value = square(RISES, FALLS)
    pulses = measure.rail_pulses(time, bump(time, value, center, 30 * PS, height), VDD)
    assert len(pulses["full"]) == 9
    found = measure.glitches(pulses, 150 * PS)
    assert len(found) == 1 and abs(found[0]["time"] - center) < 15 * PS
    assert found[0]["what"].startswith(f"partial pulse from {origin} reaching")
    assert pulses["partial"][0]["far_v"] == pytest.approx(far, abs=0.01)


def test_rail_pulses_bump_inside_zone():
    time, value = square(RISES, FALLS)
    pulses = measure.rail_pulses(time, bump(time, value, 420 * PS, 30 * PS, 0.15 * VDD), VDD)
    assert pulses["partial"] == [] and len(pulses["full"]) == 9


def test_rail_pulses_bad_input():
    time, value = square(RISES, FALLS)
    with pytest.raises(ValueError):
        measure.rail_pulses(time, np.where(time > 1e-9, np.nan, value), VDD)
    with pytest.raises(ValueError):
        measure.rail_pulses(time[:-1], value, VDD)
    with pytest.raises(ValueError):
        measure.rail_pulses(time, np.full(time.size, VDD / 2), VDD)
    with pytest.raises(ValueError):
        measure.glitches(measure.rail_pulses(time, value, VDD), 0.0)
