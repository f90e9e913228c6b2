"""Batch ngspice: one thread a run, each run in its own folder."""

import subprocess
from pathlib import Path

from .kits import kit_file


class SpiceError(RuntimeError):
    pass


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def model_header(kit, corner="tt"):
    return f".lib {kit_file(kit, 'models')} {corner}\n"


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
