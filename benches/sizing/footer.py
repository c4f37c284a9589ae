"""Footer against a switched tail gate"""

from common import (BUFFER_PAIRS, CHOSEN, CORNERS, INVERTER, SPEC_CORNERS, WEAK_INVERTER, bias, buffer_cell,
                    buffer_deck, buffer_figures, deck, describe, fig, inputs, number, sites, sleep_deck, start,
                    table)

# Transmission gate and pull-down of the switched tail gate
GATE_NMOS = "w=0.5u l=0.13u ng=1"
GATE_PMOS = "w=0.7u l=0.13u ng=1"
PULL_DOWN = "w=0.5u l=0.13u ng=1"

VARIANTS = ("footer", "switched")
EXTRA = {
    "footer": f"footer {CHOSEN.footer_size.split()[0][2:-1]}",
    "switched": "gate NMOS 0.5, PMOS 0.7, pull-down 0.5",
}
SLEEP_EDGE = 50e-12
WAKE_AT = 1e-9
WAKE_END = 21e-9


def switched_cell(name, point, inverter=INVERTER):
    """The buffer without a footer, its tail gate switched between VRFN and VSS."""
    nmos, pmos = inverter
    return f"""\
.subckt {name} A A_N SLEEP VRFN VRFP Y Y_N VDD VSS
XMLY Y VRFP VDD VDD sg13_lv_pmos {point.load_size}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos {point.load_size}
XMA Y_N A TAIL VSS sg13_lv_nmos {point.pair_size}
XMAN Y A_N TAIL VSS sg13_lv_nmos {point.pair_size}
XMT TAIL TG VSS VSS sg13_lv_nmos {point.tail_size}
XMGN TG SLEEP_N VRFN VSS sg13_lv_nmos {GATE_NMOS}
XMGP TG SLEEP VRFN VDD sg13_lv_pmos {GATE_PMOS}
XMGD TG SLEEP VSS VSS sg13_lv_nmos {PULL_DOWN}
XMSN SLEEP_N SLEEP VSS VSS sg13_lv_nmos {nmos}
XMSP SLEEP_N SLEEP VDD VDD sg13_lv_pmos {pmos}
.ends {name}
"""


def ratio(size_text):
    values = dict(item.split("=") for item in size_text.split())
    return f"{values['w'].rstrip('u')}/{values['l'].rstrip('u')}"


def cell(variant, inverter=INVERTER, name="buf"):
    if variant == "footer":
        return buffer_cell(name, CHOSEN, inverter)
    return switched_cell(name, CHOSEN, inverter)


WAKES = (
    ("footer", "present", INVERTER),
    ("footer", "weak", WEAK_INVERTER),
    ("switched", "present", INVERTER),
    ("switched", "weak", WEAK_INVERTER),
)


def wake_deck(variant, inverter_name, inverter):
    corner = CORNERS["tt"]
    footer = variant == "footer"
    gate_node = "xbuf.sleep_n" if footer else "xbuf.tg"
    body = (cell(variant, inverter) + "\n" + bias(CHOSEN, corner, footer) + "\n" + inputs(corner) + f"""
* cell on its own supply, woken at {WAKE_AT * 1e9:g} ns, VRFN current sensed
VDDC vddc 0 dc {corner.vdd:g}
VSL sleep 0 pulse({corner.vdd:g} 0 {WAKE_AT:g} {SLEEP_EDGE:g} {SLEEP_EDGE:g} 1 2)
VMN vrfn vrfnc dc 0
XBUF a an sleep vrfnc vrfp y yn vddc 0 buf
{start("xbuf.", footer)}""")
    window = f"from={WAKE_AT:g} to={WAKE_END:g}"
    control = f"""
* wake the cell
tran 1p {WAKE_END:g}
let vrfn_current = i(VMN)
let charge = integ(vrfn_current)
meas tran charge_before find charge at={WAKE_AT:g}
meas tran charge_after find charge at={WAKE_END:g}
let total = charge_after - charge_before
let charge_10 = charge_before + 0.1*total
let charge_90 = charge_before + 0.9*total
meas tran time_10 when charge=charge_10 cross=1
meas tran time_90 when charge=charge_90 cross=1
meas tran peak_current max vrfn_current {window}

* time the tail current and the switched gate
let supply = -i(VDDC)
meas tran final_supply avg supply from={WAKE_END - 2e-9:g} to={WAKE_END:g}
let supply_error = abs(supply - final_supply)/final_supply
meas tran settled when supply_error=0.01 cross=last
meas tran gate_final find v({gate_node}) at={WAKE_END:g}
let gate_10 = 0.1*gate_final
let gate_90 = 0.9*gate_final
meas tran gate_rise_10 when v({gate_node})=gate_10 cross=last
meas tran gate_rise_90 when v({gate_node})=gate_90 cross=last
""" + (fig("charge_fc", "total*1e15") + fig("charge_spread_ps", "(time_90 - time_10)*1e12")
       + fig("peak_ua", "peak_current*1e6") + fig("settle_ns", f"(settled - {WAKE_AT:g})*1e9")
       + fig("gate_rise_ps", "(gate_rise_90 - gate_rise_10)*1e12")
       + fig("final_ua", "final_supply*1e6"))
    required = ("charge_fc", "charge_spread_ps", "peak_ua", "settle_ns", "gate_rise_ps", "final_ua")
    return deck(f"footer_wake_{variant}_{inverter_name}_tt", f"{variant} wake-up, {inverter_name} inverter, tt",
                corner, body, control, required)


def sleep_probe_deck(variant):
    corner = CORNERS["tt"]
    footer = variant == "footer"
    instance = "VMN vrfn vrfnc dc 0\nXBUF a an sleep vrfnc vrfp y yn vddc 0 buf"
    probes = [("tail_node_v", "v(xbuf.tail)"), ("vrfn_pa", "i(VMN)*1e12")]
    probes.append(("tail_source_v", "v(xbuf.foot)") if footer else ("tail_gate_v", "v(xbuf.tg)"))
    return sleep_deck(f"footer_sleep_{variant}_tt", f"{variant} in sleep, tt", CHOSEN, corner, cell(variant),
                      instance, probes, footer, tails=("xbuf.",))


def decks():
    out = []
    for variant in VARIANTS:
        for corner in SPEC_CORNERS:
            out.append(buffer_deck(f"footer_dc_{variant}_{corner}", CHOSEN, CORNERS[corner], cell=cell(variant),
                                   footer=variant == "footer", title=f"{variant} buffer {corner}"))
        out.append(sleep_probe_deck(variant))
    out += [wake_deck(*wake) for wake in WAKES]
    return out


def tables(results):
    out = []
    dc = {(variant, corner): buffer_figures(results[f"footer_dc_{variant}_{corner}"])
          for variant in VARIANTS for corner in SPEC_CORNERS}
    asleep = {variant: results[f"footer_sleep_{variant}_tt"] for variant in VARIANTS}

    # place both cells
    print("footer: placing both variants")
    widths = {
        "footer": sites("footer_variant_footer", cell("footer", name="footer_variant_footer"), BUFFER_PAIRS),
        "switched": sites("footer_variant_switched", cell("switched", name="footer_variant_switched"),
                          BUFFER_PAIRS),
    }

    # compare headroom, area and standby
    columns = [(variant, corner) for variant in VARIANTS for corner in SPEC_CORNERS]
    rows = [
        ["footer drop at the unit current, mV"]
        + [number(dc[key]["footer_mv"], 1) if key[0] == "footer" else "none" for key in columns],
        ["tail drain node, state 1, V"] + [number(dc[key]["tail_node_v"]) for key in columns],
        ["VRFN, V"] + [number(dc[key]["vrfn_v"]) for key in columns],
        ["tail current, uA"] + [number(dc[key]["tail_ua"], 2) for key in columns],
        ["swing, mV"] + [number(dc[key]["swing_mv"], 0) for key in columns],
        ["gain"] + [number(dc[key]["gain"]) for key in columns],
        ["width, sites"] + [str(widths[key[0]]) if key[1] == "tt" else "" for key in columns],
        ["devices besides the tail, gate width um"] + [EXTRA[key[0]] if key[1] == "tt" else "" for key in columns],
        ["standby current, nA"] + [number(asleep[key[0]]["standby_na"]) if key[1] == "tt" else ""
                                   for key in columns],
        ["standby ratio"] + [f"{asleep[key[0]]['awake_ua'] * 1e3 / asleep[key[0]]['standby_na']:.0f}"
                             if key[1] == "tt" else "" for key in columns],
        ["tail source node in sleep, V"] + [number(asleep["footer"]["tail_source_v"]) if key == ("footer", "tt")
                                            else "0 (VSS)" if key == ("switched", "tt") else "" for key in columns],
        ["tail gate in sleep, V"] + [number(asleep["switched"]["tail_gate_v"]) if key == ("switched", "tt")
                                     else "VRFN" if key == ("footer", "tt") else "" for key in columns],
        ["VRFN current in sleep, pA"] + [number(asleep[key[0]]["vrfn_pa"], 2) if key[1] == "tt" else ""
                                         for key in columns],
    ]
    out.append(table(
        "Footer against a switched tail gate in the chosen buffer. The footer is "
        f"{describe(CHOSEN.footer_size)}. The switched gate has no footer and drives the tail gate through a "
        f"transmission gate (NMOS {describe(GATE_NMOS)}, PMOS {describe(GATE_PMOS)}) with a pull-down "
        f"({describe(PULL_DOWN)}); its bias has no footer copies. Standby is at tt with the bias awake",
        ["figure", "footer tt", "footer ss", "switched tt", "switched ss"], rows))

    # compare the wake-ups
    rows = []
    for variant, inverter_name, inverter in WAKES:
        figures = results[f"footer_wake_{variant}_{inverter_name}_tt"]
        rows.append([variant, f"{inverter_name}, NMOS {ratio(inverter[0])}, PMOS {ratio(inverter[1])} um",
                     number(figures["gate_rise_ps"], 0), number(figures["charge_fc"], 2),
                     number(figures["charge_spread_ps"], 0), number(figures["peak_ua"], 1),
                     number(figures["settle_ns"], 2), number(figures["final_ua"], 2)])
    out.append(table(
        "Wake-up of one chosen buffer at tt from an ideal VRFN, SLEEP falling in 50 ps: the charge drawn from "
        "VRFN (its integral from the SLEEP edge to 20 ns later), the time over which 10 to 90 % of it flows, its "
        "peak current, and the time until the supply current stays within 1 % of its final value. The gate rise "
        "is that of the footer's gate or of the switched tail gate",
        ["tail switch", "sleep inverter W/L", "gate rise 10-90 % ps", "charge fC", "charge 10-90 % ps",
         "peak VRFN current uA", "tail within 1 % ns", "final current uA"], rows))
    return out
