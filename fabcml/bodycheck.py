"""Resistor body check"""

import argparse
import sys

from fabcml.netlist import NetlistError, read_cell

RESISTOR_MODELS = ("rsil", "rppd", "rhigh")

# Sizes agree as closely as sign-off's LVS asks of them
SIZE_TOLERANCE = 0.01


class BodyError(RuntimeError):
    pass


def resistors(subckt, where):
    """The kit resistors of a subckt as (name, ends, body, w, l), nets in upper case."""
    found = []
    for element in subckt.elements:
        if element.model is None or element.model.lower() not in RESISTOR_MODELS:
            continue
        if len(element.nodes) != 3:
            raise BodyError(f"{where}: {element.name} has {len(element.nodes)} nodes, expected two ends and a body")
        w, l = element.params.get("w"), element.params.get("l")
        if not isinstance(w, float) or not isinstance(l, float) or w <= 0 or l <= 0:
            raise BodyError(f"{where}: {element.name} has no positive w and l")
        nets = [node.upper() for node in element.nodes]
        found.append((element.name, frozenset(nets[:2]), nets[2], element.model.lower(), w, l))
    return found


def _same_size(first, second):
    return abs(first - second) <= SIZE_TOLERANCE * max(first, second)


def check(extracted, schematic, cell):
    """Return one message per schematic resistor that the extracted netlist lacks or holds on another body."""
    drawn = resistors(read_cell(extracted, cell), extracted)
    wanted = resistors(read_cell(schematic, cell), schematic)
    messages = []
    unmatched = list(drawn)
    for name, ends, body, model, w, l in wanted:
        ends_text = "/".join(sorted(ends))
        candidates = [r for r in unmatched if r[1] == ends and r[3] == model and _same_size(r[4], w)
                      and _same_size(r[5], l)]
        if not candidates:
            messages.append(f"{cell}: {name} ({model} between {ends_text}, w={w:g} l={l:g}) is not in {extracted}")
            continue
        same_body = [r for r in candidates if r[2] == body]
        if not same_body:
            messages.append(f"{cell}: {name} between {ends_text} has its body on {candidates[0][2]} in the layout, "
                            f"on {body} in the schematic")
            unmatched.remove(candidates[0])
            continue
        unmatched.remove(same_body[0])
    for name, ends, body, model, w, l in unmatched:
        messages.append(f"{cell}: the layout's {name} ({model} between {'/'.join(sorted(ends))}, body {body}) "
                        "is not in the schematic")
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the bodies of kit resistors in an extracted netlist "
                                                 "with the schematic.")
    parser.add_argument("cell")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    arguments = parser.parse_args(argv)
    print(f"bodycheck {arguments.cell}: {arguments.extracted} against {arguments.schematic}")
    try:
        messages = check(arguments.extracted, arguments.schematic, arguments.cell)
        count = len(resistors(read_cell(arguments.schematic, arguments.cell), arguments.schematic))
    except (NetlistError, BodyError) as error:
        print(f"bodycheck: {error}", file=sys.stderr)
        return 1
    for message in messages:
        print(f"bodycheck {message}")
    if messages:
        print(f"bodycheck {arguments.cell}: {len(messages)} mismatches", file=sys.stderr)
        return 1
    if count == 0:
        print(f"bodycheck: {arguments.schematic} holds no kit resistor in {arguments.cell}", file=sys.stderr)
        return 1
    print(f"bodycheck {arguments.cell}: {count} resistor bodies match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
