"""Threshold mismatch of a line: seeded per-device offsets in a flattened copy of its netlist."""

import hashlib
import math
import re

import numpy as np

SIGMA_ONE_FIN = 0.015  # V, threshold sigma of a one-fin device


class NetlistError(ValueError):
    pass


# NETLIST TEXT

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Every .subckt of a text as {name: (ports, body lines)}, names in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current[0]}")
            if len(words) < 3:
                raise NetlistError(f"subcircuit without ports: {line!r}")
            current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            name, ports, body = current
            found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


# DRAW

def offset(seed, copy, device, nfin):
    """delvtrand of one device, in volts.

    SIGMA_ONE_FIN / sqrt(nfin) times the first standard normal of numpy's default
    generator, seeded with the first 16 bytes of the SHA-256 of
    "qdll-mismatch/<seed>/<copy>/<device>". COPY names the line copy (a or b) and DEVICE
    is the device's path in the line (instance.device, lower case), so a draw depends
    on the device's name and the seed, never on netlist order.
    """
    if int(nfin) != nfin or nfin < 1:
        raise NetlistError(f"device {device} has nfin {nfin}")
    key = f"qdll-mismatch/{int(seed)}/{copy}/{device.lower()}".encode()
    generator = np.random.default_rng(int.from_bytes(hashlib.sha256(key).digest()[:16], "big"))
    return SIGMA_ONE_FIN / math.sqrt(nfin) * float(generator.standard_normal())


# FLATTENING

def _nfin(words, device):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == "nfin":
            try:
                return float(value)
            except ValueError:
                raise NetlistError(f"device {device} has nfin {value!r}") from None
    raise NetlistError(f"device {device} has no nfin")


def flatten(line_text, cell_text, block, name, seed, copy, shift=None):
    """Subcircuit NAME: BLOCK of LINE_TEXT with its cell instances expanded to devices.

    Cells come from CELL_TEXT. Every device gets its own delvtrand from SEED and COPY,
    or the fixed SHIFT (volts) on every device when SHIFT is given. Returns the
    subcircuit text and the offsets by device path.
    """
    blocks = subcircuits(line_text)
    cells = subcircuits(cell_text)
    if block.lower() not in blocks:
        raise NetlistError(f"no subcircuit {block} in the line netlist")
    ports, body = blocks[block.lower()]
    nets = set(ports)
    for line in body:
        if line[0] in "XxCcRr":
            nets.update(word for word in line.split()[1:-1] if "=" not in word and not word.startswith("{"))

    out = [f".subckt {name} " + " ".join(ports)]
    offsets = {}
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "CR":
            out.append(line)
            continue
        if kind != "X":
            raise NetlistError(f"unexpected element in {block}: {line!r}")
        instance, cell = words[0], words[-1].lower()
        if cell not in cells:
            raise NetlistError(f"instance {instance} of {block} uses cell {cell}, which is not in the cell netlist")
        cell_ports, cell_body = cells[cell]
        connections = words[1:-1]
        if len(connections) != len(cell_ports):
            raise NetlistError(f"instance {instance} has {len(connections)} connections but {cell} has {len(cell_ports)} ports")
        mapping = dict(zip((port.lower() for port in cell_ports), connections))
        for device_line in cell_body:
            device_words = device_line.split()
            if device_words[0][0].upper() != "N":
                raise NetlistError(f"cell {cell} holds {device_words[0]}, not a BSIM-CMG device")
            device = f"{instance}.{device_words[0]}".lower()
            terminals = []
            for node in device_words[1:5]:
                if node.lower() in mapping:
                    terminals.append(mapping[node.lower()])
                else:
                    inner = f"{instance}_{node}".lower()
                    if inner in (net.lower() for net in nets):
                        raise NetlistError(f"inner node {inner} collides with a net of {block}")
                    terminals.append(inner)
            parameters = [word for word in device_words[6:] if not word.lower().startswith("delvtrand")]
            value = shift if shift is not None else offset(seed, copy, device, _nfin(parameters, device))
            offsets[device] = value
            out.append(" ".join([f"N{instance}_{device_words[0]}".lower(), *terminals, device_words[5], *parameters,
                                 f"delvtrand={value:.6e}"]))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", offsets


def rename_instances(block_text, block, name, replacements):
    """Subcircuit BLOCK of BLOCK_TEXT renamed NAME, with the instances in REPLACEMENTS
    ({instance: subcircuit}) pointing at other subcircuits of the same ports."""
    blocks = subcircuits(block_text)
    if block.lower() not in blocks:
        raise NetlistError(f"no subcircuit {block}")
    ports, body = blocks[block.lower()]
    wanted = {key.lower(): value for key, value in replacements.items()}
    out = [f".subckt {name} " + " ".join(ports)]
    for line in body:
        words = line.split()
        if words[0].lower() in wanted:
            words[-1] = wanted.pop(words[0].lower())
        out.append(" ".join(words))
    if wanted:
        raise NetlistError(f"no instance {', '.join(sorted(wanted))} in {block}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def device_count(text):
    return sum(1 for line in logical_lines(text) if re.match(r"(?i)n\S+\s", line))
