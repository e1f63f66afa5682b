import importlib.util
import pathlib
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import codes, measure, model, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


line_bench = _bench("line")
loop_bench = _bench("loop")
detector_runs = _bench("detector")

FAST_PERIOD = 312.5e-12
SLOW_PERIOD = 625e-12
PERIODS = {"3g2": FAST_PERIOD, "1g6": SLOW_PERIOD}
CLOCK_EDGE = 20e-12
SOURCE_OHMS = 50
WORKERS = 2

# STATIC SWEEPS
HIGH_TIME = 40e-12  # every edge crosses the line on its own, so the pulse need only survive it
SOURCE_TO_LINE = 35e-12
SETTLE = 10e-12
CODE_LEAD = 30e-12
BOUND_BASE = 45e-12
BOUND_SLOPE = 1.7e-12
FINE_BOUND = 1.1
FINE_REACH = 3  # fine codes each side of a lock code; the relock drift is interpolated beyond
WARM_CYCLES = 1
STAGE_BOUND = 80e-12  # inbuf and outbuf each take about 31 ps at SS
COARSE_STEPS = (0, 1, 2, 3, 7, 15, 23)  # the search's probes and both chains' first taps
SUPPLY_STEP = 0.010
TEMP_CHANGE = 40.0
TEMP_MIDDLE = (-40 + 125) / 2

# DETECTOR
FLIP_SPAN = 8e-12  # data lead at the source; the flip sat at +4.0 ps at SS
FLIP_STEPS = 9  # brackets the flip within 31 fs
TAU_NEAR = 50e-15  # runs from TAU_NEAR to TAU_REACH off the flip enter the time-constant fit:
TAU_REACH = 400e-15  # nearer, the bracket's own width skews the offset, farther, the latch is not regenerating
TAU_OFFSETS = (300e-15, 150e-15, 75e-15)  # extra runs for a side with fewer than three such runs

# PERIODIC DETECTOR ON TRANSISTORS
PERIODIC_SS_COARSE = 12
PERIODIC_HOLDS = 3  # static segments of five input cycles, cut short after ten decisions
PERIODIC_MARGIN = 60e-12  # inbuf, inv_fb and the detector's own delay
PERIODIC_TARGET = 1.25  # 2·D in periods, midway between T and 3T/2

# LOOP PREDICTIONS
COLD_CYCLES = 512  # controller cycles simulated
RELOCK_CYCLES = 128
SETTLE_CYCLES = 64  # controller cycles locked before standby
STANDBY_CYCLES = 6
ENTRY_PHASES = 8  # standby entries, one controller cycle apart, over the limit cycle
LIMIT_WINDOW = 64  # controller cycles read for the limit cycle
NOT_COUNTED = 99999
SUPPLY_RIPPLE_PP = 0.014
SUPPLY_RIPPLE_FREQ = 100e6
TRANSFER_FREQUENCIES = (10e6, 100e6, 400e6)
TRANSFER_AMPLITUDE = 5e-12


# DECK

def nodesets(levels):
    lines = []
    items = list(levels.items())
    for index in range(0, len(items), 8):
        chunk = items[index:index + 8]
        lines.append(".nodeset " + " ".join(f"v({net})={'{vdd}' if level else '0'}" for net, level in chunk))
    return lines


def supply_source(steps):
    """Vdd at the corner's {vdd}, or stepped by (time, offset) pairs while the line is idle."""
    if not steps:
        return "Vdd VDD 0 {vdd}"
    points = ["0 {vdd}"]
    level = 0.0
    for when, offset in steps:
        points += [f"{when:.6e} {{vdd+{level:g}}}", f"{when + CLOCK_EDGE:.6e} {{vdd+{offset:g}}}"]
        level = offset
    return "Vdd VDD 0 pwl(" + " ".join(points) + ")"


def line_deck(setup, clock, changes, stop, name, temp=None, supply=None, klu=False):
    """Line A in place: inbuf through a source resistor, codes through kit buffers,
    and on its output the loads it has in the core (line B's input and an outbuf input
    in `dummy`, outbuf into 20 fF, inv_fb's copy with the detector copy)."""
    vdd = setup["vdd"]
    ports = list(codes.setting(0).bits())
    lines = [
        f"* model bench, {name}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
    ] + [f".include {ROOT / 'blocks' / block}.sp" for block in ("inbuf", "line", "outbuf", "dummy", "inv_fb", "pd", "rep")]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        "",
        "* SUPPLY",
        supply_source(supply),
        "Vss VSS 0 0",
        "",
        "* CLOCK SOURCE",
        f"Vck src 0 {line_bench.pwl(clock)}",
        f"Rck src ck_in {{{SOURCE_OHMS}*rscale}}",
        "Xinbuf ck_in ck0 VDD VSS inbuf",
        "Xrep ck0 ckr VDD VSS rep",
        "Xdiv ck0 div_in VDD VSS inv_s4 $ input stage of div4",
        "Cw_ck_in ck_in VSS {cwire*cscale}",
        "Cw_ck0 ck0 VSS {cwire*cscale}",
        "Cw_ckr ckr VSS {cwire*cscale}",
        "Cw_div div_in VSS {cwire*cscale}",
        "",
        "* CODES THROUGH KIT BUFFERS",
        "Xben VSS VDD VDD en BUFx2_ASAP7_75t_R",
        "Cw_en en VSS {cwire*cscale}",
    ]
    for port in ports:
        lines.append(f"V{port} {port}_src 0 {line_bench.pwl(line_bench.select_points(changes, port, vdd, stop))}")
        lines.append(f"Xb{port} VSS VDD {port}_src {port} BUFx2_ASAP7_75t_R")
        lines.append(f"Cw_{port} {port} VSS {{cwire*cscale}}")

    # Every net is seeded with its level while the clock is low, since the operating
    # point does not converge at SS and FF otherwise.
    first = changes[0][1].bits()
    seeds = {"en": 1, "ck_in": 0, "xinbuf.b1": 1, "xinbuf.b2": 0, "xinbuf.b3": 1, "ck0": 0, "ckr": 0,
             "ck90": 0, "xout.mid": 1, "ck_out": 0, "ckfb_copy": 1, "lead_copy": 0, "leadb_copy": 1}
    for port in ports:
        seeds[port] = seeds[f"{port}_src"] = first[port]
    seeds.update(line_bench.idle_levels("xa", first))
    lines += nodesets(seeds)

    lines += [
        "",
        "* LINE UNDER TEST AND ITS LOADS",
        "XA ck0 ck90 en " + " ".join(ports) + " VDD VSS line",
        "Xdummy ck90 VDD VSS dummy",
        "Xout ck90 ck_out VDD VSS outbuf",
        "Cload ck_out VSS {20f*cscale}",
        "Xfb_copy ck90 ckfb_copy VDD VSS inv_fb",
        "Xpd_copy ckfb_copy VSS lead_copy leadb_copy VDD VSS pd",
        "Cw_ck90 ck90 VSS {cwire*cscale}",
        "Cw_ck_out ck_out VSS {cwire*cscale}",
        "Cw_ckfb_copy ckfb_copy VSS {cwire*cscale}",
        "",
        ".options method=trap reltol=1e-4" + (" klu" if klu else ""),
        f".tran 1p {stop:.6e}",
        ".control",
        "run",
        "rusage all",
        f"wrdata {name}.dat v(ck_in) v(ck0) v(ck90) v(ck_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# STATIC SWEEP

def sweep_plan(sweep, bounds, supply_offsets=None):
    """Rising edges, stop time and code changes of a static sweep, one cycle per code."""
    start = 100e-12
    lengths = [HIGH_TIME + SOURCE_TO_LINE + bound + SETTLE + CODE_LEAD for bound in [bounds[0]] * WARM_CYCLES + list(bounds)]
    rises = start + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
    stop = rises[-1] + lengths[-1]
    changes = [(0.0, codes.setting(sweep[0]))]
    for index, code in enumerate(sweep[1:], start=1):
        changes.append((rises[WARM_CYCLES + index] - CODE_LEAD, codes.setting(code)))
    supply = None
    if supply_offsets is not None:
        supply = []
        for index, offset in enumerate(supply_offsets):
            previous = supply_offsets[index - 1] if index else 0.0
            if offset != previous:
                supply.append((rises[WARM_CYCLES + index] - CODE_LEAD, offset))
    return rises, stop, changes, supply


def static_sweep(setup, sweep, bounds, name, temp=None, supply_offsets=None):
    """Falling and rising delay of every code of SWEEP (ck0 to ck90), the path delay
    ck_in to ck_out on falling edges, and ck0's high time minus the source's."""
    rises, stop, changes, supply = sweep_plan(sweep, bounds, supply_offsets)
    clock = line_bench.clock_points(rises, HIGH_TIME, setup["vdd"], stop)
    folder = setup["dir"] / name
    # The line runs start on the default solver, because under KLU the fine run at SS
    # and -40 C stalled at its first time steps. Where the default solver finds no
    # operating point (the fine run at FF), the run is repeated under KLU.
    try:
        log = spice.run(line_deck(setup, clock, changes, stop, name, temp, supply), folder, name)
    except spice.SimulationError:
        written = folder / f"{name}.log"
        if not written.is_file() or "operating point could not" not in written.read_text(errors="replace"):
            raise
        print(f"model bench: run {name} found no operating point with the default solver, repeated under KLU")
        log = spice.run(line_deck(setup, clock, changes, stop, name, temp, supply, klu=True), folder, name)
    seconds = spice.cpu_seconds(log)
    print(f"model bench: run {name} took {seconds if seconds is not None else 'unknown'} s of CPU")
    time, (ck_in, ck0, ck90, ck_out) = spice.read_wrdata(folder / f"{name}.dat", stop=stop)
    deadlines = [when for when, _ in changes[1:]] + [stop]
    vdd = setup["vdd"]
    try:
        rise, fall = line_bench.sweep_delays(time, ck0, ck90, vdd, WARM_CYCLES, deadlines)
        path = fall + stage_delays(time, ck_in, ck0, vdd, len(sweep)) + stage_delays(time, ck90, ck_out, vdd, len(sweep))
        duty = high_time_error(time, ck0, vdd, HIGH_TIME)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return {"rise": rise, "fall": fall, "path": path, "duty": duty}


def stage_delays(time, stage_in, stage_out, vdd, count):
    """Falling-edge delay of a fixed stage (inbuf, outbuf) in each of the last COUNT cycles."""
    inputs = measure.edge_times(time, stage_in, vdd, "fall")
    delays = measure.edge_delays(inputs, measure.edge_times(time, stage_out, vdd, "fall"), max_delay=STAGE_BOUND)
    if delays.size < count:
        raise ValueError(f"{delays.size} stage delays where {count} cycles were driven")
    return delays[-count:]


def high_time_error(time, wave, vdd, high_time):
    """Mean high time of a pulse train minus HIGH_TIME (the source's, between 50% points)."""
    rises = measure.edge_times(time, wave, vdd, "rise")
    falls = measure.edge_times(time, wave, vdd, "fall")
    widths = measure.edge_delays(rises, falls, drop_tail=True)
    return float(np.mean(widths) - high_time)


def coarse_bounds(sweep):
    return [BOUND_BASE + BOUND_SLOPE * code for code in sweep]


# MEASUREMENTS

def fine_window(line, period, offset):
    """Codes within FINE_REACH of the lock code, and the lock code; None for both where
    the line does not reach it."""
    lock = line.lock_code(period, offset)
    if lock is None:
        return None, None
    middle = int(min(max(round(lock), FINE_REACH), codes.TOP - FINE_REACH))
    return list(range(middle - FINE_REACH, middle + FINE_REACH + 1)), lock


def other_temperature(corner_temp):
    """The temperature TEMP_CHANGE from the corner's, toward the middle of the range."""
    return corner_temp - TEMP_CHANGE if corner_temp > TEMP_MIDDLE else corner_temp + TEMP_CHANGE


def periodic_code(line, period, corner_name):
    """Code with T < 2·D < 3T/2 for the transistor check: c = 12 at SS, else the
    coarse code nearest 2·D = 1.25·T. None where the line has no such code."""
    if corner_name == "ss":
        code = PERIODIC_SS_COARSE * codes.SLICES
    else:
        coarse = np.arange(codes.TAPS) * codes.SLICES
        code = int(coarse[np.argmin(np.abs(2 * line.delay(coarse) - PERIODIC_TARGET * period))])
    two_d = 2 * line.delay(code)
    return code if period < two_d < 1.5 * period else None


def decisions_at(time, reference, output, vdd, period):
    """Detector output half a period after each rising reference edge, as 0 or 1."""
    edges = measure.edge_times(time, reference, vdd, "rise")
    edges = edges[edges + period / 2 <= time[-1]]
    if edges.size == 0:
        raise ValueError("no reference edge")
    return (np.interp(edges + period / 2, time, output) > vdd / 2).astype(int), edges


def aliased_errors(reference_edges, feedback_edges, period):
    """ckr rising minus the nearest ckfb rising, for each reference edge (within half a period)."""
    feedback = np.asarray(feedback_edges, dtype=float)
    if feedback.size == 0:
        raise ValueError("no feedback edge")
    errors = []
    for edge in reference_edges:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            raise ValueError(f"no feedback edge within half a period of {edge:.6g} s")
        errors.append(edge - nearest)
    return np.asarray(errors)


def periodic_check(setup, code, period, two_d, expected_lead, count=10):
    """COUNT reference cycles of the transistor core at a static code: the detector's
    decisions and the aliased phase error, against the model's expected lead.

    The run ends COUNT + 1 cycles after the first feedback edge, which comes about
    2·D after ck0 first falls, so every decision taken sees a real ckfb edge.
    """
    deck, start, stop = loop_bench.static_deck(setup, [code] * PERIODIC_HOLDS)
    first_feedback = loop_bench.CLOCK_DELAY + period / 2 + two_d + PERIODIC_MARGIN
    end = min(stop, first_feedback + (count + 1) * period)

    # The core gives no operating point at FF under KLU, so it starts from a supply
    # ramp as the loop bench's own loop deck does.
    edits = {
        "Vdd VDD 0 {vdd}": f"Vdd VDD 0 pwl(0 0 {loop_bench.POWER_RAMP} {{vdd}})",
        f"tran {loop_bench.TIME_STEP} {stop:.6g}": f"tran {loop_bench.TIME_STEP} {end:.6g} uic",
        "wrdata static.txt ": "wrdata static.txt v(lead) ",
    }
    for old, new in edits.items():
        if deck.count(old) != 1:
            raise spice.SimulationError(f"the core deck of benches/loop.py no longer holds '{old}' once")
        deck = deck.replace(old, new)
    folder = setup["dir"] / "periodic"
    spice.run(deck, folder, "static")
    time, signals = spice.read_wrdata(folder / "static.txt", stop=end)
    lead = signals[0]
    ckr = signals[1 + loop_bench.PROBES.index("xcore.ckr")]
    ckfb = signals[1 + loop_bench.PROBES.index("xcore.ckfb")]
    try:
        return periodic_decisions(time, ckr, ckfb, lead, setup["vdd"], period, expected_lead, count)
    except ValueError as error:
        raise spice.SimulationError(f"periodic run: {error}") from None


def periodic_decisions(time, ckr, ckfb, lead, vdd, period, expected_lead, count):
    """The last COUNT decisions taken after the first ckfb edge that the lines delivered,
    their aliased errors, and 1 where every decision equals EXPECTED_LEAD.

    ckfb comes up high with the supply, so its first real rising edge is the one
    after its first falling edge.
    """
    decided, edges = decisions_at(time, ckr, lead, vdd, period)
    falls = measure.edge_times(time, ckfb, vdd, "fall")
    feedback = measure.edge_times(time, ckfb, vdd, "rise")
    if falls.size:
        feedback = feedback[feedback > falls[0]]
    if feedback.size == 0:
        raise ValueError("no rising ckfb edge")
    fed = edges > feedback[0]
    if np.count_nonzero(fed) < count:
        raise ValueError(f"{np.count_nonzero(fed)} reference cycles after the first feedback edge, not {count}")
    decided, edges = decided[fed][-count:], edges[fed][-count:]
    errors = aliased_errors(edges, feedback, period)
    return {"decisions": decided, "errors": errors, "agrees": int(np.all(decided == expected_lead))}


# DETECTOR

def side_points(results, flip, settled, near, reach):
    """Offsets from the flip and resolution delays of the runs that resolved to SETTLED
    from NEAR to REACH off FLIP, nearest last."""
    points = []
    for lead, result in results.items():
        offset = abs(lead - flip)
        if result.get("decision") == settled and settled in result.get("resolve", {}) and near <= offset <= reach:
            points.append((offset, result["resolve"][settled]))
    points.sort(reverse=True)
    return [offset for offset, _ in points], [delay for _, delay in points]


def detector_figures(setup):
    """Offset (ck0 rising minus ck180 falling at the flip), window and latch time constant,
    from the detector decks of benches/detector.py.

    The time constant is fitted to the flip search's own runs near the flip, one side
    at a time, and a side with fewer than three of them gets runs of its own.
    """
    results = {}
    count = iter(range(100))

    def decide(lead, name=None):
        result = detector_runs.detector_run(setup, lead, name or f"pd{next(count):02d}")
        results[lead] = result
        return result

    low, high, at_low, at_high = detector_runs.flip_search(decide, -FLIP_SPAN, FLIP_SPAN, FLIP_STEPS)
    figures = {
        "pd_offset_ck_ps": (at_low["offset_ck"] + at_high["offset_ck"]) / 2 * 1e12,
        "pd_offset_ps": (at_low["offset"] + at_high["offset"]) / 2 * 1e12,
        "pd_window_ps": (high - low) * 1e12,
    }
    flip = (low + high) / 2
    for sign, settled, side in ((1, 1, "lead"), (-1, 0, "lag")):
        offsets, delays = side_points(results, flip, settled, TAU_NEAR, TAU_REACH)
        if len(offsets) < 3:
            for index, offset in enumerate(TAU_OFFSETS):
                decide(flip + sign * offset, f"tau_{side}{index}")
            offsets, delays = side_points(results, flip, settled, TAU_NEAR, TAU_REACH)
        try:
            figures[f"pd_tau_{side}_ps"] = detector_runs.regeneration_tau(offsets, delays) * 1e12
        except ValueError as error:
            raise spice.SimulationError(f"detector {side} side: {error}") from None
    figures["pd_tau_ps"] = max(figures["pd_tau_lead_ps"], figures["pd_tau_lag_ps"])
    figures["pd_runs"] = len(results)
    return figures


# MODEL PREDICTIONS

def lock_within(line, detector, period, code):
    """True when 2·D at CODE lies within one coarse step of the lock point 2·D = T/2 - offset."""
    return abs(2 * line.delay(code) + detector.offset - period / 2) <= line.coarse_step()


def cold_lock_figure(line, detector, period):
    """Cycles from reset release to `lock`, and the reason where it is not counted."""
    trace = model.cold_lock(line, detector, period, COLD_CYCLES)
    cycles = trace.lock_cycles()
    if cycles is None:
        flagged = ", out of range (oor set)" if trace.oor[-1] else ""
        return NOT_COUNTED, f"no lock in {COLD_CYCLES * 4} input cycles{flagged}", trace
    index = int(np.flatnonzero(trace.lock == 1)[0])
    final = trace.code[-1]
    if not lock_within(line, detector, period, final):
        return NOT_COUNTED, (f"lock set at cycle {cycles} but the loop settles at code {final}, "
                             f"2·D = {2 * line.delay(final) * 1e12:.1f} ps, over a coarse step from T/2"), trace
    if not lock_within(line, detector, period, trace.code[index]):
        return NOT_COUNTED, f"lock set at code {trace.code[index]}, over a coarse step from T/2", trace
    return cycles, "", trace


def limit_cycle(cycles, code_series):
    """Span in codes and period in input cycles of a settled code sequence.

    The period is twice the mean time between reversals, taken from the first
    step to the last, so a sequence with no reversal fails.
    """
    cycles = np.asarray(cycles, dtype=float)
    code_series = np.asarray(code_series, dtype=float)
    if cycles.shape != code_series.shape or cycles.size < 3 or np.any(np.diff(cycles) <= 0):
        raise ValueError("a limit cycle needs rising cycle counts, one per code")
    span, reversals = measure.limit_cycle(code_series)
    moves = np.flatnonzero(np.diff(code_series))
    if reversals == 0:
        raise ValueError("the code sequence never reverses")
    return span, 2 * (cycles[moves[-1] + 1] - cycles[moves[0] + 1]) / reversals


def relock_figure(line_before, line_after, detector, period):
    """Worst cycles from standby release to `lock` over ENTRY_PHASES standby entries, with
    the line locked on LINE_BEFORE and waking on LINE_AFTER."""
    worst = 0
    for phase in range(ENTRY_PHASES):
        controller = model.Controller()
        warm = model.run_loop(controller, line_before, detector, period, COLD_CYCLES)
        if warm.lock_cycles() is None:
            return NOT_COUNTED, "no cold lock before standby"
        model.run_loop(controller, line_before, detector, period, SETTLE_CYCLES + phase)
        if not controller.lock:
            return NOT_COUNTED, "lock lost before standby"
        standby = {row: model.Inputs(standby=1) for row in range(STANDBY_CYCLES)}
        model.run_loop(controller, line_after, detector, period, STANDBY_CYCLES, standby)
        if controller.state != model.STANDBY:
            return NOT_COUNTED, "standby not reached"
        trace = model.run_loop(controller, line_after, detector, period, RELOCK_CYCLES)
        cycles = trace.lock_cycles()
        if cycles is None:
            return NOT_COUNTED, f"no lock within {RELOCK_CYCLES * 4} input cycles of the release"
        index = int(np.flatnonzero(trace.lock == 1)[0])
        if not lock_within(line_after, detector, period, trace.code[index]):
            return NOT_COUNTED, f"lock set at code {trace.code[index]}, over a coarse step from T/2"
        worst = max(worst, cycles)
    return worst, ""


def relock_worst(line, other, detector, period):
    """The worse relock of the two orders: locked on LINE and woken on OTHER, and back."""
    results = [relock_figure(before, after, detector, period) for before, after in ((line, other), (other, line))]
    cycles = max(result[0] for result in results)
    return cycles, "; ".join(result[1] for result in results if result[1])


# MAIN

def main():
    setup = spice.corner()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}
    notes = []
    coarse_codes = [step * codes.SLICES for step in COARSE_STEPS]
    coarse_ready = threading.Event()
    shared = {}

    def detector_then_periodic():
        found = detector_figures(setup)
        coarse_ready.wait()
        if "line" not in shared:
            return found, None
        detector = model.Detector(found["pd_offset_ck_ps"] * 1e-12 + shared["duty"], found["pd_window_ps"] * 1e-12)
        code = periodic_code(shared["line"], FAST_PERIOD, setup["name"])
        if code is None:
            return found, None
        two_d = 2 * shared["line"].delay(code)
        expected = detector.lead(two_d, FAST_PERIOD)
        error = float(detector.phase_error(two_d, FAST_PERIOD))
        return found, (code, expected, error, periodic_check(setup, code, FAST_PERIOD, two_d, expected))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        second = pool.submit(detector_then_periodic)
        try:
            # COARSE TABLE
            coarse = static_sweep(setup, coarse_codes, coarse_bounds(coarse_codes), "coarse")
            rough = model.Line(coarse_codes, coarse["fall"])
            shared["line"], shared["duty"] = rough, coarse["duty"]
        finally:
            coarse_ready.set()

        # FINE TABLES AND SUPPLY STEPS
        windows = {name: fine_window(rough, period, coarse["duty"]) for name, period in PERIODS.items()}
        reached = [name for name in PERIODS if windows[name][0] is not None]
        fine_codes = [code for name in reached for code in windows[name][0] if code not in coarse_codes]
        supply_code = int(round(windows[reached[-1]][1])) if reached else codes.TOP
        sweep = fine_codes + [supply_code, supply_code]
        offsets = [0.0] * len(fine_codes) + [SUPPLY_STEP, -SUPPLY_STEP]
        fine = static_sweep(setup, sweep, [FINE_BOUND * rough.delay(code) for code in sweep], "fine", None, offsets)

        # OTHER TEMPERATURE
        temp = other_temperature(setup["temp"])
        drift_codes = sorted({int(round(windows[name][1])) for name in reached}) or [codes.TOP]
        hot = static_sweep(setup, drift_codes, [FINE_BOUND * 1.3 * rough.delay(code) for code in drift_codes], "temperature", temp)
        found, periodic = second.result()

    # LINE TABLE
    count = len(fine_codes)
    table = dict(zip(coarse_codes, coarse["fall"]))
    table.update(dict(zip(fine_codes, fine["fall"][:count])))
    ordered = sorted(table)
    line = model.Line(ordered, [table[code] for code in ordered])
    duty = float(np.mean([coarse["duty"], fine["duty"]]))
    detector = model.Detector(found["pd_offset_ck_ps"] * 1e-12 + duty, found["pd_window_ps"] * 1e-12, seed=setup["seed"])
    figures.update(found)
    figures["ck0_high_time_error_ps"] = duty * 1e12
    figures["detector_offset_ps"] = detector.offset * 1e12
    figures["dmin_ps"] = line.delay(0) * 1e12
    figures["coarse_step_ps"] = line.coarse_step() * 1e12
    for name, period in PERIODS.items():
        lock = line.lock_code(period, detector.offset)
        if lock is None:
            notes.append(f"the line does not reach a quarter period at {name}")
        else:
            figures[f"lock_code_{name}"] = lock
    with open(setup["dir"] / "model_line.csv", "w") as handle:
        handle.write("run,code,fall_ps\n")
        for code in ordered:
            handle.write(f"{'fine' if code in fine_codes else 'coarse'},{code},{table[code] * 1e12:.3f}\n")

    # DRIFT
    path = dict(zip(sweep[:count], fine["path"][:count]))
    path.update(dict(zip(coarse_codes, coarse["path"])))
    if supply_code not in path:
        raise spice.SimulationError(f"no nominal path delay at code {supply_code}")
    path_high, path_low = fine["path"][count:]
    line_high, line_low = fine["fall"][count:]
    path_sensitivity = (path_high - path_low) / (2 * SUPPLY_STEP)
    temp_change = temp - setup["temp"]
    sens = model.sensitivity(drift_codes, line.delay(drift_codes), hot["fall"], temp_change)
    other = model.drifted(line, sens, temp_change)
    figures["other_temp_c"] = temp
    for code, per_kelvin in zip(drift_codes, sens.per_kelvin):
        figures[f"drift_ppm_per_k_code{code}"] = per_kelvin * 1e6
    figures["line_supply_ps_per_mv"] = (line_high - line_low) / (2 * SUPPLY_STEP) * 1e12 / 1e3
    figures["path_delay_ps"] = path[supply_code] * 1e12
    figures["path_supply_ps_per_mv"] = path_sensitivity * 1e12 / 1e3
    figures["supply_jitter_pp_ps"] = model.supply_jitter_pp(path_sensitivity, SUPPLY_RIPPLE_PP, SUPPLY_RIPPLE_FREQ, path[supply_code]) * 1e12

    # COLD LOCK, LIMIT CYCLE, RELOCK
    for name, period in PERIODS.items():
        cycles, reason, trace = cold_lock_figure(line, detector, period)
        figures[f"cold_lock_cycles_{name}"] = cycles
        if reason:
            notes.append(f"cold lock at {name}: {reason}")
        lock = line.lock_code(period, detector.offset)
        if cycles != NOT_COUNTED and lock is not None:
            span, cycle_period = limit_cycle(trace.cycles[-LIMIT_WINDOW:], trace.code[-LIMIT_WINDOW:])
            step = line.delay(int(np.ceil(lock))) - line.delay(int(np.floor(lock)))
            figures[f"limit_cycle_span_steps_{name}"] = span
            figures[f"limit_cycle_span_ps_{name}"] = span * step * 1e12
            figures[f"limit_cycle_period_cycles_{name}"] = cycle_period
        worst, reason = relock_worst(line, other, detector, period)
        figures[f"relock_cycles_{name}"] = worst
        if reason:
            notes.append(f"relock at {name}: {reason}")
        drifted_lock = other.lock_code(period, detector.offset)
        if lock is not None and drifted_lock is not None:
            figures[f"relock_drift_steps_{name}"] = drifted_lock - lock

    # INPUT JITTER TRANSFER AT 3.2 GHZ
    if line.lock_code(FAST_PERIOD, detector.offset) is not None:
        for frequency in TRANSFER_FREQUENCIES:
            figures[f"jitter_transfer_{frequency / 1e6:g}mhz"] = model.jitter_transfer(
                line, detector, FAST_PERIOD, frequency, TRANSFER_AMPLITUDE)

    # PERIODIC DETECTOR
    if periodic is None:
        notes.append("periodic check: the line has no code with T < 2·D < 3T/2 at 3.2 GHz, so it fails")
        figures["periodic_sign_agrees"] = 0
    else:
        code, expected, error, check = periodic
        figures["periodic_code"] = code
        figures["periodic_model_lead"] = expected
        figures["periodic_model_error_ps"] = error * 1e12
        figures["periodic_core_error_ps"] = float(np.mean(check["errors"])) * 1e12
        figures["periodic_core_lead_ones"] = int(np.sum(check["decisions"]))
        figures["periodic_sign_agrees"] = check["agrees"]

    # PARAMETERS
    for name, value in (("n_bw", 4), ("wake_count", 32), ("lol_count", 8)):
        figures[f"param_{name}"] = value

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = (finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime)
    for note in notes:
        print(f"model bench: {note}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
