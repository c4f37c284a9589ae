"""Sizing study circuits"""

import sys
from dataclasses import dataclass
from math import ceil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fabcml import build, netlist, place  # noqa: E402
from fabcml.ngspice import Deck, worst  # noqa: E402

BUILD = ROOT / "build" / "sizing"
SITE_NM = 480


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25),
    "ss": Corner("ss", "mos_ss", 1.08, 125),
    "ff": Corner("ff", "mos_ff", 1.32, -40),
}
SPEC_CORNERS = ("tt", "ss")

# Worst stated input levels, below VDD
HIGH_DROP = 0.060
LOW_DROP = 0.260
MID_DROP = (HIGH_DROP + LOW_DROP) / 2

# Low input level of the logic check's drive, below VDD; its high level is VDD
DRIVE_DROP = 0.300

# Specification rows
GAIN_MIN = 1.5
SWING_MV = (200.0, 400.0)
TAIL_UA = (25.5, 34.5)
STANDBY_RATIO_MIN = 1000.0

# Finger limits, um: pSD.j for NMOS and the PMOS band under pSD.i
NMOS_FINGER = 0.96
PMOS_FINGER = 0.72

# Unit current and tail of the present cell
UNIT_UA = 30.0
TAIL_W_UNIT = 1.92


def size(width, length, limit):
    """Device size text with the fewest fingers of at most limit, on a 10 nm grid."""
    count = max(1, ceil(width / limit - 1e-9))
    finger = round(width * 1000 / count / 10) * 10
    return f"w={count * finger / 1000:g}u l={length:g}u ng={count}"


def describe(size_text):
    """Plain words for a size text such as w=1.92u l=0.13u ng=2."""
    values = dict(item.split("=") for item in size_text.split())
    width, length, count = values["w"].rstrip("u"), values["l"].rstrip("u"), int(values["ng"])
    fingers = "finger" if count == 1 else "fingers"
    return f"W = {width} um in {count} {fingers}, L = {length} um"


@dataclass(frozen=True)
class Point:
    pair: float = 1.92
    swing: float = 0.300
    current: float = UNIT_UA
    load_w: float = 1.2
    load_l: float = 0.3
    tail_l: float = 1.3

    @property
    def tail_w(self):
        # Scale the tail with the current so that VRFN stays near 0.6 V.
        return TAIL_W_UNIT * self.current / UNIT_UA

    @property
    def pair_size(self):
        return size(self.pair, 0.13, NMOS_FINGER)

    @property
    def load_size(self):
        return size(self.load_w, self.load_l, PMOS_FINGER)

    @property
    def tail_size(self):
        return size(self.tail_w, self.tail_l, NMOS_FINGER)

    @property
    def footer_size(self):
        # Keep the footer's fingers as wide as the tail's so that the two share diffusion.
        return size(self.tail_w, 0.13, NMOS_FINGER)

    @property
    def label(self):
        return (f"p{self.pair * 100:.0f}_s{self.swing * 1000:.0f}_i{self.current:g}"
                f"_l{self.load_w * 100:.0f}x{self.load_l * 100:.0f}").replace(".", "p")

    @property
    def layout_label(self):
        """Label of the sizes alone, which set the layout."""
        return (f"p{self.pair * 100:.0f}_i{self.current:g}"
                f"_l{self.load_w * 100:.0f}x{self.load_l * 100:.0f}").replace(".", "p")

    @property
    def load_text(self):
        return f"{self.load_w:g}/{self.load_l:g}"


STARTING = Point()
CHOSEN = Point(pair=3.84, swing=0.350, current=30.0, load_w=1.44, load_l=0.3)
CANDIDATES = (
    STARTING,
    Point(pair=1.92, swing=0.400, current=30.0, load_w=1.44, load_l=0.5),
    Point(pair=2.88, swing=0.400, current=30.0, load_w=1.44, load_l=0.3),
    Point(pair=3.84, swing=0.350, current=30.0, load_w=1.2, load_l=0.3),
    CHOSEN,
    Point(pair=3.84, swing=0.400, current=30.0, load_w=1.44, load_l=0.3),
)

# Sleep inverters: the present one, and a weak long-channel one that opens the footer slowly
INVERTER = ("w=0.5u l=0.13u ng=1", "w=0.7u l=0.13u ng=1")
WEAK_INVERTER = ("w=0.3u l=2u ng=1", "w=0.3u l=2u ng=1")


def start(prefix, footer=True):
    """Nodesets for a cell's tail and footer nodes."""
    # Start the tail node near its value, because from all zeros the devices around it can
    # leave its row of the matrix singular, even with every node shunted.
    foot = f" v({prefix}foot)=0.015" if footer else ""
    return f".nodeset v({prefix}tail)=0.4{foot}\n"


def buffer_cell(name, point, inverter=INVERTER):
    """The mcml_buf_1 schematic at the sizes of point."""
    nmos, pmos = inverter
    return f"""\
.subckt {name} A A_N SLEEP VRFN VRFP Y Y_N VDD VSS
XMLY Y VRFP VDD VDD sg13_lv_pmos {point.load_size}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos {point.load_size}
XMA Y_N A TAIL VSS sg13_lv_nmos {point.pair_size}
XMAN Y A_N TAIL VSS sg13_lv_nmos {point.pair_size}
XMT TAIL VRFN FOOT VSS sg13_lv_nmos {point.tail_size}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos {point.footer_size}
XMSN SLEEP_N SLEEP VSS VSS sg13_lv_nmos {nmos}
XMSP SLEEP_N SLEEP VDD VDD sg13_lv_pmos {pmos}
.ends {name}
"""


def bias(point, corner, footer=True):
    """Bias block driving vrfn and vrfp from the supply node vdd."""
    tail_source = "bfoot" if footer else "0"
    replica_source = "rfoot" if footer else "0"
    footers = ""
    if footer:
        footers = (f"XMBF bfoot vdd 0 0 sg13_lv_nmos {point.footer_size}\n"
                   f"XMRF rfoot vdd 0 0 sg13_lv_nmos {point.footer_size}\n")
    centre = (corner.vdd - 0.6) / 2
    half = (corner.vdd + 0.6) / 2
    return f"""\
* bias
* VRFN is the gate of a diode-connected tail copy, on a footer copy, fed with the unit
* current, which is what the 1:3 mirror of IREF gives. VRFP comes from an ideal loop of
* gain 1e4 around a replica half gate (one load, one pair device with its gate at VDD,
* one tail, one footer) that holds the replica output at VDD minus the stated swing; a
* replica output below that reference lowers VRFP. Cells see both through unity buffers,
* so that their transients leave the bias undisturbed.
* The loop output saturates smoothly between -0.6 V and VDD, because an unbounded one
* finds a false solution with the load's gate thousands of volts high. A point whose
* VRFP would lie outside shows a large replica error. A pole at 0.16 Hz holds VRFP
* through any transient; without it the load's gate-drain capacitance closes a fast
* positive loop and the transient rings.
IBIAS vdd bn dc {point.current:g}u
XMBD bn bn {tail_source} 0 sg13_lv_nmos {point.tail_size}
XMRL rout bp vdd vdd sg13_lv_pmos {point.load_size}
XMRP rout vdd rtail 0 sg13_lv_nmos {point.pair_size}
XMRT rtail bn {replica_source} 0 sg13_lv_nmos {point.tail_size}
{footers}BREF ref 0 v = v(vdd) - {point.swing:g}
BVRFP bx 0 v = {centre:.4f} + {half:.4f}*tanh(1e4*(v(rout) - v(ref))/{half:.4f})
RVRFP bx bp 1meg
CVRFP bp 0 1u
EBN vrfn 0 bn 0 1
EBP vrfp 0 bp 0 1
.nodeset v(rtail)=0.4
"""


def inputs(corner):
    """Differential drive of a and an at the worst stated levels, state 1 to start."""
    return f"""\
* inputs at the worst stated levels
VCM cm 0 dc {corner.vdd - MID_DROP:.4f}
VD vd 0 dc {LOW_DROP - HIGH_DROP:g}
BA a 0 v = v(cm) + v(vd)/2
BAN an 0 v = v(cm) - v(vd)/2
"""


def fig(name, expression):
    """Control lines that report one figure."""
    return f'let {name} = {expression}\necho "FIG {name} $&{name}"\n'


RANGE_FIGURES = ("peak_gain", "range_low_v", "range_high_v", "output_at_minus_v", "output_at_plus_v")


def output_range(sweep, step, inset=0.0):
    """Control lines that take an amplifier's output range from its open-loop transfer out(vd):
    the outputs where the gain is at least half its peak, and the outputs inset from the sweep's ends."""
    return f"""
* sweep the open-loop transfer
dc VD {-sweep:g} {sweep:g} {step:g}
let slope = abs(deriv(v(out)))
meas dc peak_gain max slope
let half_peak = peak_gain/2
meas dc first_input when slope=half_peak cross=1
meas dc last_input when slope=half_peak cross=last
meas dc first_output find v(out) at=first_input
meas dc last_output find v(out) at=last_input
meas dc output_at_minus find v(out) at={-sweep + inset:g}
meas dc output_at_plus find v(out) at={sweep - inset:g}
""" + (fig("peak_gain", "peak_gain") + fig("range_low_v", "min(first_output, last_output)")
       + fig("range_high_v", "max(first_output, last_output)")
       + fig("output_at_minus_v", "output_at_minus") + fig("output_at_plus_v", "output_at_plus"))


def measure(name, expression, at):
    """Control lines that report one figure of a .dc sweep at one sweep value."""
    return (f"let {name}_vector = {expression}\n"
            f"meas dc {name} find {name}_vector at={at:g}\n"
            f'echo "FIG {name} $&{name}"\n')


def deck(name, title, corner, body, control, required, shunt=True):
    # Tie every node to ground through 1 Tohm, because from all zeros the PSP devices around
    # a tail and its footer can leave the matrix singular. It adds about 1 pA a node, so
    # the leakage decks go without it.
    options = ".option rshunt=1e12\n" if shunt else ""
    text = f"""\
* {title}

.lib cornerMOSlv.lib {corner.library}
.temp {corner.temperature:g}
{options}
VDD vdd 0 dc {corner.vdd:g}

{body}
.control
set noaskquit
set num_threads=1
set rndseed=1
{control}.endc
.end
"""
    return Deck(name, text, tuple(required))


def buffer_deck(name, point, corner, cell=None, footer=True, title=None):
    """One buffer at one point: levels and tail current in both states, gain at the switching point."""
    spread = LOW_DROP - HIGH_DROP
    cell = cell or buffer_cell("buf", point)
    body = (cell + "\n" + bias(point, corner, footer) + "\n" + inputs(corner)
            + f"""
* cell on its own supply, awake
VDDC vddc 0 dc {corner.vdd:g}
VSL sleep 0 dc 0
XBUF a an sleep vrfn vrfp y yn vddc 0 buf
{start("xbuf.", footer)}""")
    control = ("\n* sweep from state 0 through the switching point to state 1\n"
               f"dc VD {-spread:g} {spread:g} 0.25m\n"
               + measure("vrfn_v", "v(vrfn)", spread) + measure("vrfp_v", "v(vrfp)", spread)
               + measure("replica_error_mv", "(v(rout) - v(ref))*1000", spread)
               + measure("high_1_v", "v(y)", spread) + measure("low_1_v", "v(yn)", spread)
               + measure("tail_1_ua", "-i(VDDC)*1e6", spread)
               + measure("tail_node_v", "v(xbuf.tail)", spread)
               + measure("high_0_v", "v(yn)", -spread) + measure("low_0_v", "v(y)", -spread)
               + measure("tail_0_ua", "-i(VDDC)*1e6", -spread)
               + measure("gain", "deriv(v(y) - v(yn))", 0))
    required = ["vrfn_v", "vrfp_v", "replica_error_mv", "high_1_v", "low_1_v", "tail_1_ua",
                "tail_node_v", "high_0_v", "low_0_v", "tail_0_ua", "gain"]
    if footer:
        control += measure("footer_mv", "v(xbuf.foot)*1000", spread)
        required.append("footer_mv")
    title = title or f"buffer {point.label} {corner.name}"
    return deck(name, title, corner, body, control, required)


def buffer_figures(figures):
    """Figures of a buffer deck with the swing and tail current, worst over input states."""
    _, swing = worst({"1": figures["high_1_v"] - figures["low_1_v"],
                      "0": figures["high_0_v"] - figures["low_0_v"]}, "min")
    _, tail = worst({"1": figures["tail_1_ua"], "0": figures["tail_0_ua"]}, "min")
    derived = {"swing_mv": swing * 1000, "tail_ua": tail}
    return dict(figures, **derived)


def sleep_deck(name, title, point, corner, cell, instance, probes=(), footer=True, device_probes=(),
               tails=("xc.",)):
    """Supply current of one cell awake and asleep, with the bias awake and the inputs in state 1."""
    # Vector probes are read from the sweep at SLEEP = VDD. Device probes are read after the
    # sweep, when every device still holds its last point, which is the asleep one.
    body = (cell + "\n" + bias(point, corner, footer) + "\n" + inputs(corner)
            + f"""
* cell on its own supply
VDDC vddc 0 dc {corner.vdd:g}
VSL sleep 0 dc 0
{instance}
{"".join(start(prefix, footer) for prefix in tails)}""")
    control = (f"\n* step SLEEP from 0 to VDD\ndc VSL 0 {corner.vdd:g} 0.05\n"
               + measure("awake_ua", "-i(VDDC)*1e6", 0)
               + measure("standby_na", "-i(VDDC)*1e9", corner.vdd))
    for figure, expression in probes:
        control += measure(figure, expression, corner.vdd)
    for figure, expression in device_probes:
        control += fig(figure, expression)
    required = ["awake_ua", "standby_na"] + [figure for figure, _ in list(probes) + list(device_probes)]
    return deck(name, title, corner, body, control, required, shunt=False)


# Cell widths from the placer
_sites = {}


def sites(name, subckt_text, pairs):
    """Place a variant netlist and return its width in sites."""
    if name in _sites:
        return _sites[name]
    folder = BUILD / "cells" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(f"* {name} sizing variant\n\n{subckt_text}")
    subckt = netlist.read_cell(path, name)
    placement = place.place(name, build.device_specs(subckt), pairs, build.PITCH)
    if placement.width % SITE_NM:
        raise RuntimeError(f"{name}: placed width {placement.width} nm is not a whole number of sites")
    _sites[name] = placement.width // SITE_NM
    print(f"placed {name}: {_sites[name]} sites")
    return _sites[name]


BUFFER_PAIRS = [["XMA", "XMAN"], ["XMLY", "XMLYN"]]


def buffer_sites(point, inverter=INVERTER):
    name = f"buf_{point.layout_label}"
    return sites(name, buffer_cell(name, point, inverter), BUFFER_PAIRS)


def table(caption, header, rows):
    """A reStructuredText table with its caption."""
    cells = [[str(item) for item in header]] + [[str(item) for item in row] for row in rows]
    for row in cells:
        if len(row) != len(header):
            raise ValueError(f"table '{caption}': row {row} has {len(row)} cells, header {len(header)}")
        for k, item in enumerate(row):
            if not item:
                row[k] = "-"
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(row):
        return ("   " + "  ".join(item.ljust(width) for item, width in zip(row, widths))).rstrip()

    lines = [f".. table:: {caption}", "", rule, line(cells[0]), rule]
    lines += [line(row) for row in cells[1:]]
    lines += [rule, ""]
    return "\n".join(lines)


def number(value, digits=3):
    return f"{value:.{digits}f}"
