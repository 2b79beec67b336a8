"""`tallybus drc <cell>|all`: the kit's run_drc.py (--no_density, extra rules ON) on each cell.

The count comes from the .lyrdb (every <item>), never from the exit code.
"""
import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from multiprocessing import Pool
from pathlib import Path

from .. import paths
from ..errors import TallyError


def kit_python():
    return os.environ.get("PYTHON_EXE") or shutil.which("python3")


def count_lyrdb(path):
    """{category: number of items} from a KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise TallyError(path, f"unreadable report database: {e}")
    out = {}
    items = root.find("items")
    if items is None:
        raise TallyError(path, "report database has no <items> section")
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        out[cat] = out.get(cat, 0) + 1
    return out


def run_drc(gds, top, run_dir, mp=1):
    """Run the kit deck; returns {category: count}. Raises if no report was written."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    script = paths.kit("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    env = dict(os.environ, PDK="ihp-sg13g2")
    cmd = [kit_python(), str(script), f"--path={Path(gds).resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", "--no_density", f"--mp={mp}"]
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True)
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise TallyError(gds, f"run_drc.py wrote no .lyrdb (exit {p.returncode}); see {run_dir / 'run_drc.log'}")
    total = {}
    for db in dbs:
        for k, n in count_lyrdb(db).items():
            total[k] = total.get(k, 0) + n
    return total


def drc_cell(cell, gds=None):
    t0 = time.time()
    gds = Path(gds) if gds else paths.BUILD / "gds" / f"{cell}.gds"
    if not gds.exists():
        raise TallyError(gds, "GDS missing: run `tallybus build`")
    run_dir = paths.BUILD / "drc" / (cell if not gds.parent.name == "faults" else f"fault-{gds.stem}")
    errs = run_drc(gds, cell, run_dir)
    res = {"cell": cell, "gds": str(gds), "errors": errs, "count": sum(errs.values()),
           "seconds": round(time.time() - t0, 2)}
    paths.write_atomic(run_dir.with_suffix(".json"), json.dumps(res, indent=1))
    return res


def _one(a):
    try:
        return drc_cell(*a)
    except TallyError as e:
        return {"cell": a[0], "error": str(e), "count": None}


def add_arguments(p):
    p.add_argument("cell", help="cell name or 'all'")
    p.add_argument("--gds", default=None, help="GDS to check (default build/gds/<cell>.gds)")
    p.add_argument("-j", "--jobs", type=int, default=0)


def run(args):
    from .. import spec
    cells = spec.layout_cells() if args.cell == "all" else [args.cell]
    work = [(c, args.gds) for c in cells]
    if len(work) == 1:
        res = [_one(work[0])]
    else:
        with Pool(args.jobs or None) as pool:
            res = pool.map(_one, work, chunksize=1)
    bad = 0
    for r in res:
        if r.get("error"):
            print(f"{r['cell']}: DRC ERROR {r['error']}")
            bad += 1
        elif r["count"]:
            print(f"{r['cell']}: DRC {r['count']} errors {r['errors']}")
            bad += 1
        else:
            print(f"{r['cell']}: DRC clean ({r['seconds']} s)")
    return 1 if bad else 0
