"""Buffer bench tests"""

import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "buf"))

import buffer_decks as decks  # noqa: E402
import buffer_figures as figures  # noqa: E402
from connections import MatchError  # noqa: E402
from fabcml import verilog  # noqa: E402
from fabcml.ngspice import NgspiceError, parse_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "buf"
CELLS = CASES / "cells.spice"
SCHEMATIC = CASES / "schematic.spice"
LIMITS_FILE = ROOT / "signoff" / "central.limits.toml"
PENDING = ROOT / "signoff" / "pending"

# Rows of mcml_buf_1 that this bench does not serve yet, each with the pending row that keeps it open
UNSERVED = {"path_error_pct": "central:spec:mcml_buf_1.paths"}


def load(name, path):
    """A script as a module of the given name."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Load the scripts under names of their own, because the bias bench's scripts have the same file names
signoff_bench = load("buf_signoff_bench", ROOT / "benches" / "buf" / "signoff_bench.py")
runner = load("buf_run", ROOT / "benches" / "buf" / "run.py")

# Case of each deck of a sign-off run, by the start of its name
DECK_CASES = (("dc_", "dc.out"), ("standby_", "standby.out"), ("capacitance_", "capacitance.out"),
              ("toggle_", "toggle.out"), ("ripple_", "ripple.out"), ("delay_", "delay.out"), ("check_", "check.out"))


def log(name, **changes):
    """The text of one case, with FIG values replaced."""
    text = (CASES / name).read_text()
    for figure, value in changes.items():
        text, count = re.subn(rf"^FIG {figure} \S+$", f"FIG {figure} {value!r}", text, flags=re.M)
        assert count == 1, f"{name} has no figure {figure}"
    return text


def read(name, **changes):
    return parse_figures(log(name, **changes), (), name)


def results(**replaced):
    """One corner's deck figures, as the bench hands them to run_figures; replaced gives a deck's figures."""
    found = {f"{start}tt": read(case) for start, case in DECK_CASES if start != "check_"}
    found.update({f"{name}_tt": figures for name, figures in replaced.items()})
    return found


def bench_rows():
    """The limits file's rows of mcml_buf_1 that this bench serves: figure -> (min, max, stretch)."""
    rows = tomllib.loads(LIMITS_FILE.read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"), row.get("stretch", False))
            for row in rows if row["figure"].startswith("mcml_buf_1.")}


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def printed(found):
    return {figure: (value, source) for figure, value, source in found}


def snapshot_cells(path=CELLS):
    """Cells of a case netlist, matched against the schematic of the cases rather than the live one."""
    return decks.netlist_cells(path, decks.bias_decks.subckt_text(SCHEMATIC, "mcml_buf_1"))


# Figures of the rows

def test_rows_and_limits():
    rows = bench_rows()
    found = figures.run_figures(results(), "tt")
    lines = signoff_bench.report(found)
    for line, (_, _, source) in zip(lines, found):
        figure, value = line.split(" = ")
        print(f"{line} from {source}: {'meets' if meets(float(value), *rows[figure][:2]) else 'misses'}")
    assert [line.split(" = ")[0] for line in lines] == list(figures.LIMITS)
    assert set(figures.LIMITS) == set(rows) - set(UNSERVED)
    pending = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}
    for figure, key in UNSERVED.items():
        print(f"{figure}: not served, open as {key}")
        assert figure in rows and key in pending
    for figure, (low, high, stretch) in rows.items():
        if figure in UNSERVED:
            continue
        assert figures.LIMITS[figure] == (low, high)
        assert (figure in figures.STRETCH) == stretch
    for line, (_, value, _) in zip(lines, found):
        assert re.fullmatch(r"[a-z_]+ = -?[0-9.]+(e[+-][0-9]+)?", line)
        assert float(line.split(" = ")[1]) == pytest.approx(value, rel=1e-5)


def test_case_values():
    values = printed(figures.run_figures(results(), "tt"))
    print({figure: round(value, 3) for figure, (value, _) in values.items()})
    assert values["swing_mv"][0] == pytest.approx(287.32, abs=0.01)
    assert values["gain"][0] == pytest.approx(1.64576)
    assert values["steering_pct"][0] == pytest.approx(29.0736 / 29.802 * 100, abs=1e-3)
    assert values["ripple_pct"][0] == pytest.approx(5.52342 / 29.9772 * 100, abs=1e-3)
    assert 0.25 < values["toggle_ghz"][0] < 16
    liberty = figures.liberty_delays_ps("tt")
    assert values["liberty_error_pct"][0] == pytest.approx(
        max(abs(64.9131 - liberty["rise"]) / liberty["rise"], abs(95.6627 - liberty["fall"]) / liberty["fall"]) * 100)


@pytest.mark.parametrize("case, words", [("garbled.out", "no number"), ("missing.out", "low_v_1 is missing"),
                                         ("failed.out", "failed"), ("", "log is empty")])
def test_broken_output(case, words):
    text = (CASES / case).read_text() if case else "\n"
    with pytest.raises(NgspiceError, match=words) as caught:
        figures.swing_mv(parse_figures(text, decks.DC_FIGURES, case or "empty"))
    print(f"{case or 'empty'}: {caught.value}")


def test_missing_deck():
    found = results()
    del found["toggle_tt"]
    with pytest.raises(NgspiceError, match="toggle_tt"):
        figures.run_figures(found, "tt")


@pytest.mark.parametrize("make, words", [
    (lambda: figures.swing_mv({"high_v_1": 1.2, "low_v_1": 0.9, "high_v_0": 1.2}), "missing low_v_0"),
    (lambda: figures.gain(read("dc.out", gain=-1.6)), "the gain is"),
    (lambda: figures.gain(read("dc.out", switch_mv=250.0)), "outside the sweep"),
    (lambda: figures.tail_ua(read("dc.out", tail_ua_0=0.0)), "tail current"),
    (lambda: figures.standby_ratio(read("dc.out"), read("standby.out", standby_equal_na=0.0)), "standby current"),
    (lambda: figures.mismatch_pct(read("capacitance.out", c_yn_0_low_ff=-4.6)), "c_yn_0_low_ff is"),
    (lambda: figures.ripple_pct(read("ripple.out", mean_ua=0.0)), "mean supply current"),
    (lambda: figures.toggle_ghz(read("toggle.out", static_0_mv=0.0)), "static_0_mv is"),
])
def test_unjudgeable(make, words):
    with pytest.raises(NgspiceError, match=words) as caught:
        make()
    print(caught.value)


# Delay against the Liberty

def without_figure(text, name):
    kept = [line for line in text.splitlines() if not line.startswith(f"FIG {name} ")]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("text, words", [
    (lambda: without_figure(log("delay.out"), "fall_ps"), "fall_ps is missing"),
    (lambda: log("delay.out").replace("FIG rise_ps 64.9131", "FIG rise_ps 64.9x31"), "no number"),
    # a failed meas leaves its figure without a value
    (lambda: log("delay.out").replace("FIG rise_ps 64.9131", "FIG rise_ps "), "malformed figure"),
])
def test_broken_delay(text, words):
    with pytest.raises(NgspiceError, match=words) as caught:
        figures.liberty_error_pct(parse_figures(text(), decks.DELAY_FIGURES, "delay_tt"), "tt")
    print(caught.value)


def test_delay_not_positive():
    with pytest.raises(NgspiceError, match="the fall delay is") as caught:
        figures.liberty_error_pct(read("delay.out", fall_ps=-3.0), "tt")
    print(caught.value)


def test_missing_liberty(tmp_path):
    with pytest.raises(NgspiceError, match="fabcml_tt.lib is missing") as caught:
        figures.run_figures(results(), "tt", tmp_path)
    print(caught.value)


def test_liberty_without_the_arc(tmp_path):
    text = figures.liberty_file("tt").read_text().replace('related_pin : "A"', 'related_pin : "B"')
    (tmp_path / "fabcml_tt.lib").write_text(text)
    with pytest.raises(NgspiceError, match="no arc from A to Y") as caught:
        figures.run_figures(results(), "tt", tmp_path)
    print(caught.value)


def test_liberty_point():
    # the Liberty's table point is the deck's slew and load
    print(f"Liberty at {verilog.SLEW_NS * 1000:g} ps and {verilog.LOAD_PF * 1000:g} fF; deck ramp "
          f"{decks.ramp_seconds() * 1e12:.2f} ps over the whole range")
    assert verilog.SLEW_NS * 1e-9 == pytest.approx(decks.DELAY_SLEW)
    assert verilog.LOAD_PF * 1000 == pytest.approx(decks.LOAD_FF)
    assert decks.ramp_seconds() == pytest.approx(50e-12 / 0.6)


def delays(rise_pct, fall_pct):
    """A delay case off the Liberty by the given percentages."""
    liberty = figures.liberty_delays_ps("tt")
    return read("delay.out", rise_ps=liberty["rise"] * (1 + rise_pct / 100),
                fall_ps=liberty["fall"] * (1 + fall_pct / 100))


@pytest.mark.parametrize("rise, fall", [(3.0, -4.0), (-4.0, 3.0)])
def test_worst_liberty_error(rise, fall):
    value, edge, bench, liberty = figures.liberty_error_pct(delays(rise, fall), "tt")
    print(f"rise {rise:+g} %, fall {fall:+g} %: {value:.4f} % from {edge} ({bench[edge]:.3f} against "
          f"{liberty[edge]:.3f} ps)")
    assert value == pytest.approx(4.0)
    assert edge == ("fall" if abs(fall) > abs(rise) else "rise")


# The worst of unequal values, in both orders

@pytest.mark.parametrize("one, zero", [(290.0, 280.0), (280.0, 290.0)])
def test_worst_swing(one, zero):
    dc = read("dc.out", low_v_1=1.19609 - one / 1000, low_v_0=1.19609 - zero / 1000)
    value, state = figures.swing_mv(dc)
    print(f"state 1 {one:g} mV, state 0 {zero:g} mV: {value:.3f} from state {state}")
    assert value == pytest.approx(280.0, abs=1e-3)
    assert state == ("0" if zero < one else "1")


@pytest.mark.parametrize("one, zero", [(29.5, 28.0), (28.0, 29.5)])
def test_worst_tail(one, zero):
    value, state = figures.tail_ua(read("dc.out", tail_ua_1=one, tail_ua_0=zero))
    print(f"state 1 {one:g} uA, state 0 {zero:g} uA: {value:g} from state {state}")
    assert value == 28.0 and state == ("0" if zero < one else "1")


@pytest.mark.parametrize("one, zero", [(29.0, 27.0), (27.0, 29.0)])
def test_worst_steering(one, zero):
    value, state = figures.steering_pct(read("dc.out", on_load_ua_1=one, on_load_ua_0=zero, tail_ua_1=30.0,
                                             tail_ua_0=30.0))
    print(f"state 1 {one:g} uA, state 0 {zero:g} uA of 30 uA: {value:.3f} % from state {state}")
    assert value == pytest.approx(90.0) and state == ("0" if zero < one else "1")


@pytest.mark.parametrize("one, equal", [(0.2, 0.07), (0.07, 0.2)])
def test_worst_standby(one, equal):
    value, state = figures.standby_ratio(read("dc.out"), read("standby.out", standby_1_na=one, standby_equal_na=equal))
    print(f"state 1 {one:g} nA, equal inputs {equal:g} nA: {value:.0f} from state {state}")
    assert value == pytest.approx(29.802 * 1000 / 0.2) and state == ("1" if one > equal else "equal")


@pytest.mark.parametrize("low, high", [(5.3, 5.1), (5.1, 5.3)])
def test_worst_mismatch(low, high):
    # Y_N at 5 fF in state 0; Y at the given values
    capacitance = read("capacitance.out", c_y_0_low_ff=low, c_yn_0_low_ff=5.0, c_y_0_high_ff=high,
                       c_yn_0_high_ff=5.0, c_y_1_low_ff=5.0, c_yn_1_low_ff=5.0, c_y_1_high_ff=5.0,
                       c_yn_1_high_ff=5.0)
    value, point = figures.mismatch_pct(capacitance)
    print(f"state 0: both low {low:g}/5, both high {high:g}/5: {value:.3f} % at {point}")
    assert value == pytest.approx(0.3 / 5.3 * 100)
    assert point == ("state 0, both low" if low > high else "state 0, both high")


@pytest.mark.parametrize("low, high", [(5.2, 5.1), (5.1, 5.2)])
def test_worst_mirror_mismatch(low, high):
    capacitance = read("capacitance.out", c_y_1_low_ff=low, c_yn_0_low_ff=5.0, c_y_1_high_ff=high,
                       c_yn_0_high_ff=5.0)
    value, level = figures.mirror_mismatch_pct(capacitance)
    print(f"Y in state 1 {low:g} (low) and {high:g} (high) fF against 5 fF: {value:.3f} % at both {level}")
    assert value == pytest.approx(0.2 / 5.2 * 100)
    assert level == ("low" if low > high else "high")


def toggle_log(reach, static=300.0):
    """A toggle case whose output reaches reach(ghz) of its static swing at each frequency."""
    changes = {"static_1_mv": static, "static_0_mv": static}
    for k, ghz in enumerate(decks.TOGGLE_GHZ):
        changes[f"peak_{k}_mv"] = static * reach(ghz)
        changes[f"trough_{k}_mv"] = static * reach(ghz)
    return read("toggle.out", **changes)


@pytest.mark.parametrize("peak_share, trough_share", [(0.95, 0.85), (0.85, 0.95)])
def test_toggle_takes_the_weaker_side(peak_share, trough_share):
    toggle = toggle_log(lambda ghz: 1.0 if ghz < 2 else 0.8)
    bracket = next(k for k, ghz in enumerate(decks.TOGGLE_GHZ) if ghz >= 2)
    toggle[f"peak_{bracket}_mv"] = 300 * peak_share
    toggle[f"trough_{bracket}_mv"] = 300 * trough_share
    value = figures.toggle_ghz(toggle)
    print(f"peak {peak_share:g}, trough {trough_share:g} at {decks.TOGGLE_GHZ[bracket]:g} GHz: {value:.3f} GHz")
    assert value < decks.TOGGLE_GHZ[bracket]


@pytest.mark.parametrize("reach, words", [(lambda ghz: 0.8, "slowest wave"), (lambda ghz: 0.95, "fastest wave")])
def test_toggle_out_of_search(reach, words):
    with pytest.raises(NgspiceError, match=words) as caught:
        figures.toggle_ghz(toggle_log(reach))
    print(caught.value)


# Each row just inside and just past its limit in the limits file

def reach_for(target):
    """A reach that falls under 90 % exactly at target GHz, interpolated as the bench does."""
    low = max(ghz for ghz in decks.TOGGLE_GHZ if ghz <= target)
    high = min(ghz for ghz in decks.TOGGLE_GHZ if ghz > target)
    share = math.log(target / low) / math.log(high / low)
    under = 0.95 - 0.05 / share
    return lambda ghz: 0.95 if ghz <= low else under


def capacitances(mismatch_pct):
    values = {name: 5.0 for name in decks.CAPACITANCE_FIGURES}
    values["c_y_1_low_ff"] = 5.0 * (1 - mismatch_pct / 100)
    return read("capacitance.out", **values)


def ripple(ripple_pct):
    return read("ripple.out", peak_to_peak_ua=29.9772 * ripple_pct / 100)


def changed(deck, **values):
    return lambda: {f"{deck}_tt": read(f"{deck}.out", **values)}


EDGES = [
    ("swing_mv", changed("dc", low_v_0=1.19609 - 0.2001), True),
    ("swing_mv", changed("dc", low_v_0=1.19609 - 0.1999), False),
    ("swing_mv", changed("dc", low_v_0=1.19609 - 0.3999, low_v_1=1.19609 - 0.3999), True),
    ("swing_mv", changed("dc", low_v_0=1.19609 - 0.4001, low_v_1=1.19609 - 0.4001), False),
    ("gain", changed("dc", gain=1.501), True),
    ("gain", changed("dc", gain=1.499), False),
    ("tail_ua", changed("dc", tail_ua_0=25.51), True),
    ("tail_ua", changed("dc", tail_ua_0=25.49), False),
    ("tail_ua", changed("dc", tail_ua_0=34.49, tail_ua_1=34.49), True),
    ("tail_ua", changed("dc", tail_ua_0=34.51, tail_ua_1=34.51), False),
    ("standby_ratio", changed("standby", standby_0_na=29802 / 1001, standby_1_na=0.01, standby_equal_na=0.01), True),
    ("standby_ratio", changed("standby", standby_0_na=29802 / 999, standby_1_na=0.01, standby_equal_na=0.01), False),
    ("mismatch_pct", lambda: {"capacitance_tt": capacitances(4.99)}, True),
    ("mismatch_pct", lambda: {"capacitance_tt": capacitances(5.01)}, False),
    ("ripple_pct", lambda: {"ripple_tt": ripple(4.99)}, True),
    ("ripple_pct", lambda: {"ripple_tt": ripple(5.01)}, False),
    ("steering_pct", changed("dc", on_load_ua_1=29.802 * 0.901), True),
    ("steering_pct", changed("dc", on_load_ua_1=29.802 * 0.899), False),
    ("toggle_ghz", lambda: {"toggle_tt": toggle_log(reach_for(5.01))}, True),
    ("toggle_ghz", lambda: {"toggle_tt": toggle_log(reach_for(4.99))}, False),
    ("liberty_error_pct", lambda: {"delay_tt": delays(4.99, 1.0)}, True),
    ("liberty_error_pct", lambda: {"delay_tt": delays(5.01, 1.0)}, False),
    ("liberty_error_pct", lambda: {"delay_tt": delays(1.0, -4.99)}, True),
    ("liberty_error_pct", lambda: {"delay_tt": delays(1.0, -5.01)}, False),
]


@pytest.mark.parametrize("figure, make, passed", EDGES)
def test_edges(figure, make, passed):
    low, high, _ = bench_rows()[figure]
    lines = signoff_bench.report(figures.run_figures(dict(results(), **make()), "tt"))
    line = next(line for line in lines if line.startswith(f"{figure} = "))
    verdict = meets(float(line.split(" = ")[1]), low, high)
    print(f"{line}: {'meets' if verdict else 'misses'} min {low} max {high}")
    assert verdict == passed
    assert figures.judge(figure, float(line.split(" = ")[1])).passed == passed


# Second figures

def test_second_figures():
    check = read("check.out")
    swing, resistance = figures.swing_from_load_mv(read("dc.out"), check)
    print(f"swing {swing:.1f} mV from {resistance:.0f} ohm; gain {figures.gain_from_devices(check):.3f}; "
          f"steering {figures.steering_from_pair(check):.2f} %; tail {figures.tail_from_iref(check):.2f} uA; "
          f"standby {figures.standby_from_devices_na(read('standby.out')):.4f} nA")
    assert resistance == pytest.approx(0.3 / 29.3222e-6)
    assert swing == pytest.approx(29.802 * 0.3 / 29.3222 * 1000)
    assert figures.gain_from_devices(check) == pytest.approx(240.375 / (129.095 + 16.9619))
    assert figures.tail_from_iref(check) == pytest.approx(3 * 9.91995)
    # tau = 10 kohm x (5 + 5) fF = 100 ps; tanh(T/4 tau) = 0.9 at T = 589 ps
    assert figures.toggle_from_time_constant_ghz(10e3, 5.0) == pytest.approx(1.6985, abs=1e-3)


def waveform(path, points):
    path.write_text("".join(f" {time:.8e}  {current:.8e}\n" for time, current in points))
    return path


def test_ripple_from_waveform(tmp_path):
    # a triangle from 28 to 32 uA over the window: mean 30 uA, 4 uA peak to peak
    start, end = decks.RIPPLE_WINDOW
    points = [(0.0, 10e-6), (start * 0.9, 50e-6)]
    step = (end - start) / 400
    for k in range(401):
        phase = (k % 100) / 100
        points.append((start + k * step, (28 + 8 * min(phase, 1 - phase)) * 1e-6))
    mean, peak_to_peak = figures.ripple_from_waveform(waveform(tmp_path / "supply.txt", points))
    print(f"mean {mean:.4f} uA, peak to peak {peak_to_peak:.4f} uA")
    assert mean == pytest.approx(30.0, abs=1e-3)
    assert peak_to_peak == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("text, words", [
    (None, "no waveform file"),
    (" 4.0e-09 3.0e-05\n 4.1e-09 3.0e-05 x\n", "not a time and a current"),
    (" 4.0e-09 nan\n", "no finite number"),
    (" 4.0e-09 3.0e-05\n 5.0e-09 3.0e-05\n", "does not cover"),
    (" 4.0e-09 3.0e-05\n 8.0e-09 3.0e-05\n 6.0e-09 3.0e-05\n", "back in time"),
])
def test_broken_waveform(tmp_path, text, words):
    path = tmp_path / "supply.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(NgspiceError, match=words) as caught:
        figures.ripple_from_waveform(path)
    print(caught.value)


def test_netlist_capacitance():
    cells = snapshot_cells()
    sums = {net: figures.netlist_capacitance_ff(cells.gate, net) for net in ("Y", "Y_N")}
    for net, (total, parts) in sums.items():
        print(f"{net}: {total:.3f} fF, " + ", ".join(f"{name} {value:.3f}" for name, value in parts.items()))
    wiring, junctions = decks.netlist_capacitance(cells.gate, "Y")
    assert set(junctions) == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert junctions["sg13_lv_nmos"][2] == pytest.approx(4 * 0.96e-6)
    assert wiring > 0
    assert sums["Y"][0] == pytest.approx(sums["Y_N"][0], rel=0.05)


# Decks from the netlist that sign-off gives

def test_find_roles():
    cells = snapshot_cells()
    fingers = {"load_y": 2, "load_yn": 2, "pair_a": 4, "pair_an": 4, "footer": 2, "inverter_p": 1}
    for role, count in fingers.items():
        group = cells.group(role)
        print(f"{role}: {', '.join(mos.name for mos in group)}")
        assert len(group) == count


def test_split_loads():
    cells = snapshot_cells()
    text, name = decks.split_loads(cells)
    print(text.splitlines()[0])
    assert text.splitlines()[0].split()[-2:] == ["VDDY", "VDDYN"]
    moved = [line.split()[0] for line in text.splitlines() if "VDDY" in line.split()[1:4]
             or "VDDYN" in line.split()[1:4]]
    assert sorted(moved) == sorted(mos.name for role in ("load_y", "load_yn") for mos in cells.group(role))


def test_load_lost_finger():
    cells = snapshot_cells()
    finger = cells.group("load_yn")[0].name
    gate = "\n".join(line for line in cells.gate.splitlines() if line.split()[:1] != [finger]) + "\n"
    broken = decks.Cells(gate, cells.bias, "case", cells.reference)
    with pytest.raises(MatchError, match="where the schematic's") as caught:
        decks.split_loads(broken)
    print(caught.value)


@pytest.mark.parametrize("nodes, words", [
    ({"A": "a"}, "does not wire"),
    (dict(decks.gate_nodes(), EXTRA="x"), "no port EXTRA"),
])
def test_instance_ports(nodes, words):
    with pytest.raises(MatchError, match=words) as caught:
        decks.instance("XDUT", snapshot_cells().gate, "mcml_buf_1", nodes)
    print(caught.value)


def test_decks_from_the_netlist(tmp_path):
    corner = decks.bias_decks.Corner("tt", None, None, 1.2, 25, str(tmp_path / "header.spice"))
    cells = snapshot_cells()
    every = decks.bench_decks(corner, cells) + decks.check_decks(corner, cells)
    for deck in every:
        print(f"{deck.name}: {len(deck.text.splitlines())} lines, {len(deck.required)} figures")
        assert deck.text.count(".include ") == 1
        assert "XBIAS iref bsleep vrfn vrfp vdd 0 mcml_bias" in deck.text
    assert [deck.name for deck in every] == ["dc_tt", "standby_tt", "capacitance_tt", "toggle_tt", "ripple_tt",
                                             "delay_tt", "check_tt"]


# A whole run, with the cases standing in for ngspice

def environment(tmp_path, netlist=CELLS):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_SEED": ""}


def fake_ngspice(monkeypatch, replaced=None):
    """Stand in for run_decks: each deck's figures come from its case log, or from replaced[deck name]."""
    ran = []

    def run(every, folder, workers=None, log=print):
        Path(folder).mkdir(parents=True, exist_ok=True)
        found = {}
        for deck in every:
            case = (replaced or {}).get(deck.name) or next(case for start, case in DECK_CASES
                                                            if deck.name.startswith(start))
            text = (CASES / case).read_text() if case.endswith(".out") else case
            log(f"{deck.name}: {case if case.endswith('.out') else repr(case)}")
            found[deck.name] = parse_figures(text, deck.required, deck.name)
            ran.append(deck)
        return found

    monkeypatch.setattr(signoff_bench, "run_decks", run)
    monkeypatch.setattr(decks, "schematic_gate", lambda: decks.bias_decks.subckt_text(SCHEMATIC, "mcml_buf_1"))
    return ran


def test_signoff_run(tmp_path, monkeypatch, capsys):
    ran = fake_ngspice(monkeypatch)
    code = signoff_bench.main(environment(tmp_path))
    out, err = capsys.readouterr()
    print(err + out)
    assert code == 0
    assert [line.split(" = ")[0] for line in out.splitlines()] == list(figures.LIMITS)
    assert len(ran) == 6
    assert (tmp_path / "run" / "figures.txt").is_file()


@pytest.mark.parametrize("deck, case, words", [
    ("dc_tt", "garbled.out", "no number"),
    ("dc_tt", "missing.out", "low_v_1 is missing"),
    ("dc_tt", "failed.out", "failed"),
    ("toggle_tt", "", "log is empty"),
    ("ripple_tt", "FIG mean_ua 29.9\n", "peak_to_peak_ua is missing"),
    ("delay_tt", "FIG y_low_v 0.87\nFIG y_high_v 1.2\nFIG rise_ps 64.9\n", "fall_ps is missing"),
])
def test_signoff_broken_output(tmp_path, monkeypatch, capsys, deck, case, words):
    fake_ngspice(monkeypatch, {deck: case or "\n"})
    code = signoff_bench.main(environment(tmp_path))
    out, err = capsys.readouterr()
    print(err)
    assert code != 0 and out == "" and words in err


def without_bias(tmp_path):
    path = tmp_path / "gate_only.spice"
    path.write_text(decks.bias_decks.subckt_text(CELLS, "mcml_buf_1"))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda variables, tmp_path: variables.pop("SIGNOFF_HEADER"), "SIGNOFF_HEADER not set"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_TEMP="hot"), "no number"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_NETLIST=str(without_bias(tmp_path))),
     "must list mcml_buf_1 and mcml_bias"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_NETLIST=str(tmp_path / "none.spice")), "none.spice"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_CORNER="ff"), "fabcml_ff.lib is missing"),
])
def test_signoff_bad_setting(tmp_path, monkeypatch, capsys, change, words):
    fake_ngspice(monkeypatch)
    variables = environment(tmp_path)
    change(variables, tmp_path)
    code = signoff_bench.main(variables)
    out, err = capsys.readouterr()
    print(err)
    assert code != 0 and out == "" and words in err


def test_schematic_fits_the_bench():
    # the live schematic still has the devices that the bench finds and moves
    cells = decks.Cells(decks.schematic_gate(), "", "schematic", decks.schematic_gate())
    for role in decks.ROLES:
        print(f"{role}: {', '.join(mos.name for mos in cells.group(role))}")
    text, _ = decks.split_loads(cells)
    assert text.count("VDDY ") + text.count("VDDYN ") >= 2


# Second figures of the runner

def check_results(tmp_path, waveform_file=True):
    found = dict(results(), check_tt=read("check.out"))
    if waveform_file:
        # a triangle between the case's least and greatest supply current
        start, end = decks.RIPPLE_WINDOW
        points = [(start + k * (end - start) / 400, (27.3818 + 5.5234 * abs((k % 100) / 50 - 1)) * 1e-6)
                  for k in range(401)]
        (tmp_path / "ripple_tt").mkdir()
        waveform(tmp_path / "ripple_tt" / decks.WAVEFORM, points)
    return found


def test_runner_second_figures(tmp_path):
    checks = runner.second_figures(check_results(tmp_path), snapshot_cells(), "tt", tmp_path)
    for figure, bench, second, ratio, band in checks:
        print(f"{figure}: {bench}; {second}; ratio {ratio:.3f} ({band[0]:g} to {band[1]:g})")
        assert band[0] <= ratio <= band[1]
    assert [check[0] for check in checks] == list(figures.LIMITS)


def test_runner_without_waveform(tmp_path):
    with pytest.raises(NgspiceError, match="no waveform file") as caught:
        runner.second_figures(check_results(tmp_path, waveform_file=False), snapshot_cells(), "tt", tmp_path)
    print(caught.value)


def test_runner_catches_a_halved_swing(tmp_path):
    found = check_results(tmp_path)
    found["check_tt"] = read("check.out", load_chord_ua=2 * 29.3222)
    swing = next(check for check in runner.second_figures(found, snapshot_cells(), "tt", tmp_path)
                 if check[0] == "swing_mv")
    print(f"{swing[1]}; {swing[2]}; ratio {swing[3]:.3f}")
    assert not swing[4][0] <= swing[3] <= swing[4][1]


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_runner_catches_a_delay_off_by_2(tmp_path, factor):
    found = check_results(tmp_path)
    found["delay_tt"] = read("delay.out", rise_ps=factor * 64.9131, fall_ps=factor * 95.6627)
    delay = next(check for check in runner.second_figures(found, snapshot_cells(), "tt", tmp_path)
                 if check[0] == "liberty_error_pct")
    print(f"{delay[1]}; {delay[2]}; ratio {delay[3]:.3f}")
    assert not delay[4][0] <= delay[3] <= delay[4][1]


# The library's leakage against the bench, which stands in for sign-off's leakage items

LEAKAGE_TOLERANCE = 0.05


def library_leakage_nw(path, cell="mcml_buf_1"):
    """The library's leakage_power values by their when, in nW."""
    text = path.read_text()
    assert 'leakage_power_unit : "1nW";' in text, f"{path} does not give leakage in nW"
    body = text[text.index(f"cell ({cell})"):]
    found = dict(re.findall(r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : ([-\d.eE+]+);', body))
    assert set(found) == {"SLEEP", "!SLEEP"}, f"{path}: leakage states {sorted(found)}"
    return {when: float(value) for when, value in found.items()}


def leakage_errors(library, tail_ua, asleep_na, vdd):
    """Relative differences of the library's awake and asleep leakage from VDD times the bench's currents."""
    return {"!SLEEP": abs(library["!SLEEP"] / (vdd * tail_ua * 1000) - 1),
            "SLEEP": abs(library["SLEEP"] / (vdd * asleep_na) - 1)}


def test_library_leakage_matches_the_bench():
    print("lib/fabcml_tt.lib's leakage against 1.2 V times the bench's tail and standby currents at tt")
    library = library_leakage_nw(ROOT / "lib" / "fabcml_tt.lib")
    tail, _ = figures.tail_ua(read("dc.out"))
    asleep = max(read("standby.out")[name] for name in decks.STANDBY_FIGURES)
    errors = leakage_errors(library, tail, asleep, 1.2)
    print(f"  library {library} nW; bench tail {tail:.3f} uA, asleep {asleep:.4g} nA; errors {errors}")
    assert all(error <= LEAKAGE_TOLERANCE for error in errors.values())


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_leakage_check_limit(scale, passes):
    print(f"an awake leakage {scale} times VDD times the tail")
    errors = leakage_errors({"!SLEEP": 1.2 * 30 * 1000 * scale, "SLEEP": 0.12}, 30, 0.1, 1.2)
    assert (errors["!SLEEP"] <= LEAKAGE_TOLERANCE) == passes


def test_library_without_leakage_state_fails(tmp_path):
    print("a library that lacks the asleep leakage cannot stand in")
    text = (ROOT / "lib" / "fabcml_tt.lib").read_text().replace('when : "SLEEP";', 'when : "A";', 1)
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(AssertionError):
        library_leakage_nw(path)
