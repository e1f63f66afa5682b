import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import benches, codes, measure, model, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

line_bench = benches.load("line")

PERIOD = 625e-12
CLOCK_EDGE = 20e-12
SOURCE_OHMS = 50
START = 100e-12  # 50% point of the first rising source edge

# The FF run with 2 ps steps stopped on a time step too small at the falling output edge.
# At TT the jitter with 1.5 or 2 ps steps lies within 2% of that with 1 ps steps.
TIME_STEP = 1.5e-12

# SUPPLY
RIPPLE_PP = 0.014
RIPPLE_FREQ = 100e6
SUPPLY_STEP = RIPPLE_PP / 2
SUPPLY_EDGE = 20e-12
STEP_PHASE = 255e-12  # supply steps start this long after a rising input edge, between the output rise and the input fall
RIPPLE_TOLERANCE = 0.02  # share of RIPPLE_PP the applied ripple may differ by

# RUN PLAN
RIPPLE_WINDOW = 15e-9  # one and a half ripple periods
RIPPLE_EDGES = 24  # edges of each direction in RIPPLE_WINDOW
PROBES = ("ck_in", "ck0", "ck90", "ck_out", "VDD")


class RippleError(ValueError):
    pass


# PLAN AND CODE

def plan(period=PERIOD):
    """Supply levels and the windows in which edges are read.

    The supply sits one cycle at +SUPPLY_STEP, one at -SUPPLY_STEP, then returns to
    the corner's vdd, where the ripple starts. Each window holds the input edges that
    count, from its start to its end, and `limit` is the time by which their output
    edges must have arrived. The first rising edge, which leaves the operating point,
    is not counted, and the ripple window begins one cycle after the ripple does.
    """
    high_end = START + period + STEP_PHASE
    low_end = high_end + period
    ripple_start = low_end + SUPPLY_EDGE
    window_start = ripple_start + period
    window_end = window_start + RIPPLE_WINDOW
    stop = window_end + period / 2
    steps = [(high_end, -SUPPLY_STEP), (low_end, 0.0)]
    windows = {
        "high": (START + period / 2 - CLOCK_EDGE, high_end, high_end),
        "low": (high_end + SUPPLY_EDGE, low_end, low_end),
        "ripple": (window_start, window_end, stop),
    }
    return {"steps": steps, "windows": windows, "ripple_start": ripple_start, "stop": stop}


def choose_code(table, period=PERIOD):
    """Code whose falling line delay, interpolated in a committed line table, lies nearest T/4."""
    line = model.Line.from_table(table, "fall")
    lock = line.lock_code(period)
    if lock is None:
        raise RippleError(f"the line of {table} does not reach T/4 at {1 / period / 1e9:.2f} GHz")
    return int(round(lock)), line


def table_for(process):
    path = ROOT / "tests" / "cases" / f"line_table_{process}.csv"
    if not path.is_file():
        raise RippleError(f"no committed line table for process {process!r} ({path.name})")
    return path


# DECK

def supply_lines(steps, ripple_start):
    """The supply as a stepped source in series with the ripple source."""
    points = [f"0 {{vdd{SUPPLY_STEP:+g}}}"]
    level = SUPPLY_STEP
    for when, offset in steps:
        points += [f"{when:.6e} {{vdd{level:+g}}}", f"{when + SUPPLY_EDGE:.6e} {{vdd{offset:+g}}}"]
        level = offset
    return [
        "Vsupply vdd_static 0 pwl(" + " ".join(points) + ")",
        f"Vripple VDD vdd_static sin(0 {RIPPLE_PP / 2:g} {RIPPLE_FREQ:g} {ripple_start:.6e})",
    ]


def deck(setup, code, run_plan):
    bits = codes.setting(code).bits()
    ports = list(bits)
    high = PERIOD / 2 - CLOCK_EDGE
    lines = [
        f"* ripple bench, code {code}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
    ] + [f".include {ROOT / 'blocks' / block}.sp" for block in ("inbuf", "line", "outbuf", "dummy", "inv_fb", "pd", "rep")]
    lines += [
        "",
        "* SUPPLY",
    ] + supply_lines(run_plan["steps"], run_plan["ripple_start"]) + [
        "Vss VSS 0 0",
        "",
        "* CLOCK SOURCE",
        f"Vck src 0 pulse(0 {{vdd}} {START - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:.6e} {PERIOD:g})",
        f"Rck src ck_in {SOURCE_OHMS}",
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
        lines.append(f"Xb{port} VSS VDD {'VDD' if bits[port] else 'VSS'} {port} BUFx2_ASAP7_75t_R")
        lines.append(f"Cw_{port} {port} VSS {{cwire*cscale}}")

    # Every net is seeded with its level while the clock is low. The model bench's deck
    # of the same blocks found no operating point at SS and FF without it.
    seeds = {"en": 1, "ck_in": 0, "xinbuf.b1": 1, "xinbuf.b2": 0, "xinbuf.b3": 1, "ck0": 0, "ckr": 0,
             "ck90": 0, "xout.mid": 1, "ck_out": 0, "ckfb_copy": 1, "lead_copy": 0, "leadb_copy": 1}
    seeds.update(bits)
    seeds.update(line_bench.idle_levels("xa", bits))
    items = list(seeds.items())
    for index in range(0, len(items), 8):
        lines.append(".nodeset " + " ".join(f"v({net})={'{vdd}' if level else '0'}" for net, level in items[index:index + 8]))
    lines += codes.enable_conditions(["xa"])

    lines += [
        "",
        "* LINE A AND ITS LOADS IN THE CORE",
        "* dummy stands in for line B and also carries a copy of outbuf's input, so line A",
        "* drives one inv_s4 input more here than in the core.",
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
        ".options method=trap reltol=1e-4 klu",
        f".tran {TIME_STEP:g} {run_plan['stop']:.6e}",
        ".control",
        "run",
        "rusage all",
        "wrdata ripple.dat " + " ".join(f"v({probe})" for probe in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def path_delays(time, clock_in, clock_out, vdd, edge, period=PERIOD):
    """Input edge times and the delay from each to its own output edge."""
    inputs = measure.edge_times(time, clock_in, vdd, edge)
    outputs = measure.edge_times(time, clock_out, vdd, edge)
    if inputs.size == 0:
        raise RippleError(f"no {edge} edge on the input")
    delays = measure.edge_delays(inputs, outputs, max_delay=period, drop_tail=True)
    return inputs[:delays.size], delays


def in_window(inputs, delays, window):
    """Delays of the input edges from the window's start to its end whose output edge
    comes before its limit."""
    start, end, limit = window
    inside = (inputs >= start) & (inputs < end) & (inputs + delays <= limit)
    return delays[inside]


def supply_level(time, supply, start, end):
    inside = (time >= start) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise RippleError(f"no supply samples from {start:.4g} to {end:.4g} s")
    return supply[inside]


def figures(path, vdd, run_plan=None, ripple_pp=RIPPLE_PP, ripple_freq=RIPPLE_FREQ, expected_edges=RIPPLE_EDGES):
    """Jitter, supply sensitivity and the model's prediction from the run's wrdata file.

    Each edge's TIE is its delay from ck_in to ck_out minus the mean of that edge's
    delays in the ripple window. Rising and falling edges are judged apart, so their
    fixed delay difference (duty-cycle distortion) is not counted as jitter.
    """
    run_plan = run_plan or plan()
    time, signals = spice.read_wrdata(path, stop=run_plan["stop"])
    if len(signals) != len(PROBES):
        raise RippleError(f"{path} holds {len(signals)} signals, not {len(PROBES)}")
    traces = dict(zip(PROBES, signals))
    windows = run_plan["windows"]

    # APPLIED SUPPLY
    high_v = float(np.mean(supply_level(time, traces["VDD"], *windows["high"][:2])))
    low_v = float(np.mean(supply_level(time, traces["VDD"], *windows["low"][:2])))
    ripple_v = supply_level(time, traces["VDD"], *windows["ripple"][:2])
    applied = float(np.ptp(ripple_v))
    if abs(applied - ripple_pp) > RIPPLE_TOLERANCE * ripple_pp:
        raise RippleError(f"the supply carries {applied * 1e3:.2f} mV p-p in the ripple window, not {ripple_pp * 1e3:g} mV")
    if not high_v - low_v > ripple_pp / 2:
        raise RippleError(f"the static supply levels {high_v:.4f} V and {low_v:.4f} V are not apart as planned")

    result = {"ripple_pp_mv": applied * 1e3}
    for edge in ("rise", "fall"):
        try:
            inputs, delays = path_delays(time, traces["ck_in"], traces["ck_out"], vdd, edge)
        except ValueError as error:
            raise RippleError(f"{edge} edges: {error}") from None
        ripple = in_window(inputs, delays, windows["ripple"])
        if ripple.size != expected_edges:
            raise RippleError(f"{ripple.size} {edge} edges in the ripple window, not {expected_edges}")
        high = in_window(inputs, delays, windows["high"])
        low = in_window(inputs, delays, windows["low"])
        if high.size == 0 or low.size == 0:
            raise RippleError(f"no {edge} edge in a static supply window")
        sensitivity = (np.mean(high) - np.mean(low)) / (high_v - low_v)
        path_delay = float(np.mean(ripple))
        predicted = model.supply_jitter_pp(sensitivity, ripple_pp, ripple_freq, path_delay)
        result[f"jitter_{edge}_pp_ps"] = measure.peak_to_peak(ripple - path_delay) * 1e12
        result[f"jitter_model_{edge}_pp_ps"] = predicted * 1e12
        result[f"path_delay_{edge}_ps"] = path_delay * 1e12
        result[f"supply_{edge}_ps_per_mv"] = sensitivity * 1e12 / 1e3

    _, result["jitter_pp_ps"] = measure.worst({edge: result[f"jitter_{edge}_pp_ps"] for edge in ("rise", "fall")})
    _, result["jitter_model_pp_ps"] = measure.worst({edge: result[f"jitter_model_{edge}_pp_ps"] for edge in ("rise", "fall")})
    if result["jitter_model_pp_ps"] <= 0:
        raise RippleError("the model predicts no jitter, so the ratio has no meaning")
    result["jitter_ratio"] = result["jitter_pp_ps"] / result["jitter_model_pp_ps"]

    # LINE A ALONE
    try:
        inputs, delays = path_delays(time, traces["ck0"], traces["ck90"], vdd, "fall")
    except ValueError as error:
        raise RippleError(f"line A: {error}") from None
    line = in_window(inputs, delays, (windows["ripple"][0], windows["ripple"][1], run_plan["stop"]))
    if line.size == 0:
        raise RippleError("no falling edge of line A in the ripple window")
    result["line_delay_ps"] = float(np.mean(line)) * 1e12
    return result


# MAIN

def main():
    spice.lower_priority()
    setup = spice.corner()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = os.environ.get("SIGNOFF_PROCESS") or setup["name"]
    code, _ = choose_code(table_for(process))
    run_plan = plan()
    log = spice.run(deck(setup, code, run_plan), setup["dir"], "ripple")
    seconds = spice.cpu_seconds(log)
    print(f"ripple bench: code {code} from line_table_{process}.csv, run took "
          f"{seconds if seconds is not None else 'unknown'} s of CPU")
    result = {"code": code}
    result.update(figures(setup["dir"] / "ripple.dat", setup["vdd"], run_plan))
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_seconds"] = (finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime)
    for key, value in result.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError, RippleError) as error:
        print(f"ripple bench: {error}", file=sys.stderr)
        sys.exit(1)
