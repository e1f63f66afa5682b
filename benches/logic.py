import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/qdll_ctrl.sv"
RESET_BENCH = ROOT / "tests/ctrl/tb_reset.sv"
MIN_CHECKS = 400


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


def main():
    folder = pathlib.Path(tempfile.mkdtemp(prefix="logic-", dir=os.environ.get("SIGNOFF_DIR")))
    print(f"reset_unknowns = {reset_unknowns(run_reset_bench(folder))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
