#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# guesses.py    Writes guess.inc and guess.ctl from guess.nets
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETS_FILE = BENCHES / "guess.nets"
INC_FILE = BENCHES / "guess.inc"
CTL_FILE = BENCHES / "guess.ctl"

CORE = "xcore."
KEPT_BLOCKS = ("xbias.", "xpass.", "xdiv.")
PER_LINE = 4


def read_nets(path=NETS_FILE):
    nets = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 1 or text != text.lower():
            raise ValueError(f"{path}:{number}: one lower-case net a line, got {text!r}")
        if text in nets:
            raise ValueError(f"{path}:{number}: {text} is listed twice")
        depth = text.count(".")
        if depth > 1 or (depth == 1 and not text.startswith((CORE,) + KEPT_BLOCKS)):
            raise ValueError(f"{path}:{number}: {text} is not a net the drawn core keeps")
        nets.append(text)
    return nets


def core_labels(nets=None):
    """Core-level nets by the names the layout must label, in upper case."""
    nets = read_nets() if nets is None else nets
    return [net[len(CORE):].upper() for net in nets if net.startswith(CORE)]


# ============================================================================
# Generated files
# ============================================================================

def banner(name, description, comment="*"):
    rule = comment + " " + "-" * 76
    return [rule, f"{comment} {name:<12} {description}", rule]


def guess_inc(nets):
    count = len(nets)
    lines = banner("guess.inc", "Starting guesses on the labelled nets")
    lines += [
        "",
        "* Written by scripts/guesses.py from guess.nets; edit the list, not this file.",
        "",
        "* Newton's method from ngspice's own start fails on this regulator, and its",
        "* transient fallback returns false points (VOUT 1.4 V, bias off), so an op",
        "* starts from a neighbouring solution. guess.ctl copies the listed nets from",
        "* the last point of a power-up or sweep into g0 and up, sets guess to 1 and",
        "* resets. The values are guesses only, and the circuit decides the solution.",
        ".param guess=0",
    ]
    names = [f"g{index}=0" for index in range(count)]
    lines.append(".param " + " ".join(names[:12]))
    for start in range(12, count, 12):
        lines.append("+ " + " ".join(names[start:start + 12]))
    lines.append(".if (guess == 1)")
    for start in range(0, count, PER_LINE):
        group = [f"v({net})={{g{start + offset}}}"
                 for offset, net in enumerate(nets[start:start + PER_LINE])]
        lines.append(".nodeset " + " ".join(group))
    lines += [".else", ".nodeset v(vout)=1.2", ".endif", ""]
    return "\n".join(lines)


def guess_ctl(nets):
    lines = ["*ng_script"]
    lines += banner("guess.ctl", "Last point of the plot becomes the next guess")
    lines += [
        "",
        "* Written by scripts/guesses.py from guess.nets; edit the list, not this file.",
        "",
        ".control",
    ]
    # ngspice control lines have no continuation, so the list is built in parts
    lines.append("set guessnodes = ( )")
    for start in range(0, len(nets), 8):
        lines.append("set guessnodes = ( $guessnodes " + " ".join(nets[start:start + 8]) + " )")
    lines += [
        "",
        "* missing nets",
        "",
        "* ngspice has no test for a vector's existence that avoids an error, so the",
        "* plot's vector list goes through the shell, which returns the listed nets",
        "* it lacks as guess_lost. A net lost in the netlist must never pass as a guess.",
        "echo $guessnodes > guess_wanted.txt",
        "display > guess_vectors.txt",
        'shell sh -c "grep \': voltage\' guess_vectors.txt | cut -d: -f1 | xargs -n1 | LC_ALL=C sort -u > guess_present.txt"',
        'shell sh -c "xargs -n1 < guess_wanted.txt | LC_ALL=C sort -u | LC_ALL=C comm -23 - guess_present.txt | xargs > guess_lost.txt"',
        'shell sh -c "echo \'*ng_script\' > guess_lost.ctl; echo .control >> guess_lost.ctl; sed -e \'s/..*/set guess_lost = ( & )/\' guess_lost.txt >> guess_lost.ctl; echo .endc >> guess_lost.ctl"',
        "set guess_lost = ( )",
        "source guess_lost.ctl",
        "",
        "* copy and reset",
        "",
        "if $#guess_lost gt 0",
        "  echo guess nets missing from the netlist: $guess_lost",
        "  alterparam guess = 0",
        "else",
        "  let guess_last = length(v(vout)) - 1",
        "  let guess_k = 0",
        "  foreach node $guessnodes",
        "    if guess_last gt 0",
        "      let guess_value = v($node)[guess_last]",
        "    else",
        "      let guess_value = v($node)",
        "    end",
        "    alterparam g$&guess_k = $&guess_value",
        "    let guess_k = guess_k + 1",
        "  end",
        "  alterparam guess = 1",
        "end",
        "reset",
        ".endc",
        "",
    ]
    return "\n".join(lines)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="write guess.inc and guess.ctl from guess.nets")
    parser.add_argument("--check", action="store_true",
                        help="compare the written files with the list instead of writing them")
    parser.add_argument("--labels", action="store_true",
                        help="print the core-level nets that the layout must label")
    args = parser.parse_args(argv)

    nets = read_nets()
    if args.labels:
        print("\n".join(core_labels(nets)))
        return 0

    outputs = {INC_FILE: guess_inc(nets), CTL_FILE: guess_ctl(nets)}
    if args.check:
        stale = [path.name for path, text in outputs.items()
                 if not path.is_file() or path.read_text() != text]
        if stale:
            print(f"guesses: {', '.join(stale)} out of date with guess.nets", file=sys.stderr)
            return 1
        return 0
    for path, text in outputs.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
