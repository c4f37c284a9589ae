"""Grid router tests"""

import math
import time

import klayout.db as db
import pytest

from fabcml import draw, route
from fabcml.template import Box

SPACE = {"Metal1.drawing": 180, "Metal2.drawing": 210}
VIA_SPACE = 220
ROWS = (1000, 1600, 2200)


def strip(net, x, y0, y1):
    return draw.Terminal(net, Box("Metal1.drawing", x - 80, y0, x + 80, y1, net), "sd")


def distance(first, second):
    dx = max(0, max(first.x0, second.x0) - min(first.x1, second.x1))
    dy = max(0, max(first.y0, second.y0) - min(first.y1, second.y1))
    return math.hypot(dx, dy)


def run(terminals, columns, rows=ROWS, extra=(), **options):
    """Route the terminals with their own strips and extra as fixed metal."""
    drawing = draw.Drawing("probe", 4000, terminals=list(terminals))
    fixed = [terminal.shape for terminal in terminals] + list(extra)
    options.setdefault("det_limit", 2.0)
    started = time.time()
    result = route.route(drawing, fixed, columns, rows, **options)
    print(f"  {result.status}: {len(result.shapes)} shapes, {result.wire_nm} nm, {result.vias} vias, "
          f"{time.time() - started:.2f} s")
    return result, fixed


def spacing_errors(shapes):
    """Pairs of shapes that break the Metal space between nets or the Via1 space."""
    errors = []
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.layer != second.layer or first == second:
                continue
            gap = distance(first, second)
            if first.layer == "Via1.drawing" and gap < VIA_SPACE:
                errors.append((first, second, gap))
            elif first.layer in SPACE and first.net != second.net and gap < SPACE[first.layer]:
                errors.append((first, second, gap))
    return errors


def merged_metal1(shapes, net):
    region = db.Region()
    for box in shapes:
        if box.layer == "Metal1.drawing" and box.net == net:
            region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    region.merge()
    return region


def gap_count(region, space=180):
    return region.space_check(space).count() + region.notch_check(space).count() + \
        region.isolated_check(space).count()


def mirror(box, axis2):
    return (box.layer, axis2 - box.x1, box.y0, axis2 - box.x0, box.y1)


def crossing_case():
    """Net A must cross the tall strips of net B, which forces a Metal2 hop."""
    terminals = [strip("A", 500, 800, 1400), strip("A", 2500, 800, 1400),
                 strip("B", 1000, 800, 2400), strip("B", 2000, 800, 2400)]
    return terminals, [500, 1000, 1500, 2000, 2500]


def test_join_two_strips():
    print("join two strips of one net")
    terminals = [strip("X", 500, 800, 1400), strip("X", 1500, 800, 1400)]
    result, _ = run(terminals, [500, 1000, 1500])
    assert result.status in ("OPTIMAL", "FEASIBLE")
    assert result.shapes
    assert {box.net for box in result.shapes} == {"X"}
    for terminal in terminals:
        assert any(box.layer == "Metal1.drawing" and distance(box, terminal.shape) == 0 for box in result.shapes)
    assert gap_count(merged_metal1(result.shapes + [t.shape for t in terminals], "X")) == 0
    assert merged_metal1(result.shapes + [t.shape for t in terminals], "X").count() == 1


def test_walled_terminal():
    print("terminal walled in by another net")
    terminals = [strip("A", 1000, 800, 1400), strip("A", 2500, 800, 1400)]
    wall = [
        Box("Metal1.drawing", 560, 400, 720, 1800, "B"),
        Box("Metal1.drawing", 1280, 400, 1440, 1800, "B"),
        Box("Metal1.drawing", 560, 400, 1440, 560, "B"),
        Box("Metal1.drawing", 560, 1640, 1440, 1800, "B"),
        Box("Metal2.drawing", 560, 400, 1440, 1800, "B"),
    ]
    # route once without the wall
    open_field, _ = run(terminals, [1000, 1500, 2000, 2500])
    assert open_field.shapes

    with pytest.raises(route.RoutingError) as caught:
        run(terminals, [1000, 1500, 2000, 2500], extra=wall)
    print(f"  {caught.value}")
    assert caught.value.status == "INFEASIBLE"
    assert "group A: status INFEASIBLE" in str(caught.value)


def test_spacing_between_nets():
    print("two nets side by side keep their spacing")
    terminals, columns = crossing_case()
    result, fixed = run(terminals, columns)
    assert {box.net for box in result.shapes} == {"A", "B"}
    assert result.vias >= 2
    errors = spacing_errors(fixed + result.shapes)
    for error in errors:
        print(f"  too close: {error}")
    assert not errors
    for net in ("A", "B"):
        region = merged_metal1(fixed + result.shapes, net)
        print(f"  {net}: {region.count()} Metal1 polygons")

    # check the helper itself on a known short and a known near pair
    near = [Box("Metal1.drawing", 0, 0, 160, 500, "A"), Box("Metal1.drawing", 330, 0, 490, 500, "B")]
    cuts = [Box("Via1.drawing", 0, 0, 190, 190, "A"), Box("Via1.drawing", 400, 0, 590, 190, "A")]
    assert len(spacing_errors(near)) == 1
    assert len(spacing_errors(cuts)) == 1


def test_mirror_pair():
    print("mirror nets come back as mirror images")
    axis2 = 4000
    terminals = [strip("P", 500, 800, 1400), strip("P", 1500, 800, 1400),
                 strip("N", 3500, 800, 1400), strip("N", 2500, 800, 1400)]
    # block P's straight path only, so that both nets take the detour
    block = [Box("Metal1.drawing", 920, 600, 1080, 2000, "Z")]
    columns = [500, 1000, 1500, 2000, 2500, 3000, 3500]
    result, fixed = run(terminals, columns, extra=block, mirror_nets=[("P", "N")], axis2=axis2)
    positive = {mirror(box, axis2) for box in result.shapes if box.net == "P"}
    negative = {(box.layer, box.x0, box.y0, box.x1, box.y1) for box in result.shapes if box.net == "N"}
    print(f"  P {len(positive)} shapes, N {len(negative)} shapes")
    assert positive
    assert positive == negative
    assert result.vias >= 4
    assert not spacing_errors(fixed + result.shapes)


def test_same_call_same_shapes():
    print("same call twice")
    terminals, columns = crossing_case()
    first, _ = run(terminals, columns, seed=3)
    second, _ = run(terminals, columns, seed=3)
    assert first.shapes == second.shapes
    assert (first.status, first.wire_nm, first.vias) == (second.status, second.wire_nm, second.vias)


def test_terminal_off_grid():
    print("terminal that meets no grid node")
    terminals = [strip("A", 500, 800, 1400), strip("A", 700, 800, 1400)]
    grid = route._Grid([500, 1000], list(ROWS))
    group = {"A": terminals}
    with pytest.raises(route.RoutingError) as caught:
        route._solve("probe", grid, group, [t.shape for t in terminals], {"A"}, (), None, 1.0, 1)
    print(f"  solve: {caught.value}")
    assert caught.value.status == "MODEL_INVALID"

    # route stops at once on a bad input
    with pytest.raises(route.RoutingError) as caught:
        run(terminals, [500, 1000])
    print(f"  route: {caught.value}")
    assert caught.value.status == "MODEL_INVALID"
    assert "meets no grid node" in str(caught.value)


def test_solve_one_net():
    print("solve one net directly")
    terminals = [strip("X", 500, 800, 1400), strip("X", 1500, 800, 1400)]
    grid = route._Grid([500, 1000, 1500], list(ROWS))
    _, _, part = route._solve("probe", grid, {"X": terminals}, [t.shape for t in terminals], {"X"}, (), None, 1.0, 1)
    print(f"  {part.status}: {part.wire_nm} nm, {part.vias} vias")
    assert part.status == "OPTIMAL"
    assert part.wire_nm == 1000
    assert part.vias == 0


def test_same_net_notch():
    print("route beside a strip of its own net")
    # A straight run up column 800 would pass 140 nm beside the strip at 500
    terminals = [strip("A", 500, 800, 1400), strip("A", 800, 1900, 2300), strip("A", 800, 200, 500)]
    columns = [200, 500, 800, 1100, 1400]
    result, fixed = run(terminals, columns, rows=(300, 1000, 1600, 2100))
    region = merged_metal1(fixed + result.shapes, "A")
    print(f"  {region.count()} Metal1 polygons, {gap_count(region)} gaps below 180 nm, {result.vias} vias")
    assert gap_count(region) == 0
    assert region.count() <= result.vias

    # check the measure on the straight run, which leaves the gap open
    straight = [Box("Metal1.drawing", 720, 220, 880, 2180, "A"), Box("Metal1.drawing", 420, 920, 880, 1080, "A")]
    assert gap_count(merged_metal1(fixed + straight, "A")) > 0


def metal2_near(shapes, x, y):
    """Metal2 shapes within the Metal2 space of a Via1 pad at x, y."""
    pad = Box("Metal2.drawing", x - 145, y - 145, x + 145, y + 145)
    return [box for box in shapes if box.layer == "Metal2.drawing" and distance(box, pad) < 210]


def test_pin_access_pad():
    print("a pin gets a pad on a Metal2 track with no Metal2 near it")
    pin = draw.Terminal("P", Box("Metal1.drawing", 620, 1400, 880, 1810, "P"), "gate")
    other = [strip("B", 300, 800, 2400), strip("B", 1700, 800, 2400)]
    columns = [300, 480, 750, 960, 1440, 1700]
    result, fixed = run([pin] + other, columns, rows=(1000, 1480, 1730, 2200), pins=["P"], track_pitch=480)
    x, y = result.access["P"]
    print(f"  access at ({x}, {y})")
    assert x % 480 == 0
    assert any(box.layer == "Metal1.drawing" and box.net == "P" and box.x0 <= x - 145 and box.x1 >= x + 145
               and box.y0 <= y - 145 and box.y1 >= y + 145 for box in result.shapes)
    assert not metal2_near(fixed + result.shapes, x, y)
    assert not spacing_errors(fixed + result.shapes)


def test_sealed_pin():
    print("a pin whose every track lies under Metal2 fails")
    pin = draw.Terminal("P", Box("Metal1.drawing", 620, 1400, 880, 1810, "P"), "gate")
    lid = Box("Metal2.drawing", 0, 900, 2000, 2300, "B")
    with pytest.raises(route.RoutingError) as caught:
        run([pin], [300, 480, 750, 960, 1440], rows=(1000, 1480, 1730, 2200), extra=[lid], pins=["P"],
            track_pitch=480)
    print(f"  {caught.value}")
    assert caught.value.status == "INFEASIBLE"
    assert "P" in str(caught.value)


def test_timeout_fails():
    print("a group that stops at its deterministic limit fails")
    terminals, columns = crossing_case()
    with pytest.raises(route.RoutingError) as caught:
        run(terminals, columns, det_limit=1e-9)
    print(f"  {caught.value}")
    assert caught.value.status in ("UNKNOWN", "FEASIBLE")
    assert "group" in str(caught.value) and caught.value.status in str(caught.value)
