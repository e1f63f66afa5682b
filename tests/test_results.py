import pathlib
import shutil

import pytest

from doc import results

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet_run"


def row_cells(text, name):
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if parts[0] == name:
            return parts[1:]
    raise AssertionError(f"no row {name}")


def test_statuses_keep_an_escaped_bar():
    statuses = results.read_statuses(RUN / "spec/table.md")
    assert statuses["quarter-cycle error at 3.2 GHz: |systematic| plus 3-sigma mismatch"] == "met on the schematic"
    assert statuses["div4_ratio with the temperature and supply ends crossed at each corner's process and passives"] == \
        "missed on the schematic"


def test_table_without_signoff_header_fails():
    with pytest.raises(results.ResultsError, match="not signoff's table header"):
        results.read_statuses(CASES / "datasheet_table_header.md")


def test_readme_status_is_signoffs_own():
    text = results.tables(RUN, "the case run")
    assert row_cells(text, "range_low") == ["≥ 1 coarse steps", "5.235, 3.05", "tt, ss", "met",
                                            "`line` bench, schematic, the case run"]
    assert row_cells(text, "div4_ratio_crossings")[3] == "missed"
    assert row_cells(text, "quarter_error_stretch")[3] == "stretch, gates nothing"


def test_figures_of_a_bench_log():
    found = results.figures_of(RUN / "spec/loop/tt/command.log")
    assert found["quarter_error_ps"] == "3.491"
    assert "quarter" not in found and found["locked"] == "1"


def test_run_without_table_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    (folder / "spec/table.md").unlink()
    with pytest.raises(results.ResultsError, match="table.md"):
        results.tables(folder, "copy")
