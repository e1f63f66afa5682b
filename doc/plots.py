import argparse
import csv
import math
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doc import datasheet  # noqa: E402
from qdll import benches, model  # noqa: E402

IMAGES = ROOT / "doc/img"
SCRIPT = "doc/plots.py"
CORNERS = datasheet.CORNERS
SIZE_LIMIT = 150_000  # bytes a picture
QUARTERS_PS = {"3.2 GHz": 312.5 / 4, "1.6 GHz": 625 / 4}
TRAJECTORY = "loop_trajectory.csv"
TRAJECTORY_COLUMNS = ["run", "input_cycle", "phase_ps"]
TRAJECTORY_RUNS = ("transistor", "model")
JITTER_BLOCKS = ("inbuf", "line", "outbuf")
JITTER_SOURCES = ("thermal", "flicker")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (6.4, 3.6)  # inches
DPI = 100


class PlotError(RuntimeError):
    pass


# SERIES FROM THE RUN

def tuning_series(run):
    """corner -> (codes, falling delays in ps) of the line bench's delay table, fine rows in place of coarse ones."""
    found = {}
    for corner in CORNERS:
        path = run.folder / "spec/line" / corner / "line_delays.csv"
        if not path.is_file():
            run.note(f"no {run.relative(path)}")
            continue
        try:
            line = model.Line.from_table(path)
        except model.ModelError as error:
            raise PlotError(str(error)) from None
        found[corner] = (line.codes, line.delays * 1e12)
    return found


def read_trajectory(path):
    """run -> (input cycles, phase in ps), each sorted by cycle."""
    columns = {name: ([], []) for name in TRAJECTORY_RUNS}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != TRAJECTORY_COLUMNS:
            raise PlotError(f"{path}: header is not {','.join(TRAJECTORY_COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            if None in row or None in row.values():
                raise PlotError(f"{path}:{number}: wrong number of fields")
            if row["run"] not in columns:
                raise PlotError(f"{path}:{number}: run {row['run']!r} is neither transistor nor model")
            try:
                cycle, phase = float(row["input_cycle"]), float(row["phase_ps"])
            except ValueError:
                raise PlotError(f"{path}:{number}: {row['input_cycle']!r}, {row['phase_ps']!r} are not numbers") from None
            if not (math.isfinite(cycle) and math.isfinite(phase)):
                raise PlotError(f"{path}:{number}: a value is not finite")
            columns[row["run"]][0].append(cycle)
            columns[row["run"]][1].append(phase)
    series = {}
    for name, (cycles, phases) in columns.items():
        if len(cycles) < 2:
            raise PlotError(f"{path}: {len(cycles)} {name} rows, two or more needed")
        order = np.argsort(cycles, kind="stable")
        series[name] = (np.asarray(cycles)[order], np.asarray(phases)[order])
    return series


def trajectory_series(run):
    """corner -> run -> (input cycles from the standby release, phase error in ps) of the loop bench."""
    found = {}
    for corner in CORNERS:
        path = run.folder / "spec/loop" / corner / TRAJECTORY
        if not path.is_file():
            run.note(f"no {run.relative(path)}")
            continue
        found[corner] = read_trajectory(path)
    return found


def jitter_series(run):
    """corner -> (block, source) -> ps rms, as the model bench prints them."""
    found = {}
    for corner in CORNERS:
        try:
            found[corner] = {(block, source): run.figure("model", corner, f"random_jitter_{block}_{source}_ps")
                             for block in JITTER_BLOCKS for source in JITTER_SOURCES}
        except datasheet.Missing as missing:
            run.note(str(missing))
    return found


def offset_series(run):
    """corner -> (offsets, ck90's shift in ps) of the loop bench's split runs, with no shift at offset 0."""
    found = {}
    for corner in CORNERS:
        try:
            shifts = {step: run.figure("loop", corner, f"offset_shift_{datasheet.offset_tag(step)}_ps")
                      for step in datasheet.OFFSET_STEPS}
        except datasheet.Missing as missing:
            run.note(str(missing))
            continue
        shifts[0] = 0.0
        steps = sorted(shifts)
        found[corner] = (np.array(steps, dtype=float), np.array([shifts[step] for step in steps]))
    return found


def end_line(offsets, shifts, at):
    """Shift at each of AT on the straight line through the shifts at the lowest and highest offsets."""
    offsets, shifts = np.asarray(offsets, dtype=float), np.asarray(shifts, dtype=float)
    low, high = int(np.argmin(offsets)), int(np.argmax(offsets))
    if offsets.shape != shifts.shape or offsets[low] == offsets[high]:
        raise PlotError("the straight line needs shifts at two different offsets")
    slope = (shifts[high] - shifts[low]) / (offsets[high] - offsets[low])
    return shifts[low] + slope * (np.asarray(at, dtype=float) - offsets[low])


# DRAWING

def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        path.unlink()
        raise PlotError(f"{path.name} came to {size} bytes, over {SIZE_LIMIT}")


def draw_tuning(series, path):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for corner, (codes, delays) in series.items():
        axes.plot(codes, delays, ".-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner.upper())
    for name, quarter in QUARTERS_PS.items():
        axes.axhline(quarter, color="grey", linestyle="--", linewidth=0.8)
        axes.annotate(f"T/4 at {name}", (0, quarter), xytext=(2, 2), textcoords="offset points", fontsize=8, color="grey")
    axes.set_xlabel("code k = 8c + f")
    axes.set_ylabel("falling-edge delay (ps)")
    axes.set_xlim(0, model.TOP)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, path)


def draw_trajectory(series, path):
    figure, panels = plt.subplots(1, len(series), figsize=SIZE, sharey=True, layout="constrained", squeeze=False)
    for axes, (corner, runs) in zip(panels[0], series.items()):
        cycles, phase = runs["transistor"]
        axes.plot(cycles, phase, ".", color=COLOURS[corner], markersize=2.5, label="transistor loop")
        cycles, phase = runs["model"]
        axes.step(cycles, phase, where="post", color="black", linewidth=0.9, label="model")
        axes.axhline(0, color="grey", linewidth=0.6)
        axes.set_title(corner.upper(), fontsize=9)
        axes.grid(alpha=0.3)
    figure.supxlabel("input cycles after the standby release", fontsize=10)
    panels[0][0].set_ylabel("ckr minus ckfb (ps)")
    panels[0][0].legend(fontsize=7)
    save(figure, path)


def draw_jitter(series, path):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    labels = [f"{block}\n{source}" for block in JITTER_BLOCKS for source in JITTER_SOURCES]
    width = 0.8 / max(len(series), 1)
    for index, (corner, parts) in enumerate(series.items()):
        positions = np.arange(len(labels)) + (index - (len(series) - 1) / 2) * width
        heights = [parts[(block, source)] for block in JITTER_BLOCKS for source in JITTER_SOURCES]
        axes.bar(positions, heights, width, color=COLOURS[corner], label=corner.upper())
    axes.set_xticks(np.arange(len(labels)), labels, fontsize=8)
    axes.set_ylabel("ps rms")
    axes.grid(axis="y", alpha=0.3)
    axes.legend()
    save(figure, path)


def draw_offset(series, path):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for corner, (offsets, shifts) in series.items():
        ends = np.array([offsets.min(), offsets.max()])
        axes.plot(ends, end_line(offsets, shifts, ends), "--", color=COLOURS[corner], linewidth=0.8)
        axes.plot(offsets, shifts, "o", color=COLOURS[corner], markersize=4, label=corner.upper())
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.set_xticks(sorted(set(datasheet.OFFSET_STEPS) | {0}))
    axes.set_xlabel("applied offset δ (fine steps)")
    axes.set_ylabel("shift of ck90 (ps)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    save(figure, path)


# PLOTS

def corner_words(corners):
    names = [corner.upper() for corner in corners]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def tuning_plot(run, path, link):
    series = tuning_series(run)
    if not series:
        raise PlotError("no line bench table in the run")
    draw_tuning(series, path)
    return (f"![Line delay against code]({link})\n\n"
            f"Line A's falling-edge delay against code at {corner_words(series)}, with T/4 at 3.2 and 1.6 GHz dashed. "
            f"Schematic, from the `line` bench's tables (`spec/line/CORNER/line_delays.csv`) in {run.label}.")


def trajectory_plot(run, path, link):
    series = trajectory_series(run)
    if not series:
        raise PlotError(f"no loop bench trajectory ({TRAJECTORY}) in the run")
    draw_trajectory(series, path)
    return (f"![Lock transient of the transistor loop and the model]({link})\n\n"
            f"Phase error at the detector, cycle by cycle, from a preset {benches.load('loop').PRESET_STEPS} fine steps "
            f"below lock through WAKE into "
            f"TRACK at 3.2 GHz, {corner_words(series)}. The dots are the transistor loop (schematic) and the line is the "
            f"model's prediction from the same start, both from the `loop` bench (`spec/loop/CORNER/{TRAJECTORY}`) "
            f"in {run.label}.")


def jitter_plot(run, path, link):
    series = jitter_series(run)
    if not series:
        raise PlotError("no model bench log with the random jitter by source in the run")
    draw_jitter(series, path)
    return (f"![Random jitter by source]({link})\n\n"
            f"Estimated random jitter at ck_out by block and noise source at the worse end of the range, "
            f"{corner_words(series)}, from `.noise` at the switching points and charge-kick sensitivities of schematic "
            f"runs (BSIM-CMG default noise), as the `model` bench prints it in {run.label}.")


def offset_plot(run, path, link):
    series = offset_series(run)
    if not series:
        raise PlotError("no loop bench log with ck90's shifts of the split runs in the run")
    draw_offset(series, path)
    return (f"![Shift of ck90 against the offset]({link})\n\n"
            f"Shift of ck90 against the applied offset at the 3.2 GHz lock code, {corner_words(series)}, from static "
            f"runs of the whole core with line A at k + δ and line B at k − δ (schematic). Each dashed line runs "
            f"through its corner's shifts at δ = ±16, and its slope is the gain figure. From the `loop` bench in "
            f"{run.label}.")


PLOTS = {"line_tuning": tuning_plot, "loop_lock": trajectory_plot, "random_jitter": jitter_plot,
         "loop_offset": offset_plot}


def make(run, images, document, names=PLOTS):
    """Caption block of every plot by name. A plot that cannot be made leaves no picture,
    so that no earlier run's picture stands under this run's name, and says why."""
    blocks = {}
    for name in names:
        path = images / f"{name}.png"
        link = pathlib.Path(os.path.relpath(path, document.parent)).as_posix()
        try:
            blocks[name] = PLOTS[name](run, path, link)
        except (PlotError, datasheet.DatasheetError) as error:
            run.note(f"{name}: {error}")
            path.unlink(missing_ok=True)
            blocks[name] = f"This plot was not made from {run.label}: {error}."
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run.")
    parser.add_argument("run", help="the run folder, for example build/signoff/qdll")
    parser.add_argument("--label", default="the last signoff run", help="the run's name in the captions")
    parser.add_argument("--images", default=str(IMAGES))
    parser.add_argument("--into", default=str(datasheet.DATASHEET))
    args = parser.parse_args(argv)

    try:
        run = datasheet.Run(ROOT / args.run, args.label)
        target = pathlib.Path(args.into)
        blocks = make(run, pathlib.Path(args.images), target)
        text = target.read_text()
        for name, body in blocks.items():
            text = datasheet.replace_block(text, f"plot {name}", SCRIPT, datasheet.run_source(run.folder, args.label), body)
        target.write_text(text)
    except datasheet.DatasheetError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for message in run.missing:
        print(f"plots: {message}", file=sys.stderr)
    return 1 if run.missing else 0


if __name__ == "__main__":
    sys.exit(main())
