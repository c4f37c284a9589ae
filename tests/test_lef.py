"""LEF writer tests"""

import re
from pathlib import Path

import pytest

from fabcml import lef, template
from fabcml.template import Box

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 1920
PORTS = {"A": "input", "Y": "output", "VRFN": "inout", "VRFP": "inout", "VDD": "inout", "VSS": "inout"}
NUMBER = re.compile(r"^-?(0|[1-9]\d*)(\.\d*[1-9])?$")


def metal():
    """Rails, straps, pins with some Metal2, and one inner net."""
    shapes = [box for box in template.row_shapes(WIDTH) if box.layer.startswith("Metal")]
    shapes += [
        Box("Metal1.drawing", 260, 1400, 520, 1810, "A"),
        Box("Metal2.drawing", 245, 1465, 535, 1755, "A"),
        Box("Metal1.drawing", 1270, 500, 1430, 1100, "Y"),
        Box("Metal1.drawing", 1270, 2600, 1430, 3170, "Y"),
        Box("Metal1.drawing", 1205, 1890, 1495, 2180, "VRFN"),
        Box("Metal2.drawing", 1250, 560, 1450, 2180, "VRFN"),
        Box("Metal1.drawing", 770, 500, 930, 1100, "TAIL"),
        Box("Metal2.drawing", 750, 960, 1100, 1160, "TAIL"),
    ]
    return shapes


def blocks(text):
    """Split LEF text into its PIN blocks and its OBS block, as lists of lines."""
    pins = {}
    obstruction = []
    current = None
    for line in text.splitlines():
        if line.startswith("  PIN "):
            current = pins.setdefault(line.split()[1], [])
        elif line == "  OBS":
            current = obstruction
        elif line.startswith("  END"):
            current = None
        elif current is not None:
            current.append(line.strip())
    return pins, obstruction


def rects(lines):
    """RECT lines by layer, as text tuples."""
    found = {}
    layer = None
    for line in lines:
        words = line.rstrip(" ;").split()
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            found.setdefault(layer, []).append(tuple(words[1:]))
    return found


def test_header():
    print("macro header")
    text = lef.write_lef("probe", WIDTH, PORTS, metal())
    assert "MACRO probe\n" in text
    assert "  SIZE 1.92 BY 3.78 ;\n" in text
    assert "  SITE CoreSite ;\n" in text
    assert "  CLASS CORE ;\n" in text
    assert "  SYMMETRY X Y ;\n" in text
    assert text.rstrip().endswith("END probe\nEND LIBRARY")


def test_pins():
    print("pins, directions and uses")
    text = lef.write_lef("probe", WIDTH, PORTS, metal())
    pins, _ = blocks(text)
    assert list(pins) == list(PORTS)
    uses = {"A": "SIGNAL", "Y": "SIGNAL", "VRFN": "ANALOG", "VRFP": "ANALOG", "VDD": "POWER", "VSS": "GROUND"}
    for name, lines in pins.items():
        print(f"  {name}: {len(lines)} lines")
        assert f"DIRECTION {PORTS[name].upper()} ;" in lines
        assert f"USE {uses[name]} ;" in lines
        assert ("SHAPE ABUTMENT ;" in lines) == (name in ("VDD", "VSS", "VRFN", "VRFP"))
        assert lines.count("PORT") == 1 and lines.count("END") == 1


def test_pin_layers():
    print("signal pins stay on Metal1")
    pins, obstruction = blocks(lef.write_lef("probe", WIDTH, PORTS, metal()))
    for name in ("A", "Y"):
        assert set(rects(pins[name])) == {"Metal1"}
    assert rects(pins["A"])["Metal1"] == [("0.26", "1.4", "0.52", "1.81")]
    assert sorted(rects(pins["Y"])["Metal1"]) == [("1.27", "0.5", "1.43", "1.1"), ("1.27", "2.6", "1.43", "3.17")]

    # keep every layer of the straps and rails in their pins
    assert ("0", "0.46", "1.92", "0.66") in rects(pins["VRFN"])["Metal2"]
    assert ("1.205", "1.89", "1.495", "2.18") in rects(pins["VRFN"])["Metal1"]
    assert rects(pins["VRFP"]) == {"Metal2": [("0", "3.12", "1.92", "3.32")]}
    assert rects(pins["VSS"]) == {"Metal1": [("0", "-0.22", "1.92", "0.22")]}
    assert rects(pins["VDD"]) == {"Metal1": [("0", "3.56", "1.92", "4")]}

    # find the signal Metal2 and the inner net under OBS
    blocked = rects(obstruction)
    print(f"  OBS: {sum(len(found) for found in blocked.values())} rectangles")
    assert sorted(blocked["Metal1"]) == [("0.77", "0.5", "0.93", "1.1")]
    assert sorted(blocked["Metal2"]) == [("0.245", "1.465", "0.535", "1.755"), ("0.75", "0.96", "1.1", "1.16")]


def test_numbers():
    print("rectangles in um without trailing zeros")
    text = lef.write_lef("probe", WIDTH, PORTS, metal())
    count = 0
    for line in text.splitlines():
        words = line.strip().rstrip(" ;").split()
        if words and words[0] == "RECT":
            for word in words[1:]:
                assert NUMBER.match(word), line
                count += 1
    print(f"  {count} numbers")
    assert count == 4 * len(metal())
    assert lef._um(1005) == "1.005" and lef._um(-220) == "-0.22" and lef._um(0) == "0" and lef._um(4000) == "4"


def test_metal3_under_obs():
    print("Metal3 goes under OBS but for the bias straps")
    shapes = metal() + [
        Box("Metal3.drawing", 700, 900, 1500, 1100, "TAIL"),
        Box("Metal3.drawing", 200, 1500, 600, 1700, "A"),
        Box("Metal3.drawing", 1250, 700, 1450, 2000, "VRFN"),
    ]
    pins, obstruction = blocks(lef.write_lef("probe", WIDTH, PORTS, shapes))
    blocked = rects(obstruction)
    print(f"  OBS layers {list(blocked)}")

    # check OBS, then the pins
    assert list(blocked) == ["Metal1", "Metal2", "Metal3"]
    assert sorted(blocked["Metal3"]) == [("0.2", "1.5", "0.6", "1.7"), ("0.7", "0.9", "1.5", "1.1")]
    assert set(rects(pins["A"])) == {"Metal1"}
    assert rects(pins["VRFN"])["Metal3"] == [("1.25", "0.7", "1.45", "2")]

    # omit an unused Metal3
    assert "Metal3" not in lef.write_lef("probe", WIDTH, PORTS, metal())


def test_port_without_metal():
    print("port without metal")
    with pytest.raises(ValueError, match="SLEEP"):
        lef.write_lef("probe", WIDTH, {**PORTS, "SLEEP": "input"}, metal())

    # refuse a signal port that has Metal2 only
    shapes = metal() + [Box("Metal2.drawing", 1600, 1400, 1800, 1800, "B")]
    with pytest.raises(ValueError, match="B"):
        lef.write_lef("probe", WIDTH, {**PORTS, "B": "input"}, shapes)


def test_committed_lef():
    print("committed LEF")
    committed = ROOT / "lef" / "mcml_buf_1.lef"
    text = committed.read_text()
    pins, obstruction = blocks(text)
    print(f"  {len(pins)} pins, {len(obstruction)} OBS lines")
    assert list(pins) == ["A", "A_N", "SLEEP", "VRFN", "VRFP", "Y", "Y_N", "VDD", "VSS"]
    assert re.search(r"^  SIZE \S+ BY 3\.78 ;$", text, re.M)
    for name in ("A", "A_N", "SLEEP", "Y", "Y_N"):
        assert set(rects(pins[name])) == {"Metal1"}, name


def test_committed_matches_build():
    print("committed LEF against build/lef")
    built = ROOT / "build" / "lef" / "mcml_buf_1.lef"
    assert built.exists(), "build/lef/mcml_buf_1.lef is missing: run make before the tests"
    assert (ROOT / "lef" / "mcml_buf_1.lef").read_text() == built.read_text()
