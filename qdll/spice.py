"""Runs ngspice decks for the command benches and reads what they write."""

import os
import pathlib
import re
import subprocess
import tempfile
import threading
import time

import numpy as np


class SimulationError(RuntimeError):
    cpu_seconds = None  # of the failed run, where run() raised it
    wall_seconds = None


def corner():
    """The corner that signoff set for this run, as a dict of its settings."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [key for key in needed if not os.environ.get(key)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP") or 25),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
        "rscale": float(os.environ.get("SIGNOFF_RSCALE") or 1),
        "cscale": float(os.environ.get("SIGNOFF_CSCALE") or 1),
    }


def osdi_path():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"no BSIM-CMG model at {path}")
    return path


LOWER_PRIORITY = 10  # nice increment of the benches that yield to the loop run


def lower_priority():
    """Let this process and the ngspice runs it starts yield the processor.

    CI starts ten runs at once on eight cores, and the loop bench's transistor loop, the
    longest of them, then took two thirds of a core. Every other command bench but the
    line bench, which runs one deck at a time, and the loop bench's own mismatch run call
    this first, so that the loop and line runs keep their cores.
    """
    return os.nice(LOWER_PRIORITY)


class RunLog(str):
    """Log text of one ngspice run, with the CPU seconds (user and system) and wall-clock
    seconds that the ngspice process took."""

    cpu_seconds = None
    wall_seconds = None


_spent = {"cpu": 0.0, "runs": 0}
_spent_lock = threading.Lock()


def spent():
    """CPU seconds of every ngspice run that run() has waited for in this process, and their number."""
    with _spent_lock:
        return _spent["cpu"], _spent["runs"]


def _wait(command, folder):
    """Run COMMAND in FOLDER to its end, and return its exit code, its standard error and its CPU and wall seconds.

    The child is reaped by wait4, so its own resource usage is read, unmixed with that
    of other runs that threads of the same bench may have going at the same time.
    """
    with tempfile.TemporaryFile() as printed:
        started = time.monotonic()
        child = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=printed)
        try:
            _, status, usage = os.wait4(child.pid, 0)
        except BaseException:
            child.kill()
            child.wait()
            raise
        wall = time.monotonic() - started
        child.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with _spent_lock:
            _spent["cpu"] += cpu
            _spent["runs"] += 1
        printed.seek(0)
        return child.returncode, printed.read().decode(errors="replace"), cpu, wall


def run(deck, folder, name):
    """Write DECK as FOLDER/NAME.sp, run ngspice on one thread there, and return the log text.

    The text comes back as a RunLog that carries the run's CPU and wall-clock seconds; a
    SimulationError raised here carries them too. ngspice can stop early with exit code 0
    (time step too small on ASAP7), so the caller checks the end time of what the deck
    wrote, through read_wrdata(stop=...).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        code, stderr, cpu, wall = _wait(["ngspice", "-b", f"{name}.sp", "-o", log.name], folder)
    except OSError as error:
        raise SimulationError(f"ngspice could not be started on {folder / name}.sp: {error}") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    failure = None
    if code != 0:
        failure = f"ngspice exit {code} on {folder / name}.sp: {tail(text + stderr)}"
    else:
        # ngspice drops a resistor or capacitor line that lacks its value with only a warning
        # and runs on, so that warning is fatal here too.
        fatal = [line for line in text.splitlines()
                 if re.search(r"(?i)^\s*(error|fatal)\b|simulation interrupted|timestep too small|is not a valid \w+ instance line", line)]
        if fatal:
            failure = f"ngspice on {folder / name}.sp: {fatal[0].strip()}"
    if failure is not None:
        error = SimulationError(failure)
        error.cpu_seconds, error.wall_seconds = cpu, wall
        raise error
    result = RunLog(text)
    result.cpu_seconds, result.wall_seconds = cpu, wall
    return result


def tail(text, lines=8):
    return " | ".join(text.strip().splitlines()[-lines:])


def read_wrdata(path, stop=None):
    """Columns of an ngspice wrdata file as (time, [signals...]).

    wrdata repeats the time column before every signal; the first copy is kept, and
    copies that differ from it (a file written with wr_singlescale) raise. With STOP,
    a file whose last time falls short of it raises, because that run ended early.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no wrdata file {path}")
    if path.stat().st_size == 0:
        raise SimulationError(f"empty wrdata file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable wrdata file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise SimulationError(f"wrdata file {path} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"wrdata file {path} holds a NaN or an infinity")
    time = data[:, 0]
    if np.any(data[:, 2::2] != time[:, None]):
        raise SimulationError(f"wrdata file {path} has time columns that disagree")
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"wrdata file {path} has time running backwards")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")
    return time, [data[:, i] for i in range(1, data.shape[1], 2)]


def cpu_seconds(log_text):
    """CPU seconds of the run whose log run() returned, or None for any other text.

    ngspice 45 writes no CPU time in its log. Its "Total analysis time" and "Total elapsed
    time" are wall-clock times, which grow with the load of the machine, so log text read
    from a file gives None here.
    """
    return getattr(log_text, "cpu_seconds", None)


def analysis_seconds(log_text):
    """Wall-clock seconds of the analyses that ngspice reports in its log, or None where they are missing."""
    number = r"\D*?([0-9.]+(?:[eE][-+]?[0-9]+)?)"
    found = (re.findall(r"(?i)total analysis time" + number, log_text)
             or re.findall(r"(?i)total elapsed time" + number, log_text))
    return float(found[-1]) if found else None
