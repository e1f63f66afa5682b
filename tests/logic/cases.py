import cocotb
from cocotb.triggers import Timer

import plant as plants
from qdll import codes
from catalogue import (COLD_LOCK_CYCLES, COUNT_TOLERANCE, DRIFT_KELVIN, LONG_WAKE, OFFSET_CLAMPS, OFFSET_MAX,
                       OFFSET_WALK, RATE_CHANGE_KELVIN, RATES, RELOCK_CYCLES, SHORT_WAKE, SHORT_WAKES, STOP_NS,
                       WALK_CYCLES, catalogue)
from harness import (APPLIED, CODE, COMMAND, LOAD, LOL_COUNT, NBW, OFFSET, PRESET, SEARCH_COMMAND, STATUS,
                     WAKE_COUNT, Harness, level, signed_byte)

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
    where = f"code {record.code}" if record.code == record.code_b else f"codes {record.code}/{record.code_b}"
    return (f"{where}, 2D = {2 * record.delay * 1e12:.1f} ps, "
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


async def stop_in_track(harness):
    """Stop the input clock for 100 ns in TRACK: lock as ck_alive fell, the first record after the
    stop, the states of the 8 cycles after the return, and the input cycles to lock again or None."""
    if harness.state() != "TRACK":
        raise Miss(f"in {harness.state()}, not TRACK, before the stop")
    lock_at_drop = await harness.stop_clock(100, ALIVE_FALL_NS)
    first, returned = len(harness.records), harness.input_cycles
    await harness.run(8)
    states = states_since(harness, first)
    took = None
    if await until_lock(harness, 4 * RELOCK_CYCLES) is not None:
        took = harness.input_cycles - returned
    return lock_at_drop, first, states, took


async def case_stopped_clock(dut, corner, rate):
    harness = await start(dut, corner, RATES[rate])
    await cold_lock(harness)
    await hold_lock(harness)
    lock_at_drop, first, states, took = await stop_in_track(harness)
    detail = (f"lock {lock_at_drop} once ck_alive fell, states after return {states[:4]}, "
              f"lock again after {took} input cycles")
    if lock_at_drop != 0 or "WAKE" not in states or took is None or took > RELOCK_CYCLES:
        raise Miss(detail)
    await hold_lock(harness)
    return harness, detail


async def case_alive_first(dut, corner, rate, lead_ns):
    harness = await start(dut, corner, RATES[rate])
    await cold_lock(harness)
    await hold_lock(harness)
    if harness.state() != "TRACK":
        raise Miss(f"in {harness.state()}, not TRACK, before the stop")
    lock_at_drop, lock_at_return = await harness.stop_clock_alive_first(STOP_NS, ALIVE_FALL_NS, lead_ns)
    first, returned = len(harness.records), harness.input_cycles
    took = None
    if await until_lock(harness, 4 * RELOCK_CYCLES) is not None:
        took = harness.input_cycles - returned
    before = harness.records[first:-1] if took is not None else harness.records[first:]
    states = [record.state for record in before if record.state is not None]
    status = [record.rdata & 1 for record in before if record.shown == STATUS and record.rdata is not None]
    detail = (f"lock {lock_at_drop} once ck_alive fell, {lock_at_return} as ck_alive rose {lead_ns:.2f} ns ahead "
              f"of ck_ctl, status lock bits {status[:4]} in states {states[:4]} before the relock, "
              f"lock again after {took} input cycles")
    if lock_at_drop != 0 or lock_at_return != 0 or any(status) or "WAKE" not in states:
        raise Miss(detail)
    if took is None or took > RELOCK_CYCLES:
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


# OFFSET MODE
# Every offset case turns on the harness's offset checks from reset: both codes inside
# 0..184, at most one step a line at an edge outside a placement, and the read-back of
# APPLIED, CODE_A, CODE_B, CODE, OFFSET and STATUS against the outputs.
async def offset_start(dut, corner, frequency):
    harness = Harness(dut, plants.Plant(corner, frequency))
    harness.offset_checks = True
    harness.start()
    await harness.run(3)
    harness.set(rst_n=1)
    await harness.run()
    return harness


async def locked_with_offset(dut, corner, rate, offset=0):
    harness = await offset_start(dut, corner, RATES[rate])
    await cold_lock(harness)
    await hold_lock(harness)
    if offset:
        await write_offset(harness, offset)
        took = await walk_until(harness, offset)
        if took is None:
            raise Miss(f"the walk to {offset:+d} did not end in {WALK_CYCLES} cycles ({offset_text(harness)})")
    return harness


async def write_offset(harness, offset):
    await harness.write(OFFSET, offset & 0xFF)


async def walk_until(harness, offset, cycles=WALK_CYCLES):
    """Controller cycles until line A's and line B's codes are OFFSET apart either way, or None."""
    for count in range(1, cycles + 1):
        await harness.run()
        if harness.records[-1].applied == offset:
            return count
    return None


def offset_text(harness):
    record = harness.records[-1]
    return f"d {record.applied}, codes {record.code}/{record.code_b}, lock {record.lock}"


def lock_dropped(harness, first):
    return next((record.index for record in harness.records[first:] if record.lock != 1), None)


def model_mismatch(harness, first=0):
    """The first cycle from FIRST at which the RTL's line codes differ from the model's, as text, or None."""
    expected = plants.model_codes(harness.edges)
    for record, (state, code_a, code_b) in zip(harness.records[first:], expected[first:]):
        if (record.code, record.code_b) != (code_a, code_b):
            return (f"cycle {record.index}: RTL codes {record.code}/{record.code_b}, "
                    f"model {code_a}/{code_b} in {state}")
    return None


def compared(harness, detail, first=0):
    mismatch = model_mismatch(harness, first)
    if mismatch:
        raise Miss(f"{detail}; against the model from cycle {first}: {mismatch}")
    return detail + "; codes equal the model's in every cycle"


async def case_offset_walk(dut, corner, rate):
    harness = await locked_with_offset(dut, corner, rate)
    first = len(harness.records)
    took = {}
    for offset in (OFFSET_WALK, -OFFSET_WALK):
        await write_offset(harness, offset)
        took[offset] = await walk_until(harness, offset)
        if took[offset] is None:
            raise Miss(f"the walk to {offset:+d} did not end in {WALK_CYCLES} cycles ({offset_text(harness)})")
    await hold_lock(harness)
    detail = (f"0 to {OFFSET_WALK:+d} in {took[OFFSET_WALK]} cycles, to {-OFFSET_WALK:+d} in "
              f"{took[-OFFSET_WALK]}, {offset_text(harness)}")
    dropped = lock_dropped(harness, first)
    if dropped is not None:
        raise Miss(f"{detail}; lock dropped at cycle {dropped}")
    return harness, compared(harness, detail)


async def case_offset_end(dut, corner, rate, sign):
    harness = await locked_with_offset(dut, corner, rate)
    first = len(harness.records)
    offset = sign * OFFSET_MAX
    await write_offset(harness, offset)
    await harness.run(WALK_CYCLES)
    held = harness.records[-WALK_CYCLES // 2:]
    applied = {record.applied for record in held}

    # line A walks toward the end of the offset's sign, line B toward the other
    end_a, end_b = (codes.TOP, 0) if sign > 0 else (0, codes.TOP)
    at_end = [record.index for record in held if record.code == end_a or record.code_b == end_b]
    detail = (f"register {offset:+d}, applied over the last {len(held)} cycles {sorted(applied)}, "
              f"a line at its end in {len(at_end)} of them, {offset_text(harness)}")
    if applied != {offset} and not at_end:
        raise Miss(f"{detail}; the walk stopped short of both the register and the line's end")
    if any(record.oor for record in harness.records[first:]):
        raise Miss(f"{detail}; oor set")
    dropped = lock_dropped(harness, first)
    if dropped is not None:
        raise Miss(f"{detail}; lock dropped at cycle {dropped}")
    return harness, compared(harness, detail)


async def case_offset_preset(dut, corner, rate, end_rate):
    harness = await locked_with_offset(dut, corner, rate, OFFSET_MAX)
    before = offset_text(harness)
    plant = harness.plant
    target = plants.Plant(corner, RATES[end_rate])
    preset = round(target.lock_code())
    await standby(harness, 4)
    await harness.write(PRESET, preset)
    await harness.write(COMMAND, LOAD)
    await harness.run(2)
    loaded = harness.records[-1]
    plant.set_rate(RATES[end_rate])
    reach = min(preset, codes.TOP - preset)
    wanted = (preset + min(OFFSET_MAX, reach), preset - min(OFFSET_MAX, reach))
    await wake(harness)
    took = await until_lock(harness, 4 * RELOCK_CYCLES)
    detail = (f"{before} before standby; preset {preset} loaded as codes {loaded.code}/{loaded.code_b} "
              f"(clipped {wanted[0]}/{wanted[1]}); lock after {took} input cycles of the wake, {quarter_text(harness)}")
    if (loaded.code, loaded.code_b) != wanted or took is None or took > RELOCK_CYCLES:
        raise Miss(detail)
    await hold_lock(harness)
    return harness, compared(harness, detail)


async def case_offset_reversed(dut, corner, rate):
    harness = await locked_with_offset(dut, corner, rate)
    first = len(harness.records)
    await write_offset(harness, OFFSET_WALK)
    await harness.run(OFFSET_WALK // 2)
    turned = harness.records[-1].applied
    await write_offset(harness, -OFFSET_WALK)
    took = await walk_until(harness, -OFFSET_WALK)
    await hold_lock(harness)
    furthest = max(record.applied for record in harness.records[first:])
    detail = (f"write {-OFFSET_WALK:+d} at d = {turned} during the walk to {OFFSET_WALK:+d}, furthest d {furthest}, "
              f"then {-OFFSET_WALK:+d} after {took} cycles, {offset_text(harness)}")
    if took is None or not 0 < turned < OFFSET_WALK or furthest >= OFFSET_WALK:
        raise Miss(detail)
    dropped = lock_dropped(harness, first)
    if dropped is not None:
        raise Miss(f"{detail}; lock dropped at cycle {dropped}")
    return harness, compared(harness, detail)


async def case_offset_standby(dut, corner, rate):
    harness = await locked_with_offset(dut, corner, rate, OFFSET_WALK)
    first = len(harness.records)
    await standby(harness, 8)
    shift = harness.plant.drift(DRIFT_KELVIN[rate])
    await wake(harness)
    took = await until_lock(harness, 4 * RELOCK_CYCLES)
    moved = sorted({record.applied for record in harness.records[first:]} - {OFFSET_WALK})
    detail = (f"standby and wake at d = {OFFSET_WALK:+d}, drift {shift * 1e12:+.2f} ps a line, lock after {took} "
              f"input cycles of the wake, other d seen {moved}, {quarter_text(harness)}")
    if took is None or took > RELOCK_CYCLES or moved:
        raise Miss(detail)
    await hold_lock(harness)
    return harness, compared(harness, detail)


async def case_offset_stopped_clock(dut, corner, rate):
    harness = await locked_with_offset(dut, corner, rate, OFFSET_WALK)
    lock_at_drop, first, states, took = await stop_in_track(harness)
    await hold_lock(harness)
    moved = sorted({record.applied for record in harness.records[first:]} - {OFFSET_WALK})
    detail = (f"lock {lock_at_drop} once ck_alive fell, states after return {states[:4]}, lock again after "
              f"{took} input cycles, other d seen {moved}, {offset_text(harness)}")
    if lock_at_drop != 0 or "WAKE" not in states or took is None or took > RELOCK_CYCLES or moved:
        raise Miss(detail)
    return harness, detail


async def case_offset_search(dut, corner, rate):
    harness = await locked_with_offset(dut, corner, rate, OFFSET_WALK)
    await harness.write(COMMAND, SEARCH_COMMAND)
    first = len(harness.records) - 1
    took = await until_lock(harness, 2 * COLD_LOCK_CYCLES)
    back = await walk_until(harness, OFFSET_WALK)
    expected = plants.model_codes(harness.edges)
    split = [record.index for record, (state, _, _) in zip(harness.records[first:], expected[first:])
             if state != "TRACK" and record.applied != 0]
    states = states_since(harness, first)
    detail = (f"search command at d = {OFFSET_WALK:+d}: states {sorted(set(states))}, d not 0 outside TRACK in "
              f"{len(split)} cycles, lock after {took} input cycles, d back to {OFFSET_WALK:+d} {back} cycles "
              f"later, {offset_text(harness)}")
    if "SEARCH" not in states or split or took is None or took > COLD_LOCK_CYCLES or back is None:
        raise Miss(detail)
    await hold_lock(harness)
    return harness, compared(harness, detail)


async def case_offset_rate(dut, corner, start_rate, end_rate, how):
    harness = await locked_with_offset(dut, corner, start_rate, OFFSET_WALK)
    first = len(harness.records)
    if how == "standby":
        await harness.write(WAKE_COUNT, LONG_WAKE)
        await standby(harness, 8)
        harness.plant.set_rate(RATES[end_rate])
        harness.plant.drift(RATE_CHANGE_KELVIN)
        await wake(harness)
    else:
        # lock from the old rate holds until lol, so it is not taken for a lock at the new one
        harness.plant.set_rate(RATES[end_rate])
        harness.held_over = True
        for _ in range(WALK_CYCLES):
            await harness.run()
            if harness.records[-1].lock != 1:
                break
    took = await until_lock(harness, 4 * COLD_LOCK_CYCLES)
    searched = "SEARCH" in states_since(harness, first)
    lol = any(record.lol for record in harness.records[first:])
    back = await walk_until(harness, OFFSET_WALK) if took is not None else None
    detail = (f"{start_rate} to {end_rate} through {how} at d = {OFFSET_WALK:+d}: searched {searched}, lol {int(lol)}, "
              f"lock after {took} input cycles, d back {back} cycles later, {quarter_text(harness)}")
    if took is None or not searched or back is None or (how == "lol" and not lol):
        raise Miss(detail)
    await hold_lock(harness)
    return harness, compared(harness, detail)


async def case_offset_reset(dut, corner, rate):
    harness = await locked_with_offset(dut, corner, rate)
    await write_offset(harness, OFFSET_MAX)
    await harness.run(8)
    walking = harness.records[-1].applied
    await Timer(round(harness.plant.period * 1e15 / 2), "fs")
    dut.rst_n.value = 0
    await Timer(1000, "fs")
    await harness.run(3)
    harness.set(rst_n=1)
    await harness.run()
    first = len(harness.records)
    register = signed_byte(await harness.read(OFFSET))
    applied = signed_byte(await harness.read(APPLIED))
    took = await until_lock(harness, 2 * COLD_LOCK_CYCLES)
    await hold_lock(harness)
    split = [record.index for record in harness.records[first:] if record.applied != 0]
    detail = (f"reset at d = {walking} on the walk to {OFFSET_MAX:+d}: OFFSET reads {register}, APPLIED {applied}, "
              f"lines apart in {len(split)} cycles after, lock after {took} input cycles, {quarter_text(harness)}")
    if not 0 < walking < OFFSET_MAX or register != 0 or applied != 0 or split or took is None:
        raise Miss(detail)
    if took > COLD_LOCK_CYCLES:
        raise Miss(detail)
    return harness, compared(harness, detail)


async def case_offset_clamps(dut, corner, rate):
    harness = await offset_start(dut, corner, RATES[rate])
    await harness.run(4)
    readings = {}
    for written in OFFSET_CLAMPS:
        await write_offset(harness, written)
        readings[written] = signed_byte(await harness.read(OFFSET))
    wanted = {written: max(-OFFSET_MAX, min(OFFSET_MAX, written)) for written in OFFSET_CLAMPS}
    detail = ", ".join(f"{written} reads {value}" for written, value in readings.items())
    if readings != wanted:
        raise Miss(detail)
    return harness, detail


SCENARIOS = {
    "cold_lock": lambda dut, o: case_cold_lock(dut, o["corner"], o["rate"]),
    "out_of_range": lambda dut, o: case_out_of_range(dut, o["corner"], o["side"]),
    "drift_relock": lambda dut, o: case_drift_relock(dut, o["corner"], o["rate"]),
    "rate_change": lambda dut, o: case_rate_change(dut, o["corner"], o["start"], o["end"], o["wakes"]),
    "stopped_clock": lambda dut, o: case_stopped_clock(dut, o["corner"], o["rate"]),
    "alive_first": lambda dut, o: case_alive_first(dut, o["corner"], o["rate"], o["lead_ns"]),
    "preset_in_track": lambda dut, o: case_preset_in_track(dut, o["corner"], o["rate"]),
    "register_clamps": lambda dut, o: case_register_clamps(dut, o["corner"], o["rate"]),
    "reset_in_lock": lambda dut, o: case_reset_in_lock(dut, o["corner"], o["rate"]),
    "count_cold_lock": lambda dut, o: case_count_cold_lock(dut, o["corner"], o["rate"]),
    "count_relock": lambda dut, o: case_count_relock(dut, o["corner"], o["rate"]),
    "duty_search": lambda dut, o: case_duty_search(dut, o["corner"], o["frequency"], o["duty"]),
    "lol_clamp": lambda dut, o: case_lol_clamp(dut, o["corner"], o["rate"]),
    "offset_walk": lambda dut, o: case_offset_walk(dut, o["corner"], o["rate"]),
    "offset_end": lambda dut, o: case_offset_end(dut, o["corner"], o["rate"], o["sign"]),
    "offset_preset": lambda dut, o: case_offset_preset(dut, o["corner"], o["rate"], o["end"]),
    "offset_reversed": lambda dut, o: case_offset_reversed(dut, o["corner"], o["rate"]),
    "offset_standby": lambda dut, o: case_offset_standby(dut, o["corner"], o["rate"]),
    "offset_stopped_clock": lambda dut, o: case_offset_stopped_clock(dut, o["corner"], o["rate"]),
    "offset_search": lambda dut, o: case_offset_search(dut, o["corner"], o["rate"]),
    "offset_rate": lambda dut, o: case_offset_rate(dut, o["corner"], o["start"], o["end"], o["how"]),
    "offset_reset": lambda dut, o: case_offset_reset(dut, o["corner"], o["rate"]),
    "offset_clamps": lambda dut, o: case_offset_clamps(dut, o["corner"], o["rate"]),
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
