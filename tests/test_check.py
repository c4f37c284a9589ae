"""Layout check tests"""

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fabcml import tech as techmodule
from fabcml.check import RULES, CheckError, check_gds, check_layout

ROOT = Path(__file__).resolve().parents[1]
# A GDS header record followed by bytes that form no valid record
GARBLED_BYTES = b"\x00\x06\x00\x02\x02\x58" + bytes((11 + 37 * k) % 256 for k in range(314))
TECH = techmodule.load()
STEP = 0.005

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "nsd": "nSD.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "polyres": "PolyRes.drawing",
    "salblock": "SalBlock.drawing",
    "extblock": "EXTBlock.drawing",
    "metal1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
}


def rule(key):
    return TECH.rule(key)


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*TECH.layer(LAYER_NAMES[layer]))
        self.cell.shapes(index).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def add(self, other, dx=0.0, dy=0.0):
        """Copy another drawing into this one, shifted by (dx, dy) um."""
        for index in other.layout.layer_indexes():
            info = other.layout.get_info(index)
            target = self.layout.layer(info.layer, info.datatype)
            for shape in other.cell.shapes(index).each():
                self.cell.shapes(target).insert(shape.polygon.moved(nm(dx), nm(dy)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def found(drawing):
    return check_layout(drawing.layout, drawing.name, TECH)


def expect_clean(label, drawing):
    violations = found(drawing)
    print(f"  {label}: {len(violations)} violations")
    assert violations == [], f"{label}:\n" + "\n".join(str(v) for v in violations)


def expect_rule(label, drawing, name):
    violations = found(drawing)
    rules = sorted({v.rule for v in violations})
    print(f"  {label}: reports {', '.join(rules) or 'nothing'}")
    assert name in rules, f"{label} must report {name}, found:\n" + "\n".join(str(v) for v in violations)


def at_and_past(name, build, limit, past):
    """Check that the limit itself is clean and one grid step past it is not."""
    expect_clean(f"{name} at {limit:.3f} um", build(limit))
    expect_rule(f"{name} at {past:.3f} um", build(past), name)


def contact_strip(drawing, x, y, below=0.22, above=0.22):
    """Draw a Cont at (x, y) and a Metal1 strip flush with its sides."""
    size = rule("Cnt_a")
    drawing.box("cont", x, y, x + size, y + size)
    drawing.box("metal1", x, y - below, x + size, y + size + above)


# Clean building blocks

def nmos(length=None, endcap=None, gate_space=None, enclosure=None, drawing=None, dx=0.0, dy=0.0):
    """An NMOS with source, drain and gate contacts, Activ at (dx, dy)."""
    drawing = drawing or Drawing()
    length = rule("Gat_a") if length is None else length
    endcap = rule("Gat_c") + 0.02 if endcap is None else endcap
    gate_space = rule("Cnt_f") if gate_space is None else gate_space
    enclosure = rule("Cnt_c") if enclosure is None else enclosure
    size = rule("Cnt_a")
    width = 1.0

    gate_x0 = enclosure + size + gate_space
    gate_x1 = gate_x0 + length
    drain_x0 = gate_x1 + gate_space
    activ_x1 = drain_x0 + size + enclosure
    contact_y = width / 2 - size / 2
    drawing.box("activ", dx, dy, dx + activ_x1, dy + width)

    # Draw gate with its contact head
    head = rule("Cnt_d")
    head_contact_y = width + rule("Cnt_e") + 0.05
    center = round((gate_x0 + gate_x1) / 2 / STEP) * STEP
    drawing.box("gatpoly", dx + gate_x0, dy - endcap, dx + gate_x1, dy + head_contact_y)
    drawing.box("gatpoly", dx + center - size / 2 - head, dy + head_contact_y - head,
                dx + center + size / 2 + head, dy + head_contact_y + size + head)
    drawing.box("cont", dx + center - size / 2, dy + head_contact_y,
                dx + center + size / 2, dy + head_contact_y + size)
    drawing.box("metal1", dx + center - size / 2 - 0.25, dy + head_contact_y,
                dx + center + size / 2 + 0.25, dy + head_contact_y + size)

    # Draw source and drain contacts
    contact_strip(drawing, dx + enclosure, dy + contact_y)
    contact_strip(drawing, dx + drain_x0, dy + contact_y)
    return drawing


def substrate_tap(margin=0.1, drawing=None, dx=0.0, dy=0.0):
    """A P+ substrate tap: Activ under pSD outside NWell, with one contact."""
    drawing = drawing or Drawing()
    enclosure = rule("Cnt_c")
    side = rule("Cnt_a") + 2 * enclosure
    drawing.box("activ", dx, dy, dx + side, dy + side)
    drawing.box("psd", dx - margin, dy - margin, dx + side + margin, dy + side + margin)
    contact_strip(drawing, dx + enclosure, dy + enclosure)
    return drawing


def pmos_in_well(psd_margin=0.2, psd_end=None, well_margin=0.4, tap_space=0.2, tap_margin=0.3, outer_space=None):
    """A PMOS under pSD inside NWell, with an N+ well tap to its right.

    pSD reaches psd_margin past the source and drain ends of Activ and
    psd_end past the Activ edges that the gate crosses.
    """
    drawing = nmos()
    psd_end = rule("pSD_i") if psd_end is None else psd_end
    activ_x1 = 2 * (rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")) + rule("Gat_a")
    drawing.box("psd", -psd_margin, -psd_end, activ_x1 + psd_margin, 1.0 + psd_end)

    # Draw well tap
    enclosure = rule("Cnt_c")
    side = rule("Cnt_a") + 2 * enclosure
    tap_x0 = activ_x1 + psd_margin + tap_space
    drawing.box("activ", tap_x0, 0.35, tap_x0 + side, 0.35 + side)
    contact_strip(drawing, tap_x0 + enclosure, 0.35 + enclosure)

    # Draw NWell
    well_x1 = tap_x0 + side + tap_margin
    drawing.box("nwell", -well_margin, -well_margin, well_x1, 1.0 + well_margin)

    # Draw N+ Activ outside the well
    if outer_space is not None:
        drawing.box("activ", well_x1 + outer_space, 0.0, well_x1 + outer_space + 0.3, 1.0)
    return drawing


def via_stack(size=None, metal1_side=0.06, metal1_top=0.25, metal2_side=0.06, metal2_top=0.3, long_bottom=0.6):
    """A Via1 with Metal1 and Metal2 over it; the bottom of both metals runs on."""
    size = rule("V1_a") if size is None else size
    return _via_between(("via1", "metal1", "metal2"), size, (metal1_side, metal1_top), (metal2_side, metal2_top),
                        long_bottom)


def via2_stack(size=None, metal2_side=0.06, metal2_top=0.3, metal3_side=0.06, metal3_top=0.3, long_bottom=0.6):
    """A Via2 with Metal2 and Metal3 over it; the bottom of both metals runs on."""
    size = rule("Vn_a") if size is None else size
    return _via_between(("via2", "metal2", "metal3"), size, (metal2_side, metal2_top), (metal3_side, metal3_top),
                        long_bottom)


def stacked_vias(drawing=None, dx=0.0, dy=0.0):
    """A Via2 on a Via1, every enclosure and the Metal2 and Metal3 areas at the kit's limit.

    Metal1 runs on to the left and Metal2 up, and Metal3 runs on to the right,
    so each metal has its endcap on one side and its plain enclosure on two
    opposite sides.
    """
    drawing = drawing or Drawing()
    size = rule("V1_a")
    assert rule("Vn_a") == size
    drawing.box("via1", dx, dy, dx + size, dy + size)
    drawing.box("via2", dx, dy, dx + size, dy + size)

    # Draw Metal1 along x
    side, cap = rule("V1_c"), rule("V1_c1")
    drawing.box("metal1", dx - 1.0, dy - side, dx + size + cap, dy + size + side)

    # Draw Metal2 along y at its least area
    side = max(rule("Mn_c"), rule("Vn_c"))
    cap = rule("Vn_c1")
    width = size + 2 * side
    assert nm(width) == nm(rule("Mn_a"))
    length = round(rule("Mn_d") / width, 3)
    assert nm(width) * nm(length) == round(rule("Mn_d") * 1e6)
    drawing.box("metal2", dx - side, dy - cap, dx + size + side, dy - cap + length)

    # Draw Metal3 along x at its least area
    side = rule("Mn_c")
    drawing.box("metal3", dx - cap, dy - side, dx - cap + length, dy + size + side)
    return drawing


def resistor(width=0.5, length=2.0, contact_space=None, sal_extension=None, psd_margin=None, ext_margin=None,
             drawing=None, dx=0.0, dy=0.0):
    """An rppd: a PolyRes body under SalBlock with a GatPoly contact head at each end.

    The body runs up from (dx, dy). SalBlock reaches sal_extension past the
    body sides, pSD psd_margin past the poly all round, and EXTBlock covers
    the SalBlock and reaches ext_margin past the heads, as the kit's cell
    draws them.
    """
    drawing = drawing or Drawing()
    contact_space = rule("Rppd_c") if contact_space is None else contact_space
    sal_extension = rule("Sal_c") if sal_extension is None else sal_extension
    psd_margin = rule("Rppd_b") if psd_margin is None else psd_margin
    ext_margin = rule("Rppd_d") if ext_margin is None else ext_margin
    size = rule("Cnt_a")
    head = contact_space + size + rule("Cnt_d")

    # Draw body
    drawing.box("polyres", dx, dy, dx + width, dy + length)
    drawing.box("salblock", dx - sal_extension, dy, dx + width + sal_extension, dy + length)
    drawing.box("extblock", dx - sal_extension, dy, dx + width + sal_extension, dy + length)
    drawing.box("psd", dx - psd_margin, dy - head - psd_margin, dx + width + psd_margin,
                dy + length + head + psd_margin)

    # Draw heads with their contacts
    contact_x = dx + round((width - size) / 2 / STEP) * STEP
    heads = ((-head, 0.0, -head - ext_margin, 0.0, -contact_space - size),
             (length, length + head, length, length + head + ext_margin, length + contact_space))
    for y0, y1, block_y0, block_y1, contact_y in heads:
        drawing.box("gatpoly", dx, dy + y0, dx + width, dy + y1)
        drawing.box("extblock", dx - ext_margin, dy + block_y0, dx + width + ext_margin, dy + block_y1)
        drawing.box("cont", contact_x, dy + contact_y, contact_x + size, dy + contact_y + size)
        drawing.box("metal1", contact_x - 0.15, dy + contact_y - 0.07, contact_x + size + 0.15,
                    dy + contact_y + size + 0.07)
    return drawing


# Tests

def test_clean_layouts(tmp_path):
    print("clean layouts")
    expect_clean("NMOS", nmos())
    expect_clean("substrate tap", substrate_tap())
    expect_clean("PMOS in NWell with well tap", pmos_in_well())
    expect_clean("Via1 stack", via_stack())
    expect_clean("Via2 stack", via2_stack())
    expect_clean("Via2 on Via1", stacked_vias())

    combined = Drawing("COMBINED")
    combined.add(nmos())
    combined.add(substrate_tap(), dx=0.2, dy=-1.0)
    combined.add(pmos_in_well(), dy=3.0)
    combined.add(via_stack(), dx=3.0, dy=0.5)
    combined.add(resistor(), dx=5.0, dy=0.5)
    combined.add(via2_stack(), dx=3.0, dy=2.5)
    combined.add(stacked_vias(), dx=4.0, dy=5.0)
    expect_clean("combined", combined)

    path = combined.write(tmp_path / "combined.gds")
    violations = check_gds(path, "COMBINED")
    print(f"  combined from GDS: {len(violations)} violations")
    assert violations == []


def test_activ_rules():
    print("Activ rules")
    at_and_past("Act.a", lambda w: _boxes(("activ", 0, 0, w, 1.0)), rule("Act_a"), rule("Act_a") - STEP)
    at_and_past("Act.b", lambda s: _boxes(("activ", 0, 0, 0.3, 1.0), ("activ", 0.3 + s, 0, 0.6 + s, 1.0)),
                rule("Act_b"), rule("Act_b") - STEP)

    def extension(e):
        length = rule("Gat_a")
        endcap = rule("Gat_c") + 0.02
        return _boxes(("activ", 0, 0, 2 * e + length, 1.0), ("gatpoly", e, -endcap, e + length, 1.0 + endcap))
    at_and_past("Act.c", extension, rule("Act_c"), rule("Act_c") - STEP)


def test_gatpoly_rules():
    print("GatPoly rules")
    at_and_past("Gat.a", lambda w: _boxes(("gatpoly", 0, 0, w, 1.0)), rule("Gat_a"), rule("Gat_a") - STEP)
    at_and_past("Gat.a", lambda w: nmos(length=w), rule("Gat_a"), rule("Gat_a") - STEP)
    at_and_past("Gat.b", lambda s: _boxes(("gatpoly", 0, 0, 0.13, 1.0), ("gatpoly", 0.13 + s, 0, 0.26 + s, 1.0)),
                rule("Gat_b"), rule("Gat_b") - STEP)
    at_and_past("Gat.c", lambda e: nmos(endcap=e), rule("Gat_c"), rule("Gat_c") - STEP)
    expect_rule("GatPoly inside Activ", _boxes(("activ", 0, 0, 1.0, 1.0), ("gatpoly", 0.4, 0.2, 0.6, 0.8)), "Gat.c")
    at_and_past("Gat.d", lambda s: _boxes(("activ", 0, 0, 0.5, 1.0), ("gatpoly", 0.5 + s, 0, 0.63 + s, 1.0)),
                rule("Gat_d"), rule("Gat_d") - STEP)


def test_contact_rules():
    print("Cont rules")
    size = rule("Cnt_a")
    enclosure = rule("Cnt_c")

    def sized(a):
        drawing = _boxes(("activ", -0.1, -0.1, a + 0.1, a + 0.1), ("cont", 0, 0, a, a))
        drawing.box("metal1", 0, -0.22, a, a + 0.22)
        return drawing
    at_and_past("Cnt.a", sized, size, size + STEP)
    expect_rule("Cnt.a at 0.155 um", sized(size - STEP), "Cnt.a")

    def spaced(s):
        drawing = _boxes(("activ", -enclosure, -enclosure, 2 * size + s + enclosure, size + enclosure),
                         ("cont", 0, 0, size, size), ("cont", size + s, 0, 2 * size + s, size))
        drawing.box("metal1", 0, -0.05, 2 * size + s, size + 0.05)
        return drawing
    at_and_past("Cnt.b", spaced, rule("Cnt_b"), rule("Cnt_b") - STEP)

    def on_activ(e):
        drawing = _boxes(("activ", -e, -e, size + e, size + e))
        contact_strip(drawing, 0, 0)
        return drawing
    at_and_past("Cnt.c", on_activ, enclosure, enclosure - STEP)

    def on_poly(e):
        drawing = _boxes(("gatpoly", -e, -e, size + e, size + e))
        contact_strip(drawing, 0, 0)
        return drawing
    at_and_past("Cnt.d", on_poly, rule("Cnt_d"), rule("Cnt_d") - STEP)

    def gate_head(s):
        extension = rule("Act_c")
        head = size + 2 * rule("Cnt_d")
        drawing = _boxes(("activ", 0, 0, 2 * extension + head, 1.0),
                         ("gatpoly", extension, -0.2, extension + head, 1.0 + s + size + rule("Cnt_d")),
                         ("cont", extension + rule("Cnt_d"), 1.0 + s, extension + rule("Cnt_d") + size,
                          1.0 + s + size))
        drawing.box("metal1", extension + rule("Cnt_d") - 0.25, 1.0 + s,
                    extension + rule("Cnt_d") + size + 0.25, 1.0 + s + size)
        return drawing
    at_and_past("Cnt.e", gate_head, rule("Cnt_e"), rule("Cnt_e") - STEP)
    at_and_past("Cnt.f", lambda s: nmos(gate_space=s), rule("Cnt_f"), rule("Cnt_f") - STEP)

    expect_clean("Cnt.g contact inside Activ", on_activ(enclosure))
    lone = Drawing()
    contact_strip(lone, 0, 0)
    expect_rule("Cnt.g contact on nothing", lone, "Cnt.g")
    half = _boxes(("gatpoly", -0.2, -0.2, 0.08, size + 0.2))
    contact_strip(half, 0, 0)
    expect_rule("Cnt.g contact half off GatPoly", half, "Cnt.g")

    def abutted_tie(n_space=None, p_overlap=None):
        """Activ whose right half lies under pSD, with a contact on each half."""
        n_space = rule("Cnt_g1") + 0.03 if n_space is None else n_space
        p_overlap = rule("Cnt_g2") + 0.03 if p_overlap is None else p_overlap
        edge = 0.6
        drawing = _boxes(("activ", 0, 0, 1.2, 0.3), ("psd", edge, -0.1, 1.3, 0.4))
        n_x0 = edge - n_space - size
        p_x0 = edge + p_overlap
        drawing.box("cont", n_x0, enclosure, n_x0 + size, enclosure + size)
        drawing.box("cont", p_x0, enclosure, p_x0 + size, enclosure + size)
        drawing.box("metal1", n_x0, enclosure - 0.05, p_x0 + size, enclosure + size + 0.05)
        return drawing
    at_and_past("Cnt.g1", lambda s: abutted_tie(n_space=s), rule("Cnt_g1"), rule("Cnt_g1") - STEP)
    at_and_past("Cnt.g2", lambda s: abutted_tie(p_overlap=s), rule("Cnt_g2"), rule("Cnt_g2") - STEP)


def test_implant_rules():
    print("pSD rules")
    at_and_past("pSD.c", lambda m: pmos_in_well(psd_margin=m, psd_end=0.4), rule("pSD_c"), rule("pSD_c") - STEP)
    at_and_past("pSD.c1", lambda m: substrate_tap(margin=m), rule("pSD_c1"), rule("pSD_c1") - STEP)

    def tap_beside_nmos(s):
        margin = 0.1
        drawing = substrate_tap(margin=margin)
        side = rule("Cnt_a") + 2 * rule("Cnt_c")
        x0 = side + margin + s
        drawing.box("activ", x0, 0, x0 + 0.3, 1.0)
        return drawing
    at_and_past("pSD.d", tap_beside_nmos, rule("pSD_d"), rule("pSD_d") - STEP)
    at_and_past("pSD.d1", lambda s: pmos_in_well(tap_space=s), rule("pSD_d1"), rule("pSD_d1") - STEP)

    kissing = substrate_tap(margin=0.1)
    side = rule("Cnt_a") + 2 * rule("Cnt_c")
    kissing.box("activ", side + 0.1, side + 0.1, side + 0.4, side + 1.1)
    expect_rule("pSD.d corner touching N+ Activ", kissing, "pSD.d")

    # Check pSD past the gate ends, measured by projection
    at_and_past("pSD.i", lambda m: pmos_in_well(psd_end=m), rule("pSD_i"), rule("pSD_i") - STEP)

    # Check pSD below an NMOS, straight and then off the gate corner
    gate_x1 = rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f") + rule("Gat_a")

    def psd_below(s, dx=None):
        drawing = nmos()
        x0 = -0.3 if dx is None else gate_x1 + dx
        drawing.box("psd", x0, -s - 0.4, x0 + 1.2, -s)
        return drawing
    at_and_past("pSD.j", psd_below, rule("pSD_j"), rule("pSD_j") - STEP)
    assert rule("pSD_j") == 0.3
    expect_clean("pSD.j corner 0.18 by 0.24 um off the gate", psd_below(0.24, dx=0.18))
    expect_rule("pSD.j corner 0.18 by 0.235 um off the gate", psd_below(0.235, dx=0.18), "pSD.j")


def test_nwell_rules():
    print("NWell rules")
    at_and_past("NW.a", lambda w: _boxes(("nwell", 0, 0, w, 2.0)), rule("NW_a"), rule("NW_a") - STEP)
    at_and_past("NW.c", lambda m: pmos_in_well(well_margin=m), rule("NW_c"), rule("NW_c") - STEP)
    at_and_past("NW.d", lambda s: pmos_in_well(outer_space=s), rule("NW_d"), rule("NW_d") - STEP)
    at_and_past("NW.e", lambda m: pmos_in_well(tap_margin=m), rule("NW_e"), rule("NW_e") - STEP)
    expect_rule("NW.e well tap across the NWell edge", pmos_in_well(tap_margin=-0.1), "NW.e")

    # Check NWell beside a substrate tap, straight and then off its corner
    side = rule("Cnt_a") + 2 * rule("Cnt_c")

    def well_beside_tap(s, dy=None):
        drawing = substrate_tap()
        y0 = -0.5 if dy is None else side + dy
        drawing.box("nwell", side + s, y0, side + s + 1.0, y0 + 1.0)
        return drawing
    at_and_past("NW.f", well_beside_tap, rule("NW_f"), rule("NW_f") - STEP)
    assert rule("NW_f") == 0.24
    expect_clean("NW.f corner 0.145 by 0.195 um off the tap", well_beside_tap(0.145, dy=0.195))
    expect_rule("NW.f corner 0.145 by 0.185 um off the tap", well_beside_tap(0.145, dy=0.185), "NW.f")


def test_extblock_rules():
    print("EXTBlock rules")
    at_and_past("EXTB.a", lambda w: _boxes(("extblock", 0, 0, w, 1.0)), rule("EXTB_a"), rule("EXTB_a") - STEP)
    at_and_past("EXTB.b", lambda s: _boxes(("extblock", 0, 0, 0.5, 1.0), ("extblock", 0.5 + s, 0, 1.0 + s, 1.0)),
                rule("EXTB_b"), rule("EXTB_b") - STEP)
    at_and_past("EXTB.c", lambda s: _boxes(("extblock", 0, 0, 0.5, 1.0), ("psd", 0.5 + s, 0, 1.0 + s, 1.0)),
                rule("EXTB_c"), rule("EXTB_c") - STEP)
    expect_rule("EXTB.c pSD touching an EXTBlock corner",
                _boxes(("extblock", 0, 0, 0.5, 1.0), ("psd", 0.5, 1.0, 1.0, 2.0)), "EXTB.c")


def test_salblock_rules():
    print("SalBlock rules")
    at_and_past("Sal.a", lambda w: _boxes(("salblock", 0, 0, w, 1.0)), rule("Sal_a"), rule("Sal_a") - STEP)
    at_and_past("Sal.b", lambda s: _boxes(("salblock", 0, 0, 0.5, 1.0), ("salblock", 0.5 + s, 0, 1.0 + s, 1.0)),
                rule("Sal_b"), rule("Sal_b") - STEP)

    # Check poly and Activ under SalBlock
    at_and_past("Sal.c", lambda e: resistor(sal_extension=e), rule("Sal_c"), rule("Sal_c") - STEP)
    at_and_past("Sal.c", lambda e: _boxes(("activ", 0, 0, 1.0, 1.0), ("salblock", -e, -e, 1.0 + e, 1.0 + e)),
                rule("Sal_c"), rule("Sal_c") - STEP)

    # Check neighbours of a resistor
    def beside(layer):
        def build(s):
            drawing = resistor()
            x1 = -rule("Sal_c") - s
            drawing.box(layer, x1 - 0.2, 0, x1, 2.0)
            return drawing
        return build
    at_and_past("Sal.d", beside("gatpoly"), rule("Sal_d"), rule("Sal_d") - STEP)
    at_and_past("Sal.d", beside("activ"), rule("Sal_d"), rule("Sal_d") - STEP)
    expect_rule("Sal.d GatPoly abutting SalBlock",
                _boxes(("salblock", 0, 0, 0.5, 1.0), ("gatpoly", 0.5, 0, 1.0, 1.0)), "Sal.d")
    expect_clean("Sal.d GatPoly touching a SalBlock corner",
                 _boxes(("salblock", 0, 0, 0.5, 1.0), ("gatpoly", 0.5, 1.0, 1.0, 2.0)))

    at_and_past("Sal.e", lambda s: resistor(contact_space=s), rule("Sal_e"), rule("Sal_e") - STEP)
    on_salblock = _boxes(("salblock", 0, 0, 1.0, 1.0), ("gatpoly", 0.3, 0.3, 0.7, 0.7))
    contact_strip(on_salblock, 0.42, 0.42, below=0.12, above=0.12)
    expect_rule("Sal.e contact on SalBlock", on_salblock, "Sal.e")


def test_rppd_rules():
    print("rppd rules")
    expect_clean("rppd 0.5 by 2.0 um with square contacts", resistor())
    expect_clean("rppd 1.0 by 5.0 um", resistor(width=1.0, length=5.0))
    at_and_past("Rppd.a", lambda w: resistor(width=w), rule("Rppd_a"), rule("Rppd_a") - STEP)
    at_and_past("Rppd.b", lambda m: resistor(psd_margin=m), rule("Rppd_b"), rule("Rppd_b") - STEP)
    at_and_past("pSD.n", lambda m: resistor(psd_margin=m), rule("pSD_n"), rule("pSD_n") - STEP)

    # Check contact space both ways
    at_and_past("Rppd.c", lambda s: resistor(contact_space=s), rule("Rppd_c"), rule("Rppd_c") + STEP)
    expect_rule(f"Rppd.c at {rule('Rppd_c') - STEP:.3f} um", resistor(contact_space=rule("Rppd_c") - STEP), "Rppd.c")

    at_and_past("Rppd.d", lambda m: resistor(ext_margin=m), rule("Rppd_d"), rule("Rppd_d") - STEP)
    expect_rule("Rppd.d EXTBlock flush with the heads", resistor(ext_margin=0.0), "Rppd.d")
    at_and_past("Rppd.e", lambda length: resistor(length=length), rule("Rppd_e"), rule("Rppd_e") - STEP)


def test_resistor_poly_is_no_gate():
    print("resistor poly and gates")
    # A gate's pSD rules would fail the resistor's pSD margin
    assert rule("Rppd_b") < rule("pSD_i")
    beside_nmos = nmos()
    resistor(drawing=beside_nmos, dx=1.6, dy=0.5)
    expect_clean("rppd beside an NMOS", beside_nmos)

    # Check gates under SalBlock
    # Their contacts lie on the SalBlock and fail Sal.e at and past the limit.
    def blocked(drawing):
        drawing.box("salblock", -0.2, -0.6, 1.01, 2.0)
        return drawing

    def still_checked(name, build, limit, past):
        at = sorted({v.rule for v in found(build(limit))})
        beyond = sorted({v.rule for v in found(build(past))})
        print(f"  {name} under SalBlock at {limit:.3f} um: reports {', '.join(at)}")
        print(f"  {name} under SalBlock at {past:.3f} um: reports {', '.join(beyond)}")
        assert name not in at and name in beyond
    still_checked("Gat.c", lambda e: blocked(nmos(endcap=e)), rule("Gat_c"), rule("Gat_c") - STEP)
    still_checked("pSD.i", lambda m: blocked(pmos_in_well(psd_end=m)), rule("pSD_i"), rule("pSD_i") - STEP)
    still_checked("pSD.j", lambda s: blocked(_psd_below_nmos(s)), rule("pSD_j"), rule("pSD_j") - STEP)


def test_metal1_rules():
    print("Metal1 rules")
    at_and_past("M1.a", lambda w: _boxes(("metal1", 0, 0, w, 1.0)), rule("M1_a"), rule("M1_a") - STEP)
    at_and_past("M1.b", lambda s: _boxes(("metal1", 0, 0, 0.16, 1.0), ("metal1", 0.16 + s, 0, 0.32 + s, 1.0)),
                rule("M1_b"), rule("M1_b") - STEP)

    size = rule("Cnt_a")
    enclosure = rule("Cnt_c")

    def cover(left, top=0.22, right=0.0, bottom=0.45):
        drawing = _boxes(("activ", -enclosure, -enclosure, size + enclosure, size + enclosure),
                         ("cont", 0, 0, size, size))
        drawing.box("metal1", -left, -bottom, size + right, size + top)
        return drawing
    at_and_past("M1.c", cover, rule("M1_c"), rule("M1_c") - STEP)
    at_and_past("M1.c1", lambda e: cover(0.0, top=e), rule("M1_c1"), rule("M1_c1") - STEP)
    expect_rule("M1.c1 flush on two adjacent sides", cover(0.0, top=0.0, right=0.4, bottom=0.4), "M1.c1")
    expect_clean("M1.c1 flush on one side", cover(0.0, top=0.3, right=0.3, bottom=0.3))

    side = 0.3
    height = round(rule("M1_d") / side, 3)
    assert nm(side) * nm(height) == round(rule("M1_d") * 1e6)
    at_and_past("M1.d", lambda h: _boxes(("metal1", 0, 0, side, h)), height, height - STEP)


# Each via level: its name, cut and metal layers, the stack that draws it, and its rule keys
VIA_LEVELS = [
    ("V1", "via1", "metal1", "metal2", lambda **k: via_stack(**k), ("V1_a", "V1_b", "V1_c", "V1_c1")),
    ("V2", "via2", "metal2", "metal3", lambda **k: via2_stack(**k), ("Vn_a", "Vn_b", "Vn_c", "Vn_c1")),
]


@pytest.mark.parametrize("name, cut, lower, upper, stack, keys", VIA_LEVELS, ids=["Via1", "Via2"])
def test_via_rules(name, cut, lower, upper, stack, keys):
    print(f"{name} rules")
    size_key, space_key, side_key, end_key = keys
    size = rule(size_key)
    at_and_past(f"{name}.a", lambda a: stack(size=a), size, size + STEP)
    expect_rule(f"{name}.a at {size - STEP:.3f} um", stack(size=size - STEP), f"{name}.a")

    def pair(s):
        drawing = _boxes((cut, 0, 0, size, size), (cut, size + s, 0, 2 * size + s, size))
        drawing.box(lower, -0.06, -0.2, 2 * size + s + 0.06, size + 0.2)
        drawing.box(upper, -0.06, -0.2, 2 * size + s + 0.06, size + 0.2)
        return drawing
    at_and_past(f"{name}.b", pair, rule(space_key), rule(space_key) - STEP)
    at_and_past(f"{name}.c", lambda e: stack(**{f"{lower}_side": e}), rule(side_key), rule(side_key) - STEP)
    at_and_past(f"{name}.c1", lambda e: stack(**{f"{lower}_side": rule(side_key), f"{lower}_top": e}),
                rule(end_key), rule(end_key) - STEP)
    expect_rule(f"{name}.c1 via off {lower.capitalize()}", stack(**{f"{lower}_side": -STEP}), f"{name}.c1")


# Each metal level above Metal1: its name, layer and the stack of the via under it
METAL_LEVELS = [
    ("M2", "metal2", lambda **k: via_stack(**k)),
    ("M3", "metal3", lambda **k: via2_stack(**k)),
]


@pytest.mark.parametrize("name, layer, stack", METAL_LEVELS, ids=["Metal2", "Metal3"])
def test_metal_rules(name, layer, stack):
    print(f"{layer.capitalize()} rules")
    at_and_past(f"{name}.a", lambda w: _boxes((layer, 0, 0, w, 1.0)), rule("Mn_a"), rule("Mn_a") - STEP)
    at_and_past(f"{name}.b", lambda s: _boxes((layer, 0, 0, 0.2, 1.0), (layer, 0.2 + s, 0, 0.4 + s, 1.0)),
                rule("Mn_b"), rule("Mn_b") - STEP)
    at_and_past(f"{name}.c", lambda e: stack(**{f"{layer}_side": e}), rule("Mn_c"), rule("Mn_c") - STEP)
    at_and_past(f"{name}.c1", lambda e: stack(**{f"{layer}_side": rule("Mn_c"), f"{layer}_top": e}),
                rule("Vn_c1"), rule("Vn_c1") - STEP)
    expect_rule(f"{name}.c1 via off {layer.capitalize()}", stack(**{f"{layer}_side": -STEP}), f"{name}.c1")

    side = 0.4
    height = round(rule("Mn_d") / side, 3)
    assert nm(side) * nm(height) == round(rule("Mn_d") * 1e6)
    at_and_past(f"{name}.d", lambda h: _boxes((layer, 0, 0, side, h)), height, height - STEP)


def test_stacked_vias():
    print("Via2 on Via1")
    expect_clean("Via2 on Via1 at every limit", stacked_vias())

    # Check that each metal of the stack is still checked
    def shrunk(layer, x0, y0, x1, y1):
        drawing = stacked_vias()
        index = drawing.layout.layer(*TECH.layer(LAYER_NAMES[layer]))
        drawing.cell.shapes(index).clear()
        drawing.box(layer, x0, y0, x1, y1)
        return drawing
    size = rule("V1_a")
    side, cap = rule("Mn_c"), rule("Vn_c1")
    length = round(rule("Mn_d") / rule("Mn_a"), 3)
    expect_rule("Metal2 of the stack under its least area",
                shrunk("metal2", -side, -cap, size + side, -cap + length - STEP), "M2.d")
    expect_rule("Metal3 of the stack under its least area",
                shrunk("metal3", -cap, -side, -cap + length - STEP, size + side), "M3.d")
    expect_rule("Metal2 of the stack flush with both vias",
                shrunk("metal2", -side, 0.0, size + side, length), "V2.c1")
    expect_rule("Metal3 of the stack flush with Via2",
                shrunk("metal3", 0.0, -side, length, size + side), "M3.c1")

    # Check a Via2 half over a Via1
    # The kit sets no space or overlap between vias of different levels.
    shifted = via_stack()
    shifted.add(via2_stack(), dx=size / 2)
    expect_clean("Via2 half over a Via1", shifted)
    crowded = stacked_vias()
    crowded.box("via2", -rule("Vn_b") + STEP - size, 0, -rule("Vn_b") + STEP, size)
    expect_rule("second Via2 beside the stack", crowded, "V2.b")


def _garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(GARBLED_BYTES)
    return path


def test_inputs_that_cannot_be_checked(tmp_path):
    print("inputs that cannot be checked")
    garbled = _garbled(tmp_path)
    clean = via_stack()
    path = clean.write(tmp_path / "via.gds")

    cases = {
        "missing GDS": lambda: check_gds(tmp_path / "absent.gds", "TOP"),
        "garbled GDS": lambda: check_gds(garbled, "TOP"),
        "missing cell": lambda: check_gds(path, "ABSENT"),
        "empty cell": lambda: check_layout(Drawing().layout, "TOP", TECH),
        "missing rule": lambda: check_layout(clean.layout, "TOP", _tech_without("M1_b")),
        "rule that is not a length": lambda: check_layout(clean.layout, "TOP", _tech_with("Mn_b", "wide")),
        "layer outside the kit map": lambda: check_layout(_with_layer(250, 0), "TOP", TECH),
        "layer the check does not model": lambda: check_layout(
            _with_layer(*TECH.layer("ThickGateOx.drawing")), "TOP", TECH),
        "rsil marker the check does not model": lambda: check_layout(
            _with_layer(*TECH.layer("RES.drawing")), "TOP", TECH),
        "missing rppd rule": lambda: check_layout(resistor().layout, "TOP", _tech_without("Rppd_c")),
        "SalBlock rule that is not a length": lambda: check_layout(
            resistor().layout, "TOP", _tech_with("Sal_e", "0.2 um")),
        "SalBlock outside the kit map": lambda: check_layout(
            resistor().layout, "TOP", _tech_without_layer("SalBlock.drawing")),
        "PolyRes over Activ": lambda: check_layout(_resistor_over_activ().layout, "TOP", TECH),
        "PolyRes without SalBlock": lambda: check_layout(
            _boxes(("polyres", 0, 0, 0.5, 2.0), ("psd", -0.2, -0.2, 0.7, 2.2)).layout, "TOP", TECH),
        "rhigh resistor": lambda: check_layout(_rhigh().layout, "TOP", TECH),
        "Via3 the check does not model": lambda: check_layout(
            _with_layer(*TECH.layer("Via3.drawing"), drawing=stacked_vias()), "TOP", TECH),
        "Metal4 the check does not model": lambda: check_layout(
            _with_layer(*TECH.layer("Metal4.drawing"), drawing=stacked_vias()), "TOP", TECH),
        "TopMetal1 the check does not model": lambda: check_layout(
            _with_layer(*TECH.layer("TopMetal1.drawing"), drawing=stacked_vias()), "TOP", TECH),
        "missing Via2 rule": lambda: check_layout(stacked_vias().layout, "TOP", _tech_without("Vn_a")),
        "Via2 rule that is not a length": lambda: check_layout(
            stacked_vias().layout, "TOP", _tech_with("Vn_c1", None)),
        "Via2 rule off the database grid": lambda: check_layout(
            stacked_vias().layout, "TOP", _tech_with("Vn_b", 0.2205)),
        "Metal3 outside the kit map": lambda: check_layout(
            stacked_vias().layout, "TOP", _tech_without_layer("Metal3.drawing")),
    }
    for label, call in cases.items():
        with pytest.raises(CheckError) as error:
            call()
        print(f"  {label}: {error.value}")

    pins = via_stack()
    index = pins.layout.layer(*TECH.layer("Metal1.pin"))
    pins.cell.shapes(index).insert(db.Box(0, 0, 50, 50))
    expect_clean("tiny Metal1.pin shape", pins)

    labelled = via_stack()
    index = labelled.layout.layer(*TECH.layer("TEXT.drawing"))
    labelled.cell.shapes(index).insert(db.Text("VDD", 0, 0))
    expect_clean("text on TEXT.drawing", labelled)

    pinned = stacked_vias()
    index = pinned.layout.layer(*TECH.layer("Metal3.pin"))
    pinned.cell.shapes(index).insert(db.Box(0, 0, 50, 50))
    expect_clean("tiny Metal3.pin shape", pinned)


def test_command_line(tmp_path):
    print("command line")
    clean = Drawing("CLEAN")
    clean.add(nmos())
    clean.add(resistor(), dx=2.0, dy=0.5)
    clean_path = clean.write(tmp_path / "clean.gds")
    result = _run(clean_path, "CLEAN")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"check CLEAN: {len(RULES)} rules, 0 violations" in result.stdout

    spaced = _boxes(("metal1", 0, 0, 0.16, 1.0), ("metal1", 0.335, 0, 0.495, 1.0))
    result = _run(spaced.write(tmp_path / "spaced.gds"), "TOP")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "M1.b: Metal1 space 0.175 < 0.180 um" in result.stdout

    for label, arguments in {
        "missing GDS": (tmp_path / "absent.gds", "TOP"),
        "garbled GDS": (_garbled(tmp_path), "TOP"),
        "missing cell": (clean_path, "ABSENT"),
    }.items():
        result = _run(*arguments)
        assert result.returncode == 2, f"{label}: {result.stdout}{result.stderr}"
        assert "cannot run" in result.stderr


# Helpers

def _boxes(*boxes):
    drawing = Drawing()
    for layer, *corners in boxes:
        drawing.box(layer, *corners)
    return drawing


def _tech_without(key):
    rules = dict(TECH.rules)
    del rules[key]
    return dataclasses.replace(TECH, rules=rules)


def _tech_with(key, value):
    rules = dict(TECH.rules)
    rules[key] = value
    return dataclasses.replace(TECH, rules=rules)


def _tech_without_layer(name):
    layers = dict(TECH.layers)
    del layers[name]
    return dataclasses.replace(TECH, layers=layers)


def _psd_below_nmos(space):
    drawing = nmos()
    drawing.box("psd", -0.3, -space - 0.4, 0.9, -space)
    return drawing


def _resistor_over_activ():
    drawing = resistor()
    drawing.box("activ", -0.1, 0.8, 0.6, 1.2)
    return drawing


def _rhigh():
    drawing = resistor()
    drawing.box("nsd", -0.3, -1.0, 0.8, 3.0)
    return drawing


def _via_between(layers, size, lower, upper, long_bottom):
    """A square via with a metal below and above; each metal reaches (side, top) past it and runs on below."""
    via, lower_layer, upper_layer = layers
    drawing = Drawing()
    drawing.box(via, 0, 0, size, size)
    for layer, (side, top) in ((lower_layer, lower), (upper_layer, upper)):
        drawing.box(layer, -side, -long_bottom, size + side, size + top)
    return drawing


def _with_layer(layer, datatype, drawing=None):
    drawing = drawing or via_stack()
    index = drawing.layout.layer(layer, datatype)
    drawing.cell.shapes(index).insert(db.Box(0, 0, 1000, 1000))
    return drawing.layout


def _run(path, cell):
    result = subprocess.run([sys.executable, "-m", "fabcml.check", str(path), cell],
                            capture_output=True, text=True, cwd=ROOT, env=dict(os.environ), timeout=60)
    print(f"  python -m fabcml.check {Path(path).name} {cell}: exit {result.returncode}")
    return result
