import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from qdll import benches, codes, measure, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

loop = benches.load("loop")
logic = benches.load("logic")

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
TOP = "qdll_ctrl"
FLOW_CONFIG = ROOT / "flow/config.mk"
LIBERTY = ("asap7sc7p5t_AO_{vt}_TT_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_{vt}_TT_nldm_220122.lib.gz",
           "asap7sc7p5t_OA_{vt}_TT_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_{vt}_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_SEQ_{vt}_TT_nldm_220123.lib")  # the flow's TC_NLDM_LIB_FILES
CELL_SUFFIX = {"RVT": "R", "LVT": "L", "SLVT": "SL"}
MODEL_VT = "RVT"  # the platform ships Verilog cell models at RVT alone
CELL_MODELS = "asap7sc7p5t_*_RVT_TT_*.v"
OUTPUT_LOAD_CELL = "BUFx2_ASAP7_75t_R"  # every control reaches the lines through one
OUTPUT_LOAD_LIBERTY = "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
CONTROL_PERIOD_PS = 4 * PERIOD * 1e12
CLOCK_SLEW_PS = 20
DUMP_SCOPE = "qdll_ctrl_dump/dut"
CLOCK_NET = "ck_ctl"
MIN_WINDOW = 32 * 4 * PERIOD  # controller cycles of TRACK that the activity must cover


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
    before, after = codes.setting(0).bits(), codes.setting(code).bits()
    switch = loop.CLOCK_DELAY + PERIOD - PERIOD / 4
    drivers = ""
    for port in loop.CODE_PORTS:
        first, last = (1, 1) if port == "en" else (before[port], after[port])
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
            + f"Cck_ctl_load ck_ctl VSS {clock_load:.6g} $ the controller's clock pins\n"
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

    CLOCK_LOAD (F) stands on ck_ctl for the controller's clock pins, which OpenSTA leaves
    out of the controller's power because an input port drives them."""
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

def flow_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set, so the flow's asap7 platform is not found")
    platform = pathlib.Path(home) / "platforms/asap7"
    if not platform.is_dir():
        raise BenchError(f"no asap7 platform in {platform}")
    return platform


def dont_use(config_text):
    """Cell patterns of the platform's DONT_USE_CELLS, from its config.mk."""
    patterns = []
    for line in config_text.splitlines():
        found = re.match(r"\s*export\s+DONT_USE_CELLS\s*(\+?=)\s*(.*)$", line)
        if found:
            if found.group(1) == "=":
                patterns = []
            patterns += found.group(2).split("#")[0].split()
    if not patterns:
        raise BenchError("no DONT_USE_CELLS in the platform's config.mk")
    return patterns


def flow_vt(config_text):
    """The threshold flavour of the flow's cells, ASAP7_USE_VT of its config.mk (RVT when unset, as in the
    platform)."""
    found = re.findall(r"^\s*export\s+ASAP7_USE_VT\s*\??=\s*(\S*)", config_text, re.MULTILINE)
    if not found or not found[-1]:
        return "RVT"
    if found[-1] not in CELL_SUFFIX:
        raise BenchError(f"unknown ASAP7_USE_VT {found[-1]} in the flow's config.mk")
    return found[-1]


def tie_cells(vt):
    suffix = CELL_SUFFIX[vt]
    return (f"TIEHIx1_ASAP7_75t_{suffix}", "H"), (f"TIELOx1_ASAP7_75t_{suffix}", "L")


def model_names(netlist_text, vt):
    """The netlist with every cell named as its twin among the Verilog models; the functions are the same."""
    return re.sub(rf"\b(\w+_ASAP7_75t)_{CELL_SUFFIX[vt]}\b", rf"\1_{CELL_SUFFIX[MODEL_VT]}", netlist_text)


def liberty_files(platform, vt):
    files = [platform / "lib/NLDM" / name.format(vt=vt) for name in LIBERTY]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing Liberty files: {', '.join(missing)}")
    return files


def synthesis_script(libraries, patterns, netlist, vt):
    excluded = " ".join(f"-dont_use {pattern}" for pattern in patterns)
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    flops = [path for path in libraries if "_SEQ_" in path.name]
    return "\n".join([f"read_liberty -lib {path}" for path in libraries] + [
        f"read_slang {RTL} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {flops[0]} {excluded}",
        "opt",
        "setundef -zero",
        f"abc {liberty} {excluded}",
        "splitnets",
        "opt_clean -purge",
        "hilomap -singleton -hicell {} {} -locell {} {}".format(*(part for cell in tie_cells(vt) for part in cell)),
        "check -assert -mapped",
        f"write_verilog -noattr -nohex -nodec {netlist}",
    ]) + "\n"


def synthesize(folder, libraries, patterns, vt):
    netlist = folder / "qdll_ctrl_netlist.v"
    script = folder / "synth.ys"
    script.write_text(synthesis_script(libraries, patterns, netlist, vt))
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), str(script)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode or not netlist.is_file():
        raise BenchError(f"yosys exit {result.returncode}: {spice.tail(result.stdout + result.stderr)}")
    return netlist


def cell_counts(netlist_text):
    """Instances of each kit cell in a Yosys netlist."""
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


def dump_activity(folder, sources):
    """VCD of the netlist's nets over a locked TRACK stretch of the logic bench's harness."""
    runner = logic.load_cases_module("runner")
    vcd = folder / "qdll_ctrl.vcd"
    try:
        output, complaint = runner.dump(folder / "dump", sources, vcd)
    except runner.RunnerError as error:
        raise BenchError(str(error)) from None
    for line in output.splitlines():
        if line.startswith("case "):
            print(line)
    try:
        verdicts = logic.case_verdicts(output, ["power_dump"])
    except logic.BenchError as error:
        raise BenchError(str(error)) from None
    if complaint or not verdicts["power_dump"]:
        raise BenchError(complaint or "the harness did not hold lock in TRACK through the dump")
    return vcd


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


def sta_script(libraries, netlist, vcd, load_pin):
    return "\n".join([f"read_liberty {path}" for path in libraries] + [
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"create_clock -name ck_ctl -period {CONTROL_PERIOD_PS:.6g} [get_ports ck_ctl]",
        f"set_input_transition {CLOCK_SLEW_PS} [all_inputs]",
        f"set_load -pin_load [get_property [get_lib_pins */{load_pin}] capacitance] [all_outputs]",
        f"read_vcd -scope {DUMP_SCOPE} {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
        "report_units",
        f"report_net -digits 4 {CLOCK_NET}",
    ]) + "\n"


def run_sta(folder, libraries, netlist, vcd):
    script = folder / "power.tcl"
    load = flow_platform() / "lib/NLDM" / OUTPUT_LOAD_LIBERTY
    script.write_text(sta_script(list(libraries) + [load], netlist, vcd, f"{OUTPUT_LOAD_CELL}/A"))
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=folder)
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*Error\b", line)]
    if result.returncode or errors:
        raise BenchError(f"sta exit {result.returncode}: {errors[0] if errors else spice.tail(result.stderr)}")
    return result.stdout


def read_annotation(text):
    """Pins annotated from the VCD and pins left unannotated, from report_activity_annotation."""
    annotated = re.findall(r"^\s*vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.findall(r"^\s*unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(annotated) != 1 or len(missing) != 1:
        raise BenchError("no activity annotation summary (vcd and unannotated counts) in the report")
    return int(annotated[0]), int(missing[0])


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def read_net_load(text, net):
    """Load of NET (F), the larger end of the range that report_net gives, in report_units' unit."""
    unit = re.findall(r"^\s*capacitance\s+1([fpnum]?)F\s*$", text, re.MULTILINE)
    if len(unit) != 1:
        raise BenchError("no capacitance unit from report_units")
    block = re.search(rf"^Net {re.escape(net)}\s*$(.*?)(?=^Net |\Z)", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise BenchError(f"no report_net of {net}")
    number = r"(\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    total = re.findall(rf"^\s*Total capacitance:\s*{number}(?:-{number})?\s*$", block.group(1), re.MULTILINE)
    if len(total) != 1:
        raise BenchError(f"no total capacitance of {net}")
    low, high = (float(value) for value in (total[0][0], total[0][1] or total[0][0]))
    if not 0 < low <= high:
        raise BenchError(f"capacitance range {low} to {high} of {net} is not positive and ordered")
    return high * UNITS[unit[0]]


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


def controller_power(folder):
    """Pre-route power of the synthesized controller with the activity of a locked TRACK stretch.

    Returns the rows of report_power (W), the netlist's cell counts, the span of the
    activity (s), the pins it annotated and the load of the controller's clock pins (F)."""
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("yosys", "sta", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    platform = flow_platform()
    vt = flow_vt(FLOW_CONFIG.read_text())
    libraries = liberty_files(platform, vt)
    patterns = dont_use((platform / "config.mk").read_text())
    netlist = synthesize(folder, libraries, patterns, vt)
    counts = cell_counts(netlist.read_text())

    # The harness runs on the netlist itself, on the kit's cell models. A dump of the RTL
    # named only the ports of the netlist, and OpenSTA gave the rest a default activity.
    modelled = folder / "qdll_ctrl_models.v"
    modelled.write_text(model_names(netlist.read_text(), vt))
    vcd = dump_activity(folder, [modelled] + cell_models(platform))
    first, last = vcd_span(vcd.read_text())
    if last - first < MIN_WINDOW:
        raise BenchError(f"the VCD covers {(last - first) * 1e9:.2f} ns, under {MIN_WINDOW * 1e9:.2f} ns of TRACK")

    report = run_sta(folder, libraries, netlist, vcd)
    annotated, missing = read_annotation(report)
    if missing or not annotated:
        raise BenchError(f"{missing} of {annotated + missing} pins have no activity from the VCD")
    rows = read_power_report(report)
    return rows, counts, last - first, annotated, read_net_load(report, CLOCK_NET)


# BENCH

def main():
    spice.lower_priority()
    corner = spice.corner()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def cpu_minutes():
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        return ((now.ru_utime - before.ru_utime) + (now.ru_stime - before.ru_stime)) / 60

    # CONTROLLER
    rows, counts, window, annotated, clock_load = controller_power(corner["dir"] / "ctrl")
    ctrl = rows["Total"][3]
    print("ctrl_uw is pre-route: the synthesized netlist with no wires or clock tree, on the kit's TT Liberty "
          f"of the flow's {flow_vt(FLOW_CONFIG.read_text())} cells, with the activity of a locked TRACK stretch, "
          "simulated on the kit's RVT cell models under the same cell names")
    print(f"ctrl_cells = {sum(counts.values())}")
    print(f"ctrl_flops = {sum(count for cell, count in counts.items() if cell.startswith('DFF'))}")
    print(f"ctrl_window_ns = {window * 1e9:.2f}")
    print(f"ctrl_annotated_pins = {annotated}")
    for name in ("Sequential", "Combinational", "Clock"):
        print(f"ctrl_{name.lower()}_uw = {rows[name][3] * 1e6:.3f}")
    print(f"ctrl_uw = {ctrl * 1e6:.3f}")
    print(f"ctrl_clock_pins_ff = {clock_load * 1e15:.3f}")
    cpu_ctrl = cpu_minutes()

    # LOCK CODE FROM THE STATIC RUNS
    estimate, _ = loop.lock_code(corner)
    code = int(round(estimate))
    print(f"lock_code_estimate = {estimate:.2f}")
    print(f"lock_code = {code}")
    cpu_static = cpu_minutes() - cpu_ctrl

    # ANALOG BLOCKS
    found, outside, per_control = analog_power(corner, code, clock_load)
    print(f"settle_cycles = {SETTLE_CYCLES}")
    print(f"average_cycles = {AVERAGE_CYCLES}")
    for index, value in enumerate(per_control):
        print(f"supply_uw_control_cycle{index} = {value * corner['vdd'] * 1e6:.3f}")
    if not settled(per_control):
        raise BenchError(f"supply current still moving in the window: {per_control}")
    print("div4 drives the controller's clock pins, so div4_uw holds their charge")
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
