import pathlib

import numpy as np
import pytest

from qdll import codes, model

CASES = pathlib.Path(__file__).resolve().parent / "cases"

PS = 1e-12
FAST = 312.5 * PS
SLOW = 625 * PS
CODES = np.arange(model.TOP + 1)


def linear(dmin=30 * PS, step=8 * PS):
    """A line whose fine steps are exactly step / 8."""
    return model.Line(CODES, dmin + CODES * step / 8)


def search_runs(trace):
    """Each code that SEARCH holds, in order, with the number of rows it holds for."""
    held = [int(code) for code, state in zip(trace.code, trace.state) if state == model.SEARCH]
    runs = []
    for code in held:
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    return runs


def probes(trace):
    """Codes that SEARCH samples, one per probe, in order, and the result where it differs from the
    last probe. The walk between probes holds a code for at most two rows."""
    found = [code for code, rows in search_runs(trace) if rows >= model.PROBE_PHASES]
    result = int(trace.code[list(trace.state).index(model.ACQUIRE)]) if model.ACQUIRE in trace.state else None
    return found + ([result] if result is not None and result != found[-1] else [])


def bang_bang(target, start, loop_delay, n_bw, cycles):
    """Digital Delay Lock Techniques, Eq. 6.39 and 6.40 in code steps, with a correction
    every N_BW cycles and the error it takes LOOP_DELAY cycles old."""
    codes = [start]
    for n in range(cycles):
        seen = codes[max(n - loop_delay, 0)]
        step = 1 if seen < target else -1
        codes.append(codes[-1] + (step if n % n_bw == 0 else 0))
    return np.array(codes)


def repeat_length(series):
    """Shortest period of a sequence that repeats through its whole length."""
    for length in range(1, series.size // 2 + 1):
        if np.array_equal(series[length:], series[:-length]):
            return length
    return None


def rotations(series, length):
    """Every cyclic shift of one period of SERIES."""
    period = list(series[:length])
    return {tuple(period[shift:] + period[:shift]) for shift in range(length)}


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


@pytest.mark.parametrize("amplitude", [1.0, 2.0])
def test_modulation_component_of_a_delayed_sinusoid(amplitude):
    # 40 samples a period, 3 samples late, on an offset of 70: gain AMPLITUDE, phase -2π·3/40
    samples = np.arange(200)
    record = 70 + amplitude * np.sin(2 * np.pi * (samples - 3) / 40)
    component = model.modulation_component(record, 40)
    assert abs(component) == pytest.approx(amplitude, rel=1e-9)
    assert np.angle(component) == pytest.approx(-2 * np.pi * 3 / 40, abs=1e-9)
    early = model.modulation_component(70 + np.sin(2 * np.pi * (samples + 3) / 40), 40)
    assert np.angle(early) == pytest.approx(2 * np.pi * 3 / 40, abs=1e-9)


def test_modulation_component_leaves_out_other_frequencies():
    samples = np.arange(320)
    record = 2 * np.cos(2 * np.pi * samples / 32) + 5 * np.sin(2 * np.pi * samples / 8)
    assert model.modulation_component(record, 32) == pytest.approx(2j, abs=1e-9)
    assert model.modulation_component(record, 8) == pytest.approx(5, abs=1e-9)
    assert model.modulation_component(record, 320) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("record, cycles_per_period", [
    (np.sin(2 * np.pi * np.arange(100) / 40), 40),
    (np.sin(2 * np.pi * np.arange(20) / 40), 40),
    ([], 40),
    (np.ones(4), 2),
    (np.ones(40), float("nan")),
    (np.array([0.0] * 39 + [float("nan")]), 40),
    (np.ones((2, 40)), 40),
])
def test_modulation_component_refuses_a_garbled_record(record, cycles_per_period):
    with pytest.raises(model.ModelError):
        model.modulation_component(record, cycles_per_period)


def test_jitter_transfer_passes_slow_modulation_whole():
    # The detector sees 0.05 ps of a 5 ps, 10 MHz modulation over half a period, so the
    # loop holds its limit cycle, which has no 10 MHz part over 8 whole modulation periods.
    for amplitude in (5 * PS, 10 * PS):
        transfer = model.jitter_transfer(linear(), model.Detector(), FAST, 10e6, amplitude)
        assert transfer.gain == pytest.approx(1, abs=1e-6)
        assert transfer.phase == pytest.approx(0, abs=1e-6)
        assert transfer.limit_cycle == pytest.approx(0, abs=1e-3 * PS)


def test_jitter_transfer_gives_the_limit_cycle_apart():
    # At N_bw = 4 the limit cycle is 16 input cycles at each of two codes, 1 ps apart,
    # which is the 100 MHz period at 3.2 GHz: its fundamental is 1 / (16 sin(π/32)) ps.
    transfer = model.jitter_transfer(linear(), model.Detector(), FAST, 100e6, 20 * PS)
    assert transfer.limit_cycle == pytest.approx(PS / (16 * np.sin(np.pi / 32)), rel=1e-6)
    doubled = model.jitter_transfer(linear(step=16 * PS), model.Detector(), FAST, 100e6, 20 * PS)
    assert doubled.limit_cycle == pytest.approx(2 * transfer.limit_cycle, rel=1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: from the default settle of 256 cycles the 100 MHz "
                   "modulation flips decisions of TRACK's limit cycle, so it does not pass whole")
def test_jitter_transfer_takes_the_limit_cycle_out_from_the_default_settle():
    for amplitude in (5 * PS, 20 * PS):
        transfer = model.jitter_transfer(linear(), model.Detector(), FAST, 100e6, amplitude)
        assert transfer.gain == pytest.approx(1, abs=0.02)


def test_jitter_transfer_takes_the_limit_cycle_out():
    # Design review, finding 24: at 100 MHz the modulation falls on TRACK's limit cycle.
    # With the unmodulated run's output taken out, the slow modulation passes whole.
    # The modulation flips decisions of the limit cycle at some of its phases, and from a
    # settle of 252 cycles it flips none.
    for amplitude in (5 * PS, 20 * PS):
        transfer = model.jitter_transfer(linear(), model.Detector(), FAST, 100e6, amplitude, settle=252)
        assert transfer.gain == pytest.approx(1, abs=0.02)


def test_jitter_transfer_refuses_a_run_of_no_whole_periods():
    with pytest.raises(model.ModelError, match="not a whole number"):
        model.jitter_transfer(linear(), model.Detector(), FAST, 10e6, 5 * PS, cycles=500)
    with pytest.raises(model.ModelError):
        model.jitter_transfer(linear(), model.Detector(), FAST, 2e9, 5 * PS)


def test_jitter_transfer_needs_lock():
    with pytest.raises(model.ModelError):
        model.jitter_transfer(linear(dmin=90 * PS), model.Detector(), FAST, 10e6, 5 * PS)


# DUTY CYCLE

@pytest.mark.parametrize("duty", [0.45, 0.48, 0.5, 0.53, 0.55])
def test_quarter_point_moves_with_the_duty_cycle(duty):
    # fine steps of 0.5 ps: the limit cycle's mean lies within half a step of the lock point
    line = linear(step=4 * PS)
    error = model.locked_quarter_error(line, model.Detector(), FAST, duty)
    assert error == pytest.approx((1 - 2 * duty) * FAST / 4, abs=0.25 * PS)


def test_duty_cycle_moves_the_detector_flip():
    # 2·D = (1 - d)·T: at 45% the lines need 171.875 ps, at 55% 140.625 ps
    detector = model.Detector()
    assert detector.phase_error(170 * PS, FAST, 0.45) == pytest.approx(1.875 * PS)
    assert detector.phase_error(142 * PS, FAST, 0.55) == pytest.approx(-1.375 * PS)
    assert detector.lead(170 * PS, FAST, 0.45) == 1 and detector.lead(170 * PS, FAST) == 0


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.2, float("nan"), None, "0.5", True])
def test_detector_refuses_a_duty_cycle_outside_zero_to_one(duty):
    with pytest.raises(model.ModelError, match="duty cycle"):
        model.Detector().phase_error(150 * PS, FAST, duty)
    with pytest.raises(model.ModelError, match="duty cycle"):
        model.Detector().lead(150 * PS, FAST, duty)


@pytest.mark.parametrize("two_d, lead", [
    # 45% duty at 312.5 ps: "too long" from 2·D = 0.55·T = 171.875 ps to T, d·T wide
    (170 * PS, 1), (174 * PS, 0), (250 * PS, 0), (310 * PS, 0), (315 * PS, 1),
    # past T the low time of ck180 straddles ck0's rising edge again up to T + 0.55·T
    (480 * PS, 1), (486 * PS, 0),
])
def test_detector_too_long_window_is_the_high_time_wide(two_d, lead):
    assert model.Detector().lead(two_d, FAST, 0.45) == lead


def test_detector_rising_delays_move_only_the_upper_end():
    # 45% duty, T = 312.5 ps. The falling delays set the lower end at 171.875 ps and the
    # rising delays the upper end at T.
    detector = model.Detector()
    assert detector.lead(250 * PS, FAST, 0.45, two_d_rise=310 * PS) == 0
    assert detector.lead(250 * PS, FAST, 0.45, two_d_rise=315 * PS) == 1
    for rise in (160 * PS, 250 * PS, 305 * PS):
        assert detector.lead(170 * PS, FAST, 0.45, two_d_rise=rise) == 1
        assert detector.lead(174 * PS, FAST, 0.45, two_d_rise=rise) == 0
    # the falling delays alone do not move the upper end
    assert detector.lead(300 * PS, FAST, 0.45, two_d_rise=310 * PS) == 0
    assert detector.lead(300 * PS, FAST, 0.45, two_d_rise=316 * PS) == 1


def test_detector_window_covers_the_rising_edge_too():
    detector = model.Detector(window=2 * PS, seed=5)
    draws = [detector.lead(250 * PS, FAST, 0.45, two_d_rise=FAST + 0.2 * PS) for _ in range(200)]
    assert 60 < sum(draws) < 140
    assert all(detector.lead(250 * PS, FAST, 0.45, two_d_rise=FAST + 1.2 * PS) == 1 for _ in range(50))


def ss_lines():
    table = CASES / "line_table_ss.csv"
    return model.Line.from_table(table, "fall"), model.Line.from_table(table, "rise")


def test_ss_alias_at_45_percent_duty_reads_as_the_review_found():
    # Design review, finding 21: SS, 45% duty, 2.212 GHz (T = 452.1 ps, low time 248.6 ps)
    fall, rise = ss_lines()
    period = 1 / 2.212e9
    reads = {c: model.Detector().lead(2 * fall.delay(8 * c), period, 0.45, 2 * rise.delay(8 * c))
             for c in (7, 11, 15, 23)}
    assert reads == {7: 1, 11: 0, 15: 1, 23: 1}
    assert 2 * fall.delay(56) == pytest.approx(245.4 * PS, abs=0.1 * PS)
    assert 2 * rise.delay(120) == pytest.approx(455.2 * PS, abs=0.1 * PS)


def test_ss_alias_parks_the_doubling_search_and_the_new_one_locks(monkeypatch):
    fall, rise = ss_lines()
    period = 1 / 2.212e9
    trace = model.cold_lock(fall, model.Detector(), period, 200, duty=0.45, rise=rise)
    assert trace.lock_cycles() is not None and trace.oor[-1] == 0
    assert abs(2 * fall.delay(trace.code[-1]) - 0.55 * period) < 2 * (fall.delay(8) - fall.delay(0))
    monkeypatch.setitem(model.NEXT_PROBE, 7, 15)
    doubling = model.cold_lock(fall, model.Detector(), period, 200, duty=0.45, rise=rise)
    assert doubling.lock_cycles() is None
    assert (doubling.state[-1], doubling.code[-1], doubling.oor[-1]) == (model.SEARCH, model.TOP, 1)


# SEARCH

def test_search_probes_then_bisects_to_the_lock_step():
    # lock code 48.125 lies in coarse step 6: 0, 1, 3 short, 7 long, then 5 and 6 short
    trace = model.cold_lock(linear(), model.Detector(), FAST, 120)
    assert probes(trace) == [0, 8, 24, 56, 40, 48]
    acquire = list(trace.state).index(model.ACQUIRE)
    assert trace.code[acquire] == 48
    # a probe holds from the walk's last step through its settle cycle and samples, and one
    # more edge where the next walk starts with a chain move
    runs = [rows for _, rows in search_runs(trace)]
    assert set(runs) <= {1, 2, model.PROBE_PHASES, model.PROBE_PHASES + 1}
    assert sum(rows >= model.PROBE_PHASES for rows in runs) == 6


def test_search_bisects_the_upper_interval():
    # lock code 126.25, coarse step 15: 11 and 15 short, 23 long, then 19, 17 long and 16 long
    trace = model.cold_lock(linear(), model.Detector(), SLOW, 200)
    assert probes(trace) == [8 * c for c in (0, 1, 3, 7, 11, 15, 23, 19, 17, 16, 15)]


def test_search_probes_eleven_between_seven_and_fifteen():
    # lock code 76.25, coarse step 9: 7 short, 11 long, then 9 short and 10 long
    trace = model.cold_lock(linear(), model.Detector(), 425 * PS, 200)
    assert probes(trace) == [8 * c for c in (0, 1, 3, 7, 11, 9, 10, 9)]


def whole_tap(setting):
    """Tap that carries the whole weight of a setting, or None where the weight is split."""
    return {0: setting.tap_e, model.SLICES: setting.tap_o}.get(sum(setting.wsel))


@pytest.mark.parametrize("period", [FAST, 425 * PS, SLOW])
def test_search_moves_a_chain_only_while_it_carries_no_weight(period):
    line, detector = linear(), model.Detector()
    controller = model.Controller()
    settings = []
    for _ in range(200):
        controller.rising_edge()
        if controller.state == model.SEARCH:
            settings.append((controller.setting(), controller.setting_b()))
        controller.falling_edge(detector.lead(line.delay(controller.code_a) + line.delay(controller.code_b), period))
    assert len(settings) > 20
    for before, after in zip(settings, settings[1:]):
        assert before[0] == before[1] and after[0] == after[1]
        old, new = before[0], after[0]
        moved = [(old.weight_e(), "e"), (old.weight_o(), "o")]
        moved = [weight for weight, chain in moved if getattr(old, f"tap_{chain}") != getattr(new, f"tap_{chain}")]
        assert not moved or (old.wsel == new.wsel and moved == [0] * len(moved))
        if old.wsel != new.wsel:
            assert None not in (whole_tap(old), whole_tap(new))
            assert abs(whole_tap(new) - whole_tap(old)) == 1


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
    # 2 reset-synchroniser cycles, STARTUP's 8, 6 probes of 4, the walks' 12 edges beyond one
    # a probe (1 to 3 takes 4, 3 to 7 takes 8 and 7 to 5 takes 3), the finishing cycle, ACQUIRE's
    # chain move before 49, ACQUIRE at 48 and 49, and TRACK's second reversal one interval later
    assert trace.lock_cycles() == 4 * (2 + 8 + 6 * 4 + 12 + 1 + 1 + 2 + 4)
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


def test_wake_meets_the_corrected_budget_over_drifts_and_boundaries():
    # The walk ends at the far code of the first reversal: the first code that reads long
    # from below, the first that reads short from above. b counts the coarse steps between
    # the preset and that code. Lock points sit at several fine positions, and n + b + 5
    # stays within wake_count (32) and n under the rearm distance.
    for dmin in (30, 25.625, 27.4, 31.9, 24.3):
        line = linear(dmin=dmin * PS)
        lock = line.lock_code(FAST)
        below, above = int(np.floor(lock)), int(np.ceil(lock))
        assert below != above
        for preset in list(range(below - 21, below + 1)) + list(range(above, above + 22)):
            far = above if preset <= below else below
            n = abs(far - preset)
            b = abs(far // model.SLICES - preset // model.SLICES)
            cycles, trace = wake_cycles(preset, line)
            assert cycles == 8 + 4 * (n + b + 5), (dmin, preset)
            assert trace.code[-1] in (below, above)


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


# LOOP DELAY

def test_loop_delay_default_is_the_rtl_count():
    # lead_fall is sampled at ck_ctl's falling edge, half a controller cycle after the
    # rising edge that put the code on the lines, and the next rising edge decides on it.
    # The detector's decision reaches the lines within one controller cycle, so no whole
    # cycle is added to Eq. 6.40, and WAKE's every-cycle corrections swing over one step.
    assert model.LOOP_DELAY == 0
    assert model.Controller().loop_delay == 0
    line = linear(dmin=25.625 * PS)
    trace = model.wake_response(line, model.Detector(), FAST, 52, 4, 32, 30)
    wake = trace.code[(trace.state == model.WAKE)][4:]
    assert set(wake) == {52, 53} and repeat_length(wake) == 2
    delayed = model.wake_response(line, model.Detector(), FAST, 52, 4, 32, 30, loop_delay=1)
    wake = delayed.code[(delayed.state == model.WAKE)][4:]
    assert set(wake) == {51, 52, 53, 54} and repeat_length(wake) == 6


@pytest.mark.parametrize("loop_delay, n_bw", [
    (0, 2), (0, 4), (1, 2), (3, 4), (0, 15), (14, 15),
    (2, 2), (4, 4), (5, 4), (15, 15),
    (4, 2), (6, 3), (7, 3), (8, 4),
])
def test_track_limit_cycle_follows_the_bang_bang_equations(loop_delay, n_bw):
    # The lock point 52.5 lies mid-way in coarse step 6, so no step of the limit cycle
    # waits for a chain move. wake_count 0 goes from the preset straight to TRACK.
    line = linear(dmin=25.625 * PS)
    assert line.lock_code(FAST) == pytest.approx(52.5)
    trace = model.wake_response(line, model.Detector(), FAST, 52, n_bw, 0, 700, loop_delay=loop_delay)
    settled = trace.code[-300:]
    assert set(trace.state[-300:]) == {model.TRACK}
    reference = bang_bang(52.5, 52, loop_delay, n_bw, 2000)[-300:]

    # Sect. 6.6.3: floor(N_d / N_bw) wrong steps and an error within +-(that + 1) steps
    wrong = loop_delay // n_bw
    span = 2 * wrong + 1
    period = 2 * span * n_bw
    assert settled.max() - settled.min() == reference.max() - reference.min() == span
    assert repeat_length(settled) == repeat_length(reference) == period
    assert tuple(settled[:period]) in rotations(reference, period)
    assert np.max(np.abs(settled - 52.5)) < wrong + 1


def test_controller_refuses_a_negative_loop_delay():
    with pytest.raises(model.ModelError, match="loop_delay"):
        model.Controller(loop_delay=-1)
    with pytest.raises(model.ModelError, match="loop_delay"):
        model.Controller(loop_delay=1.5)


# REGISTERS

@pytest.mark.parametrize("name, value, held", [
    ("n_bw", 0, 2), ("n_bw", 1, 2), ("n_bw", 2, 2), ("n_bw", 15, 15), ("n_bw", 16, 15), ("n_bw", 255, 15),
    ("n_bw", np.int64(7), 7), ("n_bw", 6.0, 6),
    ("lol_count", 0, 2), ("lol_count", 1, 2), ("lol_count", 2, 2), ("lol_count", 16, 15),
    ("wake_count", 0, 0), ("wake_count", 255, 255),
])
def test_controller_clamps_its_arguments_as_the_registers_do(name, value, held):
    assert getattr(model.Controller(**{name: value}), name) == held


@pytest.mark.parametrize("name", ["n_bw", "wake_count", "lol_count"])
@pytest.mark.parametrize("value", [True, None, "4", float("nan"), float("inf"), 2.5, -1, 256])
def test_controller_refuses_what_the_register_port_cannot_carry(name, value):
    with pytest.raises(model.ModelError, match=name):
        model.Controller(**{name: value})


@pytest.mark.parametrize("name", ["n_bw", "wake_count", "preset"])
@pytest.mark.parametrize("value", [False, None, "40", float("nan"), 40.5, 300])
def test_wake_response_refuses_a_garbled_register_value(name, value):
    arguments = {"n_bw": 4, "wake_count": 32, "preset": 40, name: value}
    with pytest.raises(model.ModelError, match=name):
        model.wake_response(linear(), model.Detector(), FAST, cycles=4, **arguments)


def test_wake_response_clamps_the_preset():
    trace = model.wake_response(linear(step=1 * PS), model.Detector(), SLOW, 200, 4, 32, 2)
    assert trace.code[0] == model.TOP


@pytest.mark.parametrize("data", [None, 2.5, 256, -1, "1"])
def test_register_write_refuses_what_the_port_cannot_carry(data):
    controller = model.Controller()
    for _ in range(3):
        controller.rising_edge()
    with pytest.raises(model.ModelError, match="reg_wdata"):
        controller.rising_edge(model.Inputs(reg_we=1, reg_addr=model.ADDR_NBW, reg_wdata=data))


def test_register_clamps():
    controller = model.Controller()
    for _ in range(3):
        controller.rising_edge()
    for address, data in ((model.ADDR_NBW, 1), (model.ADDR_LOL, 0), (model.ADDR_PRESET, 200)):
        controller.rising_edge(model.Inputs(reg_we=1, reg_addr=address, reg_wdata=data))
    assert (controller.n_bw, controller.lol_count, controller.preset) == (2, 2, 184)
    for address, data in ((model.ADDR_NBW, 16), (model.ADDR_LOL, 200), (model.ADDR_WAKE, 255)):
        controller.rising_edge(model.Inputs(reg_we=1, reg_addr=address, reg_wdata=data))
    assert (controller.n_bw, controller.lol_count, controller.wake_count) == (15, 15, 255)


def test_preset_load_only_in_standby():
    controller = model.Controller()
    model.run_loop(controller, linear(), model.Detector(), FAST, 200)
    code = controller.code
    controller.rising_edge(model.Inputs(reg_we=1, reg_addr=model.ADDR_PRESET, reg_wdata=100))
    controller.rising_edge(model.Inputs(reg_we=1, reg_addr=model.ADDR_COMMAND, reg_wdata=model.COMMAND_LOAD))
    assert abs(controller.code - code) <= 1


# OFFSET MODE

def track_at(line, preset, n_bw=4, settle=30):
    """A controller in TRACK from a wake at PRESET with wake_count 0, and its detector."""
    detector = model.Detector()
    controller = model.Controller()
    writes = ((model.ADDR_NBW, n_bw), (model.ADDR_WAKE, 0), (model.ADDR_PRESET, preset),
              (model.ADDR_COMMAND, model.COMMAND_LOAD))
    setup = [model.Inputs(standby=1)] * 4 + [model.Inputs(standby=1, reg_we=1, reg_addr=address, reg_wdata=data)
                                             for address, data in writes]
    for edge in setup:
        controller.rising_edge(edge)
    controller.falling_edge(detector.lead(2 * line.delay(controller.code), FAST))
    model.run_loop(controller, line, detector, FAST, settle)
    assert controller.state == model.TRACK and controller.lock
    return controller, detector


def write_offset(offset):
    return model.Inputs(reg_we=1, reg_addr=model.ADDR_OFFSET, reg_wdata=model.offset_byte(offset))


def edges(controller, line, detector, count, inputs=None, period=FAST):
    """One row an edge: the schedule before the edge (decide, pending) and the registers after it."""
    rows = []
    for row in range(count):
        correcting = controller.state == model.TRACK and (controller.pending or controller.interval == 0)
        model.run_loop(controller, line, detector, period, 1, {0: (inputs or {}).get(row, model.Inputs())})
        rows.append({"correcting": correcting, "code": controller.code, "applied": controller.applied,
                     "a": controller.code_a, "b": controller.code_b, "pending": controller.pending,
                     "pending_up": controller.pending_up, "lock": controller.lock, "oor": controller.oor,
                     "state": controller.state, "offset": controller.offset})
    return rows


def line_at(lock_code, step=2 * PS):
    """A linear line whose lock point at FAST is LOCK_CODE."""
    return linear(dmin=FAST / 4 - lock_code * step / 8, step=step)


@pytest.mark.parametrize("written, held", [
    (-128, -31), (-32, -31), (32, 31), (127, 31), (31, 31), (-31, -31), (5, 5), (-1, -1), (0, 0)])
def test_offset_register_clamps_on_write(written, held):
    controller = model.Controller()
    for _ in range(3):
        controller.rising_edge()
    controller.rising_edge(write_offset(written))
    assert controller.offset == held
    assert controller.applied == 0 and controller.offset_pending == int(held != 0)


@pytest.mark.parametrize("value", [None, 2.5, 256, -1, "5", True])
def test_offset_byte_refuses_what_the_port_cannot_carry(value):
    with pytest.raises(model.ModelError, match="offset"):
        model.offset_value(value)


def test_offset_byte_is_twos_complement():
    assert [model.offset_byte(value) for value in (-128, -1, 0, 31, 127)] == [0x80, 0xFF, 0, 0x1F, 0x7F]
    with pytest.raises(model.ModelError, match="offset"):
        model.offset_byte(128)


def test_walk_to_sixteen_and_back_takes_the_counted_cycles():
    # Lock point 92.5, so TRACK corrects at every fourth edge (N_bw 4) between k = 92 and 93
    # with no chain move while d = 0 (chains on taps 11 and 12). Edge 0 corrects k from 93 to
    # 92 and writes +16. Out, line A climbs from 92 and line B falls from 92:
    #   edges 4, 8, 12, 16, 20, 24 correct (6 cycles)
    #   edges 9 and 21 finish corrections that waited for a chain of line B (2 cycles)
    #   edges 5 (A onto 97), 19 (A onto 105, B onto 79) and 23 (B onto 79 again, after
    #   edge 20 took its chain back for 81) only move chains (3 cycles)
    #   the other 16 edges step the offset, so d reaches 16 at edge 27 (16 + 6 + 2 + 3)
    # Edge 28 corrects k to 93 and writes 0. Back, over edges 29 to 53:
    #   edges 32, 36, 40, 44, 48, 52 correct and edge 49 finishes one after a chain of line A
    #   edges 34 (A onto 103, B onto 81) and 45 (B onto 89) only move chains
    #   16 offset steps, so d is 0 at edge 53 (16 + 6 + 1 + 2 = 25 cycles)
    line = line_at(92.5, step=4 * PS)
    controller, detector = track_at(line, 92)
    model.run_loop(controller, line, detector, FAST, 1)
    while not (controller.interval == 0 and controller.code == 93):
        model.run_loop(controller, line, detector, FAST, 1)
    assert (controller.index_e, controller.index_o) == (6, 5)

    rows = edges(controller, line, detector, 60, {0: write_offset(16), 28: write_offset(0)})
    applied = [row["applied"] for row in rows]
    assert rows[0]["code"] == 92 and rows[28]["code"] == 93
    assert applied.index(16) == 27
    assert applied[28:].index(0) == 53 - 28
    assert set(applied[53:]) == {0}
    assert [row["a"] for row in rows[25:29]] == [106, 107, 108, 109]
    assert [row["b"] for row in rows[25:29]] == [78, 77, 76, 77]
    assert all(row["lock"] for row in rows)


@pytest.mark.parametrize("corner, period", [("tt", FAST), ("ss", SLOW), ("ff", FAST)])
@pytest.mark.parametrize("offset", [31, -31, 16])
def test_walk_never_runs_on_a_correction_cycle(corner, period, offset):
    # A walk from -31 to +31 took at most 126 edges on these tables (chain waits included),
    # so each walk gets 150.
    line = model.Line.from_table(CASES / f"line_table_{corner}.csv")
    controller = model.Controller()
    detector = model.Detector(seed=3)
    model.run_loop(controller, line, detector, period, 200)
    assert controller.state == model.TRACK
    rows = edges(controller, line, detector, 300, {0: write_offset(offset), 150: write_offset(-offset)}, period)
    for before, after in zip(rows, rows[1:]):
        if after["correcting"]:
            assert after["applied"] == before["applied"]
        else:
            assert after["code"] == before["code"]
        assert abs(after["a"] - before["a"]) <= 1 and abs(after["b"] - before["b"]) <= 1
        assert 0 <= after["a"] <= model.TOP and 0 <= after["b"] <= model.TOP
    assert rows[149]["applied"] == offset and rows[-1]["applied"] == -offset
    assert all(row["lock"] and row["state"] == model.TRACK for row in rows)


@pytest.mark.parametrize("offset, preset, clipped", [
    (31, 157, 27), (-31, 157, -27), (31, 10, 10), (-31, 10, -10), (31, 92, 31), (-20, 184, 0), (12, 0, 0)])
def test_preset_load_clips_the_applied_offset(offset, preset, clipped):
    line = line_at(92.5, step=4 * PS)
    controller, detector = track_at(line, 92)
    model.run_loop(controller, line, detector, FAST, 100, {0: write_offset(offset)})
    assert controller.applied == offset
    standby = {row: model.Inputs(standby=1) for row in range(8)}
    standby[4] = model.Inputs(standby=1, reg_we=1, reg_addr=model.ADDR_PRESET, reg_wdata=preset)
    standby[5] = model.Inputs(standby=1, reg_we=1, reg_addr=model.ADDR_COMMAND, reg_wdata=model.COMMAND_LOAD)
    model.run_loop(controller, line, detector, FAST, 8, standby)
    assert controller.state == model.STANDBY
    assert (controller.code, controller.applied, controller.offset) == (preset, clipped, offset)
    assert codes.code_of(controller.setting()) == preset + clipped
    assert codes.code_of(controller.setting_b()) == preset - clipped


@pytest.mark.parametrize("lock_code, offset, end_line", [
    (153.5, 31, "a"), (153.5, -31, "b"), (30.5, 31, "b"), (30.5, -31, "a")])
def test_offset_gives_way_at_each_end(lock_code, offset, end_line):
    line = line_at(lock_code)
    controller, detector = track_at(line, int(lock_code))
    rows = edges(controller, line, detector, 160, {0: write_offset(offset)})
    end = model.TOP if lock_code > 92 else 0
    up = int(end == model.TOP)
    assert any(row[end_line] == end for row in rows)
    assert all(0 <= row["a"] <= model.TOP and 0 <= row["b"] <= model.TOP for row in rows)
    assert all(row["lock"] and not row["oor"] for row in rows)

    # the first give-way: a correction cycle that moves d one step toward 0 and leaves k
    yields = [index for index in range(1, len(rows)) if rows[index]["correcting"]
              and abs(rows[index]["applied"]) < abs(rows[index - 1]["applied"])]
    assert yields
    first = yields[0]
    before, now, after = rows[first - 1], rows[first], rows[first + 1]
    assert before[end_line] == end and abs(before["applied"]) in (30, 31)
    assert now["code"] == before["code"] and abs(now["applied"]) == abs(before["applied"]) - 1
    assert now["pending"] and now["pending_up"] == up
    assert after["code"] == before["code"] + (1 if up else -1) and after["applied"] == now["applied"]
    assert after[end_line] == end


def test_walk_stops_at_a_code_end():
    # k alternates 153 and 154, so line A reaches 184 with d = 30 at k = 154 and the walk
    # waits there until k is 153
    line = line_at(153.5)
    controller, detector = track_at(line, 153)
    rows = edges(controller, line, detector, 120, {0: write_offset(31)})
    held = [row for row in rows if row["code"] == 154 and row["a"] == model.TOP]
    assert held and all(row["applied"] == 30 for row in held)
    assert max(row["a"] for row in rows) == model.TOP


def test_standby_holds_and_wake_keeps_the_offset():
    line = line_at(92.5, step=4 * PS)
    controller, detector = track_at(line, 92)
    model.run_loop(controller, line, detector, FAST, 60, {0: write_offset(-12)})
    assert controller.applied == -12
    standby = {row: model.Inputs(standby=1) for row in range(10)}
    standby[4] = write_offset(20)
    standby[4].standby = 1
    trace = model.run_loop(controller, line, detector, FAST, 10, standby)
    assert set(trace.applied) == {-12} and controller.offset == 20

    # no walk in WAKE, then TRACK walks on to the register
    trace = model.run_loop(controller, line, detector, FAST, 120)
    wake = trace.applied[trace.state == model.WAKE]
    assert wake.size and set(wake) == {-12}
    assert trace.applied[-1] == 20 and trace.lock[-1] == 1


def test_search_runs_at_zero_offset_and_walks_back():
    line = line_at(92.5, step=4 * PS)
    controller, detector = track_at(line, 92)
    model.run_loop(controller, line, detector, FAST, 60, {0: write_offset(10)})
    assert controller.applied == 10
    search = model.Inputs(reg_we=1, reg_addr=model.ADDR_COMMAND, reg_wdata=model.COMMAND_SEARCH)
    trace = model.run_loop(controller, line, detector, FAST, 160, {0: search})
    searching = trace.state != model.TRACK
    assert trace.state[0] == model.SEARCH and trace.code[0] == 0
    assert np.all(trace.applied[searching] == 0)
    assert trace.applied[-1] == 10 and trace.lock[-1] == 1
    assert trace.state[np.flatnonzero(trace.applied)[0]] == model.TRACK


def test_reset_mid_walk_clears_the_offset():
    line = line_at(92.5, step=4 * PS)
    controller, detector = track_at(line, 92)
    model.run_loop(controller, line, detector, FAST, 6, {0: write_offset(31)})
    assert 0 < controller.applied < 31
    controller.rising_edge(model.Inputs(rst_n=0))
    assert (controller.offset, controller.applied, controller.code_a, controller.code_b) == (0, 0, 0, 0)
    assert controller.setting_b() == controller.setting()


def test_detector_sees_both_lines_at_their_own_codes():
    # line A on a table 10 ps longer than line B's: the error is T/2 - (D_A(k + d) + D_B(k - d))
    line_a, line_b = linear(dmin=40 * PS), linear(dmin=30 * PS)
    controller, detector = track_at(linear(), 48)
    model.run_loop(controller, linear(), detector, FAST, 40, {0: write_offset(4)})
    assert controller.applied == 4
    trace = model.run_loop(controller, line_a, detector, FAST, 1, line_b=line_b)
    a, b = trace.code_a[0], trace.code_b[0]
    assert a - b == 8
    assert trace.error[0] == pytest.approx(FAST / 2 - (40 + a + 30 + b) * PS)
