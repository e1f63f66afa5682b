import pathlib

import numpy as np
import pytest

from qdll import benches
from qdll.spice import SimulationError

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "div4_post.py"
post = benches.load("div4_post")

PS = 1e-12
VDD = 0.7
STEP = 1 * PS
EDGE = 10 * PS
LAG = 50 * PS
FALL_LAG = 53 * PS
FIRST_FALL = 100 * PS
PERIODS = {"3g2": 312.5 * PS, "1g6": 625 * PS}


# SYNTHETIC WAVEFORMS

def square(time, toggles, start):
    """A rail-to-rail wave that starts at START (0 or 1) and toggles at each time given, with linear edges."""
    level = np.full(time.size, float(start))
    for index, when in enumerate(sorted(toggles)):
        new = start if index % 2 else 1 - start
        ramp = np.clip((time - when) / EDGE, 0, 1)
        level = np.where(time >= when, (1 - new) + (2 * new - 1) * ramp, level)
    return level * VDD


def clock_and_output(time, period, ratio, phase, fall_lag=FALL_LAG):
    """ck0 starting high, and a ck_ctl that rises LAG after every RATIO-th ck0 fall, from fall PHASE on,
    and falls FALL_LAG after a ck0 fall."""
    falls = FIRST_FALL + period * np.arange(int(time[-1] / period) + 1)
    falls = falls[falls < time[-1] - EDGE]
    ck0 = square(time, sorted(list(falls) + list(falls + period / 2)), 1)
    rises = falls[phase::ratio] + LAG
    high = ratio // 2 * period + fall_lag - LAG
    toggles = [edge for rise in rises for edge in (rise, rise + high)]
    return ck0, square(time, [edge for edge in toggles if edge < time[-1] - EDGE], 0)


def write_wrdata(path, time, signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def synthetic(folder, ratios=None, current=-10e-6, stops=None, fall_lags=None):
    """One wrdata file for each rate, with each copy dividing by RATIOS[rate] and a constant supply
    current (one for both rates, or one for each)."""
    ratios = ratios or {"3g2": 4, "1g6": 4}
    currents = current if isinstance(current, dict) else {rate: current for rate, _ in post.RATES}
    fall_lags = fall_lags or {"3g2": FALL_LAG, "1g6": FALL_LAG}
    stops = stops or dict(post.RATES)
    for rate, _ in post.RATES:
        time = np.arange(0, stops[rate] + STEP / 2, STEP)
        outputs, buffered = [], []
        for phase, state in enumerate(post.STATES):
            # the divider's own output falls LAG after ck0, and the buffered one FALL_LAG after it
            ck0, out = clock_and_output(time, PERIODS[rate], ratios[rate], phase, LAG)
            outputs.append(out)
            buffered.append(clock_and_output(time, PERIODS[rate], ratios[rate], phase, fall_lags[rate])[1])
        write_wrdata(folder / post.DATA.format(rate), time, [ck0] + outputs + buffered + [np.full(time.size, currents[rate])])
    return folder


# RATIO, LAG AND POWER

def test_divide_by_four(tmp_path):
    found = post.figures(synthetic(tmp_path), VDD)
    assert found["ratio_3g2"] == 4
    assert found["ratio_1g6"] == 4
    assert found["ratio"] == 4
    assert found["lag_3g2_ps"] == pytest.approx(LAG / PS, abs=0.5)
    assert found["lag_1g6_ps"] == pytest.approx(LAG / PS, abs=0.5)
    assert found["power_3g2_uw"] == pytest.approx(7.0, rel=1e-3)
    assert found["d_fall_min_3g2_ps"] == pytest.approx(FALL_LAG / PS, abs=0.5)
    assert found["d_fall_max_1g6_ps"] == pytest.approx(FALL_LAG / PS, abs=0.5)


# FALLING-EDGE DELAY AGAINST THE LEAD WINDOW

WINDOW = "set d_fall_min 40\nset d_fall_max 60\nset d_lead_min 18\nset d_lead_max 45\n"


@pytest.mark.parametrize("lags, low, high", [({"3g2": 53 * PS, "1g6": 58 * PS}, 53, 58),
                                             ({"3g2": 58 * PS, "1g6": 53 * PS}, 53, 58)])
def test_fall_delay_range_in_either_order(tmp_path, lags, low, high):
    found = post.figures(synthetic(tmp_path, fall_lags=lags), VDD)
    assert (found["d_fall_min_ps"], found["d_fall_max_ps"]) == (pytest.approx(low, abs=0.5), pytest.approx(high, abs=0.5))
    sdc = tmp_path / "qdll_ctrl.sdc"
    sdc.write_text(WINDOW)
    assert post.window_margin(found, sdc) == pytest.approx(2, abs=0.5)
    sdc.write_text(WINDOW.replace("set d_fall_max 60", "set d_fall_max 55"))
    assert post.window_margin(found, sdc) == pytest.approx(-3, abs=0.5)


def test_fall_delay_without_a_window_fails(tmp_path):
    found = post.figures(synthetic(tmp_path), VDD)
    with pytest.raises(ValueError):
        post.window_margin(found, tmp_path / "none.sdc")
    sdc = tmp_path / "qdll_ctrl.sdc"
    sdc.write_text(WINDOW.replace("set d_fall_min 40\n", ""))
    with pytest.raises(ValueError):
        post.window_margin(found, sdc)


def test_divide_by_three_at_one_rate(tmp_path):
    found = post.figures(synthetic(tmp_path, {"3g2": 4, "1g6": 3}), VDD)
    assert found["ratio_3g2"] == 4
    assert found["ratio_1g6"] == 3
    assert found["ratio"] == 3


@pytest.mark.parametrize("ratios", [{"3g2": 3, "1g6": 4}, {"3g2": 4, "1g6": 3}])
def test_worst_rate_in_either_order(tmp_path, ratios):
    assert post.figures(synthetic(tmp_path, ratios), VDD)["ratio"] == 3


@pytest.mark.parametrize("counts, worst", [([4, 3, 4], 3), ([3, 4, 4], 3), ([4, 4, 6], 6), ([6, 4, 5], 6)])
def test_worst_count_in_either_order(counts, worst):
    assert post.worst_ratio(counts) == worst


def test_power_from_the_fast_run(tmp_path):
    found = post.figures(synthetic(tmp_path, current={"3g2": -10e-6, "1g6": -20e-6}), VDD)
    assert found["power_3g2_uw"] == pytest.approx(7.0, rel=1e-3)


def test_power_sign(tmp_path):
    found = post.figures(synthetic(tmp_path, current=+10e-6), VDD)
    assert found["power_3g2_uw"] == pytest.approx(-7.0, rel=1e-3)


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        post.figures(tmp_path, VDD)


@pytest.mark.parametrize("rate", ["3g2", "1g6"])
def test_one_missing_rate_fails(tmp_path, rate):
    (synthetic(tmp_path) / post.DATA.format(rate)).unlink()
    with pytest.raises(SimulationError, match=rate):
        post.figures(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    synthetic(tmp_path)
    (tmp_path / post.DATA.format("3g2")).write_text("time v(ck0)\n1e-12 0.7 oops\n")
    with pytest.raises(SimulationError):
        post.figures(tmp_path, VDD)


@pytest.mark.parametrize("rate", ["3g2", "1g6"])
def test_short_run_fails(tmp_path, rate):
    stops = dict(post.RATES)
    stops[rate] /= 2
    with pytest.raises(SimulationError, match=rate):
        post.figures(synthetic(tmp_path, stops=stops), VDD)


def test_missing_signal_fails(tmp_path):
    synthetic(tmp_path)
    stop = dict(post.RATES)["1g6"]
    time = np.arange(0, stop + STEP / 2, STEP)
    write_wrdata(tmp_path / post.DATA.format("1g6"), time, [np.zeros(time.size)] * (post.COLUMNS - 1))
    with pytest.raises(SimulationError, match="signals"):
        post.figures(tmp_path, VDD)


def test_stopped_divider_fails(tmp_path):
    synthetic(tmp_path)
    stop = dict(post.RATES)["3g2"]
    time = np.arange(0, stop + STEP / 2, STEP)
    ck0, out = clock_and_output(time, PERIODS["3g2"], 4, 0)
    stuck = np.full(time.size, VDD)
    write_wrdata(tmp_path / post.DATA.format("3g2"), time, [ck0, out, stuck, out, out] + [out] * 4 + [np.zeros(time.size)])
    with pytest.raises(SimulationError, match="01.*stopped"):
        post.figures(tmp_path, VDD)


def test_main_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert post.main() == 1


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    synthetic(tmp_path, {"3g2": 4, "1g6": 3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert post.main() == 0
    printed = capsys.readouterr().out
    assert "ratio = 3\n" in printed
    assert "ratio_3g2 = 4\n" in printed
    assert "d_fall_margin_ps = " in printed


# DECK AGAINST POST

def test_deck_writes_the_columns_that_post_reads():
    lines = (BENCH.parent / "div4.sp").read_text().splitlines()
    runs = [line.split() for line in lines if line.startswith("tran ")]
    writes = [line.split() for line in lines if line.startswith("wrdata ")]
    assert [float(words[2].rstrip("n")) * 1e-9 for words in runs] == pytest.approx([stop for _, stop in post.RATES])
    assert [words[1] for words in writes] == [post.DATA.format(rate) for rate, _ in post.RATES]
    expected = (["v(ck0)"] + [f"v(ctl{state})" for state in post.STATES]
                + [f"v(ctrl{state})" for state in post.STATES] + ["i(vdd_power)"])
    assert len(expected) == post.COLUMNS
    for words in writes:
        assert words[2:] == expected


def test_deck_runs_the_rates_in_order():
    deck = (BENCH.parent / "div4.sp").read_text()
    assert ".param clock_high=136.25p clock_period=312.5p\n" in deck
    second = deck[deck.index("wrdata " + post.DATA.format("3g2")):deck.index("wrdata " + post.DATA.format("1g6"))]
    assert "alterparam clock_high=292.5p\nalterparam clock_period=625p\nreset\n" in second
