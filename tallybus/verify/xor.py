"""`tallybus xor`: no tb_ cell may equal a kit cell. KLayout XOR of Activ, GatPoly and Metal1
between every tb_ cell and every kit cell of the same width (the kit cell as drawn and mirrored
in X); an empty XOR on all three layers means a copy. reports/xor.md gets the closest pair."""
from pathlib import Path

import klayout.db as db

from .. import paths
from ..errors import TallyError
from ..lef import kit_layers, read_gds, region

LAYERS = ("Activ", "GatPoly", "Metal1")


def width(layout, cell):
    b = region(cell, "prBoundary", layout).bbox()
    if b.empty():
        raise TallyError(cell.name, "no prBoundary")
    return b.width()


def layers_of(layout, cell):
    return {k: region(cell, k, layout) for k in LAYERS}


def mirrored(regs, w):
    t = db.Trans(db.Trans.M90, w, 0)
    return {k: r.transformed(t) for k, r in regs.items()}


def xor_areas(a, b):
    return {k: (a[k] ^ b[k]).area() for k in LAYERS}


def compare(tb_cells, kit_layout, kit_names, gds_of):
    """Rows (tb, kit, orientation, {layer: area dbu^2}); tb cells without a same-width kit cell
    get a row with kit None."""
    kit = {}
    for n in kit_names:
        c = kit_layout.cell(n)
        kit.setdefault(width(kit_layout, c), []).append((n, layers_of(kit_layout, c)))
    rows = []
    for tb in tb_cells:
        ly, c = read_gds(gds_of(tb), tb)
        if abs(ly.dbu - kit_layout.dbu) > 1e-12:
            raise TallyError(gds_of(tb), f"database unit {ly.dbu} differs from the kit's")
        w = width(ly, c)
        mine = layers_of(ly, c)
        same = kit.get(w, [])
        if not same:
            rows.append((tb, None, None, None, w))
        for n, regs in same:
            rows.append((tb, n, "R0", xor_areas(mine, regs), w))
            rows.append((tb, n, "MX", xor_areas(mine, mirrored(regs, w)), w))
    return rows


def kit_cell_names(layout):
    """Kit cells: the top cells of the kit GDS that have a prBoundary."""
    l, d = kit_layers()["prBoundary"]
    li = layout.find_layer(l, d)
    return sorted(c.name for c in layout.top_cells() if li is not None and not c.bbox_per_layer(li).empty())


def report(rows, dbu, ncells, nkit):
    um2 = dbu * dbu
    pairs = [r for r in rows if r[1] is not None]
    lines = ["# KLayout XOR of tb_ cells against same-width kit cells", "",
             f"Written by `tallybus xor`: {ncells} tb_ cells, {nkit} kit cells (`sg13g2_stdcell.gds`), "
             f"{len(pairs)} comparisons (kit cell as drawn, R0, and mirrored in X, MX) on {', '.join(LAYERS)}.", ""]
    equal = [r for r in pairs if sum(r[3].values()) == 0]
    if pairs:
        best = min(pairs, key=lambda r: (sum(r[3].values()), r[0], r[1], r[2]))
        tot = sum(best[3].values()) * um2
        lines += [f"Closest pair: `{best[0]}` vs `{best[1]}` ({best[2]}), width {best[4] * dbu:g} um: "
                  f"remaining XOR area {tot:.4f} um2 "
                  f"({', '.join(f'{k} {v * um2:.4f}' for k, v in best[3].items())}).", ""]
    lines += [f"Pairs with an empty XOR (equal to a kit cell): {len(equal)}.", "",
              "| tb_ cell | width um | same-width kit cells | closest kit cell | XOR area um2 (Activ / GatPoly / Metal1) |",
              "|---|---|---|---|---|"]
    by = {}
    for r in rows:
        by.setdefault(r[0], []).append(r)
    for tb in sorted(by):
        rs = [r for r in by[tb] if r[1] is not None]
        w = by[tb][0][4] * dbu
        if not rs:
            lines.append(f"| {tb} | {w:g} | 0 | none of this width | - |")
            continue
        b = min(rs, key=lambda r: (sum(r[3].values()), r[1], r[2]))
        lines.append(f"| {tb} | {w:g} | {len({r[1] for r in rs})} | {b[1]} ({b[2]}) | "
                     f"{sum(b[3].values()) * um2:.4f} ({' / '.join(f'{b[3][k] * um2:.4f}' for k in LAYERS)}) |")
    return "\n".join(lines) + "\n", equal


def add_arguments(p):
    p.add_argument("cells", nargs="*", help="tb_ cells (default: every cell spec)")
    p.add_argument("--report", help="default reports/xor.md")


def run(args):
    from .. import spec
    cells = args.cells or spec.layout_cells()
    kit_gds = paths.stdcell("gds", "sg13g2_stdcell.gds")
    kly = db.Layout()
    kly.read(str(kit_gds))
    names = kit_cell_names(kly)
    if not names:
        raise TallyError(kit_gds, "no kit cells with a prBoundary")
    gds = {c: paths.BUILD / "gds" / f"{c}.gds" for c in cells}
    missing = [c for c in cells if not gds[c].exists()]
    have = [c for c in cells if gds[c].exists()]
    rows = compare(have, kly, names, gds.get)
    text, equal = report(rows, kly.dbu, len(have), len(names))
    if missing:
        text += f"\nNot compared, no layout built: {', '.join(missing)}.\n"
    pending = [] if args.cells else [c for c in spec.cell_names() if c not in cells]
    if pending:
        text += (f"\nNot compared, marked `layout_pending` in their specs (no layout yet): "
                 f"{', '.join(pending)}.\n")
    rep = Path(args.report) if args.report else paths.REPORTS / "xor.md"
    paths.write_atomic(rep, text)
    print(text.splitlines()[4] if len(text.splitlines()) > 4 else text)
    for r in equal:
        print(f"EQUAL: {r[0]} equals kit cell {r[1]} ({r[2]}) on {', '.join(LAYERS)}")
    print(rep)
    for c in missing:
        print(f"error: {gds[c]}: layout missing, {c} not compared")
    return 1 if equal or missing else 0
