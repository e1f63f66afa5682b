import pathlib

import numpy as np
import pytest

from qdll import benches, model
from qdll.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ripple = benches.load("ripple")

VDD = 0.7
PS = 1e-12
PLAN = ripple.plan()
RIPPLE_START = PLAN["ripple_start"]


# SYNTHETIC RUN

def supply(time, ripple_pp=ripple.RIPPLE_PP):
    level = np.full(time.size, VDD + ripple.SUPPLY_STEP)
    (low_at, _), (back_at, _) = PLAN["steps"]
    level[time >= low_at] = VDD - ripple.SUPPLY_STEP
    level[time >= back_at] = VDD
    running = time >= RIPPLE_START
    level[running] += ripple_pp / 2 * np.sin(2 * np.pi * ripple.RIPPLE_FREQ * (time[running] - RIPPLE_START))
    return level


def wave(edges, time, slope=10 * PS):
    """Trace of rising and falling ramps of SLOPE that cross vdd/2 at the given times."""
    points = [(0.0, 0.0)]
    for when, rising in sorted(edges):
        points += [(when - slope / 2, points[-1][1]), (when + slope / 2, VDD if rising else 0.0)]
    points.append((time[-1] + 1e-9, points[-1][1]))
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def delay_at(when, rising, figures):
    """Path delay of an edge entering at WHEN for the synthetic circuit in FIGURES."""
    edge = "rise" if rising else "fall"
    base = figures[f"{edge}_delay"]
    if when >= RIPPLE_START:
        return base + figures[f"{edge}_tie"] / 2 * np.sin(2 * np.pi * ripple.RIPPLE_FREQ * when + figures.get(f"{edge}_phase", 0.0))
    offset = ripple.SUPPLY_STEP if when < PLAN["steps"][0][0] else -ripple.SUPPLY_STEP
    return base + figures[f"{edge}_slope"] * offset


def write_run(path, figures, drop_output=None, ripple_pp=ripple.RIPPLE_PP, stop=None):
    stop = stop or PLAN["stop"]
    time = np.arange(0.0, stop + 0.25 * PS, 0.5 * PS)
    inputs = []
    k = 0
    while ripple.START + k * ripple.PERIOD / 2 < stop:
        inputs.append((ripple.START + k * ripple.PERIOD / 2, k % 2 == 0))
        k += 1
    outputs = [(when + delay_at(when, rising, figures), rising) for when, rising in inputs]
    outputs = [edge for edge in outputs if edge[0] < stop - 10 * PS]
    if drop_output is not None:
        del outputs[drop_output]
    line_inputs = [(when + 20 * PS, rising) for when, rising in inputs]
    line_outputs = [(when + 150 * PS, rising) for when, rising in line_inputs]
    signals = [wave(inputs, time), wave(line_inputs, time), wave(line_outputs, time), wave(outputs, time),
               supply(time, ripple_pp)]
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return inputs


def expected_tie_pp(inputs, figures, edge):
    """Peak-to-peak of the synthetic TIE over the input edges of the ripple window."""
    start, end, _ = PLAN["windows"]["ripple"]
    rising = edge == "rise"
    delays = [delay_at(when, r, figures) for when, r in inputs if r == rising and start <= when < end]
    return float(np.ptp(delays))


BASE = {"rise_delay": 190 * PS, "fall_delay": 195 * PS, "rise_tie": 2.0 * PS, "fall_tie": 3.0 * PS,
        "rise_slope": -0.2 * PS / 1e-3, "fall_slope": -0.25 * PS / 1e-3}


# KNOWN ANSWERS

def test_sinusoidal_tie_is_measured_on_each_edge(tmp_path):
    inputs = write_run(tmp_path / "run.dat", BASE)
    result = ripple.figures(tmp_path / "run.dat", VDD)
    assert result["jitter_rise_pp_ps"] == pytest.approx(expected_tie_pp(inputs, BASE, "rise") / PS, abs=0.01)
    assert result["jitter_fall_pp_ps"] == pytest.approx(expected_tie_pp(inputs, BASE, "fall") / PS, abs=0.01)
    # 24 edges over 1.5 ripple periods land within 2% of the sine's own peaks
    assert result["jitter_rise_pp_ps"] == pytest.approx(2.0, rel=0.02)
    assert result["jitter_fall_pp_ps"] == pytest.approx(3.0, rel=0.02)
    assert result["path_delay_rise_ps"] == pytest.approx(190, abs=0.2)
    assert result["path_delay_fall_ps"] == pytest.approx(195, abs=0.2)
    assert result["line_delay_ps"] == pytest.approx(150, abs=0.01)
    assert result["ripple_pp_mv"] == pytest.approx(14.0, rel=0.01)


@pytest.mark.parametrize("rise_tie, fall_tie", [(1.5, 3.0), (3.0, 1.5)])
def test_worse_edge_is_taken_in_both_orders(tmp_path, rise_tie, fall_tie):
    figures = dict(BASE, rise_tie=rise_tie * PS, fall_tie=fall_tie * PS)
    inputs = write_run(tmp_path / "run.dat", figures)
    result = ripple.figures(tmp_path / "run.dat", VDD)
    worse = max(expected_tie_pp(inputs, figures, "rise"), expected_tie_pp(inputs, figures, "fall"))
    assert result["jitter_pp_ps"] == pytest.approx(worse / PS, abs=0.01)
    assert result["jitter_pp_ps"] == pytest.approx(3.0, rel=0.02)


def test_static_steps_give_sensitivity_and_prediction(tmp_path):
    write_run(tmp_path / "run.dat", BASE)
    result = ripple.figures(tmp_path / "run.dat", VDD)
    assert result["supply_rise_ps_per_mv"] == pytest.approx(-0.2, abs=0.001)
    assert result["supply_fall_ps_per_mv"] == pytest.approx(-0.25, abs=0.001)

    # 0.25 ps/mV over 14 mV is 3.5 ps, times sinc(100 MHz x 195 ps) = 0.99937
    assert result["jitter_model_fall_pp_ps"] == pytest.approx(3.5 * 0.99937, abs=0.003)
    assert result["jitter_model_rise_pp_ps"] == pytest.approx(2.8 * 0.99940, abs=0.003)
    assert result["jitter_model_pp_ps"] == pytest.approx(result["jitter_model_fall_pp_ps"])
    assert result["jitter_ratio"] == pytest.approx(result["jitter_pp_ps"] / result["jitter_model_pp_ps"])


def test_rising_supply_that_slows_the_path_keeps_its_sign(tmp_path):
    figures = dict(BASE, rise_slope=0.2 * PS / 1e-3)
    write_run(tmp_path / "run.dat", figures)
    result = ripple.figures(tmp_path / "run.dat", VDD)
    assert result["supply_rise_ps_per_mv"] == pytest.approx(0.2, abs=0.001)
    assert result["jitter_model_rise_pp_ps"] == pytest.approx(2.8 * 0.99940, abs=0.003)


def test_supply_window_plan_matches_the_run():
    high_start, high_end, _ = PLAN["windows"]["high"]
    low_start, low_end, _ = PLAN["windows"]["low"]
    start, end, limit = PLAN["windows"]["ripple"]
    assert high_end <= low_start and low_end < start
    assert end - start == pytest.approx(15e-9)
    assert limit == PLAN["stop"] and limit > end
    assert PLAN["steps"][0] == (high_end, -ripple.SUPPLY_STEP)


# CODE CHOICE

def test_code_lands_nearest_the_quarter_in_each_table():
    for corner in ("tt", "ss", "ff"):
        code, line = ripple.choose_code(ripple.table_for(corner))
        quarter = ripple.PERIOD / 4
        assert abs(line.delay(code) - quarter) <= line.delay(code + 1) - line.delay(code)
        assert abs(line.delay(code) - quarter) <= abs(line.delay(code - 1) - quarter)
        assert abs(line.delay(code) - quarter) <= abs(line.delay(code + 1) - quarter)


def test_unknown_process_has_no_table():
    with pytest.raises(ripple.RippleError):
        ripple.table_for("nokit")


def test_line_that_never_reaches_the_quarter_fails(tmp_path):
    table = tmp_path / "short.csv"
    rows = ["run,code,coarse,fine,rise_ps,fall_ps"]
    rows += [f"coarse,{8 * c},{c},0,{20 + c:.3f},{20 + c:.3f}" for c in range(24)]
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(ripple.RippleError):
        ripple.choose_code(table)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        ripple.figures(tmp_path / "absent.dat", VDD)


def test_garbled_file_fails():
    with pytest.raises(SimulationError):
        ripple.figures(CASES / "ripple_garbled.dat", VDD)


def test_run_that_ends_early_fails(tmp_path):
    write_run(tmp_path / "run.dat", BASE, stop=PLAN["stop"] - 2e-9)
    with pytest.raises(SimulationError):
        ripple.figures(tmp_path / "run.dat", VDD)


def test_missing_output_edge_fails(tmp_path):
    write_run(tmp_path / "run.dat", BASE, drop_output=30)
    with pytest.raises(ripple.RippleError):
        ripple.figures(tmp_path / "run.dat", VDD)


def test_supply_without_its_ripple_fails(tmp_path):
    write_run(tmp_path / "run.dat", BASE, ripple_pp=ripple.RIPPLE_PP / 2)
    with pytest.raises(ripple.RippleError):
        ripple.figures(tmp_path / "run.dat", VDD)


def test_file_with_a_signal_missing_fails(tmp_path):
    write_run(tmp_path / "run.dat", BASE)
    data = np.loadtxt(tmp_path / "run.dat")
    np.savetxt(tmp_path / "short.dat", data[:, :8], fmt="%.9e")
    with pytest.raises(ripple.RippleError):
        ripple.figures(tmp_path / "short.dat", VDD)


# MODEL PREDICTION

def test_prediction_of_a_hand_case():
    # 0.2 ps/mV over 14 mV is 2.8 ps; a 200 ps flight at 100 MHz averages the ripple
    # by sin(0.02 pi) / (0.02 pi) = 0.999342
    predicted = model.supply_jitter_pp(-0.2 * PS / 1e-3, 0.014, 100e6, 200 * PS)
    assert predicted == pytest.approx(2.79816 * PS, abs=0.0001 * PS)


def test_prediction_meets_the_reference_period_jitter_bound():
    # Digital Delay Lock Techniques, Eq. 6.57, with a delay that moves as the supply
    # (sensitivity D / VDD): D = 3 ns, T = 2 ns, A_n = 1%, ripple at 125 MHz, where
    # k = 2 cycles give sin(pi f k T) = 1 and the period jitter reaches the TIE span.
    delay, vdd, amplitude, frequency = 3e-9, 1.0, 0.01, 125e6
    reference = 2 * amplitude / (np.pi * frequency) * abs(np.sin(np.pi * frequency * 2 * 2e-9) * np.sin(np.pi * frequency * delay))
    predicted = model.supply_jitter_pp(delay / vdd, 2 * amplitude * vdd, frequency, delay)
    assert predicted == pytest.approx(reference, rel=1e-9)
    assert predicted == pytest.approx(47.05 * PS, abs=0.01 * PS)


def test_ripple_averaged_over_whole_periods_gives_no_jitter():
    assert model.supply_jitter_pp(3e-9, 0.02, 1 / 3e-9, 3e-9) == pytest.approx(0.0, abs=1e-6 * PS)


# DECK

def test_deck_ripples_the_supply_and_keeps_the_clock_clean():
    text = ripple.deck({"header": "header.spice", "netlist": "cells.spice"}, 110, PLAN)
    lines = text.splitlines()
    assert lines[0].startswith("* ripple bench")
    assert f"Vripple VDD vdd_static sin(0 0.007 1e+08 {RIPPLE_START:.6e})" in lines
    assert "Vck src 0 pulse(0 {vdd} 9.000000e-11 2e-11 2e-11 2.925000e-10 6.25e-10)" in lines
    assert "Rck src ck_in 50" in lines
    assert "Cload ck_out VSS {20f*cscale}" in lines
    assert any(line.startswith(".options") and "klu" in line for line in lines)
    assert ".param cwire" not in text
    buffers = [line for line in lines if line.endswith("BUFx2_ASAP7_75t_R")]
    assert len(buffers) == 33
    # en, one tap on each chain and the two slices that take chain O (code 110 is c = 13, f = 6)
    assert sum(" VDD VDD " in line for line in buffers) == 5
