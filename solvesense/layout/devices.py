"""Device primitives drawn by Magic's own device generator, and their pins."""

import subprocess
from pathlib import Path

import klayout.db as kdb

from ..kits import kit_file
from ..topology import placed

LIBNAME = "dev"

# GDS layers of sky130 read back from the generated cells
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "met1": (68, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "capm": (89, 44),
}


class LayoutError(RuntimeError):
    pass


def _token(value):
    return f"{value:g}".replace(".", "p")


def mos_cell(kind, size):
    return f"{kind}_w{_token(size['w'])}_l{_token(size['l'])}_nf{size['nf']}"


def mim_cell(size):
    return f"mim_w{_token(size['w'])}_l{_token(size['l'])}"


def mos_params(size):
    # gate contacts on top only, and metal on the left side of the guard ring for the bulk
    return {"w": size["w"], "l": size["l"], "nf": size["nf"], "botc": 0, "viagl": 100}


def magic_script(cells):
    """Tcl that draws every cell with magic::gencell's drawing procedures and saves it."""
    lines = ["snap internal"]
    for name, (model, params) in sorted(cells.items()):
        options = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [
            f"load {LIBNAME}_{name} -silent",
            "box values 0 0 0 0",
            f"set params [dict merge [sky130::{model}_defaults] {{{options}}}]",
            f"sky130::{model}_draw $params",
            f"save {LIBNAME}_{name}",
            f"gds write {LIBNAME}_{name}.gds",
        ]
    lines += ["puts \"GENCELL DONE\"", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run_magic(kit, script, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.tcl"
    path.write_text(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file(kit, "magicrc")), path.name],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "DONE" not in result.stdout:
        raise LayoutError(f"magic failed in {folder} (see run.log)")
    return result.stdout


def device_cells(design):
    """Unique gencell primitives of a design: cell name -> (generator, parameters)."""
    kit = design["kit"]
    cells = {}
    for mos in placed(design["mos"]):
        size = design["mos"][mos.role]
        cells[mos_cell(mos.type, size)] = (kit["device"][mos.type]["model"], mos_params(size))
    model = kit["device"]["mim"]["model"]
    for size in design["cap"].values():
        cells[mim_cell(size)] = (model, {"w": size["w"], "l": size["l"]})
    return cells


def _region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def read_pins(gds):
    """Bounding box and pin rectangles of a generated primitive, in nm."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    scale = layout.dbu * 1000

    def nm(region):
        return sorted(
            ([int(round(v * scale)) for v in (b.left, b.bottom, b.right, b.top)]
             for b in (p.bbox() for p in region.each())),
            key=lambda box: (box[0], box[1]),
        )

    box = cell.bbox()
    info = {"bbox": [int(round(v * scale)) for v in (box.left, box.bottom, box.right, box.top)]}
    met1 = _region(layout, cell, "met1")
    if not met1.is_empty():
        poly, tap, diff = (_region(layout, cell, name) for name in ("poly", "tap", "diff"))
        gates = met1.interacting(poly)
        bulk = met1.interacting(tap)
        sd = (met1 - gates - bulk).interacting(diff)
        info["gate"] = nm(gates)
        info["bulk"] = nm(bulk)
        info["sd"] = nm(sd)
        if not info["gate"] or len(info["bulk"]) != 1 or len(info["sd"]) < 2:
            raise LayoutError(f"{gds}: gate, bulk or source and drain metal not found")
        # the guard ring's outer sides and its width, for rows whose neighbours share it
        ring = tap.bbox()
        hole = (kdb.Region(ring) - tap).merged().bbox()
        info["ring"] = [int(round(v * scale)) for v in (ring.left, ring.right, hole.left - ring.left)]
    else:
        capm = _region(layout, cell, "capm")
        met4 = _region(layout, cell, "met4")
        top = met4.interacting(capm)
        info["top"] = nm(top)
        info["bottom"] = nm(_region(layout, cell, "met3"))
        if len(info["top"]) != 1 or len(info["bottom"]) != 1:
            raise LayoutError(f"{gds}: MIM plates not found")
    return info
