# ----------------------------------------------------------------------------
# plan.py    Device drawing and floor plan of schald_core
# ----------------------------------------------------------------------------

import math

import netlist

CELL_PREFIX = "dev_"
FINGER_MAX  = 10e-6          # every N+ stays within 20 um of its row's tie
GRID        = 10e-9

# ============================================================================
# Matched groups
# ============================================================================

# Each group is a row of equal units, each unit one kit device of its own, so
# the parallel units of one schematic device merge in LVS. D is a dummy with
# every terminal on the group's dummy net. Patterns are symmetric about their
# centre, and the input pair's two rows form a common centroid.
GROUPS = {
    "pair_low": dict(kind="pmos", w=25e-6, l=1e-6, ng=4, dummy="TAIL",
                     units={"A": "xota.xm1", "B": "xota.xm2"},
                     pattern="DABBAABBAD"),
    "pair_high": dict(kind="pmos", w=25e-6, l=1e-6, ng=4, dummy="TAIL",
                      units={"A": "xota.xm1", "B": "xota.xm2"},
                      pattern="DBAABBAABD"),
    "sinks": dict(kind="nmos", w=8e-6, l=4e-6, ng=1, dummy="VSS",
                  units={"A": "xota.xmf1", "B": "xota.xmf2", "F": "xota.xmfd", "S": "xbuf.xmsk"},
                  pattern="DSSSSSSABABFBABASSSSSSD"),
    "loads": dict(kind="pmos", w=8e-6, l=4e-6, ng=1, dummy="VIN",
                  units={"A": "xota.xmp3", "B": "xota.xmp4", "U": "xbuf.xmpu", "R": "xbuf.xmrp"},
                  pattern="DUUURUUUABBAUUURUUUD"),
    "high_catcher": dict(kind="pmos", w=2e-6, l=1e-6, ng=1, dummy="VIN",
                         units={"H": "xbuf.xmhpd", "P": "xbuf.xmhp"},
                         pattern="DPPPPPPPPPPHPPPPPPPPPPD"),
    "low_catcher": dict(kind="pmos", w=1e-6, l=1e-6, ng=1, dummy="VIN",
                        units={"C": "xbuf.xmlcd", "K": "xbuf.xmlk", "L": "xbuf.xmlst"},
                        pattern="DKKKKKLLLLLLLLLLCLLLLLLLLLLKKKKKD"),
    "low_gate": dict(kind="nmos", w=4e-6, l=4e-6, ng=1, dummy="VSS",
                     units={"M": "xbuf.xmgd", "G": "xbuf.xmg"},
                     pattern="DGGGGMGGGGD"),
}

# ============================================================================
# Rows, bottom to top
# ============================================================================

# A band is packed left to right and wraps at ROW_WIDTH. Every device of the
# core appears once, in a band or as a group's unit.
ROW_WIDTH = 270.0
BANDS = [
    ("nmos", ["sinks", "xota.xmnb", "xota.xmsn", "xota.xmcn2", "xota.xmcp1", "xota.xmsa", "xota.xmsf",
              "xota.xmcap", "xota.xmsb", "xota.xmc1", "xota.xmc2", "xota.xmcl", "xota.xmdr", "xota.xmdk",
              "xota.xmqd", "xota.xmqo", "xota.xmdc", "xota.xmdcs"]),
    ("nmos", ["low_gate", "xbuf.xmskc", "xbuf.xmrs", "xbuf.xm18", "xbuf.xm18f", "xbuf.xm9n", "xbuf.xm9c",
              "xbuf.xmlrd", "xbuf.xmlc", "xbuf.xmgsw", "xbuf.xmhr", "xbuf.xmhcd", "xbuf.xmhk", "xbuf.xmhl",
              "xbuf.xmrn", "xbuf.xmrel", "xbuf.xmibc", "xbuf.xmzn", "xbuf.xmzc", "xss.xmsw", "xss.xmbn",
              "xss.xmrn", "xss.xmrs", "xlim.xmca", "xlim.xmna", "xlim.xmea", "xlim.xmfa", "xlim.xmla",
              "xlim.xmnb", "xlim.xmeb", "xlim.xmfb", "xlim.xmlb"]),
    ("pmos", ["pair_low"]),
    ("pmos", ["pair_high"]),
    ("pmos", ["xota.xm2s", "loads", "xota.xmpb", "xota.xmcn1", "xota.xmcp2", "xota.xmpa", "xota.xmt",
              "xota.xmta", "xota.xmtr", "xota.xmtar", "xota.xmp3c", "xota.xmp4c", "xota.xmdt", "xota.xmqa",
              "xota.xmqb"]),
    ("pmos", ["high_catcher", "low_catcher", "xbuf.xmpuc", "xbuf.xmrr", "xbuf.xm8", "xbuf.xm9d", "xbuf.xm9",
              "xbuf.xmlr", "xbuf.xmhrd", "xbuf.xmhc", "xbuf.xmrdy", "xbuf.xmrdn", "xbuf.xmz", "xbuf.xmzd",
              "xbuf.xmzt", "xss.xmsi", "xss.xmsf", "xss.xmbp", "xss.xmri", "xlim.xmda", "xlim.xmoa",
              "xlim.xmta", "xlim.xmra", "xlim.xmsa", "xlim.xmpa", "xlim.xmha", "xlim.xmua", "xlim.xmtb",
              "xlim.xmrb", "xlim.xmsb", "xlim.xmpb", "xlim.xmhb", "xlim.xmub"]),
    ("rhigh", ["xota.xrsa1", "xota.xrsa2", "xota.xrsa3", "xota.xrsa4", "xota.xrsa5", "xota.xrsa6",
               "xota.xrsa7", "xota.xrsa8", "xbuf.xr2a", "xbuf.xr2b", "xbuf.xr2c", "xbuf.xr2d", "xbuf.xr2e",
               "xbuf.xr2f", "xbuf.xr2g", "xbuf.xr2h", "xbuf.xr2i", "xbuf.xr2j", "xlim.xrb", "xlim.xra"]),
    ("cmim", ["xota.xcsa*", "xss.xcss*", "xlim.xcma", "xlim.xcmb", "xbuf.xcz", "xbuf.xczp"]),
    ("cmim", ["xcc*"]),
]

# schematic-only wire loads, carried by the extraction instead
DROPPED = {"cparasitic"}


# ============================================================================
# Device shapes
# ============================================================================

def kind_of(model):
    return {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rhigh": "rhigh", "cap_cmim": "cmim"}[model]


def fingers(w, ng):
    """Least finger count from ng up with fingers under FINGER_MAX on the grid."""
    count = max(ng, math.ceil(w / FINGER_MAX - 1e-9))
    while abs(w / count / GRID - round(w / count / GRID)) > 1e-6:
        count += 1
    return count


def cell_name(shape):
    kind, w, l, ng = shape
    return f"{CELL_PREFIX}{kind}_w{w * 1e6:g}_l{l * 1e6:g}_ng{ng}".replace(".", "p")


def devices():
    """Schematic devices by name."""
    table, _ = netlist.core_devices()
    return {d["name"]: d for d in table if d["model"] not in DROPPED}


def units(name, device):
    """Drawn units of one schematic device outside the groups: (shape, nets)."""
    kind = kind_of(device["model"])
    p = device["params"]
    if kind in ("nmos", "pmos"):
        shape = (kind, p["w"], p["l"], fingers(p["w"], int(p.get("ng", 1))))
    else:
        shape = (kind, p["w"], p["l"], 1)
    return [(shape, device["nets"])]


def group_units(group, table):
    """Units of a group, left to right: (shape, nets, letter)."""
    spec = GROUPS[group]
    shape = (spec["kind"], spec["w"], spec["l"], spec["ng"])
    result = []
    for letter in spec["pattern"]:
        if letter == "D":
            nets = [spec["dummy"]] * 4
        else:
            nets = table[spec["units"][letter]]["nets"]
        result.append((shape, nets, letter))
    return result


def grouped_names():
    return {name for spec in GROUPS.values() for name in spec["units"].values()}


def device_shapes():
    """Every distinct device shape the core draws."""
    table = devices()
    shapes = set()
    for name, device in table.items():
        if name not in grouped_names():
            shapes |= {shape for shape, _ in units(name, device)}
    for group in GROUPS:
        shapes |= {shape for shape, _, _ in group_units(group, table)}
    return sorted(shapes)
