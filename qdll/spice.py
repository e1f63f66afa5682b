"""Runs ngspice decks for the command benches and reads what they write."""

import os
import pathlib
import re
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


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

    CI starts nine runs at once on eight cores, and the loop bench's transistor loop, the
    longest of them, then took two thirds of a core. Every other command bench, and the
    loop bench's own mismatch run, call this first, so that the loop runs keep their cores.
    """
    return os.nice(LOWER_PRIORITY)


def run(deck, folder, name):
    """Write DECK as FOLDER/NAME.sp, run ngspice on one thread there, and return the log text.

    ngspice can stop early with exit code 0 (time step too small on ASAP7), so the
    caller checks the end time of what the deck wrote, through read_wrdata(stop=...).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} on {folder / name}.sp: {tail(text + result.stderr)}")
    # ngspice drops a resistor or capacitor line that lacks its value with only a warning
    # and runs on, so that warning is fatal here too.
    fatal = [line for line in text.splitlines()
             if re.search(r"(?i)^\s*(error|fatal)\b|simulation interrupted|timestep too small|is not a valid \w+ instance line", line)]
    if fatal:
        raise SimulationError(f"ngspice on {folder / name}.sp: {fatal[0].strip()}")
    return text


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
    """Run time that ngspice reports in its log, or None where it is missing.

    Both of ngspice's figures are wall-clock times, so this equals the CPU time only on an
    idle core, and grows with the load of the machine."""
    number = r"\D*?([0-9.]+(?:[eE][-+]?[0-9]+)?)"
    found = (re.findall(r"(?i)total analysis time" + number, log_text)
             or re.findall(r"(?i)total elapsed time" + number, log_text))
    return float(found[-1]) if found else None
