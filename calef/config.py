"""The project configuration (config/sky130hd.toml): the one place for numbers."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "config" / "sky130hd.toml"
BUILD = ROOT / "build"


class ConfigError(Exception):
    pass


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration file not found")
    try:
        with open(path, "rb") as f:
            cfg = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise ConfigError(f"{path}: {e}") from None
    cfg["_path"] = str(path)
    return cfg


def expand(text, **fields):
    """Expand $PDK_ROOT (which must be set) and {fields} in a configured path."""
    if "$PDK_ROOT" in text:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ConfigError(f"{text}: PDK_ROOT is not set")
        text = text.replace("$PDK_ROOT", root)
    return text.format(**fields) if fields else text


def corner(cfg, name):
    for c in cfg["corner"]:
        if c["name"] == name:
            return c
    raise ConfigError(f"{cfg['_path']}: no corner named {name!r}")


def full_name(cfg, cell):
    return cfg["kit"]["prefix"] + cell
