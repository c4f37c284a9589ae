"""Schematic against extracted buffer"""

import re

from common import CHOSEN, CORNERS, ROOT, SPEC_CORNERS, buffer_deck, buffer_figures, number, table

CELL = "mcml_buf_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"

# Most that the extracted gain may differ from the schematic's at tt
AGREEMENT = 0.05


def subckt(path):
    """The cell's subcircuit from path, renamed buf for the buffer deck."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make and signoff extract signoff/central.toml {CELL}")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"{path} holds no subcircuit {CELL}")
    body = found.group(0)
    body = re.sub(rf"^\.subckt\s+{CELL}\b", ".subckt buf", body, flags=re.I | re.M)
    return re.sub(r"^\.ends\b.*$", ".ends buf", body, flags=re.I | re.M) + "\n"


def decks():
    made = []
    for source, path in (("schematic", SCHEMATIC), ("extracted", EXTRACTED)):
        cell = subckt(path)
        for corner in SPEC_CORNERS:
            made.append(buffer_deck(f"netlist_{source}_{corner}", CHOSEN, CORNERS[corner], cell=cell,
                                    title=f"{CELL} {source} netlist {corner}"))
    return made


def tables(results):
    rows = []
    for corner in SPEC_CORNERS:
        schematic = buffer_figures(results[f"netlist_schematic_{corner}"])
        extracted = buffer_figures(results[f"netlist_extracted_{corner}"])
        ratio = extracted["gain"] / schematic["gain"]
        if corner == "tt" and abs(ratio - 1) > AGREEMENT:
            raise ValueError(f"extracted gain {extracted['gain']:.3f} differs from the schematic's "
                             f"{schematic['gain']:.3f} by more than {AGREEMENT:.0%} at tt")
        rows.append((corner, number(schematic["gain"]), number(extracted["gain"]), number(ratio),
                     f"{schematic['swing_mv']:.0f}", f"{extracted['swing_mv']:.0f}",
                     number(schematic["tail_ua"], 2), number(extracted["tail_ua"], 2)))
    caption = (f"{CELL} from its schematic and from build/extracted/{CELL}.spice (signoff extract), "
               f"biased as the chosen point; the gains must agree within {AGREEMENT:.0%} at tt")
    header = ("corner", "gain schematic", "gain extracted", "ratio", "swing schematic mV", "swing extracted mV",
              "tail schematic uA", "tail extracted uA")
    return [table(caption, header, rows)]
