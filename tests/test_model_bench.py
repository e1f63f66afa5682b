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


def test_periodic_decisions_take_the_first_fed_cycles():
    # ckfb's first real rise is its second, so eleven cycles are fed, and the last reads 0
    time, ckr, ckfb, lead = periodic_waves(1, 400 * PS, 20 * PS)
    lead[time > 100 * PS + 13 * FAST] = 0
    assert bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 1, 11)["agrees"] == 0
    result = bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 1, 10)
    assert result["agrees"] == 1
    assert list(result["decisions"]) == [1] * 10


@pytest.mark.parametrize("two_d, first_source", [(390 * PS, 725 * PS + 4 * FAST), (90 * PS, 412.5 * PS + 4 * FAST)])
def test_periodic_end_reads_the_tenth_fed_cycle(two_d, first_source):
    # the first source edge at or after the latest feedback of source pulse 4, the first
    # that both lines' enable flops surely pass, ckr up to the margin after its mid-point,
    # nine more cycles and half a period to the read
    end = bench.periodic_end(FAST, two_d, 10)
    assert end == pytest.approx(first_source + 9.5 * FAST + 10 * PS + bench.PERIODIC_MARGIN)
    feedback = bench.loop_bench.CLOCK_DELAY + 4.5 * FAST + two_d + bench.PERIODIC_MARGIN
    assert first_source >= feedback > first_source - FAST


def test_enabled_feedback_lies_between_the_feedback_of_pulses_3_and_4():
    for two_d in (90 * PS, 390 * PS):
        since = bench.enabled_feedback(FAST, two_d)
        feedback = [bench.loop_bench.CLOCK_DELAY + (n + 0.5) * FAST + two_d for n in (3, 4)]
        assert since == pytest.approx(feedback[1] - FAST / 2)
        assert feedback[0] < since < feedback[1]


def test_periodic_decisions_start_past_since():
    # the lines drop pulses until 1500 ps, where lead still reads 1; only the later cycles count
    time, ckr, ckfb, lead = periodic_waves(0, 400 * PS, 20 * PS)
    lead[time < 1500 * PS] = VDD
    assert bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 0, 8)["agrees"] == 0
    assert bench.periodic_decisions(time, ckr, ckfb, lead, VDD, FAST, 0, 8, since=1400 * PS)["agrees"] == 1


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
    assert len(rises) == 4 + bench.WARM_CYCLES and len(changes) == 4
    assert [offset for _, offset in supply] == [0.01, -0.01]
    assert supply[0][0] == pytest.approx(rises[bench.WARM_CYCLES + 2] - bench.CODE_LEAD)
    assert supply[1][0] == pytest.approx(rises[bench.WARM_CYCLES + 3] - bench.CODE_LEAD)
    text = bench.supply_source(supply)
    assert text.startswith("Vdd VDD 0 pwl(0 {vdd} ") and "{vdd+0.01}" in text and "{vdd+-0.01}" in text
    assert bench.supply_source(None) == "Vdd VDD 0 {vdd}"


# PREDICTIONS

def test_cold_lock_figure_counts_a_lock_at_quarter_period():
    # STARTUP ends at 36 input cycles. The search probes codes 0, 8, 24, 56 and 40 and
    # places 48, each coarse step of the walk taking two controller cycles, so ACQUIRE
    # starts at 188, and its second reversal sets lock at 216.
    cycles, reason, trace = bench.cold_lock_figure(linear(), model.Detector(), FAST)
    assert (cycles, reason) == (216, "")
    assert trace.cycles[list(trace.state).index(model.ACQUIRE)] == 188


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


# INPUT DUTY: COLD LOCK OVER THE RANGE

@pytest.mark.parametrize("duty, inside, outside", [(0.45, 56, 48), (0.5, 48, 56), (0.55, 40, 48)])
def test_lock_within_takes_the_lock_point_of_the_duty(duty, inside, outside):
    # linear() has 2·D = 60 ps + 2 ps a code and 8 ps coarse steps, and locks where
    # 2·D_f = (1 - duty)·T: at codes 55.9, 48.1 and 40.3
    assert bench.lock_within(linear(), model.Detector(), FAST, inside, duty)
    assert not bench.lock_within(linear(), model.Detector(), FAST, outside, duty)


@pytest.mark.parametrize("duty, cycles, lock", [(0.45, 244, 55.94), (0.55, 212, 40.31)])
def test_cold_lock_figure_settles_at_the_lock_point_of_the_duty(duty, cycles, lock):
    counted, reason, trace = bench.cold_lock_figure(linear(), model.Detector(), FAST, duty)
    assert (counted, reason) == (cycles, "")
    assert abs(trace.code[-1] - lock) <= 1


def test_cold_lock_figure_reads_the_rising_delays():
    # Lines that rise 60 ps later than they fall, at 330 ps and 45%: at c = 11, 2·D_f = 236 ps
    # lies past 0.55·T, but ck180 rises 26 ps after ck0 does, so the probe reads "too short"
    # and the search runs on to c = 23 and parks. On the falling delays alone it locks at 60.75.
    line = linear()
    rise = model.Line(CODES, line.delays + 60 * PS)
    cycles, reason, _ = bench.cold_lock_figure(line, model.Detector(), 330 * PS, 0.45, rise)
    assert cycles == bench.NOT_COUNTED and "oor" in reason
    cycles, reason, trace = bench.cold_lock_figure(line, model.Detector(), 330 * PS, 0.45)
    assert reason == "" and abs(trace.code[-1] - 60.75) <= 1


def test_duty_rates_step_10_mhz_over_the_range():
    rates = bench.duty_rates()
    assert rates[0] == 1.6e9 and rates[-1] == pytest.approx(3.2e9) and len(rates) == 161
    assert np.diff(rates) == pytest.approx(np.full(160, 10e6))


@pytest.mark.parametrize("order", [1, -1])
def test_duty_lock_sweep_takes_the_worst_rate_in_either_order(order):
    # 244, 312 and 260 cycles at 45% duty
    rates = [1 / FAST, 1 / (500 * PS), 1 / (400 * PS)][::order]
    alone = [bench.duty_lock_sweep(linear(), linear(), model.Detector(), 0.45, [rate])[0] for rate in rates]
    assert sorted(alone) == [244, 260, 312]
    cycles, rate, failures = bench.duty_lock_sweep(linear(), linear(), model.Detector(), 0.45, rates)
    assert (cycles, rate, failures) == (312, pytest.approx(2e9), [])


def test_duty_lock_sweep_counts_a_parked_search_as_the_run_limit():
    short = linear(step=4 * PS)  # 2·D reaches 244 ps, short of 0.55 of 625 ps
    cycles, rate, failures = bench.duty_lock_sweep(short, short, model.Detector(), 0.45, [1 / SLOW, 1 / FAST])
    assert (cycles, rate) == (2048, pytest.approx(1.6e9))
    assert len(failures) == 1 and failures[0].startswith("1.60 GHz") and "oor" in failures[0]
    assert bench.DUTY_NO_LOCK == 2048 > 512


@pytest.mark.parametrize("order", [1, -1])
def test_duty_lock_sweep_gives_each_rate_a_fresh_detector(order):
    # With an 8 ps window each rate run alone takes 224 to 292 cycles, the worst at 420 ps.
    detector = model.Detector(0.0, 8 * PS, seed=3)
    rates = [1 / FAST, 1 / (330 * PS), 1 / (420 * PS)][::order]
    alone = {rate: bench.duty_lock_sweep(linear(), linear(), detector, 0.55, [rate])[0] for rate in rates}
    assert sorted(alone.values()) == [224, 244, 292]
    cycles, rate, _ = bench.duty_lock_sweep(linear(), linear(), detector, 0.55, rates)
    assert (cycles, rate) == (292, pytest.approx(1 / (420 * PS)))
    assert detector.random.integers(1 << 30) == model.Detector(seed=3).random.integers(1 << 30)


@pytest.mark.parametrize("rates", [[], [0.0], [float("nan")], [[1e9, 2e9]], [-1.6e9]])
def test_duty_lock_sweep_refuses_garbled_rates(rates):
    with pytest.raises(model.ModelError):
        bench.duty_lock_sweep(linear(), linear(), model.Detector(), 0.45, rates)


@pytest.mark.parametrize("line, rate, failing, fifty", [
    (linear(dmin=75 * PS), 1 / FAST, 0.55, 112),  # 2·D_min = 150 ps, past 0.45·T
    (linear(step=5.6 * PS), 1 / SLOW, 0.45, 440),  # 2·D_max = 317.6 ps, short of 0.55·T
])
def test_duty_lock_figures_take_the_failing_end(line, rate, failing, fifty):
    figures, notes = bench.duty_lock_figures(line, line, model.Detector(), [rate])
    other = 0.45 if failing == 0.55 else 0.55
    assert figures["cold_lock_duty_cycles"] == 2048
    assert figures["cold_lock_duty_worst_duty"] == failing
    assert figures["cold_lock_duty_worst_ghz"] == pytest.approx(rate / 1e9)
    assert figures[f"cold_lock_duty{failing * 100:g}_failed_rates"] == 1
    assert figures[f"cold_lock_duty{other * 100:g}_failed_rates"] == 0
    assert figures["cold_lock_duty50_cycles"] == fifty
    assert len(notes) == 1 and notes[0].startswith(f"cold lock at {failing:.0%} duty: 1 of 1 rates")


def test_duty_lock_figures_without_rates_fail():
    with pytest.raises(model.ModelError):
        bench.duty_lock_figures(linear(), linear(), model.Detector(), [])


# INPUT DUTY: THE DETECTOR ON TRANSISTORS

@pytest.mark.parametrize("two_d, offset, lead", [
    (170 * PS, 0.0, 1), (200 * PS, 0.0, 0), (300 * PS, 0.0, 0), (330 * PS, 0.0, 1), (200 * PS + FAST, 0.0, 0),
    (165 * PS, 10 * PS, 0), (165 * PS, -10 * PS, 1),
])
def test_half_window_lead_opens_at_the_falling_edge(two_d, offset, lead):
    # at 45% and 3.2 GHz the T/2 window runs from 2·D_f + offset = 171.875 to 328.125 ps
    assert bench.half_window_lead(two_d, FAST, 0.45, offset) == lead


@pytest.mark.parametrize("error, lead", [(1 * PS, 1), (-1 * PS, 0)])
def test_rising_line_puts_the_rising_edge_where_the_transistors_have_it(error, lead):
    # ck0 stays high 3 ps longer than the source, which the detector's offset carries.
    # ck180 rises 1 ps after ck0 does ("too short") or 1 ps before it ("too long"); without
    # the correction, or with its sign swapped, both would read "too short".
    offset_ck, high_error = 0.5 * PS, 3 * PS
    two_d_rise = FAST + error - offset_ck
    rise = bench.rising_line([0, model.TOP], [two_d_rise / 2, two_d_rise / 2 + 100 * PS], high_error)
    assert rise.delay(0) == pytest.approx(two_d_rise / 2 - 1.5 * PS)
    detector = model.Detector(offset_ck + high_error)
    assert detector.lead(250 * PS, FAST, 0.45, 2 * rise.delay(0)) == lead


def test_rising_line_refuses_garbled_delays():
    with pytest.raises(model.ModelError):
        bench.rising_line([0, model.TOP], [40 * PS, float("nan")], 0.0)
    with pytest.raises(model.ModelError):
        bench.rising_line([0, model.TOP], [40 * PS], 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_check_point_takes_the_shortest_period_with_the_rising_edge_midway(order):
    # 2·D_f = 360 and 488 ps at codes 120 and 184, the lines rising 5 ps later: the
    # periods are (2·D_f + 2·D_r + 0.8 ps) / 2.05, 356.49 and 481.37 ps
    line = linear(dmin=60 * PS)
    rise = model.Line(CODES, line.delays + 5 * PS)
    detector = model.Detector(0.4 * PS, 0.03125 * PS)
    code, period, model_lead, window_lead = bench.duty_check_point(line, rise, detector, [0, 56, 120, 184][::order])
    assert (code, model_lead, window_lead) == (120, 1, 0)
    assert period == pytest.approx(356.49 * PS, abs=0.006 * PS)
    # ck180 rises as far past ck0 as the T/2 window's end lies past ck180's falling edge
    assert 370.4 * PS - period == pytest.approx(1.05 * period - 360.4 * PS, abs=0.02 * PS)


def test_duty_check_point_leaves_out_codes_beyond_the_range():
    # at code 120, 2·D = 300 and 310 ps ask for 297.95 ps, a rate above 3.2 GHz
    line = linear()
    point = bench.duty_check_point(line, model.Line(CODES, line.delays + 5 * PS), model.Detector(0.4 * PS), [0, 56, 120, 184])
    assert point[:1] == (184,) and point[1] == pytest.approx(422.83 * PS, abs=0.006 * PS)
    assert bench.duty_check_point(line, line, model.Detector(), [0, 56]) is None


def test_duty_check_point_needs_the_reads_to_differ():
    # lines rising 20 ps sooner than they fall: ck180 rises before ck0, so both read "too long"
    line = linear(dmin=60 * PS)
    assert bench.duty_check_point(line, model.Line(CODES, line.delays - 20 * PS), model.Detector(0.4 * PS),
                                  [0, 56, 120, 184]) is None


def test_duty_check_point_refuses_a_code_off_the_line():
    with pytest.raises(model.ModelError):
        bench.duty_check_point(linear(), linear(), model.Detector(), [120, 200])


@pytest.mark.parametrize("duty, first_source", [(0.45, 541 * PS + 4 * 441 * PS), (0.5, 982 * PS + 4 * 441 * PS)])
def test_periodic_end_follows_the_first_falling_edge_at_the_duty(duty, first_source):
    # ck0 falls 198.45 or 220.5 ps after it rises; 170 ps of lines and the 60 ps margin
    # put the feedback of source pulse 4, the first that both lines surely pass, before or
    # after the source edge four periods past 541 ps
    end = bench.periodic_end(441 * PS, 170 * PS, 10, duty)
    assert end == pytest.approx(first_source + 9.5 * 441 * PS + 10 * PS + bench.PERIODIC_MARGIN)


def fake_probe_deck(corner, code_list):
    deck = (bench.loop_bench.preamble(corner, "core at " + str(code_list)) + "Xcore ck_in ck_out core\n.control\n"
            + "tran 1p 7.25e-10\nwrdata static.txt v(xcore.ck0) v(xcore.ck90) v(xcore.ck180) v(xcore.ckfb) v(xcore.ckr)\n"
            + ".endc\n.end\n")
    return deck, [(4.125e-10, 7.25e-10)], 7.25e-10


def duty_runs(monkeypatch, level, feedback_start=600 * PS, probe_deck=fake_probe_deck):
    """duty_check's decks, on a core that decides LEVEL at 441 ps from FEEDBACK_START on."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return ""

    def read(path, stop):
        time, ckr, ckfb, lead = periodic_waves(level, feedback_start, -200 * PS, cycles=16, period=441 * PS)
        return time, [lead, ckr * 0, ckr * 0, ckr * 0, ckfb, ckr]

    monkeypatch.setattr(bench.loop_bench, "probe_deck", probe_deck)
    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "read_wrdata", read)
    return decks


@pytest.mark.parametrize("level", [1, 0])
def test_duty_check_drives_the_core_at_45_percent_through_the_source(monkeypatch, tmp_path, level):
    decks = duty_runs(monkeypatch, level)
    setup = {"name": "ss", "dir": tmp_path, "vdd": VDD, "header": "h", "netlist": "n"}
    result = bench.duty_check(setup, 120, 441 * PS, 448 * PS, 1)
    assert list(result["decisions"]) == [level] * 10 and result["agrees"] == level
    assert result["errors"] == pytest.approx([-200 * PS] * 10, abs=0.05 * PS)
    deck = decks[0]
    # 0.45 of 441 ps between the mid-points of 20 ps edges, through the loop bench's 50 ohms
    assert "Vclock source 0 pulse(0 {vdd} 1e-10 2e-11 2e-11 1.7845e-10 4.41e-10)\n" in deck
    assert "Rclock source ck_in 50\n" in deck
    assert "Vdd VDD 0 pwl(0 0 1e-10 {vdd})" in deck
    # a spare cycle, since periodic_decisions may pass over ckfb's first rise
    assert f"tran 1p {bench.periodic_end(441 * PS, 448 * PS, 11, 0.45):.6g} uic\n" in deck
    assert "wrdata static.txt v(lead) v(xcore.ck0) " in deck


def test_duty_check_refuses_a_clock_it_cannot_set(monkeypatch, tmp_path):
    def other_clock(corner, code_list):
        deck, windows, stop = fake_probe_deck(corner, code_list)
        return deck.replace(" pulse(0 {vdd} ", " pulse(0 0.7 "), windows, stop

    duty_runs(monkeypatch, 1, probe_deck=other_clock)
    with pytest.raises(bench.spice.SimulationError):
        bench.duty_check({"name": "ss", "dir": tmp_path, "vdd": VDD, "header": "h", "netlist": "n"},
                         120, 441 * PS, 448 * PS, 1)


def test_duty_check_needs_ten_fed_cycles(monkeypatch, tmp_path):
    duty_runs(monkeypatch, 1, feedback_start=3000 * PS)
    with pytest.raises(bench.spice.SimulationError):
        bench.duty_check({"name": "ss", "dir": tmp_path, "vdd": VDD, "header": "h", "netlist": "n"},
                         120, 441 * PS, 448 * PS, 1)


# MTBF AT THE INPUT DUTY

@pytest.mark.parametrize("duty, time", [(0.5, 81.25 * PS), (0.45, 65.625 * PS), (0.55, 96.875 * PS)])
def test_detector_resolution_time_is_the_high_time_less_buffer_and_set_up(duty, time):
    assert bench.detector_resolution_time(FAST, duty) == pytest.approx(time)


def test_mtbf_at_45_percent_loses_the_shorter_high_time():
    anchors = [(100 * FS, 40 * PS), (100 * FS, 42 * PS)]
    high = bench.mtbf_at_duty(anchors, 6.7 * PS, 1.15 * PS, 380 * PS, 4.8 * PS, 0.5)
    low = bench.mtbf_at_duty(anchors, 6.7 * PS, 1.15 * PS, 380 * PS, 4.8 * PS, 0.45)
    assert (high[2], low[2]) == (pytest.approx(81.25 * PS), pytest.approx(65.625 * PS))
    assert low[1] / high[1] == pytest.approx(np.exp(15.625 / 6.7))
    assert high[0] - low[0] == pytest.approx(15.625 / 6.7 / np.log(10))


def test_mtbf_at_duty_refuses_a_missing_anchor():
    with pytest.raises(bench.mtbf.MtbfError):
        bench.mtbf_at_duty([], 6.7 * PS, 1.15 * PS, 380 * PS, 4.8 * PS, 0.45)


# RANDOM JITTER

def path_counts(code):
    return {label: count for label, _, count, *_ in bench.jitter_nodes(code)}


def test_jitter_nodes_count_every_gate_of_the_path():
    # code 41: chain O enters at tap 5 (j = 2) with weight 7, chain E at tap 6 (j = 3) with weight 1
    counts = path_counts(41)
    assert (counts["e_p"], counts["e_q"], counts["e_w"], counts["e_y"], counts["e_end"]) == (3, 3, 3, 2, 1)
    # offa carries p's capacitor and switches with p; y0 to y1 switch against w
    assert (counts["o_p"], counts["o_q"], counts["o_w"], counts["o_y"], counts["o_odd"]) == (3, 2, 2, 2, 1)
    line_gates = sum(count for label, count in counts.items() if label[:2] in ("e_", "o_"))
    assert line_gates == (2 + 4 * 3) + (2 + 4 * 2 + 2)
    assert sum(1 for node in bench.jitter_nodes(41) if node[4] == "inbuf") == 4


def test_jitter_nodes_leave_out_a_chain_without_weight():
    counts = path_counts(24)  # c = 3, all eight slices on chain O
    assert not any(label.startswith("e_") for label in counts)
    assert counts["o_p"] == 2


def test_jitter_nodes_list_an_idle_chain_when_asked():
    # code 24: chain E carries no weight but holds tap 4 (j = 2), so it still carries the edge to ye0
    counts = {label: count for label, _, count, *_ in bench.jitter_nodes(24, idle=True)}
    assert (counts["e_p"], counts["e_q"], counts["e_w"], counts["e_y"], counts["e_end"]) == (2, 2, 2, 1, 1)
    assert (counts["o_p"], counts["o_q"], counts["o_w"], counts["o_y"]) == (2, 1, 1, 1)


def test_jitter_nodes_at_the_first_taps():
    assert "o_offa" in path_counts(8) and "o_y" not in path_counts(8)
    assert "e_p" not in path_counts(0) and "e_y" not in path_counts(0)
    assert path_counts(16)["e_p"] == 1 and "e_y" not in path_counts(16)


def test_only_nodes_that_switch_with_their_kick_are_kicked():
    assert bench.kicked_as("e_q") == ("e_p", True) and bench.kicked_as("o_y") == ("o_w", True)
    assert bench.kicked_as("o_p") == ("o_p", False) and bench.kicked_as("inbuf_b1") == ("inbuf_b1", False)


def test_kick_groups_pair_the_chains_and_keep_the_rest_alone():
    labels = ["inbuf_b1", "e_entry", "e_p", "o_entry", "o_p", "mix"]
    groups = bench.kick_groups(labels)
    assert ("inbuf_b1",) in groups and ("mix",) in groups
    assert ("e_entry", "o_p") in groups and ("e_p", "o_entry") in groups
    assert sorted(label for group in groups for label in group) == sorted(labels)


def test_kick_read_separates_the_chains_and_refuses_a_shared_edge():
    assert bench.kick_read(("e_p", "o_p"), "xa.ye0") == "e_p"
    assert bench.kick_read(("e_p", "o_p"), "xa.odd") == "o_p"
    assert bench.kick_read(("e_p", "o_p"), "ck_out") == bench.UNREAD
    assert bench.kick_read(("mix",), "ck_out") == "mix"
    assert bench.kick_read(None, "xa.odd") is None
    assert bench.kick_read(("e_p",), "xa.odd") == bench.UNREAD
    # an inbuf kick moves both chain outputs, so it is neither read there nor a reference
    assert bench.kick_read(("inbuf_b1",), "xa.odd") == bench.UNREAD


def test_kick_centres_follow_each_cycle_and_edge():
    offsets = {("a", "rise"): ("n1", 30 * PS), ("a", "fall"): ("n1", 40 * PS),
               ("b", "rise"): ("n2", 50 * PS), ("b", "fall"): ("n2", 60 * PS)}
    centres = bench.kick_centres([None, ("a", "b"), None], offsets)
    rise = bench.LEAD_IN + FAST + bench.CLOCK_EDGE / 2
    assert centres[(1, "a", "rise")] == ("n1", pytest.approx(rise + 30 * PS))
    assert centres[(1, "b", "fall")] == ("n2", pytest.approx(rise + FAST / 2 + 60 * PS))
    assert len(centres) == 4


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


def test_kick_points_hold_the_charge_the_runs_deliver():
    times, currents = bench.kick_points(300 * PS, 20e-18)
    assert times[-1] - times[0] == pytest.approx(bench.KICK_WIDTH)
    fine = np.arange(200, 400, 0.25) * PS
    assert bench.noise.delivered_charge(fine, times, currents) == pytest.approx(20e-18, rel=1e-9)
    for phase in np.linspace(0, 2, 5):
        coarse = (np.arange(200, 400, 2.0) + phase) * PS
        share = bench.noise.delivered_charge(coarse, times, currents) / 20e-18
        assert abs(share - 1) < bench.KICK_CHARGE_SPREAD


def test_settle_runs_a_task_that_no_worker_started():
    class Waiting:
        def cancel(self):
            return True

        def result(self):
            raise AssertionError("a cancelled task has no result")

    assert bench.settle(Waiting(), lambda: 5) == 5
    assert bench.settle(bench.Deferred(lambda: 6), lambda: 7) == 6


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
    assert "Xdut_nand2_b VDD a_nand2_b y_nand2_b VDD VSS nand2_s6" in lines
    assert "Xself_nand2_b VDD m_nand2_b m_nand2_b VDD VSS nand2_s6" in lines
    assert any(line.startswith("noise v(sense_mix) Vnoise_in") for line in lines)
    assert "setplot noise3" in lines


# MAIN ON STUBBED RUNS

DUTY_RUNS = []


def fake_main(monkeypatch, tmp_path, capsys, core_lead=None, rise_skew=0.0):
    """The bench's main() around fake runs; returns the lines it printed. The core at
    45% duty decides CORE_LEAD, or as the model expects, and the lines rise RISE_SKEW
    later than they fall."""
    setup = {"name": "tt", "dir": tmp_path, "vdd": VDD, "temp": 25.0, "seed": 1, "header": "h", "netlist": "n"}

    def static_sweep(setup, sweep, bounds, name, temp=None, supply_offsets=None):
        fall = 30 * PS + np.asarray(sweep, dtype=float) * 1.15 * PS
        return {"rise": fall + rise_skew, "fall": fall, "path": fall + 50 * PS, "duty": 0.0}

    def detector_figures(setup):
        figures = {"pd_offset_ck_ps": 0.4, "pd_offset_ps": 0.4, "pd_window_ps": 0.03125, "pd_tau_lead_ps": 3.0,
                   "pd_tau_lag_ps": 3.2, "pd_tau_ps": 3.2, "pd_runs": 17}
        return figures, [{"fit": (-100 * PS, 3.0 * PS), "anchor": (100 * FS, 40 * PS)},
                         {"fit": (-95 * PS, 3.2 * PS), "anchor": (100 * FS, 42 * PS)}]

    def periodic_check(setup, code, period, two_d, expected):
        return {"decisions": np.full(10, expected), "errors": np.zeros(10), "agrees": 1}

    def random_jitter(setup, code, line_delay, submit=None):
        return kicks(code, output={"inbuf_b1": KICK_SHIFT}, levels={"inv_s4": (0.0, FLICKER)})

    def duty_check(setup, code, period, two_d, expected):
        DUTY_RUNS.append((code, period, two_d, expected))
        decided = np.full(10, expected if core_lead is None else core_lead)
        return {"decisions": decided, "errors": np.full(10, -150 * PS), "agrees": int(np.all(decided == expected))}

    gate = (12.9, 21.6e3, 3.7e-15)
    monkeypatch.setattr(bench.spice, "corner", lambda: setup)
    monkeypatch.setattr(bench, "settle_line", lambda setup: None)
    monkeypatch.setattr(bench, "static_sweep", static_sweep)
    monkeypatch.setattr(bench, "detector_figures", detector_figures)
    monkeypatch.setattr(bench, "periodic_check", periodic_check)
    monkeypatch.setattr(bench, "random_jitter", random_jitter)
    monkeypatch.setattr(bench, "duty_check", duty_check)
    # three rates keep the model's duty sweep short; duty_lock_figures has its own tests
    monkeypatch.setattr(bench, "duty_rates", lambda: [1.6e9, 2.4e9, 3.2e9])
    monkeypatch.setattr(bench.detector_runs, "latch_tau", lambda setup: (6.7 * PS, {"t2": gate, "t3": gate}))
    flop = {"sides": {"lead": (4.7 * PS, 60 * PS, -4.0 * PS, 0.1 * PS), "lag": (4.8 * PS, 55 * PS, -3.0 * PS, 0.1 * PS)},
            "pin_leads": {"lead": 4.7 * PS, "lag": 3.7 * PS}, "clock_to_q": 31.7 * PS, "clock_edge": 17.2 * PS, "runs": 27}
    monkeypatch.setattr(bench.flop_runs, "flop_tau", lambda setup: (4.8 * PS, flop))
    assert bench.main() == 0
    return capsys.readouterr().out.splitlines()


def test_main_prints_the_noise_and_mtbf_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench.constraints, "lead_resolution_ps", lambda: 380.0)
    printed = dict(line.split(" = ") for line in fake_main(monkeypatch, tmp_path, capsys) if " = " in line)
    # inbuf's flicker alone, from 10 kHz to 1.6 GHz at 3.2 GHz and to 0.8 GHz at 1.6 GHz
    fast = KICK_SHIFT * KICK_TIME * np.sqrt(FLICKER * np.log(1.6e9 / 1e4)) / PS
    slow = KICK_SHIFT * KICK_TIME * np.sqrt(FLICKER * np.log(0.8e9 / 1e4)) / PS
    assert float(printed["random_jitter_ps"]) == pytest.approx(fast, rel=1e-6)
    assert float(printed["random_jitter_3g2_inbuf_flicker_ps"]) == pytest.approx(fast, rel=1e-6)
    assert float(printed["random_jitter_1g6_ps"]) == pytest.approx(slow, rel=1e-6)
    assert float(printed["random_jitter_line_thermal_ps"]) == 0
    assert float(printed["jitter_worst_ghz"]) == pytest.approx(3.2)
    assert float(printed["jitter_band_low_mhz"]) == pytest.approx(0.01)
    assert float(printed["jitter_cpu_seconds"]) == pytest.approx(30.0)
    assert "jitter_code_1g6" in printed and "jitter_loop_corner_1g6_mhz" in printed
    assert float(printed["pd_latch_tau_ps"]) == pytest.approx(6.7)
    assert float(printed["mtbf_tau_ps"]) == pytest.approx(6.7)
    assert float(printed["flop_tau_ps"]) == pytest.approx(4.8)
    assert float(printed["flop_tau_lead_ps"]) == pytest.approx(4.7)

    # Window from both anchors along the latch's 6.7 ps, the flop's own 4.8 ps after it.
    # The detector resolves for the input's high time less 75 ps, which is worse at 45%.
    flop_time = 380 * PS
    step = 1.15 * PS
    years = {}
    for percent in (50, 45):
        detector_time = percent / 100 * FAST - 45 * PS - 30 * PS
        window = 100 * FS * (np.exp(-(detector_time - 40 * PS) / (6.7 * PS))
                             + np.exp(-(detector_time - 42 * PS) / (6.7 * PS)))
        probability = window / (2 * 4 * step) * np.exp(-flop_time / (4.8 * PS))
        years[percent] = np.log10(FAST / probability / (365.25 * 24 * 3600))
        assert float(printed[f"mtbf_log10_years_duty{percent}"]) == pytest.approx(years[percent], abs=1e-3)
    assert years[50] - years[45] == pytest.approx(15.625 / 6.7 / np.log(10), rel=1e-9)
    assert float(printed["mtbf_window_fs"]) == pytest.approx(window / FS, rel=1e-4)
    assert float(printed["mtbf_detector_time_ps"]) == pytest.approx(65.625)
    assert float(printed["mtbf_worst_duty"]) == 0.45
    assert float(printed["mtbf_log10_years"]) == pytest.approx(years[45], abs=1e-3)
    assert float(printed["mtbf_flop_time_ps"]) == pytest.approx(380)
    assert float(printed["mtbf_flop_tau_limit_ps"]) > 4.8


def test_main_prints_the_jitter_transfer_and_duty_figures(monkeypatch, tmp_path, capsys):
    printed = dict(line.split(" = ") for line in fake_main(monkeypatch, tmp_path, capsys) if " = " in line)
    figure = {name: float(value) for name, value in printed.items() if "transfer" in name or "duty" in name}
    assert figure["jitter_transfer_amplitude_ps"] == 5
    for name in ("jitter_transfer_10mhz", "jitter_transfer_10mhz_20ps", "jitter_transfer_400mhz"):
        assert figure[name] == pytest.approx(1, abs=1e-4)
    assert abs(figure["jitter_transfer_phase_deg_10mhz"]) < 1e-6

    # The stubbed line's fine step is 1.15 ps, and N_bw 4 holds each of two codes for
    # 16 input cycles, the period of 100 MHz: that fundamental is 1.15 / (16 sin(π/32)) ps.
    assert figure["jitter_transfer_limit_cycle_ps_100mhz"] == pytest.approx(1.15 / (16 * np.sin(np.pi / 32)), rel=1e-4)
    assert figure["jitter_transfer_limit_cycle_ps_10mhz"] == pytest.approx(0, abs=1e-6)

    # With the 0.4 ps offset the loop settles on codes 48 and 49 at 45%, 41 and 42 at 50%
    # and 34 and 35 at 55%; line A's mean is 30 + 1.15 (k + 0.5) ps against T/4.
    for percent, below, formula in ((45, 48, 7.8125), (50, 41, 0.0), (55, 34, -7.8125)):
        assert figure[f"duty{percent}_quarter_error_ps"] == pytest.approx(30 + 1.15 * (below + 0.5) - 78.125, abs=1e-6)
        assert figure[f"duty{percent}_quarter_formula_ps"] == pytest.approx(formula, abs=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss: 100 MHz falls on TRACK's limit cycle, and the model's "
                   "settle of 256 cycles now ends at a phase where the modulation flips decisions of it (1.06)")
def test_main_passes_100_mhz_whole(monkeypatch, tmp_path, capsys):
    # With the unmodulated run's output taken out (design review, finding 24), 100 MHz
    # should pass whole at both amplitudes, as 10 and 400 MHz do.
    printed = dict(line.split(" = ") for line in fake_main(monkeypatch, tmp_path, capsys) if " = " in line)
    for name in ("jitter_transfer_100mhz", "jitter_transfer_100mhz_20ps"):
        assert float(printed[name]) == pytest.approx(1, abs=0.02)


def test_main_prints_the_input_duty_figures(monkeypatch, tmp_path, capsys):
    DUTY_RUNS.clear()
    printed = dict(line.split(" = ") for line in fake_main(monkeypatch, tmp_path, capsys) if " = " in line)
    # the stubbed lines give 2·D = 336 ps at code 120, and the offset is 0.4 ps: the check
    # runs at (336 + 336 + 0.8) / 2.05 = 328.2 ps, where ck180 rises 7.8 ps after ck0
    assert DUTY_RUNS[-1][:2] == (120, pytest.approx(328.2 * PS, abs=0.006 * PS))
    assert DUTY_RUNS[-1][2:] == (pytest.approx(336 * PS), 1)
    assert int(printed["duty_check_code"]) == 120
    assert float(printed["duty_check_ghz"]) == pytest.approx(1e3 / 328.2, abs=1e-4)
    assert float(printed["duty_rise_past_period_ps"]) == pytest.approx(7.8, abs=0.006)
    assert (int(printed["duty_model_lead"]), int(printed["duty_half_window_lead"])) == (1, 0)
    assert float(printed["duty_core_lead_mean"]) == 1
    assert float(printed["duty_core_error_ps"]) == pytest.approx(-150)
    assert int(printed["duty_detector_agrees"]) == 1
    assert int(printed["cold_lock_duty_cycles"]) <= 512
    assert float(printed["cold_lock_duty_worst_duty"]) in (0.45, 0.55)
    assert float(printed["cold_lock_duty_worst_ghz"]) in (1.6, 2.4, 3.2)
    assert int(printed["cold_lock_duty45_failed_rates"]) == int(printed["cold_lock_duty55_failed_rates"]) == 0
    assert int(printed["cold_lock_duty50_cycles"]) <= 512


def test_main_fails_the_duty_check_where_the_core_reads_the_half_window(monkeypatch, tmp_path, capsys):
    printed = dict(line.split(" = ") for line in fake_main(monkeypatch, tmp_path, capsys, core_lead=0) if " = " in line)
    assert float(printed["duty_core_lead_mean"]) == 0
    assert int(printed["duty_detector_agrees"]) == 0


def test_main_fails_the_duty_check_where_no_code_fits(monkeypatch, tmp_path, capsys):
    # lines rising 20 ps sooner than they fall read "too long" both ways
    DUTY_RUNS.clear()
    lines = fake_main(monkeypatch, tmp_path, capsys, rise_skew=-20 * PS)
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert int(printed["duty_detector_agrees"]) == 0 and "duty_check_code" not in printed
    assert DUTY_RUNS == [] and any(line.startswith("model bench: duty check:") for line in lines)


def test_worker_count_keeps_three_ngspice_processes_at_most():
    assert bench.worker_count(8) == 2
    assert bench.worker_count(2) == 2
    assert bench.worker_count(1) == 0


def test_deferred_runs_its_task_only_when_asked():
    ran = []
    task = bench.Deferred(lambda: ran.append(1) or 7)
    assert ran == []
    assert task.result() == 7 and ran == [1]


def test_main_gives_the_same_figures_serial_and_in_parallel(monkeypatch, tmp_path, capsys):
    printed = []
    for cores in (8, 1):
        monkeypatch.setattr(bench.os, "cpu_count", lambda: cores)
        folder = tmp_path / f"cores{cores}"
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


# RANDOM JITTER AT BOTH ENDS

KICK_SHIFT = 1e4  # s/C
KICK_TIME = 10 * PS
WHITE = 1e-23
FLICKER = 2e-17


def kicks(code, output=None, chain=None, levels=None, fall_scale=1.0):
    """Kick results at CODE as random_jitter() returns them: every node's shift at ck_out
    and each chain node's at its chain's output, zero but for OUTPUT and CHAIN, and noise
    levels zero but for LEVELS. Falling edges get FALL_SCALE times the rising shifts."""
    nodes = bench.jitter_nodes(code, idle=True)
    # the entry gates move their chains' outputs, at no noise of their own unless LEVELS gives nand3_a one
    chain = {"e_entry": KICK_SHIFT, "o_entry": KICK_SHIFT, **(chain or {})}
    shifts, local, timing = {}, {}, {}
    for edge, scale in (("rise", 1.0), ("fall", fall_scale)):
        shifts[edge] = {label: scale * (output or {}).get(label, 0.0) for label, *_ in nodes}
        local[edge] = {label: scale * chain.get(label, 0.0) for label, *_ in nodes if label[:2] in ("e_", "o_")}
        for label, net, *_ in nodes:
            timing[(label, edge)] = (net, 20 * PS, KICK_TIME, 30 * PS)
    kinds = {kind for *_, kind, _ in nodes}
    found = {kind: (0.0, 0.0) for kind in kinds}
    found.update(levels or {})
    # ck_out moves by half of each chain output's shift
    mixed = [(0.5 * PS, 1 * PS, 0.0), (0.5 * PS, 0.0, 1 * PS), (1.5 * PS, 2 * PS, 1 * PS)]
    return {"code": code, "timing": timing, "output": shifts, "chain": local, "floor": {"rise": 0.0, "fall": 0.0},
            "mixed": {"rise": mixed, "fall": mixed}, "levels": found, "cpu_seconds": 30.0}


def white_share(period, corner, share):
    top = 1 / (2 * period)
    return (share * (corner - 1e4) + (top - corner)) / top


@pytest.mark.parametrize("noisy, quiet", [("o", "e"), ("e", "o")])
def test_path_variance_takes_the_noisier_chain_at_full_gain(noisy, quiet):
    # code 44: chain O at tap 5 (j = 2) and chain E at tap 6 (j = 3), four slices each.
    # A weight of 4/8 on each chain would give a quarter of this.
    measured = kicks(41, chain={f"{noisy}_p": KICK_SHIFT, f"{quiet}_p": 0.5 * KICK_SHIFT},
                     levels={"nand2_a": (WHITE, 0.0)})
    corner = 8e6
    share = white_share(FAST, corner, 0.5)
    nodes = {"o": 3 + 2, "e": 3 + 3}  # p with offa on chain O, and q
    variance, rows = bench.path_variance(measured, 44, FAST, corner)
    expected = nodes[noisy] * KICK_SHIFT ** 2 * WHITE / 2 * KICK_TIME * share
    assert variance["rise"][("line", "thermal")] == pytest.approx(expected, rel=1e-9)
    assert variance["rise"][("inbuf", "thermal")] == 0
    assert sum(row[3] * row[-2] for row in rows if row[0] == "rise") == pytest.approx(expected, rel=1e-9)
    assert not any(row[1].startswith(f"{quiet}_") for row in rows)


def test_path_variance_takes_the_other_edge_for_nodes_that_switch_against_their_kick():
    # code 72: chain O alone at tap 9 (j = 4). p switches on rising ck_in edges with a shift
    # of 1e4 s/C and on falling ones with 2e3 s/C, so the four q nodes take 2e3 on rising edges.
    measured = kicks(41, chain={"o_p": KICK_SHIFT}, levels={"nand2_a": (WHITE, 0.0)})
    measured["chain"]["fall"]["o_p"] = 0.2 * KICK_SHIFT
    variance, rows = bench.path_variance(measured, 72, SLOW, 4e6)
    unit = KICK_SHIFT ** 2 * WHITE / 2 * KICK_TIME * white_share(SLOW, 4e6, 0.5)
    assert variance["rise"][("line", "thermal")] == pytest.approx((5 + 4 * 0.04) * unit, rel=1e-9)
    assert variance["fall"][("line", "thermal")] == pytest.approx((5 * 0.04 + 4) * unit, rel=1e-9)
    assert ("rise", "o_q", "xa.qo4", 4, "nand2_a", "o_p fall") == next(row[:6] for row in rows if row[1] == "o_q" and row[0] == "rise")


def test_path_variance_counts_every_stage_at_a_longer_code():
    # code 72 (c = 9): chain O alone at tap 9, j = 4, nine p, offa and q nodes at full weight
    measured = kicks(41, chain={"o_p": KICK_SHIFT}, levels={"nand2_a": (WHITE, 0.0)})
    variance, _ = bench.path_variance(measured, 72, SLOW, 4e6)
    expected = 9 * KICK_SHIFT ** 2 * WHITE / 2 * KICK_TIME * white_share(SLOW, 4e6, 0.5)
    assert variance["rise"][("line", "thermal")] == pytest.approx(expected, rel=1e-9)


def test_path_variance_keeps_half_of_the_line_below_the_corner_and_all_of_inbuf():
    measured = kicks(41, output={"mix": KICK_SHIFT, "inbuf_b1": KICK_SHIFT},
                     levels={"mix": (0.0, FLICKER), "inv_s4": (0.0, FLICKER)})
    variance, _ = bench.path_variance(measured, 41, SLOW, 4e6)
    unit = KICK_SHIFT ** 2 * KICK_TIME ** 2 * FLICKER
    assert variance["fall"][("line", "flicker")] == pytest.approx(unit * (0.5 * np.log(400) + np.log(200)), rel=1e-9)
    # inbuf_b1 and outbuf_mid are both inv_s4, and only inbuf_b1 was kicked
    assert variance["fall"][("inbuf", "flicker")] == pytest.approx(unit * np.log(8e4), rel=1e-9)
    assert variance["fall"][("outbuf", "flicker")] == 0


def test_kicked_stand_in_takes_the_other_chain_where_a_stage_was_not_kicked():
    # code 8 puts chain O at tap 1 (j = 0, no p or w nodes) and chain E at tap 2 (j = 1)
    measured = kicks(8)
    assert bench.kicked_stand_in(measured, "o_p", "xa.po2") == "e_p"
    assert bench.kicked_stand_in(measured, "e_p", "xa.pe3") == "e_p"
    assert bench.kicked_stand_in(measured, "o_odd", "xa.odd") == "o_odd"
    with pytest.raises(bench.spice.SimulationError):
        bench.kicked_stand_in(kicks(0), "o_p", "xa.po2")
    # at code 0 chain E's entry drives ye0 itself, so chain O's entry stands for an inner y node
    assert bench.kicked_stand_in(kicks(0), "e_entry_y", "xa.ye3") == "o_entry_y"
    assert bench.kicked_stand_in(kicks(0), "e_entry_y", "xa.ye0") == "e_entry_y"


def fake_kick_runs(monkeypatch, sensitivity, gains):
    """random_jitter() around runs on a 2 ps time grid, where each kick moves its own net's
    edge by SENSITIVITY times the charge that the grid delivers, chain outputs reach ck_out
    through GAINS, and inbuf nodes move every output."""
    grid = np.arange(0, 20000, 2.0) * PS + 0.7 * PS

    def jitter_run(setup, code, plan, offsets, name, probes, line_delay):
        rises = bench.kick_rises(plan)
        delivered = {(index, label, edge): bench.noise.delivered_charge(grid, *bench.kick_points(centre, bench.KICK_CHARGE))
                     for (index, label, edge), (net, centre) in bench.kick_centres(plan, offsets).items()}
        waves = {net: {edge: np.full(len(plan), 100 * PS) for edge in bench.EDGES} for net in probes}
        for (index, label, edge), charge in delivered.items():
            shift = sensitivity[edge][label] * charge
            chain = bench.chain_of(label)
            if chain:
                waves[bench.CHAIN_OUTPUTS[chain]][edge][index] += shift
                waves["ck_out"][edge][index] += gains[chain] * shift
            else:
                waves["ck_out"][edge][index] += shift
                if label.startswith("inbuf"):
                    for output in bench.CHAIN_OUTPUTS.values():
                        waves[output][edge][index] += shift
        return grid, waves, rises, 10.0

    def node_timing(time, waves, nodes, rises, vdd, line_delay):
        return {(label, edge): (net, (17.3 + 2.9 * index + (edge == "fall")) * PS, 10 * PS, 30 * PS)
                for index, (label, net) in enumerate(nodes) for edge in bench.EDGES}

    monkeypatch.setattr(bench, "jitter_run", jitter_run)
    monkeypatch.setattr(bench, "node_timing", node_timing)
    monkeypatch.setattr(bench, "output_delays", lambda time, wave, rises, vdd, line_delay: wave)
    monkeypatch.setattr(bench, "stage_noise", lambda setup, kinds, current: ({kind: (WHITE, 0.0) for kind in kinds}, 1.0))


@pytest.mark.parametrize("parallel", [False, True])
def test_random_jitter_divides_each_kick_by_its_delivered_charge(monkeypatch, parallel):
    from concurrent.futures import ThreadPoolExecutor
    kicked = [label for label, *_ in bench.jitter_nodes(46, idle=True) if not bench.kicked_as(label)[1]]
    sensitivity = {edge: {label: (1 + index) * 1e3 * (1 if edge == "rise" else -0.5) for index, label in enumerate(kicked)}
                   for edge in bench.EDGES}
    gains = {"e": 0.96, "o": 0.04}
    fake_kick_runs(monkeypatch, sensitivity, gains)
    setup = {"name": "tt", "dir": None, "vdd": VDD}
    with ThreadPoolExecutor(max_workers=2) as pool:
        measured = bench.random_jitter(setup, 46, 80 * PS, submit=pool.submit if parallel else None)
    for edge in bench.EDGES:
        for label in kicked:
            found = measured["chain" if bench.chain_of(label) else "output"][edge][label]
            assert found == pytest.approx(sensitivity[edge][label], rel=1e-9)
        assert bench.interpolator_gains(measured, edge) == pytest.approx(gains, rel=1e-6)
    assert measured["cpu_seconds"] == pytest.approx(10.0 * (1 + bench.KICK_RUNS) + 1.0)


@pytest.mark.parametrize("damage", ["level", "nan", "timing", "chain"])
def test_path_variance_refuses_missing_or_garbled_kicks(damage):
    measured = kicks(41, chain={"o_p": KICK_SHIFT}, levels={"nand2_a": (WHITE, 0.0)})
    if damage == "level":
        del measured["levels"]["mix"]
    elif damage == "nan":
        measured["chain"]["fall"]["o_p"] = float("nan")
    elif damage == "timing":
        del measured["timing"][("o_w", "rise")]
    else:
        del measured["chain"]["rise"]["e_entry"]
    with pytest.raises(bench.spice.SimulationError):
        bench.path_variance(measured, 41, FAST, 8e6)


@pytest.mark.parametrize("reverse", [False, True])
def test_jitter_figures_pick_the_worse_frequency(reverse):
    targets = [("3g2", (FAST, [24, 25])), ("1g6", (SLOW, [72, 73]))]
    if reverse:
        targets.reverse()

    # Chain noise alone: code 73 puts chain E at tap 10 with ten p and q nodes, code 72 chain O
    # alone at tap 9 with nine p, offa and q nodes, and code 24 chain O at tap 3 with three.
    measured = kicks(41, chain={"o_p": KICK_SHIFT, "e_p": KICK_SHIFT}, levels={"nand2_a": (WHITE, 0.0)})
    figures, rows, notes = bench.jitter_figures(measured, dict(targets))
    corner = bench.noise.loop_corner(SLOW, bench.SLOWEST_N_BW)
    expected = np.sqrt(10 * KICK_SHIFT ** 2 * WHITE / 2 * KICK_TIME * white_share(SLOW, corner, 0.5)) / PS
    assert figures["random_jitter_ps"] == pytest.approx(expected, rel=1e-9)
    assert figures["random_jitter_1g6_line_thermal_ps"] == pytest.approx(expected, rel=1e-9)
    assert (figures["jitter_code"], figures["jitter_worst_ghz"]) == (73, pytest.approx(1.6))
    assert figures["random_jitter_3g2_ps"] < figures["random_jitter_1g6_ps"]
    assert not notes and {row[0] for row in rows} == {"3g2", "1g6"}

    # inbuf's flicker alone: the same at every code, over a wider band at 3.2 GHz.
    measured = kicks(41, output={"inbuf_b1": KICK_SHIFT}, levels={"inv_s4": (0.0, FLICKER)}, fall_scale=0.5)
    figures, _, _ = bench.jitter_figures(measured, dict(targets))
    expected = KICK_SHIFT * KICK_TIME * np.sqrt(FLICKER * np.log(1.6e9 / 1e4)) / PS
    assert figures["random_jitter_ps"] == pytest.approx(expected, rel=1e-9)
    assert figures["jitter_worst_ghz"] == pytest.approx(3.2) and figures["jitter_code"] in (24, 25)
    assert figures["random_jitter_fall_ps"] == pytest.approx(expected / 2, rel=1e-9)
    assert figures["random_jitter_1g6_ps"] < figures["random_jitter_3g2_ps"]


def test_jitter_figures_give_no_estimate_without_both_frequencies():
    measured = kicks(41, output={"inbuf_b1": KICK_SHIFT}, levels={"inv_s4": (0.0, FLICKER)})
    figures, _, notes = bench.jitter_figures(measured, {"3g2": (FAST, [41, 42]), "1g6": (SLOW, None)})
    assert "random_jitter_ps" not in figures and "random_jitter_3g2_ps" in figures
    assert any("1g6" in note for note in notes)


@pytest.mark.parametrize("late", ["e", "o"])
def test_interpolator_gains_known_answer(late):
    gains = {"e": 0.96, "o": 0.04} if late == "e" else {"e": 0.04, "o": 0.96}
    pairs = [(2 * PS, 1 * PS), (0.5 * PS, 3 * PS), (1 * PS, 0.0), (-1 * PS, 2 * PS)]
    measured = {"mixed": {"rise": [(gains["e"] * e + gains["o"] * o, e, o) for e, o in pairs]}}
    assert bench.interpolator_gains(measured, "rise") == pytest.approx(gains)
    for broken in ([], [(1 * PS, 1 * PS, 1 * PS), (2 * PS, 2 * PS, 2 * PS)], [(np.nan, 1 * PS, 0.0), (1 * PS, 0.0, 1 * PS)]):
        with pytest.raises(bench.spice.SimulationError):
            bench.interpolator_gains({"mixed": {"rise": broken}}, "rise")


def test_limit_codes_hold_both_sides_of_the_lock_code_and_leave_the_detector_alone():
    detector = model.Detector(1.5 * PS, 0.5 * PS, seed=3)
    untouched = model.Detector(1.5 * PS, 0.5 * PS, seed=3)
    found = bench.limit_codes(linear(), detector, FAST)
    assert {47, 48} <= set(found) and all(abs(code - 47.375) <= 8 for code in found)
    assert detector.random.integers(1 << 30) == untouched.random.integers(1 << 30)
    assert bench.limit_codes(linear(dmin=90 * PS), detector, FAST) is None


def test_range_codes_span_both_ends_at_their_lock_periods():
    # linear(): 3.2 GHz lock at 47.375, 1.6 GHz at 2·D + 1.5 ps = 312.5 ps, D = 155.5 ps, code 125.5
    span = bench.range_codes(linear(), model.Detector(1.5 * PS))
    assert [code for code, _ in span] == list(range(47, 127))
    periods = dict(span)
    assert periods[100] == pytest.approx(4 * 130 * PS + 3 * PS)
    assert periods[47] == pytest.approx(FAST) and periods[126] == pytest.approx(SLOW)
    assert bench.range_codes(linear(step=1 * PS), model.Detector()) is None


def test_jitter_figures_give_the_worst_code_between_the_ends():
    # chain O's p nodes alone: codes 65 to 74 all hold chain O at tap 9, nine p, offa and q
    # nodes taken at full gain, and the shortest period of them, code 65's, leaves the most
    # white noise above the loop corner
    measured = kicks(41, chain={"o_p": KICK_SHIFT}, levels={"nand2_a": (WHITE, 0.0)})
    span = [(code, FAST + (0.97 * SLOW - FAST) * code / 72) for code in range(24, 75)]
    figures, rows, _ = bench.jitter_figures(measured, {"3g2": (FAST, [24, 25]), "1g6": (SLOW, [73, 74])}, span)
    period = dict(span)[65]
    corner = bench.noise.loop_corner(period, bench.SLOWEST_N_BW)
    expected = np.sqrt(9 * KICK_SHIFT ** 2 * WHITE / 2 * KICK_TIME * white_share(period, corner, 0.5)) / PS
    assert figures["jitter_range_code"] == 65
    assert figures["random_jitter_range_ps"] == pytest.approx(expected, rel=1e-9)
    assert figures["jitter_range_ghz"] == pytest.approx(1e-9 / period)
    assert figures["random_jitter_range_ps"] > figures["random_jitter_ps"]
    assert {row[1] for row in rows if row[0] == "range"} == set(range(24, 75))



# LEAD WINDOW FROM THE DETECTOR RUNS

def fake_detector_run(flip, rise_delay, fall_delay):
    """A detector that flips at FLIP, resolves as an ideal latch of 3 ps and moves lead
    RISE_DELAY or FALL_DELAY after ck0."""
    def detector_run(setup, lead, name, start=None):
        assert start == "shared"
        offset = abs(lead - flip)
        decision = int(lead > flip)
        resolve = 60 * PS - 3 * PS * np.log(max(offset, 1 * FS) / FS)
        delay = rise_delay if decision else fall_delay
        return {"decision": decision, "decisions": [decision, decision], "resolve": {decision: resolve},
                "lead_delay": {decision: delay}, "offset": lead, "offset_ck": lead}
    return detector_run


def use_window(monkeypatch, path):
    read = bench.constraints.lead_window_ps
    monkeypatch.setattr(bench.constraints, "lead_window_ps", lambda: read(path))
    monkeypatch.setattr(bench.detector_runs, "shared_start", lambda setup: "shared")


def window_sdc(tmp_path):
    path = tmp_path / "qdll_ctrl.sdc"
    path.write_text("set d_fall_min 19\nset d_fall_max 40\nset d_lead_min 17\nset d_lead_max 44\n")
    return path


@pytest.mark.parametrize("rise, fall, margin", [(20 * PS, 41 * PS, 3.0), (41 * PS, 20 * PS, 3.0),
                                                (18 * PS, 30 * PS, 1.0)])
def test_lead_delays_on_both_edges_against_the_window(monkeypatch, tmp_path, rise, fall, margin):
    monkeypatch.setattr(bench.detector_runs, "detector_run", fake_detector_run(1.3 * PS, rise, fall))
    use_window(monkeypatch, window_sdc(tmp_path))
    figures, _ = bench.detector_figures({"vdd": VDD})
    assert (figures["d_lead_rise_ps"], figures["d_lead_fall_ps"]) == (pytest.approx(rise / PS), pytest.approx(fall / PS))
    assert figures["d_lead_margin_ps"] == pytest.approx(margin)


def test_lead_delay_without_a_window_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.detector_runs, "detector_run", fake_detector_run(1.3 * PS, 20 * PS, 41 * PS))
    use_window(monkeypatch, tmp_path / "none.sdc")
    with pytest.raises(bench.spice.SimulationError):
        bench.detector_figures({"vdd": VDD})


def test_lead_delay_without_a_moving_lead_fails(monkeypatch, tmp_path):
    run = fake_detector_run(1.3 * PS, 20 * PS, 41 * PS)

    def no_buffer_edge(setup, lead, name, start=None):
        result = run(setup, lead, name, start)
        if name.startswith("window"):
            result["lead_delay"] = {}
        return result
    monkeypatch.setattr(bench.detector_runs, "detector_run", no_buffer_edge)
    use_window(monkeypatch, window_sdc(tmp_path))
    with pytest.raises(bench.spice.SimulationError):
        bench.detector_figures({"vdd": VDD})


def test_bench_detector_takes_the_high_time_error_into_its_offset():
    detector = bench.bench_detector({"pd_offset_ck_ps": 2.0, "pd_window_ps": 0.5}, -0.3 * PS, seed=7)
    assert detector.offset == pytest.approx(1.7 * PS)
    assert detector.window == pytest.approx(0.5 * PS)
    assert detector.seed == 7
    with pytest.raises(KeyError):
        bench.bench_detector({"pd_offset_ck_ps": 2.0}, 0.0)
