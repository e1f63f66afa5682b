import numpy as np
import pytest

from qdll import benches, model

bench = benches.load("model")

PS = 1e-12
FS = 1e-15
FAST = 312.5 * PS
SLOW = 625 * PS
VDD = 0.7
STEP = 0.25 * PS
CODES = np.arange(model.TOP + 1)


def linear(dmin=30 * PS, step=8 * PS):
    return model.Line(CODES, dmin + CODES * step / 8)


def square(time, rises, high, edge=10 * PS):
    """Pulses with linear edges whose mid-points rise at RISES and fall HIGH later."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise + edge / 2) / edge, 0, 1) - np.clip((time - rise - high + edge / 2) / edge, 0, 1)
    return VDD * wave


# HIGH TIME

@pytest.mark.parametrize("high", [40 * PS, 55 * PS])
def test_high_time_error_known_answer(high):
    time = np.arange(0, 2000 * PS, STEP)
    wave = square(time, [100 * PS, 600 * PS, 1100 * PS], high + 1.5 * PS)
    assert bench.high_time_error(time, wave, VDD, high) == pytest.approx(1.5 * PS, abs=0.05 * PS)


def test_high_time_error_of_a_short_pulse_is_negative():
    time = np.arange(0, 1000 * PS, STEP)
    wave = square(time, [100 * PS, 500 * PS], 37 * PS)
    assert bench.high_time_error(time, wave, VDD, 40 * PS) == pytest.approx(-3 * PS, abs=0.05 * PS)


def test_high_time_error_needs_pulses():
    time = np.arange(0, 1000 * PS, STEP)
    with pytest.raises(ValueError):
        bench.high_time_error(time, np.zeros_like(time), VDD, 40 * PS)


# STAGE DELAYS

def test_stage_delays_known_answer_and_last_cycles():
    time = np.arange(0, 2000 * PS, STEP)
    rises = [100 * PS, 600 * PS, 1100 * PS]
    stage_in = square(time, rises, 50 * PS)
    stage_out = square(time, [rise + 3 * PS for rise in rises], 50 * PS + 18 * PS)
    assert bench.stage_delays(time, stage_in, stage_out, VDD, 2) == pytest.approx([21 * PS] * 2, abs=0.05 * PS)


def test_stage_delays_refuse_a_missing_edge():
    time = np.arange(0, 2000 * PS, STEP)
    stage_in = square(time, [100 * PS, 600 * PS, 1100 * PS], 50 * PS)
    stage_out = square(time, [103 * PS, 1103 * PS], 68 * PS)
    with pytest.raises(ValueError):
        bench.stage_delays(time, stage_in, stage_out, VDD, 3)


# PERIODIC DECISIONS

def periodic_waves(lead_level, feedback_start, error, cycles=14, period=FAST):
    """ckr rising every period from 100 ps, ckfb rising ERROR before it from FEEDBACK_START on,
    and the detector output at LEAD_LEVEL."""
    time = np.arange(0, 100 * PS + (cycles + 1) * period, STEP)
    rises = 100 * PS + period * np.arange(cycles)
    ckr = square(time, rises, period / 2)
    ckfb = square(time, [rise - error for rise in rises if rise - error >= feedback_start], period / 2)
    lead = np.full_like(time, VDD * lead_level)
    return time, ckr, ckfb, lead


@pytest.mark.parametrize("level, error", [(1, 20 * PS), (0, -35 * PS)])
def test_periodic_decisions_known_answer(level, error):
    time, ckr, ckfb, lead = periodic_waves(level, 600 * PS, error)
    result = bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 1, 10)
    assert list(result["decisions"]) == [level] * 10
    assert result["errors"] == pytest.approx([error] * 10, abs=0.05 * PS)
    assert result["agrees"] == level


def test_periodic_decisions_skip_cycles_before_feedback():
    # the output reads 1 early on and 0 once ckfb toggles, so only the late cycles count
    time, ckr, ckfb, lead = periodic_waves(0, 1500 * PS, 20 * PS)
    lead[time < 1500 * PS] = VDD
    result = bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 0, 8)
    assert result["agrees"] == 1


def test_periodic_decisions_skip_a_feedback_that_starts_high():
    # ckfb high from the start reads as "too short" until the first real edge arrives
    time, ckr, ckfb, lead = periodic_waves(0, 1500 * PS, 20 * PS)
    ckfb[time < 1400 * PS] = VDD
    lead[time < 1500 * PS] = VDD
    result = bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 0, 8)
    assert result["agrees"] == 1


def test_periodic_decisions_one_wrong_cycle_disagrees():
    time, ckr, ckfb, lead = periodic_waves(1, 400 * PS, 20 * PS)
    lead[(time > 100 * PS + 9 * FAST) & (time < 100 * PS + 10 * FAST)] = 0
    assert bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 1, 10)["agrees"] == 0


def test_periodic_decisions_need_ten_fed_cycles():
    time, ckr, ckfb, lead = periodic_waves(1, 2500 * PS, 20 * PS)
    with pytest.raises(ValueError):
        bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 1, 10)


def test_periodic_decisions_need_feedback():
    time, ckr, _, lead = periodic_waves(1, 0, 20 * PS)
    with pytest.raises(ValueError):
        bench.periodic_decisions(time, ckr, np.zeros_like(time), lead, VDD, FAST, 1, 10)


def test_aliased_errors_pick_the_nearest_edge():
    reference = np.array([1000, 1312.5]) * PS
    feedback = np.array([700, 990, 1340]) * PS
    assert bench.aliased_errors(reference, feedback, FAST) == pytest.approx([10 * PS, -27.5 * PS])


def test_aliased_errors_refuse_far_feedback():
    with pytest.raises(ValueError):
        bench.aliased_errors([1000 * PS], [1200 * PS], FAST)
    with pytest.raises(ValueError):
        bench.aliased_errors([1000 * PS], [], FAST)


# LIMIT CYCLE

def test_limit_cycle_known_answer():
    cycles = 4 * np.arange(1, 13)
    series = [41, 41, 42, 42, 42, 42, 41, 41, 41, 41, 42, 42]
    assert bench.limit_cycle(cycles, series) == (1.0, 32.0)


def test_limit_cycle_every_cycle_and_wider():
    cycles = 4 * np.arange(1, 9)
    assert bench.limit_cycle(cycles, [40, 41, 42, 41, 40, 41, 42, 41]) == (2.0, 16.0)


@pytest.mark.parametrize("cycles, series", [
    ([4, 8, 12, 16], [40, 41, 42, 43]),
    ([4, 8, 12], [40, 41]),
    ([4, 4, 8, 12], [40, 41, 40, 41]),
    ([4, 8, 12, 16], [40, 41, float("nan"), 41]),
])
def test_limit_cycle_refuses_garbled_input(cycles, series):
    with pytest.raises(ValueError):
        bench.limit_cycle(cycles, series)


# DETECTOR TIME CONSTANT POINTS

def test_side_points_keep_one_side_within_reach():
    results = {
        1.0 * PS: {"decision": 1, "resolve": {1: 30 * PS}},
        0.3 * PS: {"decision": 1, "resolve": {1: 35 * PS}},
        0.25 * PS: {"decision": 0, "resolve": {0: 36 * PS}},
        3.0 * PS: {"decision": 1, "resolve": {1: 25 * PS}},
        0.28 * PS: {"decision": None, "resolve": {}},
    }
    offsets, delays = bench.side_points(results, 0.27 * PS, 1, 0, 1 * PS)
    assert offsets == pytest.approx([0.73 * PS, 0.03 * PS])
    assert delays == pytest.approx([30 * PS, 35 * PS])
    offsets, delays = bench.side_points(results, 0.27 * PS, 0, 0, 1 * PS)
    assert offsets == pytest.approx([0.02 * PS]) and delays == pytest.approx([36 * PS])
    offsets, _ = bench.side_points(results, 0.27 * PS, 1, 0.05 * PS, 1 * PS)
    assert offsets == pytest.approx([0.73 * PS])


# CODES AND TEMPERATURES

def test_fine_window_holds_the_lock_code():
    window, lock = bench.fine_window(linear(), FAST, 1.5 * PS)
    assert lock == pytest.approx(47.375)
    assert window == list(range(44, 51))
    window, _ = bench.fine_window(linear(), SLOW, 0.0)
    assert window == list(range(123, 130))
    window, _ = bench.fine_window(linear(dmin=76 * PS), FAST, 0.0)
    assert window == list(range(0, 7))


def test_fine_window_out_of_range():
    assert bench.fine_window(linear(dmin=90 * PS), FAST, 0.0) == (None, None)
    assert bench.fine_window(linear(step=1 * PS), SLOW, 0.0) == (None, None)


@pytest.mark.parametrize("corner, other", [(125, 85), (25, 65), (-40, 0), (85, 45)])
def test_other_temperature_goes_toward_the_middle(corner, other):
    assert bench.other_temperature(corner) == other


def test_periodic_code_at_ss_and_from_the_table():
    line = linear(dmin=40 * PS, step=12.5 * PS)
    assert bench.periodic_code(line, FAST, "ss") == 96
    # 2·D = 1.25 T, 195.3 ps of D, falls nearest c = 12 on this line too
    assert bench.periodic_code(line, FAST, "tt") == 96
    assert bench.periodic_code(linear(), FAST, "tt") == 8 * 21


def test_periodic_code_refuses_an_aliasing_code():
    assert bench.periodic_code(linear(dmin=30 * PS, step=5 * PS), FAST, "ss") is None
    assert bench.periodic_code(linear(step=4 * PS), FAST, "tt") is None


# SUPPLY

def test_sweep_plan_steps_the_supply_between_cycles():
    rises, stop, changes, supply = bench.sweep_plan([40, 41, 41, 41], [50 * PS] * 4, [0.0, 0.0, 0.01, -0.01])
    assert len(rises) == 5 and len(changes) == 4
    assert [offset for _, offset in supply] == [0.01, -0.01]
    assert supply[0][0] == pytest.approx(rises[3] - bench.CODE_LEAD)
    assert supply[1][0] == pytest.approx(rises[4] - bench.CODE_LEAD)
    text = bench.supply_source(supply)
    assert text.startswith("Vdd VDD 0 pwl(0 {vdd} ") and "{vdd+0.01}" in text and "{vdd+-0.01}" in text
    assert bench.supply_source(None) == "Vdd VDD 0 {vdd}"


# PREDICTIONS

def test_cold_lock_figure_counts_a_lock_at_quarter_period():
    cycles, reason, _ = bench.cold_lock_figure(linear(), model.Detector(), FAST)
    assert (cycles, reason) == (164, "")


def test_cold_lock_figure_refuses_a_lock_at_three_quarters():
    # a line whose first odd tap already sits past T: c = 1 aliases to "too short" and the
    # search climbs to the lock at 2·D = 3T/2
    delays = 30 * PS + CODES * 1 * PS
    delays[CODES >= 8] += 150 * PS
    line = model.Line(CODES, delays)
    cycles, reason, trace = bench.cold_lock_figure(line, model.Detector(), FAST)
    assert cycles == bench.NOT_COUNTED and "coarse step" in reason


@pytest.mark.parametrize("order", [0, 1])
def test_relock_worst_in_both_orders(order):
    # 48.125 against 46.125: three steps down from 49 with one chain move, two up from 46
    lines = [linear(), linear(dmin=32 * PS)]
    if order:
        lines.reverse()
    cycles, reason = bench.relock_worst(lines[0], lines[1], model.Detector(), FAST)
    assert (cycles, reason) == (8 + 4 * (3 + 2 + 1 + 3), "")


def test_cold_lock_figure_out_of_range():
    cycles, reason, _ = bench.cold_lock_figure(linear(step=4 * PS), model.Detector(), SLOW)
    assert cycles == bench.NOT_COUNTED and "oor" in reason


def test_relock_figure_reports_no_lock():
    far = linear(dmin=20 * PS)
    cycles, reason = bench.relock_figure(linear(dmin=95 * PS), far, model.Detector(), FAST)
    assert cycles == bench.NOT_COUNTED and reason


# RANDOM JITTER

def path_counts(code):
    return {label: count for label, _, count, *_ in bench.jitter_nodes(code)}


def test_jitter_nodes_count_every_gate_of_the_path():
    # code 41: chain O enters at tap 5 (j = 2) with weight 7, chain E at tap 6 (j = 3) with weight 1
    counts = path_counts(41)
    assert counts["e_p"] == 6 and counts["e_w"] == 5 and counts["e_end"] == 1
    assert counts["o_p"] == 4 and counts["o_w"] == 5 and counts["o_odd"] == 1
    line_gates = sum(count for label, count in counts.items() if label[:2] in ("e_", "o_"))
    assert line_gates == (2 + 4 * 3) + (2 + 4 * 2 + 2)
    assert sum(1 for node in bench.jitter_nodes(41) if node[4] == "inbuf") == 4


def test_jitter_nodes_leave_out_a_chain_without_weight():
    counts = path_counts(24)  # c = 3, all eight slices on chain O
    assert not any(label.startswith("e_") for label in counts)
    assert counts["o_p"] == 2


def test_jitter_nodes_at_the_first_taps():
    assert "o_offa" in path_counts(8)
    assert "e_p" not in path_counts(0)


def test_kick_plan_has_references_between_and_after():
    labels = [f"n{index}" for index in range(18)]
    plan = bench.kick_plan(labels, warm=1, every=8, references=3)
    assert plan[0] is None and plan[-1] is None
    assert [label for label in plan if label] == labels
    assert plan[1:].count(None) >= 3
    short = bench.kick_plan(["a"], warm=1, every=8, references=3)
    assert short[1:].count(None) == 3


def test_kick_source_carries_its_charge():
    line = bench.kick_source("xa.pe3", [100 * PS, 400 * PS], 20e-18)
    assert line.startswith("Bkick_xa_pe3 VSS xa.pe3 I = pwl(time, ")
    values = [float(value) for value in line.split("pwl(time, ")[1].rstrip(")").split(",")]
    times, currents = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    assert currents[0] == currents[-1] == currents[-2] == 0
    assert np.trapezoid(currents, times) == pytest.approx(2 * 20e-18, rel=1e-3)


def test_edge_pairs_known_answer():
    time = np.arange(0, 2000 * PS, STEP)
    sources = np.array([100, 300, 500, 700]) * PS
    # path delay longer than the source spacing, as at SS
    wave = square(time, [sources[0] + 230 * PS, sources[2] + 231 * PS], 201 * PS)
    delays = bench.edge_pairs(time, wave, sources, VDD, 400 * PS)
    assert delays == pytest.approx([230 * PS, 231 * PS, 231 * PS, 232 * PS], abs=0.05 * PS)


def test_edge_pairs_refuse_a_missing_edge_or_a_late_one():
    time = np.arange(0, 2000 * PS, STEP)
    sources = np.array([100, 300, 500, 700]) * PS
    wave = square(time, [sources[0] + 230 * PS], 201 * PS)
    with pytest.raises(ValueError):
        bench.edge_pairs(time, wave, sources, VDD, 400 * PS)
    wave = square(time, [sources[0] + 230 * PS, sources[2] + 231 * PS], 201 * PS)
    with pytest.raises(ValueError):
        bench.edge_pairs(time, wave, sources, VDD, 200 * PS)


def test_noise_deck_holds_each_kind_at_its_threshold_with_the_right_slices():
    setup = {"header": "header.spice", "netlist": "cells.spice"}
    deck = bench.noise_deck(setup, ["mix", "nand2_b"], bench.codes.setting(41), "noise")
    lines = deck.splitlines()
    dut = [line for line in lines if line.startswith("Xdut_mix")]
    assert len(dut) == 16
    # code 41 puts slices 1 to 7 on chain O: their O gates are enabled, slice 0 takes chain E
    assert "Xdut_mixo0 a_mix VSS VDD y_mix VDD VSS tinv_s4" in lines
    assert "Xdut_mixe0 a_mix VDD VSS y_mix VDD VSS tinv_s4" in lines
    assert "Xdut_mixo3 a_mix VDD VSS y_mix VDD VSS tinv_s4" in lines
    assert "Xdut_nand2_b VDD a_nand2_b y_nand2_b VDD VSS nand2_s4" in lines
    assert "Xself_nand2_b VDD m_nand2_b m_nand2_b VDD VSS nand2_s4" in lines
    assert any(line.startswith("noise v(sense_mix) Vnoise_in") for line in lines)
    assert "setplot noise3" in lines


# MAIN ON STUBBED RUNS

def fake_main(monkeypatch, tmp_path, capsys):
    """The bench's main() around fake runs; returns the lines it printed."""
    setup = {"name": "tt", "dir": tmp_path, "vdd": VDD, "temp": 25.0, "seed": 1, "header": "h", "netlist": "n"}

    def static_sweep(setup, sweep, bounds, name, temp=None, supply_offsets=None):
        fall = 30 * PS + np.asarray(sweep, dtype=float) * 1.15 * PS
        return {"rise": fall, "fall": fall, "path": fall + 50 * PS, "duty": 0.0}

    def detector_figures(setup):
        figures = {"pd_offset_ck_ps": 0.4, "pd_offset_ps": 0.4, "pd_window_ps": 0.03125, "pd_tau_lead_ps": 3.0,
                   "pd_tau_lag_ps": 3.2, "pd_tau_ps": 3.2, "pd_runs": 17}
        return figures, [{"fit": (-100 * PS, 3.0 * PS), "anchor": (100 * FS, 40 * PS)},
                         {"fit": (-95 * PS, 3.2 * PS), "anchor": (100 * FS, 42 * PS)}]

    def periodic_check(setup, code, period, two_d, expected):
        return {"decisions": np.full(10, expected), "errors": np.zeros(10), "agrees": 1}

    def random_jitter(setup, code, line_delay):
        parts = {(block, source): (0.05 * PS) ** 2 for block in ("inbuf", "line", "outbuf") for source in ("thermal", "flicker")}
        return {"rise": parts, "fall": {key: value / 4 for key, value in parts.items()}}, {"rise": 0.1, "fall": 0.1}, 8e6

    gate = (12.9, 21.6e3, 3.7e-15)
    monkeypatch.setattr(bench.spice, "corner", lambda: setup)
    monkeypatch.setattr(bench, "static_sweep", static_sweep)
    monkeypatch.setattr(bench, "detector_figures", detector_figures)
    monkeypatch.setattr(bench, "periodic_check", periodic_check)
    monkeypatch.setattr(bench, "random_jitter", random_jitter)
    monkeypatch.setattr(bench.detector_runs, "latch_tau", lambda setup: (6.7 * PS, {"t2": gate, "t3": gate}))
    flop = {"sides": {"lead": (4.7 * PS, 60 * PS, -4.0 * PS, 0.1 * PS), "lag": (4.8 * PS, 55 * PS, -3.0 * PS, 0.1 * PS)},
            "pin_leads": {"lead": 4.7 * PS, "lag": 3.7 * PS}, "clock_to_q": 31.7 * PS, "clock_edge": 17.2 * PS, "runs": 27}
    monkeypatch.setattr(bench.flop_runs, "flop_tau", lambda setup: (4.8 * PS, flop))
    assert bench.main() == 0
    return capsys.readouterr().out.splitlines()


def test_main_prints_the_noise_and_mtbf_figures(monkeypatch, tmp_path, capsys):
    printed = dict(line.split(" = ") for line in fake_main(monkeypatch, tmp_path, capsys) if " = " in line)
    assert float(printed["random_jitter_ps"]) == pytest.approx(np.sqrt(6) * 0.05, rel=1e-3)
    assert float(printed["random_jitter_line_thermal_ps"]) == pytest.approx(0.05, rel=1e-3)
    assert float(printed["pd_latch_tau_ps"]) == pytest.approx(6.7)
    assert float(printed["mtbf_tau_ps"]) == pytest.approx(6.7)
    assert float(printed["flop_tau_ps"]) == pytest.approx(4.8)
    assert float(printed["flop_tau_lead_ps"]) == pytest.approx(4.7)

    # Window from both anchors along the latch's 6.7 ps, the flop's own 4.8 ps after it.
    detector_time = FAST / 2 - 45 * PS - 30 * PS
    flop_time = 4 * FAST / 2 - 135 * PS - 30 * PS
    window = 100 * FS * (np.exp(-(detector_time - 40 * PS) / (6.7 * PS)) + np.exp(-(detector_time - 42 * PS) / (6.7 * PS)))
    step = 1.15 * PS
    probability = window / (2 * 4 * step) * np.exp(-flop_time / (4.8 * PS))
    years = FAST / probability / (365.25 * 24 * 3600)
    assert float(printed["mtbf_window_fs"]) == pytest.approx(window / FS, rel=1e-4)
    assert float(printed["mtbf_log10_years"]) == pytest.approx(np.log10(years), abs=1e-3)
    assert float(printed["mtbf_flop_tau_limit_ps"]) > 4.8


def test_worker_count_leaves_a_busy_machine_to_others():
    assert bench.worker_count(0.0, 8) == bench.WORKERS
    assert bench.worker_count(8 - 1 - bench.WORKERS, 8) == bench.WORKERS
    assert bench.worker_count(8 - 1 - bench.WORKERS + 0.5, 8) == 0
    assert bench.worker_count(12.0, 8) == 0
    assert bench.worker_count(0.0, 2) == 0


def test_deferred_runs_its_task_only_when_asked():
    ran = []
    task = bench.Deferred(lambda: ran.append(1) or 7)
    assert ran == []
    assert task.result() == 7 and ran == [1]


def test_main_gives_the_same_figures_serial_and_in_parallel(monkeypatch, tmp_path, capsys):
    printed = []
    for load in (0.0, 50.0):
        monkeypatch.setattr(bench.os, "getloadavg", lambda: (load, load, load))
        folder = tmp_path / f"load{load:g}"
        folder.mkdir()
        printed.append([line for line in fake_main(monkeypatch, folder, capsys)
                        if "beside the main one" not in line and not line.startswith("cpu_seconds")])
    assert len(printed[0]) > 40 and printed[0] == printed[1]


def test_kick_run_repeats_at_finer_steps_only_after_a_too_small_time_step(tmp_path, monkeypatch):
    setup = {"name": "ff", "dir": tmp_path, "vdd": VDD, "header": "h", "netlist": "n"}
    decks = []

    def fake_run(deck, folder, name, fail):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text(fail)
            raise bench.spice.SimulationError("ngspice exit 1")
        return "Total analysis time (seconds) = 2\n"

    def fake_read(path, stop):
        return np.array([0, stop]), [np.zeros(2), np.zeros(2)]

    monkeypatch.setattr(bench.spice, "read_wrdata", fake_read)
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name: fake_run(deck, folder, name, "doAnalyses: TRAN:  Timestep too small; time = 6.7575e-10\n"))
    bench.jitter_run(setup, 41, [None], {}, "jitter_kicks", ["ck_in", "ck_out"], 80 * PS)
    assert len(decks) == 2 and ".tran 2p " in decks[0] and ".tran 1p " in decks[1]

    decks.clear()
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name: fake_run(deck, folder, name, "Error: no such vector\n"))
    with pytest.raises(bench.spice.SimulationError):
        bench.jitter_run(setup, 41, [None], {}, "jitter_kicks", ["ck_in", "ck_out"], 80 * PS)
    assert len(decks) == 1
