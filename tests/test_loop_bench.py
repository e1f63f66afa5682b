import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np
import pytest

from qdll import benches, codes

ROOT = pathlib.Path(__file__).resolve().parent.parent
loop = benches.load("loop")

VDD = 0.7
EDGE = 10e-12
STEP = 2e-12
T = loop.PERIOD
DETECTOR_STEP = 2e-12
INBUF = 25e-12


def wave(time, rises, falls):
    """Low at the start, with linear edges centred on the given rise and fall times."""
    ramp = lambda centre: np.clip((time - centre + EDGE / 2) / EDGE, 0, 1)  # noqa: E731
    level = np.zeros_like(time)
    for centre in rises:
        level += ramp(centre)
    for centre in falls:
        level -= ramp(centre)
    return VDD * level


def clock(time, rises, fall_after):
    rises = np.asarray(rises)
    return wave(time, rises, rises + fall_after)


def write(path, time, signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


# LOOP RUN

STOP = loop.STANDBY_RELEASE + loop.RUN_CONTROL_CYCLES * loop.CONTROL
TRACK_FROM = 18  # first controller edge after the release whose status reads TRACK


def select_waves(time, edges, code_series, code_series_b=None):
    """Both lines' sel_e, sel_o and wsel waveforms that take each edge's code 20 ps after it;
    line B takes CODE_SERIES_B where given."""
    if code_series_b is None:
        code_series_b = code_series
    levels = [loop.code_levels((int(code_a), int(code_b))) for code_a, code_b in zip(code_series, code_series_b)]
    waves = []
    for port in loop.CODE_PORTS[1:]:
        level = np.array([bits[port] for bits in levels])
        changes = np.diff(np.concatenate([[0], level]))
        waves.append(wave(time, edges[changes == 1] + 20e-12, edges[changes == -1] + 20e-12))
    return waves


def loop_run(tmp_path, rise_delay, fall_delay, errors_after_wake, codes_per_cycle, dither_wake=0.0, dither_track=0.0,
             lock_at=10, lock_drop=None, track_from=TRACK_FROM, garble_status=True, codes_b=None):
    """Waveforms of a loop run as the deck probes them. Dither alternates the rising output
    edges by DITHER_WAKE before TRACK and the falling ones by DITHER_TRACK in it. LOCK_AT and
    TRACK_FROM count controller edges after the release."""
    time = np.arange(0, STOP + 2 * T, STEP)
    count = int(STOP / T) + 2
    source = loop.CLOCK_DELAY + loop.EDGE / 2 + T * np.arange(count)
    ck0_rise = source + INBUF
    ck0_fall = ck0_rise + T / 2
    ck90_rise = ck0_rise + rise_delay
    ck90_fall = ck0_fall + fall_delay
    ckr_rise = ck0_rise + 5e-12
    error = np.full(count, errors_after_wake[0])
    after = np.nonzero(ckr_rise > loop.STANDBY_RELEASE)[0]
    error[after] = np.take(errors_after_wake, np.arange(after.size), mode="clip")
    ckfb_rise = ckr_rise - error * DETECTOR_STEP

    # controller edges, status and codes
    controller = ck0_fall[::4] + 15e-12
    first = int(np.searchsorted(controller, loop.STANDBY_RELEASE))
    status = np.full(controller.size, loop.STATE_WAKE << 3 | 0)
    status[:first + 3] = 4 << 3
    status[first + track_from:] = loop.STATE_TRACK << 3
    lock_time = controller[first + lock_at] + 20e-12
    status[first + lock_at + 1:] |= 1
    if garble_status:
        for start, _, data in loop.WRITES:
            status[(controller > start) & (controller < start + loop.WRITE_HOLD)] = 33 if data is None else data
    code = np.take(codes_per_cycle, np.arange(controller.size), mode="clip")
    code_b = code if codes_b is None else np.take(codes_b, np.arange(controller.size), mode="clip")
    bits = []
    for bit in range(8):
        level = (status >> bit) & 1
        changes = np.diff(np.concatenate([[0], level]))
        bits.append(wave(time, controller[changes == 1] + 20e-12, controller[changes == -1] + 20e-12))

    # output dither by window
    track_start = controller[min(first + track_from, controller.size) - 1] + loop.CONTROL
    alternate = np.arange(count) % 2
    out_rise = ck90_rise + 20e-12 + dither_wake * alternate * (ck90_rise < track_start)
    out_fall = ck90_fall + 20e-12 + dither_track * alternate * (ck90_fall > track_start + T)
    lock_edges = ([lock_time], [] if lock_drop is None else [controller[first + lock_drop] + 20e-12])
    signals = [
        wave(time, ck0_rise, ck0_fall),
        wave(time, ck90_rise, ck90_fall),
        wave(time, ck90_rise + 100e-12, ck90_fall + 100e-12),
        clock(time, ckfb_rise, T / 2),
        clock(time, ckr_rise, T / 2),
        wave(time, out_rise, out_fall),
        clock(time, controller, 2 * T),
        np.zeros_like(time),
        wave(time, *lock_edges),
    ] + bits + select_waves(time, controller, code, code_b)
    path = tmp_path / "loop.txt"
    write(path, time, signals)
    return path, ckr_rise[after], controller[first:]


def codes_walk(preset, final):
    """Codes per controller edge: held, a walk up, then a one-step limit cycle."""
    held = [preset] * (int(loop.STANDBY_RELEASE / loop.CONTROL) + 4)
    walk = list(range(preset, final + 1))
    cycle = [final, final + 1] * 30
    return np.array(held + walk + cycle)


def ramp_errors(start, settle_at, cycles=400):
    errors = np.linspace(start, 0, settle_at + 1)
    tail = 0.5 * (-1) ** np.arange(cycles)
    return np.concatenate([errors, tail])


def analyse(path, preset=44):
    return loop.analyse(path, VDD, preset, DETECTOR_STEP, STOP, loop.STANDBY_RELEASE)


def test_loop_known_answer(tmp_path):
    path, ckr_after, controller = loop_run(tmp_path, T / 4 - 3e-12, T / 4 + 1e-12, ramp_errors(-8.1, 40), codes_walk(44, 52),
                                           dither_wake=2e-12, dither_track=3e-12)
    found, trajectory = analyse(path)
    assert found["locked"] == 1 and found["phase_settled"] == 1 and found["lock_held"] == 1
    # |error| first stays within 2 steps at 31 of the 40 ramp cycles (1.82 steps, after 2.025)
    assert found["settle_cycles"] == round((ckr_after[31] - loop.STANDBY_RELEASE) / T)
    assert found["track_entry_cycles"] == round((controller[TRACK_FROM - 1] - loop.STANDBY_RELEASE) / T)
    assert found["systematic_error_rise_ps"] == pytest.approx(-3.0, abs=0.05)
    assert found["systematic_error_fall_ps"] == pytest.approx(1.0, abs=0.05)
    assert found["systematic_error_ps"] == pytest.approx(-3.0, abs=0.05)
    assert found["dither_wake_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["dither_track_pp_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["dither_pp_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["track_limit_cycle_span_steps"] == 1
    assert found["track_limit_cycle_periods"] == 1.0  # four codes read in TRACK, 53 52 53 52
    assert found["start_offset_steps"] == pytest.approx(8.5)
    assert found["lock_cycles"] == round((controller[10] + 20e-12 - loop.STANDBY_RELEASE) / T)
    # trajectory in input cycles from one controller cycle before the first edge after the release
    cycles, phase = trajectory
    assert cycles[0] == pytest.approx((ckr_after[0] - controller[0] + loop.CONTROL) / T, abs=1e-6)
    assert phase[0] == pytest.approx(-8.1 * DETECTOR_STEP, abs=0.05e-12)


def test_loop_dither_worse_in_wake(tmp_path):
    path, _, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52), dither_wake=4e-12, dither_track=1e-12)
    found, _ = analyse(path)
    assert found["dither_wake_pp_ps"] == pytest.approx(4.0, abs=0.05)
    assert found["dither_track_pp_ps"] == pytest.approx(1.0, abs=0.05)
    assert found["dither_pp_ps"] == pytest.approx(4.0, abs=0.05)


def test_loop_worse_edge_in_other_order(tmp_path):
    path, _, _ = loop_run(tmp_path, T / 4 + 1e-12, T / 4 - 3e-12, ramp_errors(-8, 40), codes_walk(44, 52))
    found, _ = analyse(path)
    assert found["systematic_error_rise_ps"] == pytest.approx(1.0, abs=0.05)
    assert found["systematic_error_fall_ps"] == pytest.approx(-3.0, abs=0.05)
    assert found["systematic_error_ps"] == pytest.approx(-3.0, abs=0.05)


def test_lock_word_dropping_before_the_end_is_not_locked(tmp_path):
    for drop in (12, 20):
        path, _, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52), lock_drop=drop)
        found, _ = analyse(path)
        assert found["phase_settled"] == 1
        assert found["lock_held"] == 0
        assert found["locked"] == 0


def test_lock_word_rising_inside_the_hold_window_is_not_locked(tmp_path):
    # the last 20 detector cycles start about 6.2 controller cycles before the end
    for lock_at, held in ((16, 1), (18, 0)):
        path, _, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52), lock_at=lock_at)
        found, _ = analyse(path)
        assert found["phase_settled"] == 1 and found["lock_held"] == held and found["locked"] == held


def test_wake_from_another_code_than_the_preset_fails(tmp_path):
    path, _, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52))
    with pytest.raises(loop.spice.SimulationError, match="not the preset 45"):
        analyse(path, preset=45)


def test_loop_that_never_settles_is_not_locked(tmp_path):
    errors = np.concatenate([np.linspace(-8, -3, 41), np.full(400, -3.0)])
    path, _, _ = loop_run(tmp_path, T / 4, T / 4, errors, codes_walk(44, 49))
    found, _ = analyse(path)
    assert found["locked"] == 0
    assert found["final_error_steps"] == pytest.approx(-3.0, abs=0.05)
    assert "dither_pp_ps" not in found


def test_loop_that_never_reaches_track_fails(tmp_path):
    path, _, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52), track_from=100)
    with pytest.raises(loop.spice.SimulationError):
        analyse(path)


def test_loop_masks_the_status_read_during_the_n_bw_write(tmp_path):
    entries = []
    for garble in (True, False):
        path, _, controller = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52), garble_status=garble)
        entries.append(analyse(path)[0]["track_entry_cycles"])
    assert entries == [round((controller[TRACK_FROM - 1] - loop.STANDBY_RELEASE) / T)] * 2


def test_loop_run_that_ends_early_fails(tmp_path):
    path, _, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52))
    with pytest.raises(loop.spice.SimulationError):
        loop.analyse(path, VDD, 44, DETECTOR_STEP, STOP + 5e-9, loop.STANDBY_RELEASE)


def test_loop_with_line_b_on_its_own_code_fails(tmp_path):
    walk = codes_walk(44, 52)
    split = np.array(walk)
    split[int(loop.STANDBY_RELEASE / loop.CONTROL) + 8] += 1
    path, _, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), walk, codes_b=split)
    with pytest.raises(loop.spice.SimulationError, match="line B's code differs"):
        analyse(path)


def test_loop_missing_file_fails(tmp_path):
    with pytest.raises(loop.spice.SimulationError):
        loop.analyse(tmp_path / "none.txt", VDD, 44, DETECTOR_STEP, 1e-9, 0.0)


def test_loop_file_short_of_probes_fails(tmp_path):
    time = np.arange(0, 1e-9, STEP)
    write(tmp_path / "loop.txt", time, [np.zeros_like(time)] * 9)
    with pytest.raises(loop.spice.SimulationError):
        loop.analyse(tmp_path / "loop.txt", VDD, 44, DETECTOR_STEP, 0.9e-9, 0.0)


# STATIC RUNS

def probe_windows(tmp_path, count=2):
    _, windows, stop = loop.probe_deck(deck_corner(tmp_path), [0, 80, 40][:count])
    return windows, stop


def static_run(tmp_path, line_a, line_b, feedback, replica, between=(0, 0), count=2):
    """Probe waveforms with per-code delays in each window. The falling edges between windows
    run BETWEEN[0] slower than the previous code, and the replica of the rising edge after each
    of those, and of the first rising edge, is BETWEEN[1] slower."""
    windows, stop = probe_windows(tmp_path, count)
    time = np.arange(0, stop, STEP)
    rises = loop.CLOCK_DELAY + INBUF + T * np.arange(int(stop / T) + 1)
    falls = rises + T / 2
    code = np.array([sum(rise >= begin for begin, _ in windows) - 1 for rise in rises])
    inside = np.array([any(begin <= rise < end for begin, end in windows) for rise in rises])
    offset = np.where(inside, 0, between[0])
    ck90_fall = falls + np.take(line_a, code) + offset
    ck180_fall = ck90_fall + np.take(line_b, code) + offset
    ckfb_rise = ck180_fall + feedback
    after_measured = np.concatenate([[False], inside[:-1]])
    signals = [
        wave(time, rises, falls),
        wave(time, ck90_fall - T / 2, ck90_fall),
        wave(time, ck180_fall - T / 2, ck180_fall),
        clock(time, ckfb_rise, T / 2),
        clock(time, rises + replica + np.where(after_measured, 0, between[1]), T / 2),
    ]
    return time, signals, windows


def test_static_error_known_answer(tmp_path):
    time, signals, windows = static_run(tmp_path, [70e-12, 90e-12], [71e-12, 91e-12], 6e-12, 5e-12)
    low, high = loop.segment_errors(time, signals, windows, VDD)
    assert low == pytest.approx(70e-12 + 71e-12 + 6e-12 - T / 2 - 5e-12, abs=0.05e-12)
    assert high == pytest.approx(90e-12 + 91e-12 + 6e-12 - T / 2 - 5e-12, abs=0.05e-12)


def test_static_error_leaves_the_switching_cycle_out(tmp_path):
    time, signals, windows = static_run(tmp_path, [70e-12, 90e-12], [71e-12, 91e-12], 6e-12, 5e-12, between=(20e-12, 2e-12))
    low, high = loop.segment_errors(time, signals, windows, VDD)
    assert low == pytest.approx(70e-12 + 71e-12 + 6e-12 - T / 2 - 5e-12, abs=0.05e-12)
    assert high == pytest.approx(90e-12 + 91e-12 + 6e-12 - T / 2 - 5e-12, abs=0.05e-12)


def test_static_error_sign_follows_replica(tmp_path):
    time, signals, windows = static_run(tmp_path, [78e-12, 78e-12], [78e-12, 78e-12], 5e-12, 9e-12)
    errors = loop.segment_errors(time, signals, windows, VDD)
    assert errors == pytest.approx([-4e-12 - 0.25e-12, -4e-12 - 0.25e-12], abs=0.05e-12)


def test_static_error_without_feedback_edges_fails(tmp_path):
    time, signals, windows = static_run(tmp_path, [70e-12, 90e-12], [71e-12, 91e-12], 6e-12, 5e-12)
    signals[3] = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop.segment_errors(time, signals, windows, VDD)


def test_static_run_cut_before_the_last_feedback_fails(tmp_path):
    time, signals, windows = static_run(tmp_path, [70e-12, 200e-12], [71e-12, 201e-12], 6e-12, 5e-12)
    keep = time < windows[-1][1] + 0.2e-9
    with pytest.raises(ValueError):
        loop.segment_errors(time[keep], [signal[keep] for signal in signals], windows, VDD)


def test_probe_deck_changes_codes_between_windows(tmp_path):
    deck, windows, stop = loop.probe_deck(deck_corner(tmp_path), [0, 80])
    assert len(windows) == 2
    for begin, end in windows:
        assert end - begin == pytest.approx(loop.PROBE_CYCLES * T)
    # one whole unmeasured cycle between the windows, and a period after the last falling edge
    assert windows[1][0] - windows[0][1] == pytest.approx(T)
    assert stop == pytest.approx(windows[1][1] + T)
    assert windows[0][0] == pytest.approx(loop.CLOCK_DELAY)
    # the code changes in the unmeasured cycle, after its source edge and before ck0 falls
    switch = windows[1][0] - T + loop.SWITCH_PHASE * T
    assert windows[0][1] < switch < windows[1][0] - T / 2
    low, high = loop.code_levels(0), loop.code_levels(80)
    changed = [port for port in loop.CODE_PORTS[1:] if low[port] != high[port]]
    assert "sel_e0" in changed and "sel_e_b0" in changed
    for port in changed:
        before, after = pwl_levels(deck, f"a_{port}", [switch - 1e-12, switch + loop.EDGE + 1e-12])
        assert (before, after) == (low[port], high[port])
    assert f"tran 1p {stop:.6g}\n" in deck


# OFFSET RUN

OFFSET_CODE = 50
OFFSET_SETTLE = 500e-12
LINE_A = (T / 4 - 2e-12, T / 4 + 1e-12)  # rising, falling at d = 0
LINE_B = (T / 4 + 3e-12, T / 4 - 1e-12)


def offset_windows(tmp_path):
    _, windows, stop = loop.offset_deck(deck_corner(tmp_path), OFFSET_CODE, OFFSET_SETTLE)
    return windows, stop


def offset_waves(tmp_path, shift, change, between=8e-12):
    """ck0, ck90 and ck180 of an offset run. SHIFT and CHANGE map each edge ("rise", "fall") to a
    function of d giving ck90's shift and the change of ck0 to ck180. Edges of the unmeasured
    cycles run BETWEEN later through line A."""
    windows, stop = offset_windows(tmp_path)
    time = np.arange(0, stop, STEP)
    rises = loop.CLOCK_DELAY + INBUF + T * np.arange(int(stop / T) + 1)
    span = (loop.OFFSET_CYCLES + 1) * T
    segment = np.array([max([index for index, (begin, _) in enumerate(windows) if rise >= begin] or [0]) for rise in rises])
    inside = np.array([any(begin <= rise < end for begin, end in windows) for rise in rises])
    assert windows[1][0] - windows[0][0] == pytest.approx(span)
    split = np.take(loop.OFFSET_SPLITS, segment)
    lines = {}
    for position, (edge, start) in enumerate((("rise", rises), ("fall", rises + T / 2))):
        moved = np.array([shift[edge](d) for d in split]) + np.where(inside, 0, between)
        summed = np.array([change[edge](d) for d in split])
        lines[edge] = (start, start + LINE_A[position] + moved, start + LINE_A[position] + LINE_B[position] + summed)
    signals = [wave(time, lines["rise"][index], lines["fall"][index]) for index in range(3)]
    return time, signals, windows, stop


def linear(gain, bends=None):
    bends = bends or {}
    return lambda d: gain * d + bends.get(d, 0.0)


def test_offset_known_answer(tmp_path):
    shift = {"rise": linear(1.5e-12, {-8: 0.3e-12}), "fall": linear(1.5e-12, {8: -0.6e-12})}
    change = {"rise": linear(0.1e-12), "fall": linear(-0.05e-12)}
    time, signals, windows, _ = offset_waves(tmp_path, shift, change)
    found = loop.offset_figures(loop.offset_delays(time, signals, windows, VDD))
    assert found["offset_gain_ps"] == pytest.approx(1.5, abs=0.005)
    assert found["offset_inl_rise_steps"] == pytest.approx(0.2, abs=0.01)
    assert found["offset_inl_fall_steps"] == pytest.approx(0.4, abs=0.01)
    assert found["offset_inl_steps"] == pytest.approx(0.4, abs=0.01)
    assert found["offset_shift_m16_ps"] == pytest.approx(-24.0, abs=0.02)
    assert found["offset_shift_m8_ps"] == pytest.approx(-11.85, abs=0.02)
    assert found["offset_shift_p8_ps"] == pytest.approx(11.7, abs=0.02)
    assert found["offset_shift_p16_ps"] == pytest.approx(24.0, abs=0.02)
    assert found["offset_sum_change_m16_ps"] == pytest.approx(-0.4, abs=0.02)
    assert found["offset_sum_change_m8_ps"] == pytest.approx(-0.2, abs=0.02)
    assert found["offset_sum_change_p8_ps"] == pytest.approx(0.2, abs=0.02)
    assert found["offset_sum_change_p16_ps"] == pytest.approx(0.4, abs=0.02)


def test_offset_worse_edge_in_other_order(tmp_path):
    shift = {"rise": linear(2e-12, {8: 1.2e-12}), "fall": linear(2e-12, {-8: -0.4e-12})}
    change = {"rise": linear(0.0), "fall": linear(0.0)}
    time, signals, windows, _ = offset_waves(tmp_path, shift, change)
    found = loop.offset_figures(loop.offset_delays(time, signals, windows, VDD))
    assert found["offset_inl_rise_steps"] == pytest.approx(0.6, abs=0.01)
    assert found["offset_inl_fall_steps"] == pytest.approx(0.2, abs=0.01)
    assert found["offset_inl_steps"] == pytest.approx(0.6, abs=0.01)


def test_offset_line_takes_the_outer_points_on_each_edge(tmp_path):
    # the rising edge bends at the outer points alone, so its line is steeper and the inner points fall off it
    shift = {"rise": linear(1e-12, {-16: -1.6e-12, 16: 1.6e-12}), "fall": linear(1e-12)}
    change = {"rise": linear(0.0), "fall": linear(0.0)}
    time, signals, windows, _ = offset_waves(tmp_path, shift, change)
    found = loop.offset_figures(loop.offset_delays(time, signals, windows, VDD))
    assert found["offset_gain_ps"] == pytest.approx(1.05, abs=0.005)
    assert found["offset_inl_rise_steps"] == pytest.approx(0.8 / 1.05, abs=0.01)
    assert found["offset_inl_fall_steps"] == pytest.approx(0.0, abs=0.01)


def test_offset_line_a_moving_the_wrong_way_fails(tmp_path):
    shift = {"rise": linear(-1.5e-12), "fall": linear(-1.5e-12)}
    change = {"rise": linear(0.0), "fall": linear(0.0)}
    time, signals, windows, _ = offset_waves(tmp_path, shift, change)
    with pytest.raises(ValueError, match="larger line A code"):
        loop.offset_figures(loop.offset_delays(time, signals, windows, VDD))


def test_offset_figures_need_every_segment():
    delays = [{"a_rise": d * 1e-12, "a_fall": d * 1e-12, "sum_rise": 0.0, "sum_fall": 0.0} for d in loop.OFFSET_SPLITS]
    assert loop.offset_figures(delays)["offset_inl_steps"] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        loop.offset_figures(delays[:-1])
    with pytest.raises(ValueError):
        loop.offset_figures(delays[:-1], splits=(0, -16, -8, 8))
    with pytest.raises(ValueError):
        loop.offset_figures(delays[:3], splits=(0, -16, 16))
    with pytest.raises(KeyError):
        loop.offset_figures(delays[:2] + [{"a_rise": 0.0}] + delays[3:])


def test_offset_window_without_edges_fails(tmp_path):
    shift = {"rise": linear(1.5e-12), "fall": linear(1.5e-12)}
    change = {"rise": linear(0.0), "fall": linear(0.0)}
    time, signals, windows, _ = offset_waves(tmp_path, shift, change)
    begin, end = windows[2]
    signals[1] = np.where((time > begin) & (time < end + T / 2), 0.0, signals[1])
    with pytest.raises(ValueError):
        loop.offset_delays(time, signals, windows, VDD)


def test_offset_file_known_answer_and_failures(tmp_path):
    shift = {"rise": linear(1.5e-12, {-8: 0.3e-12}), "fall": linear(1.5e-12)}
    change = {"rise": linear(0.0), "fall": linear(0.0)}
    time, signals, windows, stop = offset_waves(tmp_path, shift, change)
    write(tmp_path / "offset.txt", time, signals)
    found = loop.read_offset(tmp_path / "offset.txt", windows, stop - STEP, VDD)
    assert found["offset_inl_steps"] == pytest.approx(0.2, abs=0.01)

    # short of a probe, cut before the last window, missing and garbled
    write(tmp_path / "short.txt", time, signals[:2])
    with pytest.raises(loop.spice.SimulationError, match="2 probes"):
        loop.read_offset(tmp_path / "short.txt", windows, stop - STEP, VDD)
    keep = time < windows[-1][0]
    write(tmp_path / "cut.txt", time[keep], [signal[keep] for signal in signals])
    with pytest.raises(loop.spice.SimulationError):
        loop.read_offset(tmp_path / "cut.txt", windows, stop - STEP, VDD)
    with pytest.raises(loop.spice.SimulationError):
        loop.read_offset(tmp_path / "none.txt", windows, stop - STEP, VDD)
    with pytest.raises(loop.spice.SimulationError):
        loop.read_offset(ROOT / "tests/cases/loop_offset_garbled.txt", windows, 1e-9, VDD)


def test_offset_deck_splits_the_lines_segment_by_segment(tmp_path):
    deck, windows, stop = loop.offset_deck(deck_corner(tmp_path), OFFSET_CODE, OFFSET_SETTLE)
    assert len(windows) == len(loop.OFFSET_SPLITS)
    # the first window waits for the settling and for both lines' enable flops
    enabled = loop.CLOCK_DELAY + (2 * loop.ENABLE_CYCLES + 1) * T
    assert windows[0][0] == pytest.approx(enabled)
    _, late, _ = loop.offset_deck(deck_corner(tmp_path), OFFSET_CODE, enabled + 0.5 * T)
    assert late[0][0] == pytest.approx(enabled + T)
    for (begin, end), split in zip(windows, loop.OFFSET_SPLITS):
        assert end - begin == pytest.approx(loop.OFFSET_CYCLES * T)
        middle = [(begin + end) / 2]
        levels = loop.code_levels((OFFSET_CODE + split, OFFSET_CODE - split))
        for port in ("sel_e6", "sel_o6", "wsel1", "wsel7", "sel_e_b4", "sel_o_b4", "sel_e_b8", "wsel_b1", "wsel_b7"):
            assert pwl_levels(deck, f"a_{port}", middle)[0] == levels[port], (split, port)
    for (_, end), (begin, _) in zip(windows, windows[1:]):
        assert begin - end == pytest.approx(T)
        switch = begin - T + loop.SWITCH_PHASE * T
        changed = [port for port in loop.CODE_PORTS if pwl_levels(deck, f"a_{port}", [switch - 1e-12])[0]
                   != pwl_levels(deck, f"a_{port}", [switch + loop.EDGE + 1e-12])[0]]
        assert changed
        assert all(pwl_levels(deck, f"a_{port}", [end - 1e-12, begin + 1e-12]).tolist() in ([0, 1], [1, 0]) for port in changed)
    assert stop == pytest.approx(windows[-1][1] + T)
    assert "Vdd VDD 0 pwl(0 0 1e-10 {vdd})" in deck and f"tran 1p {stop:.6g} uic\n" in deck
    assert " ".join(loop.CODE_PORTS) + " VDD VSS core\n" in deck and "core_folded" not in deck


@pytest.mark.parametrize("code", [15, 169])
def test_offset_deck_needs_room_either_way(tmp_path, code):
    with pytest.raises(loop.spice.SimulationError):
        loop.offset_deck(deck_corner(tmp_path), code, OFFSET_SETTLE)
    loop.offset_deck(deck_corner(tmp_path), code + (1 if code < 100 else -1), OFFSET_SETTLE)


def test_code_drivers_take_each_line_its_own_code():
    drivers = loop.code_drivers([40, (45, 35)], [1e-9])
    for port in loop.CODE_PORTS:
        before, after = pwl_levels(drivers, f"a_{port}", [0.5e-9, 1.5e-9])
        assert before == loop.code_levels(40)[port]
        assert after == loop.code_levels((45, 35))[port]
        assert f"Xbuf_{port} VSS VDD a_{port} {port} BUFx2_ASAP7_75t_R\n" in drivers
    # code 45 holds even tap 6 and 35 even tap 4
    split = loop.code_levels((45, 35))
    assert (split["sel_e3"], split["sel_e2"], split["sel_e_b2"], split["sel_e_b3"]) == (1, 0, 1, 0)
    assert sum(split[port] for port in loop.LINE_A_PORTS[24:]) == 3 and sum(split[port] for port in loop.LINE_B_PORTS[24:]) == 3


# READ-BACK

def test_decode_known_answer():
    time = np.arange(0, 10e-9, STEP)
    bits = [wave(time, [2e-9], [6e-9]), np.zeros_like(time), wave(time, [4e-9], []), np.zeros_like(time)]
    values = loop.decode(time, bits, [1e-9, 3e-9, 5e-9, 7e-9], VDD)
    assert list(values) == [0, 1, 5, 4]


# CONTROLLER READ-BACK

def test_decode_codes_known_answer():
    time = np.arange(0, 4e-9, STEP)
    edges = np.array([0.5e-9, 1.5e-9, 2.5e-9])
    waves = select_waves(time, edges, [39, 40, 41], [45, 40, 33])
    assert list(loop.decode_codes(time, waves[:32], edges + 0.5e-9, VDD)) == [39, 40, 41]
    assert list(loop.decode_codes(time, waves[32:], edges + 0.5e-9, VDD)) == [45, 40, 33]


def test_decode_codes_needs_one_line():
    time = np.arange(0, 2e-9, STEP)
    waves = select_waves(time, np.array([0.5e-9]), [41])
    with pytest.raises(ValueError):
        loop.decode_codes(time, waves, [1e-9], VDD)


def test_decode_codes_marks_a_broken_select():
    time = np.arange(0, 2e-9, STEP)
    edges = np.array([0.5e-9])
    waves = select_waves(time, edges, [41])[:32]
    waves[0] = np.full_like(time, VDD)  # a second tap on chain E
    assert list(loop.decode_codes(time, waves, [1e-9], VDD)) == [-1]


def test_track_entry_reads_the_edge_before():
    edges = 1e-9 * np.arange(1, 11)
    samples = edges + 0.1e-9
    states = np.array([4, 4, 5, 5, -1, 5, 3, 3, 3, 3])
    assert loop.track_entry(samples, states, edges) == pytest.approx(edges[5])


def test_track_entry_needs_track_to_stay():
    edges = 1e-9 * np.arange(1, 7)
    samples = edges + 0.1e-9
    with pytest.raises(loop.spice.SimulationError):
        loop.track_entry(samples, np.array([5, 5, 3, 3, 5, 5]), edges)


# MISMATCH RUN

def pair_waves(time, starts, delays):
    """ck0, ck90 and ck180 for one core, from the first rising and falling edges and (a, b) delays per edge."""
    rise, fall = starts
    (a_rise, b_rise), (a_fall, b_fall) = delays
    return [wave(time, [rise], [fall]), wave(time, [rise + a_rise], [fall + a_fall]),
            wave(time, [rise + a_rise + b_rise], [fall + a_fall + b_fall])]


def test_pair_delays_known_answer():
    time = np.arange(0, 0.5e-9, 0.5e-12)
    starts = (50e-12, 50e-12 + T / 2)
    signals = (pair_waves(time, starts, ((76e-12, 77e-12), (78e-12, 75e-12)))
               + pair_waves(time, starts, ((75e-12, 76.5e-12), (77e-12, 77e-12))))
    found = loop.pair_delays(time, signals, VDD, 2)
    assert found[0] == pytest.approx({"a_rise": 76e-12, "b_rise": 77e-12, "a_fall": 78e-12, "b_fall": 75e-12}, abs=0.02e-12)
    assert found[1] == pytest.approx({"a_rise": 75e-12, "b_rise": 76.5e-12, "a_fall": 77e-12, "b_fall": 77e-12}, abs=0.02e-12)


def test_pair_delays_fail_on_unsettled_or_missing_edges():
    time = np.arange(0, 0.5e-9, 0.5e-12)
    starts = (50e-12, 50e-12 + T / 2)
    signals = pair_waves(time, starts, ((76e-12, 77e-12), (78e-12, 75e-12)))
    unsettled = list(signals)
    unsettled[1] = unsettled[1] + wave(time, [10e-12], [30e-12])
    with pytest.raises(ValueError):
        loop.pair_delays(time, unsettled, VDD, 1)
    missing = list(signals)
    missing[2] = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop.pair_delays(time, missing, VDD, 1)
    with pytest.raises(ValueError):
        loop.pair_delays(time, signals, VDD, 2)


def falling_waves(time, fall, delays):
    """ck0, ck90 and ck180 for one core that starts high, from the first falling edge and the
    delays (a_fall, b_fall, a_rise); the rising edge comes half a period after the falling one."""
    a_fall, b_fall, a_rise = delays
    rise = fall + T / 2
    high = VDD * np.ones_like(time)
    return [high - wave(time, [fall], [rise]), high - wave(time, [fall + a_fall], [rise + a_rise]),
            high - wave(time, [fall + a_fall + b_fall], [])]


def test_falling_pair_delays_known_answer():
    time = np.arange(0, loop.SEED_STOP, 0.5e-12)
    fall = loop.MISMATCH_CLOCK_DELAY + INBUF
    signals = falling_waves(time, fall, (78e-12, 75e-12, 76e-12)) + falling_waves(time, fall, (77e-12, 77.5e-12, 74e-12))
    found = loop.pair_delays(time, signals, VDD, 2, falling=True)
    assert found[0] == pytest.approx({"a_fall": 78e-12, "b_fall": 75e-12, "a_rise": 76e-12}, abs=0.02e-12)
    assert found[1] == pytest.approx({"a_fall": 77e-12, "b_fall": 77.5e-12, "a_rise": 74e-12}, abs=0.02e-12)


def test_falling_pair_delays_fail_on_unsettled_short_or_missing_edges():
    time = np.arange(0, loop.SEED_STOP, 0.5e-12)
    fall = loop.MISMATCH_CLOCK_DELAY + INBUF
    signals = falling_waves(time, fall, (78e-12, 75e-12, 76e-12))
    unsettled = list(signals)
    unsettled[1] = unsettled[1] - wave(time, [10e-12], [30e-12])
    low = list(signals)
    low[2] = VDD - low[2]  # ck180 low at the first edge, as a core that started low
    missing = list(signals)
    missing[2] = VDD * np.ones_like(time)
    for case in (unsettled, low, missing):
        with pytest.raises(ValueError):
            loop.pair_delays(time, case, VDD, 1, falling=True)
    cut = time < fall + T / 2 + 60e-12  # ended before ck90 rose
    with pytest.raises(ValueError):
        loop.pair_delays(time[cut], [signal[cut] for signal in signals], VDD, 1, falling=True)
    with pytest.raises(ValueError):
        loop.pair_delays(time, signals, VDD, 2, falling=True)
    # a rising-first core read as falling-first
    with pytest.raises(ValueError):
        loop.pair_delays(time, pair_waves(time, (50e-12, 50e-12 + T / 2), ((76e-12, 77e-12), (78e-12, 75e-12))), VDD, 1, falling=True)


def test_seed_stop_covers_the_rising_edge_through_line_a():
    # inbuf and line A at T/4 after the rising edge, half a period after the first edge, leave 15 ps
    last = loop.MISMATCH_CLOCK_DELAY + loop.EDGE / 2 + INBUF + T / 2 + T / 4
    assert loop.SEED_STOP - last > 15e-12
    assert loop.MISMATCH_STOP - (last + T / 4) > 15e-12


def test_mismatch_groups_run_the_reference_rising_and_every_seed_falling():
    groups = loop.mismatch_groups()
    assert groups[0] == (False, [("nominal", None, None), ("shift", None, loop.SHIFT_CHECK)])
    assert all(falling for falling, _ in groups[1:])
    labels = [label for _, group in groups[1:] for label, _, _ in group]
    assert labels == [f"seed{seed}" for seed in loop.MISMATCH_SEEDS]
    assert [len(group) for _, group in groups[1:]] == [3, 3, 3, 3, 2, 2]


BOUND_16 = np.sqrt(15 / 7.261)  # 95% upper bound of sigma over its estimate from 16 seeds, from a chi-square table
NOMINAL = {"a_rise": 78e-12, "b_rise": 78e-12, "a_fall": 78e-12, "b_fall": 79e-12}
SHIFTED = {"a_rise": 74e-12, "b_rise": 78e-12, "a_fall": 73.5e-12, "b_fall": 78.9e-12}


def seeds_with(spreads, base=78e-12):
    """Seed delays whose spread goes on the named delays, each with its factor."""
    differences = 1e-12 * np.array([1, -1] * (len(loop.MISMATCH_SEEDS) // 2))
    results = {}
    for seed, difference in zip(loop.MISMATCH_SEEDS, differences):
        results[f"seed{seed}"] = {name: base + spreads.get(name, 0) * difference for name in ("a_rise", "b_rise", "a_fall", "b_fall")}
    results["nominal"], results["shift"] = NOMINAL, SHIFTED
    return results, np.std(differences, ddof=1)


def test_mismatch_figures_known_answer():
    results, sigma = seeds_with({"a_rise": 1, "b_fall": -0.5})
    figures = loop.mismatch_figures(results)
    # per seed, rising a_rise - (a_fall + b_fall)/2 = 1.25 d and falling (a_fall - b_fall)/2 = 0.25 d
    assert figures["sigma_rise"] == pytest.approx(1.25 * sigma)
    assert figures["sigma_fall"] == pytest.approx(0.25 * sigma)
    assert figures["sigma_rise_upper95"] == pytest.approx(1.25 * sigma * BOUND_16, rel=1e-3)
    assert figures["sigma_fall_upper95"] == pytest.approx(0.25 * sigma * BOUND_16, rel=1e-3)
    assert figures["shift_a_ps"] == pytest.approx(-4.5)
    assert figures["shift_b_ps"] == pytest.approx(-0.1)
    loop.check_shift(figures)


def test_mismatch_figures_larger_falling_spread():
    results, sigma = seeds_with({"a_fall": 1, "b_fall": -1})
    figures = loop.mismatch_figures(results)
    assert figures["sigma_rise"] == pytest.approx(0, abs=1e-18)
    assert figures["sigma_fall"] == pytest.approx(sigma)


def test_mismatch_figures_ignore_line_b_rising():
    results, _ = seeds_with({"b_rise": 3})
    figures = loop.mismatch_figures(results)
    assert figures["sigma_rise"] == pytest.approx(0, abs=1e-18)
    assert figures["sigma_fall"] == pytest.approx(0, abs=1e-18)


def test_mismatch_figures_missing_or_garbled_seed_fails():
    results, _ = seeds_with({"a_rise": 1})
    del results["seed3"]
    with pytest.raises(KeyError):
        loop.mismatch_figures(results)
    results, _ = seeds_with({"a_rise": 1})
    results["seed5"] = dict(results["seed5"], a_fall=float("nan"))
    with pytest.raises(ValueError):
        loop.mismatch_figures(results)


def test_shift_that_does_nothing_fails():
    with pytest.raises(loop.spice.SimulationError):
        loop.check_shift({"shift_a_ps": 0.0, "shift_b_ps": 0.0})
    with pytest.raises(loop.spice.SimulationError):
        loop.check_shift({"shift_a_ps": 4.0, "shift_b_ps": 0.0})  # slower: the sign is wrong
    with pytest.raises(loop.spice.SimulationError):
        loop.check_shift({"shift_a_ps": -4.0, "shift_b_ps": -4.0})  # both lines moved


INITIAL = """* Intermediate Transient Solution
* Circuit: test
* Recorded at simulation time: 4.5e-10
.ic v(vdd) = 0.7
.ic v(en) = 0.700004
.ic v(xcore0.ck90) = 1e-06
.ic v(xcore0.xline_a.ae0) = 0.699996
.ic v(xcore0.xline_a.xae0.mid1) = 0.00323
.ic v(xcore0.xline_b.xae0.mid1) = 0.00322
.ic v(xcore0_lead_load.an) = 0.7
.ic v(core0_ck_in) = 0
"""


def test_read_conditions_and_map_to_flattened_lines(tmp_path):
    path = tmp_path / "settle.ic"
    path.write_text(INITIAL)
    values = loop.read_conditions(path, 4.5e-10)
    assert values["xcore0.xline_a.xae0.mid1"] == pytest.approx(0.00323)
    lines = loop.core_conditions(values, 3, {"xline_a"}, shared=False).splitlines()
    assert lines == [".ic v(xcore3.ck90)=1e-06", ".ic v(xcore3.xline_a.ae0)=0.699996", ".ic v(xcore3.xline_a.xae0_mid1)=0.00323",
                     ".ic v(xcore3.xline_b.xae0.mid1)=0.00322", ".ic v(xcore3_lead_load.an)=0.7", ".ic v(core3_ck_in)=0"]
    shared = loop.core_conditions(values, 0, set(), shared=True).splitlines()
    assert shared[:2] == [".ic v(vdd)=0.7", ".ic v(en)=0.700004"]


def test_read_conditions_fail(tmp_path):
    path = tmp_path / "settle.ic"
    with pytest.raises(loop.spice.SimulationError):
        loop.read_conditions(path, 4.5e-10)
    path.write_text(INITIAL)
    with pytest.raises(loop.spice.SimulationError):
        loop.read_conditions(path, 5e-10)  # written before the end
    path.write_text(INITIAL + ".ic v(xcore0.ck0 = 0.1\n")
    with pytest.raises(loop.spice.SimulationError):
        loop.read_conditions(path, 4.5e-10)
    path.write_text(INITIAL.replace("xcore0", "xother"))
    with pytest.raises(loop.spice.SimulationError):
        loop.read_conditions(path, 4.5e-10)


def test_settle_time_follows_the_longest_line():
    segments = [{"line_a": 30e-12, "line_b": 32e-12}, {"line_a": 110e-12, "line_b": 112e-12}]
    longest = 31e-12 + 80e-12 * codes.TOP / 80
    assert loop.settle_time(segments) == pytest.approx(loop.POWER_RAMP + loop.SETTLE_FACTOR * longest + loop.SETTLE_MARGIN)


# MODEL COMPARISON

SEGMENTS = [{"line_a": 30e-12, "line_b": 30e-12, "feedback": 6e-12, "replica": 5e-12},
            {"line_a": 110e-12, "line_b": 110e-12, "feedback": 6e-12, "replica": 5e-12}]


def test_model_line_holds_the_measured_points():
    line = loop.model_line(SEGMENTS, (40, 77e-12))
    assert list(line.codes) == [0, 40, 80, codes.TOP]
    assert line.delay(40) == pytest.approx(77e-12)
    assert line.delay(80) == pytest.approx(110e-12)
    assert line.delay(codes.TOP) == pytest.approx(110e-12 + 104 * 1e-12)


def model_trace(preset=34, cycles=40):
    line = loop.model_line(SEGMENTS, (40, 70e-12))
    detector = loop.model.Detector(offset=1e-12, window=0.0, seed=1)
    return loop.model.wake_response(line, detector, T, preset, n_bw=loop.N_BW, wake_count=loop.WAKE_COUNT, cycles=cycles)


def expand(trace, latency):
    """Per-input-cycle trajectory that holds each row's error from LATENCY cycles after its edge."""
    keep = np.isfinite(trace.error)
    rows, errors = trace.cycles[keep], trace.error[keep]
    whole = np.arange(rows[0] + latency, rows[-1] + latency + 1)
    # detector edges fall a little before each whole cycle
    return whole - 0.4, errors[np.searchsorted(rows, whole - latency, side="right") - 1]


def test_model_comparison_of_the_model_itself_is_zero():
    trajectory = expand(model_trace(), loop.MODEL_LATENCY)
    step = 2e-12  # detector error of one code step
    found = loop.model_comparison(SEGMENTS, (40, 70e-12), 34, trajectory, 2 * step, 6 * step, 40)
    assert found["settle_pct"] == 0
    assert found["rms_pct"] == pytest.approx(0, abs=1e-9)


def test_model_comparison_of_a_late_loop():
    cycles, errors = expand(model_trace(), loop.MODEL_LATENCY + 4)  # transistor loop four cycles behind
    found = loop.model_comparison(SEGMENTS, (40, 70e-12), 34, (cycles, errors), 4e-12, 12e-12, 40)
    assert found["settle_reference"] == found["settle_model"] + 4
    assert found["settle_pct"] == pytest.approx(400 / found["settle_reference"])
    assert found["rms_pct"] > 0


# MISMATCH DECKS

def deck_corner(tmp_path):
    return {"name": "tt", "header": tmp_path / "header.spice", "netlist": ROOT / "tests/cases/loop_line_cells.sp",
            "dir": tmp_path, "vdd": VDD}


def test_settling_deck_ramps_and_writes_node_voltages(tmp_path):
    deck = loop.mismatch_deck(deck_corner(tmp_path), 41, [("nominal", None, None)], 460e-12)
    assert "Vdd VDD 0 pwl(0 0 1e-10 {vdd})" in deck
    assert "tran 1p 4.6e-10 uic\nwrnodev settle.ic" in deck
    assert "Vclock_core0 core0_source 0 pulse(0 {vdd} 9.2e-10 " in deck
    assert "Xcore0 core0_ck_in core0_ck_out core0_ck_ctl core0_lead core0_ck_alive en sel_e0" in deck
    assert ".ic " not in deck
    assert re.findall(r"^\.subckt (\S+)", deck, re.M) == ["dummy_folded", "div4_input", "clkdet_input", "core_cut"]
    assert " VDD VSS core_cut\n" in deck and "ck_ctl_load" not in deck


def test_seed_deck_starts_every_core_from_the_settled_voltages(tmp_path):
    initial = {"en": 0.7, "xcore0.ck0": 0.0, "xcore0.xline_b.xae0.mid1": 0.003}
    entries = [("nominal", None, None), ("shift", None, 0.03), ("seed4", 4, None)]
    deck = loop.mismatch_deck(deck_corner(tmp_path), 41, entries, 400e-12, initial)
    assert "tran 1p 4e-10\n" in deck and " uic" not in deck
    assert "Vclock_core2 core2_source 0 pulse(0 {vdd} 3e-11 " in deck
    assert deck.count(".ic v(en)") == 1
    assert ".ic v(xcore1.xline_b.xae0.mid1)=0.003" in deck  # line B of the shifted core stays nominal
    assert ".ic v(xcore2.xline_b.xae0_mid1)=0.003" in deck
    assert "Xcore2 core2_ck_in" in deck and deck.rstrip().endswith(".end")
    assert ".subckt line_shift_a " in deck and ".subckt line_shift_b " not in deck
    assert ".subckt line_seed4_a " in deck and ".subckt line_seed4_b " in deck
    assert "Xline_a ck0 ck90 en" in deck and " line_seed4_a\n" in deck
    assert "delvtrand=3.000000e-02" in deck
    assert "v(xcore2.ck180)" in deck
    falling = loop.mismatch_deck(deck_corner(tmp_path), 41, entries, 330e-12, initial, falling=True)
    assert "Vclock_core0 core0_source 0 pulse({vdd} 0 3e-11 " in falling and "tran 1p 3.3e-10\n" in falling



def test_settling_deck_holds_one_clock_low_and_one_high(tmp_path):
    deck, stop = loop.settle_deck(deck_corner(tmp_path), 41, 460e-12)
    rest = loop.CLOCK_DELAY + 2 * loop.ENABLE_CYCLES * T
    assert stop == pytest.approx(rest + 460e-12)
    assert deck.count(".subckt core_cut ") == 1 and deck.count(" VDD VSS core_cut\n") == 2
    assert f"tran 1p {stop:.6g} uic\nwrnodev settle.ic" in deck
    pulses = [loop.CLOCK_DELAY + (index + 0.25) * T for index in range(2 * loop.ENABLE_CYCLES)]
    gaps = [loop.CLOCK_DELAY + (index + 0.75) * T for index in range(2 * loop.ENABLE_CYCLES)]
    for core, last in (("core0", 0), ("core1", 1)):
        source = deck.replace(f"Vclock_{core} {core}_source 0 pwl(", f"V{core}_source {core}_source 0 pwl(")
        assert pwl_levels(source, f"{core}_source", pulses).tolist() == [1] * len(pulses)
        assert pwl_levels(source, f"{core}_source", gaps).tolist() == [0] * len(gaps)
        assert pwl_levels(source, f"{core}_source", [rest + T, stop]).tolist() == [last, last]


def test_settled_cores_must_be_enabled():
    values = {f"xcore{core}.{line}.eng": VDD for core in (0, 1) for line in ("xline_a", "xline_b")}
    loop.check_enabled(values, VDD)
    for net in values:
        with pytest.raises(loop.spice.SimulationError, match="gated"):
            loop.check_enabled(dict(values, **{net: 0.1 * VDD}), VDD)
    with pytest.raises(loop.spice.SimulationError):
        loop.check_enabled({}, VDD)


def test_start_conditions_take_one_settled_core():
    values = {"en": 0.7, "xcore0.ck0": 0.0, "core0_ck_in": 0.0, "xcore1.ck0": 0.7, "core1_ck_in": 0.7,
              "xcore1.xline_a.xae0.mid1": 0.2, "xcore10.ck0": 0.5}
    assert loop.start_conditions(values, 0) == {"en": 0.7, "xcore0.ck0": 0.0, "core0_ck_in": 0.0}
    assert loop.start_conditions(values, 1) == {"en": 0.7, "xcore0.ck0": 0.7, "core0_ck_in": 0.7, "xcore0.xline_a.xae0.mid1": 0.2}
    with pytest.raises(loop.spice.SimulationError):
        loop.start_conditions(values, 2)


def test_cut_core_keeps_the_loads_of_the_probed_nodes(tmp_path):
    text = loop.cut_blocks(deck_corner(tmp_path))
    blocks = loop.mismatch.subcircuits(text)
    assert sorted(blocks) == ["clkdet_input", "div4_input", "dummy_folded"]
    assert blocks["div4_input"] == (["ck", "out", "VDD", "VSS"], ["X0 ck ckb VDD VSS inv_s4", "C0 ckb VSS {cwire*cscale}"])
    assert blocks["clkdet_input"][1] == ["X0 ck ckb VDD VSS inv_s1", "C0 ckb VSS {cwire*cscale}"]
    cut = loop.mismatch.subcircuits(loop.cut_core("core_x", {"Xline_a": "line_x"}))["core_x"][1]
    instances = {line.split()[0]: line.split()[-1] for line in cut if line.startswith("X")}
    assert instances["Xdummy"] == "dummy_folded" and instances["Xdiv"] == "div4_input" and instances["Xdet"] == "clkdet_input"
    assert instances["Xline_a"] == "line_x" and instances["Xline_b"] == "line" and instances["Xpd"] == "pd"
    assert not any(line.startswith("Cw_ck_ctl ") for line in cut) and any(line.startswith("Cw_lead ") for line in cut)
    whole = loop.mismatch.subcircuits(loop.cut_core("core_y", cut=False))["core_y"][1]
    instances = {line.split()[0]: line.split()[-1] for line in whole if line.startswith("X")}
    assert instances["Xdummy"] == "dummy_folded" and instances["Xdiv"] == "div4" and instances["Xdet"] == "clkdet"
    assert any(line.startswith("Cw_ck_ctl ") for line in whole)


def test_probe_deck_keeps_div4_and_clkdet(tmp_path):
    deck, _, _ = loop.probe_deck(deck_corner(tmp_path), [0, 80])
    assert re.findall(r"^\.subckt (\S+)", deck, re.M) == ["dummy_folded", "core_folded"]
    assert "ck_alive_core " + " ".join(loop.CODE_PORTS) + " VDD VSS core_folded\n" in deck
    assert "Xck_ctl_load VSS VDD ck_ctl " in deck and "Xck_alive_buffer " in deck


# LOOP DECK

def pwl_levels(deck, name, times):
    """Levels of the PWL source of NAME at the given times, in units of vdd."""
    found = re.search(rf"^V{name} {name} 0 pwl\(([^)]*)\)", deck, re.M)
    values = found.group(1).replace("{vdd*", "").replace("}", "").split()
    points = np.array(values, dtype=float).reshape(-1, 2)
    return np.interp(times, points[:, 0], points[:, 1])


def subckt_header(path, name):
    joined = re.sub(r"\n\+", " ", path.read_text())
    return next(line.split()[2:] for line in joined.splitlines() if line.startswith(f".subckt {name} "))


def test_loop_deck_connects_every_port_of_the_core_and_the_controller(tmp_path):
    deck, _ = loop.loop_deck(deck_corner(tmp_path), 33, 30e-9)
    instances = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("X")}
    renamed = {"ck_alive_core": "ck_alive", "ck_ctl_buffered": "ck_ctl", "lead_buffered": "lead"}
    assert [renamed.get(node, node) for node in instances["Xcore"][1:-1]] == subckt_header(ROOT / "blocks/core.sp", "core")
    assert [renamed.get(node, node) for node in instances["Xctrl"][1:-1]] == subckt_header(ROOT / "rtl/ctrl.sp", "ctrl")
    assert "sel_e_b11" in instances["Xctrl"] and "wsel_b7" in instances["Xcore"]


def test_loop_deck_writes_the_registers_in_order(tmp_path):
    deck, release = loop.loop_deck(deck_corner(tmp_path), 33, 30e-9)
    middles = np.array([start for start, _, _ in loop.WRITES]) + loop.WRITE_HOLD / 2
    addresses = sum(pwl_levels(deck, f"reg_addr{bit}", middles).round().astype(int) << bit for bit in range(4))
    data = sum(pwl_levels(deck, f"reg_wdata{bit}", middles).round().astype(int) << bit for bit in range(8))
    assert list(pwl_levels(deck, "reg_we", middles)) == [1, 1, 1, 1]
    assert list(zip(addresses, data)) == [(0x3, 33), (0x1, 10), (0x4, 1), (0x0, 2)]
    assert list(np.diff([start for start, _, _ in loop.WRITES])) == pytest.approx([loop.CONTROL] * 3)
    idle = sum(pwl_levels(deck, f"reg_addr{bit}", [release - 0.1e-9, loop.NBW_WRITE + loop.CONTROL]).round().astype(int) << bit
               for bit in range(4))
    assert list(idle) == [0xB, 0xB]
    assert pwl_levels(deck, "standby", [release - 1e-12])[0] == 1 and pwl_levels(deck, "standby", [release + 0.1e-9])[0] == 0
    assert pwl_levels(deck, "rst_n", [loop.RESET_RELEASE - 1e-12])[0] == 0
    assert pwl_levels(deck, "rst_n", [loop.RESET_RELEASE + 0.1e-9])[0] == 1
    assert release == loop.PRESET_WRITE
    assert ".options klu" in deck and "set xtrtol=7" in deck and "tran 1p 3e-08 uic" in deck


@pytest.mark.parametrize("lag", [0.3, 0.65, 0.99])
@pytest.mark.parametrize("state", range(4))
def test_set_up_holds_in_every_divider_phase(state, lag):
    """ck_ctl rises LAG periods after a source edge, in one of four input cycles set by div4's power-up state."""
    edges = loop.CLOCK_DELAY + (state + lag) * T + loop.CONTROL * np.arange(40)
    for start, _, _ in loop.WRITES:
        assert np.count_nonzero((edges > start) & (edges < start + loop.WRITE_HOLD + loop.EDGE)) == 1
    after_reset = edges[edges > loop.RESET_RELEASE + loop.EDGE]
    assert loop.PRESET_WRITE < after_reset[2] < loop.WAKE_WRITE  # the first edge out of the reset synchroniser
    after_release = edges[edges > loop.STANDBY_RELEASE + loop.EDGE]
    wake = after_release[2]
    assert loop.LOAD_WRITE < wake < loop.NBW_WRITE  # STANDBY is left on the LOAD edge
    # flush, WAKE_COUNT steps and the exit edge, then the third TRACK step, read one input cycle later
    last_step = wake + (2 + loop.WAKE_COUNT + 1 + (loop.TRACK_REVERSALS + 1) * loop.N_BW) * loop.CONTROL
    assert last_step + T < loop.STANDBY_RELEASE + loop.RUN_CONTROL_CYCLES * loop.CONTROL


def test_limit_cycle_leaves_the_approach_out():
    assert list(loop.from_first_reversal(np.array([39, 40, 40, 41, 42, 41, 42]))) == [42, 41, 42]
    assert list(loop.from_first_reversal(np.array([44, 43, 43, 42, 43, 42]))) == [42, 43, 42]
    assert list(loop.from_first_reversal(np.array([39, 40, 41]))) == [39, 40, 41]


# RUNS BESIDE THE LOOP

def test_side_child_returns_both_results_and_its_cpu(monkeypatch):
    def burn(corner, code, settle):
        subprocess.run([sys.executable, "-c", "sum(range(20_000_000))"], check=True)
        return {"nominal": {"a_fall": code * 1e-12}}

    monkeypatch.setattr(loop, "mismatch_run", burn)
    monkeypatch.setattr(loop, "offset_run", lambda corner, code, settle: ({"offset_code": code, "settle": settle}, 12.5))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    child, receiver = loop.start_side_runs({}, 41, 1e-9)
    results, cpu = loop.finish_side_runs(child, receiver)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert results == {"mismatch": {"nominal": {"a_fall": 41e-12}}, "offset": ({"offset_code": 41, "settle": 1e-9}, 12.5)}
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert spent > 0.2
    assert cpu == pytest.approx(spent, rel=0.1, abs=0.05)


@pytest.mark.parametrize("failing", ["mismatch_run", "offset_run"])
def test_side_child_failure_is_raised(monkeypatch, failing):
    def fail(corner, code, settle):
        raise loop.spice.SimulationError(f"{failing} stopped early")

    monkeypatch.setattr(loop, "mismatch_run", lambda corner, code, settle: {})
    monkeypatch.setattr(loop, "offset_run", lambda corner, code, settle: ({}, 1.0))
    monkeypatch.setattr(loop, failing, fail)
    child, receiver = loop.start_side_runs({}, 41, 1e-9)
    with pytest.raises(loop.spice.SimulationError, match=f"{failing} stopped early"):
        loop.finish_side_runs(child, receiver)


def test_side_child_that_dies_fails(monkeypatch):
    monkeypatch.setattr(loop, "mismatch_run", lambda corner, code, settle: os._exit(3))
    child, receiver = loop.start_side_runs({}, 41, 1e-9)
    with pytest.raises(loop.spice.SimulationError, match="without a result"):
        loop.finish_side_runs(child, receiver)


def test_trajectory_file_reads_back_in_the_plot_script(tmp_path):
    path = tmp_path / "loop_trajectory.csv"
    transistor = (np.array([0.0, 4.0, 8.0]), np.array([-12e-12, -5e-12, 1e-12]))
    predicted = (np.array([1.0, 5.0]), np.array([-11e-12, 2e-12]))
    loop.write_trajectory(path, transistor, predicted)
    rows = path.read_text().splitlines()
    assert rows[0] == "run,input_cycle,phase_ps"
    assert rows[1] == "transistor,0.000,-12.0000"
    assert rows[-1] == "model,5.000,2.0000"
    assert len(rows) == 6
