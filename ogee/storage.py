from ogee import liberty
from ogee.liberty import LibertyError

# storage of each planned cell, as the plan's cell table gives it
STORAGE = {
    "dff_tgms_x1": "static",
    "dff_tgms_x2": "static",
    "dff_tspc_x1": "dynamic",
    "dff_hlff_x1": "dynamic",
    "div2": "dynamic",
    "mux2_ser": "static",
    "demux2": "static",
    "prbs_xor": "none",
    "clkbuf": "none",
    "endcap": "none",
    "bias_ref": "none",
    "cml_drv": "none",
}


def kind(cell):
    """The storage of a planned cell: dynamic, static or none."""
    if cell not in STORAGE:
        raise LibertyError(f"cell {cell} is not in the storage table of ogee/storage.py")
    return STORAGE[cell]


def check(path):
    """Refuses a Liberty file in which a cell with dynamic storage lacks dont_use : true.

    A synthesis flow must never map an ordinary register onto a cell that
    loses its state when the clock stops."""
    library = liberty.read(path)
    cells = library.find("cell")
    if not cells:
        raise LibertyError(f"{path} holds no cell")
    bare = [cell.name for cell in cells if kind(cell.name) == "dynamic" and cell.attributes.get("dont_use") != "true"]
    if bare:
        raise LibertyError(f"{path}: no dont_use : true on {', '.join(bare)}, whose storage is dynamic")
    return [cell.name for cell in cells]

