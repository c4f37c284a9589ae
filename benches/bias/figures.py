"""Replica bias figures"""

import math
from dataclasses import dataclass

from fabcml.ngspice import NgspiceError, check_range, worst

# Specification rows: low and high limits, None for an open side
LIMITS = {
    "swing_error_pct": (-5.0, 5.0),
    "vrfp_margin_mv": (100.0, None),
    "phase_margin_deg": (60.0, None),
    "settle_ns": (None, 200.0),
    "wake_swing_mv": (200.0, None),
    "standby_ratio": (1000.0, None),
}
UNITS = {
    "swing_error_pct": "%",
    "vrfp_margin_mv": "mV",
    "phase_margin_deg": "degrees",
    "settle_ns": "ns",
    "wake_swing_mv": "mV",
    "standby_ratio": "",
}

# A start must end where the operating point is, or the run was too short to judge it
FINAL_SWING_MV = 1.0
FINAL_TAIL_PCT = 0.3

# Loop gain phase at 1 kHz beyond which the feedback sense is wrong
SENSE_DEG = 30.0

# Overshoot under which a step counts as having none
NO_OVERSHOOT_PCT = 0.01

# rppd sheet resistance per resistor corner, head resistance and temperature coefficients of the kit's model
SHEET_OHM = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
WIDTH_OFFSET_UM = 0.012
HEAD_OHM_UM = 35.0
TC1 = 170e-6
TC2 = 0.4e-6
NOMINAL_C = 27.0


@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    loads: int | None
    value: float
    passed: bool
    source: str

    @property
    def verdict(self):
        return "pass" if self.passed else "miss"


def need(figures, names, where):
    """The named figures of one deck, each a finite number."""
    if figures is None:
        raise NgspiceError(f"{where}: no figures")
    missing = [name for name in names if name not in figures]
    if missing:
        raise NgspiceError(f"{where}: missing {', '.join(missing)}")
    for name in names:
        if not isinstance(figures[name], (int, float)) or not math.isfinite(figures[name]):
            raise NgspiceError(f"{where}: {name} is {figures[name]!r}")
    return [figures[name] for name in names]


def judge(figure, corner, loads, value, source):
    low, high = LIMITS[figure]
    return Row(figure, corner, loads, value, check_range(figure, value, low, high).passed, source)


# Figures of the specification

def swing_error_pct(dc, where="dc"):
    """Regulated swing against 3 IREF times the reference resistor, in percent."""
    vdd, rout, iref, resistor = need(dc, ("vdd_v", "rout_v", "iref_ua", "resistor_kohm"), where)
    expected = 3 * iref * resistor
    if expected <= 0:
        raise NgspiceError(f"{where}: IREF times R is {expected:g} mV")
    return ((vdd - rout) * 1000 / expected - 1) * 100


def vrfp_margin_mv(dc, amplifier, where="range"):
    """VRFP to the nearer end of the amplifier's output range."""
    (vrfp,) = need(dc, ("vrfp_v",), where)
    low, high, minus, plus = need(amplifier, ("range_low_v", "range_high_v", "output_at_minus_v",
                                              "output_at_plus_v"), where)
    ends = sorted((minus, plus))
    if not (ends[0] < low < high < ends[1]):
        raise NgspiceError(f"{where}: the sweep ({ends[0]:.3f} to {ends[1]:.3f} V) does not reach past both "
                           f"ends of the range ({low:.3f} to {high:.3f} V)")
    return min(vrfp - low, high - vrfp) * 1000


def phase_margin_deg(loop, where="loop"):
    """180 degrees plus the loop gain's phase at its last unity crossing."""
    phase, low_phase = need(loop, ("phase_deg", "low_phase_deg"), where)
    if abs(low_phase) > SENSE_DEG:
        raise NgspiceError(f"{where}: the loop gain's phase at 1 kHz is {low_phase:.1f} degrees, so the feedback "
                           "is not negative")
    return 180 + phase


def settle_ns(start, dc, where="start"):
    """The later of the swing's and the tail current's last exit from their 1 % band."""
    swing_ns, tail_ns, swing, tail = need(start, ("swing_settle_ns", "tail_settle_ns", "swing_final_mv",
                                                  "tail_final_ua"), where)
    swing_dc, tail_dc = need(dc, ("swing_mv", "tail_ua"), where)
    if abs(swing - swing_dc) > FINAL_SWING_MV or abs(tail / tail_dc - 1) * 100 > FINAL_TAIL_PCT:
        raise NgspiceError(f"{where}: the run ends at {swing:.1f} mV and {tail:.2f} uA, away from the operating "
                           f"point ({swing_dc:.1f} mV, {tail_dc:.2f} uA)")
    return max(swing_ns, tail_ns)


def wake_swing_mv(wake, where="wake"):
    (least,) = need(wake, ("swing_least_mv",), where)
    return least


def standby_ratio(dc, standby, where="standby"):
    (tail,) = need(dc, ("tail_ua",), where)
    (asleep,) = need(standby, ("standby_na",), where)
    if asleep <= 0:
        raise NgspiceError(f"{where}: the standby current is {asleep:g} nA")
    return tail * 1000 / asleep


# Second figures

def margin_from_overshoot(overshoot_pct):
    """Phase margin of a two-pole loop with the given step overshoot, and whether it is only a floor."""
    if overshoot_pct < NO_OVERSHOOT_PCT:
        overshoot_pct, floor = NO_OVERSHOOT_PCT, True
    else:
        floor = False
    logarithm = math.log(overshoot_pct / 100)
    damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    if floor:
        damping = max(damping, 1.0)
    margin = math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))
    return margin, floor


def settle_estimate_ns(unity_mhz, band=0.01):
    """Settling of a one-pole loop into the band."""
    if unity_mhz <= 0:
        raise NgspiceError(f"unity-gain frequency {unity_mhz:g} MHz")
    return math.log(1 / band) / (2 * math.pi * unity_mhz * 1e6) * 1e9


def resistor_hand_kohm(resistor_corner, width_um, length_um, temperature_c):
    """rppd resistance from the kit's sheet and head resistance and its temperature coefficients."""
    sheet = SHEET_OHM[resistor_corner]
    body = sheet * length_um / (width_um + WIDTH_OFFSET_UM)
    heads = 2 * HEAD_OHM_UM / width_um
    rise = temperature_c - NOMINAL_C
    return (body + heads) * (1 + TC1 * rise + TC2 * rise ** 2) / 1000


# Deck names

def dc_name(corner, count, levels="stated"):
    """The operating-point deck of a count of unit gates; the stated levels' deck also serves the plain rows."""
    if levels == "stated":
        return f"dc_{corner}_{count}"
    return f"dc_{levels}_{corner}_{count}"


def start_name(case, levels, corner, count):
    return f"start_{case}_{levels}_{corner}_{count}"


# Worst of several decks

def get(results, name):
    if name not in results:
        raise NgspiceError(f"deck {name} has no results")
    return results[name]


def largest_swing_error(results, corner, loads):
    """The swing error of largest size over the counts of unit gates, signed, and its deck."""
    errors = {f"dc_{corner}_{count}": swing_error_pct(get(results, f"dc_{corner}_{count}"), f"dc_{corner}_{count}")
              for count in loads}
    name, _ = worst({name: abs(error) for name, error in errors.items()}, "max")
    return errors[name], name


def least_vrfp_margin(results, corner, loads):
    """The least VRFP margin over the counts of unit gates, and its deck."""
    margins = {f"dc_{corner}_{count}": vrfp_margin_mv(get(results, f"dc_{corner}_{count}"),
                                                      get(results, f"range_{corner}"), f"range_{corner}")
               for count in loads}
    name, margin = worst(margins, "min")
    return margin, name


def least_phase_margin(results, corner, count, loops):
    """The lesser phase margin of the loops, and its deck."""
    margins = {f"loop_{loop}_{corner}_{count}": phase_margin_deg(get(results, f"loop_{loop}_{corner}_{count}"),
                                                                 f"loop_{loop}_{corner}_{count}")
               for loop in loops}
    name, margin = worst(margins, "min")
    return margin, name


def slowest_start(results, corner, count, starts, levels):
    """The longest settling of the starts at every input level, and its deck."""
    times = {}
    for case in starts:
        for level in levels:
            name = start_name(case, level, corner, count)
            times[name] = settle_ns(get(results, name), get(results, dc_name(corner, count, level)), name)
    name, time = worst(times, "max")
    return time, name


# The whole table

def evaluate(results, spec_corners, range_corners, loads, starts, levels, loops):
    """Rows of the specification from the deck figures, one per corner and load."""
    rows = []
    for corner in spec_corners:
        for count in loads:
            value, source = largest_swing_error(results, corner, (count,))
            rows.append(judge("swing_error_pct", corner, count, value, source))
    for corner in range_corners:
        for count in loads:
            value, _ = least_vrfp_margin(results, corner, (count,))
            rows.append(judge("vrfp_margin_mv", corner, count, value, f"dc_{corner}_{count}, range_{corner}"))
    for corner in spec_corners:
        for count in loads:
            value, source = least_phase_margin(results, corner, count, loops)
            rows.append(judge("phase_margin_deg", corner, count, value, source))
    for corner in spec_corners:
        for count in loads:
            value, source = slowest_start(results, corner, count, starts, levels)
            rows.append(judge("settle_ns", corner, count, value, source))
    for corner in spec_corners:
        rows.append(judge("wake_swing_mv", corner, None, wake_swing_mv(get(results, f"wake_group_{corner}"),
                                                                       f"wake_group_{corner}"),
                          f"wake_group_{corner}"))
    rows.append(judge("standby_ratio", "tt", None,
                      standby_ratio(get(results, "dc_tt_1"), get(results, "standby_tt")), "dc_tt_1, standby_tt"))
    return rows
