import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import codes  # noqa: E402
from qdll.measure import count_glitches, edge_delays, edge_times, worst  # noqa: E402
from qdll.spice import SimulationError, corner, cpu_seconds, read_wrdata, run  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAST_PERIOD = 312.5e-12
SLOW_PERIOD = 625e-12
QUARTER_FAST = FAST_PERIOD / 4
QUARTER_SLOW = SLOW_PERIOD / 4
CLOCK_EDGE = 20e-12
SELECT_EDGE = 15e-12
SOURCE_OHMS = 100
LINE_B_CODE = 0
CONTROLLER_CYCLE = 4

COARSE_CODES = list(range(0, codes.TOP + 1, codes.SLICES))
WARM_CYCLES = 1
HIGH_TIME = 100e-12  # below the 3.2 GHz half period to save run time, delays read as with 1 ns cycles
SOURCE_TO_LINE = 35e-12  # clock source edge start to line input, about 31 ps at SS
SETTLE = 20e-12  # idle time after the latest output edge a cycle allows
CODE_LEAD = 40e-12  # codes change this long before a rising input edge
BOUND_BASE = 45e-12  # delay bound of the coarse sweep, about 1.1 times the SS delay
BOUND_SLOPE = 1.7e-12  # per code
FINE_BOUND = 1.05  # fine sweep bound over the measured delay at its top code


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


def deck(setup, clock, changes, stop, name):
    vdd = setup["vdd"]
    fixed = codes.setting(LINE_B_CODE).bits()
    ports = list(fixed)
    lines = [
        f"* line bench, {name}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {ROOT / 'blocks/inbuf.sp'}",
        f".include {ROOT / 'blocks/line.sp'}",
        f".include {ROOT / 'blocks/outbuf.sp'}",
        f".include {ROOT / 'blocks/dummy.sp'}",
        "",
        "* SUPPLY",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "",
        "* CLOCK SOURCE",
        f"Vck src 0 {pwl(clock)}",
        f"Rck src ck_in {{{SOURCE_OHMS}*rscale}}",
        "Xinbuf ck_in ck0 VDD VSS inbuf",
        "Xrep ck0 rep_in VDD VSS inv_s4 $ stand-ins for rep, div4 and clkdet",
        "Xdiv ck0 div_in VDD VSS inv_s4",
        "Xdet ck0 det_in VDD VSS inv_s4",
        "Cw_rep rep_in VSS {cwire*cscale}",
        "Cw_div div_in VSS {cwire*cscale}",
        "Cw_det det_in VSS {cwire*cscale}",
        "Cw_ck_in ck_in VSS {cwire*cscale}",
        "Cw_ck0 ck0 VSS {cwire*cscale}",
        "",
        "* CODES THROUGH KIT BUFFERS",
        f"Ven en_src 0 {vdd}",
        "Xben VSS VDD en_src en BUFx2_ASAP7_75t_R",
        "Cw_en en VSS {cwire*cscale}",
    ]
    for port in ports:
        lines.append(f"V{port} {port}_src 0 {pwl(select_points(changes, port, vdd, stop))}")
        lines.append(f"Xb{port} VSS VDD {port}_src {port} BUFx2_ASAP7_75t_R")
        lines.append(f"Cw_{port} {port} VSS {{cwire*cscale}}")

    # The operating point fails to converge at the slow and fast corners unless every
    # net is seeded with its level while the clock is low.
    first = changes[0][1].bits()
    seeds = {"en": 1, "en_src": 1, "ck_in": 0, "xinbuf.b1": 1, "xinbuf.b2": 0, "xinbuf.b3": 1, "ck0": 0,
             "ck90": 0, "ck180": 0, "xout.mid": 1, "ck_out": 0}
    for port in ports:
        seeds[port] = seeds[f"{port}_src"] = first[port]
    seeds.update(idle_levels("xa", first))
    seeds.update(idle_levels("xb", fixed))
    for index in range(0, len(seeds), 8):
        chunk = list(seeds.items())[index:index + 8]
        lines.append(".nodeset " + " ".join(f"v({net})={'{vdd}' if level else '0'}" for net, level in chunk))

    lines += [
        "",
        "* LINE UNDER TEST",
        "XA ck0 ck90 en " + " ".join(ports) + " VDD VSS line",
        "Cw_ck90 ck90 VSS {cwire*cscale}",
        "",
        "* NEXT STAGE",
        "XB ck90 ck180 VDD " + " ".join("VDD" if fixed[port] else "VSS" for port in ports) + " VDD VSS line",
        "Cw_ck180 ck180 VSS {cwire*cscale}",
        "Xdummy ck180 VDD VSS dummy",
        "Xout ck90 ck_out VDD VSS outbuf",
        "Cload ck_out VSS {20f*cscale}",
        "",
        ".options method=trap reltol=1e-4 klu",
        f".tran 1p {stop:.6e}",
        ".control",
        "run",
        "rusage all",
        f"wrdata {name}.dat v(ck0) v(ck90)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, clock, changes, stop, name):
    log = run(deck(setup, clock, changes, stop, name), setup["dir"], name)
    seconds = cpu_seconds(log)
    print(f"line bench: run {name} took {seconds if seconds is not None else 'unknown'} s of CPU")
    time, (ck0, ck90) = read_wrdata(setup["dir"] / f"{name}.dat", stop=stop)
    return time, ck0, ck90


# MEASUREMENTS

def sweep_delays(time, clock_in, clock_out, vdd, warm, deadlines):
    """Rising and falling delay of each measured cycle, after WARM cycles that are not.

    DEADLINES holds, for every measured cycle, the time at which its code gives
    way to the next. An output edge after that, a missing one or an extra one
    fails the sweep.
    """
    deadlines = np.asarray(deadlines, dtype=float)
    if deadlines.ndim != 1 or deadlines.size == 0 or not np.all(np.isfinite(deadlines)):
        raise ValueError("deadlines must be one finite time per cycle")
    count = deadlines.size
    delays = []
    for edge in ("rise", "fall"):
        inputs = edge_times(time, clock_in, vdd, edge)
        outputs = edge_times(time, clock_out, vdd, edge)
        if inputs.size != warm + count:
            raise ValueError(f"{inputs.size} input {edge} edges where {warm + count} were driven")
        if outputs.size != inputs.size:
            raise ValueError(f"{outputs.size} output {edge} edges for {inputs.size} input edges")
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
    """Rising and falling delay of every code in SWEEP, one clock cycle each.

    Each cycle lasts as long as its code's delay bound needs. Codes change while
    the input is low and the output has settled, so every chain node rests at its
    idle level and the next rising edge already sees the new code.
    """
    start = 100e-12
    lengths = [HIGH_TIME + SOURCE_TO_LINE + bound + SETTLE + CODE_LEAD for bound in [bounds[0]] * WARM_CYCLES + list(bounds)]
    rises = start + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
    stop = rises[-1] + lengths[-1]
    clock = clock_points(rises, HIGH_TIME, setup["vdd"], stop)
    changes = [(0.0, codes.setting(sweep[0]))]
    for index, code in enumerate(sweep[1:], start=1):
        changes.append((rises[WARM_CYCLES + index] - CODE_LEAD, codes.setting(code)))
    time, ck0, ck90 = simulate(setup, clock, changes, stop, name)
    deadlines = [when for when, _ in changes[1:]] + [stop]
    try:
        return sweep_delays(time, ck0, ck90, setup["vdd"], WARM_CYCLES, deadlines)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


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
    rise, fall = static_delays(setup, COARSE_CODES, coarse_bounds(COARSE_CODES), "coarse")
    rows = [("coarse", code, r, f) for code, r, f in zip(COARSE_CODES, rise, fall)]
    coarse_step = float(np.mean(np.diff(fall)))
    spare_low, spare_high = spare_steps(fall, QUARTER_FAST, QUARTER_SLOW)

    # FINE CODES AROUND THE 3.2 GHZ QUARTER
    # Two adjacent coarse steps give one of each chain parity, since the chains swap
    # roles at every coarse boundary.
    first = int(np.clip(np.floor(coarse_position(fall, QUARTER_FAST)), 0, len(COARSE_CODES) - 3))
    fine_codes = list(range(first * codes.SLICES, (first + 2) * codes.SLICES + 1))
    bound = FINE_BOUND * max(rise[first + 2], fall[first + 2])
    fine_rise, fine_fall = static_delays(setup, fine_codes, [bound] * len(fine_codes), "fine")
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


# WALK THROUGH THE BOUNDARIES

def walk(setup):
    """Glitches and the largest per-edge deviation while the codes cross every coarse boundary at 3.2 GHz."""
    cycles = list(codes.walk(codes.boundary_walk()))
    forced = [code for code, _ in cycles]
    visited = sorted(set(forced))
    rise_list, fall_list = static_delays(setup, visited, coarse_bounds(visited), "walk_table")
    table_rise = dict(zip(visited, rise_list))
    table_fall = dict(zip(visited, fall_list))

    period = FAST_PERIOD
    warm = 8
    start = 100e-12
    phase = 0.25 * period  # codes arrive a quarter cycle after the input rises
    total = warm + CONTROLLER_CYCLE * len(cycles) + 2
    stop = start + total * period
    clock = clock_points(start + period * np.arange(total), period / 2, setup["vdd"], stop)
    changes = [(0.0, cycles[0][1])]
    for index, (_, current) in enumerate(cycles[1:], start=1):
        changes.append((start + (warm + CONTROLLER_CYCLE * index) * period + phase, current))
    time, ck0, ck90 = simulate(setup, clock, changes, stop, "walk")

    # Each input edge is expected at the delay of the code in force when it arrives.
    # An edge that meets a change in flight may land one fine step off that.
    vdd = setup["vdd"]
    change_times = np.array([when for when, _ in changes])
    expected = []
    for edge, table in (("rise", table_rise), ("fall", table_fall)):
        inputs = edge_times(time, ck0, vdd, edge)
        inputs = inputs[inputs > start + warm * period]
        in_force = np.searchsorted(change_times, inputs, side="right") - 1
        expected.append(inputs + np.array([table[forced[k]] for k in in_force]))
    trace = time > start + warm * period
    counts, deviation = count_glitches(time[trace], ck90[trace], vdd, tuple(expected), 0.0, period / 4)
    print(f"line bench: walk of {len(cycles)} controller cycles, missing {counts['missing']}, "
          f"extra {counts['extra']}, runts {counts['runts']}")
    print(f"glitches = {counts['total']}")
    print(f"walk_deviation_ps = {abs(deviation) * 1e12:.3f}")


def main():
    setup = corner()
    if len(sys.argv) > 1 and sys.argv[1] == "walk":
        walk(setup)
        return
    if len(sys.argv) > 1 and sys.argv[1] == "probe":
        sweep = [0, 1, 4, 7, 8, 16, 24, 176, 184]
        rise, fall = static_delays(setup, sweep, coarse_bounds(sweep), "probe")
        for code, r, f in zip(sweep, rise, fall):
            print(f"code {code}: rise {r * 1e12:.2f} ps, fall {f * 1e12:.2f} ps")
        return
    characterize(setup)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"line bench: {error}", file=sys.stderr)
        sys.exit(1)
