import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches/line.py"
spec = importlib.util.spec_from_file_location("line_bench", BENCH)
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)

VDD = 0.7
PS = 1e-12


def square(edges, stop, slope=10 * PS):
    """A clock trace from (time, level) edges, each a ramp of SLOPE, sampled at 0.5 ps."""
    points = [(0.0, 0.0)]
    level = 0.0
    for when, new in edges:
        points += [(when, level), (when + slope, new)]
        level = new
    points.append((stop, level))
    time = np.arange(0, stop, 0.5 * PS)
    return time, np.interp(time, [p[0] for p in points], [p[1] for p in points])


def clock_pair(rise_delays, fall_delays, period=400 * PS, extra=None, drop=None):
    cycles = len(rise_delays)
    stop = (cycles + 1) * period
    inputs, outputs = [], []
    for k in range(cycles):
        rise = 50 * PS + k * period
        fall = rise + period / 2
        inputs += [(rise, VDD), (fall, 0.0)]
        outputs += [(rise + rise_delays[k], VDD), (fall + fall_delays[k], 0.0)]
    if drop is not None:
        del outputs[drop:drop + 2]
    if extra is not None:
        outputs += [(extra, VDD), (extra + 30 * PS, 0.0)]
        outputs.sort()
    time, clock_in = square(inputs, stop)
    _, clock_out = square(outputs, stop)
    return time, clock_in, clock_out


# SWEEP DELAYS

def deadlines(cycles, period=400 * PS, spare=0.0):
    """Code changes 100 ps before each rising edge after the first warm cycle, SPARE earlier than that."""
    return [50 * PS + k * period - 100 * PS - spare for k in range(2, cycles + 2)]


def test_sweep_delays_known_answer():
    rise_delays = [10 * PS, 20 * PS, 40 * PS, 35 * PS]
    fall_delays = [15 * PS, 30 * PS, 50 * PS, 45 * PS]
    time, clock_in, clock_out = clock_pair(rise_delays, fall_delays)
    rise, fall = line.sweep_delays(time, clock_in, clock_out, VDD, 1, deadlines(3))
    assert rise == pytest.approx(rise_delays[1:], abs=0.05 * PS)
    assert fall == pytest.approx(fall_delays[1:], abs=0.05 * PS)


def test_sweep_delays_output_after_input_falls():
    time, clock_in, clock_out = clock_pair([250 * PS] * 3, [60 * PS] * 3)
    rise, fall = line.sweep_delays(time, clock_in, clock_out, VDD, 1, deadlines(2))
    assert rise == pytest.approx([250 * PS] * 2, abs=0.05 * PS)
    assert fall == pytest.approx([60 * PS] * 2, abs=0.05 * PS)


def test_sweep_delays_missing_output_edge():
    time, clock_in, clock_out = clock_pair([20 * PS] * 4, [25 * PS] * 4, drop=4)
    with pytest.raises(ValueError):
        line.sweep_delays(time, clock_in, clock_out, VDD, 1, deadlines(3))


def test_sweep_delays_extra_output_edge():
    time, clock_in, clock_out = clock_pair([20 * PS] * 4, [25 * PS] * 4, extra=1000 * PS)
    with pytest.raises(ValueError):
        line.sweep_delays(time, clock_in, clock_out, VDD, 1, deadlines(3))


def test_sweep_delays_edge_after_its_code():
    # Falling edges come 250 ps after the input rises, 50 ps before the code changes.
    time, clock_in, clock_out = clock_pair([20 * PS] * 3, [50 * PS, 50 * PS, 50 * PS])
    rise, fall = line.sweep_delays(time, clock_in, clock_out, VDD, 1, deadlines(2, spare=45 * PS))
    assert fall == pytest.approx([50 * PS] * 2, abs=0.05 * PS)
    late = deadlines(2)
    late[1] -= 55 * PS
    with pytest.raises(ValueError, match="fall edge of cycle 1"):
        line.sweep_delays(time, clock_in, clock_out, VDD, 1, late)


def test_sweep_delays_wrong_count_or_deadlines():
    time, clock_in, clock_out = clock_pair([20 * PS] * 3, [25 * PS] * 3)
    with pytest.raises(ValueError):
        line.sweep_delays(time, clock_in, clock_out, VDD, 1, deadlines(3))
    with pytest.raises(ValueError):
        line.sweep_delays(time, clock_in, clock_out, VDD, 1, [])
    with pytest.raises(ValueError):
        line.sweep_delays(time, clock_in, clock_out, VDD, 1, [1e-9, np.nan])


# SPARE STEPS

def test_coarse_position_interpolates():
    delays = 40 * PS + 12 * PS * np.arange(24)
    assert line.coarse_position(delays, 78.125 * PS) == pytest.approx(38.125 / 12)
    assert line.coarse_position(delays, 40 * PS) == pytest.approx(0)


def test_coarse_position_extrapolates_past_both_ends():
    delays = 40 * PS + 12 * PS * np.arange(24)
    assert line.coarse_position(delays, 16 * PS) == pytest.approx(-2)
    assert line.coarse_position(delays, delays[-1] + 30 * PS) == pytest.approx(25.5)


def test_coarse_position_takes_first_crossing():
    delays = np.array([10, 20, 30, 25, 40]) * PS
    assert line.coarse_position(delays, 27 * PS) == pytest.approx(1.7)


def test_spare_steps_known_answer():
    delays = 40 * PS + 12 * PS * np.arange(24)
    low, high = line.spare_steps(delays, 78.125 * PS, 156.25 * PS)
    assert low == pytest.approx(38.125 / 12)
    assert high == pytest.approx(23 - 116.25 / 12)


@pytest.mark.parametrize("delays", [[], [40 * PS], [40 * PS, float("nan")], [50 * PS, 40 * PS, 30 * PS], [[1, 2], [3, 4]]])
def test_coarse_position_bad_table(delays):
    with pytest.raises(ValueError):
        line.coarse_position(delays, 78.125 * PS)


# FINE STEPS

def fine_table(big_step_at, size=3.0):
    """Two coarse steps of 8 ps from code 8 with one fine step of SIZE LSB ending at BIG_STEP_AT."""
    fine_codes = list(range(8, 25))
    steps = np.ones(16)
    steps[big_step_at - 9] = size
    row = (big_step_at - 9) // 8
    others = [k for k in range(row * 8, row * 8 + 8) if k != big_step_at - 9]
    steps[others] = (8 - size) / 7
    delays = 50 * PS + PS * np.concatenate([[0], np.cumsum(steps)])
    return fine_codes, delays


def test_fine_steps_known_answer():
    fine_codes, delays = fine_table(12)
    seconds, lsb = line.fine_steps(fine_codes, delays)
    assert sorted(seconds) == list(range(9, 25))
    assert lsb[12] == pytest.approx(3.0)
    assert seconds[12] == pytest.approx(3 * PS)
    assert lsb[20] == pytest.approx(1.0)
    assert lsb[11] == pytest.approx(5 / 7)


def test_fine_steps_worst_in_either_row():
    for big in (11, 21):
        _, lsb = line.fine_steps(*fine_table(big, size=2.5))
        assert line.worst(lsb, "max") == (big, pytest.approx(2.5))


def test_fine_steps_lsb_is_each_row_own():
    fine_codes = list(range(0, 17))
    delays = PS * np.concatenate([np.arange(9) * 1.0, 8 + np.arange(1, 9) * 2.0])
    seconds, lsb = line.fine_steps(fine_codes, delays)
    assert seconds[12] == pytest.approx(2 * PS)
    assert lsb[12] == pytest.approx(1.0)
    assert lsb[3] == pytest.approx(1.0)


@pytest.mark.parametrize("fine_codes", [list(range(9, 26)), list(range(8, 20)), list(range(8, 24)) + [25], []])
def test_fine_steps_bad_codes(fine_codes):
    with pytest.raises(ValueError):
        line.fine_steps(fine_codes, np.linspace(50, 66, len(fine_codes)) * PS)


def test_fine_steps_bad_delays():
    with pytest.raises(ValueError):
        line.fine_steps(range(8, 25), np.linspace(50, 66, 16) * PS)
    delays = np.linspace(50, 66, 17) * PS
    delays[3] = np.nan
    with pytest.raises(ValueError):
        line.fine_steps(range(8, 25), delays)


# RISE AND FALL SKEW

def test_skew_known_answer_and_sign():
    table_codes = [56, 57, 58, 59]
    fall = np.array([75.0, 76.0, 79.5, 81.0]) * PS
    rise = np.array([70.0, 74.0, 77.0, 80.0]) * PS
    code, skew = line.skew_at(78.125 * PS, table_codes, rise, fall)
    assert code == 58
    assert skew == pytest.approx(-2.5 * PS)


def test_skew_nearest_in_either_order():
    fall = np.array([77.5, 79.0]) * PS
    rise = np.array([80.0, 81.0]) * PS
    assert line.skew_at(78.125 * PS, [56, 57], rise, fall) == (56, pytest.approx(2.5 * PS))
    assert line.skew_at(78.125 * PS, [57, 56], rise[::-1], fall[::-1]) == (56, pytest.approx(2.5 * PS))


def test_skew_bad_input():
    with pytest.raises(ValueError):
        line.skew_at(78.125 * PS, [56, 57], [1 * PS], [1 * PS, 2 * PS])
    with pytest.raises(ValueError):
        line.skew_at(78.125 * PS, [], [], [])
    with pytest.raises(ValueError):
        line.skew_at(78.125 * PS, [56], [np.nan], [1 * PS])
