"""Grid router"""

import bisect
import heapq
import time
from dataclasses import dataclass, replace

from ortools.sat.python import cp_model

from .template import Box

LAYERS = ("Metal1", "Metal2", "Metal3")
CUTS = ("Via1", "Via2")
WIRE = {"Metal1": 160, "Metal2": 200, "Metal3": 200}
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210}
VIA = 190
VIA_SPACE = 220
VIA_PAD = 290
VIA_COST = 400
# Half the widest space that relates two elements, rounded up
PAIR_REACH = 115
BUCKET = 200

# Grid steps kept around the seed route for a group's first model, and for its second attempt and
# its repairs
CORRIDOR = 1
REPAIR_CORRIDOR = 3

# The extra cost of an element that a later group's seed takes or excludes, where a group may use it
DEAR_COST = 4000

# The extra cost of an element that routed metal blocks, for a seed that may lift routed groups
LIFT_COST = 4000

# Routed groups lifted at most this often when a repair finds a group cut off
RIP_UPS = 20

# Negotiated seeds: the cost of a node that another seed holds, per round, and the cost that a
# node shared at the end of a round adds for good
SHARE_COST = 200
HISTORY_COST = 100
NEGOTIATION_ROUNDS = 30

# Access pads cost their distance from the channel's middle, to leave the device rows free
PAD_ROW = 1850

# Stands for Metal2 and Via1 that the block router will put on a pin's access point
KEEPOUT = "<access keep-out>"

# A strap net's terminals more than this far apart reach the strap in groups of their own, named NET#k
STRAP_CLUSTER = 2000
SPLIT = "#"

# Metal3 stays this far inside the rails, where the power grid's via stacks leave wide metal
METAL3_ROWS = (700, 3080)


class RoutingError(RuntimeError):
    def __init__(self, message, status=None):
        super().__init__(message)
        self.status = status


@dataclass
class Element:
    kind: str              # "edge", "via" or "pad"
    a: tuple               # node (layer, column, row)
    b: tuple
    shapes: tuple          # Box list it draws
    cost: int
    keepout: tuple = ()    # shapes that no net may come near, for a pad


@dataclass
class Solve:
    group: tuple
    status: str
    wall_s: float
    det_time: float
    wire_nm: int
    vias: int


@dataclass
class Routing:
    shapes: list
    status: str
    wall_s: float
    det_time: float
    wire_nm: int
    vias: int
    solves: list
    access: dict


def _base(net):
    """The drawn net of a routed net, NET for a strap group NET#k."""
    return net.split(SPLIT, 1)[0]


def _split_straps(terminals, supplies, pins):
    """Give each cluster of a strap net's terminals its own group with the strap."""
    split = {}
    for net, group in terminals.items():
        straps = [t for t in group if t.kind == "strap"]
        others = sorted((t for t in group if t.kind != "strap"), key=lambda t: (t.shape.x0, t.shape.x1))
        if net in supplies or net in pins or not straps or len(others) < 2:
            split[net] = group
            continue
        clusters = [[others[0]]]
        for terminal in others[1:]:
            if terminal.shape.x0 - max(t.shape.x1 for t in clusters[-1]) > STRAP_CLUSTER:
                clusters.append([])
            clusters[-1].append(terminal)
        if len(clusters) == 1:
            split[net] = group
            continue
        for number, cluster in enumerate(clusters, start=1):
            name = f"{net}{SPLIT}{number}"
            split[name] = [replace(t, net=name) for t in cluster + straps]
    return split


def _gap(first, second):
    """Projected gaps in x and y between two boxes, 0 where they overlap."""
    dx = max(0, max(first.x0, second.x0) - min(first.x1, second.x1))
    dy = max(0, max(first.y0, second.y0) - min(first.y1, second.y1))
    return dx, dy


def _layer_of(box):
    return box.layer.split(".")[0]


def _square(layer, x, y, size, net=None):
    return Box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net)


def _elements(columns, rows, track_pitch, layers):
    elements = []
    for layer in layers:
        half = WIRE[layer] // 2
        for row, y in enumerate(rows):
            if layer == "Metal3" and not METAL3_ROWS[0] <= y <= METAL3_ROWS[1]:
                continue
            for column in range(len(columns) - 1):
                x0, x1 = columns[column], columns[column + 1]
                box = Box(f"{layer}.drawing", x0 - half, y - half, x1 + half, y + half)
                elements.append(Element("edge", (layer, column, row), (layer, column + 1, row), (box,), x1 - x0))
        for column, x in enumerate(columns):
            for row in range(len(rows) - 1):
                y0, y1 = rows[row], rows[row + 1]
                if layer == "Metal3" and not (METAL3_ROWS[0] <= y0 and y1 <= METAL3_ROWS[1]):
                    continue
                box = Box(f"{layer}.drawing", x - half, y0 - half, x + half, y1 + half)
                elements.append(Element("edge", (layer, column, row), (layer, column, row + 1), (box,), y1 - y0))
    for cut, lower, upper in zip(CUTS, layers, layers[1:]):
        for column, x in enumerate(columns):
            for row, y in enumerate(rows):
                if upper == "Metal3" and not METAL3_ROWS[0] <= y <= METAL3_ROWS[1]:
                    continue
                shapes = (_square(f"{cut}.drawing", x, y, VIA), _square(f"{lower}.drawing", x, y, VIA_PAD),
                          _square(f"{upper}.drawing", x, y, VIA_PAD))
                elements.append(Element("via", (lower, column, row), (upper, column, row), shapes, VIA_COST))

    # Access pads sit on the Metal2 tracks and keep the vias and metal above them away
    for column, x in enumerate(columns):
        if track_pitch and x % track_pitch == 0:
            for row, y in enumerate(rows):
                node = ("Metal1", column, row)
                keepout = tuple(_square(f"{layer}.drawing", x, y, size, KEEPOUT)
                                for layer, size in (("Via1", VIA), ("Metal2", VIA_PAD), ("Via2", VIA), ("Metal3", VIA_PAD)))
                cost = abs(y - PAD_ROW) // 2
                elements.append(Element("pad", node, node, (_square("Metal1.drawing", x, y, VIA_PAD),), cost, keepout))
    return elements


def _gap_box(first, second):
    """The rectangle between two boxes that a bridge must cover, or None where they touch."""
    dx, dy = _gap(first, second)
    if dx == 0 and dy == 0:
        return None
    if dx:
        x0, x1 = min(first.x1, second.x1), max(first.x0, second.x0)
    else:
        x0, x1 = max(first.x0, second.x0), min(first.x1, second.x1)
    if dy:
        y0, y1 = min(first.y1, second.y1), max(first.y0, second.y0)
    else:
        y0, y1 = max(first.y0, second.y0), min(first.y1, second.y1)
    return Box(first.layer, x0, y0, x1, y1)


def _gap_of(first, second):
    """The gap between two shapes of one net: its area, and for a diagonal gap the two
    corners that face across it, each with the direction towards the other shape."""
    area = _gap_box(first, second)
    dx, dy = _gap(first, second)
    if not (dx and dy):
        return area, ()
    right = 1 if second.x0 >= first.x1 else -1
    up = 1 if second.y0 >= first.y1 else -1
    corner_first = (first.x1 if right > 0 else first.x0, first.y1 if up > 0 else first.y0, right, up)
    corner_second = (second.x0 if right > 0 else second.x1, second.y0 if up > 0 else second.y1, -right, -up)
    return area, (corner_first, corner_second)


def _covers(box, area):
    return box.layer == area.layer and box.x0 <= area.x0 and box.y0 <= area.y0 and \
        box.x1 >= area.x1 and box.y1 >= area.y1


def _clash(a, b):
    """How two shapes on one layer relate: None (far or other layers), 'touch', 'near' or 'via'."""
    if a.layer != b.layer:
        return None
    dx, dy = _gap(a, b)
    if a.layer.startswith("Via"):
        return "via" if a != b and dx < VIA_SPACE and dy < VIA_SPACE else None
    space = SPACE[_layer_of(a)]
    if dx == 0 and dy == 0:
        return "touch"
    if dx < space and dy < space:
        return "near"
    return None


def _bounds(shapes, reach):
    return (min(s.x0 for s in shapes) - reach, max(s.x1 for s in shapes) + reach,
            min(s.y0 for s in shapes) - reach, max(s.y1 for s in shapes) + reach)


class _Grid:
    """Elements of the routing grid and their precomputed interactions."""

    def __init__(self, columns, rows, track_pitch=0, layers=LAYERS[:2]):
        self.columns = columns
        self.rows = rows
        self.elements = _elements(columns, rows, track_pitch, layers)
        self.bounds = [_bounds(e.shapes + e.keepout, PAIR_REACH) for e in self.elements]
        self.other_net = []      # pairs that different nets may not both use
        self.via_pairs = []      # vias too close for any nets
        self.keepouts = []       # (pad, element): no net may use the element beside a used pad
        self.gaps = []           # (first, second, gaps): one net must close each gap to use both
        self.cache = {}
        self.effects = {}
        self.mirrored = {}
        self.columns_mirror = None
        self.links = {}
        for position, element in enumerate(self.elements):
            if element.kind != "pad":
                self.links.setdefault(element.a, []).append((element.b, position))
                self.links.setdefault(element.b, []).append((element.a, position))
        self.pads = {element.a: position for position, element in enumerate(self.elements) if element.kind == "pad"}
        self._index()
        layers = [frozenset(shape.layer for shape in e.shapes + e.keepout) for e in self.elements]
        order = sorted(range(len(self.elements)), key=lambda p: self.bounds[p][0])
        for index, first in enumerate(order):
            for second in order[index + 1:]:
                if self.bounds[second][0] > self.bounds[first][1]:
                    break
                if self.bounds[second][2] > self.bounds[first][3] or self.bounds[first][2] > self.bounds[second][3]:
                    continue
                if not layers[first] & layers[second]:
                    continue
                self._relate(first, second)
                self._guard(first, second)
                self._guard(second, first)

        # Note the elements that each element excludes for any other group
        self.conflicts = [{position} for position in range(len(self.elements))]
        for first, second in self.other_net + self.via_pairs + self.keepouts:
            self.conflicts[first].add(second)
            self.conflicts[second].add(first)

    def _relate(self, first, second):
        conflict = False
        gap_areas = []

        # Keep a Via1 and a Via2 as far apart as two Via1, so that the Metal2 between them keeps its least area
        one, other = self.elements[first], self.elements[second]
        if one.kind == other.kind == "via" and one.a[0] != other.a[0]:
            dx, dy = _gap(one.shapes[0], other.shapes[0])
            if dx < VIA_SPACE and dy < VIA_SPACE:
                self.via_pairs.append((first, second))
                return
        for a in self.elements[first].shapes:
            for b in self.elements[second].shapes:
                kind = _clash(a, b)
                if kind == "via":
                    self.via_pairs.append((first, second))
                    return
                if kind in ("touch", "near"):
                    conflict = True
                if kind == "near":
                    gap_areas.append(_gap_of(a, b))
        if conflict:
            self.other_net.append((first, second))
        if gap_areas:
            self.gaps.append((first, second, gap_areas))

    def _guard(self, pad, other):
        if self.elements[pad].kind != "pad":
            return
        shapes = self.elements[other].keepout if self.elements[other].kind == "pad" else self.elements[other].shapes
        for a in self.elements[pad].keepout:
            for b in shapes:
                if _clash(a, b):
                    self.keepouts.append((pad, other))
                    return

    def _index(self):
        self.buckets = {}
        for position, element in enumerate(self.elements):
            for shape in element.shapes:
                for bx in range(shape.x0 // BUCKET, shape.x1 // BUCKET + 1):
                    for by in range(shape.y0 // BUCKET, shape.y1 // BUCKET + 1):
                        self.buckets.setdefault((bx, by), set()).add(position)

    def near(self, box, reach):
        """Elements with a shape within reach of box."""
        found = set()
        for bx in range((box.x0 - reach) // BUCKET, (box.x1 + reach) // BUCKET + 1):
            for by in range((box.y0 - reach) // BUCKET, (box.y1 + reach) // BUCKET + 1):
                found.update(self.buckets.get((bx, by), ()))
        return found

    def closers(self, gap):
        """Elements that close a gap: a bridge over its area, or, for a diagonal gap, an
        element that runs on past one of the facing corners, which leaves a plain inside corner."""
        area, corners = gap
        key = (area, corners)
        if key in self.cache:
            return self.cache[key]
        found = set(self.bridges([area]))
        for x, y, right, up in corners:
            for position in self.buckets.get((x // BUCKET, y // BUCKET), ()):
                for shape in self.elements[position].shapes:
                    if shape.layer != area.layer or not (shape.x0 <= x <= shape.x1 and shape.y0 <= y <= shape.y1):
                        continue
                    if (shape.y1 > y if up > 0 else shape.y0 < y) or (shape.x1 > x if right > 0 else shape.x0 < x):
                        found.add(position)
        self.cache[key] = sorted(found)
        return self.cache[key]

    def bridges(self, areas):
        """Elements whose shapes cover every gap area."""
        key = tuple(areas)
        if key in self.cache:
            return self.cache[key]
        first = areas[0]
        candidates = self.buckets.get(((first.x0 + first.x1) // 2 // BUCKET, (first.y0 + first.y1) // 2 // BUCKET), ())
        found = sorted(position for position in candidates
                       if self.elements[position].kind != "pad"
                       and all(any(_covers(shape, area) for shape in self.elements[position].shapes) for area in areas))
        self.cache[key] = found
        return found


@dataclass(frozen=True)
class _Joined:
    """The metal that earlier stages of a staged solve have routed for a net, taken as one terminal."""
    net: str
    nodes: tuple
    kind: str = "joined"


def _nodes(grid, terminal):
    """The grid nodes where a route may join a terminal."""
    if isinstance(terminal, _Joined):
        return list(terminal.nodes)
    return _terminal_nodes(grid, terminal.shape)


def _terminal_nodes(grid, shape):
    layer = _layer_of(shape)
    first = bisect.bisect_left(grid.columns, shape.x0 + WIRE[layer] // 2)
    last = bisect.bisect_right(grid.columns, shape.x1 - WIRE[layer] // 2)
    bottom = bisect.bisect_left(grid.rows, shape.y0)
    top = bisect.bisect_right(grid.rows, shape.y1)
    return [(layer, column, row) for column in range(first, last) for row in range(bottom, top)]


def _mirror_map(grid, axis2):
    index = {value: position for position, value in enumerate(grid.columns)}
    column = {position: index.get(axis2 - value) for position, value in enumerate(grid.columns)}
    key = {}
    for position, element in enumerate(grid.elements):
        key[(element.kind, element.a, element.b)] = position
    mirrored = {}
    for position, element in enumerate(grid.elements):
        ca, cb = column[element.a[1]], column[element.b[1]]
        if ca is None or cb is None:
            mirrored[position] = None
            continue
        a = (element.a[0], ca, element.a[2])
        b = (element.b[0], cb, element.b[2])
        mirrored[position] = key.get((element.kind, a, b), key.get((element.kind, b, a)))
    return mirrored


def _effects(grid, box):
    """What a fixed shape does to the elements near it: (position, blocks every net, clashes, gaps),
    where clashes tells whether any shape clashes and gaps lists the gaps that a use by the
    shape's own net must bridge. Cached on the grid, since most shapes stay fixed."""
    found = grid.effects.get(box)
    if found is not None:
        return found
    found = []
    reach = max(max(SPACE.values()), VIA_SPACE)
    for position in grid.near(box, reach):
        element = grid.elements[position]
        shapes = element.shapes + element.keepout if box.net == KEEPOUT else element.shapes
        every = False
        clashes = False
        gaps = []
        for shape in shapes:
            kind = _clash(shape, box)
            if kind is None:
                continue
            clashes = True
            if kind == "via" or box.net == KEEPOUT:
                every = True
            elif kind == "near":
                gaps.append(_gap_of(shape, box))

        # A pad may not sit under any Metal2 or beside any via, its own net's included
        if element.kind == "pad" and box.layer in ("Metal2.drawing", "Via1.drawing", "Metal3.drawing",
                                                    "Via2.drawing"):
            if any(_clash(shape, box) for shape in element.keepout):
                every = clashes = True
        if clashes:
            found.append((position, every, tuple(gaps)))
    grid.effects[box] = found
    return found


def _allowed(grid, obstacles, nets, pins):
    """Which net may use which element, and the gaps each use must bridge to fixed metal."""
    blocked = {}
    needs = {}
    for box in obstacles:
        for position, every, gaps in _effects(grid, box):
            forbidden = blocked.setdefault(position, set())
            if every:
                forbidden.update(nets)
                continue
            for net in nets:
                if _base(net) != box.net:
                    forbidden.add(net)
                elif gaps:
                    needs.setdefault((net, position), []).extend(gaps)
    allowed = []
    for position, element in enumerate(grid.elements):
        for net in nets:
            if net in blocked.get(position, ()):
                continue
            if element.kind == "pad" and net not in pins:
                continue
            allowed.append((net, position))
    return allowed, needs


def _mirror_columns(grid, axis2):
    index = {value: position for position, value in enumerate(grid.columns)}
    return {position: index.get(axis2 - value) for position, value in enumerate(grid.columns)}


def _seed(grid, starts, targets, usable):
    """Grow a tree from starts over usable elements (position to cost), joining the nearest
    remaining target by its cheapest path each time. A target maps each of its nodes to the
    extra cost and the pad of ending there. Returns the tree's nodes and elements, or None if a
    target is cut off."""
    tree = set(starts)
    chosen = set()
    remaining = list(range(len(targets)))
    while remaining:
        joined = [index for index in remaining
                  if all(pad is None for _, pad in targets[index].values()) and tree & set(targets[index])]
        if joined:
            for index in joined:
                tree |= set(targets[index])
                remaining.remove(index)
            continue
        goals = {}
        for index in remaining:
            for node, (extra, pad) in targets[index].items():
                goals.setdefault(node, []).append((extra, index, pad))
        distance = {node: 0 for node in tree}
        previous = {}
        heap = [(0, node) for node in sorted(tree)]
        reached = None
        while heap:
            cost, node = heapq.heappop(heap)
            if node[0] == "goal":
                reached = node
                break
            if cost > distance[node]:
                continue
            for extra, index, pad in goals.get(node, ()):
                goal = ("goal", index, node, -1 if pad is None else pad)
                if cost + extra < distance.get(goal, cost + extra + 1):
                    distance[goal] = cost + extra
                    previous[goal] = (node, None)
                    heapq.heappush(heap, (cost + extra, goal))
            for other, position in grid.links.get(node, ()):
                if position not in usable:
                    continue
                total = cost + usable[position]
                if total < distance.get(other, total + 1):
                    distance[other] = total
                    previous[other] = (node, position)
                    heapq.heappush(heap, (total, other))
        if reached is None:
            return None
        _, index, node, pad = reached
        if pad >= 0:
            chosen.add(pad)
        while node not in tree:
            tree.add(node)
            node, position = previous[node]
            chosen.add(position)
        if pad < 0:
            tree |= set(targets[index])
        remaining.remove(index)
    return tree, chosen


def _corridor(grid, nodes, steps):
    """Nodes within steps grid links of nodes."""
    kept = set(nodes)
    frontier = set(nodes)
    for _ in range(steps):
        frontier = {other for node in frontier for other, _ in grid.links.get(node, ())} - kept
        kept |= frontier
    return kept


def _twin_node(grid, node):
    column = grid.columns_mirror.get(node[1]) if grid.columns_mirror else None
    return None if column is None else (node[0], column, node[2])


def _group_seed(cell, grid, terminals, allowed, group, pins, costs):
    """A cheap route for a group that ignores its own spacing rules: the nodes it passes, and
    the elements it uses, the mirror images included for a pair."""
    nets = sorted(group)
    lead = nets[0]
    usable = {position: costs[position] for net, position in allowed if net == lead}
    if len(nets) == 2:
        partner = {position for net, position in allowed if net == nets[1]}
        usable = {position: cost + costs[grid.mirrored[position]] for position, cost in usable.items()
                  if grid.mirrored.get(position) in partner}

    # Join the lead net's terminals, then reach a free track for each pin
    groups = [set(_terminal_nodes(grid, t.shape)) for t in terminals[lead]]
    targets = [{node: (0, None) for node in group} for group in groups[1:]]
    for net in nets:
        if net in pins:
            pads = {}
            for node, position in grid.pads.items():
                if (net, position) not in allowed:
                    continue
                if net == lead:
                    pads[node] = (costs[position], position)
                elif _twin_node(grid, node):
                    pads[_twin_node(grid, node)] = (costs[position], position)
            targets.append(pads)
    found = _seed(grid, groups[0], targets, usable)
    if found is None:
        raise RoutingError(f"{cell}: group {'/'.join(nets)}: status INFEASIBLE, a terminal or pin track is cut off",
                           "INFEASIBLE")
    nodes, chosen = found
    if len(nets) == 2:
        nodes |= set(filter(None, (_twin_node(grid, node) for node in nodes)))
        chosen |= {grid.mirrored[position] for position in chosen
                   if grid.elements[position].kind != "pad" and grid.mirrored.get(position) is not None}
    for net in nets:
        for terminal in terminals[net]:
            nodes |= set(_terminal_nodes(grid, terminal.shape))
    return nodes, chosen


def _excluded(grid, group_seed):
    """The elements that a seed takes or excludes for any other group."""
    return set().union(*(grid.conflicts[position] for position in group_seed[1]))


def _negotiate(cell, grid, terminals, obstacles, groups, pins, rounds, log=None):
    """Seed every group so that no seed uses an element that another seed's elements exclude, by
    negotiated congestion: contested elements grow dearer each round."""
    allowed = {group: _allowed(grid, obstacles, sorted(group), pins)[0] for group in groups}
    base = [element.cost for element in grid.elements]
    history = {}
    seeds = {}
    blocked = {}
    for round_ in range(1, rounds + 1):
        for group in groups:
            taken = {}
            for other in groups:
                if other != group and other in blocked:
                    for position in blocked[other]:
                        taken[position] = taken.get(position, 0) + 1
            costs = list(base)
            for position, count in taken.items():
                costs[position] += SHARE_COST * round_ * count
            for position, extra in history.items():
                costs[position] += extra
            seeds[group] = _group_seed(cell, grid, terminals, allowed[group], group, pins, costs)
            blocked[group] = _excluded(grid, seeds[group])

        # Find elements that one seed uses and another excludes
        contested = set()
        for group in groups:
            for other in groups:
                if other != group:
                    contested |= seeds[group][1] & blocked[other]
        if log:
            log(f"route {cell}: negotiation round {round_}: {len(contested)} contested elements")
        if not contested:
            return seeds, blocked
        for position in contested:
            history[position] = history.get(position, 0) + HISTORY_COST
    if log:
        log(f"route {cell}: the seeds still contest {len(contested)} elements after {rounds} rounds; "
            "the groups that meet routed metal are seeded again in turn")
    return seeds, blocked


def _solve(cell, grid, terminals, obstacles, group, mirror_nets, mirrored, det_limit, seed, pins=(), window=None,
           dear=frozenset()):
    """Route the nets of one group at their least wire cost, around obstacles (Box with a net).
    An element in dear costs DEAR_COST more."""
    started = time.time()
    elements = grid.elements
    nets = sorted(group)
    model = cp_model.CpModel()
    allowed, needs = _allowed(grid, obstacles, nets, pins)
    for index, terminal in ((i, t) for net in nets for i, t in enumerate(terminals[net])):
        if not _nodes(grid, terminal):
            raise RoutingError(f"{cell}: terminal {index} of net {terminal.net} ({terminal}) meets no grid node",
                               "MODEL_INVALID")
    use = {key: model.NewBoolVar("") for key in allowed if window is None or key[1] in window}

    # Bridge every gap to fixed metal of the same net
    for (net, position), gaps in needs.items():
        if (net, position) in use:
            for gap in gaps:
                options = [use[(net, b)] for b in grid.closers(gap) if b != position and (net, b) in use]
                if options:
                    model.Add(sum(options) >= 1).OnlyEnforceIf(use[(net, position)])
                else:
                    model.Add(use[(net, position)] == 0)

    occupied = {}
    for position in range(len(elements)):
        owners = [use[(net, position)] for net in nets if (net, position) in use]
        if owners:
            occupied[position] = model.NewBoolVar("")
            model.Add(sum(owners) == occupied[position])

    # Keep nets apart, vias apart, pads clear, and one net's gaps bridged
    if len(nets) > 1:
        for first, second in grid.other_net:
            if first in occupied and second in occupied:
                for net in nets:
                    if (net, first) in use:
                        model.Add(use[(net, first)] + occupied[second] - use.get((net, second), 0) <= 1)
                    if (net, second) in use:
                        model.Add(use[(net, second)] + occupied[first] - use.get((net, first), 0) <= 1)
    for first, second in grid.via_pairs:
        if first in occupied and second in occupied:
            model.Add(occupied[first] + occupied[second] <= 1)
    for pad, other in grid.keepouts:
        if pad in occupied and other in occupied:
            model.Add(occupied[pad] + occupied[other] <= 1)
    for first, second, gaps in grid.gaps:
        for net in nets:
            if (net, first) in use and (net, second) in use:
                for gap in gaps:
                    options = [use[(net, b)] for b in grid.closers(gap) if (net, b) in use]
                    model.Add(use[(net, first)] + use[(net, second)] - sum(options) <= 1)

    # Mirror the nets of each differential pair about the axis, pads aside
    for left, right in mirror_nets:
        if left not in nets or right not in nets:
            continue
        for net, other in ((left, right), (right, left)):
            for position in range(len(elements)):
                if (net, position) not in use or elements[position].kind == "pad":
                    continue
                twin = mirrored.get(position) if mirrored else None
                if twin is None or (other, twin) not in use:
                    model.Add(use[(net, position)] == 0)
                else:
                    model.Add(use[(net, position)] == use[(other, twin)])

    # Connect every terminal, and the access pad of a pin, to the first terminal
    cost = []
    for net in nets:
        arcs = []
        for position, element in enumerate(elements):
            if (net, position) not in use:
                continue
            if element.kind == "pad":
                arcs.append((element.a, ("A", net), position))
            else:
                arcs.append((element.a, element.b, position))
                arcs.append((element.b, element.a, position))
            cost.append((element.cost + (DEAR_COST if position in dear else 0)) * use[(net, position)])
        for index, terminal in enumerate(terminals[net]):
            nodes = _nodes(grid, terminal)
            if not nodes:
                raise RoutingError(f"{cell}: terminal {index} of net {net} ({terminal}) meets no grid node",
                                   "MODEL_INVALID")
            for node in nodes:
                arcs.append((("T", net, index), node, None))
                arcs.append((node, ("T", net, index), None))
        sinks = [("T", net, index) for index in range(1, len(terminals[net]))]
        if net in pins:
            pads = [use[(net, position)] for position, element in enumerate(elements)
                    if element.kind == "pad" and (net, position) in use]
            if not pads:
                raise RoutingError(f"{cell}: pin {net} has no free access point on the track grid", "INFEASIBLE")
            model.Add(sum(pads) == 1)
            sinks.append(("A", net))
        root = ("T", net, 0)
        for sink in sinks:
            flows = {}
            balance = {}
            for tail, head, position in arcs:
                if head == root or tail == sink or (head[0] == "A" and sink[0] != "A"):
                    continue
                flow = model.NewBoolVar("")
                if position is not None:
                    flows.setdefault(position, []).append(flow)
                balance.setdefault(tail, []).append(-flow)
                balance.setdefault(head, []).append(flow)
            for position, carried in flows.items():
                model.Add(sum(carried) <= use[(net, position)])
            for node, terms in balance.items():
                model.Add(sum(terms) == (-1 if node == root else 1 if node == sink else 0))

    model.Minimize(sum(cost))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = det_limit
    solver.parameters.linearization_level = 2
    solver.parameters.symmetry_level = 0
    solver.parameters.cp_model_probing_level = 1
    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        raise RoutingError(f"{cell}: group {'/'.join(nets)}: status {name} after {solver.deterministic_time:.2f} "
                           f"of {det_limit:.2f} deterministic time", name)

    shapes = []
    access = {}
    wire = vias = 0
    for (net, position), variable in sorted(use.items()):
        if not solver.Value(variable):
            continue
        element = elements[position]
        shapes += [Box(box.layer, box.x0, box.y0, box.x1, box.y1, net) for box in element.shapes]
        if element.kind == "pad":
            access[net] = (grid.columns[element.a[1]], grid.rows[element.a[2]])
            shapes += list(element.keepout)
        elif element.kind == "via":
            vias += 1
        else:
            wire += element.cost
    wall = time.time() - started
    return shapes, access, Solve(tuple(nets), name, wall, solver.deterministic_time, wire, vias)


def _meets(grid, elements, drawn):
    """Whether routed shapes clash with any shape of the given elements."""
    shapes = [shape for position in elements for shape in grid.elements[position].shapes]
    for box in drawn:
        for shape in shapes:
            if shape.layer == box.layer and _clash(shape, box):
                return True
    return False


def _solve_staged(cell, grid, terminals, obstacles, group, det_limit, seed, pins, window, dear, log):
    """Route a one-net group terminal by terminal: each stage joins the terminal nearest to the
    metal routed so far, which takes part as one terminal, and a pin's pad joins last."""
    net = group[0]
    remaining = list(terminals[net][1:])
    nodes = set(_nodes(grid, terminals[net][0]))
    drawn = []
    access = {}
    wall = det = wire = vias = 0

    def distance(terminal):
        xs = [grid.columns[column] for _, column, _ in nodes]
        ys = [grid.rows[row] for _, _, row in nodes]
        box = terminal.shape
        return min(max(0, box.x0 - x, x - box.x1) + max(0, box.y0 - y, y - box.y1) for x, y in zip(xs, ys))

    while remaining or (net in pins and not access):
        stage = [_Joined(net, tuple(sorted(nodes)))]
        if remaining:
            terminal = min(remaining, key=distance)
            remaining.remove(terminal)
            stage.append(terminal)
        last = not remaining
        shapes, pads, solve = _solve(cell, grid, {**terminals, net: stage}, obstacles + drawn, group, (), None,
                                     det_limit, seed, pins if last else (), window, dear)
        if log:
            log(f"route {cell}: {net}: stage joins {len(stage) - 1} terminal{'s' if len(stage) > 2 else ''}"
                f"{' and its pad' if last and net in pins else ''}, {solve.status}, {solve.det_time:.2f} deterministic")
        drawn += shapes
        access.update(pads)
        for box in shapes:
            if _layer_of(box) in LAYERS and box.net != KEEPOUT:
                nodes.update(_terminal_nodes(grid, box))
        if len(stage) == 2:
            nodes.update(_nodes(grid, stage[1]))
        wall += solve.wall_s
        det += solve.det_time
        wire += solve.wire_nm
        vias += solve.vias
    return drawn, access, Solve(tuple(group), "OPTIMAL", wall, det, wire, vias)


def _solve_in_corridor(cell, grid, terminals, obstacles, group, group_seed, later, mirror_nets, mirrored,
                       det_limit, seed, pins, log, steps=None):
    """Solve a group in a corridor of CORRIDOR steps around its seed without the later seeds'
    elements, and then in one of REPAIR_CORRIDOR steps with them at DEAR_COST each, where a one-net
    group joins its terminals a stage at a time, and as one model where a stage finds no route.
    Given steps, only the second is tried, that wide."""
    attempts = [(CORRIDOR, True), (REPAIR_CORRIDOR, False)]
    if steps is not None:
        attempts = [(steps, False)]
    for number, (steps, spare) in enumerate(attempts):
        kept = _corridor(grid, group_seed[0], steps)
        if len(group) == 2:
            kept |= set(filter(None, (_twin_node(grid, node) for node in kept)))
        window = {position for position, element in enumerate(grid.elements)
                  if element.a in kept and element.b in kept and not (spare and position in later)}
        try:
            if len(group) == 1 and not spare:
                try:
                    return _solve_staged(cell, grid, terminals, obstacles, group, det_limit, seed, pins, window,
                                         frozenset(later), log)
                except RoutingError as error:
                    # An early stage can take the only way of a later one, which one model would see
                    if error.status not in ("INFEASIBLE", "UNKNOWN", "FEASIBLE"):
                        raise
                    if log:
                        log(f"route {cell}: {group[0]}: a stage ends {error.status}, solved again as one model")
            return _solve(cell, grid, terminals, obstacles, group, mirror_nets, mirrored, det_limit, seed, pins,
                          window, frozenset(later))
        except RoutingError as error:
            # A pair's model that finds nothing within its limit would only grow in a wider corridor
            last = number == len(attempts) - 1
            if last or error.status not in ("INFEASIBLE", "UNKNOWN", "FEASIBLE") or \
                    (error.status != "INFEASIBLE" and len(group) == 2):
                raise
            if log:
                next_steps = attempts[number + 1][0]
                log(f"route {cell}: {'/'.join(group)}: {error.status} beside the later seeds, solved again "
                    f"in a corridor of {next_steps} steps where they cost more")


def route(drawing, fixed, columns, rows, mirror_nets=(), axis2=None, det_limit=5.0, seed=1,
          supplies=("VDD", "VSS"), pins=(), track_pitch=480, order=(), top_layer="Metal2",
          rounds=NEGOTIATION_ROUNDS, log=None):
    """Route every net of drawing.terminals on a grid of Metal1 up to top_layer, one net group at a time.

    fixed: shapes already drawn (rails, straps, strips, pads) as Box with a net.
    A group is a net alone, or the two nets of a differential pair, routed as mirror images.
    pins: nets that need an access pad on a Metal1 node whose x is a multiple of track_pitch.
    order: nets to route first, in that order; mirror pairs follow, then nets that reach a strap,
    then the rest, short before long.
    Every group must be solved to optimality; any other status fails the routing.
    """
    started = time.time()
    if not isinstance(rounds, int) or isinstance(rounds, bool) or rounds < 1:
        raise RoutingError(f"{drawing.cell}: negotiation rounds must be a positive count, not {rounds!r}",
                           "MODEL_INVALID")
    if top_layer not in LAYERS[1:]:
        raise RoutingError(f"{drawing.cell}: top layer {top_layer} is not one of {', '.join(LAYERS[1:])}",
                           "MODEL_INVALID")
    grid = _Grid(sorted(set(columns)), sorted(set(rows)), track_pitch, LAYERS[:LAYERS.index(top_layer) + 1])
    mirrored = _mirror_map(grid, axis2) if axis2 is not None else None
    if axis2 is not None:
        grid.mirrored = mirrored
        grid.columns_mirror = _mirror_columns(grid, axis2)
    pins = set(pins)

    terminals = {}
    for terminal in drawing.terminals:
        terminals.setdefault(terminal.net, []).append(terminal)
    terminals = _split_straps(terminals, supplies, pins)
    routed = sorted(net for net, group in terminals.items()
                    if (len(group) > 1 or net in pins) and net not in supplies)
    groups = [(left, right) for left, right in mirror_nets if left in routed and right in routed]
    grouped = {net for group in groups for net in group}
    groups += [(net,) for net in routed if net not in grouped]
    obstacles = [box for box in fixed if _layer_of(box) in LAYERS + CUTS and box.net]
    for net in routed:
        for index, terminal in enumerate(terminals[net]):
            if not _terminal_nodes(grid, terminal.shape):
                raise RoutingError(f"{drawing.cell}: terminal {index} of net {net} ({terminal.shape}) meets no grid node",
                                   "MODEL_INVALID")

    # Route the named nets first, then mirror pairs, nets to a strap, and short nets before long ones
    def rank(group):
        named = [order.index(_base(net)) for net in group if _base(net) in order]
        strap = any(t.kind == "strap" for net in group for t in terminals[net])
        xs = [x for net in group for t in terminals[net] if t.kind != "strap" for x in (t.shape.x0, t.shape.x1)]
        span = max(xs) - min(xs) if xs else 0
        return (min(named) if named else len(order), -len(group), not strap, span, group)
    groups.sort(key=rank)

    # Seed every group without clashes, then solve each group exactly in a corridor around its
    # seed that leaves out every element that the seeds still to come take or exclude
    seeds, blocked = _negotiate(drawing.cell, grid, terminals, obstacles, groups, pins, rounds, log)
    fixed_obstacles = obstacles
    routed = {}
    pending = list(groups)
    ripups = 0
    visited = {}
    while pending:
        group = pending.pop(0)
        later = set().union(*(blocked[other] for other in pending))
        obstacles = fixed_obstacles + [box for drawn, _, _ in routed.values() for box in drawn]
        costs = [element.cost + (SHARE_COST * rounds if position in later else 0)
                 for position, element in enumerate(grid.elements)]

        # Seed a group again where routed metal now blocks its seed, avoiding what later seeds hold
        # where it can. A negotiation that ended with nothing contested leaves no such seed.
        stuck = False
        allowed = _allowed(grid, obstacles, sorted(group), pins)[0]
        usable = {position for net, position in allowed}
        if not seeds[group][1] <= usable:
            try:
                seeds[group] = _group_seed(drawing.cell, grid, terminals, allowed, group, pins, costs)
                blocked[group] = _excluded(grid, seeds[group])
                if log:
                    log(f"route {drawing.cell}: {'/'.join(group)}: seeded again around routed metal")
            except RoutingError:
                stuck = True
        if not stuck:
            try:
                solved = _solve_in_corridor(drawing.cell, grid, terminals, obstacles, group, seeds[group],
                                            later - seeds[group][1], mirror_nets, mirrored, det_limit, seed,
                                            pins, log)
            except RoutingError as error:
                if error.status not in ("INFEASIBLE", "UNKNOWN", "FEASIBLE"):
                    raise
                stuck = True

        # Rip up the routed groups that the group's seed on the bare grid meets, and route them again next
        if stuck:
            if ripups == RIP_UPS:
                raise RoutingError(f"{drawing.cell}: group {'/'.join(group)}: no route after {RIP_UPS} rip-ups",
                                   "INFEASIBLE")
            ripups += 1

            # Fail at once where lifting has come back to a state it has been in
            state = (group, tuple((other, tuple(routed[other][0])) for other in sorted(routed)))
            if state in visited:
                raise RoutingError(f"{drawing.cell}: group {'/'.join(group)}: rip-up {ripups} comes back to the "
                                   f"routing of rip-up {visited[state]}", "INFEASIBLE")
            visited[state] = ripups

            # Seed on the bare grid, where an element that routed metal blocks costs LIFT_COST more,
            # so that the seed lifts as few groups as it can
            bare = _allowed(grid, fixed_obstacles, sorted(group), pins)[0]
            lifting = [cost + (LIFT_COST if position not in usable else 0) for position, cost in enumerate(costs)]
            seeds[group] = _group_seed(drawing.cell, grid, terminals, bare, group, pins, lifting)
            ripped = [other for other, (drawn, _, _) in routed.items() if _meets(grid, seeds[group][1], drawn)]
            solved = None

            # A seed clear of routed metal gets a wide corridor of its own, and after that the seed at
            # plain costs decides what is lifted
            if not ripped:
                try:
                    solved = _solve_in_corridor(drawing.cell, grid, terminals, obstacles, group, seeds[group],
                                                later - seeds[group][1], mirror_nets, mirrored, det_limit, seed,
                                                pins, log, steps=REPAIR_CORRIDOR)
                    if log:
                        log(f"route {drawing.cell}: {'/'.join(group)}: routed in a corridor of {REPAIR_CORRIDOR} "
                            "steps around its way clear of routed metal")
                except RoutingError as error:
                    if error.status not in ("INFEASIBLE", "UNKNOWN", "FEASIBLE"):
                        raise
                    seeds[group] = _group_seed(drawing.cell, grid, terminals, bare, group, pins, costs)
                    ripped = [other for other, (drawn, _, _) in routed.items()
                              if _meets(grid, seeds[group][1], drawn)]
            blocked[group] = _excluded(grid, seeds[group])

            # With nothing routed in its way, a group gets a wider corridor around its bare seed instead
            if ripped:
                for other in ripped:
                    del routed[other]
                if log:
                    log(f"route {drawing.cell}: {'/'.join(group)}: no route beside routed metal; rip-up {ripups} "
                        f"of {RIP_UPS} lifts {', '.join('/'.join(other) for other in ripped)}")
                pending = [group] + ripped + pending
                continue
            if solved is None:
                if log:
                    log(f"route {drawing.cell}: {'/'.join(group)}: no routed group in its way, solved again in "
                        f"a corridor of {REPAIR_CORRIDOR} steps")
                solved = _solve_in_corridor(drawing.cell, grid, terminals, obstacles, group, seeds[group],
                                            later - seeds[group][1], mirror_nets, mirrored, det_limit, seed, pins,
                                            log, steps=REPAIR_CORRIDOR)
        drawn, pads, solve = solved
        if log:
            log(f"route {drawing.cell}: {'/'.join(solve.group)}: {solve.status}, {solve.wall_s:.2f} s wall, "
                f"{solve.det_time:.2f} deterministic, {solve.wire_nm} nm, {solve.vias} vias")
        routed[group] = ([replace(box, net=_base(box.net)) for box in drawn], pads, solve)
    shapes = [box for group in groups for box in routed[group][0] if box.net != KEEPOUT]
    solves = [routed[group][2] for group in groups]
    access = {}
    for group in groups:
        access.update(routed[group][1])
    return Routing(shapes, "OPTIMAL", time.time() - started, sum(s.det_time for s in solves),
                   sum(s.wire_nm for s in solves), sum(s.vias for s in solves), solves, access)
