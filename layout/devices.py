# ----------------------------------------------------------------------------
# devices.py    Kit PCells for every device shape of the core
# ----------------------------------------------------------------------------
#
# Runs under the kit's KLayout Python ($PYTHON_EXE). Writes one flat cell for
# each distinct device shape that plan.py asks for, named by plan.cell_name.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import plan  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

PCELL = {"nmos": "nmosHV", "pmos": "pmosHV", "rhigh": "rhigh", "cmim": "cmim"}


def um(metres):
    return f"{round(metres * 1e6, 3):g}u"


def main(out):
    layout = db.Layout()
    layout.dbu = 0.001

    # the PCells run one at a time in the kit, so this stays a plain loop
    for shape in plan.device_shapes():
        kind, w, l, ng = shape
        params = {"w": um(w), "l": um(l)}
        if kind in ("nmos", "pmos"):
            params["ng"] = str(ng)
        if kind == "rhigh":
            params["b"] = "0"
        variant = layout.create_cell(PCELL[kind], "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell for {shape}")
        cell = layout.create_cell(plan.cell_name(shape))
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)

    for cell in list(layout.each_cell()):
        if not cell.name.startswith(plan.CELL_PREFIX):
            layout.delete_cell(cell.cell_index())
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "build", "gds", "devices.gds"))
