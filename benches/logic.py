import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/qdll_ctrl.sv"
RESET_BENCH = ROOT / "tests/ctrl/tb_reset.sv"
CASES = ROOT / "tests/logic"
MIN_CHECKS = 400
CASE_LINE = re.compile(r"^case (\S+): (PASS|FAIL) \(expected: (.+); seen: (.*)\)$")


class BenchError(RuntimeError):
    pass


def reset_unknowns(output):
    """Unknown-output count of the reset bench, from its printed summary."""
    counts = {name: re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE) for name in ("checks", "unknowns")}
    verdicts = [line for line in output.splitlines() if line in ("PASS", "FAIL")]
    if not counts["checks"] or not counts["unknowns"] or not verdicts:
        raise BenchError("the reset bench printed no checks, unknowns or verdict")
    checks, unknowns = int(counts["checks"][-1]), int(counts["unknowns"][-1])
    if checks < MIN_CHECKS:
        raise BenchError(f"the reset bench made only {checks} checks")
    if (unknowns == 0) != (verdicts[-1] == "PASS"):
        raise BenchError(f"the reset bench says {verdicts[-1]} with {unknowns} unknowns")
    return unknowns


def run_reset_bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    binary = pathlib.Path(folder) / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(RESET_BENCH)],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    if run.returncode:
        raise BenchError(f"vvp failed: {run.stderr.strip()}")
    return run.stdout


# CASES AROUND THE MODEL
def case_verdicts(output, expected):
    """Verdict of every expected case from the cases' log, True where it passed.

    A case that crashed prints no verdict, so a missing one fails the bench, as do
    a garbled, doubled or unknown verdict line.
    """
    verdicts = {}
    for line in output.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise BenchError(f"garbled case line: {line}")
        name, verdict = match.group(1), match.group(2)
        if name not in expected:
            raise BenchError(f"case {name} is not in the catalogue")
        if name in verdicts:
            raise BenchError(f"case {name} has two verdicts")
        verdicts[name] = verdict == "PASS"
    missing = [name for name in expected if name not in verdicts]
    if missing:
        raise BenchError(f"no verdict (crashed or not run) from {len(missing)} cases: {', '.join(missing)}")
    return verdicts


def xunit_counts(text):
    """Tests and failed tests (failures and errors) in cocotb's xUnit results."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable xUnit results: {error}") from None
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError("the xUnit results hold no test")
    failed = sum(1 for case in cases if case.find("failure") is not None or case.find("error") is not None)
    return len(cases), failed


def load_cases_module(name):
    spec = importlib.util.spec_from_file_location(f"logic_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_cases(folder):
    """Verdicts of every case, with the xUnit counts held against them."""
    catalogue = load_cases_module("catalogue")
    expected = catalogue.names()
    for corner in catalogue.CORNERS:
        table = ROOT / f"tests/cases/line_table_{corner}.csv"
        if not table.is_file():
            raise BenchError(f"no line table {table}")
    runner = load_cases_module("runner")
    try:
        output, results, complaint = runner.run(folder)
    except runner.RunnerError as error:
        raise BenchError(str(error)) from None
    for line in output.splitlines():
        if line.startswith("case "):
            print(line)
    verdicts = case_verdicts(output, expected)
    if complaint:
        raise BenchError(complaint)
    if not results.is_file():
        raise BenchError(f"cocotb wrote no results to {results}")
    tests, failed = xunit_counts(results.read_text())
    passed = sum(verdicts.values())
    if tests != len(verdicts) or failed != len(verdicts) - passed:
        raise BenchError(f"cocotb counts {tests} tests and {failed} failed, the verdicts {len(verdicts)} "
                         f"and {len(verdicts) - passed}")
    return verdicts


def main():
    folder = pathlib.Path(tempfile.mkdtemp(prefix="logic-", dir=os.environ.get("SIGNOFF_DIR")))
    try:
        unknowns = reset_unknowns(run_reset_bench(folder))
        verdicts = run_cases(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    failed = [name for name, passed in verdicts.items() if not passed]
    for name in failed:
        print(f"logic bench: failed case {name}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(verdicts)}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
