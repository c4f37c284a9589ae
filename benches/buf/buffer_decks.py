"""Buffer bench decks"""

import math
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "benches" / "bias", ROOT / "benches" / "sizing"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import connections  # noqa: E402
import decks as bias_decks  # noqa: E402
from common import DRIVE_DROP, HIGH_DROP, LOW_DROP, MID_DROP, fig, measure  # noqa: E402
from connections import MatchError, Role  # noqa: E402
from fabcml.ngspice import Deck  # noqa: E402

GATE = ROOT / "cells" / "mcml_buf_1" / "mcml_buf_1.spice"
GATE_NAME = "mcml_buf_1"
BIAS_NAME = "mcml_bias"

SPEC_CORNERS = ("tt", "ss")
CHECK_CORNER = "tt"

# Spread of the worst stated input levels
SPREAD = LOW_DROP - HIGH_DROP
SWEEP_STEP = 0.5e-3

# Output load of the timed decks, on each output
LOAD_FF = 5.0

# Output levels of the capacitance decks, below VDD, and the frequency that reads them
# Read at 1 GHz, near the toggle rate, because VRFP and the tail node do not hold still at lower frequencies:
# at 100 MHz each output reads up to 0.3 fF more at the low level.
LEVELS = {"high": 0.0, "low": DRIVE_DROP}
CAPACITANCE_HZ = 1e9

# Toggle search: square waves from 0.25 to 16 GHz in steps of a quarter octave, each run for 8 periods or
# 1 ns, whichever is longer, and read over its last two periods
TOGGLE_GHZ = tuple(round(0.25 * 2 ** (k / 4), 4) for k in range(25))
TOGGLE_PERIODS = 8
TOGGLE_SETTLE = 1e-9
TOGGLE_POINTS = 50
TOGGLE_EDGE = 0.05
TOGGLE_REACH = 0.9

# Chain of the ripple deck: its length, the stage whose supply is read, drive and window
STAGES = 4
MIDDLE = 3
RIPPLE_PERIOD = 1e-9
RIPPLE_EDGE = 30e-12
RIPPLE_WINDOW = (4e-9, 8e-9)
RIPPLE_STEP = 0.5e-12
WAVEFORM = "supply.txt"

# Delay deck: a straight ramp of 50 ps between 20 and 80 % of the input range, the Liberty table's own slew
# and thresholds, each edge from the settled state before it
DELAY_SLEW = 50e-12
SLEW_SHARE = (0.2, 0.8)
DELAY_SHARE = 0.5
DELAY_START = 0.1e-9
DELAY_END = 1.5e-9
DELAY_STEP = 1e-12

# Devices of the gate, found by their connections
ROLES = {
    "load_y": Role("load of Y", "sg13_lv_pmos", "VRFP", ("Y", "VDD"), "VDD"),
    "load_yn": Role("load of Y_N", "sg13_lv_pmos", "VRFP", ("Y_N", "VDD"), "VDD"),
    "pair_a": Role("pair device on A", "sg13_lv_nmos", "A", ("Y_N", "TAIL"), "VSS"),
    "pair_an": Role("pair device on A_N", "sg13_lv_nmos", "A_N", ("Y", "TAIL"), "VSS"),
    "footer": Role("footer", "sg13_lv_nmos", "SLEEP_N", ("FOOT", "VSS"), "VSS"),
    "inverter_p": Role("sleep inverter PMOS", "sg13_lv_pmos", "SLEEP", ("SLEEP_N", "VDD"), "VDD"),
}
KINDS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}


@dataclass(frozen=True)
class Cells:
    """The gate under test and its bias, and the gate's schematic that the devices are matched to."""
    gate: str
    bias: str
    source: str
    reference: str

    def group(self, role):
        return connections.find(self.gate, ROLES[role], self.reference, self.source)


@cache
def schematic_gate():
    return bias_decks.subckt_text(GATE, GATE_NAME)


def netlist_cells(path, reference=None):
    """The gate and the bias from one netlist, such as the one that sign-off gives a bench."""
    text = connections.join_continuations(Path(path).read_text())
    try:
        gate = bias_decks.subckt_text(path, GATE_NAME, text)
        bias = bias_decks.subckt_text(path, BIAS_NAME, text)
    except MatchError as error:
        raise MatchError(f"{error}; the bench's cell must list {GATE_NAME} and {BIAS_NAME}") from None
    return Cells(gate, bias, str(path), reference or schematic_gate())


def file_cells(gate_path, bias_path, reference=None):
    """The gate and the bias from a netlist each, such as signoff extract writes."""
    texts = []
    for path, name in ((gate_path, GATE_NAME), (bias_path, BIAS_NAME)):
        if not Path(path).is_file():
            raise MatchError(f"{path} is missing")
        texts.append(bias_decks.subckt_text(path, name, connections.join_continuations(Path(path).read_text())))
    return Cells(texts[0], texts[1], f"{gate_path} and {bias_path}", reference or schematic_gate())


# Netlist text

def ports(text):
    """The ports of a subckt text, in order, in upper case."""
    header = next((line for line in text.splitlines() if line.lower().startswith(".subckt")), None)
    if header is None:
        raise MatchError("no .subckt line")
    return [token.upper() for token in header.split()[2:] if "=" not in token]


def instance(name, text, subckt, nodes):
    """An instance line that wires each port of a subckt by its name."""
    have = ports(text)
    wanted = {port.upper(): node for port, node in nodes.items()}
    missing = [port for port in wanted if port not in have]
    if missing:
        raise MatchError(f"{subckt} has no port {', '.join(missing)}")
    loose = [port for port in have if port not in wanted]
    if loose:
        raise MatchError(f"{subckt} has ports {', '.join(loose)} that the bench does not wire")
    return f"{name} {' '.join(wanted[port] for port in have)} {subckt}"


def split_loads(cells):
    """The gate with each load's supply end on a port of its own (VDDY, VDDYN), so that each load's current
    is read at its own source."""
    text = bias_decks.rename(cells.gate, GATE_NAME, "mcml_buf_1_split")
    for role, port in (("load_y", "VDDY"), ("load_yn", "VDDYN")):
        group = connections.find(text, ROLES[role], cells.reference, cells.source)
        text = bias_decks.move_terminals(text, group, (1, 3), "VDD", port)
    return text, "mcml_buf_1_split"


def gate_nodes(**changes):
    """The nodes of the gate under test by its ports, with changes for a gate elsewhere."""
    nodes = {"A": "a", "A_N": "an", "SLEEP": "sleep", "VRFN": "vrfn", "VRFP": "vrfp", "Y": "y", "Y_N": "yn",
             "VDD": "vddc", "VSS": "0"}
    nodes.update(changes)
    return nodes


def probe(instance_name, mos, quantity):
    """The ngspice vector of one quantity of one finger of an instance."""
    return f"@n.{instance_name}.{mos.name.lower()}.{KINDS[mos.model.lower()]}[{quantity}]"


def finger_sum(instance_name, group, quantity, absolute=False):
    terms = [probe(instance_name, mos, quantity) for mos in group]
    if absolute:
        terms = [f"abs({term})" for term in terms]
    return "(" + " + ".join(terms) + ")"


# Circuit around the gate

def bias_lines(cells, vdd):
    """The bias on its supply, fed by a PMOS IREF source, and awake."""
    return [
        "* bias, awake, with IREF from a PMOS source on its supply",
        f"VDD vdd 0 dc {vdd:g}",
        f"VDDR vddr 0 dc {vdd:g}",
        f"IREFD pgate 0 dc {bias_decks.IREF_UA:g}u",
        f"XMID pgate pgate vddr vddr sg13_lv_pmos {bias_decks.SOURCE_PMOS}",
        f"XMIO isource pgate vdd vdd sg13_lv_pmos {bias_decks.SOURCE_PMOS}",
        "VIREF isource iref dc 0",
        "VBSL bsleep 0 dc 0",
        instance("XBIAS", cells.bias, BIAS_NAME, {"IREF": "iref", "SLEEP": "bsleep", "VRFN": "vrfn",
                                                  "VRFP": "vrfp", "VDD": "vdd", "VSS": "0"}),
    ]


def deck(name, title, corner, subckts, lines, control, required, shunt=True, transient=False):
    header = corner.models()
    if shunt:
        # Tie every node to ground through 1 Tohm, because from all zeros the PSP devices around a tail and
        # its footer can leave the matrix singular. It adds about 1 pA a node, so the standby deck goes
        # without it.
        header.append(".option rshunt=1e12")
    if transient:
        # Integrate with Gear's method, because the trapezoidal rule rings in the supply current after a
        # change of time step.
        header.append(".option method=gear noinit")
    text = f"""\
* {title}

{chr(10).join(header)}

{chr(10).join(subckts)}
{chr(10).join(lines)}

.control
set noaskquit
set num_threads=1
set rndseed=1
{control}.endc
.end
"""
    return Deck(name, text, tuple(required))


# Operating point and sweep at the worst stated levels

STATES = ("1", "0")
DC_FIGURES = tuple(f"{quantity}_{state}" for state in STATES for quantity in (
    "high_v", "low_v", "tail_ua", "on_load_ua", "off_load_ua")) + ("switch_mv", "gain", "vrfn_v", "vrfp_v")


def dc_deck(corner, cells):
    """The gate swept from state 0 through its switching point to state 1, the inputs at the worst stated
    levels, each load on its own supply."""
    split, split_name = split_loads(cells)
    lines = bias_lines(cells, corner.vdd) + [
        "",
        "* gate on its own supplies, one for each load, inputs about VDD - 160 mV",
        f"VDDC vddc 0 dc {corner.vdd:g}",
        f"VDDY vddy 0 dc {corner.vdd:g}",
        f"VDDYN vddyn 0 dc {corner.vdd:g}",
        "VSL sleep 0 dc 0",
        f"VD vd 0 dc {SPREAD:g}",
        f"BA a 0 v = v(vddc) - {MID_DROP:g} + v(vd)/2",
        f"BAN an 0 v = v(vddc) - {MID_DROP:g} - v(vd)/2",
        instance("XDUT", split, split_name, dict(gate_nodes(), VDDY="vddy", VDDYN="vddyn")),
    ]

    # In state 1 (A high) the pair steers the tail into Y_N's load.
    control = (f"\n* sweep from state 0 to state 1\ndc VD {-SPREAD:g} {SPREAD:g} {SWEEP_STEP:g}\n"
               "let tail = -(i(VDDC) + i(VDDY) + i(VDDYN))\n"
               "let difference = v(y) - v(yn)\n")
    for state, at, high, low, on, off in (("1", SPREAD, "y", "yn", "VDDYN", "VDDY"),
                                          ("0", -SPREAD, "yn", "y", "VDDY", "VDDYN")):
        control += (measure(f"high_v_{state}", f"v({high})", at) + measure(f"low_v_{state}", f"v({low})", at)
                    + measure(f"tail_ua_{state}", "tail*1e6", at)
                    + measure(f"on_load_ua_{state}", f"-i({on})*1e6", at)
                    + measure(f"off_load_ua_{state}", f"-i({off})*1e6", at))
    control += ("\n* take the gain where the outputs cross\n"
                "meas dc switch when difference=0 cross=1\n"
                "let slope = deriv(difference)\n"
                "meas dc crossing_gain find slope at=switch\n"
                + fig("switch_mv", "switch*1000") + fig("gain", "crossing_gain")
                + measure("vrfn_v", "v(vrfn)", SPREAD) + measure("vrfp_v", "v(vrfp)", SPREAD))
    return deck(f"dc_{corner.name}", f"{GATE_NAME} levels, tail and gain {corner.name}", corner,
                [cells.bias, split], lines, control, DC_FIGURES)


# Standby

STANDBY_STATES = {"1": (0.0, DRIVE_DROP), "0": (DRIVE_DROP, 0.0), "equal": (0.0, 0.0)}
STANDBY_FIGURES = tuple(f"standby_{state}_na" for state in STANDBY_STATES)
OFF_FIGURES = ("footer_off_pa", "inverter_off_pa", "load_gate_pa")


def level_lines(corner, drops):
    a_drop, an_drop = drops
    return [f"VA a 0 dc {corner.vdd - a_drop:g}", f"VAN an 0 dc {corner.vdd - an_drop:g}"]


def standby_deck(corner, cells):
    """The gate's own SLEEP at VDD with its bias awake, in each input state, and the off currents of its
    sleep path in state 1."""
    lines = bias_lines(cells, corner.vdd) + [
        "",
        "* gate asleep on its own supply",
        f"VDDC vddc 0 dc {corner.vdd:g}",
        f"VSL sleep 0 dc {corner.vdd:g}",
        *level_lines(corner, STANDBY_STATES["1"]),
        instance("XDUT", cells.gate, GATE_NAME, gate_nodes()),
    ]
    control = ""
    required = list(STANDBY_FIGURES)
    for state, (a_drop, an_drop) in STANDBY_STATES.items():
        control += (f"\n* read state {state}\nalter VA dc={corner.vdd - a_drop:g}\n"
                    f"alter VAN dc={corner.vdd - an_drop:g}\nop\n" + fig(f"standby_{state}_na", "-i(VDDC)*1e9"))
        if state == "1":
            # read the sleep path's devices by their netlist names
            control += (fig("footer_off_pa", finger_sum("xdut", cells.group("footer"), "ids", True) + "*1e12")
                        + fig("inverter_off_pa", finger_sum("xdut", cells.group("inverter_p"), "ids", True)
                              + "*1e12")
                        + fig("load_gate_pa", "(" + finger_sum("xdut", cells.group("load_y"), "ige", True) + " + "
                              + finger_sum("xdut", cells.group("load_yn"), "ige", True) + ")*1e12"))
            required += OFF_FIGURES
    return deck(f"standby_{corner.name}", f"{GATE_NAME} asleep, bias awake, {corner.name}", corner,
                [cells.bias, cells.gate], lines, control, required, shunt=False)


# Output capacitance at equal output levels

CAPACITANCE_STATES = {"1": (0.0, DRIVE_DROP), "0": (DRIVE_DROP, 0.0)}


def capacitance_figure(output, state, level):
    return f"c_{output}_{state}_{level}_ff"


CAPACITANCE_FIGURES = tuple(capacitance_figure(output, state, level) for state in CAPACITANCE_STATES
                            for level in LEVELS for output in ("y", "yn"))


def capacitance_deck(corner, cells):
    """Each output's capacitance with both outputs held at one level, from the imaginary part of the current
    that a small signal on that output draws while the other output stays put."""
    lines = bias_lines(cells, corner.vdd) + [
        "",
        "* gate awake, its outputs held",
        f"VDDC vddc 0 dc {corner.vdd:g}",
        "VSL sleep 0 dc 0",
        *level_lines(corner, CAPACITANCE_STATES["1"]),
        f"VY y 0 dc {corner.vdd:g} ac 0",
        f"VYN yn 0 dc {corner.vdd:g} ac 0",
        instance("XDUT", cells.gate, GATE_NAME, gate_nodes()),
    ]
    omega = 2 * math.pi * CAPACITANCE_HZ
    control = ""
    for state, (a_drop, an_drop) in CAPACITANCE_STATES.items():
        for level, drop in LEVELS.items():
            control += (f"\n* state {state}, both outputs {level}\nalter VA dc={corner.vdd - a_drop:g}\n"
                        f"alter VAN dc={corner.vdd - an_drop:g}\nalter VY dc={corner.vdd - drop:g}\n"
                        f"alter VYN dc={corner.vdd - drop:g}\n")
            for output, source, other in (("y", "VY", "VYN"), ("yn", "VYN", "VY")):
                control += (f"alter {source} acmag=1\nalter {other} acmag=0\n"
                            f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}\n"
                            + fig(capacitance_figure(output, state, level),
                                  f"-imag(i({source}))/{omega:.8g}*1e15"))
    return deck(f"capacitance_{corner.name}", f"{GATE_NAME} output capacitance {corner.name}", corner,
                [cells.bias, cells.gate], lines, control, CAPACITANCE_FIGURES)


# Toggle rate

def toggle_figures():
    return ("static_1_mv", "static_0_mv") + tuple(f"{side}_{k}_mv" for k in range(len(TOGGLE_GHZ))
                                                  for side in ("peak", "trough"))


def pulse(low, high, period):
    edge = TOGGLE_EDGE * period
    return f"{low:g} {high:g} 0 {edge:g} {edge:g} {period / 2 - edge:g} {period:g}"


def toggle_deck(corner, cells):
    """The gate with 5 fF on each output, driven at the stated levels by square waves of rising frequency.

    The static swing of each state comes first, from the operating point with the wave held at that state."""
    high, low = corner.vdd, corner.vdd - DRIVE_DROP
    lines = bias_lines(cells, corner.vdd) + [
        "",
        f"* gate awake, {LOAD_FF:g} fF on each output, square wave at VDD and VDD - {DRIVE_DROP * 1000:g} mV",
        f"VDDC vddc 0 dc {corner.vdd:g}",
        "VSL sleep 0 dc 0",
        f"VA a 0 pulse({pulse(high, low, 1e-9)})",
        f"VAN an 0 pulse({pulse(low, high, 1e-9)})",
        f"CY y 0 {LOAD_FF:g}f",
        f"CYN yn 0 {LOAD_FF:g}f",
        instance("XDUT", cells.gate, GATE_NAME, gate_nodes()),
    ]
    control = ("\n* read the static swing of each state\nop\n" + fig("static_1_mv", "(v(y) - v(yn))*1000")
               + f"alter @VA[pulse] = [ {pulse(low, high, 1e-9)} ]\n"
               + f"alter @VAN[pulse] = [ {pulse(high, low, 1e-9)} ]\n"
               + "op\n" + fig("static_0_mv", "(v(yn) - v(y))*1000"))
    for k, ghz in enumerate(TOGGLE_GHZ):
        period = 1e-9 / ghz
        periods = max(TOGGLE_PERIODS, math.ceil(TOGGLE_SETTLE / period))
        end = periods * period
        window = f"from={end - 2 * period:g} to={end:g}"
        control += (f"\n* toggle at {ghz:g} GHz for {periods} periods\n"
                    f"alter @VA[pulse] = [ {pulse(low, high, period)} ]\n"
                    f"alter @VAN[pulse] = [ {pulse(high, low, period)} ]\n"
                    f"tran {period / TOGGLE_POINTS:g} {end:g} 0 {period / TOGGLE_POINTS:g}\n"
                    "let difference = v(y) - v(yn)\n"
                    f"meas tran peak_{k} max difference {window}\n"
                    f"meas tran trough_{k} min difference {window}\n"
                    + fig(f"peak_{k}_mv", f"peak_{k}*1000") + fig(f"trough_{k}_mv", f"-trough_{k}*1000")
                    + "destroy all\n")
    return deck(f"toggle_{corner.name}", f"{GATE_NAME} toggle rate {corner.name}", corner,
                [cells.bias, cells.gate], lines, control, toggle_figures(), transient=True)


# Supply ripple of a chain

RIPPLE_FIGURES = ("mean_ua", "peak_to_peak_ua", "maximum_ua", "minimum_ua", "output_swing_mv")


def ripple_deck(corner, cells):
    """A chain of gates, each on its own supply and with 5 fF on each output, the first driven by a square
    wave at the stated levels; the supply current of one stage inside the chain."""
    high, low = corner.vdd, corner.vdd - DRIVE_DROP
    half = RIPPLE_PERIOD / 2 - RIPPLE_EDGE
    lines = bias_lines(cells, corner.vdd) + [
        "",
        f"* square wave at VDD and VDD - {DRIVE_DROP * 1000:g} mV",
        "VSL sleep 0 dc 0",
        f"VA s0a 0 pulse({low:g} {high:g} 0 {RIPPLE_EDGE:g} {RIPPLE_EDGE:g} {half:g} {RIPPLE_PERIOD:g})",
        f"VAN s0an 0 pulse({high:g} {low:g} 0 {RIPPLE_EDGE:g} {RIPPLE_EDGE:g} {half:g} {RIPPLE_PERIOD:g})",
        "",
        f"* chain, each stage on its own supply, {LOAD_FF:g} fF on each output",
    ]
    for k in range(1, STAGES + 1):
        nodes = gate_nodes(A=f"s{k - 1}a", A_N=f"s{k - 1}an", Y=f"s{k}a", Y_N=f"s{k}an", VDD=f"vdd{k}")
        lines += [f"VDD{k} vdd{k} 0 dc {corner.vdd:g}", instance(f"XS{k}", cells.gate, GATE_NAME, nodes),
                  f"CY{k} s{k}a 0 {LOAD_FF:g}f", f"CYN{k} s{k}an 0 {LOAD_FF:g}f"]
    start, end = RIPPLE_WINDOW
    window = f"from={start:g} to={end:g}"
    control = f"""
* toggle the chain
tran {RIPPLE_STEP:g} {end:g} 0 {RIPPLE_STEP * 10:g}
let supply = -i(VDD{MIDDLE})
let output = v(s{MIDDLE}a) - v(s{MIDDLE}an)
meas tran supply_mean avg supply {window}
meas tran supply_max max supply {window}
meas tran supply_min min supply {window}
meas tran output_max max output {window}
wrdata {WAVEFORM} supply
""" + (fig("mean_ua", "supply_mean*1e6") + fig("peak_to_peak_ua", "(supply_max - supply_min)*1e6")
       + fig("maximum_ua", "supply_max*1e6") + fig("minimum_ua", "supply_min*1e6")
       + fig("output_swing_mv", "output_max*1000"))
    return deck(f"ripple_{corner.name}", f"{GATE_NAME} chain of {STAGES}, supply ripple {corner.name}", corner,
                [cells.bias, cells.gate], lines, control, RIPPLE_FIGURES, transient=True)


# Delay from A to Y

DELAY_FIGURES = ("y_low_v", "y_high_v", "rise_ps", "fall_ps")


def ramp_seconds():
    """How long the straight ramp over the whole input range takes."""
    return DELAY_SLEW / (SLEW_SHARE[1] - SLEW_SHARE[0])


def edge_points(start, end, ramp):
    return f"0 {start:g} {DELAY_START:g} {start:g} {DELAY_START + ramp:g} {end:g} 1 {end:g}"


def delay_deck(corner, cells):
    """The gate with 5 fF on each output, its pair driven across the stated levels by one ramp each way, and
    Y's static levels that set its threshold."""
    high, low = corner.vdd, corner.vdd - DRIVE_DROP
    ramp = ramp_seconds()
    middle = low + DELAY_SHARE * DRIVE_DROP
    lines = bias_lines(cells, corner.vdd) + [
        "",
        f"* gate awake, {LOAD_FF:g} fF on each output, the pair between VDD and VDD - {DRIVE_DROP * 1000:g} mV",
        f"VDDC vddc 0 dc {corner.vdd:g}",
        "VSL sleep 0 dc 0",
        f"VA a 0 pwl({edge_points(low, low, ramp)})",
        f"VAN an 0 pwl({edge_points(high, high, ramp)})",
        f"CY y 0 {LOAD_FF:g}f",
        f"CYN yn 0 {LOAD_FF:g}f",
        instance("XDUT", cells.gate, GATE_NAME, gate_nodes()),
    ]

    # In state 1 (A high) Y is at its high level.
    control = ""
    for name, state, a_level, an_level in (("y_low_v", "0", low, high), ("y_high_v", "1", high, low)):
        control += (f"\n* hold state {state}\n"
                    f"alter @VA[pwl] = [ {edge_points(a_level, a_level, ramp)} ]\n"
                    f"alter @VAN[pwl] = [ {edge_points(an_level, an_level, ramp)} ]\n"
                    "op\n" + fig(name, "v(y)") + f'set {name} = "$&{name}"\ndestroy all\n')
    control += (f"\n* set Y's threshold at {DELAY_SHARE * 100:g} % of its static range\n"
                f"let threshold = $y_low_v + {DELAY_SHARE:g} * ($y_high_v - $y_low_v)\n"
                'set threshold = "$&threshold"\n')
    for name, start, end, word in (("rise_ps", low, high, "rise"), ("fall_ps", high, low, "fall")):
        control += (f"\n* ramp A from {start:g} to {end:g} V, A_N the other way\n"
                    f"alter @VA[pwl] = [ {edge_points(start, end, ramp)} ]\n"
                    f"alter @VAN[pwl] = [ {edge_points(end, start, ramp)} ]\n"
                    f"tran {DELAY_STEP:g} {DELAY_END:g} 0 {DELAY_STEP:g}\n"
                    f"meas tran delay_{word} trig v(a) val={middle:g} td={DELAY_START:g} {word}=1 "
                    f"targ v(y) val=$threshold td={DELAY_START:g} {word}=1\n"
                    + fig(name, f"delay_{word}*1e12") + "destroy all\n")
    return deck(f"delay_{corner.name}", f"{GATE_NAME} delay from A to Y {corner.name}", corner,
                [cells.bias, cells.gate], lines, control, DELAY_FIGURES, transient=True)


def bench_decks(corner, cells):
    """The decks of one corner's rows."""
    return [dc_deck(corner, cells), standby_deck(corner, cells), capacitance_deck(corner, cells),
            toggle_deck(corner, cells), ripple_deck(corner, cells), delay_deck(corner, cells)]


# Decks of the second figures

CHECK_FIGURES = ("pair_gm_us", "pair_gds_us", "load_gds_us", "switch_y_v", "iref_ua", "on_pair_ua", "off_pair_ua",
                 "load_chord_ua")


def check_deck(corner, cells):
    """At the switching point, the pair's gm and the on side's output conductances and IREF; in state 1 at the
    worst stated levels, the current of each pair device; and a copy of one load, gate at VRFP, swept in its
    drop, for its chord resistance at the stated swing."""
    fingers = cells.group("load_y")
    copy = [".subckt load_copy D G S B"]
    for mos in fingers:
        tokens = cells.gate.splitlines()[mos.index].split()
        mapping = {"Y": "D", "VRFP": "G", "VDD": "S"}
        tokens[1:4] = [mapping.get(token.upper(), token) for token in tokens[1:4]]
        tokens[4] = "B"
        if set(token.upper() for token in tokens[1:4]) != {"D", "G", "S"}:
            raise MatchError(f"{mos.name}: load finger is not between Y and VDD with its gate on VRFP")
        copy.append(" ".join(tokens))
    copy.append(".ends load_copy")

    lines = bias_lines(cells, corner.vdd) + [
        "",
        "* gate awake, its inputs at VDD - 160 mV",
        f"VDDC vddc 0 dc {corner.vdd:g}",
        "VSL sleep 0 dc 0",
        *level_lines(corner, (MID_DROP, MID_DROP)),
        instance("XDUT", cells.gate, GATE_NAME, gate_nodes()),
        "",
        "* copy of Y's load, its drain pulled below VDD",
        f"VDDL vddl 0 dc {corner.vdd:g}",
        "VDROP vddl drain dc 0",
        "XLOAD drain vrfp vddl vddl load_copy",
    ]
    control = ("\n* read the pair and load at the switching point\nop\n"
               + fig("pair_gm_us", finger_sum("xdut", cells.group("pair_a"), "gm") + "*1e6")
               + fig("pair_gds_us", finger_sum("xdut", cells.group("pair_a"), "gds") + "*1e6")
               + fig("load_gds_us", finger_sum("xdut", cells.group("load_yn"), "gds") + "*1e6")
               + fig("switch_y_v", "v(y)") + fig("iref_ua", "i(VIREF)*1e6")
               + f"\n* read the pair in state 1\nalter VA dc={corner.vdd - HIGH_DROP:g}\n"
               + f"alter VAN dc={corner.vdd - LOW_DROP:g}\nop\n"
               + fig("on_pair_ua", finger_sum("xdut", cells.group("pair_a"), "ids", True) + "*1e6")
               + fig("off_pair_ua", finger_sum("xdut", cells.group("pair_an"), "ids", True) + "*1e6")
               + f"\n* sweep the load copy's drop\ndc VDROP 0 0.4 1m\n"
               + measure("load_chord_ua", "-i(VDROP)*1e6", DRIVE_DROP))
    return deck(f"check_{corner.name}", f"{GATE_NAME} second figures {corner.name}", corner,
                [cells.bias, cells.gate, "\n".join(copy)], lines, control, CHECK_FIGURES)


def check_decks(corner, cells):
    return [check_deck(corner, cells)]


# Netlist capacitance of each output

def netlist_capacitance(text, net):
    """Wiring capacitance on a net, and the area and perimeter of the diffusions on it by device model."""
    net = net.upper()
    wiring = 0.0
    for element in connections.elements(text):
        if element.name[0] in "cC" and net in (node.upper() for node in element.nodes):
            tokens = text.splitlines()[element.index].split()
            wiring += connections.spice_number(tokens[3])
    junctions = {}
    for mos in connections.devices(text):
        params = connections.parameters(text.splitlines()[mos.index].split())
        for node, area, perimeter in ((mos.drain, "ad", "pd"), (mos.source, "as", "ps")):
            if node.upper() != net:
                continue
            if area not in params or perimeter not in params:
                raise MatchError(f"{mos.name} gives no {area} or {perimeter}")
            total = junctions.setdefault(mos.model.lower(), [0.0, 0.0, 0.0])
            total[0] += connections.spice_number(params[area])
            total[1] += connections.spice_number(params[perimeter])
            total[2] += mos.width_um * 1e-6
    return wiring, junctions
