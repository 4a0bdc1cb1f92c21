"""Merge the one-cell Liberty files into the corner's library (build/lib/calef_KIT_CORNER.lib)."""
from pathlib import Path

from liberty.parser import parse_liberty

from .. import config
from . import writer


def read(path):
    path = Path(path)
    if not path.is_file():
        raise writer.LibertyError(f"{path}: not found; run the liberty stage")
    try:
        return parse_liberty(path.read_text())
    except Exception as e:  # the parser raises its own error kinds
        raise writer.LibertyError(f"{path}: unreadable Liberty: {str(e).splitlines()[0]}") from None


def merge(cfg, corner, cells, build=config.BUILD):
    libs = [read(Path(build) / "lib" / "cells" / f"{c}.lib") for c in cells]
    lib = libs[0]
    templates = {g.args[0]: g for l in libs for g in l.groups if g.group_name == "lu_table_template"}
    others = [g for g in lib.groups if g.group_name not in ("lu_table_template", "cell")]
    lib.groups = others + [templates[k] for k in sorted(templates)] + \
        [g for l in libs for g in l.groups if g.group_name == "cell"]
    out = Path(build) / "lib" / f"calef_{cfg['kit']['name']}_{corner['name']}.lib"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(writer.library_text(lib, corner, cells))
    tmp.replace(out)
    return out
