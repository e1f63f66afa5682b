"""Figures fixed by the controller's timing constraints, read from its SDC."""

import math
import pathlib
import re

SDC = pathlib.Path(__file__).resolve().parent.parent / "flow/qdll_ctrl.sdc"
WINDOW = ("d_fall_min", "d_fall_max", "d_lead_min", "d_lead_max")


class ConstraintError(ValueError):
    pass


def read(path=SDC):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ConstraintError(f"no SDC {path}")
    return path.read_text(errors="replace")


def variable(text, name):
    """The number that TEXT sets NAME to, on a 'set NAME VALUE' line of its own. None, a
    second such line or a value that is not a plain number is a garbled SDC."""
    found = re.findall(rf"^[ \t]*set[ \t]+{re.escape(name)}[ \t]+(\S+)[ \t]*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ConstraintError(f"the SDC sets {name} on {len(found)} lines, 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ConstraintError(f"the SDC sets {name} to {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ConstraintError(f"the SDC sets {name} to {found[0]!r}, not a finite number")
    return value


def lead_resolution_ps(path=SDC):
    """Resolution time in ps that the SDC leaves the first lead flop beyond its clock-to-output
    and the next flop's set-up, which must lie inside half a controller cycle."""
    text = read(path)
    period = variable(text, "clk_period")
    resolution = variable(text, "lead_resolution")
    if not 0 < resolution < period / 2:
        raise ConstraintError(f"lead_resolution {resolution:g} ps is not inside half of the {period:g} ps clock")
    return resolution


def lead_window_ps(path=SDC):
    """The delays in ps behind lead's input window: d_fall (ck0 falling to ck_ctl falling) and
    d_lead (ck0 rising to lead), each with its smallest and largest value."""
    text = read(path)
    window = {name: variable(text, name) for name in WINDOW}
    for delay in ("d_fall", "d_lead"):
        low, high = window[f"{delay}_min"], window[f"{delay}_max"]
        if not 0 < low <= high:
            raise ConstraintError(f"{delay} runs from {low:g} to {high:g} ps, not a positive range")
    return window


def margin_ps(low, high, measured):
    """How far the measured delays sit inside LOW to HIGH at the nearer end, negative where
    one lies outside."""
    values = [float(value) for value in measured]
    if not values or not all(math.isfinite(value) for value in values):
        raise ConstraintError(f"no finite measured delays in {measured!r}")
    return min(min(values) - low, high - max(values))
