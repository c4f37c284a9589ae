"""Supply ripple of a buffer chain"""

from common import (CHOSEN, CORNERS, HIGH_DROP, LOW_DROP, STARTING, bias, buffer_cell, deck, fig, number, start,
                    table)

STAGES = 4
MIDDLE = 3
LOAD_FF = 5.0
PERIOD = 1e-9
EDGE = 30e-12
WINDOW = (4e-9, 8e-9)


def chain_deck(label, point):
    corner = CORNERS["tt"]
    high, low = corner.vdd - HIGH_DROP, corner.vdd - LOW_DROP
    lines = [buffer_cell("buf", point), bias(point, corner), f"""\
* square wave at the worst stated levels
VA in0 0 pulse({low:g} {high:g} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
VAN in0n 0 pulse({high:g} {low:g} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
VSL sleep 0 dc 0

* chain, each stage on its own supply and ground"""]
    for k in range(1, STAGES + 1):
        lines.append(f"VDD{k} vdd{k} 0 dc {corner.vdd:g}\n"
                     f"VSS{k} vss{k} 0 dc 0\n"
                     f"X{k} in{k - 1} in{k - 1}n sleep vrfn vrfp in{k} in{k}n vdd{k} vss{k} buf\n"
                     f"CY{k} in{k} 0 {LOAD_FF:g}f\n"
                     f"CYN{k} in{k}n 0 {LOAD_FF:g}f\n"
                     + start(f"x{k}.").rstrip())
    body = "\n".join(lines) + "\n"
    window = f"from={WINDOW[0]:g} to={WINDOW[1]:g}"
    middle = MIDDLE
    control = f"""
* toggle the chain
tran 0.5p {WINDOW[1]:g}
let supply = -i(VDD{middle})
let ground = i(VSS{middle})
let common_mode = (v(in{middle}) + v(in{middle}n))/2
let load_current = {LOAD_FF:g}e-15*deriv(v(in{middle}) + v(in{middle}n))
let output = v(in{middle}) - v(in{middle}n)
meas tran supply_mean avg supply {window}
meas tran supply_max max supply {window}
meas tran supply_min min supply {window}
meas tran ground_max max ground {window}
meas tran ground_min min ground {window}
meas tran common_max max common_mode {window}
meas tran common_min min common_mode {window}
meas tran load_max max load_current {window}
meas tran load_min min load_current {window}
meas tran output_max max output {window}
""" + (fig("mean_ua", "supply_mean*1e6") + fig("peak_to_peak_ua", "(supply_max - supply_min)*1e6")
       + fig("ground_peak_to_peak_ua", "(ground_max - ground_min)*1e6")
       + fig("common_mode_mv", "(common_max - common_min)*1000")
       + fig("load_peak_to_peak_ua", "(load_max - load_min)*1e6")
       + fig("output_swing_mv", "output_max*1000"))
    required = ("mean_ua", "peak_to_peak_ua", "ground_peak_to_peak_ua", "common_mode_mv", "load_peak_to_peak_ua",
                "output_swing_mv")
    return deck(f"ripple_{label}_tt", f"buffer chain ripple, {label} sizes, tt", corner, body, control, required)


POINTS = (("starting", STARTING), ("chosen", CHOSEN))


def decks():
    return [chain_deck(label, point) for label, point in POINTS]


def tables(results):
    rows = []
    for label, point in POINTS:
        figures = results[f"ripple_{label}_tt"]
        ripple = figures["peak_to_peak_ua"] / figures["mean_ua"] * 100
        rows.append([label, f"{point.pair:.2f}", f"{point.swing * 1000:.0f}", point.load_text,
                     number(figures["mean_ua"], 2), number(figures["peak_to_peak_ua"], 2), number(ripple, 1),
                     number(figures["ground_peak_to_peak_ua"], 2), number(figures["common_mode_mv"], 1),
                     number(figures["load_peak_to_peak_ua"], 2), number(figures["output_swing_mv"], 0)])
    return [table(
        f"Supply current of stage {MIDDLE} of {STAGES} buffers in a chain at tt, {LOAD_FF:g} fF on each output, "
        f"the first driven by a {1e-9 / PERIOD:g} GHz square wave at the worst stated levels, over "
        f"{WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns. The ground current is that of the stage's VSS pin, "
        "which is its tail current; the common-mode load current is the current of the two load capacitors "
        "driven in common mode, 5 fF times the rate of change of Y plus Y_N",
        ["sizes", "pair um", "stated mV", "load W/L um", "mean uA", "peak to peak uA", "ripple %",
         "ground peak to peak uA", "output common mode mV", "common-mode load current uA", "output swing mV"],
        rows)]
