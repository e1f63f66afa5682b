"""Mean time between synchroniser failures of the detector's lead output."""

import numpy as np

SECONDS_PER_YEAR = 365.25 * 24 * 3600


class MtbfError(ValueError):
    pass


def _positive(value, name):
    number = float(value)
    if not np.isfinite(number) or number <= 0:
        raise MtbfError(f"{name} is {value}, not a positive number")
    return number


def _resolution_time(value):
    number = float(value)
    if not np.isfinite(number) or number < 0:
        raise MtbfError(f"resolution time {value} is not a finite time of zero or more")
    return number


def window_at(sides, time):
    """Width of data-to-clock offset (s) that the latch still leaves unresolved TIME
    after the sampling edge, from (intercept, tau) fits of resolution delay =
    intercept - tau * ln(offset), one for each side of the flip."""
    if not sides:
        raise MtbfError("no fitted side")
    time = _resolution_time(time)
    total = 0.0
    for intercept, tau in sides:
        tau = _positive(tau, "tau")
        if not np.isfinite(intercept):
            raise MtbfError(f"intercept {intercept} is not finite")
        total += np.exp((intercept - time) / tau)
    return float(total)


def window_from(anchors, tau, time):
    """Width of data-to-clock offset (s) still unresolved TIME after the sampling edge,
    carried from each side's run nearest the flip, (offset, resolution delay), along TAU.

    Those runs start out of the small-signal region, where the delay grows more slowly
    with a shrinking offset than it does near the flip, so TAU should be the largest
    time constant known for the latch.
    """
    if not anchors:
        raise MtbfError("no anchor run")
    tau = _positive(tau, "tau")
    time = _resolution_time(time)
    total = 0.0
    for offset, delay in anchors:
        offset = _positive(offset, "anchor offset")
        if not np.isfinite(delay):
            raise MtbfError(f"anchor delay {delay} is not finite")
        total += offset * np.exp(-(time - delay) / tau)
    return float(total)


def failure_log(window, resolution, issue_cycles, intervals):
    """Natural log of the probability per input cycle that `lead` is still unresolved
    where it is used.

    Digital Delay Lock Techniques, Sect. 6.4.1, Eq. 6.27 and 6.29: feedback edges spread
    evenly over +-RESOLUTION about the sampling edge fall into WINDOW with probability
    WINDOW / (2 RESOLUTION), the controller reads one decision in ISSUE_CYCLES, and each
    (time, tau) of INTERVALS is a stretch in which one latch regenerates.
    """
    if not intervals:
        raise MtbfError("no resolution interval")
    return _entry_log(window, resolution, issue_cycles) - _regeneration(intervals)


def _entry_log(window, resolution, issue_cycles):
    window = _positive(window, "window")
    resolution = _positive(resolution, "resolution")
    issue_cycles = _positive(issue_cycles, "issue cycles")
    if window > 2 * resolution:
        raise MtbfError(f"window {window:.3g} s is wider than the edges' spread of 2 x {resolution:.3g} s")
    return float(np.log(window / (2 * issue_cycles * resolution)))


def _regeneration(intervals):
    exponent = 0.0
    for time, tau in intervals:
        exponent += _resolution_time(time) / _positive(tau, "tau")
    return exponent


def mtbf_log10_years(period, log_probability):
    """log10 of the MTBF in years, the period over the failure probability (Eq. 6.30)."""
    period = _positive(period, "period")
    if not np.isfinite(log_probability) or log_probability >= 0:
        raise MtbfError(f"log failure probability {log_probability} is not below zero")
    return float((np.log(period / SECONDS_PER_YEAR) - log_probability) / np.log(10))


def pair_tau(first, second):
    """Regeneration time constant of two cross-coupled gates, each given as (gain,
    output resistance, node capacitance) at the balance point.

    With v1' = -(v1 + A1 v2) / (r1 C1) and the same for v2, the growing mode has
    rate s from (1 + s r1 C1)(1 + s r2 C2) = A1 A2. For equal gates this is
    s = (A - 1) / (r C), the reference's 1 / tau_m (Sect. 6.4.1, Eq. 6.29).
    """
    (gain_1, resistance_1, capacitance_1), (gain_2, resistance_2, capacitance_2) = first, second
    for value, name in ((gain_1, "gain"), (gain_2, "gain"), (resistance_1, "resistance"), (resistance_2, "resistance"),
                        (capacitance_1, "capacitance"), (capacitance_2, "capacitance")):
        _positive(value, name)
    if gain_1 * gain_2 <= 1:
        raise MtbfError(f"loop gain {gain_1 * gain_2:.3g} does not regenerate")
    tau_1, tau_2 = resistance_1 * capacitance_1, resistance_2 * capacitance_2
    spread = (tau_1 + tau_2) ** 2 - 4 * tau_1 * tau_2 * (1 - gain_1 * gain_2)
    rate = (-(tau_1 + tau_2) + np.sqrt(spread)) / (2 * tau_1 * tau_2)
    return 1 / rate


def longest_tau(window, resolution, issue_cycles, fixed, time, period, floor_log10_years):
    """Largest time constant of a last stage resolving for TIME that keeps the MTBF at
    FLOOR_LOG10_YEARS, with the other stages given in FIXED as (time, tau)."""
    time = _positive(time, "time")
    base = _entry_log(window, resolution, issue_cycles) - _regeneration(fixed)
    allowed = np.log(period / SECONDS_PER_YEAR) - floor_log10_years * np.log(10)
    if base <= allowed:
        return float("inf")
    return time / (base - allowed)
