"""OpenROAD pin access check tests"""

import os
import subprocess
import sys
from pathlib import Path

from fabcml import pinaccess

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
SEALED = CASES / "mcml_buf_1_sealed.lef"
CLEAR = CASES / "pinaccess_clear_1.lef"

LOG_HEAD = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 19 layers, 70 vias
[INFO ODB-0227] LEF file: sg13g2_stdcell.lef, created 84 library cells
[INFO IFP-0001] Added 4 rows of 203 site CoreSite.
[INFO DRT-0164] Number of unique instances = 12.
"""

FINISHED = LOG_HEAD + """\
[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 68 pins.
[INFO DRT-0081]   Complete 12 unique inst patterns.
[INFO DRT-0084]   Complete 28 groups.
#scanned instances     = 84
#unique  instances     = 12
#stdCellGenAp          = 512
#stdCellValidPlanarAp  = 40
#stdCellValidViaAp     = 336
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 224
#instTermValidViaApCnt = 0
#macroGenAp            = 0
#macroValidPlanarAp    = 0
#macroValidViaAp       = 0
#macroNoAp             = 0
[INFO DRT-0166] Complete pin access.
[INFO DRT-0267] cpu time = 00:00:14, elapsed time = 00:00:14, memory = 92.69 (MB), peak = 92.43 (MB)
"""

SEALED_LOG = LOG_HEAD + """\
[INFO DRT-0165] Start pin access.
[ERROR DRT-0073] No access point for mcml_buf_1_N_0/SLEEP (mcml_buf_1).
Error: script.tcl, 98 DRT-0073
"""


def test_sealed_pin_has_no_access(tmp_path):
    print(f"sealed: {SEALED.name} under the tech LEF tracks, one x offset, first failing run")
    result = pinaccess.check_pin_access([SEALED], tmp_path, track_sets=("tech_lef",), phases=1)
    assert not result.passed
    assert {miss.pin for miss in result.missing} == {"SLEEP"}
    assert {miss.orientation for miss in result.missing} == {"N", "FS", "FN", "S"}


def test_clear_pin_passes(tmp_path):
    print(f"clear: {CLEAR.name} under both track sets, every x offset")
    result = pinaccess.check_pin_access([CLEAR], tmp_path)
    for track_set in result.track_sets:
        print(f"  {track_set.name}: {track_set.counts['unique instances']} unique instances, "
              f"{track_set.counts['stdCellPinNoAp']} pins without access")
    assert result.passed
    assert [track_set.runs for track_set in result.track_sets] == [1, 1]


def run_check(tmp_path, path_variable):
    """Run the command line on the clear case with PATH set to path_variable."""
    environment = dict(os.environ, PATH=path_variable)
    command = [sys.executable, "-m", "fabcml.pinaccess", str(CLEAR), "--workdir", str(tmp_path / "work")]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def test_missing_openroad_cannot_run(tmp_path):
    print("missing openroad: PATH holds only an empty folder")
    completed = run_check(tmp_path, str(tmp_path))
    print(f"  exit {completed.returncode}: {completed.stdout.strip()}")
    assert completed.returncode == 2
    assert "could not run: openroad is not on PATH" in completed.stdout


def test_log_parser():
    # Read a finished run and a run stopped by DRT-0073
    print("parser: finished log")
    report = pinaccess.parse_log(FINISHED, 84)
    assert report.problems == [] and report.missing == []
    assert report.counts["unique instances"] == 12

    print("parser: log stopped by DRT-0073")
    report = pinaccess.parse_log(SEALED_LOG, 84)
    assert report.problems == []
    assert report.missing == [("mcml_buf_1_N_0", "SLEEP", "mcml_buf_1")]

    # Refuse logs without a finished pin access
    print("parser: log without pin access lines")
    report = pinaccess.parse_log(LOG_HEAD + "Error: script.tcl, 20 invalid command name \"pin_access\"\n", 84)
    print(f"  {'; '.join(report.problems)}")
    assert report.missing == []
    assert any("pin access did not run" in problem for problem in report.problems)
    assert any("invalid command name" in problem for problem in report.problems)

    print("parser: log that starts pin access but has no counts")
    report = pinaccess.parse_log(LOG_HEAD + "[INFO DRT-0165] Start pin access.\n", 84)
    print(f"  {'; '.join(report.problems)}")
    assert any("did not finish" in problem for problem in report.problems)

    print("parser: log that scanned fewer instances than the block holds")
    report = pinaccess.parse_log(FINISHED, 85)
    assert any("scanned 84 instances" in problem for problem in report.problems)


def test_log_without_pin_access_cannot_run(tmp_path):
    # Shadow openroad with a script that prints a log without pin access
    print("stand-in openroad: exits 0 after the LEF lines only")
    (tmp_path / "bin").mkdir()
    stand_in = tmp_path / "bin" / "openroad"
    stand_in.write_text("#!/bin/sh\ncat <<'LOG'\n" + LOG_HEAD + "LOG\n")
    stand_in.chmod(0o755)
    completed = run_check(tmp_path, f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    print(f"  exit {completed.returncode}: {completed.stdout.strip()}")
    assert completed.returncode == 2
    assert "pin access did not run" in completed.stdout
