import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll.measure import crossings  # noqa: E402
from qdll.spice import SimulationError, cpu_seconds, read_wrdata  # noqa: E402

DATA = "clkdet.dat"
LOG = "run.log"
STOP = 56.5e-9
COLUMNS = 3  # ck0, ck_alive, the hold node
HYSTERESIS = 0.1  # share of vdd
GAP = 5e-9  # a pause in ck0 longer than this is a stop
STOP_LEVELS = ("low", "high")  # how ck0 is held in the first and the second stop
MIN_EDGES = 8  # ck0 edges each burst must hold
SETTLE_EDGES = 2  # rising ck0 edges after ck_alive rises before the running window opens

# LIMITS OF THE PASS/FAIL FIGURE
ALIVE_MIN = 0.8  # share of vdd while the clock runs
FALL_MAX = 20e-9
RISE_MAX = 8  # input cycles


# STRUCTURE OF THE RUN

def bursts(time, ck0, vdd):
    """Runs of ck0 edges split at every pause longer than GAP, as (first, last, rises) per burst,
    with the level at which ck0 rested in each pause."""
    band = HYSTERESIS * vdd
    rises = crossings(time, ck0, vdd / 2, "rise", band)
    falls = crossings(time, ck0, vdd / 2, "fall", band)
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 2:
        raise SimulationError(f"ck0 has {edges.size} edges")
    cuts = np.flatnonzero(np.diff(edges) > GAP)
    starts = np.concatenate([[0], cuts + 1])
    ends = np.concatenate([cuts, [edges.size - 1]])
    found = []
    for start, end in zip(starts, ends):
        first, last = edges[start], edges[end]
        if end - start + 1 < MIN_EDGES:
            raise SimulationError(f"a burst of ck0 from {first * 1e9:.3g} ns holds only {end - start + 1} edges")
        found.append((first, last, rises[(rises >= first) & (rises <= last)]))
    levels = []
    for (_, last, _), (first, _, _) in zip(found[:-1], found[1:]):
        inside = (time > last + 1e-9) & (time < first - 1e-9)
        levels.append("high" if np.mean(ck0[inside]) > vdd / 2 else "low")
    return found, levels


# FIGURES OF ONE BURST

def rise_cycles(time, alive, vdd, burst):
    """Rising ck0 edges of the burst up to the first rise of ck_alive in it, and that rise."""
    first, last, rises = burst
    up = crossings(time, alive, vdd / 2, "rise", HYSTERESIS * vdd)
    up = up[(up >= first) & (up <= last)]
    if up.size == 0:
        return None, None
    return int(np.count_nonzero(rises <= up[0])), up[0]


def running_min(time, alive, burst, rise):
    """Lowest ck_alive from the SETTLE_EDGES-th rising ck0 edge after it rose to the burst's last
    edge, or None where the burst ends before that edge."""
    _, last, rises = burst
    after = rises[rises > rise]
    if after.size < SETTLE_EDGES:
        return None
    inside = (time >= after[SETTLE_EDGES - 1]) & (time <= last)
    if np.count_nonzero(inside) < 2:
        return None
    return float(np.min(alive[inside]))


def fall_delay(time, alive, vdd, burst, end):
    """Time from the burst's last ck0 edge to the first fall of ck_alive before END, or None."""
    last = burst[1]
    down = crossings(time, alive, vdd / 2, "fall", HYSTERESIS * vdd)
    down = down[(down > last) & (down < end)]
    return down[0] - last if down.size else None


# ALL FIGURES

def worst(values, sense):
    """The largest (sense max) or smallest (sense min) of values; None if any is None."""
    if not values:
        raise ValueError("no values")
    if any(value is None for value in values):
        return None
    return max(values) if sense == "max" else min(values)


def figures(path, vdd):
    time, signals = read_wrdata(path, stop=STOP)
    if len(signals) != COLUMNS:
        raise SimulationError(f"{path} holds {len(signals)} signals, {COLUMNS} expected")
    ck0, alive, hold = signals
    found, levels = bursts(time, ck0, vdd)
    if tuple(levels) != STOP_LEVELS:
        raise SimulationError(f"ck0 stopped {', '.join(levels) or 'never'}, expected {', '.join(STOP_LEVELS)}")

    result = {}
    minimum, hold_minimum, cycles, falls = [], [], [], []
    for index, burst in enumerate(found):
        count, rise = rise_cycles(time, alive, vdd, burst)
        if index == 0:
            result["start_cycles"] = count
        else:
            cycles.append(count)
        if rise is not None:
            minimum.append(running_min(time, alive, burst, rise))
            hold_minimum.append(running_min(time, hold, burst, rise))
        else:
            minimum.append(None)
        if index < len(levels):
            delay = fall_delay(time, alive, vdd, burst, found[index + 1][0])
            result[f"fall_{levels[index]}_ns"] = None if delay is None else delay * 1e9
            falls.append(delay)

    result["rise_after_return_cycles"] = worst(cycles, "max")
    result["alive_min_running_v"] = worst(minimum, "min")
    result["alive_min_running_frac"] = None if result["alive_min_running_v"] is None else result["alive_min_running_v"] / vdd
    result["hold_min_running_v"] = worst(hold_minimum, "min") if hold_minimum else None
    fall = worst(falls, "max")
    result["fall_after_stop_ns"] = None if fall is None else fall * 1e9
    result["detects"] = int(result["start_cycles"] is not None
                            and result["rise_after_return_cycles"] is not None
                            and result["rise_after_return_cycles"] <= RISE_MAX
                            and result["alive_min_running_frac"] is not None
                            and result["alive_min_running_frac"] >= ALIVE_MIN
                            and fall is not None and fall <= FALL_MAX)
    return result


# MAIN

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(folder / DATA, vdd)
    except (KeyError, ValueError, SimulationError) as error:
        print(f"clkdet_post: {error}", file=sys.stderr)
        return 1

    # A figure that could not be taken (ck_alive never fell or never rose) is left
    # out, so that its row fails as unmeasured; detects is 0 then.
    for name, value in found.items():
        if value is None:
            print(f"clkdet_post: {name} not measured", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    log = folder / LOG
    seconds = cpu_seconds(log.read_text(errors="replace")) if log.is_file() else None
    if seconds is not None:
        print(f"cpu_seconds = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
