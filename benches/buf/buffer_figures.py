"""Buffer bench figures"""

import math
from pathlib import Path

import buffer_decks as decks
import figures as bias_figures
from fabcml.ngspice import NgspiceError, check_range, worst
from fabcml.verilog import VerilogError, read_delays

need = bias_figures.need
get = bias_figures.get

# Specification rows: low and high limits, None for an open side
LIMITS = {
    "swing_mv": (200.0, 400.0),
    "gain": (1.5, None),
    "tail_ua": (25.5, 34.5),
    "standby_ratio": (1000.0, None),
    "mismatch_pct": (None, 5.0),
    "liberty_error_pct": (None, 5.0),
    "ripple_pct": (None, 5.0),
    "steering_pct": (90.0, None),
    "toggle_ghz": (5.0, None),
}
UNITS = {"swing_mv": "mV", "gain": "", "tail_ua": "uA", "standby_ratio": "", "mismatch_pct": "%",
         "liberty_error_pct": "%", "ripple_pct": "%", "steering_pct": "%", "toggle_ghz": "GHz"}
CORNERS = {"standby_ratio": ("tt",)}
STRETCH = ("ripple_pct", "steering_pct", "toggle_ghz")

# Committed Liberty of each corner, and the arc that the delay deck times
LIBRARY = decks.ROOT / "lib"
ARC = ("A", "Y")

# Second figures: the band that a ratio of bench figure to second figure must fall in
CHECK_BAND = (0.8, 1.25)
# The netlist's capacitance sum takes every term at its largest, and the time constant leaves out the pair's
# switching and its coupling from input to output, so each bounds the bench's figure from one side
BOUND_BAND = (0.5, 1.0)
# The delay's one-pole estimate errs both ways: the netlist sum overstates the capacitance, while the pole leaves
# out the input ramp and the pair's switching. The band allows that, and a delay off by a factor of 2 from a
# ratio near 0.9 still falls outside it.
DELAY_BAND = (0.5, 1.5)

# Kit's lv MOS models, typical (sg13g2_moslv_parm.lib): junction capacitance per bottom area (fF/um2),
# STI edge and gate edge (fF/um), gate oxide capacitance (fF/um2) and overlap length (um)
JUNCTION = {"sg13_lv_nmos": (0.97636, 0.025279, 0.030), "sg13_lv_pmos": (0.86306, 0.031915, 0.027474)}
OXIDE = {"sg13_lv_nmos": 3.9 * 8.854e-3 / 2.2404e-3, "sg13_lv_pmos": 3.9 * 8.854e-3 / 1.9704e-3}
OVERLAP_UM = {"sg13_lv_nmos": 0.029423, "sg13_lv_pmos": 0.025254}


def judge(figure, value):
    low, high = LIMITS[figure]
    return check_range(figure, value, low, high)


def positive(value, what, where):
    if value <= 0:
        raise NgspiceError(f"{where}: {what} is {value:g}")
    return value


# Figures of the specification

def swings_mv(dc, where="dc"):
    """High output minus low output in each state."""
    high_1, low_1, high_0, low_0 = need(dc, ("high_v_1", "low_v_1", "high_v_0", "low_v_0"), where)
    return {"1": (high_1 - low_1) * 1000, "0": (high_0 - low_0) * 1000}


def swing_mv(dc, where="dc"):
    """The least swing over the input states, and its state."""
    state, value = worst(swings_mv(dc, where), "min")
    return value, state


def gain(dc, where="dc"):
    """The slope of Y - Y_N against A - A_N where the outputs cross."""
    value, switch = need(dc, ("gain", "switch_mv"), where)
    if abs(switch) > decks.SPREAD * 1000:
        raise NgspiceError(f"{where}: the outputs cross at {switch:g} mV, outside the sweep")
    return positive(value, "the gain", where)


def tail_ua(dc, where="dc"):
    """The least supply current over the input states, and its state."""
    state, value = worst(dict(zip(decks.STATES, need(dc, [f"tail_ua_{state}" for state in decks.STATES], where))),
                         "min")
    return positive(value, "the tail current", where), state


def steering_pct(dc, where="dc"):
    """The least share of the supply current that the intended output's load carries, and its state."""
    shares = {}
    for state in decks.STATES:
        on, tail = need(dc, (f"on_load_ua_{state}", f"tail_ua_{state}"), where)
        shares[state] = on / positive(tail, f"the tail current in state {state}", where) * 100
    state, value = worst(shares, "min")
    return value, state


def standby_ratio(dc, standby, where="standby"):
    """The least tail current over the largest standby current."""
    tail, _ = tail_ua(dc, where)
    currents = dict(zip(decks.STANDBY_STATES, need(standby, decks.STANDBY_FIGURES, where)))
    for state, current in currents.items():
        positive(current, f"the standby current in state {state}", where)
    state, asleep = worst(currents, "max")
    return tail * 1000 / asleep, state


def mismatches_pct(capacitance, where="capacitance"):
    """The mismatch of the outputs at each input state and output level."""
    found = {}
    for state in decks.CAPACITANCE_STATES:
        for level in decks.LEVELS:
            names = [decks.capacitance_figure(output, state, level) for output in ("y", "yn")]
            values = [positive(value, name, where) for value, name in zip(need(capacitance, names, where), names)]
            found[f"state {state}, both {level}"] = abs(values[0] - values[1]) / max(values) * 100
    return found


def mismatch_pct(capacitance, where="capacitance"):
    """The largest mismatch over input states and output levels, and where it is."""
    point, value = worst(mismatches_pct(capacitance, where), "max")
    return value, point


def mirror_mismatch_pct(capacitance, where="capacitance"):
    """The largest difference between Y in state 1 and Y_N in state 0 at one level, which sees the layout's
    asymmetry alone, because the two points mirror each other's device states."""
    found = {}
    for level in decks.LEVELS:
        names = [decks.capacitance_figure("y", "1", level), decks.capacitance_figure("yn", "0", level)]
        values = [positive(value, name, where) for value, name in zip(need(capacitance, names, where), names)]
        found[level] = abs(values[0] - values[1]) / max(values) * 100
    level, value = worst(found, "max")
    return value, level


def ripple_pct(ripple, where="ripple"):
    mean, peak_to_peak = need(ripple, ("mean_ua", "peak_to_peak_ua"), where)
    return peak_to_peak / positive(mean, "the mean supply current", where) * 100


def reaches(toggle, where="toggle"):
    """The share of the static swing that the output reaches at each frequency of the search."""
    static_1, static_0 = (positive(value, name, where) for value, name in
                          zip(need(toggle, ("static_1_mv", "static_0_mv"), where), ("static_1_mv", "static_0_mv")))
    found = []
    for k, ghz in enumerate(decks.TOGGLE_GHZ):
        peak, trough = need(toggle, (f"peak_{k}_mv", f"trough_{k}_mv"), where)
        found.append((ghz, min(peak / static_1, trough / static_0)))
    return found


def toggle_ghz(toggle, where="toggle"):
    """The frequency at which the reach first falls under 90 %, interpolated in log frequency between the
    last point that reaches and the first that does not."""
    found = reaches(toggle, where)
    if found[0][1] < decks.TOGGLE_REACH:
        raise NgspiceError(f"{where}: the output reaches only {found[0][1] * 100:.1f} % of its swing at "
                           f"{found[0][0]:g} GHz, the slowest wave of the search")
    for (low_ghz, low_reach), (high_ghz, high_reach) in zip(found, found[1:]):
        if high_reach < decks.TOGGLE_REACH:
            share = (low_reach - decks.TOGGLE_REACH) / (low_reach - high_reach)
            return math.exp(math.log(low_ghz) + share * (math.log(high_ghz) - math.log(low_ghz)))
    raise NgspiceError(f"{where}: the output still reaches {found[-1][1] * 100:.1f} % of its swing at "
                       f"{found[-1][0]:g} GHz, the fastest wave of the search")


def liberty_file(corner, library=LIBRARY):
    return Path(library) / f"fabcml_{corner}.lib"


def bench_delays_ps(delay, where="delay"):
    """The deck's A to Y rise and fall delays."""
    rise, fall = need(delay, ("rise_ps", "fall_ps"), where)
    return {"rise": positive(rise, "the rise delay", where), "fall": positive(fall, "the fall delay", where)}


def liberty_delays_ps(corner, library=LIBRARY):
    """The Liberty's A to Y rise and fall delays at the deck's slew and load."""
    path = liberty_file(corner, library)
    if not path.is_file():
        raise NgspiceError(f"{path} is missing, so the delay has no Liberty value to be held against")
    try:
        delays = read_delays(path, decks.GATE_NAME)
    except VerilogError as error:
        raise NgspiceError(str(error)) from None
    if ARC not in delays:
        raise NgspiceError(f"{path}: {decks.GATE_NAME} has no arc from {ARC[0]} to {ARC[1]}")
    rise, fall = delays[ARC]
    return {"rise": positive(rise * 1000, "the Liberty rise delay", path),
            "fall": positive(fall * 1000, "the Liberty fall delay", path)}


def liberty_error_pct(delay, corner, library=LIBRARY, where="delay"):
    """The larger of the rise and fall delays' differences from the Liberty, in percent of the Liberty value,
    its edge, and both delays of each edge."""
    bench = bench_delays_ps(delay, where)
    liberty = liberty_delays_ps(corner, library)
    errors = {edge: abs(bench[edge] - liberty[edge]) / liberty[edge] * 100 for edge in bench}
    edge, value = worst(errors, "max")
    return value, edge, bench, liberty


def run_figures(results, corner, library=LIBRARY):
    """(figure, value, deck and point) of each row, in the order of the rows."""
    dc_name, standby_name, capacitance_name = f"dc_{corner}", f"standby_{corner}", f"capacitance_{corner}"
    dc = get(results, dc_name)
    swing, swing_state = swing_mv(dc, dc_name)
    tail, tail_state = tail_ua(dc, dc_name)
    ratio, standby_state = standby_ratio(dc, get(results, standby_name), standby_name)
    mismatch, mismatch_point = mismatch_pct(get(results, capacitance_name), capacitance_name)
    steering, steering_state = steering_pct(dc, dc_name)
    delay_name = f"delay_{corner}"
    error, edge, bench, liberty = liberty_error_pct(get(results, delay_name), corner, library, delay_name)
    found = [("swing_mv", swing, f"{dc_name}, state {swing_state}"),
             ("gain", gain(dc, dc_name), dc_name),
             ("tail_ua", tail, f"{dc_name}, state {tail_state}"),
             ("standby_ratio", ratio, f"{dc_name}, {standby_name} state {standby_state}"),
             ("mismatch_pct", mismatch, f"{capacitance_name}, {mismatch_point}"),
             ("liberty_error_pct", error, f"{delay_name}, A to Y {edge}: {bench[edge]:.2f} ps against "
              f"{liberty[edge]:.2f} ps in {liberty_file(corner, library).name}"),
             ("ripple_pct", ripple_pct(get(results, f"ripple_{corner}"), f"ripple_{corner}"), f"ripple_{corner}"),
             ("steering_pct", steering, f"{dc_name}, state {steering_state}"),
             ("toggle_ghz", toggle_ghz(get(results, f"toggle_{corner}"), f"toggle_{corner}"), f"toggle_{corner}")]
    for figure, value, source in found:
        if not math.isfinite(value):
            raise NgspiceError(f"{source}: {figure} is {value}")
    return found


# Second figures

def swing_from_load_mv(dc, check, where="check"):
    """The least tail current times the chord resistance of a load copy at the stated swing."""
    tail, _ = tail_ua(dc, where)
    (chord,) = need(check, ("load_chord_ua",), where)
    resistance = decks.DRIVE_DROP / positive(chord, "the load copy's current", where) * 1e6
    return tail * resistance / 1000, resistance


def gain_from_devices(check, where="check"):
    """gm of the pair device over the conductance of its drain node at the switching point."""
    gm, pair_gds, load_gds = need(check, ("pair_gm_us", "pair_gds_us", "load_gds_us"), where)
    return gm / positive(pair_gds + load_gds, "the drain conductance", where)


def steering_from_pair(check, where="check"):
    on, off = need(check, ("on_pair_ua", "off_pair_ua"), where)
    return on / positive(on + off, "the pair current", where) * 100


def tail_from_iref(check, where="check"):
    (iref,) = need(check, ("iref_ua",), where)
    return decks.bias_decks.MIRROR_RATIO * positive(iref, "IREF", where)


def standby_from_devices_na(standby, where="standby"):
    """The off currents of the sleep path and the loads' gate current, in nA."""
    return sum(need(standby, decks.OFF_FIGURES, where)) / 1000


def ripple_from_waveform(path, window=decks.RIPPLE_WINDOW):
    """Mean and peak-to-peak supply current in uA over the window, from the time and current columns that
    wrdata writes."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: no waveform file")
    times, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            time, current = (float(token) for token in tokens)
        except ValueError:
            raise NgspiceError(f"{path}: line {number} is not a time and a current: '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(current)):
            raise NgspiceError(f"{path}: line {number} holds no finite number")
        if times and time < times[-1]:
            raise NgspiceError(f"{path}: line {number} goes back in time")
        times.append(time)
        currents.append(current)

    # keep the window
    start, end = window
    inside = [(time, current) for time, current in zip(times, currents) if start <= time <= end]
    if len(inside) < 2 or inside[0][0] - start > (end - start) / 100 or end - inside[-1][0] > (end - start) / 100:
        raise NgspiceError(f"{path}: the waveform does not cover {start * 1e9:g} to {end * 1e9:g} ns")

    # integrate by the trapezoidal rule
    area = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(inside, inside[1:]))
    mean = area / (inside[-1][0] - inside[0][0])
    values = [current for _, current in inside]
    return mean * 1e6, (max(values) - min(values)) * 1e6


def netlist_capacitance_ff(text, net):
    """An output's capacitance summed from the netlist: its wiring capacitors, the junctions of the diffusions
    on it at zero bias, the gate overlaps of the devices whose drain it is, and half the channel of each load,
    which sits in triode. Each term is taken at its largest. Returns the total and its parts in fF."""
    wiring, junctions = decks.netlist_capacitance(text, net)
    junction = overlap = channel = 0.0
    for model, (area, perimeter, width) in junctions.items():
        if model not in JUNCTION:
            raise NgspiceError(f"no junction values for {model}")
        bottom, sti, gate_edge = JUNCTION[model]
        junction += bottom * area * 1e12 + sti * perimeter * 1e6 + gate_edge * width * 1e6
        overlap += OXIDE[model] * OVERLAP_UM[model] * width * 1e6
    for mos in decks.connections.devices(text):
        if mos.gate.upper() == "VRFP" and net.upper() in mos.diffusions:
            model = mos.model.lower()
            channel += OXIDE[model] * mos.width_um * (mos.length_um - 2 * OVERLAP_UM[model]) / 2
    parts = {"wiring": wiring * 1e15, "junctions": junction, "overlaps": overlap, "load channel": channel}
    return sum(parts.values()), parts


def delay_from_time_constant_ps(resistance_ohm, capacitance_ff):
    """The time a first-order output takes to cover half its swing after a step: ln 2 tau, with the load."""
    tau = resistance_ohm * (capacitance_ff + decks.LOAD_FF) * 1e-15
    return math.log(2) * positive(tau, "the time constant", "delay") * 1e12


def toggle_from_time_constant_ghz(resistance_ohm, capacitance_ff):
    """The frequency at which a first-order output of that time constant reaches 90 % of its swing under a
    square wave: the swing reached is tanh(T/4 tau)."""
    tau = resistance_ohm * (capacitance_ff + decks.LOAD_FF) * 1e-15
    return 1 / (4 * math.atanh(decks.TOGGLE_REACH) * positive(tau, "the time constant", "toggle")) / 1e9
