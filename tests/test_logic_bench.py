import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "tests/logic"))
import catalogue  # noqa: E402
import harness  # noqa: E402
import plant  # noqa: E402

from qdll import benches, codes  # noqa: E402

logic = benches.load("logic")


# RESET BENCH
def test_clean_reset_reads_zero():
    assert logic.reset_unknowns("checks = 809\nunknowns = 0\nPASS\n") == 0


def test_unknowns_are_counted():
    assert logic.reset_unknowns("FAIL unknown output\nchecks = 809\nunknowns = 7\nFAIL\n") == 7


def test_verdict_that_disagrees_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("checks = 809\nunknowns = 3\nPASS\n")


def test_short_bench_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("checks = 12\nunknowns = 0\nPASS\n")


@pytest.mark.parametrize("output", ["", "checks = 809\nPASS\n", "unknowns = 0\nchecks = many\nPASS\n"])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(output)


def test_reset_bench_on_the_controller(tmp_path):
    assert logic.reset_unknowns(logic.run_reset_bench(tmp_path)) == 0


# CASE VERDICTS
LOG = """     0.00ns INFO     cocotb.regression                  running cases.case/name=alpha (1/3)
case alpha: PASS (expected: lock at 90 degrees; seen: lock after 168 input cycles)
case beta: FAIL (expected: oor set; seen: oor 0, oor_fast 0)
  12.00ns WARNING  cocotb.regression                  cases.case/name=beta failed
case gamma: PASS (expected: N_bw 1 reads 2; seen: N_bw 1 reads 2)
"""


def test_verdicts_are_read():
    assert logic.case_verdicts(LOG, ["alpha", "beta", "gamma"]) == {"alpha": True, "beta": False, "gamma": True}


def test_verdicts_in_either_order():
    swapped = "\n".join(reversed(LOG.splitlines()))
    assert logic.case_verdicts(swapped, ["gamma", "alpha", "beta"]) == {"alpha": True, "beta": False, "gamma": True}


def test_case_without_verdict_fails():
    with pytest.raises(logic.BenchError, match="delta"):
        logic.case_verdicts(LOG, ["alpha", "beta", "gamma", "delta"])


@pytest.mark.parametrize("line", [
    "case alpha: MAYBE (expected: x; seen: y)",
    "case alpha: PASS",
    "case alpha PASS (expected: x; seen: y)",
    "case alpha: PASS (seen: y)",
])
def test_garbled_verdict_fails(line):
    with pytest.raises(logic.BenchError):
        logic.case_verdicts(line + "\n", ["alpha"])


def test_doubled_verdict_fails():
    with pytest.raises(logic.BenchError, match="two verdicts"):
        logic.case_verdicts(LOG + "case alpha: FAIL (expected: x; seen: y)\n", ["alpha", "beta", "gamma"])


def test_unknown_case_fails():
    with pytest.raises(logic.BenchError, match="catalogue"):
        logic.case_verdicts(LOG, ["alpha", "beta"])


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.case_verdicts("", ["alpha"])


XUNIT = """<testsuites name="results"><testsuite name="all" package="all">
<testcase name="case/name=alpha" classname="cases"/>
<testcase name="case/name=beta" classname="cases"><failure message="x"/></testcase>
<testcase name="case/name=gamma" classname="cases"><error message="crash"/></testcase>
<testcase name="case/name=delta" classname="cases"/>
</testsuite></testsuites>"""


def test_xunit_counts_failures_and_errors():
    assert logic.xunit_counts(XUNIT) == (4, 2)


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite", "<testsuites></testsuites>"])
def test_garbled_xunit_fails(text):
    with pytest.raises(logic.BenchError):
        logic.xunit_counts(text)


# MISSING TOOLS AND TABLES
def test_missing_cocotb_fails(tmp_path, monkeypatch):
    runner = logic.load_cases_module("runner")
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(runner.RunnerError, match="cocotb"):
        runner.run(tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    runner = logic.load_cases_module("runner")
    monkeypatch.setattr(runner.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    with pytest.raises(runner.RunnerError, match="iverilog"):
        runner.run(tmp_path)


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(plant, "TABLES", tmp_path)
    with pytest.raises(plant.PlantError):
        plant.Plant("tt", 3.2e9)


# PLANT AND HARNESS
@pytest.mark.parametrize("corner", catalogue.CORNERS)
def test_tables_reach_both_ends_of_the_range(corner):
    line = plant.Plant(corner, 3.2e9)
    assert line.lock_code() is not None
    line.set_rate(1.6e9)
    assert line.lock_code() is not None


def test_inputs_beyond_reach():
    line = plant.Plant("tt", 3.2e9)
    fast, slow = line.beyond_reach("fast"), line.beyond_reach("slow")
    assert 4 * line.table.delay(0) * fast == pytest.approx(1.25)
    assert 4 * line.table.delay(codes.TOP) * slow == pytest.approx(0.8)

    # the fast input reads "too long" at code 0 and the slow one "too short" at the top
    line.set_rate(fast)
    assert line.lead(0) == 0
    line.set_rate(slow)
    assert line.lead(codes.TOP) == 1


def test_quarter_is_one_coarse_step_either_side():
    line = plant.Plant("tt", 3.2e9)
    target = line.lock_code()
    assert line.at_quarter(round(target))
    assert line.at_quarter(int(target) + 8) != line.at_quarter(int(target) + 10)
    assert not line.at_quarter(int(target) + 10)
    assert not line.at_quarter(int(target) - 10)

    # 270 degrees: 2D = 3T/2 reads "too short" as at 90 degrees' lower side
    line.set_rate(1 / (4 * line.delay(int(target)) / 3))
    assert not line.at_quarter(int(target))


def test_drift_sign_and_size():
    line = plant.Plant("tt", 1.6e9)
    code = line.lock_code()
    before = line.delay(code)
    heated = line.drift(40.0)
    assert heated == pytest.approx(before * 40 * plant.DRIFT_PER_KELVIN, rel=0.05)
    cooled = plant.Plant("tt", 1.6e9).drift(-40.0)
    assert cooled < 0 < heated


def test_setting_from_the_select_outputs():
    # code 43: coarse 5 (odd), fine 3, slices 3 to 7 on chain O
    setting = harness.setting_of(1 << 3, 1 << 2, 0b11111000)
    assert (setting.tap_e, setting.tap_o) == (6, 5)
    assert codes.code_of(setting) == 43
    assert codes.code_of(harness.setting_of(1 << 3, 1 << 2, 0b00000111)) is None
    assert harness.setting_of(0b11, 1, 0) is None
    assert harness.setting_of(0, 1, 0) is None


def cold_edges(line, count=200):
    model = plant.model
    return [line.edge(model.Inputs(rst_n=0))] * 3 + [line.edge(model.Inputs())] * count


def test_model_count_on_a_cold_start():
    line = plant.Plant("tt", 3.2e9)
    edges = cold_edges(line)
    took = plant.model_lock_after(edges, 3)
    assert took is not None and took % 4 == 0
    assert plant.model_lock_after(edges[:3 + took // 4 - 1], 3) is None


# INPUT DUTY
def test_duty_moves_the_lock_point():
    # 2D_f settles at (1 - d)T: 171.9 ps at 45% and 140.6 ps at 55%, 3.2 GHz
    lines = {duty: plant.Plant("tt", 3.2e9, duty) for duty in (0.55, 0.45)}
    assert lines[0.45].target() == pytest.approx(171.875e-12)
    assert lines[0.55].target() == pytest.approx(140.625e-12)
    for duty, line in lines.items():
        code = line.lock_code()
        assert 2 * line.delay(code) == pytest.approx(line.target(), rel=1e-3)
        assert line.at_quarter(round(code))
    assert lines[0.45].lock_code() > plant.Plant("tt", 3.2e9).lock_code() > lines[0.55].lock_code()
    assert not lines[0.55].at_quarter(round(lines[0.45].lock_code()))


def test_detector_reads_the_rising_delays_at_duty():
    # SS, 45%, 2.212 GHz: c = 15 reads "too short" only because 2D_r = 455.2 ps has passed T = 452.1 ps
    line = plant.Plant("ss", 2.212e9, 0.45)
    assert 2 * line.rise.delay(120) > line.period > 2 * line.line.delay(120)
    assert {c: line.lead(8 * c) for c in (7, 11, 15, 23)} == {7: 1, 11: 0, 15: 1, 23: 1}
    assert plant.Plant("ss", 2.212e9).lead(56) == 0


def test_drift_moves_both_edges():
    line = plant.Plant("tt", 1.6e9, 0.45)
    rise, fall = line.rise.delay(100), line.line.delay(100)
    line.drift(40.0)
    assert line.rise.delay(100) / rise == pytest.approx(line.line.delay(100) / fall)
    assert line.rise.delay(100) > rise


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_inputs_beyond_reach_at_duty(duty):
    line = plant.Plant("ff", 3.2e9, duty)
    fast, slow = line.beyond_reach("fast"), line.beyond_reach("slow")
    assert 2 * line.table.delay(0) * fast == pytest.approx(1.25 * (1 - duty))
    line.set_rate(fast)
    assert line.lead(0) == 0
    line.set_rate(slow)
    assert line.lead(codes.TOP) == 1


def test_model_count_takes_duty_and_rising_delays(monkeypatch):
    model = plant.model
    line = plant.Plant("ss", 2.212e9, 0.45)
    edges = cold_edges(line)
    took = plant.model_lock_after(edges, 3)
    trace = model.cold_lock(line.line, model.Detector(seed=1), line.period, 200, duty=0.45, rise=line.rise)
    assert took == trace.lock_cycles()
    halves = [(inputs, fall, rise, period, 0.5) for inputs, fall, rise, period, _ in edges]
    assert plant.model_lock_after(halves, 3) != took

    # from c = 7 straight to 15 the search parks on the rising delays, and not on the falling ones
    monkeypatch.setitem(model.NEXT_PROBE, 7, 15)
    falls = [(inputs, fall, fall, period, duty) for inputs, fall, _, period, duty in edges]
    assert plant.model_lock_after(edges, 3) is None
    assert plant.model_lock_after(falls, 3) is not None


@pytest.mark.parametrize("where, frequency", [(where, frequency) for where, rates in catalogue.ALIAS_RATES.items()
                                              for frequency in rates])
def test_alias_rates_park_a_search_from_seven_to_fifteen(monkeypatch, where, frequency):
    corner, duty = where
    line = plant.Plant(corner, frequency, duty)
    took = plant.model_lock_after(cold_edges(line), 3)
    assert took is not None and took <= catalogue.COLD_LOCK_CYCLES
    monkeypatch.setitem(plant.model.NEXT_PROBE, 7, 15)
    assert plant.model_lock_after(cold_edges(line), 3) is None


def test_rate_names():
    assert [catalogue.rate_name(rate) for rate in (1.6e9, 3.2e9, 2.212e9, 3.063e9, 2.24e9)] == [
        "1g6", "3g2", "2g212", "3g063", "2g24"]


def test_catalogue_covers_every_table_duty_and_band():
    cases = {case.name: case for case in catalogue.catalogue()}
    assert len(cases) == len(catalogue.catalogue())
    searches = {(o["corner"], o["duty"], o["frequency"]) for o in
                (case.options for case in cases.values() if case.kind == "duty_search")}
    for corner in catalogue.CORNERS:
        for duty in (0.45, 0.55):
            assert {(corner, duty, 1.6e9), (corner, duty, 3.2e9)} <= searches
    assert {("ss", 0.45, 2.198e9), ("ss", 0.45, 2.241e9), ("tt", 0.45, 3.032e9), ("tt", 0.45, 3.063e9)} <= searches
    assert cases["duty_search_ss_45_2g212"].options == {"corner": "ss", "frequency": 2.212e9, "duty": 0.45}
    assert cases["lol_clamp"].kind == "lol_clamp"


# OFFSET MODE
def test_detector_sees_the_sum_of_both_lines():
    # TT, 3.2 GHz, lock code 44.7: line A at 60 alone reads "too long" (2D = 188.8 ps against
    # T/2 = 156.25 ps), but with line B at 20 the sum is 143.3 ps and reads "too short"
    line = plant.Plant("tt", 3.2e9)
    assert (line.line.delay(60) + line.line.delay(20)) * 1e12 == pytest.approx(143.34, abs=0.01)
    assert line.lead(60) == line.lead(60, 60) == 0
    assert line.lead(60, 20) == line.lead(20, 60) == 1
    assert line.lead(60, 40) == 0 and line.lead(20) == 1


def test_model_codes_follow_an_offset_write():
    line = plant.Plant("tt", 3.2e9)
    model = plant.model
    edges = cold_edges(line, 160)
    write = model.Inputs(reg_we=1, reg_addr=harness.OFFSET, reg_wdata=0xF8)
    edges[150] = line.edge(write)
    found = plant.model_codes(edges)
    assert all(code_a == code_b for _, code_a, code_b in found[:151])
    state, code_a, code_b = found[-1]
    assert state == "TRACK" and code_b - code_a in (12, 14, 16)


def record(code, code_b, **fields):
    values = dict(index=0, state=None, lock=1, lol=0, oor=0, oor_fast=0, en=1, code=code, delay=0.0,
                  period=312.5e-12, code_b=code_b)
    values.update(fields)
    return harness.Cycle(**values)


def checked(last, now):
    bench = harness.Harness(None, plant.Plant("tt", 3.2e9))
    bench.check_offset(last, now)
    return bench.violations


def test_loop_code_and_applied_from_both_lines():
    assert (record(50, 40).loop_code, record(50, 40).applied) == (45, 5)
    assert (record(40, 50).loop_code, record(40, 50).applied) == (45, -5)
    assert record(50, 41).loop_code is None and record(None, 41).applied is None


def test_offset_check_passes_single_steps():
    assert checked(record(50, 40), record(51, 39)) == []
    assert checked(record(50, 40), record(51, 41)) == []
    assert checked(record(50, 40), record(50, 40)) == []


@pytest.mark.parametrize("code, code_b", [(52, 40), (50, 38), (48, 40), (52, 38)])
def test_two_steps_of_a_line_at_one_edge_fail(code, code_b):
    assert "moved" in checked(record(50, 40), record(code, code_b))[0]


@pytest.mark.parametrize("now", [record(0, 0), record(88, 88), record(184, 130, en=0)])
def test_placements_may_jump(now):
    assert checked(record(61, 29), now) == []


@pytest.mark.parametrize("code, code_b, line", [(None, 40, "A"), (50, None, "B")])
def test_a_line_without_a_code_fails(code, code_b, line):
    assert f"line {line}" in checked(record(50, 40), record(code, code_b, en=0))[0]


def test_odd_distance_between_the_lines_fails():
    assert "odd" in checked(record(50, 40), record(51, 40))[0]


@pytest.mark.parametrize("shown, good, bad", [
    (harness.APPLIED, 0x05, 0xFB), (harness.CODE_A, 50, 40), (harness.CODE_B, 40, 50), (harness.CODE, 45, 50),
    (harness.OFFSET, 0x10, 0x05)])
def test_read_back_against_the_outputs(shown, good, bad):
    last = record(50, 40, offset=16)
    assert checked(last, record(50, 40, shown=shown, rdata=good)) == []
    assert "reads" in checked(last, record(50, 40, shown=shown, rdata=bad))[0]


def test_negative_offset_reads_as_twos_complement():
    last = record(40, 50, offset=-31)
    assert checked(last, record(40, 50, shown=harness.APPLIED, rdata=0xFB)) == []
    assert checked(last, record(40, 50, shown=harness.OFFSET, rdata=0xE1)) == []
    assert checked(last, record(40, 50, shown=harness.OFFSET, rdata=0x1F)) != []


def test_status_bits_against_the_outputs():
    # TRACK (3) locked: 0x19; offset_pending adds 0x80
    walking, still = record(50, 40, offset=16), record(50, 40, offset=5)
    assert checked(walking, record(50, 40, shown=harness.STATUS, rdata=0x99)) == []
    assert checked(still, record(50, 40, shown=harness.STATUS, rdata=0x19)) == []
    assert "offset_pending" in checked(walking, record(50, 40, shown=harness.STATUS, rdata=0x19))[0]
    assert "offset_pending" in checked(still, record(50, 40, shown=harness.STATUS, rdata=0x99))[0]
    assert "lock" in checked(still, record(50, 40, shown=harness.STATUS, rdata=0x18))[0]
    assert checked(record(50, 40, offset=5, ck_alive=0), record(50, 40, shown=harness.STATUS, rdata=0x18)) == []


def test_read_back_is_not_held_against_a_reset():
    assert checked(record(50, 40, rst_n=0), record(0, 0, shown=harness.CODE_A, rdata=0)) == []
    assert checked(record(50, 40), record(0, 0, shown=harness.CODE_A, rdata=0, rst_n=0)) == []


class Pin:
    value = 0


class Port:
    def __init__(self):
        for name in ("reg_we", "reg_addr", "reg_wdata"):
            setattr(self, name, Pin())


def test_offset_checks_read_the_registers_in_turn():
    bench = harness.Harness(Port(), plant.Plant("tt", 3.2e9))
    bench.offset_checks = True
    shown = []
    for _ in range(2 * len(harness.ROTATION)):
        bench.drive_port()
        shown.append(bench.dut.reg_addr.value)
    assert shown == 2 * list(harness.ROTATION)
    assert shown[::2] == [harness.STATUS] * len(harness.ROTATION)
    assert {harness.APPLIED, harness.CODE_A, harness.CODE_B, harness.CODE, harness.OFFSET} <= set(shown)


@pytest.mark.parametrize("data, held", [(0x80, -31), (0xE0, -31), (0x20, 31), (0x7F, 31), (0xF0, -16), (0x10, 16)])
def test_offset_write_sets_the_register_the_checks_expect(data, held):
    bench = harness.Harness(Port(), plant.Plant("tt", 3.2e9))
    bench.writes.append((harness.OFFSET, data))
    bench.drive_port()
    assert (bench.offset, bench.shown, bench.dut.reg_we.value) == (held, harness.OFFSET, 1)


def test_catalogue_holds_the_offset_cases():
    cases = {case.name: case for case in catalogue.catalogue()}
    for corner in catalogue.CORNERS:
        for rate in catalogue.RATES:
            assert cases[f"offset_walk_{corner}_{rate}"].kind == "offset_walk"
            assert cases[f"offset_end_{corner}_{rate}_plus"].options["sign"] == 1
            assert cases[f"offset_end_{corner}_{rate}_minus"].options["sign"] == -1
    assert cases["offset_preset_ff"].options == {"corner": "ff", "rate": "3g2", "end": "1g6"}
    assert {cases[name].options["how"] for name in ("offset_rate_standby", "offset_rate_lol")} == {"standby", "lol"}
    for name in ("offset_reversed", "offset_standby", "offset_stopped_clock", "offset_search", "offset_reset",
                 "offset_clamps"):
        assert cases[name].kind == name


# THE WHOLE BENCH ON THE CONTROLLER
def test_every_case_reports(tmp_path):
    verdicts = logic.run_cases(tmp_path)
    assert list(verdicts) == catalogue.names()
    assert len(verdicts) >= 8


def test_bench_without_a_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.BenchError, match="line table"):
        logic.run_cases(tmp_path)
