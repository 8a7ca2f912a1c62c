#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# handoff.py    Which device holds the pass gate across load
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt":        {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vin": 1.8},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 0,  "vin": 1.4},
}
LOADS = [0, 10e-6, 20e-6, 30e-6, 50e-6, 100e-6, 300e-6, 1e-3, 3e-3, 10e-3, 20e-3]

# node voltages and bias current read at each load
NODES = [
    ("vout", "v(vout)"),
    ("vin",  "v(vin)"),
    ("rdy",  "v(xdut.rdy)"),
    ("vg",   "v(xdut.vg)"),
    ("n1",   "v(xdut.xcore.n1)"),
    ("bias", "-1e9*i(vprobe)"),
]

# gate drivers in the buffer: column title, instance, device type
DRIVERS = [
    ("I(M8)", "xm8",  "pmos"),
    ("push",  "xmpu", "pmos"),
    ("sink",  "xmsk", "nmos"),
]


class ProbeError(RuntimeError):
    pass


def probes():
    drivers = [(title, f"@n.xdut.xcore.xbuf.{device}.nsg13_hv_{kind}[ids]")
               for title, device, kind in DRIVERS]
    return NODES + drivers


# ============================================================================
# Deck
# ============================================================================

def deck(corner, load, guess, powerup=False):
    settings = CORNERS[corner]
    cells = "\n".join(f".include {ROOT / 'spice' / name}.sp" for name in
                      ("schald_bias", "schald_core", "schald_pass", "schald_divider", "schald"))
    resistance = 1.2 / load if load else 1e12
    reads = []
    for name, expression in probes():
        # a probe that fails leaves no vector, so its line carries no number
        reads += ["unlet probe", f"let probe = {expression}", f"echo \"probe {name} $&probe\""]
    control = "\n".join(reads)
    # the power-up deck ramps VIN over 10 us and keeps the end of a 5 ms transient
    supply = "dc {vdd} pwl(0 0 10u {vdd})" if powerup else "dc {vdd}"
    analysis = "tran 1u 5m" if powerup else "op"
    return f"""* Schald hand-off point at {corner}, {load:.6g} A
.lib {KIT}/models/cornerMOShv.lib {settings['mos']}
.lib {KIT}/models/cornerRES.lib {settings['res']}
.lib {KIT}/models/cornerCAP.lib {settings['cap']}
.temp {settings['temp']}
.param vdd={settings['vin']} esr=0.05
{cells}
.include {ROOT / 'benches' / 'board.inc'}
xdut   vin vout vref en 0 schald
Vsup   vsup 0 {supply}
Rload  vout 0 {resistance:.6g}
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6
.options method=gear reltol=1e-4
{guess}
.control
set num_threads=1
{analysis}
wrnodev solution.txt
{control}
.endc
.end
"""


# ============================================================================
# Run and read
# ============================================================================

def run_point(corner, load, guess, folder, powerup=False):
    path = folder / "handoff.sp"
    path.write_text(deck(corner, load, guess, powerup))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    if powerup:
        return None
    point = {}
    for line in result.stdout.splitlines():
        match = re.match(r"probe (\S+)\s*(.*)$", line.strip())
        if match:
            try:
                point[match.group(1)] = float(match.group(2))
            except ValueError:
                point[match.group(1)] = None

    missing = [name for name, _ in probes() if point.get(name) is None]
    if missing:
        devices = {title: device for title, device, _ in DRIVERS}
        named = ", ".join(f"{name} ({devices[name]} in the buffer)" if name in devices else name
                          for name in missing)
        raise ProbeError(f"{corner}: no value for {named}; check the probe lists against "
                         f"spice/schald_buffer.sp. ngspice said:\n" + result.stderr[-1500:])
    return point


def run(corner, folder):
    """Loads in rising order, each op starting from the last one's solution.

    ngspice restarts Newton's method from its own guess at every op, which
    fails at most loads of this circuit, so the previous solution is handed on
    as .nodeset lines. The first guess is the end of a power-up transient at
    the first load.
    """
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    run_point(corner, LOADS[0], "", folder, powerup=True)
    guess = nodesets(folder / "solution.txt")
    points = []
    for load in LOADS:
        point = run_point(corner, load, guess, folder)
        points.append((load, point))
        solution = folder / "solution.txt"
        if regulating(point) and solution.is_file():
            guess = nodesets(solution)
    return points


def nodesets(solution):
    """The .ic lines that wrnodev writes, as .nodeset guesses."""
    return "\n".join(line.replace(".ic ", ".nodeset ", 1) for line in solution.read_text().splitlines()
                     if line.startswith(".ic "))


def regulating(point):
    return (abs(point["vout"] - 1.2) <= 0.06 and point["rdy"] > point["vin"] / 2
            and point["bias"] >= 10 and all(math.isfinite(value) for value in point.values()))


def holder(point):
    """A: second output alone, B: follower, C: follower at its floor."""
    if point["I(M8)"] < 5e-9:
        return "A"
    if point["n1"] < 0.15:
        return "C"
    return "B"


def main():
    missed = 0
    with tempfile.TemporaryDirectory() as scratch:
        for corner in CORNERS:
            print(f"{corner}, VIN {CORNERS[corner]['vin']} V")
            titles = "".join(f"  {title:>9}" for title, _, _ in DRIVERS)
            print(f"  {'load':>9}  {'VOUT V':>7}  {'VG V':>6}  {'N1 V':>6}{titles}  region")
            try:
                points = run(corner, Path(scratch))
            except (ProbeError, subprocess.TimeoutExpired) as error:
                print(f"handoff: {error}", file=sys.stderr)
                return 1
            for load, point in points:
                # ngspice replaces a failed op with a transient snapshot, so the state is judged by its values
                if not regulating(point):
                    print(f"  {load:9.3g}  regulator off or no operating point: VOUT {point['vout']:.4f} V, "
                          f"RDY {point['rdy']:.3f} V, bias {point['bias']:.1f} nA")
                    missed += 1
                    continue
                currents = "".join(f"  {point[title]:9.3g}" for title, _, _ in DRIVERS)
                print(f"  {load:9.3g}  {point['vout']:7.4f}  {point['vg']:6.3f}  {point['n1']:6.3f}"
                      f"{currents}  {holder(point)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
