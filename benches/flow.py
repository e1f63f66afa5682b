import csv
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import codes, constraints, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
RESULTS = "orfs/results/asap7/qdll_ctrl/base"
REPORTS = "orfs/reports/asap7/qdll_ctrl/base"
LOGS = "orfs/logs/asap7/qdll_ctrl/base"
ELECTRICAL = ("max slew", "max capacitance", "max fanout")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
THREADS = 4


class FlowError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def only(pattern, text, what):
    """The one match of PATTERN in TEXT; none or several is a garbled report."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, 1 expected")
    return found[0]


# SIGN-OFF TIMING

def timing_figures(text):
    """Worst setup and hold slack in ps, the electrical violation counts, the set-up and hold
    slack of lead into lead_fall, and the worst slack and resolution time from lead_fall of
    one corner's OpenSTA log (flow/sta.tcl)."""
    if not re.search(r"^\s*time 1ps\s*$", text, re.MULTILINE):
        raise FlowError("the timing log does not report its time unit as 1ps")
    figures = {
        "setup_ps": float(only(rf"^worst slack max ({NUMBER})\s*$", text, "worst setup slack")),
        "hold_ps": float(only(rf"^worst slack min ({NUMBER})\s*$", text, "worst hold slack")),
    }
    for check in ELECTRICAL:
        figures[check] = int(only(rf"^{check} violation count (\d+)\s*$", text, f"{check} violations"))
    figures["lead_setup_ps"] = float(only(rf"^lead setup slack ({NUMBER})\s*$", text, "set-up slack of lead"))
    figures["lead_hold_ps"] = float(only(rf"^lead hold slack ({NUMBER})\s*$", text, "hold slack of lead"))
    figures["lead_fall_ps"] = float(only(rf"^lead_fall worst slack ({NUMBER})\s*$", text, "slack from lead_fall"))
    figures["resolution_ps"] = float(only(rf"^lead_fall resolution ({NUMBER})\s*$", text, "resolution from lead_fall"))
    return figures


def worst_slack(figures):
    return min(figures["setup_ps"], figures["hold_ps"])


# CODE ARRIVALS

LINES = ("", "_b")  # port suffix of line A and of line B
CODE_PORTS = tuple(name for line in LINES
                   for name in [f"sel_{chain}{line}[{j}]" for chain in "eo" for j in range(codes.TAPS_PER_CHAIN)]
                   + [f"wsel{line}[{i}]" for i in range(codes.SLICES)])


def code_arrivals(text):
    """Latest and earliest arrival in ps of every line code at its port, counted from the rising
    edge of ck_ctl at the controller's clock port, from one corner's OpenSTA log (flow/sta.tcl)."""
    clock = {sense: float(only(rf"^ck_ctl port arrival {sense} ({NUMBER})\s*$", text, f"{sense} arrival of ck_ctl"))
             for sense in ("max", "min")}
    found = {"max": {}, "min": {}}
    for line in text.splitlines():
        if not line.startswith("code arrival"):
            continue
        parsed = re.fullmatch(rf"code arrival (max|min) (\S+) ({NUMBER})\s*", line)
        if not parsed or parsed.group(2) not in CODE_PORTS:
            raise FlowError(f"unreadable code arrival: {line.strip()[:80]}")
        sense, port, value = parsed.groups()
        if port in found[sense]:
            raise FlowError(f"two {sense} arrivals of {port}")
        found[sense][port] = float(value)
    missing = [f"{sense} {port}" for sense in found for port in CODE_PORTS if port not in found[sense]]
    if missing:
        raise FlowError(f"no code arrival {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return {port: (found["max"][port] - clock["max"], found["min"][port] - clock["min"]) for port in CODE_PORTS}


def port_load(text):
    """Largest capacitance in fF of the routed net at the ck_ctl port, from one corner's OpenSTA log."""
    return float(only(rf"^ck_ctl port load max ({NUMBER})\s*$", text, "load of the ck_ctl port"))


def write_arrivals(path, arrivals):
    """One row a corner and port: latest and earliest arrival from ck_ctl at its port, in ps."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "port", "latest_ps", "earliest_ps"])
        for corner, ports in arrivals.items():
            for port, (latest, earliest) in ports.items():
                writer.writerow([corner, port, f"{latest:.2f}", f"{earliest:.2f}"])


def arrival_figures(folder):
    """The latest and the earliest code arrival at the slow corner, with each corner's per-port
    arrivals written to code_arrival.csv in FOLDER."""
    folder = pathlib.Path(folder)
    logs = {corner: read(folder / f"sta_{corner}.log") for corner in CORNERS}
    arrivals = {corner: code_arrivals(text) for corner, text in logs.items()}
    load = port_load(logs["slow"])
    write_arrivals(folder / "code_arrival.csv", arrivals)
    slow = arrivals["slow"].values()
    return {"code_arrival_latest_ps": max(latest for latest, _ in slow),
            "code_arrival_earliest_ps": min(earliest for _, earliest in slow),
            "ck_ctl_port_load_ff": load}


# ROUTED LAYOUT

def drc_count(text):
    """Violations in the detailed router's DRC report. Each starts on a 'violation type:'
    line and goes on in indented lines, and an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"unread line in the DRC report: {line.strip()[:80]}")
    return count


def layout_figures(text):
    """Antenna net violations and unrouted nets from flow/layout.tcl's log."""
    antenna = int(only(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna check"))
    unrouted = int(only(r"^unrouted net count (\d+)\s*$", text, "unrouted nets"))
    listed = len(re.findall(r"^unrouted net (?!count )\S+\s*$", text, re.MULTILINE))
    if listed != unrouted:
        raise FlowError(f"the layout log counts {unrouted} unrouted nets and lists {listed}")
    return {"antenna": antenna, "unrouted": unrouted}


# FLOW'S OWN REPORTS

def flow_power(text):
    """Total power in W at each corner from the power section of the flow's final report."""
    start = text.find("finish report_power")
    if start < 0:
        raise FlowError("the final report has no power section")
    section = text[start:]
    power = {}
    for corner in CORNERS:
        block = re.search(rf"^Corner: {corner}\s*$(.*?)(?=^Corner: |^====|\Z)", section, re.MULTILINE | re.DOTALL)
        if not block:
            raise FlowError(f"the power section has no corner {corner}")
        if "(Watts)" not in block.group(1):
            raise FlowError(f"the power of corner {corner} is not in watts")
        total = only(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%\s*$", block.group(1),
                     f"total power at {corner}")
        power[corner] = float(total)
    return power


def design_figures(text):
    """Cell count and areas in um2 from the flow's final metrics (JSON)."""
    keys = {"cells": "finish__design__instance__count__stdcell",
            "area_um2": "finish__design__instance__area__stdcell",
            "die_area_um2": "finish__design__die__area"}
    repeated = set()

    def pairs(items):
        found = {}
        for key, value in items:
            if key in found:
                repeated.add(key)
            found[key] = value
        return found

    try:
        metrics = json.loads(text, object_pairs_hook=pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if key in repeated or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"the metrics hold no single number {key}")
        figures[name] = value
    return figures


# FIGURES

def collect(folder, sdc=constraints.SDC):
    folder = pathlib.Path(folder)
    for product in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (folder / RESULTS / product).is_file():
            raise FlowError(f"the flow wrote no {product}")
    timing = {corner: timing_figures(read(folder / f"sta_{corner}.log")) for corner in CORNERS}
    layout = layout_figures(read(folder / "layout.log"))
    figures = {"routing_drc": drc_count(read(folder / REPORTS / "5_route_drc.rpt")),
               "antenna_nets": layout["antenna"],
               "unrouted_nets": layout["unrouted"]}
    for check in ELECTRICAL:
        figures[check.replace(" ", "_") + "_violations"] = sum(timing[corner][check] for corner in CORNERS)
    figures = {"violations": sum(figures.values()), **figures}
    for corner in CORNERS:
        figures[f"slack_{corner}_ps"] = worst_slack(timing[corner])
        figures[f"setup_slack_{corner}_ps"] = timing[corner]["setup_ps"]
        figures[f"hold_slack_{corner}_ps"] = timing[corner]["hold_ps"]
        figures[f"lead_setup_slack_{corner}_ps"] = timing[corner]["lead_setup_ps"]
        figures[f"lead_hold_slack_{corner}_ps"] = timing[corner]["lead_hold_ps"]
        figures[f"lead_fall_slack_{corner}_ps"] = timing[corner]["lead_fall_ps"]
        figures[f"lead_resolution_{corner}_ps"] = timing[corner]["resolution_ps"]
    try:
        bound = constraints.lead_resolution_ps(sdc)
    except constraints.ConstraintError as error:
        raise FlowError(str(error)) from None
    figures["lead_resolution_ps"] = timing["slow"]["resolution_ps"]
    figures["lead_resolution_bound_ps"] = bound
    figures["lead_resolution_margin_ps"] = timing["slow"]["resolution_ps"] - bound
    figures.update(design_figures(read(folder / LOGS / "6_report.json")))
    power = flow_power(read(folder / REPORTS / "6_finish.rpt"))
    figures["flow_power_uw"] = max(power.values()) * 1e6
    for corner in CORNERS:
        figures[f"flow_power_{corner}_uw"] = power[corner] * 1e6
    return figures


def cpu_minutes():
    """User and system time of this process and of every child it waited for."""
    spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in spent) / 60


def busy_cores(text):
    """Cores that other processes keep busy, from /proc/loadavg. The one-minute load average
    still counts the flow's own steps of the last minute, so the entities runnable now, less
    the one reading the file, bound it where they are fewer."""
    fields = text.split()
    if len(fields) != 5 or not re.fullmatch(r"\d+/\d+", fields[3]):
        raise FlowError(f"unreadable load: {text.strip()[:80]}")
    try:
        load = float(fields[0])
    except ValueError:
        raise FlowError(f"unreadable load average: {fields[0][:20]}") from None
    return min(load, max(0, int(fields[3].split("/")[0]) - 1))


def thread_count(busy, cores):
    """The detailed router's threads: THREADS while other benches keep the machine busy, and
    every idle core when there are more."""
    if not cores or cores < 1 or not busy >= 0:
        raise FlowError(f"no thread count from {busy} busy of {cores} cores")
    return min(cores, max(THREADS, cores - math.ceil(busy)))


def route_threads(text):
    """Threads that the detailed router's log reports."""
    return int(only(r"^\[INFO ORD-0030\] Using (\d+) thread\(s\)\.\s*$", text, "router threads"))


def run_flow(folder, threads=None):
    """Runs flow/run.sh, which takes the router's thread count from the load unless given one."""
    log = pathlib.Path(folder) / "run.log"
    command = ["bash", str(FLOW), str(folder)] + ([] if threads is None else [str(threads)])
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode:
        flow_log = pathlib.Path(folder) / "flow.log"
        tail = flow_log.read_text(errors="replace").splitlines()[-5:] if flow_log.is_file() else []
        raise FlowError(f"flow/run.sh exit {done.returncode} (see {log}): " + " | ".join(tail))


def main():
    if sys.argv[1:] == ["threads"]:
        try:
            print(thread_count(busy_cores(read("/proc/loadavg")), os.cpu_count()))
        except FlowError as error:
            print(f"flow bench: {error}", file=sys.stderr)
            return 1
        return 0
    spice.lower_priority()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow bench: not run by signoff: SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        run_flow(folder)
        figures = collect(folder)
        figures["route_threads"] = route_threads(read(pathlib.Path(folder) / LOGS / "5_2_route.log"))
        figures.update(arrival_figures(folder))
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    figures["cpu_minutes"] = cpu_minutes()
    print("flow bench: flow_power_uw is the stock flow's own estimate with its default activity at the SDC's "
          "800 MHz, the larger of its slow and fast corners, not a simulated workload")
    print("flow bench: slack and electrical figures are OpenSTA on 6_final.odb with its SPEF, one corner a "
          "session, 5% derate")
    print("flow bench: lead_resolution_ps is the time that the worst path from lead_fall leaves the first lead "
          "flop to resolve beyond its clock-to-output and the next flop's set-up, at the kit's slow corner with the "
          "5% derate; lead_resolution_bound_ps is the SDC's lead_resolution, which the model bench's MTBF uses, and "
          "lead_fall_slack is the slack against the SDC's max delay from lead_fall")
    print("flow bench: lead_setup_slack and lead_hold_slack are lead's window against lead_fall, with the clock "
          "tree's insertion delay to that flop")
    print("flow bench: code_arrival_latest_ps and code_arrival_earliest_ps are the latest max-path and the earliest "
          "min-path arrival of any line code at its port at the slow corner, counted from ck_ctl rising at its port "
          "(after the driving cell), with the 5% derate; code_arrival.csv holds every port at both corners; "
          "ck_ctl_port_load_ff is the routed net at the ck_ctl port, which the kit buffer in front of it drives")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
