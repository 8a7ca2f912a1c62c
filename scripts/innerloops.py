#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# innerloops.py    Inner loop gains, each at its own break
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from schald import loopgain  # noqa: E402

SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"
OUT = ROOT / "build" / "innerloops"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_SETUP = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT = NGSPICE_SETUP / "models"

# ============================================================================
# Loops, loads and corners
# ============================================================================

# name, subcircuit file, device, terminal cut from its net
LOOPS = [
    ("adaptive_tail",  "schald_ota.sp",    "xmsa",  "g"),
    ("tail_direct",    "schald_ota.sp",    "xmsf",  "g"),
    ("follower_bias",  "schald_buffer.sp", "xm9n",  "g"),
    ("drain_limit",    "schald_buffer.sp", "xm18",  "g"),
    ("high_cap",       "schald_buffer.sp", "xmhl",  "g"),
    ("low_catcher_mg", "schald_buffer.sp", "xmg",   "g"),
    ("low_catcher_p9", "schald_buffer.sp", "xmlst", "g"),
    ("release",        "schald_buffer.sp", "xmrel", "g"),
    ("limit_a",        "schald_limit.sp",  "xmua",  "g"),
    ("limit_b",        "schald_limit.sp",  "xmub",  "g"),
    ("n2_clamp",       "schald_ota.sp",    "xmdc",  "g"),
    ("n1_rz",          "schald_buffer.sp", "xmzn",  "g"),
    # main loop through the input pair's FB gate, for reference
    ("main_fb",        "schald_ota.sp",    "xm1",   "g"),
]

LOADS = {
    "0":    0.0,
    "3u":   3e-6,
    "10u":  10e-6,
    "100u": 100e-6,
    "1m":   1e-3,
    "10m":  10e-3,
    "20m":  20e-3,
}

# the corners of the project's copy of the locked limits, as signoff sim sets them
def read_corners(path=ROOT / "signoff" / "schald.limits.toml"):
    corners = {}
    for entry in tomllib.loads(path.read_text())["corner"]:
        passives = [entry[kind] for kind in ("res", "cap", "hbt") if kind in entry]
        if len(set(passives)) > 1:
            raise ValueError(f"corner {entry['name']}: passives differ, {passives}")
        title = f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C"
        title += "".join(f", {kind} {entry[kind]}" for kind in ("res", "cap", "hbt") if kind in entry)
        corners[entry["name"]] = {"mos": entry["process"], "passives": passives[0] if passives else "typ",
                                  "temp": entry["temp"], "vdd": entry["vdd"], "title": title}
    return corners


CORNERS = read_corners()

# terminal order of the kit's device subcircuits
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}

# regulator built from its blocks at top level, as in the loop bench
TOP = [
    "xbias  vin 0 en ibp ibn rdy schald_bias",
    "xcore  vin 0 vref fb vout vg ibp ibn rdy isns isns2 ibc schald_core",
    "xpass  vin vg vout isns isns2 ibc 0 schald_pass",
    "xdiv   vout fb 0 schald_divider",
]

POINTS_PER_DECADE = 40
START_HZ = 1.0
STOP_HZ = 100e6

# The dc loop gain is read at 1 uHz, where every capacitor of the circuit and
# the board is open against gmin and the resistors.
DC_HZ = 1e-6
PASS_CURRENT = "@n.xpass.xmp.nsg13_hv_pmos[ids]"
MAX_JOBS = 3

# Near VIN 1 V of the ramp the power-up can stop with timestep too small, and a
# break's extra nodes can be enough to cause it, so a stopped run is repeated
# with a shorter largest step.
POWERUP_END = "5m"
POWERUPS = [("1u", None), ("1u", "2u"), ("0.5u", "0.5u"), ("0.2u", "0.2u")]

# op retries: guesses from this many microseconds before the power-up's end
BACKS_US = [0, 10, 30, 60, 110, 160, 300, 600]

# regulator on
BIAS_MIN_NA = 10.0
VOUT_NOMINAL = 1.2
VOUT_WINDOW = 0.05

# below -80 dB a loop is open, and its phase is noise
NEGLIGIBLE = 1e-4


class NetlistError(Exception):
    pass


class RunError(Exception):
    pass


# ============================================================================
# Netlist reading
# ============================================================================

def tokens_of(line):
    return line.split(";", 1)[0].split()


def logical_lines(text):
    """Index ranges of the netlist's lines with '+' continuations joined."""
    lines = text.splitlines()
    groups = []
    for number, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return lines, groups


def joined(lines, group):
    return " ".join(lines[n].lstrip("+") for n in group)


def parse_subckts(text):
    """Subcircuits of one file, each with its ports and instance lines."""
    lines, groups = logical_lines(text)
    subckts = {}
    current = None
    for group in groups:
        words = tokens_of(joined(lines, group))
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subckts[current] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subckts[current]["instances"].append(words)
    return subckts


def instance_nets(words):
    """Nets and subcircuit name of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no nets")
    return [net.lower() for net in positional[:-1]], positional[-1].lower()


def break_names(device, terminal):
    base = f"{device}_{terminal}".lower()
    return f"brk_{base}", f"vbrk_{device}".lower(), f"ibrk_{device}".lower()


def insert_break(text, device, terminal):
    """Cut one terminal of one device and close it through Tian's two sources.

    The device's terminal moves to a new net, the 0 V source runs from that
    net to the original one and the 0 A source injects into the original one,
    so the driving side is the net as it was and the driven side is the cut
    terminal. Returns the new text, the subcircuit, the original net and the
    new net.
    """
    lines, groups = logical_lines(text)
    device = device.lower()
    terminal = terminal.lower()
    new_net, vname, iname = break_names(device, terminal)

    found = []
    subckt = None
    names = set()
    for group in groups:
        words = tokens_of(joined(lines, group))
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckt = words[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif not keyword.startswith("."):
            names.add(keyword)
            if keyword == device:
                found.append((group, words, subckt))

    if not found:
        raise NetlistError(f"device {device} not found")
    if len(found) > 1:
        raise NetlistError(f"device {device} appears {len(found)} times")
    group, words, subckt = found[0]
    if subckt is None:
        raise NetlistError(f"device {device} lies outside every .subckt")
    for name in (vname, iname):
        if name in names:
            raise NetlistError(f"break source {name} clashes with a device of {subckt}")

    model_index = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
    model = words[model_index].lower()
    if model not in TERMINALS:
        raise NetlistError(f"device {device} is a {model}, whose terminals are not known")
    order = TERMINALS[model]
    nets = words[1:model_index]
    if len(nets) != len(order):
        raise NetlistError(f"device {device} has {len(nets)} nets, expected {len(order)} for {model}")
    if terminal not in order:
        raise NetlistError(f"device {device} ({model}) has no terminal {terminal!r}, "
                           f"only {', '.join(order)}")
    position = order.index(terminal)
    net = nets[position]

    rewritten = list(words)
    rewritten[1 + position] = new_net
    comment = ""
    first = lines[group[0]]
    if ";" in first and len(group) == 1:
        comment = "  ;" + first.split(";", 1)[1]
    replacement = [
        " ".join(rewritten) + comment,
        f"* break at {device} {terminal}, 0 V and 0 A at DC",
        f"{vname} {new_net} {net} dc 0 ac 0",
        f"{iname} 0 {net} dc 0 ac 0",
    ]

    output = []
    for line_group in groups:
        if line_group is group:
            output += replacement
        else:
            output += [lines[n] for n in line_group]
    ending = "\n" if text.endswith("\n") else ""
    return "\n".join(output) + ending, subckt, net.lower(), new_net


# ============================================================================
# Hierarchy
# ============================================================================

def library(folder, names):
    subckts = {}
    for path in (Path(folder) / name for name in names):
        for name, body in parse_subckts(path.read_text()).items():
            if name in subckts:
                raise NetlistError(f".subckt {name} is defined twice")
            subckts[name] = body
    return subckts


def instance_paths(subckts, target):
    """Every instance path from the top deck down to subcircuit target."""
    paths = []

    def walk(instances, path, chain):
        for words in instances:
            nets, name = instance_nets(words)
            if name not in subckts:
                continue
            step = path + [(words[0].lower(), nets, name)]
            if name == target:
                paths.append(step)
            elif name not in chain:
                walk(subckts[name]["instances"], step, chain | {name})

    walk([line.split() for line in TOP], [], set())
    return paths


def hierarchical_net(subckts, path, net):
    """ngspice's flat name of net inside the last subcircuit of path."""
    net = net.lower()
    if net == "0":
        return "0"
    for depth in range(len(path) - 1, -1, -1):
        _, nets, name = path[depth]
        ports = subckts[name]["ports"]
        if net not in ports:
            prefix = ".".join(instance for instance, _, _ in path[:depth + 1])
            return f"{prefix}.{net}"
        net = nets[ports.index(net)]
        if net == "0":
            return "0"
    return net


# ============================================================================
# Deck
# ============================================================================

def header(corner):
    setting = CORNERS[corner]
    mos, passives = setting["mos"], setting["passives"]
    return "\n".join([
        f"* run at {setting['title']}",
        f".lib {KIT}/cornerMOSlv.lib mos_{mos}",
        f".lib {KIT}/cornerMOShv.lib mos_{mos}",
        f".lib {KIT}/cornerRES.lib res_{passives}",
        f".lib {KIT}/cornerCAP.lib cap_{passives}",
        f".lib {KIT}/cornerHBT.lib hbt_{passives}",
        f".lib {KIT}/cornerDIO.lib dio_{mos}",
        f".include {KIT}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']:.1f}",
    ])


def top_files(folder, names):
    """Netlists that no other netlist of the folder includes."""
    paths = [Path(folder) / name for name in names]
    included = set()
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".include":
                included.add(Path(words[1].strip("'\"")).name)
    return [path.name for path in paths if path.name not in included]


@dataclass
class Break:
    loop: str
    device: str
    terminal: str
    driving: str        # flat name of the net the terminal was cut from
    driven: str         # flat name of the new net on the terminal
    vsource: str
    isource: str
    netlists: list


def prepare(loop, folder):
    """Copy the netlists into folder and break the loop's device there."""
    name, file_name, device, terminal = loop
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sources = sorted(SPICE.glob("*.sp"))
    if not sources:
        raise NetlistError(f"no netlists in {SPICE}")
    for path in sources:
        shutil.copy(path, folder / path.name)
    shutil.copy(NGSPICE_SETUP / ".spiceinit", folder / ".spiceinit")

    target = folder / file_name
    if not target.is_file():
        raise NetlistError(f"{name}: netlist {file_name} not found in {SPICE}")
    try:
        text, subckt, net, new_net = insert_break(target.read_text(), device, terminal)
    except NetlistError as error:
        raise NetlistError(f"{name}: {file_name}: {error}") from None
    target.write_text(text)

    names = [path.name for path in sources]
    subckts = library(folder, names)
    paths = instance_paths(subckts, subckt)
    if len(paths) != 1:
        raise NetlistError(f"{name}: .subckt {subckt} is placed {len(paths)} times in the regulator, "
                           "expected once")
    path = paths[0]
    prefix = ".".join(instance for instance, _, _ in path)
    _, vname, iname = break_names(device, terminal)
    return Break(name, device.lower(), terminal.lower(),
                 hierarchical_net(subckts, path, net), f"{prefix}.{new_net}",
                 f"v.{prefix}.{vname}", f"i.{prefix}.{iname}", names)


def powerup(attempts):
    """Power-up transients, each tried only while the last one stopped early."""
    lines = ["set powered = 0"]
    for step, maximum in attempts:
        limit = f" 0 {maximum}" if maximum else ""
        lines += [
            "if $powered eq 0",
            f"  tran {step} {POWERUP_END}{limit}",
            "  let powerup_end = time[length(time) - 1]",
            f"  if powerup_end ge {POWERUP_END}*0.999",
            "    set powered = 1",
            "  else",
            f'    echo "power-up with tran {step} {POWERUP_END}{limit} stopped at $&powerup_end s"',
            "    destroy all",
            "  end",
            "end",
        ]
    return "\n".join(lines)


def injections(cut, sweep, first_plot, file_name, label):
    """Runs V and I of Tian's method, written once the op is checked."""
    lines = []
    for name, vsource, isource in (("v", 1, 0), ("i", 0, 1)):
        lines += [
            f"  alter @{cut.vsource}[acmag]={vsource}",
            f"  alter @{cut.isource}[acmag]={isource}",
            f"  ac {sweep}",
            f"  let ipass = {PASS_CURRENT}",
            f'  set ipass_{name} = "$&ipass"',
        ]
    lines += [
        "  let drift = abs(($ipass_v) - ($ipass_op)) + abs(($ipass_i) - ($ipass_op))",
        "  if drift le 0.01*abs($ipass_op) + 1n",
        f"    wrdata {file_name} {first_plot}.v({cut.driving}) {first_plot}.i({cut.vsource}) "
        f"v({cut.driving}) i({cut.vsource})",
        f'    echo "{label} written"',
        "  else",
        f'    echo "{label} operating point differs from the op (pass current $ipass_op, '
        '$ipass_v, $ipass_i A)"',
        "  end",
    ]
    return "\n".join(lines)


def deck(corner, cut, load_tag, folder):
    load = LOADS[load_tag]
    includes = "\n".join(f".include {name}" for name in top_files(folder, cut.netlists))
    backs = " ".join(str(value) for value in BACKS_US)
    low = VOUT_NOMINAL * (1 - VOUT_WINDOW)
    high = VOUT_NOMINAL * (1 + VOUT_WINDOW)
    return f"""* Schald inner loop {cut.loop} at {corner}, load {load:.6g} A
{header(corner)}

* ============================================================================
* Regulator built from its blocks, broken at {cut.device} {cut.terminal}
* ============================================================================

{includes}
.param esr=0.05 iload={load:.6g}
.include {BENCHES / 'board.inc'}

{chr(10).join(TOP)}

Vsup   vsup 0    dc {{vdd}} pwl(0 0 10u {{vdd}})
Bload  vout 0    i=v(vout)*{{iload}}/1.2

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0   dc 0.6

.options method=gear reltol=1e-4

* ============================================================================
* Starting guesses
* ============================================================================

.include {BENCHES / 'guess.inc'}
.param gbreak=0
.if (guess == 1)
.nodeset v({cut.driven})={{gbreak}}
.endif

.control
set num_threads = 1

* ============================================================================
* Power-up at the load
* ============================================================================

{powerup(POWERUPS)}
if $powered eq 0
  echo "power-up failed at every attempt"
  quit
end
set tranplot = $curplot
source {BENCHES / 'guess.ctl'}
setplot $tranplot
set guessvectors = ( )
foreach node $guessnodes
  set guessvectors = ( $guessvectors v($node) )
end
linearize $guessvectors v({cut.driving})
set stepplot = $curplot
setplot const
let grid = {{$stepplot}}.time[1] - {{$stepplot}}.time[0]
let last_row = length({{$stepplot}}.time) - 1
let k = 0
foreach node $guessnodes
  let s$&k = {{$stepplot}}.v($node)
  let k = k + 1
end
let cut_column = {{$stepplot}}.v({cut.driving})
destroy all

* ============================================================================
* Operating point
* ============================================================================

* Newton's method can fail from some instants of the power-up's end, so the
* op is tried again from earlier instants.
compose backs values {backs}
set found = 0
let attempt = 0
while attempt lt length(backs)
  if $found eq 0
    setplot const
    let at = max(last_row - floor(backs[attempt]*1u/grid + 0.5), 0)
    let k = 0
    foreach node $guessnodes
      let column = s$&k
      let value = column[at]
      alterparam g$&k = $&value
      let k = k + 1
    end
    let value = cut_column[at]
    alterparam gbreak = $&value
    alterparam guess = 1
    reset
    op
    let vout_op = v(vout)
    let rdy_op = v(rdy)
    let vin_op = v(vin)
    let bias_op = -1e9*i(vprobe)
    let back = backs[attempt]
    echo "op back_us $&back vout_v $&vout_op rdy_v $&rdy_op vin_v $&vin_op bias_na $&bias_op"
    if (vout_op ge {low:.6g}) and (vout_op le {high:.6g}) and (rdy_op gt vin_op/2) and (bias_op ge {BIAS_MIN_NA:g})
      set found = 1
    else
      destroy all
    end
  end
  let attempt = attempt + 1
end

* ============================================================================
* Tian's two injections at the break
* ============================================================================

* Each ac solves its own op. One that lands elsewhere than the checked op
* would give the loop of another state, so the pass current must agree.

if $found eq 1
  let ipass = {PASS_CURRENT}
  set ipass_op = "$&ipass"
  set wr_singlescale
  set wr_vecnames
{injections(cut, f"dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}", "ac1", f"loop_{load_tag}.txt", "ac")}
{injections(cut, f"dec 1 {DC_HZ:g} {DC_HZ * 10:g}", "ac3", f"dc_{load_tag}.txt", "dc")}
else
  echo "regulator off at every attempt"
end
.endc

.end
"""


# ============================================================================
# Running and reading
# ============================================================================

OP_LINE = re.compile(r"^op back_us (\S+) vout_v (\S+) rdy_v (\S+) vin_v (\S+) bias_na (\S+)\s*$")


@dataclass
class Point:
    loop: str
    load_tag: str
    status: str = "failed"
    reason: str = ""
    op: dict = field(default_factory=dict)
    dc_gain: complex = 0j
    peak_db: float = math.nan
    peak_hz: float = math.nan
    peak_gain: complex = 0j
    crossings: list = field(default_factory=list)
    always_above: bool = False
    below_sweep: bool = False


def read_op(log):
    """The last op line of the log, as floats."""
    last = None
    for line in log.splitlines():
        match = OP_LINE.match(line.strip())
        if match:
            try:
                values = [float(value) for value in match.groups()]
            except ValueError:
                raise RunError(f"cannot parse op line {line.strip()!r}") from None
            last = dict(zip(("back_us", "vout_v", "rdy_v", "vin_v", "bias_na"), values))
    return last


def regulator_on(op):
    return (abs(op["vout_v"] - VOUT_NOMINAL) <= VOUT_WINDOW * VOUT_NOMINAL
            and op["rdy_v"] > op["vin_v"] / 2
            and op["bias_na"] >= BIAS_MIN_NA)


def check_sweep(path, frequency):
    if abs(frequency[0] / START_HZ - 1) > 1e-6 or abs(frequency[-1] / STOP_HZ - 1) > 1e-6:
        raise loopgain.LoopDataError(
            f"{path}: sweep runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
            f"expected {START_HZ:g} to {STOP_HZ:g}")
    decades = math.log10(STOP_HZ / START_HZ)
    if len(frequency) < 20 * decades + 1:
        raise loopgain.LoopDataError(
            f"{path}: {len(frequency)} points, fewer than 20 a decade")


def measure(frequency, gain, dc_gain):
    """Peak and unity crossings of a return ratio T(f), with its dc value."""
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    crossings, _ = loopgain.unity_crossings(frequency, gain)
    rising = []
    for crossing in crossings:
        k = int(np.searchsorted(frequency, crossing.frequency_hz)) - 1
        rising.append(bool(magnitude[max(k, 0)] < 1.0))
    return {
        "dc_gain": complex(dc_gain),
        "peak_db": float(20 * np.log10(magnitude[peak])),
        "peak_hz": float(frequency[peak]),
        "peak_gain": complex(gain[peak]),
        "crossings": list(zip(crossings, rising)),
        "always_above": bool(not crossings and magnitude[0] >= 1.0),
        "below_sweep": bool((abs(dc_gain) >= 1.0) != (magnitude[0] >= 1.0)),
    }


def read_gain(path, check):
    frequency, vv, iv, vi, ii = loopgain.read_loop(path)
    check(path, frequency)
    try:
        return frequency, loopgain.loop_gain(vv, iv, vi, ii)
    except loopgain.LoopDataError as error:
        raise loopgain.LoopDataError(f"{path}: {error}") from None


def check_dc(path, frequency):
    if abs(frequency[0] / DC_HZ - 1) > 1e-6:
        raise loopgain.LoopDataError(
            f"{path}: first point at {frequency[0]:.6g} Hz, expected {DC_HZ:g}")


def analyze_point(folder, loop, load_tag, log):
    point = Point(loop, load_tag)
    written = [label for label in ("ac", "dc") if f"{label} written" in log]
    if written and "regulator off" in log:
        raise RunError("log holds both an ac result and an off state")
    op = read_op(log)
    if "power-up failed at every attempt" in log:
        point.reason = "power-up stopped early at every attempt"
        return point
    if op is None:
        point.reason = "no op line in the log"
        return point
    point.op = op
    if "regulator off at every attempt" in log or not regulator_on(op):
        point.status = "off"
        point.reason = "regulator off at the op"
        return point
    for label in ("ac", "dc"):
        if f"{label} operating point differs" in log:
            point.reason = f"{label} op differs from the checked op"
            return point
        if label not in written:
            point.reason = f"no {label} result in the log"
            return point

    try:
        frequency, gain = read_gain(folder / f"loop_{load_tag}.txt", check_sweep)
        _, dc_gain = read_gain(folder / f"dc_{load_tag}.txt", check_dc)
    except loopgain.LoopDataError as error:
        point.reason = str(error)
        return point

    figures = measure(frequency, gain, dc_gain[0])
    point.status = "measured"
    for name, value in figures.items():
        setattr(point, name, value)
    return point


def simulate(corner, cut, load_tag, folder):
    deck_path = folder / f"deck_{load_tag}.cir"
    log_path = folder / f"deck_{load_tag}.log"
    for name in (f"loop_{load_tag}.txt", f"dc_{load_tag}.txt"):
        (folder / name).unlink(missing_ok=True)
    deck_path.write_text(deck(corner, cut, load_tag, folder))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"),
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        point = Point(cut.loop, load_tag, reason=f"ngspice exit {result.returncode}")
        point.op = read_op(text) or {}
        return point
    try:
        return analyze_point(folder, cut.loop, load_tag, text)
    except RunError as error:
        return Point(cut.loop, load_tag, reason=str(error))


# ============================================================================
# Table
# ============================================================================

CONVENTION = (
    "T is Tian's return ratio at the break, minus the gain around the loop. T(dc)\n"
    "is read at 1 uHz and given with a + sign where its phase lies within 90 deg of\n"
    "0. Feedback is negative within 45 deg of 0 and positive within 45 deg of 180,\n"
    "unclear between, and negligible below -80 dB. The peak and the 0 dB crossings\n"
    "come from the sweep from 1 Hz to 100 MHz. PM is 180 deg plus the phase of T at\n"
    "a crossing, unwrapped from 1 Hz as for the main loop at FB, and is held at 0 or\n"
    "below where T at 1 Hz is positive feedback. Rising marks a crossing where |T|\n"
    "climbs through 0 dB.")


def engineering(value, unit):
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    prefixes = [(1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")]
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def load_text(tag):
    return "0" if LOADS[tag] == 0 else engineering(LOADS[tag], "A")


def feedback(value):
    """Sign of the feedback that a value of T stands for."""
    if abs(value) < NEGLIGIBLE:
        return "negligible"
    phase = abs(math.degrees(math.atan2(value.imag, value.real)))
    if phase <= 45:
        return "negative"
    if phase >= 135:
        return "positive"
    return "unclear"


def gain_cells(value):
    magnitude = abs(value)
    phase = math.degrees(math.atan2(value.imag, value.real))
    signed = magnitude if abs(phase) <= 90 else -magnitude
    return [f"{signed:+.3g}", f"{20 * math.log10(max(magnitude, 1e-300)):.1f}", f"{phase:.0f}",
            feedback(value)]


def describe(point):
    """Operating point cells, then either the loop's cells or one message."""
    op = point.op
    operating = [f"{op['vout_v']:.4f}", f"{op['rdy_v']:.3f}", f"{op['bias_na']:.1f}"] if op \
        else ["-", "-", "-"]
    if point.status == "off":
        return operating + ["regulator off, not measured"]
    if point.status != "measured":
        return operating + [f"simulation failed: {point.reason}"]

    if point.crossings:
        crossings = "; ".join(
            f"{'rising' if rising else 'falling'} {engineering(crossing.frequency_hz, 'Hz')} "
            f"PM {crossing.margin_deg:.1f}" for crossing, rising in point.crossings)
    elif point.always_above:
        crossings = "above 0 dB at every frequency"
    else:
        crossings = "below 0 dB at every frequency"
    if point.below_sweep:
        crossings += "; a crossing lies between dc and 1 Hz"
    peak = gain_cells(point.peak_gain)
    return (operating + gain_cells(point.dc_gain)
            + [peak[1], engineering(point.peak_hz, "Hz"), peak[2], peak[3], crossings])


HEADINGS = ["Loop", "Load", "VOUT V", "RDY V", "Bias nA", "T(dc)", "dB", "deg", "feedback",
            "peak dB", "at", "deg", "feedback", "0 dB crossings, PM in deg"]


def table(corner, points, commit):
    rows = [[point.loop, load_text(point.load_tag)] + describe(point) for point in points]
    widths = [len(heading) for heading in HEADINGS]
    for row in rows:
        cells = row if len(row) == len(HEADINGS) else row[:5]
        for k, cell in enumerate(cells):
            widths[k] = max(widths[k], len(cell))

    def line(cells):
        padded = [cell.ljust(widths[k]) if k in (0, 1, 8, 12) else cell.rjust(widths[k])
                  for k, cell in enumerate(cells[:-1])]
        return "  ".join(padded + [cells[-1]]).rstrip()

    lines = [f"Inner loops at {corner} ({CORNERS[corner]['title']}), schematic, commit {commit}",
             "", CONVENTION, "", line(HEADINGS), line(["-" * width for width in widths])]
    lines += [line(row) for row in rows]
    return "\n".join(lines) + "\n"


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "spice"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with local changes in spice/" if dirty else "")


# ============================================================================
# Command line
# ============================================================================

def select(names, known, what):
    if not names:
        return list(known)
    chosen = [name.strip() for name in names.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in known]
    if unknown or not chosen:
        raise SystemExit(f"innerloops: unknown {what} {', '.join(unknown) or names!r}; "
                         f"known: {', '.join(known)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Inner loop gains of Schald at their own breaks")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--loads", default="", help=f"commas between: {', '.join(LOADS)}")
    parser.add_argument("--loops", default="", help="commas between loop names")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        print("innerloops: ngspice not found", file=sys.stderr)
        return 1
    if not (NGSPICE_SETUP / ".spiceinit").is_file() or not KIT.is_dir():
        print(f"innerloops: kit models not found at {KIT}", file=sys.stderr)
        return 1
    by_name = {loop[0]: loop for loop in LOOPS}
    loops = [by_name[name] for name in select(arguments.loops, by_name, "loop")]
    loads = select(arguments.loads, LOADS, "load")
    jobs = max(1, min(arguments.jobs, MAX_JOBS))

    corner_folder = OUT / arguments.corner
    corner_folder.mkdir(parents=True, exist_ok=True)
    commit = commit_name()

    # every break is made before any simulation, so a renamed device stops the run
    cuts = {}
    try:
        for loop in loops:
            cuts[loop[0]] = prepare(loop, corner_folder / loop[0])
    except NetlistError as error:
        print(f"innerloops: {error}", file=sys.stderr)
        return 1
    for cut in cuts.values():
        print(f"innerloops: {cut.loop}: {cut.device} {cut.terminal} cut from {cut.driving}, "
              f"new net {cut.driven}")

    tasks = [(name, tag) for name in cuts for tag in loads]

    def work(task):
        name, tag = task
        point = simulate(arguments.corner, cuts[name], tag, corner_folder / name)
        cells = describe(point)
        if len(cells) > 4:
            result = (f"T(dc) {cells[3]} ({cells[4]} dB, {cells[5]} deg, {cells[6]}), "
                      f"peak {cells[7]} dB at {cells[8]} ({cells[9]} deg, {cells[10]}), {cells[11]}")
        else:
            result = cells[3]
        print(f"innerloops: {name} at {load_text(tag)}: vout {cells[0]} V, rdy {cells[1]} V, "
              f"bias {cells[2]} nA: {result}", flush=True)
        return point

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(work, tasks))

    text = table(arguments.corner, points, commit)
    (corner_folder / "table.txt").write_text(text)
    print()
    print(text, end="")

    missing = [point for point in points if point.status != "measured"]
    if missing:
        print(f"innerloops: {len(missing)} of {len(points)} points not measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
