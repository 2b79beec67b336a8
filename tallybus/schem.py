"""`tallybus schem`: the schematic-level function test. Every cell's hand-written CDL in ngspice at
tt 27 C and ss 125 C (all cells and corners in parallel); fails on any wrong vector."""
import json

from . import funcbench, paths
from . import spec as specmod
from .errors import TallyError


def add_arguments(p):
    p.add_argument("cells", nargs="*", help="cells to test (default: every tb_ cell)")
    p.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(funcbench.CORNERS))
    p.add_argument("--netlist", help="test this netlist instead of the cell's CDL (one cell only)")
    p.add_argument("-j", "--jobs", type=int, default=None)


def run(args):
    names = args.cells or specmod.cell_names()
    if not names:
        raise TallyError(paths.CELLS, "no tb_ cell specs found")
    if args.netlist and len(names) != 1:
        raise TallyError(args.netlist, "--netlist needs exactly one cell")
    specs = [specmod.load(n) for n in names]
    jobs = [(s.name, args.netlist or str(s.cdl), s.name, c) for s in specs for c in args.corners]
    results = funcbench.run_many(jobs, args.jobs)
    bad = 0
    for r in results:
        print(r.summary())
        for f in r.failures():
            print("   ", f)
        bad += not r.ok
    out = [{"cell": r.cell, "corner": r.corner, "temp": r.temp, "vdd": r.vdd, "netlist": r.netlist,
            "ok": r.ok, "vectors": len(r.vectors), "checks": [c.__dict__ for c in r.checks],
            "failures": r.failures()} for r in results]
    paths.write_atomic(paths.BUILD / "schem.json", json.dumps(out, indent=1) + "\n")
    print(f"schem: {len(results) - bad}/{len(results)} cell-corner runs pass")
    return 1 if bad else 0
