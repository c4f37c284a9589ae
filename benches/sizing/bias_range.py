"""VRFP against the bias amplifier's range"""

from common import (CANDIDATES, CHOSEN, CORNERS, NMOS_FINGER, PMOS_FINGER, RANGE_FIGURES, buffer_deck,
                    buffer_figures, deck, describe, number, output_range, size, table)
from fabcml.ngspice import check_range, worst

RANGE_CORNERS = ("tt", "ss", "ff")
MARGIN_V = 0.100

# Two-stage amplifier, 10 uA a stage
AMPLIFIER_UA = 10.0
SINK = size(7.68, 1.0, NMOS_FINGER)
INPUT_PAIR = size(1.92, 0.5, NMOS_FINGER)
MIRROR = size(1.44, 0.5, PMOS_FINGER)
OUTPUT_PMOS = size(2.88, 0.5, PMOS_FINGER)

# Sweep of the differential input, V
SWEEP = 0.010
STEP = 2e-6


def amplifier_deck(corner):
    common_mode = corner.vdd - CHOSEN.swing
    body = f"""\
* reference, first-stage tail and second-stage sink share one gate
IREF vdd nb dc {AMPLIFIER_UA:g}u
XMB nb nb 0 0 sg13_lv_nmos {SINK}
XMT tail nb 0 0 sg13_lv_nmos {SINK}

* NMOS input pair with a mirror load
XM1 d1 inp tail 0 sg13_lv_nmos {INPUT_PAIR}
XM2 d2 inn tail 0 sg13_lv_nmos {INPUT_PAIR}
XM3 d1 d1 vdd vdd sg13_lv_pmos {MIRROR}
XM4 d2 d1 vdd vdd sg13_lv_pmos {MIRROR}

* common-source PMOS output with a current-source load
XM6 out d2 vdd vdd sg13_lv_pmos {OUTPUT_PMOS}
XM7 out nb 0 0 sg13_lv_nmos {SINK}

* inputs around the replica's output level
VCM cm 0 dc {common_mode:.4f}
VD vd 0 dc 0
BP inp 0 v = v(cm) + v(vd)/2
BN inn 0 v = v(cm) - v(vd)/2
"""
    control = output_range(SWEEP, STEP)
    required = RANGE_FIGURES
    return deck(f"bias_amplifier_{corner.name}", f"two-stage bias amplifier {corner.name}", corner, body, control,
                required)


def point_name(point, corner):
    return f"bias_{point.label}_{corner}"


def decks():
    out = [amplifier_deck(CORNERS[corner]) for corner in RANGE_CORNERS]
    for point in CANDIDATES:
        for corner in RANGE_CORNERS:
            out.append(buffer_deck(point_name(point, corner), point, CORNERS[corner]))
    return out


def tables(results):
    out = []

    # judge the amplifier's range
    ranges = {}
    rows = []
    for corner in RANGE_CORNERS:
        figures = results[f"bias_amplifier_{corner}"]
        low, high = figures["range_low_v"], figures["range_high_v"]
        ends = sorted((figures["output_at_minus_v"], figures["output_at_plus_v"]))

        # The sweep must reach past both half-gain points, or the range is cut by the sweep.
        if not (ends[0] < low and high < ends[1]) or high - low < 0.3:
            raise RuntimeError(f"bias_range: the {corner} sweep does not cover the amplifier's range "
                               f"(ends {ends[0]:.3f} and {ends[1]:.3f} V, range {low:.3f} to {high:.3f} V)")
        ranges[corner] = (low, high)
        rows.append([corner, f"{CORNERS[corner].vdd:.2f}", f"{figures['peak_gain']:.0f}", number(low), number(high)])
    out.append(table(
        "Output range of a two-stage bias amplifier, taken from its open-loop DC transfer as the output "
        "voltages where the gain is at least half its peak, with the inputs at VDD minus "
        f"{CHOSEN.swing * 1000:.0f} mV. It has an NMOS input pair ({describe(INPUT_PAIR)}) with a mirror "
        f"load ({describe(MIRROR)}), a common-source PMOS output ({describe(OUTPUT_PMOS)}) and a sink "
        f"({describe(SINK)}), {AMPLIFIER_UA:g} uA a stage",
        ["corner", "VDD V", "peak gain", "range low V", "range high V"], rows))

    # place VRFP of each candidate in it
    rows = []
    failed = []
    for point in CANDIDATES:
        margins = {}
        for corner in RANGE_CORNERS:
            figures = buffer_figures(results[point_name(point, corner)])
            low, high = ranges[corner]
            vrfp = figures["vrfp_v"]
            margins[corner] = min(vrfp - low, high - vrfp)
            if abs(figures["replica_error_mv"]) > 1.0:
                margins[corner] = float("-inf")
            check = check_range("VRFP margin", margins[corner], MARGIN_V, None)
            rows.append([f"{point.pair:.2f}", f"{point.swing * 1000:.0f}", point.load_text, corner,
                         number(figures["vrfn_v"]), number(vrfp), number(vrfp - low), number(high - vrfp),
                         check.verdict])
        _, least = worst(margins, "min")
        if point == CHOSEN and not check_range("VRFP margin", least, MARGIN_V, None).passed:
            failed.append(point.label)
    out.append(table(
        "VRFN and VRFP that the bias must reach for the candidate points at 30 uA, with VRFP's margin above "
        "the low end and below the high end of the amplifier's range at that corner; a point passes with "
        f"{MARGIN_V * 1000:.0f} mV or more on both sides. The chosen point is the {CHOSEN.pair:.2f} um pair "
        f"at {CHOSEN.swing * 1000:.0f} mV with the {CHOSEN.load_text} load",
        ["pair um", "stated mV", "load W/L um", "corner", "VRFN V", "VRFP V", "above low V", "below high V",
         "margin"], rows))

    if failed:
        raise RuntimeError(f"bias_range: the chosen point misses the VRFP margin: {', '.join(failed)}")
    return out
