from dataclasses import dataclass

from cocotb.triggers import Timer

from qdll import codes, model

# REGISTER MAP
NBW, WAKE_COUNT, LOL_COUNT, PRESET, COMMAND, OFFSET, APPLIED = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6
CODE, TAP_E, TAP_O, STATUS, WSEL, CODE_A, CODE_B = 0x8, 0x9, 0xA, 0xB, 0xC, 0xD, 0xE
LOAD, SEARCH_COMMAND = 0x1, 0x2
STATES = ("STARTUP", "SEARCH", "ACQUIRE", "TRACK", "STANDBY", "WAKE", "STATE6", "STATE7")
OFFSET_PENDING = 0x80    # STATUS bit
# Offset checks read these in turn, with STATUS every other cycle so that the state stays known.
ROTATION = (STATUS, APPLIED, STATUS, CODE_A, STATUS, CODE_B, STATUS, CODE, STATUS, OFFSET)

FEMTO = 1e-15


@dataclass
class Cycle:
    index: int            # controller cycle since the harness started
    state: str            # from the status read-back, so one cycle late; None while the port reads elsewhere
    lock: int
    lol: int
    oor: int
    oor_fast: int
    en: int
    code: int             # code line A delivers, None for a setting that delivers none
    delay: float          # mean of the two lines, s
    period: float         # input clock, s
    code_b: int = None    # code line B delivers
    rdata: int = None     # reg_rdata, which shows `shown` as the registers were one cycle before
    shown: int = None     # address that reg_rdata shows
    ck_alive: int = 1
    rst_n: int = 1
    offset: int = 0       # the offset register as the writes so far leave it

    @property
    def loop_code(self):
        """k, the mean of the two lines' codes, or None where it is unknown or not whole."""
        if self.code is None or self.code_b is None or (self.code + self.code_b) % 2:
            return None
        return (self.code + self.code_b) // 2

    @property
    def applied(self):
        return None if self.loop_code is None else self.code - self.loop_code


def level(signal):
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value)


def signed_byte(value):
    return value - 0x100 if value & 0x80 else value


def offset_register(data):
    """The OFFSET register after a write of DATA: signed, clamped to -31..+31."""
    return max(-model.OFFSET_MAX, min(model.OFFSET_MAX, signed_byte(data)))


def setting_of(sel_e, sel_o, wsel):
    """The line setting that the select outputs carry, or None when a chain is not one-hot."""
    if sel_e is None or sel_o is None or wsel is None:
        return None
    if bin(sel_e).count("1") != 1 or bin(sel_o).count("1") != 1:
        return None
    tap_e = 2 * (sel_e.bit_length() - 1)
    tap_o = 2 * (sel_o.bit_length() - 1) + 1
    return codes.Setting(tap_e, tap_o, tuple((wsel >> i) & 1 for i in range(codes.SLICES)))


class Harness:
    """Clocks the controller at ck_in/4 and closes its loop through the plant.

    The detector decides once an input cycle, half an input cycle ahead of the
    ck_ctl edges, as div4 places them, and the falling edge samples the second
    decision after a rising edge. The first decision after a rising edge still
    sees the codes from before it, because the edge it compares entered the line
    as the codes changed. The next three see the new codes.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.input_cycles = 0
        self.records = []
        self.violations = []
        self.writes = []
        self.changes = {}
        self.edges = []        # Plant.edge() at every rising edge, for the model's controller
        self.address = STATUS
        self.parked = 0        # cycles the address has rested on STATUS
        self.before = None
        self.shown = STATUS    # address driven at the last mid-cycle point
        self.offset = 0
        self.offset_checks = False
        self.turn = 0
        self.held_over = False  # lock from before a rate change, not yet dropped

    # PORTS
    def start(self):
        dut = self.dut
        dut.ck_ctl.value = 0
        dut.rst_n.value = 0
        dut.lead.value = 0
        dut.ck_alive.value = 1
        dut.standby.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0

    def set(self, **levels):
        """Change input pins at the next mid-cycle point, clear of both clock edges."""
        self.changes.update(levels)

    def inputs(self):
        dut = self.dut
        return model.Inputs(**{name: level(getattr(dut, name)) or 0
                               for name in ("rst_n", "standby", "ck_alive", "reg_we", "reg_addr", "reg_wdata")})

    def setting(self):
        """Line A's setting."""
        dut = self.dut
        return setting_of(level(dut.sel_e), level(dut.sel_o), level(dut.wsel))

    def setting_b(self):
        dut = self.dut
        return setting_of(level(dut.sel_e_b), level(dut.sel_o_b), level(dut.wsel_b))

    def settings(self):
        return self.setting(), self.setting_b()

    def fail(self, message):
        if len(self.violations) < 20:
            self.violations.append(f"cycle {self.cycle}: {message}")

    # DETECTOR
    def decide(self, settings):
        if level(self.dut.en) != 1:
            return
        found = [codes.code_of(setting) if setting is not None else None for setting in settings]
        if None in found:
            self.fail(f"the lines get settings that deliver no code ({settings[0]}, {settings[1]})")
            return
        self.dut.lead.value = int(self.plant.lead(*found))

    # CLOCK
    async def run(self, cycles=1):
        for _ in range(cycles):
            await self.one_cycle()

    async def one_cycle(self):
        quarter = round(self.plant.period / FEMTO / 4)
        dut = self.dut
        before = self.before if self.before is not None else self.settings()

        self.edges.append(self.plant.edge(self.inputs()))
        dut.ck_ctl.value = 1
        await Timer(2 * quarter, "fs")
        self.decide(before)
        await Timer(4 * quarter, "fs")
        self.decide(self.settings())
        await Timer(2 * quarter, "fs")
        dut.ck_ctl.value = 0
        await Timer(quarter, "fs")
        self.monitor()
        self.drive_port()
        await Timer(quarter, "fs")
        self.decide(self.settings())
        await Timer(4 * quarter, "fs")
        self.before = self.settings()
        self.decide(self.before)
        await Timer(2 * quarter, "fs")

        self.cycle += 1
        self.input_cycles += 4

    # MONITOR
    def monitor(self):
        dut = self.dut
        outputs = {name: level(getattr(dut, name)) for name in ("lock", "lol", "oor", "oor_fast", "en", "reg_rdata")}
        unknown = [name for name, value in outputs.items() if value is None]
        settings = self.settings()
        if unknown:
            self.fail(f"unknown outputs {', '.join(unknown)}")
        if None in settings:
            self.fail(f"a chain select of line {'A' if settings[0] is None else 'B'} is not one-hot or unknown")
        code, code_b = (codes.code_of(setting) if setting is not None else None for setting in settings)
        state = None
        if self.shown == STATUS and (self.parked >= 2 or self.offset_checks) and outputs["reg_rdata"] is not None:
            state = STATES[(outputs["reg_rdata"] >> 3) & 7]
        known = code is not None and code_b is not None
        delay = (self.plant.delay(code) + self.plant.delay(code_b)) / 2 if known else float("nan")
        rst_n = level(dut.rst_n)
        if rst_n == 0:
            self.offset = 0
        record = Cycle(self.cycle, state, outputs["lock"], outputs["lol"], outputs["oor"], outputs["oor_fast"],
                       outputs["en"], code, delay, self.plant.period, code_b, outputs["reg_rdata"], self.shown,
                       level(dut.ck_alive), rst_n, self.offset)
        self.records.append(record)
        if record.lock == 1 and record.en == 0:
            self.fail("lock set while the lines are gated")
        loop_code = record.loop_code
        self.held_over = self.held_over and record.lock == 1
        if record.lock == 1 and known and not self.held_over and (loop_code is None
                                                                  or not self.plant.at_quarter(loop_code)):
            self.fail(f"lock set at codes {code} and {code_b}, 2D = {2 * delay * 1e12:.1f} ps against "
                      f"(1 - d)T = {self.plant.target() * 1e12:.1f} ps")
        if self.offset_checks and len(self.records) > 1:
            self.check_offset(self.records[-2], record)

    # OFFSET CHECKS
    def check_offset(self, last, now):
        """Both codes inside 0..184, at most one step a line at an edge outside a placement, and
        the read-back of NOW against the outputs of LAST, the cycle whose registers it shows."""
        if now.code is None or now.code_b is None:
            self.fail(f"line {'A' if now.code is None else 'B'} gets a setting that delivers no code")
            return
        if last.code is None or last.code_b is None:
            return
        if now.loop_code is None:
            self.fail(f"line codes {now.code} and {now.code_b} differ by an odd count")
            return
        jumped = abs(now.code - last.code) > 1 or abs(now.code_b - last.code_b) > 1
        placed = now.en == 0 or last.en == 0 or (now.code == now.code_b and now.code % codes.SLICES == 0)
        if jumped and not placed:
            self.fail(f"line codes moved from {last.code}/{last.code_b} to {now.code}/{now.code_b} at one edge")
        if now.rdata is None or last.rst_n != 1 or now.rst_n != 1 or last.loop_code is None:
            return
        expected = {APPLIED: last.applied & 0xFF, CODE_A: last.code, CODE_B: last.code_b, CODE: last.loop_code,
                    OFFSET: last.offset & 0xFF}
        if now.shown in expected and now.rdata != expected[now.shown]:
            self.fail(f"register {now.shown:#x} reads {now.rdata:#04x}, the outputs give {expected[now.shown]:#04x}")
        if now.shown == STATUS:
            pending = int(last.offset != last.applied)
            seen = (now.rdata >> 7, (now.rdata >> 6) & 1, (now.rdata >> 2) & 1, (now.rdata >> 1) & 1)
            wanted = (pending, last.oor_fast, last.oor, last.lol)
            if seen != wanted:
                self.fail(f"STATUS reads {now.rdata:#04x} (offset_pending, oor_fast, oor, lol {seen}), "
                          f"the outputs give {wanted}")
            if last.ck_alive == 1 and now.rdata & 1 != last.lock:
                self.fail(f"STATUS reads lock {now.rdata & 1}, the output was {last.lock}")

    # REGISTER PORT
    # Inputs change a quarter of a controller cycle after the falling edge, so
    # they are steady at the next rising edge, which takes them.
    def drive_port(self):
        dut = self.dut
        for name, value in self.changes.items():
            getattr(dut, name).value = value
        self.changes = {}
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_we.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            self.address = self.shown = address
            self.parked = 0
            if address == OFFSET:
                self.offset = offset_register(data)
            return
        dut.reg_we.value = 0
        self.shown = self.address
        if self.offset_checks and self.address == STATUS:
            self.shown = ROTATION[self.turn % len(ROTATION)]
            self.turn += 1
        dut.reg_addr.value = self.shown
        self.parked = self.parked + 1 if self.address == STATUS else 0

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes:
            await self.one_cycle()
        self.address = STATUS
        await self.one_cycle()

    async def read(self, address):
        self.address = address
        await self.run(3)
        value = level(self.dut.reg_rdata)
        self.address = STATUS
        return value

    # RESET, STANDBY AND CLOCK STOP
    def state(self):
        """Latest state read back through the status register, or None."""
        for record in reversed(self.records):
            if record.state is not None:
                return record.state
        return None

    async def stop_clock(self, low_ns, detect_ns):
        """Stop ck_ctl low, with ck_alive low from DETECT_NS after the last edge for LOW_NS.

        The clock returns first and ck_alive rises at the first mid-cycle point
        after it, as the detector recharges only on returning edges. Returns lock
        as it reads just after ck_alive falls.
        """
        lock_at_drop = await self.drop_alive(detect_ns)
        back = round(low_ns * 1e6) - 1000 - round(2.25 * self.plant.period / FEMTO)
        await Timer(back, "fs")
        self.set(ck_alive=1)
        return lock_at_drop

    async def stop_clock_alive_first(self, stop_ns, detect_ns, lead_ns):
        """Stop ck_ctl low for STOP_NS, with ck_alive low from DETECT_NS after the last edge
        until LEAD_NS before ck_ctl's first rising edge, as the transistor core mostly has it.
        Returns lock as it reads just after ck_alive falls and just after it rises again."""
        lock_at_drop = await self.drop_alive(detect_ns)
        await Timer(round((stop_ns - detect_ns - lead_ns) * 1e6) - 1000, "fs")
        self.dut.ck_alive.value = 1
        await Timer(1000, "fs")
        lock_at_return = level(self.dut.lock)
        await Timer(round(lead_ns * 1e6) - 1000, "fs")
        return lock_at_drop, lock_at_return

    async def drop_alive(self, detect_ns):
        self.dut.ck_ctl.value = 0
        await Timer(round(detect_ns * 1e6), "fs")
        self.dut.ck_alive.value = 0
        await Timer(1000, "fs")
        return level(self.dut.lock)
