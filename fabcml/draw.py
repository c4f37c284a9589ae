"""Device drawing"""

from dataclasses import dataclass, field

from . import rppd, template
from .place import FAR_RAIL, LONG_GATE, block_length
from .template import Box

# Diffusion bands, nm: NMOS top-aligned under the NWell edge, PMOS bottom-aligned above the
# channel. pSD.i and pSD.j keep every gate 0.30 um inside or outside the pSD edges.
NMOS_TOP = 1440
NMOS_FLOOR = 480
PMOS_BOTTOM = 2580
PMOS_CEILING = 3300

# Resistor body centres. In the NMOS band a 0.5 um body's pSD block spans 520 to 1420, clear of both
# pSD rows; in the PMOS band it lies inside the row's pSD and 0.24 um under the well tap.
RESISTOR_CENTRE = {"n": 970, "p": 2940}
# The resistor's block must stay inside these, nm: in the NMOS band 0.31 um from both pSD rows (EXTB.c),
# in the PMOS band 0.2 um under the well tap (Sal.d) and clear of the gate pads
RESISTOR_WINDOW = {"n": (490, 1450), "p": (2440, 3430)}

# Gate contact rows in the channel
NMOS_GATE_PAD = (1580, 1880)
PMOS_GATE_PAD = (2060, 2360)
CONTACT = 160
CONTACT_ENCLOSURE = 70
CONTACT_PITCH = 340
GATE_PAD = 300
# Gate pads on Metal1 grow away from the rows, to the Metal1 space from the strips
NMOS_GATE_METAL = (260, 1400, 1810)
PMOS_GATE_METAL = (320, 2130, 2420)
# A long NMOS gate's contact sits over a finger, between two strips. Its pad is narrower and carries its
# end caps in y, which leaves a via on either strip the Metal1 space.
NMOS_LONG_GATE_METAL = (200, 1400, 1860)
STRIP_MIN = 570
ENDCAP = 50


# Source and drain strips stay one Metal1 space clear of the gate pads
NMOS_STRIP_TOP = 1220
PMOS_STRIP_BOTTOM = 2600
METAL_MARGIN = 120


@dataclass
class Terminal:
    net: str
    shape: Box
    kind: str          # "sd", "gate", "rail", "strap"
    device: str | None = None


@dataclass
class Drawing:
    cell: str
    width: int
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)


def _contact_column(cx, y0, y1):
    """Contacts on cx inside y0..y1 at the contact pitch, packed from y0."""
    count = max(1, (y1 - y0 + CONTACT_PITCH - CONTACT) // CONTACT_PITCH)
    return [(cx - CONTACT // 2, y0 + k * CONTACT_PITCH, cx + CONTACT // 2, y0 + k * CONTACT_PITCH + CONTACT)
            for k in range(count)]


class DrawError(RuntimeError):
    pass


def device_band(row, finger_w):
    if row == "n":
        if NMOS_TOP - finger_w < NMOS_FLOOR:
            raise DrawError(f"an NMOS finger of {finger_w} nm is wider than the {NMOS_TOP - NMOS_FLOOR} nm band")

        # A finger too narrow for a contact under the strip top sits on the band's floor instead
        if NMOS_TOP - finger_w + CONTACT_ENCLOSURE + CONTACT > NMOS_STRIP_TOP - ENDCAP:
            return NMOS_FLOOR, NMOS_FLOOR + finger_w
        return NMOS_TOP - finger_w, NMOS_TOP
    if PMOS_BOTTOM + finger_w > PMOS_CEILING:
        raise DrawError(f"a PMOS finger of {finger_w} nm is wider than the {PMOS_CEILING - PMOS_BOTTOM} nm band")
    return PMOS_BOTTOM, PMOS_BOTTOM + finger_w


def _shared_ends(placement, pitch, by_name):
    """Names of (device, side) whose end region is shared with a neighbour."""
    shared = set()
    overlap = 2 * pitch.end - pitch.inner
    for left in placement.devices:
        spec = by_name[left.name]
        end = left.x + block_length(spec, pitch)
        for right in placement.devices:
            if right.row == left.row and right.x == end - overlap:
                shared.add((left.name, "right"))
                shared.add((right.name, "left"))
    return shared


def _contact_x(device, spec, region_x, shared, axis2, paired, supplies):
    """Place the gate contact where it blocks no drain that must leave upward or downward."""
    ends = {"left": (region_x[0], device.regions[0]), "right": (region_x[-1], device.regions[-1])}
    far = FAR_RAIL[device.row]
    free = [side for side in ("left", "right") if (device.name, side) not in shared and ends[side][1] != far]
    if device.name in paired:
        centre2 = region_x[0] + region_x[-1]
        outer = "left" if centre2 < axis2 else "right"
        if outer in free:
            return ends[outer][0]
    if spec.length >= LONG_GATE:
        return device.gates_x[0] + spec.length // 2 // 5 * 5
    for side in sorted(free, key=lambda side: ends[side][1] not in supplies):
        return ends[side][0]
    if far in device.regions:
        raise DrawError(f"{device.name}: every free end of its short gate is on {far}")
    centre = (device.gates_x[0] + device.gates_x[-1] + spec.length) // 2
    return centre - centre % 5


def _draw_resistor(drawing, device, spec):
    """Draw an rppd body along its band, its heads joined to a rail or left as strips."""
    first, second = device.regions
    low, high = RESISTOR_WINDOW[device.row]
    half = rppd.block_height(spec.finger_w) // 2
    if RESISTOR_CENTRE[device.row] - half < low or RESISTOR_CENTRE[device.row] + half > high:
        raise DrawError(f"{device.name}: a {spec.finger_w} nm wide rppd body does not fit the "
                        f"{'NMOS' if device.row == 'n' else 'PMOS'} band")
    try:
        shapes, _, pads = rppd.rppd_shapes(device.x, RESISTOR_CENTRE[device.row], spec.finger_w, spec.length, first, second)
    except rppd.RppdError as error:
        raise DrawError(f"{device.name}: {error}") from error
    for layer, x0, y0, x1, y1, net in shapes:
        if layer != "Metal1.drawing":
            drawing.shapes.append(Box(layer, x0, y0, x1, y1, net))
    for net, (x0, y0, x1, y1) in zip((first, second), pads):
        kind = "sd"
        if net == "VSS":
            y0, kind = template.VSS_RAIL[1] - 10, "rail"
        elif net == "VDD":
            y1, kind = template.VDD_RAIL[0] + 10, "rail"
        drawing.terminals.append(Terminal(net, Box("Metal1.drawing", x0, y0, x1, y1, net), kind, device.name))


def draw_devices(placement, specs, pitch, pairs=(), supplies=("VDD", "VSS")):
    """Turn a placement into diffusion, poly, contacts and Metal1 terminals."""
    drawing = Drawing(placement.cell, placement.width)
    shapes = drawing.shapes
    by_name = {spec.name: spec for spec in specs}
    shared = _shared_ends(placement, pitch, by_name)
    paired = {name for pair in pairs for name in pair}

    for device in placement.devices:
        spec = by_name[device.name]
        if spec.kind == "rppd":
            _draw_resistor(drawing, device, spec)
            continue
        y0, y1 = device_band(device.row, spec.finger_w)
        length = block_length(spec, pitch)
        shapes.append(Box("Activ.drawing", device.x, y0, device.x + length, y1))

        # Source and drain contacts with their Metal1 strips
        region_x = [device.x + pitch.end - 110 - CONTACT // 2]
        for gate_x in device.gates_x:
            region_x.append(gate_x + spec.length + 110 + CONTACT // 2)
        for cx, net in zip(region_x, device.regions):
            if device.row == "n":
                cuts = _contact_column(cx, y0 + CONTACT_ENCLOSURE,
                                       min(y1 - CONTACT_ENCLOSURE, NMOS_STRIP_TOP - ENDCAP))
            else:
                cuts = _contact_column(cx, max(y0 + CONTACT_ENCLOSURE, PMOS_STRIP_BOTTOM + ENDCAP),
                                       y1 - CONTACT_ENCLOSURE)
            for cut in cuts:
                shapes.append(Box("Cont.drawing", *cut, net))
            strip_y0 = cuts[0][1] - ENDCAP
            strip_y1 = cuts[-1][3] + ENDCAP
            if strip_y1 - strip_y0 < STRIP_MIN:
                if device.row == "n" and y0 > NMOS_FLOOR:
                    strip_y0 = strip_y1 - STRIP_MIN
                else:
                    strip_y1 = strip_y0 + STRIP_MIN
            if net in supplies:
                if net == "VSS":
                    strip_y0 = template.VSS_RAIL[1] - 10
                else:
                    strip_y1 = template.VDD_RAIL[0] + 10
                kind = "rail"
            else:
                kind = "sd"
            strip = Box("Metal1.drawing", cx - CONTACT // 2, strip_y0, cx + CONTACT // 2, strip_y1, net)
            drawing.terminals.append(Terminal(net, strip, kind, device.name))

        # Gates, joined by a poly bar in the channel that carries one contact
        pad_y0, pad_y1 = NMOS_GATE_PAD if device.row == "n" else PMOS_GATE_PAD
        for gate_x in device.gates_x:
            if device.row == "n":
                shapes.append(Box("GatPoly.drawing", gate_x, y0 - 180, gate_x + spec.length, pad_y0))
            else:
                shapes.append(Box("GatPoly.drawing", gate_x, pad_y1, gate_x + spec.length, y1 + 180))
        centre = _contact_x(device, spec, region_x, shared, placement.axis2, paired, supplies)
        bar_x0 = min(device.gates_x[0], centre - GATE_PAD // 2)
        bar_x1 = max(device.gates_x[-1] + spec.length, centre + GATE_PAD // 2)
        shapes.append(Box("GatPoly.drawing", bar_x0, pad_y0, bar_x1, pad_y1, spec.gate))
        cy = (pad_y0 + pad_y1) // 2
        shapes.append(Box("Cont.drawing", centre - CONTACT // 2, cy - CONTACT // 2,
                          centre + CONTACT // 2, cy + CONTACT // 2, spec.gate))
        if device.row == "p":
            width, pad_bottom, pad_top = PMOS_GATE_METAL
        elif spec.length >= LONG_GATE:
            width, pad_bottom, pad_top = NMOS_LONG_GATE_METAL
        else:
            width, pad_bottom, pad_top = NMOS_GATE_METAL
        left = max(METAL_MARGIN, min(centre - width // 2, placement.width - METAL_MARGIN - width))
        pad = Box("Metal1.drawing", left, pad_bottom, left + width, pad_top, spec.gate)
        drawing.terminals.append(Terminal(spec.gate, pad, "gate", device.name))

    return drawing
