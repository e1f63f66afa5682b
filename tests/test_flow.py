import pathlib
import shutil

import pytest

from qdll import benches

CASES = pathlib.Path(__file__).resolve().parent / "cases"

flow = benches.load("flow")


def case(name):
    return (CASES / name).read_text()


# SIGN-OFF TIMING
def test_setup_worse_than_hold():
    figures = flow.timing_figures(case("flow_sta_setup_worse.log"))
    assert figures == {"setup_ps": -12.5, "hold_ps": 3.2, "max slew": 1, "max capacitance": 0, "max fanout": 2,
                       "lead_setup_ps": 212.4, "lead_hold_ps": 31.05, "lead_fall_ps": 15.55, "resolution_ps": 402.75}
    assert flow.worst_slack(figures) == -12.5


def test_hold_worse_than_setup():
    figures = flow.timing_figures(case("flow_sta_hold_worse.log"))
    assert (figures["setup_ps"], figures["hold_ps"], figures["max capacitance"]) == (40.0, -7.25, 3)
    assert flow.worst_slack(figures) == -7.25


@pytest.mark.parametrize("name", ["flow_sta_ns.log", "flow_sta_no_hold.log", "flow_sta_doubled.log",
                                  "flow_sta_crashed.log", "flow_sta_no_lead_fall.log", "flow_sta_no_resolution.log",
                                  "flow_sta_no_lead_hold.log", "flow_sta_garbled_resolution.log", "flow_drc_three.rpt"])
def test_timing_log_that_cannot_be_read_fails(name):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(case(name))


# CODE ARRIVALS
def test_code_arrivals_count_from_the_clock_at_its_port():
    arrivals = flow.code_arrivals(case("flow_sta_arrivals.log"))
    assert list(arrivals) == list(flow.CODE_PORTS) and len(arrivals) == 64
    assert arrivals["sel_e[0]"] == pytest.approx((216.5, 159.0))
    assert arrivals["wsel[7]"] == pytest.approx((193.75, 149.25))
    assert arrivals["sel_o[3]"] == pytest.approx((189.75, 162.75))
    assert arrivals["sel_o_b[3]"] == pytest.approx((226.0, 164.75))
    assert arrivals["wsel_b[7]"] == pytest.approx((191.75, 139.0))


def test_code_ports_of_both_lines():
    assert flow.CODE_PORTS[:2] == ("sel_e[0]", "sel_e[1]") and flow.CODE_PORTS[31] == "wsel[7]"
    assert flow.CODE_PORTS[32:34] == ("sel_e_b[0]", "sel_e_b[1]") and flow.CODE_PORTS[-1] == "wsel_b[7]"
    assert len(set(flow.CODE_PORTS)) == 64


def test_code_arrivals_with_min_lines_first():
    arrivals = flow.code_arrivals(case("flow_sta_arrivals_reversed.log"))
    assert arrivals["wsel[7]"] == pytest.approx((225.0, 160.25))
    assert arrivals["sel_e[0]"] == pytest.approx((195.0, 138.0))
    assert arrivals["wsel_b[7]"] == pytest.approx((223.0, 162.25))


@pytest.mark.parametrize("name", ["flow_sta_arrivals_garbled.log", "flow_sta_arrivals_no_port.log",
                                  "flow_sta_arrivals_no_port_b.log",
                                  "flow_sta_arrivals_no_clock.log", "flow_sta_arrivals_twice.log",
                                  "flow_sta_arrivals_unknown_port.log", "flow_sta_setup_worse.log"])
def test_arrival_log_that_cannot_be_read_fails(name):
    with pytest.raises(flow.FlowError):
        flow.code_arrivals(case(name))


@pytest.mark.parametrize("slow, fast, latest, earliest", [
    ("flow_sta_arrivals.log", "flow_sta_arrivals_reversed.log", 226.0, 139.0),
    ("flow_sta_arrivals_reversed.log", "flow_sta_arrivals.log", 225.0, 138.0)])
def test_arrival_figures_take_the_slow_corner_in_either_order(tmp_path, slow, fast, latest, earliest):
    shutil.copy(CASES / slow, tmp_path / "sta_slow.log")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.log")
    figures = flow.arrival_figures(tmp_path)
    assert figures["ck_ctl_port_load_ff"] == (3.25 if slow == "flow_sta_arrivals.log" else 5.10)
    assert figures["code_arrival_latest_ps"] == pytest.approx(latest)
    assert figures["code_arrival_earliest_ps"] == pytest.approx(earliest)
    rows = (tmp_path / "code_arrival.csv").read_text().splitlines()
    assert rows[0] == "corner,port,latest_ps,earliest_ps" and len(rows) == 1 + 2 * 64
    assert rows[1].startswith("slow,sel_e[0],") and rows[65].startswith("fast,sel_e[0],")
    assert rows[33].startswith("slow,sel_e_b[0],")


def test_port_load_known_answer_and_missing():
    assert flow.port_load(case("flow_sta_arrivals_reversed.log")) == 5.10
    with pytest.raises(flow.FlowError):
        flow.port_load(case("flow_sta_arrivals_no_load.log"))


@pytest.mark.parametrize("missing", ["sta_slow.log", "sta_fast.log"])
def test_arrival_figures_without_a_log_fail(tmp_path, missing):
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_sta_arrivals.log", tmp_path / f"sta_{corner}.log")
    (tmp_path / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.arrival_figures(tmp_path)


# ROUTED LAYOUT
def test_clean_route_has_no_drc():
    assert flow.drc_count(case("flow_drc_clean.rpt")) == 0


def test_drc_violations_are_counted():
    assert flow.drc_count(case("flow_drc_three.rpt")) == 3


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_layout.log"])
def test_drc_report_with_unread_lines_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_count(case(name))


def test_antenna_and_unrouted_nets():
    assert flow.layout_figures(case("flow_layout.log")) == {"antenna": 2, "unrouted": 2}


@pytest.mark.parametrize("name", ["flow_layout_mismatch.log", "flow_layout_no_antenna.log", "flow_sta_setup_worse.log"])
def test_layout_log_that_cannot_be_read_fails(name):
    with pytest.raises(flow.FlowError):
        flow.layout_figures(case(name))


# FLOW'S OWN REPORTS
def test_power_of_each_corner_when_fast_is_higher():
    assert flow.flow_power(case("flow_finish_fast_higher.rpt")) == {"slow": 8.5e-4, "fast": 1.3e-3}


def test_power_of_each_corner_when_slow_is_higher():
    assert flow.flow_power(case("flow_finish_slow_higher.rpt")) == {"slow": 2.25e-3, "fast": 1.3e-3}


@pytest.mark.parametrize("name", ["flow_finish_no_fast.rpt", "flow_finish_garbled.rpt", "flow_finish_milliwatts.rpt",
                                  "flow_finish_no_power.rpt"])
def test_power_report_that_cannot_be_read_fails(name):
    with pytest.raises(flow.FlowError):
        flow.flow_power(case(name))


def test_cells_and_areas_from_metrics_with_repeated_power_keys():
    assert flow.design_figures(case("flow_metrics.json")) == {"cells": 2049, "area_um2": 230.518,
                                                              "die_area_um2": 503.015}


@pytest.mark.parametrize("name", ["flow_metrics_repeated.json", "flow_metrics_missing.json", "flow_metrics_text.json",
                                  "flow_metrics_truncated.json"])
def test_metrics_that_cannot_be_read_fail(name):
    with pytest.raises(flow.FlowError):
        flow.design_figures(case(name))


# WHOLE RUN FOLDER
SDC = "set clk_period 1250\nset lead_resolution 380\n"


def sdc(tmp_path, text=SDC):
    path = tmp_path / "qdll_ctrl.sdc"
    path.write_text(text)
    return path


def run_folder(tmp_path, slow="flow_sta_setup_worse.log", fast="flow_sta_hold_worse.log",
               power="flow_finish_slow_higher.rpt"):
    results, reports, logs = (tmp_path / part for part in (flow.RESULTS, flow.REPORTS, flow.LOGS))
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    for product in ("6_final.odb", "6_final.gds", "6_final.spef"):
        (results / product).write_text("")
    shutil.copy(CASES / slow, tmp_path / "sta_slow.log")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.log")
    shutil.copy(CASES / "flow_layout.log", tmp_path / "layout.log")
    shutil.copy(CASES / "flow_drc_three.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / power, reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    return tmp_path


def test_run_folder_figures(tmp_path):
    figures = flow.collect(run_folder(tmp_path), sdc(tmp_path))
    assert figures["violations"] == 3 + 2 + 2 + 1 + 3 + 2
    assert (figures["routing_drc"], figures["antenna_nets"], figures["unrouted_nets"]) == (3, 2, 2)
    assert (figures["max_slew_violations"], figures["max_capacitance_violations"],
            figures["max_fanout_violations"]) == (1, 3, 2)
    assert (figures["slack_slow_ps"], figures["slack_fast_ps"]) == (-12.5, -7.25)
    assert figures["flow_power_uw"] == pytest.approx(2250)
    assert figures["cells"] == 2049
    assert (figures["lead_resolution_ps"], figures["lead_resolution_bound_ps"]) == (402.75, 380)
    assert figures["lead_resolution_margin_ps"] == pytest.approx(22.75)


def test_corners_are_not_swapped(tmp_path):
    figures = flow.collect(run_folder(tmp_path, slow="flow_sta_hold_worse.log", fast="flow_sta_setup_worse.log",
                                      power="flow_finish_fast_higher.rpt"), sdc(tmp_path))
    assert (figures["slack_slow_ps"], figures["slack_fast_ps"]) == (-7.25, -12.5)
    assert (figures["setup_slack_slow_ps"], figures["hold_slack_fast_ps"]) == (40.0, 3.2)
    assert (figures["lead_fall_slack_slow_ps"], figures["lead_fall_slack_fast_ps"]) == (297.85, 15.55)
    assert figures["flow_power_uw"] == pytest.approx(1300)
    assert figures["flow_power_slow_uw"] == pytest.approx(850)
    assert (figures["lead_setup_slack_slow_ps"], figures["lead_hold_slack_slow_ps"]) == (180.0, -3.5)
    assert (figures["lead_setup_slack_fast_ps"], figures["lead_hold_slack_fast_ps"]) == (212.4, 31.05)
    assert (figures["lead_resolution_slow_ps"], figures["lead_resolution_fast_ps"]) == (455.1, 402.75)
    assert figures["lead_resolution_ps"] == 455.1
    assert figures["lead_resolution_margin_ps"] == pytest.approx(75.1)


@pytest.mark.parametrize("text", [None, "set clk_period 1250\n", "set clk_period 1250\nset lead_resolution 700\n"])
def test_run_folder_without_a_readable_bound_fails(tmp_path, text):
    folder = run_folder(tmp_path)
    path = tmp_path / "none.sdc" if text is None else sdc(tmp_path, text)
    with pytest.raises(flow.FlowError):
        flow.collect(folder, path)


@pytest.mark.parametrize("missing", ["sta_fast.log", "layout.log", f"{flow.REPORTS}/5_route_drc.rpt",
                                     f"{flow.RESULTS}/6_final.gds", f"{flow.LOGS}/6_report.json"])
def test_run_folder_with_a_missing_report_fails(tmp_path, missing):
    folder = run_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.collect(folder, sdc(tmp_path))


# THREADS
@pytest.mark.parametrize("busy, cores, threads", [(0.0, 8, 8), (2.3, 8, 5), (3.0, 8, 5), (6.9, 8, 4), (11.0, 8, 4),
                                                  (0.0, 2, 2), (0.0, 16, 16)])
def test_threads_from_the_busy_cores(busy, cores, threads):
    assert flow.thread_count(busy, cores) == threads


@pytest.mark.parametrize("busy, cores", [(-1.0, 8), (float("nan"), 8), (1.0, 0), (1.0, None)])
def test_threads_from_a_garbled_load_fail(busy, cores):
    with pytest.raises(flow.FlowError):
        flow.thread_count(busy, cores)


@pytest.mark.parametrize("text, busy", [("5.70 4.75 4.89 3/812 4411\n", 2), ("2.25 3.40 4.10 7/790 4410\n", 2.25),
                                        ("0.00 0.01 0.05 1/300 17\n", 0)])
def test_busy_cores_take_the_lower_of_the_load_and_the_runnable(text, busy):
    assert flow.busy_cores(text) == busy


@pytest.mark.parametrize("text", ["", "5.70 4.75 4.89\n", "high 4.75 4.89 3/812 4411\n", "5.70 4.75 4.89 3 4411\n"])
def test_garbled_load_file_fails(text):
    with pytest.raises(flow.FlowError):
        flow.busy_cores(text)


def test_threads_printed_for_the_flow_script(tmp_path, monkeypatch, capsys):
    load = tmp_path / "loadavg"
    load.write_text("6.10 5.00 4.00 3/700 1234\n")
    real_read = flow.read
    monkeypatch.setattr(flow, "read", lambda path: real_read(load if str(path) == "/proc/loadavg" else path))
    monkeypatch.setattr(flow.sys, "argv", ["flow.py", "threads"])
    monkeypatch.setattr(flow.os, "cpu_count", lambda: 8)
    assert flow.main() == 0
    assert capsys.readouterr().out == "6\n"


def test_router_threads_from_its_log():
    assert flow.route_threads(case("flow_route_threads.log")) == 6


@pytest.mark.parametrize("name", ["flow_layout.log", "flow_route_threads_twice.log"])
def test_router_log_without_one_thread_count_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_threads(case(name))


def test_flow_script_gets_the_thread_count(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo \"$2\" > \"$1/threads\"\n")
    monkeypatch.setattr(flow, "FLOW", script)
    flow.run_flow(tmp_path, 6)
    assert (tmp_path / "threads").read_text() == "6\n"


@pytest.mark.parametrize("threads", ["0", "four", "-2", "4.5"])
def test_flow_script_refuses_a_garbled_thread_count(tmp_path, threads):
    with pytest.raises(flow.FlowError, match="exit 2"):
        flow.run_flow(tmp_path, threads)
    assert not (tmp_path / "orfs").exists()


def test_failed_flow_script_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo 'routing stopped' > \"$1/flow.log\"\nexit 2\n")
    monkeypatch.setattr(flow, "FLOW", script)
    with pytest.raises(flow.FlowError, match="exit 2"):
        flow.run_flow(tmp_path)
