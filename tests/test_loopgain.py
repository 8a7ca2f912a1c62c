# ----------------------------------------------------------------------------
# test_loopgain.py    Loop gain reader and phase margin checks
# ----------------------------------------------------------------------------

import filecmp
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from schald import loopgain  # noqa: E402

PM_TOLERANCE_DEG = 1.0
UGF_TOLERANCE = 0.02


def run(folder, capsys):
    code = loopgain.main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return code, figures, captured


def expected(name):
    values = {}
    for line in (CASES / name / "expected.txt").read_text().splitlines()[1:]:
        key, value = line.split()
        values[key] = float(value)
    return values


def assert_matches(figures, reference):
    assert figures["pm_min_deg"] == pytest.approx(reference["pm_min_deg"], abs=PM_TOLERANCE_DEG)
    assert figures["ugf_worst_hz"] == pytest.approx(reference["ugf_worst_hz"], rel=UGF_TOLERANCE)
    assert figures["load_worst_a"] == pytest.approx(reference["load_worst_a"], rel=1e-6)


# ============================================================================
# Margins of known loops
# ============================================================================

@pytest.mark.parametrize("name, margin", [
    ("two_pole_76", 76.0),
    ("two_pole_52", 52.0),
    ("two_pole_30", 30.0),
    ("bilateral_52", 52.0),
])
def test_two_pole_margin(name, margin, capsys):
    code, figures, captured = run(CASES / name, capsys)
    assert code == 0, captured.err
    assert expected(name)["pm_min_deg"] == pytest.approx(margin, abs=1e-3)
    assert_matches(figures, expected(name))


@pytest.mark.parametrize("name", ["two_pole_76", "two_pole_52", "two_pole_30"])
def test_tolerance_catches_gain_and_sign_errors(name):
    # the same data read with a doubled gain or a flipped current must fall outside
    frequency, vv, iv, vi, ii = loopgain.read_loop(CASES / name / "loop_0.txt")
    reference = expected(name)

    def worst(gain):
        crossings, _ = loopgain.unity_crossings(frequency, gain)
        return min(crossings, key=lambda crossing: crossing.margin_deg, default=None)

    good = worst(loopgain.loop_gain(vv, iv, vi, ii))
    assert good.margin_deg == pytest.approx(reference["pm_min_deg"], abs=PM_TOLERANCE_DEG)

    doubled = worst(2.0 * loopgain.loop_gain(vv, iv, vi, ii))
    assert abs(doubled.frequency_hz / reference["ugf_worst_hz"] - 1) > UGF_TOLERANCE

    flipped = worst(loopgain.loop_gain(vv, -iv, vi, -ii))
    assert (flipped is None
            or abs(flipped.margin_deg - reference["pm_min_deg"]) > PM_TOLERANCE_DEG
            or abs(flipped.frequency_hz / reference["ugf_worst_hz"] - 1) > UGF_TOLERANCE)

    assert worst(-loopgain.loop_gain(vv, iv, vi, ii)).margin_deg <= 0.0


def test_voltage_ratio_alone_is_not_enough():
    # the fb side loads the break, so -vv / (1 + vv) misses the loop gain
    frequency, vv, iv, vi, ii = loopgain.read_loop(CASES / "two_pole_52" / "loop_0.txt")
    crossings, _ = loopgain.unity_crossings(frequency, -vv / (1 + vv))
    assert abs(crossings[0].frequency_hz / expected("two_pole_52")["ugf_worst_hz"] - 1) > UGF_TOLERANCE


def test_reversed_sign(capsys):
    code, figures, captured = run(CASES / "reversed_sign", capsys)
    assert code == 0
    assert figures["pm_min_deg"] <= 0.0
    assert "reversed" in captured.err
    assert "reversed" in captured.out


# ============================================================================
# Worst load and worst crossing
# ============================================================================

@pytest.mark.parametrize("name, worst_load", [
    ("loads_worst_last", 2e-2),
    ("loads_worst_first", 1e-5),
])
def test_worst_load(name, worst_load, capsys):
    code, figures, captured = run(CASES / name, capsys)
    assert code == 0, captured.err
    assert figures["pm_min_deg"] == pytest.approx(30.0, abs=PM_TOLERANCE_DEG)
    assert figures["load_worst_a"] == pytest.approx(worst_load, rel=1e-6)
    assert_matches(figures, expected(name))

    lines = [line for line in captured.out.splitlines() if line.startswith("load ")]
    assert len(lines) == 3
    assert not any("=" in line for line in lines)


@pytest.mark.parametrize("name, worst_position", [
    ("crossings_worst_first", 0),
    ("crossings_worst_last", -1),
])
def test_worst_crossing(name, worst_position, capsys):
    results = loopgain.analyze(CASES / name)
    crossings = results[0].crossings
    assert len(crossings) == expected(name)["crossings"] >= 2
    margins = [crossing.margin_deg for crossing in crossings]
    assert margins[worst_position] == min(margins)
    assert margins[worst_position] < max(margins) - 20.0

    code, figures, captured = run(CASES / name, capsys)
    assert code == 0, captured.err
    assert_matches(figures, expected(name))


# ============================================================================
# Refused input
# ============================================================================

@pytest.mark.parametrize("name, message", [
    ("missing_loop", "missing"),
    ("missing_loads", "missing"),
    ("unlisted_loop", "no line"),
    ("garbled_line", "cannot parse"),
    ("wrong_columns", "columns"),
    ("not_finite", "not finite"),
    ("empty_loop", "empty"),
    ("never_crosses", "never crosses"),
])
def test_refused(name, message, capsys):
    code, figures, captured = run(CASES / name, capsys)
    assert code != 0
    assert message in captured.err
    assert figures == {}


def test_deck_reason_repeated_when_no_load_is_listed(tmp_path, capsys):
    (tmp_path / "run.log").write_text(
        "guess nets missing from the netlist: xcore.n1\n"
        "loop gain not measured: the netlist lacks the guess nets xcore.n1\n")
    code, figures, captured = run(tmp_path, capsys)
    assert code != 0
    assert "the netlist lacks the guess nets xcore.n1" in captured.err
    assert figures == {}


def test_missing_folder(tmp_path, capsys):
    code, _, captured = run(tmp_path / "absent", capsys)
    assert code != 0
    assert "missing" in captured.err


# ============================================================================
# Command line
# ============================================================================

def command(*args, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "schald.loopgain", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_reads_signoff_dir():
    result = command(signoff_dir=CASES / "loads_worst_last")
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines() if "=" in line]
    assert names == ["pm_min_deg", "load_worst_a", "ugf_worst_hz"]


def test_command_needs_a_folder():
    result = command()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_command_fails_on_bad_input():
    result = command(str(CASES / "garbled_line"))
    assert result.returncode != 0
    assert "cannot parse" in result.stderr


# ============================================================================
# Generated inputs
# ============================================================================

def test_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.make_all(tmp_path)

    for name in make_cases.CASES:
        fresh = sorted(path.name for path in (tmp_path / name).iterdir())
        committed = sorted(path.name for path in (CASES / name).iterdir())
        assert fresh == committed, name
        for file_name in fresh:
            assert filecmp.cmp(tmp_path / name / file_name, CASES / name / file_name,
                               shallow=False), f"{name}/{file_name} is stale"
            first_line = (CASES / name / file_name).read_text().splitlines()[0]
            assert first_line.startswith("# Generated by tests/cases/make_cases.py")


def test_formula_on_a_known_two_port():
    # direct check of T = (y12 + y21) / (y11 + y22) on one frequency point
    y11, y12, y21, y22 = 2e-6 + 1e-6j, -3e-7j, 4e-3 - 1e-3j, 1e-6 + 5e-7j
    total = y11 + y12 + y21 + y22
    vv = -(y11 + y21) / total
    iv = -((y11 + y12) * vv + y11)
    vi = 1.0 / total
    ii = -(y11 + y12) / total
    gain = loopgain.loop_gain(np.array([vv]), np.array([iv]), np.array([vi]), np.array([ii]))
    assert gain[0] == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-12)
