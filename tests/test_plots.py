import pathlib
import shutil

import numpy as np
import pytest

from doc import datasheet, plots

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parents[1]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def build_run(tmp_path, corners=("ff", "tt", "ss"), trajectories=("tt",), offsets=("ss", "ff", "tt")):
    """A run folder from the case files: the committed line tables, a loop trajectory, the case model logs and
    the offset case's loop logs. The corners are laid down out of order on purpose."""
    folder = tmp_path / "run"
    for corner in corners:
        (folder / "spec/line" / corner).mkdir(parents=True)
        shutil.copy(CASES / f"line_table_{corner}.csv", folder / "spec/line" / corner / "line_delays.csv")
    for corner in trajectories:
        (folder / "spec/loop" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_trajectory_tt.csv", folder / "spec/loop" / corner / plots.TRAJECTORY)
    for corner in offsets:
        (folder / "spec/loop" / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "offset_run/spec/loop" / corner / "command.log", folder / "spec/loop" / corner)
    shutil.copytree(CASES / "datasheet_run/spec/model", folder / "spec/model")
    return datasheet.Run(folder, "the plot case")


def document(tmp_path):
    target = tmp_path / "doc/datasheet.md"
    target.parent.mkdir()
    shutil.copy(ROOT / "doc/datasheet.md", target)
    return target


# SERIES

def test_tuning_series_in_corner_order_with_fine_rows_in_place(tmp_path):
    run = build_run(tmp_path)
    series = plots.tuning_series(run)
    assert list(series) == ["tt", "ss", "ff"]
    codes, delays = series["tt"]
    assert codes[0] == 0 and codes[-1] == 184
    assert delays[0] == pytest.approx(26.313)
    assert delays[list(codes).index(40)] == pytest.approx(71.593)  # the fine run's row, not the coarse 71.594
    assert delays[list(codes).index(41)] == pytest.approx(72.866)
    assert series["ss"][1][-1] == pytest.approx(325.35, abs=0.01)
    assert run.missing == []


def test_tuning_series_lists_a_missing_corner(tmp_path):
    run = build_run(tmp_path, corners=("tt", "ss"))
    assert list(plots.tuning_series(run)) == ["tt", "ss"]
    assert run.missing == ["no spec/line/ff/line_delays.csv"]


def test_garbled_line_table_fails(tmp_path):
    run = build_run(tmp_path)
    shutil.copy(CASES / "model_line_garbled.csv", run.folder / "spec/line/ss/line_delays.csv")
    with pytest.raises(plots.PlotError):
        plots.tuning_series(run)


def test_trajectory_rows_are_sorted_whatever_their_order():
    series = plots.read_trajectory(CASES / "plots_trajectory_unsorted.csv")
    assert list(series["transistor"][0]) == [1.0, 2.0] and list(series["transistor"][1]) == [19.2, 19.5]
    assert list(series["model"][0]) == [5.0, 9.0] and list(series["model"][1]) == [19.2, 16.8]


def test_trajectory_of_the_case():
    series = plots.read_trajectory(CASES / "plots_trajectory_tt.csv")
    cycles, phase = series["transistor"]
    assert cycles.size == 96 and cycles[0] == 1 and phase[0] == pytest.approx(19.2)
    cycles, phase = series["model"]
    assert cycles.size == 24 and np.all(np.diff(cycles) == 4)


@pytest.mark.parametrize("name, message", [
    ("plots_trajectory_garbled.csv", ":3: '2.000', 'fast' are not numbers"),
    ("plots_trajectory_header.csv", "header is not run,input_cycle,phase_ps"),
])
def test_garbled_trajectory_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_trajectory(CASES / name)


def test_trajectory_without_model_rows_fails():
    with pytest.raises(plots.PlotError, match="0 model rows"):
        plots.read_trajectory(CASES / "plots_trajectory_no_model.csv")


def test_jitter_series_by_block_and_source(tmp_path):
    run = build_run(tmp_path)
    series = plots.jitter_series(run)
    assert list(series) == ["tt", "ss"]
    assert series["tt"][("line", "thermal")] == pytest.approx(0.15)
    assert series["ss"][("line", "thermal")] == pytest.approx(0.30)
    assert series["tt"][("outbuf", "flicker")] == pytest.approx(0.01)
    assert run.missing == ["no spec/model/ff/command.log"]


def test_offset_series_in_corner_order_with_zero_at_no_offset(tmp_path):
    run = build_run(tmp_path)
    series = plots.offset_series(run)
    assert list(series) == ["tt", "ss", "ff"]
    offsets, shifts = series["tt"]
    assert list(offsets) == [-16, -8, 0, 8, 16]
    assert list(shifts) == pytest.approx([-18.4, -9.1, 0.0, 9.3, 18.0])
    assert list(series["ss"][1]) == pytest.approx([-25.6, -13.2, 0.0, 12.4, 24.8])
    assert run.missing == []


def test_offset_series_lists_a_corner_without_its_shifts(tmp_path):
    run = build_run(tmp_path, offsets=("tt", "ff"))
    log = run.folder / "spec/loop/ff/command.log"
    log.write_text(log.read_text().replace("offset_shift_m8_ps = -7.00\n", ""))
    assert list(plots.offset_series(run)) == ["tt"]
    assert run.missing == ["no spec/loop/ss/command.log", "spec/loop/ff/command.log prints no offset_shift_m8_ps"]


def test_garbled_shift_fails(tmp_path):
    run = build_run(tmp_path)
    log = run.folder / "spec/loop/ss/command.log"
    log.write_text(log.read_text().replace("offset_shift_p16_ps = 24.80", "offset_shift_p16_ps = 24,80"))
    with pytest.raises(datasheet.DatasheetError, match="'24,80' is not a number"):
        plots.offset_series(run)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 2, 0, 3, 1]])
def test_end_line_runs_through_the_outermost_shifts_in_any_order(order):
    offsets = np.array([-16.0, -8.0, 0.0, 8.0, 16.0])[order]
    shifts = np.array([-20.0, -9.0, 0.0, 9.5, 12.0])[order]
    # Slope 32/32 = 1 ps a step through (-16, -20): -4 ps at 0, +4 ps at 8.
    assert list(plots.end_line(offsets, shifts, [-16, -8, 0, 8, 16])) == pytest.approx([-20, -12, -4, 4, 12])


def test_end_line_needs_two_offsets():
    with pytest.raises(plots.PlotError):
        plots.end_line([8.0, 8.0], [1.0, 2.0], [0.0])
    with pytest.raises(plots.PlotError):
        plots.end_line([-16.0, 16.0], [1.0], [0.0])


# PICTURES AND CAPTIONS

def test_every_plot_is_a_small_png_with_a_caption_naming_its_run(tmp_path):
    run = build_run(tmp_path, trajectories=("tt", "ss", "ff"))
    target = document(tmp_path)
    images = target.parent / "img"
    blocks = plots.make(run, images, target)
    for name in plots.PLOTS:
        path = images / f"{name}.png"
        assert path.read_bytes()[:8] == PNG_SIGNATURE
        assert path.stat().st_size < plots.SIZE_LIMIT
        assert f"](img/{name}.png)" in blocks[name]
        assert "the plot case" in blocks[name]
    assert "at TT, SS and FF" in blocks["line_tuning"] and "Schematic" in blocks["line_tuning"]
    assert "TT, SS and FF" in blocks["loop_lock"] and "model's prediction" in blocks["loop_lock"]
    assert "TT and SS" in blocks["random_jitter"] and "BSIM-CMG default noise" in blocks["random_jitter"]
    assert "TT, SS and FF" in blocks["loop_offset"] and "(schematic)" in blocks["loop_offset"]
    assert "slope is the gain figure" in blocks["loop_offset"]
    assert run.missing == ["no spec/model/ff/command.log"]


def test_plot_without_input_leaves_no_picture_and_says_why(tmp_path):
    run = build_run(tmp_path, trajectories=())
    target = document(tmp_path)
    images = target.parent / "img"
    images.mkdir()
    (images / "loop_lock.png").write_bytes(PNG_SIGNATURE)  # an earlier run's picture
    blocks = plots.make(run, images, target, names=["loop_lock"])
    assert not (images / "loop_lock.png").exists()
    assert blocks["loop_lock"] == ("This plot was not made from the plot case: no loop bench trajectory "
                                   "(loop_trajectory.csv) in the run.")
    assert "no spec/loop/tt/loop_trajectory.csv" in run.missing


def test_offset_plot_without_shifts_leaves_no_picture(tmp_path):
    run = build_run(tmp_path, offsets=())
    target = document(tmp_path)
    blocks = plots.make(run, target.parent / "img", target, names=["loop_offset"])
    assert not (target.parent / "img/loop_offset.png").exists()
    assert blocks["loop_offset"] == ("This plot was not made from the plot case: no loop bench log with ck90's "
                                     "shifts of the split runs in the run.")
    assert run.missing[-1] == "loop_offset: no loop bench log with ck90's shifts of the split runs in the run"


def test_picture_over_the_size_limit_fails(tmp_path, monkeypatch):
    run = build_run(tmp_path)
    target = document(tmp_path)
    monkeypatch.setattr(plots, "SIZE_LIMIT", 1000)
    blocks = plots.make(run, target.parent / "img", target, names=["line_tuning"])
    assert not (target.parent / "img/line_tuning.png").exists()
    assert "over 1000" in blocks["line_tuning"]


def test_main_writes_captions_into_the_datasheet_and_fails_on_what_is_missing(tmp_path, capsys):
    run = build_run(tmp_path)
    target = document(tmp_path)
    before = target.read_text()
    status = plots.main([str(run.folder), "--label", "the plot case", "--images", str(target.parent / "img"),
                         "--into", str(target)])
    after = target.read_text()
    assert status == 1
    assert "plots: no spec/loop/ss/loop_trajectory.csv" in capsys.readouterr().err
    assert "<!-- plot line_tuning: generated by doc/plots.py from run, the plot case; do not edit -->" in after
    assert "![Line delay against code](img/line_tuning.png)" in after
    assert "<!-- plot loop_offset: generated by doc/plots.py from run, the plot case; do not edit -->" in after
    assert "![Shift of ck90 against the offset](img/loop_offset.png)" in after
    assert after.split("## Margins with doubled wire loads")[1] == before.split("## Margins with doubled wire loads")[1]
