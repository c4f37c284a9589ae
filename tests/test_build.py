"""Repeatable cell build"""

import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fabcml import build, check, draw, netlist, place, route, tech
from fabcml.template import Box

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.spice").exists())
CASES = ROOT / "tests" / "cases" / "cells"


def test_two_builds_are_identical(tmp_path):
    for cell in CELLS:
        made = ROOT / "build" / "gds" / f"{cell}.gds"
        assert made.exists(), f"{made} is missing: run make before the tests"

        # Rebuild into a fresh folder and compare byte for byte
        print(f"rebuild {cell} into a fresh folder")
        result = subprocess.run([sys.executable, "-m", "fabcml", "build", cell, "--out", str(tmp_path)],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stdout.strip())
        assert result.returncode == 0, result.stderr
        for view in (f"gds/{cell}.gds", f"lef/{cell}.lef"):
            same = (tmp_path / view).read_bytes() == (ROOT / "build" / view).read_bytes()
            print(f"  {view}: {'identical' if same else 'differs'}")
            assert same


def test_route_limit_reached_fails_the_build(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "mcml_buf_1", cells / "mcml_buf_1")

    # Give every routing model a limit that no group can be proven within
    hints = cells / "mcml_buf_1" / "hints.toml"
    hints.write_text(hints.read_text() + "\nroute_limit = 1e-9\n")
    print("build mcml_buf_1 with route_limit = 1e-9")
    result = subprocess.run([sys.executable, "-m", "fabcml", "build", "mcml_buf_1", "--cells", str(cells),
                             "--out", str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "mcml_buf_1: group" in result.stderr
    assert "status UNKNOWN" in result.stderr or "status FEASIBLE" in result.stderr
    assert not (tmp_path / "build" / "gds" / "mcml_buf_1.gds").exists()


@pytest.fixture(scope="module")
def technology():
    return tech.load()


@pytest.fixture(scope="module")
def elements():
    return netlist.read_spice(CASES / "elements.spice")


def probe(tmp_path, cell, hints=""):
    """Copy a probe cell with its hints into a fresh cells folder."""
    cells = tmp_path / "cells"
    shutil.copytree(CASES / cell, cells / cell)
    (cells / cell / "hints.toml").write_text(hints)
    print(f"build {cell} with hints {hints.strip() or 'none'!r}")
    return cells


def spy_on_route(monkeypatch):
    """Record the columns and options that the build hands the router."""
    seen = {}
    original = route.route

    def recording(drawing, fixed, columns, rows, **options):
        seen.update(drawing=drawing, columns=sorted(set(columns)), rows=rows, options=options)
        return original(drawing, fixed, columns, rows, **options)
    monkeypatch.setattr(route, "route", recording)
    return seen


def test_resistor_specs(elements):
    print("device specs of two rppd bodies beside a transistor")
    specs = {spec.name: spec for spec in build.device_specs(elements["rppd_good"])}
    for spec in specs.values():
        print(f"  {spec}")
    assert specs["XM1"].kind == "mos"
    assert specs["XR1"] == place.DeviceSpec("XR1", "n", 1, 500, 500, "A", "B", "", kind="rppd")
    assert specs["XR2"] == place.DeviceSpec("XR2", "p", 1, 1000, 22700, "C", "VDD", "", kind="rppd")


@pytest.mark.parametrize("subckt, words", [
    ("rppd_no_w", "no number for w"),
    ("rppd_no_l", "no number for l"),
    ("rppd_text_w", "no number for w"),
    ("rppd_wrong_body", "body on VSS or VDD"),
    ("rppd_two_nodes", "two heads"),
    ("rppd_four_nodes", "two heads"),
    ("rppd_extra", "only w and l"),
    ("other_model", "cap_cmim"),
    ("plain_resistor", "cannot draw"),
    ("gate_vdd", "gate on VDD"),
    ("gate_vss", "gate on VSS"),
])
def test_bad_element_fails(elements, subckt, words):
    print(f"device specs of {subckt}")
    with pytest.raises(build.BuildError) as caught:
        build.device_specs(elements[subckt])
    print(f"  raised: {caught.value}")
    assert subckt in str(caught.value) and words in str(caught.value)


@pytest.mark.parametrize("n, p", [(["XR1", "XMN"], ["XR2", "XMP"]), (["XMN", "XR1"], ["XMP", "XR2"])])
def test_order_hint(tmp_path, technology, n, p):
    cells = probe(tmp_path, "probe_rppd", f"[order]\nn = {n!r}\np = {p!r}\n".replace("'", '"'))
    result = build.build_cell("probe_rppd", cells, technology)
    rows = {row: [device.name for device in result.placement.devices if device.row == row] for row in ("n", "p")}
    print(f"  rows {rows}")
    assert rows == {"n": n, "p": p}


def test_bad_order_hint_fails(tmp_path, technology):
    cells = probe(tmp_path, "probe_rppd", '[order]\nn = ["XMN"]\n')
    with pytest.raises(place.PlacementError) as caught:
        build.build_cell("probe_rppd", cells, technology)
    print(f"  raised: {caught.value}")
    assert "missing ['XR1']" in str(caught.value)


def test_top_layer_and_rounds_hints(tmp_path, technology, monkeypatch):
    seen = spy_on_route(monkeypatch)
    cells = probe(tmp_path, "probe_rppd", 'top_layer = "Metal3"\nroute_rounds = 1\n')
    build.build_cell("probe_rppd", cells, technology)
    print(f"  router options {seen['options']}")
    assert seen["options"]["top_layer"] == "Metal3"
    assert seen["options"]["rounds"] == 1

    # take the defaults without hints
    cells = probe(tmp_path / "plain", "probe_rppd")
    build.build_cell("probe_rppd", cells, technology)
    assert seen["options"]["top_layer"] == "Metal2"
    assert seen["options"]["rounds"] == route.NEGOTIATION_ROUNDS


def test_unknown_top_layer_hint_fails(tmp_path, technology):
    cells = probe(tmp_path, "probe_rppd", 'top_layer = "Metal9"\n')
    with pytest.raises(route.RoutingError) as caught:
        build.build_cell("probe_rppd", cells, technology)
    print(f"  raised: {caught.value}")
    assert caught.value.status == "MODEL_INVALID"
    assert "Metal9" in str(caught.value)


def test_crowded_gate_pad_gets_column(tmp_path, technology, monkeypatch):
    seen = spy_on_route(monkeypatch)
    cells = probe(tmp_path, "probe_crowded")
    result = build.build_cell("probe_crowded", cells, technology)

    # find the pad and the strips
    terminals = seen["drawing"].terminals
    pad = next(terminal.shape for terminal in terminals if terminal.kind == "gate" and terminal.net == "A")
    strips = [(terminal.shape.x0 + terminal.shape.x1) // 2 for terminal in terminals if terminal.kind in ("sd", "rail")]
    centre = (pad.x0 + pad.x1) // 2
    print(f"  pad A {pad.x0}..{pad.x1}, strip columns {sorted(set(strips))}, columns {seen['columns']}")

    # A strip column lies within 150 nm of each column the pad offers, yet outside the pad's nodes
    assert any(abs(x - centre) < 150 - 15 and abs(x - centre) > 50 for x in strips)
    assert not any(pad.x0 + 80 <= x <= pad.x1 - 80 for x in strips)

    # check the pad's own column
    assert centre // 5 * 5 in seen["columns"]
    assert result.routing.status == "OPTIMAL"


def test_views_carry_metal3(tmp_path, technology):
    cells = probe(tmp_path, "probe_rppd")
    result = build.build_cell("probe_rppd", cells, technology)
    # add Metal3 of an inner net
    result.shapes.append(Box("Metal3.drawing", 1000, 1500, 2000, 1700, "M"))
    _, lef_path = build.write_views(result, tmp_path / "views", technology)
    text = lef_path.read_text()
    obstruction = text[text.index("  OBS"):]
    print(obstruction.rstrip())
    assert "    LAYER Metal3 ;\n      RECT 1 1.5 2 1.7 ;\n" in obstruction


def spy_on_place(monkeypatch):
    """Record the pitch that the build hands the placer."""
    seen = {}
    original = place.place

    def recording(cell, specs, pairs, pitch, **options):
        seen.update(pitch=pitch)
        return original(cell, specs, pairs, pitch, **options)
    monkeypatch.setattr(place, "place", recording)
    return seen


@pytest.mark.parametrize("gap", [210, 420])
def test_gap_hint(tmp_path, technology, monkeypatch, gap):
    seen = spy_on_place(monkeypatch)
    cells = probe(tmp_path, "probe_rppd", f"gap = {gap}\n")
    result = build.build_cell("probe_rppd", cells, technology)
    print(f"  pitch {seen['pitch']}, width {result.width} nm")
    assert seen["pitch"] == dataclasses.replace(build.PITCH, gap=gap)
    assert result.routing.status == "OPTIMAL"


@pytest.mark.parametrize("gap", ["205", "200", "215", '"wide"'])
def test_bad_gap_hint_fails(tmp_path, technology, gap):
    cells = probe(tmp_path, "probe_rppd", f"gap = {gap}\n")
    with pytest.raises(build.BuildError) as caught:
        build.build_cell("probe_rppd", cells, technology)
    print(f"  raised: {caught.value}")
    assert "gap hint" in str(caught.value)


def test_comb_hint(tmp_path, technology, monkeypatch):
    seen = spy_on_route(monkeypatch)
    cells = probe(tmp_path, "probe_comb", 'combs = [{net = "Y", y = 1015, devices = ["XMN"]}]\n')
    result = build.build_cell("probe_comb", cells, technology)

    # Replace the drain strips by one comb
    terminals = seen["drawing"].terminals
    combs = [terminal for terminal in terminals if terminal.kind == "comb"]
    print(f"  terminals of Y: {[(t.kind, t.shape) for t in terminals if t.net == 'Y']}")
    assert [(terminal.net, terminal.shape.layer) for terminal in combs] == [("Y", "Metal2.drawing")]
    assert not any(terminal.net == "Y" and terminal.kind == "sd" for terminal in terminals)

    # Put a Via1 on each drain strip centre at y = 1015
    regions = next(device.regions for device in result.placement.devices if device.name == "XMN")
    cuts = sorted(((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2) for box in result.shapes
                  if box.layer == "Via1.drawing" and box.net == "Y" and box.y0 <= 1015 <= box.y1)
    print(f"  XMN regions {regions}, Y Via1 at {cuts}")
    assert len(cuts) == regions.count("Y") == 2
    assert all(y == 1015 and combs[0].shape.x0 < x < combs[0].shape.x1 for x, y in cuts)
    assert combs[0].shape in result.shapes
    assert result.routing.status == "OPTIMAL"

    # check the drawn rules
    gds, _ = build.write_views(result, tmp_path / "views", technology)
    violations = check.check_gds(gds, "probe_comb", technology)
    for violation in violations:
        print(f"  {violation}")
    assert not violations


@pytest.mark.parametrize("cell, combs, words", [
    ("probe_comb", '[{net = "Y", y = 1150, devices = ["XMN"]}]', "a comb needs"),
    ("probe_comb", '[{net = "Y", y = 1000, devices = ["XMN"]}]', "a comb needs"),
    ("probe_comb", '[{net = "Y", y = 2750, devices = ["XMN"]}]', "a comb needs"),
    ("probe_comb", '[{y = 1015, devices = ["XMN"]}]', "a comb needs"),
    ("probe_comb", '[{net = "Y", y = 1015}]', "a comb needs"),
    ("probe_comb", '[{net = "Y", y = 1015, devices = ["XMN"], width = 200}]', "a comb needs"),
    ("probe_comb", '[{net = "Y", y = 1015, devices = ["XMN"]}, {net = "M", y = 1015, devices = ["XMN"]}]',
     "the combs of Y and M meet on the row at y = 1015"),
    ("probe_comb", '[{net = "Y", devices = ["XMN"]}]', "a comb needs"),
    ("probe_comb", '[{net = "Y", y = "1015", devices = ["XMN"]}]', "a comb needs"),
    ("probe_comb", '[{net = "Y", y = 1015, devices = "XMN"}]', "a comb needs"),
])
def test_bad_comb_fails(tmp_path, technology, cell, combs, words):
    cells = probe(tmp_path, cell, f"combs = {combs}\n")
    with pytest.raises(build.BuildError) as caught:
        build.build_cell(cell, cells, technology)
    print(f"  raised: {caught.value}")
    assert cell in str(caught.value) and words in str(caught.value)


def test_comb_over_one_strip_fails(tmp_path, technology, monkeypatch):
    drawn = {}
    original = draw.draw_devices

    def recording(*arguments, **options):
        drawn["drawing"] = original(*arguments, **options)
        return drawn["drawing"]
    monkeypatch.setattr(draw, "draw_devices", recording)
    cells = probe(tmp_path, "probe_crowded", 'combs = [{net = "Y", y = 1015, devices = ["XMN"]}]\n')
    with pytest.raises(build.BuildError) as caught:
        build.build_cell("probe_crowded", cells, technology)
    print(f"  raised: {caught.value}")
    assert "a comb needs" in str(caught.value)

    # check that XMN has one drain strip across the row
    strips = [terminal.shape for terminal in drawn["drawing"].terminals
              if terminal.net == "Y" and terminal.device == "XMN" and terminal.shape.y0 <= 1015 <= terminal.shape.y1]
    print(f"  strips of Y in XMN at y = 1015: {strips}")
    assert len(strips) == 1


def test_narrow_nmos_strips_clear_gate_pad(tmp_path, technology):
    cells = probe(tmp_path, "probe_narrow")
    result = build.build_cell("probe_narrow", cells, technology)
    gds, _ = build.write_views(result, tmp_path / "views", technology)
    violations = check.check_gds(gds, "probe_narrow", technology)
    for violation in violations:
        print(f"  {violation}")
    assert not violations
