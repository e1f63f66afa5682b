import dataclasses
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from qdll import benches, constraints, measure, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

loop = benches.load("loop")
logic = benches.load("logic")
flow = benches.load("flow")

PERIOD = loop.PERIOD
MAX_STEP = "1p"
SETTLE_CYCLES = 8  # input cycles from the first source edge before the window
AVERAGE_CYCLES = 8  # a whole number of ck_ctl periods, so div4 and its load are counted evenly
SETTLE_TOLERANCE = 1e-3  # first and last ck_ctl period of the window, relative to their mean
SUM_TOLERANCE = 1e-3  # ammeters against the supply they hang from

# FIGURE NAMES OF THE CORE'S INSTANCES
BLOCKS = {
    "Xinbuf": "inbuf",
    "Xline_a": "line_a",
    "Xline_b": "line_b",
    "Xout": "outbuf",
    "Xdummy": "dummy",
    "Xfb": "inv_fb",
    "Xfb_copy": "inv_fb_copy",
    "Xrep": "rep",
    "Xpd": "pd",
    "Xpd_copy": "pd_copy",
    "Xdiv": "div4",
    "Xdet": "clkdet",
}
CODE_SUPPLY = "vdd_codes"  # kit buffers of the codes and en
LOAD_SUPPLY = "vdd_loads"  # kit buffers that stand in for the controller's lead and ck_alive pins

# CONTROLLER
RTL = ROOT / "rtl/qdll_ctrl.sv"
FLOW_SCRIPT = ROOT / "flow/run.sh"
FLOW_CONFIG = ROOT / "flow/config.mk"
FLOW_SDC = ROOT / "flow/qdll_ctrl.sdc"
GLOBAL_ROUTE = "5_1_grt.odb"  # the clock tree is final here
LIBERTY = ("asap7sc7p5t_AO_{vt}_TT_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_{vt}_TT_nldm_220122.lib.gz",
           "asap7sc7p5t_OA_{vt}_TT_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_{vt}_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_SEQ_{vt}_TT_nldm_220123.lib")  # the flow's TC_NLDM_LIB_FILES
CELL_SUFFIX = {"RVT": "R", "LVT": "L", "SLVT": "SL"}
MODEL_VT = "RVT"  # the platform ships Verilog cell models at RVT alone
CELL_MODELS = "asap7sc7p5t_*_RVT_TT_*.v"
OUTPUT_LOAD_CELL = "BUFx2_ASAP7_75t_R"  # every control reaches the lines through one
CONTROL_PERIOD_PS = 4 * PERIOD * 1e12
DUMP_SCOPE = "qdll_ctrl_dump/dut"
CLOCK_NET = "ck_ctl"
MIN_WINDOW = 32 * 4 * PERIOD  # controller cycles of TRACK that the activity must cover
MIN_ANNOTATED = 0.95  # share of the design's pins that must take their activity from the VCD


class BenchError(RuntimeError):
    pass


# SUPPLY SPLIT

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_ports(text):
    """Ports of every .subckt in TEXT, by subcircuit name."""
    ports = {}
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            if len(tokens) < 3:
                raise BenchError(f"subcircuit without ports: {line!r}")
            ports[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    return ports


def split_supplies(core_text, ports, name="core_split", supply="VDD"):
    """The core's subcircuit with every instance on its own supply net, brought out as a port.

    Returns the new subcircuit's text and the supply net of each instance, in order.
    Every instance's supply pin must be on SUPPLY and nothing else may touch SUPPLY,
    so that the ammeters on the new nets carry the whole supply current. Node names
    are compared without case, as ngspice reads them.
    """
    def is_supply(node):
        return node.lower() == supply.lower()

    lines = logical_lines(core_text)
    headers = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    ends = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".ends"]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise BenchError("the core text must hold exactly one .subckt and its .ends")
    header = lines[headers[0]].split()
    if not any(is_supply(node) for node in header[2:]):
        raise BenchError(f"the core has no {supply} port")

    body, supplies = [], {}
    for line in lines[headers[0] + 1:ends[0]]:
        tokens = line.split()
        element = tokens[0]
        if element[0] in "Xx":
            nodes, cell = tokens[1:-1], tokens[-1]
            if any("=" in token for token in tokens):
                raise BenchError(f"{element}: instance parameters are not expected in the core")
            if cell not in ports:
                raise BenchError(f"{element}: no ports known for subcircuit {cell}")
            if len(nodes) != len(ports[cell]):
                raise BenchError(f"{element}: {len(nodes)} nodes for the {len(ports[cell])} ports of {cell}")
            positions = [index for index, port in enumerate(ports[cell]) if is_supply(port)]
            if len(positions) != 1:
                raise BenchError(f"{element}: subcircuit {cell} has no single {supply} port")
            position = positions[0]
            if [index for index, node in enumerate(nodes) if is_supply(node)] != [position]:
                raise BenchError(f"{element}: {supply} is not on the supply pin alone")
            if element in supplies:
                raise BenchError(f"{element} appears twice")
            net = f"vdd_{element[1:].lower()}"
            supplies[element] = net
            nodes[position] = net
            body.append(" ".join([element] + nodes + [cell]))
        else:
            if any(is_supply(node) for node in tokens[1:]):
                raise BenchError(f"{element} connects to {supply} outside an instance's supply pin")
            body.append(line)
    if not supplies:
        raise BenchError("the core holds no instance")
    text = "\n".join([f".subckt {name} " + " ".join(header[2:] + list(supplies.values()))] + body + [f".ends {name}"])
    return text + "\n", supplies


def block_ports():
    ports = {}
    for name in loop.BLOCKS:
        ports.update(subckt_ports((ROOT / "blocks" / f"{name}.sp").read_text()))
    return ports


# MEASUREMENT

def time_average(time, wave, start, stop):
    """Mean of WAVE from START to STOP, trapezoidal on the simulator's own time points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise BenchError("a waveform needs matching time and value arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BenchError("a waveform holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise BenchError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"window {start:.4g} to {stop:.4g} s is not inside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])

    # The running integral is continuous across a step written as two samples at one
    # time, where interpolating the wave itself would take either side.
    def integral(at):
        index = min(int(np.searchsorted(time, at, side="right")) - 1, time.size - 2)
        span = time[index + 1] - time[index]
        slope = (wave[index + 1] - wave[index]) / span if span > 0 else 0.0
        offset = at - time[index]
        return cumulative[index] + wave[index] * offset + slope * offset ** 2 / 2

    return float((integral(stop) - integral(start)) / (stop - start))


def period_averages(time, wave, start, period, count):
    """Mean of WAVE over each of COUNT whole periods from START."""
    if count < 1 or not period > 0:
        raise BenchError("period averages need one or more periods of positive length")
    return np.array([time_average(time, wave, start + index * period, start + (index + 1) * period)
                     for index in range(count)])


def settled(averages, tolerance=SETTLE_TOLERANCE):
    """Whether the first and last periods of a window agree, relative to their mean."""
    averages = np.asarray(averages, dtype=float)
    if averages.size < 2:
        raise BenchError("settling needs two or more periods")
    mean = (averages[0] + averages[-1]) / 2
    if not mean > 0:
        raise BenchError(f"the supply delivers no power ({mean:.4g})")
    return bool(abs(averages[-1] - averages[0]) <= tolerance * mean)


def split_power(currents, supply_current, vdd, tolerance=SUM_TOLERANCE):
    """Power of each ammeter's branch (W), held against the mean current of the supply they all hang from."""
    if not currents:
        raise BenchError("no branch currents")
    values = {name: float(current) for name, current in currents.items()}
    if not all(np.isfinite(value) for value in values.values()) or not np.isfinite(supply_current):
        raise BenchError("a mean current is not finite")
    reversed_branches = [name for name, value in values.items() if value < 0]
    if reversed_branches:
        raise BenchError(f"branch current into the supply: {', '.join(reversed_branches)}")
    if not supply_current > 0:
        raise BenchError(f"the supply delivers {supply_current:.4g} A")
    total = sum(values.values())
    if abs(total - supply_current) > tolerance * supply_current:
        raise BenchError(f"the branches carry {total:.6g} A and the supply {supply_current:.6g} A")
    return {name: vdd * value for name, value in values.items()}


# POWER RUN

def power_deck(corner, code, supplies, subckt, stop, clock_load):
    # At the lock code the operating point failed at TT, through gmin and source stepping,
    # so the deck starts at code 0 as the static runs do and takes the lock code in its
    # first cycle, at the phase where the static runs change codes.
    before, after = loop.code_levels(0), loop.code_levels(code)
    switch = loop.CLOCK_DELAY + PERIOD - PERIOD / 4
    drivers = ""
    for port in loop.CODE_PORTS:
        first, last = before[port], after[port]
        drivers += (f"Va_{port} a_{port} 0 pwl(0 {{vdd*{first}}} {switch:.6g} {{vdd*{first}}} "
                    f"{switch + loop.EDGE:.6g} {{vdd*{last}}})\n"
                    f"Xbuf_{port} VSS {CODE_SUPPLY} a_{port} {port} {OUTPUT_LOAD_CELL}\n")
    nets = list(supplies.values()) + [CODE_SUPPLY, LOAD_SUPPLY]
    ammeters = "".join(f"Vsup_{net} VDD {net} 0\n" for net in nets)
    vectors = ["i(vdd)"] + [f"i(vsup_{net})" for net in nets] + ["i(vclock)", "v(source)", "v(ck_ctl)", "v(ck_out)"]
    return (loop.preamble(corner, f"qdll core power at code {code}, {corner['name']}")
            + subckt + ammeters + drivers
            + "Xcore ck_in ck_out ck_ctl lead ck_alive_core " + " ".join(loop.CODE_PORTS) + " VDD VSS "
            + " ".join(supplies.values()) + " core_split\n"
            + f"Xck_alive_buffer VSS {LOAD_SUPPLY} ck_alive_core ck_alive {OUTPUT_LOAD_CELL}\n"
            + f"Cck_ctl_load ck_ctl VSS {clock_load:.6g} $ the laid-out ck_ctl net up to the clock tree's root\n"
            + f"Xlead_load VSS {LOAD_SUPPLY} lead lead_buffered {OUTPUT_LOAD_CELL}\n"
            + f""".save {' '.join(vectors)}

.control
tran {MAX_STEP} {stop:.6g} 0 {MAX_STEP}
wrdata power.txt {' '.join(vectors)}
.endc
.end
"""), nets


SUPPLY_LINE = "Vdd VDD 0 {vdd}\n"


def ramp_start(deck):
    """The deck started from a supply ramp with uic, as the loop bench's loop deck starts,
    for a core that gives ngspice no operating point (with 6-fin chain gates at TT, under
    KLU and the default solver alike)."""
    analyses = re.findall(r"(?m)^tran .*$", deck)
    if deck.count(SUPPLY_LINE) != 1 or len(analyses) != 1 or analyses[0].endswith(" uic"):
        raise BenchError("the power deck holds no single supply line and tran line to start from a ramp")
    ramp = f"Vdd VDD 0 pwl(0 0 {loop.POWER_RAMP:.6g} {{vdd}})\n"
    return deck.replace(SUPPLY_LINE, ramp).replace(analyses[0], analyses[0] + " uic")


def analog_power(corner, code, clock_load):
    """Mean power of each block, of the parts outside the IP, and the settling of the window.

    CLOCK_LOAD (F) stands on ck_ctl for the laid-out net up to the clock tree's root, whose charge
    OpenSTA leaves out of the controller's power because an input port drives it."""
    vdd = corner["vdd"]
    subckt, supplies = split_supplies((ROOT / "blocks/core.sp").read_text(), block_ports())
    unnamed = sorted(set(supplies) ^ set(BLOCKS))
    if unnamed:
        raise BenchError(f"core instances and the bench's block names differ: {', '.join(unnamed)}")
    start = loop.CLOCK_DELAY + SETTLE_CYCLES * PERIOD
    stop = start + AVERAGE_CYCLES * PERIOD
    deck, nets = power_deck(corner, code, supplies, subckt, stop, clock_load)
    folder = corner["dir"] / "power"
    try:
        spice.run(deck, folder, "power")
    except spice.SimulationError:
        spice.run(ramp_start(deck), folder, "power")
    time, signals = spice.read_wrdata(folder / "power.txt", stop=stop)
    if len(signals) != len(nets) + 5:
        raise BenchError(f"the power run wrote {len(signals)} signals, not {len(nets) + 5}")
    supply, branches = -signals[0], signals[1:1 + len(nets)]
    clock_current, source, ck_ctl, ck_out = signals[1 + len(nets):]

    # CLOCKS RUNNING IN THE WINDOW
    for label, wave, expected in (("ck_out", ck_out, AVERAGE_CYCLES), ("ck_ctl", ck_ctl, AVERAGE_CYCLES // 4)):
        rises = measure.edge_times(time, wave, vdd, "rise")
        count = int(np.count_nonzero((rises >= start) & (rises < stop)))
        if count != expected:
            raise BenchError(f"{label} rose {count} times in the window, not {expected}")

    # MEAN CURRENTS
    means = {net: time_average(time, wave, start, stop) for net, wave in zip(nets, branches)}
    powers = split_power(means, time_average(time, supply, start, stop), vdd)
    per_control = period_averages(time, supply, start, 4 * PERIOD, AVERAGE_CYCLES // 4)
    found = {BLOCKS[instance]: powers[net] for instance, net in supplies.items()}
    outside = {"code_buffers": powers[CODE_SUPPLY], "load_buffers": powers[LOAD_SUPPLY],
               "clock_source": time_average(time, -source * clock_current, start, stop)}
    return found, outside, per_control


# CONTROLLER

def children_cpu_minutes():
    """CPU minutes of the bench's finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def flow_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set, so the flow's asap7 platform is not found")
    platform = pathlib.Path(home) / "platforms/asap7"
    if not platform.is_dir():
        raise BenchError(f"no asap7 platform in {platform}")
    return platform


def flow_vt(config_text):
    """The threshold flavour of the flow's cells, ASAP7_USE_VT of its config.mk (RVT when unset, as in the
    platform)."""
    found = re.findall(r"^\s*export\s+ASAP7_USE_VT\s*\??=\s*(\S*)", config_text, re.MULTILINE)
    if not found or not found[-1]:
        return "RVT"
    if found[-1] not in CELL_SUFFIX:
        raise BenchError(f"unknown ASAP7_USE_VT {found[-1]} in the flow's config.mk")
    return found[-1]


def model_names(netlist_text, vt):
    """The netlist with every cell named as its twin among the Verilog models; the functions are the same."""
    return re.sub(rf"\b(\w+_ASAP7_75t)_{CELL_SUFFIX[vt]}\b", rf"\1_{CELL_SUFFIX[MODEL_VT]}", netlist_text)


def liberty_files(platform, vt):
    files = [platform / "lib/NLDM" / name.format(vt=vt) for name in LIBERTY]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing Liberty files: {', '.join(missing)}")
    return files


def cell_counts(netlist_text):
    """Instances of each kit cell in a Verilog netlist."""
    counts = {}
    for cell in re.findall(r"^\s*(\w+_ASAP7_75t_\w+)\s+\S+\s*\(", netlist_text, re.MULTILINE):
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise BenchError("the netlist holds no kit cell")
    return counts


def cell_models(platform):
    models = sorted((platform / "verilog/stdcell").glob(CELL_MODELS))
    if len(models) != len(LIBERTY):
        raise BenchError(f"{len(models)} cell model files match {CELL_MODELS}, not {len(LIBERTY)}")
    return models


def sdc_period_ps(path=FLOW_SDC):
    """ck_ctl's period in the flow's SDC, which must be the controller cycle of the bench's 3.2 GHz."""
    try:
        period = constraints.variable(constraints.read(path), "clk_period")
    except constraints.ConstraintError as error:
        raise BenchError(str(error)) from None
    if abs(period - CONTROL_PERIOD_PS) > 1e-6 * CONTROL_PERIOD_PS:
        raise BenchError(f"the SDC clocks ck_ctl at {period:g} ps, not the bench's {CONTROL_PERIOD_PS:g} ps")
    return period


# LAYOUT

def build_layout(folder):
    """The stock flow with the flow bench's configuration through global routing, in FOLDER."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(FLOW_SCRIPT), "--grt", str(folder)], stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=ROOT)
    design = folder / flow.RESULTS / GLOBAL_ROUTE
    if done.returncode or not design.is_file():
        flow_log = folder / "flow.log"
        tail = flow_log.read_text(errors="replace").splitlines()[-3:] if flow_log.is_file() else []
        raise BenchError(f"flow/run.sh --grt exit {done.returncode}, {'no' if not design.is_file() else 'with'} "
                         f"{GLOBAL_ROUTE} (see {log}): " + " | ".join(tail))
    return design


def export_script(libraries, design, netlist):
    return "\n".join([f"read_liberty {{{path}}}" for path in libraries] + [
        f"read_db {{{design}}}",
        "",
        "# PHYSICAL-ONLY CELLS",
        "# Tap cells have no Liberty view and no Verilog model, so every master without a",
        "# Liberty cell is left out of the netlist and named in the log.",
        "set physical {}",
        "foreach inst [[ord::get_db_block] getInsts] {",
        "  set master [[$inst getMaster] getName]",
        "  if {[llength [get_lib_cells -quiet */$master]] == 0 && $master ni $physical} {",
        "    lappend physical $master",
        "  }",
        "}",
        "puts \"physical only cells [llength $physical]: [lsort $physical]\"",
        f"write_verilog -remove_cells $physical {{{netlist}}}",
        "",
        "# CLOCK TREE",
        "# Buffers and inverters reached from the port, each with the pins its output drives.",
        f"set frontier [list [get_nets {CLOCK_NET}]]",
        "set seen {}",
        "set sinks 0",
        "while {[llength $frontier] > 0} {",
        "  set net [lindex $frontier 0]",
        "  set frontier [lrange $frontier 1 end]",
        "  foreach pin [get_pins -quiet -of_objects $net -filter \"direction == input\"] {",
        "    set cell [get_cells -of_objects $pin]",
        "    set lib_cell [get_lib_cells -of_objects $cell]",
        "    if {[get_property $lib_cell is_buffer]} {",
        "      set kind buffer",
        "    } elseif {[get_property $lib_cell is_inverter]} {",
        "      set kind inverter",
        "    } else {",
        "      incr sinks",
        "      continue",
        "    }",
        "    set name [get_full_name $cell]",
        "    if {$name in $seen} {",
        "      error \"clock tree cell $name is reached twice\"",
        "    }",
        "    lappend seen $name",
        "    set loads 0",
        "    foreach output [get_pins -of_objects $cell -filter \"direction == output\"] {",
        "      set next [get_nets -quiet -of_objects $output]",
        "      if {$next ne \"\"} {",
        "        lappend frontier $next",
        "        incr loads [llength [get_pins -quiet -of_objects $next -filter \"direction == input\"]]",
        "      }",
        "    }",
        "    puts \"clock tree cell $name [get_name $lib_cell] $kind $loads\"",
        "  }",
        "}",
        "puts \"clock tree cell count [llength $seen]\"",
        "puts \"clock tree sink count $sinks\"",
    ]) + "\n"


def power_script(libraries, design, sdc, rc, vcd):
    return "\n".join([f"read_liberty {{{path}}}" for path in libraries] + [
        f"read_db {{{design}}}",
        f"read_sdc {{{sdc}}}",
        f"source {{{rc}}}",
        "set_propagated_clock [all_clocks]",
        "",
        "# PARASITICS",
        "# The global route is read back from the design's stored guides.",
        "if {![grt::have_routes]} {",
        f"  error \"{GLOBAL_ROUTE} holds no global route\"",
        "}",
        "estimate_parasitics -global_routing",
        "",
        "# ACTIVITY AND POWER",
        f"read_vcd -scope {DUMP_SCOPE} {{{vcd}}}",
        "report_activity_annotation",
        "report_power -digits 6",
        "report_units",
        f"report_net -digits 4 {CLOCK_NET}",
    ]) + "\n"


def run_openroad(folder, name, script):
    """Runs SCRIPT in OpenROAD, with its log in FOLDER, and returns the log."""
    path = folder / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error\b|\[ERROR\b)", line)]
    if result.returncode or errors:
        raise BenchError(f"openroad {name}.tcl exit {result.returncode}: {errors[0] if errors else spice.tail(text)}")
    return text


# CLOCK TREE

def read_clock_tree(text):
    """Cells of the clock tree from the export log, instance -> (cell, buffer or inverter, pins that its output
    drives), and the clock pins that the tree reaches."""
    cells = {}
    for line in text.splitlines():
        if not line.startswith("clock tree cell ") or line.startswith("clock tree cell count"):
            continue
        found = re.fullmatch(r"clock tree cell (\S+) (\w+_ASAP7_75t_\w+) (buffer|inverter) (\d+)\s*", line)
        if not found:
            raise BenchError(f"unreadable clock tree line: {line.strip()[:80]}")
        name, cell, kind, loads = found.groups()
        if name in cells:
            raise BenchError(f"clock tree cell {name} listed twice")
        cells[name] = (cell, kind, int(loads))
    count = re.findall(r"^clock tree cell count (\d+)\s*$", text, re.MULTILINE)
    sinks = re.findall(r"^clock tree sink count (\d+)\s*$", text, re.MULTILINE)
    if len(count) != 1 or len(sinks) != 1:
        raise BenchError("no single cell and sink count of the clock tree")
    if int(count[0]) != len(cells):
        raise BenchError(f"the clock tree counts {count[0]} cells and lists {len(cells)}")
    if not cells or not int(sinks[0]):
        raise BenchError("no clock tree between ck_ctl and the flops")
    return cells, int(sinks[0])


TREE_KINDS = ("buffers", "inverters", "dummy loads")


def tree_summary(cells):
    """Counts of each cell of the clock tree, by kind: buffers and inverters that drive a net of the tree, and
    dummy loads, whose output drives nothing. The commonest cell comes first."""
    summary = {kind: {} for kind in TREE_KINDS}
    for cell, kind, loads in cells.values():
        group = summary[f"{kind}s" if loads else "dummy loads"]
        group[cell] = group.get(cell, 0) + 1
    return {kind: dict(sorted(found.items(), key=lambda item: (-item[1], item[0]))) for kind, found in summary.items()}


# ACTIVITY

def read_trace(text):
    """Cycles of a power_dump trace, each a tuple of its fields, numbered from 0 without a gap."""
    fields = len(logic.load_cases_module("power_dump").TRACE_FIELDS)
    cycles = []
    for number, line in enumerate(text.splitlines()):
        values = tuple(line.split())
        if len(values) != fields or values[0] != str(number):
            raise BenchError(f"trace line {number + 1} is not cycle {number} with {fields} fields: {line[:80]!r}")
        cycles.append(values)
    if not cycles:
        raise BenchError("empty trace")
    return cycles


def compare_traces(netlist_text, rtl_text):
    """Controller cycles in which the netlist's outputs read as the RTL's, all of them or a BenchError."""
    netlist, rtl = read_trace(netlist_text), read_trace(rtl_text)
    for netlist_cycle, rtl_cycle in zip(netlist, rtl):
        if netlist_cycle != rtl_cycle:
            raise BenchError(f"the netlist's outputs differ from the RTL's in cycle {netlist_cycle[0]}: "
                             f"{' '.join(netlist_cycle[1:])} against {' '.join(rtl_cycle[1:])}")
    if len(netlist) != len(rtl):
        raise BenchError(f"the netlist ran {len(netlist)} cycles and the RTL {len(rtl)}")
    return len(netlist)


def dump_activity(folder, sources, label):
    """VCD of the nets of SOURCES over a locked TRACK stretch of the logic bench's harness, and the trace of
    the outputs through the whole run."""
    runner = logic.load_cases_module("runner")
    vcd, trace = folder / "qdll_ctrl.vcd", folder / "trace.txt"
    try:
        output, complaint = runner.dump(folder, sources, vcd, trace)
    except runner.RunnerError as error:
        raise BenchError(f"{label}: {error}") from None
    for line in output.splitlines():
        if line.startswith("case "):
            print(f"{label} {line}")
    try:
        verdicts = logic.case_verdicts(output, ["power_dump"])
    except logic.BenchError as error:
        raise BenchError(f"{label}: {error}") from None
    if complaint or not verdicts["power_dump"]:
        raise BenchError(f"{label}: {complaint or 'the harness did not hold lock in TRACK through the dump'}")
    return vcd, trace


def vcd_span(text):
    """First and last time of a VCD, in seconds."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise BenchError("the VCD gives no timescale")
    unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)] * int(scale.group(1))
    if "$enddefinitions" not in text:
        raise BenchError("the VCD has no end of definitions")
    times = re.findall(r"^#(\d+)\s*$", text.split("$enddefinitions", 1)[1], re.MULTILINE)
    if len(times) < 2:
        raise BenchError("the VCD holds fewer than two times")
    values = [int(time) for time in times]
    if any(later < earlier for earlier, later in zip(values, values[1:])):
        raise BenchError("the VCD's times run backwards")
    return values[0] * unit, values[-1] * unit


# POWER REPORTS

def check_vcd_clock(text):
    """OpenSTA takes the clock network's activity from the SDC's clock and only warns when the VCD's clock runs
    at another period, so that warning fails the bench."""
    found = re.findall(r"^.*STA-1452.*$", text, re.MULTILINE)
    if found:
        raise BenchError(found[0].strip())


def read_annotation(text):
    """Share of the design's pins that took their activity from the VCD, and the pins counted, from
    report_activity_annotation's summary (vcd, saif and input rows, then unannotated)."""
    counts = {}
    for source in ("vcd", "saif", "input", "unannotated"):
        found = re.findall(rf"^\s*{source}\s+(\d+)\s*$", text, re.MULTILINE)
        if len(found) > 1 or (not found and source in ("vcd", "unannotated")):
            raise BenchError(f"the activity annotation summary has {len(found)} {source} rows")
        counts[source] = int(found[0]) if found else 0
    pins = sum(counts.values())
    if not pins:
        raise BenchError("the activity annotation counts no pins")
    return counts["vcd"] / pins, pins


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclasses.dataclass
class NetLoad:
    total: float       # F, the larger end of report_net's range
    wire: float        # F
    loads: list        # (pin, cell) of every load pin


def read_net_load(text, net):
    """Load of NET from report_net, in report_units' capacitance unit: its total and wire capacitance and its
    load pins."""
    unit = re.findall(r"^\s*capacitance\s+1([fpnum]?)F\s*$", text, re.MULTILINE)
    if len(unit) != 1:
        raise BenchError("no capacitance unit from report_units")
    block = re.search(rf"^Net {re.escape(net)}\s*$(.*?)(?=^Net |\Z)", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise BenchError(f"no report_net of {net}")
    number = r"(\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    total = re.findall(rf"^\s*Total capacitance:\s*{number}(?:-{number})?\s*$", block.group(1), re.MULTILINE)
    wire = re.findall(rf"^\s*Wire capacitance:\s*{number}(?:-{number})?\s*$", block.group(1), re.MULTILINE)
    if len(total) != 1 or len(wire) != 1:
        raise BenchError(f"no single total and wire capacitance of {net}")
    low, high = (float(value) for value in (total[0][0], total[0][1] or total[0][0]))
    wire_low, wire_high = (float(value) for value in (wire[0][0], wire[0][1] or wire[0][0]))
    if not 0 < low <= high or not 0 <= wire_low <= wire_high <= high:
        raise BenchError(f"capacitance of {net}, {low} to {high} with {wire_low} to {wire_high} of wire, "
                         "is not positive and ordered")
    pins = block.group(1).split("Load pins", 1)
    loads = re.findall(r"^\s*(\S+) input \((\w+)\)", pins[1], re.MULTILINE) if len(pins) == 2 else []
    stated = re.findall(r"^\s*Number of loads:\s*(\d+)\s*$", block.group(1), re.MULTILINE)
    if not loads or len(stated) != 1 or int(stated[0]) != len(loads):
        raise BenchError(f"the load pins of {net} are not listed as counted")
    scale = UNITS[unit[0]]
    return NetLoad(high * scale, wire_high * scale, loads)


POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def read_power_report(text):
    """Internal, switching, leakage and total power (W) of each group of report_power, and of the total."""
    header = re.search(r"^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE)
    units = re.search(r"^\s*Power\s+Power\s+Power\s+Power\s+\(Watts\)\s*$", text, re.MULTILINE)
    if not header or not units or units.start() < header.start():
        raise BenchError("no report_power table with its header in Watts")
    number = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    rows = {}
    for name in POWER_GROUPS + ("Total",):
        found = re.findall(rf"^\s*{name}\s+{number}\s+{number}\s+{number}\s+{number}(?:\s+{number}%)?\s*$",
                           text[header.start():], re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"report_power has {len(found)} rows for {name}, not one")
        rows[name] = tuple(float(value) for value in found[0][:4])
    for name, (internal, switching, leakage, total) in rows.items():
        if min(internal, switching, leakage, total) < 0:
            raise BenchError(f"negative power in the {name} row")
        if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
            raise BenchError(f"the {name} row does not add up to its total")
    groups = sum(rows[name][3] for name in POWER_GROUPS)
    if abs(groups - rows["Total"][3]) > 1e-3 * max(rows["Total"][3], 1e-12):
        raise BenchError("the groups of report_power do not add up to its total")
    if not rows["Total"][3] > 0:
        raise BenchError("report_power gives no power")
    return rows


@dataclasses.dataclass
class Controller:
    rows: dict         # report_power's rows (W)
    counts: dict       # cells of the netlist
    tree: dict         # clock tree cells: instance -> (cell, kind, fanout)
    sinks: int         # clock pins that the tree reaches
    window: float      # span of the activity (s)
    cycles: int        # controller cycles in which the netlist's outputs matched the RTL's
    share: float       # pins annotated from the VCD
    pins: int
    root: NetLoad      # the ck_ctl net as laid out
    flow_cpu: float    # CPU minutes of the flow through global routing


def controller_power(folder):
    """Power of the controller as laid out after clock-tree synthesis and global routing, with the parasitics
    that the flow estimates from the global route and the activity of a locked TRACK stretch simulated on the
    laid-out netlist itself."""
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    platform = flow_platform()
    vt = flow_vt(FLOW_CONFIG.read_text())
    libraries = liberty_files(platform, vt)
    sdc_period_ps()

    # LAYOUT THROUGH GLOBAL ROUTING
    before = children_cpu_minutes()
    design = build_layout(folder / "flow")
    flow_cpu = children_cpu_minutes() - before

    # NETLIST AND CLOCK TREE
    netlist = folder / "qdll_ctrl_grt.v"
    exported = run_openroad(folder, "export", export_script(libraries, design, netlist))
    tree, sinks = read_clock_tree(exported)
    counts = cell_counts(netlist.read_text())

    # ACTIVITY
    # The kit's flop models have no delay, so a flop behind more clock buffers than its neighbour
    # could take the neighbour's new value on the same edge. The netlist's outputs are held against
    # an RTL run of the same harness in every cycle to catch such a race.
    modelled = folder / "qdll_ctrl_models.v"
    modelled.write_text(model_names(netlist.read_text(), vt))
    vcd, trace = dump_activity(folder / "dump", [modelled] + cell_models(platform), "netlist")
    _, reference = dump_activity(folder / "rtl", [RTL], "rtl")
    cycles = compare_traces(trace.read_text(), reference.read_text())
    first, last = vcd_span(vcd.read_text())
    if last - first < MIN_WINDOW:
        raise BenchError(f"the VCD covers {(last - first) * 1e9:.2f} ns, under {MIN_WINDOW * 1e9:.2f} ns of TRACK")

    # POWER
    report = run_openroad(folder, "power", power_script(libraries, design, FLOW_SDC, platform / "setRC.tcl", vcd))
    check_vcd_clock(report)
    share, pins = read_annotation(report)
    if share < MIN_ANNOTATED:
        raise BenchError(f"the VCD annotates {share:.1%} of {pins} pins, under {MIN_ANNOTATED:.0%}")
    return Controller(read_power_report(report), counts, tree, sinks, last - first, cycles, share, pins,
                      read_net_load(report, CLOCK_NET), flow_cpu)


# BENCH

def main():
    spice.lower_priority()
    corner = spice.corner()
    before = children_cpu_minutes()

    def cpu_minutes():
        return children_cpu_minutes() - before

    # CONTROLLER
    controller = controller_power(corner["dir"] / "ctrl")
    rows, counts, root = controller.rows, controller.counts, controller.root
    ctrl = rows["Total"][3]
    print("ctrl_uw is the controller as laid out: the stock flow with the flow bench's configuration through "
          "clock-tree synthesis and global routing, wire parasitics estimated from the global route, propagated "
          f"clocks, the kit's TT Liberty of the flow's {flow_vt(FLOW_CONFIG.read_text())} cells, and the activity "
          "of a locked TRACK stretch simulated on that netlist with the kit's RVT cell models under the same cell "
          "names")
    print("the netlist's outputs, as the harness reads them once a controller cycle, matched an RTL run of the same "
          f"harness in all {controller.cycles} cycles of the run")
    print(f"ctrl_cells = {sum(counts.values())}")
    print(f"ctrl_flops = {sum(count for cell, count in counts.items() if cell.startswith('DFF'))}")
    summary = tree_summary(controller.tree)
    for kind in TREE_KINDS:
        print(f"ctrl_clock_{kind.replace(' ', '_')} = {sum(summary[kind].values())}")
    print(f"ctrl_clock_sinks = {controller.sinks}")
    print("ctrl clock tree: " + "; ".join(f"{kind} " + ", ".join(f"{count} {cell}" for cell, count in found.items())
                                          for kind, found in summary.items() if found))
    print(f"ctrl_window_ns = {controller.window * 1e9:.2f}")
    print(f"ctrl_pins = {controller.pins}")
    print(f"ctrl_annotated_share = {controller.share:.4f}")
    for name in ("Clock", "Sequential", "Combinational"):
        print(f"ctrl_{name.lower()}_uw = {rows[name][3] * 1e6:.3f}")
    print(f"ctrl_uw = {ctrl * 1e6:.3f}")
    print(f"ctrl_ck_ctl_net_ff = {root.total * 1e15:.3f}")
    print(f"ctrl_ck_ctl_wire_ff = {root.wire * 1e15:.3f}")
    cpu_ctrl = cpu_minutes()

    # LOCK CODE FROM THE STATIC RUNS
    estimate, _ = loop.lock_code(corner)
    code = int(round(estimate))
    print(f"lock_code_estimate = {estimate:.2f}")
    print(f"lock_code = {code}")
    cpu_static = cpu_minutes() - cpu_ctrl

    # ANALOG BLOCKS
    found, outside, per_control = analog_power(corner, code, root.total)
    print(f"settle_cycles = {SETTLE_CYCLES}")
    print(f"average_cycles = {AVERAGE_CYCLES}")
    for index, value in enumerate(per_control):
        print(f"supply_uw_control_cycle{index} = {value * corner['vdd'] * 1e6:.3f}")
    if not settled(per_control):
        raise BenchError(f"supply current still moving in the window: {per_control}")
    print(f"div4 drives the laid-out ck_ctl net, {root.total * 1e15:.2f} fF in the power run: the input pin "
          + ", ".join(f"{pin} ({cell})" for pin, cell in root.loads)
          + f" and {root.wire * 1e15:.2f} fF of wire, so div4_uw holds its charge and ctrl_clock_uw the tree's")
    for name, value in found.items():
        print(f"{name}_uw = {value * 1e6:.3f}")
    analog = sum(found.values())
    print(f"lines_uw = {(found['line_a'] + found['line_b']) * 1e6:.3f}")
    print(f"analog_uw = {analog * 1e6:.3f}")
    largest, value = measure.worst(found)
    print(f"largest analog block: {largest}, {value * 1e6:.1f} uW")
    print("outside the IP, not in total_mw: the kit buffers of the codes and en, the kit buffers that load "
          "lead and ck_alive in the controller's place, and the clock source with its 50 ohm")
    for name, value in outside.items():
        print(f"outside_{name}_uw = {value * 1e6:.3f}")

    # TOTAL
    print(f"total_mw = {(analog + ctrl) * 1e3:.4f}")
    print(f"cpu_flow_minutes = {controller.flow_cpu:.2f}")
    print(f"cpu_ctrl_minutes = {cpu_ctrl:.2f}")
    print(f"cpu_static_minutes = {cpu_static:.2f}")
    print(f"cpu_analog_minutes = {cpu_minutes() - cpu_ctrl - cpu_static:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError) as error:
        print(f"power bench: {error}", file=sys.stderr)
        sys.exit(1)
