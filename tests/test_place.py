"""Placer tests"""

import dataclasses

import pytest

from fabcml.place import CROSSING, DeviceSpec, Pitch, PlacementError, block_length, place, strip_offsets

PITCH = Pitch(end=340, inner=380, gap=210, margin=200, site=480)

BUF_DEVICES = [
    DeviceSpec("XMA", "n", 2, 1000, 130, "TAIL", "Y_N", "A"),
    DeviceSpec("XMAN", "n", 2, 1000, 130, "TAIL", "Y", "A_N"),
    DeviceSpec("XMT", "n", 2, 1000, 1300, "FOOT", "TAIL", "VRFN"),
    DeviceSpec("XMF", "n", 2, 1000, 130, "VSS", "FOOT", "SLEEP_N"),
    DeviceSpec("XMSN", "n", 1, 500, 130, "VSS", "SLEEP_N", "SLEEP"),
    DeviceSpec("XMLY", "p", 2, 600, 300, "VDD", "Y", "VRFP"),
    DeviceSpec("XMLYN", "p", 2, 600, 300, "VDD", "Y_N", "VRFP"),
    DeviceSpec("XMSP", "p", 1, 800, 130, "VDD", "SLEEP_N", "SLEEP"),
]
BUF_PAIRS = [("XMA", "XMAN"), ("XMLY", "XMLYN")]


def length_of(spec, pitch):
    return 2 * pitch.end + spec.fingers * spec.length + (spec.fingers - 1) * pitch.inner


def centres(spec, placed, pitch):
    """Return (net, x centre) for every region and gate of a placed device."""
    points = []
    left = placed.x
    for k, net in enumerate(placed.regions):
        width = pitch.end if k in (0, spec.fingers) else pitch.inner
        points.append((net, left + width / 2))
        left += width + spec.length
    for gate_x in placed.gates_x:
        points.append((spec.gate, gate_x + spec.length / 2))
    return points


def wire_spans(specs, placement, pitch):
    by_name = {spec.name: spec for spec in specs}
    found = {}
    for placed in placement.devices:
        for net, x in centres(by_name[placed.name], placed, pitch):
            if net not in ("VDD", "VSS"):
                found.setdefault(net, []).append(x)
    return {net: max(xs) - min(xs) for net, xs in found.items()}


def check_legal(specs, pairs, placement, pitch):
    """Rebuild every placement rule from the result and return the number of shares."""
    by_name = {spec.name: spec for spec in specs}
    assert sorted(d.name for d in placement.devices) == sorted(by_name)
    assert placement.status == "OPTIMAL"
    assert placement.width % pitch.site == 0
    assert list(placement.devices) == sorted(placement.devices, key=lambda d: (d.row, d.x))

    # check each device's own view
    right_end = 0
    for placed in placement.devices:
        spec = by_name[placed.name]
        assert placed.row == spec.row
        first, second = (spec.drain, spec.source) if placed.flipped else (spec.source, spec.drain)
        assert placed.regions == tuple(first if k % 2 == 0 else second for k in range(spec.fingers + 1))
        assert placed.gates_x == tuple(
            placed.x + pitch.end + k * (spec.length + pitch.inner) for k in range(spec.fingers)
        )
        assert placed.x >= pitch.margin
        right_end = max(right_end, placed.x + length_of(spec, pitch))
    assert placement.width == -(-(right_end + pitch.margin) // pitch.site) * pitch.site

    # check neighbours in each row
    shares = 0
    breaks = 0
    for row in ("n", "p"):
        members = [d for d in placement.devices if d.row == row]
        for left, right in zip(members, members[1:]):
            left_end = left.x + length_of(by_name[left.name], pitch)
            if right.x == left_end - (2 * pitch.end - pitch.inner):
                assert left.regions[-1] == right.regions[0]
                assert by_name[left.name].finger_w == by_name[right.name].finger_w
                shares += 1
            else:
                assert right.x >= left_end + pitch.gap, f"{left.name} and {right.name} are too close"
                breaks += 1
    assert breaks == placement.breaks

    # check mirror images about one axis
    placed_by_name = {d.name: d for d in placement.devices}
    for a, b in pairs:
        first, second = placed_by_name[a], placed_by_name[b]
        length = length_of(by_name[a], pitch)
        assert first.row == second.row
        assert first.x + second.x + length == placement.axis2
        assert roles(by_name[a], first) == roles(by_name[b], second)[::-1]
        assert first.flipped == (second.flipped if by_name[a].fingers % 2 == 0 else not second.flipped)
    return shares


def roles(spec, placed):
    """Return the source and drain pattern of a placed device, left to right."""
    first, second = ("d", "s") if placed.flipped else ("s", "d")
    return tuple(first if k % 2 == 0 else second for k in range(spec.fingers + 1))


def without_wall(placement):
    return dataclasses.replace(placement, wall_s=0.0)


def show(placement):
    print(f"  {placement.cell}: width {placement.width} axis2 {placement.axis2} breaks {placement.breaks}"
          f" status {placement.status} wall {placement.wall_s:.3f} s det {placement.det_time:.4f}")
    for d in placement.devices:
        side = "drain left" if d.flipped else "source left"
        print(f"    {d.row} {d.name:6} x {d.x:6} {side:11} {' '.join(d.regions)}")


def test_buf_places_optimal():
    print("placing mcml_buf_1")
    placement = place("mcml_buf_1", BUF_DEVICES, BUF_PAIRS, PITCH)
    show(placement)
    shares = check_legal(BUF_DEVICES, BUF_PAIRS, placement, PITCH)

    # XMSN and XMSP differ in width from every other device of their row, and XMF has
    # VSS at both ends, which only XMSN matches, so the rows need at least two and one
    # breaks. The n row then packs to 8450 nm plus the right margin, so 19 sites.
    assert placement.breaks == 3
    assert shares == 3
    assert placement.width == 19 * 480

    # check the shares the pairs make
    order = {row: [d.name for d in placement.devices if d.row == row] for row in ("n", "p")}
    for a, b in BUF_PAIRS:
        row = order["n" if a == "XMA" else "p"]
        assert abs(row.index(a) - row.index(b)) == 1, f"{a} and {b} are not neighbours"
    print("  pairs and shares hold")


def test_buf_repeats():
    print("placing mcml_buf_1 twice")
    first = place("mcml_buf_1", BUF_DEVICES, BUF_PAIRS, PITCH)
    second = place("mcml_buf_1", BUF_DEVICES, BUF_PAIRS, PITCH)
    assert without_wall(first) == without_wall(second)
    print(f"  identical, det {first.det_time:.4f}")


def test_buf_ignores_listing_order():
    print("placing mcml_buf_1 from a reversed listing")
    first = place("mcml_buf_1", BUF_DEVICES, BUF_PAIRS, PITCH)
    turned = place("mcml_buf_1", BUF_DEVICES[::-1], [(b, a) for a, b in BUF_PAIRS[::-1]], PITCH)
    assert without_wall(first) == without_wall(turned)
    print("  identical")


def test_tiny_deterministic_limit_fails():
    print("placing mcml_buf_1 with a deterministic limit of 1e-9")
    with pytest.raises(PlacementError) as caught:
        place("mcml_buf_1", BUF_DEVICES, BUF_PAIRS, PITCH, det_limit=1e-9)
    print(f"  raised: {caught.value}")
    assert "mcml_buf_1" in str(caught.value)
    assert caught.value.status not in (None, "OPTIMAL")
    assert caught.value.status in str(caught.value)


@pytest.mark.parametrize("cell, second, statuses", [
    ("mcml_split", DeviceSpec("XMB", "p", 1, 1000, 130, "TAIL", "Y", "A_N"), ("INFEASIBLE", "MODEL_INVALID")),
    ("mcml_pair", DeviceSpec("XMB", "n", 2, 1000, 130, "TAIL", "Y", "A_N"), ("INFEASIBLE",)),
])
def test_pair_that_cannot_mirror_fails(cell, second, statuses):
    print(f"placing a pair that cannot mirror: {second}")
    devices = [DeviceSpec("XMA", "n", 1, 1000, 130, "TAIL", "Y_N", "A"), second]
    with pytest.raises(PlacementError) as caught:
        place(cell, devices, [("XMA", "XMB")], PITCH)
    print(f"  raised: {caught.value}")
    assert cell in str(caught.value)
    assert caught.value.status in statuses
    assert caught.value.status in str(caught.value)


@pytest.mark.parametrize("other_w, feasible", [(1000, True), (1005, False)])
def test_pair_width_limit(other_w, feasible):
    print(f"placing a pair of widths 1000 and {other_w} nm")
    devices = [
        DeviceSpec("XMA", "n", 1, 1000, 130, "TAIL", "Y_N", "A"),
        DeviceSpec("XMB", "n", 1, other_w, 130, "TAIL", "Y", "A_N"),
    ]
    if feasible:
        placement = place("mcml_pair", devices, [("XMA", "XMB")], PITCH)
        show(placement)
        check_legal(devices, [("XMA", "XMB")], placement, PITCH)
        assert placement.devices[0].flipped != placement.devices[1].flipped
        return
    with pytest.raises(PlacementError) as caught:
        place("mcml_pair", devices, [("XMA", "XMB")], PITCH)
    print(f"  raised: {caught.value}")
    assert "mcml_pair" in str(caught.value)
    assert caught.value.status == "INFEASIBLE"


@pytest.mark.parametrize("other_w, other_source, shared", [
    (1000, "VSS", True),
    (1005, "VSS", False),
    (1000, "FOOT", False),
])
def test_share_limit(other_w, other_source, shared):
    print(f"placing two devices of widths 1000 and {other_w} nm, outer nets VSS and {other_source}")
    devices = [
        DeviceSpec("XM1", "n", 1, 1000, 130, "VSS", "P", "G1"),
        DeviceSpec("XM2", "n", 1, other_w, 130, other_source, "Q", "G2"),
    ]
    placement = place("mcml_share", devices, [], PITCH)
    show(placement)
    shares = check_legal(devices, [], placement, PITCH)
    left, right = placement.devices
    left_end = left.x + length_of(devices[0], PITCH)
    if shared:
        assert shares == 1 and placement.breaks == 0
        assert right.x == left_end - (2 * PITCH.end - PITCH.inner)
    else:
        assert shares == 0 and placement.breaks == 1
        assert right.x - left_end >= PITCH.gap
    assert placement.axis2 == placement.width


@pytest.mark.parametrize("length, width", [(80, 960), (90, 1440)])
def test_width_site_limit(length, width):
    print(f"placing one device of gate length {length} nm")
    pitch = dataclasses.replace(PITCH, margin=100)
    devices = [DeviceSpec("XM1", "n", 1, 1000, length, "A", "B", "G")]
    placement = place("mcml_one", devices, [], pitch)
    show(placement)
    check_legal(devices, [], placement, pitch)
    assert placement.width == width


@pytest.mark.parametrize("reverse", [False, True])
def test_wire_span_decides_flips(reverse):
    print(f"placing two devices that share net B, listing reversed: {reverse}")
    devices = [
        DeviceSpec("XM1", "n", 1, 1000, 130, "A", "B", "G1"),
        DeviceSpec("XM2", "n", 1, 800, 130, "C", "B", "G2"),
    ]
    if reverse:
        devices.reverse()
    placement = place("mcml_span", devices, [], PITCH)
    show(placement)
    check_legal(devices, [], placement, PITCH)

    # B ends facing B across the break, the least span of every order and flip
    spans = wire_spans(devices, placement, PITCH)
    print(f"  spans {spans}")
    assert spans["B"] == PITCH.end + PITCH.gap
    assert sum(spans.values()) == PITCH.end + PITCH.gap
    left, right = placement.devices
    assert left.regions[-1] == "B" and right.regions[0] == "B"


def test_wire_span_prefers_near_neighbour():
    print("placing a chain where only the middle position gives the least span")
    devices = [
        DeviceSpec("XM1", "n", 1, 1000, 130, "A", "B", "G"),
        DeviceSpec("XM2", "n", 1, 800, 130, "B", "C", "G"),
        DeviceSpec("XM3", "n", 1, 600, 130, "C", "D", "G"),
    ]
    for listing in (devices, devices[::-1]):
        placement = place("mcml_chain", listing, [], PITCH)
        show(placement)
        check_legal(listing, [], placement, PITCH)
        assert placement.devices[1].name == "XM2"


@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_pair_flips_opposite(fingers):
    print(f"placing a pair of {fingers} fingers")
    devices = [
        DeviceSpec("XMA", "n", fingers, 1000, 130, "TAIL", "Y_N", "A"),
        DeviceSpec("XMAN", "n", fingers, 1000, 130, "TAIL", "Y", "A_N"),
        DeviceSpec("XMT", "n", 1, 1000, 500, "VSS", "TAIL", "VRFN"),
    ]
    pairs = [("XMA", "XMAN")]
    placement = place("mcml_odd", devices, pairs, PITCH)
    show(placement)
    check_legal(devices, pairs, placement, PITCH)
    flips = {d.name: d.flipped for d in placement.devices}
    assert flips["XMA"] != flips["XMAN"]


GOOD = DeviceSpec("XM1", "n", 1, 1000, 130, "A", "B", "G")


@pytest.mark.parametrize("devices, pairs, pitch, label", [
    ([], [], PITCH, "no devices"),
    ([dataclasses.replace(GOOD, fingers=0)], [], PITCH, "zero fingers"),
    ([dataclasses.replace(GOOD, row="x")], [], PITCH, "unknown row"),
    ([dataclasses.replace(GOOD, gate="")], [], PITCH, "missing gate net"),
    ([dataclasses.replace(GOOD, length=-130)], [], PITCH, "negative length"),
    ([GOOD, GOOD], [], PITCH, "duplicate name"),
    ([GOOD], [("XM1", "XM9")], PITCH, "unknown pair member"),
    ([GOOD], [("XM1",)], PITCH, "pair of one"),
    ([GOOD, dataclasses.replace(GOOD, name="XM2"), dataclasses.replace(GOOD, name="XM3")],
     [("XM1", "XM2"), ("XM2", "XM3")], PITCH, "device in two pairs"),
    ([GOOD], [], dataclasses.replace(PITCH, site=0), "zero site"),
    ([GOOD], [], dataclasses.replace(PITCH, gap=210.5), "fractional gap"),
])
def test_garbled_input_fails(devices, pairs, pitch, label):
    print(f"placing garbled input: {label}")
    with pytest.raises(PlacementError) as caught:
        place("mcml_bad", devices, pairs, pitch)
    print(f"  raised: {caught.value}")
    assert "mcml_bad" in str(caught.value)


@pytest.mark.parametrize("limit", [0, -1.0, "20"])
def test_bad_limit_fails(limit):
    print(f"placing with deterministic limit {limit!r}")
    with pytest.raises(PlacementError):
        place("mcml_bad", [GOOD], [], PITCH, det_limit=limit)


def row_order(placement, row):
    return [device.name for device in placement.devices if device.row == row]


CHAIN = [
    DeviceSpec("XM1", "n", 1, 1000, 130, "A", "B", "G"),
    DeviceSpec("XM2", "n", 1, 800, 130, "B", "C", "G"),
    DeviceSpec("XM3", "n", 1, 600, 130, "C", "D", "G"),
    DeviceSpec("XMP", "p", 1, 600, 300, "VDD", "D", "G"),
]


@pytest.mark.parametrize("names", [["XM1", "XM3", "XM2"], ["XM2", "XM3", "XM1"]])
def test_order_is_followed(names):
    print(f"placing the chain in the order {names}")
    placement = place("mcml_order", CHAIN, [], PITCH, order={"n": names, "p": ["XMP"]})
    show(placement)
    check_legal(CHAIN, [], placement, PITCH)

    # check against the free placement
    assert row_order(place("mcml_order", CHAIN, [], PITCH), "n")[1] == "XM2"

    # The second order puts XM1, the anchor that breaks the mirror symmetry, last
    assert row_order(placement, "n") == names
    assert row_order(placement, "p") == ["XMP"]


@pytest.mark.parametrize("order, label", [
    ([["XM1", "XM2", "XM3"]], "list, not a dict"),
    ({"x": ["XM1"]}, "unknown row"),
    ({"n": "XM1 XM2 XM3"}, "names as one string"),
    ({"n": ["XM1", "XM2", 3]}, "number among the names"),
    ({"n": ["XM1", "XM2"]}, "missing device"),
    ({"n": ["XM1", "XM2", "XM3", "XM9"]}, "unknown device"),
    ({"n": ["XM1", "XM2", "XM3", "XM2"]}, "repeated device"),
    ({"n": ["XM1", "XM2", "XMP"]}, "device of the other row"),
    ({"p": []}, "empty row that has a device"),
])
def test_bad_order_fails(order, label):
    print(f"placing with a bad order: {label}")
    with pytest.raises(PlacementError) as caught:
        place("mcml_bad", CHAIN, [], PITCH, order=order)
    print(f"  raised: {caught.value}")
    assert "mcml_bad" in str(caught.value)


def test_empty_list_order_fails():
    print("placing with an empty list as the order")
    with pytest.raises(PlacementError):
        place("mcml_bad", CHAIN, [], PITCH, order=[])


def crossing_gaps(specs, placement, pitch, row):
    """Distances from each far-rail strip of row to the other row's blocks."""
    by_name = {spec.name: spec for spec in specs}
    far = {"n": "VDD", "p": "VSS"}[row]
    strips = [device.x + offset for device in placement.devices if device.row == row
              for offset, net in zip(strip_offsets(by_name[device.name], pitch), device.regions) if net == far]
    blocks = [(device.x, device.x + block_length(by_name[device.name], pitch))
              for device in placement.devices if device.row != row]
    return [max(x0 - centre, centre - x1) for centre in strips for x0, x1 in blocks]


@pytest.mark.parametrize("row", ["n", "p"])
@pytest.mark.parametrize("length, far, sites", [
    (1855, True, 7),
    (1860, True, 7),
    (1865, True, 8),
    (1865, False, 7),
])
def test_crossing_strip_keepout(row, length, far, sites):
    # The long device fills 7 sites on its own. Beside its far-rail strip, the other row has
    # 3160 - 620 = 2540 nm left, which a block of gate length 1860 fills exactly.
    other = "p" if row == "n" else "n"
    rail = {"n": "VDD", "p": "VSS"}[row]
    print(f"placing a {row} strip to {rail if far else 'no rail'} beside a {other} block of gate length {length}")
    specs = [
        DeviceSpec("XML", row, 1, 960 if row == "n" else 720, 2280, rail if far else "S", "X", "G"),
        DeviceSpec("XMO", other, 1, 720 if row == "n" else 960, length, "A", "Y", "H"),
    ]
    placement = place("mcml_cross", specs, [], PITCH)
    show(placement)
    check_legal(specs, [], placement, PITCH)

    # check the keep-out and the width
    gaps = crossing_gaps(specs, placement, PITCH, row)
    print(f"  strip to block {gaps} nm")
    assert all(gap >= CROSSING for gap in gaps)
    assert len(gaps) == int(far)
    assert placement.width == sites * PITCH.site


@pytest.mark.parametrize("source, sites", [("VDD", 15), ("S", 14)])
def test_crossing_widens_horizon(source, sites):
    # Lined up from the margin, the devices bound the model at exactly 14 sites. The keep-out
    # starts the 6110 nm p block 420 nm further right, past that bound.
    print(f"placing a long p block over an n strip to {source}")
    specs = [
        DeviceSpec("XMN", "n", 1, 960, 130, source, "X", "G"),
        DeviceSpec("XMP", "p", 1, 720, 5430, "A", "Y", "H"),
    ]
    placement = place("mcml_horizon", specs, [], PITCH)
    show(placement)
    check_legal(specs, [], placement, PITCH)
    assert all(gap >= CROSSING for gap in crossing_gaps(specs, placement, PITCH, "n"))
    assert placement.width == sites * PITCH.site


@pytest.mark.parametrize("row, far, near", [("n", "VDD", "VSS"), ("p", "VSS", "VDD")])
@pytest.mark.parametrize("length, breaks", [(495, 1), (500, 0)])
def test_short_gate_keeps_contact_end(row, far, near, length, breaks):
    print(f"placing a {row} gate of {length} nm from {far} to X beside a device on X")
    width = 1000 if row == "n" else 600
    specs = [
        DeviceSpec("XM1", row, 1, width, length, far, "X", "G1"),
        DeviceSpec("XM2", row, 1, width, 130, "X", near, "G2"),
    ]
    placement = place("mcml_contact", specs, [], PITCH)
    show(placement)
    check_legal(specs, [], placement, PITCH)

    # A short gate's only end off the far rail is X, so sharing X would cover its contact
    assert placement.breaks == breaks


@pytest.mark.parametrize("row, far", [("n", "VDD"), ("p", "VSS")])
@pytest.mark.parametrize("source, drain, flipped", [("far", "X", True), ("X", "far", False)])
def test_short_gate_turns_far_rail_inward(row, far, source, drain, flipped):
    print(f"placing two fingers of a {row} gate from {source} to {drain}")
    source, drain = (far if net == "far" else net for net in (source, drain))
    specs = [DeviceSpec("XM1", row, 2, 600, 130, source, drain, "G")]
    placement = place("mcml_turn", specs, [], PITCH)
    show(placement)
    check_legal(specs, [], placement, PITCH)
    assert placement.devices[0].flipped == flipped
    assert placement.devices[0].regions == ("X", far, "X")


@pytest.mark.parametrize("row, far", [("n", "VDD"), ("p", "VSS")])
def test_short_gate_between_far_rails_fails(row, far):
    print(f"placing a {row} gate of 495 nm with both ends on {far}")
    with pytest.raises(PlacementError) as caught:
        place("mcml_bad", [DeviceSpec("XM1", row, 1, 600, 495, far, far, "G")], [], PITCH)
    print(f"  raised: {caught.value}")
    assert "mcml_bad" in str(caught.value) and far in str(caught.value)

    # place the same long gate
    placement = place("mcml_long", [DeviceSpec("XM1", row, 1, 600, 500, far, far, "G")], [], PITCH)
    assert placement.devices[0].regions == (far, far)


def test_resistors_never_share():
    print("placing two rppd bodies that meet on one head net")
    specs = [
        DeviceSpec("XR1", "n", 1, 500, 500, "A", "B", "", kind="rppd"),
        DeviceSpec("XR2", "n", 1, 500, 500, "B", "C", "", kind="rppd"),
    ]
    placement = place("mcml_rppd", specs, [], PITCH)
    show(placement)

    # check block length and gap
    left, right = placement.devices
    assert block_length(specs[0], PITCH) == 500 + 1220
    assert placement.breaks == 1
    assert right.x - (left.x + 1720) == PITCH.gap
    assert left.gates_x == right.gates_x == ()
    assert left.regions[-1] == right.regions[0] == "B"


RESISTOR = DeviceSpec("XR1", "n", 1, 500, 500, "A", "B", "", kind="rppd")


@pytest.mark.parametrize("device, label", [
    (dataclasses.replace(RESISTOR, fingers=2), "resistor of two bodies"),
    (dataclasses.replace(RESISTOR, kind="cap"), "unknown kind"),
    (dataclasses.replace(RESISTOR, drain=""), "resistor without a second head"),
    (dataclasses.replace(GOOD, kind="rppd", fingers=3), "transistor turned resistor with fingers"),
])
def test_garbled_resistor_fails(device, label):
    print(f"placing a garbled resistor: {label}")
    with pytest.raises(PlacementError) as caught:
        place("mcml_bad", [device], [], PITCH)
    print(f"  raised: {caught.value}")
    assert "mcml_bad" in str(caught.value)
