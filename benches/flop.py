import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll import benches  # noqa: E402
from qdll.measure import crossings, worst  # noqa: E402
from qdll.spice import SimulationError, read_wrdata, run  # noqa: E402



detector = benches.load("detector")

# Yosys with the flow's asap7 liberty files and DONT_USE list (which drops the xp inverters)
# maps lead_fall to the kit's only flop with an asynchronous reset, clocked through INVx1
# because the kit has no negative-edge flop with a reset. SETn is tied high.
FLOP = "DFFASRHQNx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
BUFFER = "BUFx2_ASAP7_75t_R"

SOURCE_OHMS = 50
CLOCK_SINKS = 10  # inverter inputs for the other clock pins on the leaf buffer, for a 15 to 25 ps edge
CLOCK_FALL = 60e-12  # source time of the ck_ctl falling edge under test
SETTLE = 150e-12  # from the ck_ctl crossing to the decision check
STOP = CLOCK_FALL + SETTLE + 50e-12
MAX_STEP = 0.5e-12
SHUNT_OHMS = 1e10
SHARED_UNTIL = 50e-12  # the runs drive the same sources up to here, and start from one run's node voltages there
SHARED_GUARD = 4e-12

FLIP_LOW = -25e-12  # lead of the data source edge over the clock source edge
FLIP_HIGH = 5e-12
FLIP_WIDTH = 2e-15  # bracket of each copy's flip at the end of its search

# Beyond about 30 fs the delay bends below the line of the metastable point, and a fit
# from 50 to 400 fs gave a time constant a fifth low at TT. The fit therefore takes runs
# within TAU_REACH of the bracket and places the flip inside the bracket itself.
TAU_NEAR = 1e-15
TAU_REACH = 30e-15
TAU_OFFSETS = (24e-15, 10e-15, 4e-15, 1.5e-15)  # extra runs beyond the bracket, as far as a side needs them
FIT_POINTS = 4
FIT_GRID = 400
FIT_RESIDUAL = 0.3e-12  # rms, above which the delay is not taken as logarithmic

# Copy a holds Q at 0 and gives the lead side, copy b holds 1 and gives the lag side.
# The slave's held state pushes back on the master through the open transmission gate,
# so each copy has its own flip and the two are searched apart.
COPIES = (("a", 0, "lead", 1), ("b", 1, "lag", -1))
TAGS = [tag for tag, *_ in COPIES]
PROBES = ["ck_ctl"] + [f"{net}{tag}" for tag in TAGS for net in ("d", "clk", "qn", "q")]


# DECK

def flop_lines(tag):
    return [
        f"* FLOP {tag}",
        f"Xlead{tag} VSS VDD lead d{tag} {BUFFER} $ lead buffer",
        f"Xclk{tag} ck_ctl VDD VSS clk{tag} {INVERTER}",
        f"Xflop{tag} clk{tag} d{tag} qn{tag} VDD VDD VDD VSS {FLOP}",
        f"Xnext{tag} qn{tag} VDD VSS q{tag} {INVERTER}",
    ] + detector.wires(f"{net}{tag}" for net in ("d", "clk", "qn", "q"))


def held_state(tag, level, vdd):
    """Slave nodes of copy TAG holding Q at LEVEL. The master follows D and needs none."""
    nodes = {f"xflop{tag}.sh": level, f"xflop{tag}.ss": 1 - level, f"qn{tag}": 1 - level, f"q{tag}": level}
    return " ".join(f"v({node})={value * vdd:g}" for node, value in nodes.items())


def deck(setup, lead, name, start=None, stop=STOP, keep=False):
    """A run at data lead LEAD to STOP, from the node voltages of START (a shared_start
    result) where given, and writing its own at STOP where KEEP is set."""
    vdd = setup["vdd"]
    since = start["until"] if start else 0.0
    clock = detector.pwl(detector.edges_to_points(1, [CLOCK_FALL], vdd, STOP), since)
    data = detector.pwl(detector.edges_to_points(0, [CLOCK_FALL - lead], vdd, STOP), since)
    sinks = [f"sink{index}" for index in range(CLOCK_SINKS)]
    lines = [
        f"* first controller flop, {name}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        "",
        "* SUPPLY",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "",
        "* CK_CTL",
        f"Vck ck_src 0 {clock}",
        f"Rck ck_src ck_in {{{SOURCE_OHMS}*rscale}}",
        f"Xck_leaf VSS VDD ck_in ck_ctl {BUFFER} $ clock tree leaf",
    ] + [f"X{sink} ck_ctl VDD VSS {sink} {INVERTER}" for sink in sinks] + detector.wires(["ck_in", "ck_ctl"] + sinks) + [
        "",
        "* LEAD",
        f"Vlead lead_src 0 {data}",
        f"Rlead lead_src lead {{{SOURCE_OHMS}*rscale}}",
    ] + detector.wires(["lead"]) + [""]
    for tag in TAGS:
        lines += flop_lines(tag) + [""]

    # The slave latches are bistable, so the operating point needs their state given.
    # The flop's stacked nodes float between off devices, and at FF and -40 C the
    # operating point ended in NaN, so every node gets a shunt to ground. At 10 Gohm
    # it carries under 0.1 nA and holds a 1 fF node for microseconds.
    if start:
        lines += detector.held_lines(start["state"])
    else:
        lines.append(".ic " + " ".join(held_state(tag, held, vdd) for tag, held, *_ in COPIES))
    lines += [
        f".options method=trap klu rshunt={SHUNT_OHMS:g}",
        f".tran 0.1p {stop - since:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "run",
    ] + ([f"wrnodev {name}.ic"] if keep else []) + [
        f"wrdata {name}.dat " + " ".join(f"v({net})" for net in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_run(path, stop=STOP, start=None):
    """Waves of a run to STOP, joined to those of START where the run began from it."""
    since = start["until"] if start else 0.0
    time, columns = read_wrdata(path, stop=stop - since)
    if len(columns) != len(PROBES):
        raise SimulationError(f"{path}: {len(columns)} signals written, {len(PROBES)} expected")
    if not start:
        return time, dict(zip(PROBES, columns))
    before = start["time"] < since
    waves = {probe: np.concatenate([start["waves"][probe][before], column]) for probe, column in zip(PROBES, columns)}
    return np.concatenate([start["time"][before], time + since]), waves


# SHARED START
# The clock and data sources of every run stay flat up to SHARED_UNTIL, so one run
# simulates that stretch and writes its node voltages, and the others start from them.

def shared_start(setup, name="flop_start"):
    folder = setup["dir"] / name
    run(deck(setup, 0.0, name, stop=SHARED_UNTIL, keep=True), folder, name)
    time, waves = read_run(folder / f"{name}.dat", stop=SHARED_UNTIL)
    return {"until": SHARED_UNTIL, "state": detector.read_state(folder / f"{name}.ic", SHARED_UNTIL), "time": time,
            "waves": waves}


def starts_shared(lead, start):
    return start is not None and CLOCK_FALL - lead >= start["until"] + SHARED_GUARD


# FIGURES FROM WAVEFORMS

def edge_time(time, wave, fraction, edge, vdd, after=-np.inf):
    found = crossings(time, wave, fraction * vdd, edge)
    found = found[found > after]
    return found[0] if found.size else None


def evaluate(time, wave, vdd, settle=SETTLE):
    """Decision of each copy, the clock-to-output delay from ck_ctl of each copy whose QN
    moved, the ck_ctl falling edge (10 to 90%) and the data lead at the flop pins."""
    clock = edge_time(time, wave["ck_ctl"], 0.5, "fall", vdd)
    pin_clock, pin_data = edge_time(time, wave["clka"], 0.5, "rise", vdd), edge_time(time, wave["da"], 0.5, "rise", vdd)
    if clock is None or pin_clock is None or pin_data is None:
        raise SimulationError("ck_ctl did not fall, or the flop's CLK or D did not rise")
    late, early = edge_time(time, wave["ck_ctl"], 0.1, "fall", vdd), edge_time(time, wave["ck_ctl"], 0.9, "fall", vdd)
    result = {"decisions": {}, "delays": {}, "clock_edge": late - early, "pin_lead": pin_clock - pin_data}
    check = clock + settle
    if check > time[-1]:
        raise SimulationError(f"the run ends at {time[-1]:.4g} s, before the check at {check:.4g} s")
    for tag, held, *_ in COPIES:
        q, qn = wave["q" + tag], wave["qn" + tag]
        before = detector.decision(np.interp(clock, time, q), np.interp(clock, time, qn), vdd)
        if before != held:
            raise SimulationError(f"copy {tag} held {before} at the clock edge, not {held}")
        settled = detector.decision(np.interp(check, time, q), np.interp(check, time, qn), vdd)
        result["decisions"][tag] = settled
        if settled is not None and settled != held:
            moved = edge_time(time, qn, 0.5, "fall" if settled else "rise", vdd, after=clock)
            if moved is None:
                raise SimulationError(f"copy {tag} settled to {settled} with no QN edge after the clock")
            result["delays"][tag] = moved - clock
    return result


def cached_bracket(results, tag):
    """The narrowest bracket of copy TAG's flip that the runs so far give: the highest
    lead deciding 0 and the lowest deciding 1."""
    ones = [lead for lead, result in results.items() if result["decisions"][tag] == 1]
    zeros = [lead for lead, result in results.items() if result["decisions"][tag] == 0]
    if not ones or not zeros:
        raise SimulationError(f"copy {tag} has no run on one side of its flip")
    high = min(ones)
    if max(zeros) > high:
        raise SimulationError(f"copy {tag} gives 0 at {max(zeros):.4e} s above a 1 at {high:.4e} s")
    return max(zeros), high


def search_steps(width, target=FLIP_WIDTH):
    return max(0, int(np.ceil(np.log2(width / target))))


def side_points(results, tag, low, high, settled, near=TAU_NEAR, reach=TAU_REACH):
    """Leads and clock-to-output delays of copy TAG in the runs where it settled to
    SETTLED from NEAR to REACH beyond its flip bracket LOW to HIGH."""
    points = []
    for lead, result in sorted(results.items()):
        beyond = lead - high if settled else low - lead
        if result["decisions"].get(tag) == settled and tag in result["delays"] and near <= beyond <= reach:
            points.append((lead, result["delays"][tag]))
    return [lead for lead, _ in points], [delay for _, delay in points]


def flip_fit(leads, delays, low, high, grid=FIT_GRID):
    """Time constant, intercept, flip and rms residual of delay = intercept - tau * ln|lead - flip|,
    with the flip placed inside its bracket LOW to HIGH by least squares. Every lead must lie
    on one side of the bracket."""
    leads = np.asarray(leads, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if leads.size < FIT_POINTS or leads.shape != delays.shape:
        raise ValueError(f"the fit needs {FIT_POINTS} or more lead and delay pairs")
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(delays)) and low < high):
        raise ValueError("the fit needs finite leads and delays and a bracket with low below high")
    if not (np.all(leads >= high) or np.all(leads <= low)):
        raise ValueError("the leads do not lie on one side of the flip bracket")
    best = None
    for flip in np.linspace(low, high, grid + 2)[1:-1]:
        design = np.column_stack([np.ones(leads.size), -np.log(np.abs(leads - flip))])
        solution = np.linalg.lstsq(design, delays, rcond=None)[0]
        residual = float(np.sqrt(np.mean((design @ solution - delays) ** 2)))
        if best is None or residual < best[3]:
            best = (float(solution[1]), float(solution[0]), float(flip), residual)
    return best


def side_fit(leads, delays, low, high, side):
    try:
        tau, intercept, flip, residual = flip_fit(leads, delays, low, high)
    except ValueError as error:
        raise SimulationError(f"flop {side} side: {error}") from None
    if not tau > 0:
        raise SimulationError(f"flop {side} side: delay grows with the offset (tau {tau:.3g} s)")
    if residual > FIT_RESIDUAL:
        raise SimulationError(f"flop {side} side: delay is not logarithmic in the offset ({residual:.3g} s rms)")
    return tau, intercept, flip, residual


# RUNS

def flop_tau(setup):
    """Regeneration time constant of the first controller flop at its metastable point (s),
    the larger of the two sides, and the details of the fits."""
    results = {}
    count = iter(range(100))
    start = shared_start(setup)

    def simulate(lead, name=None):
        if lead not in results:
            name = name or f"flop{next(count):02d}"
            folder = setup["dir"] / name
            begin = start if starts_shared(lead, start) else None
            run(deck(setup, lead, name, begin), folder, name)
            time, wave = read_run(folder / f"{name}.dat", start=begin)
            try:
                results[lead] = evaluate(time, wave, setup["vdd"])
            except SimulationError as error:
                raise SimulationError(f"{name}: {error}") from None
        return results[lead]

    for lead, expected in ((FLIP_LOW, 0), (FLIP_HIGH, 1)):
        found = simulate(lead)["decisions"]
        if any(found[tag] != expected for tag in TAGS):
            raise SimulationError(f"flop gives {found} at a data lead of {lead:.3e} s, not {expected}")
    details = {"clock_to_q": worst({"a": results[FLIP_HIGH]["delays"]["a"], "b": results[FLIP_LOW]["delays"]["b"]})[1],
               "clock_edge": results[FLIP_HIGH]["clock_edge"], "sides": {}, "pin_leads": {}}

    for tag, held, side, sign in COPIES:
        def decide(lead, tag=tag):
            return {"decision": simulate(lead)["decisions"][tag]}

        low, high = cached_bracket(results, tag)
        try:
            low, high, _, _ = detector.flip_search(decide, low, high, search_steps(high - low))
        except SimulationError as error:
            raise SimulationError(f"flop copy {tag}: {error}") from None
        details["pin_leads"][side] = (results[low]["pin_lead"] + results[high]["pin_lead"]) / 2

        settled = 1 - held
        leads, delays = side_points(results, tag, low, high, settled)
        edge = high if settled else low
        for index, offset in enumerate(TAU_OFFSETS):
            if len(leads) >= FIT_POINTS:
                break
            lead = edge + sign * offset
            found = simulate(lead, f"flop_tau_{side}{index}")["decisions"][tag]
            if found != settled:
                raise SimulationError(f"flop copy {tag} gives {found} {offset:.3e} s beyond the bracket "
                                      f"on the {side} side, not {settled}")
            leads, delays = side_points(results, tag, low, high, settled)
        details["sides"][side] = side_fit(leads, delays, low, high, side)
    details["runs"] = len(results)
    details["worst_side"], tau = worst({side: fit[0] for side, fit in details["sides"].items()})
    return tau, details


def figures(tau, details):
    """Printed figures of a flop_tau() result."""
    found = {"flop_tau_ps": tau * 1e12}
    for side in ("lead", "lag"):
        found[f"flop_tau_{side}_ps"] = details["sides"][side][0] * 1e12
        found[f"flop_flip_{side}_ps"] = details["sides"][side][2] * 1e12
        found[f"flop_fit_rms_{side}_ps"] = details["sides"][side][3] * 1e12
        found[f"flop_flip_pin_lead_{side}_ps"] = details["pin_leads"][side] * 1e12
    found["flop_clock_to_q_ps"] = details["clock_to_q"] * 1e12
    found["flop_clock_edge_ps"] = details["clock_edge"] * 1e12
    found["flop_runs"] = details["runs"]
    return found
