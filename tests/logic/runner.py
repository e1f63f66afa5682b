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


def icarus_runner(name):
    """NAME from cocotb's runner module, once Icarus is known to be installed."""
    try:
        import cocotb_tools.runner
    except ImportError as error:
        raise RunnerError(f"cocotb is not installed: {error}") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunnerError(f"{tool} is not installed")
    return getattr(cocotb_tools.runner, name)


def run(folder, only=None):
    """Build the controller and run every case.

    Returns the simulator's log text, the xUnit file and the simulator's own
    complaint (None when it ended normally).
    """
    get_runner = icarus_runner("get_runner")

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
    complaint = simulate(runner, "the cases", hdl_toplevel="qdll_ctrl", test_module=TEST_MODULE, build_dir=build,
                         test_dir=folder, results_xml=str(results), log_file=log, test_filter=only)
    if not log.exists():
        raise RunnerError(complaint or "the cases left no log")
    return log.read_text(), results, complaint


def simulate(runner, what, **settings):
    """Run the built testbench and return the simulator's complaint, or None when it ended normally."""
    complaint = None
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(timescale=("1fs", "1fs"), extra_env={"QDLL_ROOT": str(ROOT)}, seed=1, **settings)
    except SystemExit as error:
        if error.code:
            complaint = f"the simulator exited with {error.code}"
    except Exception as error:
        complaint = f"Icarus did not finish {what}: {error}"
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    return complaint


# ACTIVITY DUMP FOR THE POWER BENCH
DUMP_TOP = "qdll_ctrl_dump"
DUMP_MODULE = "power_dump"


def dump(folder, sources, vcd, trace=None):
    """Run the locked TRACK stretch of power_dump on SOURCES and write the controller's nets to VCD.

    SOURCES hold a module qdll_ctrl, such as the RTL or a netlist with its cell
    models. TRACE, when given, receives the outputs that the harness read in every
    controller cycle. Returns the simulator's log text and its complaint (None when
    it ended normally).
    """
    Icarus = icarus_runner("Icarus")

    # cocotb gives vvp -none unless its own FST waves are on, and OpenSTA reads only VCD,
    # so -none is swapped for -vcd.
    class VcdIcarus(Icarus):
        def _test_command(self):
            commands = super()._test_command()
            if sum(command.count("-none") for command in commands) != 1:
                raise RunnerError("cocotb's vvp command no longer carries -none, so the VCD switch does not apply")
            return [["-vcd" if part == "-none" else part for part in command] for command in commands]

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "build"
    log = folder / "dump.log"
    vcd = pathlib.Path(vcd).resolve()
    vcd.unlink(missing_ok=True)
    plusargs = [f"+power_vcd={vcd}"]
    if trace is not None:
        trace = pathlib.Path(trace).resolve()
        trace.unlink(missing_ok=True)
        plusargs.append(f"+power_trace={trace}")
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = VcdIcarus()
    try:
        runner.build(sources=[*sources, HERE / f"{DUMP_TOP}.sv"], hdl_toplevel=DUMP_TOP, build_dir=build,
                     timescale=("1fs", "1fs"), always=True, log_file=folder / "build.log")
    except Exception as error:
        raise RunnerError(f"Icarus did not build {DUMP_TOP}: {error}") from None

    complaint = simulate(runner, "the dump", hdl_toplevel=DUMP_TOP, test_module=DUMP_MODULE, build_dir=build,
                         test_dir=folder, results_xml=str(folder / "results.xml"), log_file=log,
                         plusargs=plusargs)
    if not log.exists():
        raise RunnerError(complaint or "the dump left no log")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise RunnerError(complaint or f"the dump wrote no VCD to {vcd}")
    if trace is not None and not trace.is_file():
        raise RunnerError(complaint or f"the dump wrote no trace to {trace}")
    return log.read_text(), complaint


if __name__ == "__main__":
    text, _, _ = run(sys.argv[1] if len(sys.argv) > 1 else os.getcwd(), only=sys.argv[2] if len(sys.argv) > 2 else None)
    print(text)
