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


# THE WHOLE BENCH ON THE CONTROLLER
def test_every_case_reports(tmp_path):
    verdicts = logic.run_cases(tmp_path)
    assert list(verdicts) == catalogue.names()
    assert len(verdicts) >= 8


def test_bench_without_a_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.BenchError, match="line table"):
        logic.run_cases(tmp_path)
