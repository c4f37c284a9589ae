"""Transistor placer"""

from dataclasses import dataclass
from math import gcd

from ortools.sat.python import cp_model

from . import rppd

ROWS = ("n", "p")
SUPPLY_NETS = ("VDD", "VSS")

# A strip to the far rail crosses the gate pads, so a short gate's contact needs an end free of it
FAR_RAIL = {"n": "VDD", "p": "VSS"}
LONG_GATE = 500

# Strip centres sit 190 nm from their gates. A crossing strip keeps its half width, the Metal1
# space and 10 nm of gate pad overhang clear of the other row's blocks.
STRIP_INSET = 190
CROSSING = 270


@dataclass(frozen=True)
class DeviceSpec:
    name: str
    row: str
    fingers: int
    finger_w: int
    length: int
    source: str
    drain: str
    gate: str
    kind: str = "mos"      # "mos", or "rppd" with source and drain as its two heads


@dataclass(frozen=True)
class Pitch:
    end: int
    inner: int
    gap: int
    margin: int
    site: int


@dataclass(frozen=True)
class PlacedDevice:
    name: str
    row: str
    x: int
    flipped: bool
    regions: tuple
    gates_x: tuple


@dataclass(frozen=True)
class Placement:
    cell: str
    width: int
    axis2: int
    devices: tuple
    status: str
    wall_s: float
    det_time: float
    breaks: int


class PlacementError(RuntimeError):
    def __init__(self, message, status=None):
        super().__init__(message)
        self.status = status


def strip_offsets(device, pitch):
    """Centres of the source and drain strips from the block's left edge, as the drawing puts them."""
    if device.kind == "rppd":
        return [rppd.PAD_INSET, block_length(device, pitch) - rppd.PAD_INSET]
    offsets = [pitch.end - STRIP_INSET]
    for k in range(device.fingers):
        offsets.append(pitch.end + k * (device.length + pitch.inner) + device.length + STRIP_INSET)
    return offsets


def block_length(device, pitch):
    if device.kind == "rppd":
        return rppd.block_length(device.length)
    return 2 * pitch.end + device.fingers * device.length + (device.fingers - 1) * pitch.inner


def region_nets(device, flipped):
    first, second = (device.drain, device.source) if flipped else (device.source, device.drain)
    return tuple(first if k % 2 == 0 else second for k in range(device.fingers + 1))


def gate_offsets(device, pitch):
    if device.kind == "rppd":
        return ()
    return tuple(pitch.end + k * (device.length + pitch.inner) for k in range(device.fingers))


def terminal_offsets2(device, pitch, flipped):
    """Return each net's terminal centres as twice their offset from the block's left edge."""
    offsets = {}
    if device.kind == "rppd":
        for net, centre in zip(region_nets(device, flipped), strip_offsets(device, pitch)):
            offsets.setdefault(net, []).append(2 * centre)
        return offsets

    # add gate centres
    for left in gate_offsets(device, pitch):
        offsets.setdefault(device.gate, []).append(2 * left + device.length)

    # add region centres
    nets = region_nets(device, flipped)
    start = 0
    for k, net in enumerate(nets):
        width = pitch.end if k in (0, len(nets) - 1) else pitch.inner
        offsets.setdefault(net, []).append(2 * start + width)
        start += width + device.length
    return offsets


def check_input(cell, devices, pairs, pitch):
    if not devices:
        raise PlacementError(f"{cell}: no devices to place")
    for value in ("end", "inner", "gap", "margin", "site"):
        number = getattr(pitch, value)
        least = 0 if value == "margin" else 1
        if not isinstance(number, int) or isinstance(number, bool) or number < least:
            raise PlacementError(f"{cell}: pitch {value} is {number!r}")

    # check each device
    names = set()
    for device in devices:
        if not isinstance(device, DeviceSpec):
            raise PlacementError(f"{cell}: {device!r} is not a DeviceSpec")
        if device.name in names:
            raise PlacementError(f"{cell}: device {device.name} is given twice")
        names.add(device.name)
        if device.row not in ROWS:
            raise PlacementError(f"{cell}: device {device.name} has row {device.row!r}, not n or p")
        for value in ("fingers", "finger_w", "length"):
            number = getattr(device, value)
            if not isinstance(number, int) or isinstance(number, bool) or number < 1:
                raise PlacementError(f"{cell}: device {device.name} has {value} {number!r}")
        if device.kind not in ("mos", "rppd"):
            raise PlacementError(f"{cell}: device {device.name} is of kind {device.kind!r}, not mos or rppd")
        if device.kind == "rppd" and device.fingers != 1:
            raise PlacementError(f"{cell}: resistor {device.name} must be one body")
        for value in ("source", "drain") + (("gate",) if device.kind == "mos" else ()):
            net = getattr(device, value)
            if not isinstance(net, str) or not net:
                raise PlacementError(f"{cell}: device {device.name} has no {value} net")

    # check each pair
    paired = set()
    for pair in pairs:
        if len(pair) != 2 or pair[0] == pair[1]:
            raise PlacementError(f"{cell}: pair {pair!r} must name two devices")
        for name in pair:
            if name not in names:
                raise PlacementError(f"{cell}: pair {pair!r} names unknown device {name}")
            if name in paired:
                raise PlacementError(f"{cell}: device {name} is in more than one pair")
            paired.add(name)


def pair_conflict(first, second):
    """Return why two devices cannot mirror each other, or an empty string."""
    if first.row != second.row:
        return f"pair {first.name}, {second.name} spans rows {first.row} and {second.row}"
    for value in ("fingers", "finger_w", "length"):
        if getattr(first, value) != getattr(second, value):
            return f"pair {first.name}, {second.name} differs in {value}"
    return ""


def fallback_end(devices, pairs, lengths, pitch):
    """Return the right end of a plain legal placement, which bounds the model."""
    paired = {name for pair in pairs for name in pair}
    rows = {device.name: device.row for device in devices}
    loose = {row: pitch.margin for row in ROWS}
    nested = {row: 0 for row in ROWS}

    # line up the free devices from the left
    for device in devices:
        if device.name not in paired:
            loose[device.row] += lengths[device.name] + pitch.gap

    # nest the pairs around one axis
    for a, b in pairs:
        nested[rows[a]] += lengths[a] + pitch.gap
    axis = max(loose[row] + nested[row] for row in ROWS)
    return axis + max(nested.values())


def check_order(cell, devices, order):
    """Refuse a row order that does not list each device of its row exactly once."""
    if not isinstance(order, dict):
        raise PlacementError(f"{cell}: the row order must map rows to device lists, not {order!r}")
    for row, names in order.items():
        if row not in ROWS:
            raise PlacementError(f"{cell}: the row order names row {row!r}, not n or p")
        if not isinstance(names, (list, tuple)) or not all(isinstance(name, str) for name in names):
            raise PlacementError(f"{cell}: the order of row {row} must be a list of device names")
        members = sorted(device.name for device in devices if device.row == row)
        if sorted(names) != members:
            missing = sorted(set(members) - set(names))
            extra = sorted(set(names) - set(members))
            twice = sorted({name for name in names if names.count(name) > 1})
            raise PlacementError(f"{cell}: the order of row {row} must list each of its devices once "
                                 f"(missing {missing}, unknown {extra}, repeated {twice})")


def place(cell, devices, pairs, pitch, det_limit=20.0, seed=1, order=None):
    devices = list(devices)
    pairs = [tuple(pair) for pair in pairs]
    check_input(cell, devices, pairs, pitch)
    order = {} if order is None else order
    check_order(cell, devices, order)
    if not isinstance(det_limit, (int, float)) or not det_limit > 0:
        raise PlacementError(f"{cell}: deterministic limit {det_limit!r} must be positive")

    # sort the input
    # Sorting keeps the result independent of the order in which devices and pairs are listed.
    devices.sort(key=lambda device: (device.row, device.name))
    pairs = sorted(tuple(sorted(pair)) for pair in pairs)
    by_name = {device.name: device for device in devices}

    # reject pairs that cannot mirror
    for a, b in pairs:
        reason = pair_conflict(by_name[a], by_name[b])
        if reason:
            raise PlacementError(f"placement of {cell} is INFEASIBLE: {reason}", "INFEASIBLE")

    # scale to the common grid of every size
    # Positions are kept on this grid so that every drawn edge stays on the grid of the inputs.
    unit = 0
    for number in (pitch.end, pitch.inner, pitch.gap, pitch.margin):
        unit = gcd(unit, number)
    for device in devices:
        unit = gcd(unit, device.length)
    grid = Pitch(pitch.end // unit, pitch.inner // unit, pitch.gap // unit, pitch.margin // unit, pitch.site)
    lengths = {device.name: block_length(device, pitch) // unit for device in devices}
    overlap = 2 * grid.end - grid.inner

    # bound the layout
    horizon = grid.margin + fallback_end(devices, pairs, lengths, grid)

    # leave room for every strip that crosses to the far rail to fall in a gap of the other row
    for device in devices:
        if FAR_RAIL[device.row] in (device.source, device.drain):
            horizon += (device.fingers + 1) * (-(-2 * CROSSING // unit) + overlap + grid.gap)
    max_sites = -(-horizon * unit // pitch.site)
    horizon = -(-max_sites * pitch.site // unit)

    model = cp_model.CpModel()
    x = {}
    flip = {}
    for device in devices:
        name = device.name
        x[name] = model.NewIntVar(grid.margin, horizon - grid.margin - lengths[name], f"x_{name}")
        flip[name] = model.NewBoolVar(f"flip_{name}")

    partner = {}
    for a, b in pairs:
        partner[a], partner[b] = b, a

    # order each row as a path through its devices
    shares = {}
    breaks = []
    row_ends = []
    for row in ROWS:
        members = [device for device in devices if device.row == row]
        if not members:
            continue
        arcs = []
        for k, device in enumerate(members, start=1):
            arcs.append((0, k, model.NewBoolVar(f"first_{device.name}")))
            arcs.append((k, 0, model.NewBoolVar(f"last_{device.name}")))
        for i, left in enumerate(members, start=1):
            for j, right in enumerate(members, start=1):
                if i == j:
                    continue
                follows = model.NewBoolVar(f"next_{left.name}_{right.name}")
                arcs.append((i, j, follows))
                left_end = x[left.name] + lengths[left.name]

                # share the touching region or keep the gap
                share = model.NewBoolVar(f"share_{left.name}_{right.name}")
                model.AddImplication(share, follows)
                if left.finger_w != right.finger_w or "rppd" in (left.kind, right.kind):
                    model.Add(share == 0)

                # A paired device shares only with its partner, which keeps its outer end free for the gate contact.
                if (left.name in partner or right.name in partner) and partner.get(left.name) != right.name:
                    model.Add(share == 0)
                for flip_left in (False, True):
                    for flip_right in (False, True):
                        if region_nets(left, flip_left)[-1] != region_nets(right, flip_right)[0]:
                            model.AddBoolOr([
                                share.Not(),
                                flip[left.name].Not() if flip_left else flip[left.name],
                                flip[right.name].Not() if flip_right else flip[right.name],
                            ])
                model.Add(x[right.name] == left_end - overlap).OnlyEnforceIf(share)
                model.Add(x[right.name] >= left_end + grid.gap).OnlyEnforceIf([follows, share.Not()])
                shares[left.name, right.name] = share
        model.AddCircuit(arcs)

        # follow the designer's order where one is given
        if row in order:
            index = {device.name: k for k, device in enumerate(members, start=1)}
            wanted = [0] + [index[name] for name in order[row]] + [0]
            chosen = set(zip(wanted, wanted[1:]))
            for tail, head, literal in arcs:
                model.Add(literal == int((tail, head) in chosen))

        # count breaks and the packed row length
        row_shares = sum(shares[a.name, b.name] for a in members for b in members if a is not b)
        breaks.append(len(members) - 1 - row_shares)
        row_ends.append(
            grid.margin + sum(lengths[device.name] for device in members)
            + grid.gap * (len(members) - 1) - (grid.gap + overlap) * row_shares
        )

        # keep the blocks apart, and clear of the other row's strips to the far rail
        intervals = [
            model.NewFixedSizeIntervalVar(x[device.name], lengths[device.name] - overlap, f"block_{device.name}")
            for device in members
        ]
        for device in devices:
            if device.row == row:
                continue
            for flipped in (False, True):
                for k, centre in enumerate(strip_offsets(device, pitch)):
                    if region_nets(device, flipped)[k] != FAR_RAIL[device.row]:
                        continue
                    present = flip[device.name] if flipped else flip[device.name].Not()
                    # widen to the left by the overlap that the row's intervals leave out
                    start = x[device.name] + (centre - CROSSING) // unit - overlap
                    size = -(-2 * CROSSING // unit) + overlap
                    intervals.append(model.NewOptionalFixedSizeIntervalVar(
                        start, size, present, f"crossing_{device.name}_{k}_{int(flipped)}"))
        model.AddNoOverlap(intervals)

    # leave a short gate one free end that is not on the far rail
    for device in devices:
        far = FAR_RAIL[device.row]
        if device.kind != "mos" or device.length >= LONG_GATE or far not in (device.source, device.drain):
            continue
        if device.source == far and device.drain == far:
            raise PlacementError(f"{cell}: {device.name} has both ends on {far}, which leaves its gate no contact")
        ends_ok = []
        for side in ("left", "right"):
            ok = model.NewBoolVar(f"contact_{side}_{device.name}")
            neighbours = [shares[other.name, device.name] if side == "left" else shares[device.name, other.name]
                          for other in devices if other.row == device.row and other is not device]
            for share in neighbours:
                model.AddImplication(ok, share.Not())

            # The left end carries the source unless flipped; an odd count puts the other net on the right
            left_is_source = side == "left" or device.fingers % 2 == 0
            source_end = flip[device.name].Not() if left_is_source else flip[device.name]
            if device.source == far:
                model.AddImplication(ok, source_end.Not())
            else:
                model.AddImplication(ok, source_end)
            ends_ok.append(ok)
        model.AddBoolOr(ends_ok)

    # mirror the pairs about one axis
    right_end = model.NewIntVar(0, horizon, "right_end")
    axis2 = model.NewIntVar(0, 2 * horizon, "axis2")
    for a, b in pairs:
        model.Add(x[a] + x[b] + lengths[a] == axis2)
        if by_name[a].fingers % 2:
            model.Add(flip[a] != flip[b])
        else:
            model.Add(flip[a] == flip[b])

    # break the left-right mirror symmetry of the whole cell
    # A given row order fixes the cell's direction already.
    if pairs:
        model.Add(axis2 <= right_end + grid.margin)
    elif not order:
        anchor = devices[0].name
        model.Add(2 * x[anchor] + lengths[anchor] <= right_end + grid.margin)

    # size the cell
    # The packed row lengths duplicate the block ends, and they give the search its lower bound on width.
    for device in devices:
        model.Add(right_end >= x[device.name] + lengths[device.name])
    for row_end in row_ends:
        model.Add(right_end >= row_end)
    sites = model.NewIntVar(1, max_sites, "sites")
    model.Add(sites * pitch.site >= (right_end + grid.margin) * unit)

    # estimate wire spans
    terminals = {}
    for device in devices:
        plain = terminal_offsets2(device, pitch, False)
        turned = terminal_offsets2(device, pitch, True)
        for net in sorted(set(plain) | set(turned)):
            if net in SUPPLY_NETS:
                continue
            lowest = (min(plain[net]) // unit, min(turned[net]) // unit)
            highest = (max(plain[net]) // unit, max(turned[net]) // unit)
            terminals.setdefault(net, []).append((device.name, lowest, highest))
    spans = []
    for net in sorted(terminals):
        top = model.NewIntVar(0, 2 * horizon, f"top_{net}")
        bottom = model.NewIntVar(0, 2 * horizon, f"bottom_{net}")
        for name, lowest, highest in terminals[net]:
            model.Add(bottom <= 2 * x[name] + lowest[0] + (lowest[1] - lowest[0]) * flip[name])
            model.Add(top >= 2 * x[name] + highest[0] + (highest[1] - highest[0]) * flip[name])
        spans.append(top - bottom)

    # weigh the goals so that each outranks the whole of those below
    break_weight = 2 * horizon * len(terminals) + 1
    site_weight = break_weight * len(devices)
    model.Minimize(site_weight * sites + break_weight * sum(breaks) + sum(spans))

    # solve on one worker with a deterministic limit
    # The full linear relaxation proves the width bound far sooner than the default level.
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = det_limit
    solver.parameters.linearization_level = 2
    status = solver.Solve(model)
    status_name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"placement of {cell} ended with status {status_name}", status_name)

    # read the result
    placed = []
    for device in devices:
        left = solver.Value(x[device.name]) * unit
        flipped = bool(solver.Value(flip[device.name]))
        placed.append(PlacedDevice(
            name=device.name,
            row=device.row,
            x=left,
            flipped=flipped,
            regions=region_nets(device, flipped),
            gates_x=tuple(left + offset for offset in gate_offsets(device, pitch)),
        ))
    placed.sort(key=lambda device: (device.row, device.x))
    width = solver.Value(sites) * pitch.site
    return Placement(
        cell=cell,
        width=width,
        axis2=solver.Value(axis2) * unit if pairs else width,
        devices=tuple(placed),
        status=status_name,
        wall_s=solver.WallTime(),
        det_time=solver.ResponseProto().deterministic_time,
        breaks=sum(solver.Value(row_breaks) for row_breaks in breaks),
    )
