"""Verilog with Liberty delays"""

import argparse
import re
import sys
from pathlib import Path

# The table point that the specify block takes, ns and pF
SLEW_NS = 0.05
LOAD_PF = 0.005

TIMING = re.compile(r"timing\s*\(\s*\)\s*\{")
RELATED = re.compile(r'related_pin\s*:\s*"([^"]+)"\s*;')
TABLE = re.compile(r"(cell_rise|cell_fall)\s*\(\s*\w+\s*\)\s*\{")
INDEX = re.compile(r'index_([12])\s*\(\s*"([^"]*)"\s*\)\s*;')
VALUES = re.compile(r"values\s*\(((?:\s*\\?\s*\"[^\"]*\"\s*,?)+)\s*\\?\s*\)\s*;")


class VerilogError(RuntimeError):
    pass


def _block(text, start):
    """The text inside the braces that open at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise VerilogError("a Liberty group has no closing brace")


def _numbers(text, where):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise VerilogError(f"{where}: '{text.strip()}' holds something that is no number") from None


def _point(table, where):
    """The table's value at SLEW_NS and LOAD_PF, which must be points of its indexes."""
    indexes = {number: _numbers(values, where) for number, values in INDEX.findall(table)}
    found = VALUES.search(table)
    if set(indexes) != {"1", "2"} or not found:
        raise VerilogError(f"{where}: the table lacks index_1, index_2 or values")
    rows = [_numbers(row, where) for row in re.findall(r'"([^"]*)"', found.group(1))]
    slews, loads = indexes["1"], indexes["2"]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise VerilogError(f"{where}: the values are not {len(slews)} by {len(loads)}")
    for name, index, wanted in (("slew", slews, SLEW_NS), ("load", loads, LOAD_PF)):
        if not any(abs(value - wanted) <= 1e-9 for value in index):
            raise VerilogError(f"{where}: the {name} index {index} lacks {wanted:g}")
    row = next(i for i, value in enumerate(slews) if abs(value - SLEW_NS) <= 1e-9)
    column = next(i for i, value in enumerate(loads) if abs(value - LOAD_PF) <= 1e-9)
    return rows[row][column]


def read_delays(lib_path, cell):
    """Each arc's rise and fall delay in ns at SLEW_NS and LOAD_PF, by (input, output)."""
    try:
        text = Path(lib_path).read_text()
    except OSError as error:
        raise VerilogError(f"{lib_path}: cannot read: {error}") from None
    found = re.search(rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)\s*\{{", text)
    if not found:
        raise VerilogError(f"{lib_path}: no cell {cell}")
    body = _block(text, found.start())
    delays = {}
    for pin in re.finditer(r"\bpin\s*\(\s*(\w+)\s*\)\s*\{", body):
        pin_body = _block(body, pin.start())
        for timing in TIMING.finditer(pin_body):
            timing_body = _block(pin_body, timing.start())
            related = RELATED.search(timing_body)
            if not related:
                raise VerilogError(f"{lib_path}: a timing group of {cell}/{pin.group(1)} names no related_pin")
            arc = (related.group(1), pin.group(1))
            where = f"{lib_path}: {cell} {arc[0]} to {arc[1]}"
            edges = {}
            for table in TABLE.finditer(timing_body):
                edges[table.group(1)] = _point(_block(timing_body, table.start()), f"{where} {table.group(1)}")
            if set(edges) != {"cell_rise", "cell_fall"}:
                raise VerilogError(f"{where}: needs cell_rise and cell_fall, has {', '.join(sorted(edges)) or 'neither'}")
            if min(edges.values()) < 0:
                raise VerilogError(f"{where}: a delay of {min(edges.values()):g} ns is negative, which a path delay "
                                   "cannot take")
            delays[arc] = (edges["cell_rise"], edges["cell_fall"])
    return delays


def with_specify(source, delays, header):
    """The source module with a specify block of the delays before its endmodule."""
    if source.count("endmodule") != 1:
        raise VerilogError("the source must hold exactly one module")
    if "specify" in source:
        raise VerilogError("the source already has a specify block")
    lines = []
    if delays:
        lines.append("  specify")
        lines += [f"    ({pin} => {output}) = ({rise:.4f}, {fall:.4f});"
                  for (pin, output), (rise, fall) in sorted(delays.items())]
        lines.append("  endspecify")
    head, tail = source.split("endmodule")
    block = "\n".join(lines) + "\n" if lines else ""
    return header + head + block + "endmodule" + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fabcml.verilog",
                                     description="Write a cell's Verilog with the path delays of a Liberty file.")
    parser.add_argument("cell")
    parser.add_argument("--source", required=True, help="the cell's Verilog function")
    parser.add_argument("--lib", help="the Liberty file whose delays the specify block takes; none for a cell "
                                      "without arcs")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        source = Path(arguments.source).read_text()
        delays = read_delays(arguments.lib, arguments.cell) if arguments.lib else {}
        if arguments.lib and not delays:
            raise VerilogError(f"{arguments.lib}: {arguments.cell} has no timing arc")
        made_from = f"{arguments.source} and {arguments.lib}" if arguments.lib else arguments.source
        header = (f"// Generated by python -m fabcml.verilog from {made_from}; do not edit.\n"
                  f"// Path delays are the Liberty's at {SLEW_NS * 1000:g} ps and {LOAD_PF * 1000:g} fF.\n")
        text = with_specify(source, delays, header)
    except (OSError, VerilogError) as error:
        print(f"verilog {arguments.cell}: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"verilog {arguments.cell}: {len(delays)} path delays into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
