"""Replica bias bench tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "bias"))

import figures  # noqa: E402
from fabcml.ngspice import NgspiceError, parse_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bias"


def log(name, **changes):
    """The text of one case, with FIG values replaced."""
    text = (CASES / name).read_text()
    for figure, value in changes.items():
        text, count = re.subn(rf"^FIG {figure} \S+$", f"FIG {figure} {value!r}", text, flags=re.M)
        assert count == 1, f"{name} has no figure {figure}"
    return text


def read(name, **changes):
    return parse_figures(log(name, **changes), (), name)


def results(loop_vrfn=None, loop_vrfp=None, start=None):
    """One corner's deck figures, as run.py hands them to evaluate."""
    return {
        "dc_tt_1": read("dc.out"),
        "range_tt": read("range.out"),
        "loop_vrfn_tt_1": loop_vrfn or read("loop_vrfn.out"),
        "loop_vrfp_tt_1": loop_vrfp or read("loop_vrfp.out"),
        "start_zero_tt_1": start or read("start.out"),
        "start_wake_tt_1": read("start.out"),
        "wake_group_tt": read("wake.out"),
        "standby_tt": read("standby.out"),
    }


def evaluate(found):
    return figures.evaluate(found, ("tt",), ("tt",), (1,), ("zero", "wake"), ("vrfn", "vrfp"))


def test_good_set():
    rows = evaluate(results())
    for row in rows:
        print(f"{row.figure} {row.corner} {row.loads}: {row.value:.2f} {row.verdict} ({row.source})")
    assert [row.figure for row in rows] == list(figures.LIMITS)
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("case, words", [("garbled.out", "no number"), ("missing.out", "missing rout_v")])
def test_broken_output(case, words):
    with pytest.raises(NgspiceError, match=words) as caught:
        figures.swing_error_pct(parse_figures((CASES / case).read_text(), (), case), case)
    print(f"{case}: {caught.value}")


def test_missing_deck():
    found = results()
    del found["wake_group_tt"]
    with pytest.raises(NgspiceError, match="wake_group_tt"):
        evaluate(found)


def swing_rout(error_pct):
    dc = read("dc.out")
    return dc["vdd_v"] - 3 * dc["iref_ua"] * dc["resistor_kohm"] * (1 + error_pct / 100) / 1000


def margin_vrfp(margin_mv):
    return read("range.out")["range_low_v"] + margin_mv / 1000


def standby_current(ratio):
    return read("dc.out")["tail_ua"] * 1000 / ratio


# Each row just inside and just past its limit: the figure, the log change and the expected verdict
EDGES = [
    ("swing_error_pct", lambda: figures.swing_error_pct(read("dc.out", rout_v=swing_rout(4.99))), True),
    ("swing_error_pct", lambda: figures.swing_error_pct(read("dc.out", rout_v=swing_rout(5.01))), False),
    ("swing_error_pct", lambda: figures.swing_error_pct(read("dc.out", rout_v=swing_rout(-5.01))), False),
    ("vrfp_margin_mv", lambda: figures.vrfp_margin_mv(read("dc.out", vrfp_v=margin_vrfp(100.1)),
                                                      read("range.out")), True),
    ("vrfp_margin_mv", lambda: figures.vrfp_margin_mv(read("dc.out", vrfp_v=margin_vrfp(99.9)),
                                                      read("range.out")), False),
    ("phase_margin_deg", lambda: figures.phase_margin_deg(read("loop_vrfn.out", phase_deg=-119.9)), True),
    ("phase_margin_deg", lambda: figures.phase_margin_deg(read("loop_vrfn.out", phase_deg=-120.1)), False),
    ("settle_ns", lambda: figures.settle_ns(read("start.out", swing_settle_ns=199.9), read("dc.out")), True),
    ("settle_ns", lambda: figures.settle_ns(read("start.out", swing_settle_ns=200.1), read("dc.out")), False),
    ("wake_swing_mv", lambda: figures.wake_swing_mv(read("wake.out", swing_least_mv=200.1)), True),
    ("wake_swing_mv", lambda: figures.wake_swing_mv(read("wake.out", swing_least_mv=199.9)), False),
    ("standby_ratio", lambda: figures.standby_ratio(read("dc.out"),
                                                    read("standby.out", standby_na=standby_current(1001))), True),
    ("standby_ratio", lambda: figures.standby_ratio(read("dc.out"),
                                                    read("standby.out", standby_na=standby_current(999))), False),
]


@pytest.mark.parametrize("figure, make, passed", EDGES)
def test_edges(figure, make, passed):
    row = figures.judge(figure, "tt", 1, make(), "case")
    print(f"{figure}: {row.value:.3f} {row.verdict}")
    assert row.passed == passed


@pytest.mark.parametrize("first, second", [(-115.0, -110.0), (-110.0, -115.0)])
def test_worst_phase_margin(first, second):
    rows = evaluate(results(loop_vrfn=read("loop_vrfn.out", phase_deg=first),
                            loop_vrfp=read("loop_vrfp.out", phase_deg=second)))
    row = next(row for row in rows if row.figure == "phase_margin_deg")
    print(f"vrfn {180 + first:g}, vrfp {180 + second:g}: {row.value:g} from {row.source}")
    assert row.value == 65.0
    assert row.source == ("loop_vrfn_tt_1" if first < second else "loop_vrfp_tt_1")


@pytest.mark.parametrize("zero, wake", [(150.0, 120.0), (120.0, 150.0)])
def test_worst_settling(zero, wake):
    found = results(start=read("start.out", swing_settle_ns=zero, tail_settle_ns=1.0))
    found["start_wake_tt_1"] = read("start.out", swing_settle_ns=wake, tail_settle_ns=1.0)
    row = next(row for row in evaluate(found) if row.figure == "settle_ns")
    print(f"zero {zero:g} ns, wake {wake:g} ns: {row.value:g} from {row.source}")
    assert row.value == 150.0
    assert row.source == ("start_zero_tt_1" if zero > wake else "start_wake_tt_1")


@pytest.mark.parametrize("make, words", [
    (lambda: figures.phase_margin_deg(read("loop_vrfp.out", low_phase_deg=-179.5)), "not negative"),
    (lambda: figures.vrfp_margin_mv(read("dc.out"), read("range.out", output_at_plus_v=0.9)), "does not reach"),
    (lambda: figures.settle_ns(read("start.out", tail_final_ua=29.0), read("dc.out")), "away from"),
    (lambda: figures.standby_ratio(read("dc.out"), read("standby.out", standby_na=0.0)), "standby current"),
])
def test_unjudgeable(make, words):
    with pytest.raises(NgspiceError, match=words) as caught:
        make()
    print(caught.value)


def test_second_figures():
    margin, floor = figures.margin_from_overshoot(9.48)
    print(f"9.48 % overshoot: {margin:.1f} degrees; none: {figures.margin_from_overshoot(0.0)}")
    assert margin == pytest.approx(59.2, abs=0.2) and not floor
    assert figures.margin_from_overshoot(0.0) == (pytest.approx(76.35, abs=0.05), True)
    assert figures.settle_estimate_ns(10.0) == pytest.approx(73.3, abs=0.1)
    assert figures.resistor_hand_kohm("res_typ", 0.5, 22.7, 25) == pytest.approx(11.66, abs=0.01)
