"""Edge, delay and lock measurements on simulated waveforms and code series."""

import numpy as np
from scipy import stats

RUNT_LOW = 0.2  # rail zones for glitch counting, as fractions of vdd
RUNT_HIGH = 0.8
EDGE_HYSTERESIS = 0.1  # edge_times band around vdd/2, as a fraction of vdd


# INPUT CHECKS

def _number(value, name):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} is {value}, not a finite number")
    return number


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D series, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or an infinity")
    return array


def _trace(t, v):
    time = _series(t, "time")
    value = _series(v, "signal")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but the signal has {value.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, value


def _times(edges, name, allow_empty=False):
    array = np.asarray(edges, dtype=float).ravel()
    if array.size == 0:
        if allow_empty:
            return array
        raise ValueError(f"no {name}")
    array = _series(array, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return array


# EDGES

def crossings(t, v, level, edge="both", hysteresis=0.0):
    """Times at which v crosses level, interpolated, counting only moves from beyond one side of level +/- hysteresis to beyond the other."""
    time, value = _trace(t, v)
    level = _number(level, "level")
    hysteresis = _number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError(f"hysteresis {hysteresis} is negative")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")

    # band state of every sample, 0 inside the band
    state = np.zeros(value.size, dtype=int)
    state[value > level + hysteresis] = 1
    state[value < level - hysteresis] = -1
    outside = np.flatnonzero(state)
    flips = np.flatnonzero(np.diff(state[outside]))
    after = outside[flips + 1]
    rising = state[after] > 0

    # A flip is dated by the last pass through the level before the far side of the
    # band is reached, so ringing inside the band on the way gives one edge.
    up = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    down = np.flatnonzero((value[:-1] > level) & (value[1:] <= level))
    index = np.empty(after.size, dtype=int)
    index[rising] = up[np.searchsorted(up, after[rising]) - 1]
    index[~rising] = down[np.searchsorted(down, after[~rising]) - 1]

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def edge_times(t, v, vdd, edge):
    """Crossings of vdd/2 with a band of 10% of vdd either side."""
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd {vdd} is not positive")
    return crossings(t, v, vdd / 2, edge, hysteresis=EDGE_HYSTERESIS * vdd)


def edge_delays(ref_edges, out_edges, max_delay=None, drop_tail=False):
    """Delay from each reference edge to the first output edge at or after it; raises when one has no match."""
    reference = _times(ref_edges, "reference edges")
    output = _times(out_edges, "output edges", allow_empty=True)

    # reference edges after the last output edge, when the run ends first
    if drop_tail:
        reference = reference[reference <= output[-1]] if output.size else reference[:0]
        if reference.size == 0:
            raise ValueError("no reference edge before the last output edge")

    index = np.searchsorted(output, reference, side="left")
    unmatched = index >= output.size
    if np.any(unmatched):
        raise ValueError(f"reference edge at {reference[unmatched][0]:.6g} s has no output edge after it")
    delay = output[index] - reference
    if max_delay is not None:
        late = delay > _number(max_delay, "max_delay")
        if np.any(late):
            raise ValueError(f"reference edge at {reference[late][0]:.6g} s has no output edge within {max_delay:.6g} s")

    # Two reference edges on the same output edge mean an output edge is missing.
    shared = np.flatnonzero(np.diff(index) == 0)
    if shared.size:
        raise ValueError(f"reference edges at {reference[shared[0]]:.6g} s and the next share one output edge")
    return delay


def periods(edges):
    """Intervals between successive edges."""
    edges = _times(edges, "edges")
    if edges.size < 2:
        raise ValueError("a period needs at least two edges")
    return np.diff(edges)


def mean_period(edges):
    """Mean interval between successive edges."""
    return float(np.mean(periods(edges)))


# FIGURES

def peak_to_peak(x):
    """Largest minus smallest value."""
    values = _series(x, "values")
    return float(values.max() - values.min())


def worst(named_values, sense="max"):
    """Name and value of the worst entry of a dict: the largest, the smallest (sense min) or the largest magnitude (sense abs)."""
    named_values = dict(named_values)
    if not named_values:
        raise ValueError("nothing to pick a worst from")
    names = list(named_values)
    values = _series([named_values[name] for name in names], "values")
    if sense == "max":
        key = values
    elif sense == "min":
        key = -values
    elif sense == "abs":
        key = np.abs(values)
    else:
        raise ValueError(f"sense must be max, min or abs, not {sense!r}")
    index = int(np.argmax(key))
    return names[index], float(values[index])


# LOCK

def settle(errors, tolerance, hold):
    """Lock decision as (locked, index): every |error| from index on is within tolerance, and locked needs hold such samples."""
    error = _series(errors, "errors")
    tolerance = _number(tolerance, "tolerance")
    if tolerance < 0:
        raise ValueError(f"tolerance {tolerance} is negative")
    if int(hold) != hold or hold < 1:
        raise ValueError(f"hold must be a positive whole number, not {hold}")

    outside = np.flatnonzero(np.abs(error) > tolerance)
    index = int(outside[-1]) + 1 if outside.size else 0
    if index == error.size:
        return False, None
    return bool(error.size - index >= hold), index


def limit_cycle(codes):
    """Peak-to-peak span and number of direction reversals of a settled code sequence."""
    code = _series(codes, "codes")
    steps = np.diff(code)
    steps = steps[steps != 0]
    reversals = int(np.count_nonzero(np.diff(np.sign(steps))))
    return float(code.max() - code.min()), reversals


# GLITCHES

def _match(expected, actual, tolerance):
    matched_expected = np.zeros(expected.size, dtype=bool)
    matched_actual = np.zeros(actual.size, dtype=bool)
    deviation = []
    for i, target in enumerate(expected):
        first = np.searchsorted(actual, target - tolerance, side="left")
        last = np.searchsorted(actual, target + tolerance, side="right")
        candidates = [j for j in range(first, last) if not matched_actual[j]]
        if not candidates:
            continue
        j = min(candidates, key=lambda k: abs(actual[k] - target))
        matched_expected[i] = True
        matched_actual[j] = True
        deviation.append(actual[j] - target)
    return matched_expected, matched_actual, deviation


def count_glitches(t, v, vdd, ref_edges, delay, tolerance, invert=False):
    """Missing, extra and runt edges of v against reference edges plus delay, as (counts, largest signed deviation of matched edges)."""
    time, value = _trace(t, v)
    vdd = _number(vdd, "vdd")
    tolerance = _number(tolerance, "tolerance")
    if vdd <= 0 or tolerance <= 0:
        raise ValueError("vdd and tolerance must be positive")

    # expected edges, per output polarity
    if isinstance(ref_edges, dict):
        ref_rise, ref_fall = ref_edges["rise"], ref_edges["fall"]
    else:
        ref_rise, ref_fall = ref_edges
    ref_rise = _times(ref_rise, "reference rising edges", allow_empty=True)
    ref_fall = _times(ref_fall, "reference falling edges", allow_empty=True)
    delay_rise, delay_fall = (delay, delay) if np.ndim(delay) == 0 else delay
    delay_rise = _number(delay_rise, "rise delay")
    delay_fall = _number(delay_fall, "fall delay")
    if invert:
        ref_rise, ref_fall = ref_fall, ref_rise
    expected = {"rise": ref_rise + delay_rise, "fall": ref_fall + delay_fall}

    # Edges near either end of the trace can't be judged, so only those at least one
    # tolerance inside it are counted. Matching still uses all of them.
    start, stop = time[0] + tolerance, time[-1] - tolerance
    inside = {name: (edges >= start) & (edges <= stop) for name, edges in expected.items()}
    if not any(np.any(mask) for mask in inside.values()):
        raise ValueError("no expected edge lies inside the trace")

    # full-swing edges and matching
    band = (0.5 - RUNT_LOW) * vdd
    missing = extra = 0
    deviations = []
    for name in ("rise", "fall"):
        actual = crossings(time, value, vdd / 2, name, hysteresis=band)
        matched_expected, matched_actual, deviation = _match(expected[name], actual, tolerance)
        missing += int(np.count_nonzero(~matched_expected & inside[name]))
        extra += int(np.count_nonzero(~matched_actual & (actual >= start) & (actual <= stop)))
        deviations += deviation

    # A runt leaves a rail zone and comes back to it without reaching the other rail.
    low = value < RUNT_LOW * vdd
    high = value > RUNT_HIGH * vdd
    rail = np.flatnonzero(low | high)
    returns = (np.diff(rail) > 1) & (high[rail][1:] == high[rail][:-1])
    runts = int(np.count_nonzero(returns))

    counts = {"missing": missing, "extra": extra, "runts": runts, "total": missing + extra + runts}
    if not deviations:
        return counts, float("nan")
    deviations = np.asarray(deviations)
    return counts, float(deviations[np.argmax(np.abs(deviations))])


# QUARTER-CYCLE ERROR

def quarter_error(in_rise, in_fall, out_rise, out_fall, period):
    """Mean rising-edge and falling-edge delay minus T/4, and the worse of the two by magnitude."""
    period = _number(period, "period")
    if period <= 0:
        raise ValueError(f"period {period} is not positive")
    rise = edge_delays(in_rise, out_rise, max_delay=period, drop_tail=True)
    fall = edge_delays(in_fall, out_fall, max_delay=period, drop_tail=True)
    rise_error = float(np.mean(rise)) - period / 4
    fall_error = float(np.mean(fall)) - period / 4
    worse = rise_error if abs(rise_error) >= abs(fall_error) else fall_error
    return rise_error, fall_error, worse


# LOCK WORD AND WINDOWS

def held_high(t, v, vdd, start, stop):
    """True when v stays above vdd/2 over the whole window from start to stop, which must lie inside the trace."""
    time, value = _trace(t, v)
    vdd = _number(vdd, "vdd")
    start = _number(start, "window start")
    stop = _number(stop, "window stop")
    if vdd <= 0:
        raise ValueError(f"vdd {vdd} is not positive")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty or outside the trace ({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = value[(time >= start) & (time <= stop)]
    ends = np.interp([start, stop], time, value)
    return bool(np.all(inside > vdd / 2) and np.all(ends > vdd / 2))


def window_peak_to_peak(ref_edges, out_edges, start, stop, max_delay):
    """Peak-to-peak delay from the reference edges in [start, stop) to the output edges that follow them."""
    reference = _times(ref_edges, "reference edges")
    start = _number(start, "window start")
    stop = _number(stop, "window stop")
    reference = reference[(reference >= start) & (reference < stop)]
    if reference.size < 2:
        raise ValueError(f"fewer than two reference edges between {start:.6g} and {stop:.6g} s")
    return peak_to_peak(edge_delays(reference, out_edges, max_delay=max_delay, drop_tail=True))


# MISMATCH

def seed_errors(a_rise, a_fall, b_fall):
    """Quarter error of each seed against the lock condition a_fall + b_fall = T/2, as (rising, falling) series.

    The loop holds only the sum of the falling delays, so the falling edge of ck90 is off by
    (a_fall - b_fall)/2 and the rising edge by a_rise - (a_fall + b_fall)/2.
    """
    a_rise = _series(a_rise, "line A rising delays")
    a_fall = _series(a_fall, "line A falling delays")
    b_fall = _series(b_fall, "line B falling delays")
    if not a_rise.size == a_fall.size == b_fall.size:
        raise ValueError(f"{a_rise.size}, {a_fall.size} and {b_fall.size} delays, not one of each a seed")
    if a_rise.size < 2:
        raise ValueError("a standard deviation needs at least two seeds")
    lock = (a_fall + b_fall) / 2
    return a_rise - lock, a_fall - lock


def sample_sigma(values):
    """Sample standard deviation (n - 1)."""
    values = _series(values, "values")
    if values.size < 2:
        raise ValueError("a standard deviation needs at least two values")
    return float(np.std(values, ddof=1))


def sigma_upper_bound(sigma, count, confidence=0.95):
    """One-sided upper confidence bound of a standard deviation estimated from COUNT samples."""
    sigma = _number(sigma, "sigma")
    confidence = _number(confidence, "confidence")
    if sigma < 0:
        raise ValueError(f"sigma {sigma} is negative")
    if count != int(count) or count < 2:
        raise ValueError(f"sample count {count} is not a whole number of at least 2")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence} is not between 0 and 1")
    freedom = int(count) - 1
    return sigma * float(np.sqrt(freedom / stats.chi2.ppf(1 - confidence, freedom)))


def quarter_error_total(rise_error, fall_error, rise_sigma, fall_sigma):
    """Each edge's |systematic error| plus 3 sigma of its per-seed error, and the worse edge as (totals, edge, total)."""
    totals = {}
    for edge, error, sigma in (("rise", rise_error, rise_sigma), ("fall", fall_error, fall_sigma)):
        error = _number(error, f"{edge} error")
        sigma = _number(sigma, f"{edge} sigma")
        if sigma < 0:
            raise ValueError(f"{edge} sigma {sigma} is negative")
        totals[edge] = abs(error) + 3 * sigma
    edge, total = worst(totals)
    return totals, edge, total


# MODEL AGREEMENT

def on_grid(cycles, values, grid):
    """Zero-order hold of a trajectory sampled at CYCLES, read at each point of GRID."""
    cycles = _times(cycles, "trajectory cycles")
    values = _series(values, "trajectory values")
    grid = _series(grid, "grid")
    if cycles.size != values.size:
        raise ValueError(f"{cycles.size} cycles but {values.size} values")
    index = np.searchsorted(cycles, grid, side="right") - 1
    if np.any(index < 0):
        raise ValueError("grid starts before the trajectory")
    return values[index]


def model_error(reference_cycles, reference_errors, model_cycles, model_errors, tolerance, initial_offset, hold):
    """Agreement of a model trajectory with a reference one, both in input cycles from the same release.

    Both are held onto the whole cycles they share. Settling is the first cycle from
    which |error| stays within TOLERANCE to the end, and needs HOLD such cycles. The
    result gives the settle cycles of each, their difference in percent of the
    reference's, the RMS difference of the errors up to the later settling in percent
    of INITIAL_OFFSET, and the worse of the two percentages.
    """
    reference_cycles = _times(reference_cycles, "reference cycles")
    model_cycles = _times(model_cycles, "model cycles")
    offset = abs(_number(initial_offset, "initial offset"))
    if offset == 0:
        raise ValueError("initial offset is zero")
    first = np.ceil(max(reference_cycles[0], model_cycles[0]))
    last = np.floor(min(reference_cycles[-1], model_cycles[-1]))
    if last < first:
        raise ValueError("the trajectories share no cycle")
    grid = np.arange(first, last + 1)
    reference = on_grid(reference_cycles, reference_errors, grid)
    model = on_grid(model_cycles, model_errors, grid)

    settled = {}
    for name, errors in (("reference", reference), ("model", model)):
        locked, index = settle(errors, tolerance, hold)
        if not locked:
            raise ValueError(f"the {name} trajectory does not settle for {hold} cycles")
        settled[name] = float(grid[index])
    if settled["reference"] <= 0:
        raise ValueError("the reference settles at or before its release")

    window = grid <= max(settled.values())
    rms = float(np.sqrt(np.mean((model[window] - reference[window]) ** 2)))
    settle_pct = abs(settled["model"] - settled["reference"]) / settled["reference"] * 100
    rms_pct = rms / offset * 100
    return {"settle_reference": settled["reference"], "settle_model": settled["model"],
            "settle_pct": settle_pct, "rms_pct": rms_pct, "worse_pct": max(settle_pct, rms_pct)}


# WALK EDGES

WALK_KINDS = ("expected", "edge", "runt")
POLARITY = {"rise": 1, "fall": -1}


def output_events(t, v, vdd, min_width):
    """Full-swing edges and runts of a clock trace, as (edge times, edge polarities, runt times).

    An edge is a crossing of vdd/2 after which the trace reaches the far rail
    zone (80% of vdd rising, 20% falling) before it crosses back. A pulse that
    crosses vdd/2 and comes back short of that zone is a runt, and so is a
    full-swing pulse narrower than MIN_WIDTH. A runt counts once, at its first
    crossing, and its crossings are not edges. A crossing that has not reached
    its far zone when the trace ends is left out.
    """
    time, value = _trace(t, v)
    vdd = _number(vdd, "vdd")
    min_width = _number(min_width, "min_width")
    if vdd <= 0 or min_width <= 0:
        raise ValueError("vdd and min_width must be positive")

    # crossings of mid-rail
    above = value >= vdd / 2
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    when = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
    polarity = np.where(above[index + 1], 1, -1)

    # far rail zone reached before the next crossing
    ends = np.append(index[1:] + 1, value.size)
    reached = np.array([value[i + 1:end].max() >= RUNT_HIGH * vdd if p > 0 else value[i + 1:end].min() <= RUNT_LOW * vdd
                        for i, end, p in zip(index, ends, polarity)], dtype=bool)

    # short excursions
    edges, runts = [], []
    k = 0
    while k < when.size:
        if reached[k]:
            edges.append(k)
        elif k + 1 < when.size:
            runts.append(when[k])
            k += 1
        k += 1

    # narrow full-swing pulses
    kept = []
    k = 0
    while k < len(edges):
        if k + 1 < len(edges) and when[edges[k + 1]] - when[edges[k]] < min_width:
            runts.append(when[edges[k]])
            k += 2
            continue
        kept.append(edges[k])
        k += 1
    return when[kept], polarity[kept], np.sort(np.asarray(runts, dtype=float))


def rail_pulses(t, v, vdd):
    """Full-swing pulses and partial excursions of a clock trace.

    The trace is in a rail zone below 20% or above 80% of vdd. A transition
    leaves one zone and reaches the other, and is dated by its last crossing
    of vdd/2 on the way. A full pulse lies between two transitions, with its
    level (1 high, -1 low) and width. A partial excursion leaves a zone and
    comes back to it without reaching the other, and is dated where it left,
    with the far voltage it reached. The stretch before the first transition
    and after the last is not a pulse.
    """
    time, value = _trace(t, v)
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd {vdd} is not positive")
    zone = np.zeros(value.size, dtype=int)
    zone[value > RUNT_HIGH * vdd] = 1
    zone[value < RUNT_LOW * vdd] = -1
    inside = np.flatnonzero(zone)
    if inside.size == 0:
        raise ValueError("the trace never reaches a rail zone")

    transitions, partial = [], []
    for last, following in zip(inside[:-1], inside[1:]):
        if following == last + 1 and zone[following] == zone[last]:
            continue
        span = value[last + 1:following]
        if zone[following] == zone[last]:
            far = float(span.max() if zone[last] < 0 else span.min())
            partial.append({"time": float(time[last + 1]), "from": int(zone[last]), "far_v": far})
            continue
        if zone[following] != zone[last]:
            segment = value[last:following + 1]
            above = segment >= vdd / 2
            flips = np.flatnonzero(above[1:] != above[:-1])
            k = last + flips[-1]
            when = time[k] + (vdd / 2 - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
            transitions.append((float(when), int(zone[following])))

    full = [{"start": start, "width": end - start, "level": level}
            for (start, level), (end, _) in zip(transitions[:-1], transitions[1:])]
    return {"full": full, "partial": partial}


def glitches(pulses, min_width):
    """Partial excursions and full pulses narrower than MIN_WIDTH from rail_pulses, in time
    order, each with its start and end (where a partial excursion left its zone)."""
    min_width = _number(min_width, "min_width")
    if min_width <= 0:
        raise ValueError(f"min_width {min_width} is not positive")
    names = {1: "high", -1: "low"}
    found = [{"time": pulse["start"], "end": pulse["start"] + pulse["width"],
              "what": f"{names[pulse['level']]} pulse of {pulse['width'] * 1e12:.1f} ps"}
             for pulse in pulses["full"] if pulse["width"] < min_width]
    found += [{"time": excursion["time"], "end": excursion["time"],
               "what": f"partial pulse from {names[excursion['from']]} reaching {excursion['far_v']:.3f} V"}
              for excursion in pulses["partial"]]
    return sorted(found, key=lambda glitch: glitch["time"])


def classify_edges(expected, edges, runts, tolerance, reach):
    """Late, early, missing and extra edges and runts of a walk, and the largest deviation of a matched edge.

    EXPECTED rows are (polarity, nominal, low, high): an output edge of that
    polarity is due at NOMINAL and may land anywhere from LOW to HIGH. EDGES
    rows are (polarity, time). An edge within REACH of a window is matched to
    it, the nearest to its nominal time first; a matched edge more than
    TOLERANCE past the window is late (or early), an unmatched window is a
    missing edge, and an unmatched edge is extra. The deviation is the signed
    time from nominal of the matched edge that lies furthest from it.
    """
    tolerance = _number(tolerance, "tolerance")
    reach = _number(reach, "reach")
    if tolerance <= 0 or reach <= tolerance:
        raise ValueError(f"tolerance {tolerance} and reach {reach} must satisfy 0 < tolerance < reach")
    expected = np.asarray(expected, dtype=float).reshape(-1, 4)
    edges = np.asarray(edges, dtype=float).reshape(-1, 2)
    runts = np.asarray(runts, dtype=float).ravel()
    if expected.shape[0] == 0:
        raise ValueError("no expected edge")
    for name, array in (("expected", expected), ("edges", edges), ("runts", runts)):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} hold a NaN or an infinity")
    if not np.all(np.isin(expected[:, 0], (1, -1))) or not np.all(np.isin(edges[:, 0], (1, -1))):
        raise ValueError("a polarity is neither rise nor fall")
    if np.any(expected[:, 2] > expected[:, 1]) or np.any(expected[:, 1] > expected[:, 3]):
        raise ValueError("an expected edge lies outside its own window")

    counts = {"late": 0, "early": 0, "missing": 0, "extra": 0, "runt": int(runts.size)}
    deviations = []
    matches, counts["extra"] = match_edges(expected, edges, reach)
    for (nominal, low, high), when in matches:
        if when is None:
            counts["missing"] += 1
            continue
        if when > high + tolerance:
            counts["late"] += 1
        elif when < low - tolerance:
            counts["early"] += 1
        deviations.append(when - nominal)
    counts["total"] = sum(counts.values())
    if not deviations:
        return counts, float("nan")
    deviations = np.asarray(deviations)
    return counts, float(deviations[np.argmax(np.abs(deviations))])


def match_edges(expected, edges, reach):
    """Each window of EXPECTED, (nominal, low, high), with the output edge of its polarity
    matched to it or None, and the count of edges left unmatched. A window takes the
    untaken edge within REACH of it that lies nearest its nominal time, earliest window first."""
    matches, extra = [], 0
    for sign in (1, -1):
        due = expected[expected[:, 0] == sign]
        due = due[np.argsort(due[:, 1], kind="stable")]
        actual = np.sort(edges[edges[:, 0] == sign, 1])
        taken = np.zeros(actual.size, dtype=bool)
        for _, nominal, low, high in due:
            candidates = np.flatnonzero(~taken & (actual >= low - reach) & (actual <= high + reach))
            if candidates.size == 0:
                matches.append(((nominal, low, high), None))
                continue
            j = candidates[np.argmin(np.abs(actual[candidates] - nominal))]
            taken[j] = True
            matches.append(((nominal, low, high), float(actual[j])))
        extra += int(np.count_nonzero(~taken))
    return matches, extra


def write_walk_record(path, expected, edges, runts):
    """Write a walk record: one row a expected window, output edge or runt, times in ps."""
    names = {1: "rise", -1: "fall"}
    rows = ["kind,polarity,time_ps,low_ps,high_ps"]
    rows += [f"expected,{names[int(p)]},{n * 1e12:.4f},{lo * 1e12:.4f},{hi * 1e12:.4f}" for p, n, lo, hi in expected]
    rows += [f"edge,{names[int(p)]},{when * 1e12:.4f},," for p, when in edges]
    rows += [f"runt,,{when * 1e12:.4f},," for when in runts]
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def read_walk_record(path):
    """Expected windows, output edges and runts of a walk record, in seconds, as classify_edges takes them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"no walk record: {error}") from None
    if not lines or lines[0].strip() != "kind,polarity,time_ps,low_ps,high_ps":
        raise ValueError(f"{path} does not begin with the walk record header")
    expected, edges, runts = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        if len(fields) != 5 or fields[0] not in WALK_KINDS:
            raise ValueError(f"{path} line {number}: {line!r} is not a walk record row")
        kind, polarity, when, low, high = fields
        try:
            when = float(when) * 1e-12
            if kind == "expected":
                expected.append((POLARITY[polarity], when, float(low) * 1e-12, float(high) * 1e-12))
            elif kind == "edge":
                if low or high:
                    raise ValueError
                edges.append((POLARITY[polarity], when))
            else:
                if polarity or low or high:
                    raise ValueError
                runts.append(when)
        except (KeyError, ValueError):
            raise ValueError(f"{path} line {number}: {line!r} has a bad field") from None
    if not expected:
        raise ValueError(f"{path} holds no expected edge")
    return expected, edges, runts
