import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from qdll import benches
from qdll.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clkdet_post.py"
post = benches.load("clkdet_post")

NS = 1e-9
PS = 1e-12
VDD = 0.7
STEP = 2 * PS
EDGE = 20 * PS
FAST = 312.5 * PS
SLOW = 625 * PS


# SYNTHETIC WAVEFORMS

def ramp_wave(time, toggles, start):
    """A wave from START (0 or 1) toggling at each time given, with linear EDGE-long edges, in volts."""
    level = np.full(time.size, float(start))
    for index, when in enumerate(sorted(toggles)):
        new = start if index % 2 else 1 - start
        ramp = np.clip((time - when) / EDGE, 0, 1)
        level = np.where(time >= when, (1 - new) + (2 * new - 1) * ramp, level)
    return level * VDD


def burst(start, period, cycles):
    """Rising and falling edge times of CYCLES clock cycles from START."""
    rises = start + period * np.arange(cycles)
    return rises, rises + period / 2


def schedule():
    """ck0 as the deck drives it: 3.2 then 1.6 GHz, held low, 3.2 GHz, held high, 1.6 GHz."""
    parts = [burst(0.2 * NS, FAST, 8), burst(2.7 * NS, SLOW, 4), burst(26.2 * NS, FAST, 8)]
    rises = [np.concatenate([parts[0][0], parts[1][0]]), parts[2][0]]
    falls = [np.concatenate([parts[0][1], parts[1][1]]), parts[2][1]]
    # held high from 28.7 ns, released at 49.7 ns, then ten slow cycles
    last_rises, last_falls = burst(50.0125 * NS, SLOW, 10)
    rises[1] = np.append(rises[1], 28.7 * NS)
    falls.append(np.concatenate([[49.7 * NS], last_falls]))
    rises.append(last_rises)
    return rises, falls


def synthetic(path, rise_edges=(2, 3, 2), falls_ns=(5.0, 7.0), dip=None, stop=post.STOP, hold_level=0.6):
    """A clkdet.dat whose ck_alive rises just after rising edge RISE_EDGES[i] of burst i, falls
    FALLS_NS after the last ck0 edge before each stop (None: never), and dips to DIP (burst, volts)."""
    time = np.arange(0, stop + STEP / 2, STEP)
    rises, falls = schedule()
    toggles = sorted(np.concatenate(rises + falls))
    ck0 = ramp_wave(time, toggles, 0)

    # Where ck_alive never falls in a stop, it stays high into the next burst.
    alive_toggles = []
    for index in range(3):
        if index == 0 or falls_ns[index - 1] is not None:
            alive_toggles.append(rises[index][rise_edges[index] - 1] + 50 * PS)
        if index < 2 and falls_ns[index] is not None:
            last = max(rises[index].max(), falls[index].max())
            alive_toggles.append(last + EDGE + falls_ns[index] * NS)
    alive = ramp_wave(time, [edge for edge in alive_toggles if edge < stop], 0)
    if dip is not None:
        index, volts = dip
        middle = rises[index][-3]
        alive = np.where(np.abs(time - middle) < 30 * PS, volts, alive)
    hold = alive / VDD * hold_level
    np.savetxt(path, np.column_stack([time, ck0, time, alive, time, hold]), fmt="%.9e")
    return path


# KNOWN ANSWERS

def test_clean_run(tmp_path):
    found = post.figures(synthetic(tmp_path / "clkdet.dat"), VDD)
    assert found["fall_low_ns"] == pytest.approx(5.0 + EDGE / 2 / NS, abs=0.02)
    assert found["fall_high_ns"] == pytest.approx(7.0 + EDGE / 2 / NS, abs=0.02)
    assert found["fall_after_stop_ns"] == pytest.approx(7.01, abs=0.02)
    assert found["start_cycles"] == 2
    assert found["rise_after_return_cycles"] == 3
    assert found["alive_min_running_v"] == pytest.approx(VDD, abs=1e-6)
    assert found["alive_min_running_frac"] == pytest.approx(1.0, abs=1e-6)
    assert found["hold_min_running_v"] == pytest.approx(0.6, abs=1e-6)
    assert found["detects"] == 1


def test_fall_counts_from_the_last_edge(tmp_path):
    # The first stop's last edge is a fall of ck0, half a slow cycle after its last rise,
    # and the fall of ck_alive is taken, not its rise.
    found = post.figures(synthetic(tmp_path / "clkdet.dat", falls_ns=(10.0, 2.5)), VDD)
    assert found["fall_low_ns"] == pytest.approx(10.01, abs=0.02)
    assert found["fall_high_ns"] == pytest.approx(2.51, abs=0.02)


@pytest.mark.parametrize("falls_ns", [(6.0, 12.0), (12.0, 6.0)])
def test_worse_stop_in_either_order(tmp_path, falls_ns):
    found = post.figures(synthetic(tmp_path / "clkdet.dat", falls_ns=falls_ns), VDD)
    assert found["fall_after_stop_ns"] == pytest.approx(12.01, abs=0.02)
    assert found["detects"] == 1


@pytest.mark.parametrize("rise_edges", [(1, 5, 2), (1, 2, 5)])
def test_worse_return_in_either_order(tmp_path, rise_edges):
    assert post.figures(synthetic(tmp_path / "clkdet.dat", rise_edges=rise_edges), VDD)["rise_after_return_cycles"] == 5


def test_slow_fall_fails(tmp_path):
    found = post.figures(synthetic(tmp_path / "clkdet.dat", falls_ns=(5.0, 20.5)), VDD)
    assert found["fall_after_stop_ns"] == pytest.approx(20.51, abs=0.02)
    assert found["detects"] == 0


def test_return_too_late_to_judge(tmp_path):
    found = post.figures(synthetic(tmp_path / "clkdet.dat", rise_edges=(2, 2, 10)), VDD)
    assert found["rise_after_return_cycles"] == 10
    assert found["alive_min_running_v"] is None
    assert found["detects"] == 0


def test_slow_return_fails(tmp_path):
    found = post.figures(synthetic(tmp_path / "clkdet.dat", rise_edges=(2, 2, 9)), VDD)
    assert found["rise_after_return_cycles"] == 9
    assert found["detects"] == 0


def test_no_fall_in_a_stop(tmp_path):
    found = post.figures(synthetic(tmp_path / "clkdet.dat", falls_ns=(5.0, None)), VDD)
    assert found["fall_high_ns"] is None
    assert found["fall_after_stop_ns"] is None
    assert found["rise_after_return_cycles"] is None
    assert found["detects"] == 0


@pytest.mark.parametrize("index", [0, 1, 2])
def test_dip_in_any_burst(tmp_path, index):
    found = post.figures(synthetic(tmp_path / "clkdet.dat", dip=(index, 0.42)), VDD)
    assert found["alive_min_running_v"] == pytest.approx(0.42, abs=1e-6)
    assert found["alive_min_running_frac"] == pytest.approx(0.6, abs=1e-6)
    assert found["detects"] == 0


def test_small_dip_passes(tmp_path):
    found = post.figures(synthetic(tmp_path / "clkdet.dat", dip=(1, 0.63)), VDD)
    assert found["alive_min_running_frac"] == pytest.approx(0.9, abs=1e-6)
    assert found["detects"] == 1


@pytest.mark.parametrize("values, sense, answer", [([3, 5], "max", 5), ([5, 3], "max", 5),
                                                   ([0.9, 0.7], "min", 0.7), ([0.7, 0.9], "min", 0.7),
                                                   ([3, None], "max", None)])
def test_worst_in_either_order(values, sense, answer):
    assert post.worst(values, sense) == answer


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        post.figures(tmp_path / "clkdet.dat", VDD)


def test_garbled_file_fails():
    with pytest.raises(SimulationError):
        post.figures(ROOT / "tests" / "cases" / "clkdet_garbled.dat", VDD)


def test_short_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        post.figures(synthetic(tmp_path / "clkdet.dat", stop=45 * NS), VDD)


def test_missing_column_fails(tmp_path):
    path = synthetic(tmp_path / "clkdet.dat")
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :4], fmt="%.9e")
    with pytest.raises(SimulationError):
        post.figures(path, VDD)


def test_wrong_stop_levels_fail(tmp_path):
    path = synthetic(tmp_path / "clkdet.dat")
    data = np.loadtxt(path)
    data[:, 1] = np.where((data[:, 0] > 30 * NS) & (data[:, 0] < 49 * NS), 0.0, data[:, 1])
    np.savetxt(path, data, fmt="%.9e")
    with pytest.raises(SimulationError):
        post.figures(path, VDD)


def test_script_exits_nonzero_without_data(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "clkdet_post" in result.stderr


def test_script_prints_figures(tmp_path):
    synthetic(tmp_path / "clkdet.dat", falls_ns=(5.0, None))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "detects = 0" in result.stdout
    assert "fall_after_stop_ns" not in result.stdout
    assert "fall_after_stop_ns not measured" in result.stderr


# DECK'S RUN CONTROL

DECK = ROOT / "benches" / "clkdet.sp"


def control_lines():
    text = DECK.read_text()
    block = text[text.index("\n.control\n") + 10:text.index("\n.endc\n")]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


def paths(lines):
    """Every sequence of commands through the block's if/else/end branches."""
    if "if" not in [line.split()[0] for line in lines]:
        return [lines]
    start = next(index for index, line in enumerate(lines) if line.split()[0] == "if")
    end = next(index for index in range(start, len(lines)) if lines[index] == "end")
    body = lines[start + 1:end]
    split = body.index("else") if "else" in body else len(body)
    rest = paths(lines[end + 1:])
    return [lines[:start] + branch + tail for branch in (body[:split], body[split + 1:]) for tail in rest]


def seconds(word):
    scale = {"n": 1e-9, "p": 1e-12}.get(word[-1])
    return float(word[:-1]) * scale if scale else float(word)


def before_run(lines):
    return lines[:lines.index("run")]


def test_long_steps_end_on_a_breakpoint():
    lines = control_lines()
    breakpoints = {line for line in before_run(lines) if line.startswith("stop when time > ")}
    for path in paths(lines[lines.index("run"):]):
        lifted, active = False, set(breakpoints)
        for line in path:
            if line == "set nostepsizelimit":
                lifted = True
            elif line == "unset nostepsizelimit":
                lifted = False
            elif line == "delete all":
                active = set()
            elif line.startswith("stop when "):
                active.add(line)
            elif line == "resume" and lifted:
                assert active & breakpoints, path
                assert not any("$" in stop for stop in active), path
        assert not lifted


def test_every_path_runs_to_the_end():
    lines = control_lines()
    for path in paths(lines[lines.index("run"):]):
        last = max(index for index, line in enumerate(path) if line == "resume")
        active = set(before_run(lines))
        for line in path[:last]:
            if line == "delete all":
                active = set()
            elif line.startswith("stop when "):
                active.add(line)
        assert not active, path


def test_long_steps_stay_inside_the_stops():
    text = DECK.read_text()
    slow = re.search(r"^Vslow1 .*pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+) (\d+)\)", text, re.M).groups()
    delay, rise, fall, width, period = map(seconds, slow[:5])
    last_edge = delay + (int(slow[5]) - 1) * period + rise + width + fall
    return_low = seconds(re.search(r"^Vfast2 .*pulse\(0 \{vdd\} (\S+) ", text, re.M).group(1))
    high = [seconds(word) for word in re.search(r"^Vhigh .*pwl\(0 0 (\S+) 0 (\S+) \{vdd\} (\S+) \{vdd\}", text, re.M).groups()]
    times = [seconds(line.split()[-1]) for line in before_run(control_lines()) if line.startswith("stop when time > ")]
    assert len(times) == 4
    assert times[0] >= last_edge + 0.9e-9
    assert times[1] <= return_low - 0.2e-9
    assert times[2] >= high[1] + 0.9e-9
    assert times[3] <= high[2] - 0.2e-9
