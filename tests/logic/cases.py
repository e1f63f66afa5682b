import cocotb
from cocotb.triggers import Timer

import plant as plants
from catalogue import (COLD_LOCK_CYCLES, COUNT_TOLERANCE, DRIFT_KELVIN, LONG_WAKE, RATE_CHANGE_KELVIN, RATES,
                       RELOCK_CYCLES, SHORT_WAKE, SHORT_WAKES, catalogue)
from harness import CODE, COMMAND, LOAD, LOL_COUNT, NBW, PRESET, SEARCH_COMMAND, WAKE_COUNT, Harness, level

CASES = {case.name: case for case in catalogue()}
SETTLED_CYCLES = 32      # controller cycles a lock must hold before the next step of a case
ALIVE_FALL_NS = 20       # clkdet's limit for ck_alive to fall after the last input edge


class Miss(Exception):
    pass


# COMMON STEPS
async def start(dut, corner, frequency, duty=0.5):
    harness = Harness(dut, plants.Plant(corner, frequency, duty))
    harness.start()
    await harness.run(3)
    harness.set(rst_n=1)
    await harness.run()
    return harness


async def until_lock(harness, input_cycles):
    """Run until lock is set; return the input cycles it took, or None."""
    first = harness.input_cycles
    while harness.input_cycles - first < input_cycles:
        await harness.run()
        if harness.records[-1].lock == 1:
            return harness.input_cycles - first
    return None


async def hold_lock(harness, cycles=SETTLED_CYCLES):
    await harness.run(cycles)
    dropped = [record.index for record in harness.records[-cycles:] if record.lock != 1]
    if dropped:
        raise Miss(f"lock dropped at controller cycle {dropped[0]} after it was set")


def quarter_text(harness):
    record = harness.records[-1]
    return (f"code {record.code}, 2D = {2 * record.delay * 1e12:.1f} ps, "
            f"(1 - d)T = {harness.plant.target() * 1e12:.1f} ps")


async def cold_lock(harness):
    took = await until_lock(harness, 2 * COLD_LOCK_CYCLES)
    if took is None:
        raise Miss(f"no lock in {2 * COLD_LOCK_CYCLES} input cycles ({quarter_text(harness)})")
    return took


def states_since(harness, first):
    return [record.state for record in harness.records[first:] if record.state is not None]


async def standby(harness, cycles):
    harness.set(standby=1)
    await harness.run(cycles)


async def wake(harness):
    """Release standby between two rising edges; counts start at the next one."""
    harness.set(standby=0)
    await harness.run()


# SCENARIOS
async def case_cold_lock(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    took = await cold_lock(harness)
    detail = f"lock after {took} input cycles, {quarter_text(harness)}"
    await hold_lock(harness)
    if took > COLD_LOCK_CYCLES:
        raise Miss(detail)
    return harness, detail


async def case_out_of_range(dut, corner, side):
    reach = plants.Plant(corner, RATES["3g2"])
    frequency = reach.beyond_reach(side)
    harness = await start(dut, corner, frequency)
    await harness.run(2 * COLD_LOCK_CYCLES // 4)
    records = harness.records
    last = records[-1]
    detail = (f"{frequency / 1e9:.2f} GHz: oor {last.oor}, oor_fast {last.oor_fast}, code {last.code}, "
              f"lock set in {sum(record.lock == 1 for record in records)} cycles")
    parked = 0 if side == "fast" else 184
    if any(record.lock == 1 for record in records):
        raise Miss(detail)
    if last.oor != 1 or last.oor_fast != int(side == "fast") or last.code != parked:
        raise Miss(detail)

    # back in range, then the host's search command
    harness.plant.set_rate(RATES["3g2" if side == "fast" else "1g6"])
    await harness.run(8)
    await harness.write(COMMAND, SEARCH_COMMAND)
    took = await until_lock(harness, 2 * COLD_LOCK_CYCLES)
    detail += f"; after the search command lock after {took} input cycles, {quarter_text(harness)}"
    if took is None or took > COLD_LOCK_CYCLES or harness.records[-1].oor != 0:
        raise Miss(detail)
    await hold_lock(harness)
    return harness, detail


async def locked_then_drift(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    await cold_lock(harness)
    await hold_lock(harness)
    await standby(harness, 8)
    shift = harness.plant.drift(DRIFT_KELVIN[rate])
    await wake(harness)
    release = len(harness.edges)
    took = await until_lock(harness, 4 * RELOCK_CYCLES)
    return harness, took, shift, release


async def case_drift_relock(dut, corner, rate):
    harness, took, shift, _ = await locked_then_drift(dut, corner, rate)
    if took is None:
        raise Miss(f"no lock within {4 * RELOCK_CYCLES} input cycles of the wake, drift {shift * 1e12:+.2f} ps")
    detail = f"drift {shift * 1e12:+.2f} ps a line, lock after {took} input cycles, {quarter_text(harness)}"
    await hold_lock(harness)
    if took > RELOCK_CYCLES:
        raise Miss(detail)
    return harness, detail


async def case_rate_change(dut, corner, start_rate, end_rate, wakes):
    harness = await start(dut, corner, RATES[start_rate])
    await cold_lock(harness)
    await hold_lock(harness)
    locked_code = harness.records[-1].code
    await harness.write(WAKE_COUNT, LONG_WAKE if wakes == "long" else SHORT_WAKE)
    await standby(harness, 8)
    harness.plant.set_rate(RATES[end_rate])
    harness.plant.drift(RATE_CHANGE_KELVIN)
    first = len(harness.records)

    if wakes == "short":
        for _ in range(SHORT_WAKES):
            await wake(harness)
            await harness.run(SHORT_WAKE + 5)
            await standby(harness, 8)
    await wake(harness)
    took = await until_lock(harness, 4 * COLD_LOCK_CYCLES)
    searched = "SEARCH" in states_since(harness, first)
    if took is None:
        raise Miss(f"no lock at the new rate (locked code {locked_code}, searched {searched}, "
                   f"{quarter_text(harness)})")
    detail = f"locked code {locked_code}, searched {searched}, {quarter_text(harness)}"
    await hold_lock(harness)
    if not searched:
        raise Miss(detail)
    return harness, detail


async def case_stopped_clock(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    await cold_lock(harness)
    await hold_lock(harness)
    if harness.state() != "TRACK":
        raise Miss(f"in {harness.state()}, not TRACK, before the stop")
    lock_at_drop = await harness.stop_clock(100, ALIVE_FALL_NS)
    first, returned = len(harness.records), harness.input_cycles
    await harness.run(8)
    states = states_since(harness, first)
    took = None
    if await until_lock(harness, 4 * RELOCK_CYCLES) is not None:
        took = harness.input_cycles - returned
    detail = (f"lock {lock_at_drop} once ck_alive fell, states after return {states[:4]}, "
              f"lock again after {took} input cycles")
    if lock_at_drop != 0 or "WAKE" not in states or took is None or took > RELOCK_CYCLES:
        raise Miss(detail)
    await hold_lock(harness)
    return harness, detail


async def case_preset_in_track(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    await cold_lock(harness)
    await hold_lock(harness)
    before = await harness.read(CODE)
    target = before + 40
    await harness.write(PRESET, target)
    first = len(harness.records)
    await harness.write(COMMAND, LOAD)
    await harness.run(8)
    after = await harness.read(CODE)
    states = set(states_since(harness, first))
    ignored = (abs(after - before) <= 2 and states <= {"TRACK"}
               and all(record.lock == 1 for record in harness.records[first:]))

    # the same load in standby
    await standby(harness, 4)
    await harness.write(COMMAND, LOAD)
    first = len(harness.records)
    await wake(harness)
    await harness.run(5)
    woken = next((record.code for record in harness.records[first:] if record.en == 1), None)
    detail = (f"code {before} before the load in TRACK, {after} after, states {sorted(states)}; "
              f"code {woken} on the wake after a load in standby of preset {target}")
    if not ignored or woken != target:
        raise Miss(detail)
    return harness, detail


async def case_register_clamps(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    await harness.run(4)
    readings = {}
    for address, value in ((NBW, 1), (NBW, 16), (PRESET, 200)):
        await harness.write(address, value)
        readings[(address, value)] = await harness.read(address)
    detail = (f"N_bw 1 reads {readings[(NBW, 1)]}, N_bw 16 reads {readings[(NBW, 16)]}, "
              f"preset 200 reads {readings[(PRESET, 200)]}")
    if readings != {(NBW, 1): 2, (NBW, 16): 15, (PRESET, 200): 184}:
        raise Miss(detail)
    return harness, detail


async def case_reset_in_lock(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    await cold_lock(harness)
    await hold_lock(harness)
    await Timer(round(harness.plant.period * 1e15 / 2), "fs")
    dut.rst_n.value = 0
    await Timer(1000, "fs")
    lock_in_reset = level(dut.lock)
    await harness.run(3)
    harness.set(rst_n=1)
    await harness.run()
    took = await until_lock(harness, 2 * COLD_LOCK_CYCLES)
    detail = f"lock {lock_in_reset} in reset, lock again after {took} input cycles, {quarter_text(harness)}"
    if lock_in_reset != 0 or took is None or took > COLD_LOCK_CYCLES:
        raise Miss(detail)
    await hold_lock(harness)
    return harness, detail


async def case_count_cold_lock(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    release = len(harness.edges)
    took = await cold_lock(harness)
    predicted = plants.model_lock_after(harness.edges, release)
    detail = f"RTL {took} input cycles, model {predicted}"
    if predicted is None or abs(took - predicted) > COUNT_TOLERANCE:
        raise Miss(detail)
    return harness, detail


async def case_duty_search(dut, corner, frequency, duty):
    harness = await start(dut, corner, frequency, duty)
    release = len(harness.edges)
    took = await until_lock(harness, 2 * COLD_LOCK_CYCLES)
    predicted = plants.model_lock_after(harness.edges, release)
    detail = f"RTL lock after {took} input cycles, model {predicted}, {quarter_text(harness)}"
    if took is None:
        raise Miss(detail)
    await hold_lock(harness)
    if took > COLD_LOCK_CYCLES or took != predicted:
        raise Miss(detail)
    return harness, detail


async def case_lol_clamp(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    readings = {}
    for value in (0, 1, 16, 0):
        await harness.write(LOL_COUNT, value)
        readings[value] = await harness.read(LOL_COUNT)
    detail = f"lol count 0 reads {readings[0]}, 1 reads {readings[1]}, 16 reads {readings[16]}"
    took = await until_lock(harness, 2 * COLD_LOCK_CYCLES)
    if readings != {0: 2, 1: 2, 16: 15} or took is None:
        raise Miss(f"{detail}; lock after {took} input cycles at lol count {readings[0]}")

    # every TRACK correction of the limit cycle must pass without lol
    first = len(harness.records)
    await hold_lock(harness, 4 * SETTLED_CYCLES)
    held = harness.records[first:]
    raised = sum(record.lol == 1 for record in held)
    states = set(states_since(harness, first))
    visited = {record.code for record in held}
    detail += (f"; at lol count 2 lock after {took} input cycles, then {len(held)} cycles in {sorted(states)} "
               f"on codes {sorted(visited)} with lol in {raised}")
    if raised or states != {"TRACK"} or len(visited) < 2:
        raise Miss(detail)
    return harness, detail


async def case_count_relock(dut, corner, rate):
    harness, took, shift, release = await locked_then_drift(dut, corner, rate)
    predicted = plants.model_lock_after(harness.edges, release)
    detail = f"RTL {took} input cycles, model {predicted}, drift {shift * 1e12:+.2f} ps"
    if took is None or predicted is None or abs(took - predicted) > COUNT_TOLERANCE:
        raise Miss(detail)
    return harness, detail


SCENARIOS = {
    "cold_lock": lambda dut, o: case_cold_lock(dut, o["corner"], o["rate"]),
    "out_of_range": lambda dut, o: case_out_of_range(dut, o["corner"], o["side"]),
    "drift_relock": lambda dut, o: case_drift_relock(dut, o["corner"], o["rate"]),
    "rate_change": lambda dut, o: case_rate_change(dut, o["corner"], o["start"], o["end"], o["wakes"]),
    "stopped_clock": lambda dut, o: case_stopped_clock(dut, o["corner"], o["rate"]),
    "preset_in_track": lambda dut, o: case_preset_in_track(dut, o["corner"], o["rate"]),
    "register_clamps": lambda dut, o: case_register_clamps(dut, o["corner"], o["rate"]),
    "reset_in_lock": lambda dut, o: case_reset_in_lock(dut, o["corner"], o["rate"]),
    "count_cold_lock": lambda dut, o: case_count_cold_lock(dut, o["corner"], o["rate"]),
    "count_relock": lambda dut, o: case_count_relock(dut, o["corner"], o["rate"]),
    "duty_search": lambda dut, o: case_duty_search(dut, o["corner"], o["frequency"], o["duty"]),
    "lol_clamp": lambda dut, o: case_lol_clamp(dut, o["corner"], o["rate"]),
}


# ONE COCOTB TEST A CASE
# A miss prints FAIL with what was seen; a crash prints no verdict at all, so
# the bench counts it as a case that did not run.
@cocotb.test()
@cocotb.parametrize(name=[cocotb.Param(name, name) for name in CASES])
async def case(dut, name):
    entry = CASES[name]
    try:
        harness, detail = await SCENARIOS[entry.kind](dut, entry.options)
        violations = harness.violations
        passed = not violations
    except Miss as miss:
        detail, violations, passed = str(miss), [], False
    if violations:
        detail += "; " + "; ".join(violations[:3])
    print(f"case {name}: {'PASS' if passed else 'FAIL'} (expected: {entry.expect}; seen: {detail})", flush=True)
    assert passed, detail
