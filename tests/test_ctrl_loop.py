import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_loop", ROOT / "behav/run_loop.py")
run_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_loop)

STEP = 1e-12
VDD = run_loop.VDD


def square(time, period, first_rise, edge=20e-12):
    """Clock with linear edges whose mid-points rise at first_rise + n period."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def synthetic(codes_after_wake, lock_cycle, delay_a, en_cycle=2):
    """Probe waveforms of a run whose code, lock and line A delay are known."""
    control = run_loop.CONTROL_PERIOD
    time = np.arange(0, run_loop.WAKE_TIME + (len(codes_after_wake) + en_cycle + 1) * control, STEP)
    first_rise = 0.1e-9
    cycle = np.floor((time - first_rise) / control).astype(int)
    wake_cycle = int(np.ceil((run_loop.WAKE_TIME - first_rise) / control)) + en_cycle
    index = cycle - wake_cycle
    last = len(codes_after_wake) - 1
    code = np.where(index < 0, codes_after_wake[0], np.take(codes_after_wake, np.clip(index, 0, last)))
    # the line runs one cycle ahead of the registered read-back
    line_code = np.take(codes_after_wake, np.clip(index + 1, 0, last))
    waves = {
        "ck0": square(time, run_loop.PERIOD, 0.2e-9),
        "ck90": square(time, run_loop.PERIOD, 0.2e-9 + delay_a),
        "ck_ctl": square(time, control, first_rise),
        "lead": np.zeros_like(time),
        "en": VDD * (index >= 0),
        "lock": VDD * (index >= lock_cycle),
        "lol": np.zeros_like(time),
        "oor": np.zeros_like(time),
        "xline_a.delay": 1e9 * (run_loop.DMIN + line_code * run_loop.STEP / 8),
    }
    for bit in range(8):
        waves[f"reg_rdata{bit}"] = VDD * ((code >> bit) & 1)
    return time, [waves[name] for name in run_loop.PROBES]


def test_known_run():
    codes = [18, 19, 20, 21, 22, 23, 24, 24, 25, 26, 27, 28, 27, 26, 27, 26, 27, 27, 26]
    time, signals = synthetic(codes, lock_cycle=13, delay_a=80e-12)
    result = run_loop.analyse(time, signals)
    assert list(result["codes"][:len(codes)]) == codes
    assert result["settle_cycles"] == 12
    assert result["limit_cycle_span"] == 1
    assert result["lock_cycle"] == 13
    assert result["final_code"] == 26
    assert result["final_lock"]
    assert result["delay_a"] == pytest.approx(80e-12, abs=0.5e-12)
    assert result["code_mismatch"] == 0


def test_known_run_other_delay():
    codes = [30, 29, 28, 27, 26, 27, 26]
    time, signals = synthetic(codes, lock_cycle=5, delay_a=40e-12)
    result = run_loop.analyse(time, signals)
    assert result["settle_cycles"] == 3
    assert result["delay_a"] == pytest.approx(40e-12, abs=0.5e-12)


def test_run_without_wake_fails():
    codes = [18, 19, 20]
    time, signals = synthetic(codes, lock_cycle=1, delay_a=80e-12)
    signals[run_loop.PROBES.index("en")] = np.zeros_like(time)
    with pytest.raises(run_loop.spice.SimulationError):
        run_loop.analyse(time, signals)


# SEARCH ON THE BEHAVIOURAL LINE
def test_search_codes_known_lock_points():
    # 45 ps plus 10 ps a coarse step against T/4: 78.1 ps at 3.2 GHz, 156.3 ps at 1.6 GHz
    assert run_loop.search_codes(312.5e-12) == [0, 8, 24, 56, 40, 32, 24]
    assert run_loop.search_codes(625e-12) == [0, 8, 24, 56, 88, 120, 104, 96, 88]


def test_search_codes_out_of_range():
    assert run_loop.search_codes(100e-12) == [0]
    assert run_loop.search_codes(2e-9) == [0, 8, 24, 56, 88, 120, 184]


def cold_codes(probe_lengths=(4, 4, 4, 4, 4)):
    held = [0] * 14
    for code, length in zip([8, 24, 56, 40, 32], probe_lengths):
        held += [code] * length
    return np.array(held + [24, 24, 25, 26, 27, 26, 27, 26])


def test_search_check_accepts_the_expected_search():
    seen, expected, ok = run_loop.search_check(cold_codes())
    assert seen == [0, 8, 24, 56, 40, 32, 24]
    assert seen == expected
    assert ok


def test_search_check_rejects_a_short_probe():
    _, _, ok = run_loop.search_check(cold_codes((4, 4, 3, 4, 4)))
    assert not ok


def test_search_check_rejects_a_wrong_order():
    codes = cold_codes()
    forty, thirty_two = codes == 40, codes == 32
    codes[forty], codes[thirty_two] = 32, 40
    seen, _, ok = run_loop.search_check(codes)
    assert seen == [0, 8, 24, 56, 32, 40, 24]
    assert not ok


def test_search_check_without_acquire_fails():
    with pytest.raises(run_loop.spice.SimulationError):
        run_loop.search_check(np.array([0] * 14 + [8] * 4 + [24] * 10))


# CONTROLLER AND LINES IN THE BEHAVIOURAL DECK
def logical_lines(path):
    return re.sub(r"\n\+", " ", path.read_text()).splitlines()


def test_behavioural_deck_wires_each_line_to_its_own_selects():
    header = next(line for line in logical_lines(ROOT / "rtl/ctrl.sp") if line.startswith(".subckt ctrl "))
    lines = {line.split()[0]: line.split() for line in logical_lines(ROOT / "behav/loop.sp") if line.startswith("X")}
    assert lines["Xctrl"][1:-1] == header.split()[2:]
    assert lines["Xline_a"][4:36] == [f"sel_e{j}" for j in range(12)] + [f"sel_o{j}" for j in range(12)] + [f"wsel{i}" for i in range(8)]
    assert lines["Xline_b"][4:36] == ([f"sel_e_b{j}" for j in range(12)] + [f"sel_o_b{j}" for j in range(12)]
                                      + [f"wsel_b{i}" for i in range(8)])
