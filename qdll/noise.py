"""Random jitter estimate from device noise at the switching bias point and charge-kick sensitivities."""

import numpy as np

FIT_TOLERANCE = 0.1  # largest relative misfit of white plus 1/f to a noise table
FLICKER_FLOOR = 10e3  # Hz, low edge of the jitter band

# The loop holds D_A + D_B, so (dA - dB)/2 of the lines' slow wander stays at ck90.
# With line B an independent copy of line A, that is half of line A's variance.
LOOP_SHARE = 0.5


class NoiseError(ValueError):
    pass


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise NoiseError(f"{name} must be a non-empty 1-D series, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a NaN or an infinity")
    return array


def _positive(value, name):
    number = float(value)
    if not np.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} is {value}, not a positive number")
    return number


# NOISE TABLES

def split_density(frequency, density):
    """White level (A^2/Hz) and flicker coefficient K (A^2, for K/f) of a current noise
    density table in A/sqrt(Hz), from a least-squares fit of white plus 1/f.

    The fit is weighted by the density itself, so every decade counts alike, and a
    table that white plus 1/f does not describe within FIT_TOLERANCE is refused.
    """
    frequency = _finite(frequency, "frequency")
    density = _finite(density, "noise density")
    if frequency.size != density.size:
        raise NoiseError(f"{frequency.size} frequencies and {density.size} densities")
    if frequency.size < 4:
        raise NoiseError("a noise table needs four or more points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("a noise density must be positive")

    power = density ** 2
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if flicker < 0 and -flicker / frequency[0] < 1e-6 * white:
        flicker = 0.0
    if white <= 0 or flicker < 0:
        raise NoiseError(f"white plus 1/f fit gives {white:.3g} A^2/Hz and {flicker:.3g} A^2, not both positive")
    misfit = np.max(np.abs(white + flicker / frequency - power) / power)
    if misfit > FIT_TOLERANCE:
        raise NoiseError(f"white plus 1/f misses the noise table by {misfit:.0%}")
    return float(white), float(flicker)


def loop_corner(period, n_bw):
    """Corner of the loop's high-pass, below which the loop corrects the lines' wander.

    The controller corrects once every N_BW controller cycles of four input cycles,
    and 1/N_bw is the loop's bandwidth (Digital Delay Lock Techniques, Sect. 6.6.3).
    That rate is taken as an angular frequency, which puts the corner lower and so
    leaves more of the lines' noise uncorrected.
    """
    return 1 / (_positive(period, "period") * 4 * _positive(n_bw, "n_bw") * 2 * np.pi)


def band(period, floor, corner=None, share=1.0):
    """Segments (low, high, weight) of the jitter band from FLOOR to half the input rate.

    Noise that the loop corrects keeps SHARE of its variance below CORNER and all of
    it above; without a corner the whole band counts.
    """
    period = _positive(period, "period")
    floor = _positive(floor, "band low edge")
    top = 1 / (2 * period)
    if floor >= top:
        raise NoiseError(f"band from {floor:.3g} Hz to {top:.3g} Hz is empty")
    if corner is None:
        return [(floor, top, 1.0)]
    corner = _positive(corner, "loop corner")
    share = float(share)
    if not floor < corner < top:
        raise NoiseError(f"loop corner {corner:.3g} Hz outside the band from {floor:.3g} Hz to {top:.3g} Hz")
    if not 0 <= share <= 1:
        raise NoiseError(f"share {share} below the loop corner is not between 0 and 1")
    return [(floor, corner, share), (corner, top, 1.0)]


# KICK RESPONSE

def kick_sensitivity(delays, labels, charge, least_references=3, delivered=None):
    """Edge shift per unit charge (s/C) for every kicked edge, and the spread of the
    unkicked edges in the same units.

    DELAYS are input-to-output delays of edges of one direction, and LABELS name the
    node kicked before each of them, or None for an unkicked reference edge. A label
    in DELIVERED is divided by the charge given there instead of CHARGE.
    """
    delays = _finite(delays, "delays")
    labels = list(labels)
    kicked = [label for label in labels if label is not None]
    charges = {label: float(charge) for label in kicked}
    charges.update({label: float(value) for label, value in (delivered or {}).items() if label in charges})
    for label, value in [(None, float(charge))] + list(charges.items()):
        if not np.isfinite(value) or value == 0:
            raise NoiseError(f"kick charge {value} of {label or 'every node'} is not a usable number")
    if len(labels) != delays.size:
        raise NoiseError(f"{delays.size} delays and {len(labels)} labels")
    if len(set(kicked)) != len(kicked):
        raise NoiseError("a node is kicked on two edges of the same direction")
    reference = delays[[label is None for label in labels]]
    if reference.size < least_references:
        raise NoiseError(f"{reference.size} unkicked edges, {least_references} needed as the reference")
    middle = np.median(reference)
    shifts = {label: (delay - middle) / charges[label] for label, delay in zip(labels, delays) if label is not None}
    return shifts, float(np.std(reference) / abs(float(charge)))


def delivered_charge(time, pulse_time, pulse_current):
    """Charge that a current table, zero outside its span, delivers at the time points of
    a transient, by the trapezoidal rule that the simulator integrates with."""
    time = _finite(time, "time")
    pulse_time = _finite(pulse_time, "pulse time")
    pulse_current = _finite(pulse_current, "pulse current")
    if pulse_time.size != pulse_current.size or pulse_time.size < 2:
        raise NoiseError("a pulse needs two or more points, as many times as currents")
    if np.any(np.diff(pulse_time) < 0) or np.any(np.diff(time) < 0):
        raise NoiseError("time runs backwards")
    inside = np.flatnonzero((time > pulse_time[0]) & (time < pulse_time[-1]))
    if inside.size == 0:
        raise NoiseError(f"no time point inside the pulse from {pulse_time[0]:.4g} to {pulse_time[-1]:.4g} s")
    points = time[max(inside[0] - 1, 0):inside[-1] + 2]
    current = np.interp(points, pulse_time, pulse_current, left=0.0, right=0.0)
    return float(np.sum(np.diff(points) * (current[1:] + current[:-1]) / 2))


def ramp_duration(time, wave, vdd, start, stop):
    """Rail-to-rail time of the first full transition in START..STOP, from its 10-90% time."""
    time = _finite(time, "time")
    wave = _finite(wave, "signal")
    if time.size != wave.size:
        raise NoiseError(f"time has {time.size} samples but the signal has {wave.size}")
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    if t.size < 3:
        raise NoiseError("no samples in the transition window")
    low, high = 0.1 * vdd, 0.9 * vdd
    rising = v[0] < vdd / 2
    if rising:
        first, second = np.flatnonzero(v >= low), np.flatnonzero(v >= high)
    else:
        first, second = np.flatnonzero(v <= high), np.flatnonzero(v <= low)
    if first.size == 0 or second.size == 0:
        raise NoiseError("no full transition in the window")

    def cross(index, level):
        if index == 0:
            raise NoiseError("the window starts inside the transition")
        v0, v1, t0, t1 = v[index - 1], v[index], t[index - 1], t[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    begin = cross(first[0], low if rising else high)
    end = cross(second[0], high if rising else low)
    if end <= begin:
        raise NoiseError("the transition does not move monotonically through 10 and 90%")
    return (end - begin) / 0.8


# JITTER

def node_variance(sensitivity, white, flicker, duration, period, segments):
    """Thermal and flicker variances (s^2) of an output edge from one node's noise.

    The node integrates its noise current for DURATION while it switches, so the
    edge moves by SENSITIVITY times that charge. The edges sample the delay once a
    period, which folds all of the white charge noise into the band up to half the
    input rate. SEGMENTS (from band()) weight that band. Flicker is integrated over
    the same segments, where the window's own sinc is flat since DURATION is far
    below the period.
    """
    duration = _positive(duration, "duration")
    period = _positive(period, "period")
    top = 1 / (2 * period)
    gain = float(sensitivity)
    if not np.isfinite(gain):
        raise NoiseError(f"sensitivity {sensitivity} is not a finite number")
    if white < 0 or flicker < 0 or not np.isfinite(white) or not np.isfinite(flicker):
        raise NoiseError("noise levels must be finite and not negative")
    segments = list(segments)
    if not segments:
        raise NoiseError("no band to integrate over")
    for low, high, weight in segments:
        if not 0 < low < high <= top * (1 + 1e-9) or not 0 <= weight <= 1:
            raise NoiseError(f"segment {low:.3g} to {high:.3g} Hz at weight {weight} "
                             f"lies outside the band up to {top:.3g} Hz")
    white_share = sum(weight * (high - low) for low, high, weight in segments) / top
    log_width = sum(weight * np.log(high / low) for low, high, weight in segments)
    thermal = gain ** 2 * white / 2 * duration * white_share
    slow = gain ** 2 * duration ** 2 * flicker * log_width
    return thermal, slow


def worst_case(variances):
    """Key of the largest total in VARIANCES, a mapping of keys to {part: variance}."""
    totals = {}
    for key, parts in variances.items():
        values = np.asarray(list(parts.values()), dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"variances of {key} are missing, negative or not finite")
        totals[key] = float(np.sum(values))
    if not totals:
        raise NoiseError("no estimate to choose from")
    return max(totals, key=totals.get)


def rms_ps(variances):
    return float(np.sqrt(np.sum(variances))) * 1e12
