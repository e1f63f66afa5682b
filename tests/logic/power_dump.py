import cocotb

from cases import Miss, cold_lock, hold_lock, start
from catalogue import RATES

TRACK_CYCLES = 64  # controller cycles dumped, sixteen intervals of the default N_bw
EXPECT = f"lock held and TRACK read back through {TRACK_CYCLES} dumped controller cycles at 3.2 GHz, TT"
TRACE_FIELDS = ("index", "state", "lock", "lol", "oor", "oor_fast", "en", "code", "code_b")


def trace_lines(records):
    """One line a controller cycle of what the harness read from the outputs, for comparing two runs."""
    return [" ".join(str(getattr(record, field)) for field in TRACE_FIELDS) for record in records]


@cocotb.test()
async def power_dump(dut):
    harness = None
    try:
        harness = await start(dut, "tt", RATES["3g2"])
        await cold_lock(harness)
        await hold_lock(harness)
        if harness.state() != "TRACK":
            raise Miss(f"in {harness.state()}, not TRACK, before the dump")

        # DUMP WINDOW
        first = len(harness.records)
        dut.window.value = 1
        await harness.run(TRACK_CYCLES)
        window = harness.records[first:]
        found = {record.code for record in window}
        states = {record.state for record in window}
        detail = (f"{len(window)} cycles from controller cycle {first}, states {sorted(map(str, states))}, "
                  f"lock low in {sum(record.lock != 1 for record in window)} of them, codes {sorted(map(str, found))}")
        if states != {"TRACK"} or any(record.lock != 1 for record in window) or None in found or len(found) < 2:
            raise Miss(detail)
        violations = harness.violations
        passed = not violations
    except Miss as miss:
        detail, violations, passed = str(miss), [], False
    if violations:
        detail += "; " + "; ".join(violations[:3])
    trace = cocotb.plusargs.get("power_trace")
    if trace and harness is not None:
        with open(trace, "w") as handle:
            handle.write("".join(line + "\n" for line in trace_lines(harness.records)))
    print(f"case power_dump: {'PASS' if passed else 'FAIL'} (expected: {EXPECT}; seen: {detail})", flush=True)
    assert passed, detail
