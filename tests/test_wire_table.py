import pathlib

import pytest

from doc import wire_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "wire_limits.toml"
ROWS = ["range_low", "dither", "div4_ratio", "window"]


def cells(lines):
    """(row, where) -> the table's cells of that line."""
    found = {}
    for line in lines[2:]:
        parts = [part.strip() for part in line.strip("|").split("|")]
        found[(parts[0], parts[1])] = parts
    return found


def build(*doubled):
    specs = wire_table.specs_of(LIMITS)
    base = wire_table.read_values([("CI", CASES / "wire_base.csv")])
    runs = [(path.stem, path) for path in doubled or (CASES / "wire_doubled_line.csv", CASES / "wire_doubled_rest.csv")]
    return wire_table.table(specs, base, wire_table.read_values(runs), "CI", ROWS)


# MARGINS

def test_margin_of_min_and_max_rows():
    specs = wire_table.specs_of(LIMITS)
    assert wire_table.margin(specs["range_low"], 3.05) == pytest.approx(2.05)
    assert wire_table.margin(specs["range_low"], 0.5) == pytest.approx(-0.5)
    assert wire_table.margin(specs["dither"], 6.5) == pytest.approx(1.5)
    assert wire_table.margin(specs["dither"], 9.0) == pytest.approx(-1.0)


def test_margin_takes_nearer_limit_either_side():
    spec = wire_table.specs_of(LIMITS)["window"]
    assert wire_table.margin(spec, 2.0) == pytest.approx(1.0)
    assert wire_table.margin(spec, 4.5) == pytest.approx(0.5)
    assert wire_table.margin(spec, 0.0) == pytest.approx(-1.0)
    assert wire_table.margin(spec, 6.0) == pytest.approx(-1.0)


def test_row_without_limit_fails():
    with pytest.raises(wire_table.TableError):
        wire_table.margin({"name": "loose"}, 1.0)


# TABLE

def test_min_row_change_both_directions():
    table = cells(build()[0])
    assert table[("range_low", "tt")][3:7] == ["5", "5.5", "+4.5", "+0.5"]
    assert table[("range_low", "ss")][3:7] == ["3.05", "2.05", "+1.05", "-1"]


def test_max_row_change_both_directions():
    table = cells(build()[0])
    assert table[("dither", "tt")][3:7] == ["4", "6.5", "+1.5", "-2.5"]
    assert table[("dither", "ss")][3:7] == ["3", "2", "+6", "+1"]


def test_equal_limit_row_and_crossing():
    table = cells(build()[0])
    assert table[("div4_ratio", "tt")][2:7] == ["= 4 input cycles", "4", "4", "0", "0"]
    assert table[("div4_ratio", "ss temp=125 vdd=0.665")][4:7] == ["5", "-1", "-1"]


def test_limits_and_runs_are_named():
    lines, _, _ = build()
    assert "0.15 fF (CI)" in lines[0]
    table = cells(lines)
    assert table[("range_low", "tt")][2] == "≥ 1 coarse steps"
    assert table[("dither", "tt")][2] == "≤ 8 ps"
    assert table[("range_low", "ss")][7] == "wire_doubled_line"
    assert table[("dither", "ss")][7] == "wire_doubled_rest"


def test_corners_in_order():
    lines, _, _ = build()
    order = [key for key in cells(lines)]
    assert order.index(("div4_ratio", "tt")) < order.index(("div4_ratio", "ss temp=125 vdd=0.665"))
    assert order.index(("range_low", "tt")) < order.index(("range_low", "ss"))


def test_missing_figure_prints_missing_not_zero():
    lines, missing, _ = build()
    table = cells(lines)
    assert table[("window", "ss")][3:8] == ["4.5", "missing", "n/a", "n/a", "none"]
    assert missing == [("window", "ss")]


def test_figure_outside_limit_is_listed():
    _, _, outside = build()
    assert outside == [("div4_ratio", "ss temp=125 vdd=0.665")]


def test_row_absent_from_both_files_is_missing():
    specs = dict(wire_table.specs_of(LIMITS))
    specs["ripple"] = {"name": "ripple", "max": 6.0}
    base = wire_table.read_values([("CI", CASES / "wire_base.csv")])
    lines, missing, _ = wire_table.table(specs, base, {}, "CI", ["ripple"])
    assert cells(lines)[("ripple", "every corner")][3:5] == ["missing", "missing"]
    assert missing == [("ripple", "every corner")]


def test_row_held_at_fewer_corners_leaves_others_out():
    specs = wire_table.specs_of(LIMITS)
    base = wire_table.read_values([("CI", CASES / "wire_base.csv")])
    doubled = wire_table.read_values([("rest", CASES / "wire_doubled_rest.csv")])
    lines, missing, _ = wire_table.table(specs, base, doubled, "CI", ["lock_tt"])
    assert list(cells(lines)) == [("lock_tt", "tt")]
    assert cells(lines)[("lock_tt", "tt")][3:7] == ["1", "1", "0", "0"]
    assert missing == []


def test_row_outside_configuration_fails():
    with pytest.raises(wire_table.TableError):
        wire_table.table(wire_table.specs_of(LIMITS), {}, {}, "CI", ["nokit_row"])


# BAD INPUTS

@pytest.mark.parametrize("name", ["wire_garbled.csv", "wire_nan.csv", "wire_short.csv", "wire_no_header.csv",
                                  "wire_absent.csv"])
def test_bad_values_file_fails(name):
    with pytest.raises(wire_table.TableError):
        wire_table.read_values([("bad", CASES / name)])


def test_conflicting_runs_fail():
    with pytest.raises(wire_table.TableError):
        build(CASES / "wire_doubled_line.csv", CASES / "wire_conflict.csv")


def test_missing_configuration_fails():
    with pytest.raises(wire_table.TableError):
        wire_table.specs_of(CASES / "wire_absent.toml")


def test_main_fails_on_missing_file(capsys):
    status = wire_table.main(["--base", f"CI={CASES / 'wire_base.csv'}", "--doubled", str(CASES / "wire_absent.csv"),
                              "--config", str(LIMITS), "--rows", *ROWS])
    assert status == 1
    assert "wire_absent.csv" in capsys.readouterr().err


@pytest.mark.parametrize("check, status", [(False, 0), (True, 2)])
def test_check_fails_on_missing_or_outside(check, status, capsys):
    arguments = ["--base", f"CI={CASES / 'wire_base.csv'}", "--doubled", str(CASES / "wire_doubled_line.csv"),
                 str(CASES / "wire_doubled_rest.csv"), "--config", str(LIMITS), "--rows", *ROWS]
    assert wire_table.main(arguments + ["--check"] * check) == status
    output = capsys.readouterr()
    assert "| window | ss |" in output.out
    assert "window at ss lacks a figure" in output.err
    assert "div4_ratio at ss temp=125 vdd=0.665 is outside its limit" in output.err


def test_check_passes_when_complete_and_inside(capsys):
    arguments = ["--base", f"CI={CASES / 'wire_base.csv'}", "--doubled", str(CASES / "wire_doubled_line.csv"),
                 "--config", str(LIMITS), "--rows", "range_low", "--check"]
    assert wire_table.main(arguments) == 0


# DOCUMENT

def test_into_replaces_between_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\nText above.\n\n{wire_table.BEGIN}\nold table\n{wire_table.END}\n\nText below.\n")
    status = wire_table.main(["--base", f"CI={CASES / 'wire_base.csv'}", "--doubled",
                              str(CASES / "wire_doubled_line.csv"), str(CASES / "wire_doubled_rest.csv"),
                              "--config", str(LIMITS), "--rows", *ROWS, "--into", str(document)])
    text = document.read_text()
    assert status == 0
    assert "old table" not in text
    assert "| range_low | ss | ≥ 1 coarse steps | 3.05 | 2.05 | +1.05 | -1 |" in text
    assert text.startswith("# Sheet\n\nText above.\n\n") and text.endswith(f"{wire_table.END}\n\nText below.\n")


def test_into_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("# Sheet\n")
    status = wire_table.main(["--base", f"CI={CASES / 'wire_base.csv'}", "--doubled",
                              str(CASES / "wire_doubled_line.csv"), "--config", str(LIMITS), "--rows", *ROWS,
                              "--into", str(document)])
    assert status == 1
    assert document.read_text() == "# Sheet\n"



# OFFSET TABLE

ROOT = pathlib.Path(__file__).resolve().parents[1]
OFFSET_BASE = f"CI={CASES / 'offset_wire_base.csv'}"
OFFSET_DOUBLED = [str(CASES / "offset_wire_doubled_line.csv"), str(CASES / "offset_wire_doubled_loop.csv")]


def offset_build():
    specs = wire_table.specs_of(ROOT / "sweeps/wire2.toml")
    base = wire_table.read_values([("CI", CASES / "offset_wire_base.csv")])
    doubled = wire_table.read_values([(pathlib.Path(path).stem, pathlib.Path(path)) for path in OFFSET_DOUBLED])
    return wire_table.table(specs, base, doubled, "CI", wire_table.OFFSET_ROWS)


def test_offset_rows_stand_in_the_doubled_wire_configuration():
    specs = wire_table.specs_of(ROOT / "sweeps/wire2.toml")
    assert wire_table.limit_text(specs["offset_range"]) == "≥ 16 fine steps"
    assert wire_table.limit_text(specs["offset_linearity"]) == "≤ 1 fine steps"


def test_offset_range_change_both_directions_and_outside():
    lines, _, outside = offset_build()
    table = cells(lines)
    assert table[("offset_range", "tt")][3:8] == ["24", "22", "+6", "-2", "offset_wire_doubled_line"]
    assert table[("offset_range", "ss")][3:7] == ["19", "15", "-1", "-4"]
    assert table[("offset_range", "ff")][3:7] == ["21", "23", "+7", "+2"]
    assert outside == [("offset_range", "ss")]


def test_offset_linearity_change_both_directions_and_missing():
    lines, missing, _ = offset_build()
    table = cells(lines)
    assert table[("offset_linearity", "tt")][3:8] == ["0.4", "0.5", "+0.5", "-0.1", "offset_wire_doubled_loop"]
    assert table[("offset_linearity", "ss")][3:7] == ["0.7", "0.6", "+0.4", "+0.1"]
    assert table[("offset_linearity", "ff")][3:8] == ["0.3", "missing", "n/a", "n/a", "none"]
    assert missing == [("offset_linearity", "ff")]
    assert [key[0] for key in table] == ["offset_range"] * 3 + ["offset_linearity"] * 3


def sheet_with_both_tables(tmp_path):
    document = tmp_path / "sheet.md"
    offset_begin, offset_end = wire_table.markers("wire table offset")
    document.write_text(f"# Sheet\n\n{wire_table.BEGIN}\nmain table\n{wire_table.END}\n\nBetween.\n\n"
                        f"{offset_begin}\nold offset table\n{offset_end}\n\nBelow.\n")
    return document


def test_offset_table_goes_between_its_own_markers(tmp_path):
    document = sheet_with_both_tables(tmp_path)
    status = wire_table.main(["--table", "offset", "--base", OFFSET_BASE, "--doubled", *OFFSET_DOUBLED,
                              "--into", str(document)])
    text = document.read_text()
    assert status == 0
    assert "old offset table" not in text
    assert f"{wire_table.BEGIN}\nmain table\n{wire_table.END}\n\nBetween.\n\n" in text
    assert "| offset_range | ss | ≥ 16 fine steps | 19 | 15 | -1 | -4 | cases |" in text
    assert "range_low" not in text
    assert text.endswith("<!-- wire table offset end -->\n\nBelow.\n")


def test_main_table_leaves_the_offset_table_alone(tmp_path):
    document = sheet_with_both_tables(tmp_path)
    status = wire_table.main(["--base", OFFSET_BASE, "--doubled", *OFFSET_DOUBLED, "--rows", "range_low",
                              "--into", str(document)])
    text = document.read_text()
    assert status == 0
    assert "main table" not in text and "| range_low | tt | ≥ 1 coarse steps | 5.71 | 4.9 |" in text
    assert "old offset table" in text


@pytest.mark.parametrize("text", [
    "# Sheet\n<!-- wire table: generated by doc/wire_table.py from two signoff values files; do not edit -->\nx\n"
    "<!-- wire table end -->\n",
    "<!-- wire table offset end -->\n<!-- wire table offset: generated by doc/wire_table.py from two signoff values "
    "files; do not edit -->\n",
    "<!-- wire table offset: generated by doc/wire_table.py from two signoff values files; do not edit -->\n"
    "<!-- wire table offset end -->\n<!-- wire table offset end -->\n",
])
def test_offset_table_without_one_ordered_pair_of_markers_fails(tmp_path, text, capsys):
    document = tmp_path / "sheet.md"
    document.write_text(text)
    status = wire_table.main(["--table", "offset", "--base", OFFSET_BASE, "--doubled", *OFFSET_DOUBLED,
                              "--into", str(document)])
    assert status == 1
    assert "'wire table offset' markers" in capsys.readouterr().err
    assert document.read_text() == text


def test_offset_check_fails_on_the_missing_and_the_outside(capsys):
    status = wire_table.main(["--table", "offset", "--base", OFFSET_BASE, "--doubled", *OFFSET_DOUBLED, "--check"])
    error = capsys.readouterr().err
    assert status == 2
    assert "offset_linearity at ff lacks a figure" in error
    assert "offset_range at ss is outside its limit at 0.30 fF" in error
