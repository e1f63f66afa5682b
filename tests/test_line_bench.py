import numpy as np
import pytest

from qdll import benches, spice

line = benches.load("line")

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


# SWEEP AND WALK SCHEDULES

def source_edges(clock):
    """Rising and falling edge starts of a clock from clock_points."""
    cycles = (len(clock) - 2) // 4
    return [point[0] for point in clock[1:1 + 4 * cycles:4]], [point[0] for point in clock[3:3 + 4 * cycles:4]]


def line_traces(clock, stop, delays, entry=31 * PS):
    """ck0 ENTRY behind the source clock, and ck90 behind ck0 by the (rise, fall) DELAYS of each cycle."""
    rises, falls = source_edges(clock)
    ck0, ck90 = [], []
    for rise, fall, (rise_delay, fall_delay) in zip(rises, falls, delays):
        ck0 += [(rise + entry, VDD), (fall + entry, 0.0)]
        ck90 += [(rise + entry + rise_delay, VDD), (fall + entry + fall_delay, 0.0)]
    time, first = square(ck0, stop)
    _, second = square(ck90, stop)
    return time, (first, second)


def test_static_delays_schedule_known_answer(monkeypatch):
    seen = {}
    delays = [(40 * PS, 45 * PS), (40 * PS, 45 * PS), (55 * PS, 58 * PS)]

    def fake_simulate(setup, clock, stop, name, static=None):
        seen.update(clock=clock, stop=stop, changes=static)
        return (*line_traces(clock, stop, delays), 12.0)

    monkeypatch.setattr(line, "walk_simulate", fake_simulate)
    rise, fall, seconds = line.static_delays({"vdd": VDD}, [0, 8], [50 * PS, 60 * PS], "coarse")

    # A warm cycle at the first code, then one cycle a code: 85 ps high, 35 ps to the line,
    # the bound, 10 ps to settle and 20 ps from the code change to the next rising edge.
    rises, falls = source_edges(seen["clock"])
    assert rises == pytest.approx([30 * PS, 230 * PS, 430 * PS], abs=1e-3 * PS)
    assert falls == pytest.approx([115 * PS, 315 * PS, 515 * PS], abs=1e-3 * PS)
    assert seen["stop"] == pytest.approx(640 * PS)
    assert [when for when, _ in seen["changes"]] == pytest.approx([0.0, 410 * PS], abs=1e-3 * PS)
    assert [current for _, current in seen["changes"]] == [line.codes.setting(0), line.codes.setting(8)]
    assert rise == pytest.approx([40 * PS, 55 * PS], abs=0.05 * PS)
    assert fall == pytest.approx([45 * PS, 58 * PS], abs=0.05 * PS)
    assert seconds == 12.0


def test_static_delays_edge_after_the_code_change(monkeypatch):
    # Code 0's falling edge crosses on ck0 at 351 ps and on ck90 70 ps later, 11 ps after code 8 comes in.
    delays = [(40 * PS, 45 * PS), (40 * PS, 70 * PS), (55 * PS, 58 * PS)]
    monkeypatch.setattr(line, "walk_simulate", lambda setup, clock, stop, name, static=None:
                        (*line_traces(clock, stop, delays), 12.0))
    with pytest.raises(line.SimulationError, match=r"fall edge of cycle 0 comes 11\.0 ps"):
        line.static_delays({"vdd": VDD}, [0, 8], [50 * PS, 60 * PS], "coarse")


def test_ordered_delays_edges_that_overtake_inputs():
    # Delays beyond the 200 ps period, unequal, so the first output after an input is another edge's.
    rise_delays = [230 * PS, 250 * PS, 215 * PS, 205 * PS]
    fall_delays = [235 * PS, 262 * PS, 220 * PS, 210 * PS]
    time, clock_in, clock_out = clock_pair(rise_delays, fall_delays, period=200 * PS)
    rise, fall = line.ordered_delays(time, clock_in, clock_out, VDD, 1, [time[-1]] * 3)
    assert rise == pytest.approx(rise_delays[1:], abs=0.05 * PS)
    assert fall == pytest.approx(fall_delays[1:], abs=0.05 * PS)
    rise, fall = line.ordered_delays(time, clock_in, clock_out, VDD, 2, [time[-1]] * 2)
    assert rise == pytest.approx(rise_delays[2:], abs=0.05 * PS)


def test_ordered_delays_bad_edges():
    delays = [230 * PS] * 4
    time, clock_in, clock_out = clock_pair(delays, delays, period=200 * PS, drop=6)
    with pytest.raises(ValueError, match="output rise edges"):
        line.ordered_delays(time, clock_in, clock_out, VDD, 1, [time[-1]] * 3)
    time, clock_in, clock_out = clock_pair(delays, delays, period=200 * PS, extra=60 * PS, drop=6)
    with pytest.raises(ValueError, match="before it enters"):
        line.ordered_delays(time, clock_in, clock_out, VDD, 1, [time[-1]] * 3)
    time, clock_in, clock_out = clock_pair(delays, delays, period=200 * PS)
    # The last falling edge crosses at 755 ps on the input and at 985 ps on the output.
    with pytest.raises(ValueError, match=r"fall edge of cycle 2 comes 5\.0 ps"):
        line.ordered_delays(time, clock_in, clock_out, VDD, 1, [time[-1], time[-1], 980 * PS])
    with pytest.raises(ValueError):
        line.ordered_delays(time, clock_in, clock_out, VDD, 1, [time[-1]] * 4)


def test_chain_groups():
    assert line.chain_groups([0, 8, 16, 184, 96]) == [[0, 16, 96], [8, 184]]
    assert line.chain_groups([8, 24]) == [[8, 24]]
    with pytest.raises(ValueError):
        line.chain_groups([0, 9])


COARSE_RUN = {(80, 0): (200 * PS, 205 * PS), (80, 1): (200 * PS, 205 * PS), (96, 2): (215 * PS, 220 * PS),
              (8, 3): (45 * PS, 50 * PS)}


def test_coarse_delays_schedule_known_answer(monkeypatch):
    seen = {}

    def fake_simulate(setup, clock, stop, name, static=None):
        seen.update(clock=clock, stop=stop, changes=static)
        return (*line_traces(clock, stop, list(COARSE_RUN.values())), 7.0)

    monkeypatch.setattr(line, "walk_simulate", fake_simulate)
    rise, fall, seconds = line.coarse_delays({"vdd": VDD}, [80, 96, 8], "coarse")

    # Codes 80 and 96 (chain E) 190 ps apart after a warm cycle, then code 8 (chain O) once code
    # 96's bound of 227.4 ps and 10 ps of settling have passed, and a code lead of 20 ps.
    rises, falls = source_edges(seen["clock"])
    assert rises == pytest.approx([30 * PS, 220 * PS, 410 * PS, 787.4 * PS], abs=1e-3 * PS)
    assert np.array(falls) - np.array(rises) == pytest.approx([85 * PS] * 4)
    assert [when for when, _ in seen["changes"]] == pytest.approx([0.0, 390 * PS, 767.4 * PS], abs=1e-3 * PS)
    assert [current for _, current in seen["changes"]] == [line.codes.setting(code) for code in (80, 96, 8)]
    assert seen["stop"] == pytest.approx((787.4 + 85 + 35 + 60.2 + 10) * PS)
    assert rise == pytest.approx([200 * PS, 215 * PS, 45 * PS], abs=0.05 * PS)
    assert fall == pytest.approx([205 * PS, 220 * PS, 50 * PS], abs=0.05 * PS)
    assert seconds == 7.0


def test_coarse_delays_code_change_while_the_input_is_high(monkeypatch):
    monkeypatch.setattr(line, "PIPE_PERIOD", 120 * PS)
    monkeypatch.setattr(line, "walk_simulate", lambda setup, clock, stop, name, static=None:
                        (*line_traces(clock, stop, list(COARSE_RUN.values())), 7.0))
    with pytest.raises(line.SimulationError, match="while ck0 is high"):
        line.coarse_delays({"vdd": VDD}, [80, 96, 8], "coarse")


def test_walk_boundary_schedule(monkeypatch):
    seen = {}

    class Captured(Exception):
        pass

    def fake_simulate(setup, clock, stop, name, static=None, flops=None):
        seen.update(clock=clock, stop=stop, loads=flops, name=name)
        raise Captured

    monkeypatch.setattr(line, "walk_simulate", fake_simulate)
    table = {"rise": {23: 70 * PS, 24: 75 * PS, 25: 80 * PS}, "fall": {23: 72 * PS, 24: 77 * PS, 25: 81 * PS}}
    with pytest.raises(Captured):
        line.walk_boundary({"vdd": VDD}, 24, table, 1.5 * PS)

    # Six code changes four input cycles apart from the first clock edge at 30 ps, two input
    # cycles after the last one, then the longest delay and 60 ps.
    assert seen["name"] == "walk_24"
    assert seen["stop"] == pytest.approx((30 + 22 * 312.5 + 81 + 60) * PS)
    rises, falls = source_edges(seen["clock"])
    assert len(rises) == 22 and rises[0] == pytest.approx(30 * PS)
    assert np.diff(rises) == pytest.approx([312.5 * PS] * 21)
    assert np.array(falls) - np.array(rises) == pytest.approx([156.25 * PS - line.CLOCK_EDGE] * 22)
    assert [when for when, _ in seen["loads"]] == pytest.approx([0.0] + [(30 + 1250 * n) * PS for n in range(6)])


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


# OFFSET RANGE

LINEAR = 40 * PS + 12 * PS * np.arange(24)


def test_lock_delay_known_answer():
    assert line.lock_delay(312.5 * PS, 0.5) == pytest.approx(78.125 * PS)
    assert line.lock_delay(625 * PS, 0.45) == pytest.approx(171.875 * PS)
    assert line.lock_delay(312.5 * PS, 0.55) == pytest.approx(70.3125 * PS)


@pytest.mark.parametrize("period, duty", [(0.0, 0.5), (-312.5 * PS, 0.5), (312.5 * PS, 0.0), (312.5 * PS, 1.0)])
def test_lock_delay_bad_input(period, duty):
    with pytest.raises(ValueError):
        line.lock_delay(period, duty)


def test_offset_room_limited_by_the_low_end():
    # 78.125 ps lies 38.125/12 coarse steps up: line B at k - d keeps a step down to d = 8 * (38.125/12 - 1).
    lock, room = line.offset_room(LINEAR, 78.125 * PS)
    assert lock == pytest.approx(8 * 38.125 / 12)
    assert room == pytest.approx(8 * (38.125 / 12 - 1))


def test_offset_room_limited_by_the_high_end():
    # 290 ps lies 250/12 coarse steps up, 23 - 250/12 from the top, where line A at k + d runs out.
    lock, room = line.offset_room(LINEAR, 290 * PS)
    assert lock == pytest.approx(8 * 250 / 12)
    assert room == pytest.approx(8 * (23 - 250 / 12 - 1))


def test_offset_range_known_answer():
    steps, rooms = line.offset_range(LINEAR, [78.125 * PS])
    assert steps == 17
    assert rooms[0][0] == pytest.approx(25.4167, abs=1e-4)
    assert line.offset_range(LINEAR, [290 * PS])[0] == 9
    assert line.offset_range(LINEAR, [156.25 * PS])[0] == 69


def test_offset_range_takes_a_whole_step_reached_exactly():
    # 88 ps is code 32 exactly, so d = 24 leaves line B one coarse step at code 8.
    assert line.offset_range(LINEAR, [88 * PS])[0] == 24


@pytest.mark.parametrize("targets, steps", [([78.125 * PS, 290 * PS], 9), ([290 * PS, 78.125 * PS], 9),
                                            ([78.125 * PS, 156.25 * PS], 17), ([156.25 * PS, 78.125 * PS], 17)])
def test_offset_range_takes_the_tighter_lock_code(targets, steps):
    got, rooms = line.offset_range(LINEAR, targets)
    assert got == steps
    assert len(rooms) == 2


@pytest.mark.parametrize("target", [46 * PS, 30 * PS, 310 * PS, 400 * PS])
def test_offset_range_never_below_zero(target):
    # Under a step spare at offset 0, at either end and inside or past the table.
    steps, rooms = line.offset_range(LINEAR, [target])
    assert steps == 0
    assert rooms[0][1] < 0


@pytest.mark.parametrize("delays", [[], [40 * PS], [40 * PS, float("nan")], [50 * PS, 40 * PS, 30 * PS], "garbled"])
def test_offset_range_bad_table(delays):
    with pytest.raises(ValueError):
        line.offset_range(delays, [78.125 * PS])


@pytest.mark.parametrize("targets", [[], [float("nan")], [0.0], [-78.125 * PS]])
def test_offset_range_bad_targets(targets):
    with pytest.raises(ValueError):
        line.offset_range(LINEAR, targets)


def report_figures(lines):
    return {name.strip(): int(value) for name, value in (text.split("=") for text in lines if " = " in text)}


def test_offset_report_known_answer():
    # Lock delays 78.125 and 156.25 ps at 50% duty, 85.9375 and 171.875 ps at 45%, 70.3125 and 140.625 ps at 55%.
    lines = line.offset_report(LINEAR)
    assert report_figures(lines) == {"offset_range_steps": 17, "offset_range_3g2_steps": 17,
                                     "offset_range_1g6_steps": 69, "offset_range_duty45_steps": 22,
                                     "offset_range_duty55_steps": 12}
    assert not any("even at offset 0" in text for text in lines)


def test_offset_report_with_the_1g6_code_tighter():
    # On 5 ps + 7 ps a step, 156.25 ps lies 151.25/7 steps up, 3.14 fine steps of room under the top,
    # and 78.125 ps 73.125/7 steps up, 75.57 fine steps above the bottom.
    figures = report_figures(line.offset_report(5 * PS + 7 * PS * np.arange(24)))
    assert figures["offset_range_1g6_steps"] == 3
    assert figures["offset_range_3g2_steps"] == 75
    assert figures["offset_range_steps"] == 3


def test_offset_report_notes_a_duty_without_a_spare_step():
    # At 45% duty and 1.6 GHz, 171.875 ps is code 8 * 166.875/7 = 190.7 on that line, past its top.
    lines = line.offset_report(5 * PS + 7 * PS * np.arange(24))
    assert report_figures(lines)["offset_range_duty45_steps"] == 0
    notes = [text for text in lines if "even at offset 0" in text]
    assert len(notes) == 1
    assert "45% duty the 1.6 GHz lock code 190.7 keeps -0.84 coarse steps" in notes[0]
    assert "offset_range_duty45_steps reads 0" in notes[0]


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


# WALK

WALK_DELAYS = {7: 50 * PS, 8: 52 * PS}
WALK_CHANGES = [(-np.inf, 7), (1000 * PS, 8)]


def test_expected_windows_known_answer():
    inputs = np.array([100, 940, 960, 1010, 1030]) * PS
    rows = line.expected_windows(inputs, -1, WALK_CHANGES, WALK_DELAYS, 20 * PS)
    assert [row[0] for row in rows] == [-1] * 5
    # before, in flight, in flight, entering within the guard, after
    wanted = [(150, 150, 150), (990, 990, 990), (1010, 1010, 1012), (1062, 1060, 1062), (1082, 1082, 1082)]
    for row, (nominal, low, high) in zip(rows, wanted):
        assert row[1:] == pytest.approx((nominal * PS, low * PS, high * PS), abs=1e-6 * PS)


def test_expected_windows_code_going_down():
    rows = line.expected_windows([960 * PS], 1, [(-np.inf, 8), (1000 * PS, 7)], WALK_DELAYS, 20 * PS)
    assert rows[0][1:] == pytest.approx((1012 * PS, 1010 * PS, 1012 * PS), abs=1e-6 * PS)


def test_expected_windows_bad_changes():
    with pytest.raises(ValueError):
        line.expected_windows([100 * PS], 1, [(-np.inf, 7), (1000 * PS, 8), (900 * PS, 7)], WALK_DELAYS, 20 * PS)
    with pytest.raises(ValueError):
        line.expected_windows([100 * PS], 1, [(500 * PS, 7)], WALK_DELAYS, 20 * PS)


def select_trace(levels_at, stop=3000 * PS):
    """A select that starts low and steps at the given (time, level) points, with 15 ps ramps."""
    return square([(when, level * VDD) for when, level in levels_at], stop, slope=15 * PS)


def test_select_windows_known_answer():
    before = line.codes.setting(7)
    after = line.codes.step(before, 8)[0]
    ports = line.moving_ports([before, after])
    assert ports == ["wsel7"]
    time, wsel7 = select_trace([(1040 * PS, 1)])
    windows = line.select_windows(time, {"wsel7": wsel7}, [before, after], np.array([1000 * PS]), VDD)
    assert windows[0] == pytest.approx((1047.5 * PS, 1047.5 * PS), abs=0.3 * PS)


def test_select_windows_wrong_moves():
    before = line.codes.setting(7)
    after = line.codes.step(before, 8)[0]
    time, late = select_trace([(1200 * PS, 1)])
    with pytest.raises(line.SimulationError):
        line.select_windows(time, {"wsel7": late}, [before, after], np.array([1000 * PS]), VDD)
    _, twice = select_trace([(1040 * PS, 1), (2000 * PS, 0)])
    with pytest.raises(line.SimulationError):
        line.select_windows(time, {"wsel7": twice}, [before, after], np.array([1000 * PS]), VDD)
    _, right = select_trace([(1040 * PS, 1)])
    with pytest.raises(line.SimulationError):
        line.select_windows(time, {"wsel7": right}, [before, after], np.array([]), VDD)


def test_walk_deck_load_and_drivers(tmp_path):
    setup = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    settings = [current for _, current in line.codes.walk(line.codes.boundary_codes(24))]
    loads = [(0.0, settings[0])] + [(1e-9 * n, current) for n, current in enumerate(settings[1:], start=1)]
    text = line.walk_deck(setup, [(0, 0), (1e-8, 0)], 1e-8, "walk_24", flops=loads)
    assert "Xdummy ck90 VDD VSS dummy" in text and "Xfb_copy ck90" in text and "Xpd_copy ckfb_copy" in text
    assert "\nXB " not in text and "Xout " not in text
    assert "Rck src ck_in 50\n" in text and "klu" in text and "Xdiv ck0 ck_ctl" in text
    moving = line.moving_ports(settings)
    assert moving == ["sel_e1", "sel_e2", "wsel0", "wsel7"]
    assert text.count("d_dff") == 2 and text.count("\naflop_") == len(moving)
    assert all(f"Xb{port} VSS VDD {port}_src {port} BUFx2_ASAP7_75t_R" in text for port in moving)
    assert "held0" in text and "held1" in text and "Xbsel_e0 " not in text


def walk_setup(tmp_path):
    return {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "dir": tmp_path}


def test_walk_repeats_without_klu_only_on_a_missed_operating_point(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name, fail):
        decks.append(deck)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text(fail)
            error = line.SimulationError("ngspice exit 1")
            error.cpu_seconds = 3.0
            raise error
        (folder / f"{name}.dat").write_text("0 0 0\n1e-08 0 0\n")
        log = spice.RunLog("Total analysis time (seconds) = 99\n")
        log.cpu_seconds, log.wall_seconds = 2.0, 4.0
        return log

    monkeypatch.setattr(line, "read_wrdata", lambda path, stop: (np.array([0, stop]), [np.zeros(2), np.zeros(2)]))
    monkeypatch.setattr(line, "run", lambda deck, folder, name: fake_run(deck, folder, name, "Error: The operating point could not be simulated successfully.\n"))
    _, _, seconds = line.walk_simulate(walk_setup(tmp_path), [(0, 0), (1e-8, 0)], 1e-8, "walk_table", static=[(0.0, line.codes.setting(7))])
    assert len(decks) == 2 and " klu" in decks[0] and " klu" not in decks[1]
    assert seconds == pytest.approx(5.0)

    decks.clear()
    monkeypatch.setattr(line, "run", lambda deck, folder, name: fake_run(deck, folder, name, "Error: timestep too small\n"))
    with pytest.raises(line.SimulationError):
        line.walk_simulate(walk_setup(tmp_path), [(0, 0), (1e-8, 0)], 1e-8, "walk_table", static=[(0.0, line.codes.setting(7))])
    assert len(decks) == 1


def test_settle_runs_on_the_default_solver_and_is_not_repeated(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
        raise line.SimulationError("ngspice exit 1")

    monkeypatch.setattr(line, "run", fake_run)
    with pytest.raises(line.SimulationError):
        line.settle(walk_setup(tmp_path))
    assert len(decks) == 1 and "\n.options method=trap reltol=1e-3\n" in decks[0] and "klu" not in decks[0]
    assert "\nop\n" in decks[0] and "wrnodev settle.ic" in decks[0]


def test_walk_simulate_fails_without_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setattr(line, "read_wrdata", lambda path, stop: (np.array([0, stop]), [np.zeros(2), np.zeros(2)]))
    monkeypatch.setattr(line, "run", lambda deck, folder, name: "Total analysis time (seconds) = 99\n")
    with pytest.raises(line.SimulationError, match="no CPU time"):
        line.walk_simulate(walk_setup(tmp_path), [(0, 0), (1e-8, 0)], 1e-8, "walk_7", static=[(0.0, line.codes.setting(7))])


# WALK TABLE

SWEEPS = {"fine": {code: (code * PS, code * PS + 0.5 * PS) for code in range(24, 41)},
          "coarse": {code: (code * PS + 0.1 * PS, code * PS + 0.6 * PS) for code in range(0, 185, 8)}}


def test_walk_table_takes_each_code_from_the_first_sweep_that_holds_it():
    found, missing = line.walk_table([7, 8, 9, 23, 24, 25, 183, 184], SWEEPS)
    assert missing == [7, 9, 23, 183]
    assert found[8] == ("coarse", pytest.approx(8.1 * PS), pytest.approx(8.6 * PS))
    assert found[24] == ("fine", pytest.approx(24 * PS), pytest.approx(24.5 * PS))
    assert found[25] == ("fine", pytest.approx(25 * PS), pytest.approx(25.5 * PS))
    found, _ = line.walk_table([24], dict(reversed(list(SWEEPS.items()))))
    assert found[24] == ("coarse", pytest.approx(24.1 * PS), pytest.approx(24.6 * PS))


def test_walk_static_runs_only_the_codes_the_sweeps_lack(monkeypatch):
    asked = []

    def fake_static(setup, sweep, bounds, name):
        asked.append((list(sweep), name))
        assert bounds == line.coarse_bounds(sweep)
        return np.array(sweep) * 2 * PS, np.array(sweep) * 3 * PS, 42.0

    monkeypatch.setattr(line, "static_delays", fake_static)
    found, seconds = line.walk_static({}, [7, 8, 9, 24, 25], SWEEPS)
    assert asked == [([7, 9], "walk_table")] and seconds == 42.0
    assert list(found) == [7, 8, 9, 24, 25]
    assert found[9] == ("walk_table", pytest.approx(18 * PS), pytest.approx(27 * PS))
    assert found[8][0] == "coarse" and found[25][0] == "fine"

    asked.clear()
    found, seconds = line.walk_static({}, [8, 24, 25], SWEEPS)
    assert asked == [] and seconds == 0.0 and [found[code][0] for code in (8, 24, 25)] == ["coarse", "fine", "fine"]


# CPU REPORT

def figures(lines):
    return dict(text.split(" = ") for text in lines if " = " in text and not text.startswith("line bench"))


def test_cpu_report_known_answer():
    parts = {"coarse": 375.0, "fine": 217.0, "walk_table": 90.0, "walk_decks": 900.0}
    found = figures(line.cpu_report(parts, 1620.0, 9, 1700.0))
    assert found == {"cpu_coarse_s": "375.0", "cpu_fine_s": "217.0", "cpu_walk_table_s": "90.0",
                     "cpu_walk_decks_s": "900.0", "walk_cpu_s": "990.0", "cpu_minutes": "27.00"}


def test_cpu_report_parts_beyond_the_whole_run():
    with pytest.raises(line.SimulationError, match="more than"):
        line.cpu_report({"coarse": 400.0, "walk_decks": 300.0}, 600.0, 2, 700.0)


# SETTLED OPERATING POINT

SETTLED = {"bits": line.codes.setting(4).bits(),
           "voltages": {"xa.xae0.mid1": 0.001, "xa.xae1.mid1": 0.031, "xa.ae0": 0.6649, "xa.ae1": 0.6650,
                        "xa.xso0.nmid": 0.633, "xa.xso4.nmid": 0.030, "xa.xse0.nmid": 0.029, "xa.xse4.nmid": 0.632,
                        "xa.wselb0": 0.0002, "xa.wselb4": 0.6648,
                        "sel_e0": 0.6649, "sel_e1": 0.0003, "xbsel_e0.an": 0.0004, "xbsel_e1.an": 0.6647,
                        "wsel0": 0.6646, "wsel4": 0.0005, "xbwsel0.an": 0.0006, "xbwsel4.an": 0.6645,
                        "xdiv.a": 0.52, "src": 0.0, "sel_e0_src": 0.665, "vdd": 0.665}}


def test_settled_values_copy_the_counterpart_at_the_same_level():
    # Code 23 selects tap 2 of chain E (sel_e1) and puts slices 0 to 6 on chain O.
    bits = line.codes.setting(23).bits()
    nets = list(SETTLED["voltages"]) + ["xa.xae3.mid1", "xa.xso7.nmid", "xa.xse7.nmid", "xa.wselb7", "wsel7", "xbwsel7.an",
                                        "held0", "xbheld0.an", "held1", "sel_e1_next"]
    found = line.settled_values(SETTLED, bits, nets, ["sel_e1", "wsel7"])
    assert found["xa.xae1.mid1"] == 0.001 and found["xa.xae0.mid1"] == 0.031 and found["xa.xae3.mid1"] == 0.031
    assert found["xa.ae1"] == 0.6649 and found["xa.ae0"] == 0.6650
    assert found["xa.xso0.nmid"] == 0.633 and found["xa.xso7.nmid"] == 0.030
    assert found["xa.xse0.nmid"] == 0.029 and found["xa.xse7.nmid"] == 0.632
    assert found["xa.wselb0"] == 0.0002 and found["xa.wselb7"] == 0.6648
    assert found["sel_e1"] == 0.6649 and found["xbsel_e1.an"] == 0.0004
    assert found["wsel7"] == 0.0005 and found["xbwsel7.an"] == 0.6645
    assert found["held0"] == 0.0003 and found["xbheld0.an"] == 0.6647 and found["held1"] == 0.6649
    assert found["xdiv.a"] == 0.52
    assert not {"sel_e0", "xbsel_e0.an", "wsel0", "src", "sel_e0_src", "vdd", "sel_e1_next"} & set(found)


def test_settled_values_in_the_other_order():
    # Code 16 selects tap 2 of chain E with every slice on it, the levels of code 23's slices swapped.
    bits = line.codes.setting(16).bits()
    found = line.settled_values(SETTLED, bits, ["xa.xso0.nmid", "xa.xse0.nmid", "wsel0", "xbwsel0.an"], ["wsel0"])
    assert found == {"xa.xso0.nmid": 0.030, "xa.xse0.nmid": 0.632, "wsel0": 0.0005, "xbwsel0.an": 0.6645}


def test_settled_values_without_a_counterpart():
    settled = {"bits": line.codes.setting(0).bits(), "voltages": {"xa.xso0.nmid": 0.030, "xa.xdiv": 0.1}}
    assert line.settled_values(settled, line.codes.setting(4).bits(), ["xa.xso0.nmid", "xa.xdiv"], []) == {"xa.xdiv": 0.1}


SETTLED_FILE = """* Intermediate Transient Solution
* Circuit: * line walk, settle
* Recorded at simulation time: 0
.ic v(vdd) = 0.665
.ic v(xa.ae0) = 0.66487
.ic v(xa.xso0.nmid) = 3.07784e-02
"""


@pytest.mark.parametrize("text, reason", [
    (None, "no node voltages"),
    (SETTLED_FILE.replace("time: 0", "time: 3e-10"), "operating point"),
    (SETTLED_FILE + ".ic v(xa.mix) = 0.6.6\n", "unreadable"),
    (SETTLED_FILE + "Error: no such vector\n", "unreadable"),
    ("".join(line_ + "\n" for line_ in SETTLED_FILE.splitlines() if "xa." not in line_), "no node of the line"),
])
def test_read_settled_bad_file(tmp_path, text, reason):
    path = tmp_path / "settle.ic"
    if text is not None:
        path.write_text(text)
    with pytest.raises(line.SimulationError, match=reason):
        line.read_settled(path)


def test_read_settled_known_answer(tmp_path):
    path = tmp_path / "settle.ic"
    path.write_text(SETTLED_FILE)
    assert line.read_settled(path) == {"vdd": 0.665, "xa.ae0": 0.66487, "xa.xso0.nmid": 0.0307784}


def test_operating_point_iterations():
    assert line.operating_point_iterations("Total iterations = 7909\nTransient iterations = 6302\n") == 1607
    assert line.operating_point_iterations("Total iterations = 1222\nTransient iterations = 0\n") == 1222
    assert line.operating_point_iterations("Total iterations = 12\n") == 12
    assert line.operating_point_iterations("no counts\n") is None


def test_settled_deck_starts_from_the_settled_voltages(tmp_path):
    setup = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    settings = [current for _, current in line.codes.walk(line.codes.boundary_codes(24))]
    loads = [(0.0, settings[0])] + [(1e-9 * n, current) for n, current in enumerate(settings[1:], start=1)]
    plain = line.walk_deck(setup, [(0, 0), (1e-8, 0)], 1e-8, "walk_24", flops=loads)
    assert "v(xdiv.a)={vdd}" in plain and "xa.xae1.mid1" not in plain
    setup["settled"] = SETTLED
    text = line.walk_deck(setup, [(0, 0), (1e-8, 0)], 1e-8, "walk_24", flops=loads)
    assert "v(xdiv.a)=0.52" in text and "v(xa.xae1.mid1)=0.001" in text and "v(held0)=0.0003" in text
    assert "v(src)" not in text and "_next)" not in text.split(".options")[0].split(".nodeset", 1)[1]
    assert "\ntran 1p" in text
    settle = line.walk_deck(setup, [(0, 0), (1e-8, 0)], 1e-8, "settle", static=[(0.0, line.codes.setting(4))], settle=True)
    assert "\nop\n" in settle and "wrnodev settle.ic" in settle and "\ntran" not in settle
