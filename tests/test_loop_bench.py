import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 0.7
EDGE = 10e-12
STEP = 1e-12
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


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# LOOP RUN

def loop_run(tmp_path, rise_delay, fall_delay, errors_after_wake, codes_per_cycle, dither_rise=0.0):
    stop = loop.STANDBY_RELEASE + loop.WAKE_CONTROL_CYCLES * loop.CONTROL
    time = np.arange(0, stop + 2 * T, STEP)
    count = int(stop / T) + 2
    source = loop.CLOCK_DELAY + loop.EDGE / 2 + T * np.arange(count)
    ck0_rise = source + INBUF
    ck0_fall = ck0_rise + T / 2
    ck90_rise = ck0_rise + rise_delay
    ck90_fall = ck0_fall + fall_delay
    out_rise = ck90_rise + 20e-12 + dither_rise * (np.arange(count) % 2)
    out_fall = ck90_fall + 20e-12
    ckr_rise = ck0_rise + 5e-12
    error = np.full(count, errors_after_wake[0])
    after = np.nonzero(ckr_rise > loop.STANDBY_RELEASE)[0]
    error[after] = np.take(errors_after_wake, np.arange(after.size), mode="clip")
    ckfb_rise = ckr_rise - error * DETECTOR_STEP
    controller = ck0_fall[::4] + 15e-12
    code = np.take(codes_per_cycle, np.arange(controller.size), mode="clip")
    lock_rise = [loop.STANDBY_RELEASE + 10 * loop.CONTROL]
    bits = []
    for bit in range(8):
        level = (code >> bit) & 1
        # read-back changes a little after each rising edge of ck_ctl
        changes = np.diff(np.concatenate([[0], level]))
        bits.append(wave(time, controller[changes == 1] + 20e-12, controller[changes == -1] + 20e-12))
    signals = [
        wave(time, ck0_rise, ck0_fall),
        wave(time, ck90_rise, ck90_fall),
        wave(time, ck90_rise + 100e-12, ck90_fall + 100e-12),
        clock(time, ckfb_rise, T / 2),
        clock(time, ckr_rise, T / 2),
        wave(time, out_rise, out_fall),
        clock(time, controller, 2 * T),
        np.zeros_like(time),
        wave(time, lock_rise, []),
    ] + bits
    path = tmp_path / "loop.txt"
    write(path, time, signals)
    return path, stop, ckr_rise[after]


def codes_walk(preset, final):
    """Read-back codes per controller cycle: held, a walk up, then a one-step limit cycle."""
    held = [preset] * (int(loop.STANDBY_RELEASE / loop.CONTROL) + 1)
    walk = list(range(preset, final + 1))
    cycle = [final, final + 1] * 20
    return np.array(held + walk + cycle)


def ramp_errors(start, settle_at, cycles=400):
    errors = np.linspace(start, 0, settle_at + 1)
    tail = 0.5 * (-1) ** np.arange(cycles)
    return np.concatenate([errors, tail])


def test_loop_known_answer(tmp_path, capsys):
    path, stop, ckr_after = loop_run(tmp_path, T / 4 - 3e-12, T / 4 + 1e-12, ramp_errors(-8.1, 40), codes_walk(44, 52),
                                     dither_rise=2e-12)
    loop.analyse(path, VDD, 44, DETECTOR_STEP, stop, loop.STANDBY_RELEASE)
    found = figures(capsys.readouterr().out)
    assert found["locked"] == 1
    # |error| first stays within 2 steps at 31 of the 40 ramp cycles (1.82 steps, after 2.025)
    assert found["settle_cycles"] == round((ckr_after[31] - loop.STANDBY_RELEASE) / T)
    assert found["systematic_error_rise_ps"] == pytest.approx(-3.0, abs=0.05)
    assert found["systematic_error_fall_ps"] == pytest.approx(1.0, abs=0.05)
    assert found["systematic_error_ps"] == pytest.approx(-3.0, abs=0.05)
    assert found["dither_pp_rise_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["dither_pp_fall_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["dither_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["limit_cycle_span_steps"] == 1
    assert found["start_offset_steps"] == pytest.approx(8.5)
    assert found["lock_flag"] == 1


def test_loop_worse_edge_in_other_order(tmp_path, capsys):
    path, stop, _ = loop_run(tmp_path, T / 4 + 1e-12, T / 4 - 3e-12, ramp_errors(-8, 40), codes_walk(44, 52))
    loop.analyse(path, VDD, 44, DETECTOR_STEP, stop, loop.STANDBY_RELEASE)
    found = figures(capsys.readouterr().out)
    assert found["systematic_error_rise_ps"] == pytest.approx(1.0, abs=0.05)
    assert found["systematic_error_fall_ps"] == pytest.approx(-3.0, abs=0.05)
    assert found["systematic_error_ps"] == pytest.approx(-3.0, abs=0.05)


def test_loop_that_never_settles_is_not_locked(tmp_path, capsys):
    errors = np.concatenate([np.linspace(-8, -3, 41), np.full(400, -3.0)])
    path, stop, _ = loop_run(tmp_path, T / 4, T / 4, errors, codes_walk(44, 49))
    loop.analyse(path, VDD, 44, DETECTOR_STEP, stop, loop.STANDBY_RELEASE)
    found = figures(capsys.readouterr().out)
    assert found["locked"] == 0
    assert found["final_error_steps"] == pytest.approx(-3.0, abs=0.05)
    assert "dither_pp_ps" not in found


def test_loop_run_that_ends_early_fails(tmp_path):
    path, stop, _ = loop_run(tmp_path, T / 4, T / 4, ramp_errors(-8, 40), codes_walk(44, 52))
    with pytest.raises(loop.spice.SimulationError):
        loop.analyse(path, VDD, 44, DETECTOR_STEP, stop + 5e-9, loop.STANDBY_RELEASE)


def test_loop_missing_file_fails(tmp_path):
    with pytest.raises(loop.spice.SimulationError):
        loop.analyse(tmp_path / "none.txt", VDD, 44, DETECTOR_STEP, 1e-9, 0.0)


# STATIC RUNS

def static_run(line_a, line_b, feedback, replica, count=2):
    start = loop.CLOCK_DELAY + T
    stop = start + count * loop.SEGMENT_CYCLES * T
    time = np.arange(0, stop, STEP)
    rises = start - T / 2 + T * np.arange(int(stop / T) + 1)
    falls = rises + T / 2
    segment = np.clip(((falls - start) // (loop.SEGMENT_CYCLES * T)).astype(int), 0, count - 1)
    ck90_fall = falls + np.take(line_a, segment)
    ck180_fall = ck90_fall + np.take(line_b, segment)
    ckfb_rise = ck180_fall + feedback
    signals = [
        wave(time, rises, falls),
        wave(time, ck90_fall - T / 2, ck90_fall),
        wave(time, ck180_fall - T / 2, ck180_fall),
        clock(time, ckfb_rise, T / 2),
        clock(time, rises + replica, T / 2),
    ]
    return time, signals, start


def test_static_error_known_answer():
    time, signals, start = static_run([70e-12, 90e-12], [71e-12, 91e-12], 6e-12, 5e-12)
    low, high = loop.segment_errors(time, signals, start, 2, VDD)
    assert low == pytest.approx(70e-12 + 71e-12 + 6e-12 - T / 2 - 5e-12, abs=0.05e-12)
    assert high == pytest.approx(90e-12 + 91e-12 + 6e-12 - T / 2 - 5e-12, abs=0.05e-12)


def test_static_error_sign_follows_replica():
    time, signals, start = static_run([78e-12, 78e-12], [78e-12, 78e-12], 5e-12, 9e-12)
    errors = loop.segment_errors(time, signals, start, 2, VDD)
    assert errors == pytest.approx([-4e-12 - 0.25e-12, -4e-12 - 0.25e-12], abs=0.05e-12)


def test_static_error_without_feedback_edges_fails():
    time, signals, start = static_run([70e-12, 90e-12], [71e-12, 91e-12], 6e-12, 5e-12)
    signals[3] = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop.segment_errors(time, signals, start, 2, VDD)


# READ-BACK

def test_decode_known_answer():
    time = np.arange(0, 10e-9, STEP)
    bits = [wave(time, [2e-9], [6e-9]), np.zeros_like(time), wave(time, [4e-9], []), np.zeros_like(time)]
    values = loop.decode(time, bits, [1e-9, 3e-9, 5e-9, 7e-9], VDD)
    assert list(values) == [0, 1, 5, 4]
