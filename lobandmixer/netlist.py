import re
from dataclasses import dataclass, field

from .waves import BenchError

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# Kit devices are subcircuits in the model files, so they end the descent when a netlist is flattened.
KIT_DEVICES = MOS | {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic"}


@dataclass
class Element:
    name: str
    nets: list
    model: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def _lines(text):
    """Logical lines: comments dropped, continuations joined, in lower case as ngspice reads them."""
    joined = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = re.split(r";|\s\$|\s\*\*", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.strip()))
    return [(number, line.lower()) for number, line in joined]


def _parameters(words, number):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        if not key or not value:
            raise BenchError(f"line {number}: {word!r} is no parameter")
        found[key] = value
    return found


def read(text):
    """{name: Subcircuit} of a SPICE netlist; any line that is neither a subcircuit, an element of one, nor a
    comment fails, since a netlist that is read in part would be simulated in part."""
    subcircuits, current = {}, None
    for number, line in _lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0] == ".subckt":
            if current or len(words) < 2:
                raise BenchError(f"line {number}: a .subckt inside {current.name}" if current else f"line {number}: a .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if not current:
                raise BenchError(f"line {number}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif words[0] in (".end", ".include", ".lib", ".param", ".option", ".options") and not current:
            continue
        elif current and words[0][0] in "xmrc" and len(words) >= 3:
            plain = [word for word in words if "=" not in word]
            settings = [word for word in words if "=" in word]
            if words[0][0] == "x":
                element = Element(plain[0], plain[1:-1], plain[-1], _parameters(settings, number))
            elif words[0][0] == "m":
                element = Element(plain[0], plain[1:5], plain[5] if len(plain) > 5 else "", _parameters(settings, number))
            else:
                if len(plain) != 4:
                    raise BenchError(f"line {number}: {words[0]} needs two nets and a value: {line}")
                element = Element(plain[0], plain[1:3], "", {"value": plain[3], **_parameters(settings, number)})
            if not element.nets:
                raise BenchError(f"line {number}: {words[0]} has no nets")
            current.elements.append(element)
        else:
            raise BenchError(f"line {number}: can't read {line!r}")
    if current:
        raise BenchError(f"{current.name} has no .ends")
    return subcircuits


def flatten(subcircuits, cell):
    """[(path, nets, element)] of the kit devices and plain elements under cell, each net named as in cell:
    its ports by their names, inner nets by the path of instances above them (xgm.gate_p)."""
    if cell not in subcircuits:
        raise BenchError(f"the netlist has no .subckt {cell}")
    devices = []

    def descend(subcircuit, prefix, mapping):
        for element in subcircuit.elements:
            nets = [mapping.get(net, prefix + net) for net in element.nets]
            path = prefix + element.name
            if element.name[0] == "x" and element.model not in KIT_DEVICES:
                child = subcircuits.get(element.model)
                if child is None:
                    raise BenchError(f"{path} is a {element.model}, which is neither a kit device nor in the netlist")
                if len(child.ports) != len(nets):
                    raise BenchError(f"{path} has {len(nets)} nets for the {len(child.ports)} ports of {child.name}")
                descend(child, path + ".", dict(zip(child.ports, nets)))
            else:
                devices.append((path, nets, element))

    top = subcircuits[cell]
    descend(top, "", {port: port for port in top.ports})
    return devices
