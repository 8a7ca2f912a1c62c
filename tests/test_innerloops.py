# ----------------------------------------------------------------------------
# test_innerloops.py    Inner loop breaks and gain reading
# ----------------------------------------------------------------------------

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


innerloops = load_module("innerloops", ROOT / "scripts" / "innerloops.py")
cases = load_module("make_cases", ROOT / "tests" / "cases" / "make_cases.py")

NETLIST = """\
* ----------------------------------------------------------------------------
* sample.sp    Two-device sample
* ----------------------------------------------------------------------------

.subckt sample VIN VSS A B

xma   D1   A    VSS  VSS  sg13_hv_nmos w=2u  l=1u  ; mirror input
xmb   D2   A    VSS  VSS  sg13_hv_nmos w=4u  l=1u
xmc   B    D2   VIN  VIN  sg13_hv_pmos w=8u  l=1u
xr1   D1   VIN  VSS rhigh w=0.5u l=10u

.ends sample
"""


def device_line(text, device):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == device)


# ============================================================================
# Break insertion
# ============================================================================

def test_break_cuts_the_gate_only():
    text, subckt, net, new_net = innerloops.insert_break(NETLIST, "xmb", "g")
    assert (subckt, net, new_net) == ("sample", "a", "brk_xmb_g")
    assert device_line(text, "xmb").split()[:5] == ["xmb", "D2", "brk_xmb_g", "VSS", "VSS"]
    assert device_line(text, "xma").split()[:5] == ["xma", "D1", "A", "VSS", "VSS"]
    assert device_line(text, "vbrk_xmb").split() == ["vbrk_xmb", "brk_xmb_g", "A", "dc", "0", "ac", "0"]
    assert device_line(text, "ibrk_xmb").split() == ["ibrk_xmb", "0", "A", "dc", "0", "ac", "0"]

    # the sources stay inside the subcircuit
    lines = text.splitlines()
    ends = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    assert lines.index(device_line(text, "ibrk_xmb")) < ends
    assert len(lines) == len(NETLIST.splitlines()) + 3


def test_break_keeps_the_comment_and_case():
    text, _, _, _ = innerloops.insert_break(NETLIST, "XMA", "G")
    line = device_line(text, "xma")
    assert line.split()[2] == "brk_xma_g"
    assert line.endswith("; mirror input")


@pytest.mark.parametrize("terminal, position", [("d", 1), ("g", 2), ("s", 3), ("b", 4)])
def test_break_cuts_each_terminal(terminal, position):
    text, _, net, new_net = innerloops.insert_break(NETLIST, "xmc", terminal)
    original = device_line(NETLIST, "xmc").split()
    rewritten = device_line(text, "xmc").split()
    assert net == original[position].lower()
    assert rewritten[position] == new_net
    assert [word for k, word in enumerate(rewritten) if k != position] == \
        [word for k, word in enumerate(original) if k != position]


@pytest.mark.parametrize("device, terminal, message", [
    ("xmz", "g", "not found"),
    ("xmb", "gate", "no terminal"),
    ("xmb", "x", "no terminal"),
    ("xr1", "g", "not known"),
])
def test_break_refuses_a_missing_device_or_terminal(device, terminal, message):
    with pytest.raises(innerloops.NetlistError, match=message):
        innerloops.insert_break(NETLIST, device, terminal)


def test_break_refuses_a_device_twice_or_outside_a_subcircuit():
    with pytest.raises(innerloops.NetlistError, match="2 times"):
        innerloops.insert_break(NETLIST + "\n" + NETLIST, "xmb", "g")
    with pytest.raises(innerloops.NetlistError, match="outside"):
        innerloops.insert_break("xmb D2 A VSS VSS sg13_hv_nmos w=4u l=1u\n", "xmb", "g")
    with pytest.raises(innerloops.NetlistError, match="3 nets"):
        innerloops.insert_break(".subckt s A B\nxmb D2 A VSS sg13_hv_nmos w=4u\n.ends\n", "xmb", "g")


def test_every_listed_loop_breaks_in_the_netlists(tmp_path):
    cuts = {loop[0]: innerloops.prepare(loop, tmp_path / loop[0]) for loop in innerloops.LOOPS}
    assert cuts["adaptive_tail"].driving == "xcore.xota.sag"
    assert cuts["tail_direct"].driving == "isns"
    assert cuts["adaptive_tail"].driven == "xcore.xota.brk_xmsa_g"
    assert cuts["adaptive_tail"].vsource == "v.xcore.xota.vbrk_xmsa"
    assert cuts["low_catcher_mg"].driving == "xcore.mgd"
    assert cuts["limit_a"].driving == "xcore.ga"
    assert cuts["n2_clamp"].driving == "xcore.xota.cld"

    # only the named file changes, by the device line and two sources
    folder = tmp_path / "adaptive_tail"
    for path in (ROOT / "spice").glob("*.sp"):
        if path.name != "schald_ota.sp":
            assert (folder / path.name).read_text() == path.read_text()
    assert len((folder / "schald_ota.sp").read_text().splitlines()) == \
        len((ROOT / "spice" / "schald_ota.sp").read_text().splitlines()) + 3


def test_a_renamed_device_stops_the_preparation(tmp_path):
    with pytest.raises(innerloops.NetlistError, match="xmsa_old not found"):
        innerloops.prepare(("renamed", "schald_ota.sp", "xmsa_old", "g"), tmp_path / "renamed")
    with pytest.raises(innerloops.NetlistError, match="not found"):
        innerloops.prepare(("no_file", "schald_absent.sp", "xmsa", "g"), tmp_path / "no_file")


# ============================================================================
# Gain reading on analytic loops
# ============================================================================

def sweep():
    return np.logspace(0, 8, 8 * innerloops.POINTS_PER_DECADE + 1)


def written_loop(folder, gain, tag="1m", frequency=None):
    frequency = sweep() if frequency is None else frequency
    responses = cases.injection_responses(gain, frequency, reverse=True)
    cases.write_loop(folder, tag, cases.loop_rows(responses, frequency))

    dc = np.array([innerloops.DC_HZ, 10 * innerloops.DC_HZ])
    responses = cases.injection_responses(gain, dc, reverse=True)
    cases.write_loop(folder, "dc", cases.loop_rows(responses, dc))
    (folder / "loop_dc.txt").rename(folder / f"dc_{tag}.txt")
    return folder / f"loop_{tag}.txt"


OP_ON = "op back_us 0 vout_v 1.1999 rdy_v 1.8 vin_v 1.8 bias_na 50.1\n"
LOG_ON = OP_ON + "ac written\ndc written\n"


def analyzed(tmp_path, gain):
    written_loop(tmp_path, gain)
    return innerloops.analyze_point(tmp_path, "sample", "1m", LOG_ON)


def test_two_pole_loop(tmp_path):
    second = cases.second_pole_for(52.0)
    gain = cases.two_pole(second)
    point = analyzed(tmp_path, gain)
    assert point.status == "measured"

    # a factor of 2 moves the crossing by 17 % and the dc gain by 6 dB
    assert point.dc_gain.real == pytest.approx(1000.0, rel=1e-3)
    assert point.peak_db == pytest.approx(60.0, abs=0.01)
    (crossing, rising), = point.crossings
    exact_hz, exact_margin = cases.exact_crossings(gain)[0]
    assert not rising
    assert crossing.frequency_hz == pytest.approx(exact_hz, rel=0.01)
    assert crossing.margin_deg == pytest.approx(52.0, abs=1.0)
    cells = innerloops.describe(point)
    assert cells[3:7] == ["+1e+03", "60.0", "-0", "negative"]
    assert cells[-1] == (f"falling {innerloops.engineering(crossing.frequency_hz, 'Hz')} "
                         f"PM {crossing.margin_deg:.1f}")


def test_positive_loop_below_unity(tmp_path):
    point = analyzed(tmp_path, lambda f: -0.5 * cases.pole(f, 1e4))
    assert point.status == "measured"
    assert point.dc_gain.real == pytest.approx(-0.5, rel=1e-3)
    assert point.peak_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert point.crossings == []
    assert not point.always_above
    cells = innerloops.describe(point)
    assert cells[3:7] == ["-0.5", "-6.0", "180", "positive"]
    assert cells[-1] == "below 0 dB at every frequency"


def test_positive_loop_above_unity(tmp_path):
    point = analyzed(tmp_path, lambda f: -3.0 * cases.pole(f, 1e4))
    assert point.dc_gain.real == pytest.approx(-3.0, rel=1e-3)
    (crossing, rising), = point.crossings
    assert crossing.frequency_hz == pytest.approx(1e4 * math.sqrt(8.0), rel=0.01)
    assert crossing.margin_deg <= 0.0
    assert not rising


def test_peaked_loop_rises_through_unity(tmp_path):
    # a band-pass inner loop, as the main loop holds the tail's input at dc
    gain = lambda f: 10.0 * (cases.s_of(f) / (2 * np.pi * 1e3)) * cases.pole(f, 1e3) * cases.pole(f, 1e6)
    point = analyzed(tmp_path, gain)
    assert [rising for _, rising in point.crossings] == [True, False]
    exact = cases.exact_crossings(gain)
    for (crossing, _), (exact_hz, _) in zip(point.crossings, exact):
        assert crossing.frequency_hz == pytest.approx(exact_hz, rel=0.01)
    assert point.peak_db == pytest.approx(20.0, abs=0.1)


# ============================================================================
# Refused input
# ============================================================================

def test_garbled_loop_file_fails(tmp_path):
    path = written_loop(tmp_path, cases.two_pole(1e5))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    point = innerloops.analyze_point(tmp_path, "sample", "1m", LOG_ON)
    assert point.status == "failed"
    assert "cannot parse" in point.reason
    assert innerloops.describe(point)[-1].startswith("simulation failed")


def test_short_sweep_fails(tmp_path):
    written_loop(tmp_path, cases.two_pole(1e5), frequency=np.logspace(0, 8, 8 * 10 + 1))
    point = innerloops.analyze_point(tmp_path, "sample", "1m", LOG_ON)
    assert point.status == "failed"
    assert "20 a decade" in point.reason


def test_dc_point_at_the_wrong_frequency_fails(tmp_path):
    written_loop(tmp_path, cases.two_pole(1e5))
    path = tmp_path / "dc_1m.txt"
    path.write_text(path.read_text().replace(" 1.00000000e-06 ", " 1.00000000e-07 ", 1))
    point = innerloops.analyze_point(tmp_path, "sample", "1m", LOG_ON)
    assert point.status == "failed"
    assert "expected 1e-06" in point.reason


def test_positive_dc_below_the_sweep(tmp_path):
    # a loop above unity at dc only, whose crossing lies below 1 Hz
    point = analyzed(tmp_path, lambda f: -4.0 * cases.pole(f, 0.1))
    assert point.dc_gain.real == pytest.approx(-4.0, rel=1e-3)
    assert point.below_sweep
    assert "between dc and 1 Hz" in innerloops.describe(point)[-1]


@pytest.mark.parametrize("log, status, reason", [
    ("", "failed", "no op line"),
    (OP_ON, "failed", "no ac result"),
    (OP_ON + "ac written\n", "failed", "no dc result"),
    (OP_ON + "ac written\ndc operating point differs\n", "failed", "dc op differs"),
    ("power-up failed at every attempt\n", "failed", "power-up"),
    ("op back_us 0 vout_v 1.1999 rdy_v 1.8 vin_v 1.8 bias_na 5.0\nregulator off at every attempt\n",
     "off", "off"),
    ("op back_us 0 vout_v 1.40 rdy_v 1.8 vin_v 1.8 bias_na 50.1\nac written\ndc written\n", "off", "off"),
    ("op back_us 0 vout_v 1.1999 rdy_v 0.2 vin_v 1.8 bias_na 50.1\nac written\ndc written\n", "off", "off"),
    (OP_ON + "ac operating point differs\n", "failed", "ac op differs"),
])
def test_log_states(tmp_path, log, status, reason):
    written_loop(tmp_path, cases.two_pole(1e5))
    point = innerloops.analyze_point(tmp_path, "sample", "1m", log)
    assert point.status == status
    assert reason in point.reason
    if status == "off":
        assert innerloops.describe(point)[-1] == "regulator off, not measured"
        assert len(innerloops.describe(point)) == 4


def test_missing_loop_file_fails(tmp_path):
    point = innerloops.analyze_point(tmp_path, "sample", "1m", LOG_ON)
    assert point.status == "failed"
    assert "missing" in point.reason


def test_garbled_op_line_fails():
    with pytest.raises(innerloops.RunError, match="cannot parse"):
        innerloops.read_op("op back_us 0 vout_v 1.2x rdy_v 1.8 vin_v 1.8 bias_na 50\n")
