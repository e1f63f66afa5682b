import math
import re

import numpy as np
import pytest

from qdll import benches
from qdll.spice import SimulationError

detector = benches.load("detector")

PS = 1e-12
FS = 1e-15


# DECISIONS

def test_decision_levels():
    assert detector.decision(0.69, 0.01, 0.7) == 1
    assert detector.decision(0.01, 0.69, 0.7) == 0
    assert detector.decision(0.50, 0.01, 0.7) is None
    assert detector.decision(0.69, 0.69, 0.7) is None


# REGENERATION TIME CONSTANT

def test_tau_of_an_exact_exponential_latch():
    offsets = np.array([1000, 300, 100, 30, 10]) * FS
    delays = 20 * PS - 5 * PS * np.log(offsets / (1000 * FS))
    assert detector.regeneration_tau(offsets, delays) == pytest.approx(5 * PS, rel=1e-6)


def test_tau_sign_follows_the_slope():
    offsets = np.array([1000, 100, 10]) * FS
    delays = 20 * PS + 3 * PS * np.log(offsets / FS)
    assert detector.regeneration_tau(offsets, delays) == pytest.approx(-3 * PS, rel=1e-6)


@pytest.mark.parametrize("offsets, delays", [
    ([1e-12, 1e-13], [1e-11, 2e-11]),
    ([1e-12, -1e-13, 1e-14], [1e-11, 2e-11, 3e-11]),
    ([1e-12, 1e-13, 1e-14], [1e-11, math.nan, 3e-11]),
    ([1e-12, 1e-13, 1e-14], [1e-11, 2e-11]),
])
def test_tau_refuses_garbled_input(offsets, delays):
    with pytest.raises(ValueError):
        detector.regeneration_tau(offsets, delays)


# FLIP SEARCH

def fake_detector(flip, half_window=0.0):
    def decide(lead):
        if abs(lead - flip) <= half_window:
            return {"decision": None}
        return {"decision": int(lead > flip)}
    return decide


def test_flip_search_brackets_a_sharp_flip():
    span, steps = 8 * PS, 15
    low, high, at_low, at_high = detector.flip_search(fake_detector(1.234 * PS), -span, span, steps)
    assert low < 1.234 * PS < high
    assert high - low == pytest.approx(2 * span / 2 ** steps)
    assert at_low["decision"] == 0 and at_high["decision"] == 1


def test_flip_search_brackets_an_unclean_window():
    low, high, _, _ = detector.flip_search(fake_detector(-2 * PS, 0.45 * PS), -8 * PS, 8 * PS, 16)
    assert -2.6 * PS < low < -2.45 * PS
    assert -1.55 * PS < high < -1.4 * PS


def test_flip_search_refuses_a_reversed_detector():
    def reversed_detector(lead):
        return {"decision": int(lead < 0)}
    with pytest.raises(SimulationError):
        detector.flip_search(reversed_detector, -8 * PS, 8 * PS, 4)


def recording(decide):
    """DECIDE that keeps its results, as the bench's does, and the leads it ran."""
    results, leads = {}, []

    def cached(lead):
        if lead not in results:
            leads.append(lead)
            results[lead] = decide(lead)
        return results[lead]
    return cached, leads


@pytest.mark.parametrize("flip", [3.2 * PS, 2.05 * PS, 3.97 * PS])
def test_flip_search_from_a_near_bracket_makes_the_runs_of_the_whole_search_below_it(flip):
    whole, whole_leads = recording(fake_detector(flip))
    near, near_leads = recording(fake_detector(flip))
    expected = detector.flip_search(whole, -8 * PS, 8 * PS, 9)
    found = detector.flip_search(near, -8 * PS, 8 * PS, 9, 3 * PS, 3)
    assert found[:2] == expected[:2]
    assert found[1] - found[0] == pytest.approx(16 * PS / 2 ** 9)
    # the 2 to 4 ps bracket spares the ends and the first halving at 0
    assert set(near_leads) == set(whole_leads) - {-8 * PS, 8 * PS, 0.0}
    assert len(near_leads) == len(whole_leads) - 3


@pytest.mark.parametrize("flip", [5.3 * PS, 1.2 * PS, -6.1 * PS])
def test_flip_search_beyond_the_near_bracket_falls_back_to_the_whole_search(flip):
    whole, whole_leads = recording(fake_detector(flip))
    near, near_leads = recording(fake_detector(flip))
    expected = detector.flip_search(whole, -8 * PS, 8 * PS, 9)
    assert detector.flip_search(near, -8 * PS, 8 * PS, 9, 3 * PS, 3)[:2] == expected[:2]
    assert set(whole_leads) <= set(near_leads) and len(near_leads) <= len(whole_leads) + 1


def test_flip_search_from_a_near_bracket_keeps_an_unclean_window():
    whole, _ = recording(fake_detector(3.2 * PS, 0.3 * PS))
    near, _ = recording(fake_detector(3.2 * PS, 0.3 * PS))
    low, high, _, _ = detector.flip_search(near, -8 * PS, 8 * PS, 12, 3 * PS, 3)
    assert 2.8 * PS < low < 2.9 * PS and 3.5 * PS < high < 3.6 * PS
    assert (low, high) == detector.flip_search(whole, -8 * PS, 8 * PS, 12)[:2]


def test_flip_search_from_a_near_bracket_refuses_a_reversed_detector():
    def reversed_detector(lead):
        return {"decision": int(lead < 0)}
    with pytest.raises(SimulationError):
        detector.flip_search(recording(reversed_detector)[0], -8 * PS, 8 * PS, 6, 3 * PS, 3)


def test_flip_search_refuses_a_non_monotonic_detector():
    def noisy(lead):
        if abs(lead) < 1 * PS:
            return {"decision": None}
        if 3 * PS < lead < 5 * PS:
            return {"decision": 0}
        return {"decision": int(lead > 0)}
    with pytest.raises(SimulationError):
        detector.flip_search(noisy, -8 * PS, 8 * PS, 12)


# SOURCES

def test_source_points_toggle_with_clock_edges():
    points = detector.edges_to_points(1, [100 * PS, 50 * PS], 0.7, 300 * PS)
    assert points[0] == (0.0, 0.7)
    assert points[1:3] == [(50 * PS, 0.7), (70 * PS, 0.0)]
    assert points[3:5] == [(100 * PS, 0.0), (120 * PS, 0.7)]
    assert points[-1] == (300 * PS, 0.7)


def test_regeneration_fit_intercept_known_answer():
    offsets = np.array([400, 200, 100, 50]) * FS
    delays = -100 * PS - 4 * PS * np.log(offsets)
    tau, intercept = detector.regeneration_fit(offsets, delays)
    assert tau == pytest.approx(4 * PS, rel=1e-6)
    assert intercept == pytest.approx(-100 * PS, rel=1e-6)


# LATCH SMALL-SIGNAL

def single_pole(gain, resistance, capacitance):
    frequency = np.logspace(6, 11, 51)
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    return frequency, np.full_like(frequency, gain), impedance.real, impedance.imag


@pytest.mark.parametrize("capacitance", [2e-15, 4e-15])
def test_gate_small_signal_known_answer(capacitance):
    gain, resistance, found = detector.gate_small_signal(*single_pole(12.0, 20e3, capacitance))
    assert gain == pytest.approx(12.0)
    assert resistance == pytest.approx(20e3, rel=1e-3)
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_gate_small_signal_refuses_a_gate_without_gain_or_a_short_sweep():
    with pytest.raises(ValueError):
        detector.gate_small_signal(*single_pole(0.8, 20e3, 2e-15))
    frequency, gain, real, imag = single_pole(12.0, 20e3, 2e-15)
    with pytest.raises(ValueError):
        detector.gate_small_signal(frequency[:20], gain[:20], real[:20], imag[:20])


# LEAD DELAY

VDD = 0.7
CK0_RISES = (150 * PS, 462.5 * PS)  # second rise is the test edge


def ramp_wave(time, start, toggles):
    """A rail-to-rail wave from START (0 or 1) that toggles at each time given, with 10 ps edges."""
    level = np.full(time.size, float(start))
    for index, when in enumerate(sorted(toggles)):
        new = start if index % 2 else 1 - start
        ramp = np.clip((time - when) / (10 * PS), 0, 1)
        level = np.where(time >= when, (1 - new) + (2 * new - 1) * ramp, level)
    return level * VDD


def fake_simulation(moves):
    """Waves of detector_run's two copies: MOVES maps a copy to (q edge, lead_buf edge) after
    the sampling clock edge, or None where the copy holds its state."""
    def simulate(setup, body, probes, stop, name, initial, max_step=None):
        time = np.arange(0, stop, 0.1 * PS)
        clock = [edge for rise in CK0_RISES for edge in (rise, rise + 156.25 * PS)]
        wave = {"ck0c": ramp_wave(time, 0, clock)}
        for tag, start in (("a", 0), ("b", 1)):
            sample = CK0_RISES[1] + 10 * PS + 5 * PS  # ckr crosses half of vdd 5 ps into its edge
            wave["ckr" + tag] = ramp_wave(time, 0, [edge + 10 * PS for edge in clock])
            wave["ckfb" + tag] = ramp_wave(time, 0, [edge + 12 * PS for edge in clock])
            wave["ck180" + tag] = ramp_wave(time, 1, [edge - 2 * PS for edge in clock])
            move = moves.get(tag)
            flips = [] if move is None else [sample + move[0]]
            wave["q" + tag] = ramp_wave(time, start, flips)
            wave["qb" + tag] = ramp_wave(time, 1 - start, flips)
            wave["lead_buf" + tag] = ramp_wave(time, start, [] if move is None else [sample + move[1]])
        assert probes == ["ck0c"] + [f"{net}{tag}" for tag in "ab" for net in ("ck180", "ckr", "ckfb", "q", "qb", "lead_buf")]
        return time, {probe: wave[probe] for probe in probes}
    return simulate


@pytest.mark.parametrize("moves, settled, delay", [({"a": (20 * PS, 35 * PS)}, 1, 50 * PS),
                                                   ({"b": (22 * PS, 38 * PS)}, 0, 53 * PS)])
def test_lead_delay_known_answer_on_either_edge(monkeypatch, moves, settled, delay):
    monkeypatch.setattr(detector, "simulate", fake_simulation(moves))
    result = detector.detector_run({"vdd": VDD}, 0.0, "fake")
    assert result["decision"] == settled
    # ckr's 10 ps and its 5 ps to half of vdd, then the buffer's move, which crosses 5 ps into its edge as ck0 does
    assert result["lead_delay"] == {settled: pytest.approx(delay, abs=0.2 * PS)}


def test_lead_delay_needs_a_moving_buffer(monkeypatch):
    monkeypatch.setattr(detector, "simulate", fake_simulation({"a": (20 * PS, 1e-9)}))
    result = detector.detector_run({"vdd": VDD}, 0.0, "fake")
    assert result["decision"] == 1
    assert result["lead_delay"] == {}


# SHARED START

def test_shifted_points_start_with_the_level_there():
    points = [(0.0, 0.0), (10 * PS, 0.0), (30 * PS, 1.0), (50 * PS, 1.0)]
    found = detector.shifted(points, 20 * PS)
    assert [t for t, _ in found] == pytest.approx([0.0, 10 * PS, 30 * PS])
    assert [v for _, v in found] == pytest.approx([0.5, 1.0, 1.0])
    assert detector.pwl(points, 20 * PS).startswith("pwl(0.000000000e+00 0.5 1.000000000e-11 1 ")


STATE_TEXT = """* Intermediate Transient Solution
* Circuit: * detector runs, pd_start
* Recorded at simulation time: 4.2e-10
.ic v(vdd) = 0.7
.ic v(ck_srcc) = 0
.ic v(ck0c) = 1.61553e-05
.ic v(xpda.xb2.mid) = -0.0477784
.ic v(qb) = 0.699991
"""


def test_read_state_known_answer(tmp_path):
    path = tmp_path / "start.ic"
    path.write_text(STATE_TEXT)
    state = detector.read_state(path, 420 * PS)
    assert state == {"vdd": 0.7, "ck_srcc": 0.0, "ck0c": pytest.approx(1.61553e-05),
                     "xpda.xb2.mid": pytest.approx(-0.0477784), "qb": pytest.approx(0.699991)}


@pytest.mark.parametrize("text", [STATE_TEXT.replace("4.2e-10", "4.3e-10"), STATE_TEXT.replace("Recorded at", "Taken at"),
                                  STATE_TEXT + ".ic v(qa) = x\n", STATE_TEXT + ".ic v(qa) = nan\n",
                                  STATE_TEXT + "v(qa) 0.1\n", "\n".join(STATE_TEXT.splitlines()[:3])])
def test_read_state_refuses_a_wrong_time_or_a_garbled_line(tmp_path, text):
    path = tmp_path / "start.ic"
    path.write_text(text)
    with pytest.raises(SimulationError):
        detector.read_state(path, 420 * PS)


def test_read_state_needs_the_file(tmp_path):
    with pytest.raises(SimulationError):
        detector.read_state(tmp_path / "none.ic", 420 * PS)


def test_held_lines_hold_every_node_but_the_supplies_and_sources():
    state = {"vdd": 0.7, "vss": 0.0, "ck_srcc": 0.7, "src": 0.0, "sel_e0_src": 0.7, "ck0c": 1e-5, "xpda.src": 0.3}
    state.update({f"n{index}": index / 100 for index in range(9)})
    lines = detector.held_lines(state)
    held = dict(re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(lines)))
    assert set(held) == {"ck0c", "xpda.src"} | {f"n{index}" for index in range(9)}
    assert float(held["ck0c"]) == pytest.approx(1e-5) and float(held["n8"]) == pytest.approx(0.08)
    assert all(line.startswith(".ic ") and line.count("v(") <= 8 for line in lines) and len(lines) == 2


def fake_resume(calls, moves):
    simulate = fake_simulation(moves)

    def resume(setup, body, probes, stop, name, start):
        calls.append((start["until"], body))
        return simulate(setup, body, probes, stop, name, None)
    return resume


@pytest.mark.parametrize("lead, used", [(8 * PS, 445 * PS), (30 * PS, 420 * PS), (40 * PS, None)])
def test_detector_run_starts_from_the_latest_shared_time_ahead_of_its_data_edge(monkeypatch, lead, used):
    calls = []
    simulate = fake_simulation({"a": (20 * PS, 35 * PS)})

    def whole(setup, body, probes, stop, name, initial, max_step=None):
        calls.append((None, body))
        return simulate(setup, body, probes, stop, name, initial)
    monkeypatch.setattr(detector, "simulate", whole)
    monkeypatch.setattr(detector, "resume", fake_resume(calls, {"a": (20 * PS, 35 * PS)}))
    detector.detector_run({"vdd": VDD}, lead, "fake", [{"until": until} for until in detector.SHARED_UNTIL])
    assert [kind for kind, _ in calls] == [used]
    clock = next(line for line in calls[0][1] if line.startswith("Vckc"))
    first = float(re.search(r"pwl\(\S+ (\S+)", clock).group(1))
    # the clock source is low at the shared times and high at the start of a whole run
    assert first == (VDD if used is None else 0)


def test_resume_joins_the_shared_waves(monkeypatch, tmp_path):
    decks = []
    until = detector.SHARED_UNTIL[0]
    start = {"until": until, "state": {"qa": 0.7, "ck_srcc": 0.0},
             "time": np.array([0.0, 200 * PS, until]), "waves": {"q": np.array([0.1, 0.2, 0.3])}}
    monkeypatch.setattr(detector, "run", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(detector, "read_wrdata", lambda path, stop: (np.array([0.0, stop]), [np.array([0.4, 0.5])]))
    time, waves = detector.resume({"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}, [], ["q"],
                                  until + 100 * PS, "pd00", start)
    assert time == pytest.approx([0.0, 200 * PS, until, until + 100 * PS])
    assert waves["q"] == pytest.approx([0.1, 0.2, 0.4, 0.5])
    assert ".ic v(qa)=0.7" in decks[0] and "ck_srcc" not in decks[0]
    assert ".tran 0.1p 1.000000e-10 0 " in decks[0]

    monkeypatch.setattr(detector, "read_wrdata", lambda path, stop: (np.array([0.0, stop]), []))
    with pytest.raises(SimulationError):
        detector.resume({"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}, [], ["q"], until + 100 * PS, "pd00", start)


def test_shared_start_stops_ahead_of_every_data_edge_the_runs_take():
    # the window runs take the flip, which sits 4 ps out at most, plus 25 ps
    # and the search runs 8 ps at most
    assert detector.SECOND_EDGE - 29 * PS >= detector.SHARED_UNTIL[0] + detector.SHARED_GUARD
    assert detector.SECOND_EDGE - 8 * PS >= detector.SHARED_UNTIL[-1] + detector.SHARED_GUARD
    assert detector.FIRST_EDGE + 0.6 * detector.FAST_PERIOD + 60 * PS < detector.SHARED_UNTIL[0]


def test_shared_start_writes_the_state_at_each_shared_time(monkeypatch, tmp_path):
    decks = {}

    def fake_run(deck, folder, name):
        decks[name] = deck
        stop = float(re.search(r"^\.tran 0\.1p (\S+)", deck, re.M).group(1))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.ic").write_text(f"* Recorded at simulation time: {stop:.6e}\n.ic v(qa) = {len(decks) / 10}\n")

    def fake_read(path, stop):
        return np.array([0.0, stop / 2, stop]), [np.full(3, float(len(decks)))] * len(detector.PROBES)
    monkeypatch.setattr(detector, "run", fake_run)
    monkeypatch.setattr(detector, "read_wrdata", fake_read)
    starts = detector.shared_start({"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"})
    first, second = detector.SHARED_UNTIL
    assert [start["until"] for start in starts] == [first, second]
    assert [start["state"] for start in starts] == [{"qa": 0.1}, {"qa": 0.2}]
    assert "wrnodev pd_start.ic" in decks["pd_start"] and ".ic v(xpda.t0)=0 " in decks["pd_start"]
    assert f" 0 {detector.SHARED_STEP:.3e}" in decks["pd_start"] and f" 0 {detector.MAX_STEP:.3e}" in decks["pd_start1"]
    assert ".ic v(qa)=0.1" in decks["pd_start1"] and f".tran 0.1p {second - first:.6e} " in decks["pd_start1"]
    assert starts[1]["time"] == pytest.approx([0.0, first / 2, first, first + (second - first) / 2, second])
    assert starts[1]["waves"]["qa"] == pytest.approx([1, 1, 2, 2, 2])
