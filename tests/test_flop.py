import pathlib
import re

import numpy as np
import pytest

from qdll import benches
from qdll.spice import SimulationError

flop = benches.load("flop")

PS = 1e-12
FS = 1e-15
VDD = 0.7
SETUP = {"header": pathlib.Path("/models/header.spice"), "netlist": pathlib.Path("/models/cells.spice"), "vdd": VDD}


# SYNTHETIC FLOP
# Each copy flips at its own lead, and its QN moves at
# nominal + tau * ln(reach / offset) after the ck_ctl crossing, or at the nominal delay
# beyond the reach.

CLOCK_CROSSING = 80 * PS
REACH = 1 * PS


def ramp(time, start, level_from, level_to, width=5 * PS):
    share = np.clip((time - start) / width + 0.5, 0, 1)
    return level_from + (level_to - level_from) * share


def synthetic_waves(lead, copies):
    """Waveforms of one run for COPIES, a dict of tag to (flip, tau, nominal delay)."""
    time = np.arange(0, flop.STOP + 0.05 * PS, 0.1 * PS)
    wave = {"ck_ctl": ramp(time, CLOCK_CROSSING, VDD, 0, width=20 * PS)}
    for tag, held, *_ in flop.COPIES:
        flip, tau, nominal = copies[tag]
        wave["clk" + tag] = ramp(time, CLOCK_CROSSING + 6 * PS, 0, VDD)
        wave["d" + tag] = ramp(time, CLOCK_CROSSING + 6 * PS - lead + flip, 0, VDD)
        settled = 1 if lead > flip else 0
        qn = np.full(time.size, (1 - held) * VDD)
        if settled != held:
            delay = nominal + tau * np.log(max(REACH / abs(lead - flip), 1.0))
            qn = ramp(time, CLOCK_CROSSING + delay, (1 - held) * VDD, (1 - settled) * VDD)
        wave["qn" + tag] = qn
        wave["q" + tag] = VDD - qn
    return time, wave


def patch_runs(monkeypatch, copies):
    """Replace the simulator by the synthetic flop, and count the runs."""
    calls = []
    monkeypatch.setattr(flop, "shared_start", lambda setup: None)
    monkeypatch.setattr(flop, "deck", lambda setup, lead, name, start=None: lead)
    monkeypatch.setattr(flop, "run", lambda lead, folder, name: calls.append(lead))
    monkeypatch.setattr(flop, "read_run", lambda path, start=None: synthetic_waves(calls[-1], copies))
    return calls


def synthetic_setup(tmp_path):
    return {**SETUP, "dir": tmp_path}


# WHOLE SEARCH

@pytest.mark.parametrize("tau_a, tau_b", [(6 * PS, 4 * PS), (4 * PS, 6 * PS)])
def test_search_recovers_the_larger_time_constant(monkeypatch, tmp_path, tau_a, tau_b):
    copies = {"a": (-8.36 * PS, tau_a, 31 * PS), "b": (-9.37 * PS, tau_b, 33 * PS)}
    calls = patch_runs(monkeypatch, copies)
    tau, details = flop.flop_tau(synthetic_setup(tmp_path))
    assert tau == pytest.approx(max(tau_a, tau_b), rel=0.02)
    assert details["sides"]["lead"][0] == pytest.approx(tau_a, rel=0.02)
    assert details["sides"]["lag"][0] == pytest.approx(tau_b, rel=0.02)
    assert details["worst_side"] == ("lead" if tau_a > tau_b else "lag")
    assert details["sides"]["lead"][2] == pytest.approx(-8.36 * PS, abs=2 * FS)
    assert details["sides"]["lag"][2] == pytest.approx(-9.37 * PS, abs=2 * FS)
    assert details["clock_to_q"] == pytest.approx(33 * PS, abs=0.05 * PS)
    assert details["runs"] == len(calls) < 40


def test_search_takes_the_slower_nominal_delay_in_either_order(monkeypatch, tmp_path):
    copies = {"a": (-8.36 * PS, 5 * PS, 36 * PS), "b": (-9.37 * PS, 5 * PS, 30 * PS)}
    patch_runs(monkeypatch, copies)
    _, details = flop.flop_tau(synthetic_setup(tmp_path))
    assert details["clock_to_q"] == pytest.approx(36 * PS, abs=0.05 * PS)


def test_search_fails_on_a_flop_that_never_takes_new_data(monkeypatch, tmp_path):
    copies = {"a": (10 * PS, 5 * PS, 31 * PS), "b": (10 * PS, 5 * PS, 31 * PS)}
    patch_runs(monkeypatch, copies)
    with pytest.raises(SimulationError, match="data lead"):
        flop.flop_tau(synthetic_setup(tmp_path))


def test_search_fails_on_an_unclean_run_beyond_the_bracket(monkeypatch, tmp_path):
    copies = {"a": (-8.36 * PS, 5 * PS, 31 * PS), "b": (-9.37 * PS, 5 * PS, 31 * PS)}
    names = []
    monkeypatch.setattr(flop, "shared_start", lambda setup: None)
    monkeypatch.setattr(flop, "deck", lambda setup, lead, name, start=None: lead)
    monkeypatch.setattr(flop, "run", lambda lead, folder, name: names.append((lead, name)))

    def stuck(path, start=None):
        lead, name = names[-1]
        time, wave = synthetic_waves(lead, copies)
        if name.startswith("flop_tau_"):
            after = time > CLOCK_CROSSING + 20 * PS
            for net in ("qa", "qna", "qb", "qnb"):
                wave[net][after] = VDD / 2
        return time, wave
    monkeypatch.setattr(flop, "read_run", stuck)
    with pytest.raises(SimulationError, match="beyond the bracket"):
        flop.flop_tau(synthetic_setup(tmp_path))


# FIT

@pytest.mark.parametrize("sign", [1, -1])
def test_flip_fit_recovers_tau_and_flip(sign):
    flip = -8.3621 * PS
    low, high = flip - 0.7 * FS, flip + 1.3 * FS
    leads = np.array([24, 10, 4, 1.5]) * FS
    leads = high + leads if sign > 0 else low - leads
    delays = 30 * PS - 5 * PS * np.log(np.abs(leads - flip) / (100 * FS))
    tau, _, fitted, residual = flop.flip_fit(leads, delays, low, high)
    assert tau == pytest.approx(5 * PS, rel=0.01)
    assert fitted == pytest.approx(flip, abs=0.01 * FS)
    assert residual < 0.01 * PS


def test_side_fit_refuses_a_delay_that_grows_with_the_offset():
    leads = np.array([24, 10, 4, 1.5]) * FS
    delays = 30 * PS + 5 * PS * np.log(leads / (100 * FS))
    with pytest.raises(SimulationError, match="grows"):
        flop.side_fit(leads, delays, -2 * FS, 0.0, "lead")


def test_side_fit_refuses_a_delay_that_is_not_logarithmic():
    leads = np.array([24, 10, 4, 1.5]) * FS
    delays = np.array([30, 45, 31, 60]) * PS
    with pytest.raises(SimulationError, match="logarithmic"):
        flop.side_fit(leads, delays, -2 * FS, 0.0, "lead")


@pytest.mark.parametrize("leads, delays", [
    ([24 * FS, 10 * FS, 4 * FS], [30 * PS, 35 * PS, 40 * PS]),
    ([24 * FS, 10 * FS, 4 * FS, np.nan], [30 * PS, 35 * PS, 40 * PS, 45 * PS]),
    ([24 * FS, 10 * FS, 4 * FS, -3 * FS], [30 * PS, 35 * PS, 40 * PS, 45 * PS]),
    ([24 * FS, 10 * FS, 4 * FS, 2 * FS], [30 * PS, 35 * PS, 40 * PS]),
])
def test_side_fit_refuses_garbled_points(leads, delays):
    with pytest.raises(SimulationError):
        flop.side_fit(leads, delays, -2 * FS, 0.0, "lead")


# SELECTION OF RUNS

def result(a, b, delays=None):
    return {"decisions": {"a": a, "b": b}, "delays": delays or {}}


def test_cached_bracket_is_the_narrowest_known():
    results = {-20 * PS: result(0, 0), -9 * PS: result(0, 1), -8.5 * PS: result(0, 1),
               -8 * PS: result(1, 1), 5 * PS: result(1, 1)}
    assert flop.cached_bracket(results, "a") == (-8.5 * PS, -8 * PS)
    assert flop.cached_bracket(results, "b") == (-20 * PS, -9 * PS)


def test_cached_bracket_refuses_a_reversed_copy():
    results = {-20 * PS: result(1, 0), 5 * PS: result(0, 1)}
    with pytest.raises(SimulationError):
        flop.cached_bracket(results, "a")
    with pytest.raises(SimulationError):
        flop.cached_bracket({-20 * PS: result(0, 0)}, "a")


def test_side_points_take_the_moving_copy_within_reach():
    low, high = -1 * FS, 1 * FS
    results = {
        high + 0.5 * FS: result(1, 1, {"a": 70 * PS}),
        high + 3 * FS: result(1, 1, {"a": 60 * PS}),
        high + 20 * FS: result(1, 1, {"a": 50 * PS}),
        high + 90 * FS: result(1, 1, {"a": 40 * PS}),
        low - 3 * FS: result(0, 0, {"b": 55 * PS}),
    }
    leads, delays = flop.side_points(results, "a", low, high, 1)
    assert leads == [high + 3 * FS, high + 20 * FS]
    assert delays == [60 * PS, 50 * PS]
    assert flop.side_points(results, "b", low, high, 0) == ([low - 3 * FS], [55 * PS])


def test_search_steps_reach_the_width():
    steps = flop.search_steps(flop.FLIP_HIGH - flop.FLIP_LOW)
    assert (flop.FLIP_HIGH - flop.FLIP_LOW) / 2 ** steps <= flop.FLIP_WIDTH
    assert (flop.FLIP_HIGH - flop.FLIP_LOW) / 2 ** (steps - 1) > flop.FLIP_WIDTH
    assert flop.search_steps(flop.FLIP_WIDTH / 2) == 0


# WAVEFORMS

def test_evaluate_reads_decisions_and_delay():
    copies = {"a": (-8 * PS, 5 * PS, 31 * PS), "b": (-9 * PS, 5 * PS, 33 * PS)}
    time, wave = synthetic_waves(-8.5 * PS, copies)
    found = flop.evaluate(time, wave, VDD)
    assert found["decisions"] == {"a": 0, "b": 1}
    assert found["delays"] == {}
    time, wave = synthetic_waves(-7 * PS, copies)
    found = flop.evaluate(time, wave, VDD)
    assert found["decisions"] == {"a": 1, "b": 1}
    assert found["delays"]["a"] == pytest.approx(31 * PS, abs=0.02 * PS)
    assert found["clock_edge"] == pytest.approx(16 * PS, abs=0.1 * PS)
    assert found["pin_lead"] == pytest.approx(-7 * PS + 8 * PS, abs=0.02 * PS)


def test_evaluate_refuses_a_copy_that_held_the_wrong_state():
    copies = {"a": (-8 * PS, 5 * PS, 31 * PS), "b": (-9 * PS, 5 * PS, 33 * PS)}
    time, wave = synthetic_waves(-7 * PS, copies)
    wave["qa"], wave["qna"] = wave["qna"], wave["qa"]
    with pytest.raises(SimulationError, match="held"):
        flop.evaluate(time, wave, VDD)


def test_evaluate_refuses_a_rising_clock():
    copies = {"a": (-8 * PS, 5 * PS, 31 * PS), "b": (-9 * PS, 5 * PS, 33 * PS)}
    time, wave = synthetic_waves(-7 * PS, copies)
    wave["ck_ctl"] = VDD - wave["ck_ctl"]
    with pytest.raises(SimulationError, match="ck_ctl"):
        flop.evaluate(time, wave, VDD)


def test_evaluate_leaves_a_mid_rail_output_undecided():
    copies = {"a": (-8 * PS, 5 * PS, 31 * PS), "b": (-9 * PS, 5 * PS, 33 * PS)}
    time, wave = synthetic_waves(-7 * PS, copies)
    after = time > CLOCK_CROSSING + 20 * PS
    wave["qna"][after] = VDD / 2
    assert flop.evaluate(time, wave, VDD)["decisions"]["a"] is None


def test_evaluate_refuses_a_run_that_ends_before_the_check():
    copies = {"a": (-8 * PS, 5 * PS, 31 * PS), "b": (-9 * PS, 5 * PS, 33 * PS)}
    time, wave = synthetic_waves(-7 * PS, copies)
    with pytest.raises(SimulationError, match="ends"):
        flop.evaluate(time, wave, VDD, settle=flop.STOP)


# DATA FILES

def write_columns(path, time, columns):
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_read_run_maps_the_probes(tmp_path):
    time = np.linspace(0, flop.STOP, 50)
    write_columns(tmp_path / "run.dat", time, [time * index for index in range(len(flop.PROBES))])
    _, wave = flop.read_run(tmp_path / "run.dat")
    assert list(wave) == flop.PROBES
    assert wave["qnb"][-1] == pytest.approx(flop.STOP * flop.PROBES.index("qnb"))


def test_read_run_refuses_missing_short_and_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        flop.read_run(tmp_path / "missing.dat")
    time = np.linspace(0, flop.STOP, 50)
    write_columns(tmp_path / "narrow.dat", time, [time] * (len(flop.PROBES) - 1))
    with pytest.raises(SimulationError, match="expected"):
        flop.read_run(tmp_path / "narrow.dat")
    write_columns(tmp_path / "early.dat", time / 2, [time] * len(flop.PROBES))
    with pytest.raises(SimulationError):
        flop.read_run(tmp_path / "early.dat")
    (tmp_path / "garbled.dat").write_text("0 0.1 0 0.2\n1e-12 abc 1e-12 0.3\n")
    with pytest.raises(SimulationError):
        flop.read_run(tmp_path / "garbled.dat")


# DECK

def test_deck_wires_the_mapped_cells():
    text = flop.deck(SETUP, 2 * PS, "flop00")
    assert "Xflopa clka da qna VDD VDD VDD VSS DFFASRHQNx1_ASAP7_75t_R" in text
    assert "Xclka ck_ctl VDD VSS clka INVx1_ASAP7_75t_R" in text
    assert "Xleada VSS VDD lead da BUFx2_ASAP7_75t_R" in text
    assert "Xnexta qna VDD VSS qa INVx1_ASAP7_75t_R" in text
    assert "Xck_leaf VSS VDD ck_in ck_ctl BUFx2_ASAP7_75t_R" in text
    assert len(re.findall(r"^Xsink\d+ ck_ctl ", text, re.M)) == flop.CLOCK_SINKS
    assert "klu" in text and f"{flop.MAX_STEP:.3e}" in text
    assert ".param cwire" not in text
    assert "v(xflopa.sh)=0 " in text and "v(xflopb.sh)=0.7 " in text


def source_edge(text, name):
    points = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    values = [float(word) for word in points]
    return values[2]


def test_deck_moves_the_data_edge_ahead_of_the_clock_by_the_lead():
    for lead in (-10 * PS, 3 * PS):
        text = flop.deck(SETUP, lead, "flop00")
        assert source_edge(text, "Vck") == pytest.approx(flop.CLOCK_FALL)
        assert source_edge(text, "Vck") - source_edge(text, "Vlead") == pytest.approx(lead)


def test_figures_print_each_side_in_picoseconds():
    details = {"sides": {"lead": (4.7 * PS, 60 * PS, -4.0 * PS, 0.1 * PS), "lag": (4.8 * PS, 55 * PS, -3.0 * PS, 0.2 * PS)},
               "pin_leads": {"lead": 4.7 * PS, "lag": 3.7 * PS}, "clock_to_q": 31.7 * PS, "clock_edge": 17.2 * PS, "runs": 27}
    found = flop.figures(4.8 * PS, details)
    assert found["flop_tau_ps"] == pytest.approx(4.8)
    assert found["flop_tau_lead_ps"] == pytest.approx(4.7) and found["flop_tau_lag_ps"] == pytest.approx(4.8)
    assert found["flop_flip_lag_ps"] == pytest.approx(-3.0) and found["flop_fit_rms_lag_ps"] == pytest.approx(0.2)
    assert found["flop_flip_pin_lead_lead_ps"] == pytest.approx(4.7)
    assert found["flop_clock_to_q_ps"] == pytest.approx(31.7) and found["flop_runs"] == 27


# SHARED START

def test_deck_from_a_shared_start_shifts_the_sources_and_holds_its_state():
    start = {"until": flop.SHARED_UNTIL, "state": {"qa": 0.7, "xflopa.sh": 0.0, "ck_src": 0.7, "lead_src": 0.0}}
    text = flop.deck(SETUP, 3 * PS, "flop00", start)
    assert source_edge(text, "Vck") == pytest.approx(flop.CLOCK_FALL - flop.SHARED_UNTIL)
    assert source_edge(text, "Vck") - source_edge(text, "Vlead") == pytest.approx(3 * PS)
    assert ".ic v(qa)=0.7 v(xflopa.sh)=0" in text and "ck_src)=" not in text and "lead_src)=" not in text
    assert f".tran 0.1p {flop.STOP - flop.SHARED_UNTIL:.6e} " in text and "wrnodev" not in text
    first = flop.deck(SETUP, 0.0, "flop_start", stop=flop.SHARED_UNTIL, keep=True)
    assert f".tran 0.1p {flop.SHARED_UNTIL:.6e} " in first and "wrnodev flop_start.ic" in first


def test_read_run_joins_a_shared_start(tmp_path):
    until = flop.SHARED_UNTIL
    rows = [[t] + [value for _ in flop.PROBES for value in (t, 0.5)] for t in np.linspace(0, flop.STOP - until, 5)]
    np.savetxt(tmp_path / "run.dat", np.array(rows)[:, 1:])
    start = {"until": until, "time": np.array([0.0, until / 2, until]),
             "waves": {probe: np.array([0.1, 0.2, 0.3]) for probe in flop.PROBES}}
    time, wave = flop.read_run(tmp_path / "run.dat", start=start)
    assert time == pytest.approx(np.concatenate([[0.0, until / 2], until + np.linspace(0, flop.STOP - until, 5)]))
    assert wave["qa"] == pytest.approx([0.1, 0.2] + [0.5] * 5)


@pytest.mark.parametrize("lead, shared", [(flop.FLIP_HIGH, True), (flop.FLIP_LOW, True), (7 * PS, False)])
def test_runs_start_from_the_shared_run_only_ahead_of_their_edges(lead, shared):
    assert flop.starts_shared(lead, {"until": flop.SHARED_UNTIL}) == shared
    assert not flop.starts_shared(lead, None)
