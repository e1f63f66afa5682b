import os
import pathlib
import shutil
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl/qdll_ctrl.sv"
TEST_MODULE = "cases"


class RunnerError(RuntimeError):
    pass


def run(folder, only=None):
    """Build the controller and run every case.

    Returns the simulator's log text, the xUnit file and the simulator's own
    complaint (None when it ended normally).
    """
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RunnerError(f"cocotb is not installed: {error}") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunnerError(f"{tool} is not installed")

    folder = pathlib.Path(folder).resolve()
    build = folder / "build"
    log = folder / "cases.log"
    results = folder / "results.xml"
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    # COMPILE
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="qdll_ctrl", build_dir=build, timescale=("1fs", "1fs"),
                     always=True, log_file=folder / "build.log")
    except Exception as error:
        raise RunnerError(f"Icarus did not build the controller: {error}") from None

    # CASES
    # Under pytest the runner would exit on the first failed case, so it is run
    # as outside pytest, and the verdicts are read from the log.
    complaint = None
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(hdl_toplevel="qdll_ctrl", test_module=TEST_MODULE, build_dir=build, test_dir=folder,
                    results_xml=str(results), log_file=log, timescale=("1fs", "1fs"),
                    extra_env={"QDLL_ROOT": str(ROOT)}, seed=1, test_filter=only)
    except SystemExit as error:
        if error.code:
            complaint = f"the simulator exited with {error.code}"
    except Exception as error:
        complaint = f"Icarus did not finish the cases: {error}"
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    if not log.exists():
        raise RunnerError(complaint or "the cases left no log")
    return log.read_text(), results, complaint


if __name__ == "__main__":
    text, _, _ = run(sys.argv[1] if len(sys.argv) > 1 else os.getcwd(), only=sys.argv[2] if len(sys.argv) > 2 else None)
    print(text)
