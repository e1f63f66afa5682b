import pytest

from qdll import constraints

SDC = """current_design qdll_ctrl
set clk_period 1250
create_clock -name ck_ctl -period $clk_period [get_ports ck_ctl]
set d_fall_min 14
set d_fall_max 27.5
set d_lead_min 18
  set d_lead_max 43.25
set lead_resolution 380
set_max_delay [expr {$clk_period / 2 - $lead_resolution}] -from [get_cells lead_fall*]
"""


def write(tmp_path, text):
    path = tmp_path / "qdll_ctrl.sdc"
    path.write_text(text)
    return path


# VARIABLES
def test_variable_known_answer():
    assert constraints.variable(SDC, "lead_resolution") == 380
    assert constraints.variable(SDC, "d_lead_max") == 43.25


def test_variable_is_not_taken_from_a_longer_name():
    text = "set lead_resolution_margin 20\nset lead_resolution 350\n"
    assert constraints.variable(text, "lead_resolution") == 350


@pytest.mark.parametrize("text", [
    "set clk_period 1250\n",
    "set lead_resolution 380\nset lead_resolution 400\n",
    "set lead_resolution [expr {625 - 245}]\n",
    "set lead_resolution 380ps\n",
    "set lead_resolution nan\n",
    "# set lead_resolution 380\n",
])
def test_missing_doubled_or_garbled_variable_fails(text):
    with pytest.raises(constraints.ConstraintError):
        constraints.variable(text, "lead_resolution")


# LEAD RESOLUTION
def test_lead_resolution_known_answer(tmp_path):
    assert constraints.lead_resolution_ps(write(tmp_path, SDC)) == 380


@pytest.mark.parametrize("value", ["0", "-20", "625", "700"])
def test_resolution_outside_the_half_cycle_fails(tmp_path, value):
    path = write(tmp_path, SDC.replace("set lead_resolution 380", f"set lead_resolution {value}"))
    with pytest.raises(constraints.ConstraintError):
        constraints.lead_resolution_ps(path)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(constraints.ConstraintError):
        constraints.lead_resolution_ps(tmp_path / "none.sdc")


def test_project_sdc_is_readable():
    assert 0 < constraints.lead_resolution_ps() < 625
    window = constraints.lead_window_ps()
    assert window["d_fall_min"] <= window["d_fall_max"]


# LEAD WINDOW
def test_lead_window_known_answer(tmp_path):
    assert constraints.lead_window_ps(write(tmp_path, SDC)) == {
        "d_fall_min": 14, "d_fall_max": 27.5, "d_lead_min": 18, "d_lead_max": 43.25}


@pytest.mark.parametrize("old, new", [
    ("set d_fall_max 27.5", "set d_fall_max 12"),
    ("set d_lead_min 18", "set d_lead_min -1"),
    ("set d_fall_min 14\n", ""),
])
def test_reversed_negative_or_missing_window_fails(tmp_path, old, new):
    with pytest.raises(constraints.ConstraintError):
        constraints.lead_window_ps(write(tmp_path, SDC.replace(old, new)))


# MARGIN
def test_margin_takes_the_nearer_end():
    assert constraints.margin_ps(14, 27.5, [20, 16, 25]) == pytest.approx(2.0)
    assert constraints.margin_ps(14, 27.5, [26.5, 17]) == pytest.approx(1.0)


def test_margin_is_negative_outside_either_end():
    assert constraints.margin_ps(14, 27.5, [13, 20]) == pytest.approx(-1.0)
    assert constraints.margin_ps(14, 27.5, [20, 29]) == pytest.approx(-1.5)


@pytest.mark.parametrize("measured", [[], [20, float("nan")]])
def test_margin_without_measured_delays_fails(measured):
    with pytest.raises(constraints.ConstraintError):
        constraints.margin_ps(14, 27.5, measured)
