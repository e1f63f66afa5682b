"""Delay codes of a line and the select settings that carry them."""

from dataclasses import dataclass

TAPS = 24
TAPS_PER_CHAIN = 12
SLICES = 8
TOP = SLICES * (TAPS - 1)


@dataclass(frozen=True)
class Setting:
    tap_e: int  # even tap held by chain E
    tap_o: int  # odd tap held by chain O
    wsel: tuple  # 1 where a slice takes chain O

    def weight_o(self):
        return sum(self.wsel)

    def weight_e(self):
        return SLICES - sum(self.wsel)

    def bits(self):
        """Select levels by line port name."""
        levels = {f"sel_e{j}": int(self.tap_e == 2 * j) for j in range(TAPS_PER_CHAIN)}
        levels.update({f"sel_o{j}": int(self.tap_o == 2 * j + 1) for j in range(TAPS_PER_CHAIN)})
        for i, bit in enumerate(self.wsel):
            levels[f"wsel{i}"] = bit
        return levels


def split(code):
    if not 0 <= code <= TOP:
        raise ValueError(f"code {code} outside 0..{TOP}")
    return divmod(code, SLICES)


def setting(code):
    """The select setting of a code, both chains placed as the code's own coarse step puts them."""
    coarse, fine = split(code)
    if coarse % 2 == 0:
        wsel = tuple(int(i < fine) for i in range(SLICES))
        return Setting(coarse, min(coarse + 1, TAPS - 1), wsel)
    wsel = tuple(int(i >= fine) for i in range(SLICES))
    return Setting(min(coarse + 1, TAPS - 2), coarse, wsel)


def code_of(current):
    """The code a setting delivers, or None where its weights rest on taps that are not neighbours."""
    weight_o = current.weight_o()
    if weight_o == 0:
        return SLICES * current.tap_e
    if weight_o == SLICES:
        return SLICES * current.tap_o
    if abs(current.tap_e - current.tap_o) != 1:
        return None
    early = min(current.tap_e, current.tap_o)
    late_weight = weight_o if current.tap_o > current.tap_e else SLICES - weight_o
    code = SLICES * early + late_weight
    return code if setting(code).wsel == current.wsel else None


def _needed_taps(code):
    """Taps each chain must hold to carry a code; None where the chain carries no weight."""
    coarse, fine = split(code)
    taps = {"e": None, "o": None}
    taps["e" if coarse % 2 == 0 else "o"] = coarse
    if fine:
        taps["o" if coarse % 2 == 0 else "e"] = coarse + 1
    return taps


def step(current, code):
    """Settings for successive controller cycles that take CURRENT to CODE.

    A chain moves only when the code needs weight on its new tap, and it moves
    carrying no weight: the weight follows one cycle later, after the chain has
    flushed. Where the move would strand weight on the moving chain (a jump of
    more than one step), that weight is first pulled onto the other chain.
    """
    target = setting(code)
    needed = _needed_taps(code)
    tap_e = current.tap_e if needed["e"] is None else needed["e"]
    tap_o = current.tap_o if needed["o"] is None else needed["o"]
    final = Setting(tap_e, tap_o, target.wsel)
    moving = [chain for chain, old, new in (("e", current.tap_e, tap_e), ("o", current.tap_o, tap_o)) if old != new]
    if not moving:
        return [final] if final != current else []
    if len(moving) == 2:
        raise ValueError(f"both chains would move from {current} to code {code}")

    # MOVE WITH NO WEIGHT
    chain = moving[0]
    settings = []
    loaded = current.weight_e() if chain == "e" else current.weight_o()
    wsel = current.wsel
    if loaded:
        wsel = tuple([1 if chain == "e" else 0] * SLICES)
        settings.append(Setting(current.tap_e, current.tap_o, wsel))
    settings.append(Setting(tap_e, tap_o, wsel))
    settings.append(final)
    return settings


def walk(codes, start=None):
    """Yield (code in force, setting) for every controller cycle of a code sequence.

    Each code of CODES is asked for on one cycle; a chain move stretches that
    request by the cycles step() needs. The code in force is the one the
    setting delivers, which during a move is still the previous code.
    """
    codes = iter(codes)
    if start is None:
        first = next(codes)
        current = setting(first)
        yield code_of(current), current
    else:
        current = start
    for code in codes:
        settings = step(current, code) or [current]
        for current in settings:
            yield code_of(current), current


BOUNDARIES = tuple(range(SLICES, TOP + 1, SLICES))


def moving_chain(boundary):
    """Chain that moves when the code steps past BOUNDARY and back, or None at the last boundary."""
    if boundary not in BOUNDARIES:
        raise ValueError(f"{boundary} is not a coarse boundary")
    if boundary == TOP:
        return None
    return "e" if (boundary // SLICES) % 2 else "o"


def boundary_codes(boundary):
    """Codes asked for on successive controller cycles of a short walk at BOUNDARY, from the preset code below it.

    The walk crosses up, steps on (which moves the idle chain first), turns
    and comes back down across the boundary (which moves that chain back).
    At the last boundary no chain can move, so it only crosses and turns.
    """
    if moving_chain(boundary) is None:
        return [boundary - 1, boundary, boundary - 1]
    return [boundary - 1, boundary, boundary + 1, boundary, boundary - 1]


def walk_boundaries(codes_near):
    """Boundaries a short walk covers: the first and the last, and the one nearest each code of CODES_NEAR.

    Where those leave one chain that never moves, the last code takes its
    other neighbouring boundary instead, so both chains move in both directions.
    """
    nearest = []
    for code in codes_near:
        if not 0 <= code <= TOP:
            raise ValueError(f"code {code} outside 0..{TOP}")
        below = min(max(SLICES * int(code // SLICES), BOUNDARIES[0]), BOUNDARIES[-2])
        above = below + SLICES
        nearest.append((below, above) if code - below <= above - code else (above, below))
    chosen = [BOUNDARIES[0], BOUNDARIES[-1]] + [first for first, _ in nearest]
    if nearest and len({moving_chain(b) for b in chosen} - {None}) < 2:
        chosen[-1] = nearest[-1][1]
    return sorted(set(chosen))


# ENABLE FLOPS

def _flop_levels(prefix, data):
    """Nodes of an msff_s1 holding DATA while its clock input is high."""
    return {f"{prefix}.ckn": 0, f"{prefix}.m": data, f"{prefix}.mb": 1 - data, f"{prefix}.mf": data,
            f"{prefix}.s": 1 - data, f"{prefix}.sb": data}


def enable_levels(instance):
    """Level of every net of a line's enable flops while its input is low and en has been high for two cycles."""
    levels = {f"{instance}.enck": 1, f"{instance}.enn": 0, f"{instance}.en1": 1, f"{instance}.en2b": 0, f"{instance}.eng": 1}
    levels.update(_flop_levels(f"{instance}.xen1", 0))
    levels.update(_flop_levels(f"{instance}.xen2", 1))
    return levels


def enable_conditions(instances):
    """.ic lines that hold the enable flops of each line of INSTANCES as enable_levels gives them.

    An operating point reached by gmin stepping leaves both flops' master latches low
    whatever a .nodeset says, and a line then drops its second pulse. A transient's
    operating point holds .ic nodes, so the flops start as a running line has them.
    """
    items = [f"v({net})={'{vdd}' if level else 0}" for instance in instances for net, level in enable_levels(instance).items()]
    return [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
