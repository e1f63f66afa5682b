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


def test_model_count_on_a_cold_start():
    line = plant.Plant("tt", 3.2e9)
    model = plant.model
    edges = [(model.Inputs(rst_n=0), line.line, line.period)] * 3
    edges += [(model.Inputs(), line.line, line.period)] * 200
    took = plant.model_lock_after(edges, 3)
    assert took is not None and took % 4 == 0
    assert plant.model_lock_after(edges[:3 + took // 4 - 1], 3) is None


# THE WHOLE BENCH ON THE CONTROLLER
def test_every_case_reports(tmp_path):
    verdicts = logic.run_cases(tmp_path)
    assert list(verdicts) == catalogue.names()
    assert len(verdicts) >= 8


def test_bench_without_a_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.BenchError, match="line table"):
        logic.run_cases(tmp_path)
