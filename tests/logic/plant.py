import pathlib

from qdll import codes, model

ROOT = pathlib.Path(__file__).resolve().parents[2]
TABLES = ROOT / "tests/cases"

# The line tables hold no temperature data, so a drift scales every code's delay
# by 0.3 %/K. That is the upper end of the design estimate for 40 C (7 to 11 fine
# steps at the 3.2 GHz code with the fast corner's step), and about three times
# the 0.1 %/K that the model bench measured on the schematic at TT.
DRIFT_PER_KELVIN = 3e-3
REACH_MARGIN = 1.25          # out-of-range inputs sit this far beyond the table's reach


class PlantError(RuntimeError):
    pass


def table(corner):
    path = TABLES / f"line_table_{corner}.csv"
    if not path.is_file():
        raise PlantError(f"no line table {path}")
    return path


class Plant:
    """Both lines on one table and the bang-bang detector, from the phase-domain model.

    `line` holds the falling delays (ck0's falling edge) and `rise` the rising ones.
    DUTY is the input's high time over its period. The detector sees the sum of line A's
    delay at its code and line B's at its own.
    """

    def __init__(self, corner, frequency, duty=0.5):
        self.corner = corner
        path = table(corner)
        self.table = model.Line.from_table(path, "fall")
        self.line = self.table
        self.rise = model.Line.from_table(path, "rise")
        self.detector = model.Detector(seed=1)
        self.period = 1.0 / frequency
        self.duty = duty

    def delay(self, code):
        return self.line.delay(code)

    def lead(self, code, code_b=None):
        return lead_of(self.detector, self.edge(None), code, code if code_b is None else code_b)

    def target(self):
        """2·D_f at lock, (1 - d)·T."""
        return (1 - self.duty) * self.period

    def lock_code(self):
        # lock_code() finds 2D + offset = T/2, so the duty enters as an offset of (d - 1/2)·T
        return self.line.lock_code(self.period, (self.duty - 0.5) * self.period)

    def at_quarter(self, code):
        """2·D_f within one coarse step of (1 - d)·T, taken as the code within 8 of the lock code."""
        target = self.lock_code()
        return target is not None and abs(code - target) <= codes.SLICES

    def beyond_reach(self, side):
        """An input frequency that no code can bring to 2·D_f = (1 - d)·T."""
        if side == "fast":
            return REACH_MARGIN * (1 - self.duty) / (2 * self.table.delay(0))
        return (1 - self.duty) / (REACH_MARGIN * 2 * self.table.delay(codes.TOP))

    def edge(self, inputs):
        """What the model's controller needs of one rising edge: (inputs, fall, rise, period, duty)."""
        return inputs, self.line, self.rise, self.period, self.duty

    def set_rate(self, frequency):
        self.period = 1.0 / frequency

    def drift(self, kelvin):
        """Shift both edges' delays by KELVIN; return the change of D_f in seconds at the lock code before the shift."""
        before = self.line
        code = self.lock_code() or 0.0
        sensitivity = model.Sensitivity((0, codes.TOP), (DRIFT_PER_KELVIN,) * 2, (0.0, 0.0))
        self.line = model.drifted(self.line, sensitivity, temp_change=kelvin)
        self.rise = model.drifted(self.rise, sensitivity, temp_change=kelvin)
        return self.line.delay(code) - before.delay(code)


def lead_of(detector, edge, code_a, code_b):
    """The detector's decision with line A at CODE_A and line B at CODE_B, on the lines of EDGE."""
    _, fall, rise, period, duty = edge
    return detector.lead(fall.delay(code_a) + fall.delay(code_b), period, duty, rise.delay(code_a) + rise.delay(code_b))


def model_run(edges):
    """The model's controller through EDGES, as Plant.edge() gives them for every rising edge of
    the RTL's run (the inputs, the falling and rising delays, the period and the duty cycle).

    It runs with its own detector, on its own codes, and yields itself after each edge.
    """
    controller = model.Controller()
    detector = model.Detector(seed=1)
    lead = 0
    for edge in edges:
        controller.rising_edge(edge[0])
        if controller.en:
            lead = lead_of(detector, edge, controller.code_a, controller.code_b)
        controller.falling_edge(lead)
        yield controller


def model_lock_after(edges, first):
    """Input cycles from edge FIRST to the model controller's first lock, under the same inputs and lines.

    The count is taken as the harness takes the RTL's: 4 input cycles an edge, the edge
    FIRST included.
    """
    for index, controller in enumerate(model_run(edges)):
        if index >= first and controller.lock:
            return model.INPUT_CYCLES_PER_CONTROL * (index - first + 1)
    return None


def model_codes(edges):
    """(state, line A's code, line B's code) of the model's controller after every edge."""
    return [(controller.state, controller.code_a, controller.code_b) for controller in model_run(edges)]
