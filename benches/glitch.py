import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from qdll import benches, measure, model, spice  # noqa: E402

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


# SEARCH RUN
# The settings come from the model's controller, which follows the RTL cycle for cycle, in a cold
# search that reads "too short" below the corner's lock code. The run takes the first probe step
# whose probe lies on the chain of the probe before it (c = 1 to 3 at every corner), with every
# edge of ck_ctl in it that changes a select, from the settings that the step starts from.
# Each change comes a quarter period sooner than the controller's cadence would bring it, so that
# the changes of one deck meet ck0 at four phases and a moved chain has less time to flush than
# the controller gives it. The decks start a quarter period apart.
SEARCH_STARTS = (0.0, 0.25)  # first change of each deck, of a period after a source rising edge
CHANGE_CYCLES = 3.75  # input cycles between changes
SEARCH_TAIL = 2.5  # input cycles after the last change
SEARCH_CYCLES = 128  # controller cycles from reset that a cold search must end within, the longest 101
SHIFT_PER_TAP = 1e-12  # ck_out must move at least this far for each tap the step moves
SEARCH_PROBES = ["ck_out", "xcore.ck0"]


def search_settings(lock_code, controller=None):
    """State and the settings of line A and line B after each rising edge of ck_ctl, from reset
    to the first edge after SEARCH, with lead as the model's controller sees it from a line whose
    lock code is LOCK_CODE."""
    controller = controller or model.Controller()
    rows, searched = [], False
    for _ in range(SEARCH_CYCLES):
        controller.rising_edge()
        rows.append((controller.state, controller.setting(), controller.setting_b()))
        searched = searched or controller.state == model.SEARCH
        if searched and controller.state != model.SEARCH:
            return rows
        controller.falling_edge(controller.code < lock_code)
    raise ValueError(f"the search did not end within {SEARCH_CYCLES} controller cycles")


def probe_steps(rows):
    """Each probe step of a search as (the settings before it, the settings after each of its
    changes): a run of edges in SEARCH that each change a select."""
    settings = [(setting, setting_b) for _, setting, setting_b in rows]
    steps = []
    for index in range(1, len(rows)):
        if rows[index][0] != model.SEARCH or settings[index] == settings[index - 1]:
            continue
        if index > 1 and settings[index - 1] != settings[index - 2] and steps:
            steps[-1][1].append(settings[index])
        else:
            steps.append((settings[index - 1], [settings[index]]))
    return steps


def weighted_tap(setting):
    """Tap that carries the whole weight of a setting, or None for a setting that splits it."""
    weight = sum(setting.wsel)
    if weight == 0:
        return setting.tap_e
    if weight == len(setting.wsel):
        return setting.tap_o
    return None


def same_chain_step(steps):
    """The first probe step whose probe lies on the chain of the probe before it, and the taps of the two probes."""
    for start, changes in steps:
        taps = [weighted_tap(pair[0]) for pair in (start, changes[-1])]
        if None in taps or taps != [weighted_tap(pair[1]) for pair in (start, changes[-1])]:
            raise ValueError(f"a probe of the search is not one tap on both lines: {start} or {changes[-1]}")
        if taps[0] != taps[1] and (taps[1] - taps[0]) % 2 == 0:
            return start, changes, taps
    raise ValueError("the search has no probe step between two taps of one chain")


def port_levels(pair):
    """Level of every select port of both lines for a pair of settings (line A, line B)."""
    bits_a, bits_b = pair[0].bits(), pair[1].bits()
    levels = {port: bits_a[port] for port in loop.LINE_A_PORTS}
    levels.update({port: bits_b[own] for own, port in zip(loop.LINE_A_PORTS, loop.LINE_B_PORTS)})
    return levels


def change_times(count, start):
    """Source times of COUNT changes, the first START of a period after a source rising edge."""
    first = loop.CLOCK_DELAY + (START_CYCLES + start) * PERIOD
    return [first + number * CHANGE_CYCLES * PERIOD for number in range(count)]


def select_sources(start, changes, times):
    """Sources and kit buffers of the select ports, and the pins of both lines in port order.
    A port that changes has its own source and buffer, and the held ports share one of each
    for each level."""
    levels = [port_levels(pair) for pair in [start] + list(changes)]
    ports = loop.LINE_A_PORTS + loop.LINE_B_PORTS
    moving = [port for port in ports if len({level[port] for level in levels}) > 1]
    text = "".join(f"Vheld{level} held{level}_src 0 {{vdd*{level}}}\nXbheld{level} VSS VDD held{level}_src held{level} BUFx2_ASAP7_75t_R\n"
                   for level in (0, 1))
    for port in moving:
        points = [(0.0, levels[0][port])]
        for time, before, after in zip(times, levels, levels[1:]):
            points += [(time, before[port]), (time + EDGE_EN, after[port])]
        wave = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
        text += f"Va_{port} a_{port} 0 pwl({wave})\nXbuf_{port} VSS VDD a_{port} {port} BUFx2_ASAP7_75t_R\n"
    pins = " ".join(port if port in moving else f"held{levels[0][port]}" for port in ports)
    return text, pins


def search_deck(corner, start, changes, first):
    """The core from the settings START through each of CHANGES in turn, en held high, cut as
    standby_deck cuts it and started from a supply ramp."""
    times = change_times(len(changes), first)
    sources, pins = select_sources(start, changes, times)
    stop = float(f"{times[-1] + SEARCH_TAIL * PERIOD:.6g}")
    probes = " ".join(f"v({name})" for name in SEARCH_PROBES)
    title = f"qdll core through the {len(changes)} select changes of a search step, {corner['name']}"
    return (loop.preamble(corner, title, power_up=True) + loop.cut_blocks(corner) + loop.cut_core("core_cut") + sources
            + f"Xcore ck_in ck_out ck_ctl lead ck_alive held1 {pins} VDD VSS core_cut\n"
            + "Xlead_load VSS VDD lead lead_buffered BUFx2_ASAP7_75t_R\n"
            + f""".save {probes}

.control
tran {loop.TIME_STEP} {stop:.6g} uic
wrdata search.txt {probes}
.endc
.end
"""), times, stop


def describe(before, after):
    """What a change does to line A, in words."""
    words = [f"chain {name.upper()} from tap {old} to {new}"
             for name, old, new in (("e", before.tap_e, after.tap_e), ("o", before.tap_o, after.tap_o)) if old != new]
    if before.wsel != after.wsel:
        taps = [weighted_tap(setting) for setting in (before, after)]
        words.append(f"weight from tap {taps[0]} to {taps[1]}" if None not in taps else "weight split")
    return ", ".join(words) or "no change"


def out_delays(ck0_rise, out_rise, period):
    """ck_out's rising delay from each ck0 rising edge, where ck_out rises within a period."""
    found = []
    for edge in ck0_rise:
        after = out_rise[(out_rise > edge) & (out_rise <= edge + period)]
        if after.size:
            found.append((edge, after[0] - edge))
    return found


def analyse_search(time, signals, times, stop, vdd, period=PERIOD):
    """Glitches of ck_out after each change at TIMES, the phase of each change after ck0's last
    rising edge, and ck_out's delay before the first change and at the end. ck_out must rise
    in every period from a period before the first change, or the lines were not passing pulses."""
    ck_out, ck0 = signals
    start = times[0] - period
    inside = time >= start
    pulses = measure.rail_pulses(time[inside], ck_out[inside], vdd)
    glitches = measure.glitches(pulses, GLITCH_WIDTH * period)
    early = [glitch for glitch in glitches if glitch["end"] < times[0]]
    if early:
        raise spice.SimulationError(f"ck_out glitched before the first change: {early[0]['what']} at {early[0]['time'] * 1e9:.4f} ns")
    counts = attribute([glitch["end"] for glitch in glitches], [{"time": when} for when in times])
    out_rise = measure.edge_times(time, ck_out, vdd, "rise")
    rises = out_rise[out_rise >= start]
    gaps = np.diff(np.concatenate(([start], rises, [stop])))
    if rises.size == 0 or gaps.max() > 1.5 * period:
        raise spice.SimulationError(f"ck_out rests for {gaps.max() / period:.2f} periods after {start * 1e9:.4f} ns: "
                                    "the lines did not pass every pulse")
    ck0_rise = measure.edge_times(time, ck0, vdd, "rise")
    phases = []
    for when in times:
        before = ck0_rise[ck0_rise <= when]
        if before.size == 0:
            raise ValueError(f"no ck0 rising edge before the change at {when * 1e9:.4f} ns")
        phases.append(float(when - before[-1]))
    delays = out_delays(ck0_rise, out_rise, period)
    first = [delay for edge, delay in delays if edge + delay < times[0]]
    last = [delay for edge, delay in delays if edge > times[-1] + period]
    if not first or not last:
        raise spice.SimulationError("ck_out has no rising edge to time before the first change or after the last")
    return {"glitches": glitches, "counts": [int(count) for count in counts], "after_ck0": phases,
            "delay_before": float(first[-1]), "delay_after": float(last[-1])}


def check_shift(result, taps):
    """ck_out must have moved with the step, or the run showed nothing."""
    moved = result["delay_after"] - result["delay_before"]
    wanted = (taps[1] - taps[0]) * SHIFT_PER_TAP
    if moved * np.sign(wanted) < abs(wanted):
        raise spice.SimulationError(f"ck_out moved {moved * 1e12:+.2f} ps over a step from tap {taps[0]} to {taps[1]}")


# BENCH

def standby_run(corner, code):
    cases = case_times([number / PHASES for number in range(PHASES)])
    deck, stop = standby_deck(corner, code, cases)
    folder = corner["dir"] / "standby"
    spice.run(deck, folder, "standby")
    time, signals = spice.read_wrdata(folder / "standby.txt", stop=stop)
    return analyse_standby(time, signals, cases, corner["vdd"])


def search_run(corner, code):
    """The first same-chain probe step of the cold search at each of SEARCH_STARTS, one deck each."""
    start, changes, taps = same_chain_step(probe_steps(search_settings(code)))
    results, cpu = [], 0.0
    for number, first in enumerate(SEARCH_STARTS):
        deck, times, stop = search_deck(corner, start, changes, first)
        folder = corner["dir"] / "search" / f"start{number}"
        log = spice.run(deck, folder, "search")
        cpu += spice.cpu_seconds(log) or 0.0
        time, signals = spice.read_wrdata(folder / "search.txt", stop=stop)
        result = analyse_search(time, signals, times, stop, corner["vdd"])
        check_shift(result, taps)
        results.append(result)
    return {"taps": taps, "changes": changes, "start": start, "results": results, "cpu": cpu}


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

    search = search_run(corner, code)
    print(f"search step from tap {search['taps'][0]} to tap {search['taps'][1]} in {len(search['changes'])} changes")
    for first, result in zip(SEARCH_STARTS, search["results"]):
        settings = [search["start"]] + search["changes"]
        for number, (count, phase) in enumerate(zip(result["counts"], result["after_ck0"])):
            print(f"deck from {first:.2f} T, change {number + 1} ({describe(settings[number][0], settings[number + 1][0])}) "
                  f"{phase * 1e12:.1f} ps after ck0 rises: {count} glitches")
        for glitch in result["glitches"]:
            print(f"search glitch at {glitch['time'] * 1e9:.4f} ns: {glitch['what']}")
        print(f"deck from {first:.2f} T: ck_out delay {result['delay_before'] * 1e12:.2f} ps before the step, "
              f"{result['delay_after'] * 1e12:.2f} ps after it")
    print(f"search_steps = {sum(len(result['counts']) for result in search['results'])}")
    print(f"search_glitches = {sum(sum(result['counts']) for result in search['results'])}")
    print(f"search_cpu_seconds = {search['cpu']:.1f}")

    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {(now.ru_utime - before.ru_utime) + (now.ru_stime - before.ru_stime):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
