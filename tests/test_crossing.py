# ----------------------------------------------------------------------------
# test_crossing.py    Hand-off load read from a gm8 over g2 staircase
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CROSSING = ROOT / "benches" / "crossing.ctl"


def run(tmp_path, loads, ratios, off=0, drop=()):
    """Run crossing.ctl on the given staircase; return (figure or None, output)."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    lines = ["*ng_script", ".control"]
    if "loads" not in drop:
        lines.append(f"let loads = vector({len(loads)})")
        lines += [f"let loads[{i}] = {value!r}" for i, value in enumerate(loads)]
    if "ratios" not in drop:
        lines.append(f"let ratios = vector({len(ratios)})")
        lines += [f"let ratios[{i}] = {value!r}" for i, value in enumerate(ratios)]
    if "off" not in drop:
        lines.append(f"let off = {off}")
    lines += [f"source {CROSSING}", ".endc", ""]
    deck = tmp_path / "crossing.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    output = result.stdout + result.stderr
    found = re.findall(r"^handoff_ua = (\S+)", output, re.M)
    return (float(found[0]) if found else None), output

# ============================================================================
# Known answers
# ============================================================================

def test_geometric_crossing(tmp_path):
    figure, _ = run(tmp_path, [1e-6, 2e-6, 4e-6, 8e-6], [0.25, 0.5, 2.0, 4.0])
    assert figure == pytest.approx(2 * math.sqrt(2), rel=1e-4)

def test_crossing_off_the_middle(tmp_path):
    # ratio 0.1 at 10 uA and 10 at 100 uA: one at 10 uA times 10 ** 0.5
    figure, _ = run(tmp_path, [1e-6, 1e-5, 1e-4], [0.01, 0.1, 10.0])
    assert figure == pytest.approx(10 * math.sqrt(10), rel=1e-4)

def test_first_crossing_wins(tmp_path):
    figure, _ = run(tmp_path, [1e-6, 2e-6, 4e-6, 8e-6, 16e-6], [0.5, 2.0, 0.5, 0.5, 2.0])
    assert figure == pytest.approx(math.sqrt(2), rel=1e-4)

def test_zero_ratio_below_the_crossing(tmp_path):
    figure, _ = run(tmp_path, [1e-6, 2e-6, 4e-6], [0.0, 0.0, 3.0])
    assert figure is not None and 2.0 < figure <= 4.0

# ============================================================================
# No figure
# ============================================================================

def test_above_one_at_the_first_step(tmp_path):
    figure, output = run(tmp_path, [1e-6, 2e-6], [1.5, 3.0])
    assert figure is None
    assert "above 1 at the first step" in output

def test_never_reaches_one(tmp_path):
    figure, output = run(tmp_path, [1e-6, 2e-6, 4e-6], [0.1, 0.2, 0.9])
    assert figure is None
    assert "below 1 at every step" in output

def test_regulator_off(tmp_path):
    figure, output = run(tmp_path, [1e-6, 2e-6, 4e-6], [0.25, 0.5, 2.0], off=1)
    assert figure is None
    assert "regulator off" in output

@pytest.mark.parametrize("missing", ["loads", "ratios", "off"])
def test_missing_vector(tmp_path, missing):
    figure, _ = run(tmp_path, [1e-6, 2e-6, 4e-6], [0.25, 0.5, 2.0], drop=(missing,))
    assert figure is None
