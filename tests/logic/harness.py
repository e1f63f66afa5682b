from dataclasses import dataclass

from cocotb.triggers import Timer

from qdll import codes, model

# REGISTER MAP
NBW, WAKE_COUNT, LOL_COUNT, PRESET, COMMAND = 0x0, 0x1, 0x2, 0x3, 0x4
CODE, TAP_E, TAP_O, STATUS, WSEL = 0x8, 0x9, 0xA, 0xB, 0xC
LOAD, SEARCH_COMMAND = 0x1, 0x2
STATES = ("STARTUP", "SEARCH", "ACQUIRE", "TRACK", "STANDBY", "WAKE", "STATE6", "STATE7")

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
    code: int             # code the lines deliver, None for a setting that delivers none
    delay: float          # one line, s
    period: float         # input clock, s


def level(signal):
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value)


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
        dut = self.dut
        return setting_of(level(dut.sel_e), level(dut.sel_o), level(dut.wsel))

    def fail(self, message):
        if len(self.violations) < 20:
            self.violations.append(f"cycle {self.cycle}: {message}")

    # DETECTOR
    def decide(self, setting):
        if level(self.dut.en) != 1:
            return
        code = codes.code_of(setting) if setting is not None else None
        if code is None:
            self.fail(f"the lines get a setting that delivers no code ({setting})")
            return
        self.dut.lead.value = int(self.plant.lead(code))

    # CLOCK
    async def run(self, cycles=1):
        for _ in range(cycles):
            await self.one_cycle()

    async def one_cycle(self):
        quarter = round(self.plant.period / FEMTO / 4)
        dut = self.dut
        before = self.before if self.before is not None else self.setting()

        self.edges.append(self.plant.edge(self.inputs()))
        dut.ck_ctl.value = 1
        await Timer(2 * quarter, "fs")
        self.decide(before)
        await Timer(4 * quarter, "fs")
        self.decide(self.setting())
        await Timer(2 * quarter, "fs")
        dut.ck_ctl.value = 0
        await Timer(quarter, "fs")
        self.monitor()
        self.drive_port()
        await Timer(quarter, "fs")
        self.decide(self.setting())
        await Timer(4 * quarter, "fs")
        self.before = self.setting()
        self.decide(self.before)
        await Timer(2 * quarter, "fs")

        self.cycle += 1
        self.input_cycles += 4

    # MONITOR
    def monitor(self):
        dut = self.dut
        outputs = {name: level(getattr(dut, name)) for name in ("lock", "lol", "oor", "oor_fast", "en", "reg_rdata")}
        unknown = [name for name, value in outputs.items() if value is None]
        setting = self.setting()
        if unknown:
            self.fail(f"unknown outputs {', '.join(unknown)}")
        if setting is None:
            self.fail("a chain select is not one-hot or unknown")
        code = codes.code_of(setting) if setting is not None else None
        state = None
        if self.parked >= 2 and outputs["reg_rdata"] is not None:
            state = STATES[(outputs["reg_rdata"] >> 3) & 7]
        delay = self.plant.delay(code) if code is not None else float("nan")
        record = Cycle(self.cycle, state, outputs["lock"], outputs["lol"], outputs["oor"], outputs["oor_fast"],
                       outputs["en"], code, delay, self.plant.period)
        self.records.append(record)
        if record.lock == 1 and record.en == 0:
            self.fail("lock set while the lines are gated")
        if record.lock == 1 and code is not None and not self.plant.at_quarter(code):
            self.fail(f"lock set at code {code}, 2D = {2 * delay * 1e12:.1f} ps against "
                      f"(1 - d)T = {self.plant.target() * 1e12:.1f} ps")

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
            self.address = address
            self.parked = 0
            return
        dut.reg_we.value = 0
        dut.reg_addr.value = self.address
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
        self.dut.ck_ctl.value = 0
        await Timer(round(detect_ns * 1e6), "fs")
        self.dut.ck_alive.value = 0
        await Timer(1000, "fs")
        lock_at_drop = level(self.dut.lock)
        back = round(low_ns * 1e6) - 1000 - round(2.25 * self.plant.period / FEMTO)
        await Timer(back, "fs")
        self.set(ck_alive=1)
        return lock_at_drop
