"""`tallybus lvs <cell>|all`: the kit's run_lvs.py against cells/<cell>.cdl, judged strictly.

run_lvs.py exits 0 even on a mismatch, and KLayout can call a circuit "Match" with two pins
swapped, so the verdict is read from the .lvsdb: every circuit pair must match and every pin
pair must carry the same name on both sides.
"""
import json
import os
import shutil
import subprocess
import time
from multiprocessing import Pool
from pathlib import Path

from .. import paths
from ..errors import TallyError
from .drc import kit_python


def judge(lvsdb):
    """(ok, reasons) from a .lvsdb."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as e:  # klayout raises RuntimeError on a bad file
        raise TallyError(lvsdb, f"unreadable LVS database: {e}")
    xref = lvs.xref()
    if xref is None:
        raise TallyError(lvsdb, "LVS database has no cross reference (comparison did not run)")
    reasons = []
    M = db.NetlistCrossReference
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        reasons.append("no circuit pairs")
    for cp in pairs:
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if a is None or b is None:
            reasons.append(f"circuit {name} only on one side")
            continue
        if cp.status() != M.Match:
            reasons.append(f"circuit {name}: status {cp.status()}")
        for pp in xref.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            na = pa.name() if pa else None
            nb = pb.name() if pb else None
            if na is None or nb is None or na.upper() != nb.upper():
                reasons.append(f"circuit {name}: layout pin {na} pairs schematic pin {nb}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (M.Match, M.MatchWithWarning):
                a_, b_ = np_.first(), np_.second()
                reasons.append(f"net {a_.name if a_ else None}/{b_.name if b_ else None}: status {np_.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in (M.Match, M.MatchWithWarning):
                reasons.append(f"device {dp.first().expanded_name() if dp.first() else None}/"
                               f"{dp.second().expanded_name() if dp.second() else None}: status {dp.status()}")
    return (not reasons), reasons


def run_lvs(gds, cdl, top, run_dir):
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    script = paths.kit("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    env = dict(os.environ, PDK="ihp-sg13g2")
    cmd = [kit_python(), str(script), f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
           f"--topcell={top}", f"--run_dir={run_dir.resolve()}"]
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True)
    (run_dir / "run_lvs.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise TallyError(gds, f"run_lvs.py wrote no .lvsdb (exit {p.returncode}); see {run_dir / 'run_lvs.log'}")
    return judge(dbs[0])


def lvs_cell(cell, gds=None, cdl=None):
    t0 = time.time()
    gds = Path(gds) if gds else paths.BUILD / "gds" / f"{cell}.gds"
    cdl = Path(cdl) if cdl else paths.CELLS / f"{cell}.cdl"
    for f in (gds, cdl):
        if not f.exists():
            raise TallyError(f, "file missing")
    run_dir = paths.BUILD / "lvs" / (cell if gds.parent.name == "gds" else f"other-{gds.stem}")
    ok, reasons = run_lvs(gds, cdl, cell, run_dir)
    res = {"cell": cell, "gds": str(gds), "match": ok, "reasons": reasons, "seconds": round(time.time() - t0, 2)}
    paths.write_atomic(run_dir.with_suffix(".json"), json.dumps(res, indent=1))
    return res


def _one(a):
    try:
        return lvs_cell(*a)
    except TallyError as e:
        return {"cell": a[0], "error": str(e), "match": False, "reasons": [str(e)]}


def add_arguments(p):
    p.add_argument("cell", help="cell name or 'all'")
    p.add_argument("--gds", default=None)
    p.add_argument("--cdl", default=None)
    p.add_argument("-j", "--jobs", type=int, default=0)


def run(args):
    from .. import spec
    cells = spec.layout_cells() if args.cell == "all" else [args.cell]
    work = [(c, args.gds, args.cdl) for c in cells]
    if len(work) == 1:
        res = [_one(work[0])]
    else:
        with Pool(args.jobs or paths.cores()) as pool:
            res = pool.map(_one, work, chunksize=1)
    bad = 0
    for r in res:
        if r["match"]:
            print(f"{r['cell']}: LVS match ({r['seconds']} s)")
        else:
            bad += 1
            print(f"{r['cell']}: LVS MISMATCH: " + "; ".join(r["reasons"][:6]))
    return 1 if bad else 0
