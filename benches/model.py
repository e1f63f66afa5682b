import copy
import os
import pathlib
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from functools import partial

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import benches, codes, constraints, measure, model, mtbf, noise, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


line_bench = benches.load("line")
loop_bench = benches.load("loop")
detector_runs = benches.load("detector")
flop_runs = benches.load("flop")

FAST_PERIOD = 312.5e-12
SLOW_PERIOD = 625e-12
PERIODS = {"3g2": FAST_PERIOD, "1g6": SLOW_PERIOD}
CLOCK_EDGE = 20e-12
SOURCE_OHMS = 50
WORKERS = 2  # beside the line runs: the detector and periodic runs, the flop, temperature and jitter runs

# STATIC SWEEPS
HIGH_TIME = 60e-12  # every edge crosses the line on its own; 40 ps shrank to a runt at code 184 at SS with doubled wires
SOURCE_TO_LINE = 35e-12
SETTLE = 10e-12
CODE_LEAD = 30e-12
BOUND_BASE = 45e-12
BOUND_SLOPE = 2.0e-12  # per code; the SS line takes about 1.85 ps a code with doubled wire loads
FINE_BOUND = 1.1
FINE_REACH = 3  # fine codes each side of a lock code; the relock drift is interpolated beyond
WARM_CYCLES = 0  # each deck starts from its operating point, and a first falling edge there is within 3 fs of a later one
LEAD_IN = 20e-12  # from the operating point to the first source edge
STAGE_BOUND = 80e-12  # inbuf and outbuf each take about 31 ps at SS
# The search also probes c = 11, which the table interpolates from c = 7 and 15: on the
# line bench's whole coarse sweeps it sits on that straight line within 0.01 ps.
COARSE_STEPS = (0, 1, 2, 3, 7, 15, 23)  # the search's probes and both chains' first taps
SUPPLY_STEP = 0.010
TEMP_CHANGE = 40.0
TEMP_MIDDLE = (-40 + 125) / 2
SETTLE_GMIN_FACTOR = 100
SWEEP_RELTOL = "1e-3"  # 1e-4 took 6% more CPU and moved no edge of the fine run by over 3 fs

# DETECTOR
FLIP_SPAN = 8e-12  # data lead at the source; the flip sat at +4.0 ps at SS
FLIP_STEPS = 9  # brackets the flip within 31 fs
FLIP_NEAR = 3e-12  # the flip sat at +2.8 to +4.0 ps at the corners
FLIP_DEPTH = 3  # halvings to the 2 ps bracket that the search tries first
TAU_NEAR = 50e-15  # runs from TAU_NEAR to TAU_REACH off the flip enter the time-constant fit:
TAU_REACH = 400e-15  # nearer, the bracket's own width skews the offset, farther, the latch is not regenerating
WINDOW_LEAD = 25e-12  # data lead either side of the flip at which d_lead is taken for lead's input window
TAU_OFFSETS = (300e-15, 150e-15, 75e-15)  # extra runs for a side with fewer than three such runs

# PERIODIC DETECTOR ON TRANSISTORS
PERIODIC_SS_COARSE = 12
PERIODIC_HOLDS = 3  # static segments of five input cycles, cut short after ten decisions
PERIODIC_MARGIN = 60e-12  # inbuf, inv_fb and the detector's own delay
PERIODIC_TARGET = 1.25  # 2·D in periods, midway between T and 3T/2

# DETECTOR AT 45% INPUT DUTY ON TRANSISTORS
DUTY_CHECK = 0.45
DUTY_CHECK_CYCLES = 10
DUTY_CHECK_STEP = 10e-15  # the check's period is rounded to this, so that the deck carries it exactly

# RANDOM JITTER
KICK_CHARGE = 20e-18  # 10 aC gave the same sensitivities within 4%
KICK_WIDTH = 6e-12  # base of the triangular current pulse, three time steps at KICK_STEP
KICK_LEAD = 0.25  # kick centre ahead of the node's mid-rail crossing, in 10-90% times
KICK_WARM = 1
KICK_REFERENCE_EVERY = 8
KICK_REFERENCES = 2  # per run; the unkicked edges of a run agree within 0.02 fs
KICK_RUNS = 1  # a second run found no worker free beside the periodic and fine runs, and repeated the warm cycle
KICK_CHARGE_SPREAD = 0.3  # largest part of the charge that a run's time points may miss or add
KICK_RELTOL = "1e-4"  # the kicks are read as differences of edges of one run
KICK_STEP = "2p"  # coarser than the sweeps' 1p, since only differences between edges of one run are read
KICK_FALLBACK_STEP = "1p"
PATH_MARGIN = 2 * STAGE_BOUND
NOISE_SWEEP = "dec 5 1e3 1e10"
SLOWEST_N_BW = 15  # largest N_bw register value, so the slowest correction rate
BIAS_FILTER = ("1e9", "1")  # ohms and farads that keep a bias copy's noise off the gate under test
CHAIN_GATE = "nand2_s6"  # every nand2 of the lines' chains
CHAIN_OUTPUTS = {"e": "xa.ye0", "o": "xa.odd"}  # where each chain drives the interpolator
OPPOSITE = {"q": "p", "y": "w"}  # chain nodes that take the kick of the node before them on the other edge
EDGES = ("rise", "fall")
JITTER_BLOCKS = ("inbuf", "line", "outbuf")
JITTER_SOURCES = ("thermal", "flicker")

# MTBF
# DFFHQNx1 and DFFLQNx1 in the kit's slow liberty (asap7sc7p5t_SEQ_RVT_SS, 0.63 V, 100 C)
# need at most 27 ps of set-up for input slews up to 40 ps. That bound serves at every corner.
FLOP_SETUP = 30e-12
LEAD_BUFFER = 45e-12  # BUFx2 on lead in the same liberty, loads up to 2.88 fF
MTBF_FLOOR = 10  # log10 years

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
TRANSFER_AMPLITUDES = (5e-12, 20e-12)  # the bare jitter_transfer names take the first
DUTY_CYCLES = (0.45, 0.5, 0.55)
DUTY_LIMITS = (0.45, 0.55)  # the supported input duty
DUTY_RATE_LOW = 1.6e9
DUTY_RATE_STEP = 10e6
DUTY_RATES = 161  # 1.6 to 3.2 GHz
DUTY_NO_LOCK = COLD_CYCLES * model.INPUT_CYCLES_PER_CONTROL  # input cycles given to a run that parks or never locks
MTBF_DUTIES = (0.5, 0.45)  # the first flop samples lead when ck0 falls, so the lower duty leaves less time


# DECK

def nodesets(levels):
    lines = []
    items = list(levels.items())
    for index in range(0, len(items), 8):
        lines.append(".nodeset " + " ".join(f"v({net})={level}" for net, level in items[index:index + 8]))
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


def line_deck(setup, clock, changes, stop, name, temp=None, supply=None, klu=False, extra=(), probes=None, step="1p",
              settle=False, reltol=SWEEP_RELTOL):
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
    # point does not converge at SS and FF otherwise. Where the settling run has
    # written its node voltages, they take over, and the operating point needs a few
    # iterations in place of about a thousand.
    first = changes[0][1].bits()
    seeds = {"en": 1, "ck_in": 0, "xinbuf.b1": 1, "xinbuf.b2": 0, "xinbuf.b3": 1, "ck0": 0, "ckr": 0,
             "ck90": 0, "xout.mid": 1, "ck_out": 0, "ckfb_copy": 1, "lead_copy": 0, "leadb_copy": 1}
    for port in ports:
        seeds[port] = seeds[f"{port}_src"] = first[port]
    seeds.update(line_bench.idle_levels("xa", first))
    levels = {net: "{vdd}" if level else "0" for net, level in seeds.items()}
    if setup.get("settled"):
        levels.update({net: f"{value:.6g}" for net, value in
                       line_bench.settled_values(setup["settled"], first, setup["settled"]["voltages"], ports).items()})
    held = codes.enable_levels("xa")
    lines += nodesets({net: level for net, level in levels.items() if net not in held})
    lines += codes.enable_conditions(["xa"])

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
    ] + list(extra) + [f".options method=trap reltol={reltol}" + (" klu" if klu else "")]
    if settle:
        # The settling run reaches its operating point by gmin stepping. A gmin factor of
        # 100 took 847 iterations at TT against 1,113 with the default, to voltages within 1 uV.
        lines[-1] += f" gminfactor={SETTLE_GMIN_FACTOR}"
        lines += [".control", "op", "rusage all", f"wrnodev {name}.ic"]
    else:
        lines += [f".tran {step} {stop:.6e}", ".control", "run", "rusage all",
                  f"wrdata {name}.dat " + " ".join(f"v({net})" for net in (probes or ("ck_in", "ck0", "ck90", "ck_out")))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# STATIC SWEEP

def settle_line(setup, name="settle"):
    """Node voltages of the line deck at its operating point, at the line bench's
    settling code, which holds each kind of select at both levels, so that every
    later deck finds a counterpart for each of its nets."""
    changes = [(0.0, codes.setting(line_bench.SETTLE_CODE))]
    stop = 1e-9
    clock = [(0.0, 0.0), (stop, 0.0)]
    folder = setup["dir"] / name
    try:
        log = spice.run(line_deck(setup, clock, changes, stop, name, settle=True), folder, name)
    except spice.SimulationError:
        written = folder / f"{name}.log"
        if not written.is_file() or "operating point could not" not in written.read_text(errors="replace"):
            raise
        print(f"model bench: run {name} found no operating point with the default solver, repeated under KLU")
        log = spice.run(line_deck(setup, clock, changes, stop, name, klu=True, settle=True), folder, name)
    seconds = spice.cpu_seconds(log)
    print(f"model bench: run {name} took {seconds if seconds is not None else 'unknown'} s of CPU")
    return {"voltages": line_bench.read_settled(folder / f"{name}.ic"), "bits": changes[0][1].bits()}


def sweep_plan(sweep, bounds, supply_offsets=None):
    """Rising edges, stop time and code changes of a static sweep, one cycle per code."""
    start = LEAD_IN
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


def enabled_feedback(period, two_d, duty=0.5):
    """Time after which every ckfb edge comes from a source pulse that both lines pass.
    From the supply ramp the lines' enable flops may rest either way, so line A may drop
    pulses until two falling edges have loaded its flops, and line B until two of line A's
    pulses have loaded its own. Source pulse n feeds back about 2·D after it falls, and
    the time lies half a period before the feedback of pulse 2 * ENABLE_CYCLES."""
    return loop_bench.CLOCK_DELAY + (2 * loop_bench.ENABLE_CYCLES + duty) * period + two_d - period / 2


def periodic_end(period, two_d, count, duty=0.5):
    """End of the periodic run: half a period after the COUNT-th ckr edge that follows
    the first counted feedback edge, which comes about 2·D after ck0 falls in the first
    pulse that both lines pass, DUTY·T after it rose. Both ckr and ckfb come at most
    PERIODIC_MARGIN after the source edges that cause them."""
    first_feedback = enabled_feedback(period, two_d, duty) + period / 2 + PERIODIC_MARGIN
    first_source = loop_bench.CLOCK_DELAY + np.ceil((first_feedback - loop_bench.CLOCK_DELAY) / period) * period
    return first_source + (count - 0.5) * period + loop_bench.EDGE / 2 + PERIODIC_MARGIN


def periodic_check(setup, code, period, two_d, expected_lead, count=10):
    """COUNT reference cycles of the transistor core at a static code: the detector's
    decisions and the aliased phase error, against the model's expected lead."""
    deck, start, stop = loop_bench.static_deck(setup, [code] * PERIODIC_HOLDS)
    # The deck prints the stop time to six digits, and the read-back check compares against it.
    end = float(f"{min(stop, periodic_end(period, two_d, count)):.6g}")

    # The core gives no operating point at FF under KLU, so it starts from a supply
    # ramp as the loop bench's own loop deck does.
    decisions, _ = reference_cycles(setup, deck, stop, end, {}, "periodic", period, expected_lead, count,
                                    enabled_feedback(period, two_d))
    return decisions


def reference_cycles(setup, deck, stop, end, edits, name, period, expected_lead, count, since):
    """Run a core deck of the loop bench from a supply ramp to END with lead probed, with
    EDITS made as well, and read COUNT of its detector's decisions after the first feedback
    edge past SINCE, as periodic_decisions does. Returns them and the run's log."""
    edits = {
        "Vdd VDD 0 {vdd}": f"Vdd VDD 0 pwl(0 0 {loop_bench.POWER_RAMP} {{vdd}})",
        f"tran {loop_bench.TIME_STEP} {stop:.6g}": f"tran {loop_bench.TIME_STEP} {end:.6g} uic",
        "wrdata static.txt ": "wrdata static.txt v(lead) ",
        **edits,
    }
    for old, new in edits.items():
        if deck.count(old) != 1:
            raise spice.SimulationError(f"the core deck of benches/loop.py no longer holds '{old}' once")
        deck = deck.replace(old, new)
    folder = setup["dir"] / name
    log = spice.run(deck, folder, "static")
    time, signals = spice.read_wrdata(folder / "static.txt", stop=end)
    ckr = signals[1 + loop_bench.PROBES.index("xcore.ckr")]
    ckfb = signals[1 + loop_bench.PROBES.index("xcore.ckfb")]
    try:
        return periodic_decisions(time, ckr, ckfb, signals[0], setup["vdd"], period, expected_lead, count, since), log
    except ValueError as error:
        raise spice.SimulationError(f"{name} run: {error}") from None


def periodic_decisions(time, ckr, ckfb, lead, vdd, period, expected_lead, count, since=0.0):
    """The first COUNT decisions taken after the first ckfb edge past SINCE that the lines
    delivered, their aliased errors, and 1 where every decision equals EXPECTED_LEAD.

    ckfb comes up high with the supply, so its first real rising edge is the one
    after its first falling edge.
    """
    decided, edges = decisions_at(time, ckr, lead, vdd, period)
    falls = measure.edge_times(time, ckfb, vdd, "fall")
    feedback = measure.edge_times(time, ckfb, vdd, "rise")
    if falls.size:
        feedback = feedback[feedback > falls[0]]
    feedback = feedback[feedback > since]
    if feedback.size == 0:
        raise ValueError("no rising ckfb edge")
    fed = edges > feedback[0]
    if np.count_nonzero(fed) < count:
        raise ValueError(f"{np.count_nonzero(fed)} reference cycles after the first feedback edge, not {count}")
    decided, edges = decided[fed][:count], edges[fed][:count]
    errors = aliased_errors(edges, feedback, period)
    return {"decisions": decided, "errors": errors, "agrees": int(np.all(decided == expected_lead))}


# DETECTOR AT 45% INPUT DUTY

def bench_detector(found, high_error, seed=1):
    """The model's detector from the bench's detector runs, with ck0's high-time error
    HIGH_ERROR (s) in its offset."""
    return model.Detector(found["pd_offset_ck_ps"] * 1e-12 + high_error, found["pd_window_ps"] * 1e-12, seed=seed)


def rising_line(table_codes, rise, high_error):
    """The lines' rising delays as the model's detector takes them. The model gives both
    of ck180's edges the detector's offset, which holds ck0's high-time error for the
    falling edge alone, so half of that error comes off each line's rising delay."""
    return model.Line(table_codes, np.asarray(rise, dtype=float) - high_error / 2)


def half_window_lead(two_d, period, duty, offset):
    """Decision of a detector that takes duty as an offset of a T/2-wide window, as the
    model's phase error reads it alone: "too long" (0) while 2·D_f + offset lies in
    ((1 - DUTY)·T, (1.5 - DUTY)·T) modulo T."""
    return int(model.Detector(offset).phase_error(two_d, period, duty) > 0)


def duty_check_point(line, rise, detector, candidates, duty=DUTY_CHECK):
    """Code and period of the transistor check at DUTY, and the model's and the T/2
    window's reads there; None where no code fits.

    Of CANDIDATES, the code is the one with the shortest period within the range at
    which the model's detector reads "too short" and the T/2 window "too long". Its
    period puts ck180's rising edge as far past ck0's (2·D_r + offset - T) as the
    window's far end lies past ck180's falling edge ((1.5 - DUTY)·T - 2·D_f - offset).
    """
    best = None
    for code in candidates:
        two_d, two_d_rise = 2 * line.delay(code), 2 * rise.delay(code)
        period = (two_d + two_d_rise + 2 * detector.offset) / (2.5 - duty)
        period = round(period / DUTY_CHECK_STEP) * DUTY_CHECK_STEP
        if not FAST_PERIOD <= period <= SLOW_PERIOD or (best and best[1] <= period):
            continue
        reader = model.Detector(detector.offset, detector.window, detector.seed)
        reads = (reader.lead(two_d, period, duty, two_d_rise), half_window_lead(two_d, period, duty, detector.offset))
        if reads == (1, 0):
            best = (int(code), period) + reads
    return best


def duty_check(setup, code, period, two_d, expected_lead, duty=DUTY_CHECK, count=DUTY_CHECK_CYCLES):
    """COUNT reference cycles of the transistor core at CODE, its input at DUTY and
    PERIOD through the loop bench's source resistor and edges: the detector's
    decisions and aliased errors, as periodic_decisions reads them."""
    deck, _, stop = loop_bench.probe_deck(setup, [code])
    # The run holds a spare cycle: from the supply ramp ckfb came up low at TT, and
    # periodic_decisions counts its first rise only after its first fall.
    end = float(f"{periodic_end(period, two_d, count + 1, duty):.6g}")
    edge, delay = loop_bench.EDGE, loop_bench.CLOCK_DELAY
    clock = f"pulse(0 {{vdd}} {delay} {edge} {edge} {loop_bench.PERIOD / 2 - edge} {loop_bench.PERIOD})"
    # Its core, as the periodic run's, starts from a supply ramp, since at code 120 at SS it
    # gives no operating point under KLU.
    clock_edit = {clock: f"pulse(0 {{vdd}} {delay} {edge} {edge} {duty * period - edge:.9g} {period:.9g})"}
    decisions, log = reference_cycles(setup, deck, stop, end, clock_edit, "duty", period, expected_lead, count,
                                      enabled_feedback(period, two_d, duty))
    seconds = spice.cpu_seconds(log)
    print(f"model bench: run duty took {seconds if seconds is not None else 'unknown'} s of CPU")
    return decisions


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
    from the detector decks of benches/detector.py, and the (intercept, tau) fit of
    each side for the MTBF.

    The time constant is fitted to the flip search's own runs near the flip, one side
    at a time, and a side with fewer than three of them gets runs of its own.
    """
    results = {}
    count = iter(range(100))
    start = detector_runs.shared_start(setup)

    def decide(lead, name=None):
        if lead not in results:
            results[lead] = detector_runs.detector_run(setup, lead, name or f"pd{next(count):02d}", start)
        return results[lead]

    sides = []
    low, high, at_low, at_high = detector_runs.flip_search(decide, -FLIP_SPAN, FLIP_SPAN, FLIP_STEPS, FLIP_NEAR, FLIP_DEPTH)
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
            tau, intercept = detector_runs.regeneration_fit(offsets, delays)
        except ValueError as error:
            raise spice.SimulationError(f"detector {side} side: {error}") from None
        figures[f"pd_tau_{side}_ps"] = tau * 1e12
        sides.append({"fit": (intercept, tau), "anchor": (offsets[-1], delays[-1])})
    figures["pd_tau_ps"] = max(figures["pd_tau_lead_ps"], figures["pd_tau_lag_ps"])
    figures["pd_runs"] = len(results)

    # d_lead, ck0 rising to lead at the controller, for lead's input window
    for sign, settled, edge in ((1, 1, "rise"), (-1, 0, "fall")):
        result = detector_runs.detector_run(setup, flip + sign * WINDOW_LEAD, f"window_{edge}", start)
        if result["decision"] != settled or settled not in result["lead_delay"]:
            raise spice.SimulationError(f"detector {sign * WINDOW_LEAD * 1e12:+.0f} ps from the flip gave no lead {edge}")
        figures[f"d_lead_{edge}_ps"] = result["lead_delay"][settled] * 1e12
    try:
        window = constraints.lead_window_ps()
        figures["d_lead_margin_ps"] = constraints.margin_ps(window["d_lead_min"], window["d_lead_max"],
                                                            [figures["d_lead_rise_ps"], figures["d_lead_fall_ps"]])
    except constraints.ConstraintError as error:
        raise spice.SimulationError(f"lead window: {error}") from None
    return figures, sides


# RANDOM JITTER

def jitter_nodes(code, idle=False):
    """The nodes that carry an edge from ck_in to ck_out at CODE, one entry for each kind
    of stage and direction, with the number of such nodes in the path.

    Each entry is (label, net, count, kind, block). Below a chain's entry every stage
    is four nand2 gates driven on pin A, where p and q carry the stage capacitor and w
    and y do not, and chain O's offa carries the same capacitor as p. Consecutive nodes
    switch in opposite directions. p, offa and w switch with the kicked p and w, while q
    and the inner y nodes switch the other way and take the kick of p or w on the other
    ck_in edge (OPPOSITE). ye0 and odd drive the interpolator and are kicked on their
    own. A chain with no interpolator weight moves no output edge and is left out,
    unless IDLE is set: its entry is still selected, so it carries the edge as far as
    its own output.
    """
    current = codes.setting(code)
    nodes = [
        ("inbuf_b1", "xinbuf.b1", 1, "inv_s4", "inbuf"),
        ("inbuf_b2", "xinbuf.b2", 1, "inv_s8", "inbuf"),
        ("inbuf_b3", "xinbuf.b3", 1, "inv_s16", "inbuf"),
        ("inbuf_out", "ck0", 1, "inv_s16_pair", "inbuf"),
    ]
    for chain, tap, weight in (("e", current.tap_e, current.weight_e()), ("o", current.tap_o, current.weight_o())):
        if not weight and not idle:
            continue
        j = tap // 2
        nodes += [(f"{chain}_entry", f"xa.a{chain}{j}", 1, "nand3_a", "line"),
                  (f"{chain}_entry_y", f"xa.y{chain}{j}", 1, "nand2_b", "line")]
        inner = j - 1 if chain == "e" else j
        if j:
            nodes += [(f"{chain}_p", f"xa.p{chain}{j}", j + (chain == "o"), "nand2_a", "line"),
                      (f"{chain}_q", f"xa.q{chain}{j}", j, "nand2_a", "line"),
                      (f"{chain}_w", f"xa.w{chain}{j}", j, "nand2_a", "line")]
        elif chain == "o":
            nodes.append(("o_offa", "xa.offa", 1, "nand2_a", "line"))
        if inner > 0:
            nodes.append((f"{chain}_y", f"xa.y{chain}{j - 1}", inner, "nand2_a", "line"))
        if chain == "e" and j:
            nodes.append(("e_end", "xa.ye0", 1, "nand2_a", "line"))
        if chain == "o":
            nodes.append(("o_odd", "xa.odd", 1, "nand2_a", "line"))
    nodes += [
        ("mix", "xa.mix", 1, "mix", "line"),
        ("line_out", "ck90", 1, "inv_s16", "line"),
        ("outbuf_mid", "xout.mid", 1, "inv_s4", "outbuf"),
        ("outbuf_out", "ck_out", 1, "inv_s16", "outbuf"),
    ]
    return nodes


def kicked_as(label):
    """The kicked label whose edges stand for LABEL, and True where they are taken on the other ck_in edge."""
    chain = chain_of(label)
    role = label[2:] if chain else None
    if role in OPPOSITE:
        return f"{chain}_{OPPOSITE[role]}", True
    return label, False


def other_edge(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def kick_groups(labels):
    """Labels kicked in one cycle: each node of chain E with one of chain O, since each
    chain is read at its own output and the other chain's kick moves it by less than 1%,
    and every other node alone.

    Chain O's nodes are paired one place on, so that the two chains' shifts in a cycle are
    not alike, which the fit of the interpolator's gains needs.
    """
    chains = {chain: [label for label in labels if chain_of(label) == chain] for chain in CHAIN_OUTPUTS}
    chains["o"] = chains["o"][1:] + chains["o"][:1]
    groups = [(label,) for label in labels if not chain_of(label)]
    for index in range(max(len(members) for members in chains.values())):
        groups.append(tuple(members[index] for members in chains.values() if index < len(members)))
    return groups


def kick_points(centre, charge):
    """Times and currents of one triangular pulse of CHARGE centred at CENTRE."""
    peak = 2 * charge / KICK_WIDTH
    return np.array([centre - KICK_WIDTH / 2, centre, centre + KICK_WIDTH / 2]), np.array([0.0, peak, 0.0])


def kick_source(net, centres, charge):
    """Triangular current pulses of CHARGE into NET, centred at CENTRES.

    The pulses are a behavioural source's function of time, because an independent
    source's corners become breakpoints, and those alone moved a kicked edge by up to
    0.1 ps against the unkicked ones at the same step settings. The table ends on a
    flat segment, since a behavioural pwl extends its last segment's slope beyond it.
    """
    points = [(0.0, 0.0)]
    for centre in sorted(centres):
        points += list(zip(*kick_points(centre, charge)))
    points.append((points[-1][0] + KICK_WIDTH, 0.0))
    pairs = ", ".join(f"{when:.6e}, {value:.6g}" for when, value in points)
    return f"Bkick_{net.replace('.', '_')} VSS {net} I = pwl(time, {pairs})"


def kick_plan(labels, warm=KICK_WARM, every=KICK_REFERENCE_EVERY, references=KICK_REFERENCES):
    """Label, or group of labels, kicked in each cycle, None for an unkicked one: WARM
    cycles first, then every EVERY-th cycle unkicked, and unkicked cycles at the end up
    to REFERENCES."""
    plan = [None] * warm
    pending = list(labels)
    while pending:
        plan.append(None if len(plan) % every == every - 1 else pending.pop(0))
    plan.append(None)
    while plan[warm:].count(None) < references:
        plan.append(None)
    return plan


def jitter_run(setup, code, plan, offsets, name, probes, line_delay):
    """One transient of the path at CODE at 3.2 GHz, under KLU, with kicks per PLAN.

    OFFSETS maps (label, edge) to the kick centre after the source edge, edge being
    "rise" or "fall" of ck_in. Returns the time, the probed waves, the source edges and
    the CPU seconds of the run and of a failed first attempt (None where unknown).
    """
    rises = kick_rises(plan)
    stop = rises[-1] + FAST_PERIOD / 2 + CLOCK_EDGE + line_delay + PATH_MARGIN
    clock = line_bench.clock_points(rises, FAST_PERIOD / 2, setup["vdd"], stop)
    centres = {}
    for (index, label, edge), (net, centre) in kick_centres(plan, offsets).items():
        centres.setdefault(net, []).append(centre)
    extra = ["* CHARGE KICKS"] + [kick_source(net, times, KICK_CHARGE) for net, times in centres.items()] + [""]
    folder = setup["dir"] / name

    # At 2 ps steps the kick run stopped on "timestep too small" at ck_in at FF with doubled
    # wire loads, so such a run is repeated at 1 ps.
    def deck(step):
        return line_deck(setup, clock, [(0.0, codes.setting(code))], stop, name, klu=True, extra=extra, probes=probes,
                         step=step, reltol=KICK_RELTOL)

    spent = []
    try:
        log = spice.run(deck(KICK_STEP), folder, name)
    except spice.SimulationError as error:
        written = folder / f"{name}.log"
        if not written.is_file() or "timestep too small" not in written.read_text(errors="replace").lower():
            raise
        print(f"model bench: run {name} stopped on a too small time step at {KICK_STEP}, repeated at {KICK_FALLBACK_STEP}")
        spent.append(getattr(error, "cpu_seconds", None))
        log = spice.run(deck(KICK_FALLBACK_STEP), folder, name)
    seconds = spice.cpu_seconds(log)
    print(f"model bench: run {name} took {seconds if seconds is not None else 'unknown'} s of CPU")
    spent.append(seconds)
    time, waves = spice.read_wrdata(folder / f"{name}.dat", stop=stop)
    return time, dict(zip(probes, waves)), rises, total_seconds(spent)


def kick_rises(plan):
    return LEAD_IN + FAST_PERIOD * np.arange(len(plan))


def kick_centres(plan, offsets):
    """Net and kick centre for every (cycle, label, edge) of PLAN, whose entries are
    groups of labels or None, from OFFSETS of (label, edge) to (net, offset)."""
    rises = kick_rises(plan)
    centres = {}
    for index, group in enumerate(plan):
        for label in group or ():
            for edge in EDGES:
                net, offset = offsets[(label, edge)]
                centres[(index, label, edge)] = (net, source_edges(rises[index:index + 1], edge)[0] + offset)
    return centres


def total_seconds(spent):
    """Sum of CPU seconds, or None where one of them is unknown."""
    return None if any(seconds is None for seconds in spent) else float(sum(spent))


def source_edges(rises, edge):
    """Mid-points of the clock source's edges (CLOCK_EDGE ramps)."""
    return rises + CLOCK_EDGE / 2 + (FAST_PERIOD / 2 if edge == "fall" else 0.0)


def edge_pairs(time, wave, sources, vdd, bound):
    """Time from each source edge to the crossing of WAVE that it causes, in order.

    The wave rests before the first source edge and crosses mid-rail once for every
    source edge, so the k-th crossing belongs to the k-th source edge even where the
    path delay exceeds the spacing of the source edges.
    """
    sources = np.asarray(sources, dtype=float)
    found = measure.crossings(time, wave, vdd / 2, "both", hysteresis=measure.EDGE_HYSTERESIS * vdd)
    found = found[found > sources[0]]
    if found.size != sources.size:
        raise ValueError(f"{found.size} crossings after the first source edge, {sources.size} expected")
    delays = found - sources
    if np.any(delays <= 0) or np.any(delays > bound):
        raise ValueError(f"a crossing falls outside 0 to {bound * 1e12:.0f} ps of its source edge")
    return delays


def all_source_edges(rises):
    return np.sort(np.concatenate([source_edges(rises, "rise"), source_edges(rises, "fall")]))


def node_timing(time, waves, nodes, rises, vdd, line_delay):
    """For every node and ck_in edge, the net, the kick centre after the source edge,
    the node's rail-to-rail time and its mid-rail crossing after the source edge, from
    an unkicked run of one cycle."""
    timing = {}
    sources = all_source_edges(rises[:1])
    for label, net, *_ in nodes:
        wave = waves[net]
        try:
            delays = edge_pairs(time, wave, sources, vdd, line_delay + PATH_MARGIN)
        except ValueError as error:
            raise spice.SimulationError(f"jitter pilot: {net}: {error}") from None
        for edge, source, delay in zip(("rise", "fall"), sources, delays):
            crossing = source + delay
            try:
                duration = noise.ramp_duration(time, wave, vdd, crossing - 40e-12, crossing + 40e-12)
            except noise.NoiseError as error:
                raise spice.SimulationError(f"jitter pilot: {net}: {error}") from None
            timing[(label, edge)] = (net, delay - KICK_LEAD * 0.8 * duration, duration, delay)
    return timing


def output_delays(time, ck_out, rises, vdd, line_delay):
    """Path delays of the ck_in rising and falling source edges to ck_out."""
    try:
        delays = edge_pairs(time, ck_out, all_source_edges(rises), vdd, line_delay + PATH_MARGIN)
    except ValueError as error:
        raise spice.SimulationError(f"jitter kicks: {error}") from None
    return {"rise": delays[0::2], "fall": delays[1::2]}


def noise_deck(setup, kinds, current, name):
    """Noise current into the output of each kind of stage, biased at the middle of its
    transition: input and output both held at the stage's own switching threshold,
    which a self-biased copy finds.

    The output is held by a 0 V source whose current a CCVS turns into a voltage, so
    the noise density at sense_KIND in V/sqrt(Hz) is the current density in A/sqrt(Hz).
    """
    gates = {
        "inv_s4": ["X{tag} {a} {y} VDD VSS inv_s4"],
        "inv_s8": ["X{tag} {a} {y} VDD VSS inv_s8"],
        "inv_s16": ["X{tag} {a} {y} VDD VSS inv_s16"],
        "inv_s16_pair": ["X{tag}a {a} {y} VDD VSS inv_s16", "X{tag}b {a} {y} VDD VSS inv_s16"],
        "nand3_a": ["X{tag} {a} VDD VDD {y} VDD VSS nand3_s4"],
        "nand2_a": ["X{tag} {a} VDD {y} VDD VSS " + CHAIN_GATE],
        "nand2_b": ["X{tag} VDD {a} {y} VDD VSS " + CHAIN_GATE],
    }
    mix = []
    for i, bit in enumerate(current.wsel):
        level_o, level_e = ("VDD", "VSS") if bit else ("VSS", "VDD")
        mix += [f"X{{tag}}o{i} {{a}} {level_o} {level_e} {{y}} VDD VSS tinv_s4",
                f"X{{tag}}e{i} {{a}} {level_e} {level_o} {{y}} VDD VSS tinv_s4"]
    gates["mix"] = mix
    resistance, capacitance = BIAS_FILTER
    lines = [
        f"* model bench, {name}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        "",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Vnoise_in noise_in 0 dc 0 ac 1",
        "Rnoise_in noise_in 0 1k",
    ]
    control = []
    for index, kind in enumerate(kinds):
        lines += ["", f"* {kind.upper()}"]
        lines += [gate.format(tag=f"self_{kind}", a=f"m_{kind}", y=f"m_{kind}") for gate in gates[kind]]
        lines += [
            f"Rbias_{kind} m_{kind} mf_{kind} {resistance}",
            f"Cbias_{kind} mf_{kind} 0 {capacitance}",
            f"Ein_{kind} a_{kind} 0 mf_{kind} 0 1",
            f"Eout_{kind} h_{kind} 0 mf_{kind} 0 1",
            f"Vhold_{kind} y_{kind} h_{kind} 0",
            f"Hsense_{kind} sense_{kind} 0 Vhold_{kind} 1",
        ]
        lines += [gate.format(tag=f"dut_{kind}", a=f"a_{kind}", y=f"y_{kind}") for gate in gates[kind]]
        # Each noise analysis makes a spectrum plot and a totals plot, in that order.
        control += [f"noise v(sense_{kind}) Vnoise_in {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata {name}_{kind}.dat onoise_spectrum"]
    control += ["op"] + [f"print v(m_{kind}) i(Vhold_{kind})" for kind in kinds]
    lines += ["", ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_noise(setup, kinds, current, name="noise"):
    """White level and flicker coefficient of each kind's noise current, and the run's CPU seconds."""
    folder = setup["dir"] / name
    log = spice.run(noise_deck(setup, kinds, current, name), folder, name)
    seconds = spice.cpu_seconds(log)
    print(f"model bench: run {name} took {seconds if seconds is not None else 'unknown'} s of CPU")
    levels = {}
    for kind in kinds:
        frequency, (density,) = spice.read_wrdata(folder / f"{name}_{kind}.dat")
        try:
            levels[kind] = noise.split_density(frequency, density)
        except noise.NoiseError as error:
            raise spice.SimulationError(f"noise of {kind}: {error}") from None
    return levels, seconds


def random_jitter(setup, code, line_delay, submit=None):
    """Kicks and noise levels at CODE at 3.2 GHz: each node's sensitivity at ck_out, a
    chain node's at its own chain's output instead, each node's transition time, each
    kind's noise current, the shifts of ck_out with those of both chain outputs for the
    interpolator's gains, and the CPU seconds of the runs. The kicks are shared among
    KICK_RUNS runs, which SUBMIT (a pool's submit, or Deferred) may start side by side."""
    submit = submit or Deferred
    nodes = jitter_nodes(code, idle=True)
    vdd = setup["vdd"]
    kicked = [(label, net) for label, net, *_ in nodes if not kicked_as(label)[1]]
    probes = ["ck_in", "ck_out"] + [net for _, net in kicked if net not in ("ck_in", "ck_out")]
    spent = []

    # PILOT
    time, waves, rises, seconds = jitter_run(setup, code, [None], {}, "jitter_pilot", probes, line_delay)
    spent.append(seconds)
    timing = node_timing(time, waves, kicked, rises, vdd, line_delay)

    # KICKS
    groups = kick_groups([label for label, _ in kicked])
    plans = [kick_plan(groups[index::KICK_RUNS]) for index in range(KICK_RUNS)]
    offsets = {key: (net, offset) for key, (net, offset, *_) in timing.items()}
    outputs = ["ck_out"] + list(CHAIN_OUTPUTS.values())
    tasks = [partial(jitter_run, setup, code, plan, offsets, f"jitter_kicks{index}", ["ck_in"] + outputs, line_delay)
             for index, plan in enumerate(plans)]
    started = [submit(task) for task in tasks[1:]]
    runs = [tasks[0]()] + [settle(future, task) for future, task in zip(started, tasks[1:])]
    shifts = {net: {edge: {} for edge in EDGES} for net in outputs}
    floor = {edge: 0.0 for edge in EDGES}
    mixed = {edge: [] for edge in EDGES}
    for plan, (time, waves, rises, seconds) in zip(plans, runs):
        spent.append(seconds)

        # A 2 ps pulse at 2 ps steps delivered 0.1 to 1.9 times its charge at TT and SS, by
        # where the time points fell, so each kick is divided by what its run delivered.
        delivered = {}
        for (index, label, edge), (net, centre) in kick_centres(plan, offsets).items():
            try:
                charge = noise.delivered_charge(time, *kick_points(centre, KICK_CHARGE))
            except noise.NoiseError as error:
                raise spice.SimulationError(f"jitter kicks, {label} on {edge} edges: {error}") from None
            if abs(charge / KICK_CHARGE - 1) > KICK_CHARGE_SPREAD:
                raise spice.SimulationError(f"jitter kicks: the run's time points deliver {charge / KICK_CHARGE:.2f} "
                                            f"of the kick on {label} on {edge} edges")
            delivered[(label, edge)] = charge
        delays = {net: output_delays(time, waves[net], rises, vdd, line_delay) for net in outputs}
        for net in outputs:
            for edge in EDGES:
                reads = [kick_read(group, net) for group in plan]
                keep = [index for index in range(KICK_WARM, len(plan)) if reads[index] != UNREAD]
                charges = {label: delivered[(label, edge)] for label in map(reads.__getitem__, keep) if label}
                try:
                    found, spread = noise.kick_sensitivity(delays[net][edge][keep], [reads[index] for index in keep],
                                                           KICK_CHARGE, KICK_REFERENCES, charges)
                except noise.NoiseError as error:
                    raise spice.SimulationError(f"jitter kicks, {edge} edges at {net}: {error}") from None
                shifts[net][edge].update(found)
                if net == "ck_out":
                    floor[edge] = max(floor[edge], spread)
        for edge in EDGES:
            reference = {net: np.median([delays[net][edge][index] for index in range(KICK_WARM, len(plan))
                                         if plan[index] is None]) for net in outputs}
            for index, group in enumerate(plan):
                if group and any(chain_of(label) for label in group):
                    mixed[edge].append(tuple(delays[net][edge][index] - reference[net] for net in outputs))
    chain = {edge: {label: shifts[CHAIN_OUTPUTS[chain_of(label)]][edge][label] for label, _ in kicked if chain_of(label)}
             for edge in EDGES}

    # NOISE
    levels, seconds = stage_noise(setup, sorted({kind for *_, kind, _ in nodes}), codes.setting(code))
    spent.append(seconds)
    return {"code": code, "timing": timing, "output": shifts["ck_out"], "chain": chain, "mixed": mixed,
            "floor": floor, "levels": levels, "cpu_seconds": total_seconds(spent)}


UNREAD = "unread"


def kick_read(group, net):
    """Label whose kick NET shows in a cycle kicked with GROUP, None for an unkicked cycle,
    and UNREAD where the kicks of two nodes move it together or the kick is not its to read."""
    if group is None:
        return None
    if net in CHAIN_OUTPUTS.values():
        chain = next(chain for chain, output in CHAIN_OUTPUTS.items() if output == net)
        found = [label for label in group if chain_of(label) == chain]
        return found[0] if found else UNREAD
    return group[0] if len(group) == 1 else UNREAD


def settle(future, task):
    """Result of a submitted TASK, which this thread runs itself where no worker has started it."""
    cancel = getattr(future, "cancel", None)
    return task() if cancel is not None and cancel() else future.result()


def chain_of(label):
    """Chain ("e" or "o") of a chain node's label, None for any other node."""
    return label[0] if label[:2] in ("e_", "o_") else None


def kicked_stand_in(measured, label, net):
    """Label of the kicked node that stands for a chain node LABEL on NET at another code:
    the node in the same place of a stage, on the same chain or else on the other one.
    A chain's output node drives the interpolator, so it only stands for another output."""
    kicked = {(name, kicked_net in CHAIN_OUTPUTS.values())
              for name, kicked_net, *_ in jitter_nodes(measured["code"], idle=True) if not kicked_as(name)[1]}
    at_output = net in CHAIN_OUTPUTS.values()
    other = {"e": "o", "o": "e"}[chain_of(label)] + label[1:]
    for candidate in (label, other):
        if (candidate, at_output) in kicked:
            return candidate
    raise spice.SimulationError(f"jitter: no node kicked at code {measured['code']} stands for {label} ({net})")


def path_variance(measured, code, period, corner):
    """Variance by edge, block and source at CODE and PERIOD, from the kicks and noise
    levels of MEASURED at its own code, and one table row a node and edge.

    A chain node moves ck_out by its shift at its chain's output times the gain of the
    interpolator from that chain. The gains of the two chains add up to one, and the
    variance is largest where one of them is one, so the chain whose nodes give more
    variance is taken to carry the edge alone. inbuf, the mix node, the restorer and
    outbuf keep the sensitivity kicked at MEASURED's code. Line A keeps LOOP_SHARE of
    its variance below CORNER and all of it above, and inbuf and outbuf keep all of it,
    in the band from FLICKER_FLOOR to half the input rate.
    """
    current = codes.setting(code)
    carrying = [chain for chain, weight in (("e", current.weight_e()), ("o", current.weight_o())) if weight]
    bands = {"line": noise.band(period, noise.FLICKER_FLOOR, corner, noise.LOOP_SHARE),
             "other": noise.band(period, noise.FLICKER_FLOOR)}
    empty = {(block, source): 0.0 for block in JITTER_BLOCKS for source in JITTER_SOURCES}
    parts = {owner: {edge: dict(empty) for edge in EDGES} for owner in [None] + carrying}
    found = {owner: {edge: [] for edge in EDGES} for owner in parts}
    for label, net, count, kind, block in jitter_nodes(code):
        chain = chain_of(label)
        stand, flipped = kicked_as(label)
        kicked = kicked_stand_in(measured, stand, net) if chain else label
        if kind not in measured["levels"]:
            raise spice.SimulationError(f"jitter: no noise level of {kind}")
        white, flicker = measured["levels"][kind]
        for edge in EDGES:
            taken = other_edge(edge) if flipped else edge
            try:
                gain = measured["chain" if chain else "output"][taken][kicked]
                duration = measured["timing"][(kicked, taken)][2]
            except KeyError:
                raise spice.SimulationError(
                    f"jitter: no kick of {kicked} on {taken} edges at code {measured['code']}") from None
            try:
                thermal, slow = noise.node_variance(gain, white, flicker, duration, period, bands.get(block, bands["other"]))
            except noise.NoiseError as error:
                raise spice.SimulationError(f"jitter at code {code}, {label}: {error}") from None
            parts[chain][edge][(block, "thermal")] += count * thermal
            parts[chain][edge][(block, "flicker")] += count * slow
            source = f"{kicked} {taken}" if flipped else kicked
            found[chain][edge].append((edge, label, net, count, kind, source, gain, duration, white, flicker, thermal, slow))
    variance, rows = {}, []
    for edge in EDGES:
        worst = max(carrying, key=lambda chain: sum(parts[chain][edge].values()))
        variance[edge] = {key: parts[None][edge][key] + parts[worst][edge][key] for key in empty}
        rows += found[None][edge] + found[worst][edge]
    return variance, rows


def interpolator_gains(measured, edge):
    """Gains from chain E's and chain O's outputs to ck_out, fitted over the cycles that
    kicked chain nodes, each shift of ck_out taken as their sum over both outputs."""
    shifts = np.array(measured["mixed"][edge], dtype=float).reshape(-1, 3)
    if shifts.shape[0] < 2 or not np.all(np.isfinite(shifts)) or np.linalg.matrix_rank(shifts[:, 1:]) < 2:
        raise spice.SimulationError(f"jitter: chain kicks do not fix the interpolator's gains on {edge} edges")
    (gain_e, gain_o), *_ = np.linalg.lstsq(shifts[:, 1:], shifts[:, 0], rcond=None)
    return {"e": float(gain_e), "o": float(gain_o)}


def limit_codes(line, detector, period):
    """The codes either side of the lock code at PERIOD and every code within a coarse
    step of it that the model's settled limit cycle visits; None where the line does
    not reach the lock point. The model runs on a copy of DETECTOR, so that its draws
    leave the bench's own detector as it was."""
    lock = line.lock_code(period, detector.offset)
    if lock is None:
        return None
    below = min(int(np.floor(lock)), codes.TOP - 1)
    found = {below, below + 1}
    trace = model.cold_lock(line, copy.deepcopy(detector), period, COLD_CYCLES)
    if trace.lock_cycles() is not None:
        found.update(int(code) for code in trace.code[-LIMIT_WINDOW:] if abs(code - lock) <= codes.SLICES)
    return sorted(found)


def range_codes(line, detector):
    """Every code from the one below the 3.2 GHz lock code to the one above the 1.6 GHz
    lock code, each with the input period at which it is the lock code, held to the
    range's ends; None where the line does not reach both ends."""
    ends = [line.lock_code(period, detector.offset) for period in (FAST_PERIOD, SLOW_PERIOD)]
    if None in ends:
        return None
    first, last = int(np.floor(ends[0])), min(int(np.floor(ends[1])) + 1, codes.TOP)
    return [(code, float(np.clip(4 * line.delay(code) + 2 * detector.offset, FAST_PERIOD, SLOW_PERIOD)))
            for code in range(first, last + 1)]


def jitter_parts(figures, prefix, parts):
    figures[f"{prefix}_ps"] = noise.rms_ps(list(parts.values()))
    for block in JITTER_BLOCKS:
        for source in JITTER_SOURCES:
            figures[f"{prefix}_{block}_{source}_ps"] = noise.rms_ps([parts[(block, source)]])


def jitter_figures(measured, targets, span=None):
    """Figures of the estimate at every code of TARGETS ({name: (period, codes)}, with
    codes None where the line does not reach the lock point), the rows of its node
    table and notes. random_jitter_ps is the worst over the frequencies, their codes
    and both edges, and is left out where a frequency has no estimate.

    SPAN lists (code, period) for every code between the ends, and gives the
    random_jitter_range figures, the worst over the whole range."""
    figures = {"jitter_kick_code": measured["code"], "jitter_band_low_mhz": noise.FLICKER_FLOOR / 1e6}
    rows, notes, estimates = [], [], {}
    for edge in EDGES:
        figures[f"jitter_kick_floor_{edge}_fs"] = measured["floor"][edge] * KICK_CHARGE * 1e15
        for chain, gain in interpolator_gains(measured, edge).items():
            figures[f"jitter_gain_{chain}_{edge}"] = gain
    for name, (period, found) in targets.items():
        if not found:
            notes.append(f"random jitter: the line does not reach a quarter period at {name}, "
                         "so random_jitter_ps is not given")
            continue
        corner = noise.loop_corner(period, SLOWEST_N_BW)
        figures[f"jitter_loop_corner_{name}_mhz"] = corner / 1e6
        for code in found:
            variance, table = path_variance(measured, code, period, corner)
            rows += [(name, code) + row for row in table]
            for edge, parts in variance.items():
                estimates[(name, code, edge)] = parts
            figures[f"random_jitter_{name}_code{code}_ps"] = max(noise.rms_ps(list(parts.values()))
                                                                  for parts in variance.values())
        worst = noise.worst_case({key: parts for key, parts in estimates.items() if key[0] == name})
        jitter_parts(figures, f"random_jitter_{name}", estimates[worst])
        figures[f"jitter_code_{name}"] = worst[1]
    if estimates and {key[0] for key in estimates} == set(targets):
        name, code, edge = noise.worst_case(estimates)
        jitter_parts(figures, "random_jitter", estimates[(name, code, edge)])
        for other in EDGES:
            figures[f"random_jitter_{other}_ps"] = noise.rms_ps(list(estimates[(name, code, other)].values()))
        figures["jitter_code"] = code
        figures["jitter_worst_ghz"] = 1e-9 / targets[name][0]
    if span:
        between = {}
        for code, period in span:
            variance, table = path_variance(measured, code, period, noise.loop_corner(period, SLOWEST_N_BW))
            rows += [("range", code) + row for row in table]
            for edge, parts in variance.items():
                between[(code, period, edge)] = parts
        code, period, edge = noise.worst_case(between)
        jitter_parts(figures, "random_jitter_range", between[(code, period, edge)])
        figures["jitter_range_code"] = code
        figures["jitter_range_ghz"] = 1e-9 / period
    return figures, rows, notes


# MTBF

def detector_resolution_time(period, duty):
    """Resolution time of the detector: from ckr's edge to the first flop's sampling edge,
    which follows ck0's falling edge, less the lead buffer's delay and the flop's set-up."""
    return duty * period - LEAD_BUFFER - FLOP_SETUP


def mtbf_at_duty(anchors, detector_tau, resolution, flop_time, flop_tau, duty, period=FAST_PERIOD):
    """log10 years of MTBF at DUTY, with the window and the detector time it takes."""
    time = detector_resolution_time(period, duty)
    window = mtbf.window_from(anchors, detector_tau, time)
    log_probability = mtbf.failure_log(window, resolution, model.INPUT_CYCLES_PER_CONTROL, [(flop_time, flop_tau)])
    return mtbf.mtbf_log10_years(period, log_probability), window, time


# MODEL PREDICTIONS

def lock_within(line, detector, period, code, duty=0.5):
    """True when 2·D_f at CODE lies within one coarse step of the lock point 2·D_f = (1 - DUTY)·T - offset."""
    return abs(2 * line.delay(code) + detector.offset - (1 - duty) * period) <= line.coarse_step()


def cold_lock_figure(line, detector, period, duty=0.5, rise=None):
    """Cycles from reset release to `lock`, and the reason where it is not counted. RISE
    is the lines' rising-delay table, where it differs from LINE's falling delays."""
    trace = model.cold_lock(line, detector, period, COLD_CYCLES, duty, rise=rise)
    cycles = trace.lock_cycles()
    if cycles is None:
        flagged = ", out of range (oor set)" if trace.oor[-1] else ""
        return NOT_COUNTED, f"no lock in {COLD_CYCLES * 4} input cycles{flagged}", trace
    index = int(np.flatnonzero(trace.lock == 1)[0])
    final = trace.code[-1]
    point = "T/2" if duty == 0.5 else f"{1 - duty:g}·T"
    if not lock_within(line, detector, period, final, duty):
        return NOT_COUNTED, (f"lock set at cycle {cycles} but the loop settles at code {final}, "
                             f"2·D = {2 * line.delay(final) * 1e12:.1f} ps, over a coarse step from {point}"), trace
    if not lock_within(line, detector, period, trace.code[index], duty):
        return NOT_COUNTED, f"lock set at code {trace.code[index]}, over a coarse step from {point}", trace
    return cycles, "", trace


def duty_rates():
    return [DUTY_RATE_LOW + DUTY_RATE_STEP * index for index in range(DUTY_RATES)]


def duty_lock_sweep(line, rise, detector, duty, rates):
    """Worst cold lock in input cycles over RATES (Hz) at DUTY, the first rate that gives
    it, and a reason for each run not counted, which counts as DUTY_NO_LOCK. Every run
    takes a fresh copy of DETECTOR with its seed, so that no run depends on the others."""
    rates = np.asarray(rates, dtype=float)
    if rates.ndim != 1 or rates.size == 0 or not np.all(np.isfinite(rates)) or np.any(rates <= 0):
        raise model.ModelError(f"the duty sweep needs positive rates, not {rates}")
    worst, worst_rate, failures = None, None, []
    for rate in rates:
        fresh = model.Detector(detector.offset, detector.window, detector.seed)
        cycles, reason, _ = cold_lock_figure(line, fresh, 1 / rate, duty, rise)
        if reason:
            cycles = DUTY_NO_LOCK
            failures.append(f"{rate / 1e9:.2f} GHz: {reason}")
        if worst is None or cycles > worst:
            worst, worst_rate = cycles, float(rate)
    return worst, worst_rate, failures


def duty_lock_figures(line, rise, detector, rates):
    """cold_lock_duty figures: the worst cold lock over RATES at either end of the
    supported duty, with its rate and duty, the runs not counted at each end, the worst
    at 50% over the same rates, and a note for each duty with runs not counted."""
    results = {duty: duty_lock_sweep(line, rise, detector, duty, rates) for duty in DUTY_LIMITS + (0.5,)}
    notes = [f"cold lock at {duty:.0%} duty: {len(failures)} of {len(rates)} rates count as {DUTY_NO_LOCK} cycles, "
             f"first {failures[0]}" for duty, (_, _, failures) in results.items() if failures]
    worst = max(DUTY_LIMITS, key=lambda duty: results[duty][0])
    cycles, rate, _ = results[worst]
    figures = {"cold_lock_duty_cycles": cycles, "cold_lock_duty_worst_ghz": rate / 1e9, "cold_lock_duty_worst_duty": worst}
    for duty in DUTY_LIMITS:
        figures[f"cold_lock_duty{duty * 100:g}_failed_rates"] = len(results[duty][2])
    figures["cold_lock_duty50_cycles"] = results[0.5][0]
    return figures, notes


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

class Deferred:
    """A task run in the calling thread when its result is asked for, in place of a worker."""

    def __init__(self, task):
        self.task = task

    def result(self):
        return self.task()


def worker_count(cores):
    """Runs beside the main one, so that the bench holds three ngspice processes at most.

    The bench runs at lowered priority, so these runs take idle cores and the share of
    other lowered benches, never the loop runs'. A count from the load average at the
    start left the bench serial in CI's faults phase, where most cores soon fall idle.
    The figures do not depend on it."""
    return WORKERS if cores > 1 else 0


def main():
    spice.lower_priority()
    setup = spice.corner()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}
    notes = []
    coarse_codes = [step * codes.SLICES for step in COARSE_STEPS]
    coarse_ready = threading.Event()
    detector_ready = threading.Event()
    shared = {}

    def detector_then_periodic():
        try:
            found, shared["sides"] = detector_figures(setup)
            shared["found"] = found
        finally:
            detector_ready.set()
        shared["latch"] = detector_runs.latch_tau(setup)
        coarse_ready.wait()
        if "line" not in shared:
            return found, None
        detector = bench_detector(found, shared["duty"])
        code = periodic_code(shared["line"], FAST_PERIOD, setup["name"])
        if code is None:
            return found, None
        two_d = 2 * shared["line"].delay(code)
        expected = detector.lead(two_d, FAST_PERIOD)
        error = float(detector.phase_error(two_d, FAST_PERIOD))
        return found, (code, expected, error, periodic_check(setup, code, FAST_PERIOD, two_d, expected))

    # OTHER TEMPERATURE, THEN THE JITTER KICKS AT THE 3.2 GHZ LOCK CODE, BESIDE THE FINE TABLES
    def flop_then_jitter():
        shared["flop"] = flop_runs.flop_tau(setup)
        coarse_ready.wait()
        if "line" not in shared:
            return None, None
        hot = static_sweep(setup, drift_codes, [FINE_BOUND * 1.3 * rough.delay(code) for code in drift_codes],
                           "temperature", temp)
        if windows["3g2"][0] is None:
            return hot, None
        jitter_code = int(round(windows["3g2"][1]))
        return hot, random_jitter(setup, jitter_code, rough.delay(jitter_code), submit=submit)

    # DETECTOR AT 45% INPUT DUTY, ON THE FIRST WORKER FREE
    def duty_on_transistors():
        coarse_ready.wait()
        detector_ready.wait()
        if "line" not in shared or "found" not in shared:
            return None
        found = shared["found"]
        detector = bench_detector(found, shared["duty"])
        point = duty_check_point(shared["line"], shared["rise"], detector, coarse_codes)
        if point is None:
            return None
        code, period, expected, _ = point
        return point, duty_check(setup, code, period, 2 * shared["line"].delay(code), expected)

    cores = os.cpu_count() or 1
    workers = worker_count(cores)
    print(f"model bench: {workers} runs beside the main one on {cores} cores")
    with ThreadPoolExecutor(max_workers=max(workers, 1)) as pool:
        submit = pool.submit if workers else Deferred
        second = submit(detector_then_periodic)
        third = submit(flop_then_jitter)
        fourth = submit(duty_on_transistors)
        try:
            # COARSE TABLE
            setup["settled"] = settle_line(setup)
            coarse = static_sweep(setup, coarse_codes, coarse_bounds(coarse_codes), "coarse")
            rough = model.Line(coarse_codes, coarse["fall"])
            windows = {name: fine_window(rough, period, coarse["duty"]) for name, period in PERIODS.items()}
            reached = [name for name in PERIODS if windows[name][0] is not None]
            temp = other_temperature(setup["temp"])
            drift_codes = sorted({int(round(windows[name][1])) for name in reached}) or [codes.TOP]
            shared["line"], shared["duty"] = rough, coarse["duty"]
            shared["rise"] = rising_line(coarse_codes, coarse["rise"], coarse["duty"])
        finally:
            coarse_ready.set()

        # FINE TABLES AND SUPPLY STEPS
        fine_codes = [code for name in reached for code in windows[name][0] if code not in coarse_codes]
        supply_code = int(round(windows[reached[-1]][1])) if reached else codes.TOP
        sweep = fine_codes + [supply_code, supply_code]
        offsets = [0.0] * len(fine_codes) + [SUPPLY_STEP, -SUPPLY_STEP]
        fine = static_sweep(setup, sweep, [FINE_BOUND * rough.delay(code) for code in sweep], "fine", None, offsets)
        hot, jitter = third.result()
        found, periodic = second.result()
        duty_run = fourth.result()

    # LINE TABLE
    count = len(fine_codes)
    table = dict(zip(coarse_codes, coarse["fall"]))
    table.update(dict(zip(fine_codes, fine["fall"][:count])))
    rise_table = dict(zip(coarse_codes, coarse["rise"]))
    rise_table.update(dict(zip(fine_codes, fine["rise"][:count])))
    ordered = sorted(table)
    line = model.Line(ordered, [table[code] for code in ordered])
    duty = float(np.mean([coarse["duty"], fine["duty"]]))
    rise = rising_line(ordered, [rise_table[code] for code in ordered], duty)
    detector = bench_detector(found, duty, setup["seed"])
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
        figures["jitter_transfer_amplitude_ps"] = TRANSFER_AMPLITUDES[0] * 1e12
        for frequency in TRANSFER_FREQUENCIES:
            name = f"{frequency / 1e6:g}mhz"
            for index, amplitude in enumerate(TRANSFER_AMPLITUDES):
                transfer = model.jitter_transfer(line, detector, FAST_PERIOD, frequency, amplitude)
                suffix = f"_{amplitude * 1e12:g}ps" if index else ""
                figures[f"jitter_transfer_{name}{suffix}"] = transfer.gain
                figures[f"jitter_transfer_phase_deg_{name}{suffix}"] = float(np.degrees(transfer.phase))
            figures[f"jitter_transfer_limit_cycle_ps_{name}"] = transfer.limit_cycle * 1e12

    # INPUT DUTY CYCLE AT 3.2 GHZ
    for duty in DUTY_CYCLES:
        name = f"duty{duty * 100:g}"
        if line.lock_code(FAST_PERIOD, detector.offset + (duty - 0.5) * FAST_PERIOD) is None:
            notes.append(f"duty cycle: the line does not reach the lock point at {duty:.0%} duty and 3.2 GHz")
            continue
        figures[f"{name}_quarter_error_ps"] = model.locked_quarter_error(line, detector, FAST_PERIOD, duty) * 1e12
        figures[f"{name}_quarter_formula_ps"] = (1 - 2 * duty) * FAST_PERIOD / 4 * 1e12

    # COLD LOCK OVER THE RANGE AT 45% AND 55% INPUT DUTY
    found_duty, duty_notes = duty_lock_figures(line, rise, detector, duty_rates())
    figures.update(found_duty)
    notes += duty_notes

    # DETECTOR AT 45% INPUT DUTY ON TRANSISTORS
    if duty_run is None:
        notes.append(f"duty check: no measured coarse code within the range reads 'too short' on the model's "
                     f"detector and 'too long' on a T/2 window at {DUTY_CHECK:.0%} duty, so it fails")
        figures["duty_detector_agrees"] = 0
    else:
        (code, period, expected, window_read), check = duty_run
        figures["duty_check_code"] = code
        figures["duty_check_ghz"] = 1e-9 / period
        figures["duty_model_lead"] = expected
        figures["duty_half_window_lead"] = window_read
        figures["duty_core_lead_mean"] = float(np.mean(check["decisions"]))
        figures["duty_core_error_ps"] = float(np.mean(check["errors"])) * 1e12
        figures["duty_rise_past_period_ps"] = (2 * rise_table[code] - period) * 1e12
        figures["duty_detector_agrees"] = int(check["agrees"] and expected != window_read)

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

    # RANDOM JITTER
    # An estimate: ngspice devices are silent in transient, so the kicks give each node's
    # sensitivity and .noise its current noise. The kit's model cards carry no noise
    # parameters, so BSIM-CMG's default thermal and flicker noise apply.
    if jitter is None:
        notes.append("random jitter: the line does not reach a quarter period at 3.2 GHz, so it is not estimated")
    else:
        targets = {name: (period, limit_codes(line, detector, period)) for name, period in PERIODS.items()}
        estimate, rows, jitter_notes = jitter_figures(jitter, targets, range_codes(line, detector))
        figures.update(estimate)
        notes += jitter_notes
        notes.append("random_jitter_ps is an estimate from .noise at each stage's switching threshold and charge-kick "
                     "sensitivities; the kit's model cards carry no noise parameters, so BSIM-CMG defaults apply")
        notes.append(f"random jitter: the kicks run at the 3.2 GHz lock code {jitter['code']} alone, each divided by "
                     "the charge that its run's time points deliver; at every code the chain whose nodes give more "
                     "variance is taken to carry the edge alone, since the interpolator's gains from the two chains "
                     "add up to one (jitter_gain_* are those fitted at the kicked code), and the mix node, the "
                     "restorer, inbuf and outbuf keep their kicked sensitivities")
        notes.append("random jitter: random_jitter_ps is the worse end, over the codes either side of each lock code "
                     "and those the model's limit cycle visits; random_jitter_range_ps is the worst code between "
                     "the ends, at the period that locks it")
        notes.append(f"random jitter: the band runs from {noise.FLICKER_FLOOR / 1e3:g} kHz to half the input rate; "
                     f"line A keeps {noise.LOOP_SHARE:g} of its variance below the loop corner "
                     "(jitter_loop_corner_*_mhz), line B's share included, and inbuf and outbuf keep all of it; "
                     "the wander that inv_fb, rep and the detector put on ck90 through the loop is not estimated")
        if jitter["cpu_seconds"] is None:
            notes.append("random jitter: the CPU time of a noise run is unknown, so jitter_cpu_seconds is not given")
        else:
            figures["jitter_cpu_seconds"] = jitter["cpu_seconds"]
        with open(setup["dir"] / "jitter_nodes.csv", "w") as handle:
            handle.write("frequency,code,edge,label,net,count,kind,kicked,sensitivity_s_per_c,duration_ps,"
                         "white_a2_per_hz,flicker_a2,thermal_ps2,flicker_ps2\n")
            for row in rows:
                *names, gain, duration, white, flicker, thermal, slow = row
                handle.write(",".join(str(item) for item in names) + f",{gain:.5g},{duration * 1e12:.3f},"
                             f"{white:.4g},{flicker:.4g},{thermal * 1e24:.4g},{slow * 1e24:.4g}\n")

    # MTBF OF THE LEAD SYNCHRONISER
    # Digital Delay Lock Techniques, Sect. 6.4.1, Eq. 6.29 and 6.30. The detector resolves
    # from the ckr edge until the first flop samples lead on ck_ctl's falling edge, which
    # follows ck0's falling edge, so for the input's high time, less the lead buffer's
    # delay and that flop's set-up time. It is taken at 50% and 45% duty. The
    # first flop then resolves for the controller SDC's lead_resolution, which its max
    # delay to the decision flops leaves and the flow bench checks on the routed paths.
    # The window is carried from each side's run nearest the flip along the larger of the
    # latch's small-signal and fitted time constants. The fits run 50 to 400 fs off the
    # flip, where the delay grows more slowly than near it, so their own slope would
    # shrink the window. Edges are spread over one line's fine step, though the detector
    # sees the step of both lines, which puts more of them in the window.
    latch_tau, latch_gates = shared["latch"]
    flop_tau, flop_fit = shared["flop"]
    detector_tau = max(latch_tau, found["pd_tau_ps"] * 1e-12)
    figures["pd_latch_tau_ps"] = latch_tau * 1e12
    figures["pd_latch_gain"] = latch_gates["t2"][0]
    figures["pd_latch_node_ff"] = latch_gates["t2"][2] * 1e15
    figures.update(flop_runs.figures(flop_tau, flop_fit))
    notes.append(f"lead window: d_lead_rise_ps and d_lead_fall_ps are ck0 rising to the lead buffer's output at a "
                 f"data lead of {WINDOW_LEAD * 1e12:.0f} ps either side of the flip; d_lead_margin_ps is how far they "
                 f"sit inside the range that the controller's SDC assumes for lead's window")
    lock = line.lock_code(FAST_PERIOD, detector.offset)
    if lock is None:
        notes.append("mtbf: the line does not reach a quarter period at 3.2 GHz, so the step there is unknown")
    else:
        below = int(min(np.floor(lock), codes.TOP - 1))
        resolution = line.delay(below + 1) - line.delay(below)
        try:
            flop_time = constraints.lead_resolution_ps() * 1e-12
        except constraints.ConstraintError as error:
            raise spice.SimulationError(f"mtbf: {error}") from None
        anchors = [side["anchor"] for side in shared["sides"]]
        by_duty = {duty: mtbf_at_duty(anchors, detector_tau, resolution, flop_time, flop_tau, duty)
                   for duty in MTBF_DUTIES}
        worst = min(MTBF_DUTIES, key=lambda duty: by_duty[duty][0])
        years, window, detector_time = by_duty[worst]
        figures["mtbf_detector_time_ps"] = detector_time * 1e12
        figures["mtbf_flop_time_ps"] = flop_time * 1e12
        figures["mtbf_window_fs"] = window * 1e15
        figures["mtbf_window_fit_fs"] = mtbf.window_at([side["fit"] for side in shared["sides"]], detector_time) * 1e15
        figures["mtbf_step_ps"] = resolution * 1e12
        figures["mtbf_tau_ps"] = detector_tau * 1e12
        for duty in MTBF_DUTIES:
            figures[f"mtbf_log10_years_duty{duty * 100:g}"] = by_duty[duty][0]
        figures["mtbf_worst_duty"] = worst
        figures["mtbf_log10_years"] = years
        figures["mtbf_flop_tau_limit_ps"] = mtbf.longest_tau(window, resolution, model.INPUT_CYCLES_PER_CONTROL, [],
                                                             flop_time, FAST_PERIOD, MTBF_FLOOR) * 1e12
        notes.append(f"mtbf: mtbf_log10_years is the worse of {' and '.join(f'{duty:.0%}' for duty in MTBF_DUTIES)} "
                     "input duty, and the detector time, windows and flop time constant limit are taken there")
        notes.append("mtbf: the first flop is the kit's DFFASRHQNx1 on an inverted ck_ctl, its time constant from "
                     "benches/flop.py; mtbf_flop_tau_limit_ps is the flop time constant at which the MTBF falls "
                     "to 1e10 years")
        notes.append("mtbf: mtbf_flop_time_ps is the controller SDC's lead_resolution, the time that its max delay "
                     "from lead_fall leaves the first flop beyond its clock-to-output and the next flop's set-up; the "
                     "flow bench prints what the routed paths leave at the slow corner (lead_resolution_ps)")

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
