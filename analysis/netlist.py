"""Subcircuits of a SPICE netlist, and the nets and devices under an instance, named as ngspice names them."""

import dataclasses
import re

KIT_DEVICES = re.compile(r"sg13_(lv|hv)_[np]mos|cap_cmim|cap_rfcmim|rppd|rsil|rhigh|cparasitic|sg13g2_\w+", re.I)
MOS_MODEL = re.compile(r"sg13_(?:lv|hv)_([np])mos")
NODES_OF = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    line: str = ""

    @property
    def kind(self):
        """'n' or 'p' for the kit's MOS devices, '' for anything else."""
        match = MOS_MODEL.fullmatch(self.model)
        return match[1] if match else ""


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = dataclasses.field(default_factory=list)


def lines(text):
    """Logical lines: continuations joined, comments and control blocks dropped, lower case."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.split("\n"):
        line = re.sub(r"\s\$\s.*|;.*", "", line).strip().lower()
        if line and line[0] != "*":
            yield line


def parse(text):
    subcircuits, inside = {}, None
    for line in lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError(f"'{line}' names no subcircuit")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            inside = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if inside is None:
                raise ValueError(f"'{line}' closes no subcircuit")
            subcircuits[inside.name] = inside
            inside = None
        elif inside is not None and words[0][0] != ".":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            letter = words[0][0]
            if letter == "x":
                if not plain:
                    raise ValueError(f"'{line}' names no subcircuit")
                inside.elements.append(Element(words[0], plain[:-1], plain[-1], params, " ".join(words)))
            elif letter in NODES_OF:
                count = NODES_OF[letter]
                if len(plain) < count:
                    raise ValueError(f"'{line}' has fewer than {count} nodes")
                inside.elements.append(Element(words[0], plain[:count], " ".join(plain[count:]), params, " ".join(words)))
    if inside is not None:
        raise ValueError(f".subckt {inside.name} has no .ends")
    return subcircuits


def walk(subcircuits, top, path, outside):
    """Yield (net, instance path, element) for every kit device under the instance `path` of `top`, whose ports
    are tied to the nets `outside`. Nets inside are named path.net; a port takes the name of what it is tied to."""
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top}")
    part = subcircuits[top]
    if len(part.ports) != len(outside):
        raise ValueError(f"{path} ties {len(outside)} nets to {top}, which has {len(part.ports)} ports")
    names = dict(zip(part.ports, outside))
    for element in part.elements:
        nets = [names.get(node, node if node in ("0", "gnd") else f"{path}.{node}") for node in element.nodes]
        if element.name[0] == "x" and not KIT_DEVICES.fullmatch(element.model):
            yield from walk(subcircuits, element.model, f"{path}.{element.name}", nets)
        else:
            yield nets, f"{path}.{element.name}", element


CAPACITORS = re.compile(r"cap_cmim|cap_rfcmim|cparasitic")
OPEN_OHMS = 1e12


def open_resistor(element):
    """A plain resistor of a teraohm or more, which conducts nothing that a device would notice."""
    if element.name[0] != "r":
        return False
    try:
        return float(element.model) >= OPEN_OHMS
    except ValueError:
        return False


def inner_nets(subcircuits, top, instance, ports):
    """Every net under one instance of top that is not one of the nets tied to its ports, in a stable order. A net
    that touches capacitors alone is left out: no device sees its voltage, and the capacitance-only extraction of a
    drawn block writes the body of each resistor as such a net, which the simulator ties down through 1e15 Ohm."""
    found, conducting = {}, set()
    for nets, _, element in walk(subcircuits, top, instance, ports):
        capacitor = element.name[0] == "c" or CAPACITORS.fullmatch(element.model) or open_resistor(element)
        for net in nets:
            if net not in ports and net not in ("0", "gnd"):
                found[net] = True
                if not capacitor:
                    conducting.add(net)
    return [net for net in found if net in conducting]


def mos_devices(subcircuits, top, instance, ports):
    """Instance paths of the kit's MOS devices under one instance, with their model names."""
    return [(path, element.model) for _, path, element in walk(subcircuits, top, instance, ports)
            if re.fullmatch(r"sg13_(lv|hv)_[np]mos", element.model)]
