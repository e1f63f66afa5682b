import csv
import pathlib
import re
import sys
from time import monotonic

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import codes, measure  # noqa: E402
from qdll.measure import edge_delays, edge_times, worst  # noqa: E402
from qdll.spice import SimulationError, corner, cpu_seconds, read_wrdata, run, spent  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAST_PERIOD = 312.5e-12
SLOW_PERIOD = 625e-12
QUARTER_FAST = FAST_PERIOD / 4
QUARTER_SLOW = SLOW_PERIOD / 4
CLOCK_EDGE = 20e-12
SELECT_EDGE = 15e-12
SOURCE_OHMS = 50
CONTROLLER_CYCLE = 4

COARSE_CODES = list(range(0, codes.TOP + 1, codes.SLICES))
WARM_CYCLES = 1
HIGH_TIME = 85e-12  # falling delays within 0.01 ps of a 100 ps high time; 60 ps moved them by 0.1 ps
SOURCE_TO_LINE = 35e-12  # clock source edge start to line input, about 31 ps at SS
SETTLE = 10e-12  # idle time after the latest output edge a cycle allows
CODE_LEAD = 20e-12  # codes change this long before a rising input edge
BOUND_BASE = 45e-12  # delay bound of the coarse sweep, about 1.1 times the SS delay
BOUND_SLOPE = 1.9e-12  # per code; the SS line takes about 1.85 ps a code with doubled wire loads
FINE_BOUND = 1.05  # fine sweep bound over the measured delay at its top code
PIPE_PERIOD = 190e-12  # coarse sweep cycle while the codes stay on one chain

WALK_RELTOL = "1e-3"  # delays within 0.003 ps of reltol=1e-4, with 7% fewer Newton iterations
LEAD_IN = 30e-12  # run time before the first clock edge of a deck
WALK_STEP = "1p"
WALK_MAX_STEP = "1p"
WALK_TAIL = 2  # input cycles after the falling edge that takes the last change
WALK_END = 60e-12  # run time past the last output edge judged
WALK_REACH = FAST_PERIOD / 8  # an edge further than this from its window counts as missing and extra
RUNT_WIDTH = FAST_PERIOD / 4  # narrowest full-swing pulse that is not a runt
SELECT_GUARD = 20e-12  # a select that moves this soon before an edge enters may still set its delay
EDGE_BAND = 0.1  # hysteresis of select crossings, as a fraction of vdd
SETTLE_CODE = 4  # slices on both chains, so every select level of the line has a node to copy


# DECK

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_points(rises, high, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0.0)]
    points.append((stop, 0.0))
    return points


def select_points(changes, name, vdd, stop):
    level = changes[0][1].bits()[name]
    points = [(0.0, level * vdd)]
    for when, current in changes[1:]:
        new = current.bits()[name]
        if new != level:
            points += [(when, level * vdd), (when + SELECT_EDGE, new * vdd)]
            level = new
    points.append((stop, level * vdd))
    return points


def idle_levels(instance, bits):
    """Level of every line net while the line input is low."""
    levels = {}
    for chain in "eo":
        for j in range(codes.TAPS_PER_CHAIN):
            levels[f"{instance}.a{chain}{j}"] = 1
            levels[f"{instance}.y{chain}{j}"] = 0
            if j:
                levels.update({f"{instance}.p{chain}{j}": 1, f"{instance}.q{chain}{j}": 0, f"{instance}.w{chain}{j}": 1})
    for i in range(codes.SLICES):
        levels[f"{instance}.wselb{i}"] = 1 - bits[f"wsel{i}"]
    levels.update({f"{instance}.offa": 1, f"{instance}.odd": 0, f"{instance}.mix": 1})
    return levels


# MEASUREMENTS

def checked_deadlines(deadlines):
    deadlines = np.asarray(deadlines, dtype=float)
    if deadlines.ndim != 1 or deadlines.size == 0 or not np.all(np.isfinite(deadlines)):
        raise ValueError("deadlines must be one finite time per cycle")
    return deadlines


def driven_edges(time, clock_in, clock_out, vdd, edge, driven):
    """Input and output edges of one polarity, where DRIVEN input edges were driven and each has one output edge."""
    inputs = edge_times(time, clock_in, vdd, edge)
    outputs = edge_times(time, clock_out, vdd, edge)
    if inputs.size != driven:
        raise ValueError(f"{inputs.size} input {edge} edges where {driven} were driven")
    if outputs.size != inputs.size:
        raise ValueError(f"{outputs.size} output {edge} edges for {inputs.size} input edges")
    return inputs, outputs


def sweep_delays(time, clock_in, clock_out, vdd, warm, deadlines):
    """Rising and falling delay of each measured cycle, after WARM cycles that are not.

    DEADLINES holds, for every measured cycle, the time at which its code gives
    way to the next. An output edge after that, a missing one or an extra one
    fails the sweep.
    """
    deadlines = checked_deadlines(deadlines)
    delays = []
    for edge in ("rise", "fall"):
        inputs, outputs = driven_edges(time, clock_in, clock_out, vdd, edge, warm + deadlines.size)
        measured = edge_delays(inputs, outputs)[warm:]
        late = np.flatnonzero(inputs[warm:] + measured > deadlines)
        if late.size:
            k = late[0]
            raise ValueError(f"{edge} edge of cycle {k} comes {(inputs[warm + k] + measured[k] - deadlines[k]) * 1e12:.1f} ps "
                             "after its code gave way")
        delays.append(measured)
    return delays[0], delays[1]


def coarse_position(delays, target):
    """Coarse step, interpolated, at which a delay table over the coarse codes first reaches TARGET.

    Beyond either end of the table the position is extrapolated with the mean
    step, so a line that falls short reads as a negative spare.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("a coarse table needs two or more finite delays")
    step = float(np.mean(np.diff(delays)))
    if step <= 0:
        raise ValueError("delay does not grow with the coarse code")
    if target <= delays[0]:
        return (target - delays[0]) / step
    above = np.flatnonzero(delays >= target)
    if above.size == 0:
        return delays.size - 1 + (target - delays[-1]) / step
    k = int(above[0])
    return k - 1 + (target - delays[k - 1]) / (delays[k] - delays[k - 1])


def spare_steps(delays, low_target, high_target):
    """Coarse steps below the code that reaches LOW_TARGET and above the one that reaches HIGH_TARGET."""
    low = coarse_position(delays, low_target)
    high = coarse_position(delays, high_target)
    return low, len(delays) - 1 - high


def lock_delay(period, duty):
    """Delay of each line at lock for an input of PERIOD whose high time is DUTY of it."""
    if not (period > 0 and 0 < duty < 1):
        raise ValueError(f"period {period} s and duty {duty} make no input clock")
    return (1 - duty) * period / 2


def offset_room(delays, target):
    """Lock code at which a coarse table reaches TARGET, and the offset, in fine steps and not
    rounded, at which the lines at that code plus and less the offset keep one coarse step spare.

    The room is negative where the lock code itself has less than a step spare. A fine
    step is an eighth of its coarse step here, as in the spare steps.
    """
    low, high = spare_steps(delays, target, target)
    return codes.SLICES * low, codes.SLICES * (min(low, high) - 1)


def offset_range(delays, targets):
    """Largest whole offset, never below 0, that keeps both lines a coarse step spare at both ends
    at every lock delay in TARGETS, and the lock code and offset room of each target."""
    targets = list(targets)
    if not targets or not all(np.isfinite(target) and target > 0 for target in targets):
        raise ValueError(f"lock delays {targets} are not positive times")
    rooms = [offset_room(delays, target) for target in targets]
    least = min(room for _, room in rooms)
    return max(int(np.floor(round(least, 9))), 0), rooms


def offset_report(fall):
    """Printed lines of the offset range figures from the coarse table of falling delays."""
    # Line A at k + d and line B at k - d trade places when d changes sign, so the
    # range found for positive d holds for negative d too.
    ranges, notes, lines = {}, [], []
    for name, duty in (("", 0.5), ("_duty45", 0.45), ("_duty55", 0.55)):
        ranges[name], rooms = offset_range(fall, [lock_delay(period, duty) for period in (FAST_PERIOD, SLOW_PERIOD)])
        for rate, (lock, room) in zip(("3.2", "1.6"), rooms):
            notes.append(f"{rate} GHz at {duty:.0%} duty, lock code {lock:.1f}, room {room:.2f} fine steps")
            if room < 0:
                lines.append(f"line bench: at {duty:.0%} duty the {rate} GHz lock code {lock:.1f} keeps "
                             f"{room / codes.SLICES + 1:.2f} coarse steps spare even at offset 0, under one, "
                             f"so offset_range{name}_steps reads 0")
    ranges["_3g2"], _ = offset_range(fall, [QUARTER_FAST])
    ranges["_1g6"], _ = offset_range(fall, [QUARTER_SLOW])
    lines.append("line bench: offset range from the coarse falling delays, with a fine step taken as an eighth "
                 "of its coarse step; " + "; ".join(notes))
    lines += [f"offset_range{name}_steps = {ranges[name]}" for name in ("", "_3g2", "_1g6", "_duty45", "_duty55")]
    return lines


def fine_steps(fine_codes, delays):
    """Every step of a fine table, in seconds and in LSB of its own coarse step, by the code it ends on.

    The table must cover whole coarse steps: consecutive codes from a coarse
    code to a later one.
    """
    fine_codes = list(fine_codes)
    delays = np.asarray(delays, dtype=float)
    if len(fine_codes) != delays.size or not np.all(np.isfinite(delays)):
        raise ValueError("a fine table needs one finite delay per code")
    first = fine_codes[0] if fine_codes else None
    if (first is None or first % codes.SLICES or len(fine_codes) < codes.SLICES + 1
            or (len(fine_codes) - 1) % codes.SLICES or fine_codes != list(range(first, first + len(fine_codes)))):
        raise ValueError(f"fine codes {fine_codes} do not cover whole coarse steps")
    seconds, lsb = {}, {}
    for row in range(0, len(fine_codes) - 1, codes.SLICES):
        coarse_lsb = (delays[row + codes.SLICES] - delays[row]) / codes.SLICES
        if coarse_lsb <= 0:
            raise ValueError(f"coarse step from code {fine_codes[row]} is not positive")
        for k in range(row + 1, row + codes.SLICES + 1):
            seconds[fine_codes[k]] = delays[k] - delays[k - 1]
            lsb[fine_codes[k]] = seconds[fine_codes[k]] / coarse_lsb
    return seconds, lsb


def skew_at(target, table_codes, rise, fall):
    """Code whose falling delay lies nearest TARGET, and its rising minus falling delay."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if not (len(table_codes) == rise.size == fall.size) or rise.size == 0:
        raise ValueError("codes, rising and falling delays differ in length")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("a delay is not finite")
    code, _ = worst({code: abs(f - target) for code, f in zip(table_codes, fall)}, "min")
    index = list(table_codes).index(code)
    return code, float(rise[index] - fall[index])


# STATIC SWEEP

def static_delays(setup, sweep, bounds, name):
    """Rising and falling delay of every code in SWEEP, one clock cycle each, and the run's CPU seconds.

    Each cycle lasts as long as its code's delay bound needs. Codes change while
    the input is low and the output has settled, so every chain node rests at its
    idle level and the next rising edge already sees the new code. The deck is the
    walk's: line A with its load in the core, dummy standing for line B.
    """
    start = LEAD_IN
    lengths = [HIGH_TIME + SOURCE_TO_LINE + bound + SETTLE + CODE_LEAD for bound in [bounds[0]] * WARM_CYCLES + list(bounds)]
    rises = start + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
    stop = rises[-1] + lengths[-1]
    clock = clock_points(rises, HIGH_TIME, setup["vdd"], stop)
    changes = [(0.0, codes.setting(sweep[0]))]
    for index, code in enumerate(sweep[1:], start=1):
        changes.append((rises[WARM_CYCLES + index] - CODE_LEAD, codes.setting(code)))
    time, (ck0, ck90), seconds = walk_simulate(setup, clock, stop, name, static=changes)
    deadlines = [when for when, _ in changes[1:]] + [stop]
    try:
        rise, fall = sweep_delays(time, ck0, ck90, setup["vdd"], WARM_CYCLES, deadlines)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    return rise, fall, seconds


def ordered_delays(time, clock_in, clock_out, vdd, warm, deadlines):
    """Rising and falling delay of each measured cycle, after WARM cycles that are not, with the
    output edges taken in the order of the input edges.

    An edge may leave the line after later edges have entered it. Each must
    leave before its deadline, after its own input edge, and every input edge
    must have exactly one output edge of its polarity.
    """
    deadlines = checked_deadlines(deadlines)
    delays = []
    for edge in ("rise", "fall"):
        inputs, outputs = driven_edges(time, clock_in, clock_out, vdd, edge, warm + deadlines.size)
        measured = outputs - inputs
        if np.any(measured <= 0):
            raise ValueError(f"{edge} edge {int(np.flatnonzero(measured <= 0)[0])} leaves the line before it enters")
        late = np.flatnonzero(outputs[warm:] > deadlines)
        if late.size:
            k = late[0]
            raise ValueError(f"{edge} edge of cycle {k} comes {(outputs[warm + k] - deadlines[k]) * 1e12:.1f} ps "
                             "after its chain gave way")
        delays.append(measured[warm:])
    return delays[0], delays[1]


def chain_groups(sweep):
    """Coarse codes of SWEEP grouped by the chain that carries their weight, chain E first."""
    groups = {}
    for code in sweep:
        if code % codes.SLICES:
            raise ValueError(f"code {code} is not a coarse code")
        groups.setdefault(code // codes.SLICES % 2, []).append(code)
    return [groups[parity] for parity in sorted(groups)]


def coarse_delays(setup, sweep, name):
    """Rising and falling delay of every coarse code in SWEEP, and the run's CPU seconds.

    Codes whose weight sits on the same chain follow each other every
    PIPE_PERIOD, so the interpolator holds still and only the taps move. They
    move while the input is low and after its falling edge has entered, and
    the edges further down the chain run on. The chains swap once, when every
    edge of the first group has left the line and settled.
    """
    groups = chain_groups(sweep)
    if any(len({codes.setting(code).wsel for code in group}) != 1 for group in groups):
        raise SimulationError(f"{name}: the interpolator would move inside a group")
    rises = [LEAD_IN + PIPE_PERIOD * k for k in range(WARM_CYCLES)]
    now = LEAD_IN + PIPE_PERIOD * WARM_CYCLES
    changes, deadlines, order = [(0.0, codes.setting(groups[0][0]))], [], []
    for group in groups:
        for code in group:
            if order:
                changes.append((now - CODE_LEAD, codes.setting(code)))
            rises.append(now)
            order.append(code)
            now += PIPE_PERIOD
        flushed = rises[-1] + HIGH_TIME + SOURCE_TO_LINE + coarse_bounds(group[-1:])[0] + SETTLE
        deadlines += [flushed] * len(group)
        now = flushed + CODE_LEAD
    stop = deadlines[-1]
    clock = clock_points(np.array(rises), HIGH_TIME, setup["vdd"], stop)
    time, (ck0, ck90), seconds = walk_simulate(setup, clock, stop, name, static=changes)
    try:
        entered = {edge: edge_times(time, ck0, setup["vdd"], edge) for edge in ("rise", "fall")}
        early = [when for when, _ in changes[1:]
                 if np.count_nonzero(entered["rise"] < when) != np.count_nonzero(entered["fall"] < when)]
        if early:
            raise ValueError(f"the code changes at {early[0] * 1e12:.1f} ps while ck0 is high")
        rise, fall = ordered_delays(time, ck0, ck90, setup["vdd"], WARM_CYCLES, deadlines)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    index = [order.index(code) for code in sweep]
    return rise[index], fall[index], seconds


def coarse_bounds(sweep):
    return [BOUND_BASE + BOUND_SLOPE * code for code in sweep]


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "code", "coarse", "fine", "rise_ps", "fall_ps"])
        for run_name, code, rise, fall in rows:
            coarse, fine = codes.split(code)
            writer.writerow([run_name, code, coarse, fine, f"{rise * 1e12:.3f}", f"{fall * 1e12:.3f}"])


def characterize(setup):
    # COARSE CODES
    rise, fall, coarse_seconds = coarse_delays(setup, COARSE_CODES, "coarse")
    rows = [("coarse", code, r, f) for code, r, f in zip(COARSE_CODES, rise, fall)]
    coarse_step = float(np.mean(np.diff(fall)))
    spare_low, spare_high = spare_steps(fall, QUARTER_FAST, QUARTER_SLOW)

    # FINE CODES AROUND THE 3.2 GHZ QUARTER
    # Two adjacent coarse steps give one of each chain parity, since the chains swap
    # roles at every coarse boundary.
    first = int(np.clip(np.floor(coarse_position(fall, QUARTER_FAST)), 0, len(COARSE_CODES) - 3))
    fine_codes = list(range(first * codes.SLICES, (first + 2) * codes.SLICES + 1))
    bound = FINE_BOUND * max(rise[first + 2], fall[first + 2])
    fine_rise, fine_fall, fine_seconds = static_delays(setup, fine_codes, [bound] * len(fine_codes), "fine")
    rows += [("fine", code, r, f) for code, r, f in zip(fine_codes, fine_rise, fine_fall)]
    write_table(setup["dir"] / "line_delays.csv", rows)

    seconds, lsb = fine_steps(fine_codes, fine_fall)
    step_code, step_lsb = worst(lsb, "max")
    _, step_seconds = worst(seconds, "max")
    low_code, low_lsb = worst(lsb, "min")
    skew_code, skew = skew_at(QUARTER_FAST, fine_codes, fine_rise, fine_fall)

    print(f"line bench: coarse codes {COARSE_CODES[0]} to {COARSE_CODES[-1]} in steps of {codes.SLICES}, "
          f"fine codes {fine_codes[0]} to {fine_codes[-1]}, one cycle each, table in line_delays.csv")
    print(f"line bench: largest fine step ends on code {step_code}, smallest on code {low_code}, "
          f"skew taken at code {skew_code}")
    print(f"dmin_ps = {fall[0] * 1e12:.2f}")
    print(f"dmax_ps = {fall[-1] * 1e12:.2f}")
    print(f"coarse_step_ps = {coarse_step * 1e12:.3f}")
    print(f"spare_low_steps = {spare_low:.3f}")
    print(f"spare_high_steps = {spare_high:.3f}")
    print(f"largest_fine_step_lsb = {step_lsb:.3f}")
    print(f"largest_fine_step_ps = {step_seconds * 1e12:.3f}")
    print(f"smallest_fine_step_lsb = {low_lsb:.3f}")
    print(f"rise_fall_skew_ps = {skew * 1e12:.3f}")

    for text in offset_report(fall):
        print(text)
    return {"largest_fine_step": step_seconds,
            "codes": [codes.SLICES * float(np.clip(coarse_position(fall, target), 0, len(COARSE_CODES) - 1))
                      for target in (QUARTER_FAST, QUARTER_SLOW)],
            "tables": {"fine": table_of(fine_codes, fine_rise, fine_fall), "coarse": table_of(COARSE_CODES, rise, fall)},
            "cpu": {"coarse": coarse_seconds, "fine": fine_seconds}}


def table_of(table_codes, rise, fall):
    return {code: (float(r), float(f)) for code, r, f in zip(table_codes, rise, fall)}


# WALK DECKS

def walk_seeds(first):
    """Level of every net of a walk deck while the clock is low, with div4 in the state whose next falling edge of ck0 raises ck_ctl."""
    seeds = {"en": 1, "en_src": 1, "ck_in": 0, "xinbuf.b1": 1, "xinbuf.b2": 0, "xinbuf.b3": 1, "ck0": 0, "ck90": 0,
             "ckfb_copy": 1, "xdummy.open_e": 1, "xdummy.open_o": 1, "xdummy.chain_e": 0, "xdummy.chain_o": 0,
             "xdummy.out_mid": 1, "xdummy.out_end": 0,
             "xpd_copy.t0": 1, "xpd_copy.t1": 1, "xpd_copy.t2": 1, "xpd_copy.t3": 0, "lead_copy": 0, "leadb_copy": 1,
             "xdiv.ckb": 1, "xdiv.a": 1, "xdiv.an": 0, "xdiv.b": 1, "ck_ctl": 0, "ck_ctl_buffered": 0}
    for flop in ("xfa", "xfb"):
        seeds.update({f"xdiv.{flop}.ckn": 0, f"xdiv.{flop}.m": 0, f"xdiv.{flop}.mb": 1, f"xdiv.{flop}.mf": 0,
                      f"xdiv.{flop}.s": 1, f"xdiv.{flop}.sb": 0})
    seeds.update({f"xdummy.shut{i}": 1 for i in range(22)})
    for port, level in first.bits().items():
        seeds[port] = level
    seeds.update(idle_levels("xa", first.bits()))
    return seeds


def moving_ports(settings):
    """Line ports whose level differs between any two of SETTINGS, in port order."""
    first = settings[0].bits()
    return [port for port in first if any(current.bits()[port] != first[port] for current in settings)]


def walk_deck(setup, clock, stop, name, static=None, flops=None, settle=False, arrivals=None, clock_load=None):
    """Line A in the core's surroundings, with dummy in place of line B.

    STATIC holds (time, setting) changes driven straight into the select
    buffers. FLOPS holds (time, setting) changes at the D inputs of
    flip-flops clocked by ck_ctl, as the controller's outputs are, and
    ARRIVALS, where given, the time by moving port from the crossing of
    ck_ctl_buffered to the crossing of that port's flop output. CLOCK_LOAD,
    in farads, adds the controller's clock port to ck_ctl_buffered. With
    SETTLE the deck only solves its operating point and writes its node
    voltages. Where setup holds "settled" node voltages, the operating point
    starts from them.
    """
    vdd = setup["vdd"]
    changes = static if static is not None else flops
    ports = list(codes.setting(0).bits())
    first = changes[0][1].bits()
    moving = moving_ports([current for _, current in changes])
    pins = [port if port in moving else f"held{first[port]}" for port in ports]
    held = [level for level in (0, 1) if f"held{level}" in pins]
    lines = [
        f"* line walk, {name}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
    ] + [f".include {ROOT / 'blocks' / block}.sp" for block in ("inbuf", "line", "dummy", "inv_fb", "pd", "div4")] + [
        "",
        "* SUPPLY",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "",
        "* CLOCK SOURCE",
        f"Vck src 0 {pwl(clock)}",
        f"Rck src ck_in {SOURCE_OHMS}",
        "Xinbuf ck_in ck0 VDD VSS inbuf",
        "Xdiv ck0 ck_ctl VDD VSS div4",
        "Xrep ck0 rep_in VDD VSS inv_s4 $ stand-ins for rep and clkdet",
        "Xdet ck0 det_in VDD VSS inv_s4",
        "Xck_ctl_buffer VSS VDD ck_ctl ck_ctl_buffered BUFx2_ASAP7_75t_R",
        "",
        "* LINE UNDER TEST",
        "XA ck0 ck90 en " + " ".join(pins) + " VDD VSS line",
        "",
        "* LOAD OF LINE A IN THE CORE",
        "Xdummy ck90 VDD VSS dummy $ line B's entry gates and outbuf's input",
        "Xfb_copy ck90 ckfb_copy VDD VSS inv_fb",
        "Xpd_copy ckfb_copy VSS lead_copy leadb_copy VDD VSS pd",
        "",
        "* WIRE LOAD",
    ]
    lines += [f"Cw_{net} {net} VSS {{cwire*cscale}}"
              for net in ("ck_in", "ck0", "rep_in", "det_in", "ck_ctl", "ck_ctl_buffered", "ck90", "ckfb_copy",
                          "lead_copy", "leadb_copy", "en")]
    lines += [
        "",
        "* CODES THROUGH KIT BUFFERS",
        f"Ven en_src 0 {vdd}",
        "Xben VSS VDD en_src en BUFx2_ASAP7_75t_R",
    ]
    # Selects that hold still through the run share one buffer a level, to save run time.
    for level in held:
        lines += [f"Vheld{level} held{level}_src 0 {vdd * level}",
                  f"Xbheld{level} VSS VDD held{level}_src held{level} BUFx2_ASAP7_75t_R",
                  f"Cw_held{level} held{level} VSS {{{pins.count(f'held{level}')}*cwire*cscale}}"]

    if flops is None:
        for port in moving:
            lines.append(f"V{port} {port}_src 0 {pwl(select_points(changes, port, vdd, stop))}")
    else:
        # The controller's flops update 20 ps after ck_ctl, as d_cosim does in the loop deck.
        lines += [
            f".model walk_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1p fall_delay=1p",
            f".model walk_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=15p t_fall=15p",
        ]
        if arrivals is None:
            lines += [".model walk_flop0 d_dff clk_delay=19p rise_delay=1p fall_delay=1p ic=0",
                      ".model walk_flop1 d_dff clk_delay=19p rise_delay=1p fall_delay=1p ic=1"]
            models = {port: f"walk_flop{first[port]}" for port in moving}
        else:
            # Each port's flop holds its own routed delay.
            lines += [f".model walk_flop_{port} d_dff clk_delay={delay * 1e12:.4f}p rise_delay=1p fall_delay=1p "
                      f"ic={first[port]}" for port, delay in flop_clock_delays(arrivals, moving).items()]
            models = {port: f"walk_flop_{port}" for port in moving}
        lines.append("aclock [ck_ctl_buffered] [d_ck_ctl] walk_adc")
        if clock_load is not None:
            lines.append(f"Cck_ctl_port ck_ctl_buffered VSS {clock_load:.6g} $ routed clock net of the controller")
        for port in moving:
            lines.append(f"V{port} {port}_next 0 {pwl(select_points(changes, port, vdd, stop))}")
        lines.append("anext [" + " ".join(f"{port}_next" for port in moving) + "] ["
                     + " ".join(f"d_{port}_next" for port in moving) + "] walk_adc")
        for port in moving:
            lines.append(f"aflop_{port} d_{port}_next d_ck_ctl NULL NULL d_{port} NULL {models[port]}")
        lines.append("aout [" + " ".join(f"d_{port}" for port in moving) + "] ["
                     + " ".join(f"{port}_src" for port in moving) + "] walk_dac")
    for port in moving:
        lines.append(f"Xb{port} VSS VDD {port}_src {port} BUFx2_ASAP7_75t_R")
    lines += [f"Cw_{port} {port} VSS {{cwire*cscale}}" for port in moving]

    # The operating point fails to converge at the slow and fast corners unless every
    # net is seeded with its level while the clock is low.
    seeds = {net: level for net, level in walk_seeds(changes[0][1]).items() if net not in ports or net in moving}
    seeds.update({f"{port}_src": first[port] for port in moving})
    seeds.update({f"held{level}": level for level in held})
    values = {net: "{vdd}" if level else "0" for net, level in seeds.items()}
    if setup.get("settled"):
        nets = list(setup["settled"]["voltages"]) + [f"held{level}" for level in held] + [f"xbheld{level}.an" for level in held]
        values.update({net: f"{value:.6g}" for net, value in
                       settled_values(setup["settled"], changes[0][1].bits(), nets, moving).items()})
    held = codes.enable_levels("xa")
    items = [(net, value) for net, value in values.items() if net not in held]
    lines.append("")
    for index in range(0, len(items), 8):
        lines.append(".nodeset " + " ".join(f"v({net})={value}" for net, value in items[index:index + 8]))
    lines += codes.enable_conditions(["xa"])

    if settle:
        analysis = ["op", "rusage all", f"wrnodev {name}.ic"]
    else:
        probes = ["ck0", "ck90"] + ([] if flops is None else ["ck_ctl_buffered"] + moving)
        analysis = [f"tran {WALK_STEP} {stop:.6e} 0 {WALK_MAX_STEP}", "rusage all",
                    f"wrdata {name}.dat " + " ".join(f"v({net})" for net in probes)]
    lines += [
        "",
        f".options method=trap reltol={WALK_RELTOL} klu",
        ".control",
        "* XSPICE devices would cut trtol to 1, so the default is kept and both kinds of deck integrate alike",
        "set xtrtol=7",
    ] + analysis + [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SETTLED OPERATING POINT

ENTRY_NET = re.compile(r"xa\.(x?)a([eo])(\d+)(\.\w+)?")
SLICE_NET = re.compile(r"xa\.(?:xs([eo])(\d+)(\.\w+)|wselb(\d+))")
PORT_NET = re.compile(r"(xb)?(sel_[eo]|wsel|held)(\d+)(\.an)?")


def template_index(bits, kind, level):
    """Index of a port of KIND (sel_e, sel_o or wsel) that BITS hold at LEVEL, or None."""
    return next((int(port[len(kind):]) for port, bit in bits.items()
                 if port.startswith(kind) and port[len(kind):].isdigit() and bit == level), None)


def settled_values(settled, bits, nets, moving):
    """Node voltages for the nets NETS of a deck whose line holds the select levels BITS.

    SETTLED holds the node voltages of the settling run and the select levels
    it held. A net of an entry gate, an interpolator slice or a select buffer
    takes the value of its counterpart there whose select stands at the same
    level; every other net of the line and its load rests at the same level
    whatever the code. Nets driven by a source, and select nets that the deck
    does not have (MOVING lists the selects on buffers of their own), are left out.
    """
    voltages, template = settled["voltages"], settled["bits"]
    found = {}
    for net in nets:
        if net in ("vdd", "vss", "src") or net.endswith(("_src", "_next")):
            continue
        source = net
        entry, slice_, port = ENTRY_NET.fullmatch(net), SLICE_NET.fullmatch(net), PORT_NET.fullmatch(net)
        if entry:
            x, chain, index, rest = entry.groups()
            twin = template_index(template, f"sel_{chain}", bits[f"sel_{chain}{index}"])
            source = None if twin is None else f"xa.{x}a{chain}{twin}{rest or ''}"
        elif slice_:
            chain, index, rest, inverted = slice_.groups()
            twin = template_index(template, "wsel", bits[f"wsel{index if inverted is None else inverted}"])
            source = None if twin is None else (f"xa.xs{chain}{twin}{rest}" if inverted is None else f"xa.wselb{twin}")
        elif port:
            buffer, kind, index, inside = port.groups()
            if kind == "held":
                level, kind = int(index), "sel_e"
            elif f"{kind}{index}" in moving:
                level = bits[f"{kind}{index}"]
            else:
                continue
            twin = template_index(template, kind, level)
            source = None if twin is None else f"{buffer or ''}{kind}{twin}{inside or ''}"
        if source in voltages:
            found[net] = voltages[source]
    return found


def read_settled(path):
    """Node voltages that wrnodev wrote at the operating point."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no node voltages {path}")
    text = path.read_text(errors="replace")
    if not re.search(r"Recorded at simulation time:\s*0\b", text):
        raise SimulationError(f"{path} was not written at the operating point")
    voltages = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", line.strip())
        if not found:
            raise SimulationError(f"{path}: unreadable line {line!r}")
        voltages[found.group(1)] = float(found.group(2))
    if not any(node.startswith("xa.") for node in voltages):
        raise SimulationError(f"{path} holds no node of the line")
    return voltages


def settle(setup):
    """Node voltages of the walk's deck at its operating point at SETTLE_CODE, and the run's CPU seconds.

    Every select is on a buffer of its own here, so the later decks find a
    counterpart for each of their nets. They start their operating point from
    these voltages, which spares each of them the gmin stepping that the
    seeded levels alone need.
    """
    sweep = [SETTLE_CODE] + COARSE_CODES
    changes = [(1e-9 * n, codes.setting(code)) for n, code in enumerate(sweep)]
    stop = 1e-9 * len(sweep)
    deck = walk_deck(setup, [(0.0, 0.0), (stop, 0.0)], stop, "settle", static=changes, settle=True)
    # The default solver finds this operating point in 2 to 16 CPU seconds at TT, SS and FF,
    # within 1 uV of KLU's, where KLU spent 334 CPU s at FF before it gave up.
    deck = deck.replace(f"reltol={WALK_RELTOL} klu", f"reltol={WALK_RELTOL}")
    _, seconds = run_deck(setup, deck, "settle", None)
    return {"voltages": read_settled(setup["dir"] / "settle.ic"), "bits": changes[0][1].bits()}, seconds


def walk_simulate(setup, clock, stop, name, static=None, flops=None):
    deck = walk_deck(setup, clock, stop, name, static=static, flops=flops)
    log, seconds = run_deck(setup, deck, name, stop)
    time, signals = read_wrdata(setup["dir"] / f"{name}.dat", stop=stop)
    return time, signals, seconds


def operating_point_iterations(log):
    """Newton iterations of the operating point, from the iteration counts in an ngspice log, or None."""
    total = re.findall(r"Total iterations = (\d+)", log)
    transient = re.findall(r"Transient iterations = (\d+)", log)
    if not total:
        return None
    return int(total[-1]) - (int(transient[-1]) if transient else 0)


def run_deck(setup, deck, name, stop):
    """Log and CPU seconds of a walk deck that runs to STOP (None for an operating point alone),
    a failed first try included."""
    # KLU misses the operating point of some walk decks (the whole walk's table at TT),
    # where the default solver finds it, so such a deck is repeated without KLU.
    lost = 0.0
    try:
        log = run(deck, setup["dir"], name)
    except SimulationError as error:
        written = setup["dir"] / f"{name}.log"
        if (f"reltol={WALK_RELTOL} klu" not in deck or not written.is_file()
                or "operating point could not" not in written.read_text(errors="replace")):
            raise
        lost = error.cpu_seconds or 0.0
        print(f"line bench: run {name} found no operating point under KLU after {lost:.1f} CPU s, "
              "repeated with the default solver")
        log = run(deck.replace(f"reltol={WALK_RELTOL} klu", f"reltol={WALK_RELTOL}"), setup["dir"], name)
    seconds = cpu_seconds(log)
    if seconds is None:
        raise SimulationError(f"{name}: no CPU time for the run")
    iterations = operating_point_iterations(log)
    simulated = "operating point only" if stop is None else f"{stop * 1e9:.3f} ns simulated"
    print(f"line bench: run {name}, {simulated}, operating point in "
          f"{'unknown' if iterations is None else iterations} iterations, {seconds:.1f} CPU s and "
          f"{log.wall_seconds:.1f} s wall")
    return log, seconds + lost


# WALK THROUGH THE BOUNDARIES

def expected_windows(inputs, polarity, changes, delays, guard):
    """Expected output edge of every input edge of one polarity, as (polarity, nominal, low, high) rows.

    CHANGES holds (start, code) for every code change at the line's select
    pins, in time order, the first being the preset code with a start of
    minus infinity. An edge is due after the delay of the code in force when it
    enters. Any code that comes into force while it is inside the line, or
    within GUARD before it enters, may set its delay instead.
    """
    starts = np.array([start for start, _ in changes], dtype=float)
    if np.any(np.diff(starts) <= 0):
        raise ValueError("code changes are not in time order")
    rows = []
    for entry in np.asarray(inputs, dtype=float):
        now = int(np.searchsorted(starts, entry, side="right")) - 1
        if now < 0:
            raise ValueError(f"input edge at {entry:.6g} s comes before the preset code")
        first = max(int(np.searchsorted(starts, entry - guard, side="right")) - 1, 0)
        span = [delays[changes[first][1]]]
        j = first + 1
        while j < len(changes) and starts[j] <= entry + max(span):
            span.append(delays[changes[j][1]])
            j += 1
        rows.append((polarity, entry + delays[changes[now][1]], entry + min(span), entry + max(span)))
    return rows


def select_windows(time, levels, settings, controller, vdd, reach=FAST_PERIOD / 2):
    """First and last select crossing of every scheduled change.

    Change n must start after rising edge n of ck_ctl and be over within
    REACH, and no select may move anywhere else.
    """
    ports = list(levels)
    crossed = {port: measure.crossings(time, levels[port], vdd / 2, hysteresis=EDGE_BAND * vdd) for port in ports}
    windows = []
    used = {port: 0 for port in ports}
    for n, (before, after) in enumerate(zip(settings, settings[1:])):
        moved = [port for port in ports if before.bits()[port] != after.bits()[port]]
        if not moved:
            raise SimulationError(f"code change {n + 1} moves no select")
        if n >= controller.size:
            raise SimulationError(f"ck_ctl rose {controller.size} times for {len(settings) - 1} code changes")
        opens, closes = controller[n], controller[n] + reach
        times = []
        for port in moved:
            inside = crossed[port][(crossed[port] > opens) & (crossed[port] < closes)]
            if inside.size != 1:
                raise SimulationError(f"{port} crosses {inside.size} times after rising edge {n + 1} of ck_ctl, not once")
            times.append(inside[0])
            used[port] += 1
        windows.append((min(times), max(times)))
    stray = [port for port in ports if crossed[port].size != used[port]]
    if stray:
        raise SimulationError(f"{', '.join(stray)} moved outside the code changes")
    return windows


def walk_table(walked, tables):
    """Source run, rising and falling delay of each walked code found in TABLES, which are tried in order,
    and the walked codes that none of them holds."""
    found, missing = {}, []
    for code in walked:
        source = next((name for name, table in tables.items() if code in table), None)
        if source is None:
            missing.append(code)
        else:
            found[code] = (source,) + tuple(tables[source][code])
    return found, missing


def walk_static(setup, walked, tables):
    """Source run, rising and falling delay of every code the walk visits, and the CPU seconds spent on them.

    Codes that the sweeps already hold come from them, since they ran on the same deck
    and load; the rest take one static deck of their own.
    """
    found, missing = walk_table(walked, tables)
    seconds = 0.0
    if missing:
        rise, fall, seconds = static_delays(setup, missing, coarse_bounds(missing), "walk_table")
        found.update({code: ("walk_table", float(r), float(f)) for code, r, f in zip(missing, rise, fall)})
    return {code: found[code] for code in walked}, seconds


def judge_walk(setup, name, time, ck0, ck90, vdd, in_force, table, stop, tolerance):
    """ck90's expected and actual edges of a walk deck, written to and read back from its record,
    with the counts and the largest deviation from classify_edges."""
    expected = []
    for edge, sign in (("rise", 1), ("fall", -1)):
        inputs = measure.edge_times(time, ck0, vdd, edge)
        expected += expected_windows(inputs, sign, in_force, table[edge], SELECT_GUARD)
    cutoff = stop - WALK_END
    expected = [row for row in expected if row[3] + WALK_REACH <= cutoff]
    last = max(row[3] for row in expected) + WALK_REACH
    when, polarity, runts = measure.output_events(time, ck90, vdd, RUNT_WIDTH)
    edges = [(p, t) for p, t in zip(polarity, when) if t <= last]
    runts = [t for t in runts if t <= last]
    record = setup["dir"] / f"{name}.csv"
    measure.write_walk_record(record, expected, edges, runts)
    expected, edges, runts = measure.read_walk_record(record)
    counts, deviation = measure.classify_edges(expected, edges, runts, tolerance, WALK_REACH)
    return expected, edges, runts, counts, deviation


def walk_boundary(setup, boundary, table, tolerance):
    """Counts, largest deviation and CPU seconds of one short deck at the controller's cadence across BOUNDARY."""
    cycles = list(codes.walk(codes.boundary_codes(boundary)))
    forced = [code for code, _ in cycles]
    settings = [current for _, current in cycles]
    period = FAST_PERIOD
    start = LEAD_IN
    changes = len(settings) - 1
    longest = max(max(table["rise"][code], table["fall"][code]) for code in forced)
    stop = start + (CONTROLLER_CYCLE * (changes - 1) + WALK_TAIL) * period + longest + WALK_END
    count = int((stop - start) // period)
    clock = clock_points(start + period * np.arange(count), period / 2 - CLOCK_EDGE, setup["vdd"], stop)

    # Each next code reaches the flops' D inputs an input cycle before the falling
    # edge of ck0 that raises ck_ctl, so it is taken on that rising edge of ck_ctl.
    loads = [(0.0, settings[0])] + [(start + CONTROLLER_CYCLE * n * period, current)
                                    for n, current in enumerate(settings[1:])]
    name = f"walk_{boundary}"
    time, signals, seconds = walk_simulate(setup, clock, stop, name, flops=loads)
    vdd = setup["vdd"]
    ck0, ck90, ck_ctl = signals[:3]
    levels = dict(zip(moving_ports(settings), signals[3:]))

    # CONTROLLER PHASE
    controller = measure.edge_times(time, ck_ctl, vdd, "rise")
    for n, (when, _) in enumerate(loads[1:]):
        if n >= controller.size or not when + period / 4 < controller[n] < when + period:
            raise SimulationError(f"{name}: ck_ctl does not rise one input cycle after code change {n + 1} is loaded")
    windows = select_windows(time, levels, settings, controller, vdd)
    in_force = [(-np.inf, forced[0])] + [(window[0], code) for window, code in zip(windows, forced[1:])]

    # EXPECTED AND ACTUAL EDGES
    expected, _, _, counts, deviation = judge_walk(setup, name, time, ck0, ck90, vdd, in_force, table, stop, tolerance)

    chain = codes.moving_chain(boundary)
    print(f"line bench: boundary {boundary} ({'no chain moves' if chain is None else f'chain {chain.upper()} moves'}), "
          f"codes {' '.join(map(str, forced))}, {len(expected)} edges judged, late {counts['late']}, "
          f"early {counts['early']}, missing {counts['missing']}, extra {counts['extra']}, runts {counts['runt']}, "
          f"largest deviation {deviation * 1e12:.3f} ps")
    return counts, deviation, seconds


def walk(setup, boundaries, tolerance, tables):
    """Glitches and the largest per-edge deviation while the codes cross BOUNDARIES at 3.2 GHz,
    and the CPU seconds of the walk's static table and of its decks."""
    walked = sorted({code for boundary in boundaries for code in codes.boundary_codes(boundary)})
    found, table_seconds = walk_static(setup, walked, tables)
    table = {"rise": {code: found[code][1] for code in walked}, "fall": {code: found[code][2] for code in walked}}
    write_table(setup["dir"] / "walk_delays.csv", [found[code][:1] + (code,) + found[code][1:] for code in walked])
    sources = {}
    for code in walked:
        sources.setdefault(found[code][0], []).append(code)
    total = {"late": 0, "early": 0, "missing": 0, "extra": 0, "runt": 0, "total": 0}
    deviations = {}
    deck_seconds = 0.0
    for boundary in boundaries:
        counts, deviation, seconds = walk_boundary(setup, boundary, table, tolerance)
        deck_seconds += seconds
        for kind in total:
            total[kind] += counts[kind]
        if np.isfinite(deviation):
            deviations[boundary] = deviation
    worst_boundary, deviation = worst(deviations, "abs")

    print(f"line bench: walk_boundaries = {', '.join(map(str, boundaries))}")
    print("line bench: static table of the walked codes with the walk's load in walk_delays.csv, "
          + "; ".join(f"codes {', '.join(map(str, taken))} from run {name}" for name, taken in sources.items())
          + f", largest deviation at boundary {worst_boundary}")
    print(f"glitches = {total['total']}")
    for kind in ("late", "early", "missing", "extra", "runt"):
        print(f"glitches_{kind} = {total[kind]}")
    print(f"walk_boundary_count = {len(boundaries)}")
    print(f"walk_deviation_ps = {deviation * 1e12:.3f}")
    print(f"walk_tolerance_ps = {tolerance * 1e12:.3f}")
    return {"walk_table": table_seconds, "walk_decks": deck_seconds}


# CODES AT THE ROUTED ARRIVAL

ARRIVALS = ROOT / "flow" / "code_arrival_slow.csv"
ARRIVAL_CORNER = "ss"  # corner of the routed controller's arrivals in ARRIVALS
ARRIVAL_HEADER = ["port", "latest_ps", "earliest_ps"]
ADC_DELAY = 1e-12  # walk_adc
FLOP_DELAY = 1e-12  # rise_delay and fall_delay of the walk's flops, after clk_delay
DAC_EDGE = 15e-12  # walk_dac ramp, crossing half way up
ARRIVAL_ERROR = 2e-12  # largest error of a select source's crossing against its arrival


def deck_port(name):
    """Line port of a controller port name (sel_e[3] is sel_e3)."""
    found = re.fullmatch(r"(sel_[eo]|wsel)\[(\d+)\]", name)
    port = found and found.group(1) + found.group(2)
    if not port or port not in codes.setting(0).bits():
        raise ValueError(f"{name!r} is not a line code port")
    return port


def read_arrivals(path):
    """Latest and earliest arrival in seconds of every line port ("ports") and the load of the controller's
    clock port in farads ("load"), from the table generated from a flow run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no arrival table {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise SimulationError(f"{path} does not begin with the line of its generator")
    load = re.fullmatch(r"# ck_ctl port load (\d+\.?\d*) fF", lines[1].strip()) if len(lines) > 1 else None
    if not load or not 0 < float(load.group(1)) < 100:
        raise SimulationError(f"{path} gives no load of the ck_ctl port on its second line")
    rows = list(csv.reader(lines[2:]))
    if not rows or rows[0] != ARRIVAL_HEADER:
        raise SimulationError(f"{path} has no header {','.join(ARRIVAL_HEADER)}")
    arrivals = {}
    for row in rows[1:]:
        try:
            if len(row) != len(ARRIVAL_HEADER):
                raise ValueError(f"{len(row)} fields")
            port, latest, earliest = deck_port(row[0]), float(row[1]) * 1e-12, float(row[2]) * 1e-12
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable row {','.join(row)!r}: {error}") from None
        if port in arrivals:
            raise SimulationError(f"{path} holds {row[0]} twice")
        if not (np.isfinite(latest) and 0 < earliest <= latest):
            raise SimulationError(f"{path}: {row[0]} arrives at {row[2]} ps at the earliest and {row[1]} ps at the latest")
        arrivals[port] = (latest, earliest)
    missing = [port for port in codes.setting(0).bits() if port not in arrivals]
    if missing:
        raise SimulationError(f"{path} holds no arrival of {', '.join(missing)}")
    return {"ports": arrivals, "load": float(load.group(1)) * 1e-15}


def arrival_table(setup):
    """The routed arrivals, which hold at the slow corner alone."""
    if setup["name"] != ARRIVAL_CORNER:
        raise SimulationError(f"the arrivals in {ARRIVALS.name} are of corner {ARRIVAL_CORNER}, not {setup['name']}")
    return read_arrivals(ARRIVALS)


def flop_clock_delays(arrivals, ports):
    """clk_delay of the flop of each of PORTS that puts the crossing of its source ARRIVALS[port]
    after the crossing of ck_ctl_buffered."""
    delays = {}
    for port in ports:
        delay = arrivals[port] - ADC_DELAY - FLOP_DELAY - DAC_EDGE / 2
        if not delay > 0:
            raise ValueError(f"{port} arrives {arrivals[port] * 1e12:.2f} ps after ck_ctl, before the walk's flops can")
        delays[port] = delay
    return delays


def nearest_boundary(code):
    """Coarse boundary nearest CODE, the lower of two as near."""
    if not 0 <= code <= codes.TOP:
        raise ValueError(f"code {code} outside 0..{codes.TOP}")
    below = min(max(codes.SLICES * int(code // codes.SLICES), codes.BOUNDARIES[0]), codes.BOUNDARIES[-2])
    above = below + codes.SLICES
    return below if code - below <= above - code else above


def source_errors(time, sources, settings, controller, arrivals, vdd):
    """Time of each select source's crossing less its intended time, in change order.

    Change n must move each of its ports once between rising edges n and n + 1
    of ck_ctl_buffered (CONTROLLER), where it is due ARRIVALS[port] after
    edge n, and no source may move anywhere else.
    """
    ports = list(sources)
    crossed = {port: measure.crossings(time, sources[port], vdd / 2, hysteresis=EDGE_BAND * vdd) for port in ports}
    used = dict.fromkeys(ports, 0)
    errors = []
    for n, (before, after) in enumerate(zip(settings, settings[1:])):
        if n >= controller.size:
            raise SimulationError(f"ck_ctl_buffered rose {controller.size} times for {len(settings) - 1} code changes")
        closes = controller[n + 1] if n + 1 < controller.size else np.inf
        for port in ports:
            if before.bits()[port] == after.bits()[port]:
                continue
            inside = crossed[port][(crossed[port] > controller[n]) & (crossed[port] < closes)]
            if inside.size != 1:
                raise SimulationError(f"{port}_src crosses {inside.size} times after rising edge {n + 1} of "
                                      "ck_ctl_buffered, not once")
            used[port] += 1
            errors.append(inside[0] - controller[n] - arrivals[port])
    stray = [port for port in ports if crossed[port].size != used[port]]
    if stray:
        raise SimulationError(f"{', '.join(stray)} moved at the source outside the code changes")
    if not errors:
        raise SimulationError("no select source moved")
    return np.asarray(errors)


def outside_span(expected, edges, reach):
    """Largest distance of an output edge outside the window it is matched to, zero where none is.

    Windows and edges are matched as classify_edges matches them, and at least
    one edge must match.
    """
    expected = np.asarray(expected, dtype=float).reshape(-1, 4)
    edges = np.asarray(edges, dtype=float).reshape(-1, 2)
    if not (np.all(np.isfinite(expected)) and np.all(np.isfinite(edges))):
        raise ValueError("a window or an edge is not finite")
    matches, _ = measure.match_edges(expected, edges, reach)
    distances = [max(when - high, low - when, 0.0) for (_, low, high), when in matches if when is not None]
    if not distances:
        raise ValueError("no output edge matches a window")
    return float(max(distances))


def add_probes(deck, name, nets):
    """DECK with NETS added to the end of its wrdata line."""
    lines = deck.split("\n")
    found = [index for index, text in enumerate(lines) if text.startswith(f"wrdata {name}.dat ")]
    if len(found) != 1:
        raise SimulationError(f"{name}: {len(found)} wrdata lines in the deck, 1 expected")
    lines[found[0]] += "".join(f" v({net})" for net in nets)
    return "\n".join(lines)


def rise_lags(reference, later):
    """Time from the last REFERENCE time before each of LATER to it."""
    reference, later = np.asarray(reference, dtype=float), np.asarray(later, dtype=float)
    index = np.searchsorted(reference, later) - 1
    if later.size == 0 or np.any(index < 0):
        raise SimulationError("an edge has no reference edge before it")
    return later - reference[index]


def arrival_boundary(setup, boundary, table, tolerance, arrivals, clock_load, deck):
    """Figures and CPU seconds of one deck that walks BOUNDARY at the controller's cadence with
    every select leaving the controller ARRIVALS[port] after ck_ctl_buffered rises, which
    drives the controller's clock port (CLOCK_LOAD)."""
    cycles = list(codes.walk(codes.boundary_codes(boundary)))
    forced = [code for code, _ in cycles]
    settings = [current for _, current in cycles]
    moving = moving_ports(settings)
    period = FAST_PERIOD
    start = 100e-12
    changes = len(settings) - 1
    longest = max(max(table["rise"][code], table["fall"][code]) for code in forced)

    # A routed code reaches the line after the rising ck0 edge that the walk's codes reach,
    # so the run goes on one input cycle longer to judge as many edges after the last change.
    stop = start + (CONTROLLER_CYCLE * (changes - 1) + WALK_TAIL + 1) * period + longest + WALK_END
    count = int((stop - start) // period)
    clock = clock_points(start + period * np.arange(count), period / 2 - CLOCK_EDGE, setup["vdd"], stop)
    loads = [(0.0, settings[0])] + [(start + CONTROLLER_CYCLE * n * period, current)
                                    for n, current in enumerate(settings[1:])]
    name = f"arrival_{deck}"
    try:
        text = walk_deck(setup, clock, stop, name, flops=loads, arrivals={port: arrivals[port] for port in moving},
                         clock_load=clock_load)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    text = add_probes(text, name, ["ck_ctl"] + [f"{port}_src" for port in moving])
    _, seconds = run_deck(setup, text, name, stop)
    time, signals = read_wrdata(setup["dir"] / f"{name}.dat", stop=stop)
    if len(signals) != 4 + 2 * len(moving):
        raise SimulationError(f"{name}: {len(signals)} signals, {4 + 2 * len(moving)} expected")
    vdd = setup["vdd"]
    ck0, ck90, ck_ctl_buffered = signals[:3]
    levels = dict(zip(moving, signals[3:3 + len(moving)]))
    ck_ctl = signals[3 + len(moving)]
    sources = dict(zip(moving, signals[4 + len(moving):]))

    # CONTROLLER PHASE AND SOURCES
    controller = measure.edge_times(time, ck_ctl_buffered, vdd, "rise")
    for n, (when, _) in enumerate(loads[1:]):
        if n >= controller.size or not when + period / 4 < controller[n] < when + period:
            raise SimulationError(f"{name}: ck_ctl does not rise one input cycle after code change {n + 1} is loaded")
    buffer = rise_lags(measure.edge_times(time, ck_ctl, vdd, "rise"), controller)
    errors = source_errors(time, sources, settings, controller, arrivals, vdd)
    windows = select_windows(time, levels, settings, controller, vdd, reach=period)
    in_force = [(-np.inf, forced[0])] + [(window[0], code) for window, code in zip(windows, forced[1:])]
    select_buffer = max(float(np.max(rise_lags(measure.edge_times(time, sources[port], vdd, "both"),
                                               measure.edge_times(time, levels[port], vdd, "both"))))
                        for port in moving)

    # SELECTS AGAINST THE EDGES IN LINE A
    rises = measure.edge_times(time, ck0, vdd, "rise")
    falls = measure.edge_times(time, ck0, vdd, "fall")
    after_rise = rise_lags(rises, [first for first, _ in windows])
    before_fall = [falls[np.searchsorted(falls, last)] - last for _, last in windows
                   if np.searchsorted(falls, last) < falls.size]
    if len(before_fall) != len(windows):
        raise SimulationError(f"{name}: no falling ck0 edge after the last code change")
    entered = [table["rise"][code] for code in forced[:-1]]

    # EXPECTED AND ACTUAL EDGES
    expected, edges, runts, counts, deviation = judge_walk(setup, name, time, ck0, ck90, vdd, in_force, table, stop,
                                                           tolerance)
    try:
        outside = outside_span(expected, edges, WALK_REACH)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None

    print(f"line bench: deck {name}, boundary {boundary}, codes {' '.join(map(str, forced))}, selects "
          + ", ".join(f"{port} {arrivals[port] * 1e12:.2f}" for port in moving)
          + f" ps after ck_ctl_buffered, sources {np.min(errors) * 1e12:+.2f} to {np.max(errors) * 1e12:+.2f} ps off")
    print(f"line bench: deck {name}, selects reach line A {np.min(after_rise) * 1e12:.1f} to "
          f"{np.max(after_rise) * 1e12:.1f} ps after a rising ck0 edge enters it (rising delay "
          f"{min(entered) * 1e12:.1f} to {max(entered) * 1e12:.1f} ps) and settle {min(before_fall) * 1e12:.1f} ps or more "
          f"before the next falling edge enters; {len(expected)} edges judged, late {counts['late']}, early "
          f"{counts['early']}, missing {counts['missing']}, extra {counts['extra']}, runts {counts['runt']}")
    return {"counts": counts, "deviation": deviation, "outside": outside,
            "error": float(np.max(np.abs(errors))), "buffer": float(np.max(buffer)), "select_buffer": select_buffer,
            "after_rise": float(np.min(after_rise)), "before_fall": float(min(before_fall))}, seconds


def arrival_walk(setup, found, routed):
    """Walk the boundary next to the 3.2 GHz code in both directions, once with every select at its
    latest arrival and once at its earliest, and print the arrival figures; the CPU seconds of the
    static table and of the decks. ROUTED holds the arrivals and the clock port's load."""
    arrivals = routed["ports"]
    boundary = nearest_boundary(found["codes"][0])
    walked = sorted(set(codes.boundary_codes(boundary)))
    static, table_seconds = walk_static(setup, walked, found["tables"])
    table = {"rise": {code: static[code][1] for code in walked}, "fall": {code: static[code][2] for code in walked}}
    write_table(setup["dir"] / "arrival_delays.csv", [static[code][:1] + (code,) + static[code][1:] for code in walked])
    tolerance = found["largest_fine_step"]
    results, deck_seconds = {}, 0.0
    for deck, column in (("late", 0), ("early", 1)):
        results[deck], seconds = arrival_boundary(setup, boundary, table, tolerance,
                                                  {port: pair[column] for port, pair in arrivals.items()},
                                                  routed["load"], deck)
        deck_seconds += seconds
    moving = moving_ports([current for _, current in codes.walk(codes.boundary_codes(boundary))])

    print(f"line bench: arrivals from {ARRIVALS.relative_to(ROOT)}, counted from ck_ctl at the controller's port "
          "(ck_ctl_buffered) to each select's source in front of its kit buffer, with the routed clock net of "
          f"{routed['load'] * 1e15:.2f} fF on ck_ctl_buffered; the schematic line with the routed controller's "
          "slow-corner timing")
    print(f"arrival_boundary = {boundary}")
    print(f"arrival_latest_ps = {max(arrivals[port][0] for port in moving) * 1e12:.2f}")
    print(f"arrival_earliest_ps = {min(arrivals[port][1] for port in moving) * 1e12:.2f}")
    for deck, result in results.items():
        print(f"arrival_{deck}_glitches = {result['counts']['total']}")
        print(f"arrival_{deck}_deviation_ps = {result['deviation'] * 1e12:.3f}")
        print(f"arrival_{deck}_outside_ps = {result['outside'] * 1e12:.3f}")
        print(f"arrival_{deck}_source_error_ps = {result['error'] * 1e12:.3f}")
        print(f"arrival_{deck}_after_rise_ps = {result['after_rise'] * 1e12:.1f}")
        print(f"arrival_{deck}_before_fall_ps = {result['before_fall'] * 1e12:.1f}")
    error = max(result["error"] for result in results.values())
    print(f"arrival_glitches = {sum(result['counts']['total'] for result in results.values())}")
    print(f"arrival_outside_ps = {max(result['outside'] for result in results.values()) * 1e12:.3f}")
    print(f"arrival_source_error_ps = {error * 1e12:.3f}")
    print(f"arrival_clock_load_ff = {routed['load'] * 1e15:.2f}")
    print(f"arrival_clock_buffer_ps = {max(result['buffer'] for result in results.values()) * 1e12:.2f}")
    print(f"arrival_select_buffer_ps = {max(result['select_buffer'] for result in results.values()) * 1e12:.2f}")
    print(f"arrival_tolerance_ps = {tolerance * 1e12:.3f}")
    if error > ARRIVAL_ERROR:
        raise SimulationError(f"a select source crosses {error * 1e12:.2f} ps from its arrival, more than "
                              f"{ARRIVAL_ERROR * 1e12:.0f} ps")
    return {"walk_table": table_seconds, "arrival_decks": deck_seconds}


def cpu_report(parts, total, runs, wall):
    """Lines that give the CPU seconds of each part of the bench, the walk's, and the whole run's CPU minutes."""
    if total + 1e-6 < sum(parts.values()):
        raise SimulationError(f"the parts took {sum(parts.values()):.1f} CPU s, more than the {total:.1f} s of the whole run")
    lines = [f"cpu_{part}_s = {seconds:.1f}" for part, seconds in parts.items()]
    lines.append(f"walk_cpu_s = {parts.get('walk_table', 0.0) + parts.get('walk_decks', 0.0):.1f}")
    lines.append(f"line bench: {runs} ngspice runs, CPU from getrusage of each ngspice process, "
                 f"{wall / 60:.1f} minutes wall for the whole bench")
    lines.append(f"cpu_minutes = {total / 60:.2f}")
    return lines


def main():
    # Normal priority, like the loop runs: the bench runs one deck at a time, and at lowered
    # priority it ended last in CI, 45 minutes after it started, for 22 CPU minutes.
    started, runs_before = spent()
    wall_start = monotonic()
    setup = corner()
    arrivals = arrival_table(setup) if sys.argv[1:2] == ["arrival"] else None
    setup["settled"], settle_seconds = settle(setup)
    if len(sys.argv) > 1 and sys.argv[1] == "probe":
        sweep = [0, 1, 4, 7, 8, 16, 24, 176, 184]
        rise, fall, _ = static_delays(setup, sweep, coarse_bounds(sweep), "probe")
        for code, r, f in zip(sweep, rise, fall):
            print(f"code {code}: rise {r * 1e12:.2f} ps, fall {f * 1e12:.2f} ps")
        return
    found = characterize(setup)
    if len(sys.argv) > 1 and sys.argv[1] == "walk":
        boundaries = list(codes.BOUNDARIES)
    else:
        boundaries = codes.walk_boundaries(found["codes"])

    parts = {"settle": settle_seconds}
    parts.update(found["cpu"])

    # An edge may land up to one largest fine step outside the delays of the codes in
    # force while it crosses the line, since every correction of the loop moves it that far.
    if arrivals is None:
        parts.update(walk(setup, boundaries, found["largest_fine_step"], found["tables"]))
    else:
        parts.update(arrival_walk(setup, found, arrivals))
    finished, runs_after = spent()
    for line in cpu_report(parts, finished - started, runs_after - runs_before, monotonic() - wall_start):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"line bench: {error}", file=sys.stderr)
        sys.exit(1)
