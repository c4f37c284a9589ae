"""Resistor body check tests"""

from pathlib import Path

import pytest

from fabcml import bodycheck

CASES = Path(__file__).parent / "cases" / "bodycheck"
SCHEMATIC = CASES / "schematic.spice"


def run(extracted, schematic=SCHEMATIC):
    code = bodycheck.main(["probe", str(extracted), str(schematic)])
    print(f"  exit {code}")
    return code


def test_matching_bodies_pass(capsys):
    print("ends swapped and resistors in the other order")
    assert bodycheck.check(CASES / "extracted_match.spice", SCHEMATIC, "probe") == []
    assert run(CASES / "extracted_match.spice") == 0
    assert "2 resistor bodies match" in capsys.readouterr().out


def test_body_on_another_net_fails():
    print("both bodies on VSS in the layout")
    messages = bodycheck.check(CASES / "extracted_body.spice", SCHEMATIC, "probe")
    print(f"  {messages}")
    assert messages == ["probe: XR1 between A/B has its body on VSS in the layout, on VDD in the schematic"]
    assert run(CASES / "extracted_body.spice") == 1


@pytest.mark.parametrize("case, words", [("extracted_missing.spice", "XR2 (rppd between A/B"),
                                         ("extracted_extra.spice", "the layout's X3")])
def test_missing_or_extra_resistor_fails(case, words):
    print(f"{case}: expect {words}")
    messages = bodycheck.check(CASES / case, SCHEMATIC, "probe")
    print(f"  {messages}")
    assert len(messages) == 1 and words in messages[0]


@pytest.mark.parametrize("scale, ok", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_length_tolerance(tmp_path, scale, ok):
    print(f"layout resistors {scale} times the schematic's length")
    length = 22.7 * scale
    extracted = tmp_path / "scaled.spice"
    extracted.write_text(f"* scaled\n.subckt probe A B VDD VSS\nX1 a b VDD rppd l={length:.4f}u w=0.5u\n"
                         f"X2 a b VSS rppd l={length:.4f}u w=0.5u\n.ends\n")
    messages = bodycheck.check(extracted, SCHEMATIC, "probe")
    print(f"  {messages}")
    assert (messages == []) == ok


@pytest.mark.parametrize("case", ["extracted_garbled.spice", "extracted_two_nodes.spice", "absent.spice"])
def test_bad_netlist_fails(case, capsys):
    print(f"{case} must fail")
    assert run(CASES / case) == 1
    print(f"  {capsys.readouterr().err.strip()}")


def test_schematic_without_resistor_fails(capsys):
    print("a schematic without a kit resistor leaves nothing to compare")
    assert run(CASES / "no_resistor.spice", CASES / "no_resistor.spice") == 1
    assert "holds no kit resistor" in capsys.readouterr().err
