"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
DECK_NAME = re.compile(r"[A-Za-z0-9_.-]+")

# Wordings of ngspice 45 for a failed deck, taken from the logs of failing runs.
# A measure that finds nothing prints "Error: measure ..." and later the measure
# line again with "failed!"; a vector that does not exist prints only a warning
# from checkvalid when it is printed, so that warning counts as a failure too.
FAILURES = [
    re.compile(pattern, re.IGNORECASE) for pattern in (
        r"error\s*:",
        r"\berror on line\b",
        r"\bno such (vector|variable|command|device|parameter|model)",
        r"is not available or has zero length",
        r"^\s*\.?meas(ure)?\b.*\bfailed\b",
        r"doAnalyses:",
        r"simulation\(s\) aborted",
        r"timestep too small",
        r"singular matrix",
        r"dc solution failed",
        r"simulation interrupted",
        r"fatal error",
        r"can't find model",
        r"unknown parameter",
    )
]


class NgspiceError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    required: tuple = ()
    files: dict = field(default_factory=dict)


@dataclass(frozen=True)
class RangeCheck:
    name: str
    value: float
    low: float | None
    high: float | None
    passed: bool

    @property
    def verdict(self):
        return "pass" if self.passed else "fail"


def parse_figures(text, required, where):
    """Return the FIG lines of an ngspice log as name -> float."""
    if not text or not text.strip():
        raise NgspiceError(f"{where}: the ngspice log is empty")

    problems = []
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()

        # read a figure
        if stripped == "FIG" or stripped.startswith("FIG "):
            tokens = stripped.split()
            if len(tokens) != 3 or not NAME.fullmatch(tokens[1]):
                problems.append(f"line {number}: malformed figure '{stripped}'")
                continue
            name, text_value = tokens[1], tokens[2]
            try:
                value = float(text_value)
            except ValueError:
                problems.append(f"line {number}: figure {name} has no number ('{text_value}')")
                continue
            if not math.isfinite(value):
                problems.append(f"line {number}: figure {name} is {text_value}")
                continue
            if name in figures:
                problems.append(f"line {number}: figure {name} given twice")
                continue
            figures[name] = value
            continue

        # look for a failure
        for pattern in FAILURES:
            if pattern.search(stripped):
                problems.append(f"line {number}: ngspice reported '{stripped}'")
                break

    # list the missing figures
    for name in required:
        if name not in figures:
            problems.append(f"figure {name} is missing")

    if problems:
        shown = problems[:8]
        if len(problems) > len(shown):
            shown.append(f"and {len(problems) - len(shown)} more")
        raise NgspiceError(f"{where}: " + "; ".join(shown))
    return figures


def worst(values, sense):
    """Return (name, value) of the least (sense 'min') or greatest ('max') value."""
    if sense not in ("min", "max"):
        raise NgspiceError(f"unknown sense {sense!r}; use 'min' or 'max'")
    if not values:
        raise NgspiceError("no values to pick the worst from")
    for name, value in values.items():
        if value is None or math.isnan(value):
            raise NgspiceError(f"value {name} is not a number")
    pick = min if sense == "min" else max
    name = pick(values, key=values.get)
    return name, values[name]


def check_range(name, value, low=None, high=None):
    """Judge value against inclusive limits; None leaves that side open."""
    if low is None and high is None:
        raise NgspiceError(f"{name}: a range needs at least one limit")
    passed = value is not None and not math.isnan(value)
    if passed and low is not None:
        passed = value >= low
    if passed and high is not None:
        passed = value <= high
    return RangeCheck(name, value, low, high, passed)


def spiceinit():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise NgspiceError("PDK_ROOT is empty; set it to the folder that holds ihp-sg13g2")
    path = Path(root) / SPICEINIT
    if not path.is_file():
        raise NgspiceError(f"no {path}; PDK_ROOT must hold ihp-sg13g2")
    return path


def run_one(deck, folder, init, environment):
    """Run one deck in its folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "ngspice.log"
    log_path.unlink(missing_ok=True)

    # write the deck and its files
    (folder / f"{deck.name}.cir").write_text(deck.text)
    shutil.copyfile(init, folder / ".spiceinit")
    for file_name, text in deck.files.items():
        (folder / file_name).write_text(text)

    # run in batch mode, one thread
    # Keep stderr apart, because its notes (gmin stepping, for one) can land inside a FIG line
    # of stdout; it is read after stdout, so its failures still count.
    error_path = folder / "ngspice.err"
    with open(log_path, "w") as log_file, open(error_path, "w") as error_file:
        completed = subprocess.run(["ngspice", "-b", f"{deck.name}.cir"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log_file, stderr=error_file)
    where = f"{deck.name} ({log_path})"
    if not log_path.is_file():
        raise NgspiceError(f"{where}: ngspice left no log")
    text = log_path.read_text(errors="replace")
    if error_path.is_file():
        text += "\n" + error_path.read_text(errors="replace")
    if completed.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise NgspiceError(f"{where}: ngspice exited with {completed.returncode}: " + " | ".join(last))
    return parse_figures(text, deck.required, where)


def run_decks(decks, root, workers=None, log=print):
    """Run every deck in root/<name>/ and return {name: figures}."""
    decks = list(decks)
    names = [deck.name for deck in decks]
    for name in names:
        if not DECK_NAME.fullmatch(name):
            raise NgspiceError(f"deck name {name!r} is not a plain folder name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NgspiceError(f"deck names given twice: {', '.join(repeated)}")
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    init = spiceinit()
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    if workers < 1:
        raise NgspiceError(f"workers must be at least 1, not {workers}")

    # pin ngspice to one thread and the kit
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    root = Path(root)

    # run the decks in parallel
    results = {}
    failures = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, deck, root / deck.name, init, environment): deck.name for deck in decks}
        for k, future in enumerate(as_completed(futures), start=1):
            name = futures[future]
            try:
                results[name] = future.result()
            except (NgspiceError, OSError) as error:
                failures[name] = str(error)
                log(f"[{k}/{len(decks)}] {name}: FAILED: {error}")
            else:
                log(f"[{k}/{len(decks)}] {name}: done")

    # report every failed deck
    if failures:
        listing = "\n".join(f"  {failures[name]}" for name in names if name in failures)
        raise NgspiceError(f"{len(failures)} of {len(decks)} decks failed:\n{listing}")
    return {name: results[name] for name in names}
