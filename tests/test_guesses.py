# ----------------------------------------------------------------------------
# test_guesses.py    Guess nets against the netlists and ngspice
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT / "scripts"))

import guesses  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
BLOCK_FILES = {"xcore": "schald_core.sp", "xbias": "schald_bias.sp",
               "xpass": "schald_pass.sp", "xdiv": "schald_divider.sp"}


def subckt_nets(path, name):
    """Nets named at the level of subcircuit name: its ports and its elements' nodes."""
    nets = set()
    inside = False
    for line in Path(path).read_text().splitlines():
        text = line.split(";", 1)[0].strip()
        tokens = text.split()
        if not tokens or text.startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1].lower() == name:
            inside = True
            nets.update(token.lower() for token in tokens[2:] if "=" not in token)
        elif keyword == ".ends" and inside:
            return nets
        elif inside and keyword[0] in "xmrcdlvi":
            nodes = [token for token in tokens[1:] if "=" not in token]
            count = {"m": 4, "d": 2}.get(keyword[0], len(nodes) - 1 if keyword[0] == "x" else 2)
            nets.update(node.lower() for node in nodes[:count])
    raise AssertionError(f"{path}: no subcircuit {name}")


# ============================================================================
# The list and its generated files
# ============================================================================

def test_generated_files_match_the_list():
    assert guesses.main(["--check"]) == 0


def test_each_block_net_exists_at_its_block_level():
    for net in guesses.read_nets():
        if "." not in net:
            continue
        block, name = net.split(".")
        cell = BLOCK_FILES[block]
        assert name in subckt_nets(SPICE / cell, cell[:-3]), f"{net} is not a net of {cell}"


def test_core_labels_are_core_nets_in_upper_case():
    labels = guesses.core_labels()
    assert labels and all(label == label.upper() for label in labels)
    assert set(label.lower() for label in labels) <= subckt_nets(SPICE / "schald_core.sp", "schald_core")


@pytest.mark.parametrize("text", ["xcore.xota.tail", "xfoo.n1", "Vout", "vout vg"])
def test_list_refuses_nets_the_drawn_core_loses(tmp_path, text):
    path = tmp_path / "guess.nets"
    path.write_text(text + "\n")
    with pytest.raises(ValueError):
        guesses.read_nets(path)


# ============================================================================
# A net renamed in the netlist
# ============================================================================

def renamed_core(folder, old, new):
    """Copies of the cells with one net of schald_core renamed."""
    for source in SPICE.glob("*.sp"):
        text = source.read_text()
        if source.name == "schald_core.sp":
            body = re.split(r"(?im)^\.subckt schald_core.*$", text)
            assert len(body) == 2
            header = re.search(r"(?im)^\.subckt schald_core.*$", text).group(0)
            body[1] = re.sub(rf"(?<![\w.]){old}(?![\w.])", new, body[1])
            text = body[0] + header + body[1]
        (folder / source.name).write_text(text)


def run_check(folder):
    lines = [
        "* guess nets of a renamed core",
        f".lib {KIT}/models/cornerMOShv.lib mos_tt",
        f".lib {KIT}/models/cornerRES.lib res_typ",
        f".lib {KIT}/models/cornerCAP.lib cap_typ",
        ".param vdd=1.8 esr=0.05",
        ".include schald_bias.sp", ".include schald_core.sp",
        ".include schald_pass.sp", ".include schald_divider.sp",
        f".include {BENCHES / 'board.inc'}",
        "xbias  vin 0 en ibp ibn rdy schald_bias",
        "xcore  vin 0 vref fb vout vg ibp ibn rdy isns isns2 ibc schald_core",
        "xpass  vin vg vout isns isns2 ibc 0 schald_pass",
        "xdiv   vout fb 0 schald_divider",
        "Vsup   vsup 0 dc 0",
        f".include {BENCHES / 'guess.inc'}",
        ".control",
        "tran 1n 10n uic",
        f"source {BENCHES / 'guess.ctl'}",
        "echo guess_state $#guess_lost",
        ".endc",
        ".end",
    ]
    (folder / "check.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


@pytest.mark.parametrize("old, missing", [(None, None), ("N1", "xcore.n1")])
def test_missing_net_is_named_and_guesses_left_unset(tmp_path, old, missing):
    if not KIT.is_dir():
        pytest.fail(f"kit not found at {KIT}")
    renamed_core(tmp_path, old or "NOTHING", "N1_RENAMED")
    log = run_check(tmp_path)
    assert "Error" not in log.replace("Error(s)", ""), log[-2000:]
    state = re.search(r"guess_state (\d+)", log)
    assert state, log[-2000:]
    if missing:
        assert f"guess nets missing from the netlist: {missing}" in log
        assert state.group(1) == "1"
    else:
        assert "missing from the netlist" not in log
        assert state.group(1) == "0"
