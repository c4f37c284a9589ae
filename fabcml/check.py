"""Independent layout check"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fabcml import tech as techmodule


@dataclass
class Violation:
    rule: str
    text: str

    def __str__(self):
        return f"{self.rule}: {self.text}"


class CheckError(RuntimeError):
    pass


LAYERS = {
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

# Shapes on these purposes carry no mask data for the rules below
ANNOTATION_PURPOSES = ("pin", "text", "label", "boundary")

# Rule name and the rule table keys it reads. Cnt.g is a pure containment
# rule and has no value. The table has no key for M2.c1 or M3.c1, so they
# read Vn_c1, the endcap enclosure that the kit gives every metal from
# Metal2 up. Via2 reads the Vn keys of every via from Via2 up, and Metal3
# the Mn keys it shares with Metal2. The kit sets no rule between Via1 and
# Via2, so a Via2 may sit on a Via1. The wide-line spaces (Mn.e, Mn.f) and
# the via array spaces (V1.b1, V2.b1) are not checked on any level. The
# ThickGateOx variants (pSD.i1, pSD.j1, NW.f1) are left out because a cell
# with ThickGateOx shapes is refused as an unmodelled layer. Of the poly
# resistors only rppd is modelled, and a cell that holds another is refused.
# As in the kit deck, Rppd.b and pSD.n are one check on the resistor body
# alone, and Rppd.e measures the SalBlock over the body, which is the body
# itself, so a narrow body fails Rppd.e as well as Rppd.a.
RULES = {
    "Act.a": ("Act_a",),
    "Act.b": ("Act_b",),
    "Gat.a": ("Gat_a",),
    "Gat.b": ("Gat_b",),
    "Gat.c": ("Gat_c",),
    "Act.c": ("Act_c",),
    "Gat.d": ("Gat_d",),
    "Cnt.a": ("Cnt_a",),
    "Cnt.b": ("Cnt_b",),
    "Cnt.c": ("Cnt_c",),
    "Cnt.d": ("Cnt_d",),
    "Cnt.e": ("Cnt_e",),
    "Cnt.f": ("Cnt_f",),
    "Cnt.g": (),
    "Cnt.g1": ("Cnt_g1",),
    "Cnt.g2": ("Cnt_g2",),
    "pSD.c": ("pSD_c",),
    "pSD.c1": ("pSD_c1",),
    "pSD.d": ("pSD_d",),
    "pSD.d1": ("pSD_d1",),
    "pSD.i": ("pSD_i",),
    "pSD.j": ("pSD_j",),
    "pSD.n": ("pSD_n",),
    "NW.a": ("NW_a",),
    "NW.c": ("NW_c",),
    "NW.d": ("NW_d",),
    "NW.e": ("NW_e",),
    "NW.f": ("NW_f",),
    "EXTB.a": ("EXTB_a",),
    "EXTB.b": ("EXTB_b",),
    "EXTB.c": ("EXTB_c",),
    "Sal.a": ("Sal_a",),
    "Sal.b": ("Sal_b",),
    "Sal.c": ("Sal_c",),
    "Sal.d": ("Sal_d",),
    "Sal.e": ("Sal_e",),
    "Rppd.a": ("Rppd_a",),
    "Rppd.b": ("Rppd_b",),
    "Rppd.c": ("Rppd_c",),
    "Rppd.d": ("Rppd_d",),
    "Rppd.e": ("Rppd_e",),
    "M1.a": ("M1_a",),
    "M1.b": ("M1_b",),
    "M1.c": ("M1_c",),
    "M1.c1": ("M1_c1",),
    "M1.d": ("M1_d",),
    "V1.a": ("V1_a",),
    "V1.b": ("V1_b",),
    "V1.c": ("V1_c",),
    "V1.c1": ("V1_c", "V1_c1"),
    "M2.a": ("Mn_a",),
    "M2.b": ("Mn_b",),
    "M2.c": ("Mn_c",),
    "M2.c1": ("Vn_c1",),
    "M2.d": ("Mn_d",),
    "V2.a": ("Vn_a",),
    "V2.b": ("Vn_b",),
    "V2.c": ("Vn_c",),
    "V2.c1": ("Vn_c", "Vn_c1"),
    "M3.a": ("Mn_a",),
    "M3.b": ("Mn_b",),
    "M3.c": ("Mn_c",),
    "M3.c1": ("Vn_c1",),
    "M3.d": ("Mn_d",),
}

# Via level: via, metal below, metal above, via rule, metal rule, key prefix
VIA_LEVELS = (
    ("via1", "metal1", "metal2", "V1", "M2", "V1"),
    ("via2", "metal2", "metal3", "V2", "M3", "Vn"),
)

AREA_KEYS = ("M1_d", "Mn_d")

EUCLIDIAN = db.Region.Euclidian
PROJECTION = db.Region.Projection
TOUCHING = db.ZeroDistanceMode.IncludeZeroDistanceWhenTouching
OVERLAPPING = db.ZeroDistanceMode.IncludeZeroDistanceWhenOverlapping
ENDCAP_FILTER = db.Region.RectFilter(
    db.Region.OneSideAllowed.to_i() | db.Region.TwoOppositeSidesAllowed.to_i())


def _overlap_length(first, second):
    """Length that two collinear edges share, zero if they are not collinear."""
    if not first.is_parallel(second):
        return 0
    if first.distance(second.p1) != 0 or first.distance(second.p2) != 0:
        return 0
    dx, dy = first.dx(), first.dy()
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return 0
    at = [((p.x - first.p1.x) * dx + (p.y - first.p1.y) * dy) for p in (second.p1, second.p2)]
    low = max(0, min(at))
    high = min(length2, max(at))
    return max(0, high - low) / math.sqrt(length2)


def _not_crossing(pair):
    """Drop the points where a via edge crosses a metal edge, as the kit's M2.c and M3.c do."""
    # A via off its metal fails the endcap rule instead.
    return pair.distance() > 0 or _overlap_length(pair.first, pair.second) > 0


class Checker:
    def __init__(self, layout, cell, tech):
        self.dbu = layout.dbu
        self.cell_name = cell.name
        self.tech = tech
        self.values = self._read_values()
        self.shapes = self._read_layers(layout, cell)
        self.violations = []
        self.seen = set()

    def _read_values(self):
        values = {}
        for rule, keys in RULES.items():
            for key in keys:
                try:
                    value = self.tech.rule(key)
                except techmodule.TechError as error:
                    raise CheckError(f"rule {rule} needs {key}: {error}") from error
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                    raise CheckError(f"rule table value {key} = {value!r} is not a length")
                unit = self.dbu * self.dbu if key in AREA_KEYS else self.dbu
                steps = value / unit
                if abs(steps - round(steps)) > 1e-6:
                    raise CheckError(f"rule table value {key} = {value} is off the {self.dbu} um database grid")
                values[key] = (value, round(steps))
        return values

    def _read_layers(self, layout, cell):
        names = {}
        for name, source in self.tech.layers.items():
            names[tuple(source)] = name
        modelled = {}
        for key, name in LAYERS.items():
            try:
                modelled[tuple(self.tech.layer(name))] = key
            except techmodule.TechError as error:
                raise CheckError(str(error)) from error

        shapes = {key: db.Region() for key in LAYERS}
        drawn = 0
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            source = (info.layer, info.datatype)
            iterator = cell.begin_shapes_rec(index)
            if iterator.at_end():
                continue
            if source not in names:
                raise CheckError(f"cell {cell.name} has shapes on layer {source[0]}/{source[1]}, "
                                 f"which is not in the layer map of {self.tech.kit}")
            if source in modelled:
                region = db.Region(iterator)
                shapes[modelled[source]] += region
                drawn += region.count()
                continue
            purpose = names[source].split(".", 1)[-1]
            if purpose in ANNOTATION_PURPOSES:
                continue
            iterator.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
            if not iterator.at_end():
                raise CheckError(f"cell {cell.name} has shapes on {names[source]} ({source[0]}/{source[1]}), "
                                 "a layer that this check does not model")
        if drawn == 0:
            raise CheckError(f"cell {cell.name} has no shapes on any checked layer")
        return shapes

    def value(self, key):
        return self.values[key][1]

    def um(self, key):
        return self.values[key][0]

    def _where(self, box):
        dbu = self.dbu
        if box.width() == 0 and box.height() == 0:
            return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
        return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
                f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")

    def add(self, rule, text):
        if (rule, text) not in self.seen:
            self.seen.add((rule, text))
            self.violations.append(Violation(rule, text))

    def pairs(self, rule, key, what, edge_pairs, keep=None):
        for pair in edge_pairs.each():
            if keep is not None and not keep(pair):
                continue
            self.add(rule, f"{what} {pair.distance() * self.dbu:.3f} < {self.um(key):.3f} um "
                           f"at {self._where(pair.bbox())}")

    def polygons(self, rule, what, region):
        for polygon in region.each():
            self.add(rule, f"{what} at {self._where(polygon.bbox())}")

    def region(self, layer):
        """Return the shapes of a layer name, or a derived region as it is."""
        return self.shapes[layer] if isinstance(layer, str) else layer

    def width(self, rule, key, layer, what):
        pairs = self.region(layer).width_check(self.value(key), metrics=EUCLIDIAN, zero_distance_mode=TOUCHING)
        self.pairs(rule, key, f"{what} width", pairs)

    def space(self, rule, key, layer, what):
        pairs = self.region(layer).space_check(self.value(key), metrics=EUCLIDIAN, zero_distance_mode=TOUCHING)
        self.pairs(rule, key, f"{what} space", pairs)

    def enclosed(self, rule, key, inner, outer, what, metric=EUCLIDIAN, keep=None, **options):
        options.setdefault("zero_distance_mode", TOUCHING)
        pairs = inner.enclosed_check(outer, self.value(key), metrics=metric, **options)
        self.pairs(rule, key, what, pairs, keep)

    def separated(self, rule, key, first, second, what, metric=EUCLIDIAN, keep=None, **options):
        options.setdefault("zero_distance_mode", TOUCHING)
        pairs = first.separation_check(second, self.value(key), metrics=metric, **options)
        self.pairs(rule, key, what, pairs, keep)

    def small_area(self, rule, key, layer, what):
        region = self.shapes[layer].dup()
        region.min_coherence = True
        for polygon in region.with_area(0, self.value(key), False).each():
            self.add(rule, f"{what} area {polygon.area() * self.dbu * self.dbu:.4f} < {self.um(key):.4f} um2 "
                           f"at {self._where(polygon.bbox())}")

    def exact_squares(self, rule, key, layer, what):
        size = self.value(key)
        for polygon in self.shapes[layer].each():
            box = polygon.bbox()
            if polygon.is_box() and box.width() == size and box.height() == size:
                continue
            self.add(rule, f"{what} of {box.width() * self.dbu:.3f} x {box.height() * self.dbu:.3f} um "
                           f"is not a {self.um(key):.3f} um square, at {self._where(box)}")

    def endcap(self, rule, key, cuts, metal, cut_name, metal_name, plain_key=None):
        """Check the endcap enclosure, which two opposite sides may skip."""
        self.polygons(rule, f"{cut_name} is not a rectangle", cuts.non_rectangles())
        rectangles = cuts.rectangles()
        self.polygons(rule, f"{cut_name} is not covered by {metal_name}", rectangles.not_inside(metal))
        covered = rectangles.inside(metal)
        if plain_key is not None:
            self.enclosed(rule, plain_key, covered, metal, f"{metal_name} enclosure of {cut_name}")
        self.enclosed(rule, key, covered, metal,
                      f"{metal_name} endcap enclosure of {cut_name}, needed on two opposite sides,",
                      metric=PROJECTION, whole_edges=True, rect_filter=ENDCAP_FILTER)

    def run(self, log=None):
        shapes = self.shapes
        activ, gatpoly, cont = shapes["activ"], shapes["gatpoly"], shapes["cont"]
        psd, nsd, nwell = shapes["psd"], shapes["nsd"], shapes["nwell"]
        metal1 = shapes["metal1"]
        polyres, salblock, extblock = shapes["polyres"], shapes["salblock"], shapes["extblock"]

        # Derive implant regions
        nactiv = activ - psd
        pactiv = activ & psd
        nact = activ & (nsd + nactiv)
        pact = activ - nact
        nact_well = nact & nwell
        nact_substrate = nact - nwell
        pact_substrate = pact - nwell

        # Split gates by implant
        # A gate that overlaps any N+ Activ is an NFET gate, as in the kit
        # deck, and NWell plays no part in the split. Only GatPoly over Activ
        # is a gate there: resistor poly, which lies off Activ, is none, and
        # a gate under SalBlock is still one.
        gate = activ & gatpoly
        ngate = gate.not_outside(nact)
        pgate = gate.outside(ngate)

        # Find rppd resistors
        # The resistor is the whole poly shape that holds a body, heads
        # included, and its contacts are those inside the EXTBlock that
        # covers the body, as in the kit deck.
        poly = gatpoly + polyres
        body = self.resistor_bodies(poly, psd, nsd, salblock, activ, polyres)
        resistor = poly.covering(body)
        resistor_contacts = cont & extblock.covering(body.inside(extblock))

        def not_abutting(pair):
            # Edges that share a stretch of boundary are an abutted tie, which
            # the kit allows; edges that meet only at a corner are an error.
            return pair.distance() > 0 or _overlap_length(pair.first, pair.second) == 0

        steps = {
            "Act.a": lambda: self.width("Act.a", "Act_a", "activ", "Activ"),
            "Act.b": lambda: self.space("Act.b", "Act_b", "activ", "Activ"),
            "Gat.a": lambda: self.width("Gat.a", "Gat_a", "gatpoly", "GatPoly"),
            "Gat.b": lambda: self.space("Gat.b", "Gat_b", "gatpoly", "GatPoly"),
            "Gat.c": lambda: (
                self.enclosed("Gat.c", "Gat_c", activ, gatpoly, "GatPoly endcap past Activ", PROJECTION),
                self.polygons("Gat.c", "GatPoly ends inside Activ", gatpoly.inside(activ))),
            "Act.c": lambda: self.enclosed("Act.c", "Act_c", gatpoly, activ,
                                           "Activ extension past GatPoly", PROJECTION),
            "Gat.d": lambda: self.separated("Gat.d", "Gat_d", gatpoly, activ, "GatPoly space to Activ"),
            "Cnt.a": lambda: self.exact_squares("Cnt.a", "Cnt_a", "cont", "Cont"),
            "Cnt.b": lambda: self.space("Cnt.b", "Cnt_b", "cont", "Cont"),
            "Cnt.c": lambda: self.enclosed("Cnt.c", "Cnt_c", cont, activ, "Activ enclosure of Cont"),
            "Cnt.d": lambda: self.enclosed("Cnt.d", "Cnt_d", cont, gatpoly, "GatPoly enclosure of Cont"),
            "Cnt.e": lambda: self.separated("Cnt.e", "Cnt_e", cont & gatpoly, activ,
                                            "Cont on GatPoly space to Activ"),
            "Cnt.f": lambda: self.separated("Cnt.f", "Cnt_f", cont & activ, gatpoly,
                                            "Cont on Activ space to GatPoly"),
            "Cnt.g": lambda: self.polygons("Cnt.g", "Cont outside Activ and GatPoly", cont - (activ + gatpoly)),
            "Cnt.g1": lambda: self.separated("Cnt.g1", "Cnt_g1", cont & nactiv, psd,
                                             "pSD space to Cont on N+ Activ"),
            "Cnt.g2": lambda: self.enclosed("Cnt.g2", "Cnt_g2", cont & pactiv, psd,
                                            "pSD overlap of Cont on P+ Activ"),
            "pSD.c": lambda: self.enclosed("pSD.c", "pSD_c", activ & nwell, psd,
                                           "pSD enclosure of Activ in NWell", PROJECTION),
            "pSD.c1": lambda: self.enclosed("pSD.c1", "pSD_c1", activ.not_outside(psd) - nwell, psd,
                                            "pSD enclosure of P+ Activ outside NWell"),
            "pSD.d": lambda: self.separated("pSD.d", "pSD_d", psd, nact_substrate,
                                            "pSD space to N+ Activ outside NWell", keep=not_abutting),
            "pSD.d1": lambda: self.separated("pSD.d1", "pSD_d1", psd, nact_well,
                                             "pSD space to N+ Activ in NWell", keep=not_abutting),
            "pSD.i": lambda: self.enclosed("pSD.i", "pSD_i", pgate, psd, "pSD enclosure of PFET gate",
                                           PROJECTION),
            "pSD.j": lambda: self.separated("pSD.j", "pSD_j", psd, ngate, "pSD space to NFET gate"),
            "pSD.n": lambda: self.enclosed("pSD.n", "pSD_n", body, psd, "pSD enclosure of rppd body", PROJECTION),
            "NW.a": lambda: self.width("NW.a", "NW_a", "nwell", "NWell"),
            "NW.c": lambda: self.enclosed("NW.c", "NW_c", pact, nwell, "NWell enclosure of P+ Activ",
                                          PROJECTION, ignore_angle=180, zero_distance_mode=OVERLAPPING),
            "NW.d": lambda: self.separated("NW.d", "NW_d", nwell, nact, "NWell space to N+ Activ",
                                           ignore_angle=180, zero_distance_mode=OVERLAPPING),
            "NW.e": lambda: self.enclosed("NW.e", "NW_e", nact_well, nwell, "NWell enclosure of N+ well tap",
                                          PROJECTION, ignore_angle=180, zero_distance_mode=OVERLAPPING),
            "NW.f": lambda: self.separated("NW.f", "NW_f", nwell, pact_substrate,
                                           "NWell space to P+ Activ outside NWell"),
            "EXTB.a": lambda: self.width("EXTB.a", "EXTB_a", "extblock", "EXTBlock"),
            "EXTB.b": lambda: self.space("EXTB.b", "EXTB_b", "extblock", "EXTBlock"),
            "EXTB.c": lambda: self.separated("EXTB.c", "EXTB_c", extblock, psd, "EXTBlock space to pSD"),
            "Sal.a": lambda: self.width("Sal.a", "Sal_a", "salblock", "SalBlock"),
            "Sal.b": lambda: self.space("Sal.b", "Sal_b", "salblock", "SalBlock"),
            "Sal.c": lambda: (
                self.enclosed("Sal.c", "Sal_c", poly, salblock, "SalBlock extension over GatPoly", PROJECTION),
                self.enclosed("Sal.c", "Sal_c", activ, salblock, "SalBlock extension over Activ", PROJECTION)),
            # A corner touch passes Sal.d, as in the kit deck.
            "Sal.d": lambda: (
                self.separated("Sal.d", "Sal_d", salblock, poly, "SalBlock space to GatPoly",
                               zero_distance_mode=OVERLAPPING),
                self.separated("Sal.d", "Sal_d", salblock, activ, "SalBlock space to Activ",
                               zero_distance_mode=OVERLAPPING)),
            "Sal.e": lambda: self.salblock_contacts(salblock, cont),
            "Rppd.a": lambda: self.width("Rppd.a", "Rppd_a", body, "rppd body"),
            "Rppd.b": lambda: self.enclosed("Rppd.b", "Rppd_b", body, psd, "pSD enclosure of rppd body",
                                            PROJECTION),
            "Rppd.c": lambda: self.resistor_contact_space(resistor_contacts, body),
            "Rppd.d": lambda: self.resistor_extblock(resistor, extblock),
            "Rppd.e": lambda: self.width("Rppd.e", "Rppd_e", body, "SalBlock over rppd body"),
            "M1.a": lambda: self.width("M1.a", "M1_a", "metal1", "Metal1"),
            "M1.b": lambda: self.space("M1.b", "M1_b", "metal1", "Metal1"),
            "M1.c": lambda: self.metal1_cover(cont, metal1),
            "M1.c1": lambda: self.endcap("M1.c1", "M1_c1", cont, metal1, "Cont", "Metal1"),
            "M1.d": lambda: self.small_area("M1.d", "M1_d", "metal1", "Metal1"),
        }
        for level in VIA_LEVELS:
            steps.update(self.via_level_steps(*level))
        missing = set(RULES) ^ set(steps)
        if missing:
            raise CheckError(f"rule list and check steps differ in {sorted(missing)}")

        for rule in RULES:
            before = len(self.violations)
            steps[rule]()
            if log is not None:
                log(f"  {rule:7s} {len(self.violations) - before} violations")
        return self.violations

    def resistor_bodies(self, poly, psd, nsd, salblock, activ, polyres):
        """Find the rppd bodies and refuse any other poly resistor."""
        # Find rppd bodies
        body = (poly & psd & salblock).not_interacting(activ + nsd)

        # Refuse rhigh and stray PolyRes
        rhigh = poly & psd & nsd & salblock
        if not rhigh.is_empty():
            raise CheckError(f"cell {self.cell_name} has an rhigh resistor (poly under SalBlock, pSD and nSD) "
                             f"at {self._where(rhigh.bbox())}, which this check does not model")
        stray = polyres.not_overlapping(body)
        if not stray.is_empty():
            raise CheckError(f"cell {self.cell_name} has PolyRes at {self._where(stray.bbox())} that forms no "
                             "rppd body (poly under SalBlock and pSD, off Activ and nSD); "
                             "this check models no other poly resistor")
        return body

    def salblock_contacts(self, salblock, cont):
        """Check the space from SalBlock to every Cont."""
        self.separated("Sal.e", "Sal_e", salblock, cont, "SalBlock space to Cont")
        # The kit's separation check passes a Cont that lies on SalBlock;
        # this check reports it.
        self.polygons("Sal.e", "Cont on SalBlock", cont.overlapping(salblock))

    def resistor_contact_space(self, contacts, body):
        """Check that each rppd contact lies exactly Rppd.c from the SalBlock over the body."""
        self.separated("Rppd.c", "Rppd_c", contacts, body, "SalBlock space to rppd Cont")

        # Report contacts too far out
        # As in the kit deck, a contact is too far when it misses the band
        # that reaches Rppd_c to either side of each body edge.
        reach = self.value("Rppd_c")
        band = body.edges().extended(0, 0, reach, reach, False)
        for polygon in contacts.not_interacting(band).each():
            self.add("Rppd.c", f"SalBlock space to rppd Cont above {self.um('Rppd_c'):.3f} um "
                               f"at {self._where(polygon.bbox())}")

    def resistor_extblock(self, resistor, extblock):
        """Check the EXTBlock enclosure of the whole rppd poly."""
        # The kit deck skips poly edges that touch or cross EXTBlock edges;
        # this check reports them, and poly outside EXTBlock, as too close.
        self.polygons("Rppd.d", "rppd poly outside EXTBlock", resistor - extblock)
        self.enclosed("Rppd.d", "Rppd_d", resistor, extblock, "EXTBlock enclosure of rppd poly", PROJECTION)

    def metal1_cover(self, cont, metal1):
        self.polygons("M1.c", "Cont is not covered by Metal1", cont - metal1)
        if self.value("M1_c") > 0:
            self.enclosed("M1.c", "M1_c", cont, metal1, "Metal1 enclosure of Cont")

    def via_level_steps(self, via, lower, upper, via_rule, metal_rule, prefix):
        """Return the steps of one via level and of the metal above it."""
        cuts, below, above = self.shapes[via], self.shapes[lower], self.shapes[upper]
        via_name, lower_name, upper_name = (LAYERS[layer].split(".")[0] for layer in (via, lower, upper))
        return {
            f"{via_rule}.a": lambda: self.exact_squares(f"{via_rule}.a", f"{prefix}_a", via, via_name),
            f"{via_rule}.b": lambda: self.space(f"{via_rule}.b", f"{prefix}_b", via, via_name),
            f"{via_rule}.c": lambda: self.enclosed(f"{via_rule}.c", f"{prefix}_c", cuts, below,
                                                   f"{lower_name} enclosure of {via_name}"),
            f"{via_rule}.c1": lambda: self.endcap(f"{via_rule}.c1", f"{prefix}_c1",
                                                  self.exact_vias(cuts, f"{prefix}_a"), below, via_name, lower_name,
                                                  plain_key=f"{prefix}_c"),
            f"{metal_rule}.a": lambda: self.width(f"{metal_rule}.a", "Mn_a", upper, upper_name),
            f"{metal_rule}.b": lambda: self.space(f"{metal_rule}.b", "Mn_b", upper, upper_name),
            f"{metal_rule}.c": lambda: self.enclosed(f"{metal_rule}.c", "Mn_c", cuts, above,
                                                     f"{upper_name} enclosure of {via_name}", PROJECTION,
                                                     keep=_not_crossing, ignore_angle=180),
            f"{metal_rule}.c1": lambda: self.endcap(f"{metal_rule}.c1", "Vn_c1", cuts, above, via_name, upper_name),
            f"{metal_rule}.d": lambda: self.small_area(f"{metal_rule}.d", "Mn_d", upper, upper_name),
        }

    def exact_vias(self, vias, key):
        """Keep the vias of exactly the size that key gives, as the kit's V1.c1 and V2.c1 do."""
        size = self.value(key)
        exact = db.Region()
        for polygon in vias.each():
            box = polygon.bbox()
            if polygon.is_box() and box.width() == size and box.height() == size:
                exact.insert(polygon)
        return exact


def _load_tech(tech):
    if tech is not None:
        return tech
    try:
        return techmodule.load()
    except techmodule.TechError as error:
        raise CheckError(str(error)) from error


def check_layout(layout, cell, tech, log=None):
    """Check a cell of a klayout.db.Layout and return its violations."""
    tech = _load_tech(tech)
    if isinstance(cell, str):
        name = cell
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"cell {name} is not in the layout")
    elif not isinstance(cell, db.Cell):
        raise CheckError(f"cell must be a name or a klayout.db.Cell, not {type(cell).__name__}")
    return Checker(layout, cell, tech).run(log)


def check_gds(path, cell, tech=None, log=None):
    """Read a GDS file and check one of its cells."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS file {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS file {path} cannot be read: {error}") from error
    if layout.cells() == 0:
        raise CheckError(f"GDS file {path} holds no cells")
    return check_layout(layout, cell, tech, log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fabcml.check",
                                     description="Check the drawn rules of one cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)

    print(f"check {arguments.cell}: reading {arguments.gds}", flush=True)
    try:
        violations = check_gds(arguments.gds, arguments.cell, log=print)
    except CheckError as error:
        print(f"check {arguments.cell}: cannot run: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    print(f"check {arguments.cell}: {len(RULES)} rules, {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
