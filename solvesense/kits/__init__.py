"""Process kit descriptions, one TOML file a kit."""

import os
import tomllib
from pathlib import Path

KIT_DIR = Path(__file__).parent


class KitError(ValueError):
    pass


def known_kits():
    return sorted(path.stem for path in KIT_DIR.glob("*.toml"))


def load_kit(name):
    path = KIT_DIR / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"unknown kit '{name}' (known: {', '.join(known_kits())})")
    with open(path, "rb") as handle:
        kit = tomllib.load(handle)
    kit["path"] = path
    return kit


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_file(kit, key):
    """Absolute path of a file of the process kit, such as its models or magicrc."""
    path = pdk_root() / kit["pdk"] / kit[key]
    if not path.exists():
        raise KitError(f"{key} of kit {kit['name']} not found at {path}")
    return path
