#!/usr/bin/env python3
import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qdll import kit, measure, model, spice  # noqa: E402

BUFFER = "BUFx2_ASAP7_75t_R"

VDD = 0.7
PERIOD = 312.5e-12
DMIN = 45e-12
STEP = 10e-12
CONTROL_PERIOD = 4 * PERIOD

RESET_RELEASE = 4e-9
WAKE_TIME = 20e-9
STOP_TIME = 105e-9
COLD_STOP_TIME = 90e-9
EDGE = 20e-12
COARSE_MAX = 23
PROBE_CYCLES = 4

ADDR_PRESET = 0x3
ADDR_COMMAND = 0x4
ADDR_CODE = 0x8

PROBES = ["ck0", "ck90", "ck_ctl", "lead", "en", "lock", "lol", "oor", "xline_a.delay"] + [
    f"reg_rdata{i}" for i in range(8)]


def lock_code():
    """Code where 2 D(k) = T/2, the ideal lock point of the behavioural loop."""
    return (PERIOD / 4 - DMIN) / (STEP / 8)


def search_codes(period=PERIOD):
    """Codes a cold SEARCH holds on the behavioural line: each probe, then the result if it differs from the last probe."""
    def short(coarse):
        return 2 * (DMIN + coarse * STEP) < period / 2

    probes, low, high, coarse = [0], 0, None, 0
    if not short(0):
        return [0]
    while high is None:
        if coarse == COARSE_MAX:
            return [8 * coarse for coarse in probes]
        coarse = model.NEXT_PROBE[coarse]
        probes.append(coarse)
        if short(coarse):
            low = coarse
        else:
            high = coarse
    while high - low > 1:
        middle = (low + high) // 2
        probes.append(middle)
        if short(middle):
            low = middle
        else:
            high = middle
    codes = [8 * coarse for coarse in probes]
    return codes if codes[-1] == 8 * low else codes + [8 * low]


def runs(codes):
    """(code, length) of each stretch of equal codes."""
    found = []
    for code in codes:
        if found and found[-1][0] == code:
            found[-1][1] += 1
        else:
            found.append([int(code), 1])
    return [tuple(run) for run in found]


# STIMULUS
def pwl(name, node, events, initial):
    """Voltage source stepping between 0 and vdd at the (time, level) events, with 20 ps edges."""
    points = [(0.0, initial)]
    level = initial
    for time, new in events:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    text = " ".join(f"{t:.4e} {v * VDD:.3f}" for t, v in points)
    return f"V{name} {node} VSS PWL({text})"


def register_writes(preset):
    """Register port events: preset write, LOAD while en is low, then the code address for read-back.

    Each value is held for two controller cycles, so one clean sample is taken
    wherever the edges of ck_ctl fall.
    """
    hold = 2 * CONTROL_PERIOD
    start = RESET_RELEASE + 3 * CONTROL_PERIOD
    writes = [(start, 1, ADDR_PRESET, preset),
              (start + 1.5 * hold, 1, ADDR_COMMAND, 0x01),
              (start + 3 * hold, 0, ADDR_CODE, 0x00)]
    we, addr, data = [], [[] for _ in range(4)], [[] for _ in range(8)]
    for time, enable, address, value in writes:
        we.append((time, enable))
        we.append((time + hold, 0))
        for bit in range(4):
            addr[bit].append((time, (address >> bit) & 1))
        for bit in range(8):
            data[bit].append((time, (value >> bit) & 1))
    lines = [pwl("reg_we", "reg_we", we, 0)]
    lines += [pwl(f"reg_addr{bit}", f"reg_addr{bit}", addr[bit], 0) for bit in range(4)]
    lines += [pwl(f"reg_wdata{bit}", f"reg_wdata{bit}", data[bit], 0) for bit in range(8)]
    return lines


def cold_port():
    """Register port held on the code address through a cold start."""
    lines = [pwl("reg_we", "reg_we", [], 0)]
    lines += [pwl(f"reg_addr{bit}", f"reg_addr{bit}", [], (ADDR_CODE >> bit) & 1) for bit in range(4)]
    lines += [pwl(f"reg_wdata{bit}", f"reg_wdata{bit}", [], 0) for bit in range(8)]
    return lines


def deck(preset, library, cold=False):
    corner = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    stimulus = [pwl("rst_n", "rst_n", [(RESET_RELEASE, 1)], 0), "Vck_alive ck_alive VSS {vdd}"]
    if cold:
        stimulus += [pwl("standby", "standby", [], 0)] + cold_port()
        title, stop = "qdll behavioural loop, cold start through SEARCH", COLD_STOP_TIME
    else:
        stimulus += [pwl("standby", "standby", [(WAKE_TIME, 0)], 1)] + register_writes(preset)
        title, stop = "qdll behavioural loop, WAKE from a preset code", STOP_TIME
    probes = " ".join(f"v({name})" for name in PROBES)
    return f"""{title}
.include {corner}
.temp 25
.param vdd={VDD} cwire=0.15f rscale=1 cscale=1
.param tper={PERIOD} tclock=0.5n dmin={DMIN} step={STEP}
.options method=trap interp

* d_cosim delays its outputs by 1 ns unless told, so the flow's clock-to-output
* time stands in.
.model ctrl_cosim d_cosim simulation="{library}" delay=20p queue_size=2048

{kit.schematic(BUFFER)}
.include {ROOT / 'behav/line.sp'}
.include {ROOT / 'behav/pd.sp'}
.include {ROOT / 'behav/div4.sp'}
.include {ROOT / 'rtl/ctrl.sp'}
.include {ROOT / 'behav/loop.sp'}

* STIMULUS
{chr(10).join(stimulus)}

.control
tran 2p {stop} 0 1p
wrdata loop.txt {probes}
.endc
.end
"""


# ANALYSIS
def analyse(time, signals, start=WAKE_TIME):
    """Per-cycle codes and lock from the first cycle with en high after START."""
    wave = dict(zip(PROBES, signals))
    half = VDD / 2

    # per controller cycle, sampled mid-way between rising edges
    edges = measure.edge_times(time, wave["ck_ctl"], VDD, "rise")
    samples = edges + CONTROL_PERIOD / 2
    samples = samples[samples < time[-1]]
    at = lambda name: np.interp(samples, time, wave[name])  # noqa: E731
    code = sum((at(f"reg_rdata{i}") > half).astype(int) << i for i in range(8))
    line_code = np.rint((at("xline_a.delay") * 1e-9 - DMIN) / (STEP / 8)).astype(int)
    en = at("en") > half
    lock = at("lock") > half
    lol = at("lol") > half

    wake = np.flatnonzero((samples > start) & en)
    if wake.size == 0:
        raise spice.SimulationError(f"en never rose after {start * 1e9:.1f} ns")
    first = wake[0]
    cycles = code[first:]
    _, settle = measure.settle(cycles - lock_code(), 1.0, hold=8)
    span, reversals = measure.limit_cycle(cycles[settle:]) if settle is not None else (float("nan"), 0)
    locked_at = np.flatnonzero(lock[first:])

    # line A delay over the last 20 input cycles
    ck0 = measure.edge_times(time, wave["ck0"], VDD, "rise")
    ck90 = measure.edge_times(time, wave["ck90"], VDD, "rise")
    tail = ck0[ck0 > time[-1] - 20 * PERIOD]
    delays = measure.edge_delays(tail, ck90, max_delay=PERIOD / 2, drop_tail=True)
    return {
        "codes": cycles,
        "lock": lock[first:],
        "lol": lol[first:],
        "settle_cycles": settle,
        "limit_cycle_span": span,
        "limit_cycle_reversals": reversals,
        "lock_cycle": int(locked_at[0]) if locked_at.size else None,
        "final_code": int(cycles[-1]),
        "final_lock": bool(lock[-1]),
        "delay_a": float(np.mean(delays)),
        # the read-back register lags the line by one cycle
        "code_mismatch": int(np.count_nonzero(cycles[1:] != line_code[first:-1])),
    }


def search_check(codes):
    """Codes held by SEARCH in a cold run, and whether they match search_codes() with four cycles a probe.

    The first stretch also holds the STARTUP cycles, and the last one is the
    result, which is held until ACQUIRE takes its first step.
    """
    first_step = np.flatnonzero(np.abs(np.diff(codes)) == 1)
    if first_step.size == 0:
        raise spice.SimulationError("ACQUIRE took no step after SEARCH")
    held = runs(codes[:first_step[0] + 1])
    seen = [code for code, _ in held]
    expected = search_codes()
    lengths_ok = all(length == PROBE_CYCLES for _, length in held[1:-1])
    return seen, expected, seen == expected and lengths_ok


def main():
    parser = argparse.ArgumentParser(description="Behavioural loop from a preset code through WAKE to lock, or a cold start.")
    parser.add_argument("--out", default=str(ROOT / "build/behav/loop"), help="run folder")
    parser.add_argument("--offset", type=int, default=-8, help="preset code relative to the lock code")
    parser.add_argument("--cold", action="store_true", help="start from reset with standby low, through SEARCH")
    args = parser.parse_args()

    subprocess.run(["make", "-s", "-C", str(ROOT), "ctrl"], check=True)
    library = ROOT / "build/ctrl/qdll_ctrl_cosim.so"
    preset = int(np.floor(lock_code())) + args.offset
    folder = pathlib.Path(args.out)
    stop = COLD_STOP_TIME if args.cold else STOP_TIME
    log = spice.run(deck(preset, library, cold=args.cold), folder, "loop")
    time, signals = spice.read_wrdata(folder / "loop.txt", stop=stop)
    result = analyse(time, signals, start=RESET_RELEASE if args.cold else WAKE_TIME)

    print(f"lock_code_ideal = {lock_code():.2f}")
    search_ok = True
    if args.cold:
        seen, expected, search_ok = search_check(result["codes"])
        print("search_codes = " + " ".join(map(str, seen)))
        print("search_codes_expected = " + " ".join(map(str, expected)))
        print(f"search_ok = {int(search_ok)}")
    else:
        print(f"preset_code = {preset}")
    print("codes_from_en = " + " ".join(str(k) for k in result["codes"]))
    print("lock_from_en = " + "".join("1" if x else "0" for x in result["lock"]))
    print(f"settle_cycles = {result['settle_cycles']}")
    print(f"limit_cycle_span = {result['limit_cycle_span']:.0f}")
    print(f"lock_cycle = {result['lock_cycle']}")
    print(f"final_code = {result['final_code']}")
    print(f"lock = {int(result['final_lock'])}")
    print(f"lol = {int(result['lol'][-1])}")
    print(f"delay_a_ps = {result['delay_a'] * 1e12:.2f}")
    print(f"quarter_error_ps = {(result['delay_a'] - PERIOD / 4) * 1e12:.2f}")
    print(f"readback_line_mismatch_cycles = {result['code_mismatch']}")
    seconds = spice.cpu_seconds(log)
    if seconds is not None:
        print(f"cpu_s = {seconds:.1f}")
    healthy = search_ok and result["final_lock"] and result["settle_cycles"] is not None and not result["lol"][-1]
    return 0 if healthy else 1


if __name__ == "__main__":
    sys.exit(main())
