"""Phase-domain model of the loop: line table, periodic detector and the controller cycle by cycle."""

import csv
import dataclasses
import numbers
import pathlib

import numpy as np
import scipy.linalg

from qdll import codes

TOP = codes.TOP
SLICES = codes.SLICES
INPUT_CYCLES_PER_CONTROL = 4

# RTL state encoding of rtl/qdll_ctrl.sv
STATES = ("STARTUP", "SEARCH", "ACQUIRE", "TRACK", "STANDBY", "WAKE")
STARTUP, SEARCH, ACQUIRE, TRACK, STANDBY, WAKE = STATES

STARTUP_FLUSH = 7  # 8 cycles
WAKE_FLUSH = 2
REARM_STEPS = 24
COARSE_MAX = 23
PROBE_PHASES = 4  # one settle cycle, three samples
# Probe after a "too short" probe. From c = 7 the next probe is 11, not 15: a probe that
# follows a "too short" one must not pass 2·D_r = T where the last one sat under (1 - d)·T,
# so successive probes' delays stay under 1/(1 - d) apart, at 45 to 55% input duty.
NEXT_PROBE = {0: 1, 1: 3, 3: 7, 7: 11, 11: 15, 15: COARSE_MAX}

# REGISTER MAP
ADDR_NBW = 0x0
ADDR_WAKE = 0x1
ADDR_LOL = 0x2
ADDR_PRESET = 0x3
ADDR_COMMAND = 0x4
ADDR_OFFSET = 0x5
COMMAND_LOAD = 0x01
COMMAND_SEARCH = 0x02
REGISTER_RANGES = {"n_bw": (2, 15), "wake_count": (0, 255), "lol_count": (2, 15), "preset": (0, TOP)}
REGISTER_NAMES = {ADDR_NBW: "n_bw", ADDR_WAKE: "wake_count", ADDR_LOL: "lol_count", ADDR_PRESET: "preset"}
OFFSET_MAX = 31

# The RTL samples lead on ck_ctl's falling edge and decides on it at the next rising edge,
# which registers the code that the lines take at once. Every decision therefore sees the
# outcome of the one before, which is Eq. 6.40 with no cycle of delay added.
LOOP_DELAY = 0  # N_d, controller cycles


class ModelError(ValueError):
    pass


# INPUTS

def whole_number(value, name):
    """VALUE as an int; a bool, None, a string, NaN or a fraction is refused."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} is {value!r}, not a number")
    if not np.isfinite(value) or value != int(value):
        raise ModelError(f"{name} is {value!r}, not a whole number")
    return int(value)


def register_value(name, value):
    """VALUE as register NAME holds it after a write: the 8-bit port carries 0 to 255 and
    the register clamps that to its own range."""
    number = whole_number(value, name)
    if not 0 <= number <= 0xFF:
        raise ModelError(f"{name} is {number}, which the 8-bit register port cannot carry")
    low, high = REGISTER_RANGES[name]
    return min(max(number, low), high)


def offset_value(value):
    """The offset register after a write of the byte VALUE, read as two's complement."""
    number = whole_number(value, "offset")
    if not 0 <= number <= 0xFF:
        raise ModelError(f"offset is {number}, which the 8-bit register port cannot carry")
    signed = number - 0x100 if number & 0x80 else number
    return min(max(signed, -OFFSET_MAX), OFFSET_MAX)


def offset_byte(offset):
    """The byte that writes the signed OFFSET, two's complement."""
    number = whole_number(offset, "offset")
    if not -0x80 <= number <= 0x7F:
        raise ModelError(f"offset {number} does not fit one signed byte")
    return number & 0xFF


# LINE

class Line:
    """Delay D(k) of one line at code k = 8c + f, interpolated linearly between measured codes.

    CODES must rise strictly from 0 to 184 and DELAYS (seconds) be finite and positive.
    The measured table is usually the coarse codes (f = 0) plus fine tables around
    the codes of interest, so D is exact at every measured code and linear between.
    """

    def __init__(self, table_codes, delays):
        table_codes = np.asarray(table_codes)
        delays = np.asarray(delays, dtype=float)
        if table_codes.ndim != 1 or table_codes.shape != delays.shape or table_codes.size < 2:
            raise ModelError("a line table needs one delay per code and at least two codes")
        if not np.all(np.equal(np.mod(table_codes, 1), 0)):
            raise ModelError("line codes must be whole numbers")
        table_codes = table_codes.astype(int)
        if np.any(np.diff(table_codes) <= 0):
            raise ModelError("line codes must rise strictly")
        if table_codes[0] != 0 or table_codes[-1] != TOP:
            raise ModelError(f"a line table must span codes 0 to {TOP}, not {table_codes[0]} to {table_codes[-1]}")
        if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
            raise ModelError("line delays must be finite and positive")
        self.codes = table_codes
        self.delays = delays

    @classmethod
    def from_table(cls, path, edge="fall"):
        """Line from a delay table as the line bench writes it (line_delays.csv).

        Columns run, code, rise_ps, fall_ps. Rows of a fine run replace those of the
        coarse run at the same code, and two fine rows of one code are averaged.
        """
        if edge not in ("rise", "fall"):
            raise ModelError(f"edge must be rise or fall, not {edge!r}")
        path = pathlib.Path(path)
        if not path.is_file():
            raise ModelError(f"no line table {path}")
        coarse, fine = {}, {}
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"run", "code", f"{edge}_ps"} <= set(reader.fieldnames):
                raise ModelError(f"{path} lacks the columns run, code and {edge}_ps")
            for number, row in enumerate(reader, start=2):
                try:
                    code = int(row["code"])
                    delay = float(row[f"{edge}_ps"]) * 1e-12
                except (TypeError, ValueError):
                    raise ModelError(f"{path} line {number} is not a code and a delay: {row}") from None
                (coarse if row["run"] == "coarse" else fine).setdefault(code, []).append(delay)
        table = {code: float(np.mean(values)) for code, values in coarse.items()}
        table.update({code: float(np.mean(values)) for code, values in fine.items()})
        if not table:
            raise ModelError(f"{path} holds no delays")
        ordered = sorted(table)
        return cls(ordered, [table[code] for code in ordered])

    def delay(self, k):
        """D(k) in seconds; K may be an array or fractional."""
        k = np.asarray(k, dtype=float)
        if np.any(k < 0) or np.any(k > TOP):
            raise ModelError(f"code outside 0..{TOP}")
        value = np.interp(k, self.codes, self.delays)
        return float(value) if value.ndim == 0 else value

    def coarse_step(self):
        """Mean coarse step, D(184) - D(0) over 23 steps."""
        return (self.delay(TOP) - self.delay(0)) / (TOP // SLICES)

    def lock_code(self, period, offset=0.0):
        """Fractional code at which 2·D(k) + offset first reaches T/2, or None outside the range."""
        two_d = 2 * self.delay(np.arange(TOP + 1)) + offset
        target = period / 2
        above = np.flatnonzero(two_d >= target)
        if two_d[0] >= target or above.size == 0:
            return None
        k = int(above[0])
        return k - 1 + (target - two_d[k - 1]) / (two_d[k] - two_d[k - 1])

    def scaled(self, table_codes, factors):
        """This line with D(k) multiplied by a factor interpolated linearly over the codes given."""
        table_codes = np.asarray(table_codes, dtype=float)
        factors = np.asarray(factors, dtype=float)
        if table_codes.shape != factors.shape or table_codes.size < 1 or np.any(np.diff(table_codes) <= 0):
            raise ModelError("scale factors need rising codes, one factor each")
        if not np.all(np.isfinite(factors)) or np.any(factors <= 0):
            raise ModelError("scale factors must be finite and positive")
        return Line(self.codes, self.delays * np.interp(self.codes, table_codes, factors))


# DRIFT

@dataclasses.dataclass(frozen=True)
class Sensitivity:
    """Relative change of D per kelvin and per volt, by code (linear in k between the codes given)."""
    codes: tuple
    per_kelvin: tuple
    per_volt: tuple

    def factors(self, temp_change=0.0, vdd_change=0.0):
        return 1 + np.asarray(self.per_kelvin) * temp_change + np.asarray(self.per_volt) * vdd_change


def sensitivity(table_codes, delays, delays_temp, temp_change, delays_low=None, delays_high=None, vdd_change=None):
    """Sensitivity from delays at the corner, at a temperature TEMP_CHANGE away and, optionally,
    at the supply VDD_CHANGE below and above the corner's, all at the same codes."""
    delays = np.asarray(delays, dtype=float)
    if np.any(delays <= 0) or not np.all(np.isfinite(delays)) or temp_change == 0:
        raise ModelError("sensitivity needs positive delays and a temperature change")
    per_kelvin = (np.asarray(delays_temp, dtype=float) / delays - 1) / temp_change
    if delays_low is None:
        per_volt = np.zeros_like(delays)
    else:
        per_volt = (np.asarray(delays_high, dtype=float) - np.asarray(delays_low, dtype=float)) / (2 * vdd_change) / delays
    if not (np.all(np.isfinite(per_kelvin)) and np.all(np.isfinite(per_volt))):
        raise ModelError("sensitivity is not finite")
    return Sensitivity(tuple(int(c) for c in table_codes), tuple(per_kelvin), tuple(per_volt))


def drifted(line, sens, temp_change=0.0, vdd_change=0.0):
    """The line after a change of temperature and supply."""
    return line.scaled(sens.codes, sens.factors(temp_change, vdd_change))


# DETECTOR

class Detector:
    """Bang-bang detector, periodic in the input period T (Digital Delay Lock Techniques, Sect. 6.4).

    ck0 rises at 0 and falls at DUTY·T (high time over T). The lines carry both edges, so
    ck180 falls 2·D_f after each falling edge of ck0 and rises 2·D_r after each rising
    edge. The detector reads ckfb, ck180 inverted, at ck0's rising edge: `lead` is 1
    ("too short", step up) while ck180 is low there, from 2·D_f after a falling edge to
    2·D_r after the next rising edge, and 0 otherwise. With equal delays the "too long"
    window is DUTY·T wide, from 2·D = (1 - DUTY)·T to 2·D = T (design review, finding 21).
    OFFSET is the flip point as ck0 rising minus ck180's edge, taken alike for both of
    ck180's edges, so the loop settles at 2·D_f = (1 - DUTY)·T - offset. Within WINDOW/2
    of either of ck180's edges `lead` is drawn from a seeded generator.

    phase_error is e = T/2 - ((2·D_f + offset + (DUTY - 1/2)·T) mod T), in (-T/2, T/2]:
    ckr's rising edge minus ckfb's rising edge nearest to it, positive when the lines
    are short, which is the loop's error near lock.
    """

    def __init__(self, offset=0.0, window=0.0, seed=1):
        if not (np.isfinite(offset) and np.isfinite(window)) or window < 0:
            raise ModelError("detector offset and window must be finite, the window not negative")
        self.offset = float(offset)
        self.window = float(window)
        self.seed = seed
        self.random = np.random.default_rng(seed)

    def phase_error(self, two_d, period, duty=0.5):
        _duty(duty)
        return period / 2 - np.mod(two_d + self.offset + (duty - 0.5) * period, period)

    def lead(self, two_d, period, duty=0.5, two_d_rise=None):
        """Decision at one rising edge of ck0. TWO_D is both lines' falling delay 2·D_f, and
        TWO_D_RISE their rising delay 2·D_r (default: equal to TWO_D)."""
        _duty(duty)
        two_d_rise = two_d if two_d_rise is None else two_d_rise
        since_fall = float(np.mod(-(duty * period + two_d + self.offset), period))
        since_rise = float(np.mod(-(two_d_rise + self.offset), period))
        nearest = min(since_fall, period - since_fall, since_rise, period - since_rise)
        if nearest <= self.window / 2:
            return int(self.random.integers(2))
        return int(since_fall < since_rise)


def _duty(duty):
    if isinstance(duty, (bool, np.bool_)) or not (isinstance(duty, numbers.Real) and 0 < duty < 1):
        raise ModelError(f"duty cycle {duty!r} is not between 0 and 1")


# CONTROLLER

@dataclasses.dataclass
class Inputs:
    """Controller inputs as a rising edge of ck_ctl samples them."""
    rst_n: int = 1
    standby: int = 0
    ck_alive: int = 1
    reg_we: int = 0
    reg_addr: int = 0
    reg_wdata: int = 0


def weights(odd, fine):
    """wsel of a code: slice i takes chain O where set."""
    return tuple(int(i >= fine) if odd else int(i < fine) for i in range(SLICES))


class Controller:
    """rtl/qdll_ctrl.sv cycle for cycle: call falling_edge(lead) and rising_edge(inputs) in turn.

    Every register of the RTL is an attribute of the same name (tap indices index_e and
    index_o stand for the one-hot sel_e and sel_o, and index_e_b, index_o_b and wsel_b are
    line B's). Line A takes the code k + d and line B k - d, where k is `code` and d is
    `applied`, the offset in force. `lead_fall` is the detector output
    taken at the falling edge of ck_ctl, and the rising edge decides on it. Reset
    (rst_n low) is asynchronous: reset() clears everything, and the two-flop reset
    synchroniser lets the state machine run from the third rising edge after release.
    N_bw, wake_count and the lol count start as if written through the register port.

    LOOP_DELAY is N_d of Digital Delay Lock Techniques, Sect. 6.6.3, in controller cycles:
    that many rising-edge flops, cleared by reset, hold `lead_fall` before the decision
    logic takes it, so the decision at rising edge n takes the sample of the falling edge
    after rising edge n - 1 - N_d. Every use of `lead` is delayed alike, the search's
    votes included.
    """

    def __init__(self, n_bw=4, wake_count=32, lol_count=8, loop_delay=LOOP_DELAY):
        values = {name: register_value(name, value)
                  for name, value in (("n_bw", n_bw), ("wake_count", wake_count), ("lol_count", lol_count))}
        delay = whole_number(loop_delay, "loop_delay")
        if delay < 0:
            raise ModelError(f"loop_delay is {delay}, below zero")
        self.loop_delay = delay
        self.reset()
        self.n_bw, self.wake_count, self.lol_count = values["n_bw"], values["wake_count"], values["lol_count"]

    def reset(self):
        self.reset_meta = self.reset_n = 0
        self.standby_meta = self.standby_sync = 0
        self.lost_meta = self.lost_sync = 1
        self.lead_fall = 0
        self.lead_delayed = [0] * self.loop_delay
        self.decision = 0
        self.n_bw, self.wake_count, self.lol_count, self.preset = 4, 32, 8, 0
        self.offset = 0
        self._clear_core()

    def _clear_core(self):
        for field in dataclasses.fields(_Snapshot):
            setattr(self, field.name, field.default)
        self.en = 0

    # OUTPUTS

    @property
    def lock(self):
        return self.lock_q

    @property
    def code_a(self):
        return self.code + self.applied

    @property
    def code_b(self):
        return self.code - self.applied

    @property
    def offset_pending(self):
        return int(self.offset != self.applied)

    def setting(self):
        """The select setting driven to line A."""
        return codes.Setting(2 * self.index_e, 2 * self.index_o + 1, self.wsel)

    def setting_b(self):
        """The select setting driven to line B."""
        return codes.Setting(2 * self.index_e_b, 2 * self.index_o_b + 1, self.wsel_b)

    # CLOCK EDGES

    def falling_edge(self, lead):
        if self.reset_n:
            self.lead_fall = int(bool(lead))

    def rising_edge(self, inputs=None):
        inputs = inputs or Inputs()
        if not inputs.rst_n:
            self.reset()
            return
        reset_n_before = self.reset_n
        standby_sync, lost_sync = self.standby_sync, self.lost_sync
        self.reset_n, self.reset_meta = self.reset_meta, 1
        self.standby_sync, self.standby_meta = self.standby_meta, int(bool(inputs.standby))
        if not inputs.ck_alive:
            self.lost_sync = self.lost_meta = 1
        else:
            self.lost_sync, self.lost_meta = self.lost_meta, 0
        if not reset_n_before:
            return
        if self.loop_delay:
            self.decision = self.lead_delayed[-1]
            self.lead_delayed = [self.lead_fall] + self.lead_delayed[:-1]
        else:
            self.decision = self.lead_fall
        self._registers(inputs)
        self._next(inputs, standby_sync, lost_sync)

    def _registers(self, inputs):
        self._old = (self.n_bw, self.wake_count, self.lol_count, self.preset, self.offset)
        self._load_request = self._search_request = False
        if not inputs.reg_we:
            return
        data = whole_number(inputs.reg_wdata, "reg_wdata")
        if not 0 <= data <= 0xFF:
            raise ModelError(f"reg_wdata is {data}, which the 8-bit register port cannot carry")
        self._load_request = inputs.reg_addr == ADDR_COMMAND and bool(data & COMMAND_LOAD)
        self._search_request = inputs.reg_addr == ADDR_COMMAND and bool(data & COMMAND_SEARCH)
        name = REGISTER_NAMES.get(inputs.reg_addr)
        if name is not None:
            setattr(self, name, register_value(name, data))
        if inputs.reg_addr == ADDR_OFFSET:
            self.offset = offset_value(data)

    def _next(self, inputs, standby_sync, lost_sync):
        n_bw, wake_count, lol_count, preset, offset = self._old
        old = _Snapshot(**{field.name: getattr(self, field.name) for field in dataclasses.fields(_Snapshot)})
        new = dataclasses.replace(old)
        new.pending = 0
        new.finishing = 0
        searched = old.state == SEARCH and (old.finishing or old.parked)
        new.reference = old.code if old.lock_q or searched else old.reference
        lost_lock = 0
        up = old.pending_up if old.pending else self.decision
        step = 1 if up else -1
        code_a, code_b = old.code + old.applied, old.code - old.applied
        blocked = (old.code == TOP) if up else (old.code == 0)
        give_way = not (_inside(code_a + step) and _inside(code_b + step))
        line_a = _line_step(code_a, old.index_e, old.index_o, up)
        line_b = _line_step(code_b, old.index_e_b, old.index_o_b, up)

        # correction schedule
        decide = 0
        if old.state == ACQUIRE:
            decide = not old.pending
        elif old.state == TRACK:
            decide = not old.pending and old.interval == 0
        elif old.state == WAKE:
            decide = not old.pending and old.flush == 0 and old.timer != 0
        step_request = decide or old.pending
        reversal = decide and old.have_last and self.decision != old.last_up

        # direction history
        if decide:
            new.have_last = 1
            new.last_up = self.decision
            if reversal and old.reversals != 2:
                new.reversals = old.reversals + 1
            if reversal and old.reversals == 1:
                new.lock_q = 1
            if old.state == TRACK:
                new.run = old.run + 1 if (old.have_last and not reversal and old.run != 15) else 1
                if new.run >= lol_count:
                    new.lol = 1
                    new.lock_q = 0
                    lost_lock = 1

        # code and chains; a chain that must move shifts first and the step waits a cycle
        if step_request:
            if blocked:
                new.oor = 1
                new.oor_fast = int(not up)
            elif give_way:
                # A line's code would pass an end, so the offset steps toward 0 first and
                # the correction stays pending (design review, finding 27).
                _offset_step(old, new, -1 if old.applied > 0 else 1)
                new.pending = 1
                new.pending_up = up
            elif _moves(new, line_a, line_b):
                new.pending = 1
                new.pending_up = up
            else:
                new.code = old.code + step
                new.wsel = line_a.weights
                new.wsel_b = line_b.weights
                new.oor = new.oor_fast = 0

        # offset walk on TRACK's idle cycles, one step toward the register, not past an end
        walk = old.state == TRACK and not step_request and old.applied != offset
        if walk:
            toward = 1 if offset > old.applied else -1
            if _inside(code_a + toward) and _inside(code_b - toward):
                _offset_step(old, new, toward)

        # sequencing
        if old.state == STARTUP:
            if old.flush == 0:
                new.state = SEARCH
            else:
                new.flush = old.flush - 1
        elif old.state == SEARCH:
            self._search(old, new)
        elif old.state == ACQUIRE:
            if reversal:
                new.state = TRACK
                new.interval = n_bw - 1
                new.run = 0
        elif old.state == TRACK:
            if decide:
                new.interval = n_bw - 1
            elif old.interval != 0:
                new.interval = old.interval - 1
        elif old.state == WAKE:
            if old.flush != 0:
                new.flush = old.flush - 1
            elif old.timer != 0:
                new.timer = old.timer - 1
            elif not old.pending:
                new.state = TRACK
                new.interval = n_bw - 1
                new.run = 0
        elif old.state == STANDBY:
            if self._load_request:
                # the applied offset is clipped so that both codes stay in 0..184 (finding 27)
                reach = min(preset, TOP - preset)
                _place(new, preset, max(-reach, min(old.applied, reach)))
                new.reference = preset
            if not standby_sync:
                new.state = WAKE
                new.flush = WAKE_FLUSH
                new.timer = wake_count

        # rearm, loss of lock and host request
        if old.state in (ACQUIRE, TRACK, WAKE) and not old.lock_q and abs(old.code - old.reference) >= REARM_STEPS:
            new.state = SEARCH
        if lost_lock:
            new.state = SEARCH
        if self._search_request and old.state not in (STANDBY, STARTUP):
            new.state = SEARCH

        # stopped input clock
        if lost_sync:
            new.lock_q = 0
            if old.state in (STARTUP, SEARCH):
                new.state = STARTUP
                new.flush = STARTUP_FLUSH
            elif old.state != STANDBY:
                new.state = WAKE
                new.flush = WAKE_FLUSH
                new.timer = wake_count

        if standby_sync:
            new.state = STANDBY
            new.lock_q = 0

        # fresh search from probe c = 0
        if new.state == SEARCH and (old.state != SEARCH or self._search_request):
            new.probe, new.low, new.high = 0, 0, COARSE_MAX
            new.phase = new.votes = new.bisect = new.finishing = new.parked = 0
            new.pending = new.lock_q = new.oor = new.oor_fast = 0
            _place(new, 0)

        # fresh acquisition history on entry to ACQUIRE or WAKE
        if new.state in (ACQUIRE, WAKE) and new.state != old.state:
            new.reversals = 0
            new.have_last = 0
            new.lock_q = 0
            new.lol = 0
            new.run = 0

        for field in dataclasses.fields(_Snapshot):
            setattr(self, field.name, getattr(new, field.name))
        self.en = int(new.state != STANDBY)

    # SEARCH
    # Probes at f = 0 of c = 0, 1, 3, 7, 11, 15, 23 (NEXT_PROBE) until the first "too long",
    # then bisection of the last interval (Digital Delay Lock Techniques, Sect. 6.6.4). Both
    # lines walk to each probe and to the result one coarse step an edge, and the walk holds
    # phase 0. A probe then settles one cycle (phase 0) and is read by a majority of the
    # samples of phases 1 to 3.

    def _search(self, old, new):
        goal = SLICES * old.probe
        arrived = old.code + old.applied == goal and old.code - old.applied == goal
        if old.finishing and arrived:
            new.state = ACQUIRE
            return
        if old.parked:
            return
        if old.finishing or (old.phase == 0 and not arrived):
            new.finishing = old.finishing
            _walk(old, new, goal)
            return
        if old.phase != PROBE_PHASES - 1:
            new.phase = old.phase + 1
            if old.phase != 0:
                new.votes = old.votes + self.decision
            return
        short = old.votes + self.decision >= 2
        low = old.probe if short else old.low
        high = old.high if short else old.probe
        new.phase = new.votes = 0
        new.low, new.high = low, high
        if not old.bisect and not short and old.probe == 0:
            new.parked, new.oor, new.oor_fast = 1, 1, 1
        elif not old.bisect and short and old.probe == COARSE_MAX:
            new.parked, new.oor, new.oor_fast = 1, 1, 0
        elif not old.bisect and short:
            new.probe = NEXT_PROBE[old.probe]
        elif high - low == 1:
            new.probe = low
            new.finishing = 1
        else:
            new.probe = (low + high) // 2
            new.bisect = 1
        _walk(old, new, SLICES * new.probe)


def _inside(code):
    return 0 <= code <= TOP


def _placement(code):
    """Tap indices and weights of CODE as a preset load places them."""
    coarse, fine = divmod(code, SLICES)
    return 11 if coarse == 23 else (coarse + 1) // 2, coarse // 2, weights(coarse % 2, fine)


def _place(registers, code, applied=0):
    """Both lines placed at CODE + APPLIED and CODE - APPLIED."""
    registers.code = code
    registers.applied = applied
    registers.index_e, registers.index_o, registers.wsel = _placement(code + applied)
    registers.index_e_b, registers.index_o_b, registers.wsel_b = _placement(code - applied)


@dataclasses.dataclass(frozen=True)
class _LineStep:
    """One line's step from its code: chain moves it needs first, and its weights after."""
    index_e: int
    index_o: int
    move_e: bool
    move_o: bool
    weights: tuple


def _line_step(code, index_e, index_o, up):
    return _line_move(code + 1 if up else code - 1, index_e, index_o)


def _line_move(step_code, index_e, index_o):
    """One line's move to STEP_CODE by the lazy chain rule."""
    coarse, fine = divmod(step_code, SLICES)
    use_e = coarse % 2 == 0 or fine != 0
    use_o = coarse % 2 == 1 or fine != 0
    need_e = coarse // 2 + coarse % 2
    need_o = coarse // 2
    move_e = use_e and index_e != need_e
    move_o = use_o and index_o != need_o
    next_e = index_e + (1 if need_e > index_e else -1) if move_e else index_e
    next_o = index_o + (1 if need_o > index_o else -1) if move_o else index_o
    return _LineStep(next_e, next_o, move_e, move_o, weights((step_code >> 3) & 1, step_code & 7))


def _moves(new, line_a, line_b):
    """Shift the chains that LINE_A's and LINE_B's steps need moved; True if any did."""
    if not (line_a.move_e or line_a.move_o or line_b.move_e or line_b.move_o):
        return False
    new.index_e, new.index_o = line_a.index_e, line_a.index_o
    new.index_e_b, new.index_o_b = line_b.index_e, line_b.index_o
    return True


def _toward(code, goal):
    """One coarse step of a search walk from CODE toward GOAL; every code in SEARCH has f = 0."""
    return code + SLICES * ((goal > code) - (goal < code))


def _walk(old, new, goal):
    """One edge of the search's walk of both lines toward GOAL. Where either line's next code
    needs a chain move, only the chains shift this edge, while they carry no weight."""
    code_a, code_b = _toward(old.code + old.applied, goal), _toward(old.code - old.applied, goal)
    line_a = _line_move(code_a, old.index_e, old.index_o)
    line_b = _line_move(code_b, old.index_e_b, old.index_o_b)
    if not _moves(new, line_a, line_b):
        new.code, new.applied = (code_a + code_b) // 2, (code_a - code_b) // 2
        new.wsel = line_a.weights
        new.wsel_b = line_b.weights


def _offset_step(old, new, toward):
    """One offset step of TOWARD (+1 or -1): line A's code moves with it and line B's against
    it. Where either line needs a chain move, only the chains shift this cycle."""
    line_a = _line_step(old.code + old.applied, old.index_e, old.index_o, toward > 0)
    line_b = _line_step(old.code - old.applied, old.index_e_b, old.index_o_b, toward < 0)
    if not _moves(new, line_a, line_b):
        new.applied = old.applied + toward
        new.wsel = line_a.weights
        new.wsel_b = line_b.weights


@dataclasses.dataclass
class _Snapshot:
    state: str = STARTUP
    code: int = 0
    index_e: int = 0
    index_o: int = 0
    wsel: tuple = (0,) * SLICES
    applied: int = 0
    index_e_b: int = 0
    index_o_b: int = 0
    wsel_b: tuple = (0,) * SLICES
    flush: int = STARTUP_FLUSH
    timer: int = 0
    interval: int = 0
    run: int = 0
    reversals: int = 0
    last_up: int = 0
    have_last: int = 0
    pending: int = 0
    pending_up: int = 0
    lock_q: int = 0
    lol: int = 0
    oor: int = 0
    oor_fast: int = 0
    reference: int = 0
    probe: int = 0
    low: int = 0
    high: int = COARSE_MAX
    phase: int = 0
    votes: int = 0
    bisect: int = 0
    finishing: int = 0
    parked: int = 0


# LOOP

@dataclasses.dataclass
class Trace:
    """One row per rising edge of ck_ctl.

    cycles: input cycles from the release (reset or standby) to that edge, 4 per
    controller cycle, with the release taken just after the edge before the first row.
    code, state, lock, oor, applied: the controller's registers just after the edge.
    error: the detector's phase error in seconds for the codes in force after the edge,
    as Detector.phase_error gives it (ckr rising minus ckfb rising, positive when the
    lines are short); NaN while the lines are gated.
    """
    cycles: np.ndarray
    state: np.ndarray
    code: np.ndarray
    lock: np.ndarray
    oor: np.ndarray
    error: np.ndarray
    applied: np.ndarray

    @property
    def code_a(self):
        return self.code + self.applied

    @property
    def code_b(self):
        return self.code - self.applied

    def first(self, mask):
        """Input cycles at the first row where MASK holds, or None."""
        index = np.flatnonzero(mask)
        return int(self.cycles[index[0]]) if index.size else None

    def lock_cycles(self):
        return self.first(self.lock == 1)


def run_loop(controller, line, detector, period, cycles, inputs=None, line_b=None, duty=0.5, rise=None):
    """Close the loop for CYCLES controller cycles and return the Trace.

    INPUTS maps a row index to the Inputs of that rising edge (default: running). LINE
    holds the lines' falling delays (ck0's falling edge) and RISE, when given, their
    rising delays; otherwise both edges take LINE's. LINE_B, when given, is line B's
    falling table; otherwise both lines follow LINE. LINE and RISE may be callables of
    the row index returning a Line, for drift during the run. DUTY is the input's duty
    cycle, which places the falling edge that the lines carry. Line A sits at the
    controller's code_a and line B at its code_b.
    """
    inputs = inputs or {}
    rows = {name: [] for name in ("cycles", "state", "code", "lock", "oor", "error", "applied")}
    lead = controller.lead_fall
    for row in range(cycles):
        controller.rising_edge(inputs.get(row, Inputs()))
        line_now = line(row) if callable(line) else line
        second = line_b or line_now
        if controller.en:
            two_d = line_now.delay(controller.code_a) + second.delay(controller.code_b)
            two_d_rise = None
            if rise is not None:
                rise_now = rise(row) if callable(rise) else rise
                two_d_rise = rise_now.delay(controller.code_a) + rise_now.delay(controller.code_b)
            error = float(detector.phase_error(two_d, period, duty))
            lead = detector.lead(two_d, period, duty, two_d_rise)
        else:
            error = np.nan
        controller.falling_edge(lead)
        rows["cycles"].append(INPUT_CYCLES_PER_CONTROL * (row + 1))
        rows["state"].append(controller.state)
        rows["code"].append(controller.code)
        rows["lock"].append(controller.lock)
        rows["oor"].append(controller.oor)
        rows["error"].append(error)
        rows["applied"].append(controller.applied)
    return Trace(**{name: np.asarray(values) for name, values in rows.items()})


def cold_lock(line, detector, period, cycles=256, duty=0.5, loop_delay=LOOP_DELAY, rise=None):
    """Trace from reset release, every register at its reset value. RISE is the lines'
    rising-delay table, as run_loop takes it."""
    return run_loop(Controller(loop_delay=loop_delay), line, detector, period, cycles, duty=duty, rise=rise)


def locked_quarter_error(line, detector, period, duty=0.5, cycles=512, window=64, loop_delay=LOOP_DELAY):
    """Line A's mean delay over the last WINDOW controller cycles of a cold lock, less T/4 (s).

    WINDOW should hold whole limit cycles (8 controller cycles at the reset N_bw), so
    that the mean sits between the codes that the limit cycle visits. The run takes a
    fresh copy of DETECTOR with its seed.
    """
    window = whole_number(window, "window")
    if not 0 < window <= cycles:
        raise ModelError(f"window of {window} cycles does not fit a run of {cycles}")
    detector = Detector(detector.offset, detector.window, detector.seed)
    trace = cold_lock(line, detector, period, cycles, duty, loop_delay)
    if not np.all(trace.lock[-window:] == 1):
        raise ModelError(f"no steady lock over the last {window} of {cycles} controller cycles at duty cycle {duty}")
    return float(np.mean(line.delay(trace.code_a[-window:]))) - period / 4


def wake_response(line, detector, period, preset, n_bw=4, wake_count=32, cycles=40, loop_delay=LOOP_DELAY):
    """Loop response from standby at a preset code, as the transistor loop bench runs it.

    The controller starts out of reset in STANDBY with N_bw and wake_count written,
    the preset loaded (which also loads the rearm reference), and the detector holding
    the decision of the preset code. Standby is released just after the rising edge
    before the first row of the Trace, so row i is the (i + 1)th rising edge after the
    release and its `cycles` is 4·(i + 1) input cycles from the release. The trace's
    error has the loop bench's sign: rising edge of ckr minus rising edge of ckfb.
    """
    n_bw = register_value("n_bw", n_bw)
    wake_count = register_value("wake_count", wake_count)
    preset = register_value("preset", preset)
    controller = Controller(loop_delay=loop_delay)
    setup = [Inputs(standby=1)] * 4 + [
        Inputs(standby=1, reg_we=1, reg_addr=ADDR_NBW, reg_wdata=n_bw),
        Inputs(standby=1, reg_we=1, reg_addr=ADDR_WAKE, reg_wdata=wake_count),
        Inputs(standby=1, reg_we=1, reg_addr=ADDR_PRESET, reg_wdata=preset),
        Inputs(standby=1, reg_we=1, reg_addr=ADDR_COMMAND, reg_wdata=COMMAND_LOAD),
        Inputs(standby=1),
    ]
    for edge in setup:
        controller.rising_edge(edge)
    if controller.state != STANDBY or controller.code != preset:
        raise ModelError(f"standby set-up ended in {controller.state} at code {controller.code}")
    controller.falling_edge(detector.lead(2 * line.delay(controller.code), period))
    return run_loop(controller, line, detector, period, cycles)


# JITTER

def supply_jitter_pp(sensitivity, ripple_pp, ripple_freq, path_delay):
    """Peak-to-peak time-interval error of a path for sinusoidal supply ripple.

    SENSITIVITY is the path delay's change per volt (s/V). Each edge sees the supply
    averaged over its flight time (Digital Delay Lock Techniques, Sect. 6.8, Eq. 6.46,
    6.47 and 6.52), which scales the ripple by sinc(f·D). The time-interval error is
    taken over the whole path delay, which is Eq. 6.57 with sin(pi·f·k·T) at 1 and the
    reference's D/V_DD replaced by the measured sensitivity.
    """
    values = (sensitivity, ripple_pp, ripple_freq, path_delay)
    if not all(np.isfinite(value) for value in values) or ripple_pp < 0 or ripple_freq < 0 or path_delay <= 0:
        raise ModelError("supply jitter needs finite figures, a positive path delay and no negative ripple")
    return abs(sensitivity) * ripple_pp * abs(np.sinc(ripple_freq * path_delay))


@dataclasses.dataclass(frozen=True)
class Transfer:
    """Input-jitter transfer at one modulation frequency.

    gain and phase (radians, negative where the output lags) are those of the output
    phase's component at the modulation frequency over the input phase's. limit_cycle
    is the amplitude (s) of the output's component at that frequency in the same run
    with no modulation.
    """
    gain: float
    phase: float
    limit_cycle: float


def modulation_component(record, cycles_per_period):
    """Complex amplitude a + jb of the component a·sin(ωn) + b·cos(ωn) in RECORD, one
    sample an input cycle n, with ω = 2π / CYCLES_PER_PERIOD.

    The sinusoid is fitted together with the record's mean by least squares, which over
    whole periods of the modulation is the projection onto it. A record that is not a
    whole number of periods is refused. A delay of τ samples shows as the phase -ωτ.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise ModelError(f"the modulation record has the shape {record.shape}, not one row of samples")
    if record.size == 0:
        raise ModelError("the modulation record is empty")
    if not np.all(np.isfinite(record)):
        raise ModelError("the modulation record is not finite")
    _whole_periods(record.size, cycles_per_period)
    omega = 2 * np.pi / cycles_per_period
    samples = np.arange(record.size)
    basis = np.column_stack([np.sin(omega * samples), np.cos(omega * samples), np.ones(record.size)])
    (sine, cosine, _), *_ = scipy.linalg.lstsq(basis, record)
    return complex(sine, cosine)


def _whole_periods(samples, cycles_per_period):
    if not (np.isfinite(cycles_per_period) and cycles_per_period > 2):
        raise ModelError(f"a modulation period of {cycles_per_period} input cycles is not above two")
    periods = samples / cycles_per_period
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-9 * periods:
        raise ModelError(f"{samples} input cycles are {periods:.6g} modulation periods, not a whole number")


def jitter_transfer(line, detector, period, frequency, amplitude, cycles=640, settle=256, loop_delay=LOOP_DELAY):
    """Transfer of a sinusoidal input phase modulation to the output, over CYCLES controller
    cycles after SETTLE cycles of cold lock.

    The detector compares a rising input edge with the falling edge half a period
    earlier sent through both lines, so it sees the modulation's change over half a
    period, and the output edge carries the input's phase plus D of the code in force.
    Both runs, with and without the modulation, start from a fresh controller and a
    fresh copy of DETECTOR with its seed.
    """
    if not (np.isfinite(frequency) and np.isfinite(amplitude)) or frequency <= 0 or amplitude <= 0:
        raise ModelError("jitter transfer needs a positive frequency and amplitude")
    cycles_per_period = 1 / (frequency * period)
    _whole_periods(INPUT_CYCLES_PER_CONTROL * cycles, cycles_per_period)
    omega = 2 * np.pi / cycles_per_period
    inputs, outputs = _modulated_run(line, detector, period, omega, amplitude, cycles, settle, loop_delay)
    _, still = _modulated_run(line, detector, period, omega, 0.0, cycles, settle, loop_delay)
    # The limit cycle of TRACK has a component at the modulation frequency where that
    # falls on one of its harmonics (100 MHz at 3.2 GHz, eight controller cycles), so the
    # unmodulated run's output is taken out before the component is read (design review,
    # finding 24).
    ratio = (modulation_component(outputs - still, cycles_per_period)
             / modulation_component(inputs, cycles_per_period))
    return Transfer(float(abs(ratio)), float(np.angle(ratio)), abs(modulation_component(still, cycles_per_period)))


def _modulated_run(line, detector, period, omega, amplitude, cycles, settle, loop_delay):
    """Input and output phase (s) of every input cycle, the input's A·sin(ωn)."""
    controller = Controller(loop_delay=loop_delay)
    detector = Detector(detector.offset, detector.window, detector.seed)
    run_loop(controller, line, detector, period, settle)
    if not controller.lock:
        raise ModelError("no lock before the jitter transfer run")
    inputs, outputs = [], []
    for row in range(cycles):
        controller.rising_edge(Inputs())
        delay = line.delay(controller.code_a)
        two_d = delay + line.delay(controller.code_b)
        first = INPUT_CYCLES_PER_CONTROL * row
        phase = amplitude * np.sin(omega * np.arange(first, first + INPUT_CYCLES_PER_CONTROL))
        inputs += list(phase)
        outputs += list(phase + delay)
        sample = first + INPUT_CYCLES_PER_CONTROL // 2
        seen = amplitude * (np.sin(omega * sample) - np.sin(omega * (sample - 0.5)))
        controller.falling_edge(detector.lead(two_d - seen, period))
    return np.asarray(inputs), np.asarray(outputs)
