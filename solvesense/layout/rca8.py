"""Layout generator of rca8: one mirror full adder in two rows between metal2 channels, stacked eight times."""

import shutil
from pathlib import Path

import laygo2.interface.magic
from laygo2.object.database import Design, Library
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from ..topology import FULL_ADDER, RCA8_BITS, Mos
from . import sky130
from .devices import LayoutError, mos_cell, mos_params
from .row import device_library, left_edge, median_x, pin_points, place, snap, write_gds

ROW_GAP = 1400          # between guard rings of one row
EDGE = ROW_GAP // 2     # from the adder's side, where a supply strap runs, to its first guard ring
CHANNEL_GAP = 900
TRACK_PITCH = 600
TRACK_GAP = 1000        # between two nets that share a track
JUMPER_PITCH = 1000
PIN_CLEARANCE = 200     # keeps a jumper off the pin lines, which it would couple to over the rows
LINE_CLEARANCE = 400    # between gate lines of the two rows, which run into the middle channel from both sides
OFFSET_STEP = 50
MARGIN = 600
LABEL_LENGTH = 1000

# The nMOS row sits on the bottom channel, which takes its sources, drains and taps, and the pMOS row under the top
# channel. Their gates meet in the middle channel. The carry gate's inputs, its output and the carry out's inverter
# sit together in the middle of the rows, so that the carry's own wiring stays short.
ROWS = {
    "nmos": ["sn_a", "sn_b", "sn_a3", "sn_b3", "on_s", "sn_c3", "sn_c", "sn_co", "on_co", "cn_c", "cn_b2", "cn_a2",
             "cn_a", "cn_b"],
    "pmos": ["sp_a", "sp_b", "sp_a3", "sp_b3", "op_s", "sp_c3", "sp_c", "sp_co", "op_co", "cp_c", "cp_b2", "cp_a2",
             "cp_a", "cp_b"],
}
CHANNELS = ("bottom", "middle", "top")

# The adders are stacked, each on the one below. VSS leaves on the left to its strap and VDD on the right to its
# own; their tracks are their own, so no other net meets a strap. The carry climbs from the top channel's carry out
# of one adder to the carry in of the next, on a column that every adder keeps clear.
THROUGH = {"bottom": {"VSS": "left"}, "middle": {}, "top": {"VDD": "right"}}
CARRY = {"middle": "CI", "top": "CO"}


def adder_devices():
    return {device.name: Mos(device.name, device.type, device.drain, device.gate, device.source,
                             "VDD" if device.type == "pmos" else "VSS") for device in FULL_ADDER}


def mos_params_of(kind, size):
    params = mos_params(size)
    if kind == "pmos":
        # the upper row turns its gate contacts down, to the middle channel
        params.update(topc=0, botc=1)
    return params


def device_cells(design):
    kit = design["kit"]
    cells = {}
    for device in FULL_ADDER:
        size = design["mos"][device.group]
        cells[mos_cell(device.type, size)] = (kit["device"][device.type]["model"], mos_params_of(device.type, size))
    return cells


def _pins(mos, info, origin):
    """(x, y, net, channel) of each pin's routing point; a pMOS reaches up to the top channel and down to the gates."""
    upper = mos.type == "pmos"
    wires, gates = pin_points(mos, info, origin, upper)
    side = "top" if upper else "bottom"
    return [(x, y, net, side) for x, y, net in wires] + [(x, y, net, "middle") for x, y, net in gates]


def _channel(pins, through, width, columns):
    """Track index of each net of a channel: the nets that reach a side first, the others shared by the left edge.

    columns: (net, x) of the metal3 columns that the channel's tracks must reach.
    """
    intervals = {}
    for x, _, net, _ in pins:
        low, high = intervals.get(net, (x, x))
        intervals[net] = (min(low, x), max(high, x))
    for net, x in columns:
        if net in intervals:
            low, high = intervals[net]
            intervals[net] = (min(low, x), max(high, x))
    missing = sorted(set(through) - set(intervals))
    if missing:
        raise LayoutError(f"the adder has no pins of {', '.join(missing)} in its channel")
    for net, side in through.items():
        low, high = intervals[net]
        intervals[net] = (0 if side == "left" else low, width if side == "right" else high)
    tracks = {net: index for index, net in enumerate(through)}
    shared = left_edge({net: span for net, span in intervals.items() if net not in through}, TRACK_GAP)
    tracks.update({net: len(through) + index for net, index in shared.items()})
    return tracks, intervals


def _jumpers(pins, width):
    """x of the metal3 column of each net that has pins in two channels, clear of pin lines and of each other.

    The carry's column comes first, among the carry in's gates and the carry out's pins.
    """
    channels = {}
    for _, _, net, channel in pins:
        channels.setdefault(net, set()).add(channel)
    nets = sorted(net for net, used in channels.items() if len(used) > 1)
    pin_xs = {x for x, _, _, _ in pins}
    taken = []
    jumper_x = {}
    wanted = {net: median_x([(x, y, net) for x, y, net, _ in pins], net) for net in nets}
    wanted["carry"] = median_x([(x, y, "carry") for x, y, net, channel in pins if CARRY.get(channel) == net], "carry")
    nets = ["carry"] + nets
    step = sky130.MANUFACTURING_GRID * 10
    for net in nets:
        # the free place nearest to the net's pins, on either side
        candidates = sorted(range(EDGE, width - EDGE, step), key=lambda x: (abs(x - wanted[net]), x))
        for x in candidates:
            if all(abs(x - pin) >= PIN_CLEARANCE for pin in pin_xs) and all(abs(x - other) >= JUMPER_PITCH
                                                                             for other in taken):
                break
        else:
            raise LayoutError(f"no room for the jumper of {net} in the adder")
        jumper_x[net] = x
        taken.append(x)
    return jumper_x


def _centres(cells, info):
    """x of each column of the two rows, from the first column's left ring at EDGE.

    Neighbours share their guard ring where both rows repeat their device, so that the rings' contacts line up;
    elsewhere the rows keep ROW_GAP between their devices.
    """
    xs = [EDGE - min(info[cell]["ring"][0] for cell in cells[0])]
    for before, after in zip(cells, cells[1:]):
        shared = {info[left]["ring"][1] - info[right]["ring"][0] - info[left]["ring"][2]
                  for left, right in zip(before, after)}
        if before == after and len(shared) == 1:
            step = shared.pop()
        else:
            step = max(info[left]["bbox"][2] - info[right]["bbox"][0] for left, right in zip(before, after)) + ROW_GAP
        xs.append(xs[-1] + step)
    return xs


def _clear(pins):
    """True where no two gate lines of the middle channel come nearer than LINE_CLEARANCE.

    A line of the same net at the same place is the same line, which joins both rows' gates.
    """
    lines = sorted({(x, net) for x, _, net, channel in pins if channel == "middle"})
    xs = [x for x, _ in lines]
    return len(set(xs)) == len(xs) and all(b - a >= LINE_CLEARANCE for a, b in zip(xs, xs[1:]))


def _adder(design, info, templates):
    """The full adder cell, and its width, height, track heights and track spans by (channel, net)."""
    devices = adder_devices()
    if sorted(ROWS["nmos"] + ROWS["pmos"]) != sorted(devices):
        raise LayoutError("the rows do not name every device of the full adder")
    sizes = {device.name: design["mos"][device.group] for device in FULL_ADDER}

    def cell_of(name):
        return mos_cell(devices[name].type, sizes[name])

    # DEVICE ROWS
    # x first, with both rows at zero; the pMOS row moves right until no two gate lines meet
    if len(ROWS["nmos"]) != len(ROWS["pmos"]):
        raise LayoutError("the two rows of the adder differ in length")
    cells = [(cell_of(lower), cell_of(upper)) for lower, upper in zip(ROWS["nmos"], ROWS["pmos"])]
    centres = _centres(cells, info)
    for offset in range(0, 2 * LINE_CLEARANCE + ROW_GAP, OFFSET_STEP):
        origins = {}
        for x, lower, upper in zip(centres, ROWS["nmos"], ROWS["pmos"]):
            origins[lower] = (x, -info[cell_of(lower)]["bbox"][1])
            origins[upper] = (x + offset, -info[cell_of(upper)]["bbox"][1])
        pins = [pin for name in origins for pin in _pins(devices[name], info[cell_of(name)], origins[name])]
        if _clear(pins):
            break
    else:
        raise LayoutError("no offset of the pMOS row keeps its gate lines clear of the nMOS row's")
    width = max(origins[name][0] + info[cell_of(name)]["bbox"][2] for name in origins) + EDGE
    jumper_x = _jumpers(pins, width)
    carry_x = jumper_x.pop("carry")
    tracks, spans, reach = {}, {}, {}
    for channel in CHANNELS:
        reach[channel] = list(jumper_x.items()) + ([(CARRY[channel], carry_x)] if channel in CARRY else [])
        tracks[channel], spans[channel] = _channel([pin for pin in pins if pin[3] == channel], THROUGH[channel],
                                                   width, reach[channel])

    def height_of(row):
        return max(info[cell_of(name)]["bbox"][3] - info[cell_of(name)]["bbox"][1] for name in ROWS[row])

    lower_bottom = MARGIN + CHANNEL_GAP + max(tracks["bottom"].values()) * TRACK_PITCH
    middle_first = lower_bottom + height_of("nmos") + CHANNEL_GAP
    upper_bottom = middle_first + max(tracks["middle"].values()) * TRACK_PITCH + CHANNEL_GAP
    top_first = upper_bottom + height_of("pmos") + CHANNEL_GAP
    track_y = {("bottom", net): lower_bottom - CHANNEL_GAP - index * TRACK_PITCH
               for net, index in tracks["bottom"].items()}
    track_y.update({("middle", net): middle_first + index * TRACK_PITCH for net, index in tracks["middle"].items()})
    track_y.update({("top", net): top_first + index * TRACK_PITCH for net, index in tracks["top"].items()})
    height = max(track_y.values()) + MARGIN

    dsn = Design(name="rca8_fa", libname="solvesense")
    raised = {name: upper_bottom if devices[name].type == "pmos" else lower_bottom for name in origins}
    for name, (x, y) in origins.items():
        place(dsn, templates[cell_of(name)], f"I{name}", (x, y + raised[name]))
    pins = [pin for name in origins
            for pin in _pins(devices[name], info[cell_of(name)], (origins[name][0], origins[name][1] + raised[name]))]

    # ROUTING GRID
    columns = {x: "metal1" for x, _, _, _ in pins}
    for x in list(jumper_x.values()) + [carry_x]:
        columns[x] = "metal3"
    for x in (0, width):
        if x in columns:
            raise LayoutError("a pin line lies on the adder's side")
        columns[x] = "metal3"
    rows = {y: "metal2" for y in track_y.values()}
    for _, y, _, _ in pins:
        rows.setdefault(y, "metal2")
    grid = sky130.routing_grid("rca8_fa", sorted(columns.items()), sorted(rows.items()), (width, height))
    xs = list(grid.vgrid.elements)
    ys = list(grid.hgrid.elements)

    def mn(x, y):
        return [xs.index(x), ys.index(y)]

    # ROUTES
    for channel in CHANNELS:
        channel_pins = [pin for pin in pins if pin[3] == channel]
        for net in dict.fromkeys(net for _, _, net, _ in channel_pins):
            y = track_y[(channel, net)]
            # the columns draw their own vias, so the track only runs on to them
            points = [mn(x, pin_y) for x, pin_y, pin_net, _ in channel_pins if pin_net == net]
            if len(points) == 1:
                dsn.route(grid=grid, mn=[points[0], [points[0][0], ys.index(y)]], via_tag=[False, True])
            else:
                dsn.route_via_track(grid=grid, mn=points, track=[None, ys.index(y)])
            # a net that leaves the adder runs on to the side
            xs_net = [xs[point[0]] for point in points]
            low, high = spans[channel][net]
            if low < min(xs_net):
                dsn.route(grid=grid, mn=[mn(low, y), mn(min(xs_net), y)])
            if high > max(xs_net):
                dsn.route(grid=grid, mn=[mn(max(xs_net), y), mn(high, y)])
    for net, x in jumper_x.items():
        heights = sorted(track_y[(channel, net)] for channel in CHANNELS if (channel, net) in track_y)
        for low, high in zip(heights, heights[1:]):
            dsn.route(grid=grid, mn=[mn(x, low), mn(x, high)], via_tag=[True, True])

    spans = {(channel, net): span for channel in CHANNELS for net, span in spans[channel].items()}
    return dsn, width, height, track_y, spans, carry_x


def generate(design, folder):
    """Draw rca8 under folder and return the path of the GDS written by Magic."""
    kit = design["kit"]
    folder = Path(folder).resolve()
    gds = folder / "rca8.gds"
    gds.unlink(missing_ok=True)
    work = folder / "rca8"
    if work.exists():
        shutil.rmtree(work)
    devlib = work / "devlib"
    info, templates = device_library(kit, device_cells(design), devlib)
    adder, width, height, track_y, spans, carry_x = _adder(design, info, templates)

    # STACK
    # each adder sits on the one below; the carry climbs from each carry out to the next carry in, the first carry
    # in drops to VSS, and a strap on each side joins the supply tracks
    top = Design(name="rca8", libname="solvesense")
    template = NativeInstanceTemplate(libname="solvesense", cellname="rca8_fa",
                                      bbox=[[0, 0], [width, height]], pins={})
    for bit in range(RCA8_BITS):
        place(top, template, f"Xfa{bit}", (0, bit * height))

    def y_of(bit, channel, net):
        return bit * height + track_y[(channel, net)]

    rows = sorted({y_of(bit, channel, net): "metal2" for bit in range(RCA8_BITS) for channel, net in track_y}.items())
    grid = sky130.routing_grid("rca8", [(0, "metal3"), (carry_x, "metal3"), (width, "metal3")], rows,
                               (width, RCA8_BITS * height))
    ys = [y for y, _ in rows]

    def column(index, low, high):
        top.route(grid=grid, mn=[[index, ys.index(low)], [index, ys.index(high)]], via_tag=[True, True])

    column(1, y_of(0, "bottom", "VSS"), y_of(0, "middle", "CI"))
    for bit in range(1, RCA8_BITS):
        column(1, y_of(bit - 1, "top", "CO"), y_of(bit, "middle", "CI"))
        column(0, y_of(bit - 1, "bottom", "VSS"), y_of(bit, "bottom", "VSS"))
        column(2, y_of(bit - 1, "top", "VDD"), y_of(bit, "top", "VDD"))

    # PORTS
    def label(net, side, name, bit):
        y = y_of(bit, side, net)
        low, high = spans[(side, net)]
        x = snap((low + high) / 2)
        half = sky130.WIDTH["metal2"] // 2
        top.append(Pin(xy=[[x - LABEL_LENGTH // 2, y - half], [x + LABEL_LENGTH // 2, y + half]],
                       layer=["metal2", "pin"], netname=name))

    for bit in range(RCA8_BITS):
        label("A", "middle", f"A{bit}", bit)
        label("B", "middle", f"B{bit}", bit)
        label("S", "bottom", f"S{bit}", bit)
    label("CO", "top", "COUT", RCA8_BITS - 1)
    label("VDD", "top", "VDD", 0)
    label("VSS", "bottom", "VSS", 0)

    # EXPORT
    library = Library(name="solvesense")
    library.append(adder)
    library.append(top)
    script = laygo2.interface.magic.export(
        library, cellname=["rca8_fa", "rca8"], libpath=str(work), scale=sky130.MAGIC_SCALE, tech_library=kit["pdk"])
    return write_gds(kit, devlib, script, [("solvesense_rca8_fa", "rca8_fa"), ("solvesense_rca8", "rca8")], gds,
                     work / "magic")
