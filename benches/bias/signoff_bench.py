"""mcml_bias sign-off bench"""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import figures  # noqa: E402
from connections import MatchError  # noqa: E402
from fabcml.ngspice import NgspiceError, run_decks  # noqa: E402

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# ngspice processes at once in one run
WORKERS = 1


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"mcml_bias: {text}", file=sys.stderr, flush=True)


def setting(environment):
    """Corner, count of unit gates (None for the rows without one), netlist and folder of this run."""
    missing = [name for name in NEEDED if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; sign-off sets them for a command bench")
    try:
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is no number: {error}") from None
    corner = decks.Corner(environment["SIGNOFF_CORNER"], None, None, vdd, temperature,
                          environment["SIGNOFF_HEADER"])

    # Take a whole count written as a float too, as signoff sim passes it
    text = environment.get("SIGNOFF_LOAD_CELLS", "")
    load_cells = None
    if text:
        try:
            count = float(text)
        except ValueError:
            count = 0.0
        if not (math.isfinite(count) and count >= 1 and count == int(count)):
            raise BenchError(f"SIGNOFF_LOAD_CELLS is '{text}', not a count of unit gates")
        load_cells = int(count)
    return corner, load_cells, Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"])


def bench_decks(corner, cells, load_cells):
    if load_cells is None:
        return decks.plain_decks(corner, cells)
    return ([decks.dc_deck(corner, load_cells, cells, levels) for levels in decks.LEVELS]
            + decks.load_decks(corner, load_cells, cells))


def run_figures(results, corner, load_cells):
    """(figure, value, deck) of each row that this run serves."""
    if load_cells is None:
        error, error_deck = figures.largest_swing_error(results, corner, decks.LOADS)
        margin, margin_deck = figures.least_vrfp_margin(results, corner, decks.LOADS)
        wake = figures.wake_swing_mv(figures.get(results, f"wake_group_{corner}"), f"wake_group_{corner}")
        standby = figures.standby_ratio(figures.get(results, f"dc_{corner}_1"),
                                        figures.get(results, f"standby_{corner}"), f"standby_{corner}")
        # Print the swing error without its sign, because its row bounds only its size from above.
        found = [("swing_error_pct", abs(error), error_deck),
                 ("vrfp_margin_mv", margin, f"{margin_deck}, range_{corner}"),
                 ("wake_swing_mv", wake, f"wake_group_{corner}"),
                 ("standby_ratio", standby, f"dc_{corner}_1, standby_{corner}")]
    else:
        margin, margin_deck = figures.least_phase_margin(results, corner, load_cells, tuple(decks.BREAKS))
        settle, settle_deck = figures.slowest_start(results, corner, load_cells, decks.STARTS, tuple(decks.LEVELS))
        found = [("phase_margin_deg", margin, margin_deck), ("settle_ns", settle, settle_deck)]
    for figure, value, source in found:
        if not math.isfinite(value):
            raise NgspiceError(f"{source}: {figure} is {value}")
    return found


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
        corner, load_cells, netlist, folder = setting(environment)
        cells = decks.netlist_cells(netlist)
        every = bench_decks(corner, cells, load_cells)
        count = "the rows without load_cells" if load_cells is None else f"load_cells {load_cells}"
        say(f"{corner.name}, {count}: {len(every)} decks from {netlist} into {folder}")

        # run the decks and take the worst
        # One deck at a time, because sign-off already runs as many benches at once as it has cores.
        results = run_decks(every, folder, workers=WORKERS, log=say)
        found = run_figures(results, corner.name, load_cells)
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
