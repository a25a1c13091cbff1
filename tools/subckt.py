"""Subcircuit flattening and gate splitting"""

import re
from dataclasses import dataclass, field

DEVICE = re.compile(
    r"sg13_(hv|lv)_(nmos|pmos)|sg13_hv_svaricap|cap_c?mim|cap_rfcmim|cparasitic|rppd|rhigh|rsil"
    r"|npn13g2\w*|pnpmpa|dantenna|dpantenna|ntap1|ptap1|schottky_nbl1|\w*esd\w*",
    re.I,
)
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.I)
TOKEN = re.compile(r"""\{[^{}]*\}|'[^']*'|[^\s{}']+""")
NODE_COUNT = {"C": 2, "R": 2, "L": 2, "D": 2, "M": 4}


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    values: list = field(default_factory=list)

    @property
    def mos(self):
        return bool(MOS.fullmatch(self.model)) and len(self.nodes) == 4

    @property
    def pmos(self):
        return self.mos and self.model.lower().endswith("pmos")

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.values]).strip()


@dataclass
class Subckt:
    name: str
    ports: list
    params: list
    elements: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def _tokens(number, line):
    # Remove spaces around '=' so that a parameter stays one token.
    line = re.sub(r"\s*=\s*", "=", line)
    if line.count("{") != line.count("}") or line.count("'") % 2:
        raise NetlistError(f"line {number}: unbalanced braces or quotes: {line}")
    tokens = TOKEN.findall(line)
    glued = []
    for token in tokens:
        if glued and glued[-1].endswith("=") and not glued[-1].startswith("{"):
            glued[-1] += token
        else:
            glued.append(token)
    return glued


def _element(number, line, known):
    words = _tokens(number, line)
    name = words[0]
    letter = name[0].upper()
    plain = [word for word in words[1:] if "=" not in word]
    values = [word for word in words[1:] if "=" in word]
    for value in values:
        key, _, setting = value.partition("=")
        if not key or not setting:
            raise NetlistError(f"line {number}: empty parameter in {line}")
    if letter == "X":
        if len(plain) < 2:
            raise NetlistError(f"line {number}: subcircuit call with no nodes: {line}")
        model = plain[-1]
        if model.lower() not in known and not DEVICE.fullmatch(model):
            raise NetlistError(f"line {number}: unknown subcircuit or device {model}: {line}")
        return Element(name, plain[:-1], model, values)
    if letter in NODE_COUNT:
        count = NODE_COUNT[letter]
        if len(plain) != count + 1:
            raise NetlistError(f"line {number}: expected {count} nodes and a value or model: {line}")
        rest = plain[count]
        if letter in "MD" and not DEVICE.fullmatch(rest) and not re.fullmatch(r"\w+", rest):
            raise NetlistError(f"line {number}: bad model {rest}: {line}")
        if letter in "CRL" and not (NUMBER.fullmatch(rest) or rest.startswith("{") or DEVICE.fullmatch(rest)):
            raise NetlistError(f"line {number}: bad value {rest}: {line}")
        return Element(name, plain[:count], rest, values)
    raise NetlistError(f"line {number}: element type {letter} is not handled: {line}")


def read(text):
    """Subcircuits of a netlist by lower-case name. Anything not understood raises NetlistError."""
    lines = _logical_lines(text)
    known = {words[1].lower() for _, line in lines if (words := line.split()) and words[0].lower() == ".subckt" and len(words) > 1}
    cells = {}
    inside = None
    for number, line in lines:
        first = line.split()[0].lower()
        if first == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside {inside.name}")
            words = _tokens(number, line)
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            params = [word for word in words[2:] if "=" in word]
            inside = Subckt(words[1], ports, params)
        elif first == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            cells[inside.name.lower()] = inside
            inside = None
        elif first.startswith("."):
            if inside and first not in (".param",):
                raise NetlistError(f"line {number}: {first} inside {inside.name} is not handled")
        elif inside:
            inside.elements.append(_element(number, line, known))
        else:
            raise NetlistError(f"line {number}: element outside a subcircuit: {line}")
    if inside:
        raise NetlistError(f".subckt {inside.name} has no .ends")
    return cells


def flatten(cells, name):
    """The cell with every subcircuit of the netlist under it expanded.

    Inner nets and elements take the instance path joined by '_' (xmain/tail becomes xmain_tail),
    as extraction names them. Kit devices stay as they are.
    """
    top = cells.get(name.lower())
    if top is None:
        raise NetlistError(f"the netlist has no .subckt {name}")
    flat = Subckt(top.name, list(top.ports), list(top.params))

    def expand(cell, mapping, prefix, stack):
        for element in cell.elements:
            nodes = [mapping.get(node.lower(), prefix + node) if node != "0" else "0" for node in element.nodes]
            child = cells.get(element.model.lower()) if element.name[0].upper() == "X" else None
            if child is None:
                name = element.name[0] + prefix + element.name if prefix else element.name
                flat.elements.append(Element(name, nodes, element.model, element.values))
                continue
            if child.name.lower() in stack:
                raise NetlistError(f"{child.name} holds itself")
            if child.params or element.values:
                raise NetlistError(f"{element.name}: parameters of {child.name} are not handled when flattening")
            if len(nodes) != len(child.ports):
                raise NetlistError(f"{element.name}: {len(nodes)} nodes for the {len(child.ports)} ports of {child.name}")
            inner = {port.lower(): node for port, node in zip(child.ports, nodes)}
            expand(child, inner, prefix + element.name + "_", stack | {child.name.lower()})

    expand(top, {port.lower(): port for port in top.ports}, "", {top.name.lower()})
    return flat


def nets(cell):
    return {node.lower() for element in cell.elements for node in element.nodes} | {port.lower() for port in cell.ports}


def split_gates(cell, net, channel, new_net):
    """Move the gates on net to new_net, for MOS devices with a drain or source in channel.

    Returns the names of the devices moved. A missing net or no such device raises NetlistError.
    """
    if net.lower() not in nets(cell):
        raise NetlistError(f"{cell.name} has no net {net}")
    wanted = {node.lower() for node in channel}
    moved = []
    for element in cell.elements:
        drain, gate, source, _ = element.nodes if element.mos else (None,) * 4
        if element.mos and gate.lower() == net.lower() and {drain.lower(), source.lower()} & wanted:
            element.nodes[1] = new_net
            moved.append(element.name)
    if not moved:
        raise NetlistError(f"{cell.name}: no MOS gate on {net} with a drain on {', '.join(channel)}")
    return moved


def stacked(cell, supply_high, supply_low, outputs, inputs):
    """The main amplifier's stacked MOS devices, found by connection: the input pair (gates on
    inputs), its tail source, the PMOS cascodes from the pair's drains to the outputs, the NMOS
    cascodes from the outputs to the NMOS current sources, and those sources."""
    high, low = supply_high.lower(), supply_low.lower()
    outputs = {node.lower() for node in outputs}
    inputs = {node.lower() for node in inputs}
    mos = [element for element in cell.elements if element.mos]

    def channel(element):
        return {element.nodes[0].lower(), element.nodes[2].lower()}

    found = {"pair": [m for m in mos if m.pmos and m.nodes[1].lower() in inputs]}
    if not found["pair"]:
        raise NetlistError(f"{cell.name}: no PMOS gate on {', '.join(sorted(inputs))}")
    common = set.intersection(*(channel(m) for m in found["pair"]))
    if len(common) != 1:
        raise NetlistError(f"{cell.name}: the input pair shares no single tail node")
    tail = common.pop()
    drains = {node for m in found["pair"] for node in channel(m)} - {tail}
    found["tail source"] = [m for m in mos if m.pmos and channel(m) == {tail, high}]
    found["pmos cascode"] = [m for m in mos if m.pmos and channel(m) & outputs and channel(m) & drains]
    sinks = {node for m in mos if not m.pmos and low in channel(m) for node in channel(m)} - {low}
    found["nmos cascode"] = [m for m in mos if not m.pmos and channel(m) & outputs and channel(m) & sinks]
    middle = {node for m in found["nmos cascode"] for node in channel(m)} - outputs
    found["nmos source"] = [m for m in mos if not m.pmos and low in channel(m) and channel(m) & middle]
    for group, devices in found.items():
        if not devices:
            raise NetlistError(f"{cell.name}: no {group} device found in the main amplifier")
    return found


def write(cell, name=None, ports=None):
    ports = cell.ports if ports is None else ports
    lines = [" ".join([".subckt", name or cell.name, *ports, *cell.params])]
    lines += [element.line() for element in cell.elements]
    lines.append(f".ends {name or cell.name}")
    return "\n".join(lines) + "\n"
