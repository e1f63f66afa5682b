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


def rename_instances(block_text, block, name, replacements, removed=()):
    """Subcircuit BLOCK of BLOCK_TEXT renamed NAME, with the instances in REPLACEMENTS
    ({instance: subcircuit}) pointing at other subcircuits of the same ports, and the
    elements named in REMOVED left out."""
    blocks = subcircuits(block_text)
    if block.lower() not in blocks:
        raise NetlistError(f"no subcircuit {block}")
    ports, body = blocks[block.lower()]
    wanted = {key.lower(): value for key, value in replacements.items()}
    unused = {element.lower() for element in removed}
    out = [f".subckt {name} " + " ".join(ports)]
    for line in body:
        words = line.split()
        if words[0].lower() in unused:
            unused.remove(words[0].lower())
            continue
        if words[0].lower() in wanted:
            words[-1] = wanted.pop(words[0].lower())
        out.append(" ".join(words))
    if wanted or unused:
        raise NetlistError(f"no element {', '.join(sorted(set(wanted) | unused))} in {block}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


# FOLDING

def fold_copies(block_text, cell_text, block, name, sets):
    """Subcircuit NAME: BLOCK of BLOCK_TEXT expanded to devices, with each set of identical
    copies in SETS folded into its first copy by m on every device and capacitor.

    A set lists its copies, each as element names in the same order. The copies must use
    the same cells and values on the same nets, apart from nets that no element outside
    the copy touches, which must correspond one to one. Anything else raises, since
    folding it would change the circuit.
    """
    blocks = subcircuits(block_text)
    cells = subcircuits(cell_text)
    if block.lower() not in blocks:
        raise NetlistError(f"no subcircuit {block}")
    ports, body = blocks[block.lower()]
    elements = {}
    for line in body:
        words = line.split()
        if words[0][0].upper() not in "XC":
            raise NetlistError(f"unexpected element in {block}: {line!r}")
        elements[words[0].lower()] = words

    def nets(words):
        return [net.lower() for net in (words[1:-1] if words[0][0].upper() == "X" else words[1:3])]

    def kind(words):
        return words[-1].lower() if words[0][0].upper() == "X" else words[3]

    # COPIES AGAINST THE FIRST
    count = {}
    folded = set()
    port_set = {port.lower() for port in ports}
    for copies in sets:
        copies = [[element.lower() for element in copy] for copy in copies]
        first = copies[0]
        for copy in copies:
            missing = [element for element in copy if element not in elements or element in folded]
            if missing or len(copy) != len(first):
                raise NetlistError(f"copy {copy} of {block} is not a whole copy of {first}")
            folded.update(copy)
        for copy in copies:
            inside = set(copy)
            private = {net for element in copy for net in nets(elements[element])
                       if net not in port_set and all(net not in nets(words) for other, words in elements.items() if other not in inside)}
            mapping = {}
            for element, reference in zip(copy, first):
                words, model = elements[element], elements[reference]
                if kind(words) != kind(model) or len(nets(words)) != len(nets(model)):
                    raise NetlistError(f"{element} of {block} is no copy of {reference}")
                for net, net_model in zip(nets(words), nets(model)):
                    if net in private:
                        if mapping.setdefault(net, net_model) != net_model:
                            raise NetlistError(f"{element} of {block} is no copy of {reference}")
                    elif net != net_model:
                        raise NetlistError(f"{element} of {block} is no copy of {reference}: {net} against {net_model}")
            if len(set(mapping.values())) != len(mapping):
                raise NetlistError(f"copy {copy} of {block} joins nets that its first copy keeps apart")
        for element in first:
            count[element] = len(copies)

    # DEVICES
    out = [f".subckt {name} " + " ".join(ports)]
    for element, words in elements.items():
        if element in folded and element not in count:
            continue
        times = count.get(element, 1)
        if words[0][0].upper() == "C":
            value = words[3] if times == 1 else "{" + f"{times}*" + words[3].strip("{}") + "}"
            out.append(" ".join(words[:3] + [value]))
            continue
        instance, cell = words[0], words[-1].lower()
        if cell not in cells:
            raise NetlistError(f"instance {instance} of {block} uses cell {cell}, which is not in the cell netlist")
        cell_ports, cell_body = cells[cell]
        if len(words) - 2 != len(cell_ports):
            raise NetlistError(f"instance {instance} has {len(words) - 2} connections but {cell} has {len(cell_ports)} ports")
        mapping = dict(zip((port.lower() for port in cell_ports), words[1:-1]))
        for device_line in cell_body:
            device_words = device_line.split()
            if device_words[0][0].upper() != "N":
                raise NetlistError(f"cell {cell} holds {device_words[0]}, not a BSIM-CMG device")
            if any(word.lower().startswith("m=") for word in device_words[6:]):
                raise NetlistError(f"cell {cell} gives {device_words[0]} a multiplier already")
            terminals = []
            for node in device_words[1:5]:
                inner = f"{instance}_{node}".lower()
                if node.lower() not in mapping and any(inner in nets(other) for other in elements.values()):
                    raise NetlistError(f"inner node {inner} collides with a net of {block}")
                terminals.append(mapping.get(node.lower(), inner))
            multiplier = [f"m={times}"] if times > 1 else []
            out.append(" ".join([f"N{instance}_{device_words[0]}".lower(), *terminals, *device_words[5:], *multiplier]))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def device_count(text):
    return sum(1 for line in logical_lines(text) if re.match(r"(?i)n\S+\s", line))
