"""laygo2 templates and grids of SKY130, in nm, with Magic's layer names."""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate, UserDefinedTemplate

from .devices import LIBNAME

MANUFACTURING_GRID = 5
MAGIC_SCALE = 0.2       # nm to Magic internal units of 5 nm

WIDTH = {"metal1": 230, "metal2": 300, "metal3": 400, "metal4": 400}
SPACING = {"metal1": 140, "metal2": 140, "metal3": 300, "metal4": 300}

# VIAS
# Each via is a cut layer box with the metal boxes that meet the enclosure rules around it.
VIA_BOXES = {
    "via1": {"via1": (260, 260), "metal1": (260, 320), "metal2": (320, 260)},
    "via2": {"via2": (280, 280), "metal2": (370, 300), "metal3": (330, 330)},
    "via3": {"via3": (320, 320), "metal3": (320, 380), "metal4": (330, 330)},
}


def _via_template(name):
    boxes = VIA_BOXES[name]

    def bbox(params=None):
        width = max(size[0] for size in boxes.values())
        height = max(size[1] for size in boxes.values())
        return np.array([[-width // 2, -height // 2], [width // 2, height // 2]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {}
        # metals first, so Magic paints the cut over them
        for layer, (width, height) in sorted(boxes.items(), key=lambda item: item[0].startswith("via")):
            elements[layer] = Rect(xy=[[-width // 2, -height // 2], [width // 2, height // 2]], layer=[layer, "drawing"])
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=name, xy=np.array([0, 0]), native_elements=elements,
            shape=shape, pitch=pitch, unit_size=bbox()[1] - bbox()[0], pins={}, transform=transform, params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


VIAS = {name: _via_template(name) for name in VIA_BOXES}
VIA_BETWEEN = {("metal1", "metal2"): "via1", ("metal3", "metal2"): "via2", ("metal4", "metal3"): "via3"}


def device_template(cell, info):
    """NativeInstanceTemplate of a generated primitive; its origin is the primitive's own."""
    left, bottom, right, top = info["bbox"]
    pins = {}
    for kind in ("gate", "sd", "bulk", "top", "bottom"):
        for index, (x0, y0, x1, y1) in enumerate(info.get(kind, [])):
            layer = "metal4" if kind == "top" else "metal3" if kind == "bottom" else "metal1"
            pins[f"{kind}{index}"] = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=f"{kind}{index}")
    return NativeInstanceTemplate(libname=LIBNAME, cellname=cell, bbox=np.array([[left, bottom], [right, top]]), pins=pins)


def placement_grid():
    """Placement on the manufacturing grid, so that generated primitives keep their own geometry."""
    grid = OneDimGrid(name="place", scope=[0, MANUFACTURING_GRID], elements=[0])
    return PlacementGrid(name="placement", vgrid=grid, hgrid=grid)


def routing_grid(name, columns, rows, extent):
    """A routing grid of vertical lines on their own layers and horizontal metal2 tracks.

    columns: sorted (x, layer) of the vertical lines; rows: sorted (y, layer) of the horizontal ones.
    Vias are placed where a vertical line meets a horizontal one of the next layer.
    """
    xs = [x for x, _ in columns]
    ys = [y for y, _ in rows]
    if len(set(xs)) != len(xs) or len(set(ys)) != len(ys):
        raise ValueError(f"routing grid {name}: two lines share a position")
    vgrid = OneDimGrid(name=f"{name}_v", scope=[0, extent[0]], elements=xs)
    hgrid = OneDimGrid(name=f"{name}_h", scope=[0, extent[1]], elements=ys)
    vlayers = [layer for _, layer in columns]
    hlayers = [layer for _, layer in rows]
    viamap = np.empty((len(xs), len(ys)), dtype=object)
    for i, vlayer in enumerate(vlayers):
        for j, hlayer in enumerate(hlayers):
            via = VIA_BETWEEN.get((vlayer, hlayer))
            viamap[i, j] = VIAS[via] if via else None
    # wires run half a via past each end, so the via's own metal is covered
    half = {layer: max(max(VIA_BOXES[via][layer]) for via in VIA_BOXES if layer in VIA_BOXES[via]) // 2
            for layer in WIDTH}

    def mapping(values):
        return CircularMapping(np.array(values, dtype=object), dtype=object)

    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping(np.array([WIDTH[layer] for layer in vlayers])),
        hwidth=CircularMapping(np.array([WIDTH[layer] for layer in hlayers])),
        vextension=CircularMapping(np.array([half[layer] for layer in vlayers])),
        hextension=CircularMapping(np.array([half[layer] for layer in hlayers])),
        vlayer=mapping([[layer, "drawing"] for layer in vlayers]),
        hlayer=mapping([[layer, "drawing"] for layer in hlayers]),
        pin_vlayer=mapping([[layer, "pin"] for layer in vlayers]),
        pin_hlayer=mapping([[layer, "pin"] for layer in hlayers]),
        viamap=CircularMappingArray(viamap, dtype=object),
        primary_grid="vertical",
    )
