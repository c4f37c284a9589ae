"""Repeatable cell build"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.spice").exists())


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
