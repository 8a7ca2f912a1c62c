#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py    VOUT mismatch spread of each matched group
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from schald.revision import describe  # noqa: E402
SPICE = ROOT / "spice"
OUT = ROOT / "build" / "mismatch"
CONFIG = ROOT / "signoff" / "schald.toml"
BENCH = "mismatch"
FIGURES = ["vout_0ma_v", "vout_1ma_v", "vout_20ma_v"]
LOADS = ["0 mA", "1 mA", "20 mA"]
TARGET_3SIGMA_MV = 12.0

# kit models with an mm_ok switch, and those that draw no mismatch
SWITCHED = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim"}
UNSWITCHED = {"cparasitic"}

# ============================================================================
# Matched groups
# ============================================================================

# name, description, {cell: instances}
GROUPS = [
    ("pair", "Input pair and soft-start device",
     {"schald_ota": "xm1 xm2 xm2s"}),
    ("folding", "Folding sinks and their reference diode",
     {"schald_ota": "xmf1 xmf2 xmfd"}),
    ("load_mirror", "PMOS load mirror and its cascodes",
     {"schald_ota": "xmp3 xmp3c xmp4 xmp4c"}),
    ("cascodes", "NMOS cascodes and the cascode bias",
     {"schald_ota": "xmc1 xmc2 xmcn1 xmcn2 xmcp1 xmcp2"}),
    ("tail", "Tail and its quarter replica",
     {"schald_ota": "xmt xmta xmtr xmtar"}),
    ("adaptive", "Adaptive-tail copies and low-pass",
     {"schald_ota": "xmsa xmsf xmcap xmsb xmpa xrsa1 xrsa2 xrsa3 xrsa4 xrsa5 xrsa6 xrsa7 xrsa8 xcsa"}),
    ("references", "OTA reference diodes on IBP and IBN",
     {"schald_ota": "xmnb xmpb"}),
    ("n2_clamps", "N2 clamp and active N2 clamp",
     {"schald_ota": "xmcl xmdr xmdk xmdt xmqa xmqb xmqd xmqo xmdc xmdcs"}),
    ("second_output", "Second output push and sink",
     {"schald_buffer": "xmpu xmpuc xmsk xmskc"}),
    ("ro2", "Second output resistor RO2 and its return, the no-load gate replica",
     {"schald_buffer": "xr2a xr2b xr2c xr2d xr2e xr2f xr2g xr2h xr2i xr2j xmrr xmrs"}),
    ("follower", "Follower M8 and its drain sinks",
     {"schald_buffer": "xm8 xm18 xm18f"}),
    ("follower_bias", "Follower bias mirror",
     {"schald_buffer": "xm9n xm9c xm9d xm9"}),
    ("catchers", "Low and high catchers",
     {"schald_buffer": "xmlr xmlrd xmlc xmlcd xmlk xmlst xmgd xmg xmgsw "
                       "xmhr xmhrd xmhc xmhcd xmhk xmhl xmhpd xmhp"}),
    ("release", "Start-up hold and release sink",
     {"schald_buffer": "xmrdy xmrp xmrn xmrel"}),
    ("sense", "Pass device, sense copies, common-gate stage and sense diode",
     {"schald_pass": "xmp xms xms2 xmd xmc",
      "schald_ota": "xmsn",
      "schald_buffer": "xmibc"}),
    ("limit", "Current limit",
     {"schald_limit": "xrb xmca xmda xmoa xra xmta xmra xmsa xmna xmea xmfa xmpa xmha xmla xmua xcma "
                      "xmtb xmrb xmsb xmnb xmeb xmfb xmpb xmhb xmlb xmub xcmb"}),
    ("softstart", "Soft-start ramp, boost flag and reset",
     {"schald_softstart": "xmsi xmsf xmsw xcss xmbp xmbn xmri xmrn xmrs"}),
    ("bias", "Bias cell",
     {"schald_bias": "xmn1a xmn1b xmn2a xmn2b xmn2c xmn2d xmn2e xmn2f xmn2g xmn2h "
                     "xrcore1 xrcore2 xrcore3 xmp3 xmp4 xmpout xmnout1 xmnout2 "
                     "xmpsense xmnsense xrsense1 xrsense2 xrsense3 xrsense4 xrsense5 xrsense6 "
                     "xrsense7 xrsense8 xrsense9 xrsense10 xrsense11 xrsense12 xrsense13 "
                     "xrsense14 xrsense15 xrsense16 xmpbuf1 xmnbuf1 xmpbuf2 xmnbuf2 xcready "
                     "xmpen1 xmnen1 xmpen2 xmnen2 xmpoff xmnoff xmnoffdet "
                     "xmnchain xmpchain xmnidle xcidle xmnforce xmpkicken xmplimit xmpkick"}),
    ("divider", "Divider resistors",
     {"schald_divider": "xru0 xru1 xru2 xru3 xru4 xru5 xru6 xru7 xru8 xru9 "
                        "xrl0 xrl1 xrl2 xrl3 xrl4 xrl5 xrl6 xrl7 xrl8 xrl9"}),
    ("cc", "Compensation capacitor plates",
     {"schald_core": "xcc1 xcc2 xcc3 xcc4 xcc5 xcc6"}),
]

# every group on, and every group off as a check that the switch removes all
REFERENCE_RUNS = [("all", "Every group on"), ("none", "Every group off")]

# ============================================================================
# Netlists
# ============================================================================


class NetlistError(Exception):
    pass


def read_instances():
    """Every device instance in spice/*.sp as (cell, name) -> (file, line, model, params)."""
    devices = {}
    cells = set()
    for path in sorted(SPICE.glob("*.sp")):
        for line in path.read_text().splitlines():
            if re.match(r"\s*\.subckt\s", line, re.I):
                cells.add(line.split()[1].lower())

    for path in sorted(SPICE.glob("*.sp")):
        cell = None
        constants = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            body = line.split(";", 1)[0].strip()
            if not body or body.startswith("*"):
                continue
            if body.startswith("+"):
                raise NetlistError(f"{path.name}:{number}: continuation lines are not read")
            words = body.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                cell = words[1].lower()
                continue
            if keyword == ".ends":
                cell = None
                continue
            if keyword == ".param":
                constants.update(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                continue
            if keyword.startswith("."):
                continue
            if not keyword.startswith("x"):
                raise NetlistError(f"{path.name}:{number}: only subcircuit instances are read")
            if cell is None:
                raise NetlistError(f"{path.name}:{number}: instance outside a subcircuit")

            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1].lower()
            if model in cells:
                continue
            if model not in SWITCHED | UNSWITCHED:
                raise NetlistError(f"{path.name}:{number}: unknown model {model}")
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise NetlistError(f"{path.name}:{number}: mm_ok already set")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            params = {key: constants.get(value.strip("{}"), value) if value.startswith("{") else value
                      for key, value in params.items()}
            key = (cell, keyword)
            if key in devices:
                raise NetlistError(f"{path.name}:{number}: {keyword} twice in {cell}")
            devices[key] = (path.name, number, model, params)
    return devices


def group_members():
    """(cell, name) -> group, checked against the netlists both ways."""
    devices = read_instances()
    members = {}
    for group, _, table in GROUPS:
        for cell, names in table.items():
            for name in names.split():
                key = (cell, name)
                if key in members:
                    raise NetlistError(f"{cell}.{name} in both {members[key]} and {group}")
                if key not in devices:
                    raise NetlistError(f"{cell}.{name} of group {group} is not in the netlists")
                if devices[key][2] not in SWITCHED:
                    raise NetlistError(f"{cell}.{name} of group {group} has no mismatch switch")
                members[key] = group

    missing = [f"{cell}.{name} ({devices[(cell, name)][0]}:{devices[(cell, name)][1]})"
               for cell, name in sorted(devices)
               if devices[(cell, name)][2] in SWITCHED and (cell, name) not in members]
    if missing:
        raise NetlistError("devices without a group: " + ", ".join(missing))
    return members, devices


def scale(value):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", value)
    if not match:
        raise NetlistError(f"value {value} is not read")
    return float(match.group(1)) * units.get(match.group(2), 1.0)


def area_um2(params):
    return scale(params["w"]) * scale(params["l"]) * 1e12


def write_copies(folder, keep):
    """Copies of spice/*.sp with mm_ok=0 on every switched device outside keep."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(SPICE.glob("*.sp")):
        lines = []
        cell = None
        for line in path.read_text().splitlines():
            body, _, comment = line.partition(";")
            words = body.split()
            if words and words[0].lower() == ".subckt":
                cell = words[1].lower()
            elif words and words[0].lower() == ".ends":
                cell = None
            elif (words and words[0].lower().startswith("x") and cell is not None
                  and (cell, words[0].lower()) in SWITCHABLE and (cell, words[0].lower()) not in keep):
                line = body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
            lines.append(line)
        (folder / path.name).write_text("\n".join(lines) + "\n")


# ============================================================================
# Configuration
# ============================================================================


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise ValueError(f"cannot write {value!r}")


def write_config(folder, samples, corner):
    """The project's benches and spice options, with [library] on the copies."""
    project = tomllib.loads(CONFIG.read_text())
    relative = folder.relative_to(ROOT)
    lines = [
        "# generated by scripts/mismatch.py, not for editing",
        f'include = {toml_value(project["include"])}',
        "",
        "[library]",
        f'cells     = {toml_value(project["library"]["cells"])}',
        f'schematic = "{relative}/{{cell}}.sp"',
        "",
        "[spice]",
    ]
    lines += [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
    lines.append("")

    benches = project["bench"] + [{"name": BENCH, "deck": "benches/function.sp"}]
    for bench in benches:
        lines.append("[[bench]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
        lines.append("")

    # sigma rows at the budget's 4 mV, so that every sample runs and is listed
    for figure, load in zip(FIGURES, LOADS):
        lines += [
            "[[spec]]",
            f'name      = "mismatch_{figure}"',
            f'figure    = "{BENCH}.{figure}"',
            "max       = 0.004",
            'unit      = "V"',
            f'about     = "VOUT sigma at {load}, mismatch of some groups only"',
            f"samples   = {samples}",
            'statistic = "sigma"',
            f'corners   = ["{corner}"]',
            'reason    = "mismatch spread by group at one corner"',
            "",
        ]
    path = folder / "mismatch.toml"
    path.write_text("\n".join(lines))
    return path


# ============================================================================
# Runs
# ============================================================================


MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def read_sample(log):
    """Figures of one sample's run.log, or the reason it has none."""
    if not log.exists():
        return None, "no run.log"
    text = log.read_text(errors="replace")
    if re.search(r"timestep too small", text, re.I):
        return None, "timestep too small"
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in FIGURES + ["ibias_na"]:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if any(figure not in values for figure in FIGURES + ["ibias_na"]):
        return None, "figures missing"

    # the regulator off gives numbers that are no figures
    if values["ibias_na"] < 10:
        return None, "bias below 10 nA"
    if any(abs(values[figure] - 1.2) > 0.06 for figure in FIGURES):
        return None, "VOUT more than 5 % from 1.2 V"
    return values, ""


def run(name, keep, samples, corner, vdd, jobs):
    folder = OUT / name
    write_copies(folder, keep)
    config = write_config(folder, samples, corner)
    runs = folder / "run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", corner,
               "--at", f"vdd={vdd}", "--samples", str(samples), "-j", str(jobs),
               "--out", str(runs.relative_to(ROOT))]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    (folder / "signoff.log").write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)
    (folder / "seconds").write_text(f"{seconds:.0f}\n")
    return read_run(name, samples, corner, vdd) + (result.returncode,)


def read_run(name, samples, corner, vdd):
    folder = OUT / name
    runs = folder / "run"
    seconds = float((folder / "seconds").read_text()) if (folder / "seconds").exists() else math.nan

    point = f"{corner}_vdd_{vdd}"
    rows = []
    for sample in range(1, samples + 1):
        values, reason = read_sample(runs / "spec" / BENCH / f"{point}_sample_{sample}" / "run.log")
        rows.append((sample, values, reason))
    return rows, seconds


def sigma_mv(rows, figure):
    values = [values[figure] for _, values, _ in rows if values]
    if len(values) < 2:
        return math.nan
    return 1000 * statistics.stdev(values)


# ============================================================================
# Report
# ============================================================================


def device_areas(table, devices):
    parts = []
    for cell, names in table.items():
        for name in names.split():
            _, _, model, params = devices[(cell, name)]
            parts.append(f"{name} {area_um2(params):g}")
    return ", ".join(parts)


def report(results, devices, samples, corner, vdd, revision, command):
    lines = [f"Commit {revision}, `{command}`", "",
             f"Function bench at {corner}, VIN {vdd} V, {samples} fixed-seed samples a run, schematic.", ""]

    lines += ["| Group | Devices, area in um2 | Values | Sigma 0 mA (mV) | Sigma 1 mA (mV) | "
              "Sigma 20 mA (mV) | Share 0 mA | Share 1 mA | Share 20 mA | Run (s) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    totals = []
    for figure in FIGURES:
        totals.append(sum(sigma_mv(results[group][0], figure) ** 2 for group, _, _ in GROUPS
                          if group in results and not math.isnan(sigma_mv(results[group][0], figure))))

    described = {group: (text, table) for group, text, table in GROUPS}
    for name in [group for group, _, _ in GROUPS] + [name for name, _ in REFERENCE_RUNS]:
        if name not in results:
            continue
        rows, seconds, _ = results[name]
        sigmas = [sigma_mv(rows, figure) for figure in FIGURES]
        count = sum(1 for _, values, _ in rows if values)
        if name in described:
            text, table = described[name]
            label = f"{name}: {text}"
            areas = device_areas(table, devices)
            shares = [f"{100 * sigma ** 2 / total:.1f} %" if total and not math.isnan(sigma) else ""
                      for sigma, total in zip(sigmas, totals)]
        else:
            label, areas, shares = f"{name}: {dict(REFERENCE_RUNS)[name]}", "", ["", "", ""]
        lines.append(f"| {label} | {areas} | {count} of {len(rows)} | "
                     + " | ".join(f"{sigma:.2f}" for sigma in sigmas) + " | "
                     + " | ".join(shares) + f" | {'' if math.isnan(seconds) else f'{seconds:.0f}'} |")

    lines.append("| Root-sum-square of the groups |  |  | "
                 + " | ".join(f"{math.sqrt(total):.2f}" for total in totals) + " |  |  |  |  |")
    lines.append("")

    # samples without a value
    lost = [f"{name} sample {sample}: {reason}" for name, (rows, _, _) in results.items()
            for sample, values, reason in rows if not values]
    lines += ["Samples without a value: " + ("; ".join(lost) if lost else "none"), ""]

    # Pelgrom scaling of the largest groups, on the worst load
    if "all" in results:
        worst = max(range(len(FIGURES)), key=lambda index: sigma_mv(results["all"][0], FIGURES[index]))
        figure = FIGURES[worst]
        ranked = sorted((sigma_mv(results[group][0], figure) ** 2, group) for group, _, _ in GROUPS
                        if group in results and not math.isnan(sigma_mv(results[group][0], figure)))
        ranked.reverse()
        target = (TARGET_3SIGMA_MV / 3) ** 2
        for count in (2, 3):
            largest = sum(variance for variance, _ in ranked[:count])
            rest = sum(variance for variance, _ in ranked[count:])
            names = ", ".join(group for _, group in ranked[:count])
            if rest >= target:
                lines.append(f"At {LOADS[worst]}, scaling {names} alone cannot reach "
                             f"{TARGET_3SIGMA_MV:g} mV at 3 sigma: the rest give "
                             f"{3 * math.sqrt(rest):.1f} mV.")
            else:
                factor = largest / (target - rest)
                lines.append(f"At {LOADS[worst]}, {names} need {factor:.1f} times their area "
                             f"for {TARGET_3SIGMA_MV:g} mV at 3 sigma (root-sum-square of the groups).")
        lines.append("")

    # every sample
    lines += ["| Run | Sample | " + " | ".join(FIGURES) + " | Note |",
              "|---|---|" + "---|" * len(FIGURES) + "---|"]
    for name, (rows, _, _) in results.items():
        for sample, values, reason in rows:
            figures = [f"{values[figure]:.5f}" if values else "" for figure in FIGURES]
            lines.append(f"| {name} | {sample} | " + " | ".join(figures) + f" | {reason} |")
    return "\n".join(lines) + "\n"


# ============================================================================
# Main
# ============================================================================


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="1.4")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--groups", help="these groups and runs only, with commas between them")
    parser.add_argument("--check", action="store_true", help="check the grouping and write the copies, run nothing")
    parser.add_argument("--report", action="store_true", help="summarize the runs already under build/mismatch")
    arguments = parser.parse_args()

    global SWITCHABLE
    try:
        members, devices = group_members()
    except NetlistError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    SWITCHABLE = {key for key, (_, _, model, _) in devices.items() if model in SWITCHED}

    runs = [("all", set(members))]
    runs += [(group, {key for key, owner in members.items() if owner == group}) for group, _, _ in GROUPS]
    runs += [("none", set())]
    if arguments.groups:
        chosen = arguments.groups.split(",")
        unknown = [name for name in chosen if name not in dict(runs)]
        if unknown:
            print(f"mismatch: unknown group {', '.join(unknown)}", file=sys.stderr)
            return 2
        runs = [(name, keep) for name, keep in runs if name in chosen]

    if arguments.check:
        for name, keep in runs:
            write_copies(OUT / name, keep)
            write_config(OUT / name, arguments.samples, arguments.corner)
        print(f"{len(members)} devices in {len(GROUPS)} groups, copies under {OUT.relative_to(ROOT)}")
        return 0

    revision = describe(ROOT)
    command = "python3 scripts/mismatch.py " + " ".join(sys.argv[1:])
    simulations = sum(min(2, arguments.samples) if name == "none" else arguments.samples for name, _ in runs)
    if not arguments.report:
        print(f"== {len(runs)} runs, {simulations} simulations, about "
              f"{simulations * 40 / arguments.jobs / 60:.0f} min at 40 s each on {arguments.jobs} jobs", flush=True)
    results = {}
    failed = 0
    for name, keep in runs:
        # with every group off the samples can only agree, so two show it
        samples = min(2, arguments.samples) if name == "none" else arguments.samples
        if arguments.report:
            rows, seconds = read_run(name, samples, arguments.corner, arguments.vdd)
            code = 0
        else:
            rows, seconds, code = run(name, keep, samples, arguments.corner, arguments.vdd, arguments.jobs)
        results[name] = (rows, seconds, code)
        count = sum(1 for _, values, _ in rows if values)
        sigmas = ", ".join(f"{sigma_mv(rows, figure):.2f}" for figure in FIGURES)
        print(f"== {name}: {count} of {len(rows)} samples, sigma {sigmas} mV, {seconds:.0f} s", flush=True)
        if count < 2 and name != "none":
            failed += 1

    OUT.mkdir(parents=True, exist_ok=True)
    summary = OUT / "summary.md"
    summary.write_text(report(results, devices, arguments.samples, arguments.corner, arguments.vdd,
                              revision, command))
    print(f"summary in {summary.relative_to(ROOT)}, commit {revision}")
    return 1 if failed else 0


SWITCHABLE = set()

if __name__ == "__main__":
    sys.exit(main())
