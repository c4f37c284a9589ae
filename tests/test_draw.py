"""Device drawing tests"""

import math
from pathlib import Path

import pytest

from fabcml import build, draw, netlist, place, template

ROOT = Path(__file__).resolve().parents[1]
PAIRS = [("XMA", "XMAN"), ("XMLY", "XMLYN")]
METAL1_SPACE = 180


@pytest.fixture(scope="module")
def buffer():
    subckt = netlist.read_cell(ROOT / "cells" / "mcml_buf_1" / "mcml_buf_1.spice", "mcml_buf_1")
    specs = build.device_specs(subckt)
    placement = place.place("mcml_buf_1", specs, PAIRS, build.PITCH)
    drawing = draw.draw_devices(placement, specs, build.PITCH, PAIRS)
    print(f"  placed mcml_buf_1: width {placement.width} nm, axis2 {placement.axis2} nm, "
          f"{len(drawing.terminals)} terminals")
    return specs, placement, drawing


def distance(first, second):
    dx = max(0, max(first.x0, second.x0) - min(first.x1, second.x1))
    dy = max(0, max(first.y0, second.y0) - min(first.y1, second.y1))
    return math.hypot(dx, dy)


def gate_contact(drawing, spec, device):
    """The gate contact drawn for one device, found in its gate pad row."""
    pad_y0, pad_y1 = draw.NMOS_GATE_PAD if device.row == "n" else draw.PMOS_GATE_PAD
    x0 = min(device.gates_x) - draw.GATE_PAD
    x1 = max(device.gates_x) + spec.length + draw.GATE_PAD
    found = [box for box in drawing.shapes if box.layer == "Cont.drawing" and box.net == spec.gate
             and pad_y0 <= box.y0 and box.y1 <= pad_y1 and x0 <= box.x0 and box.x1 <= x1]
    assert len(found) == 1
    return found[0]


def test_device_band_edges():
    print("diffusion bands")
    assert draw.device_band("n", 960) == (480, 1440)
    with pytest.raises(draw.DrawError):
        draw.device_band("n", 965)
    assert draw.device_band("p", 720) == (2580, 3300)
    with pytest.raises(draw.DrawError):
        draw.device_band("p", 725)


def test_contact_column_count():
    print("source and drain contacts per finger")
    for finger_w, count in ((960, 2), (500, 1)):
        y0, y1 = draw.device_band("n", finger_w)
        cuts = draw._contact_column(1000, y0 + 70, min(y1 - 70, draw.NMOS_STRIP_TOP - draw.ENDCAP))
        print(f"  NMOS finger {finger_w} nm: {len(cuts)} contacts")
        assert len(cuts) == count
        for cut in cuts:
            assert cut[2] - cut[0] == draw.CONTACT and cut[3] - cut[1] == draw.CONTACT
            assert cut[1] >= y0 + 70 and cut[3] <= draw.NMOS_STRIP_TOP - draw.ENDCAP


def test_pair_gate_contacts(buffer):
    print("input pair gate contacts")
    specs, placement, drawing = buffer
    by_name = {spec.name: spec for spec in specs}
    devices = {device.name: device for device in placement.devices}
    centres = {}
    for name in ("XMA", "XMAN"):
        spec, device = by_name[name], devices[name]
        contact = gate_contact(drawing, spec, device)
        centre = (contact.x0 + contact.x1) // 2

        # find the outer end region, away from the axis
        ends = {"left": (device.x, device.gates_x[0], 0), "right": (device.gates_x[-1] + spec.length,
                device.x + place.block_length(spec, build.PITCH), -1)}
        middle2 = device.x * 2 + place.block_length(spec, build.PITCH)
        outer = "left" if middle2 < placement.axis2 else "right"
        x0, x1, index = ends[outer]
        print(f"  {name}: contact at {centre} nm, outer {outer} region {x0}..{x1} of {device.regions[index]}")
        assert x0 <= contact.x0 and contact.x1 <= x1
        assert device.regions[index] == spec.source
        centres[name] = (contact.x0, contact.x1)
    assert centres["XMA"][0] + centres["XMAN"][1] == placement.axis2
    assert centres["XMA"][1] + centres["XMAN"][0] == placement.axis2


def test_gate_terminals_inside(buffer):
    print("gate terminals inside the cell")
    _, placement, drawing = buffer
    gates = [terminal for terminal in drawing.terminals if terminal.kind == "gate"]
    assert len(gates) == len(placement.devices)
    for terminal in gates:
        box = terminal.shape
        assert 0 <= box.x0 and box.x1 <= placement.width, terminal
        assert template.VSS_RAIL[1] <= box.y0 and box.y1 <= template.VDD_RAIL[0], terminal


def test_supply_strips_reach_rails(buffer):
    print("supply strips reach their rails")
    _, _, drawing = buffer
    strips = [t for t in drawing.terminals if t.kind != "gate" and t.net in build.SUPPLIES]
    print(f"  {len(strips)} supply strips")
    assert strips
    for terminal in strips:
        assert terminal.kind == "rail"
        if terminal.net == "VSS":
            assert terminal.shape.y0 < template.VSS_RAIL[1], terminal
        else:
            assert terminal.shape.y1 > template.VDD_RAIL[0], terminal
    others = [t for t in drawing.terminals if t.kind == "sd"]
    assert all(t.net not in build.SUPPLIES for t in others)


def test_metal1_spacing(buffer):
    print("Metal1 terminals keep their space")
    _, placement, drawing = buffer
    shapes = [t.shape for t in drawing.terminals]
    shapes += [box for box in template.row_shapes(placement.width) if box.layer == "Metal1.drawing"]
    closest = None
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.net == second.net:
                continue
            gap = distance(first, second)
            if closest is None or gap < closest[0]:
                closest = (gap, first, second)
            assert gap >= METAL1_SPACE, (first, second, gap)
    print(f"  closest pair {closest[0]:.0f} nm: {closest[1].net} and {closest[2].net}")


def metal1_clashes(drawing):
    """Pairs of Metal1 terminals and rails of different nets closer than the Metal1 space."""
    shapes = [terminal.shape for terminal in drawing.terminals]
    shapes += [box for box in template.row_shapes(drawing.width) if box.layer == "Metal1.drawing"]
    return [(first, second) for index, first in enumerate(shapes) for second in shapes[index + 1:]
            if first.net != second.net and distance(first, second) < METAL1_SPACE]


@pytest.mark.parametrize("row, regions, shared, length, paired, expected", [
    ("n", ("VDD", "X"), (), 130, False, 860),
    ("n", ("X", "VDD"), (), 130, False, 350),
    ("p", ("VSS", "X"), (), 130, False, 860),
    ("p", ("X", "VSS"), (), 130, False, 350),
    ("n", ("VSS", "X"), (), 130, False, 350),
    ("n", ("X", "VSS"), (), 130, False, 860),
    ("p", ("VDD", "X"), (), 130, False, 350),
    ("n", ("VDD", "X"), (), 130, True, 860),
    ("n", ("VDD", "X"), ("right",), 495, False, None),
    ("p", ("X", "VSS"), ("left",), 495, False, None),
    ("n", ("VDD", "X"), ("right",), 500, False, 790),
    ("n", ("X", "X"), ("left", "right"), 130, False, 605),
])
def test_contact_x_avoids_far_rail(row, regions, shared, length, paired, expected):
    print(f"gate contact of a {row} gate of {length} nm over {regions}, shared {shared}, paired {paired}")
    device = place.PlacedDevice("XM1", row, 200, False, regions, (540,))
    spec = place.DeviceSpec("XM1", row, 1, 600, length, regions[0], regions[1], "G")
    shared = {("XM1", side) for side in shared}

    # The paired case puts the axis to the right, so the far-rail end on the left is the outer one
    paired = {"XM1"} if paired else set()
    if expected is None:
        with pytest.raises(draw.DrawError) as caught:
            draw._contact_x(device, spec, [350, 860], shared, 4000, paired, build.SUPPLIES)
        print(f"  raised: {caught.value}")
        assert "XM1" in str(caught.value)
        return
    centre = draw._contact_x(device, spec, [350, 860], shared, 4000, paired, build.SUPPLIES)
    print(f"  contact at {centre} nm")
    assert centre == expected


CROSSING_SPECS = [
    place.DeviceSpec("XMN", "n", 1, 960, 130, "VDD", "X", "G"),
    place.DeviceSpec("XRN", "n", 1, 500, 500, "VDD", "R", "", kind="rppd"),
    place.DeviceSpec("XRS", "n", 1, 500, 500, "VSS", "R", "", kind="rppd"),
    place.DeviceSpec("XRP", "p", 1, 500, 500, "R", "VDD", "", kind="rppd"),
    place.DeviceSpec("XMP", "p", 1, 720, 300, "VDD", "X", "H"),
]


@pytest.fixture(scope="module")
def crossing():
    placement = place.place("mcml_crossing", CROSSING_SPECS, [], build.PITCH)
    drawing = draw.draw_devices(placement, CROSSING_SPECS, build.PITCH)
    print(f"  placed mcml_crossing: width {placement.width} nm, {len(drawing.terminals)} terminals")
    return CROSSING_SPECS, placement, drawing


def test_resistor_heads(crossing):
    print("rppd heads become rail or strip terminals over the placer's strip centres")
    specs, placement, drawing = crossing
    by_name = {spec.name: spec for spec in specs}
    for device in placement.devices:
        spec = by_name[device.name]
        if spec.kind != "rppd":
            continue
        heads = sorted((terminal for terminal in drawing.terminals if terminal.device == device.name),
                       key=lambda head: head.shape.x0)
        print(f"  {device.name}:", *(f"{head.net} {head.kind} {head.shape.x0}..{head.shape.x1}" for head in heads))

        # check heads against the placer's strips
        assert [head.net for head in heads] == list(device.regions)
        offsets = place.strip_offsets(spec, build.PITCH)
        assert [(head.shape.x0 + head.shape.x1) // 2 - device.x for head in heads] == offsets
        assert offsets == [330, place.block_length(spec, build.PITCH) - 330]
        for terminal in heads:
            box = terminal.shape
            if terminal.net == "VSS":
                assert terminal.kind == "rail" and box.y0 < template.VSS_RAIL[1]
            elif terminal.net == "VDD":
                assert terminal.kind == "rail" and box.y1 > template.VDD_RAIL[0]
            else:
                assert terminal.kind == "sd"
                assert template.VSS_RAIL[1] < box.y0 and box.y1 < template.VDD_RAIL[0]

        # find the body in its row
        bodies = [box for box in drawing.shapes if box.layer == "PolyRes.drawing"
                  and device.x < box.x0 and box.x1 < device.x + place.block_length(spec, build.PITCH)
                  and (box.y1 < template.NWELL[0]) == (device.row == "n")]
        assert len(bodies) == 1
        assert (bodies[0].y0 + bodies[0].y1) // 2 == draw.RESISTOR_CENTRE[device.row]
        assert bodies[0].x1 - bodies[0].x0 == spec.length and bodies[0].y1 - bodies[0].y0 == spec.finger_w


def test_crossing_strips_keep_metal1_space(crossing):
    print("strips to the far rail keep the Metal1 space to the other row and the gate pads")
    _, placement, drawing = crossing
    crossing_strips = [terminal for terminal in drawing.terminals
                       if terminal.kind == "rail" and terminal.shape.y0 < 1500 and terminal.shape.y1 > 3500]
    print(f"  {len(crossing_strips)} strips cross the row")
    assert len(crossing_strips) == 2

    # check every pair of nets
    clashes = metal1_clashes(drawing)
    for first, second in clashes:
        print(f"  too close: {first} {second}")
    assert not clashes


def test_short_gate_contact_off_far_rail(crossing):
    print("a short NMOS gate from VDD takes its contact over its other end")
    specs, placement, drawing = crossing
    device = next(device for device in placement.devices if device.name == "XMN")
    contact = gate_contact(drawing, specs[0], device)
    strip = next(terminal.shape for terminal in drawing.terminals if terminal.device == "XMN" and terminal.net == "X")
    print(f"  regions {device.regions}, contact {contact.x0}..{contact.x1}, X strip {strip.x0}..{strip.x1}")
    assert (contact.x0, contact.x1) == (strip.x0, strip.x1)


@pytest.mark.parametrize("width, length, good", [
    (500, 500, True),
    (500, 495, False),
    (495, 500, False),
    (505, 500, False),
    (510, 505, True),
])
def test_resistor_size_limits(width, length, good):
    print(f"drawing an rppd of w {width} l {length} nm")
    specs = [place.DeviceSpec("XR1", "n", 1, width, length, "A", "B", "", kind="rppd")]
    placement = place.place("mcml_rppd", specs, [], build.PITCH)

    # draw the body or refuse it
    if good:
        drawing = draw.draw_devices(placement, specs, build.PITCH)
        bodies = [box for box in drawing.shapes if box.layer == "PolyRes.drawing"]
        assert [(box.x1 - box.x0, box.y1 - box.y0) for box in bodies] == [(length, width)]
        return
    with pytest.raises(draw.DrawError) as caught:
        draw.draw_devices(placement, specs, build.PITCH)
    print(f"  raised: {caught.value}")
    assert "XR1" in str(caught.value)
