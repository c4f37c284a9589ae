"""Standby current of the planned cells"""

from common import (CHOSEN, CORNERS, INVERTER, NMOS_FINGER, PMOS_FINGER, STANDBY_RATIO_MIN, deck, describe,
                    measure, number, size, sleep_deck, table)
from fabcml.ngspice import check_range

LEVELS = ("A", "B", "C")


def stage(prefix, point, depth, scale):
    """One gate of the given stack depth with its own loads, tail and footer."""
    load = size(point.load_w * scale, point.load_l, PMOS_FINGER)
    tail = size(point.tail_w * scale, point.tail_l, NMOS_FINGER)
    footer = size(point.tail_w * scale, 0.13, NMOS_FINGER)
    lines = [f"XM{prefix}LY {prefix}Y VRFP VDD VDD sg13_lv_pmos {load}",
             f"XM{prefix}LYN {prefix}Y_N VRFP VDD VDD sg13_lv_pmos {load}"]

    # stack the pairs, the first level on top
    drain = f"{prefix}Y_N"
    for level in range(depth):
        source = f"{prefix}TAIL" if level == depth - 1 else f"{prefix}N{level + 1}"
        name = LEVELS[level]
        lines.append(f"XM{prefix}{name} {drain} {name} {source} VSS sg13_lv_nmos {point.pair_size}")
        lines.append(f"XM{prefix}{name}N {prefix}Y {name}_N {source} VSS sg13_lv_nmos {point.pair_size}")
        drain = source
    lines.append(f"XM{prefix}T {prefix}TAIL VRFN {prefix}FOOT VSS sg13_lv_nmos {tail}")
    lines.append(f"XM{prefix}F {prefix}FOOT SLEEP_N VSS VSS sg13_lv_nmos {footer}")
    return lines


def path_cell(name, depth, stages=1, scale=1):
    """A sleep path: stages gates of one depth behind one sleep inverter."""
    nmos, pmos = INVERTER
    lines = [f".subckt {name} A A_N B B_N C C_N SLEEP VRFN VRFP VDD VSS"]
    for k in range(stages):
        lines += stage(f"S{k}" if stages > 1 else "", CHOSEN, depth, scale)
    lines += [f"XMSN SLEEP_N SLEEP VSS VSS sg13_lv_nmos {nmos}",
              f"XMSP SLEEP_N SLEEP VDD VDD sg13_lv_pmos {pmos}",
              f".ends {name}", ""]
    return "\n".join(lines)


# Distinct sleep paths: name, depth, stages, scale and what they stand for
PATHS = (
    ("depth1", 1, 1, 1, "one tail and footer under one pair"),
    ("depth2", 2, 1, 1, "one tail and footer under two levels"),
    ("depth3", 3, 1, 1, "one tail and footer under three levels"),
    ("double", 1, 1, 2, "tail, footer and loads doubled"),
    ("three_stages", 2, 3, 1, "three two-level stages, a tail and footer each"),
)

# Planned cells: name, path, extra inverter leakage ("", "input high" or "either")
CELLS = (
    ("mcml_buf_1", "depth1", ""),
    ("mcml_and2_1", "depth2", ""),
    ("mcml_dlat_1", "depth2", ""),
    ("mcml_fromcmos_1", "depth1", "either"),
    ("mcml_tocmos_1", "depth1", "input high"),
    ("mcml_buf_2", "double", ""),
    ("mcml_mux2_1", "depth2", ""),
    ("mcml_xor2_1", "depth2", ""),
    ("mcml_xor3_1", "depth3", ""),
    ("mcml_maj3_1", "depth3", ""),
    ("mcml_mux4_1", "depth3", ""),
    ("mcml_boothsel_1", "three_stages", ""),
)


def path_deck(path, depth, stages, scale):
    corner = CORNERS["tt"]
    name = f"path_{path}"
    instance = f"XC a an a an a an sleep vrfn vrfp vddc 0 {name}"
    probes = []
    if stages == 1:
        probes.append(("tail_source_v", "v(xc.foot)"))
        tails = ("xc.",)
    else:
        tails = tuple(f"xc.s{k}" for k in range(stages))
    return sleep_deck(f"standby_{path}_tt", f"sleep path {path} tt", CHOSEN, corner,
                      path_cell(name, depth, stages, scale), instance, probes, tails=tails)


def inverter_deck():
    corner = CORNERS["tt"]
    nmos, pmos = INVERTER
    body = f"""\
* minimum inverter on its own supply
VDDC vddc 0 dc {corner.vdd:g}
VIN in 0 dc 0
XMN out in 0 0 sg13_lv_nmos {nmos}
XMP out in vddc vddc sg13_lv_pmos {pmos}
"""
    control = (f"\n* step the input\ndc VIN 0 {corner.vdd:g} 0.05\n"
               + measure("input_low_na", "-i(VDDC)*1e9", 0)
               + measure("input_high_na", "-i(VDDC)*1e9", corner.vdd))
    return deck("standby_inverter_tt", "inverter leakage tt", corner, body, control,
                ("input_low_na", "input_high_na"), shunt=False)


def decks():
    return [path_deck(path, depth, stages, scale) for path, depth, stages, scale, _ in PATHS] + [inverter_deck()]


def tables(results):
    paths = {path: results[f"standby_{path}_tt"] for path, *_ in PATHS}
    inverter = results["standby_inverter_tt"]
    extra = {"": 0.0, "input high": inverter["input_high_na"],
             "either": max(inverter["input_low_na"], inverter["input_high_na"])}
    described = {path: words for path, *_, words in PATHS}
    out = []

    # judge each planned cell
    rows = []
    failed = []
    for cell, path, leak in CELLS:
        tail = paths[path]["awake_ua"]
        standby = paths[path]["standby_na"] + extra[leak]
        ratio = tail * 1e3 / standby
        check = check_range(f"{cell} standby ratio", ratio, STANDBY_RATIO_MIN, None)
        if not check.passed:
            failed.append(cell)
        note = described[path] + (f", plus an inverter ({leak})" if leak else "")
        rows.append([cell, note, number(tail, 2), number(standby, 3), f"{ratio:.0f}", check.verdict])
    out.append(table(
        "Standby current of each planned cell at tt from its sleep path's leakage, with the cell's SLEEP at "
        "1, the bias awake and the inputs at the worst stated levels in the state with every input 1. The "
        "converters are assumed to sleep like a buffer (one tail on one footer) plus one minimum inverter "
        f"(NMOS {describe(INVERTER[0])}, PMOS {describe(INVERTER[1])}): mcml_tocmos_1's output inverter "
        "has its input pulled to VDD, and mcml_fromcmos_1's input inverter leaks with A at either level, the "
        "larger counting. The tail current is the path's supply current awake",
        ["cell", "sleep path", "tail uA", "standby nA", "ratio", f"at least {STANDBY_RATIO_MIN:.0f}"], rows))

    # list the paths themselves
    rows = [[path, number(paths[path]["awake_ua"], 2), number(paths[path]["standby_na"], 3),
             number(paths[path]["tail_source_v"], 3) if "tail_source_v" in paths[path] else ""]
            for path, *_ in PATHS]
    rows.append(["inverter, input low", "", number(inverter["input_low_na"], 3), ""])
    rows.append(["inverter, input high", "", number(inverter["input_high_na"], 3), ""])
    out.append(table(
        "Sleep paths simulated at tt, at the chosen sizes, with the tail source node's voltage in sleep",
        ["path", "awake uA", "standby nA", "tail source in sleep V"], rows))

    if failed:
        raise RuntimeError(f"standby: ratio under {STANDBY_RATIO_MIN:.0f} for {', '.join(failed)}")
    return out
