"""Where things are: the kit (read in place), the repo, the build folder."""
import os
from pathlib import Path

from .errors import TallyError

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("TALLYBUS_BUILD", REPO / "build"))
CELLS = REPO / "cells"
LIB = REPO / "lib"
REPORTS = REPO / "reports"
TEMPLATES = REPO / "templates"
SHARED = Path(os.environ.get("TALLYBUS_SHARED", REPO.parent / "shared"))


def cores():
    """Cores this process may run on (what `nproc` says; os.cpu_count() ignores taskset)."""
    return len(os.sched_getaffinity(0))


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise TallyError(root, "kit not found: set PDK_ROOT to the folder that holds ihp-sg13g2")
    return root


def kit(*parts):
    """A kit file, which must exist."""
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise TallyError(p, "kit file missing")
    return p


def stdcell(*parts):
    return kit("libs.ref", "sg13g2_stdcell", *parts)


def write_atomic(path, text):
    """Write via a temp file so that a failure never leaves a half-written output."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
