"""MCML cell characterisation"""

import argparse
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty
from .ngspice import Deck, NgspiceError, run_decks, worst

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff/central.limits.toml")
CONFIGURATION = Path("signoff/central.toml")
EXTRACTED = Path("build/extracted")
RUNS = Path("build/characterise")
LIBRARY = Path("lib")
LEF = Path("build/lef")
GENERATOR = "python -m fabcml.characterise"

# Table grid, ns and pF
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.4)
LOADS_PF = (0.001, 0.002, 0.005, 0.01, 0.02)
MOST_POINTS = 5

# A and A_N swing from VDD - 0.3 V to VDD, V
INPUT_SWING = 0.3

# Thresholds in percent of each pin's own range. Slews are taken at 20 and 80 % rather than 10 and 90 %,
# because the outputs settle on a slow tail, where a millivolt of level moves a 90 % crossing by picoseconds.
DELAY_PCT = 50.0
SLEW_LOWER_PCT = 20.0
SLEW_UPPER_PCT = 80.0

# An output that moves less than this between its static levels is not switching, V
LEAST_SWING = 0.05

# Replica bias fixture
IREF_UA = 10.0

# Stimulus timing, ns
FIRST_EDGE = 1.0
SETTLE = 3.0
QUIET = 0.5

# A tight reltol keeps delays within 0.5 % of a 2 ps step run at a fifth of its time; the
# 100 ps step only keeps a few points in each averaging window
MAX_STEP = 0.1
OPTIONS = ".option method=gear reltol=1e-6"

# Pin capacitance is read at the grid point nearest this slew, at the lightest load
QUICK_SLEW_NS = 0.05

WORKERS = 3


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    resistor: str
    capacitor: str
    vdd: float
    temperature: float

    def models(self):
        return [f".lib cornerMOSlv.lib {self.mos}", f".lib cornerRES.lib {self.resistor}",
                f".lib cornerCAP.lib {self.capacitor}", f".temp {self.temperature:g}"]


@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds in percent of each pin's own range, from its low to its high level."""
    input: float
    output: float
    slew_lower: float
    slew_upper: float

    def volts(self, name, low, high):
        return low + (high - low) * getattr(self, name) / 100


@dataclass(frozen=True)
class Cell:
    """A single-stage MCML buffer: one input pair, one output pair and SLEEP."""
    name: str
    pair: tuple
    outputs: tuple
    ports: tuple
    sleep: str = "SLEEP"


BUFFER = Cell("mcml_buf_1", ("A", "A_N"), ("Y", "Y_N"), ("A", "A_N", "SLEEP", "VRFN", "VRFP", "Y", "Y_N", "VDD", "VSS"))
CELLS = {BUFFER.name: BUFFER}


@dataclass
class Result:
    """One cell at one corner: tables indexed [slew][load], in seconds, farads, joules and watts."""
    cell: Cell
    corner: Corner
    thresholds: Thresholds
    slews: tuple
    loads: tuple
    arcs: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)


def say(text):
    print(f"characterise: {text}", flush=True)


# Corners and thresholds

def corners(limits_path):
    """The corners of the locked limits file, with the kit's model sections."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits_path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            name, process, vdd, temperature = entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{limits_path}: corner {entry.get('name', '?')} lacks {error}") from None
        found[name] = Corner(name, f"mos_{process}", f"res_{entry.get('res', 'typ')}", f"cap_{entry.get('cap', 'typ')}",
                             vdd, temperature)
    if not found:
        raise CharacteriseError(f"{limits_path}: no [[corner]]")
    return found


def thresholds():
    """Delays at the middle of each pin's range, slews between 20 and 80 % of it."""
    found = Thresholds(input=DELAY_PCT, output=DELAY_PCT, slew_lower=SLEW_LOWER_PCT, slew_upper=SLEW_UPPER_PCT)
    check_thresholds(found)
    return found


def check_thresholds(found):
    try:
        liberty.check_thresholds(found)
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from None


def check_grid(slews, loads):
    for name, values in (("slew", slews), ("load", loads)):
        if not values:
            raise CharacteriseError(f"the {name} index is empty")
        if len(values) > MOST_POINTS:
            raise CharacteriseError(f"the {name} index has {len(values)} points; at most {MOST_POINTS} are allowed")
        if any(value <= 0 for value in values):
            raise CharacteriseError(f"the {name} index holds a value of zero or less: {values}")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CharacteriseError(f"the {name} index does not rise: {values}")


def driver_waveform(configuration_path):
    """Refuse a configured driver waveform, because the decks drive a straight ramp as sign-off does by default."""
    try:
        data = tomllib.loads(Path(configuration_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{configuration_path}: {error}") from None
    if "waveform" in data.get("models", {}):
        raise CharacteriseError(f"{configuration_path} sets [models] waveform; the characteriser drives only a straight ramp")


# Stimulus

def ramp_ns(slew, found):
    """How long a straight ramp over a pin's whole range takes when its slew between the thresholds is slew."""
    return slew * 100 / (found.slew_upper - found.slew_lower)


@dataclass(frozen=True)
class Edge:
    label: str
    pin: str
    rising: bool
    a_high: bool
    start: float
    ramp: float
    end: float


def schedule(slew, found):
    """The edges of one grid point: the pair both ways, then SLEEP over each output in turn."""
    ramp = ramp_ns(slew, found)
    plan = [("pair_rise", "pair", True, False), ("pair_fall", "pair", False, True),
            ("sleep_y_rise", "sleep", True, False), ("sleep_y_fall", "sleep", False, False),
            ("sleep_yn_rise", "sleep", True, True), ("sleep_yn_fall", "sleep", False, True)]
    return [Edge(label, pin, rising, a_high, FIRST_EDGE, ramp, FIRST_EDGE + ramp + SETTLE)
            for label, pin, rising, a_high in plan]


def pwl(points):
    """PWL vector text, times given in ns."""
    return " ".join(f"{time * 1e-9:.9g} {volts:.6g}" for time, volts in points)


def source_points(edge, vdd, low):
    """Corners of the A, A_N and SLEEP sources for one edge, which starts from the DC state before it."""
    def step(start_high, end_high, bottom):
        first, last = (vdd if start_high else bottom), (vdd if end_high else bottom)
        return [(0.0, first), (edge.start, first), (edge.start + edge.ramp, last), (1e6, last)]

    if edge.pin == "pair":
        a_start, a_end, sleep_start, sleep_end = not edge.rising, edge.rising, False, False
    else:
        a_start, a_end, sleep_start, sleep_end = edge.a_high, edge.a_high, not edge.rising, edge.rising
    return {"va": step(a_start, a_end, low), "va_n": step(not a_start, not a_end, low),
            "vsleep": step(sleep_start, sleep_end, 0.0)}


# Deck

def point_name(i, j):
    return f"s{i}l{j}"


def level_name(output, level):
    return f"level_{output.lower().replace('_', '')}_{level}"


def threshold_name(output, name):
    """The ngspice variable that holds an output's threshold, set from its static levels in the run."""
    return f"threshold_{output.lower().replace('_', '')}_{name}"


def level_lines(cell, found, vdd, low):
    """Hold each pair state, read the outputs' static levels and set their thresholds as variables."""
    y, y_n = cell.outputs
    lines, names = [], []

    # A low leaves Y at its low level and Y_N at its high one; A high the other way round
    for a_high, state in ((0, {y: "low", y_n: "high"}), (1, {y: "high", y_n: "low"})):
        a_volts, a_n_volts = (vdd, low) if a_high else (low, vdd)
        lines += [f"alter @va[pwl] = [ 0 {a_volts:.6g} 1 {a_volts:.6g} ]",
                  f"alter @va_n[pwl] = [ 0 {a_n_volts:.6g} 1 {a_n_volts:.6g} ]",
                  "alter @vsleep[pwl] = [ 0 0 1 0 ]",
                  "op"]
        for output, level in state.items():
            name = level_name(output, level)
            lines += [f"let {name} = v({output.lower()})",
                      f"echo FIG {name} $&{name}",
                      f'set {name} = "$&{name}"']
            names.append(name)
        if a_high:
            # both levels are now known, so work out each output's thresholds in this plot
            for output in cell.outputs:
                bottom, top = f"${level_name(output, 'low')}", f"${level_name(output, 'high')}"
                for threshold in ("output", "slew_lower", "slew_upper"):
                    variable = threshold_name(output, threshold)
                    share = getattr(found, threshold) / 100
                    lines += [f"let {variable} = {bottom} + {share:.6g} * ({top} - {bottom})",
                              f'set {variable} = "$&{variable}"']
        lines.append("destroy all")
    return lines, names


def measures(cell, edges, found, vdd, prefix):
    """Meas lines and figure names of each edge's transient, by the edge's label."""
    input_middle = {pin: found.volts("input", vdd - INPUT_SWING, vdd) for pin in cell.pair}
    input_middle[cell.sleep] = found.volts("input", 0.0, vdd)
    by_label = {edge.label: edge for edge in edges}
    lines = {edge.label: [] for edge in edges}
    names = {edge.label: [] for edge in edges}

    def timing(name, trigger, trigger_rises, target, target_rises, edge):
        td = f"td={edge.start:.6g}n"
        trigger_word, target_word = ("rise" if trigger_rises else "fall"), ("rise" if target_rises else "fall")
        lines[edge.label].append(f"meas tran {prefix}d_{name} trig v({trigger.lower()}) val={input_middle[trigger]:.6g} {td} "
                     f"{trigger_word}=1 targ v({target.lower()}) val=${threshold_name(target, 'output')} {td} "
                     f"{target_word}=1")
        lower, upper = (f"${threshold_name(target, name)}" for name in ("slew_lower", "slew_upper"))
        first, second = (lower, upper) if target_rises else (upper, lower)
        lines[edge.label].append(f"meas tran {prefix}t_{name} trig v({target.lower()}) val={first} {td} {target_word}=1 "
                     f"targ v({target.lower()}) val={second} {td} {target_word}=1")
        names[edge.label].extend([f"{prefix}d_{name}", f"{prefix}t_{name}"])

    def charge(name, source, edge):
        span = f"from={edge.start:.6g}n to={edge.end - QUIET / 5:.6g}n"
        still = f"from={edge.end - QUIET:.6g}n to={edge.end - QUIET / 5:.6g}n"
        window = (edge.end - QUIET / 5 - edge.start) * 1e-9
        lines[edge.label].append(f"meas tran {prefix}q_{name} integ i({source}) {span}")
        lines[edge.label].append(f"meas tran {prefix}i_{name} avg i({source}) {still}")
        # Subtract inside ngspice, because the standing charge is a hundred times the edge's own
        lines[edge.label].append(f"let {prefix}e_{name} = {prefix}q_{name} - {prefix}i_{name} * {window:.9g}")
        names[edge.label].append(f"{prefix}e_{name}")

    a, a_n = cell.pair
    y, y_n = cell.outputs
    sleep = cell.sleep

    # time the pair to both outputs
    for label, rises in (("pair_rise", True), ("pair_fall", False)):
        edge, word = by_label[label], "rise" if rises else "fall"
        timing(f"a_y_{word}", a, rises, y, rises, edge)
        timing(f"an_y_{word}", a_n, not rises, y, rises, edge)
        timing(f"a_yn_{'fall' if rises else 'rise'}", a, rises, y_n, not rises, edge)
        timing(f"an_yn_{'fall' if rises else 'rise'}", a_n, not rises, y_n, not rises, edge)
        charge(f"vdd_{word}", "vcell", edge)
        charge(f"a_{word}", "va", edge)
        charge(f"an_{word}", "va_n", edge)

    # time SLEEP to Y with A at 0 and to Y_N with A at 1
    for output, tag in ((y, "y"), (y_n, "yn")):
        for rises in (True, False):
            word = "rise" if rises else "fall"
            edge = by_label[f"sleep_{tag}_{word}"]
            timing(f"sleep_{tag}_{word}", sleep, rises, output, rises, edge)
            if tag == "y":
                charge(f"sleep_{word}", "vsleep", edge)
    return lines, names


def deck(cell, corner, found, slews, loads, netlists):
    """One ngspice run: the output levels, every grid point of one cell at one corner, then its leakage states."""
    check_grid(slews, loads)
    check_thresholds(found)
    vdd, low = corner.vdd, corner.vdd - INPUT_SWING
    cell_text, bias_text = netlists

    # Feed the cell through vcell, so that its own supply current is read apart from the bias's
    ports = " ".join("vcell_supply" if port == "VDD" else port.lower() for port in cell.ports)
    y, y_n = (pin.lower() for pin in cell.outputs)

    lines = [f"* {cell.name} characterisation at {corner.name}, {vdd:g} V, {corner.temperature:g} C",
             *corner.models(),
             ".include cell.spice",
             ".include bias.spice",
             f"xdut {ports} {cell.name}",
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0",
             "vcell vdd vcell_supply 0",
             f"ibias_iref vdd bias_iref {IREF_UA:g}u",
             "xbias bias_iref vss vrfn vrfp vdd vss mcml_bias",
             "va a 0 pwl(0 0)", "va_n a_n 0 pwl(0 0)", "vsleep sleep 0 pwl(0 0)",
             f"cload_y {y} 0 1f", f"cload_y_n {y_n} 0 1f",
             OPTIONS,
             ".control",
             # ngspice runs two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
             "set num_threads=1"]

    # read the static output levels first, because every output threshold is set from them
    level_text, required = level_lines(cell, found, vdd, low)
    lines += level_text

    # sweep the grid
    # Each edge has a transient of its own that starts from its DC state, as sign-off's do, because a
    # cell held asleep for a few nanoseconds only wakes faster than one that has settled asleep.
    for i, slew in enumerate(slews):
        edges = schedule(slew, found)
        for j, load in enumerate(loads):
            prefix = f"{point_name(i, j)}_"
            meas_lines, names = measures(cell, edges, found, vdd, prefix)
            lines += [f"alter cload_y = {load * 1e-12:.6g}", f"alter cload_y_n = {load * 1e-12:.6g}"]
            for edge in edges:
                sources = source_points(edge, vdd, low)
                lines += [*(f"alter @{source}[pwl] = [ {pwl(points)} ]" for source, points in sources.items()),
                          f"tran 1p {edge.end:.6g}n 0 {MAX_STEP:g}n",
                          *meas_lines[edge.label],
                          *(f"echo FIG {name} $&{name}" for name in names[edge.label]),
                          "destroy all"]
                required += names[edge.label]

    # hold each leakage state
    lines += ["alter cload_y = 1e-15", "alter cload_y_n = 1e-15"]
    for sleeping in (0, 1):
        for a_high in (0, 1):
            name = f"leak_sleep{sleeping}_a{a_high}"
            a, a_n = (vdd, low) if a_high else (low, vdd)
            lines += [f"alter @va[pwl] = [ 0 {a:.6g} 1 {a:.6g} ]",
                      f"alter @va_n[pwl] = [ 0 {a_n:.6g} 1 {a_n:.6g} ]",
                      f"alter @vsleep[pwl] = [ 0 {vdd * sleeping:.6g} 1 {vdd * sleeping:.6g} ]",
                      "op",
                      f"let {name} = {vdd:g} * i(vcell)",
                      f"echo FIG {name} $&{name}",
                      "destroy all"]
            required.append(name)
    lines += ["quit", ".endc", ".end", ""]
    files = {"cell.spice": cell_text, "bias.spice": bias_text}
    return Deck(f"{cell.name}_{corner.name}", "\n".join(lines), tuple(required), files)


# Results

def figure(figures, name, where):
    if name not in figures:
        raise CharacteriseError(f"{where}: measure {name} is missing")
    value = figures[name]
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: measure {name} is {value}")
    return value


ARCS = {
    # (output, related, sense): (rise figure, fall figure)
    ("Y", "A", "positive_unate"): ("a_y_rise", "a_y_fall"),
    ("Y", "A_N", "negative_unate"): ("an_y_rise", "an_y_fall"),
    ("Y", "SLEEP", "positive_unate"): ("sleep_y_rise", "sleep_y_fall"),
    ("Y_N", "A", "negative_unate"): ("a_yn_rise", "a_yn_fall"),
    ("Y_N", "A_N", "positive_unate"): ("an_yn_rise", "an_yn_fall"),
    ("Y_N", "SLEEP", "positive_unate"): ("sleep_yn_rise", "sleep_yn_fall"),
}


def charge_beyond(figures, prefix, name, where):
    """Charge through a source over an edge's window, less its standing current at the window's end."""
    return figure(figures, f"{prefix}e_{name}", where)


def evaluate(cell, corner, found, slews, loads, figures, where):
    """Turn one run's figures into a Result."""
    result = Result(cell, corner, found, tuple(slews), tuple(loads))
    vdd = corner.vdd

    # check that each output swings
    for output in cell.outputs:
        low, high = (figure(figures, level_name(output, level), where) for level in ("low", "high"))
        if high - low < LEAST_SWING:
            raise CharacteriseError(f"{where}: {output} moves {(high - low) * 1e3:.1f} mV between its static levels "
                                    f"({low:.4f} V and {high:.4f} V), less than {LEAST_SWING * 1e3:.0f} mV")
        result.levels[output] = (low, high)

    # collect the timing tables
    for (output, related, sense), (rise, fall) in ARCS.items():
        result.arcs.append((output, related, sense))
        for kind, quantity in (("d", "delay"), ("t", "slew")):
            for word, base in (("rise", rise), ("fall", fall)):
                rows = []
                for i in range(len(slews)):
                    row = []
                    for j in range(len(loads)):
                        value = figure(figures, f"{point_name(i, j)}_{kind}_{base}", where)
                        # A slow input edge can let the output pass its middle first, so only slews must be positive
                        if kind == "t" and value <= 0:
                            raise CharacteriseError(f"{where}: {point_name(i, j)}_{kind}_{base} is {value:.4g} s, not positive")
                        row.append(value)
                    rows.append(row)
                result.tables[output, related, quantity, word] = rows

    # share each pair edge's energy between the outputs
    rows = {"rise": [], "fall": []}
    for i in range(len(slews)):
        for word in ("rise", "fall"):
            row = []
            for j in range(len(loads)):
                charge = charge_beyond(figures, f"{point_name(i, j)}_", f"vdd_{word}", where)
                row.append(vdd * charge / len(cell.outputs))
            rows[word].append(row)
    result.energy = rows

    # take pin capacitance as charge over swing
    quick = min(range(len(slews)), key=lambda index: abs(slews[index] - QUICK_SLEW_NS))
    prefix = f"{point_name(quick, 0)}_"
    for pin, tag, swing in ((cell.pair[0], "a", INPUT_SWING), (cell.pair[1], "an", INPUT_SWING), (cell.sleep, "sleep", vdd)):
        values = {}
        for word in ("rise", "fall"):
            values[word] = abs(charge_beyond(figures, prefix, f"{tag}_{word}", where)) / swing
        result.capacitance[pin] = values

    # keep the worse input state of each SLEEP level
    for sleeping in (0, 1):
        states = {f"a{a_high}": figure(figures, f"leak_sleep{sleeping}_a{a_high}", where) for a_high in (0, 1)}
        for state, watts in states.items():
            if watts < 0:
                raise CharacteriseError(f"{where}: leakage with SLEEP {sleeping}, {state} is {watts:.4g} W, below zero")
        _, result.leakage[sleeping] = worst(states, "max")
    return result


# Runs

def read_netlists(cell, bias, folder):
    texts = []
    for name in (cell, bias):
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise CharacteriseError(f"no {path}; run signoff extract signoff/central.toml {cell} {bias} first")
        texts.append(path.read_text())
    return tuple(texts)


def characterise(cell_name, corner_names, root=ROOT, slews=SLEWS_NS, loads=LOADS_PF, workers=WORKERS, log=say):
    if cell_name not in CELLS:
        raise CharacteriseError(f"no characterisation plan for {cell_name}; known: {', '.join(CELLS)}")
    cell = CELLS[cell_name]
    root = Path(root)
    driver_waveform(root / CONFIGURATION)
    known = corners(root / LIMITS)
    missing = [name for name in corner_names if name not in known]
    if missing:
        raise CharacteriseError(f"corners {', '.join(missing)} are not in {LIMITS}")
    netlists = read_netlists(cell.name, "mcml_bias", root / EXTRACTED)

    # write one deck per corner
    decks, plans = [], {}
    for name in corner_names:
        corner = known[name]
        found = thresholds()
        one = deck(cell, corner, found, slews, loads, netlists)
        decks.append(one)
        plans[one.name] = (corner, found)
    log(f"{cell.name}: {len(decks)} runs of {len(slews)} slews by {len(loads)} loads")

    # run them, one thread each
    started = time.monotonic()
    try:
        figures = run_decks(decks, root / RUNS, workers=min(workers, len(decks)), log=log)
    except NgspiceError as error:
        raise CharacteriseError(str(error)) from None
    log(f"{cell.name}: ngspice took {time.monotonic() - started:.1f} s")

    results = {}
    for name, (corner, found) in plans.items():
        results[corner.name] = evaluate(cell, corner, found, slews, loads, figures[name], name)
    return results


def area_um2(lef_path, cell_name):
    """The cell's area from SIZE in its LEF."""
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{lef_path}: {error}") from None
    match = re.search(rf"MACRO\s+{re.escape(cell_name)}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise CharacteriseError(f"{lef_path}: no SIZE for {cell_name}")
    return float(match.group(1)) * float(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="characterise MCML cells and write the corner libraries")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", default=str(LIBRARY))
    arguments = parser.parse_args(argv)

    try:
        by_corner = {name: [] for name in arguments.corners}
        for cell_name in arguments.cells:
            results = characterise(cell_name, arguments.corners, workers=arguments.workers)
            area = area_um2(ROOT / LEF / f"{cell_name}.lef", cell_name)
            for name, result in results.items():
                by_corner[name].append((result, area))
                say(summary(result))
        for name, entries in by_corner.items():
            path = Path(arguments.out) / f"fabcml_{name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.library(f"fabcml_{name}", entries, GENERATOR))
            say(f"wrote {path}")
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


def summary(result):
    """One line of key figures at the grid point nearest 50 ps and 5 fF."""
    i = min(range(len(result.slews)), key=lambda index: abs(result.slews[index] - 0.05))
    j = min(range(len(result.loads)), key=lambda index: abs(result.loads[index] - 0.005))
    table = result.tables
    delay = {word: table["Y", "A", "delay", word][i][j] * 1e12 for word in ("rise", "fall")}
    slew = {word: table["Y", "A", "slew", word][i][j] * 1e12 for word in ("rise", "fall")}
    energy = sum(result.energy[word][i][j] for word in ("rise", "fall")) * len(result.cell.outputs) * 1e15
    y_low, y_high = result.levels[result.cell.outputs[0]]
    return (f"{result.cell.name} {result.corner.name} at {result.slews[i] * 1e3:g} ps, {result.loads[j] * 1e3:g} fF: "
            f"Y static {y_low:.4f} to {y_high:.4f} V, "
            f"A to Y {delay['rise']:.1f}/{delay['fall']:.1f} ps, Y slew {slew['rise']:.1f}/{slew['fall']:.1f} ps, "
            f"A {max(result.capacitance['A'].values()) * 1e15:.2f} fF, "
            f"leakage awake {result.leakage[0] * 1e6:.2f} uW, asleep {result.leakage[1] * 1e9:.3f} nW, "
            f"energy {energy:.2f} fJ per rise and fall")


if __name__ == "__main__":
    sys.exit(main())
