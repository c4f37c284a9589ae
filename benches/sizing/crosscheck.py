"""Cross-checks at the chosen point"""

from common import (CHOSEN, CORNERS, HIGH_DROP, LOW_DROP, MID_DROP, bias, buffer_cell, deck, fig, inputs,
                    measure, number, sleep_deck, start, table)
from fabcml.ngspice import check_range

RATIO = (0.8, 1.25)
NMOS = "nsg13_lv_nmos"
PMOS = "nsg13_lv_pmos"


def device(name, quantity, kind=NMOS):
    return f"@n.xbuf.{name}.{kind}[{quantity}]"


def awake_body(corner):
    return (buffer_cell("buf", CHOSEN) + "\n" + bias(CHOSEN, corner) + "\n" + inputs(corner) + f"""
* cell on its own supply, awake
VDDC vddc 0 dc {corner.vdd:g}
VSL sleep 0 dc 0
XBUF a an sleep vrfn vrfp y yn vddc 0 buf
{start("xbuf.")}""")


def gain_deck():
    corner = CORNERS["tt"]
    spread = LOW_DROP - HIGH_DROP
    body = awake_body(corner).replace(f"VD vd 0 dc {spread:g}", "VD vd 0 dc 0 ac 1")
    control = f"""
* read the pair and load at the switching point
op
""" + (fig("pair_gm_us", f"{device('xma', 'gm')}*1e6")
       + fig("pair_gds_us", f"{device('xma', 'gds')}*1e6")
       + fig("load_gds_us", f"{device('xmlyn', 'gds', PMOS)}*1e6")
       + fig("switching_y_v", "v(y)")) + """
* take the small-signal gain at 1 kHz
ac dec 10 100 1e6
let ac_gain_vector = mag(v(y) - v(yn))/mag(v(a) - v(an))
meas ac ac_gain find ac_gain_vector at=1e3
""" + fig("ac_gain_value", "ac_gain") + f"""
* repeat the sweep that the study's gain figure uses
dc VD -0.05 0.05 0.25m
""" + measure("dc_gain", "deriv(v(y) - v(yn))", 0)
    required = ("pair_gm_us", "pair_gds_us", "load_gds_us", "switching_y_v", "ac_gain_value", "dc_gain")
    return deck("crosscheck_gain_tt", "gain cross-check tt", corner, body, control, required)


def swing_deck():
    corner = CORNERS["tt"]
    control = "\n* read state 1, A high\nop\n" + (
        fig("swing_mv", "(v(y) - v(yn))*1000")
        + fig("tail_ua", "-i(VDDC)*1e6")
        + fig("low_load_ua", f"abs({device('xmlyn', 'ids', PMOS)})*1e6")
        + fig("high_load_ua", f"abs({device('xmly', 'ids', PMOS)})*1e6")
        + fig("low_drop_mv", "(v(vddc) - v(yn))*1000")
        + fig("on_pair_ua", f"abs({device('xma', 'ids')})*1e6")
        + fig("off_pair_ua", f"abs({device('xman', 'ids')})*1e6"))
    required = ("swing_mv", "tail_ua", "low_load_ua", "high_load_ua", "low_drop_mv", "on_pair_ua", "off_pair_ua")
    return deck("crosscheck_swing_tt", "swing and steering cross-check tt", corner, awake_body(corner), control,
                required)


def standby_deck():
    corner = CORNERS["tt"]
    probes = [("footer_off_pa", f"abs({device('xmf', 'ids')})*1e12"),
              ("inverter_off_pa", f"abs({device('xmsp', 'ids', PMOS)})*1e12"),
              ("load_gate_pa", f"(abs({device('xmly', 'ige', PMOS)}) + abs({device('xmlyn', 'ige', PMOS)}))*1e12")]
    instance = "XBUF a an sleep vrfn vrfp y yn vddc 0 buf"
    return sleep_deck("crosscheck_standby_tt", "standby cross-check tt", CHOSEN, corner,
                      buffer_cell("buf", CHOSEN), instance, device_probes=probes, tails=("xbuf.",))


def decks():
    return [gain_deck(), swing_deck(), standby_deck()]


def tables(results):
    gain = results["crosscheck_gain_tt"]
    swing = results["crosscheck_swing_tt"]
    standby = results["crosscheck_standby_tt"]

    # pair each simulated figure with its hand value
    hand_gain = gain["pair_gm_us"] / (gain["load_gds_us"] + gain["pair_gds_us"])
    load_ohm = swing["low_drop_mv"] * 1e-3 / (swing["low_load_ua"] * 1e-6)
    hand_swing = swing["tail_ua"] * 1e-6 * load_ohm * 1e3
    load_steering = swing["low_load_ua"] / swing["tail_ua"] * 100
    pair_steering = swing["on_pair_ua"] / (swing["on_pair_ua"] + swing["off_pair_ua"]) * 100
    off_sum = (standby["footer_off_pa"] + standby["inverter_off_pa"] + standby["load_gate_pa"]) * 1e-3
    checks = [
        ("gain, .ac at 1 kHz against gm / (gds load + gds pair)", gain["ac_gain_value"], hand_gain,
         f"gm {gain['pair_gm_us']:.1f} uS, gds {gain['load_gds_us']:.1f} and {gain['pair_gds_us']:.1f} uS; "
         f"the .dc sweep gives {gain['dc_gain']:.3f}"),
        ("swing mV, simulated against I times Vds/Id of the on load", swing["swing_mv"], hand_swing,
         f"I {swing['tail_ua']:.2f} uA, R {load_ohm / 1e3:.2f} kohm"),
        ("steering %, load current against pair branch currents", load_steering, pair_steering,
         f"on pair {swing['on_pair_ua']:.2f} uA, off pair {swing['off_pair_ua']:.3f} uA"),
        ("standby nA, VDD pin against the off devices of the sleep path and the loads' gate current",
         standby["standby_na"], off_sum,
         f"footer {standby['footer_off_pa']:.1f} pA, inverter PMOS {standby['inverter_off_pa']:.1f} pA, "
         f"loads to VRFP {standby['load_gate_pa']:.1f} pA"),
    ]

    # judge each ratio
    rows = []
    failed = []
    for what, simulated, hand, basis in checks:
        ratio = simulated / hand
        check = check_range(what, ratio, *RATIO)
        if not check.passed:
            failed.append(what)
        rows.append([what, number(simulated), number(hand), number(ratio), check.verdict, basis])
    out = [table(
        f"Cross-checks at the chosen point at tt; a ratio outside {RATIO[0]} to {RATIO[1]} fails. Gain is "
        f"taken at the switching point (both inputs at VDD - {MID_DROP * 1000:.0f} mV), swing and steering in "
        "state 1 at the worst stated levels, standby with the cell's SLEEP at 1 and the bias awake",
        ["figure", "simulated", "hand", "ratio", "0.8 to 1.25", "basis"], rows)]
    if failed:
        raise RuntimeError(f"crosscheck: ratio out of range for {'; '.join(failed)}")
    return out
