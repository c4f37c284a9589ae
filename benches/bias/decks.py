"""Replica bias decks"""

import re
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "benches" / "sizing"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import connections  # noqa: E402
from common import CORNERS, DRIVE_DROP, HIGH_DROP, LOW_DROP, RANGE_FIGURES, fig, output_range  # noqa: E402
from connections import MatchError, Role  # noqa: E402
from figures import dc_name, start_name  # noqa: E402
from fabcml.ngspice import Deck  # noqa: E402

CELL = ROOT / "cells" / "mcml_bias" / "mcml_bias.spice"
GATE = ROOT / "cells" / "mcml_buf_1" / "mcml_buf_1.spice"

RESISTOR_CORNERS = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
SPEC_CORNERS = ("tt", "ss")
RANGE_CORNERS = ("tt", "ss", "ff")
LOADS = (1, 200)
GROUP = 200
WAKING = 20
CHECK_CORNER = "tt"
CHECK_LOADS = LOADS

IREF_UA = 10.0
MIRROR_RATIO = 3

# Input levels of the unit gate and the load cells, as drops below VDD: the worst stated levels, and the
# full levels that a driving gate gives
LEVELS = {"stated": (HIGH_DROP, LOW_DROP), "driven": (0.0, DRIVE_DROP)}

# IREF source: a PMOS mirror whose diode side runs from a supply that is not counted
SOURCE_PMOS = "w=2.88u l=2u ng=4"

# Loop breaks: the amplifier's output devices, whose terminal on the bias net moves to BREAK
BREAKS = {
    "vrfn": ((Role("VRFN amplifier output, QTAIL side", "sg13_lv_pmos", "QTAIL", ("VRFN", "NAMP"), "VDD"),
              Role("VRFN amplifier output mirror", "sg13_lv_nmos", "NDIODE", ("VRFN", "VSS"), "VSS")), "VRFN"),
    "vrfp": ((Role("VRFP pull-up", "sg13_lv_pmos", "PA", ("VRFP", "VDD"), "VDD"),
              Role("VRFP pull-down", "sg13_lv_nmos", "PC", ("VRFP", "VSS"), "VSS")), "VRFP"),
}

# VRFP amplifier: every device on its inner nets
AMPLIFIER_NETS = ("PTAIL", "PA", "PB", "PC", "SU", "SD")
AMPLIFIER_PORTS = ("VRFN", "ROUT", "REF", "VRFP", "VDD", "VSS")

# Reference resistor: the one rppd, between VDD and REF
RESISTOR_MODEL = "rppd"
RESISTOR_ENDS = ("VDD", "REF")

# Stimuli and windows
EVENT_AT = 1e-9
SLEEP_EDGE = 50e-12
SUPPLY_RAMP = 1e-9
START_END = 1.5e-6
FINAL_WINDOW = 100e-9
SETTLE_BAND = 0.01
WAKE_END = 400e-9
STEP_END = 1e-6
IREF_STEP = 0.01
REFERENCE_STEP_V = 0.002
SWEEP_V = 0.1
SWEEP_STEP = 20e-6

# Off currents of the devices that join VDD in sleep
STANDBY_DEVICES = (
    ("inverter", "xmsp", "pmos"),
    ("replica load", "xmrl", "pmos"),
    ("reference branch", "xmqa", "nmos"),
    ("start-up follower", "xmst", "nmos"),
    ("VBP diode", "xmvp", "pmos"),
    ("VRFN amplifier tail", "xmat", "pmos"),
    ("VRFP amplifier diodes", "xmb3", "pmos"),
    ("VRFP amplifier diodes", "xmb4", "pmos"),
    ("VRFP amplifier pull-up", "xmb5", "pmos"),
    ("VRFP amplifier mirror", "xmb6", "pmos"),
    ("VRFP amplifier boosters", "xmbu2", "nmos"),
    ("VRFP amplifier boosters", "xmbd2", "nmos"),
)


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str | None
    resistor: str | None
    vdd: float
    temperature: float
    header: str | None = None

    def models(self):
        """The deck's lines for models and temperature: sign-off's header where it gives one."""
        if self.header:
            return [f".include {self.header}"]
        return [f".lib cornerMOSlv.lib {self.mos}", f".lib cornerRES.lib {self.resistor}",
                f".temp {self.temperature:g}"]


def corner(name):
    mos = CORNERS[name]
    return Corner(name, mos.library, RESISTOR_CORNERS[name], mos.vdd, mos.temperature)


# Netlist text

def subckt_text(path, name, text=None):
    """The text of one subckt in a SPICE file, from .subckt to .ends."""
    text = Path(path).read_text() if text is None else text
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MatchError(f"{path}: no subckt {name}")
    return match.group(0).rstrip() + "\n"


@dataclass(frozen=True)
class Cells:
    """The bias and the unit gate that the decks simulate, and the schematic that their devices are matched to."""
    bias: str
    gate: str
    source: str
    probes: bool = True
    reference: str | None = None

    @property
    def schematic(self):
        return self.reference or schematic_cells().bias


@cache
def schematic_cells():
    return Cells(subckt_text(CELL, "mcml_bias"), subckt_text(GATE, "mcml_buf_1"), "schematic")


def netlist_cells(path, reference=None):
    """The bias and the unit gate from one netlist, such as the one that sign-off gives a bench.

    Its device names need not be the schematic's, so the decks read no device of it by name."""
    text = connections.join_continuations(Path(path).read_text())
    bias = subckt_text(path, "mcml_bias", text)
    try:
        gate = subckt_text(path, "mcml_buf_1", text)
    except MatchError as error:
        raise MatchError(f"{error}; the bench's cell must list mcml_buf_1 beside mcml_bias") from None
    return Cells(bias, gate, str(path), False, reference)


def rename(text, old, new):
    text, opened = re.subn(rf"^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", text,
                           flags=re.IGNORECASE | re.MULTILINE)
    text, closed = re.subn(rf"^(\.ends\s+){re.escape(old)}\b", rf"\g<1>{new}", text,
                           flags=re.IGNORECASE | re.MULTILINE)
    if opened != 1 or closed != 1:
        raise MatchError(f"subckt {old} not found once")
    return text


def move_terminals(text, devices, positions, net, port):
    """Move the node of each device that is on net, at one of positions, onto a port of the subckt."""
    lines = text.splitlines()
    for device in devices:
        tokens = lines[device.index].split()
        if tokens[0] != device.name:
            raise MatchError(f"line {device.index + 1} is {tokens[0]}, not {device.name}")
        on_net = [k for k in positions if tokens[k].upper() == net.upper()]
        if len(on_net) != 1:
            raise MatchError(f"device {device.name} has {len(on_net)} nodes on {net}, expected one")
        tokens[on_net[0]] = port
        lines[device.index] = " ".join(tokens)
    header = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt"))
    if port not in lines[header].split():
        lines[header] += f" {port}"
    return "\n".join(lines) + "\n"


def reference_resistor(text):
    """The body's net and the parameters of the bias's one reference resistor."""
    found = [element for element in connections.elements(text)
             if element.model and element.model.lower() == RESISTOR_MODEL]
    if len(found) != 1:
        raise MatchError(f"mcml_bias has {len(found)} {RESISTOR_MODEL} resistors, expected one")
    element = found[0]
    if len(element.nodes) != 3 or {node.upper() for node in element.nodes[:2]} != set(RESISTOR_ENDS):
        raise MatchError(f"{element.name} is on {' '.join(element.nodes)}, not between {' and '.join(RESISTOR_ENDS)} "
                         "with a body")
    params = [token for token in text.splitlines()[element.index].split() if "=" in token]
    return element.nodes[2], params


def resistor_size_um(params):
    values = connections.parameters(params)
    return connections.spice_number(values["w"]) * 1e6, connections.spice_number(values["l"]) * 1e6


def resistor_copy(name, vdd, end, params, body):
    """A copy of the reference resistor from vdd to end, its body on the bias's VDD or VSS as in the cell."""
    bodies = {"VDD": vdd, "VSS": "0"}
    if body.upper() not in bodies:
        raise MatchError(f"the reference resistor's body is on {body}, neither VDD nor VSS")
    return f"{name} {vdd} {end} {bodies[body.upper()]} {RESISTOR_MODEL} {' '.join(params)}"


def bias_cell(cells, variant=None):
    """The bias, whole, with one loop opened, or with the amplifier's reference input on a port."""
    text = cells.bias
    if variant is None:
        return text, "mcml_bias"
    name = f"mcml_bias_{variant}"
    text = rename(text, "mcml_bias", name)
    if variant in BREAKS:
        roles, net = BREAKS[variant]
        for role in roles:
            group = connections.find(text, role, cells.schematic, cells.source)
            text = move_terminals(text, group, (1, 3), net, "BREAK")
        return text, name
    if variant == "reference_step":
        gates = [mos for mos in amplifier_devices(cells) if mos.gate.upper() == "REF"]
        if not gates:
            raise MatchError("no amplifier gate on REF")
        return move_terminals(text, gates, (2,), "REF", "STEP"), name
    raise ValueError(f"unknown variant {variant}")


def amplifier_devices(cells):
    return connections.block(cells.bias, AMPLIFIER_NETS, AMPLIFIER_PORTS, cells.schematic, cells.source)


def amplifier_copy(cells):
    """The VRFP amplifier's devices as a subckt of their own.

    Wiring capacitors stay out, because the copy only serves a DC sweep."""
    lines = cells.bias.splitlines()
    devices = [lines[mos.index].split() for mos in amplifier_devices(cells)]
    text = [f".subckt vrfp_amplifier {' '.join(AMPLIFIER_PORTS)}"] + [" ".join(tokens) for tokens in devices]
    return "\n".join(text + [".ends vrfp_amplifier"]) + "\n"


# Circuit around the bias

@dataclass(frozen=True)
class Setup:
    corner: Corner
    loads: int = 1
    variant: str | None = None
    ramp: bool = False
    sleep: str = "dc 0"
    iref: str = ""
    hold_vrfp: bool = False
    waking: int = 0
    levels: str = "stated"
    shunt: bool = True
    transient: bool = False
    extra: str = ""
    cells: Cells | None = None

    @property
    def netlist(self):
        return self.cells or schematic_cells()


def pulse_down(high, at, edge):
    return f"pwl(0 {high:g} {at:g} {high:g} {at + edge:g} 0)"


def body(setup):
    """Subckts, supplies, IREF source, bias, unit gate and load cells of one deck."""
    c = setup.corner
    cell, cell_name = bias_cell(setup.netlist, setup.variant)
    parts = [cell, setup.netlist.gate]
    vdd = f"pwl(0 0 {SUPPLY_RAMP:g} {c.vdd:g})" if setup.ramp else f"dc {c.vdd:g}"
    iref = setup.iref or (f"pwl(0 0 {SUPPLY_RAMP:g} {IREF_UA:g}u)" if setup.ramp else f"dc {IREF_UA:g}u")

    lines = [
        "* supplies of the bias with its IREF source, the IREF reference, the unit gate and the load cells",
        f"VDD vdd 0 {vdd}",
        f"VDDR vddr 0 {vdd}",
        f"VDDC vddc 0 {vdd}",
        f"VDDL vddl 0 {vdd}",
        "",
        "* IREF from a PMOS source on the bias supply",
        f"IREFD pgate 0 {iref}",
        f"XMID pgate pgate vddr vddr sg13_lv_pmos {SOURCE_PMOS}",
        f"XMIO isource pgate vdd vdd sg13_lv_pmos {SOURCE_PMOS}",
        "VIREF isource iref dc 0",
        "",
        "* sleep",
        f"VSL sleep 0 {setup.sleep}",
        "",
        "* bias",
    ]
    ports = "iref sleep vrfn vrfp vdd 0"
    if setup.variant in BREAKS:
        ports += " break"
    elif setup.variant == "reference_step":
        ports += " step"
    lines.append(f"XBIAS {ports} {cell_name}")

    high, low = LEVELS[setup.levels]
    lines += [
        "",
        f"* unit gate, its inputs at the {setup.levels} levels",
        f"BA a 0 v = v(vddc) - {high:g}",
        f"BAN an 0 v = v(vddc) - {low:g}",
        "XGATE a an sleep vrfn vrfp y yn vddc 0 mcml_buf_1",
    ]

    # load cells, awake and waking
    # Give each group as one instance with a multiplier, which the models take as that many separate
    # cells. One device of many fingers has other junctions and edges than as many separate devices.
    awake = setup.loads - 1 - setup.waking
    if awake > 0:
        lines += ["", f"* {awake} more unit gates",
                  f"XLOAD a an sleep vrfn vrfp ly lyn vddl 0 mcml_buf_1 m={awake}"]
    if setup.waking:
        lines += ["", f"* {setup.waking} unit gates that wake together",
                  f"VSLG sleepg 0 {pulse_down(c.vdd, EVENT_AT, SLEEP_EDGE)}",
                  f"XWAKE a an sleepg vrfn vrfp wy wyn vddl 0 mcml_buf_1 m={setup.waking}"]

    if setup.hold_vrfp:
        lines += ["", "* hold VRFP at VDD, then let go",
                  f"VHOLD hold 0 {pulse_down(1, EVENT_AT, SLEEP_EDGE)}",
                  "SHOLD vrfp vdd hold 0 hold_switch",
                  ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]
    if setup.extra:
        lines += ["", setup.extra.rstrip()]

    header = c.models()
    if setup.shunt:
        # Tie every node to ground through 1 Tohm, because from all zeros the PSP devices around a tail and
        # its footer can leave the matrix singular. It adds about 1 pA a node, so the standby deck goes
        # without it.
        header.append(".option rshunt=1e12")
    if setup.transient:
        # Integrate with Gear's method, because the trapezoidal rule rings in the supply current after a
        # change of time step and a 1 % band on the tail current then catches the ringing.
        header.append(".option method=gear")
    return "\n".join(header) + "\n\n" + "\n".join(parts) + "\n" + "\n".join(lines) + "\n"


def deck(name, title, setup, control, required):
    text = f"""\
* {title}

{body(setup)}
.control
set noaskquit
set num_threads=1
set rndseed=1
{control}.endc
.end
"""
    return Deck(name, text, tuple(required))


def label(corner_name, loads):
    return f"{corner_name}_{loads}"


# Operating point

DC_FIGURES = ("vrfn_v", "vrfp_v", "vdd_v", "rout_v", "ref_v", "qtail_v", "mirror_v", "iref_ua", "resistor_kohm",
              "swing_mv", "tail_ua", "bias_ua")
PROBE_FIGURES = ("diode_ua", "replica_ua", "reference_ua", "vrfn_cap_pf", "vrfp_cap_pf", "vrfn_load_pf",
                 "vrfp_load_pf")


def gate_capacitance(instances, devices):
    """Sum of the model's gate capacitance of the devices in every instance, in pF."""
    terms = [f"@n.{instance}.{device}.nsg13_lv_{kind}[cgg]" for instance in instances for device, kind in devices]
    return "(" + " + ".join(terms) + ")*1e12"


def dc_deck(corner, loads, cells=None, levels="stated"):
    cells = cells or schematic_cells()
    body_net, params = reference_resistor(cells.bias)
    extra = (f"* copy of the reference resistor at the unit current\n"
             f"{resistor_copy('XRTEST', 'vdd', 'rtest', params, body_net)}\n"
             f"IRTEST rtest 0 dc {MIRROR_RATIO * IREF_UA:g}u\n")
    control = "\n* read the operating point\nop\n" + (
        fig("vrfn_v", "v(vrfn)") + fig("vrfp_v", "v(vrfp)") + fig("vdd_v", "v(vdd)")
        + fig("rout_v", "v(xbias.rout)") + fig("ref_v", "v(xbias.ref)") + fig("qtail_v", "v(xbias.qtail)")
        + fig("mirror_v", "v(xbias.mirror)") + fig("iref_ua", "i(VIREF)*1e6")
        + fig("resistor_kohm", f"(v(vdd) - v(rtest))/{MIRROR_RATIO * IREF_UA:g}e-6/1000")
        + fig("swing_mv", "(v(y) - v(yn))*1000") + fig("tail_ua", "-i(VDDC)*1e6")
        + fig("bias_ua", "-i(VDD)*1e6"))
    required = DC_FIGURES
    if cells.probes:
        # read devices by their schematic names
        instances = ["xgate", "xload"] if loads > 1 else ["xgate"]
        control += (fig("diode_ua", "@n.xbias.xmd.nsg13_lv_nmos[ids]*1e6")
                    + fig("replica_ua", "@n.xbias.xmrt.nsg13_lv_nmos[ids]*1e6")
                    + fig("reference_ua", "@n.xbias.xmqt.nsg13_lv_nmos[ids]*1e6")
                    + fig("vrfn_cap_pf", gate_capacitance(["xbias"], [("xmcn", "nmos")]))
                    + fig("vrfp_cap_pf", gate_capacitance(["xbias"], [("xmcp", "pmos")]))
                    + fig("vrfn_load_pf", gate_capacitance(instances, [("xmt", "nmos")]))
                    + fig("vrfp_load_pf", gate_capacitance(instances, [("xmly", "pmos"), ("xmlyn", "pmos")])))
        required += PROBE_FIGURES
    return deck(dc_name(corner.name, loads, levels),
                f"mcml_bias operating point {corner.name}, {loads} unit gates, inputs at the {levels} levels",
                Setup(corner, loads, levels=levels, extra=extra, cells=cells), control, required)


# Amplifier output range

def range_deck(corner, cells=None):
    cells = cells or schematic_cells()
    extra = amplifier_copy(cells) + """
* copy of the VRFP amplifier, its inputs around the reference level and its output unloaded
VD vd 0 dc 0
BINN inn 0 v = v(xbias.ref)
BINP inp 0 v = v(xbias.ref) + v(vd)
XAMP vrfn inp inn out vdd 0 vrfp_amplifier
"""
    control = output_range(SWEEP_V, SWEEP_STEP, inset=SWEEP_STEP)
    return deck(f"range_{corner.name}", f"mcml_bias VRFP amplifier open loop {corner.name}",
                Setup(corner, 1, extra=extra, cells=cells), control, RANGE_FIGURES)


# Loop gain

LOOP_FIGURES = ("unity_mhz", "phase_deg", "low_db", "low_phase_deg")


def loop_deck(loop, corner, loads, cells=None):
    # Cut the loop where the amplifier drives its net and combine a voltage and a current injection
    # there (Middlebrook's double injection), because a voltage injection alone is wrong at a
    # current-source output. Both sources carry 0 V and 0 A, so the operating point is the closed loop's.
    extra = (f"* injection between the amplifier output (BREAK) and {loop.upper()}\n"
             f"VZ {loop} break dc 0 ac 0\n"
             f"IZ 0 {loop} dc 0 ac 0\n")
    control = f"""
* inject a voltage, then a current
op
alter VZ acmag=1
ac dec 40 1e3 1e10
let voltage_gain = -v(break)/v({loop})
alter VZ acmag=0
alter IZ acmag=1
ac dec 40 1e3 1e10
let current_gain = i(VZ)/(1 - i(VZ))

* combine the two
let tv = ac1.voltage_gain
let loop_gain = (tv*current_gain - 1)/(tv + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
meas ac unity when loop_db=0 fall=last
meas ac phase find loop_phase at=unity
meas ac low_db find loop_db at=1e3
meas ac low_phase find loop_phase at=1e3
""" + (fig("unity_mhz", "unity/1e6") + fig("phase_deg", "phase") + fig("low_db", "low_db")
       + fig("low_phase_deg", "low_phase"))
    return deck(f"loop_{loop}_{label(corner.name, loads)}",
                f"mcml_bias {loop.upper()} loop gain {corner.name}, {loads} unit gates",
                Setup(corner, loads, variant=loop, extra=extra, cells=cells), control, LOOP_FIGURES)


# Small step at each loop's reference

STEP_FIGURES = ("overshoot_pct", "settle_ns", "change_mv")


def step_deck(loop, corner, loads):
    at, end = EVENT_AT, EVENT_AT + 100e-12
    if loop == "vrfn":
        # step IREF by 1 %; VRFN follows the diode current
        high = IREF_UA * (1 + IREF_STEP)
        setup = Setup(corner, loads, iref=f"pwl(0 {IREF_UA:g}u {at:g} {IREF_UA:g}u {end:g} {high:g}u)", transient=True)
        node = "v(vrfn)"
    else:
        # step the amplifier's reference input; the replica output follows it
        extra = (f"* reference input stepped by {REFERENCE_STEP_V * 1000:g} mV\n"
                 f"VSTEP lift 0 pwl(0 0 {at:g} 0 {end:g} {REFERENCE_STEP_V:g})\n"
                 "BSTEP step 0 v = v(xbias.ref) + v(lift)\n")
        setup = Setup(corner, loads, variant="reference_step", transient=True, extra=extra)
        node = "v(xbias.rout)"
    control = f"""
* step the reference and follow the loop
tran 0.05n {STEP_END:g} 0 0.2n
meas tran initial find {node} at={at:g}
meas tran final avg {node} from={STEP_END - FINAL_WINDOW:g} to={STEP_END:g}
let moved = ({node} - initial)/(final - initial)
meas tran peak max moved from={at:g} to={STEP_END:g}
let error = abs(moved - 1)
meas tran settled when error={SETTLE_BAND:g} cross=last
""" + (fig("overshoot_pct", "(peak - 1)*100") + fig("settle_ns", f"(settled - {at:g})*1e9")
       + fig("change_mv", "(final - initial)*1000"))
    return deck(f"step_{loop}_{label(corner.name, loads)}",
                f"mcml_bias {loop.upper()} loop step {corner.name}, {loads} unit gates", setup, control,
                STEP_FIGURES)


# Starts

STARTS = ("zero", "vrfp_high", "wake")
START_FIGURES = ("swing_settle_ns", "tail_settle_ns", "swing_final_mv", "tail_final_ua", "vrfn_final_v",
                 "vrfp_final_v")


def start_setup(case, corner, loads, cells=None, levels="stated"):
    """The circuit of one start and the time from which it is timed."""
    if case == "zero":
        return Setup(corner, loads, ramp=True, transient=True, levels=levels, cells=cells), 0.0
    if case == "vrfp_high":
        return Setup(corner, loads, hold_vrfp=True, transient=True, levels=levels, cells=cells), EVENT_AT
    if case == "wake":
        sleep = pulse_down(corner.vdd, EVENT_AT, SLEEP_EDGE)
        return Setup(corner, loads, sleep=sleep, transient=True, levels=levels, cells=cells), EVENT_AT
    raise ValueError(f"unknown start {case}")


def start_deck(case, corner, loads, cells=None, levels="stated"):
    setup, begin = start_setup(case, corner, loads, cells, levels)
    window = f"from={START_END - FINAL_WINDOW:g} to={START_END:g}"
    control = f"""
* start
tran 0.1n {START_END:g} 0 0.5n
let swing = v(y) - v(yn)
let tail = -i(VDDC)
meas tran swing_final avg swing {window}
meas tran tail_final avg tail {window}
meas tran vrfn_final avg v(vrfn) {window}
meas tran vrfp_final avg v(vrfp) {window}

* time the last exit from the 1 % band
let swing_error = abs(swing/swing_final - 1)
let tail_error = abs(tail/tail_final - 1)
meas tran swing_settled when swing_error={SETTLE_BAND:g} cross=last
meas tran tail_settled when tail_error={SETTLE_BAND:g} cross=last
""" + (fig("swing_settle_ns", f"(swing_settled - {begin:g})*1e9")
       + fig("tail_settle_ns", f"(tail_settled - {begin:g})*1e9")
       + fig("swing_final_mv", "swing_final*1000") + fig("tail_final_ua", "tail_final*1e6")
       + fig("vrfn_final_v", "vrfn_final") + fig("vrfp_final_v", "vrfp_final"))
    return deck(start_name(case, levels, corner.name, loads),
                f"mcml_bias start, {case.replace('_', ' ')}, {corner.name}, {loads} unit gates, inputs at the "
                f"{levels} levels", setup, control, START_FIGURES)


# Group wake-up

WAKE_FIGURES = ("swing_before_mv", "swing_least_mv", "swing_end_mv", "vrfn_before_v", "vrfn_least_v")


def wake_deck(corner, cells=None):
    window = f"from={EVENT_AT:g} to={WAKE_END:g}"
    control = f"""
* wake the group
tran 0.02n {WAKE_END:g} 0 0.1n
let swing = v(y) - v(yn)
meas tran swing_before find swing at={EVENT_AT:g}
meas tran swing_least min swing {window}
meas tran swing_end find swing at={WAKE_END:g}
meas tran vrfn_before find v(vrfn) at={EVENT_AT:g}
meas tran vrfn_least min v(vrfn) {window}
""" + (fig("swing_before_mv", "swing_before*1000") + fig("swing_least_mv", "swing_least*1000")
       + fig("swing_end_mv", "swing_end*1000") + fig("vrfn_before_v", "vrfn_before")
       + fig("vrfn_least_v", "vrfn_least"))
    return deck(f"wake_group_{corner.name}",
                f"mcml_bias wake-up of {WAKING} of {GROUP} unit gates {corner.name}",
                Setup(corner, GROUP, waking=WAKING, transient=True, cells=cells), control, WAKE_FIGURES)


# Standby

def standby_figures(probes=True):
    return ["standby_na", "iref_na"] + ([f"off_{device}_na" for _, device, _ in STANDBY_DEVICES] if probes else [])


def standby_deck(corner, cells=None):
    cells = cells or schematic_cells()
    control = "\n* read the bias asleep\nop\n" + fig("standby_na", "-i(VDD)*1e9") + fig("iref_na", "i(VIREF)*1e9")
    if cells.probes:
        # read the off current of each device by its schematic name
        for _, device, kind in STANDBY_DEVICES:
            control += fig(f"off_{device}_na", f"abs(@n.xbias.{device}.nsg13_lv_{kind}[ids])*1e9")
    return deck(f"standby_{corner.name}", f"mcml_bias asleep {corner.name}",
                Setup(corner, 1, sleep=f"dc {corner.vdd:g}", shunt=False, cells=cells), control,
                standby_figures(cells.probes))


def decks():
    """Every deck of the schematic study."""
    out = []
    for corner_name in RANGE_CORNERS:
        out.append(range_deck(corner(corner_name)))
        for loads in LOADS:
            out.append(dc_deck(corner(corner_name), loads))
    for corner_name in SPEC_CORNERS:
        for loads in LOADS:
            out.append(dc_deck(corner(corner_name), loads, levels="driven"))
            out += load_decks(corner(corner_name), loads)
        out.append(wake_deck(corner(corner_name)))
    for loads in CHECK_LOADS:
        for loop in BREAKS:
            out.append(step_deck(loop, corner(CHECK_CORNER), loads))
    out.append(standby_deck(corner("tt")))
    return out


def load_decks(corner, loads, cells=None):
    """The loop and start decks of one count of unit gates, every start at both input levels."""
    return ([loop_deck(loop, corner, loads, cells) for loop in BREAKS]
            + [start_deck(case, corner, loads, cells, levels) for case in STARTS for levels in LEVELS])


def plain_decks(corner, cells=None):
    """The decks of the rows that hold for any count of unit gates: the operating point at each count, the
    amplifier's range, the group wake-up and standby."""
    return ([dc_deck(corner, loads, cells) for loads in LOADS]
            + [range_deck(corner, cells), wake_deck(corner, cells), standby_deck(corner, cells)])
