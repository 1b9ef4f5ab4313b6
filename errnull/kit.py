"""Kit start-up file"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / KIT


def spiceinit(folder, lines=(), osdi=()):
    """Write the kit's .spiceinit into a run folder, with its paths resolved and one thread."""
    source = kit_root() / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise KitError(f"no start-up file at {source}")
    text = source.read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(kit_root())).replace("$PDK_ROOT", str(kit_root().parent))
    if "osdi" not in text:
        raise KitError(f"{source} loads no compiled device models")
    for path in osdi:
        if not Path(path).is_file():
            raise KitError(f"missing compiled model {path}")
    extra = ["set num_threads=1", "set ng_nomodcheck", *lines, *(f"osdi {path}" for path in osdi)]
    target = Path(folder) / ".spiceinit"
    target.write_text(text.rstrip("\n") + "\n\n* run settings\n" + "\n".join(extra) + "\n")
    return target
