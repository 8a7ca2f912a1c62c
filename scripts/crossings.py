#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Shortest benches at the corner crossings
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from schald.revision import describe  # noqa: E402
OUT = ROOT / "build" / "crossings"
CONFIG = OUT / "crossings.toml"

# name, process, vdd, temp, passives
CROSSINGS = [
    ("ss_cold_2v0",     "ss", 2.0, 0,  "wcs"),
    ("ff_hot_1v4",      "ff", 1.4, 70, "bcs"),
    ("ss_cold_bcs",     "ss", 1.4, 0,  "bcs"),
    ("ff_hot_wcs",      "ff", 2.0, 70, "wcs"),
]

BENCHES = ["bias", "function", "psrr", "psrrterms"]

# supply rejection is specified from 1.6 V up, so a crossing below runs at 1.6 V
REJECTION = {"psrr", "psrrterms"}
REJECTION_VDD = 1.6


def write_config():
    lines = ['include = "signoff/schald.toml"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += [
            "[[corner]]",
            f'name    = "{name}"',
            f'process = "{process}"',
            f"vdd     = {vdd}",
            f"temp    = {temp}",
            f'res     = "{passives}"',
            f'cap     = "{passives}"',
            f'hbt     = "{passives}"',
            "",
        ]
    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def run(bench, corner, vdd):
    folder = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench,
               "--corner", corner, "--samples", "0", "--out", str(folder.relative_to(ROOT))]
    if bench in REJECTION and vdd < REJECTION_VDD:
        command += ["--at", f"vdd={REJECTION_VDD}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (OUT / f"{bench}.{corner}.log").write_text(output)

    figures = [line.split(":", 1)[1].strip() for line in output.splitlines()
               if line.startswith(f"{bench} {corner}") and ":" in line]
    rows = [line.strip() for line in output.splitlines() if line.startswith("row ")]
    return result.returncode, figures, rows, folder


def main():
    write_config()
    revision = describe(ROOT)
    failures = 0
    table = ["| Crossing | Bench | Figures | Rows | Run |", "|---|---|---|---|---|"]

    for name, process, vdd, temp, passives in CROSSINGS:
        for bench in BENCHES:
            code, figures, rows, folder = run(bench, name, vdd)
            print(f"== {bench} at {name}, exit {code}")
            for line in figures + rows:
                print(f"   {line}")

            # a run that printed no figure did not run, whatever its exit code
            if code != 0 or not figures:
                failures += 1
            table.append(f"| {name} ({process}, {vdd} V, {temp} C, passives {passives}) | {bench} | "
                         f"{'; '.join(figures) or 'no figures'} | {'; '.join(rows) or 'none'} | "
                         f"{folder.relative_to(ROOT)} |")

    summary = OUT / "summary.md"
    summary.write_text(f"Commit {revision}\n\n" + "\n".join(table) + "\n")
    print(f"summary in {summary.relative_to(ROOT)}, commit {revision}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
