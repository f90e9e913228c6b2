"""Placement and pin points shared by the row layouts of cdet and rca8."""

import shutil

import numpy as np

from . import sky130
from .devices import LIBNAME, LayoutError, magic_script, read_pins, run_magic


def snap(value):
    return int(round(value / sky130.MANUFACTURING_GRID)) * sky130.MANUFACTURING_GRID


def centre_x(box):
    return snap((box[0] + box[2]) / 2)


def pin_points(mos, info, origin, upper=False):
    """(x, y, net) of each source, drain and bulk pin's routing point, and of each gate's, in layout coordinates.

    A lower device reaches down from its source, drain and bulk and up from its gates; an upper one the reverse.
    """
    ox, oy = origin
    wires, gates = [], []
    for index, box in enumerate(info["sd"]):
        net = mos.source if index % 2 == 0 else mos.drain
        wires.append((centre_x(box) + ox, (box[3] - 100 if upper else box[1] + 100) + oy, net))
    for box in info["bulk"]:
        wires.append((centre_x(box) + ox, (box[3] - 100 if upper else box[1] + 100) + oy, mos.bulk))
    for box in info["gate"]:
        # start beyond the pad, so the wire's end extension stays on the pad and off the stripes beside it
        gates.append((centre_x(box) + ox, (box[1] - 50 if upper else box[3] + 50) + oy, mos.gate))
    return wires, gates


def place(dsn, template, name, origin):
    grid = sky130.placement_grid()
    inst = template.generate(name=name)
    step = sky130.MANUFACTURING_GRID
    dsn.place(inst=inst, grid=grid, mn=[origin[0] // step, origin[1] // step])
    return inst


def left_edge(intervals, gap):
    """Tracks of a channel by the left-edge rule: net -> track index, for intervals {net: (x0, x1)}.

    Two nets share a track only where gap separates their intervals.
    """
    ends = []
    track = {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if x0 - end >= gap:
                ends[index] = x1
                track[net] = index
                break
        else:
            track[net] = len(ends)
            ends.append(x1)
    return track


def median_x(pins, net):
    return snap(np.median([x for x, _, pin_net in pins if pin_net == net]))


def device_library(kit, cells, folder):
    """Draw the primitives with Magic into a fresh folder; their pins and laygo2 templates by cell name."""
    if folder.exists():
        shutil.rmtree(folder)
    run_magic(kit, magic_script(cells), folder)
    info = {name: read_pins(folder / f"{LIBNAME}_{name}.gds") for name in cells}
    templates = {name: sky130.device_template(name, info[name]) for name in cells}
    return info, templates


def write_gds(kit, devlib, script, renames, gds, folder, extra=()):
    """Run laygo2's Magic script with the primitives of devlib, rename its cells and write the last one's GDS.

    renames: (laygo2's name, our name) of each cell, the top cell last; extra: Magic commands before the save.
    """
    lines = [f"snap internal\naddpath {devlib}\n" + script, *extra, "save"]
    lines += [f"cellname rename {old} {new}" for old, new in renames]
    lines += [f"save {renames[-1][1]}", f"gds write {gds}", 'puts "EXPORT DONE"', "quit -noprompt"]
    run_magic(kit, "\n".join(lines) + "\n", folder)
    if not gds.is_file():
        raise LayoutError(f"Magic wrote no {gds}")
    return gds
