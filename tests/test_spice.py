import os
import pathlib
import subprocess
import sys
import threading

import numpy as np
import pytest

from qdll import measure, spice

CASES = pathlib.Path(__file__).parent / "cases"
PS = 1e-12
STOP = 200 * PS
TAU = 10 * PS  # 1k and 10f

RC_DECK = """rc step
V1 in 0 PWL(0 0 10p 0 30p 0.7)
R1 in out 1k
C1 out 0 10f
.options method=trap
.tran 0.1p 200p 0 0.1p
.control
run
wrdata rc.dat v(in) v(out)
rusage
.endc
.end
"""


def small_deck(body, control="run\nwrdata x.dat v(a)"):
    return f"small deck\n{body}\n.tran 1p 10p\n.control\n{control}\n.endc\n.end\n"


def ramp_delay(ramp, tau):
    """50% delay of an RC output behind a linear input ramp, when it crosses during the ramp."""
    # solve s - tau * (1 - exp(-s / tau)) = ramp / 2 for the time s into the ramp
    low, high = 0.0, ramp
    for _ in range(100):
        middle = (low + high) / 2
        if middle - tau * (1 - np.exp(-middle / tau)) < ramp / 2:
            low = middle
        else:
            high = middle
    return low - ramp / 2


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    log = spice.run(RC_DECK, folder, "rc")
    return folder, log


# REAL RUN

def test_rc_run_known_delay(rc_run):
    folder, _ = rc_run
    init = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "bsimcmg.osdi" in init

    time, (vin, vout) = spice.read_wrdata(folder / "rc.dat", stop=STOP)
    assert time[-1] == pytest.approx(STOP, rel=1e-9)
    assert vin[-1] == pytest.approx(0.7, abs=1e-6)
    assert vout[-1] == pytest.approx(0.7, abs=1e-3)

    # 8.41 ps for a 20 ps ramp into 10 ps
    delay = measure.crossings(time, vout, 0.35, "rise") - measure.crossings(time, vin, 0.35, "rise")
    assert delay.size == 1
    assert delay[0] == pytest.approx(ramp_delay(20 * PS, TAU), abs=0.05 * PS)


def test_rc_run_short_of_stop(rc_run):
    folder, _ = rc_run
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(folder / "rc.dat", stop=2 * STOP)


def test_cpu_seconds(rc_run):
    _, log = rc_run
    seconds = spice.cpu_seconds(log)
    assert seconds is not None and 0 < seconds < 10
    assert seconds <= log.wall_seconds + 0.05


def test_cpu_seconds_of_plain_log_text():
    # ngspice's own figures are wall-clock times, so they are never taken for CPU time.
    assert spice.cpu_seconds("Total elapsed time (seconds) = 0.005\nTotal analysis time (seconds) = 5.5E-05\n") is None
    assert spice.cpu_seconds("no figures here") is None


def test_analysis_seconds():
    assert spice.analysis_seconds("Total elapsed time (seconds) = 0.005\nTotal analysis time (seconds) = 5.5E-05\n") == 5.5e-05
    assert spice.analysis_seconds("Total analysis time (seconds) = 0.25\nTotal elapsed time (seconds) = 0.5\n") == 0.25
    assert spice.analysis_seconds("Total elapsed time (seconds) = 0.25\n") == 0.25
    assert spice.analysis_seconds("no figures here") is None


# CPU OF EACH RUN

FAKE_NGSPICE = """#!{python}
import sys, time
burn, sleep, code = (float(word) for word in open(sys.argv[2]).readline().split()[1:])
time.sleep(sleep)
while time.process_time() < burn:
    pass
open(sys.argv[sys.argv.index("-o") + 1], "w").write("Total analysis time (seconds) = 99\\n")
sys.exit(int(code))
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice first on PATH that sleeps, then spends CPU, then exits, as its deck's title line asks."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])


def fake_deck(burn, sleep=0.0, code=0):
    return f"* {burn} {sleep} {code}\n.end\n"


def test_run_measures_cpu_not_wall(tmp_path, fake_ngspice):
    before, runs = spice.spent()
    log = spice.run(fake_deck(0.4, sleep=0.8), tmp_path / "run", "slow")
    assert log.cpu_seconds == pytest.approx(0.4, abs=0.12)
    assert log.wall_seconds >= 1.2
    assert spice.cpu_seconds(log) == log.cpu_seconds
    assert spice.analysis_seconds(log) == 99
    after, runs_after = spice.spent()
    assert after - before == pytest.approx(log.cpu_seconds) and runs_after == runs + 1


def test_run_cpu_of_runs_side_by_side(tmp_path, fake_ngspice):
    # The longer run ends after the shorter one, so a difference of RUSAGE_CHILDREN
    # around it would count both.
    found = {}

    def one(burn):
        found[burn] = spice.cpu_seconds(spice.run(fake_deck(burn), tmp_path / f"run{burn}", "side"))

    threads = [threading.Thread(target=one, args=(burn,)) for burn in (0.9, 0.3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert found[0.9] == pytest.approx(0.9, abs=0.12)
    assert found[0.3] == pytest.approx(0.3, abs=0.12)


def test_failed_run_carries_its_cpu(tmp_path, fake_ngspice):
    with pytest.raises(spice.SimulationError, match="exit 1") as failed:
        spice.run(fake_deck(0.3, code=1), tmp_path / "run", "bad")
    assert failed.value.cpu_seconds == pytest.approx(0.3, abs=0.12)


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SimulationError, match="could not be started"):
        spice.run(small_deck("V1 a 0 0.7\nR1 a 0 1k"), tmp_path / "run", "none")


# WRDATA FILES

def test_truncated_file():
    time, signals = spice.read_wrdata(CASES / "rc_truncated.dat")
    assert len(signals) == 2 and time[-1] < 100.5 * PS
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "rc_truncated.dat", stop=STOP)


@pytest.mark.parametrize("name, reason", [
    ("rc_cut_line.dat", "unreadable"),          # last line cut short
    ("rc_garbled.dat", "unreadable"),           # log text inside the data
    ("rc_nan.dat", "NaN"),
    ("rc_single_scale.dat", "disagree"),        # one time column for three signals
    ("no_such_file.dat", "no wrdata file"),
])
def test_bad_file(name, reason):
    with pytest.raises(spice.SimulationError, match=reason):
        spice.read_wrdata(CASES / name)


@pytest.mark.parametrize("text", [
    "",
    " 0.0  0.0  0.0  0.0\n",
    " 0.0  0.0  0.0\n 1.0  0.0  1.0\n",
    " 0.0  0.0\n 2.0  0.1\n 1.0  0.2\n",
])
def test_bad_shape_or_order(tmp_path, text):
    path = tmp_path / "x.dat"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path)


def test_read_directory_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path)


# RUN ERRORS

@pytest.mark.parametrize("body, control, reason", [
    ("V1 a 0 0.7\nN1 a a 0 0 nosuchmodel l=20n nfin=2", "run\nwrdata x.dat v(a)", "exit 1"),
    ("V1 a 0 0.7\nR1 a 0 1k", "run\nwrdata x.dat v(nosuch)", "no such vector"),      # exit 0
    ("V1 a 0 0.7\nR1 a 0\nR2 a 0 1k", "run\nwrdata x.dat v(a)", "not a valid"),      # exit 0
    ("V1 a 0 0.7\nV2 a 0 0.5", "run\nwrdata x.dat v(a)", "Timestep too small"),      # no operating point
])
def test_run_errors(tmp_path, body, control, reason):
    with pytest.raises(spice.SimulationError, match=reason):
        spice.run(small_deck(body, control), tmp_path, "bad")


def test_run_timestep_abort_with_exit_zero(tmp_path):
    # The kit's abort can't be provoked on a small deck, so ngspice echoes its message
    # into the log to check that the scan catches it on exit code 0.
    control = 'run\necho "doAnalyses: TRAN:  Timestep too small; time = 5e-12, timestep = 1.25e-22"'
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run(small_deck("V1 a 0 0.7\nR1 a 0 1k", control), tmp_path, "abort")


def test_run_clean_small_deck(tmp_path):
    log = spice.run(small_deck("V1 a 0 0.7\nR1 a 0 1k"), tmp_path, "good")
    assert "No. of Data Rows" in log
    time, (value,) = spice.read_wrdata(tmp_path / "x.dat", stop=10 * PS)
    assert np.allclose(value, 0.7)


def test_run_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="no BSIM-CMG model"):
        spice.run(small_deck("V1 a 0 0.7\nR1 a 0 1k"), tmp_path / "run", "good")
    assert not (tmp_path / "run" / "good.log").exists()


def test_lower_priority_raises_the_nice_value_of_its_own_process():
    code = ("import os; from qdll import spice; before = os.nice(0); spice.lower_priority(); "
            "print(os.nice(0) - before)")
    found = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                           cwd=pathlib.Path(__file__).resolve().parent.parent)
    assert int(found.stdout) == min(spice.LOWER_PRIORITY, 19 - os.nice(0))
