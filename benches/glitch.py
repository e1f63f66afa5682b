import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from qdll import benches, measure, spice  # noqa: E402

loop = benches.load("loop")

PERIOD = loop.PERIOD
EDGE_EN = 15e-12  # en's source edge, into its kit buffer as the controller's outputs reach the lines
GLITCH_WIDTH = 0.4  # of a period: a narrower pulse of ck_out is a glitch

# STANDBY RUN
PHASES = 8  # en's arrivals spread over one ck0 cycle, one case each
START_CYCLES = 4  # settled chains and both enable flops loaded before the first case
STANDBY_CYCLES = 3  # en low from the entry to the wake of a case
AWAKE_CYCLES = 4  # en high from a wake to the next entry
STOPPED_AFTER = 3  # cycles after en falls at the lines until ck_out must rest low
RESUMED_AFTER = 3.5  # cycles after en rises at the lines until ck_out must toggle again
MISSING_GAP = 1.5  # cycles between ck_out rising edges around a wake: at least one pulse was held back
PROBES = ["ck_out", "en", "xcore.ck0"]


# DECK

def case_times(phases):
    """Entry and wake times of the source en edges of a case at each of PHASES (of a period
    after a source rising edge), each as (phase, entry, wake)."""
    found = []
    for number, phase in enumerate(phases):
        entry = loop.CLOCK_DELAY + (START_CYCLES + number * (STANDBY_CYCLES + AWAKE_CYCLES) + phase) * PERIOD
        found.append((phase, entry, entry + STANDBY_CYCLES * PERIOD))
    return found


def enable_source(cases):
    points = [(0.0, 1)]
    for _, entry, wake in cases:
        points += [(entry, 1), (entry + EDGE_EN, 0), (wake, 0), (wake + EDGE_EN, 1)]
    text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
    return f"Va_en a_en 0 pwl({text})\nXbuf_en VSS VDD a_en en BUFx2_ASAP7_75t_R\n"


def standby_deck(corner, code, cases):
    """The core at CODE, en through its own kit buffer falling and rising at each case's
    times. The selects hold still, so those at each level share one kit buffer. The core is
    cut as the loop bench's mismatch decks cut it: the dummy folded, and div4 and clkdet
    cut to the inverters that load ck0."""
    levels = loop.code_levels(code)
    pins = " ".join(f"held{levels[port]}" for port in loop.CODE_PORTS[1:])
    held = "".join(f"Vheld{level} held{level}_src 0 {{vdd*{level}}}\nXbheld{level} VSS VDD held{level}_src held{level} BUFx2_ASAP7_75t_R\n"
                   for level in (0, 1))
    stop = float(f"{cases[-1][2] + AWAKE_CYCLES * PERIOD:.6g}")
    probes = " ".join(f"v({name})" for name in PROBES)
    return (loop.preamble(corner, f"qdll core through standby entries and wakes at code {code}, {corner['name']}", power_up=True)
            + loop.cut_blocks(corner) + loop.cut_core("core_cut") + held + enable_source(cases)
            + f"Xcore ck_in ck_out ck_ctl lead ck_alive en {pins} VDD VSS core_cut\n"
            + "Xlead_load VSS VDD lead lead_buffered BUFx2_ASAP7_75t_R\n"
            + f""".save {probes}

.control
tran {loop.TIME_STEP} {stop:.6g} uic
wrdata standby.txt {probes}
.endc
.end
"""), stop


# MEASUREMENTS

def events(cases, en_time, en_wave, ck0_rise, vdd):
    """Entry and wake at the lines for each case: en's crossing there and its phase after the last ck0 rising edge."""
    falls = measure.edge_times(en_time, en_wave, vdd, "fall")
    rises = measure.edge_times(en_time, en_wave, vdd, "rise")
    found = []
    for phase, entry, wake in cases:
        for kind, source, edges in (("entry", entry, falls), ("wake", wake, rises)):
            after = edges[(edges > source) & (edges < source + PERIOD)]
            if after.size != 1:
                raise ValueError(f"en made {after.size} {kind} edges within a period of its source edge at {source * 1e9:.4f} ns")
            before = ck0_rise[ck0_rise <= after[0]]
            if before.size == 0:
                raise ValueError(f"no ck0 rising edge before en's {kind} at {after[0] * 1e9:.4f} ns")
            found.append({"kind": kind, "phase": phase, "time": float(after[0]), "after_ck0": float(after[0] - before[-1])})
    return found


def attribute(glitches, found):
    """Number of glitches that end after each event and before the next one. A pulse cut by
    an entry starts before en reaches the lines, since ck_out lags ck0, and ends after it."""
    times = np.array([event["time"] for event in found])
    if np.any(np.diff(times) <= 0):
        raise ValueError("events are not in time order")
    counts = np.zeros(times.size, dtype=int)
    for when in glitches:
        index = np.searchsorted(times, when, side="right") - 1
        if index < 0:
            raise ValueError(f"glitch at {when * 1e9:.4f} ns comes before the first event")
        counts[index] += 1
    return counts


def gating(found, out_rise, period):
    """For each event, in periods after en reached the lines: the last ck_out rising edge
    before the next event after an entry, and the first after a wake. A wake also gets
    the gap from the last rising edge before it to the first after it."""
    for number, event in enumerate(found):
        later = found[number + 1]["time"] if number + 1 < len(found) else np.inf
        edges = out_rise[(out_rise > event["time"]) & (out_rise < later)]
        if event["kind"] == "entry":
            event["lag_cycles"] = float((edges[-1] - event["time"]) / period) if edges.size else 0.0
            continue
        event["lag_cycles"] = float((edges[0] - event["time"]) / period) if edges.size else np.inf
        before = out_rise[out_rise < event["time"]]
        event["gap_cycles"] = float((edges[0] - before[-1]) / period) if edges.size and before.size else np.inf


def analyse_standby(time, signals, cases, vdd, period=PERIOD):
    ck_out, en_wave, ck0 = signals
    ck0_rise = measure.edge_times(time, ck0, vdd, "rise")
    found = events(cases, time, en_wave, ck0_rise, vdd)
    start = found[0]["time"] - period
    inside = time >= start
    pulses = measure.rail_pulses(time[inside], ck_out[inside], vdd)
    glitches = measure.glitches(pulses, GLITCH_WIDTH * period)
    counts = attribute([glitch["end"] for glitch in glitches], found)
    for event, count in zip(found, counts):
        event["glitches"] = int(count)
    rises = np.array([pulse["start"] for pulse in pulses["full"] if pulse["level"] == 1])
    gating(found, rises, period)
    widths = [pulse["width"] for pulse in pulses["full"] if pulse["level"] == 1]
    return {"events": found, "glitches": glitches, "narrowest_high": min(widths) if widths else None}


def check_gating(found):
    """ck_out must stop after each entry and toggle again after each wake, or the run shows nothing."""
    for event in found:
        where = f"{event['time'] * 1e9:.4f} ns"
        if event["kind"] == "entry" and event["lag_cycles"] > STOPPED_AFTER:
            raise spice.SimulationError(f"ck_out rose {event['lag_cycles']:.2f} cycles after the entry at {where}")
        if event["kind"] == "wake" and event["lag_cycles"] > RESUMED_AFTER:
            raise spice.SimulationError(f"ck_out did not toggle within {RESUMED_AFTER} cycles of the wake at {where}")
        if event["kind"] == "wake" and event["gap_cycles"] < MISSING_GAP:
            raise spice.SimulationError(f"ck_out missed no pulse around the wake at {where}: the lines were not gated")


# BENCH

def standby_run(corner, code):
    cases = case_times([number / PHASES for number in range(PHASES)])
    deck, stop = standby_deck(corner, code, cases)
    folder = corner["dir"] / "standby"
    spice.run(deck, folder, "standby")
    time, signals = spice.read_wrdata(folder / "standby.txt", stop=stop)
    return analyse_standby(time, signals, cases, corner["vdd"])


def main():
    corner = spice.corner()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    code = int(round(loop.lock_code(corner)[0]))
    print(f"code = {code}")

    result = standby_run(corner, code)
    found = sorted(result["events"], key=lambda event: (event["phase"], event["kind"]))
    for event in found:
        print(f"{event['kind']} with en {event['after_ck0'] * 1e12:.1f} ps after ck0 rises: {event['glitches']} glitches, "
              f"ck_out {'last' if event['kind'] == 'entry' else 'first'} rises {event['lag_cycles']:.2f} cycles after en")
    for glitch in result["glitches"]:
        print(f"glitch at {glitch['time'] * 1e9:.4f} ns: {glitch['what']}")

    entries = sum(event["glitches"] for event in found if event["kind"] == "entry")
    wakes = sum(event["glitches"] for event in found if event["kind"] == "wake")
    print(f"standby_cases = {len(found)}")
    print(f"standby_entry_glitches = {entries}")
    print(f"standby_wake_glitches = {wakes}")
    print(f"standby_glitches = {entries + wakes}")
    print(f"narrowest_high_ps = {result['narrowest_high'] * 1e12:.2f}")
    print(f"entry_lag_max_cycles = {max(event['lag_cycles'] for event in found if event['kind'] == 'entry'):.2f}")
    print(f"wake_lag_max_cycles = {max(event['lag_cycles'] for event in found if event['kind'] == 'wake'):.2f}")
    check_gating(found)

    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {(now.ru_utime - before.ru_utime) + (now.ru_stime - before.ru_stime):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
