"""Latch hold in time"""

from dataclasses import replace
from pathlib import Path

from common import CHOSEN, CORNERS, HIGH_DROP, LOW_DROP, SPEC_CORNERS, SWING_MV, bias, deck, table

GATES = Path(__file__).resolve().parent / "gates"

# Pair choices, upper over lower in um, and the stated swing in mV
CHOICES = ((2.88, 1.92, 350), (1.92, 1.92, 300), (1.92, 2.88, 300), (2.88, 2.88, 300), (2.88, 3.84, 300))

WRITE_END = 5e-9
GATE_CLOSED = 5.1e-9
DATA_TURN = 10e-9
DATA_TURNED = 10.1e-9
END = 30e-9


def level(corner, bit):
    return corner.vdd - (HIGH_DROP if bit else LOW_DROP)


def pwl(points):
    return "pwl(" + " ".join(f"{time:g} {value:.4f}" for time, value in points) + ")"


def sources(corner, name, stored):
    """GATE closes after the write; D turns against the stored bit only once GATE is closed."""
    gate = pwl(((0, level(corner, 1)), (WRITE_END, level(corner, 1)), (GATE_CLOSED, level(corner, 0))))
    gate_n = pwl(((0, level(corner, 0)), (WRITE_END, level(corner, 0)), (GATE_CLOSED, level(corner, 1))))
    data = pwl(((0, level(corner, stored)), (DATA_TURN, level(corner, stored)), (DATA_TURNED, level(corner, 1 - stored))))
    data_n = pwl(((0, level(corner, 1 - stored)), (DATA_TURN, level(corner, 1 - stored)),
                  (DATA_TURNED, level(corner, stored))))
    return (f"VG{name} g{name} 0 {gate}\nVGN{name} gn{name} 0 {gate_n}\n"
            f"VD{name} d{name} 0 {data}\nVDN{name} dn{name} 0 {data_n}\n")


def deck_name(upper, lower, swing, corner):
    return f"hold_u{upper * 100:.0f}l{lower * 100:.0f}_s{swing}_{corner}"


def decks():
    text = (GATES / "dlat.spice").read_text()
    made = []
    for upper, lower, swing in CHOICES:
        for corner_name in SPEC_CORNERS:
            corner = CORNERS[corner_name]
            body = (text + "\n" + bias(replace(CHOSEN, swing=swing / 1000), corner) + "\n"
                    + sources(corner, "1", 1) + sources(corner, "0", 0)
                    + f"X1 d1 dn1 g1 gn1 vdd vrfn vrfp q1 qn1 vdd 0 dlat wu={upper}u wl={lower}u\n"
                    + f"X0 d0 dn0 g0 gn0 vdd vrfn vrfp q0 qn0 vdd 0 dlat wu={upper}u wl={lower}u\n")
            control = (f"tran 10p {END:g}\n"
                       "let stored_1 = v(q1) - v(qn1)\n"
                       "let stored_0 = v(qn0) - v(q0)\n"
                       f"meas tran written_1 find stored_1 at={DATA_TURN - 0.1e-9:g}\n"
                       f"meas tran held_1 find stored_1 at={END:g}\n"
                       f"meas tran written_0 find stored_0 at={DATA_TURN - 0.1e-9:g}\n"
                       f"meas tran held_0 find stored_0 at={END:g}\n")
            for figure in ("written_1", "held_1", "written_0", "held_0"):
                control += f'echo "FIG {figure} $&{figure}"\n'
            made.append(deck(deck_name(upper, lower, swing, corner_name),
                             f"latch hold in time {upper}/{lower} um {swing} mV {corner_name}", corner, body, control,
                             ("written_1", "held_1", "written_0", "held_0")))
    return made


def tables(results):
    rows = []
    low, high = SWING_MV
    for upper, lower, swing in CHOICES:
        for corner_name in SPEC_CORNERS:
            figures = results[deck_name(upper, lower, swing, corner_name)]
            held = min(figures["held_1"], figures["held_0"]) * 1000
            written = min(figures["written_1"], figures["written_0"]) * 1000
            verdict = "holds" if held > 0 else "flips"
            if held > 0 and not low <= held <= high:
                verdict = "holds, swing out of range"
            rows.append((f"{upper:.2f}/{lower:.2f}", swing, corner_name, f"{written:.0f}", f"{held:.0f}", verdict))
    caption = ("Latch hold in time: each copy is written through GATE for 5 ns, GATE closes over 100 ps, and D turns "
               "against the stored bit 5 ns later; the held swing is read 20 ns after that, least of both stored "
               "bits, at the worst stated levels, chosen load and replica")
    return [table(caption, ("pairs um (upper/lower)", "stated mV", "corner", "written swing mV", "held swing mV",
                            "verdict"), rows)]
