"""Placement and pin points shared by the row layouts of cdet and rca8."""

import numpy as np

from . import sky130


def snap(value):
    return int(round(value / sky130.MANUFACTURING_GRID)) * sky130.MANUFACTURING_GRID


def centre_x(box):
    return snap((box[0] + box[2]) / 2)


def mos_pins(mos, info, origin):
    """(x, y, net) of each pin's routing point, in layout coordinates."""
    ox, oy = origin
    bottom, top = [], []
    for index, box in enumerate(info["sd"]):
        net = mos.source if index % 2 == 0 else mos.drain
        bottom.append((centre_x(box) + ox, box[1] + 100 + oy, net))
    for box in info["bulk"]:
        bottom.append((centre_x(box) + ox, box[1] + 100 + oy, mos.bulk))
    for box in info["gate"]:
        # start above the pad, so the wire's end extension stays on the pad and off the stripes below
        top.append((centre_x(box) + ox, box[3] + 50 + oy, mos.gate))
    return bottom, top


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
