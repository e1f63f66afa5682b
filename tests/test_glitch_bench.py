import numpy as np
import pytest

from qdll import benches, codes, model, spice

glitch = benches.load("glitch")

VDD = 0.7
T = glitch.PERIOD
EDGE = 10e-12
STEP = 1e-12
CK0_DELAY = 30e-12  # ck0 rises this long after each source edge
LINE = 90e-12  # ck0 to ck_out


def wave(time, rises, falls, low_first=True):
    """Linear edges centred on the given times, low at the start unless LOW_FIRST is false."""
    ramp = lambda centre: np.clip((time - centre + EDGE / 2) / EDGE, 0, 1)  # noqa: E731
    level = np.zeros_like(time) if low_first else np.ones_like(time)
    for centre in rises:
        level += ramp(centre)
    for centre in falls:
        level -= ramp(centre)
    return VDD * level


def run(phases, entry_lag=2, wake_lag=2, cut=None):
    """Source times of the cases, and a time base with ck_out, en and ck0 as the bench probes them.

    ck_out copies ck0's pulses delayed by LINE, except the pulses that rise from ENTRY_LAG
    falling edges after en falls until WAKE_LAG falling edges after it rises. CUT (time,
    width) adds a high pulse of that width to ck_out.
    """
    cases = glitch.case_times(phases)
    stop = cases[-1][2] + glitch.AWAKE_CYCLES * T
    time = np.arange(0, stop, STEP)
    edges = np.arange(glitch.loop.CLOCK_DELAY, stop, T) + CK0_DELAY
    en_falls = [entry + 20e-12 for _, entry, _ in cases]
    en_rises = [wake + 20e-12 for _, _, wake in cases]
    en = wave(time, [0.0] + en_rises, en_falls)
    passed = []
    for rise in edges:
        fall = rise + T / 2
        closed = any(sum(1 for f in edges + T / 2 if down < f <= rise) >= entry_lag
                     and not sum(1 for f in edges + T / 2 if up < f <= rise) >= wake_lag
                     for down, up in zip(en_falls, en_rises))
        if not closed:
            passed.append((rise + LINE, fall + LINE))
    out_rises, out_falls = [p[0] for p in passed], [p[1] for p in passed]
    if cut is not None:
        out_rises.append(cut[0])
        out_falls.append(cut[0] + cut[1])
    ck_out = wave(time, sorted(out_rises), sorted(out_falls))
    ck0 = wave(time, edges, edges + T / 2)
    return cases, time, [ck_out, en, ck0]


def test_case_times_spread_over_a_cycle():
    cases = glitch.case_times([0, 0.25, 0.5])
    assert [case[0] for case in cases] == [0, 0.25, 0.5]
    for case in cases:
        assert case[2] - case[1] == pytest.approx(glitch.STANDBY_CYCLES * T)
    assert cases[0][1] == pytest.approx(glitch.loop.CLOCK_DELAY + glitch.START_CYCLES * T)
    assert cases[1][1] - cases[0][1] == pytest.approx((glitch.STANDBY_CYCLES + glitch.AWAKE_CYCLES + 0.25) * T)


def test_clean_run_has_no_glitch():
    cases, time, signals = run([0.0, 0.5])
    result = glitch.analyse_standby(time, signals, cases, VDD)
    assert [event["kind"] for event in result["events"]] == ["entry", "wake", "entry", "wake"]
    assert result["glitches"] == []
    assert result["narrowest_high"] == pytest.approx(T / 2, abs=0.5e-12)
    # en reaches the lines 20 ps after its source edge, and ck0 rose 30 ps after the source
    assert result["events"][0]["after_ck0"] == pytest.approx(T - 10e-12, abs=0.5e-12)
    assert result["events"][2]["after_ck0"] == pytest.approx(T / 2 - 10e-12, abs=0.5e-12)


def test_gating_lag_in_cycles():
    cases, time, signals = run([0.0], entry_lag=2, wake_lag=2)
    early = glitch.analyse_standby(time, signals, cases, VDD)["events"]
    cases, time, signals = run([0.0], entry_lag=1, wake_lag=3)
    late = glitch.analyse_standby(time, signals, cases, VDD)["events"]
    assert late[0]["lag_cycles"] == pytest.approx(early[0]["lag_cycles"] - 1, abs=0.01)
    assert late[1]["lag_cycles"] == pytest.approx(early[1]["lag_cycles"] + 1, abs=0.01)
    glitch.check_gating(early)


@pytest.mark.parametrize("kind, offset", [("entry", 2.8), ("wake", 0.3)])
def test_glitch_goes_to_the_event_before_it(kind, offset):
    # each cut lands where ck_out rests low, in standby or before the wake has taken effect
    cases, time, signals = run([0.25, 0.75])
    event = 0 if kind == "entry" else 1
    source = cases[1][1 + event]
    cases, time, signals = run([0.25, 0.75], cut=(source + offset * T, 40e-12))
    result = glitch.analyse_standby(time, signals, cases, VDD)
    counts = [event["glitches"] for event in result["events"]]
    expected = [0, 0, 0, 0]
    expected[2 + event] = 1
    assert counts == expected
    assert result["glitches"][0]["what"].startswith("high pulse of 40.")


def test_wide_pulse_is_no_glitch():
    cases, time, signals = run([0.25])
    cases, time, signals = run([0.25], cut=(cases[0][1] + 2.6 * T, 0.45 * T))
    assert glitch.analyse_standby(time, signals, cases, VDD)["glitches"] == []


def test_check_gating_fails_when_ck_out_runs_on():
    cases, time, signals = run([0.0], entry_lag=99)
    events = glitch.analyse_standby(time, signals, cases, VDD)["events"]
    with pytest.raises(spice.SimulationError, match="not gated"):
        glitch.check_gating(events)
    cases, time, signals = run([0.0], wake_lag=4)
    events = glitch.analyse_standby(time, signals, cases, VDD)["events"]
    with pytest.raises(spice.SimulationError, match="did not toggle"):
        glitch.check_gating(events)


def test_missing_en_edge_fails():
    cases, time, signals = run([0.0])
    signals[1] = np.full(time.size, VDD)
    with pytest.raises(ValueError, match="en made 0 entry edges"):
        glitch.analyse_standby(time, signals, cases, VDD)


def test_garbled_trace_fails():
    cases, time, signals = run([0.0])
    signals[0] = np.where(time > 2e-9, np.nan, signals[0])
    with pytest.raises(ValueError):
        glitch.analyse_standby(time, signals, cases, VDD)


def test_pulse_cut_by_an_entry_goes_to_the_entry():
    # en reaches the lines 56 ps after ck_out rose, and that pulse is cut 10 ps after it
    cases, time, signals = run([0.5])
    arrival = cases[0][1] + 20e-12
    signals[0] = np.where((time > arrival + 10e-12) & (time < arrival + 120e-12), 0.0, signals[0])
    result = glitch.analyse_standby(time, signals, cases, VDD)
    assert [event["glitches"] for event in result["events"]] == [1, 0]
    assert result["glitches"][0]["time"] < arrival < result["glitches"][0]["end"]
    assert result["glitches"][0]["what"].startswith("high pulse of 66.")


def test_standby_deck_switches_en_alone(tmp_path):
    corner = {"name": "tt", "header": tmp_path / "header.spice", "netlist": glitch.loop.ROOT / "tests/cases/loop_line_cells.sp",
              "dir": tmp_path, "vdd": VDD}
    cases = glitch.case_times([0, 0.5])
    deck, stop = glitch.standby_deck(corner, 44, cases)
    assert stop == pytest.approx(cases[-1][2] + glitch.AWAKE_CYCLES * T, abs=1e-15)
    assert deck.count("BUFx2_ASAP7_75t_R\n") == 4  # held0, held1, en and lead's load
    source = next(line for line in deck.splitlines() if line.startswith("Va_en "))
    levels = [word.strip("{}") for word in source[source.index("(") + 1:-1].split()[1::2]]
    assert levels == ["vdd*1"] * 2 + ["vdd*0", "vdd*0", "vdd*1", "vdd*1", "vdd*0", "vdd*0", "vdd*1"]
    instance = next(line for line in deck.splitlines() if line.startswith("Xcore "))
    pins = instance.split()[7:-3]
    assert len(pins) == 64 and set(pins) == {"held0", "held1"}
    # code 44: tap 5 on chain O, tap 6 on chain E, slices 4 to 7 on chain O, the same for line B
    for line in (pins[:32], pins[32:]):
        assert [index for index, pin in enumerate(line[:24]) if pin == "held1"] == [3, 12 + 2]
        assert line[24:] == ["held0"] * 4 + ["held1"] * 4
    assert " uic\n" in deck and deck.rstrip().endswith(".end")


# SEARCH RUN
def held(tap_e, tap_o, weight_o):
    return codes.Setting(tap_e, tap_o, (1,) * weight_o + (0,) * (codes.SLICES - weight_o))


class Scripted:
    """A controller that goes through STATES with one setting pair a state, both lines alike."""

    def __init__(self, states, settings):
        self.rows = list(zip(states, settings))
        self.row = -1
        self.code = 0

    def rising_edge(self):
        self.row = min(self.row + 1, len(self.rows) - 1)
        self.state, self.current = self.rows[self.row]

    def falling_edge(self, lead):
        pass

    def setting(self):
        return self.current

    def setting_b(self):
        return self.current


def test_search_settings_come_from_the_controller():
    rows = glitch.search_settings(44.72)
    assert rows[-1][0] == model.ACQUIRE and {row[0] for row in rows[:-1]} <= {model.STARTUP, model.SEARCH}
    steps = glitch.probe_steps(rows)
    taps = [(glitch.weighted_tap(start[0]), glitch.weighted_tap(changes[-1][0])) for start, changes in steps]
    assert taps == [(0, 1), (1, 3), (3, 7), (7, 5), (5, 6), (6, 5)]
    # the lines walk from c = 1 to 3, a chain move or a coarse step an edge
    start, changes, moved = glitch.same_chain_step(steps)
    assert moved == [1, 3] and start == (held(0, 1, 8),) * 2
    assert [glitch.describe(before[0], after[0]) for before, after in zip([start] + changes, changes)] == [
        "chain E from tap 0 to 2", "weight from tap 1 to 2", "chain O from tap 1 to 3", "weight from tap 2 to 3"]


def test_a_placing_controller_gives_a_step_of_one_change():
    states = [model.STARTUP] + [model.SEARCH] * 9 + [model.ACQUIRE]
    settings = [held(0, 1, 0)] * 2 + [held(2, 1, 8)] * 4 + [held(4, 3, 8)] * 4 + [held(4, 3, 8)]
    rows = glitch.search_settings(40, Scripted(states, settings))
    start, changes, moved = glitch.same_chain_step(glitch.probe_steps(rows))
    assert moved == [1, 3] and start == (held(2, 1, 8),) * 2 and changes == [(held(4, 3, 8),) * 2]
    assert glitch.describe(start[0], changes[0][0]) == "chain E from tap 2 to 4, chain O from tap 1 to 3"


def test_a_search_that_never_ends_fails():
    with pytest.raises(ValueError, match="did not end"):
        glitch.search_settings(1000)


def test_probe_steps_group_changes_on_successive_edges():
    a, b, c, d = held(0, 1, 0), held(2, 1, 8), held(2, 1, 0), held(2, 3, 0)
    rows = [(model.SEARCH, setting, setting) for setting in (a, a, b, c, c, c, d, d)] + [(model.ACQUIRE, d, d)]
    assert glitch.probe_steps(rows) == [((a, a), [(b, b), (c, c)]), ((c, c), [(d, d)])]


def test_weighted_tap_reads_either_chain():
    assert glitch.weighted_tap(held(4, 3, 0)) == 4
    assert glitch.weighted_tap(held(4, 3, 8)) == 3
    assert glitch.weighted_tap(held(4, 3, 5)) is None


def test_same_chain_step_needs_one():
    a, b = held(0, 1, 0), held(2, 1, 8)
    with pytest.raises(ValueError, match="no probe step"):
        glitch.same_chain_step([((a, a), [(b, b)])])
    with pytest.raises(ValueError, match="not one tap"):
        glitch.same_chain_step([((a, a), [(held(2, 1, 3),) * 2])])
    with pytest.raises(ValueError, match="not one tap"):
        glitch.same_chain_step([((a, b), [(b, b)])])


def test_change_times_come_sooner_than_the_controller():
    times = glitch.change_times(4, 0.25)
    assert times[0] == pytest.approx(glitch.loop.CLOCK_DELAY + (glitch.START_CYCLES + 0.25) * T)
    assert np.diff(times) == pytest.approx([3.75 * T] * 3)
    # each change meets ck0 a quarter period earlier in its cycle than the one before
    assert [((time - glitch.loop.CLOCK_DELAY) / T) % 1 for time in times] == pytest.approx([0.25, 0.0, 0.75, 0.5])


def test_select_sources_buffer_each_moving_port():
    start = (held(0, 1, 8),) * 2
    changes = [(held(2, 1, 8),) * 2, (held(2, 1, 0),) * 2]
    text, pins = glitch.select_sources(start, changes, [1e-9, 2e-9])
    moving = {"sel_e0", "sel_e1", "sel_e_b0", "sel_e_b1"} | {f"wsel{i}" for i in range(8)} | {f"wsel_b{i}" for i in range(8)}
    assert text.count("BUFx2_ASAP7_75t_R\n") == 2 + len(moving)
    assert {line.split()[0][3:] for line in text.splitlines() if line.startswith("Va_")} == moving
    wave = next(line for line in text.splitlines() if line.startswith("Va_wsel3 "))
    levels = [word.strip("{}") for word in wave[wave.index("(") + 1:-1].split()[1::2]]
    assert levels == ["vdd*1", "vdd*1", "vdd*1", "vdd*1", "vdd*0"]
    assert wave.split("(")[1].split()[2] == "1e-09" and wave.split("(")[1].split()[6] == "2e-09"
    pins = pins.split()
    assert len(pins) == 64 and pins[0] == "sel_e0" and pins[12] == "held1" and pins[13] == "held0"
    assert pins[32] == "sel_e_b0" and pins[44] == "held1"


def test_search_deck_holds_en_and_starts_from_a_ramp(tmp_path):
    corner = {"name": "tt", "header": tmp_path / "header.spice", "netlist": glitch.loop.ROOT / "tests/cases/loop_line_cells.sp",
              "dir": tmp_path, "vdd": VDD}
    start = (held(0, 1, 8),) * 2
    changes = [(held(2, 1, 8),) * 2, (held(2, 1, 0),) * 2, (held(2, 3, 0),) * 2]
    deck, times, stop = glitch.search_deck(corner, start, changes, 0.0)
    assert len(times) == 3 and stop == pytest.approx(times[-1] + glitch.SEARCH_TAIL * T, rel=1e-5)
    instance = next(line for line in deck.splitlines() if line.startswith("Xcore "))
    assert instance.split()[6] == "held1" and len(instance.split()[7:-3]) == 64
    assert " uic\n" in deck and "Vdd VDD 0 pwl(" in deck and deck.rstrip().endswith(".end")


def search_wave(times, shifts, cut=None, partial=None, drop=None):
    """ck_out and ck0 as the search deck probes them: ck_out is ck0 delayed by LINE, plus
    SHIFTS[k] from the change at TIMES[k] on. CUT (time, width) adds a high pulse, PARTIAL a
    time where ck_out dips to half vdd, DROP the time of a ck0 pulse that ck_out leaves out."""
    stop = times[-1] + glitch.SEARCH_TAIL * T
    time = np.arange(0, stop, STEP)
    edges = np.arange(glitch.loop.CLOCK_DELAY, stop, T) + CK0_DELAY
    rises, falls = [], []
    for edge in edges:
        if drop is not None and abs(edge - drop) < T / 2:
            continue
        earlier = [shift for when, shift in zip(times, shifts) if when <= edge]
        delay = LINE + (earlier[-1] if earlier else 0.0)
        rises.append(edge + delay)
        falls.append(edge + T / 2 + delay)
    if cut is not None:
        rises.append(cut[0])
        falls.append(cut[0] + cut[1])
    ck_out = wave(time, sorted(rises), sorted(falls))
    if partial is not None:
        ck_out = np.where(np.abs(time - partial) < 5e-12, VDD / 2, ck_out)
    return time, [ck_out, wave(time, edges, edges + T / 2)], stop


def low_phase(after):
    """A time where ck_out rests low, in the first cycle of ck0 that starts after AFTER."""
    first = glitch.loop.CLOCK_DELAY + CK0_DELAY
    return first + np.ceil((after - first) / T) * T + LINE + 0.65 * T


def test_clean_search_step_has_no_glitch():
    times = glitch.change_times(4, 0.25)
    time, signals, stop = search_wave(times, [0, 0, 9e-12, 18e-12])
    result = glitch.analyse_search(time, signals, times, stop, VDD)
    assert result["glitches"] == [] and result["counts"] == [0, 0, 0, 0]
    assert result["delay_before"] == pytest.approx(LINE, abs=1e-12)
    assert result["delay_after"] == pytest.approx(LINE + 18e-12, abs=1e-12)
    # the source's change at 0.25 T after its edge, and ck0 rising 30 ps after the source
    assert result["after_ck0"] == pytest.approx([0.25 * T - CK0_DELAY, T - CK0_DELAY, 0.75 * T - CK0_DELAY,
                                                 0.5 * T - CK0_DELAY], abs=0.5e-12)
    glitch.check_shift(result, [1, 3])


@pytest.mark.parametrize("change", [1, 2])
def test_search_glitch_goes_to_the_change_before_it(change):
    times = glitch.change_times(4, 0.0)
    time, signals, stop = search_wave(times, [0] * 4, cut=(low_phase(times[change] + T), 40e-12))
    result = glitch.analyse_search(time, signals, times, stop, VDD)
    # the 40 ps pulse and the two parts of the low pulse it splits
    expected = [0, 0, 0, 0]
    expected[change] = 3
    assert result["counts"] == expected
    kinds = [glitch["what"].split(" of ")[0] for glitch in result["glitches"]]
    assert kinds == ["low pulse", "high pulse", "low pulse"] and result["glitches"][1]["what"].startswith("high pulse of 40.")


def test_search_partial_pulse_counts():
    times = glitch.change_times(4, 0.0)
    time, signals, stop = search_wave(times, [0] * 4, partial=low_phase(times[3]) - 0.4 * T)
    result = glitch.analyse_search(time, signals, times, stop, VDD)
    assert result["counts"] == [0, 0, 0, 1] and result["glitches"][0]["what"].startswith("partial pulse from high")


@pytest.mark.parametrize("shift, counts", [(-20e-12, [0, 0, 0, 0]), (-40e-12, [0, 0, 1, 0])])
def test_search_step_shortens_one_low_pulse(shift, counts):
    # an earlier ck_out shortens the low pulse across the change to 0.5 T + SHIFT, against 0.4 T = 125 ps
    times = glitch.change_times(4, 0.0)
    time, signals, stop = search_wave(times, [0, 0, shift, shift])
    assert glitch.analyse_search(time, signals, times, stop, VDD)["counts"] == counts


def test_search_glitch_before_the_first_change_fails():
    times = glitch.change_times(4, 0.0)
    time, signals, stop = search_wave(times, [0] * 4, partial=times[0] - 0.5 * T)
    with pytest.raises(spice.SimulationError, match="before the first change"):
        glitch.analyse_search(time, signals, times, stop, VDD)


def test_search_missing_pulse_fails():
    times = glitch.change_times(4, 0.0)
    time, signals, stop = search_wave(times, [0] * 4, drop=times[1] + 2 * T)
    with pytest.raises(spice.SimulationError, match="did not pass every pulse"):
        glitch.analyse_search(time, signals, times, stop, VDD)


def test_search_garbled_trace_fails():
    times = glitch.change_times(4, 0.0)
    time, signals, stop = search_wave(times, [0] * 4)
    signals[0] = np.where(time > times[1], np.nan, signals[0])
    with pytest.raises(ValueError):
        glitch.analyse_search(time, signals, times, stop, VDD)
    time, signals, stop = search_wave(times, [0] * 4)
    signals[1] = np.zeros_like(time)
    with pytest.raises(ValueError):
        glitch.analyse_search(time, signals, times, stop, VDD)


@pytest.mark.parametrize("before, after, taps, passes", [
    (50e-12, 68e-12, [1, 3], True), (68e-12, 50e-12, [3, 1], True), (68e-12, 50e-12, [1, 3], False),
    (50e-12, 68e-12, [3, 1], False), (50e-12, 51e-12, [1, 3], False), (50e-12, 44e-12, [7, 5], True)])
def test_check_shift_needs_the_step_sign_and_size(before, after, taps, passes):
    result = {"delay_before": before, "delay_after": after}
    if passes:
        glitch.check_shift(result, taps)
    else:
        with pytest.raises(spice.SimulationError, match="moved"):
            glitch.check_shift(result, taps)


def test_out_delays_pair_each_ck0_edge():
    ck0 = np.array([1e-9, 1.3e-9, 1.6e-9])
    out = np.array([1.09e-9, 1.41e-9, 1.95e-9])
    assert glitch.out_delays(ck0, out, T) == [(1e-9, pytest.approx(90e-12)), (1.3e-9, pytest.approx(110e-12))]
