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
        "start_zero_stated_tt_1": start or read("start.out"),
        "start_wake_stated_tt_1": read("start.out"),
        "wake_group_tt": read("wake.out"),
        "standby_tt": read("standby.out"),
    }


def evaluate(found):
    return figures.evaluate(found, ("tt",), ("tt",), (1,), ("zero", "wake"), ("stated",), ("vrfn", "vrfp"))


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
    found["start_wake_stated_tt_1"] = read("start.out", swing_settle_ns=wake, tail_settle_ns=1.0)
    row = next(row for row in evaluate(found) if row.figure == "settle_ns")
    print(f"zero {zero:g} ns, wake {wake:g} ns: {row.value:g} from {row.source}")
    assert row.value == 150.0
    assert row.source == ("start_zero_stated_tt_1" if zero > wake else "start_wake_stated_tt_1")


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


# Sign-off bench

import tomllib  # noqa: E402

import connections  # noqa: E402
import decks  # noqa: E402
import signoff_bench  # noqa: E402
from connections import MatchError  # noqa: E402

LIMITS_FILE = ROOT / "signoff" / "central.limits.toml"
SCHEMATIC = CASES / "schematic.spice"
EXTRACTED = CASES / "extracted.spice"

# Case of each deck of a sign-off run, by the start of its name
DECK_CASES = (("dc_", "dc.out"), ("range_", "range.out"), ("loop_vrfn_", "loop_vrfn.out"),
              ("loop_vrfp_", "loop_vrfp.out"), ("start_", "start.out"), ("wake_group_", "wake.out"),
              ("standby_", "standby.out"))


def bench_rows():
    """The limits file's rows of bench mcml_bias: figure -> (min, max, whether the row has an at)."""
    rows = tomllib.loads(LIMITS_FILE.read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"), "at" in row)
            for row in rows if row["figure"].startswith("mcml_bias.")}


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def plain_results():
    """Deck figures of a run without load_cells, at tt."""
    return {"dc_tt_1": read("dc.out"), "dc_tt_200": read("dc.out"), "range_tt": read("range.out"),
            "wake_group_tt": read("wake.out"), "standby_tt": read("standby.out")}


def load_results(count=1):
    """Deck figures of a run with load_cells = count, at tt."""
    found = {f"loop_vrfn_tt_{count}": read("loop_vrfn.out"), f"loop_vrfp_tt_{count}": read("loop_vrfp.out")}
    for levels in decks.LEVELS:
        found[figures.dc_name("tt", count, levels)] = read("dc.out")
        for case in decks.STARTS:
            found[figures.start_name(case, levels, "tt", count)] = read("start.out")
    return found


def printed(found):
    """figure -> (value, deck) as the bench prints them."""
    return {figure: (value, source) for figure, value, source in found}


def snapshot_cells(path=EXTRACTED):
    """Cells of a case netlist, matched against the schematic of the cases rather than the live one."""
    return decks.netlist_cells(path, decks.subckt_text(SCHEMATIC, "mcml_bias"))


def test_signoff_figures_are_the_rows():
    rows = bench_rows()
    for load_cells, results in ((None, plain_results()), (1, load_results())):
        found = signoff_bench.run_figures(results, "tt", load_cells)
        lines = signoff_bench.report(found)
        print(f"load_cells {load_cells}: {'; '.join(lines)}")
        names = [line.split(" = ")[0] for line in lines]
        assert len(names) == len(set(names))
        assert set(names) == {figure for figure, (_, _, at) in rows.items() if at == (load_cells is not None)}
        for line, (_, value, _) in zip(lines, found):
            assert re.fullmatch(r"[a-z_]+ = -?[0-9.]+(e[+-][0-9]+)?", line)
            assert float(line.split(" = ")[1]) == pytest.approx(value, rel=1e-5)
            assert meets(value, *rows[line.split(" = ")[0]][:2])


# Each row just inside and just past its limit in the limits file: the figure, the run and the expected verdict
SIGNOFF_EDGES = [
    ("swing_error_pct", lambda: dict(plain_results(), dc_tt_200=read("dc.out", rout_v=swing_rout(4.99))), True),
    ("swing_error_pct", lambda: dict(plain_results(), dc_tt_200=read("dc.out", rout_v=swing_rout(5.01))), False),
    ("swing_error_pct", lambda: dict(plain_results(), dc_tt_1=read("dc.out", rout_v=swing_rout(-5.01))), False),
    ("vrfp_margin_mv", lambda: dict(plain_results(), dc_tt_200=read("dc.out", vrfp_v=margin_vrfp(100.1))), True),
    ("vrfp_margin_mv", lambda: dict(plain_results(), dc_tt_200=read("dc.out", vrfp_v=margin_vrfp(99.9))), False),
    ("wake_swing_mv", lambda: dict(plain_results(), wake_group_tt=read("wake.out", swing_least_mv=200.1)), True),
    ("wake_swing_mv", lambda: dict(plain_results(), wake_group_tt=read("wake.out", swing_least_mv=199.9)), False),
    ("standby_ratio", lambda: dict(plain_results(), standby_tt=read("standby.out",
                                                                    standby_na=standby_current(1001))), True),
    ("standby_ratio", lambda: dict(plain_results(), standby_tt=read("standby.out",
                                                                    standby_na=standby_current(999))), False),
    ("phase_margin_deg", lambda: dict(load_results(), loop_vrfp_tt_1=read("loop_vrfp.out", phase_deg=-119.9)), True),
    ("phase_margin_deg", lambda: dict(load_results(), loop_vrfp_tt_1=read("loop_vrfp.out", phase_deg=-120.1)),
     False),
    ("settle_ns", lambda: dict(load_results(), start_vrfp_high_stated_tt_1=read("start.out", swing_settle_ns=199.9)),
     True),
    ("settle_ns", lambda: dict(load_results(), start_vrfp_high_stated_tt_1=read("start.out", swing_settle_ns=200.1)),
     False),
    ("settle_ns", lambda: dict(load_results(), start_wake_driven_tt_1=read("start.out", tail_settle_ns=200.1)),
     False),
]


@pytest.mark.parametrize("figure, make, passed", SIGNOFF_EDGES)
def test_signoff_edges(figure, make, passed):
    low, high, at = bench_rows()[figure]
    found = signoff_bench.run_figures(make(), "tt", 1 if at else None)
    line = next(line for line in signoff_bench.report(found) if line.startswith(f"{figure} = "))
    verdict = meets(float(line.split(" = ")[1]), low, high)
    print(f"{line} from {printed(found)[figure][1]}: {'meets' if verdict else 'misses'} min {low} max {high}")
    assert verdict == passed


@pytest.mark.parametrize("small, large", [(-3.0, 2.0), (2.0, -3.0), (1.0, -4.0)])
def test_signoff_worst_swing_error(small, large):
    results = dict(plain_results(), dc_tt_1=read("dc.out", rout_v=swing_rout(small)),
                   dc_tt_200=read("dc.out", rout_v=swing_rout(large)))
    value, source = printed(signoff_bench.run_figures(results, "tt", None))["swing_error_pct"]
    expected = max((small, "dc_tt_1"), (large, "dc_tt_200"), key=lambda pair: abs(pair[0]))
    print(f"1 gate {small:+g} %, 200 gates {large:+g} %: {value:.3f} from {source}")
    assert value == pytest.approx(abs(expected[0]), abs=1e-6)
    assert source == expected[1]


@pytest.mark.parametrize("one, many", [(150.0, 120.0), (120.0, 150.0)])
def test_signoff_worst_vrfp_margin(one, many):
    results = dict(plain_results(), dc_tt_1=read("dc.out", vrfp_v=margin_vrfp(one)),
                   dc_tt_200=read("dc.out", vrfp_v=margin_vrfp(many)))
    value, source = printed(signoff_bench.run_figures(results, "tt", None))["vrfp_margin_mv"]
    print(f"1 gate {one:g} mV, 200 gates {many:g} mV: {value:.3f} from {source}")
    assert value == pytest.approx(120.0, abs=1e-6)
    assert source.startswith("dc_tt_1," if one < many else "dc_tt_200,")


@pytest.mark.parametrize("vrfn, vrfp", [(-115.0, -110.0), (-110.0, -115.0)])
def test_signoff_worst_phase_margin(vrfn, vrfp):
    results = dict(load_results(), loop_vrfn_tt_1=read("loop_vrfn.out", phase_deg=vrfn),
                   loop_vrfp_tt_1=read("loop_vrfp.out", phase_deg=vrfp))
    value, source = printed(signoff_bench.run_figures(results, "tt", 1))["phase_margin_deg"]
    print(f"vrfn {180 + vrfn:g}, vrfp {180 + vrfp:g}: {value:g} from {source}")
    assert value == 65.0
    assert source == ("loop_vrfn_tt_1" if vrfn < vrfp else "loop_vrfp_tt_1")


@pytest.mark.parametrize("times", [(150.0, 120.0, 90.0), (90.0, 120.0, 150.0), (120.0, 150.0, 90.0)])
@pytest.mark.parametrize("levels", ["stated", "driven"])
def test_signoff_worst_settling(times, levels):
    # the slowest start at one level, the same starts 10 ns quicker at the other
    results = load_results()
    for level in decks.LEVELS:
        for case, time in zip(decks.STARTS, times):
            results[figures.start_name(case, level, "tt", 1)] = read(
                "start.out", swing_settle_ns=time if level == levels else time - 10.0, tail_settle_ns=1.0)
    value, source = printed(signoff_bench.run_figures(results, "tt", 1))["settle_ns"]
    print(f"{levels} {dict(zip(decks.STARTS, times))}: {value:g} from {source}")
    assert value == 150.0
    assert source == figures.start_name(decks.STARTS[times.index(150.0)], levels, "tt", 1)


def test_signoff_settling_needs_each_level():
    # a start at the driven levels judged against the stated levels' operating point fails
    results = load_results()
    results[figures.dc_name("tt", 1, "driven")] = read("dc.out", swing_mv=310.0)
    with pytest.raises(NgspiceError, match="away from the operating point") as caught:
        signoff_bench.run_figures(results, "tt", 1)
    print(caught.value)
    del results[figures.dc_name("tt", 1, "driven")]
    with pytest.raises(NgspiceError, match="dc_driven_tt_1 has no results") as caught:
        signoff_bench.run_figures(results, "tt", 1)
    print(caught.value)


# A whole run, with the cases standing in for ngspice

def environment(tmp_path, load_cells=None, netlist=EXTRACTED):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    variables = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                 "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                 "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": ""}
    if load_cells is not None:
        variables["SIGNOFF_LOAD_CELLS"] = str(load_cells)
    return variables


def fake_ngspice(monkeypatch, replaced=None):
    """Stand in for run_decks: each deck's figures come from its case log, or from replaced[deck name]."""
    ran = []

    def run(every, folder, workers=None, log=print):
        Path(folder).mkdir(parents=True, exist_ok=True)
        results = {}
        for deck in every:
            case = (replaced or {}).get(deck.name) or next(case for start, case in DECK_CASES
                                                            if deck.name.startswith(start))
            text = (CASES / case).read_text() if case.endswith(".out") else case
            log(f"{deck.name}: {case if case.endswith('.out') else repr(case)}")
            results[deck.name] = parse_figures(text, deck.required, deck.name)
            ran.append(deck)
        return results

    monkeypatch.setattr(signoff_bench, "run_decks", run)
    monkeypatch.setattr(decks, "schematic_cells", lambda: decks.Cells(
        decks.subckt_text(SCHEMATIC, "mcml_bias"), decks.subckt_text(SCHEMATIC, "mcml_buf_1"), "schematic"))
    return ran


@pytest.mark.parametrize("load_cells", [None, 1, 200, "200.0"])
def test_signoff_run(tmp_path, monkeypatch, capsys, load_cells):
    ran = fake_ngspice(monkeypatch, {"dc_tt_200": "dc.out"})
    code = signoff_bench.main(environment(tmp_path, load_cells))
    out, err = capsys.readouterr()
    print(err + out)
    assert code == 0
    rows = bench_rows()
    assert sorted(line.split(" = ")[0] for line in out.splitlines()) == sorted(
        figure for figure, (_, _, at) in rows.items() if at == (load_cells is not None))
    assert all(deck.text.count(".include ") == 1 for deck in ran)
    assert (tmp_path / "run" / "figures.txt").is_file()


@pytest.mark.parametrize("load_cells, deck, case, words", [
    (None, "dc_tt_1", "garbled.out", "no number"),
    (None, "dc_tt_200", "missing.out", "rout_v is missing"),
    (1, "start_zero_stated_tt_1", "failed.out", "failed"),
    (200, "start_wake_driven_tt_200", "failed.out", "failed"),
    (1, "loop_vrfp_tt_1", "", "log is empty"),
])
def test_signoff_broken_output(tmp_path, monkeypatch, capsys, load_cells, deck, case, words):
    fake_ngspice(monkeypatch, {deck: case or "\n"})
    code = signoff_bench.main(environment(tmp_path, load_cells))
    out, err = capsys.readouterr()
    print(err)
    assert code != 0
    assert out == ""
    assert words in err


def without_gate(tmp_path):
    path = tmp_path / "bias_only.spice"
    path.write_text(decks.subckt_text(EXTRACTED, "mcml_bias"))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda variables, tmp_path: variables.pop("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST not set"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_LOAD_CELLS="two"), "not a count"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_LOAD_CELLS="200.5"), "not a count"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_LOAD_CELLS="0"), "not a count"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_VDD="high"), "no number"),
    (lambda variables, tmp_path: variables.update(SIGNOFF_NETLIST=str(without_gate(tmp_path))),
     "must list mcml_buf_1"),
])
def test_signoff_bad_setting(tmp_path, monkeypatch, capsys, change, words):
    fake_ngspice(monkeypatch)
    variables = environment(tmp_path)
    change(variables, tmp_path)
    code = signoff_bench.main(variables)
    out, err = capsys.readouterr()
    print(err)
    assert code != 0 and out == "" and words in err


# Devices by their connections

def bias_text(path):
    return decks.subckt_text(path, "mcml_bias", connections.join_continuations(path.read_text()))


def reference():
    return bias_text(SCHEMATIC)


ROLES = [(role, loop) for loop, (roles, _) in decks.BREAKS.items() for role in roles]


@pytest.mark.parametrize("path, fingers", [(SCHEMATIC, {"QTAIL": 1, "NDIODE": 1, "PA": 1, "PC": 1}),
                                           (EXTRACTED, {"QTAIL": 8, "NDIODE": 1, "PA": 2, "PC": 10})])
def test_match_roles(path, fingers):
    for role, loop in ROLES:
        group = connections.find(bias_text(path), role, reference(), path.name)
        print(f"{path.name} {loop}: {role.name} is {', '.join(mos.name for mos in group)} "
              f"({connections.size_text(group)})")
        assert len(group) == fingers[role.gate]


def drop(text, names):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names]) + "\n"


def doubled(text, names):
    lines = text.splitlines()
    copies = [f"{line.split()[0]}_copy {line.split(' ', 1)[1]}" for line in lines if line.split()[:1] in
              [[name] for name in names]]
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + copies + lines[end:]) + "\n"


FAULTS = [("missing", lambda text, names: drop(text, names), "no device is"),
          ("doubled", lambda text, names: doubled(text, names), "where the schematic's")]


@pytest.mark.parametrize("path", [SCHEMATIC, EXTRACTED])
@pytest.mark.parametrize("role, loop", ROLES, ids=[role.name for role, _ in ROLES])
@pytest.mark.parametrize("fault, change, words", FAULTS, ids=[fault for fault, _, _ in FAULTS])
def test_match_fails(path, role, loop, fault, change, words):
    text = bias_text(path)
    names = [mos.name for mos in connections.find(text, role, reference())]
    with pytest.raises(MatchError, match=words) as caught:
        connections.find(change(text, names), role, reference(), path.name)
    print(f"{path.name}, {fault}: {caught.value}")


@pytest.mark.parametrize("role, loop", [(role, loop) for role, loop in ROLES if role.gate != "NDIODE"],
                         ids=[role.name for role, _ in ROLES if role.gate != "NDIODE"])
def test_match_fails_on_a_lost_finger(role, loop):
    text = bias_text(EXTRACTED)
    names = [mos.name for mos in connections.find(text, role, reference())]
    with pytest.raises(MatchError, match="where the schematic's") as caught:
        connections.find(drop(text, names[:1]), role, reference(), EXTRACTED.name)
    print(f"{EXTRACTED.name}, {names[0]} lost: {caught.value}")


def test_match_schematic_reference():
    # a reference schematic with the device twice cannot say what to expect
    role = decks.BREAKS["vrfn"][0][0]
    with pytest.raises(MatchError, match="2 devices") as caught:
        connections.find(reference(), role, doubled(reference(), ["XMA2"]))
    print(caught.value)


@pytest.mark.parametrize("path", [SCHEMATIC, EXTRACTED])
def test_amplifier_block(path):
    cells = snapshot_cells(path)
    group = decks.amplifier_devices(cells)
    copy = decks.amplifier_copy(cells)
    print(f"{path.name}: {len(group)} devices in the VRFP amplifier")
    assert sum(mos.width_um for mos in group) == pytest.approx(
        sum(mos.width_um for mos in decks.amplifier_devices(snapshot_cells(SCHEMATIC))))
    assert "Cw" not in copy and copy.count("\n") == len(group) + 2


def amplifier_finger(text):
    return next(mos for mos in connections.devices(text) if mos.gate.upper() == "PC" and "VRFP" in mos.diffusions)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".ends mcml_bias", "R9 pa VSS 1k\n.ends mcml_bias"), "reach the block's inner"),
    (lambda text: drop(text, [amplifier_finger(text).name]), "schematic's XMB8|where the schematic's"),
    (lambda text: doubled(text, [amplifier_finger(text).name]), "where the schematic's"),
    (lambda text: text.replace(f"{amplifier_finger(text).name} VRFP ", f"{amplifier_finger(text).name} MIRROR "),
     "no port of the block"),
])
@pytest.mark.parametrize("path", [SCHEMATIC, EXTRACTED])
def test_amplifier_block_fails(path, change, words):
    text = change(bias_text(path))
    with pytest.raises(MatchError, match=words) as caught:
        connections.block(text, decks.AMPLIFIER_NETS, decks.AMPLIFIER_PORTS, reference(), path.name)
    print(f"{path.name}: {caught.value}")


@pytest.mark.parametrize("path, lines", [(SCHEMATIC, {"vrfn": 2, "vrfp": 2}), (EXTRACTED, {"vrfn": 9, "vrfp": 12})])
def test_loop_breaks(path, lines):
    cells = snapshot_cells(path)
    for loop, (_, net) in decks.BREAKS.items():
        text, name = decks.bias_cell(cells, loop)
        moved = [line for line in text.splitlines() if "BREAK" in line.split()[1:] and not line.startswith(".")]
        print(f"{path.name} {loop}: {len(moved)} lines moved to BREAK in {name}")
        assert len(moved) == lines[loop]
        assert text.splitlines()[next(k for k, line in enumerate(text.splitlines())
                                      if line.startswith(".subckt"))].endswith(" BREAK")
        assert bias_text(path).count(f" {net} ") - text.count(f" {net} ") == lines[loop]


@pytest.mark.parametrize("path", [SCHEMATIC, EXTRACTED])
def test_reference_resistor(path):
    body_net, params = decks.reference_resistor(bias_text(path))
    copy = decks.resistor_copy("XRTEST", "vdd", "rtest", params, body_net)
    print(f"{path.name}: body {body_net}, {' '.join(params)} -> {copy}")
    assert decks.resistor_size_um(params) == pytest.approx((0.5, 22.7))
    assert copy.startswith("XRTEST vdd rtest vdd rppd")
    name = next(element.name for element in connections.elements(bias_text(path)) if element.model == "rppd")
    for text in (drop(bias_text(path), [name]), doubled(bias_text(path), [name])):
        with pytest.raises(MatchError, match="rppd resistors, expected one") as caught:
            decks.reference_resistor(text)
        print(caught.value)


@pytest.mark.parametrize("count, waking, lines", [
    (1, 0, []),
    (200, 0, ["XLOAD a an sleep vrfn vrfp ly lyn vddl 0 mcml_buf_1 m=199"]),
    (200, 20, ["XLOAD a an sleep vrfn vrfp ly lyn vddl 0 mcml_buf_1 m=179",
               "XWAKE a an sleepg vrfn vrfp wy wyn vddl 0 mcml_buf_1 m=20"]),
])
def test_load_cells_are_one_instance(count, waking, lines):
    # the load cells are the unit gate's own subckt with a multiplier, never a resized copy
    cells = snapshot_cells()
    text = decks.body(decks.Setup(decks.corner("tt"), count, waking=waking, cells=cells))
    found = [line for line in text.splitlines() if line.startswith(("XLOAD", "XWAKE"))]
    print("\n".join(found) or "no load cells")
    assert found == lines
    assert len(re.findall(r"^\.subckt mcml_buf_1\b", text, flags=re.M | re.I)) == 1
    assert not re.search(r"^\.subckt mcml_buf_1_", text, flags=re.M | re.I)


@pytest.mark.parametrize("levels, high, low", [("stated", 0.06, 0.26), ("driven", 0.0, 0.3)])
def test_input_levels(levels, high, low):
    deck = decks.start_deck("wake", decks.corner("ss"), 200, snapshot_cells(), levels)
    inputs = [line for line in deck.text.splitlines() if line.startswith(("BA ", "BAN "))]
    print(f"{deck.name}: {inputs}")
    assert deck.name == f"start_wake_{levels}_ss_200"
    assert inputs == [f"BA a 0 v = v(vddc) - {high:g}", f"BAN an 0 v = v(vddc) - {low:g}"]
    with pytest.raises(KeyError):
        decks.start_deck("wake", decks.corner("ss"), 200, snapshot_cells(), "middle")


def test_schematic_fits_the_bench():
    # the live schematic still has the devices that the bench breaks and copies
    cells = decks.schematic_cells()
    for loop in decks.BREAKS:
        text, _ = decks.bias_cell(cells, loop)
        print(f"{loop}: " + ", ".join(line.split()[0] for line in text.splitlines() if " BREAK " in line))
    print(f"amplifier: {', '.join(mos.name for mos in decks.amplifier_devices(cells))}")
    print(f"study: {len(decks.decks())} decks")
