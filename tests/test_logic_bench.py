import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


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
