import multiprocessing
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from qdll import codes, measure, mismatch, model, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ["inbuf", "line", "outbuf", "dummy", "inv_fb", "rep", "pd", "div4", "clkdet", "core"]
COSIM = ROOT / "build/ctrl/qdll_ctrl_cosim.so"

FREQ = 3.2e9
PERIOD = 1 / FREQ
CONTROL = 4 * PERIOD
EDGE = 20e-12
SOURCE_OHMS = 50
CLOCK_DELAY = 100e-12
TIME_STEP = "1p"
POWER_RAMP = 100e-12  # the loop starts from a supply ramp, since its latches and TSPC nodes give no operating point at FF

PRESET_STEPS = 6  # preset below the lock code, in fine steps
LOCK_TOLERANCE_STEPS = 2
HOLD_CYCLES = 20  # input cycles, five controller cycles, that the phase must stay settled and the lock word high at the end
SEGMENT_CYCLES = 5  # input cycles a code of static_deck is held
PROBE_CODES = (0, 80)  # the lock code is interpolated between these; 80 is past it at FF
PROBE_CYCLES = 1  # input cycles measured at each probe code; the delays repeat within 0.01 ps from the first cycle
SWITCH_PHASE = 0.45  # of a period after a source rising edge: ck0 is high and that edge has left the lines
ENABLE_CYCLES = 2  # falling edges of a line's input that take en to its entry gates

# CONTROLLER SET-UP
WAKE_COUNT = 10  # six steps, the overshoot, a chain move and two reversals: lock comes on the last WAKE step at TT and SS
N_BW = 2

# The register port and standby change 0.2 T after a source edge. ck_ctl rises just after
# ck0 falls, so every change sits about half an input cycle from a ck_ctl edge in any of
# div4's power-up states, and a write held for one controller cycle spans one rising edge.
PORT_PHASE = CLOCK_DELAY + 0.2 * PERIOD
RESET_RELEASE = PORT_PHASE
WRITE_HOLD = CONTROL - 2 * EDGE
PRESET_WRITE = RESET_RELEASE + 2 * CONTROL  # first edge past the two-flop reset synchroniser
WAKE_WRITE = PRESET_WRITE + CONTROL
LOAD_WRITE = WAKE_WRITE + CONTROL
NBW_WRITE = LOAD_WRITE + CONTROL  # N_bw is read only on entry to TRACK

# Standby is released with the first write. Its synchroniser then leaves STANDBY on the
# LOAD edge, which the controller still takes in STANDBY, so the wake starts from the
# preset a controller cycle sooner than a load before the release would allow.
STANDBY_RELEASE = PRESET_WRITE

# Three TRACK corrections end the run. The first reverses WAKE's last step and the next two
# reverse again, so the TRACK window holds one whole limit-cycle period.
TRACK_REVERSALS = 2
RUN_CONTROL_CYCLES = 22.25  # synchroniser up to 3, flush 2, WAKE 10 and its exit edge, three N_bw intervals, and a read

# MISMATCH RUN
MISMATCH_SEEDS = tuple(range(1, 17))
MISMATCH_CORES = 3  # cores a deck: at TT, 469 CPU s for the run against 530 s with 6 and 705 s with 18
MISMATCH_CLOCK_DELAY = 30e-12  # first clock edge after the start from settled node voltages
MISMATCH_STOP = MISMATCH_CLOCK_DELAY + PERIOD + 3 * EDGE  # ck180 falling, the last edge of a rising-first deck
SEED_STOP = MISMATCH_CLOCK_DELAY + 3 * PERIOD / 4 + 3 * EDGE  # ck90 rising, the last edge of a falling-first deck
SETTLE_FACTOR = 1.3  # the idle chains settle from the far end, one whole line delay after the ramp
SETTLE_MARGIN = 50e-12
SHIFT_CHECK = 0.030  # V on every device of line A
SHIFT_LEAST = 1e-12  # the shifted line must move by more than this

# CORE OF THE PROBE AND MISMATCH DECKS
# The dummy's closed entry gates and its two open entry paths are folded, device by device,
# into one copy each with m. In the mismatch decks, which start from node voltages, div4
# and clkdet are also cut to the inverter that loads ck0, with its own wire. The probe deck
# keeps them, because the core cut so finds no operating point at FF.
DUMMY_COPIES = ([[f"Xshut{index}", f"Cw_shut{index}"] for index in range(22)],
                [["Xopen_e", "Xchain_e", "Cw_open_e", "Cw_chain_e"], ["Xopen_o", "Xchain_o", "Cw_open_o", "Cw_chain_o"]])
INPUT_CELLS = {"div4": ("X0", "C0"), "clkdet": ("X0", "C0")}
FOLDED = {"Xdummy": "dummy_folded"}
CORE_CUTS = {"Xdiv": "div4_input", "Xdet": "clkdet_input"}
UNDRIVEN = ("Cw_ck_ctl",)  # ck_ctl and ck_alive have no driver left in the cut core

# OFFSET RUN
OFFSET_SPLITS = (0, -16, -8, 8, 16)  # line A at k + d and line B at k - d, segment by segment
OFFSET_CYCLES = 1  # measured input cycles a segment: at TT the second repeated the first within 0.003 ps
OFFSET_PROBES = ["xcore.ck0", "xcore.ck90", "xcore.ck180"]

# MODEL
MODEL_LATENCY = 1  # input cycles from a rising edge of ck_ctl until its code shows at the detector (transistor loop, TT)

# REGISTER MAP
ADDR_NBW = 0x0
ADDR_WAKE = 0x1
ADDR_PRESET = 0x3
ADDR_COMMAND = 0x4
ADDR_STATUS = 0xB
COMMAND_LOAD = 0x01
STATE_TRACK = 3
STATE_WAKE = 5

LINE_A_PORTS = [f"sel_e{j}" for j in range(12)] + [f"sel_o{j}" for j in range(12)] + [f"wsel{i}" for i in range(8)]
LINE_B_PORTS = [f"sel_e_b{j}" for j in range(12)] + [f"sel_o_b{j}" for j in range(12)] + [f"wsel_b{i}" for i in range(8)]
CODE_PORTS = ["en"] + LINE_A_PORTS + LINE_B_PORTS


# DECK PIECES

def includes(corner):
    blocks = "\n".join(f".include {ROOT / 'blocks' / name}.sp" for name in BLOCKS)
    return f""".include {corner['header']}
.include {corner['netlist']}
{blocks}
.options method=trap
.options klu
"""


def preamble(corner, title, power_up=False):
    supply = f"Vdd VDD 0 pwl(0 0 {POWER_RAMP} {{vdd}})" if power_up else "Vdd VDD 0 {vdd}"
    return f"""{title}
{includes(corner)}
{supply}
Vss VSS 0 0
Vclock source 0 pulse(0 {{vdd}} {CLOCK_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclock source ck_in {SOURCE_OHMS}
Cout ck_out VSS {{20f*cscale}}
"""


# the controller's input buffers on ck_ctl and lead, in the decks without the controller
PORT_LOADS = ("Xck_ctl_load VSS VDD ck_ctl ck_ctl_buffered BUFx2_ASAP7_75t_R\n"
              "Xlead_load VSS VDD lead lead_buffered BUFx2_ASAP7_75t_R\n")


def core_line():
    return ("Xcore ck_in ck_out ck_ctl lead ck_alive_core " + " ".join(CODE_PORTS) + " VDD VSS core\n"
            + "Xck_alive_buffer VSS VDD ck_alive_core ck_alive BUFx2_ASAP7_75t_R\n")


def cut_blocks(corner, cut=True):
    """Subcircuits that cut_core puts in place of the dummy and, with CUT, of div4 and clkdet."""
    text = mismatch.fold_copies((ROOT / "blocks/dummy.sp").read_text(), corner["netlist"].read_text(), "dummy",
                                "dummy_folded", DUMMY_COPIES)
    for block, kept in INPUT_CELLS.items() if cut else ():
        block_text = (ROOT / f"blocks/{block}.sp").read_text()
        _, body = mismatch.subcircuits(block_text)[block]
        removed = [line.split()[0] for line in body if line.split()[0] not in kept]
        text += mismatch.rename_instances(block_text, block, f"{block}_input", {}, removed)
    return text


def cut_core(name, lines=None, cut=True):
    """The core renamed NAME with its dummy folded, its lines replaced as LINES
    ({instance: subcircuit}) gives, and with CUT div4 and clkdet cut to their input inverters."""
    replacements = dict(FOLDED, **(CORE_CUTS if cut else {}), **(lines or {}))
    return mismatch.rename_instances((ROOT / "blocks/core.sp").read_text(), "core", name, replacements, UNDRIVEN if cut else ())


PROBES = ["xcore.ck0", "xcore.ck90", "xcore.ck180", "xcore.ckfb", "xcore.ckr"]


def static_deck(corner, code_list):
    """Core with its codes driven through kit buffers, holding each code of CODE_LIST in turn."""
    hold = SEGMENT_CYCLES * PERIOD
    start = CLOCK_DELAY + PERIOD
    # each change while ck0 is high, away from the falling edge
    drivers = code_drivers(code_list, [start + index * hold - PERIOD / 4 for index in range(1, len(code_list))])
    stop = start + len(code_list) * hold
    probes = " ".join(f"v({name})" for name in PROBES)
    return (preamble(corner, f"qdll core at codes {', '.join(map(code_label, code_list))}, {corner['name']}")
            + drivers + core_line()
            + PORT_LOADS + "\n".join(codes.enable_conditions(["xcore.xline_a", "xcore.xline_b"])) + "\n"
            + f"""
.control
tran {TIME_STEP} {stop:.6g}
wrdata static.txt {probes}
.endc
.end
"""), start, stop


def line_codes(code):
    """Codes of line A and line B: CODE is one code for both or a pair (line A, line B)."""
    if isinstance(code, (int, np.integer)):
        return int(code), int(code)
    code_a, code_b = code
    return int(code_a), int(code_b)


def code_label(code):
    code_a, code_b = line_codes(code)
    return str(code_a) if code_a == code_b else f"{code_a}/{code_b}"


def code_levels(code):
    """Level of every code port for CODE (see line_codes), with en high."""
    code_a, code_b = line_codes(code)
    bits_a, bits_b = codes.setting(code_a).bits(), codes.setting(code_b).bits()
    levels = {"en": 1}
    levels.update({port: bits_a[port] for port in LINE_A_PORTS})
    levels.update({port: bits_b[own] for own, port in zip(LINE_A_PORTS, LINE_B_PORTS)})
    return levels


def code_drivers(code_list, switches):
    """Sources and kit buffers of the code ports, holding each code of CODE_LIST in turn and
    moving to the next at each time of SWITCHES. A code is one for both lines or a pair
    (line A, line B), and each line's selects have their own buffers."""
    levels = [code_levels(code) for code in code_list]
    drivers = ""
    for port in CODE_PORTS:
        values = [level[port] for level in levels]
        points = [(0, values[0])]
        for index, switch in enumerate(switches, start=1):
            points += [(switch, values[index - 1]), (switch + EDGE, values[index])]
        text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
        drivers += f"Va_{port} a_{port} 0 pwl({text})\nXbuf_{port} VSS VDD a_{port} {port} BUFx2_ASAP7_75t_R\n"
    return drivers


def probe_deck(corner, code_list):
    """Core at each code of CODE_LIST in turn, codes through kit buffers, for PROBE_CYCLES
    measured input cycles each; returns the deck, the measurement windows and the stop time.

    A code changes while ck0 is high in the cycle between two windows, which is not
    measured. That cycle's falling edge meets the change in the lines and can reach the
    detector early, so the detector may still take the old decision on the first rising
    edge of the next window; segment_delays reads the rising edge after each falling edge.
    """
    span = (PROBE_CYCLES + 1) * PERIOD
    starts = [CLOCK_DELAY + index * span for index in range(len(code_list))]
    drivers = code_drivers(code_list, [start - PERIOD + SWITCH_PHASE * PERIOD for start in starts[1:]])

    # The last feedback edge comes up to a period after its ck0 falling edge at code 80.
    stop = starts[-1] + span
    windows = [(start, start + PROBE_CYCLES * PERIOD) for start in starts]
    probes = " ".join(f"v({name})" for name in PROBES)
    return (preamble(corner, f"qdll core at codes {', '.join(map(code_label, code_list))}, {corner['name']}")
            + cut_blocks(corner, cut=False) + cut_core("core_folded", cut=False) + drivers
            + core_line().replace(" VDD VSS core\n", " VDD VSS core_folded\n")
            + PORT_LOADS + "\n".join(codes.enable_conditions(["xcore.xline_a", "xcore.xline_b"])) + "\n"
            + f"""
.control
tran {TIME_STEP} {stop:.6g}
wrdata static.txt {probes}
.endc
.end
"""), windows, stop


def register_sources(writes, rdata_addr, standby_release, reset_release):
    """PWL sources for the register port."""
    def pwl(points):
        text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
        return f"pwl({text})"

    signals = {"reg_we": [(0, 0)]}
    signals.update({f"reg_addr{bit}": [(0, (rdata_addr >> bit) & 1)] for bit in range(4)})
    signals.update({f"reg_wdata{bit}": [(0, 0)] for bit in range(8)})
    for start, addr, data in writes:
        end = start + WRITE_HOLD
        for name, values in signals.items():
            if name == "reg_we":
                value, idle = 1, 0
            elif name.startswith("reg_addr"):
                value, idle = (addr >> int(name[8:])) & 1, (rdata_addr >> int(name[8:])) & 1
            else:
                value, idle = (data >> int(name[9:])) & 1, 0
            last = values[-1][1]
            values += [(start, last), (start + EDGE, value), (end, value), (end + EDGE, idle)]
    signals["rst_n"] = [(0, 0), (reset_release, 0), (reset_release + EDGE, 1)]
    signals["standby"] = [(0, 1), (standby_release, 1), (standby_release + EDGE, 0)]
    return "".join(f"V{name} {name} 0 {pwl(points)}\n" for name, points in signals.items())


WRITES = [(PRESET_WRITE, ADDR_PRESET, None), (WAKE_WRITE, ADDR_WAKE, WAKE_COUNT),
          (LOAD_WRITE, ADDR_COMMAND, COMMAND_LOAD), (NBW_WRITE, ADDR_NBW, N_BW)]
LOOP_PROBES = PROBES + ["ck_out", "ck_ctl", "lead", "lock"] + [f"reg_rdata{bit}" for bit in range(8)] + CODE_PORTS[1:]


def loop_deck(corner, preset, stop):
    writes = [(start, addr, preset if data is None else data) for start, addr, data in WRITES]
    ports = ("ck_ctl_buffered lead_buffered rst_n standby ck_alive reg_we "
             + " ".join(f"reg_addr{bit}" for bit in range(4)) + " "
             + " ".join(f"reg_wdata{bit}" for bit in range(8)) + " "
             + " ".join(CODE_PORTS[1:]) + " en lock lol oor "
             + " ".join(f"reg_rdata{bit}" for bit in range(8)) + " VDD VSS")
    probes = " ".join(f"v({name})" for name in LOOP_PROBES)
    deck = (preamble(corner, f"qdll transistor loop, {corner['name']}", power_up=True)
            + f".include {ROOT / 'rtl/ctrl.sp'}\n"
            + f'.model ctrl_cosim d_cosim simulation="{COSIM}" delay=20p\n'
            + core_line()
            + "Xck_ctl_buffer VSS VDD ck_ctl ck_ctl_buffered BUFx2_ASAP7_75t_R\n"
            + "Xlead_buffer VSS VDD lead lead_buffered BUFx2_ASAP7_75t_R\n"
            + register_sources(writes, ADDR_STATUS, STANDBY_RELEASE, RESET_RELEASE)
            + f"Xctrl {ports} ctrl\n"
            + f""".save {probes}

.control
* XSPICE devices would cut trtol to 1; the default of every other bench is kept, so edges are integrated alike
set xtrtol=7
tran {TIME_STEP} {stop:.6g} uic
wrdata loop.txt {probes}
.endc
.end
""")
    return deck, STANDBY_RELEASE


# STATIC CODE RUNS

def static_runs(corner, code_list, name):
    """Block delays at each of the fixed codes, as segment_delays gives them."""
    deck, windows, stop = probe_deck(corner, code_list)
    folder = corner["dir"] / name
    spice.run(deck, folder, "static")
    time, signals = spice.read_wrdata(folder / "static.txt", stop=stop)
    return segment_delays(time, signals, windows, corner["vdd"])


def segment_delays(time, signals, windows, vdd):
    """Mean delays in each window (begin, end) of WINDOWS from the probe waveforms of a static run.

    line_a, line_b and feedback follow each falling edge of ck0 in the window through the
    two lines and inv_fb to the rising edge of ckfb. replica is ck0 rising to ckr rising,
    on the rising edge half a period after each of those falling edges, which is the
    detector's decision on that feedback edge. The detector phase error is their excess
    over T/2, in seconds. Each term is one block's own delay, all under a period, so the
    error grows with the code and never aliases, whatever the code.
    """
    ck0, ck90, ck180, ckfb, ckr = signals[:5]
    edges = {name: {edge: measure.edge_times(time, wave, vdd, edge) for edge in ("rise", "fall")}
             for name, wave in (("ck0", ck0), ("ck90", ck90), ("ck180", ck180), ("ckfb", ckfb), ("ckr", ckr))}

    def follow(reference, name, edge):
        """Edges of NAME that the REFERENCE edges launch, one block later."""
        return reference + measure.edge_delays(reference, edges[name][edge], max_delay=PERIOD)

    segments = []
    for begin, end in windows:
        falls = edges["ck0"]["fall"][(edges["ck0"]["fall"] >= begin) & (edges["ck0"]["fall"] < end)]
        rises = edges["ck0"]["rise"][(edges["ck0"]["rise"] >= begin + PERIOD / 2) & (edges["ck0"]["rise"] < end + PERIOD / 2)]
        if falls.size == 0 or rises.size != falls.size:
            raise ValueError(f"{falls.size} falling and {rises.size} rising edges of ck0 in the window from {begin:.6g} s")
        middle = follow(falls, "ck90", "fall")
        last = follow(middle, "ck180", "fall")
        feedback = follow(last, "ckfb", "rise")
        replica = follow(rises, "ckr", "rise")
        delays = {"line_a": float(np.mean(middle - falls)), "line_b": float(np.mean(last - middle)),
                  "feedback": float(np.mean(feedback - last)), "replica": float(np.mean(replica - rises))}
        delays["error"] = delays["line_a"] + delays["line_b"] + delays["feedback"] - PERIOD / 2 - delays["replica"]
        segments.append(delays)
    return segments


def segment_errors(time, signals, windows, vdd):
    """Detector phase error in each window, from the probe waveforms of a static run."""
    return [delays["error"] for delays in segment_delays(time, signals, windows, vdd)]


def static_errors(corner, code_list, name):
    """Detector phase error at each of the fixed codes, in seconds."""
    return [delays["error"] for delays in static_runs(corner, code_list, name)]


def interpolate_lock(segments):
    """Lock code interpolated between the two probe codes, and the error of one code step."""
    low, high = PROBE_CODES
    error_low, error_high = segments[0]["error"], segments[1]["error"]
    if not error_low < 0 < error_high:
        raise spice.SimulationError(f"lock code not within {low}..{high}: error {error_low * 1e12:.2f} ps at {low}, {error_high * 1e12:.2f} ps at {high}")
    step = (error_high - error_low) / (high - low)
    return low + (-error_low) / step, step


def lock_code(corner):
    """Lock code interpolated between two static codes, and the error of one code step."""
    return interpolate_lock(static_runs(corner, PROBE_CODES, "static"))


# MISMATCH RUN

def core_variants(corner, entries):
    """Subcircuit text and name of a core for each entry (label, seed, shift).

    Every core is cut as cut_core gives. A seed gives both lines their own draws; a shift
    (volts) goes on every device of line A and leaves line B nominal; neither leaves the
    lines as they are.
    """
    line_text = (ROOT / "blocks/line.sp").read_text()
    cell_text = corner["netlist"].read_text()
    text, names = cut_blocks(corner), []
    for label, seed, shift in entries:
        if seed is None and shift is None:
            if "core_cut" not in names:
                text += cut_core("core_cut")
            names.append("core_cut")
            continue
        lines = {}
        for copy, instance in (("a", "Xline_a"), ("b", "Xline_b")):
            if shift is not None and copy == "b":
                continue
            name = f"line_{label}_{copy}"
            netlist, _ = mismatch.flatten(line_text, cell_text, "line", name, seed, copy, shift=shift)
            text += netlist
            lines[instance] = name
        names.append(f"core_{label}")
        text += cut_core(names[-1], lines)
    return text, names


def mismatch_deck(corner, code, entries, stop, initial=None, falling=False):
    """Cores side by side, each on its own clock source, all on the same static code.

    Without INITIAL the supply ramps up with the clock held low, and the deck ends with
    the node voltages written as .ic lines. With INITIAL (node voltages of such a run,
    core 0 nominal) every core starts from them, so the first clock edge needs no wait
    for the lines' long idle chains to settle. That edge rises, or falls with FALLING
    from voltages settled with the clock high.
    """
    subcircuits, names = core_variants(corner, entries)
    levels = code_levels(code)
    ramp = initial is None
    drivers = ""
    for port in CODE_PORTS:
        level = levels[port]
        value = f"pwl(0 0 {POWER_RAMP} {{vdd*{level}}})" if ramp else f"{{vdd*{level}}}"
        drivers += f"Va_{port} a_{port} 0 {value}\nXbuf_{port} VSS VDD a_{port} {port} BUFx2_ASAP7_75t_R\n"
    clock_delay = 2 * stop if ramp else MISMATCH_CLOCK_DELAY
    levels = "{vdd} 0" if falling else "0 {vdd}"
    clock = f"pulse({levels} {clock_delay:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    cores, conditions = "", ""
    for index, (name, (_, seed, shift)) in enumerate(zip(names, entries)):
        core = f"core{index}"
        cores += (f"Vclock_{core} {core}_source 0 {clock}\n"
                  f"Rclock_{core} {core}_source {core}_ck_in {SOURCE_OHMS}\n"
                  f"Cout_{core} {core}_ck_out VSS {{20f*cscale}}\n"
                  f"X{core} {core}_ck_in {core}_ck_out {core}_ck_ctl {core}_lead {core}_ck_alive " + " ".join(CODE_PORTS) + f" VDD VSS {name}\n"
                  f"X{core}_lead_load VSS VDD {core}_lead {core}_lead_buffered BUFx2_ASAP7_75t_R\n")
        if initial is not None:
            flattened = set() if seed is None and shift is None else {"xline_a"} if seed is None else {"xline_a", "xline_b"}
            conditions += core_conditions(initial, index, flattened, shared=index == 0)
    supply = f"pwl(0 0 {POWER_RAMP} {{vdd}})" if ramp else "{vdd}"
    if ramp:
        control = f"tran {TIME_STEP} {stop:.6g} uic\nwrnodev settle.ic"
    else:
        probes = " ".join(f"v(xcore{index}.{node})" for index in range(len(names)) for node in ("ck0", "ck90", "ck180"))
        # No uic here: with uic the BSIM-CMG devices start from no charge and upset the
        # given node voltages, while an operating point with every node held converges at once.
        control = f"tran {TIME_STEP} {stop:.6g}\nwrdata mismatch.txt {probes}"
        conditions += f".save {probes}\n"
    return (f"qdll line pair mismatch at code {code}, {corner['name']}\n" + includes(corner) + subcircuits
            + f"\nVdd VDD 0 {supply}\nVss VSS 0 0\n" + drivers + cores + conditions
            + f"""
.control
{control}
.endc
.end
""")


def read_conditions(path, stop):
    """Node voltages that wrnodev wrote at the end of a run reaching STOP."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no node voltages {path}")
    text = path.read_text()
    recorded = re.search(r"Recorded at simulation time:\s*(\S+)", text)
    if not recorded or float(recorded.group(1)) < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{path} was not written at the end of the settling run")
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if not found:
            raise spice.SimulationError(f"{path}: unreadable line {line!r}")
        values[found.group(1)] = float(found.group(2))
    if not any(node.startswith("xcore0.") for node in values):
        raise spice.SimulationError(f"{path} holds no node of the core")
    return values


def settle_deck(corner, code, settle):
    """Settling run of two nominal cores, core 0 with its clock left low and core 1 with
    its clock left high, for the rising-first and the falling-first decks; returns the deck
    and its stop time.

    The clocks first run for 2 * ENABLE_CYCLES cycles, so that both lines' enable flops
    have taken en whatever state the ramp left them in, and then rest for SETTLE (s).
    """
    cycles = 2 * ENABLE_CYCLES
    rest = CLOCK_DELAY + cycles * PERIOD
    # The deck prints the stop time to six digits, and the read-back check compares against it.
    stop = float(f"{rest + settle:.6g}")
    deck = mismatch_deck(corner, code, [("nominal", None, None)] * 2, stop)
    points = [(0, 0)]
    for index in range(cycles):
        rise = CLOCK_DELAY + index * PERIOD
        points += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
    trains = {"core0": points, "core1": points + [(rest, 0), (rest + EDGE, 1)]}
    for core, train in trains.items():
        held = f"Vclock_{core} {core}_source 0 pulse(0 {{vdd}} {2 * stop:.6g} "
        if deck.count(held) != 1:
            raise spice.SimulationError(f"the settling deck has no clock source of {core}")
        start = deck.index(held)
        end = deck.index("\n", start)
        text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in train)
        deck = deck[:start] + f"Vclock_{core} {core}_source 0 pwl({text})" + deck[end:]
    return deck, stop


def check_enabled(values, vdd):
    """Both lines of both settled cores must have en through to their entry gates."""
    for core in (0, 1):
        for line in ("xline_a", "xline_b"):
            level = values.get(f"xcore{core}.{line}.eng")
            if level is None or level < (1 - measure.RUNT_LOW) * vdd:
                raise spice.SimulationError(f"the settling run left {line} of core {core} gated (eng at {level} V)")


def start_conditions(values, index):
    """Node voltages of settled core INDEX renamed as core 0, with the nets that the cores share."""
    found = {}
    for node, value in values.items():
        core = re.match(r"(x?core)(\d+)([._].*)", node)
        if core is None:
            found[node] = value
        elif int(core.group(2)) == index:
            found[f"{core.group(1)}0{core.group(3)}"] = value
    if not any(node.startswith("xcore0.") for node in found):
        raise spice.SimulationError(f"the settling run holds no node of core {index}")
    return found


def core_conditions(initial, index, flattened, shared):
    """.ic lines for core INDEX from the nominal core 0; FLATTENED names its lines whose
    cell-internal nodes are flat (instance_node). SHARED adds the nets of the code drivers."""
    lines = []
    for node, value in initial.items():
        found = re.match(r"(x?core)0([._])(.*)", node)
        if found is None:
            if shared:
                lines.append(f".ic v({node})={value:.6g}")
            continue
        prefix, separator, rest = found.groups()
        parts = rest.split(".")
        if prefix == "xcore" and separator == "." and len(parts) == 3 and parts[0] in flattened:
            rest = f"{parts[0]}.{parts[1]}_{parts[2]}"
        lines.append(f".ic v({prefix}{index}{separator}{rest})={value:.6g}")
    return "\n".join(lines) + "\n"


def pair_delays(time, signals, vdd, count, falling=False):
    """Delays of line A (ck0 to ck90) and line B (ck90 to ck180) on the first rising and falling
    clock edges of each of COUNT cores, probed as ck0, ck90, ck180 in turn.

    With FALLING the clock starts high, and line B is measured on the falling edge alone,
    since the deck ends before ck180 rises.
    """
    if falling:
        return falling_delays(time, signals, vdd, count)
    found = []
    for index, edges, start in settled_cores(time, signals, vdd, count, "rise"):
        delays = {}
        for edge in ("rise", "fall"):
            first = edges["ck0"][edge][:1]
            middle = first + measure.edge_delays(first, edges["ck90"][edge], max_delay=PERIOD / 2)
            last = middle + measure.edge_delays(middle, edges["ck180"][edge], max_delay=PERIOD / 2)
            delays[f"a_{edge}"] = float(middle[0] - first[0])
            delays[f"b_{edge}"] = float(last[0] - middle[0])
        found.append(delays)
    return found


def falling_delays(time, signals, vdd, count):
    """a_fall, b_fall and a_rise of each of COUNT cores whose clock starts high."""
    found = []
    for index, edges, fall in settled_cores(time, signals, vdd, count, "fall"):
        rise = edges["ck0"]["rise"][edges["ck0"]["rise"] > fall[0]][:1]
        if rise.size == 0:
            raise ValueError(f"core {index} saw no rising clock edge after the falling one")
        middle = fall + measure.edge_delays(fall, edges["ck90"]["fall"], max_delay=PERIOD / 2)
        last = middle + measure.edge_delays(middle, edges["ck180"]["fall"], max_delay=PERIOD / 2)
        output = rise + measure.edge_delays(rise, edges["ck90"]["rise"], max_delay=PERIOD / 2)
        found.append({"a_fall": float(middle[0] - fall[0]), "b_fall": float(last[0] - middle[0]),
                      "a_rise": float(output[0] - rise[0])})
    return found


def settled_cores(time, signals, vdd, count, first):
    """Each core's index, its edges of ck0, ck90 and ck180, and ck0's first edge of kind FIRST,
    once the line outputs are checked to have settled before that edge at ck0's level."""
    if len(signals) != 3 * count:
        raise ValueError(f"{len(signals)} probes for {count} cores")
    level = "low" if first == "rise" else "high"
    for index in range(count):
        ck0, ck90, ck180 = signals[3 * index:3 * index + 3]
        edges = {name: {edge: measure.edge_times(time, wave, vdd, edge) for edge in ("rise", "fall")}
                 for name, wave in (("ck0", ck0), ("ck90", ck90), ("ck180", ck180))}
        start = edges["ck0"][first][:1]
        if start.size == 0:
            raise ValueError(f"core {index} saw no clock edge")
        early = [name for name in ("ck90", "ck180") for edge in ("rise", "fall") if np.any(edges[name][edge] < start[0])]
        wrong = [(np.interp(start[0], time, wave) > vdd / 2) != (level == "high") for wave in (ck90, ck180)]
        if early or any(wrong):
            raise ValueError(f"core {index}: line outputs were not settled {level} at the first clock edge")
        yield index, edges, start


def settle_time(segments):
    """Supply ramp plus the longest delay of a line, extrapolated from the static run, with margin."""
    low, high = PROBE_CODES
    delay = [(segment["line_a"] + segment["line_b"]) / 2 for segment in segments]
    longest = delay[0] + (delay[1] - delay[0]) * codes.TOP / (high - low)
    return POWER_RAMP + SETTLE_FACTOR * longest + SETTLE_MARGIN


def mismatch_groups():
    """Decks of the mismatch run as (falling, entries): the nominal and shifted cores rising
    edge first, then the seeds falling edge first, at most MISMATCH_CORES to a deck.

    The nominal and shifted cores' falling edges give the lock point and the known-answer
    shift, and must follow a rising edge as they do in the running loop; a first falling
    edge from settled voltages is 0.07 ps slower at TT. The seeds give only their spread,
    which that offset leaves alone, so they start high and end when ck90 rises, a quarter
    period sooner.
    """
    reference = [("nominal", None, None), ("shift", None, SHIFT_CHECK)]
    seeds = [(f"seed{seed}", seed, None) for seed in MISMATCH_SEEDS]
    count = -(-len(seeds) // MISMATCH_CORES)
    return [(False, reference)] + [(True, [seeds[index] for index in part]) for part in np.array_split(np.arange(len(seeds)), count)]


def mismatch_run(corner, code, settle):
    """Line delays of the nominal core, of the core with line A shifted, and of every seed."""
    folder = corner["dir"] / "settle"
    deck, stop = settle_deck(corner, code, settle)
    spice.run(deck, folder, "settle")
    settled = read_conditions(folder / "settle.ic", stop)
    check_enabled(settled, corner["vdd"])
    initial = {False: start_conditions(settled, 0), True: start_conditions(settled, 1)}

    results = {}
    for index, (falling, group) in enumerate(mismatch_groups()):
        stop = SEED_STOP if falling else MISMATCH_STOP
        folder = corner["dir"] / f"mismatch{index}"
        spice.run(mismatch_deck(corner, code, group, stop, initial[falling], falling), folder, "mismatch")
        time, signals = spice.read_wrdata(folder / "mismatch.txt", stop=stop)
        try:
            delays = pair_delays(time, signals, corner["vdd"], len(group), falling)
        except ValueError as error:
            raise spice.SimulationError(f"mismatch deck {folder}: {error}") from None
        results.update({label: found for (label, _, _), found in zip(group, delays)})
    return results


def side_runs(corner, code, settle):
    """Mismatch and offset runs at CODE, one after the other; the offset run comes with its CPU seconds."""
    return {"mismatch": mismatch_run(corner, code, settle), "offset": offset_run(corner, code, settle)}


def start_side_runs(corner, code, settle):
    """side_runs in a forked child beside the loop run; returns the child and the end of its pipe."""
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)
    child = context.Process(target=side_child, args=(corner, code, settle, sender))
    child.start()
    sender.close()
    return child, receiver


def side_child(corner, code, settle, sender):
    spice.lower_priority()
    try:
        outcome = ("results", side_runs(corner, code, settle))
    except Exception as error:  # raised again in the parent
        outcome = ("error", f"{type(error).__name__}: {error}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    sender.send(outcome + (sum(item.ru_utime + item.ru_stime for item in usage),))
    sender.close()


def finish_side_runs(child, receiver):
    """Results of the side-run child, and the CPU seconds of the child and its simulations."""
    try:
        kind, payload, cpu = receiver.recv()
    except EOFError:
        kind, payload, cpu = "error", "the child ended without a result", None
    child.join()
    if kind != "results":
        raise spice.SimulationError(f"run beside the loop: {payload}")
    if child.exitcode != 0:
        raise spice.SimulationError(f"the runs beside the loop ended with exit code {child.exitcode}")
    return payload, cpu


def mismatch_figures(results):
    """Known-answer shift, and the sigma of each edge's per-seed quarter error with its 95% upper bound."""
    nominal, shifted = results["nominal"], results["shift"]
    seeds = [results[f"seed{seed}"] for seed in MISMATCH_SEEDS]
    figures = {"shift_a_ps": (shifted["a_fall"] - nominal["a_fall"]) * 1e12,
               "shift_b_ps": (shifted["b_fall"] - nominal["b_fall"]) * 1e12}
    delays = ([seed[name] for seed in seeds] for name in ("a_rise", "a_fall", "b_fall"))
    for edge, errors in zip(("rise", "fall"), measure.seed_errors(*delays)):
        figures[f"sigma_{edge}"] = measure.sample_sigma(errors)
        figures[f"sigma_{edge}_upper95"] = measure.sigma_upper_bound(figures[f"sigma_{edge}"], len(errors))
    return figures


def check_shift(figures):
    """A positive delvtrand lowers |Vth| in this BSIM-CMG, so the shifted line must be faster."""
    if not (figures["shift_a_ps"] < -SHIFT_LEAST * 1e12 and abs(figures["shift_b_ps"]) < abs(figures["shift_a_ps"]) / 4):
        raise spice.SimulationError(f"{SHIFT_CHECK * 1e3:.0f} mV delvtrand on line A moved it by {figures['shift_a_ps']:.3f} ps "
                                    f"and line B by {figures['shift_b_ps']:.3f} ps: the offset is not taking effect")


# OFFSET RUN

def offset_deck(corner, code, settle):
    """The whole core at CODE with line A at CODE + d and line B at CODE - d for each d of
    OFFSET_SPLITS in turn; returns the deck, the measurement windows and the stop time.

    The core is the loop deck's, which gives no operating point at FF, so the deck starts
    from a supply ramp and the first window waits until SETTLE (s) has passed.
    """
    reach = max(map(abs, OFFSET_SPLITS))
    if not reach <= code <= codes.TOP - reach:
        raise spice.SimulationError(f"code {code} leaves no room for offsets of {reach} either way")
    code_list = [(code + split, code - split) for split in OFFSET_SPLITS]
    span = (OFFSET_CYCLES + 1) * PERIOD
    # From the ramp the enable flops may rest either way, so line A may drop a pulse until
    # its flops have taken en, and line B until two of line A's pulses have loaded its own.
    first = CLOCK_DELAY + PERIOD * max(2 * ENABLE_CYCLES + 1, int(np.ceil((settle - CLOCK_DELAY) / PERIOD)))
    starts = [first + index * span for index in range(len(code_list))]
    drivers = code_drivers(code_list, [start - PERIOD + SWITCH_PHASE * PERIOD for start in starts[1:]])
    stop = starts[-1] + span
    windows = [(start, start + OFFSET_CYCLES * PERIOD) for start in starts]
    probes = " ".join(f"v({name})" for name in OFFSET_PROBES)
    return (preamble(corner, f"qdll core with the lines split about code {code}, {corner['name']}", power_up=True)
            + drivers + core_line()
            + PORT_LOADS
            + f""".save {probes}

.control
tran {TIME_STEP} {stop:.6g} uic
wrdata offset.txt {probes}
.endc
.end
"""), windows, stop


def offset_delays(time, signals, windows, vdd):
    """Line A (ck0 to ck90) and both lines (ck0 to ck180) in each window of WINDOWS, as the
    mean over the window's ck0 edges, on the rising and on the falling edge."""
    if len(signals) != len(OFFSET_PROBES):
        raise ValueError(f"{len(signals)} probes, not {len(OFFSET_PROBES)}")
    edges = [{edge: measure.edge_times(time, wave, vdd, edge) for edge in ("rise", "fall")} for wave in signals]
    found = []
    for begin, end in windows:
        delays = {}
        for edge in ("rise", "fall"):
            starts = edges[0][edge][(edges[0][edge] >= begin) & (edges[0][edge] < end)]
            if starts.size == 0:
                raise ValueError(f"no {edge} edge of ck0 in the window from {begin:.6g} s")
            middle = starts + measure.edge_delays(starts, edges[1][edge], max_delay=PERIOD / 2)
            last = middle + measure.edge_delays(middle, edges[2][edge], max_delay=PERIOD / 2)
            delays[f"a_{edge}"] = float(np.mean(middle - starts))
            delays[f"sum_{edge}"] = float(np.mean(last - starts))
        found.append(delays)
    return found


def split_name(split):
    return f"{'m' if split < 0 else 'p'}{abs(split)}"


def offset_figures(delays, splits=OFFSET_SPLITS):
    """Figures of the offset run from the delays of each segment (offset_delays), whose
    offsets are SPLITS in order.

    ck90's shift at each d is line A's delay against d = 0. Each edge has its own straight
    line through the shifts at the two outer offsets, and the fine step is the mean slope of
    the two. The INL is the larger distance of the inner offsets from that line, in fine steps.
    """
    if len(delays) != len(splits) or sorted(splits) != sorted(set(splits)) or 0 not in splits:
        raise ValueError(f"{len(delays)} segments for the offsets {splits}")
    by_split = dict(zip(splits, delays))
    outer = max(map(abs, splits))
    if outer not in by_split or -outer not in by_split:
        raise ValueError(f"the offsets {splits} hold no pair of outer points +-{outer}")
    inner = [split for split in splits if split and abs(split) != outer]
    if not inner:
        raise ValueError(f"no offset inside +-{outer}")
    shift, change, slope = {}, {}, {}
    for edge in ("rise", "fall"):
        shift[edge] = {split: by_split[split][f"a_{edge}"] - by_split[0][f"a_{edge}"] for split in splits}
        change[edge] = {split: by_split[split][f"sum_{edge}"] - by_split[0][f"sum_{edge}"] for split in splits}
        slope[edge] = (shift[edge][outer] - shift[edge][-outer]) / (2 * outer)
    gain = (slope["rise"] + slope["fall"]) / 2
    if not (slope["rise"] > 0 and slope["fall"] > 0):
        raise ValueError(f"ck90 moves by {slope['rise'] * 1e12:.4g} ps (rising) and {slope['fall'] * 1e12:.4g} ps "
                         "(falling) a step of offset, where a larger line A code must delay it")

    found = {"offset_gain_ps": gain * 1e12}
    for edge in ("rise", "fall"):
        centre = (shift[edge][outer] + shift[edge][-outer]) / 2
        found[f"offset_inl_{edge}_steps"] = max(abs(shift[edge][split] - centre - slope[edge] * split) for split in inner) / gain
    found["offset_inl_steps"] = max(found["offset_inl_rise_steps"], found["offset_inl_fall_steps"])
    for split in splits:
        if split:
            found[f"offset_shift_{split_name(split)}_ps"] = (shift["rise"][split] + shift["fall"][split]) / 2 * 1e12
            found[f"offset_sum_change_{split_name(split)}_ps"] = (change["rise"][split] + change["fall"][split]) / 2 * 1e12
    return found


def read_offset(path, windows, stop, vdd):
    """Figures of a finished offset run."""
    time, signals = spice.read_wrdata(path, stop=stop)
    try:
        return offset_figures(offset_delays(time, signals, windows, vdd))
    except ValueError as error:
        raise spice.SimulationError(f"offset run {path}: {error}") from None


def offset_run(corner, code, settle):
    """Figures of the offset run at CODE, and the run's CPU seconds."""
    deck, windows, stop = offset_deck(corner, code, settle)
    folder = corner["dir"] / "offset"
    log = spice.run(deck, folder, "offset")
    return read_offset(folder / "offset.txt", windows, stop, corner["vdd"]), log.cpu_seconds


# LOOP RUN

def decode(time, bits, sample_times, vdd):
    """Integer read back from bit waveforms at the given instants."""
    value = np.zeros(len(sample_times), dtype=int)
    for weight, bit in enumerate(bits):
        level = np.interp(sample_times, time, bit) > vdd / 2
        value += level.astype(int) << weight
    return value


def decode_codes(time, selects, sample_times, vdd):
    """Code in force at each instant, from one line's sel_e, sel_o and wsel waveforms; -1 where
    the selects carry no code (a chain moving, or not one-hot)."""
    if len(selects) != len(LINE_A_PORTS):
        raise ValueError(f"{len(selects)} select waveforms for the {len(LINE_A_PORTS)} selects of a line")
    levels = [np.interp(sample_times, time, wave) > vdd / 2 for wave in selects]
    chain_e, chain_o, weights = levels[:12], levels[12:24], levels[24:32]
    found = []
    for index in range(len(sample_times)):
        taps_e = [j for j in range(12) if chain_e[j][index]]
        taps_o = [j for j in range(12) if chain_o[j][index]]
        if len(taps_e) != 1 or len(taps_o) != 1:
            found.append(-1)
            continue
        setting = codes.Setting(2 * taps_e[0], 2 * taps_o[0] + 1, tuple(int(weight[index]) for weight in weights))
        code = codes.code_of(setting)
        found.append(-1 if code is None else code)
    return np.array(found)


def track_entry(sample_times, states, edges):
    """Rising edge of ck_ctl at which TRACK begins: status is registered, so a sample taken
    after edge n shows the state that edge n-1 set. STATES holds -1 where masked."""
    valid = states >= 0
    outside = np.flatnonzero(valid & (states != STATE_TRACK))
    first = int(outside[-1]) + 1 if outside.size else 0
    inside = np.flatnonzero(valid[first:] & (states[first:] == STATE_TRACK))
    if inside.size == 0:
        raise spice.SimulationError("the controller never reached TRACK to stay")
    sample = sample_times[first + inside[0]]
    before = edges[edges < sample]
    if before.size < 2:
        raise spice.SimulationError("TRACK read back before two controller edges")
    return float(before[-2])


def analyse(path, vdd, preset, detector_step, stop, release):
    """Lock decision, quarter error, dither and limit cycles of a finished loop run; returns
    the figures and the phase trajectory for the model comparison."""
    time, signals = spice.read_wrdata(path, stop=stop)
    if len(signals) != len(LOOP_PROBES):
        raise spice.SimulationError(f"{path} holds {len(signals)} signals, not {len(LOOP_PROBES)}")
    ck0, ck90, ck180, ckfb, ckr, ck_out, ck_ctl, lead, lock = signals[:9]
    rdata = signals[9:17]
    selects_a = signals[17:17 + len(LINE_A_PORTS)]
    selects_b = signals[17 + len(LINE_A_PORTS):]
    found = {}

    # PER-CYCLE PHASE ERROR AT THE DETECTOR
    reference = measure.edge_times(time, ckr, vdd, "rise")
    reference = reference[reference > release]
    feedback = measure.edge_times(time, ckfb, vdd, "rise")
    pairs = []
    for edge in reference:
        if feedback.size == 0:
            break
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < PERIOD / 2:
            pairs.append((edge, edge - nearest))
    if len(pairs) < HOLD_CYCLES:
        raise spice.SimulationError(f"only {len(pairs)} detector cycles after wake")
    cycle_times, phase = np.array(pairs).T
    steps = phase / detector_step

    # CONTROLLER EDGES, STATUS AND CODES
    controller = measure.edge_times(time, ck_ctl, vdd, "rise")
    after_release = controller[controller > release]
    if after_release.size < 2:
        raise spice.SimulationError("ck_ctl stopped after the standby release")
    origin = after_release[0] - CONTROL
    samples = controller[(controller > release) & (controller < stop - PERIOD)] + PERIOD
    states = (decode(time, rdata, samples, vdd) >> 3) & 7
    masked = (samples > PRESET_WRITE) & (samples < NBW_WRITE + WRITE_HOLD + 2 * CONTROL)  # reads of the written registers
    states = np.where(masked, -1, states)
    code_series = decode_codes(time, selects_a, samples, vdd)
    trajectory = ((cycle_times - origin) / PERIOD, phase)

    # The run never writes the offset register, so line B must follow line A edge for edge.
    split = np.flatnonzero(decode_codes(time, selects_b, samples, vdd) != code_series)
    if split.size:
        raise spice.SimulationError(f"line B's code differs from line A's at the controller sample at {samples[split[0]]:.6g} s")

    # WAKE FROM THE PRESET
    loaded = code_series[samples > LOAD_WRITE + CONTROL + PERIOD]
    if loaded.size == 0 or loaded[0] != preset:
        raise spice.SimulationError(f"the wake started from code {loaded[0] if loaded.size else None}, not the preset {preset}")

    # LOCK: PHASE SETTLED AND LOCK WORD HELD FROM ITS RISE TO THE END
    settled_ok, index = measure.settle(steps, LOCK_TOLERANCE_STEPS, HOLD_CYCLES)
    rises = measure.edge_times(time, lock, vdd, "rise")
    rises = rises[rises > release]
    held = bool(rises.size and rises[0] <= cycle_times[-HOLD_CYCLES]
                and measure.held_high(time, lock, vdd, rises[0] + EDGE, cycle_times[-1]))
    found["phase_settled"] = int(settled_ok)
    found["lock_held"] = int(held)
    found["locked"] = int(settled_ok and held)
    if rises.size:
        found["lock_cycles"] = int(round((rises[0] - release) / PERIOD))
    if not settled_ok:
        found["final_error_steps"] = float(steps[-1])
        return found, trajectory
    settled = cycle_times[index]
    found["settle_cycles"] = int(round((settled - release) / PERIOD))

    # WAKE AND TRACK WINDOWS
    entry = track_entry(samples, states, controller)
    boundary = entry + CONTROL  # the last WAKE step has reached the output by then
    found["track_entry_cycles"] = int(round((entry - release) / PERIOD))
    if boundary <= settled:
        raise spice.SimulationError("the loop settled after WAKE had ended, so WAKE shows no limit cycle")

    # QUARTER ERROR AFTER SETTLING
    def after(edges):
        return edges[edges > settled]

    rise = {name: measure.edge_times(time, wave, vdd, "rise") for name, wave in (("ck0", ck0), ("ck90", ck90), ("out", ck_out))}
    fall = {name: measure.edge_times(time, wave, vdd, "fall") for name, wave in (("ck0", ck0), ("ck90", ck90), ("out", ck_out))}
    rise_error, fall_error, worse = measure.quarter_error(after(rise["ck0"]), after(fall["ck0"]), rise["ck90"], fall["ck90"], PERIOD)
    found["systematic_error_rise_ps"] = rise_error * 1e12
    found["systematic_error_fall_ps"] = fall_error * 1e12
    found["systematic_error_ps"] = worse * 1e12

    # DITHER IN WAKE AND IN TRACK
    source_rise = CLOCK_DELAY + EDGE / 2 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    source_fall = source_rise + PERIOD / 2
    for state, start, end in (("wake", settled, boundary), ("track", boundary, stop)):
        dither = {name: measure.window_peak_to_peak(source, out, start, end, 2 * PERIOD)
                  for name, source, out in (("rise", source_rise, rise["out"]), ("fall", source_fall, fall["out"]))}
        found[f"dither_{state}_pp_ps"] = measure.worst(dither)[1] * 1e12
    found["dither_pp_ps"] = max(found["dither_wake_pp_ps"], found["dither_track_pp_ps"])

    # LIMIT CYCLES FROM THE CODES
    wake_codes = code_series[(samples > settled) & (samples < entry)]
    track_codes = code_series[samples > boundary]
    if np.any(wake_codes < 0) or np.any(track_codes < 0) or wake_codes.size < 2 or track_codes.size < 2:
        raise spice.SimulationError("codes unreadable or too few after settling")
    found["limit_cycle_span_steps"] = measure.limit_cycle(from_first_reversal(wake_codes))[0]
    span, reversals = measure.limit_cycle(track_codes)
    found["track_limit_cycle_span_steps"] = span
    found["track_limit_cycle_periods"] = reversals / 2
    found["start_offset_steps"] = float(np.mean(track_codes) - preset)
    found["final_code"] = int(code_series[-1])
    return found, trajectory


def from_first_reversal(code_series):
    """Codes from the one at which the direction first turns, so an approach to lock is left out."""
    changes = np.flatnonzero(np.diff(code_series))
    if changes.size < 2:
        return code_series
    directions = np.sign(np.diff(code_series)[changes])
    turns = np.flatnonzero(directions[1:] != directions[:-1])
    return code_series[changes[turns[0] + 1]:] if turns.size else code_series


# MODEL COMPARISON

def model_line(segments, lock_point):
    """Line table for the model: the two probe codes of the static run and the nominal
    delay at the mismatch run's code, extended linearly to the top code."""
    low, high = PROBE_CODES
    table = {low: (segments[0]["line_a"] + segments[0]["line_b"]) / 2,
             high: (segments[1]["line_a"] + segments[1]["line_b"]) / 2}
    slope = (table[high] - table[low]) / (high - low)
    code, delay = lock_point
    if low < code < high:
        table[code] = delay
    table[codes.TOP] = table[high] + slope * (codes.TOP - high)
    ordered = sorted(table)
    return model.Line(ordered, [table[k] for k in ordered])


def model_comparison(segments, lock_point, preset, trajectory, tolerance, initial_offset, cycles, record=None):
    """Settle cycles and trajectory of the model from the same start, against the transistor loop.
    RECORD, where given, is the CSV that both trajectories are written to."""
    line = model_line(segments, lock_point)
    offset = float(np.mean([segment["feedback"] - segment["replica"] for segment in segments]))
    detector = model.Detector(offset=offset, window=0.0, seed=1)
    trace = model.wake_response(line, detector, PERIOD, preset, n_bw=N_BW, wake_count=WAKE_COUNT, cycles=cycles)
    keep = np.isfinite(trace.error)
    if record is not None:
        write_trajectory(record, trajectory, (trace.cycles[keep] + MODEL_LATENCY, trace.error[keep]))
    return measure.model_error(trajectory[0], trajectory[1], trace.cycles[keep] + MODEL_LATENCY, trace.error[keep],
                               tolerance, initial_offset, HOLD_CYCLES)


def write_trajectory(path, transistor, predicted):
    """Detector phase error (ckr rising minus ckfb rising) of the transistor loop and of the model,
    against input cycles from the standby release."""
    with open(path, "w") as handle:
        handle.write("run,input_cycle,phase_ps\n")
        for run, (cycles, phase) in (("transistor", transistor), ("model", predicted)):
            for cycle, value in zip(cycles, phase):
                handle.write(f"{run},{cycle:.3f},{value * 1e12:.4f}\n")


# BENCH

def print_figures(found, names):
    for name in names:
        if name in found:
            value = found[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    if not COSIM.is_file():
        raise spice.SimulationError(f"no controller library {COSIM}; run make first")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def cpu():
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (now.ru_utime - before.ru_utime) + (now.ru_stime - before.ru_stime)

    # STATIC RUNS
    segments = static_runs(corner, PROBE_CODES, "static")
    lock_estimate, detector_step = interpolate_lock(segments)
    preset = max(0, int(round(lock_estimate)) - PRESET_STEPS)
    mismatch_code = int(round(lock_estimate))
    print(f"lock_code_estimate = {lock_estimate:.2f}")
    print(f"preset_code = {preset}")
    print(f"fine_step_ps = {detector_step / 2 * 1e12:.4f}")
    print(f"wake_count_set = {WAKE_COUNT}")
    print(f"n_bw_set = {N_BW}")
    cpu_static = cpu()

    # MISMATCH AND OFFSET RUNS BESIDE THE LOOP RUN
    sys.stdout.flush()  # the forked child would print the buffer again
    child, receiver = start_side_runs(corner, mismatch_code, settle_time(segments))

    # LOOP RUN
    try:
        stop = STANDBY_RELEASE + RUN_CONTROL_CYCLES * CONTROL
        deck, release = loop_deck(corner, preset, stop)
        folder = corner["dir"] / "loop"
        spice.run(deck, folder, "loop")
        found, trajectory = analyse(folder / "loop.txt", vdd, preset, detector_step, stop, release)
    finally:
        side, cpu_side = finish_side_runs(child, receiver)
    results, (offset, cpu_offset) = side["mismatch"], side["offset"]
    cpu_loop = cpu() - cpu_static - cpu_side
    print_figures(found, ["locked", "phase_settled", "lock_held", "lock_cycles", "final_error_steps", "settle_cycles",
                          "track_entry_cycles", "systematic_error_rise_ps", "systematic_error_fall_ps", "systematic_error_ps",
                          "dither_wake_pp_ps", "dither_track_pp_ps", "dither_pp_ps", "limit_cycle_span_steps",
                          "track_limit_cycle_span_steps", "track_limit_cycle_periods", "start_offset_steps", "final_code"])

    # MISMATCH FIGURES
    figures = mismatch_figures(results)
    check_shift(figures)
    nominal = results["nominal"]
    print(f"mismatch_code = {mismatch_code}")
    print(f"mismatch_seeds = {len(MISMATCH_SEEDS)}")
    print(f"shift_30mv_line_a_ps = {figures['shift_a_ps']:.3f}")
    print(f"nominal_skew_ab_fall_ps = {(nominal['a_fall'] - nominal['b_fall']) * 1e12:.3f}")
    for edge in ("rise", "fall"):
        print(f"mismatch_sigma_{edge}_ps = {figures[f'sigma_{edge}'] * 1e12:.3f}")
    for edge in ("rise", "fall"):
        print(f"mismatch_sigma_{edge}_upper95_ps = {figures[f'sigma_{edge}_upper95'] * 1e12:.3f}")
    print(f"the upper95 sigma figures are one-sided 95% chi-square bounds from {len(MISMATCH_SEEDS)} seeds and gate no row")
    if "systematic_error_rise_ps" in found:
        totals, edge, total = measure.quarter_error_total(found["systematic_error_rise_ps"], found["systematic_error_fall_ps"],
                                                          figures["sigma_rise"] * 1e12, figures["sigma_fall"] * 1e12)
        print(f"quarter_error_rise_ps = {totals['rise']:.3f}")
        print(f"quarter_error_fall_ps = {totals['fall']:.3f}")
        print(f"quarter_error_ps = {total:.3f}")
        print(f"quarter error {total:.2f} ps on the {'rising' if edge == 'rise' else 'falling'} edge, against the stretch row's 3 ps: "
              f"{'met' if total <= 3 else 'missed'} by {abs(3 - total):.2f} ps")

    # OFFSET FIGURES
    print(f"offset_code = {mismatch_code}")
    print_figures(offset, ["offset_inl_steps", "offset_inl_rise_steps", "offset_inl_fall_steps", "offset_gain_ps"]
                  + [f"offset_shift_{split_name(split)}_ps" for split in OFFSET_SPLITS if split]
                  + [f"offset_sum_change_{split_name(split)}_ps" for split in OFFSET_SPLITS if split])

    # MODEL COMPARISON
    if found["phase_settled"]:
        lock_point = (mismatch_code, (nominal["a_fall"] + nominal["b_fall"]) / 2)
        cycles = int(trajectory[0][-1] / model.INPUT_CYCLES_PER_CONTROL) + 1
        agreement = model_comparison(segments, lock_point, preset, trajectory, LOCK_TOLERANCE_STEPS * detector_step,
                                     (lock_estimate - preset) * detector_step, cycles,
                                     record=corner["dir"] / "loop_trajectory.csv")
        print(f"model_settle_cycles = {agreement['settle_model']:.0f}")
        print(f"transistor_settle_cycles = {agreement['settle_reference']:.0f}")
        print(f"model_settle_error_pct = {agreement['settle_pct']:.2f}")
        print(f"model_rms_error_pct = {agreement['rms_pct']:.2f}")
        print(f"model_error_pct = {agreement['worse_pct']:.2f}")

    print(f"cpu_static_seconds = {cpu_static:.1f}")
    print(f"cpu_loop_seconds = {cpu_loop:.1f}")
    print(f"cpu_mismatch_seconds = {cpu_side - cpu_offset:.1f}")
    print(f"cpu_offset_seconds = {cpu_offset:.1f}")
    print(f"cpu_seconds = {cpu():.1f}")
    if not found["locked"]:
        return 0
    if 2 * found["track_limit_cycle_periods"] < TRACK_REVERSALS:
        raise spice.SimulationError(f"TRACK showed {found['track_limit_cycle_periods']} limit-cycle periods, "
                                    f"fewer than {TRACK_REVERSALS} reversals")
    return 0


if __name__ == "__main__":
    sys.exit(main())
