import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from qdll.measure import crossings  # noqa: E402
from qdll.mtbf import MtbfError, pair_tau  # noqa: E402
from qdll.spice import SimulationError, read_wrdata, run  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAST_PERIOD = 312.5e-12
CLOCK_EDGE = 20e-12
SOURCE_OHMS = 50
MAX_STEP = 0.2e-12

PRESET_FALL = 30e-12            # the clock source starts high and falls here
FIRST_EDGE = 150e-12            # source time of the first detector clock edge
CLEAN = 0.1                     # share of vdd a settled output may sit off its rail
SHARED_UNTIL = (420e-12, 445e-12)  # ahead of the window runs' test data edges, and of the search runs'
SHARED_GUARD = 5e-12            # a run starts from the latest shared time this far ahead of its test data edge
SHARED_STEP = 1e-12             # largest time step up to the first shared time, where no figure is read


# FIGURES FROM WAVEFORMS

def decision(q, qb, vdd):
    """1 or 0 for a clean full-swing output pair, None otherwise."""
    high, low = (1 - CLEAN) * vdd, CLEAN * vdd
    if q > high and qb < low:
        return 1
    if q < low and qb > high:
        return 0
    return None


def regeneration_tau(offsets, delays):
    """Time constant from resolution delay against the log of the input offset."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.size < 3 or offsets.shape != delays.shape:
        raise ValueError("regeneration_tau needs three or more offset and delay pairs")
    if np.any(offsets <= 0) or not np.all(np.isfinite(delays)):
        raise ValueError("regeneration_tau needs positive offsets and finite delays")
    slope = np.polyfit(np.log(offsets), delays, 1)[0]
    return -slope


def regeneration_fit(offsets, delays):
    """Time constant and intercept of resolution delay = intercept - tau * ln(offset)."""
    tau = regeneration_tau(offsets, delays)
    intercept = float(np.mean(np.asarray(delays, dtype=float) + tau * np.log(np.asarray(offsets, dtype=float))))
    return tau, intercept


# DECK

def shifted(points, start):
    """PWL POINTS from START on, with START moved to time zero."""
    times, values = zip(*points)
    return [(0.0, float(np.interp(start, times, values)))] + [(t - start, v) for t, v in points if t > start]


def pwl(points, start=0.0):
    """PWL source text of POINTS, taken from START on with START moved to time zero."""
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in (shifted(points, start) if start else points)) + ")"


def edges_to_points(start_level, toggles, vdd, stop):
    """PWL points of a source that starts at START_LEVEL and toggles at each time given."""
    level = start_level
    points = [(0.0, level * vdd)]
    for when in sorted(toggles):
        points += [(when, level * vdd), (when + CLOCK_EDGE, (1 - level) * vdd)]
        level = 1 - level
    points.append((stop, level * vdd))
    return points


def clock_points(rises, period, vdd, stop, start=0.0):
    """A clock source that starts high, so the dividers' flops hold their preset state."""
    toggles = [PRESET_FALL] + [rise + half for rise in rises for half in (0, period / 2)]
    return pwl(edges_to_points(1, toggles, vdd, stop), start)


def data_points(toggles, vdd, stop, start=0.0):
    return pwl(edges_to_points(1, toggles, vdd, stop), start)


def wires(nets):
    return [f"Cw_{net} {net} VSS {{cwire*cscale}}" for net in nets]


def line_load(net, exact, gates):
    """A line's entry gates and an outbuf input, or inverter inputs (GATES) that give
    about the same 20 to 80% edge in a third of the simulation time."""
    if exact:
        return [f"X{net}_line {net} VDD VSS dummy"]
    names = [f"{net}_load{index}" for index in range(len(gates))]
    return [f"X{name} {net} {name} VDD VSS {gate}" for name, gate in zip(names, gates)] + wires(names)


def clock_driver(tag, source, exact=True):
    """ck0 as inbuf delivers it, with line A and clkdet on it."""
    return [
        f"* CK0 DRIVER {tag}",
        f"Vck{tag} ck_src{tag} 0 {source}",
        f"Rck{tag} ck_src{tag} ck_in{tag} {{{SOURCE_OHMS}*rscale}}",
        f"Xck1{tag} ck_in{tag} ck_mid{tag} VDD VSS inv_s8",
        f"Xck2a{tag} ck_mid{tag} ck0{tag} VDD VSS inv_s16 $ the inbuf output stage",
        f"Xck2b{tag} ck_mid{tag} ck0{tag} VDD VSS inv_s16",
        f"Xclkdet{tag} ck0{tag} det{tag} VDD VSS inv_s4",
    ] + line_load(f"ck0{tag}", exact, ["inv_s16", "inv_s16", "inv_s8"]) + wires(f"{net}{tag}" for net in ("ck_in", "ck_mid", "ck0", "det"))


def data_driver(tag, source, exact=True):
    """ck180 as line B's restorer delivers it, with line B's dummy output load."""
    return [
        f"* CK180 DRIVER {tag}",
        f"Vdt{tag} dt_src{tag} 0 {source}",
        f"Rdt{tag} dt_src{tag} dt_in{tag} {{{SOURCE_OHMS}*rscale}}",
        f"Xdt1{tag} dt_in{tag} dt_mid{tag} VDD VSS inv_s4",
        f"Xdt2{tag} dt_mid{tag} ck180{tag} VDD VSS inv_s16 $ restorer of line B",
    ] + line_load(f"ck180{tag}", exact, ["inv_s16", "inv_s16", "inv_s16", "inv_s8"]) + wires(f"{net}{tag}" for net in ("dt_in", "dt_mid", "ck180"))


def detector_lines(tag, clock, data):
    return [
        f"* DETECTOR {tag}",
        f"Xrep{tag} {clock} ckr{tag} VDD VSS rep",
        f"Xinv_fb{tag} {data} ckfb{tag} VDD VSS inv_fb",
        f"Xpd{tag} ckfb{tag} ckr{tag} q{tag} qb{tag} VDD VSS pd",
        f"Xlead{tag} VSS VDD q{tag} lead_buf{tag} BUFx2_ASAP7_75t_R $ controller input",
    ] + wires([f"lead_buf{tag}"])


def detector_state(tag):
    """A held 0 in the detector, which the clock source (high at the start) keeps."""
    return {f"xpd{tag}.t0": 0, f"xpd{tag}.t1": 1, f"xpd{tag}.t2": 0, f"q{tag}": 0, f"qb{tag}": 1}


def deck(setup, body, probes, stop, name, initial, max_step=MAX_STEP, held=None, keep=False):
    """INITIAL maps latch and flop nodes to their level at the start, in units of vdd.
    HELD, where given, replaces it with node voltages in volts for every node, and
    KEEP writes the node voltages at the stop time to NAME.ic."""
    vdd = setup["vdd"]
    lines = [
        f"* detector runs, {name}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
    ] + [f".include {ROOT / 'blocks' / block}.sp" for block in ("rep", "inv_fb", "pd", "dummy")] + [
        "",
        "* SUPPLY",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "",
    ] + body + [""]

    # Held latches are bistable, so the operating point needs every stored state given.
    lines += held_lines(held) if held else [".ic " + " ".join(f"v({node})={level * vdd:g}" for node, level in initial.items())]
    lines += [
        ".options method=trap klu",
        f".tran 0.1p {stop:.6e} 0 {max_step:.3e}",
        ".control",
        "run",
    ] + ([f"wrnodev {name}.ic"] if keep else []) + [
        f"wrdata {name}.dat " + " ".join(f"v({net})" for net in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, body, probes, stop, name, initial, max_step=MAX_STEP):
    folder = setup["dir"] / name
    run(deck(setup, body, probes, stop, name, initial, max_step), folder, name)
    time, columns = read_wrdata(folder / f"{name}.dat", stop=stop)
    if len(columns) != len(probes):
        raise SimulationError(f"{name}: {len(columns)} signals written, {len(probes)} expected")
    return time, dict(zip(probes, columns))


# SHARED START
# Every detector run drives the same sources up to SHARED_UNTIL, ahead of its test data
# edge. One run simulates that stretch and writes every node voltage at each of those
# times, and the runs start from the latest that their data edge allows, held by .ic
# through the operating point. The voltages carry the stack nodes' slow recovery as
# well, so the edges that follow match a whole run's within 0.01 fs.

def read_state(path, when):
    """Node voltages that wrnodev wrote at simulation time WHEN."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no node voltages {path}")
    text = path.read_text(errors="replace")
    written = re.search(r"Recorded at simulation time:\s*(\S+)", text)
    try:
        at = float(written.group(1)) if written else None
    except ValueError:
        at = None
    if at is None or abs(at - when) > 1e-6 * when:
        raise SimulationError(f"{path} was not written at {when:.4g} s")
    state = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        try:
            value = float(found.group(2)) if found else None
        except ValueError:
            value = None
        if value is None or not np.isfinite(value):
            raise SimulationError(f"{path}: unreadable line {line!r}")
        state[found.group(1)] = value
    if not state:
        raise SimulationError(f"{path} holds no node voltage")
    return state


def driven(node):
    """True for the supplies and the nets that a source sets directly."""
    return node in ("vdd", "vss") or ("." not in node and "src" in node)


def held_lines(state):
    """.ic lines that hold every node of STATE but the driven ones."""
    items = [f"v({node})={value:.6g}" for node, value in state.items() if not driven(node)]
    return [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def resume(setup, body, probes, stop, name, start, keep=False):
    """Waves of a run whose sources (BODY) begin at START's time, joined to START's own."""
    until = start["until"]
    folder = setup["dir"] / name
    run(deck(setup, body, probes, stop - until, name, None, held=start["state"], keep=keep), folder, name)
    time, columns = read_wrdata(folder / f"{name}.dat", stop=stop - until)
    if len(columns) != len(probes):
        raise SimulationError(f"{name}: {len(columns)} signals written, {len(probes)} expected")
    before = start["time"] < until
    waves = {probe: np.concatenate([start["waves"][probe][before], column]) for probe, column in zip(probes, columns)}
    return np.concatenate([start["time"][before], time + until]), waves


# DETECTOR DECISIONS
# Two copies per run: one holds 0 and one holds 1 before the test edge, so every
# decision is made against the opposite state and either side's settling shows.

SECOND_EDGE = FIRST_EDGE + FAST_PERIOD  # the test edge
STOP = SECOND_EDGE + FAST_PERIOD / 2 + 40e-12
PROBES = ["ck0c"] + [f"{net}{tag}" for tag in "ab" for net in ("ck180", "ckr", "ckfb", "q", "qb", "lead_buf")]


def detector_body(vdd, lead, start=0.0):
    """Sources and circuit of a run with a data lead LEAD, with the sources taken from START on."""
    clock = clock_points([FIRST_EDGE, SECOND_EDGE], FAST_PERIOD, vdd, STOP, start)

    # The data source is inverted by inv_fb, so ckfb rises where the source falls.
    from_low = [FIRST_EDGE + FAST_PERIOD / 4, FIRST_EDGE + 0.6 * FAST_PERIOD, SECOND_EDGE - lead]
    from_high = [FIRST_EDGE - FAST_PERIOD / 4, FIRST_EDGE + FAST_PERIOD / 4, SECOND_EDGE - lead]
    body = clock_driver("c", clock, exact=False) + [
        "Xdiv_in ck0c div_in VDD VSS inv_s4 $ input stage of div4",
        "Cw_div_in div_in VSS {cwire*cscale}",
    ]
    for tag, toggles in (("a", from_low), ("b", from_high)):
        body += data_driver(tag, data_points(toggles, vdd, STOP, start), exact=False) + detector_lines(tag, "ck0c", f"ck180{tag}")
    return body


def shared_start(setup, name="pd_start"):
    """Node voltages at each time of SHARED_UNTIL and the waves before it, which the detector runs share."""
    vdd = setup["vdd"]
    first, *later = SHARED_UNTIL
    folder = setup["dir"] / name
    initial = {**detector_state("a"), **detector_state("b")}
    run(deck(setup, detector_body(vdd, 0.0), PROBES, first, name, initial, SHARED_STEP, keep=True), folder, name)
    time, columns = read_wrdata(folder / f"{name}.dat", stop=first)
    if len(columns) != len(PROBES):
        raise SimulationError(f"{name}: {len(columns)} signals written, {len(PROBES)} expected")
    starts = [{"until": first, "state": read_state(folder / f"{name}.ic", first), "time": time,
               "waves": dict(zip(PROBES, columns))}]
    for index, until in enumerate(later, start=1):
        stage, since = f"{name}{index}", starts[-1]["until"]
        time, waves = resume(setup, detector_body(vdd, 0.0, since), PROBES, until, stage, starts[-1], keep=True)
        state = read_state(setup["dir"] / stage / f"{stage}.ic", until - since)
        starts.append({"until": until, "state": state, "time": time, "waves": waves})
    return starts


def detector_run(setup, lead, name, starts=None):
    """Decision, pin offset and resolution delays for a data lead LEAD at the source,
    from the latest of STARTS (a shared_start result) that comes ahead of its test data edge."""
    vdd = setup["vdd"]
    fitting = [start for start in starts or () if SECOND_EDGE - lead >= start["until"] + SHARED_GUARD]
    if fitting:
        start = max(fitting, key=lambda item: item["until"])
        time, wave = resume(setup, detector_body(vdd, lead, start["until"]), PROBES, STOP, name, start)
    else:
        time, wave = simulate(setup, detector_body(vdd, lead), PROBES, STOP, name, {**detector_state("a"), **detector_state("b")})

    result = {"decisions": [], "resolve": {}, "lead_delay": {}}
    for tag, start in (("a", 0), ("b", 1)):
        clock_rise = crossings(time, wave["ckr" + tag], vdd / 2, "rise")
        data_rise = crossings(time, wave["ckfb" + tag], vdd / 2, "rise")
        if clock_rise.size < 2 or data_rise.size < 2:
            raise SimulationError(f"{name}: detector inputs did not toggle")
        sample = clock_rise[1]
        if tag == "a":
            result["offset"] = sample - data_rise[np.argmin(np.abs(data_rise - sample))]
            ck0_rise = crossings(time, wave["ck0c"], vdd / 2, "rise")[1]
            ck180_fall = crossings(time, wave["ck180a"], vdd / 2, "fall")
            result["offset_ck"] = ck0_rise - ck180_fall[np.argmin(np.abs(ck180_fall - ck0_rise))]
        check = sample + FAST_PERIOD / 2
        q, qb = wave["q" + tag], wave["qb" + tag]
        before = decision(np.interp(sample, time, q), np.interp(sample, time, qb), vdd)
        if before != start:
            raise SimulationError(f"{name}: copy {tag} held {before} before the test edge, not {start}")
        settled = decision(np.interp(check, time, q), np.interp(check, time, qb), vdd)
        result["decisions"].append(settled)
        if settled is not None and settled != start:
            moved = crossings(time, q, vdd / 2, "rise" if settled else "fall")
            moved = moved[moved > sample]
            if moved.size:
                result["resolve"][settled] = moved[0] - sample
            buffered = crossings(time, wave["lead_buf" + tag], vdd / 2, "rise" if settled else "fall")
            buffered = buffered[buffered > sample]
            if buffered.size:
                result["lead_delay"][settled] = buffered[0] - crossings(time, wave["ck0c"], vdd / 2, "rise")[1]
    first, second_copy = result["decisions"]
    result["decision"] = first if first == second_copy else None
    return result


def flip_search(decide, low, high, steps, near=None, depth=0):
    """Bracket the data lead at which the decision flips from 0 to 1.

    DECIDE maps a lead to 0, 1 or None (no clean decision). Returns the last lead
    known to give 0, the first known to give 1, and the results at both.

    With NEAR, the search first tries the bracket DEPTH halvings down that holds
    NEAR, and where that brackets the flip it skips the halvings above it. The
    runs it then makes are those the whole search would make, so DECIDE should
    keep its results for a lead that it is asked for twice.
    """
    if near is not None and depth:
        inner_low, inner_high = low, high
        for _ in range(depth):
            middle = (inner_low + inner_high) / 2
            if near < middle:
                inner_high = middle
            else:
                inner_low = middle
        if decide(inner_low)["decision"] == 0 and decide(inner_high)["decision"] == 1:
            low, high, steps = inner_low, inner_high, steps - depth
    results = {low: decide(low), high: decide(high)}
    if results[low]["decision"] != 0 or results[high]["decision"] != 1:
        raise SimulationError(f"detector gives {results[low]['decision']} at {low:.3e} s and "
                              f"{results[high]['decision']} at {high:.3e} s, not 0 and 1")
    unclean = []
    for step in range(steps):
        if not unclean:
            middle = (low + high) / 2
        elif step % 2:
            middle = (low + min(unclean)) / 2
        else:
            middle = (max(unclean) + high) / 2
        results[middle] = decide(middle)
        outcome = results[middle]["decision"]
        if outcome is None:
            unclean.append(middle)
        elif outcome == 0:
            if unclean and middle > min(unclean):
                raise SimulationError(f"detector gives 0 at {middle:.3e} s above an unclean lead")
            low = middle
        else:
            if unclean and middle < max(unclean):
                raise SimulationError(f"detector gives 1 at {middle:.3e} s below an unclean lead")
            high = middle
    return low, high, results[low], results[high]


# LATCH SMALL-SIGNAL
# The tied race leaves the master pair (A1 driving t2, A2 driving t3) balanced with
# clk, d and t1 high. Each gate is biased at its own switching threshold, which a
# self-biased copy finds, and loaded as in pd.sp: t2 by A2's pin C and C2's pin B,
# t3 by A1's pin C and B1's pin B, which are the same gates.

LATCH_SWEEP = "dec 10 1e6 1e11"
GAIN_FREQUENCY = 1e6
CAPACITANCE_FREQUENCY = 1e9
BIAS_FILTER = ("1e9", "1")  # ohms and farads that keep the bias copy's signal off the gate under test

LATCH_NODES = ("t2", "t3")
LATCH_LOAD = ["X{tag}_c VDD VDD {out} {tag}_c VDD VSS nand3_s4", "X{tag}_b VDD {out} {tag}_b VDD VSS nand2_s4"]


def latch_deck(setup, name):
    resistance, capacitance = BIAS_FILTER
    lines = [
        f"* detector latch small-signal, {name}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        "",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
    ]
    probes = []
    for node in LATCH_NODES:
        lines += [
            "",
            f"* {node.upper()}",
            f"Xself_{node} VDD VDD m_{node} m_{node} VDD VSS nand3_s4",
            f"Rbias_{node} m_{node} mf_{node} {resistance}",
            f"Cbias_{node} mf_{node} 0 {capacitance}",
            f"Egain_{node} gain_dc_{node} 0 mf_{node} 0 1",
            f"Vgain_{node} gain_in_{node} gain_dc_{node} dc 0 ac 1",
            f"Xgain_{node} VDD VDD gain_in_{node} gain_{node} VDD VSS nand3_s4",
            f"Ehold_{node} hold_{node} 0 mf_{node} 0 1",
            f"Xz_{node} VDD VDD hold_{node} z_{node} VDD VSS nand3_s4",
            f"Iz_{node} 0 z_{node} dc 0 ac 1",
        ]
        for out in (f"gain_{node}", f"z_{node}"):
            lines += [load.format(tag=f"l{out}", out=out) for load in LATCH_LOAD] + wires([out])
        probes += [f"mag(v(gain_{node}))", f"real(v(z_{node}))", f"imag(v(z_{node}))"]
    lines += [
        "",
        ".control",
        f"ac {LATCH_SWEEP}",
        f"wrdata {name}.dat " + " ".join(probes),
        "op",
        "print " + " ".join(f"v(m_{node}) v(gain_{node}) v(z_{node})" for node in LATCH_NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gate_small_signal(frequency, gain, z_real, z_imag):
    """Gain magnitude and output resistance at GAIN_FREQUENCY, and the node capacitance
    from the output admittance at CAPACITANCE_FREQUENCY."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the latch sweep needs rising frequencies")
    if not (frequency[0] <= GAIN_FREQUENCY and CAPACITANCE_FREQUENCY <= frequency[-1]):
        raise ValueError("the latch sweep does not span the gain and capacitance frequencies")
    impedance = np.asarray(z_real, dtype=float) + 1j * np.asarray(z_imag, dtype=float)
    admittance = 1 / (np.interp(CAPACITANCE_FREQUENCY, frequency, impedance.real)
                      + 1j * np.interp(CAPACITANCE_FREQUENCY, frequency, impedance.imag))
    resistance = float(np.interp(GAIN_FREQUENCY, frequency, impedance.real))
    capacitance = float(admittance.imag / (2 * np.pi * CAPACITANCE_FREQUENCY))
    amplification = float(np.interp(GAIN_FREQUENCY, frequency, np.asarray(gain, dtype=float)))
    if resistance <= 0 or capacitance <= 0 or amplification <= 1:
        raise ValueError(f"gain {amplification:.3g}, {resistance:.3g} ohm and {capacitance:.3g} F do not make a regenerating gate")
    return amplification, resistance, capacitance


def latch_tau(setup, name="latch"):
    """Time constant of the master pair at its balance point (small-signal), with each
    gate's gain, output resistance and node capacitance."""
    folder = setup["dir"] / name
    run(latch_deck(setup, name), folder, name)
    frequency, columns = read_wrdata(folder / f"{name}.dat")
    if len(columns) != 3 * len(LATCH_NODES):
        raise SimulationError(f"{name}: {len(columns)} signals written, {3 * len(LATCH_NODES)} expected")
    gates = {}
    try:
        for index, node in enumerate(LATCH_NODES):
            gates[node] = gate_small_signal(frequency, *columns[3 * index:3 * index + 3])
        tau = pair_tau(gates["t2"], gates["t3"])
    except (ValueError, MtbfError) as error:
        raise SimulationError(f"{name}: {error}") from None
    return tau, gates
