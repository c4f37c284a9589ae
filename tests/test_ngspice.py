"""ngspice reader tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fabcml.ngspice import Deck, NgspiceError, check_range, parse_figures, run_decks, worst  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ngspice"
GOOD = CASES / "divider.out"


def read(name):
    return (CASES / name).read_text()


def test_good_log():
    figures = parse_figures(GOOD.read_text(), ("vmid_v", "supply_ua"), "divider")
    print(f"divider: {figures}")
    assert figures == {"vmid_v": 0.9, "supply_ua": 300.0}


@pytest.mark.parametrize("script, words", [
    ("rm -f ngspice.log", "left no log"),
    (":", "log is empty"),
])
def test_missing_log(tmp_path, monkeypatch, script, words):
    # stand in for ngspice with a script that leaves no log or an empty one
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    with pytest.raises(NgspiceError, match=words) as caught:
        run_decks([Deck("divider", read("divider.cir"), ("vmid_v",))], tmp_path / "runs", log=print)
    print(caught.value)


@pytest.mark.parametrize("case, words", [
    ("empty.out", "empty"),
    ("garbled_value.out", "no number"),
    ("nan_value.out", "nan"),
    ("extra_token.out", "malformed"),
    ("duplicate_name.out", "given twice"),
])
def test_bad_figures(case, words):
    with pytest.raises(NgspiceError, match=words) as caught:
        parse_figures(read(case), ("vmid_v",), case)
    print(f"{case}: {caught.value}")
    assert case in str(caught.value)


def test_missing_figure():
    with pytest.raises(NgspiceError, match="figure gain is missing"):
        parse_figures(GOOD.read_text(), ("vmid_v", "gain"), "divider")


@pytest.mark.parametrize("case", [
    "bad_expression.out", "measure_failed.out", "no_such_vector.out", "operating_point_failed.out",
    "singular_matrix.out", "syntax_error.out", "timestep_too_small.out",
])
def test_failed_runs(case):
    with pytest.raises(NgspiceError, match="ngspice reported") as caught:
        parse_figures(read(case), (), case)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("line", read("failure_lines.txt").splitlines())
def test_failure_wordings(line):
    # plant one wording in a good log
    text = GOOD.read_text().replace("Note: Simulation executed", line + "\nNote: Simulation executed")
    with pytest.raises(NgspiceError, match="ngspice reported"):
        parse_figures(text, ("vmid_v",), "planted")
    print(f"caught: {line.strip()}")


@pytest.mark.parametrize("values, sense, expected", [
    ({"a": 1.0, "b": 2.0}, "min", ("a", 1.0)),
    ({"a": 2.0, "b": 1.0}, "min", ("b", 1.0)),
    ({"a": 1.0, "b": 2.0}, "max", ("b", 2.0)),
    ({"a": 2.0, "b": 1.0}, "max", ("a", 2.0)),
    ({"a": -0.5, "b": 0.25, "c": -0.75}, "min", ("c", -0.75)),
])
def test_worst(values, sense, expected):
    assert worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ({"a": 1.0, "b": float("nan")}, "max"),
    ({"a": 1.0}, "least"),
])
def test_worst_refuses(values, sense):
    with pytest.raises(NgspiceError):
        worst(values, sense)


@pytest.mark.parametrize("value, low, high, passed", [
    (25.5, 25.5, 34.5, True),
    (25.49, 25.5, 34.5, False),
    (34.5, 25.5, 34.5, True),
    (34.51, 25.5, 34.5, False),
    (1.5, 1.5, None, True),
    (1.49, 1.5, None, False),
    (400.0, 200.0, 400.0, True),
    (400.1, 200.0, 400.0, False),
    (199.9, 200.0, 400.0, False),
    (float("nan"), 200.0, 400.0, False),
])
def test_check_range(value, low, high, passed):
    record = check_range("figure", value, low, high)
    assert record.passed is passed
    assert record.verdict == ("pass" if passed else "fail")


def test_run_decks(tmp_path):
    good = Deck("divider", read("divider.cir"), ("vmid_v", "supply_ua"))
    bad = Deck("syntax_error", read("syntax_error.cir"), ("vmid_v",))

    # run the good deck alone
    results = run_decks([good], tmp_path, workers=1)
    assert results["divider"]["vmid_v"] == pytest.approx(0.9)
    assert (tmp_path / "divider" / "ngspice.log").is_file()
    assert (tmp_path / "divider" / ".spiceinit").is_file()

    # run both and expect only the bad one listed
    lines = []
    with pytest.raises(NgspiceError, match="1 of 2 decks failed") as caught:
        run_decks([good, bad], tmp_path, workers=2, log=lines.append)
    print("\n".join(lines))
    assert "syntax_error" in str(caught.value)
    assert "divider" not in str(caught.value)
    assert any(line.endswith("divider: done") for line in lines)


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        run_decks([Deck("divider", read("divider.cir"))], tmp_path)
