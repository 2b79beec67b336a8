"""`tallybus datasheet`: one page per cell, build/datasheets/<cell>.pdf (matplotlib), and the
same numbers as text in docs/datasheets/<cell>.md (committed).

Sources: the spec (pins, function table), the layout build/gds/<cell>.gds (picture drawn from
its shapes with klayout.db; area from the prBoundary), the characterisation results
build/char/<corner>/<cell>.json as written into the Liberty files (same rounding), the
off-leakage results build/leakage/leakage.json (tri-states), and reports/keeper.md (keeper)."""
import json
import re

from . import liberty, paths
from . import spec as specmod
from .char import kitlib, load_result
from .errors import TallyError

SLEW_INDEX = 2            # index_1 point for the delay table
LOAD_INDICES = (1, 3, 5)  # index_2 points
CORNERS = ("typ", "slow")
LAYERS = (("Activ", "#2ca02c"), ("GatPoly", "#d62728"), ("Metal1", "#1f77b4"), ("Cont", "#000000"))


def _arcs(res):
    """One row per (related pin, type): the default arc where a pin's arcs are split."""
    seen, out = set(), []
    for a in res["arcs"]:
        k = (a["from"], a["to"], a["type"])
        if a["when"] and any(b["default_of"] and (b["from"], b["to"], b["type"]) == k for b in res["arcs"]):
            continue
        if k in seen and not a["when"]:
            continue
        seen.add(k)
        out.append(a)
    return out


def collect(cell):
    sp = specmod.load(cell)
    d = {"cell": cell, "family": sp.family, "drive": sp.drive, "area": liberty.fmt(liberty.cell_area(cell)),
         "pins": [(p, dr) for p, dr in sp.pins.items()], "function": {}, "timing": {}, "caps": {}}
    for o, out in sp.outputs.items():
        d["function"][o] = {"function": out.function, "three_state": out.three_state, "driver_type": out.driver_type}
    d["truth"] = [(v, sp.expected(v)) for v in sp.vectors()] if sp.inputs else []
    for c in CORNERS:
        r = load_result(cell, c)
        info = kitlib.corner_info(c)
        slew = r["index_1"][SLEW_INDEX]
        loads = [r["index_2"][j] for j in LOAD_INDICES]
        rows = []
        for a in _arcs(r):
            T = a["tables"]
            name = f"{a['from']}->{a['to']}" + (f" ({a['type'].replace('three_state_', '')})" if a["type"] != "combinational" else "") \
                + (f" when {a['when']}" if a["when"] else "")
            rows.append((name, [[liberty.fmt(T[k][SLEW_INDEX][j]) for j in LOAD_INDICES]
                                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]))
        d["timing"][c] = {"slew": liberty.fmt(slew), "loads": [liberty.fmt(x) for x in loads], "rows": rows,
                          "label": f"{c} {info['voltage']:g} V {info['temperature']:g} C",
                          "leak": liberty.fmt(r["cell_leakage_power"])}
        d["caps"][c] = {p: liberty.fmt(v["capacitance"]) for p, v in r["pins"].items() if "capacitance" in v}
        d["caps"][c].update({f"{o} (output)": liberty.fmt(v["capacitance"]) for o, v in r["outputs"].items()
                             if "capacitance" in v})
    if sp.family in ("ebuf", "einv"):
        lp = paths.BUILD / "leakage" / "leakage.json"
        if not lp.is_file():
            raise TallyError(lp, "no off-leakage results: run `make leakage`")
        d["leakage"] = {}
        for r in json.loads(lp.read_text()):
            if r["cell"] == cell:
                d["leakage"][r["corner"]] = [(x["temp"], x["held"], float(liberty.fmt(abs(x["current"])))) for x in r["rows"]]
    if sp.family == "buskeep":
        kp = paths.REPORTS / "keeper.md"
        m = re.search(r"Worst-case hold margin: ([-0-9.]+) V", kp.read_text()) if kp.is_file() else None
        if not m:
            raise TallyError(kp, "no keeper hold margin: run `make keeper`")
        d["keeper_margin"] = m.group(1)
    return d


def markdown(d):
    L = [f"# {d['cell']}", "", f"Family {d['family']}, drive {d['drive']}. Area {d['area']} um2 (layout prBoundary).", "",
         "## Pins", "", "| pin | direction |", "|---|---|"]
    L += [f"| {p} | {dr} |" for p, dr in d["pins"]]
    L += ["", "## Function", ""]
    for o, f in d["function"].items():
        L.append(f"- {o}: function `{f['function']}`" + (f", three_state `{f['three_state']}`" if f["three_state"] else "")
                 + (f", driver_type {f['driver_type']}" if f["driver_type"] else ""))
    if d["truth"]:
        ins = list(d["truth"][0][0])
        outs = list(d["truth"][0][1])
        L += ["", "| " + " | ".join(ins + outs) + " |", "|" + "---|" * (len(ins) + len(outs))]
        for v, e in d["truth"]:
            L.append("| " + " | ".join([str(v[p]) for p in ins] + [str(e[o]) for o in outs]) + " |")
    for c, t in d["timing"].items():
        L += ["", f"## Timing, {t['label']} (input slew {t['slew']} ns; loads {', '.join(t['loads'])} pF)", ""]
        if t["rows"]:
            L += ["| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |", "|---|---|---|---|---|"]
            for name, vals in t["rows"]:
                L.append(f"| {name} | " + " | ".join(" / ".join(v) for v in vals) + " |")
        else:
            L.append("No timing arcs.")
        L += ["", f"Cell leakage (mean over states): {t['leak']} pW."]
    L += ["", "## Pin capacitance (pF)", "", "| pin | " + " | ".join(d["caps"]) + " |", "|---|" + "---|" * len(d["caps"])]
    pins = list(next(iter(d["caps"].values())))
    for p in pins:
        L.append(f"| {p} | " + " | ".join(d["caps"][c][p] for c in d["caps"]) + " |")
    if "leakage" in d:
        temps = sorted({t for rows in d["leakage"].values() for t, _, _ in rows})
        L += ["", "## Off-state output leakage (A, magnitude, worst data input)", "",
              "| corner | Z held at | " + " | ".join(f"{t:g} C" for t in temps) + " |", "|---|---|" + "---|" * len(temps)]
        for c, rows in d["leakage"].items():
            for held in (0, 1):
                L.append(f"| {c} | {'0' if held == 0 else 'VDD'} | " + " | ".join(
                    f"{i:.3g}" for t, h, i in rows if h == held) + " |")
    if "keeper_margin" in d:
        L += ["", f"Keeper hold margin (16 disabled tb_ebuf_16, slow 1.08 V 150 C, vs the receiver's switching point): "
                  f"{d['keeper_margin']} V (reports/keeper.md)."]
    return "\n".join(L) + "\n"


def pdf(d, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon
    from .lef import kit_layers, read_gds, region
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.text(0.05, 0.97, d["cell"], fontsize=18, weight="bold")
    fig.text(0.05, 0.95, f"{d['family']}, drive {d['drive']}, area {d['area']} um2; "
             + "; ".join(f"{o} = {f['function']}" + (f", Z when {f['three_state']}" if f["three_state"] else "")
                         + (f" ({f['driver_type']})" if f["driver_type"] else "") for o, f in d["function"].items()),
             fontsize=8)
    ax = fig.add_axes([0.05, 0.66, 0.42, 0.27])
    ly, c = read_gds(paths.BUILD / "gds" / f"{d['cell']}.gds", d["cell"])
    for key, col in LAYERS:
        for poly in region(c, key, ly).each():
            pts = [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()]
            ax.add_patch(Polygon(pts, closed=True, fc=col, ec=col, alpha=0.35 if key != "Cont" else 0.9, lw=0.3))
    b = region(c, "prBoundary", ly).bbox()
    ax.set_xlim(b.left * ly.dbu, b.right * ly.dbu)
    ax.set_ylim(b.bottom * ly.dbu, b.top * ly.dbu)
    ax.set_aspect("equal")
    ax.set_title("layout (Activ, GatPoly, Cont, Metal1), um", fontsize=7)
    ax.tick_params(labelsize=6)
    # pin table and capacitances
    tx = fig.add_axes([0.52, 0.66, 0.45, 0.27])
    tx.axis("off")
    rows = [[p, dr] + [d["caps"][cc].get(p, "") for cc in d["caps"]] for p, dr in d["pins"]]
    t = tx.table(cellText=rows, colLabels=["pin", "direction"] + [f"C {cc} pF" for cc in d["caps"]], loc="upper center")
    t.set_fontsize(7)
    y = 0.62
    for cc, tm in d["timing"].items():
        fig.text(0.05, y, f"Timing {tm['label']}: input slew {tm['slew']} ns, loads {', '.join(tm['loads'])} pF "
                 f"(values per load, ns); leakage {tm['leak']} pW", fontsize=7, weight="bold")
        if tm["rows"]:
            ta = fig.add_axes([0.05, y - 0.015 - 0.017 * (len(tm["rows"]) + 1), 0.9, 0.017 * (len(tm["rows"]) + 1)])
            ta.axis("off")
            tt = ta.table(cellText=[[n] + [" / ".join(v) for v in vals] for n, vals in tm["rows"]],
                          colLabels=["arc", "cell_rise", "cell_fall", "rise_tran", "fall_tran"], loc="upper center",
                          colWidths=[0.3, 0.175, 0.175, 0.175, 0.175])
            tt.set_fontsize(6)
            y -= 0.03 + 0.017 * (len(tm["rows"]) + 1)
        else:
            y -= 0.03
    if d["truth"] and len(d["truth"]) <= 16:
        ins, outs = list(d["truth"][0][0]), list(d["truth"][0][1])
        ta = fig.add_axes([0.05, 0.03, 0.4, min(0.3, y - 0.05)])
        ta.axis("off")
        tt = ta.table(cellText=[[str(v[p]) for p in ins] + [str(e[o]) for o in outs] for v, e in d["truth"]],
                      colLabels=ins + outs, loc="upper center")
        tt.set_fontsize(6)
    elif d["truth"]:
        fig.text(0.05, y - 0.02, f"Function table: {len(d['truth'])} rows, see docs/datasheets/{d['cell']}.md", fontsize=7)
    if "leakage" in d:
        la = fig.add_axes([0.58, 0.06, 0.38, min(0.25, y - 0.1)])
        for cc, rows in d["leakage"].items():
            for held, ls in ((0, "-"), (1, "--")):
                pts = [(tt_, i) for tt_, h, i in rows if h == held]
                la.semilogy([p[0] for p in pts], [p[1] for p in pts], ls, marker="o", ms=3, label=f"{cc}, Z={'0' if held == 0 else 'VDD'}")
        la.set_xlabel("temperature C", fontsize=7)
        la.set_ylabel("off-state output leakage A", fontsize=7)
        la.tick_params(labelsize=6)
        la.legend(fontsize=5)
        la.grid(True, which="both", lw=0.2)
    if "keeper_margin" in d:
        fig.text(0.52, 0.2, f"Hold margin: {d['keeper_margin']} V\n(16 disabled tb_ebuf_16,\nslow 1.08 V 150 C)", fontsize=9)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.pdf")
    fig.savefig(tmp)
    plt.close(fig)
    tmp.replace(out)


def add_arguments(ap):
    ap.add_argument("cells", nargs="*")


def run(args):
    for cell in args.cells or specmod.layout_cells():
        d = collect(cell)
        paths.write_atomic(paths.REPO / "docs" / "datasheets" / f"{cell}.md", markdown(d))
        pdf(d, paths.BUILD / "datasheets" / f"{cell}.pdf")
        print(f"tallybus datasheet: build/datasheets/{cell}.pdf, docs/datasheets/{cell}.md")
    return 0
