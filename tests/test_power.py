import pathlib
import sys

import numpy as np
import pytest

from qdll import benches, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tests/logic"))
import power_dump  # noqa: E402
import runner  # noqa: E402

power = benches.load("power")

T = 312.5e-12
VDD = 0.7


def square():
    time, signals = spice.read_wrdata(CASES / "power_square.dat")
    return time, -signals[0], signals[1], signals[2]


# TIME AVERAGE

def test_square_current_mean_is_its_duty():
    time, _, first, second = square()
    assert power.time_average(time, first, 0, 8 * T) == pytest.approx(0.5e-3, rel=1e-9)
    assert power.time_average(time, second, 0, 8 * T) == pytest.approx(0.6e-3, rel=1e-9)


def test_window_between_samples_and_off_the_edges():
    time, _, first, _ = square()
    assert power.time_average(time, first, 0.6 * T, 6.6 * T) == pytest.approx(0.5e-3, rel=1e-9)
    assert power.time_average(time, first, 0.1 * T, 0.2 * T) == pytest.approx(2e-3, rel=1e-9)


def test_ramp_mean_is_its_midpoint():
    time = np.array([0.0, 1e-9, 3e-9])
    assert power.time_average(time, time, 0.5e-9, 2.5e-9) == pytest.approx(1.5e-9, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1e-12, 8 * T), (0, 8.1 * T), (T, T), (2 * T, T)])
def test_window_outside_the_run_fails(start, stop):
    time, _, first, _ = square()
    with pytest.raises(power.BenchError):
        power.time_average(time, first, start, stop)


@pytest.mark.parametrize("time, wave", [
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([0, 2e-9, 1e-9], [0, 0, 0]),
    ([0, 1e-9, 2e-9], [0, 0]),
    ([0], [0]),
])
def test_garbled_waveform_fails(time, wave):
    with pytest.raises(power.BenchError):
        power.time_average(time, wave, 0, 1e-9)


def test_period_averages_of_the_square():
    time, _, first, second = square()
    assert np.allclose(power.period_averages(time, first, 0, T, 8), 0.5e-3, rtol=1e-9)
    assert np.allclose(power.period_averages(time, second, 0, 4 * T, 2), 0.6e-3, rtol=1e-9)
    with pytest.raises(power.BenchError):
        power.period_averages(time, first, 0, T, 0)


# SETTLING

@pytest.mark.parametrize("averages, expected", [
    ([1.0, 2.0, 1.0005], True),
    ([1.0005, 0.5, 1.0], True),
    ([1.0, 1.0, 1.003], False),
    ([1.003, 1.0, 1.0], False),
])
def test_settled_in_either_order(averages, expected):
    assert power.settled(averages) is expected


@pytest.mark.parametrize("averages", [[1.0], [0.0, 0.0], [-1.0, -1.0]])
def test_settling_without_two_periods_or_power_fails(averages):
    with pytest.raises(power.BenchError):
        power.settled(averages)


# SPLIT BY BLOCK

def test_split_of_the_square_sums_to_the_supply():
    time, supply, first, second = square()
    means = {"a": power.time_average(time, first, 0, 8 * T), "b": power.time_average(time, second, 0, 8 * T)}
    found = power.split_power(means, power.time_average(time, supply, 0, 8 * T), VDD)
    assert found == pytest.approx({"a": 350e-6, "b": 420e-6}, rel=1e-9)
    assert sum(found.values()) == pytest.approx(770e-6, rel=1e-9)


@pytest.mark.parametrize("means", [{"a": 0.5e-3, "b": 0.6e-3}, {"b": 0.6e-3, "a": 0.5e-3}])
def test_largest_block_in_either_order(means):
    found = power.split_power(means, 1.1e-3, VDD)
    assert measure.worst(found) == ("b", pytest.approx(420e-6))


@pytest.mark.parametrize("means, supply", [
    ({"a": 0.5e-3}, 1.1e-3),
    ({"a": 0.5e-3, "b": 0.6e-3}, 0.55e-3),
    ({"a": 1.2e-3, "b": -0.1e-3}, 1.1e-3),
    ({"a": 0.5e-3, "b": np.nan}, 1.1e-3),
    ({"a": 0.5e-3, "b": 0.6e-3}, -1.1e-3),
    ({}, 1.1e-3),
])
def test_split_that_does_not_add_up_fails(means, supply):
    with pytest.raises(power.BenchError):
        power.split_power(means, supply, VDD)


# NETLIST REWRITE

def toy_ports():
    return power.subckt_ports((CASES / "power_toy_blocks.sp").read_text())


def test_rewrite_puts_each_instance_on_its_own_supply():
    text, supplies = power.split_supplies((CASES / "power_toy_core.sp").read_text(), toy_ports(), name="toy_split")
    assert supplies == {"Xsteady": "vdd_steady", "Xgated": "vdd_gated"}
    lines = text.splitlines()
    assert lines[0] == ".subckt toy_split a b VDD VSS vdd_steady vdd_gated"
    assert "Xsteady a mid vdd_steady VSS steady" in lines
    assert "Xgated b vdd_gated VSS gated" in lines
    assert "Cw_mid mid VSS 1f" in lines
    assert lines[-1] == ".ends toy_split"


def test_rewrite_reads_nodes_without_case():
    text = (CASES / "power_toy_core.sp").read_text().replace("Xsteady a mid VDD VSS", "Xsteady a mid Vdd VSS")
    subckt, _ = power.split_supplies(text, toy_ports())
    assert "Xsteady a mid vdd_steady VSS steady" in subckt.splitlines()


def test_rewrite_of_the_core_names_every_block():
    text, supplies = power.split_supplies((ROOT / "blocks/core.sp").read_text(), power.block_ports())
    assert set(supplies) == set(power.BLOCKS)
    assert len(set(supplies.values())) == len(supplies)
    body = text.splitlines()[1:-1]
    assert not any("VDD" in line.split() for line in body)


def test_rewrite_with_the_supply_on_a_signal_pin_fails():
    with pytest.raises(power.BenchError, match="supply pin"):
        power.split_supplies((CASES / "power_toy_core_tied.sp").read_text(), toy_ports())


@pytest.mark.parametrize("old, new", [
    ("Xsteady a mid VDD VSS steady", "Xsteady a mid VDD VSS other"),
    ("Xsteady a mid VDD VSS steady", "Xsteady a VDD VSS steady"),
    ("Cw_mid mid VSS 1f", "Cw_mid VDD VSS 1f"),
    ("Cw_mid mid VSS 1f", "Cw_mid vdd VSS 1f"),
    ("Xsteady a mid VDD VSS steady", "Xsteady a vdd VDD VSS steady"),
    (".ends toy", ""),
    (".subckt toy a b VDD VSS", ".subckt toy a b VSS"),
    ("Xgated b", "Xsteady b"),
])
def test_garbled_core_fails(old, new):
    text = (CASES / "power_toy_core.sp").read_text().replace(old, new)
    with pytest.raises(power.BenchError):
        power.split_supplies(text, toy_ports())


def toy_deck(supplies, subckt):
    ammeters = "".join(f"Vsup_{net} VDD {net} 0\n" for net in supplies.values())
    return f"""power split toy
.include {CASES / 'power_toy_blocks.sp'}
{subckt}
Vdd VDD 0 {VDD}
Vss VSS 0 0
{ammeters}Va a 0 0.35
Vb b 0 pulse(0 {VDD} 100p 1p 1p 77p {T})
Xcore a b VDD VSS {' '.join(supplies.values())} toy_split
.control
tran 1p 2.7n 0 1p
wrdata toy.txt i(vdd) {' '.join(f'i(vsup_{net})' for net in supplies.values())}
.endc
.end
"""


def test_split_toy_core_in_ngspice(tmp_path):
    subckt, supplies = power.split_supplies((CASES / "power_toy_core.sp").read_text(), toy_ports(), name="toy_split")
    spice.run(toy_deck(supplies, subckt), tmp_path, "toy")
    time, signals = spice.read_wrdata(tmp_path / "toy.txt", stop=2.7e-9)
    start, stop = 100e-12, 100e-12 + 8 * T
    means = {net: power.time_average(time, wave, start, stop) for net, wave in zip(supplies.values(), signals[1:])}
    found = power.split_power(means, power.time_average(time, -signals[0], start, stop), VDD)

    # The gated block draws (vdd - v(b)) / 2k, and b is high for 77 ps plus half its two 1 ps edges.
    high = (77e-12 + 1e-12) / T
    assert found["vdd_steady"] == pytest.approx(VDD ** 2 / 1e3, rel=1e-6)
    assert found["vdd_gated"] == pytest.approx(VDD ** 2 / 2e3 * (1 - high), rel=1e-4)


# CONTROLLER REPORTS

def test_power_report_is_read():
    rows = power.read_power_report((CASES / "power_report.txt").read_text())
    assert rows["Total"] == pytest.approx((1.635017e-04, 1.634393e-05, 1.675324e-07, 1.800132e-04))
    assert rows["Sequential"][3] == pytest.approx(1.528339e-04)
    assert rows["Combinational"][3] == pytest.approx(2.683053e-05)


def test_garbled_power_report_fails():
    with pytest.raises(power.BenchError, match="Total"):
        power.read_power_report((CASES / "power_report_garbled.txt").read_text())


@pytest.mark.parametrize("old, new", [
    ("Power (Watts)", "Power (mW)"),
    ("Sequential           1.503433e-04", "Sequential           1.503433e-03"),
    ("Clock                1.672493e-07", "Clock               -1.672493e-07"),
    ("Combinational        1.299120e-05", "Combinational        many"),
    ("Total                1.635017e-04 1.634393e-05 1.675324e-07 1.800132e-04 100.0%",
     "Total                1.635017e-04 1.634393e-05 1.675324e-07 3.600264e-04 100.0%"),
])
def test_power_report_that_does_not_add_up_or_parse_fails(old, new):
    text = (CASES / "power_report.txt").read_text()
    assert old in text
    with pytest.raises(power.BenchError):
        power.read_power_report(text.replace(old, new))


def test_doubled_row_fails():
    text = (CASES / "power_report.txt").read_text()
    row = next(line for line in text.splitlines() if line.startswith("Pad"))
    with pytest.raises(power.BenchError, match="Pad"):
        power.read_power_report(text.replace(row, row + "\n" + row))


def test_annotation_is_read():
    assert power.read_annotation((CASES / "power_report.txt").read_text()) == (4613, 0)
    with pytest.raises(power.BenchError):
        power.read_annotation((CASES / "power_report.txt").read_text().replace("unannotated", "missing"))


def test_clock_net_load_is_read():
    assert power.read_net_load((CASES / "power_net.txt").read_text(), "ck_ctl") == pytest.approx(65.8888e-15)
    text = (CASES / "power_net.txt").read_text().replace("capacitance 1fF", "capacitance 1pF")
    assert power.read_net_load(text, "ck_ctl") == pytest.approx(65.8888e-12)


@pytest.mark.parametrize("old, new", [
    ("capacitance 1fF", "capacitance 1F/m"),
    ("Net ck_ctl", "Net lead"),
    (" Total capacitance: 47.5284-65.8888", " Total capacitance: 65.8888-47.5284"),
    (" Total capacitance: 47.5284-65.8888", " Total capacitance: unknown"),
])
def test_garbled_net_report_fails(old, new):
    text = (CASES / "power_net.txt").read_text()
    assert old in text
    with pytest.raises(power.BenchError):
        power.read_net_load(text.replace(old, new), "ck_ctl")


def test_vcd_span():
    first, last = power.vcd_span((CASES / "power_window_vcd.txt").read_text())
    assert first == pytest.approx(97.5e-9)
    assert last == pytest.approx(100e-9)


@pytest.mark.parametrize("old, new", [("1fs", "1 furlong"), ("#98125000", "#96125000"), ("$enddefinitions", "$end")])
def test_garbled_vcd_fails(old, new):
    text = (CASES / "power_window_vcd.txt").read_text()
    assert old in text
    with pytest.raises(power.BenchError):
        power.vcd_span(text.replace(old, new))


def test_vcd_with_one_time_fails():
    text = (CASES / "power_window_vcd.txt").read_text().split("#98125000")[0]
    with pytest.raises(power.BenchError):
        power.vcd_span(text)


def test_dont_use_patterns():
    text = (CASES / "power_config.mk").read_text()
    assert power.dont_use(text) == ["TINY*", "*slow_*", "SCAN*"]
    assert power.dont_use(text + "export DONT_USE_CELLS = ONLY*\n") == ["ONLY*"]
    with pytest.raises(power.BenchError):
        power.dont_use(text.replace("DONT_USE_CELLS", "KEEP_CELLS"))


def test_cell_counts():
    assert power.cell_counts((CASES / "power_netlist.v").read_text()) == {
        "DFFASRHQNx1_ASAP7_75t_R": 1, "INVx1_ASAP7_75t_R": 2, "TIEHIx1_ASAP7_75t_R": 1}
    with pytest.raises(power.BenchError):
        power.cell_counts("module empty();\nendmodule\n")


def test_dump_scope_is_the_wrapper():
    assert power.DUMP_SCOPE == f"{runner.DUMP_TOP}/dut"


# CONTROLLER ON THE KIT

def test_flow_vt():
    assert power.flow_vt("export ASAP7_USE_VT = LVT\n") == "LVT"
    assert power.flow_vt("export ASAP7_USE_VT ?= SLVT\nexport ASAP7_USE_VT = LVT\n") == "LVT"
    assert power.flow_vt("export CORNER = WC\n") == "RVT"
    with pytest.raises(power.BenchError):
        power.flow_vt("export ASAP7_USE_VT = XVT\n")


def test_flow_vt_of_the_flow():
    assert power.flow_vt(power.FLOW_CONFIG.read_text()) == "LVT"


def test_tie_cells_follow_the_vt():
    assert power.tie_cells("LVT") == (("TIEHIx1_ASAP7_75t_L", "H"), ("TIELOx1_ASAP7_75t_L", "L"))
    assert power.tie_cells("RVT")[0][0] == "TIEHIx1_ASAP7_75t_R"


def test_model_names():
    text = "  DFFASRHQNx1_ASAP7_75t_L _12_ (.CLK(ck_ctl));\n  INVx1_ASAP7_75t_L x_L (.A(a_L));\n"
    assert power.model_names(text, "LVT") == (
        "  DFFASRHQNx1_ASAP7_75t_R _12_ (.CLK(ck_ctl));\n  INVx1_ASAP7_75t_R x_L (.A(a_L));\n")
    assert power.model_names("  INVx1_ASAP7_75t_SL u1 (.A(a));\n", "SLVT") == "  INVx1_ASAP7_75t_R u1 (.A(a));\n"
    assert power.model_names("  INVx1_ASAP7_75t_R u1 (.A(a));\n", "RVT") == "  INVx1_ASAP7_75t_R u1 (.A(a));\n"


def test_platform_files():
    platform = power.flow_platform()
    assert len(power.liberty_files(platform, "LVT")) == len(power.LIBERTY)
    assert all("_LVT_" in path.name for path in power.liberty_files(platform, "LVT"))
    with pytest.raises(power.BenchError):
        power.liberty_files(platform, "XVT")
    assert len(power.cell_models(platform)) == len(power.LIBERTY)
    assert power.dont_use((platform / "config.mk").read_text())


def test_controller_activity_covers_the_window(tmp_path):
    rows, counts, window, annotated, clock_load = power.controller_power(tmp_path)
    assert window == pytest.approx(power_dump.TRACK_CYCLES * 4 * T, rel=1e-9)
    assert annotated > 2 * sum(counts.values())
    assert rows["Total"][3] > 0
    assert all(cell.endswith("_ASAP7_75t_L") for cell in counts)

    # Every flop's clock pin and the inverter of the falling-edge flop hang on ck_ctl.
    flops = sum(count for cell, count in counts.items() if cell.startswith("DFF"))
    assert 0.3e-15 * flops < clock_load < 0.7e-15 * (flops + 1)


# RAMP START

DECK = "* power\nVdd VDD 0 {vdd}\nVss VSS 0 0\n.control\ntran 1p 5.1e-09 0 1p\n.endc\n"


class ReadBack(Exception):
    pass


def ramp_run(monkeypatch, tmp_path, deck):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if " uic" not in text:
            raise spice.SimulationError("doAnalyses: TRAN: Timestep too small; initial timepoint")

    def read(path, stop=None):
        raise ReadBack

    monkeypatch.setattr(power.spice, "run", run)
    monkeypatch.setattr(power.spice, "read_wrdata", read)
    monkeypatch.setattr(power, "power_deck", lambda *args: (deck, []))
    return decks


def test_ramp_start_ramps_the_supply_and_skips_the_operating_point():
    ramped = power.ramp_start(DECK)
    assert "Vdd VDD 0 pwl(0 0 1e-10 {vdd})\n" in ramped and "Vdd VDD 0 {vdd}\n" not in ramped
    assert "tran 1p 5.1e-09 0 1p uic\n" in ramped
    assert ramped.count("uic") == 1


@pytest.mark.parametrize("deck", [DECK.replace("Vdd VDD 0 {vdd}\n", ""), DECK + "tran 1p 2n\n",
                                  DECK.replace("0 1p\n", "0 1p uic\n")])
def test_ramp_start_of_an_unclear_deck_fails(deck):
    with pytest.raises(power.BenchError, match="single supply line and tran line"):
        power.ramp_start(deck)


def test_power_run_repeats_from_a_ramp_when_the_operating_point_fails(monkeypatch, tmp_path):
    decks = ramp_run(monkeypatch, tmp_path, DECK)
    with pytest.raises(ReadBack):
        power.analog_power({"vdd": VDD, "dir": tmp_path}, 45, 1e-15)
    assert len(decks) == 2
    assert " uic" not in decks[0] and decks[1] == power.ramp_start(DECK)
