import os
import pathlib
import re
import subprocess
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


def test_laid_out_report_is_read():
    text = (CASES / "power_grt_report.txt").read_text()
    rows = power.read_power_report(text)
    assert rows["Clock"][3] == pytest.approx(2.618862e-04)
    assert rows["Sequential"][3] == pytest.approx(1.540027e-04)
    assert rows["Combinational"][3] == pytest.approx(7.874182e-05)
    assert rows["Total"][3] == pytest.approx(4.946308e-04)
    assert power.read_annotation(text) == (pytest.approx(1.0), 9877)


def test_annotation_share_is_read():
    share, pins = power.read_annotation((CASES / "power_annotation.txt").read_text())
    assert pins == 9383 + 12 + 482
    assert share == pytest.approx(9383 / 9877, rel=1e-9)
    assert share < power.MIN_ANNOTATED
    assert power.read_annotation((CASES / "power_report.txt").read_text()) == (pytest.approx(1.0), 4613)


@pytest.mark.parametrize("old, new", [
    ("unannotated   482", "missing   482"),
    ("vcd          9383", "saif          9383"),
    ("vcd          9383", "vcd          9383\nvcd          9383"),
    ("input          12", "input          12\ninput          12"),
])
def test_garbled_annotation_fails(old, new):
    text = (CASES / "power_annotation.txt").read_text()
    assert old in text
    with pytest.raises(power.BenchError):
        power.read_annotation(text.replace(old, new))


def test_no_pins_fails():
    with pytest.raises(power.BenchError, match="no pins"):
        power.read_annotation("vcd 0\nunannotated 0\n")


def test_clock_net_load_is_read():
    load = power.read_net_load((CASES / "power_net.txt").read_text(), "ck_ctl")
    assert load.total == pytest.approx(7.0115e-15)
    assert load.wire == pytest.approx(4.5737e-15)
    assert load.loads == [("clkbuf_0_ck_ctl/A", "BUFx12f_ASAP7_75t_L")]
    text = (CASES / "power_net.txt").read_text().replace("capacitance 1fF", "capacitance 1pF")
    assert power.read_net_load(text, "ck_ctl").total == pytest.approx(7.0115e-12)


def test_wire_range_of_a_parasitics_file_is_read():
    text = (CASES / "power_net.txt").read_text().replace("Wire capacitance: 4.5737", "Wire capacitance: 2.2884-4.5737")
    assert power.read_net_load(text, "ck_ctl").wire == pytest.approx(4.5737e-15)


@pytest.mark.parametrize("old, new", [
    ("capacitance 1fF", "capacitance 1F/m"),
    ("Net ck_ctl", "Net lead"),
    (" Total capacitance: 6.4696-7.0115", " Total capacitance: 7.0115-6.4696"),
    (" Total capacitance: 6.4696-7.0115", " Total capacitance: unknown"),
    (" Wire capacitance: 4.5737", " Wire capacitance: 9.1474"),
    (" Wire capacitance: 4.5737", ""),
    (" Number of loads: 1", " Number of loads: 2"),
    (" clkbuf_0_ck_ctl/A input (BUFx12f_ASAP7_75t_L)", " clkbuf_0_ck_ctl/A"),
])
def test_garbled_net_report_fails(old, new):
    text = (CASES / "power_net.txt").read_text()
    assert old in text
    with pytest.raises(power.BenchError):
        power.read_net_load(text.replace(old, new), "ck_ctl")


# CLOCK TREE

def test_clock_tree_is_read():
    cells, sinks = power.read_clock_tree((CASES / "power_tree.log").read_text())
    assert sinks == 16
    assert cells["clkbuf_0_ck_ctl"] == ("BUFx12f_ASAP7_75t_L", "buffer", 2)
    assert cells["clkload0"] == ("CKINVDCx5p33_ASAP7_75t_L", "inverter", 0)
    assert power.tree_summary(cells) == {
        "buffers": {"BUFx24_ASAP7_75t_L": 2, "BUFx12f_ASAP7_75t_L": 1},
        "inverters": {"INVx1_ASAP7_75t_L": 1},
        "dummy loads": {"CKINVDCx5p33_ASAP7_75t_L": 1}}


def test_tree_summary_in_either_order():
    lines = (CASES / "power_tree.log").read_text().splitlines()
    cells = [line for line in lines if line.startswith("clock tree cell ") and " count " not in line]
    others = [line for line in lines if line not in cells]
    forward = power.tree_summary(power.read_clock_tree("\n".join(others + cells))[0])
    backward = power.tree_summary(power.read_clock_tree("\n".join(others + cells[::-1]))[0])
    assert forward == backward
    assert list(forward["buffers"].items()) == list(backward["buffers"].items()) == [
        ("BUFx24_ASAP7_75t_L", 2), ("BUFx12f_ASAP7_75t_L", 1)]


@pytest.mark.parametrize("old, new", [
    ("clock tree cell count 5", "clock tree cell count 4"),
    ("clock tree cell count 5", ""),
    ("clock tree sink count 16", "clock tree sink count 0"),
    ("clkload0 CKINVDCx5p33_ASAP7_75t_L inverter 0", "clkload0 CKINVDCx5p33_ASAP7_75t_L inverter"),
    ("clkload0 CKINVDCx5p33_ASAP7_75t_L inverter 0", "clkload0 CKINVDCx5p33_ASAP7_75t_L gate 0"),
    ("clkload0 CKINVDCx5p33_ASAP7_75t_L", "clkbuf_0_ck_ctl CKINVDCx5p33_ASAP7_75t_L"),
])
def test_garbled_clock_tree_fails(old, new):
    text = (CASES / "power_tree.log").read_text()
    assert old in text
    with pytest.raises(power.BenchError):
        power.read_clock_tree(text.replace(old, new))


def test_no_clock_tree_fails():
    with pytest.raises(power.BenchError):
        power.read_clock_tree("clock tree cell count 0\nclock tree sink count 142\n")


# NETLIST AGAINST RTL

def test_equal_traces_count_their_cycles():
    text = (CASES / "power_trace.txt").read_text()
    assert power.compare_traces(text, text) == 10


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("new", ["8 TRACK 1 0 0 0 1 46 45", "8 TRACK 1 0 0 0 1 45 46"])
def test_trace_difference_names_its_cycle_in_either_order(swap, new):
    text = (CASES / "power_trace.txt").read_text()
    changed = text.replace("8 TRACK 1 0 0 0 1 45 45", new)
    assert changed != text
    first, second = (changed, text) if swap else (text, changed)
    with pytest.raises(power.BenchError, match="cycle 8"):
        power.compare_traces(first, second)


@pytest.mark.parametrize("old, new", [
    ("9 TRACK 1 0 0 0 1 44 44\n", ""),
    ("5 SEARCH 0 0 0 0 1 20 20", "6 SEARCH 0 0 0 0 1 20 20"),
    ("5 SEARCH 0 0 0 0 1 20 20", "5 SEARCH 0 0 0 0 1 20"),
])
def test_short_or_garbled_trace_fails(old, new):
    text = (CASES / "power_trace.txt").read_text()
    assert old in text
    with pytest.raises(power.BenchError):
        power.compare_traces(text.replace(old, new), text)
    with pytest.raises(power.BenchError):
        power.compare_traces(text, text.replace(old, new))


def test_empty_trace_fails():
    with pytest.raises(power.BenchError, match="empty"):
        power.compare_traces("", "")


def test_trace_fields_are_the_harness_records():
    assert power_dump.TRACE_FIELDS[0] == "index" and power_dump.TRACE_FIELDS[-2:] == ("code", "code_b")
    assert len(power_dump.TRACE_FIELDS) == len((CASES / "power_trace.txt").read_text().splitlines()[0].split())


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


def test_cell_counts():
    assert power.cell_counts((CASES / "power_netlist.v").read_text()) == {
        "DFFASRHQNx1_ASAP7_75t_R": 1, "INVx1_ASAP7_75t_R": 2, "BUFx2_ASAP7_75t_R": 1, "TIEHIx1_ASAP7_75t_R": 1}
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


def test_sdc_clocks_the_controller_cycle(tmp_path):
    assert power.sdc_period_ps() == pytest.approx(1250)
    sdc = tmp_path / "ctrl.sdc"
    sdc.write_text(power.FLOW_SDC.read_text().replace("set clk_period 1250", "set clk_period 625"))
    with pytest.raises(power.BenchError, match="625"):
        power.sdc_period_ps(sdc)


# FLOW THROUGH GLOBAL ROUTING

def fake_tools(tmp_path):
    """A make and an openroad that only write their arguments to calls.txt."""
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("make", "openroad"):
        (tools / tool).write_text(f"#!/bin/sh\necho {tool} \"$@\" >> {tmp_path / 'calls.txt'}\n")
        (tools / tool).chmod(0o755)
    return dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(tmp_path / "flow_home"))


def test_flow_stops_after_global_routing(tmp_path):
    environment = fake_tools(tmp_path)
    done = subprocess.run(["bash", str(power.FLOW_SCRIPT), "--grt", str(tmp_path / "run")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    calls = (tmp_path / "calls.txt").read_text().splitlines()
    assert len(calls) == 1
    assert calls[0].startswith("make -C ") and calls[0].endswith(" NUM_CORES=4 5_1_grt")
    assert f"DESIGN_CONFIG={power.FLOW_CONFIG}" in calls[0].split()


def test_flow_through_global_routing_takes_no_thread_count(tmp_path):
    environment = fake_tools(tmp_path)
    done = subprocess.run(["bash", str(power.FLOW_SCRIPT), "--grt", str(tmp_path / "run"), "4"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "thread count" in done.stderr
    assert not (tmp_path / "calls.txt").exists()


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho 'make: *** [5_1_grt] Error 1' > \"$2/flow.log\"\nexit 2\n")
    monkeypatch.setattr(power, "FLOW_SCRIPT", script)
    with pytest.raises(power.BenchError, match="exit 2, no 5_1_grt.odb.*Error 1"):
        power.build_layout(tmp_path / "flow")


# SCRIPTS ON A TOY LAYOUT
# A buffer clocks two flops, with tap cells, placed and globally routed on the kit's LVT cells.

@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toy")
    platform = power.flow_platform()
    libraries = power.liberty_files(platform, "LVT")
    design = folder / "toy.odb"
    environment = dict(os.environ, QDLL_PLATFORM=str(platform), QDLL_LIBS=" ".join(map(str, libraries)),
                       QDLL_NETLIST=str(CASES / "power_toy_ctrl.v"), QDLL_DESIGN=str(design))
    built = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CASES / "power_toy_layout.tcl")],
                           capture_output=True, text=True, env=environment, cwd=folder)
    assert built.returncode == 0 and design.is_file(), built.stdout[-2000:] + built.stderr[-2000:]
    return folder, platform, libraries, design


def toy_vcd(folder, platform, netlist, half):
    run = folder / f"dump_{half}"
    run.mkdir(exist_ok=True)
    models = run / "models.v"
    models.write_text(power.model_names(netlist.read_text(), "LVT"))
    sources = [CASES / "power_toy_dump.v", models] + power.cell_models(platform)
    subprocess.run(["iverilog", "-o", str(run / "toy.vvp"), f"-Pqdll_ctrl_dump.HALF={half}"] + list(map(str, sources)),
                   check=True, capture_output=True)
    subprocess.run(["vvp", "-n", str(run / "toy.vvp")], check=True, capture_output=True, cwd=run)
    return run / "qdll_ctrl.vcd"


def toy_power(toy, vcd):
    _, platform, libraries, design = toy
    script = power.power_script(libraries, design, CASES / "power_toy_ctrl.sdc", platform / "setRC.tcl", vcd)
    return power.run_openroad(vcd.parent, "power", script)


@pytest.fixture(scope="module")
def toy_netlist(toy):
    folder, _, libraries, design = toy
    netlist = folder / "toy_grt.v"
    return netlist, power.run_openroad(folder, "export", power.export_script(libraries, design, netlist))


def test_toy_export_drops_tap_cells_and_finds_the_tree(toy_netlist):
    netlist, log = toy_netlist
    assert "physical only cells 1: TAPCELL_ASAP7_75t_L" in log
    assert "TAPCELL" not in netlist.read_text()
    assert power.cell_counts(netlist.read_text()) == {"BUFx4_ASAP7_75t_L": 1, "DFFHQNx1_ASAP7_75t_L": 2,
                                                      "INVx1_ASAP7_75t_L": 1}
    assert power.read_clock_tree(log) == ({"root_buffer": ("BUFx4_ASAP7_75t_L", "buffer", 2)}, 2)


def test_toy_power_takes_every_pin_from_the_vcd_and_its_routed_clock_net(toy, toy_netlist, tmp_path):
    report = toy_power(toy, toy_vcd(tmp_path, toy[1], toy_netlist[0], 625))

    # Ports 3, buffer 2, flops 3 each, inverter 2.
    assert power.read_annotation(report) == (pytest.approx(1.0), 13)
    load = power.read_net_load(report, "ck_ctl")
    assert load.loads == [("root_buffer/A", "BUFx4_ASAP7_75t_L")]
    assert 0 < load.wire < load.total
    rows = power.read_power_report(report)
    assert rows["Clock"][3] > 0 and rows["Sequential"][3] > 0


def test_toy_logic_power_follows_the_vcd(toy, toy_netlist, tmp_path):
    fast_report = toy_power(toy, toy_vcd(tmp_path, toy[1], toy_netlist[0], 625))
    slow_report = toy_power(toy, toy_vcd(tmp_path, toy[1], toy_netlist[0], 1250))
    fast, slow = power.read_power_report(fast_report), power.read_power_report(slow_report)

    # Half the toggles, half the inverter's internal and switching power.
    for column in (0, 1):
        assert slow["Combinational"][column] == pytest.approx(fast["Combinational"][column] / 2, rel=0.01)
    power.check_vcd_clock(fast_report)
    with pytest.raises(power.BenchError, match="differs"):
        power.check_vcd_clock(slow_report)


def test_toy_clock_tree_power_follows_the_sdc_clock(toy, toy_netlist, tmp_path):
    _, platform, libraries, design = toy
    vcd = toy_vcd(tmp_path, platform, toy_netlist[0], 625)
    rows = {}
    for period in (1250, 2500):
        sdc = tmp_path / f"toy_{period}.sdc"
        sdc.write_text((CASES / "power_toy_ctrl.sdc").read_text().replace("-period 1250", f"-period {period}"))
        script = power.power_script(libraries, design, sdc, platform / "setRC.tcl", vcd)
        rows[period] = power.read_power_report(power.run_openroad(vcd.parent, f"power_{period}", script))

    # OpenSTA takes the clock network's activity from the SDC's clock, whatever the VCD holds.
    for column in (0, 1):
        assert rows[2500]["Clock"][column] == pytest.approx(rows[1250]["Clock"][column] / 2, rel=0.01)


def test_toy_vcd_without_the_inverter_annotates_eleven_of_thirteen_pins(toy, toy_netlist, tmp_path):
    vcd = toy_vcd(tmp_path, toy[1], toy_netlist[0], 625)
    text = vcd.read_text()
    scope = re.search(r"\$scope module out \$end.*?\$upscope \$end\n", text, re.DOTALL)
    assert scope
    vcd.write_text(text.replace(scope.group(0), ""))
    share, pins = power.read_annotation(toy_power(toy, vcd))
    assert pins == 13
    assert share == pytest.approx(11 / 13)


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
