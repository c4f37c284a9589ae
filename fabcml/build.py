"""Cell build"""

import dataclasses
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import draw, lef, netlist, place, route, tech, template
from .template import Box

PITCH = place.Pitch(end=340, inner=380, gap=210, margin=200, site=template.SITE)
SUPPLIES = ("VDD", "VSS")
STRAPS = {"VRFN": template.VRFN_STRAP, "VRFP": template.VRFP_STRAP}

# Comb rows, nm: their pads stay on the strips and the Metal2 space from the straps
COMB_ROWS = (1015, 2750)

# Metal2 track pitch of the kit's tech LEF, from the cell origin, and how far a pin may reach for one
TRACK = 480
ACCESS_REACH = 960

# Routing rows, nm: straps, NMOS strips, gate pads, PMOS strips
ROWS = (560, 1015, 1150, 1320, 1480, 1730, 1970, 2210, 2450, 2700, 2750, 2900, 3050, 3220)


class BuildError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    width: int
    placement: place.Placement
    routing: route.Routing
    shapes: list
    ports: dict


def read_ports(verilog_path, subckt):
    """Port directions from the cell's Verilog, supplies added."""
    text = Path(verilog_path).read_text()
    directions = {}
    for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", text, re.M):
        for name in names.split(","):
            directions[name.strip()] = direction
    ports = {}
    for name in subckt.ports:
        if name in SUPPLIES:
            ports[name] = "inout"
        elif name in directions:
            ports[name] = directions[name]
        else:
            raise BuildError(f"{subckt.name}: port {name} has no direction in {verilog_path}")
    return ports


def device_specs(subckt):
    specs = []
    for device in subckt.devices:
        if device.m != 1:
            raise BuildError(f"{subckt.name}: {device.name} has m={device.m}; give fingers as ng")
        row = "n" if device.model.endswith("nmos") else "p"
        if device.gate in SUPPLIES:
            raise BuildError(f"{subckt.name}: {device.name} has its gate on {device.gate}, which the router "
                             "does not reach; tie it to a net that sits at that rail instead")
        width = round(device.w * 1e9)
        if width % device.ng:
            raise BuildError(f"{subckt.name}: {device.name} width {width} nm does not split into {device.ng} fingers")
        specs.append(place.DeviceSpec(device.name, row, device.ng, width // device.ng,
                                      round(device.l * 1e9), device.source, device.drain, device.gate))

    # Add the rppd resistors, in the substrate under the NMOS band or in the well of the PMOS band
    for element in subckt.elements:
        if (element.model or "").lower() != "rppd":
            raise BuildError(f"{subckt.name}: {element.name} is a {element.model}, which the generator cannot draw")
        if len(element.nodes) != 3 or element.nodes[2] not in SUPPLIES:
            raise BuildError(f"{subckt.name}: {element.name} must have two heads and its body on VSS or VDD")
        for key in ("w", "l"):
            if not isinstance(element.params.get(key), float):
                raise BuildError(f"{subckt.name}: {element.name} has no number for {key}")
        if set(element.params) - {"w", "l"}:
            raise BuildError(f"{subckt.name}: {element.name} may give only w and l")
        row = "n" if element.nodes[2] == "VSS" else "p"
        specs.append(place.DeviceSpec(element.name, row, 1, round(element.params["w"] * 1e9),
                                      round(element.params["l"] * 1e9), element.nodes[0], element.nodes[1], "",
                                      kind="rppd"))
    return specs


def mirror_nets(specs, pairs):
    by_name = {spec.name: spec for spec in specs}
    nets = []
    for first, second in pairs:
        a, b = by_name[first], by_name[second]
        for left, right in ((a.gate, b.gate), (a.drain, b.drain), (a.source, b.source)):
            if left != right and (left, right) not in nets and (right, left) not in nets:
                nets.append((left, right))
    return nets


def _dedupe(boxes):
    seen = set()
    unique = []
    for box in boxes:
        key = (box.layer, box.x0, box.y0, box.x1, box.y1, box.net)
        if key not in seen:
            seen.add(key)
            unique.append(box)
    return unique


def _comb(net, y, xs):
    """Via1 with Metal1 and Metal2 pads on each strip centre, and a Metal2 wire along them, last."""
    shapes = []
    for x in xs:
        half_cut = route.VIA // 2
        shapes.append(Box("Via1.drawing", x - half_cut, y - half_cut, x + half_cut, y + half_cut, net))
        for layer in ("Metal1.drawing", "Metal2.drawing"):
            shapes.append(Box(layer, x - route.VIA_PAD // 2, y - route.VIA_PAD // 2,
                              x + route.VIA_PAD // 2, y + route.VIA_PAD // 2, net))
    half = route.WIRE["Metal2"] // 2
    pad = route.VIA_PAD // 2
    shapes.append(Box("Metal2.drawing", xs[0] - pad, y - half, xs[-1] + pad, y + half, net))
    return shapes


def build_cell(cell, cells_dir="cells", technology=None, log=print):
    technology = technology or tech.load()
    folder = Path(cells_dir) / cell
    subckt = netlist.read_cell(folder / f"{cell}.spice", cell)
    ports = read_ports(folder / f"{cell}.v", subckt)
    hints_path = folder / "hints.toml"
    hints = tomllib.loads(hints_path.read_text()) if hints_path.exists() else {}
    pairs = [tuple(pair) for pair in hints.get("pairs", [])]
    specs = device_specs(subckt)

    # Place
    log(f"place {cell}: {len(specs)} devices, {len(pairs)} mirror pairs")
    # A crowded cell may ask for wider gaps between unshared blocks, which leaves room for vertical wires
    pitch = PITCH
    if "gap" in hints:
        if not isinstance(hints["gap"], int) or hints["gap"] < PITCH.gap or hints["gap"] % 10:
            raise BuildError(f"{cell}: the gap hint must be a whole multiple of 10 nm of at least {PITCH.gap} nm")
        pitch = dataclasses.replace(PITCH, gap=hints["gap"])
    placement = place.place(cell, specs, pairs, pitch, det_limit=hints.get("place_limit", 20.0),
                            order=hints.get("order"))
    log(f"place {cell}: {placement.status}, width {placement.width} nm, {placement.breaks} breaks, "
        f"{placement.wall_s:.2f} s wall, {placement.det_time:.2f} deterministic")

    # Draw devices and the row
    drawing = draw.draw_devices(placement, specs, pitch, pairs)
    width = placement.width
    row = template.row_shapes(width)
    for net, (y0, y1) in STRAPS.items():
        if net in subckt.ports:
            drawing.terminals.append(draw.Terminal(net, Box("Metal2.drawing", 0, y0, width, y1, net), "strap"))
    unique = {}
    for terminal in drawing.terminals:
        unique[(terminal.net, terminal.shape)] = terminal
    drawing.terminals = list(unique.values())
    fixed = _dedupe(row + [terminal.shape for terminal in drawing.terminals])

    # Route
    columns = {(t.shape.x0 + t.shape.x1) // 2 for t in drawing.terminals if t.kind == "sd" or t.kind == "rail"}
    pads = sorted((t.shape.x0, t.shape.x1) for t in drawing.terminals if t.kind == "gate")
    for x in sorted({x for x0, x1 in pads for x in ((x0 + x1) // 2, x0 + 145, x1 - 145)}):
        if all(abs(x - other) >= 150 for other in columns):
            columns.add(x)

    # Give a pad crowded by strip columns its own centre column
    for x0, x1 in pads:
        if not any(x0 + 80 <= x <= x1 - 80 for x in columns):
            columns.add((x0 + x1) // 2 // 5 * 5)
    columns = sorted(columns)
    columns += [(a + b) // 2 // 5 * 5 for a, b in zip(columns, columns[1:]) if b - a >= 680]

    # Offer each signal pin the Metal2 tracks within two sites of it
    pins = [name for name in ports if name not in SUPPLIES and name not in STRAPS]
    for terminal in drawing.terminals:
        if terminal.net in pins:
            first = max(1, (terminal.shape.x0 - ACCESS_REACH) // TRACK + 1)
            last = min(width // TRACK - 1, (terminal.shape.x1 + ACCESS_REACH) // TRACK)
            tracks = [k * TRACK for k in range(first, last + 1)]
            columns += tracks

            # Mirror them too, so that a mirror pair can reach its own tracks
            if placement.axis2 is not None:
                columns += [placement.axis2 - x for x in tracks if 0 < placement.axis2 - x < width]
    # Join the strips of a many-fingered net by a Metal2 comb, which the router then treats as one terminal
    combs = []
    for comb in hints.get("combs", []):
        net, y, devices = comb.get("net"), comb.get("y"), comb.get("devices")
        if set(comb) != {"net", "y", "devices"} or y not in COMB_ROWS or not isinstance(devices, list):
            raise BuildError(f"{cell}: a comb needs a net, a row of {COMB_ROWS} and a list of devices, not {comb}")
        strips = [t for t in drawing.terminals if t.net == net and t.kind == "sd" and t.device in devices
                  and t.shape.y0 <= y <= t.shape.y1]
        if len(strips) < 2:
            raise BuildError(f"{cell}: a comb needs two strips of {net} that cross y = {y} in {devices}")
        shapes = _comb(net, y, sorted((t.shape.x0 + t.shape.x1) // 2 for t in strips))
        wire = shapes[-1]
        space = route.SPACE["Metal2"]
        for other in combs:
            if other.y0 == wire.y0 and other.x0 - space < wire.x1 and wire.x0 < other.x1 + space:
                raise BuildError(f"{cell}: the combs of {other.net} and {net} meet on the row at y = {y}")
        combs.append(wire)
        drawing.terminals = [t for t in drawing.terminals if t not in strips]
        drawing.terminals.append(draw.Terminal(net, wire, "comb"))
        fixed = _dedupe(fixed + shapes)
    nets = mirror_nets(specs, pairs)
    routing = route.route(drawing, fixed, columns, ROWS, mirror_nets=nets, axis2=placement.axis2,
                          det_limit=hints.get("route_limit", 5.0), pins=pins, track_pitch=TRACK,
                          order=hints.get("route_order", []), top_layer=hints.get("top_layer", "Metal2"),
                          rounds=hints.get("route_rounds", route.NEGOTIATION_ROUNDS), log=log)
    log(f"route {cell}: {len(routing.solves)} groups, all {routing.status}, {routing.wire_nm} nm of wire, "
        f"{routing.vias} vias, {routing.wall_s:.2f} s wall, {routing.det_time:.2f} deterministic")
    for pin, (x, y) in sorted(routing.access.items()):
        log(f"route {cell}: access to {pin} at ({x}, {y})")

    shapes = _dedupe(drawing.shapes + fixed + routing.shapes)
    return Result(cell, width, placement, routing, shapes, ports)


def _label_point(boxes):
    box = max(boxes, key=lambda b: (b.width * b.height, -b.x0, -b.y0))
    return (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2


def write_gds(result, path, technology):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(result.cell)
    indexes = {}

    def index(name):
        if name not in indexes:
            layer, datatype = technology.layer(name)
            indexes[name] = layout.layer(layer, datatype)
        return indexes[name]

    for box in result.shapes:
        top.shapes(index(box.layer)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))

    # Label every port on Metal1, and the bias straps on Metal2 too
    for name in result.ports:
        metal1 = [b for b in result.shapes if b.net == name and b.layer == "Metal1.drawing"]
        if not metal1:
            raise BuildError(f"{result.cell}: port {name} has no Metal1 to label")
        x, y = _label_point(metal1)
        top.shapes(index("Metal1.text")).insert(db.Text(name, x, y))
        for box in metal1:
            top.shapes(index("Metal1.pin")).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        if name in STRAPS:
            y0, y1 = STRAPS[name]
            top.shapes(index("Metal2.text")).insert(db.Text(name, result.width // 2, (y0 + y1) // 2))
            top.shapes(index("Metal2.pin")).insert(db.Box(0, y0, result.width, y1))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def write_views(result, out, technology, log=print):
    out = Path(out)
    gds = out / "gds" / f"{result.cell}.gds"
    write_gds(result, gds, technology)
    metal = [b for b in result.shapes if b.layer in ("Metal1.drawing", "Metal2.drawing", "Metal3.drawing") and b.net]
    text = lef.write_lef(result.cell, result.width, result.ports, metal)
    lef_path = out / "lef" / f"{result.cell}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text)
    log(f"write {gds} and {lef_path}")
    return gds, lef_path
