"""Grid router tests"""

import math
import time

import klayout.db as db
import pytest

from fabcml import draw, route, template
from fabcml.template import Box

SPACE = {"Metal1.drawing": 180, "Metal2.drawing": 210, "Metal3.drawing": 210}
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
    """Pairs of shapes that break the Metal space between nets or the via space."""
    errors = []
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.layer != second.layer or first == second:
                continue
            gap = distance(first, second)
            if first.layer in ("Via1.drawing", "Via2.drawing") and gap < VIA_SPACE:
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


def walled_case():
    """Net A must pass a wall of net Z on Metal1 and Metal2."""
    terminals = [strip("A", 500, 800, 1400), strip("A", 2500, 800, 1400)]
    wall = [Box("Metal1.drawing", 1420, 0, 1580, 3000, "Z"), Box("Metal2.drawing", 860, 0, 2140, 3000, "Z")]
    return terminals, [500, 1000, 1500, 2000, 2500], wall


def via_points(shapes, layer):
    return {((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2) for box in shapes if box.layer == layer}


def test_metal3_passes_wall():
    print("a wall on Metal1 and Metal2 needs Metal3")
    terminals, columns, wall = walled_case()
    with pytest.raises(route.RoutingError) as caught:
        run(terminals, columns, extra=wall)
    print(f"  Metal2 on top: {caught.value}")
    assert caught.value.status == "INFEASIBLE"


    # route over the wall on Metal3
    result, fixed = run(terminals, columns, extra=wall, top_layer="Metal3")
    layers = {box.layer for box in result.shapes}
    print(f"  Metal3 on top: {sorted(layers)}")
    assert {"Metal3.drawing", "Via2.drawing"} <= layers
    assert result.vias == 4
    assert not via_points(result.shapes, "Via1.drawing") & via_points(result.shapes, "Via2.drawing")
    assert not spacing_errors(fixed + result.shapes)

    # route again without the wall
    open_field, _ = run(terminals, columns, top_layer="Metal3")
    assert {box.layer for box in open_field.shapes} == {"Metal1.drawing"}


@pytest.mark.parametrize("top", ["Metal9", "Metal1", "metal3", ""])
def test_unknown_top_layer_fails(top):
    print(f"route with top layer {top!r}")
    terminals = [strip("X", 500, 800, 1400), strip("X", 1500, 800, 1400)]
    with pytest.raises(route.RoutingError) as caught:
        run(terminals, [500, 1000, 1500], top_layer=top)
    print(f"  {caught.value}")
    assert caught.value.status == "MODEL_INVALID"
    assert "top layer" in str(caught.value)


def test_stacked_vias_refused():
    print("the only route over the wall stacks Via2 on Via1")
    terminals, columns, wall = walled_case()

    # One row leaves no Metal2 hop between a Via1 and a Via2; their pads keep the space to the wall
    with pytest.raises(route.RoutingError) as caught:
        run(terminals, columns, rows=(1000,), extra=wall, top_layer="Metal3")
    print(f"  one row: {caught.value}")
    assert caught.value.status == "INFEASIBLE"

    # check the rule's reach
    grid = route._Grid(columns, [1000, 1600], layers=route.LAYERS)
    vias = {element.a: position for position, element in enumerate(grid.elements) if element.kind == "via"}
    pairs = {tuple(sorted(pair)) for pair in grid.via_pairs}
    stacked = tuple(sorted((vias["Metal1", 0, 0], vias["Metal2", 0, 0])))
    beside = tuple(sorted((vias["Metal1", 0, 0], vias["Metal2", 1, 0])))
    above = tuple(sorted((vias["Metal1", 0, 0], vias["Metal2", 0, 1])))
    print(f"  {len(pairs)} via pairs; stacked {stacked in pairs}, beside {beside in pairs}, above {above in pairs}")
    assert stacked in pairs
    assert len(pairs) == 2 * len(columns)
    assert beside not in pairs and above not in pairs


@pytest.mark.parametrize("rounds", [1, 2])
def test_negotiation_rounds_limit(rounds):
    print(f"two crossing nets with {rounds} negotiation rounds")
    # Both seeds take the crossing on Metal1 in round 1; round 2 sends one over Metal2, and after one
    # round the net routed second is seeded again around the first
    terminals = [strip("A", 500, 800, 1400), strip("A", 1500, 800, 1400),
                 strip("B", 1000, 200, 700), strip("B", 1000, 1900, 2400)]
    columns, rows = [500, 1000, 1500], (450, 1000, 1600, 2200)
    lines = []
    result, fixed = run(terminals, columns, rows=rows, rounds=rounds, log=lines.append)
    reseeded = [line for line in lines if line.endswith("seeded again around routed metal")]
    print(f"  {len(reseeded)} groups seeded again")
    assert {box.net for box in result.shapes} == {"A", "B"}
    assert not spacing_errors(fixed + result.shapes)
    assert len(reseeded) == (1 if rounds == 1 else 0)


@pytest.mark.parametrize("cap", [1, route.RIP_UPS])
def test_repair_that_finds_no_route_fails(monkeypatch, cap):
    print(f"two crossing nets with Metal1 alone, one round, at most {cap} rip-ups")
    terminals = [strip("A", 500, 800, 1400), strip("A", 1500, 800, 1400),
                 strip("B", 1000, 200, 700), strip("B", 1000, 1900, 2400)]
    columns, rows = [500, 1000, 1500], (450, 1000, 1600, 2200)
    monkeypatch.setattr(route, "RIP_UPS", cap)
    # cover the area with Metal2 of another net, which leaves Metal1 alone to cross on
    wall = [Box("Metal2.drawing", 0, 0, 4000, 2600, "W")]
    lines = []
    with pytest.raises(route.RoutingError) as caught:
        run(terminals, columns, rows=rows, rounds=1, extra=wall, log=lines.append)
    lifts = [line for line in lines if f"of {cap} lifts" in line]
    print(f"  {caught.value}; {len(lifts)} rip-ups logged")
    assert caught.value.status == "INFEASIBLE"

    # The two nets lift each other, which the second lift of A shows, unless the cap comes first
    if cap == 1:
        assert f"no route after 1 rip-ups" in str(caught.value) and len(lifts) == 1
    else:
        assert "rip-up 3 comes back to the routing of rip-up 1" in str(caught.value) and len(lifts) == 2


@pytest.mark.parametrize("rounds", [0, -1, 1.5, True])
def test_bad_rounds_fail(rounds):
    print(f"route with {rounds!r} negotiation rounds")
    terminals, columns = crossing_case()
    with pytest.raises(route.RoutingError) as caught:
        run(terminals, columns, rounds=rounds)
    assert caught.value.status == "MODEL_INVALID"


def strap(net="VRFN", width=4500):
    y0, y1 = template.VRFN_STRAP
    return draw.Terminal(net, Box("Metal2.drawing", 0, y0, width, y1, net), "strap")


def test_strap_clusters():
    print("strap net terminals split by their gap in x")
    assert route._base("VRFN#3") == "VRFN" and route._base("VRFN") == "VRFN"

    # Split at a gap over STRAP_CLUSTER
    for gap, names in ((2000, ["VRFN"]), (2005, ["VRFN#1", "VRFN#2"])):
        near, far = strip("VRFN", 500, 800, 1400), strip("VRFN", 660 + gap, 800, 1400)
        split = route._split_straps({"VRFN": [near, strap(), far]}, ("VDD", "VSS"), ())
        print(f"  {gap} nm apart: {sorted(split)}")
        assert sorted(split) == names
        for name, group in split.items():
            assert [t.kind for t in group].count("strap") == 1
            assert {t.net for t in group} == {name}
            assert {t.shape.net for t in group} == {"VRFN"}
    assert [t.shape for t in split["VRFN#1"]] == [near.shape, strap().shape]
    assert [t.shape for t in split["VRFN#2"]] == [far.shape, strap().shape]

    # Keep pins, supplies, a lone terminal and a net without a strap whole
    apart = [strip("VRFN", 500, 800, 1400), strap(), strip("VRFN", 3500, 800, 1400)]
    lone = [strip("VRFN", 500, 800, 1400), strap()]
    loose = [strip("X", 500, 800, 1400), strip("X", 3500, 800, 1400)]
    rails = [strip("VSS", 500, 800, 1400), strap("VSS"), strip("VSS", 3500, 800, 1400)]
    assert route._split_straps({"VRFN": apart}, ("VDD", "VSS"), ["VRFN"]) == {"VRFN": apart}
    assert route._split_straps({"VRFN": apart}, ("VDD", "VSS", "VRFN"), ()) == {"VRFN": apart}
    assert route._split_straps({"VSS": rails}, ("VDD", "VSS"), ()) == {"VSS": rails}
    assert route._split_straps({"VRFN": lone}, ("VDD", "VSS"), ()) == {"VRFN": lone}
    assert route._split_straps({"X": loose}, ("VDD", "VSS"), ()) == {"X": loose}


def test_strap_clusters_routed():
    print("two clusters of a strap net reach the strap on their own")
    terminals = [strip("VRFN", 500, 800, 1400), strip("VRFN", 1000, 800, 1400), strap(),
                 strip("VRFN", 3500, 800, 1400), strip("VRFN", 4000, 800, 1400)]
    result, fixed = run(terminals, [500, 1000, 1500, 2000, 2500, 3000, 3500, 4000], rows=(560, 1000, 1600))
    groups = [solve.group for solve in result.solves]
    vias = sorted(via_points(result.shapes, "Via1.drawing"))
    print(f"  groups {groups}, Via1 at {vias}")
    assert groups == [("VRFN#1",), ("VRFN#2",)]
    assert {box.net for box in result.shapes} == {"VRFN"}
    assert not spacing_errors(fixed + result.shapes)

    # Join each cluster to the strap, not to the other cluster
    assert any(x < 1500 for x, _ in vias) and any(x > 3000 for x, _ in vias)
    assert not any(box.x0 < 1500 and box.x1 > 3000 for box in result.shapes)
    region = merged_metal1(fixed + result.shapes, "VRFN")
    cuts, metal2 = db.Region(), db.Region()
    for box in fixed + result.shapes:
        if box.layer in ("Via1.drawing", "Metal2.drawing"):
            (cuts if box.layer == "Via1.drawing" else metal2).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    metal2.merge()
    bar = strap().shape
    joined = metal2.interacting(db.Region(db.Box(bar.x0, bar.y0, bar.x1, bar.y1)))
    for cluster in ((500, 1000), (3500, 4000)):
        points = db.Region()
        for x in cluster:
            points.insert(db.Box(x - 10, 990, x + 10, 1010))
        pieces = region.interacting(points)
        print(f"  cluster {cluster}: {pieces.count()} Metal1 piece, {cuts.interacting(pieces).count()} Via1 on it")
        assert pieces.count() == 1
        assert cuts.interacting(pieces).inside(joined).count() == 1


def test_via1_via2_pairs():
    print("a Via1 and a Via2 keep the via space")
    # Cuts 215 nm apart at columns 500 and 905, 225 nm apart at 905 and 1320
    grid = route._Grid([500, 905, 1320], [1000, 1415], layers=route.LAYERS)
    vias = {element.a: position for position, element in enumerate(grid.elements) if element.kind == "via"}
    pairs = {tuple(sorted(pair)) for pair in grid.via_pairs}

    def paired(first, second):
        one, other = grid.elements[vias[first]], grid.elements[vias[second]]
        dx, dy = route._gap(one.shapes[0], other.shapes[0])
        result = tuple(sorted((vias[first], vias[second]))) in pairs
        print(f"  {one.shapes[0].layer} {first[1:]} and {other.shapes[0].layer} {second[1:]}: "
              f"{dx} x {dy} nm apart, pair {result}")
        return result
    assert paired(("Metal1", 0, 0), ("Metal2", 1, 0))
    assert paired(("Metal2", 0, 0), ("Metal1", 1, 0))
    assert not paired(("Metal1", 1, 0), ("Metal2", 2, 0))
    assert not paired(("Metal2", 1, 0), ("Metal1", 2, 0))

    # Keep a diagonal pair 225 nm apart in y
    assert not paired(("Metal1", 0, 0), ("Metal2", 1, 1))

    # check the routed wall case
    terminals, columns, wall = walled_case()
    result, _ = run(terminals, columns, extra=wall, top_layer="Metal3")
    for x1, y1 in via_points(result.shapes, "Via1.drawing"):
        for x2, y2 in via_points(result.shapes, "Via2.drawing"):
            assert abs(x1 - x2) - route.VIA >= VIA_SPACE or abs(y1 - y2) - route.VIA >= VIA_SPACE


def test_metal3_rows():
    print("Metal3 and Via2 stay inside METAL3_ROWS")
    rows = [690, 700, 1600, 3080, 3090]
    grid = route._Grid([500, 1000], rows, layers=route.LAYERS)
    metal3 = [element for element in grid.elements if element.a[0] == "Metal3" or element.b[0] == "Metal3"]
    used = {grid.rows[node[2]] for element in metal3 for node in (element.a, element.b)}
    runs = {grid.rows[element.a[2]] for element in metal3 if element.kind == "edge" and element.a[2] == element.b[2]}
    cuts = {grid.rows[element.a[2]] for element in metal3 if element.kind == "via"}
    print(f"  Metal3 rows {sorted(used)}, runs on {sorted(runs)}, Via2 on {sorted(cuts)}")
    assert route.METAL3_ROWS == (700, 3080)
    assert used == {700, 1600, 3080}
    assert runs == cuts == {700, 1600, 3080}
    half = route.VIA_PAD // 2
    assert all(shape.y0 >= 700 - half and shape.y1 <= 3080 + half for element in metal3 for shape in element.shapes
               if shape.layer in ("Metal3.drawing", "Via2.drawing"))

    # Keep Metal1 and Metal2 on every row
    below = {grid.rows[element.a[2]] for element in grid.elements if element.kind == "via" and element.a[0] == "Metal1"}
    assert below == set(rows)


def test_pad_keepout_above_metal2():
    print("an access pad keeps Via2 and Metal3 away")
    grid = route._Grid([480, 960], [1000], 480, layers=route.LAYERS)
    pad = grid.pads[("Metal1", 0, 0)]
    keepout = {shape.layer: shape for shape in grid.elements[pad].keepout}
    print(f"  keepout {sorted(keepout)}")
    assert sorted(keepout) == ["Metal2.drawing", "Metal3.drawing", "Via1.drawing", "Via2.drawing"]
    for layer, size in (("Via1", route.VIA), ("Via2", route.VIA), ("Metal2", route.VIA_PAD), ("Metal3", route.VIA_PAD)):
        assert keepout[f"{layer}.drawing"] == route._square(f"{layer}.drawing", 480, 1000, size, route.KEEPOUT)

    # Exclude the Via2 on the pad
    via2 = next(position for position, element in enumerate(grid.elements)
                if element.kind == "via" and element.a == ("Metal2", 0, 0))
    assert (pad, via2) in grid.keepouts

    # Seal every track under Metal3
    pin = draw.Terminal("P", Box("Metal1.drawing", 620, 1400, 880, 1810, "P"), "gate")
    lid = Box("Metal3.drawing", 0, 900, 2000, 2300, "B")
    options = dict(rows=(1000, 1480, 1730, 2200), pins=["P"], track_pitch=480)
    open_field, _ = run([pin], [300, 480, 750, 960, 1440], **options)
    assert open_field.access["P"]
    with pytest.raises(route.RoutingError) as caught:
        run([pin], [300, 480, 750, 960, 1440], extra=[lid], **options)
    print(f"  under Metal3: {caught.value}")
    assert caught.value.status == "INFEASIBLE"


def ripup_case():
    """Net A, routed first, takes the only way of net B across row 1000; Metal2 is another net's."""
    terminals = [strip("A", 500, 800, 1200), strip("A", 2500, 800, 1200),
                 strip("B", 1500, 200, 600), strip("B", 1500, 1500, 1700)]
    lid = [Box("Metal2.drawing", 0, 0, 3000, 3000, "W")]
    return terminals, [500, 1000, 1500, 2000, 2500], (400, 1000, 1600, 2200), lid


@pytest.mark.parametrize("rounds", [1, route.NEGOTIATION_ROUNDS])
def test_rip_up(rounds):
    print(f"a net that cuts off a later net, {rounds} negotiation rounds")
    terminals, columns, rows, lid = ripup_case()
    lines = []
    result, fixed = run(terminals, columns, rows=rows, extra=lid, rounds=rounds, order=["A"], log=lines.append)
    repairs = [line for line in lines if "rip-up" in line or "seeded again" in line]
    for line in repairs:
        print(f"  {line}")
    assert [solve.group for solve in result.solves] == [("A",), ("B",)]
    assert not spacing_errors(fixed + result.shapes)
    for net in ("A", "B"):
        assert merged_metal1(fixed + result.shapes, net).count() == 1

    # Lift A once after one round, and converge without repairs
    if rounds == 1:
        assert any(line.endswith(f"B: no route beside routed metal; rip-up 1 of {route.RIP_UPS} lifts A")
                   for line in lines)
        assert any(line.endswith("A: seeded again around routed metal") for line in lines)
    else:
        assert any(line.endswith(" 0 contested elements") for line in lines)
        assert not repairs
    assert result.wire_nm == 5600


@pytest.mark.parametrize("refused, line", [
    (3, "B: routed in a corridor of 3 steps around its way clear of routed metal"),
    (5, "B: no routed group in its way, solved again in a corridor of 3 steps")])
def test_repair_widens_the_corridor(monkeypatch, refused, line):
    print(f"a group with nothing routed in its way whose first {refused} models find no route")
    terminals, columns, rows, lid = ripup_case()
    original = route._solve
    windows = []

    # Refuse B's first models, as models with no route in their windows would: one step around its seed,
    # three steps in stages and as one model, and for five also both around its way clear of routed metal
    def solve(cell, grid, terminals, obstacles, group, mirror_nets, mirrored, det_limit, seed, pins=(), window=None,
              dear=frozenset()):
        if group == ("B",):
            windows.append(len(window))
            if len(windows) <= refused:
                raise route.RoutingError(f"{cell}: group B: status INFEASIBLE", "INFEASIBLE")
        return original(cell, grid, terminals, obstacles, group, mirror_nets, mirrored, det_limit, seed, pins, window,
                        dear)
    monkeypatch.setattr(route, "_solve", solve)
    lines = []
    result, fixed = run(terminals, columns, rows=rows, extra=lid, order=["B"], log=lines.append)
    for text in lines:
        if "B:" in text:
            print(f"  {text}")
    print(f"  windows of B: {windows}")
    assert any(text.endswith(line) for text in lines)
    assert any(text.endswith("B: a stage ends INFEASIBLE, solved again as one model") for text in lines)
    assert len(windows) == refused + 1 and all(size > windows[0] for size in windows[1:])
    assert not spacing_errors(fixed + result.shapes)


def test_lifted_groups_come_back_in_their_order(monkeypatch):
    print("a group that lifts two routed groups gets them back in the order they were routed")
    terminals = [strip("A", 500, 800, 1400), strip("A", 1500, 800, 1400),
                 strip("C", 500, 1900, 2400), strip("C", 1500, 1900, 2400),
                 strip("B", 1000, 200, 700), strip("B", 1000, 2700, 3200)]
    columns, rows = [500, 1000, 1500], (450, 1000, 1600, 2200, 2950)
    wall = [Box("Metal2.drawing", 0, 0, 4000, 3400, "W")]
    lines = []
    with pytest.raises(route.RoutingError):
        run(terminals, columns, rows=rows, extra=wall, order=["A", "C", "B"], log=lines.append)
    lifts = [line for line in lines if "rip-up 1 of" in line]
    print(f"  {lifts}")
    assert lifts and lifts[0].endswith("B: no route beside routed metal; rip-up 1 of 20 lifts A, C")
    after = [line.split(": ")[1] for line in lines[lines.index(lifts[0]) + 1:] if line.count(": ") >= 2][:2]
    print(f"  next: {after}")
    assert after == ["B", "A"]


def test_staged_solve_joins_every_terminal():
    print("a staged solve joins four strips one at a time")
    terminals = [strip("X", x, 800, 1400) for x in (2500, 500, 1500, 3500)]
    grid = route._Grid([500, 1000, 1500, 2000, 2500, 3000, 3500], list(ROWS))
    fixed = [t.shape for t in terminals]
    lines = []
    shapes, _, part = route._solve_staged("probe", grid, {"X": terminals}, fixed, ("X",), 1.0, 1, (), None,
                                          frozenset(), lines.append)
    for line in lines:
        print(f"  {line}")
    _, _, whole = route._solve("probe", grid, {"X": terminals}, fixed, ("X",), (), None, 1.0, 1)
    print(f"  staged {part.wire_nm} nm in {len(lines)} stages, in one model {whole.wire_nm} nm")
    assert len(lines) == 3
    region = merged_metal1(fixed + shapes, "X")
    assert region.count() == 1 and gap_count(region) == 0
    assert part.wire_nm == whole.wire_nm == 3000


def test_staged_solve_joins_the_pad_last():
    print("a staged solve of a pin joins its access pad in the last stage")
    pin = draw.Terminal("P", Box("Metal1.drawing", 620, 1400, 880, 1810, "P"), "gate")
    terminals = [pin, strip("P", 1700, 1000, 2200), strip("P", 300, 1000, 2200)]
    columns = [300, 480, 750, 960, 1440, 1700]
    grid = route._Grid(columns, [1000, 1480, 1730, 2200], 480)
    fixed = [t.shape for t in terminals]
    lines = []
    shapes, access, _ = route._solve_staged("probe", grid, {"P": terminals}, fixed, ("P",), 1.0, 1, {"P"}, None,
                                            frozenset(), lines.append)
    for line in lines:
        print(f"  {line}")
    print(f"  access at {access['P']}")
    assert len(lines) == 2
    assert "and its pad" not in lines[0] and "joins 1 terminal and its pad, OPTIMAL" in lines[1]
    assert access["P"][0] % 480 == 0
    drawn = [box for box in shapes if box.net != route.KEEPOUT]
    assert not metal2_near(fixed + drawn, *access["P"])
    assert not spacing_errors(fixed + drawn)


@pytest.mark.parametrize("dear_row, used_row", [(1000, 1600), (1600, 1000)])
def test_dear_elements_are_left(dear_row, used_row):
    print(f"two equal ways on rows 1000 and 1600; the elements of row {dear_row} cost more")
    terminals = [strip("X", 500, 900, 1700), strip("X", 1500, 900, 1700)]
    grid = route._Grid([500, 1000, 1500], [1000, 1600])
    dear = frozenset(position for position, element in enumerate(grid.elements)
                     if element.kind == "edge" and element.a[2] == element.b[2] == [1000, 1600].index(dear_row))
    shapes, _, part = route._solve("probe", grid, {"X": terminals}, [t.shape for t in terminals], ("X",), (), None,
                                   1.0, 1, (), None, dear)
    rows = {(box.y0 + box.y1) // 2 for box in shapes if box.layer == "Metal1.drawing" and box.x1 - box.x0 > 400}
    print(f"  {part.wire_nm} nm on rows {sorted(rows)}")
    assert rows == {used_row}
    assert part.wire_nm == 1000


@pytest.mark.parametrize("c_end, lifted", [(2500, "A"), (3500, "A, C")])
def test_lift_as_few_groups_as_it_can(c_end, lifted):
    print(f"A spans the row, C ends at {c_end}: the stuck group B lifts {lifted}")
    terminals = [strip("A", 500, 800, 1200), strip("A", 3500, 800, 1200),
                 strip("C", 500, 1400, 1800), strip("C", c_end, 1400, 1800),
                 strip("B", 1500, 200, 600), strip("B", 1500, 2600, 3000)]
    columns, rows = [500, 1000, 1500, 2000, 2500, 3000, 3500], (400, 1000, 1600, 2200, 2800)
    lid = [Box("Metal2.drawing", 0, 0, 4000, 3400, "W")]
    lines = []
    with pytest.raises(route.RoutingError):
        run(terminals, columns, rows=rows, extra=lid, order=["A", "C", "B"], rounds=1, log=lines.append)
    lifts = [line for line in lines if "rip-up 1 of" in line]
    print(f"  {lifts}")
    assert lifts and lifts[0].endswith(f"B: no route beside routed metal; rip-up 1 of {route.RIP_UPS} lifts {lifted}")


@pytest.mark.parametrize("refused, first", [
    (3, "B: routed in a corridor of 3 steps around its way clear of routed metal"),
    (5, f"B: no route beside routed metal; rip-up 1 of {route.RIP_UPS} lifts A")])
def test_clear_seed_falls_back_to_plain_seed(monkeypatch, refused, first):
    print(f"a stuck group whose cheapest way keeps clear of routed metal, {refused} models refused")
    terminals = [strip("A", 500, 800, 1200), strip("A", 2500, 800, 1200),
                 strip("B", 1500, 200, 600), strip("B", 1500, 2600, 3000)]
    columns, rows = [500, 1000, 1500, 2000, 2500, 3000, 3500], (400, 1000, 1600, 2200, 2800)
    lid = [Box("Metal2.drawing", 0, 0, 4000, 3400, "W")]
    original = route._solve
    refusals = []

    # Refuse B's models beside A, and for five also both around its way clear of A
    def solve(cell, grid, terminals, obstacles, group, *arguments):
        if group == ("B",) and len(refusals) < refused:
            refusals.append(group)
            raise route.RoutingError(f"{cell}: group B: status INFEASIBLE", "INFEASIBLE")
        return original(cell, grid, terminals, obstacles, group, *arguments)
    monkeypatch.setattr(route, "_solve", solve)
    lines = []
    result, fixed = run(terminals, columns, rows=rows, extra=lid, order=["A", "B"], log=lines.append)
    repairs = [line for line in lines if "rip-up" in line or "no routed group" in line or "clear of routed" in line]
    print(f"  {repairs}")
    assert repairs[0].endswith(first)
    assert not spacing_errors(fixed + result.shapes)
