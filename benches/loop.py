import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from qdll import codes, measure, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ["inbuf", "line", "outbuf", "dummy", "inv_fb", "rep", "pd", "div4", "core"]
COSIM = ROOT / "build/ctrl/qdll_ctrl_cosim.so"

FREQ = 3.2e9
PERIOD = 1 / FREQ
CONTROL = 4 * PERIOD
EDGE = 20e-12
SOURCE_OHMS = 50
CLOCK_DELAY = 100e-12
TIME_STEP = "1p"
POWER_RAMP = 100e-12  # the loop starts from a supply ramp, since its latches and TSPC nodes give no operating point at FF

OFFSET_STEPS = 8  # preset below the lock code, in fine steps
LOCK_TOLERANCE_STEPS = 2
HOLD_CYCLES = 32  # input cycles inside the tolerance: four periods of WAKE's limit cycle
SEGMENT_CYCLES = 5  # input cycles a static code is held; the last three are measured
SEGMENT_MEASURED = 3
PROBE_CODES = (0, 80)  # the lock code is interpolated between these; 80 is past it at FF
RESET_RELEASE = 0.5 * CONTROL
PRESET_WRITE = 3 * CONTROL  # after the two-flop reset synchroniser has let go
LOAD_WRITE = 4.75 * CONTROL
WRITE_HOLD = 1.5 * CONTROL  # every write spans at least one rising edge of ck_ctl
STANDBY_RELEASE = 7 * CONTROL
WAKE_CONTROL_CYCLES = 20  # controller cycles simulated after standby is released
LIMIT_CYCLE_TAIL = 8  # controller cycles at the end of the run that show the limit cycle

# REGISTER MAP
ADDR_PRESET = 0x3
ADDR_COMMAND = 0x4
ADDR_CODE = 0x8
COMMAND_LOAD = 0x01

CODE_PORTS = (["en"] + [f"sel_e{j}" for j in range(12)] + [f"sel_o{j}" for j in range(12)]
              + [f"wsel{i}" for i in range(8)])


# DECK PIECES

def preamble(corner, title, power_up=False):
    includes = "\n".join(f".include {ROOT / 'blocks' / name}.sp" for name in BLOCKS)
    supply = f"Vdd VDD 0 pwl(0 0 {POWER_RAMP} {{vdd}})" if power_up else "Vdd VDD 0 {vdd}"
    return f"""{title}
.include {corner['header']}
.include {corner['netlist']}
{includes}
.param cwire=0.15f
.options method=trap

{supply}
Vss VSS 0 0
Vclock source 0 pulse(0 {{vdd}} {CLOCK_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclock source ck_in {SOURCE_OHMS}
Cout ck_out VSS {{20f*cscale}}
"""


def core_line():
    return "Xcore ck_in ck_out ck_ctl lead " + " ".join(CODE_PORTS) + " VDD VSS core\n"


PROBES = ["xcore.ck0", "xcore.ck90", "xcore.ck180", "xcore.ckfb", "xcore.ckr"]


def static_deck(corner, code_list):
    """Core with its codes driven through kit buffers, holding each code of CODE_LIST in turn."""
    hold = SEGMENT_CYCLES * PERIOD
    start = CLOCK_DELAY + PERIOD
    levels = [codes.setting(code).bits() for code in code_list]
    drivers = ""
    for port in CODE_PORTS:
        values = [1 if port == "en" else level[port] for level in levels]
        points = [(0, values[0])]
        for index in range(1, len(values)):
            switch = start + index * hold - PERIOD / 4  # while ck0 is high, away from the falling edge
            points += [(switch, values[index - 1]), (switch + EDGE, values[index])]
        text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
        drivers += f"Va_{port} a_{port} 0 pwl({text})\nXbuf_{port} VSS VDD a_{port} {port} BUFx2_ASAP7_75t_R\n"
    stop = start + len(code_list) * hold
    probes = " ".join(f"v({name})" for name in PROBES)
    return (preamble(corner, f"qdll core at codes {', '.join(map(str, code_list))}, {corner['name']}")
            + drivers + core_line()
            + "Xck_ctl_load VSS VDD ck_ctl ck_ctl_buffered BUFx2_ASAP7_75t_R\n"
            + "Xlead_load VSS VDD lead lead_buffered BUFx2_ASAP7_75t_R\n"
            + f"""
.control
tran {TIME_STEP} {stop:.6g}
wrdata static.txt {probes}
.endc
.end
"""), start, stop


def register_sources(writes, rdata_addr, standby_release, reset_release):
    """PWL sources for the register port."""
    def pwl(points):
        text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
        return f"pwl({text})"

    edge = 20e-12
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
            values += [(start, last), (start + edge, value), (end, value), (end + edge, idle)]
    signals["rst_n"] = [(0, 0), (reset_release, 0), (reset_release + edge, 1)]
    signals["standby"] = [(0, 1), (standby_release, 1), (standby_release + edge, 0)]
    return "".join(f"V{name} {name} 0 {pwl(points)}\n" for name, points in signals.items())


def loop_deck(corner, preset, stop):
    writes = [(PRESET_WRITE, ADDR_PRESET, preset), (LOAD_WRITE, ADDR_COMMAND, COMMAND_LOAD)]
    ports = ("ck_ctl_buffered lead_buffered rst_n standby ck_alive reg_we "
             + " ".join(f"reg_addr{bit}" for bit in range(4)) + " "
             + " ".join(f"reg_wdata{bit}" for bit in range(8)) + " "
             + " ".join(CODE_PORTS[1:]) + " en lock lol oor "
             + " ".join(f"reg_rdata{bit}" for bit in range(8)) + " VDD VSS")
    probes = " ".join(f"v({name})" for name in PROBES + ["ck_out", "ck_ctl", "lead", "lock"]
                      + [f"reg_rdata{bit}" for bit in range(8)])
    deck = (preamble(corner, f"qdll transistor loop, {corner['name']}", power_up=True)
            + f".include {ROOT / 'rtl/ctrl.sp'}\n"
            + f'.model ctrl_cosim d_cosim simulation="{COSIM}" delay=20p\n'
            + core_line()
            + "Xck_ctl_buffer VSS VDD ck_ctl ck_ctl_buffered BUFx2_ASAP7_75t_R\n"
            + "Xlead_buffer VSS VDD lead lead_buffered BUFx2_ASAP7_75t_R\n"
            + "Vck_alive ck_alive 0 {vdd}\n"
            + register_sources(writes, ADDR_CODE, STANDBY_RELEASE, RESET_RELEASE)
            + f"Xctrl {ports} ctrl\n"
            + f"""
.control
tran {TIME_STEP} {stop:.6g} uic
wrdata loop.txt {probes}
.endc
.end
""")
    return deck, STANDBY_RELEASE


# STATIC CODE RUNS

def static_errors(corner, code_list, name):
    """Detector phase error at each of the fixed codes, as the two lines' excess over T/2, in seconds.

    Each term is one block's own delay, all under a period, so the error grows with
    the code and never aliases, whatever the code.
    """
    deck, start, stop = static_deck(corner, code_list)
    folder = corner["dir"] / name
    spice.run(deck, folder, "static")
    time, signals = spice.read_wrdata(folder / "static.txt", stop=stop)
    return segment_errors(time, signals, start, len(code_list), corner["vdd"])


def segment_errors(time, signals, start, count, vdd):
    """Detector phase error of each held code, from the probe waveforms of a static run."""
    ck0, ck90, ck180, ckfb, ckr = signals
    edges = {name: {edge: measure.edge_times(time, wave, vdd, edge) for edge in ("rise", "fall")}
             for name, wave in (("ck0", ck0), ("ck90", ck90), ("ck180", ck180), ("ckfb", ckfb), ("ckr", ckr))}

    def follow(reference, name, edge):
        """Edges of NAME that the REFERENCE edges launch, one block later."""
        return reference + measure.edge_delays(reference, edges[name][edge], max_delay=PERIOD)

    errors = []
    for index in range(count):
        # The last cycle of a segment is left out, so every edge measured ran on its own code.
        end = start + (index + 1) * SEGMENT_CYCLES * PERIOD - PERIOD
        begin = end - SEGMENT_MEASURED * PERIOD
        falls = edges["ck0"]["fall"][(edges["ck0"]["fall"] >= begin) & (edges["ck0"]["fall"] < end)]
        rises = edges["ck0"]["rise"][(edges["ck0"]["rise"] >= begin) & (edges["ck0"]["rise"] < end)]
        feedback = follow(follow(follow(falls, "ck90", "fall"), "ck180", "fall"), "ckfb", "rise")
        replica = follow(rises, "ckr", "rise")
        errors.append(float(np.mean(feedback - falls) - PERIOD / 2 - np.mean(replica - rises)))
    return errors


def lock_code(corner):
    """Lock code interpolated between two static codes, and the error of one code step."""
    low, high = PROBE_CODES
    error_low, error_high = static_errors(corner, PROBE_CODES, "static")
    if not error_low < 0 < error_high:
        raise spice.SimulationError(f"lock code not within {low}..{high}: error {error_low * 1e12:.2f} ps at {low}, {error_high * 1e12:.2f} ps at {high}")
    step = (error_high - error_low) / (high - low)
    return low + (-error_low) / step, step


# LOOP RUN

def decode(time, bits, sample_times, vdd):
    """Integer read back from bit waveforms at the given instants."""
    value = np.zeros(len(sample_times), dtype=int)
    for weight, bit in enumerate(bits):
        level = np.interp(sample_times, time, bit) > vdd / 2
        value += level.astype(int) << weight
    return value


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    if not COSIM.is_file():
        raise spice.SimulationError(f"no controller library {COSIM}; run make first")

    lock_estimate, detector_step = lock_code(corner)
    preset = max(0, int(round(lock_estimate)) - OFFSET_STEPS)
    print(f"lock_code_estimate = {lock_estimate:.2f}")
    print(f"preset_code = {preset}")
    print(f"fine_step_ps = {detector_step / 2 * 1e12:.4f}")

    stop = STANDBY_RELEASE + WAKE_CONTROL_CYCLES * CONTROL
    deck, release = loop_deck(corner, preset, stop)
    folder = corner["dir"] / "loop"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    analyse(folder / "loop.txt", vdd, preset, detector_step, stop, release)
    print(f"cpu_seconds = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    return 0


def analyse(path, vdd, preset, detector_step, stop, release):
    """Lock decision, quarter error, dither and limit cycle of a finished loop run."""
    time, signals = spice.read_wrdata(path, stop=stop)
    ck0, ck90, ck180, ckfb, ckr, ck_out, ck_ctl, lead, lock = signals[:9]
    rdata = signals[9:]

    # PER-CYCLE PHASE ERROR AT THE DETECTOR
    reference = measure.edge_times(time, ckr, vdd, "rise")
    reference = reference[reference > release]
    feedback = measure.edge_times(time, ckfb, vdd, "rise")
    pairs = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < PERIOD / 2:
            pairs.append((edge, edge - nearest))
    if len(pairs) < HOLD_CYCLES:
        raise spice.SimulationError(f"only {len(pairs)} detector cycles after wake")
    cycle_times, phase = np.array(pairs).T
    steps = phase / detector_step
    locked, index = measure.settle(steps, LOCK_TOLERANCE_STEPS, HOLD_CYCLES)
    print(f"locked = {int(locked)}")
    if not locked:
        print(f"final_error_steps = {steps[-1]:.3f}")
        return
    settled = cycle_times[index]
    print(f"settle_cycles = {int(round((settled - release) / PERIOD))}")

    # QUARTER ERROR AND DITHER AFTER SETTLING
    def after(edges):
        return edges[edges > settled]

    rise = {name: measure.edge_times(time, wave, vdd, "rise") for name, wave in (("ck0", ck0), ("ck90", ck90), ("out", ck_out))}
    fall = {name: measure.edge_times(time, wave, vdd, "fall") for name, wave in (("ck0", ck0), ("ck90", ck90), ("out", ck_out))}
    rise_error, fall_error, worse = measure.quarter_error(after(rise["ck0"]), after(fall["ck0"]), rise["ck90"], fall["ck90"], PERIOD)
    print(f"systematic_error_rise_ps = {rise_error * 1e12:.3f}")
    print(f"systematic_error_fall_ps = {fall_error * 1e12:.3f}")
    print(f"systematic_error_ps = {worse * 1e12:.3f}")

    source_rise = CLOCK_DELAY + EDGE / 2 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    source_fall = source_rise + PERIOD / 2
    dither = {}
    for name, source, out in (("rise", source_rise, rise["out"]), ("fall", source_fall, fall["out"])):
        start = source[source > settled - PERIOD]
        delays = measure.edge_delays(start, out, max_delay=2 * PERIOD, drop_tail=True)
        dither[name] = measure.peak_to_peak(delays)
    print(f"dither_pp_rise_ps = {dither['rise'] * 1e12:.3f}")
    print(f"dither_pp_fall_ps = {dither['fall'] * 1e12:.3f}")
    print(f"dither_pp_ps = {measure.worst(dither)[1] * 1e12:.3f}")

    # CODES READ BACK EACH CONTROLLER CYCLE
    controller = measure.edge_times(time, ck_ctl, vdd, "rise")
    samples = controller[(controller > release) & (controller < stop - PERIOD)] + PERIOD
    code_series = decode(time, rdata, samples, vdd)
    settled_codes = code_series[samples > settled]
    if settled_codes.size < 4:
        raise spice.SimulationError(f"only {settled_codes.size} controller cycles after settling")
    span, reversals = measure.limit_cycle(code_series[-LIMIT_CYCLE_TAIL:])
    print(f"limit_cycle_span_steps = {span:.0f}")
    print(f"limit_cycle_reversals = {reversals}")
    print(f"start_offset_steps = {np.mean(code_series[-LIMIT_CYCLE_TAIL:]) - preset:.2f}")
    print(f"final_code = {code_series[-1]}")
    print(f"lock_flag = {int(np.interp(stop - PERIOD, time, lock) > vdd / 2)}")


if __name__ == "__main__":
    sys.exit(main())
