import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "ldo_loop.gds"


def test_core_meets_latchup_and_wide_metal_rules():
    assert GDS.is_file(), f"{GDS} is missing: run make layout first"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "check_rules.py"), str(GDS), "ldo_loop"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lu_b_violations"]) == 0
    assert float(figures["wide_space_violations"]) == 0
