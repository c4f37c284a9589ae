"""Devices by their connections"""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fabcml.netlist import MOS_MODELS, parse_number  # noqa: E402

# Most that a group's width or length may differ from the schematic's, as LVS allows
SIZE_TOLERANCE = 0.01


class MatchError(ValueError):
    pass


def spice_number(text):
    """The float of a SPICE number such as 0.96u, 2.019e-17 or 1meg."""
    value = parse_number(text.strip())
    if value is None:
        raise MatchError(f"'{text}' is not a SPICE number")
    return value


def join_continuations(text):
    """The text with every '+' continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Mos:
    index: int
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width_um: float
    length_um: float
    fingers: int

    @property
    def diffusions(self):
        return frozenset((self.drain.upper(), self.source.upper()))

    @property
    def nets(self):
        return {self.drain.upper(), self.gate.upper(), self.source.upper(), self.body.upper()}

    @property
    def kind(self):
        """Model, gate, diffusions and body: what a finger of the device is known by."""
        return (self.model.lower(), self.gate.upper(), self.diffusions, self.body.upper())


@dataclass(frozen=True)
class Element:
    index: int
    name: str
    nodes: tuple
    model: str | None


def element_lines(text):
    """(index, tokens) of every element line of a subckt text."""
    for k, line in enumerate(text.splitlines()):
        tokens = line.split()
        if tokens and tokens[0][0] in "xXmMrRcC":
            yield k, tokens


def elements(text):
    """Every element with its nodes; a subckt instance's model is its last token before the parameters."""
    found = []
    for k, tokens in element_lines(text):
        if tokens[0][0] in "xX":
            plain = [token for token in tokens[1:] if "=" not in token]
            found.append(Element(k, tokens[0], tuple(plain[:-1]), plain[-1] if plain else None))
        elif tokens[0][0] in "mM":
            found.append(Element(k, tokens[0], tuple(tokens[1:5]), tokens[5] if len(tokens) > 5 else None))
        else:
            found.append(Element(k, tokens[0], tuple(tokens[1:3]), None))
    return found


def parameters(tokens):
    return {key.lower(): value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}


def devices(text):
    """Every MOS of a subckt text."""
    found = []
    for element in elements(text):
        if element.model is None or element.model.lower() not in MOS_MODELS:
            continue
        if len(element.nodes) != 4:
            raise MatchError(f"{element.name} has {len(element.nodes)} nodes, not 4")
        tokens = text.splitlines()[element.index].split()
        params = parameters(tokens)
        if "w" not in params or "l" not in params:
            raise MatchError(f"{element.name} gives no w or no l")
        if "m" in params and spice_number(params["m"]) != 1:
            raise MatchError(f"{element.name} has m={params['m']}; give its fingers as ng or as devices")
        drain, gate, source, body = element.nodes
        found.append(Mos(element.index, element.name, drain, gate, source, body, element.model,
                         spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6,
                         int(params.get("ng", "1"))))
    return found


# One device of the schematic, found by its connections

@dataclass(frozen=True)
class Role:
    name: str
    model: str
    gate: str
    diffusions: tuple
    body: str

    @property
    def kind(self):
        return (self.model.lower(), self.gate.upper(), frozenset(net.upper() for net in self.diffusions),
                self.body.upper())

    def describe(self):
        first, second = self.diffusions
        return f"{self.name} ({self.model}, gate {self.gate}, between {first} and {second}, body {self.body})"


def size_text(group):
    width = sum(mos.width_um for mos in group)
    fingers = sum(mos.fingers for mos in group)
    lengths = sorted({round(mos.length_um, 4) for mos in group})
    return (f"{width:.3f} um in {fingers} finger{'' if fingers == 1 else 's'}, "
            f"L {'/'.join(f'{length:g}' for length in lengths)} um")


def same_size(group, reference):
    """Whether a group of fingers adds up to the reference's width, fingers and length."""
    width = sum(mos.width_um for mos in group)
    target = sum(mos.width_um for mos in reference)
    if sum(mos.fingers for mos in group) != sum(mos.fingers for mos in reference):
        return False
    if abs(width / target - 1) > SIZE_TOLERANCE:
        return False
    lengths = {mos.length_um for mos in reference}
    return all(any(abs(mos.length_um / length - 1) <= SIZE_TOLERANCE for length in lengths) for mos in group)


def find(text, role, reference, where="netlist"):
    """The fingers of one schematic device in a netlist, which must add up to the schematic's device."""
    expected = [mos for mos in devices(reference) if mos.kind == role.kind]
    if len(expected) != 1:
        raise MatchError(f"schematic: {len(expected)} devices are the {role.describe()}, expected one")
    group = [mos for mos in devices(text) if mos.kind == role.kind]
    if not group:
        raise MatchError(f"{where}: no device is the {role.describe()}")
    if not same_size(group, expected):
        names = ", ".join(mos.name for mos in group)
        raise MatchError(f"{where}: the {role.describe()} is {size_text(group)} ({names}), where the schematic's "
                         f"{expected[0].name} is {size_text(expected)}")
    return group


def block(text, inner, ports, reference, where="netlist"):
    """The devices on a block's inner nets, which reach no other net than its ports and equal the schematic's."""
    inner = {net.upper() for net in inner}
    ports = {net.upper() for net in ports}

    def members(mos_list):
        return [mos for mos in mos_list if {mos.drain.upper(), mos.gate.upper(), mos.source.upper()} & inner]

    group = members(devices(text))
    if not group:
        raise MatchError(f"{where}: no device is on {', '.join(sorted(inner))}")

    # look for wiring past the block
    # Wiring capacitors are left out, because an extracted net has them to every neighbour.
    names = {mos.name for mos in group}
    strangers = [element.name for element in elements(text) if element.name not in names
                 and element.name[0] not in "cC" and {node.upper() for node in element.nodes} & inner]
    if strangers:
        raise MatchError(f"{where}: {', '.join(strangers)} reach the block's inner nets {', '.join(sorted(inner))}")
    outside = sorted(set().union(*(mos.nets for mos in group)) - inner - ports)
    if outside:
        raise MatchError(f"{where}: the devices on {', '.join(sorted(inner))} reach {', '.join(outside)}, "
                         f"which is no port of the block")

    # compare the fingers of each kind
    kinds = {}
    for mos in group:
        kinds.setdefault(mos.kind, ([], []))[0].append(mos)
    for mos in members(devices(reference)):
        kinds.setdefault(mos.kind, ([], []))[1].append(mos)
    for kind, (have, want) in kinds.items():
        model, gate, diffusions, body = kind
        between = " and ".join(sorted(diffusions))
        if not want:
            raise MatchError(f"{where}: {', '.join(mos.name for mos in have)} ({model}, gate {gate}, between "
                             f"{between}) is not in the schematic's block")
        if not have:
            raise MatchError(f"{where}: no device is the schematic's {want[0].name} ({model}, gate {gate}, between "
                             f"{between})")
        if not same_size(have, want):
            raise MatchError(f"{where}: {', '.join(mos.name for mos in have)} ({model}, gate {gate}, between "
                             f"{between}) is {size_text(have)}, where the schematic's {want[0].name} is "
                             f"{size_text(want)}")
    return group
