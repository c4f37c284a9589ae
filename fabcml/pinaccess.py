"""OpenROAD pin access check"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef")
PLATFORM_TRACKS = Path("platforms/ihp-sg13g2/make_tracks.tcl")

SITE = 480
ROW_HEIGHT = 3780
LEFT_CELL = "sg13g2_buf_1"
RIGHT_CELL = "sg13g2_inv_1"
ROUTING_LAYERS = "Metal2-Metal5"
PORT_LAYERS = ("Metal3", "Metal2")
SHARED_PINS = ("VRFN", "VRFP")
TOP = "pinaccess_block"

# Seven sites make 3.36 um, the least common multiple of the 0.48 um and
# 0.42 um Metal2 pitches, so seven offsets meet every track phase of both sets.
PERIOD = 7
PHASES = PERIOD

# Keep the core on both track grids with a margin of one period; the lower
# edge must also be a whole row, as initialize_floorplan snaps it to one.
MARGIN_X = PERIOD * SITE
MARGIN_Y = ROW_HEIGHT

# DEF name, OpenDB name, row in the group of four, LEF symmetry it needs
ORIENTATIONS = (
    ("N", "R0", 0, ""),
    ("FS", "MX", 1, "X"),
    ("FN", "MY", 2, "Y"),
    ("S", "R180", 3, "XY"),
)

TRACK_SETS = ("tech_lef", "platform")
TRACK_TITLES = {
    "tech_lef": "make_tracks from the tech LEF pitches, Metal2 0.48 um",
    "platform": "the platform's make_tracks.tcl, Metal2 0.42 um",
}

# Ask for one access point per pin instead of the default three. DRT-0073
# fires only for a pin with none, so the verdict is the same, and the run
# takes half the time on cells with many OBS shapes.
PIN_ACCESS = "pin_access -min_access_points 1"

NO_ACCESS = re.compile(r"^\[(?:ERROR|WARNING) DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.?\s*$")
STARTED = "[INFO DRT-0165] Start pin access."
FINISHED = "[INFO DRT-0166] Complete pin access."
COUNT = re.compile(r"^#([A-Za-z][A-Za-z ]*?)\s*=\s*(\d+)\s*$")
REQUIRED_COUNTS = ("scanned instances", "unique instances", "stdCellGenAp", "stdCellValidPlanarAp",
                   "stdCellValidViaAp", "stdCellPinNoAp", "stdCellPinCnt")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class PinAccessError(RuntimeError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = "INOUT"
    use: str = "SIGNAL"

    @property
    def supply(self):
        return self.use in ("POWER", "GROUND")

    @property
    def signal(self):
        return not self.supply and self.name not in SHARED_PINS


@dataclass
class Macro:
    name: str
    path: str
    width: int = 0
    height: int = 0
    symmetry: str = ""
    pins: list = field(default_factory=list)

    def signal_pins(self, direction=None):
        return [pin for pin in self.pins if pin.signal and direction in (None, pin.direction)]


@dataclass
class Placement:
    instance: str
    master: str
    x: int
    y: int
    orientation: str
    odb_orientation: str
    phase: int


@dataclass(frozen=True)
class Miss:
    track_set: str
    instance: str
    pin: str
    master: str
    orientation: str
    phase: int

    def __str__(self):
        return f"{self.master}/{self.pin} at {self.instance} ({self.orientation}, x offset {self.phase})"


@dataclass
class LogReport:
    missing: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


@dataclass
class TrackSetResult:
    name: str
    runs: int
    missing: list
    counts: dict


@dataclass
class PinAccessResult:
    track_sets: list

    @property
    def missing(self):
        return [miss for result in self.track_sets for miss in result.missing]

    @property
    def passed(self):
        return not self.missing


def read_macros(path):
    """Return the macros of a LEF file as name -> Macro."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PinAccessError(f"cannot read {path}: {error.strerror}") from None

    macros = {}
    macro = None
    pin = None
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0]

        # open and close blocks
        if key == "MACRO" and len(words) == 2:
            macro = Macro(words[1], str(path))
            pin = None
        elif macro is None:
            continue
        elif key == "END" and len(words) == 2 and pin is not None and words[1] == pin.name:
            pin = None
        elif key == "END" and len(words) == 2 and words[1] == macro.name:
            macros[macro.name] = macro
            macro = None
        elif key == "PIN" and len(words) == 2:
            pin = Pin(words[1])
            macro.pins.append(pin)

        # read pin and macro fields
        elif pin is not None and key in ("DIRECTION", "USE") and len(words) >= 2:
            setattr(pin, key.lower(), words[1])
        elif pin is None and key == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise PinAccessError(f"{path}:{number}: cannot read SIZE line '{line.strip()}'")
            macro.width, macro.height = round(float(words[1]) * 1000), round(float(words[3]) * 1000)
        elif pin is None and key == "SYMMETRY":
            macro.symmetry = "".join(word for word in words[1:] if word in ("X", "Y"))

    if macro is not None:
        raise PinAccessError(f"{path}: MACRO {macro.name} has no END")
    return macros


def read_cells(paths):
    """Read the given LEFs and check that each macro fits a CoreSite row."""
    cells = {}
    for path in paths:
        macros = read_macros(path)
        if not macros:
            raise PinAccessError(f"{path}: no MACRO found")
        for name, macro in macros.items():
            if not IDENTIFIER.fullmatch(name):
                raise PinAccessError(f"{path}: macro name {name} is not a Verilog identifier")
            if name in cells:
                raise PinAccessError(f"{path}: macro {name} is given twice")
            if macro.height != ROW_HEIGHT or macro.width <= 0 or macro.width % SITE:
                raise PinAccessError(f"{path}: {name} is {macro.width / 1000} by {macro.height / 1000} um, "
                                     f"not whole CoreSite sites of 0.48 by 3.78 um")
            for pin in macro.pins:
                if not IDENTIFIER.fullmatch(pin.name):
                    raise PinAccessError(f"{path}: pin {name}/{pin.name} is not a Verilog identifier")
            cells[name] = macro
    return cells


def kit_files():
    """Return the tech LEF, the cell LEF and the platform tracks of the kit."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise PinAccessError("PDK_ROOT is empty; set it to the folder that holds ihp-sg13g2")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home:
        raise PinAccessError("FLOW_HOME is empty; set it to the flow folder of OpenROAD-flow-scripts")
    files = (
        Path(pdk_root) / KIT_LEF / "sg13g2_tech.lef",
        Path(pdk_root) / KIT_LEF / "sg13g2_stdcell.lef",
        Path(flow_home) / PLATFORM_TRACKS,
    )
    for path in files:
        if not path.is_file():
            raise PinAccessError(f"no {path}")
    return files


def lay_out(cells, kit, phases):
    """Place each cell in every allowed orientation at phases x offsets, between kit cells."""
    left, right = kit[LEFT_CELL], kit[RIGHT_CELL]
    left_sites, right_sites = left.width // SITE, right.width // SITE
    groups = []
    length = 0
    for index, cell in enumerate(cells.values()):
        cell_sites = cell.width // SITE
        for orientation, odb_orientation, row, symmetry in ORIENTATIONS:
            if not set(symmetry) <= set(cell.symmetry):
                continue
            y = MARGIN_Y + (4 * index + row) * ROW_HEIGHT

            # step the cell's first site through the offsets along the row
            cursor = 0
            for phase in range(phases):
                start = cursor + left_sites
                start += (phase - start) % PERIOD
                name = f"{cell.name}_{orientation}_{phase}"
                sites = ((f"{name}_left", left.name, start - left_sites), (name, cell.name, start),
                         (f"{name}_right", right.name, start + cell_sites))
                groups.append([Placement(instance, master, MARGIN_X + site * SITE, y, orientation, odb_orientation,
                                         phase) for instance, master, site in sites])
                cursor = start + cell_sites + right_sites
            length = max(length, cursor)

    size = (2 * MARGIN_X + length * SITE, 2 * MARGIN_Y + 4 * len(cells) * ROW_HEIGHT)
    return groups, size


def write_verilog(groups, masters, disconnected):
    """Return a structural netlist: each cell between its kit cells, other signal pins on ports."""
    ports = []
    wires = []
    instances = []

    def port(direction):
        ports.append((direction, f"p{len(ports)}"))
        return ports[-1][1]

    for left, cell, right in groups:
        links = {}

        # link the kit cells to the first connected input and output
        for kit_cell, kit_direction, cell_direction in ((left, "OUTPUT", "INPUT"), (right, "INPUT", "OUTPUT")):
            kit_pins = [pin.name for pin in masters[kit_cell.master].signal_pins(kit_direction)
                        if (kit_cell.master, pin.name) not in disconnected]
            cell_pins = [pin.name for pin in masters[cell.master].signal_pins(cell_direction)
                         if (cell.master, pin.name) not in disconnected]
            if kit_pins and cell_pins:
                wire = f"{cell.instance}_{cell_pins[0]}"
                wires.append(wire)
                links[(kit_cell.instance, kit_pins[0])] = wire
                links[(cell.instance, cell_pins[0])] = wire

        # Connect the other signal pins. The bias straps stay unconnected: the check does not judge
        # them, and on mcml_bias's 183 um straps DRT spent about a minute per placement on their
        # access points
        for placement in (left, cell, right):
            master = masters[placement.master]
            connections = []
            for pin in master.pins:
                if pin.supply or pin.name in SHARED_PINS or (master.name, pin.name) in disconnected:
                    continue
                net = links.get((placement.instance, pin.name)) or port(pin.direction)
                connections.append(f".{pin.name}({net})")
            instances.append(f"  {master.name} {placement.instance} ({', '.join(connections)});")

    kinds = {"INPUT": "input", "OUTPUT": "output"}
    lines = [f"module {TOP} ({', '.join(name for _, name in ports)});"]
    lines += [f"  {kinds.get(direction, 'inout')} {name};" for direction, name in ports]
    lines += [f"  wire {name};" for name in wires]
    lines += instances
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def micron(value):
    return f"{value / 1000:.3f}"


def write_script(track_set, lefs, platform_tracks, placements, size, supplies):
    """Return the Tcl script that builds the block and runs pin access."""
    width, height = size
    lines = [f"read_lef {lef}" for lef in lefs]
    lines += [
        "read_verilog block.v",
        f"link_design {TOP}",
        f"initialize_floorplan -site CoreSite -die_area {{0 0 {micron(width)} {micron(height)}}} "
        f"-core_area {{{micron(MARGIN_X)} {micron(MARGIN_Y)} {micron(width - MARGIN_X)} {micron(height - MARGIN_Y)}}}",
    ]
    for pin, (net, kind) in sorted(supplies.items()):
        lines.append(f"add_global_connection -net {net} -pin_pattern {{^{pin}$}} -{kind}")
    lines.append("global_connect")
    lines.append("make_tracks" if track_set == "tech_lef" else f"source {platform_tracks}")
    for placement in placements:
        lines.append(f"place_inst -name {placement.instance} -location {{{micron(placement.x)} {micron(placement.y)}}} "
                     f"-orientation {placement.odb_orientation} -status FIRM")
    lines += [
        f"place_pins -hor_layers {PORT_LAYERS[0]} -ver_layers {PORT_LAYERS[1]}",
        "write_def block.def",
        f"set_routing_layers -signal {ROUTING_LAYERS}",
        PIN_ACCESS,
    ]
    return "\n".join(lines) + "\n"


def parse_log(text, instances):
    """Read an OpenROAD pin access log: pins without access, counts and problems."""
    report = LogReport()
    started = finished = False
    errors = []
    for line in text.splitlines():
        stripped = line.strip()
        found = NO_ACCESS.match(stripped)
        count = COUNT.match(stripped)
        if found:
            report.missing.append(found.groups())
        elif stripped == STARTED:
            started = True
        elif stripped == FINISHED:
            finished = True
        elif count:
            report.counts[" ".join(count.group(1).split())] = int(count.group(2))
        elif stripped.startswith("#") and started:
            report.problems.append(f"unparsed pin access line '{stripped}'")
        elif stripped.startswith(("Error", "[ERROR")):
            errors.append(stripped)

    # a pin without access ends the run with an error
    if report.missing:
        if not started:
            report.problems.append("DRT-0073 appears before pin access started")
        report.problems += [f"OpenROAD error: {line}" for line in errors if "DRT-0073" not in line]
        return report

    # require the lines of a finished run
    report.problems += [f"OpenROAD error: {line}" for line in errors]
    if not started:
        report.problems.append(f"no '{STARTED}' line: pin access did not run")
    if not finished:
        report.problems.append(f"no '{FINISHED}' line: pin access did not finish")
    absent = [name for name in REQUIRED_COUNTS if name not in report.counts]
    if absent:
        report.problems.append(f"no pin access count for {', '.join(absent)}")
        return report
    if report.counts["scanned instances"] != instances:
        report.problems.append(f"pin access scanned {report.counts['scanned instances']} instances, "
                               f"the block holds {instances}")
    if report.counts["stdCellPinCnt"] == 0:
        report.problems.append("pin access counted no standard cell pins")
    if report.counts["stdCellPinNoAp"]:
        report.problems.append(f"pin access counts {report.counts['stdCellPinNoAp']} pins without access "
                               f"but names none")
    return report


def run_openroad(openroad, folder):
    """Run script.tcl in folder on one thread and return the log text and path."""
    log_path = folder / "openroad.log"
    with open(log_path, "w") as log_file:
        completed = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", "script.tcl"],
                                   cwd=folder, stdin=subprocess.DEVNULL, stdout=log_file, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if completed.returncode != 0 and not any(NO_ACCESS.match(line.strip()) for line in text.splitlines()):
        last = [line.strip() for line in text.splitlines() if line.strip()][-3:]
        raise PinAccessError(f"openroad exited with {completed.returncode} ({log_path}): " + " | ".join(last))
    return text, log_path


def check_track_set(track_set, cells, kit, files, openroad, folder, phases, every_pin, log):
    """Run pin access on one track set and return the pins without access."""
    masters = {**kit, **cells}
    groups, size = lay_out(cells, kit, phases)
    placements = [placement for group in groups for placement in group]
    by_name = {placement.instance: placement for placement in placements}
    used = {placement.master for placement in placements}
    supplies = {pin.name: ("VDD", "power") if pin.use == "POWER" else ("VSS", "ground")
                for name in used for pin in masters[name].pins if pin.supply}
    tech_lef, cell_lef, platform_tracks = files
    lefs = [tech_lef, cell_lef] + sorted({Path(cell.path).resolve() for cell in cells.values()})

    # OpenROAD stops at the first pin without access in each unique instance
    # and skips pins on no net, so each rerun leaves the pins named so far open
    # on every instance of their master.
    limit = 1 + sum(len(masters[name].signal_pins()) for name in used)
    disconnected = set()
    missing = []
    for attempt in range(1, limit + 1):
        run_folder = folder / f"run{attempt}"
        run_folder.mkdir(parents=True)
        (run_folder / "block.v").write_text(write_verilog(groups, masters, disconnected))
        (run_folder / "script.tcl").write_text(
            write_script(track_set, lefs, platform_tracks, placements, size, supplies))
        log(f"pinaccess {track_set} run {attempt}: {len(placements)} instances, "
            f"{plural(len(disconnected), 'pin')} left open")
        text, log_path = run_openroad(openroad, run_folder)
        report = parse_log(text, len(placements))
        if report.problems:
            raise PinAccessError(f"{log_path}: " + "; ".join(report.problems))

        # finish on a clean run
        if not report.missing:
            counts = report.counts
            log(f"pinaccess {track_set} run {attempt}: pin access finished, {counts['unique instances']} unique "
                f"instances, {counts['stdCellPinCnt']} pins, {counts['stdCellValidViaAp']} via and "
                f"{counts['stdCellValidPlanarAp']} planar access points")
            return TrackSetResult(track_set, attempt, missing, counts)

        # record the pins without access
        named = {(master, pin) for _, pin, master in report.missing}
        repeated = sorted(f"{master}/{pin}" for master, pin in named & disconnected)
        if repeated:
            raise PinAccessError(f"{log_path}: {', '.join(repeated)} lack access although they are on no net")
        for instance, pin, master in report.missing:
            placement = by_name.get(instance)
            if placement is None:
                raise PinAccessError(f"{log_path}: DRT-0073 names {instance}, which the block does not hold")
            miss = Miss(track_set, instance, pin, master, placement.orientation, placement.phase)
            log(f"pinaccess {track_set} run {attempt}: no access point for {miss}")
            missing.append(miss)
        if not every_pin:
            return TrackSetResult(track_set, attempt, missing, report.counts)
        disconnected |= named
    raise PinAccessError(f"pin access still names pins without access after {limit} runs")


def check_pin_access(lef_paths, workdir, log=print, track_sets=TRACK_SETS, phases=PHASES, every_pin=False):
    """Place the cells of lef_paths in a block and run OpenROAD pin access under each track set.

    Without every_pin a track set stops at its first run, which names the
    first pin without access in each orientation and offset; with it, the
    block is rerun until every pin without access is named.
    """
    if not 1 <= phases <= PERIOD:
        raise PinAccessError(f"phases must be 1 to {PERIOD}, not {phases}")
    unknown = [name for name in track_sets if name not in TRACK_SETS]
    if unknown or not track_sets:
        raise PinAccessError(f"track sets must be among {', '.join(TRACK_SETS)}, not {', '.join(unknown) or 'none'}")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise PinAccessError("openroad is not on PATH")

    # read the kit and the cells
    files = kit_files()
    kit = read_macros(files[1])
    for name in (LEFT_CELL, RIGHT_CELL):
        if name not in kit:
            raise PinAccessError(f"{files[1]} has no {name}")
    cells = read_cells(lef_paths)
    clashes = sorted(set(cells) & set(kit))
    if clashes:
        raise PinAccessError(f"the kit already has cells named {', '.join(clashes)}")

    # Run the track sets side by side, each in a fresh folder of its own
    workdir = Path(workdir)

    def run(track_set):
        folder = workdir / track_set
        if folder.exists():
            shutil.rmtree(folder)
        log(f"pinaccess {track_set}: {', '.join(cells)} with {TRACK_TITLES[track_set]}, "
            f"{phases} x offsets, in {folder}")
        return check_track_set(track_set, cells, kit, files, openroad, folder, phases, every_pin, log)
    with ThreadPoolExecutor(len(track_sets)) as pool:
        results = list(pool.map(run, track_sets))
    return PinAccessResult(results)


def plural(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def describe(misses):
    """Summarize the placements of one pin's misses as orientation and x offsets."""
    offsets = {}
    for miss in misses:
        offsets.setdefault(miss.orientation, []).append(str(miss.phase))
    return "; ".join(f"{orientation} x offset {' '.join(sorted(phases))}" for orientation, phases in offsets.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fabcml.pinaccess",
                                     description="Check that OpenROAD finds an access point on every pin of the cells.")
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    parser.add_argument("--workdir", default="build/pinaccess", help="folder for the blocks, scripts and logs")
    parser.add_argument("--tracks", action="append", choices=TRACK_SETS, help="run only this track set")
    parser.add_argument("--phases", type=int, default=PHASES,
                        help=f"x offsets per orientation, 1 to {PERIOD}; offset k starts the cell "
                             f"k sites past a multiple of 3.36 um")
    parser.add_argument("--every-pin", action="store_true", help="rerun until every pin without access is named")
    arguments = parser.parse_args(argv)

    try:
        result = check_pin_access(arguments.lefs, arguments.workdir, track_sets=arguments.tracks or TRACK_SETS,
                                  phases=arguments.phases, every_pin=arguments.every_pin)
    except (PinAccessError, OSError) as error:
        print(f"pinaccess: could not run: {error}")
        return 2

    # report each pin without access per track set
    for track_set in result.track_sets:
        pins = {}
        for miss in track_set.missing:
            pins.setdefault(f"{miss.master}/{miss.pin}", []).append(miss)
        verdict = "pass" if not pins else f"{plural(len(pins), 'pin')} without access"
        title = TRACK_TITLES[track_set.name]
        print(f"pinaccess {track_set.name}: {verdict} ({title}, {plural(track_set.runs, 'run')})")
        for pin, misses in pins.items():
            print(f"  {pin}: no access point at {describe(misses)}")
    print("pinaccess: PASS" if result.passed else "pinaccess: FAIL")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
