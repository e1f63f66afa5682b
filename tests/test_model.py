import pathlib

import numpy as np
import pytest

from qdll import model

CASES = pathlib.Path(__file__).resolve().parent / "cases"

PS = 1e-12
FAST = 312.5 * PS
SLOW = 625 * PS
CODES = np.arange(model.TOP + 1)


def linear(dmin=30 * PS, step=8 * PS):
    """A line whose fine steps are exactly step / 8."""
    return model.Line(CODES, dmin + CODES * step / 8)


def probes(trace):
    """Codes placed during SEARCH, one per probe, in order."""
    placed = [int(code) for code, state in zip(trace.code, trace.state) if state == model.SEARCH]
    return [code for index, code in enumerate(placed) if index == 0 or code != placed[index - 1]]


# LINE

def test_line_interpolates_between_measured_codes():
    line = model.Line([0, 8, 184], [30 * PS, 38 * PS, 222 * PS])
    assert line.delay(4) == pytest.approx(34 * PS)
    assert line.delay(8) == pytest.approx(38 * PS)
    assert line.delay(96) == pytest.approx(130 * PS)
    assert line.coarse_step() == pytest.approx(8 * PS)


def test_linear_line_gives_known_lock_code():
    # 2·(30 + k) ps + 1.5 ps = 156.25 ps at k = 47.375
    assert linear().lock_code(FAST, offset=1.5 * PS) == pytest.approx(47.375)
    assert linear().lock_code(FAST) == pytest.approx(48.125)
    assert linear().lock_code(SLOW) == pytest.approx(126.25)


def test_lock_code_outside_the_range():
    assert linear(dmin=80 * PS).lock_code(FAST) is None
    assert linear(step=1 * PS).lock_code(SLOW) is None


@pytest.mark.parametrize("table_codes, delays", [
    ([0, 184], [30 * PS]),
    ([0, 100], [30 * PS, 100 * PS]),
    ([8, 184], [30 * PS, 100 * PS]),
    ([0, 90, 90, 184], [30 * PS, 60 * PS, 61 * PS, 100 * PS]),
    ([0, 184], [30 * PS, float("nan")]),
    ([0, 184], [-30 * PS, 100 * PS]),
    ([0, 8.5, 184], [30 * PS, 40 * PS, 100 * PS]),
])
def test_line_refuses_a_garbled_table(table_codes, delays):
    with pytest.raises(model.ModelError):
        model.Line(table_codes, delays)


def test_line_refuses_a_code_outside_the_range():
    with pytest.raises(model.ModelError):
        linear().delay(185)


def test_line_table_fine_rows_replace_coarse_ones():
    line = model.Line.from_table(CASES / "model_line_table.csv")
    assert list(line.codes) == [0, 8, 9, 184]
    assert line.delay(8) == pytest.approx(38.4 * PS)
    assert line.delay(9) == pytest.approx(39.6 * PS)
    assert model.Line.from_table(CASES / "model_line_table.csv", "rise").delay(0) == pytest.approx(29 * PS)


def test_line_table_refuses_a_garbled_delay():
    with pytest.raises(model.ModelError):
        model.Line.from_table(CASES / "model_line_garbled.csv")


@pytest.mark.parametrize("text", [
    "",
    "run,code,rise_ps\ncoarse,0,1.0\ncoarse,184,2.0\n",
    "run,code,rise_ps,fall_ps\ncoarse,0,1.0,abc\ncoarse,184,2.0,3.0\n",
    "run,code,rise_ps,fall_ps\ncoarse,0,1.0,2.0\n",
])
def test_line_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "line_delays.csv"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.Line.from_table(path)


def test_line_table_must_exist(tmp_path):
    with pytest.raises(model.ModelError):
        model.Line.from_table(tmp_path / "missing.csv")


# DRIFT

def test_drift_scales_by_the_measured_sensitivity():
    line = linear()
    sens = model.sensitivity([40, 120], line.delay([40, 120]), 1.02 * line.delay([40, 120]), 40.0)
    assert sens.per_kelvin == pytest.approx((0.0005, 0.0005))
    hot = model.drifted(line, sens, 40.0)
    assert hot.delay(80) == pytest.approx(1.02 * line.delay(80))
    cold = model.drifted(line, sens, -20.0)
    assert cold.delay(80) == pytest.approx(0.99 * line.delay(80))


def test_drift_refuses_no_temperature_change():
    with pytest.raises(model.ModelError):
        model.sensitivity([40], [70 * PS], [71 * PS], 0.0)


# DETECTOR

@pytest.mark.parametrize("two_d, lead", [
    (FAST / 2 - 1 * PS, 1),
    (FAST / 2 + 1 * PS, 0),
    (FAST - 1 * PS, 0),
    (FAST + 1 * PS, 1),
    (1.5 * FAST - 1 * PS, 1),
    (1.5 * FAST + 1 * PS, 0),
])
def test_detector_is_periodic_in_the_period(two_d, lead):
    assert model.Detector().lead(two_d, FAST) == lead


def test_detector_error_sign_and_offset():
    detector = model.Detector(offset=2 * PS)
    # ckr rising minus ckfb rising: positive while the lines are short
    assert detector.phase_error(FAST / 2 - 12 * PS, FAST) == pytest.approx(10 * PS)
    assert detector.phase_error(FAST / 2 + 8 * PS, FAST) == pytest.approx(-10 * PS)
    assert detector.lead(FAST / 2 - 2.5 * PS, FAST) == 1
    assert detector.lead(FAST / 2 - 1.5 * PS, FAST) == 0


def test_detector_window_is_random_and_seeded():
    inside = FAST / 2 - 0.1 * PS
    first = [model.Detector(window=1 * PS, seed=3).lead(inside, FAST) for _ in range(1)]
    detector = model.Detector(window=1 * PS, seed=3)
    draws = [detector.lead(inside, FAST) for _ in range(200)]
    assert draws[0] == first[0]
    assert 60 < sum(draws) < 140
    again = model.Detector(window=1 * PS, seed=3)
    assert [again.lead(inside, FAST) for _ in range(200)] == draws
    assert all(detector.lead(FAST / 2 - 0.6 * PS, FAST) == 1 for _ in range(50))


def test_detector_refuses_a_negative_window():
    with pytest.raises(model.ModelError):
        model.Detector(window=-1 * PS)


# JITTER

def test_supply_jitter_known_answer():
    sensitivity = -0.3 * PS / 1e-3
    assert model.supply_jitter_pp(sensitivity, 0.014, 0.0, 250 * PS) == pytest.approx(4.2 * PS)
    # averaging over the flight time: a 250 ps path at 2 GHz ripple sees half a period
    assert model.supply_jitter_pp(sensitivity, 0.014, 2e9, 250 * PS) == pytest.approx(4.2 * PS * 2 / np.pi)


@pytest.mark.parametrize("figures", [(float("nan"), 0.014, 1e8, 250 * PS), (1e-9, 0.014, 1e8, 0.0), (1e-9, -0.014, 1e8, 250 * PS)])
def test_supply_jitter_refuses_garbled_figures(figures):
    with pytest.raises(model.ModelError):
        model.supply_jitter_pp(*figures)


def test_jitter_transfer_passes_slow_modulation_with_the_dither():
    # a 10 MHz modulation passes whole, plus one fine step (1 ps) of limit cycle on 10 ps p-p
    assert model.jitter_transfer(linear(), model.Detector(), FAST, 10e6, 5 * PS) == pytest.approx(1.1, abs=0.02)


def test_jitter_transfer_needs_lock():
    with pytest.raises(model.ModelError):
        model.jitter_transfer(linear(dmin=90 * PS), model.Detector(), FAST, 10e6, 5 * PS)


# SEARCH

def test_search_probes_then_bisects_to_the_lock_step():
    # lock code 48.125 lies in coarse step 6: 0, 1, 3 short, 7 long, then 5 and 6 short
    trace = model.cold_lock(linear(), model.Detector(), FAST, 120)
    assert probes(trace) == [0, 8, 24, 56, 40, 48]
    acquire = list(trace.state).index(model.ACQUIRE)
    assert trace.code[acquire] == 48
    runs = np.diff(np.flatnonzero(np.diff([int(code) for code in trace.code[:acquire]]) != 0))
    assert set(runs) == {model.PROBE_PHASES}


def test_search_bisects_the_upper_interval():
    # lock code 126.25, coarse step 15: 15 short, 23 long, then 19, 17 long and 16 long
    trace = model.cold_lock(linear(), model.Detector(), SLOW, 200)
    assert probes(trace) == [8 * c for c in (0, 1, 3, 7, 15, 23, 19, 17, 16, 15)]


def test_search_never_probes_past_twice_the_lock_code():
    for dmin in np.arange(20, 60, 2.5) * PS:
        line = linear(dmin=dmin, step=10 * PS)
        lock = line.lock_code(FAST)
        if lock is None:
            continue
        trace = model.cold_lock(line, model.Detector(), FAST, 200)
        assert 2 * line.delay(max(probes(trace))) < FAST
        assert abs(trace.code[-1] - lock) <= 1


def test_cold_lock_count_and_limit_cycle():
    trace = model.cold_lock(linear(), model.Detector(), FAST, 200)
    # 2 reset-synchroniser cycles, STARTUP's 8, 6 probes of 4, the finishing cycle,
    # ACQUIRE at 48 and 49, and TRACK's second reversal one interval later
    assert trace.lock_cycles() == 4 * (2 + 8 + 6 * 4 + 1 + 2 + 4)
    assert set(trace.code[-40:]) == {48, 49}


def test_search_flags_a_fast_input_at_code_zero():
    trace = model.cold_lock(linear(dmin=90 * PS), model.Detector(), FAST, 60)
    controller_state = (trace.state[-1], trace.code[-1], trace.oor[-1], trace.lock[-1])
    assert controller_state == (model.SEARCH, 0, 1, 0)


def test_search_flags_a_slow_input_at_the_top_code():
    controller = model.Controller()
    model.run_loop(controller, linear(step=1 * PS), model.Detector(), SLOW, 80)
    assert (controller.state, controller.code, controller.oor, controller.oor_fast) == (model.SEARCH, 184, 1, 0)


def test_controller_reads_the_fast_flag():
    controller = model.Controller()
    model.run_loop(controller, linear(dmin=90 * PS), model.Detector(), FAST, 60)
    assert controller.oor_fast == 1


# WAKE

def wake_cycles(preset, line=None):
    trace = model.wake_response(line or linear(), model.Detector(), FAST, preset, 4, 32, 60)
    return trace.lock_cycles(), trace


@pytest.mark.parametrize("n, moves", [(1, 0), (3, 1), (6, 1), (10, 2)])
def test_wake_from_n_steps_below(n, moves):
    # The lock point is 48.125: 48 reads short, 49 long. From 49 - n the walk takes n steps
    # to 49, a chain move before each step onto 8c + 1 that the preset did not place, and
    # locks on the second reversal. STANDBY's exit and WAKE's two flush cycles come on top of the budget's
    # n + 2 + b, so the RTL takes three controller cycles more than it.
    cycles, _ = wake_cycles(49 - n)
    assert cycles == 8 + 4 * (n + 2 + moves + 3)


@pytest.mark.xfail(strict=True, reason="listed miss: the RTL spends STANDBY's exit and WAKE's two flush "
                   "cycles outside the architecture's relock budget of 8 + 4·(n + 2 + b)")
def test_wake_meets_the_budget_formula():
    cycles, _ = wake_cycles(49 - 6)
    assert cycles == 8 + 4 * (6 + 2 + 1)


def test_wake_trace_origin_and_sign():
    cycles, trace = wake_cycles(40)
    assert list(trace.cycles[:3]) == [4, 8, 12]
    assert list(trace.state[:3]) == [model.STANDBY, model.STANDBY, model.WAKE]
    # gated through standby; below the lock point the lines are short and the error positive
    assert np.isnan(trace.error[0]) and np.isnan(trace.error[1])
    assert trace.error[2] == pytest.approx(FAST / 2 - 2 * (30 + 40) * PS)
    assert trace.code[-1] in (48, 49)


def test_wake_from_above_walks_down():
    # 8 steps down to 48, the first code that reads short, and one chain move onto 55
    cycles, trace = wake_cycles(56)
    assert cycles == 8 + 4 * (8 + 2 + 1 + 3)
    assert trace.code[-1] in (48, 49)


# REARM AND LOSS OF LOCK

def test_far_wake_searches_again():
    # 40 steps above the lock point: the walk passes 24 steps from the preset unlocked
    trace = model.wake_response(linear(), model.Detector(), FAST, 89, 4, 200, 200)
    states = list(trace.state)
    assert model.SEARCH in states
    assert 89 - trace.code[states.index(model.SEARCH) - 1] == 24
    assert trace.code[-1] in (48, 49) and trace.lock[-1] == 1


def test_rearm_reference_follows_a_locked_loop():
    controller = model.Controller()
    line = linear()
    model.run_loop(controller, line, model.Detector(), FAST, 200)
    assert controller.lock and controller.reference in (48, 49)


def test_loss_of_lock_restarts_search():
    controller = model.Controller()
    model.run_loop(controller, linear(), model.Detector(), FAST, 200)
    assert controller.lock
    moved = linear(dmin=40 * PS)
    trace = model.run_loop(controller, moved, model.Detector(), FAST, 300)
    assert model.SEARCH in list(trace.state)
    assert trace.code[-1] in (38, 39) and trace.lock[-1] == 1


# REGISTERS

def test_register_clamps():
    controller = model.Controller()
    for _ in range(3):
        controller.rising_edge()
    for address, data in ((model.ADDR_NBW, 1), (model.ADDR_LOL, 0), (model.ADDR_PRESET, 200)):
        controller.rising_edge(model.Inputs(reg_we=1, reg_addr=address, reg_wdata=data))
    assert (controller.n_bw, controller.lol_count, controller.preset) == (2, 1, 184)


def test_preset_load_only_in_standby():
    controller = model.Controller()
    model.run_loop(controller, linear(), model.Detector(), FAST, 200)
    code = controller.code
    controller.rising_edge(model.Inputs(reg_we=1, reg_addr=model.ADDR_PRESET, reg_wdata=100))
    controller.rising_edge(model.Inputs(reg_we=1, reg_addr=model.ADDR_COMMAND, reg_wdata=model.COMMAND_LOAD))
    assert abs(controller.code - code) <= 1
