"""Reader of the sized design files in design/."""

import math
import tomllib
from pathlib import Path

from .kits import load_kit
from .topology import CAPS, MOS, OPTIONAL, RCA8_GROUPS


class DesignError(ValueError):
    pass


def _number(table, role, key):
    if key not in table:
        raise DesignError(f"{role}: size '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{role}: size '{key}' is not a number ({value!r})")
    if not math.isfinite(value):
        raise DesignError(f"{role}: size '{key}' is not finite ({value!r})")
    return float(value)


def _on_grid(role, key, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"{role}: {key} = {value} um is off the kit's {grid} um grid")


def _check_range(role, key, value, device, model):
    low, high = device[f"{key}_min"], device[f"{key}_max"]
    if value < low - 1e-9:
        raise DesignError(f"{role}: {key} = {value} um is below the legal bin of {model} ({key} >= {low} um)")
    if value > high + 1e-9:
        raise DesignError(f"{role}: {key} = {value} um is above the legal bin of {model} ({key} <= {high} um)")


def _roles(cell):
    """Sized MOS roles with their device type, and capacitor roles, of a cell."""
    if cell == "cdet":
        return {mos.role: mos.type for mos in MOS}, [cap.role for cap in CAPS]
    if cell == "rca8":
        return dict(RCA8_GROUPS), []
    raise DesignError(f"unknown cell '{cell}' (known: cdet, rca8)")


def parse_design(data):
    """Check a design table and return it with its kit; raise DesignError on any fault."""
    if not isinstance(data, dict):
        raise DesignError("design file holds no table")
    if "kit" not in data:
        raise DesignError("design file names no kit")
    cell = data.get("cell", "cdet")
    mos_roles, cap_roles = _roles(cell)
    try:
        kit = load_kit(data["kit"])
    except ValueError as error:
        raise DesignError(str(error)) from None
    grid = kit["grid_um"]
    sizes = data.get("mos", {})
    caps = data.get("cap", {})
    for role in sizes:
        if role not in mos_roles:
            raise DesignError(f"unknown device '{role}' in [mos]")
    for role in caps:
        if role not in cap_roles:
            raise DesignError(f"unknown capacitor '{role}' in [cap]")

    design = {"kit": kit, "cell": cell, "mos": {}, "cap": {}}
    for role, kind in mos_roles.items():
        if role not in sizes and cell == "cdet" and role in OPTIONAL:
            continue
        if role not in sizes:
            raise DesignError(f"{role}: no sizes given (table [mos.{role}])")
        table = sizes[role]
        device = kit["device"][kind]
        entry = {}
        for key in ("w", "l"):
            value = _number(table, role, key)
            _check_range(role, key, value, device, device["model"])
            _on_grid(role, key, value, grid)
            entry[key] = value
        fingers = table.get("nf")
        if fingers is None:
            raise DesignError(f"{role}: size 'nf' is missing")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{role}: nf must be a whole number of at least 1 ({fingers!r})")
        entry["nf"] = fingers
        design["mos"][role] = entry

    device = kit["device"]["mim"]
    for role in cap_roles:
        if role not in caps:
            raise DesignError(f"{role}: no sizes given (table [cap.{role}])")
        entry = {}
        for key in ("w", "l"):
            value = _number(caps[role], role, key)
            _check_range(role, key, value, device, device["model"])
            _on_grid(role, key, value, grid)
            entry[key] = value
        design["cap"][role] = entry
    if cell == "cdet":
        design["trigger"] = _trigger(data.get("trigger"))
        design["wiring"] = _wiring(data.get("wiring", {}))
    return design


WIRING = ("amp_in_ff", "amp_out_ff", "amp_in_out_ff", "ccouple_ff", "buf_n_amp_in_ff", "buf_n_amp_out_ff")


def _wiring(table):
    """Estimated layout capacitances of the amplifier's nets, in fF; none may be negative."""
    if not isinstance(table, dict):
        raise DesignError("wiring must be a table of capacitances in fF")
    for key in table:
        if key not in WIRING:
            raise DesignError(f"wiring: unknown capacitance '{key}' (known: {', '.join(WIRING)})")
    values = {key: _number(table, "wiring", key) for key in table}
    for key, value in values.items():
        if value < 0:
            raise DesignError(f"wiring: {key} must not be negative ({value!r})")
    return values


def _trigger(table):
    """Trigger width and delay after the operand edge a corner, and the least launch delay after REQ rises, in ns."""
    if not isinstance(table, dict):
        raise DesignError("no [trigger] table (width_ns and delay_ns a corner, launch_min_ns)")
    widths = _per_corner(table, "width_ns")
    delays = _per_corner(table, "delay_ns")
    for corner, width in widths.items():
        if width <= 0:
            raise DesignError(f"trigger: the width at {corner} must be positive ({width!r})")
    for corner, delay in delays.items():
        if delay < 0:
            raise DesignError(f"trigger: the delay at {corner} must not be negative ({delay!r})")
    if set(widths) != set(delays):
        raise DesignError(f"trigger: width_ns and delay_ns must name the same corners "
                          f"({', '.join(sorted(widths))} against {', '.join(sorted(delays))})")
    launch = _number(table, "trigger", "launch_min_ns")
    if launch < 0:
        raise DesignError(f"trigger: launch_min_ns must not be negative ({launch!r})")
    return {"width_ns": widths, "delay_ns": delays, "launch_min_ns": launch}


def _per_corner(table, key):
    values = table.get(key)
    if not isinstance(values, dict) or not values:
        raise DesignError(f"trigger: {key} must give a value for each corner")
    return {corner: _number(values, "trigger", corner) for corner in values}


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    design = parse_design(data)
    design["path"] = path
    return design


def mim_capacitance_ff(kit, w, l):
    """MIM capacitance as the kit's model computes it: area and perimeter through the width bias."""
    device = kit["device"]["mim"]
    return device["area_ff_um2"] * (w + device["dw_um"]) * (l + device["dw_um"])
