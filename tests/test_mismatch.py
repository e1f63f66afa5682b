import math
import pathlib

import numpy as np
import pytest

from qdll import mismatch

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LINE = (CASES / "loop_line.sp").read_text()
CELLS = (CASES / "loop_cells.sp").read_text()


def devices(text):
    return [line.split() for line in mismatch.logical_lines(text) if line.lower().startswith("n")]


# DRAW

def test_draw_is_reproducible():
    first = mismatch.flatten(LINE, CELLS, "line", "line_x", 7, "a")
    second = mismatch.flatten(LINE, CELLS, "line", "line_x", 7, "a")
    assert first == second


def test_draw_differs_between_devices_seeds_and_copies():
    _, seven = mismatch.flatten(LINE, CELLS, "line", "line_x", 7, "a")
    _, eight = mismatch.flatten(LINE, CELLS, "line", "line_x", 8, "a")
    _, other = mismatch.flatten(LINE, CELLS, "line", "line_x", 7, "b")
    assert len(set(seven.values())) == len(seven) == 6
    assert all(seven[name] != eight[name] for name in seven)
    assert all(seven[name] != other[name] for name in seven)


def test_draw_scales_with_fins():
    # 4000 draws of 1 fin against 4000 of 4 fins: sigma 15 mV and 7.5 mV within a few percent
    one = [mismatch.offset(seed, "a", "x.nm1", 1) for seed in range(4000)]
    four = [mismatch.offset(seed, "a", "x.nm1", 4) for seed in range(4000)]
    assert np.std(one) == pytest.approx(0.015, rel=0.05)
    assert np.std(four) == pytest.approx(0.0075, rel=0.05)
    assert abs(np.mean(one)) < 3 * 0.015 / math.sqrt(4000)


def test_draw_names_the_device_not_its_order():
    assert mismatch.offset(3, "a", "Xgate.NM1", 4) == mismatch.offset(3, "a", "xgate.nm1", 4)
    assert mismatch.offset(3, "a", "xgate.nm1", 4) != mismatch.offset(3, "a", "xgate.nm2", 4)


def test_draw_bad_fins():
    with pytest.raises(mismatch.NetlistError):
        mismatch.offset(1, "a", "x.nm1", 0)
    with pytest.raises(mismatch.NetlistError):
        mismatch.offset(1, "a", "x.nm1", 2.5)


# FLATTENING

def test_flatten_connects_every_device():
    text, offsets = mismatch.flatten(LINE, CELLS, "line", "line_x", 1, "a", shift=0.03)
    rows = devices(text)
    assert [row[:6] for row in rows] == [
        ["nxgate_nm1", "mid", "in", "VDD", "VDD", "pmos_slvt"],
        ["nxgate_nm2", "mid", "en", "VDD", "VDD", "pmos_slvt"],
        ["nxgate_nm3", "mid", "in", "xgate_mid", "VSS", "nmos_slvt"],
        ["nxgate_nm4", "xgate_mid", "en", "VSS", "VSS", "nmos_slvt"],
        ["nxbuf_nm1", "out", "mid", "VDD", "VDD", "pmos_slvt"],
        ["nxbuf_nm2", "out", "mid", "VSS", "VSS", "nmos_slvt"],
    ]
    assert all(row[-1] == "delvtrand=3.000000e-02" for row in rows)
    assert "nfin=1" in rows[3]
    assert set(offsets.values()) == {0.03}
    header = mismatch.logical_lines(text)[0]
    assert header == ".subckt line_x in out en VDD VSS"
    assert "Cw_mid mid VSS {cwire*cscale}" in text


def test_flatten_offsets_follow_fins():
    text, offsets = mismatch.flatten(LINE, CELLS, "line", "line_x", 5, "b")
    assert offsets["xgate.nm4"] == pytest.approx(mismatch.offset(5, "b", "xgate.nm4", 1))
    assert offsets["xgate.nm3"] == pytest.approx(mismatch.offset(5, "b", "xgate.nm3", 4))
    assert f"delvtrand={offsets['xgate.nm4']:.6e}" in text


def test_rename_instances():
    text = mismatch.rename_instances(LINE, "pair", "pair_x", {"Xline_a": "line_x"})
    lines = mismatch.logical_lines(text)
    assert lines[0] == ".subckt pair_x in out en VDD VSS"
    assert lines[1] == "Xline_a in middle en VDD VSS line_x"
    assert lines[2] == "Xline_b middle out en VDD VSS line"


def test_flatten_and_rename_fail_on_bad_netlists():
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(LINE, CELLS, "nokit_line", "line_x", 1, "a")
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(LINE, CELLS.replace("nand2_s4", "nand9_s4"), "line", "line_x", 1, "a")
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(LINE, CELLS.replace("nfin=4", "nfin=four"), "line", "line_x", 1, "a")
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(LINE.replace("Xbuf mid out", "Xbuf mid"), CELLS, "line", "line_x", 1, "a")
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(LINE.replace(".ends line\n", ""), CELLS, "line", "line_x", 1, "a")
    with pytest.raises(mismatch.NetlistError):
        mismatch.rename_instances(LINE, "pair", "pair_x", {"Xline_c": "line_x"})


def test_rename_instances_leaves_out_removed_elements():
    text = mismatch.rename_instances(LINE, "line", "line_x", {}, removed=["Xbuf", "cw_mid"])
    assert mismatch.logical_lines(text) == [".subckt line_x in out en VDD VSS", "Xgate in en mid VDD VSS nand2_s4", ".ends line_x"]
    with pytest.raises(mismatch.NetlistError):
        mismatch.rename_instances(LINE, "line", "line_x", {}, removed=["Xother"])


def test_inner_node_that_collides_fails():
    line = LINE.replace("Cw_mid mid VSS", "Cw_mid xgate_mid VSS")
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(line, CELLS, "line", "line_x", 1, "a")


# THE LINE ITSELF

def test_whole_line_flattens_with_one_offset_a_device():
    line = (ROOT / "blocks/line.sp").read_text()
    cells = (CASES / "loop_line_cells.sp").read_text()
    text, offsets = mismatch.flatten(line, cells, "line", "line_seed1_a", 1, "a")
    blocks = mismatch.subcircuits(line)
    library = mismatch.subcircuits(cells)
    expected = sum(len(library[row.split()[-1].lower()][1]) for row in blocks["line"][1] if row[0] in "Xx")
    assert len(offsets) == mismatch.device_count(text) == expected
    assert all("delvtrand=" in row[-1] for row in devices(text))
    # the chains have six fins, so each draw is scaled by its own fin count
    fins = {row[0][1:].replace("_", ".", 1): int(row[-2].split("=")[1]) for row in devices(text)}
    assert {4, 6} <= set(fins.values())
    scaled = [value * math.sqrt(fins[device]) for device, value in offsets.items()]
    assert np.std(scaled) == pytest.approx(mismatch.SIGMA_ONE_FIN, rel=0.1)


# FOLDING

FAN = (CASES / "fold_block.sp").read_text()
FAN_SETS = ([[f"Xshut{index}", f"Cw_shut{index}"] for index in range(3)],
            [["Xopen_e", "Xend_e", "Cw_open_e"], ["Xopen_o", "Xend_o", "Cw_open_o"]])


def test_fold_copies_known_answer():
    text = mismatch.fold_copies(FAN, CELLS, "fan", "fan_folded", FAN_SETS)
    lines = mismatch.logical_lines(text)
    assert lines[0] == ".subckt fan_folded in out VDD VSS" and lines[-1] == ".ends fan_folded"
    rows = {row[0]: row for row in devices(text)}
    # 4 + 4 + 2 + 2 devices: one closed gate, one path, and the block's own inverter
    assert len(rows) == 12
    assert rows["nxshut0_nm1"][1:] == ["shut0", "in", "VDD", "VDD", "pmos_slvt", "l=20n", "nfin=4", "m=3"]
    assert rows["nxshut0_nm4"][1:5] == ["xshut0_mid", "VSS", "VSS", "VSS"] and rows["nxshut0_nm4"][-1] == "m=3"
    assert rows["nxopen_e_nm3"][-1] == "m=2" and rows["nxend_e_nm1"][1:3] == ["end_e", "open_e"] and rows["nxend_e_nm1"][-1] == "m=2"
    assert rows["nxout_nm1"][-1] == "nfin=4"
    assert "Cw_shut0 shut0 VSS {3*cwire*cscale}" in lines
    assert "Cw_open_e open_e VSS {2*cwire*cscale}" in lines
    assert not any("shut1" in line or "open_o" in line for line in lines)


def test_fold_copies_refuses_copies_that_differ():
    # a closed gate on another input
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN.replace("Xshut2 in VSS", "Xshut2 out VSS"), CELLS, "fan", "fan_folded", FAN_SETS)
    # a private net that reaches outside its copy
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN.replace("Xout in out", "Xout shut1 out"), CELLS, "fan", "fan_folded", FAN_SETS)
    # another cell, another capacitor value
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN.replace("Xend_o open_o end_o VDD VSS inv_s4", "Xend_o open_o end_o VDD VSS nand2_s4"),
                             CELLS, "fan", "fan_folded", FAN_SETS)
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN.replace("Cw_shut1 shut1 VSS {cwire*cscale}", "Cw_shut1 shut1 VSS {2*cwire*cscale}"),
                             CELLS, "fan", "fan_folded", FAN_SETS)
    # a copy that joins two nets its first copy keeps apart
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN.replace("Xend_o open_o end_o", "Xend_o open_o open_o"), CELLS, "fan", "fan_folded", FAN_SETS)


def test_fold_copies_refuses_multipliers_and_colliding_nodes():
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN, CELLS.replace("nfin=4\nNM2", "nfin=4 m=2\nNM2", 1), "fan", "fan_folded", FAN_SETS)
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN.replace("Xout in out", "Xout in xshut0_mid"), CELLS, "fan", "fan_folded", FAN_SETS)


def test_fold_copies_refuses_missing_or_repeated_elements():
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN, CELLS, "fan", "fan_folded", ([["Xshut0"], ["Xshut9"]],))
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN, CELLS, "fan", "fan_folded", ([["Xshut0"], ["Xshut1"]], [["Xshut1"], ["Xshut2"]]))
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN, CELLS, "fan", "fan_folded", ([["Xshut0", "Cw_shut0"], ["Xshut1"]],))
    with pytest.raises(mismatch.NetlistError):
        mismatch.fold_copies(FAN, CELLS, "nofan", "fan_folded", FAN_SETS)


def test_whole_dummy_folds_to_one_gate_a_group():
    dummy = (ROOT / "blocks/dummy.sp").read_text()
    cells = (CASES / "loop_line_cells.sp").read_text()
    sets = ([[f"Xshut{index}", f"Cw_shut{index}"] for index in range(22)],
            [["Xopen_e", "Xchain_e", "Cw_open_e", "Cw_chain_e"], ["Xopen_o", "Xchain_o", "Cw_open_o", "Cw_chain_o"]])
    text = mismatch.fold_copies(dummy, cells, "dummy", "dummy_folded", sets)
    multipliers = [row[-1] for row in devices(text)]
    # 6 of the shut gates, 10 of the open paths, 4 of outbuf's input and 38 of the enable clock
    assert multipliers.count("m=22") == 6 and multipliers.count("m=2") == 10 and len(multipliers) == 58
