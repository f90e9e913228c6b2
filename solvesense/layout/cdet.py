"""Layout generator of cdet: one device row, a metal2 channel above and below it, MIM capacitors on top."""

from pathlib import Path

import laygo2.interface.magic
from laygo2.object.database import Design, Library

from ..topology import CAPS, MOS, PORTS, PROBED
from . import sky130
from .devices import LayoutError, device_cells, mim_cell, mos_cell
from .row import device_library, median_x, pin_points, place, snap, write_gds

ROW_ORDER = [
    "sensor", "mbleed", "mp1", "mp2", "mn1", "mn2", "mzero", "mbypass", "mbuf2_p", "mbuf2_n", "mbuf1_p", "mbuf1_n",
    "mres", "minv_p", "minv_n", "mnor_pa", "mnor_pb", "mnor_na", "mnor_nb",
]
CAP_ORDER = ["ccouple", "cmono"]

DEVICE_GAP = 1400       # between guard rings, above the nwell spacing rule
CHANNEL_GAP = 900       # from the device row to the first track
TRACK_PITCH = 600
JUMPER_PITCH = 1000
PIN_CLEARANCE = 400     # from a jumper to a device pin's line, which it would otherwise run over the channel's height
CAP_GAP = 2000          # between capacitors, and from the top channel to them
VIA3_DROP = 2000        # from the bottom plate's edge to the via of the top plate, past capm.11
MARGIN = 1000

# Supply tracks and quiet nets keep the amplifier's input and output apart, against Miller coupling,
# and TRIG away from mono_n3, whose kick at the trigger's fall broke the latch. buf_n swings the full supply at
# each trigger and amp_out holds its charge for microseconds, so buf_n's gate track runs next to the row with a
# VSS track between it and the amplifier's tracks (R24).
BOTTOM_TRACKS = ["VSS", "amp_in", "VLOG", "VDD", "amp_out", "nor_x", "mono_n2", "mono_n3", "mono_n1", "buf_n", "REQ"]
TOP_TRACKS = ["buf_n", "VSS", "VLOG", "amp_in", "VDD", "amp_out", "TRIG", "mono_n1", "mono_n3", "mono_n2"]
SHIELDS = {"VSS": "buf_n"}      # a track with no pins of its own, and the track whose length it covers


def generate(design, folder):
    """Draw cdet under folder and return the path of the GDS written by Magic."""
    kit = design["kit"]
    folder = Path(folder).resolve()
    gds = folder / "cdet.gds"
    gds.unlink(missing_ok=True)
    devlib = folder / "devlib"
    cells = device_cells(design)
    info, templates = device_library(kit, cells, devlib)
    mos_by_role = {mos.role: mos for mos in MOS}
    cap_by_role = {cap.role: cap for cap in CAPS}
    if sorted(ROW_ORDER) != sorted(mos_by_role) or sorted(CAP_ORDER) != sorted(cap_by_role):
        raise LayoutError("the row or capacitor order does not name every device of the topology")

    dsn = Design(name="cdet", libname="solvesense")

    # DEVICE ROW
    # The row sits high enough for the bottom channel to stay above zero.
    row_bottom = MARGIN + CHANNEL_GAP + (len(BOTTOM_TRACKS) - 1) * TRACK_PITCH
    row_top = row_bottom
    cursor = MARGIN
    bottom_pins, top_pins = [], []
    for role in (role for role in ROW_ORDER if role in design["mos"]):
        mos = mos_by_role[role]
        cell = mos_cell(mos.type, design["mos"][role])
        left, bottom, right, top = info[cell]["bbox"]
        origin = (cursor - left, row_bottom - bottom)
        place(dsn, templates[cell], f"I{role}", origin)
        row_top = max(row_top, row_bottom + top - bottom)
        pins_below, pins_above = pin_points(mos, info[cell], origin)
        bottom_pins += pins_below
        top_pins += pins_above
        cursor += right - left + DEVICE_GAP
    row_right = cursor - DEVICE_GAP

    # CHANNELS
    track_y = {}
    for index, net in enumerate(BOTTOM_TRACKS):
        track_y[("bottom", net)] = row_bottom - CHANNEL_GAP - index * TRACK_PITCH
    for index, net in enumerate(TOP_TRACKS):
        track_y[("top", net)] = row_top + CHANNEL_GAP + index * TRACK_PITCH
    channel_top = max(track_y.values())
    jumper_nets = [net for net in TOP_TRACKS if net in BOTTOM_TRACKS]

    # CAPACITORS
    cap_bottom = channel_top + CAP_GAP
    cursor = MARGIN
    cap_columns = []          # (x, layer, net, y from, via3 row or None)
    top_edge = 0
    for role in CAP_ORDER:
        cap = cap_by_role[role]
        cell = mim_cell(design["cap"][role])
        left, bottom, right, top = info[cell]["bbox"]
        plate = info[cell]["bottom"][0]
        origin = (cursor - left, cap_bottom + VIA3_DROP + 400 - plate[1])
        place(dsn, templates[cell], f"I{role}", origin)
        plate_left = plate[0] + origin[0]
        plate_bottom = plate[1] + origin[1]
        top_plate = info[cell]["top"][0]
        cap_columns.append((snap(plate_left + 500), "metal3", cap.bottom, plate_bottom + 500, None))
        x_top = snap(top_plate[0] + origin[0] + 1500)
        via3_y = plate_bottom - VIA3_DROP
        cap_columns.append((x_top, "metal4", cap.top, top_plate[1] + origin[1] + 500, via3_y))
        top_edge = max(top_edge, origin[1] + top)
        cursor += right - left + CAP_GAP

    # Each jumper crosses the row near its own pins, clear of the capacitor columns and device pin lines.
    pin_xs = {x for x, _, _ in bottom_pins + top_pins}
    taken = [x for x, _, _, _, _ in cap_columns]
    jumper_x = {}
    wanted = {net: median_x(bottom_pins + top_pins, net) for net in jumper_nets}
    for net in sorted(jumper_nets, key=lambda name: wanted[name]):
        x = wanted[net]
        while any(abs(x - pin) < PIN_CLEARANCE for pin in pin_xs) or any(abs(x - other) < JUMPER_PITCH
                                                                          for other in taken):
            x += sky130.MANUFACTURING_GRID * 10
        jumper_x[net] = x
        taken.append(x)
    extent_x = max(cursor, row_right, max(jumper_x.values())) + MARGIN

    # ROUTING GRID
    columns = {}
    for x, _, _ in bottom_pins + top_pins:
        columns[x] = "metal1"
    for x in jumper_x.values():
        columns[x] = "metal3"
    for index, (x, layer, net, y, via3_y) in enumerate(cap_columns):
        # a capacitor's column must not land on a device pin's line
        while x in columns:
            x += sky130.MANUFACTURING_GRID
        cap_columns[index] = (x, layer, net, y, via3_y)
        columns[x] = "metal3"
    rows = {}
    for y in track_y.values():
        rows[y] = "metal2"
    for _, y, _ in bottom_pins + top_pins:
        rows.setdefault(y, "metal2")
    for _, _, _, y, via3_y in cap_columns:
        rows.setdefault(y, "metal2")
        if via3_y is not None:
            rows[via3_y] = "metal3"
    extent = (extent_x, top_edge + MARGIN)
    grid = sky130.routing_grid("cdet", sorted(columns.items()), sorted(rows.items()), extent)
    cap_grid = sky130.routing_grid(
        "cdet_cap",
        sorted((x, "metal4") for x, layer, _, _, via3_y in cap_columns if via3_y is not None),
        sorted(rows.items()), extent,
    )
    xs = list(grid.vgrid.elements)
    ys = list(grid.hgrid.elements)

    def mn(x, y):
        return [xs.index(x), ys.index(y)]

    # ROUTES
    for side, pins in (("bottom", bottom_pins), ("top", top_pins)):
        for net in dict.fromkeys(net for _, _, net in pins):
            points = [mn(x, y) for x, y, pin_net in pins if pin_net == net]
            if net in jumper_x:
                points.append(mn(jumper_x[net], track_y[(side, net)]))
            track = ys.index(track_y[(side, net)])
            if len(points) == 1:
                dsn.route(grid=grid, mn=[points[0], [points[0][0], track]], via_tag=[False, True])
            else:
                dsn.route_via_track(grid=grid, mn=points, track=[None, track])
    for net, x in jumper_x.items():
        dsn.route(grid=grid, mn=[mn(x, track_y[("bottom", net)]), mn(x, track_y[("top", net)])], via_tag=[True, True])
    for net, covered in SHIELDS.items():
        xs_covered = [x for x, _, pin_net in top_pins if pin_net == covered] + [jumper_x[covered], jumper_x[net]]
        track = track_y[("top", net)]
        dsn.route(grid=grid, mn=[mn(min(xs_covered), track), mn(max(xs_covered), track)])
    cap_xs = list(cap_grid.vgrid.elements)
    for x, layer, net, y, via3_y in cap_columns:
        track = track_y[("top", net)]
        if via3_y is None:
            dsn.route(grid=grid, mn=[mn(x, y), mn(x, track)], via_tag=[False, True])
        else:
            dsn.route(grid=cap_grid, mn=[[cap_xs.index(x), ys.index(y)], [cap_xs.index(x), ys.index(via3_y)]],
                      via_tag=[False, True])
            dsn.route(grid=grid, mn=[mn(x, via3_y), mn(x, track)], via_tag=[False, True])
        # the capacitor's track must reach its column
        end = _track_end(top_pins, jumper_x, net, x)
        if end != x:
            dsn.route(grid=grid, mn=[mn(x, track), mn(end, track)])

    # PORTS AND PROBES
    labels = []
    for net in PORTS + PROBED:
        side = "top" if net == "TRIG" else "bottom"
        y = track_y[(side, net)]
        xs_net = [x for x, _, pin_net in (bottom_pins if side == "bottom" else top_pins) if pin_net == net]
        x0, x1 = min(xs_net), max(xs_net)
        if net in PORTS:
            dsn.pin(name=net, grid=grid, mn=[mn(x0, y), mn(x1, y)], netname=net)
        else:
            labels.append((net, (x0 + x1) // 2, y))

    # EXPORT
    library = Library(name="solvesense")
    library.append(dsn)
    script = laygo2.interface.magic.export(
        library, cellname="cdet", libpath=str(folder), scale=sky130.MAGIC_SCALE, tech_library=kit["pdk"])
    footer = []
    for net, x, y in labels:
        cx, cy = x * sky130.MAGIC_SCALE, y * sky130.MAGIC_SCALE
        footer += [f"box values {cx:.0f} {cy:.0f} {cx:.0f} {cy:.0f}", f"label {net} FreeSans 60 0 0 0 center metal2"]
    return write_gds(kit, devlib, script, [("solvesense_cdet", "cdet")], gds, folder / "magic", footer)


def _track_end(pins, jumper_x, net, x):
    """The track point of a net nearest to x, so that the extension stays short."""
    candidates = [pin_x for pin_x, _, pin_net in pins if pin_net == net]
    if net in jumper_x:
        candidates.append(jumper_x[net])
    return min(candidates, key=lambda value: abs(value - x))
