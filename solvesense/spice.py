"""Batch ngspice: one thread a run, each run in its own folder."""

import math
import subprocess
import tomllib
from pathlib import Path

from .kits import KitError, kit_file, pdk_root

ROOT = Path(__file__).resolve().parents[1]


class SpiceError(RuntimeError):
    pass


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def model_header(kit, corner="tt"):
    return f".lib {kit_file(kit, 'models')} {corner}\n"


def limits_path(kit):
    """The locked limits file of cdet on a kit, which holds the signed-off corners."""
    return ROOT / "signoff" / f"cdet_{kit['name']}.limits.toml"


def read_corner(kit, name, path=None):
    """A corner of the limits file: process, vdd, temp, and res and cap (nom where it names none)."""
    path = Path(path or limits_path(kit))
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise KitError(f"cannot read the corners in {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    corners = {entry.get("name"): entry for entry in data.get("corner", []) if isinstance(entry, dict)}
    if name not in corners:
        raise KitError(f"{path} names no corner '{name}' (it names {', '.join(map(str, corners)) or 'none'})")
    entry = corners[name]
    corner = {"name": name, "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise KitError(f"{path}: corner '{name}' gives no {key}")
        corner[key] = entry[key]
    for key in ("vdd", "temp"):
        if isinstance(corner[key], bool) or not isinstance(corner[key], (int, float)) or not math.isfinite(
                corner[key]):
            raise KitError(f"{path}: corner '{name}': {key} must be a number ({corner[key]!r})")
    return corner


def corner_header(kit, corner):
    """The model header of a corner as signoff writes it, from the kit's [header] template."""
    template = kit.get("header")
    if not isinstance(template, dict) or not isinstance(template.get("lines"), list):
        raise KitError(f"kit {kit['name']} gives no [header] lines")
    names = template.get("rescap_names", {})
    for key in ("res", "cap"):
        if corner[key] not in names:
            raise KitError(f"kit {kit['name']}: no rescap name for {key} = {corner[key]!r} "
                           f"(known: {', '.join(names)})")
    fields = dict(corner, pdk=pdk_root() / kit["pdk"], rescap_res=names[corner["res"]],
                  rescap_cap=names[corner["cap"]])
    lines = [f"* {corner['name']}"] + [line.format(**fields) for line in template["lines"]]
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise KitError(f"corner {corner['name']}: the kit has no {line.split(None, 1)[1]}")
    return "\n".join(lines) + "\n"


def trial_header(kit, netlists, corner_name="tt"):
    """The header of a trial deck: signoff's model header of the corner, then the netlists."""
    includes = "".join(f".include {Path(netlist).resolve()}\n" for netlist in netlists)
    return corner_header(kit, read_corner(kit, corner_name)) + includes


def schematic_header(kit, netlists, corner="tt"):
    """The models, the supply parameter and the netlists of a deck on the schematics."""
    from .physics import VDD
    includes = "".join(f".include {Path(netlist).resolve()}\n" for netlist in netlists)
    return model_header(kit, corner) + f".param vdd={VDD}\n" + includes


def run(deck, folder, name="run.sp"):
    """Run a deck in batch mode in folder and return its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    # a source with non-increasing time points is only a warning, but its edges are not where the deck put them
    failed = result.returncode != 0 or any(
        marker in log for marker in ("Error:", "ERROR:", "could not find a valid modelname", "failed!",
                                     "non-increasing"))
    if failed:
        raise SpiceError(f"ngspice failed on {folder / name} (see {name}.log)")
    return result.stdout
