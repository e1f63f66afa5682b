import numpy as np
import pytest

from qdll import benches, spice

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
