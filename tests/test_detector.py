import math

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
