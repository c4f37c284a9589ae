"""Buffer against pair, swing, current and load"""

from common import (CHOSEN, CORNERS, GAIN_MIN, SPEC_CORNERS, SWING_MV, TAIL_UA, Point, buffer_deck,
                    buffer_figures, buffer_sites, describe, number, table)
from fabcml.ngspice import check_range, worst

PAIRS = (1.92, 2.88, 3.84, 4.80, 5.76)
SWINGS = (0.250, 0.300, 0.350, 0.400)
CURRENTS = (25.0, 30.0, 35.0)
PRESENT_LOAD = (1.2, 0.3)
LOADS = ((1.44, 0.3), (1.44, 0.5), (2.88, 0.6))

# A replica error above this means the loop ran out of VRFP range
REPLICA_ERROR_MV = 1.0


def points():
    for current in CURRENTS:
        for pair in PAIRS:
            for swing in SWINGS:
                yield Point(pair=pair, swing=swing, current=current,
                            load_w=PRESENT_LOAD[0], load_l=PRESENT_LOAD[1])
    for load_w, load_l in LOADS:
        for pair in PAIRS:
            for swing in SWINGS:
                yield Point(pair=pair, swing=swing, current=30.0, load_w=load_w, load_l=load_l)


def deck_name(point, corner):
    return f"buffer_{point.label}_{corner}"


def decks():
    return [buffer_deck(deck_name(point, corner), point, CORNERS[corner])
            for point in points() for corner in SPEC_CORNERS]


def judge(figures):
    """Checks of one point at one corner."""
    return [
        check_range("gain", figures["gain"], GAIN_MIN, None),
        check_range("swing", figures["swing_mv"], *SWING_MV),
        check_range("tail", figures["tail_ua"], *TAIL_UA),
        check_range("VRFP loop", abs(figures["replica_error_mv"]), None, REPLICA_ERROR_MV),
    ]


def evaluate(results):
    """Figures and failed rows of every point at tt and ss."""
    table_rows = {}
    for point in points():
        corners = {corner: buffer_figures(results[deck_name(point, corner)]) for corner in SPEC_CORNERS}
        failed = [f"{check.name} {corner}" for corner in SPEC_CORNERS for check in judge(corners[corner])
                  if not check.passed]
        table_rows[point] = (corners, failed)
    return table_rows


def fingers(width):
    count = int(Point(pair=width).pair_size.split("ng=")[1])
    return f"{width:.2f} ({count})"


def row(point, corners, failed, sites):
    tt, ss = corners["tt"], corners["ss"]
    return [fingers(point.pair), sites, f"{point.swing * 1000:.0f}",
            number(tt["gain"]), number(ss["gain"]),
            f"{tt['swing_mv']:.0f}", f"{ss['swing_mv']:.0f}",
            number(tt["tail_ua"], 2), number(ss["tail_ua"], 2),
            number(tt["vrfp_v"]), number(ss["vrfp_v"]),
            "yes" if not failed else "no: " + ", ".join(failed)]


HEADER = ["pair um (fingers)", "sites", "stated mV", "gain tt", "gain ss", "swing tt mV", "swing ss mV",
          "tail tt uA", "tail ss uA", "VRFP tt V", "VRFP ss V", "meets gain, swing and tail"]


def tables(results):
    evaluated = evaluate(results)
    print("buffer: placing the variants")
    sites = {point: buffer_sites(point) for point in evaluated}
    out = []

    # one table per unit current at the present load
    for current in CURRENTS:
        rows = [row(point, *evaluated[point], sites[point]) for point in evaluated
                if point.current == current and (point.load_w, point.load_l) == PRESENT_LOAD]
        tail = Point(current=current)
        out.append(table(
            f"Buffer at {current:g} uA with the present load ({describe(tail.load_size)}), a tail of "
            f"{describe(tail.tail_size)} and a footer of {describe(tail.footer_size)}",
            HEADER, rows))

    # one table per other load at 30 uA
    for load_w, load_l in LOADS:
        rows = [row(point, *evaluated[point], sites[point]) for point in evaluated
                if (point.load_w, point.load_l) == (load_w, load_l)]
        load = Point(load_w=load_w, load_l=load_l)
        out.append(table(f"Buffer at 30 uA with a load of {describe(load.load_size)}", HEADER, rows))

    # list the points that meet every row at both corners
    passing = [point for point, (_, failed) in evaluated.items() if not failed]
    if not passing:
        raise RuntimeError("buffer: no point meets gain, swing and tail at tt and ss")
    passing.sort(key=lambda point: (sites[point], -min(evaluated[point][0][c]["gain"] for c in SPEC_CORNERS)))
    narrowest = sites[passing[0]]
    rows = []
    for point in passing:
        corners = evaluated[point][0]
        _, gain = worst({c: corners[c]["gain"] for c in SPEC_CORNERS}, "min")
        _, swing_low = worst({c: corners[c]["swing_mv"] for c in SPEC_CORNERS}, "min")
        _, swing_high = worst({c: corners[c]["swing_mv"] for c in SPEC_CORNERS}, "max")
        _, tail_low = worst({c: corners[c]["tail_ua"] for c in SPEC_CORNERS}, "min")
        _, tail_high = worst({c: corners[c]["tail_ua"] for c in SPEC_CORNERS}, "max")
        note = []
        if sites[point] == narrowest:
            note.append("narrowest")
        if point == CHOSEN:
            note.append("chosen")
        rows.append([fingers(point.pair), f"{point.swing * 1000:.0f}", f"{point.current:g}", point.load_text,
                     sites[point], number(gain), f"{swing_low:.0f} to {swing_high:.0f}",
                     f"{tail_low:.2f} to {tail_high:.2f}", number(corners["ss"]["vrfp_v"]),
                     ", ".join(note)])
    out.append(table(
        "Buffer points that meet gain (at least 1.5), swing (200 to 400 mV) and tail current "
        "(25.5 to 34.5 uA) at tt and ss, narrowest first. VRFP is given at ss, where the bias amplifier's "
        "range binds",
        ["pair um (fingers)", "stated mV", "unit uA", "load W/L um", "sites", "least gain", "swing mV",
         "tail uA", "VRFP ss V", "note"], rows))

    # hold the chosen point to the rows
    if CHOSEN not in evaluated:
        raise RuntimeError(f"buffer: the chosen point {CHOSEN.label} is not in the sweep")
    if CHOSEN not in passing:
        raise RuntimeError(f"buffer: the chosen point {CHOSEN.label} fails {', '.join(evaluated[CHOSEN][1])}")
    print(f"buffer: {len(passing)} of {len(evaluated)} points meet every row, narrowest {narrowest} sites")
    return out
