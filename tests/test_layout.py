# ----------------------------------------------------------------------------
# test_layout.py    Floor plan and finger merging of the drawn core
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402
import plan  # noqa: E402

# ============================================================================
# Floor plan
# ============================================================================


def test_groups_keep_schematic_widths():
    table = plan.devices()
    for group, spec in plan.GROUPS.items():
        for letter, name in spec["units"].items():
            count = spec["pattern"].count(letter)
            drawn = count * spec["w"]
            if group.startswith("pair_"):
                drawn *= 2
            assert drawn == pytest.approx(table[name]["params"]["w"]), (group, name)
            assert spec["l"] == pytest.approx(table[name]["params"]["l"]), (group, name)


def test_groups_symmetric_with_dummies_at_both_ends():
    for group, spec in plan.GROUPS.items():
        pattern = spec["pattern"]
        assert pattern[0] == pattern[-1] == "D", group
        for letter in spec["units"]:
            places = [i for i, c in enumerate(pattern) if c == letter]
            assert sum(places) / len(places) == pytest.approx((len(pattern) - 1) / 2, abs=0.5), (group, letter)


def test_pair_is_common_centroid_in_two_rows():
    low, high = plan.GROUPS["pair_low"]["pattern"], plan.GROUPS["pair_high"]["pattern"]
    assert low == high.translate(str.maketrans("AB", "BA"))


def test_every_device_drawn_once():
    table = plan.devices()
    banded = set()
    for _, band in plan.BANDS:
        for entry in band:
            if entry.endswith("*"):
                banded |= {n for n in table if n.startswith(entry[:-1])}
            elif entry in plan.GROUPS:
                banded |= set(plan.GROUPS[entry]["units"].values())
            else:
                banded.add(entry)
    assert banded == set(table)


def test_fingers_on_grid_and_short():
    for w in (0.4e-6, 22.4e-6, 56e-6, 400e-6, 924e-6):
        count = plan.fingers(w, 1)
        assert w / count <= plan.FINGER_MAX * (1 + 1e-9)
        assert round(w / count / plan.GRID, 6) == round(w / count / plan.GRID)


# ============================================================================
# Finger merging
# ============================================================================

EXTRACTED = """\
* test
.subckt cell A B VSS VIN
X0 A B VIN VIN sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X1 VIN B A VIN sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X2 A B VIN VIN sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=4u pre_layout=0
X4 A VSS rhigh l=10u w=0.5u b=0
C0 A VSS 1f
.ends
"""


def test_merges_parallel_fingers_either_way_round():
    merged, fingers, devices = merge.merge(EXTRACTED.splitlines())
    mos = [line for line in merged if "sg13_hv_pmos" in line]
    assert (fingers, devices) == (3, 2)
    first = dict(word.split("=") for word in mos[0].split()[6:])
    assert float(first["w"]) == pytest.approx(4e-6)
    assert float(first["as"]) == pytest.approx(3e-12)
    assert first["ng"] == "2"


def test_drops_shorted_dummies_keeps_the_rest():
    merged, _, _ = merge.merge(EXTRACTED.splitlines())
    assert not any("sg13_hv_nmos" in line for line in merged)
    assert any(line.startswith("X4 ") for line in merged)
    assert "C0 A VSS 1f" in merged


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge.merge([EXTRACTED.splitlines()[2].replace("w=2u", "w=2x")])
