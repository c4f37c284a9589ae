"""Stack depth study"""

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

from common import (BUILD, CORNERS, GAIN_MIN, HIGH_DROP, LOW_DROP, NMOS_FINGER, PMOS_FINGER, SITE_NM,
                    SPEC_CORNERS, SWING_MV, TAIL_UA, UNIT_UA, CHOSEN, bias, number, table)
from fabcml import build, netlist, place
from fabcml.ngspice import Deck, NgspiceError, check_range, worst

GATES = Path(__file__).resolve().parent / "gates"
VARIANTS = BUILD / "variants"

FLOOR_VDD = 0.60
VDD_STEP = 0.010
STEER_LIMIT = 0.90
GAIN_SPAN = 0.005
GAIN_STEP = 0.0005
WRITE_POINTS = 11
CROSS_RATIO = (0.98, 1.02)
PLACE_WORKERS = 2

PAIR_WIDTHS = (1.92, 2.88, 3.84, 4.80, 5.76)
THREE_LEVEL_WIDTHS = (
    (1.92, 1.92, 1.92),
    (2.88, 2.88, 2.88),
    (3.84, 3.84, 3.84),
    (5.76, 3.84, 2.88),
    (5.76, 3.84, 3.84),
    (5.76, 5.76, 3.84),
    (5.76, 5.76, 5.76),
    (7.68, 7.68, 3.84),
)

LEVEL_NAMES = {1: ("wp",), 2: ("wu", "wl"), 3: ("wt", "wm", "wb")}
LEVEL_LETTERS = {"wp": "p", "wu": "u", "wl": "l", "wt": "t", "wm": "m", "wb": "b"}
LEVEL_WORDS = {1: "pair", 2: "upper/lower", 3: "top/middle/bottom"}
OUTPUTS = ("Y", "Y_N", "Q", "Q_N")


@dataclass(frozen=True)
class Gate:
    name: str
    depth: int
    inputs: tuple
    function: object
    choices: tuple
    swings: tuple
    latch: bool = False


def mux4(bits):
    return bits["A" + str(2 * bits["S1"] + bits["S0"])]


TWO_LEVEL = tuple(product(PAIR_WIDTHS, PAIR_WIDTHS))

GATE_LIST = (
    Gate("buf", 1, ("A",), lambda bits: bits["A"], tuple((width,) for width in PAIR_WIDTHS), (300,)),
    Gate("and2", 2, ("A", "B"), lambda bits: bits["A"] & bits["B"], TWO_LEVEL, (300, 350)),
    Gate("mux2", 2, ("A0", "A1", "S"), lambda bits: bits["A1"] if bits["S"] else bits["A0"], TWO_LEVEL, (300, 350)),
    Gate("xor2", 2, ("A", "B"), lambda bits: bits["A"] ^ bits["B"], TWO_LEVEL, (300, 350)),
    Gate("dlat", 2, ("D", "GATE"), None, TWO_LEVEL, (300, 350), latch=True),
    Gate("xor3", 3, ("A", "B", "C"), lambda bits: bits["A"] ^ bits["B"] ^ bits["C"], THREE_LEVEL_WIDTHS, (300, 350)),
    Gate("maj3", 3, ("A", "B", "C"), lambda bits: int(bits["A"] + bits["B"] + bits["C"] >= 2),
         THREE_LEVEL_WIDTHS, (300, 350)),
    Gate("mux4", 3, ("A0", "A1", "A2", "A3", "S0", "S1"), mux4, THREE_LEVEL_WIDTHS, (300, 350)),
)
BY_NAME = {gate.name: gate for gate in GATE_LIST}

LATCH_STATES = {
    # name: (inputs, output of the copy that stored 1, output of the copy that stored 0)
    "t0": ({"D": 0, "GATE": 1}, 0, 0),
    "t1": ({"D": 1, "GATE": 1}, 1, 1),
    "h0": ({"D": 0, "GATE": 0}, 1, 0),
    "h1": ({"D": 1, "GATE": 0}, 1, 0),
}


# netlists

def subckt_text(gate):
    return (GATES / f"{gate.name}.spice").read_text()


def subckt_ports(gate):
    where = str(GATES / f"{gate.name}.spice")
    for _, line in netlist.logical_lines(where, subckt_text(gate)):
        tokens = netlist.tokenize(line, where)
        if tokens[0].lower() == ".subckt":
            ports, _ = netlist.split_positional(tokens[2:])
            lowered = [port.lower() for port in ports]
            return ports[:lowered.index("params:")] if "params:" in lowered else ports
    raise NgspiceError(f"{where}: no .subckt line")


def evaluate(expression, values):
    """Evaluate a subcircuit expression such as ceil(wu/0.96u - 0.01)."""
    def spice_number(match):
        value = netlist.parse_number(match.group(0))
        if value is None:
            raise NgspiceError(f"cannot read {match.group(0)!r} in {{{expression}}}")
        return repr(value)

    python = re.sub(r"(?<![\w.])\d+\.?\d*(?:e[+-]?\d+)?[fpnumk]\b", spice_number, expression)
    return eval(python, {"__builtins__": {}, "ceil": math.ceil}, dict(values))


def label(gate, choice):
    return "".join(f"{LEVEL_LETTERS[level]}{round(width * 100)}"
                   for level, width in zip(LEVEL_NAMES[gate.depth], choice))


def widths_text(choice):
    return "/".join(f"{width:.2f}" for width in choice)


def variant_name(gate, choice):
    return f"{gate.name}_{label(gate, choice)}"


def variant_text(gate, choice):
    """Return the gate at one choice of pair widths, every parameter replaced by its number."""
    values = dict(zip(LEVEL_NAMES[gate.depth], (width * 1e-6 for width in choice)), units=1)

    def number_of(match):
        key, value = match.group(1), evaluate(match.group(2), values)
        return f"ng={round(value)}" if key == "ng" else f"{key}={value * 1e6:.3f}u"

    lines = [f"* {gate.name} at {widths_text(choice)} um"]
    for line in subckt_text(gate).splitlines()[1:]:
        if line.lstrip().startswith("+ params:"):
            continue
        line = re.sub(r"\s+params:.*$", "", line)
        line = re.sub(rf"^(\.subckt|\.ends)\s+{gate.name}\b", rf"\1 {variant_name(gate, choice)}", line)
        lines.append(re.sub(r"(\w+)=\{([^}]*)\}", number_of, line))
    return "\n".join(lines) + "\n"


def read_variant(gate, choice):
    VARIANTS.mkdir(parents=True, exist_ok=True)
    path = VARIANTS / f"{variant_name(gate, choice)}.spice"
    path.write_text(variant_text(gate, choice))
    subckt = netlist.read_cell(path, variant_name(gate, choice))

    # check every finger against pSD.j and pSD.i
    for device in subckt.devices:
        limit = PMOS_FINGER if device.model.endswith("pmos") else NMOS_FINGER
        if device.w * 1e6 / device.ng > limit + 1e-9:
            raise NgspiceError(f"{path}: {device.name} has fingers of {device.w * 1e6 / device.ng:.3f} um, "
                               f"over {limit} um")
    return subckt


def topology(gate):
    """Return the two outputs, the load on each, and the pull-down drains on each."""
    subckt = read_variant(gate, gate.choices[0])
    outputs = tuple(port for port in subckt_ports(gate) if port in OUTPUTS)
    loads = {}
    drains = {}
    for output in outputs:
        loads[output] = [device.name for device in subckt.devices
                         if device.model.endswith("pmos") and device.drain == output]
        drains[output] = [device.name for device in subckt.devices
                          if device.model.endswith("nmos") and device.drain == output]
        if len(loads[output]) != 1 or not drains[output]:
            raise NgspiceError(f"{gate.name}: output {output} needs one load and a pull-down")
    return outputs, loads, drains


def pairs_of(subckt):
    """Return each differential pair and the two loads as [first, second]."""
    nmos = [device for device in subckt.devices if device.model.endswith("nmos")]
    found = [[first.name, second.name] for first in nmos for second in nmos
             if second.gate == first.gate + "_N" and second.source == first.source]
    loads = [device.name for device in subckt.devices if device.model.endswith("pmos")]
    if len(loads) != 2:
        raise NgspiceError(f"{subckt.name}: expected two loads, found {', '.join(loads)}")
    return found + [loads]


# states

@dataclass(frozen=True)
class Group:
    name: str
    copy: str
    states: tuple


@dataclass(frozen=True)
class GainState:
    name: str
    group: str
    swept: str
    others: dict


@dataclass(frozen=True)
class Row:
    first: int
    points: int
    vdd: tuple
    controls: dict


def groups(gate):
    """Return the groups of gate copies that share input nets, each with the states it steps through."""
    if not gate.latch:
        listed = []
        for values in product((1, 0), repeat=len(gate.inputs)):
            bits = dict(zip(gate.inputs, values))
            listed.append(("s" + "".join(map(str, values)), bits, gate.function(bits)))
        return [Group("", "", tuple(listed))]

    # give each held state its own copies
    # A held latch loses its state at the low end of a VDD sweep, so it must not
    # step on to another state after one. Each copy is written through its own
    # gate at the start of the sweep, because a .nodeset is lost whenever the
    # first point needs gmin stepping.
    found = [Group("t", "", tuple((state, bits, one) for state, (bits, one, _) in LATCH_STATES.items()
                                  if state.startswith("t")))]
    for state, (bits, one, zero) in LATCH_STATES.items():
        if state.startswith("h"):
            found.append(Group(state + "q1", "q1", ((state, bits, one),)))
            found.append(Group(state + "q0", "q0", ((state, bits, zero),)))
    return found


def gain_states(gate):
    """Return every state in which the swept input decides the output."""
    if gate.latch:
        return [GainState("gD_x1", "t", "D", {"GATE": 1})]
    listed = []
    for swept in gate.inputs:
        others = [name for name in gate.inputs if name != swept]
        for values in product((1, 0), repeat=len(others)):
            bits = dict(zip(others, values))
            if gate.function(dict(bits, **{swept: 1})) == gate.function(dict(bits, **{swept: 0})):
                continue
            code = "".join("x" if name == swept else str(bits[name]) for name in gate.inputs)
            listed.append(GainState(f"g{swept}_{code}", "", swept, bits))
    return listed


def instances(gate, group):
    return [(label(gate, choice) + group.name, choice) for choice in gate.choices]


def state_points(corner):
    return round((corner.vdd - FLOOR_VDD) / VDD_STEP) + 1


def gain_points():
    return 2 * round(GAIN_SPAN / GAIN_STEP) + 1


def write_rows(gate, corner):
    """Return rows that write each held latch copy through its gate, then turn D against it."""
    listed = []
    for k in range(3):
        controls = {}
        for group in groups(gate):
            _, bits, stored = group.states[0]
            if group.copy:
                # write, close the gate, then turn D
                gate_levels = ((1, 1), (1, bits["GATE"]), (bits["GATE"], bits["GATE"]))[k]
                data_levels = ((stored, stored), (stored, stored), (stored, bits["D"]))[k]
            else:
                gate_levels = (bits["GATE"], bits["GATE"])
                data_levels = (bits["D"], bits["D"])
            controls[group.name, "GATE"] = gate_levels
            controls[group.name, "D"] = data_levels
        listed.append(Row(0, WRITE_POINTS, (corner.vdd, corner.vdd), controls))
    return listed


def rows(gate, corner):
    """Return the rows of the single sweep: latch writes, states, then gains."""
    group_list = groups(gate)
    listed = write_rows(gate, corner) if gate.latch else []

    # step VDD down and up in turn, so that each state starts where the last one ended
    for index in range(max(len(group.states) for group in group_list)):
        vdd = (corner.vdd, FLOOR_VDD) if index % 2 == 0 else (FLOOR_VDD, corner.vdd)
        controls = {}
        for group in group_list:
            _, bits, _ = group.states[min(index, len(group.states) - 1)]
            for name in gate.inputs:
                controls[group.name, name] = (bits[name], bits[name])
        listed.append(Row(0, state_points(corner), vdd, controls))

    # sweep each deciding input at the nominal VDD
    resting = dict(listed[-1].controls)
    span = GAIN_SPAN / (2 * (LOW_DROP - HIGH_DROP))
    for gain in gain_states(gate):
        controls = dict(resting)
        for name in gate.inputs:
            if name == gain.swept:
                controls[gain.group, name] = (0.5 - span, 0.5 + span)
            else:
                controls[gain.group, name] = (gain.others[name], gain.others[name])
        listed.append(Row(0, gain_points(), (corner.vdd, corner.vdd), controls))

    # number the points
    first = 0
    numbered = []
    for row in listed:
        numbered.append(Row(first, row.points, row.vdd, row.controls))
        first += row.points
    return numbered


def state_rows(gate, row_list):
    start = 3 if gate.latch else 0
    return row_list[start:len(row_list) - len(gain_states(gate))]


# decks

def node(port, instance):
    return f"{port.lower()}_{instance}"


def input_node(name, group_name):
    return f"{name.lower()}_{group_name}" if group_name else name.lower()


def expected_outputs(outputs, value):
    """Return (high, low) outputs for a gate whose function is value."""
    true, complement = outputs
    return (true, complement) if value else (complement, true)


def pwl(row_list, values):
    """Return a pwl of the sweep that runs each row from its start value to its end value."""
    if len({value for pair in values for value in pair}) == 1:
        return f"{values[0][0]}"
    points = []
    for row, (start, end) in zip(row_list, values):
        points.append(f"{row.first}, {start:.6g}")
        points.append(f"{row.first + row.points - 1}, {end:.6g}")
    return f"pwl(v(sweep), {', '.join(points)})"


def supply_text(corner, swing, row_list):
    return f"""\
* sweep one source through every row
VSWEEP sweep 0 dc 0

* set VDD for each row
BVDD vdd 0 v = {pwl(row_list, [row.vdd for row in row_list])}

{bias(replace(CHOSEN, swing=swing / 1000), corner)}"""


def inputs_text(gate, row_list):
    lines = []
    spread = LOW_DROP - HIGH_DROP
    for group in groups(gate):
        lines.append(f"* drive the inputs of group {group.name or 'all'} at the worst stated levels")
        for name in gate.inputs:
            positive = input_node(name, group.name)
            control = pwl(row_list, [row.controls[group.name, name] for row in row_list])
            lines.append(f"BC{positive} c{positive} 0 v = {control}")
            lines.append(f"B{positive} {positive} 0 v = v(vdd) - {LOW_DROP} + {spread}*v(c{positive})")
            lines.append(f"B{positive}_n {positive}_n 0 v = v(vdd) - {LOW_DROP} + {spread}*(1 - v(c{positive}))")
        lines.append("")
    return "\n".join(lines)


def gates_text(gate, outputs):
    ports = subckt_ports(gate)
    lines = []
    for group in groups(gate):
        lines.append(f"* place group {group.name or 'all'}, one gate per pair-width choice")
        for instance, choice in instances(gate, group):
            connections = []
            for port in ports:
                if port == "SLEEP_N":
                    connections.append("vdd")
                elif port in ("VRFN", "VRFP"):
                    connections.append(port.lower())
                elif port == "VDD":
                    connections.append(f"vdd_{instance}")
                elif port == "VSS":
                    connections.append("0")
                elif port in outputs:
                    connections.append(node(port, instance))
                elif port.endswith("_N"):
                    connections.append(input_node(port[:-2], group.name) + "_n")
                else:
                    connections.append(input_node(port, group.name))
            values = " ".join(f"{level}={width:.2f}u" for level, width in zip(LEVEL_NAMES[gate.depth], choice))
            lines.append(f"VM{instance} vdd vdd_{instance} dc 0")
            lines.append(f"X{instance} {' '.join(connections)} {gate.name} {values}")
        lines.append("")
    return "\n".join(lines)


def save_text(gate, outputs, loads):
    vectors = ["v(vdd)", "v(vrfp)", "v(vrfn)"]
    for group in groups(gate):
        vectors.extend(f"v(c{input_node(name, group.name)})" for name in gate.inputs)
        for instance, _ in instances(gate, group):
            vectors.append(f"i(VM{instance})")
            vectors.append(f"@n.x{instance}.xmt.nsg13_lv_nmos[ids]")
            for output in outputs:
                vectors.append(f"v({node(output, instance)})")
                vectors.append(f"@n.x{instance}.{loads[output][0].lower()}.nsg13_lv_pmos[ids]")
    return "\n".join(f"save {' '.join(vectors[k:k + 8])}" for k in range(0, len(vectors), 8)) + "\n"


def states_text(gate, outputs, loads, row_list):
    lines = []
    for group in groups(gate):
        for index, (state, _, expected) in enumerate(group.states):
            row = state_rows(gate, row_list)[index]
            last = row.first + row.points - 1
            start, step, stop = (row.first, 1, last + 1) if row.vdd[0] > row.vdd[1] else (last, -1, row.first - 1)
            lines.append(f"* read state {state} of group {group.name or 'all'}, from the nominal VDD down")
            for instance, choice in instances(gate, group):
                high, low = expected_outputs(outputs, expected)
                prefix = f"{label(gate, choice)}{group.copy}_{state}"
                lines.extend([
                    f"let steer = @n.x{instance}.{loads[low][0].lower()}.nsg13_lv_pmos[ids]"
                    f" / @n.x{instance}.xmt.nsg13_lv_nmos[ids]",
                    f"let supply = i(VM{instance})",
                    f"let steer_nominal = steer[{start}]",
                    f"let swing = (v({node(high, instance)})[{start}] - v({node(low, instance)})[{start}])*1000",
                    f"let tail = supply[{start}]*1e6",
                ])
                for result, vector, limit in (("lowest", "steer", STEER_LIMIT), ("starved", "supply", TAIL_UA[0] * 1e-6)):
                    lines.extend([
                        f"let {result} = -1",
                        f"let k = {start}",
                        f"while k ne {stop}",
                        f"  if {vector}[k] < {limit}",
                        "    break",
                        "  end",
                        f"  let {result} = v(vdd)[k]",
                        f"  let k = k + {step}",
                        "end",
                    ])
                lines.extend([
                    f'echo "FIG {prefix}_steer $&steer_nominal"',
                    f'echo "FIG {prefix}_swing $&swing"',
                    f'echo "FIG {prefix}_tail $&tail"',
                    f'echo "FIG {prefix}_vmin $&lowest"',
                    f'echo "FIG {prefix}_vtail $&starved"',
                ])
            lines.append("")
    return "\n".join(lines)


def gains_text(gate, outputs, row_list):
    true, complement = outputs
    gains = gain_states(gate)
    by_name = {group.name: group for group in groups(gate)}
    lines = []
    for gain, row in zip(gains, row_list[len(row_list) - len(gains):]):
        centre = row.first + row.points // 2
        group = by_name[gain.group]
        control = f"v(c{input_node(gain.swept, group.name)})"
        lines.append(f"* read the slope of {gain.swept} in state {gain.name}")
        lines.append(f"let input_step = ({control}[{centre + 1}] - {control}[{centre - 1}])"
                     f"*{2 * (LOW_DROP - HIGH_DROP)}")
        for instance, choice in instances(gate, group):
            lines.append(f"let output = v({node(true, instance)}) - v({node(complement, instance)})")
            lines.append(f"let gain = abs((output[{centre + 1}] - output[{centre - 1}]) / input_step)")
            lines.append(f'echo "FIG {label(gate, choice)}{group.copy}_{gain.name} $&gain"')
        lines.append("")
    return "\n".join(lines)


def required_figures(gate):
    names = ["points", "vrfp", "vrfn"]
    for group in groups(gate):
        for state, _, _ in group.states:
            for _, choice in instances(gate, group):
                prefix = f"{label(gate, choice)}{group.copy}_{state}"
                names.extend(f"{prefix}_{figure}" for figure in ("steer", "swing", "tail", "vmin", "vtail"))
    by_name = {group.name: group for group in groups(gate)}
    for gain in gain_states(gate):
        group = by_name[gain.group]
        names.extend(f"{label(gate, choice)}{group.copy}_{gain.name}" for _, choice in instances(gate, group))
    return tuple(names)


def deck_gates(gate):
    """Return the gates of each deck: one deck for every choice of a latch, one for all choices otherwise."""
    # A held copy that flips makes ngspice solve the next point afresh, which
    # resets every other held copy in the deck. A deck per latch choice keeps
    # that reset among the copies of one choice, which all flip together.
    if gate.latch:
        return [replace(gate, choices=(choice,)) for choice in gate.choices]
    return [gate]


def deck_name(gate, corner_name, swing):
    name = f"stacks_{gate.name}_{corner_name}_{swing}"
    return f"{name}_{label(gate, gate.choices[0])}" if gate.latch else name


def total_points(gate, corner):
    last = rows(gate, corner)[-1]
    return last.first + last.points


def gate_deck(gate, corner_name, swing):
    corner = CORNERS[corner_name]
    outputs, loads, _ = topology(gate)
    row_list = rows(gate, corner)
    text = "\n".join([
        f"* {gate.name} stack study {corner_name} {swing} mV\n",
        f".lib cornerMOSlv.lib {corner.library}\n.include {gate.name}.spice\n.temp {corner.temperature:g}\n",
        supply_text(corner, swing, row_list),
        inputs_text(gate, row_list),
        gates_text(gate, outputs),
        ".control\nset noaskquit\nset num_threads=1\nset rndseed=1\n",
        save_text(gate, outputs, loads),
        "* step through every row in one sweep",
        "* One sweep keeps every point but the first on the last one's solution, where a",
        "* sweep per state would start each from zero, which takes longer than its points.",
        "* Every figure is echoed after the sweep, because the gmin notes go to stderr and",
        "* can land inside a buffered FIG line of the same log.",
        f"dc VSWEEP 0 {total_points(gate, corner) - 1} 1",
        "let points = length(v(vdd))",
        "let vrfp_nominal = v(vrfp)[0]",
        "let vrfn_nominal = v(vrfn)[0]",
        'echo "FIG points $&points"',
        'echo "FIG vrfp $&vrfp_nominal"',
        'echo "FIG vrfn $&vrfn_nominal"\n',
        states_text(gate, outputs, loads, row_list),
        gains_text(gate, outputs, row_list),
        ".endc\n.end\n",
    ])
    return Deck(deck_name(gate, corner_name, swing), text, required_figures(gate),
                files={f"{gate.name}.spice": subckt_text(gate)})


def cross_deck():
    """Return the deck that reads AND2 steering from the loads and from the pair drains."""
    gate = BY_NAME["and2"]
    choice = gate.choices[0]
    single = Gate(gate.name, gate.depth, gate.inputs, gate.function, (choice,), gate.swings)
    instance = label(gate, choice)
    corner = CORNERS["tt"]
    outputs, loads, drains = topology(gate)
    high, low = expected_outputs(outputs, 1)
    row_list = rows(single, corner)

    def current(name, model="nmos"):
        return f"@n.x{instance}.{name.lower()}.nsg13_lv_{model}[ids]"

    text = f"""\
* AND2 steering cross-check tt

.lib cornerMOSlv.lib {corner.library}
.include {gate.name}.spice
.temp {corner.temperature:g}

{supply_text(corner, 300, row_list)}
{inputs_text(single, row_list)}
{gates_text(single, outputs)}
.control
set noaskquit
set num_threads=1
set rndseed=1

* solve the state A = B = 1 at the nominal VDD
alter VSWEEP dc = {state_rows(single, row_list)[0].first}
op

* read steering from the loads
let load_low = {current(loads[low][0], "pmos")}
let load_high = {current(loads[high][0], "pmos")}
let tail = {current("XMT")}
let steer_loads = load_low / tail

* read steering from the pair drains, summed per branch
let branch_low = {" + ".join(current(name) for name in drains[low])}
let branch_high = {" + ".join(current(name) for name in drains[high])}
let steer_branches = branch_low / (branch_low + branch_high)
let ratio = steer_loads / steer_branches

* report in uA
let load_low_ua = load_low*1e6
let load_high_ua = load_high*1e6
let tail_ua = tail*1e6
let branch_low_ua = branch_low*1e6
let branch_high_ua = branch_high*1e6
echo "FIG load_low_ua $&load_low_ua"
echo "FIG load_high_ua $&load_high_ua"
echo "FIG tail_ua $&tail_ua"
echo "FIG branch_low_ua $&branch_low_ua"
echo "FIG branch_high_ua $&branch_high_ua"
echo "FIG steer_loads $&steer_loads"
echo "FIG steer_branches $&steer_branches"
echo "FIG ratio $&ratio"
.endc
.end
"""
    required = ("load_low_ua", "load_high_ua", "tail_ua", "branch_low_ua", "branch_high_ua",
                "steer_loads", "steer_branches", "ratio")
    return Deck("stacks_crosscheck", text, required, files={f"{gate.name}.spice": subckt_text(gate)})


def deck_cost(gate, corner_name):
    """Return a rough run time: copies times devices times points, with a cold start."""
    copies = sum(len(instances(gate, group)) for group in groups(gate))
    devices = len(read_variant(gate, gate.choices[0]).devices)
    return copies * devices * (total_points(gate, CORNERS[corner_name]) + 1200)


def decks():
    listed = [(0, cross_deck())]
    for gate in GATE_LIST:
        for swing in gate.swings:
            for corner_name in SPEC_CORNERS:
                for part in deck_gates(gate):
                    listed.append((deck_cost(part, corner_name), gate_deck(part, corner_name, swing)))

    # start the longest decks first so that the workers finish together
    listed.sort(key=lambda item: -item[0])
    return [deck for _, deck in listed]


# figures

@dataclass
class Figures:
    steer: float
    gain: float
    swing: float
    tail: float
    lowest: float | None
    starved: float | None
    held: bool
    misses: list


def lowest_vdd(values):
    """Return the lowest VDD that holds for every state, or None when one fails at the nominal VDD."""
    if min(values.values()) < 0:
        return None
    return worst(values, "max")[1]


def figures_of(gate, corner_name, results, swing):
    """Return {choice: Figures} of one gate, corner and swing, each figure worst over states."""
    by_choice = {}
    for part in deck_gates(gate):
        name = deck_name(part, corner_name, swing)
        found = results[name]
        expected = total_points(part, CORNERS[corner_name])
        if round(found["points"]) != expected:
            raise NgspiceError(f"{name}: the sweep has {found['points']:.0f} points, not {expected}")
        for choice in part.choices:
            by_choice[choice] = choice_figures(part, choice, found)
    return by_choice


def choice_figures(gate, choice, found):
    values = {}
    held = True
    for group in groups(gate):
        for state, _, _ in group.states:
            prefix = f"{label(gate, choice)}{group.copy}_{state}"
            for figure in ("steer", "swing", "tail", "vmin", "vtail"):
                values.setdefault(figure, {})[prefix] = found[f"{prefix}_{figure}"]

            # A held copy that lost its state steers the tail into the other output.
            if group.copy and found[f"{prefix}_steer"] < 0.5:
                held = False
    by_name = {group.name: group for group in groups(gate)}
    gains = {gain.name: found[f"{label(gate, choice)}{by_name[gain.group].copy}_{gain.name}"]
             for gain in gain_states(gate)}
    figures = Figures(
        steer=worst(values["steer"], "min")[1],
        gain=worst(gains, "min")[1],
        swing=worst(values["swing"], "min")[1],
        tail=worst(values["tail"], "min")[1],
        lowest=lowest_vdd(values["vmin"]),
        starved=lowest_vdd(values["vtail"]),
        held=held,
        misses=[],
    )
    checks = (
        check_range("gain", figures.gain, GAIN_MIN, None),
        check_range("swing", figures.swing, *SWING_MV),
        check_range("tail", figures.tail, *TAIL_UA),
    )
    figures.misses = [check.name for check in checks if not check.passed]
    if not held:
        figures.misses.append("hold")
    return figures


def vdd_text(value):
    if value is None:
        return "none"
    if value <= FLOOR_VDD + 1e-9:
        return f"<= {FLOOR_VDD:.2f}"
    return f"{value:.3f}"


def percent(value):
    return f"{value * 100:.1f}"


# widths

def estimated_sites(specs):
    """Return the width in sites of every device side by side, no diffusion shared."""
    lengths = []
    for row in ("n", "p"):
        blocks = [place.block_length(spec, build.PITCH) for spec in specs if spec.row == row]
        lengths.append(2 * build.PITCH.margin + sum(blocks) + build.PITCH.gap * (len(blocks) - 1))
    return math.ceil(max(lengths) / SITE_NM)


def place_variant(gate_name, choice):
    """Return (sites, status) from the placer, sites None when it found no proven placement."""
    gate = BY_NAME[gate_name]
    subckt = read_variant(gate, choice)
    specs = build.device_specs(subckt)
    try:
        placement = place.place(subckt.name, specs, pairs_of(subckt), build.PITCH)
    except place.PlacementError as error:
        return None, error.status or str(error)
    if placement.width % SITE_NM:
        raise NgspiceError(f"{subckt.name}: placed width {placement.width} nm is not a whole number of sites")
    return placement.width // SITE_NM, placement.status


def estimates():
    found = {}
    for gate in GATE_LIST:
        for choice in gate.choices:
            found[gate.name, choice] = estimated_sites(build.device_specs(read_variant(gate, choice)))
    return found


def place_all(wanted):
    """Run the placer on each (gate, choice) of wanted, two at a time."""
    # start the three-level gates first, because the placer takes longest on them
    wanted = sorted(set(wanted), key=lambda item: (-BY_NAME[item[0]].depth, item))
    placed = {}
    with ProcessPoolExecutor(max_workers=PLACE_WORKERS) as pool:
        futures = {item: pool.submit(place_variant, *item) for item in wanted}
        for k, (item, future) in enumerate(futures.items(), start=1):
            placed[item] = future.result()
            sites, status = placed[item]
            shown = f"{sites} sites" if sites else "no placement"
            print(f"stacks: [{k}/{len(wanted)}] placed {item[0]} {widths_text(item[1])}: {shown} ({status})")
    return placed


# tables

CORNER_COLUMNS = ("steering % tt", "ss", "gain tt", "ss", "swing mV tt", "ss", "tail uA tt", "ss",
                  "VDD 90 % tt", "ss", "VDD tail tt", "ss")


def corner_cells(by_corner):
    tt, ss = by_corner["tt"], by_corner["ss"]
    return [percent(tt.steer), percent(ss.steer), number(tt.gain, 2), number(ss.gain, 2),
            f"{tt.swing:.0f}", f"{ss.swing:.0f}", number(tt.tail, 1), number(ss.tail, 1),
            vdd_text(tt.lowest), vdd_text(ss.lowest), vdd_text(tt.starved), vdd_text(ss.starved)]


def missed(by_corner):
    return ", ".join(f"{miss} {corner}" for corner in SPEC_CORNERS for miss in by_corner[corner].misses)


def misses_text(by_corner):
    return "misses " + missed(by_corner) if missed(by_corner) else "meets"


def gate_table(gate, swing, evaluated, sites):
    rows_out = []
    for choice in gate.choices:
        by_corner = evaluated[gate.name, swing, choice]
        rows_out.append([widths_text(choice), sites_text(sites, gate, choice)] + corner_cells(by_corner)
                        + [misses_text(by_corner)])
    latch = (" Each held state is written through GATE, then held against both levels of D. The gain is"
             " that of D while transparent. The hold pair is the same pair on the mirror branch, and GATE"
             " has no single-valued transfer while the hold pair regenerates." if gate.latch else "")
    return table(
        f"Depth {gate.depth}, {gate.name} at a stated swing of {swing} mV: worst state over every input "
        f"state, inputs at VDD - {HIGH_DROP * 1000:.0f} mV and VDD - {LOW_DROP * 1000:.0f} mV.{latch} "
        f"VDD 90 % is the lowest VDD at which every state steers 90 %, VDD tail the lowest at which "
        f"every tail keeps {TAIL_UA[0]} uA; none means a state misses at the nominal VDD",
        [f"pairs um ({LEVEL_WORDS[gate.depth]})", "sites"] + list(CORNER_COLUMNS) + ["gain, swing, tail"],
        rows_out)


def sites_text(sites, gate, choice):
    placed, estimate = sites["placed"].get((gate.name, choice)), sites["estimate"][gate.name, choice]
    if placed and placed[0]:
        return str(placed[0])
    return f"{estimate} est."


def narrowest(gate, swing, evaluated, sites):
    """Return the passing choices, narrowest first."""
    passing = [choice for choice in gate.choices
               if not any(evaluated[gate.name, swing, choice][corner].misses for corner in SPEC_CORNERS)]

    def width(choice):
        placed = sites["placed"].get((gate.name, choice))
        return (placed[0] if placed and placed[0] else sites["estimate"][gate.name, choice], sum(choice))

    return sorted(passing, key=width)


def closest(gate, swing, evaluated):
    """Return the choice with the largest worst swing at ss, for a gate that no choice serves."""
    return max(gate.choices, key=lambda choice: evaluated[gate.name, swing, choice]["ss"].swing)


def candidates(evaluated, sites):
    """Return the (gate, choice) pairs worth placing: the two narrowest passing ones, or the closest."""
    wanted = []
    for gate in GATE_LIST:
        for swing in gate.swings:
            passing = narrowest(gate, swing, evaluated, sites)
            if gate.depth == 1:
                wanted.extend((gate.name, choice) for choice in gate.choices)
            elif gate.depth == 3 and swing != max(gate.swings):
                continue
            elif passing:
                wanted.extend((gate.name, choice) for choice in passing[:1 if gate.depth == 3 else 2])
            else:
                wanted.append((gate.name, closest(gate, swing, evaluated)))
    return wanted


def choice_table(evaluated, sites):
    rows_out = []
    for gate in GATE_LIST:
        for swing in gate.swings:
            passing = narrowest(gate, swing, evaluated, sites)
            choice = passing[0] if passing else closest(gate, swing, evaluated)
            by_corner = evaluated[gate.name, swing, choice]
            worst_gain = min(by_corner[corner].gain for corner in SPEC_CORNERS)
            worst_swing = min(by_corner[corner].swing for corner in SPEC_CORNERS)
            least_tail = min(by_corner[corner].tail for corner in SPEC_CORNERS)
            verdict = "narrowest that meets" if passing else "none meets, closest misses " + missed(by_corner)
            rows_out.append([gate.depth, gate.name, swing, widths_text(choice), sites_text(sites, gate, choice),
                             number(worst_gain, 2), f"{worst_swing:.0f}", number(least_tail, 1), verdict])
    return table(
        f"Narrowest pair widths per gate that meet gain >= {GAIN_MIN}, swing {SWING_MV[0]:.0f} to "
        f"{SWING_MV[1]:.0f} mV and tail {TAIL_UA[0]} to {TAIL_UA[1]} uA at tt and ss, with the least gain, "
        f"swing and tail over both corners. Where none meets, the choice with the largest swing at ss is given",
        ["depth", "gate", "stated mV", "pairs um", "sites", "gain", "swing mV", "tail uA", "verdict"], rows_out)


def headroom_table(evaluated, sites):
    rows_out = []
    statements = []
    nominal = CORNERS["ss"].vdd
    for depth in (1, 2, 3):
        margins = []
        for gate in (gate for gate in GATE_LIST if gate.depth == depth):
            for swing in gate.swings:
                passing = narrowest(gate, swing, evaluated, sites)
                choice = passing[0] if passing else closest(gate, swing, evaluated)
                ss = evaluated[gate.name, swing, choice]["ss"]
                if ss.lowest is None or ss.starved is None:
                    margin = None
                    headroom = "none"
                else:
                    margin = (nominal - max(ss.lowest, ss.starved)) * 1000
                    headroom = f"{margin:.0f} mV"
                margins.append((margin, gate, swing, choice, ss))
                rows_out.append([depth, gate.name, swing, widths_text(choice), percent(ss.steer),
                                 number(ss.tail, 1), vdd_text(ss.lowest), vdd_text(ss.starved), headroom,
                                 "meets" if not ss.misses else "misses " + ", ".join(ss.misses)])
        statements.append(depth_statement(depth, margins, nominal))
    text = table(
        f"Headroom at ss ({nominal:.2f} V, 125 C): for each gate the narrowest choice that meets every row, "
        f"else the one with the largest swing. Headroom is how far VDD can fall below {nominal:.2f} V while "
        f"every state still steers 90 % and every tail keeps {TAIL_UA[0]} uA",
        ["depth", "gate", "stated mV", "pairs um", "steering % ss", "tail uA ss", "VDD 90 % ss",
         "VDD tail ss", "headroom", "rows at ss"], rows_out)
    return text + "\n" + "\n\n".join(statements) + "\n"


def depth_statement(depth, margins, nominal):
    """Say plainly whether a depth has headroom at ss, with the numbers."""
    kept = []
    lacking = []
    for margin, gate, swing, choice, ss in margins:
        where = f"{gate.name} at {swing} mV ({widths_text(choice)} um)"
        if margin is not None and not ss.misses:
            kept.append(f"{where} {margin:.0f} mV")
            continue
        reasons = []
        if ss.lowest is None:
            reasons.append(f"steers only {percent(ss.steer)} % in its worst state")
        if ss.starved is None:
            reasons.append(f"keeps only {ss.tail:.1f} uA of tail")
        if "gain" in ss.misses:
            reasons.append(f"reaches a gain of only {ss.gain:.2f}")
        if "swing" in ss.misses:
            reasons.append(f"swings {ss.swing:.0f} mV")
        if "tail" in ss.misses and ss.starved is not None:
            reasons.append(f"has a tail of {ss.tail:.1f} uA")
        if "hold" in ss.misses:
            reasons.append("loses a held state")
        lacking.append(f"{where} " + " and ".join(reasons))
    if not lacking:
        return (f"Depth {depth} has headroom at ss: at {nominal:.2f} V every gate meets every row and steers "
                f"90 % in every state, with this much VDD to spare: " + "; ".join(kept) + ".")
    text = f"Depth {depth} has no headroom at ss at {nominal:.2f} V: " + "; ".join(lacking) + "."
    if kept:
        text += " Headroom remains for " + "; ".join(kept) + "."
    return text


def bias_table(results):
    """Return VRFP and VRFN by corner and stated swing, which every deck of that pair must share."""
    found = {}
    for gate in GATE_LIST:
        for swing in gate.swings:
            for corner in SPEC_CORNERS:
                for part in deck_gates(gate):
                    figures = results[deck_name(part, corner, swing)]
                    found.setdefault((swing, corner), []).append((figures["vrfp"], figures["vrfn"]))
    rows_out = []
    for swing in sorted({swing for swing, _ in found}):
        cells = [swing]
        for corner in SPEC_CORNERS:
            values = found[swing, corner]
            for k in (0, 1):
                spread = max(value[k] for value in values) - min(value[k] for value in values)
                if spread > 1e-3:
                    raise NgspiceError(f"stacks: the bias differs by {spread * 1000:.1f} mV between decks "
                                       f"at {corner}, {swing} mV")
            cells += [number(values[0][0]), number(values[0][1])]
        rows_out.append(cells)
    return table(f"Bias of the study at {UNIT_UA:g} uA, VRFP and VRFN at the nominal VDD",
                 ["stated mV", "VRFP tt V", "VRFN tt V", "VRFP ss V", "VRFN ss V"], rows_out)


def cross_table(results):
    found = results["stacks_crosscheck"]
    check = check_range("steering ratio", found["ratio"], *CROSS_RATIO)
    if not check.passed:
        raise NgspiceError(f"stacks: the steering cross-check gives a ratio of {found['ratio']:.4f}, "
                           f"outside {CROSS_RATIO[0]} to {CROSS_RATIO[1]}")
    gate = BY_NAME["and2"]
    rows_out = [
        ["load currents", number(found["load_low_ua"], 3), number(found["load_high_ua"], 3),
         number(found["tail_ua"], 3), number(found["steer_loads"], 5)],
        ["pair drains", number(found["branch_low_ua"], 3), number(found["branch_high_ua"], 3),
         number(found["branch_low_ua"] + found["branch_high_ua"], 3), number(found["steer_branches"], 5)],
    ]
    return table(
        f"Steering cross-check, and2 at {widths_text(gate.choices[0])} um, tt, A = B = 1, 300 mV: from the "
        f"load currents over the tail, and from the pair drains summed per branch. Ratio "
        f"{found['ratio']:.5f}, {check.verdict} within {CROSS_RATIO[0]} to {CROSS_RATIO[1]}",
        ["read from", "intended branch uA", "other branch uA", "total uA", "steering"], rows_out)


def placement_table(sites):
    rows_out = []
    for (gate_name, choice), (placed, status) in sorted(sites["placed"].items(),
                                                        key=lambda item: (BY_NAME[item[0][0]].depth, item[0])):
        rows_out.append([BY_NAME[gate_name].depth, gate_name, widths_text(choice),
                         placed if placed else "-", sites["estimate"][gate_name, choice], status])
    return table(
        "Placer widths of the choices above, against the estimate from every device side by side "
        "with no shared diffusion. Where the placer proves no placement within its limit, the tables "
        "give the estimate, marked est.",
        ["depth", "gate", "pairs um", "placed sites", "estimate sites", "placer status"], rows_out)


def tables(results):
    print("stacks: reading the figures")
    evaluated = {}
    for gate in GATE_LIST:
        for swing in gate.swings:
            by_corner = {corner: figures_of(gate, corner, results, swing) for corner in SPEC_CORNERS}
            for choice in gate.choices:
                evaluated[gate.name, swing, choice] = {corner: by_corner[corner][choice] for corner in SPEC_CORNERS}

    print("stacks: placing the candidate choices")
    sites = {"estimate": estimates(), "placed": {}}
    sites["placed"] = place_all(candidates(evaluated, sites))

    out = [cross_table(results), bias_table(results)]
    for gate in GATE_LIST:
        for swing in gate.swings:
            out.append(gate_table(gate, swing, evaluated, sites))
    out += [headroom_table(evaluated, sites), choice_table(evaluated, sites), placement_table(sites)]
    return out
