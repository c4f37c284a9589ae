"""Characteriser tests"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fabcml import characterise  # noqa: E402
from fabcml.characterise import BUFFER, CharacteriseError, Thresholds  # noqa: E402
from fabcml.ngspice import NgspiceError, parse_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "characterise"
POINT = CASES / "point_tt.out"
SLEWS, LOADS = (0.05,), (0.005,)
NETLISTS = ("* cell\n", "* bias\n")


def corner():
    return characterise.corners(ROOT / "signoff" / "central.limits.toml")["tt"]


def required():
    tt = corner()
    return characterise.deck(BUFFER, tt, characterise.thresholds(), SLEWS, LOADS, NETLISTS).required


def log(**changes):
    """The point case, with FIG values replaced."""
    text = POINT.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"^FIG {name} \S+$", f"FIG {name} {value}", text, flags=re.M)
        assert count == 1, f"no figure {name}"
    return text


def evaluate(text):
    tt = corner()
    figures = parse_figures(text, required(), "point_tt")
    return characterise.evaluate(BUFFER, tt, characterise.thresholds(), SLEWS, LOADS, figures, "point_tt")


def test_good_point():
    result = evaluate(log())
    print(characterise.summary(result))
    delay = result.tables["Y", "A", "delay", "rise"][0][0]
    assert 20e-12 < delay < 300e-12
    assert result.leakage[0] > 1000 * result.leakage[1]
    assert 1e-15 < result.capacitance["A"]["rise"] < 20e-15
    for output in ("Y", "Y_N"):
        low, high = result.levels[output]
        assert 0.2 < high - low < 0.4 and high <= 1.2


def test_corners_from_limits():
    found = characterise.corners(ROOT / "signoff" / "central.limits.toml")
    print(found)
    assert found["tt"].mos == "mos_tt" and found["tt"].resistor == "res_typ" and found["tt"].vdd == 1.2
    assert found["ss"].mos == "mos_ss" and found["ss"].resistor == "res_wcs" and found["ss"].capacitor == "cap_wcs"


def test_thresholds_on_own_range():
    found = characterise.thresholds()
    print(found)
    assert (found.input, found.output, found.slew_lower, found.slew_upper) == (50.0, 50.0, 20.0, 80.0)
    assert found.volts("input", 0.9, 1.2) == pytest.approx(1.05)
    assert found.volts("slew_upper", 0.0, 1.08) == pytest.approx(0.864)


def test_deck_levels():
    tt = corner()
    text = characterise.deck(BUFFER, tt, characterise.thresholds(), SLEWS, LOADS, NETLISTS).text
    print("\n".join(line for line in text.splitlines() if "s0l0_d_" in line and "rise" in line)[:800])

    # inputs cross at the middle of their own range, outputs at thresholds set from their levels
    assert re.search(r"^meas tran s0l0_d_a_y_rise trig v\(a\) val=1.05 .* targ v\(y\) val=\$threshold_y_output ",
                     text, flags=re.M)
    assert re.search(r"^meas tran s0l0_d_sleep_yn_rise trig v\(sleep\) val=0.6 .* val=\$threshold_yn_output ",
                     text, flags=re.M)
    assert re.search(r"^meas tran s0l0_t_a_y_fall trig v\(y\) val=\$threshold_y_slew_upper .* "
                     r"val=\$threshold_y_slew_lower ", text, flags=re.M)
    assert "let threshold_y_slew_lower = $level_y_low + 0.2 * ($level_y_high - $level_y_low)" in text

    # the levels come before the first transient
    assert text.index("set threshold_yn_slew_upper") < text.index("\ntran ")


def test_one_run_holds_every_point():
    tt = corner()
    deck = characterise.deck(BUFFER, tt, characterise.thresholds(), characterise.SLEWS_NS,
                             characterise.LOADS_PF, NETLISTS)
    count = len(re.findall(r"^tran ", deck.text, flags=re.M))
    print(f"{deck.name}: {count} transients, {len(deck.required)} figures")
    assert count == len(characterise.SLEWS_NS) * len(characterise.LOADS_PF) * 6
    assert "vcell vdd vcell_supply 0" in deck.text
    assert len(re.findall(r"^op$", deck.text, flags=re.M)) == 6


@pytest.mark.parametrize("name", ["level_y_low", "level_yn_high"])
def test_garbled_level(name):
    with pytest.raises(NgspiceError, match=f"figure {name} has no number") as caught:
        evaluate(log(**{name: "1.2V?"}))
    print(caught.value)


@pytest.mark.parametrize("name", ["level_y_high", "level_yn_low"])
def test_missing_level(name):
    text = re.sub(rf"^FIG {name} \S+\n", "", log(), flags=re.M)
    with pytest.raises(NgspiceError, match=f"figure {name} is missing") as caught:
        evaluate(text)
    print(caught.value)


def test_swing_just_short():
    # 49.9 mV between the levels is just under the least swing
    with pytest.raises(CharacteriseError, match="Y_N moves 49.9 mV") as caught:
        evaluate(log(level_yn_low="1.0", level_yn_high="1.0499"))
    print(caught.value)


def test_swing_just_enough():
    result = evaluate(log(level_yn_low="1.0", level_yn_high="1.0501"))
    assert result.levels["Y_N"] == (1.0, 1.0501)


def test_swing_upside_down():
    with pytest.raises(CharacteriseError, match="Y moves -330.2 mV"):
        evaluate(log(level_y_low="1.19971", level_y_high="0.869511"))


@pytest.mark.parametrize("value, words", [("garbage", "no number"), ("nan", "nan")])
def test_garbled_result(value, words):
    with pytest.raises(NgspiceError, match=words) as caught:
        evaluate(log(s0l0_d_a_y_rise=value))
    print(caught.value)


def test_failed_measure():
    text = log().replace("FIG s0l0_d_a_y_rise", "Error: measure  s0l0_d_a_y_rise  trig : out of interval\nFIG s0l0_d_a_y_rise")
    with pytest.raises(NgspiceError, match="ngspice reported") as caught:
        evaluate(text)
    print(caught.value)


def test_missing_measure_in_log():
    text = re.sub(r"^FIG s0l0_t_sleep_yn_fall \S+\n", "", log(), flags=re.M)
    with pytest.raises(NgspiceError, match="figure s0l0_t_sleep_yn_fall is missing") as caught:
        evaluate(text)
    print(caught.value)


@pytest.mark.parametrize("name", ["leak_sleep1_a0", "level_y_high"])
def test_missing_measure_in_figures(name):
    tt = corner()
    figures = parse_figures(log(), (), "point_tt")
    del figures[name]
    with pytest.raises(CharacteriseError, match=f"measure {name} is missing") as caught:
        characterise.evaluate(BUFFER, tt, characterise.thresholds(), SLEWS, LOADS, figures, "point_tt")
    print(caught.value)


def test_empty_log():
    with pytest.raises(NgspiceError, match="empty"):
        evaluate("")


def test_slew_not_positive():
    with pytest.raises(CharacteriseError, match="not positive") as caught:
        evaluate(log(s0l0_t_sleep_y_rise="-1.5e-12"))
    print(caught.value)


def test_negative_delay_kept():
    result = evaluate(log(s0l0_d_a_y_rise="-1.5e-12"))
    assert result.tables["Y", "A", "delay", "rise"][0][0] == -1.5e-12


@pytest.mark.parametrize("first, second", [("4e-05", "3e-05"), ("3e-05", "4e-05")])
def test_worst_leakage_both_orders(first, second):
    result = evaluate(log(leak_sleep0_a0=first, leak_sleep0_a1=second))
    print(f"awake states {first}, {second}: worst {result.leakage[0]}")
    assert result.leakage[0] == pytest.approx(4e-05)


def test_negative_leakage():
    with pytest.raises(CharacteriseError, match="below zero"):
        evaluate(log(leak_sleep1_a1="-2e-12"))


@pytest.mark.parametrize("slews, loads, words", [
    ((0.01, 0.02, 0.05, 0.1, 0.2, 0.4), (0.001,), "slew index has 6 points"),
    ((0.01,), (0.001, 0.002, 0.005, 0.01, 0.02, 0.04), "load index has 6 points"),
    ((0.0, 0.05), (0.001,), "zero or less"),
    ((0.05, 0.02), (0.001,), "does not rise"),
    ((), (0.001,), "empty"),
])
def test_grid_limits(slews, loads, words):
    with pytest.raises(CharacteriseError, match=words) as caught:
        characterise.check_grid(slews, loads)
    print(caught.value)


def test_grid_at_limit():
    characterise.check_grid((0.01, 0.02, 0.05, 0.1, 0.2), (0.001, 0.002, 0.005, 0.01, 0.02))


@pytest.mark.parametrize("name, value", [("input", 100.001), ("output", 0.0), ("slew_lower", -0.001),
                                         ("slew_upper", 100.0)])
def test_threshold_limits(name, value):
    found = replace(Thresholds(50.0, 50.0, 20.0, 80.0), **{name: value})
    with pytest.raises(CharacteriseError, match="outside 0 to 100") as caught:
        characterise.check_thresholds(found)
    print(caught.value)


def test_thresholds_just_inside():
    characterise.check_thresholds(Thresholds(99.999, 0.001, 0.001, 99.999))


def test_slew_thresholds_crossed():
    with pytest.raises(CharacteriseError, match="not above"):
        characterise.check_thresholds(Thresholds(50.0, 50.0, 80.0, 80.0))


def test_configured_waveform_refused(tmp_path):
    configuration = tmp_path / "central.toml"
    configuration.write_text('[models]\nwaveform = [[0, 0], [1, 1]]\n')
    with pytest.raises(CharacteriseError, match="straight ramp"):
        characterise.driver_waveform(configuration)


def test_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        characterise.read_netlists("mcml_buf_1", "mcml_bias", tmp_path)


def test_ramp_length():
    # 60 % of the range lies between the slew thresholds, so a whole edge lasts 5/3 of the slew
    assert characterise.ramp_ns(0.05, characterise.thresholds()) == pytest.approx(0.05 / 0.6)


@pytest.mark.parametrize("script, words", [("rm -f ngspice.log", "left no log"), (":", "log is empty"),
                                           ("echo 'FIG s0l0_d_a_y_rise 7e-11' > ngspice.log", "is missing")])
def test_missing_result(tmp_path, monkeypatch, script, words):
    # stand in for ngspice with a script that leaves no log, an empty one or a short one
    for name in ("central.limits.toml", "central.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for name, text in zip(("mcml_buf_1", "mcml_bias"), NETLISTS):
        (tmp_path / "build" / "extracted" / f"{name}.spice").write_text(text)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    with pytest.raises(CharacteriseError, match=words) as caught:
        characterise.characterise("mcml_buf_1", ["tt"], root=tmp_path, slews=SLEWS, loads=LOADS, log=print)
    print(caught.value)
