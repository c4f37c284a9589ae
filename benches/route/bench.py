"""Routing benchmark"""

import argparse
import os
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fabcml import build  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Time the router of each cell on one core")
    parser.add_argument("cells", nargs="*", help="cells to time; all under cells/ by default")
    parser.add_argument("--runs", type=int, default=3)
    parser.add_argument("--cpu", type=int, default=None, help="core to run on; the first allowed one by default")
    arguments = parser.parse_args()

    # Pin the process to one core
    cpu = arguments.cpu if arguments.cpu is not None else min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {cpu})
    cells = arguments.cells or sorted(path.name for path in (ROOT / "cells").iterdir()
                                      if (path / f"{path.name}.spice").exists())
    print(f"bench: routing {', '.join(cells)}, {arguments.runs} runs each, on core {cpu}")

    rows = []
    for cell in cells:
        walls = []
        for run in range(arguments.runs):
            result = build.build_cell(cell, ROOT / "cells", log=lambda line: None)
            routing = result.routing
            walls.append(routing.wall_s)
            print(f"bench: {cell} run {run + 1}: {routing.wall_s:.2f} s wall, {routing.det_time:.2f} deterministic")
            for solve in routing.solves:
                print(f"bench:   {'/'.join(solve.group)}: {solve.status}, {solve.wall_s:.2f} s wall, "
                      f"{solve.det_time:.2f} deterministic")
        rows.append((cell, min(walls), statistics.median(walls), max(walls), routing.det_time))

    # Report
    print()
    print(f"{'cell':<16} {'least s':>8} {'median s':>9} {'most s':>7} {'det':>6}")
    for cell, least, median, most, det in rows:
        print(f"{cell:<16} {least:8.2f} {median:9.2f} {most:7.2f} {det:6.2f}")


if __name__ == "__main__":
    main()
