"""mcml_buf_1 sign-off bench"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import buffer_decks as decks  # noqa: E402
import buffer_figures as figures  # noqa: E402
from connections import MatchError  # noqa: E402
from fabcml.ngspice import NgspiceError, run_decks  # noqa: E402

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# ngspice processes at once in one run
WORKERS = 1


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"mcml_buf_1: {text}", file=sys.stderr, flush=True)


def setting(environment):
    """Corner, netlist and folder of this run."""
    missing = [name for name in NEEDED if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; sign-off sets them for a command bench")
    try:
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is no number: {error}") from None
    corner = decks.bias_decks.Corner(environment["SIGNOFF_CORNER"], None, None, vdd, temperature,
                                     environment["SIGNOFF_HEADER"])
    return corner, Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"])


def report(found):
    """The lines that sign-off reads, one a figure."""
    return [f"{figure} = {value:.6g}" for figure, value, _ in found]


def details(results, found):
    """Every deck's figures and the deck that sets each printed figure, for the run's folder."""
    lines = [f"{figure} = {value:.6g} from {source}" for figure, value, source in found] + [""]
    for name, values in results.items():
        lines += [f"{name}:"] + [f"  {key} {value:.6g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def main(environment=None):
    environment = os.environ if environment is None else environment
    started = time.monotonic()
    try:
        # read the run's setting and netlist
        corner, netlist, folder = setting(environment)
        cells = decks.netlist_cells(netlist)
        every = decks.bench_decks(corner, cells)
        say(f"{corner.name}: {len(every)} decks from {netlist} into {folder}")

        # run the decks and take the worst
        # One deck at a time, because sign-off already runs as many benches at once as it has cores.
        results = run_decks(every, folder, workers=WORKERS, log=say)
        found = figures.run_figures(results, corner.name)
        (folder / "figures.txt").write_text(details(results, found))
    except (BenchError, MatchError, NgspiceError, OSError) as error:
        say(f"FAILED: {error}")
        return 1

    # print the figures
    for (figure, _, source), line in zip(found, report(found)):
        say(f"{figure} from {source}")
        print(line, flush=True)
    say(f"{len(every)} decks in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
