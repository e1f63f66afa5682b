import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import constraints  # noqa: E402
from qdll.measure import crossings  # noqa: E402
from qdll.spice import SimulationError, read_wrdata  # noqa: E402

DATA = "div4_{}.dat"  # one file for each rate's run
RATES = (("3g2", 5.1e-9), ("1g6", 10.1e-9))  # name and length of each run, 16 input cycles
STATES = ("00", "01", "10", "11")
BUFFERED = 1 + len(STATES)  # first column of ck_ctl at the controller, after each copy's kit buffer
COLUMNS = BUFFERED + len(STATES) + 1  # ck0, each copy's ck_ctl, each copy's buffered ck_ctl, the supply current
MIN_PERIODS = 3  # output periods each copy must give
MIN_INPUT_CYCLES = 15
HYSTERESIS = 0.1  # share of vdd
EXPECTED = 4


# FIGURES FROM WAVEFORMS

def cycle_counts(time, ck0, ck_ctl, vdd):
    """Input cycles in each output period, counted as falling ck0 edges between
    successive rising ck_ctl edges, and the lag of each ck_ctl rise after the last ck0 fall."""
    falls = crossings(time, ck0, vdd / 2, "fall", HYSTERESIS * vdd)
    if falls.size < MIN_INPUT_CYCLES:
        raise SimulationError(f"ck0 fell {falls.size} times, {MIN_INPUT_CYCLES} or more expected")

    # A flop moves only on a falling ck0 edge, so anything earlier is the start-up.
    rises = crossings(time, ck_ctl, vdd / 2, "rise", HYSTERESIS * vdd)
    rises = rises[rises > falls[0]]
    if rises.size < MIN_PERIODS + 1:
        raise SimulationError(f"ck_ctl rose {rises.size} times after ck0 started, so the divider stopped")
    before = np.searchsorted(falls, rises)
    return np.diff(before), rises - falls[before - 1]


def fall_lags(time, ck0, ck_ctl, vdd):
    """d_fall: the lag of each fall of ck_ctl at the controller after the last ck0 fall before it."""
    falls = crossings(time, ck0, vdd / 2, "fall", HYSTERESIS * vdd)
    if falls.size < MIN_INPUT_CYCLES:
        raise SimulationError(f"ck0 fell {falls.size} times, {MIN_INPUT_CYCLES} or more expected")
    drops = crossings(time, ck_ctl, vdd / 2, "fall", HYSTERESIS * vdd)
    drops = drops[drops > falls[0]]
    if drops.size < MIN_PERIODS:
        raise SimulationError(f"ck_ctl fell {drops.size} times after ck0 started, so the divider stopped")
    return drops - falls[np.searchsorted(falls, drops) - 1]


def worst_ratio(counts, expected=EXPECTED):
    """The count that lies furthest from EXPECTED (the first of equals)."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no output periods")
    return int(counts[np.argmax(np.abs(counts - expected))])


def average_power(time, current, vdd, start, stop):
    """Power drawn from a supply at VDD between START and STOP; ngspice gives a
    source's current into its positive node, so delivered power is -vdd * i."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or stop <= start:
        raise SimulationError("no samples in the power window")
    t, i = time[inside], current[inside]
    return -vdd * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0])


def rate_figures(path, stop, vdd):
    """Counts, lags and d_fall of every copy in one rate's run, and the power of copy 00."""
    time, signals = read_wrdata(path, stop=stop)
    if len(signals) != COLUMNS:
        raise SimulationError(f"{path} holds {len(signals)} signals, {COLUMNS} expected")
    ck0 = signals[0]
    counts, lags, drops = [], [], []
    for offset, state in enumerate(STATES, start=1):
        try:
            count, lag = cycle_counts(time, ck0, signals[offset], vdd)
            drops += list(fall_lags(time, ck0, signals[BUFFERED + offset - 1], vdd))
        except SimulationError as error:
            raise SimulationError(f"copy {state}: {error}") from None
        counts += list(count)
        lags += list(lag)
    rises = crossings(time, signals[1], vdd / 2, "rise", HYSTERESIS * vdd)
    power = average_power(time, signals[-1], vdd, rises[-1 - MIN_PERIODS], rises[-1])
    return counts, lags, drops, power


def figures(folder, vdd):
    folder = pathlib.Path(folder)
    result, worst, powers = {}, [], {}
    for rate, stop in RATES:
        try:
            counts, lags, drops, powers[rate] = rate_figures(folder / DATA.format(rate), stop, vdd)
        except SimulationError as error:
            raise SimulationError(f"{rate}: {error}") from None
        result[f"ratio_{rate}"] = worst_ratio(counts)
        result[f"lag_{rate}_ps"] = max(lags) * 1e12
        result[f"d_fall_min_{rate}_ps"] = min(drops) * 1e12
        result[f"d_fall_max_{rate}_ps"] = max(drops) * 1e12
        worst.append(result[f"ratio_{rate}"])
    result["ratio"] = worst_ratio(worst)
    result["power_3g2_uw"] = powers["3g2"] * 1e6
    result["d_fall_min_ps"] = min(result[f"d_fall_min_{rate}_ps"] for rate, _ in RATES)
    result["d_fall_max_ps"] = max(result[f"d_fall_max_{rate}_ps"] for rate, _ in RATES)
    return result


def window_margin(result, sdc=constraints.SDC):
    """How far d_fall sits inside the range that the SDC's lead window assumes."""
    window = constraints.lead_window_ps(sdc)
    return constraints.margin_ps(window["d_fall_min"], window["d_fall_max"],
                                 [result["d_fall_min_ps"], result["d_fall_max_ps"]])


# MAIN

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(folder, vdd)
        found["d_fall_margin_ps"] = window_margin(found)
    except (KeyError, ValueError, SimulationError) as error:
        print(f"div4_post: {error}", file=sys.stderr)
        return 1
    print("div4_post: d_fall is ck0 falling to ck_ctl falling at the controller's clock input, after the kit "
          "buffer, at both rates and from every power-up state; d_fall_margin_ps is how far it sits inside the range that the controller's SDC "
          "assumes for lead's window")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
