"""Row template (input 3): measured from the kit's stdcell GDS and LEF, never assumed.

`tallybus template` writes build/template.json and reports/row-template.md.  Each value is
measured on several kit cells; where they disagree the spread is reported and the most
common value is used (ties: the most conservative, i.e. the largest).
"""
import json
import re
import statistics
from collections import Counter
from pathlib import Path

from . import paths
from .errors import TallyError

# Kit cells the template is measured on: simple gates, the muxes and tri-states we complement.
CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_buf_1",
         "sg13g2_mux2_1", "sg13g2_mux4_1", "sg13g2_einvn_2", "sg13g2_ebufn_2", "sg13g2_a21oi_1"]

# (layer name, purpose) as the kit's layer properties file names them.
LAYERS = [("Activ", "drawing"), ("GatPoly", "drawing"), ("Cont", "drawing"), ("Metal1", "drawing"),
          ("Metal1", "pin"), ("Metal1", "text"), ("Via1", "drawing"), ("Metal2", "drawing"),
          ("Metal2", "pin"), ("Metal2", "text"), ("NWell", "drawing"), ("pSD", "drawing"),
          ("nSD", "drawing"), ("prBoundary", "drawing"), ("prBoundary", "boundary")]


def template_path():
    return paths.BUILD / "template.json"


def load(path=None):
    path = Path(path) if path else template_path()
    if not path.exists():
        raise TallyError(path, "row template missing: run `tallybus template` (make template)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise TallyError(path, f"malformed JSON: {e.msg}", line=e.lineno)


def read_lyp(path):
    """name.purpose -> [layer, datatype] from the kit's .lyp."""
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"<name>([^<.]+)\.([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        out.setdefault(f"{m.group(1)}.{m.group(2)}", [int(m.group(3)), int(m.group(4))])
    if not out:
        raise TallyError(path, "no <name>/<source> layer entries found")
    return out


def read_tech_lef(path, site_path):
    res = {}
    m = re.search(r"SITE\s+(\S+)\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(site_path).read_text(), re.S)
    if not m:
        raise TallyError(site_path, "no SITE ... SIZE found")
    text = Path(path).read_text()
    res["site_name"], res["site_width"], res["site_height"] = m.group(1), float(m.group(2)), float(m.group(3))
    for lay in ("Metal1", "Metal2"):
        m = re.search(rf"LAYER\s+{lay}\s*\n(.*?)END\s+{lay}", text, re.S)
        if not m:
            raise TallyError(path, f"LAYER {lay} missing")
        body = m.group(1)
        def field(k):
            f = re.search(rf"\b{k}\s+([\w.]+)", body)
            if not f:
                raise TallyError(path, f"LAYER {lay} has no {k}")
            return f.group(1)
        res[lay] = {"direction": field("DIRECTION"), "pitch": float(field("PITCH")),
                    "offset": float(field("OFFSET")), "width": float(field("WIDTH"))}
    return res


def _pick(vals, name, notes):
    """Most common value; report the spread."""
    c = Counter(round(v, 4) for v in vals)
    top = max(c.values())
    choice = max(v for v, n in c.items() if n == top)
    if len(c) > 1:
        notes.append(f"{name}: kit cells disagree {dict(sorted(c.items()))}; used {choice}")
    return choice


def measure(cells=None):
    import klayout.db as db
    cells = cells or CELLS
    lyp = read_lyp(paths.kit("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    tech = read_tech_lef(paths.stdcell("lef", "sg13g2_tech.lef"), paths.stdcell("lef", "sg13g2_stdcell.lef"))
    gds = paths.stdcell("gds", "sg13g2_stdcell.gds")
    lefp = paths.stdcell("lef", "sg13g2_stdcell.lef")
    leftext = lefp.read_text()
    ly = db.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    layers = {}
    for name, purp in LAYERS:
        key = f"{name}.{purp}"
        if key not in lyp:
            raise TallyError("sg13g2.lyp", f"layer {key} not defined")
        layers[key] = lyp[key]

    def region(cell, key):
        li = ly.find_layer(*layers[key])
        return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()

    per = {}
    for name in cells:
        c = ly.cell(name)
        if c is None:
            raise TallyError(gds, f"kit cell {name} not found")
        m = {}
        # boundary: which prBoundary purpose the kit cells carry
        for purp in ("boundary", "drawing"):
            r = region(c, f"prBoundary.{purp}")
            if not r.is_empty():
                m["prboundary_purpose"] = purp
                bb = r.bbox()
                break
        else:
            raise TallyError(gds, f"{name} has no prBoundary")
        W, H = bb.width() * dbu, bb.height() * dbu
        m["width"], m["height"] = W, H
        lm = re.search(rf"MACRO {name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", leftext, re.S)
        m["lef_width"], m["lef_height"] = float(lm.group(1)), float(lm.group(2))
        # rails: Metal1 in a sliver at the left edge is only the rails
        m1 = region(c, "Metal1.drawing").merged()
        edge = m1 & db.Region(db.Box(0, -bb.height(), 1, 2 * bb.height()))
        rails = sorted(edge.each(), key=lambda p: p.bbox().bottom)
        if len(rails) != 2:
            raise TallyError(gds, f"{name}: expected 2 rails at the cell edge, found {len(rails)}")
        lo, hi = rails[0].bbox(), rails[1].bbox()
        m["rail_vss"] = [lo.bottom * dbu, lo.top * dbu]
        m["rail_vdd"] = [hi.bottom * dbu, hi.top * dbu]
        # rail extent in x (full width?)
        rx = (m1 & db.Region(db.Box(bb.left - 1000, lo.bottom, bb.right + 1000, lo.bottom + 1))).bbox()
        m["rail_x"] = [rx.left * dbu - bb.left * dbu, rx.right * dbu - bb.right * dbu]
        nw = region(c, "NWell.drawing").merged()
        nb = nw.bbox()
        m["nwell_y"] = [nb.bottom * dbu, nb.top * dbu]
        m["nwell_overhang_x"] = [(bb.left - nb.left) * dbu, (nb.right - bb.right) * dbu]
        psd = sorted(region(c, "pSD.drawing").merged().each(), key=lambda p: p.bbox().bottom)
        tie_p, well_p = psd[0].bbox(), psd[-1].bbox()
        m["psd_tie_y"] = [tie_p.bottom * dbu, tie_p.top * dbu]
        m["psd_tie_overhang_x"] = [(bb.left - tie_p.left) * dbu, (tie_p.right - bb.right) * dbu]
        m["psd_pmos_y"] = [well_p.bottom * dbu, well_p.top * dbu]
        m["psd_pmos_overhang_x"] = [(bb.left - well_p.left) * dbu, (well_p.right - bb.right) * dbu]
        m["nsd_shapes"] = region(c, "nSD.drawing").count()
        # ties: Activ that spans the full cell width along each rail
        act = region(c, "Activ.drawing").merged()
        ties = [p.bbox() for p in act.each() if p.bbox().width() >= bb.width()]
        ties.sort(key=lambda b: b.bottom)
        if len(ties) != 2:
            raise TallyError(gds, f"{name}: expected 2 full-width tie Activ strips, found {len(ties)}")
        m["tie_sub_y"] = [ties[0].bottom * dbu, ties[0].top * dbu]
        m["tie_well_y"] = [ties[1].bottom * dbu, ties[1].top * dbu]
        m["tie_x"] = [(ties[0].left - bb.left) * dbu, (ties[0].right - bb.right) * dbu]
        m["tie_sub_in_psd"] = (db.Region(ties[0]) - region(c, "pSD.drawing")).is_empty()
        m["tie_well_in_psd"] = not (db.Region(ties[1]) & region(c, "pSD.drawing")).is_empty()
        cont = region(c, "Cont.drawing")
        tc = [b.bbox() for b in cont.each() if ties[0].contains(b.bbox().center())]
        xs = sorted({(b.center().x - bb.left) * dbu for b in tc})
        m["tie_cont_x"] = xs
        m["tie_cont_size"] = sorted({b.width() * dbu for b in tc})
        m["tie_cont_pitch"] = sorted({round(b - a, 4) for a, b in zip(xs, xs[1:])})
        # pins and labels
        pin = region(c, "Metal1.pin").merged()
        li = ly.find_layer(*layers["Metal1.text"])
        labels = [s.text for s in c.shapes(li).each() if s.is_text()] if li is not None else []
        m["labels"] = sorted(t.string for t in labels)
        m["labels_in_pin"] = all(pin.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).count()
                                 for t in labels)
        m["label_size"] = sorted({t.size * dbu for t in labels})
        per[name] = m

    notes = []
    t = {"measured_on": cells, "source": {"gds": str(gds), "lef": str(lefp),
                                          "tech_lef": str(paths.stdcell("lef", "sg13g2_tech.lef")),
                                          "lyp": str(paths.kit("libs.tech", "klayout", "tech", "sg13g2.lyp"))}}
    t["dbu"] = dbu
    t["height"] = _pick([m["height"] for m in per.values()] + [m["lef_height"] for m in per.values()], "height", notes)
    t["site"] = {"name": tech["site_name"], "width": tech["site_width"], "height": tech["site_height"]}
    widths_ok = all(abs(m["width"] / tech["site_width"] - round(m["width"] / tech["site_width"])) < 1e-6 for m in per.values())
    if not widths_ok or t["height"] != tech["site_height"]:
        raise TallyError(gds, "kit cell sizes disagree with the site in the tech LEF")
    for k in ("rail_vss", "rail_vdd", "nwell_y", "psd_tie_y", "psd_pmos_y", "tie_sub_y", "tie_well_y"):
        t[k] = [_pick([m[k][i] for m in per.values()], f"{k}[{i}]", notes) for i in (0, 1)]
    for k in ("rail_x", "nwell_overhang_x", "psd_tie_overhang_x", "psd_pmos_overhang_x", "tie_x"):
        t[k] = [_pick([m[k][i] for m in per.values()], f"{k}[{i}]", notes) for i in (0, 1)]
    t["rail_width"] = round(t["rail_vss"][1] - t["rail_vss"][0], 4)
    t["tie_cont_size"] = _pick([v for m in per.values() for v in m["tie_cont_size"]], "tie_cont_size", notes)
    t["tie_cont_pitch"] = _pick([v for m in per.values() for v in m["tie_cont_pitch"]], "tie_cont_pitch", notes)
    offs = [round(x % t["tie_cont_pitch"], 4) for m in per.values() for x in m["tie_cont_x"]]
    t["tie_cont_offset"] = _pick(offs, "tie_cont_offset", notes)
    t["nsd_drawn"] = any(m["nsd_shapes"] for m in per.values())
    t["prboundary"] = layers[f"prBoundary.{_pick_str([m['prboundary_purpose'] for m in per.values()], notes)}"]
    t["label_size"] = _pick([v for m in per.values() for v in m["label_size"]], "label_size", notes)
    t["labels_in_pin"] = all(m["labels_in_pin"] for m in per.values())
    m1, m2 = tech["Metal1"], tech["Metal2"]
    t["metal1"] = m1
    t["metal2"] = m2
    ntr = t["height"] / m1["pitch"]
    if abs(ntr - round(ntr)) > 1e-6:
        raise TallyError(paths.stdcell("lef", "sg13g2_tech.lef"), "Metal1 pitch does not divide the row height")
    t["tracks"] = [round(m1["offset"] + k * m1["pitch"], 4) for k in range(int(round(ntr)))]
    t["layers"] = {k.replace(".drawing", ""): v for k, v in layers.items()}
    t["notes"] = notes
    t["per_cell"] = per
    return t


def _pick_str(vals, notes):
    c = Counter(vals)
    if len(c) > 1:
        notes.append(f"prBoundary purpose: kit cells disagree {dict(c)}")
    return c.most_common(1)[0][0]


def report(t):
    L = ["# Row template measured from the kit", "",
         "Generated by `tallybus template` from the kit's `sg13g2_stdcell.gds`, `sg13g2_stdcell.lef`, "
         "`sg13g2_tech.lef` and `sg13g2.lyp`. All lengths in um; y is measured from the cell's bottom "
         "edge, x overhangs outward from the cell edge.", "",
         f"Measured on: {', '.join(t['measured_on'])}.", "",
         "| quantity | value | per-cell spread |", "|---|---|---|"]
    per = t["per_cell"]

    def spread(k, i=None):
        vals = [m[k] if i is None else m[k][i] for m in per.values()]
        c = Counter(round(v, 4) for v in vals)
        return "all equal" if len(c) == 1 else ", ".join(f"{v} x{n}" for v, n in sorted(c.items()))

    rows = [("cell height", t["height"], spread("height")),
            ("site", f"{t['site']['name']} {t['site']['width']} x {t['site']['height']}", "tech LEF"),
            ("VSS rail y (Metal1)", t["rail_vss"], f"{spread('rail_vss', 0)} / {spread('rail_vss', 1)}"),
            ("VDD rail y (Metal1)", t["rail_vdd"], f"{spread('rail_vdd', 0)} / {spread('rail_vdd', 1)}"),
            ("rail width", t["rail_width"], ""),
            ("rail x extent past cell edge", t["rail_x"], f"{spread('rail_x', 0)} / {spread('rail_x', 1)}"),
            ("Metal1 tracks (LEF pitch/offset)", f"pitch {t['metal1']['pitch']} offset {t['metal1']['offset']}: "
             f"{len(t['tracks'])} tracks y={t['tracks']}", "tech LEF"),
            ("Metal2 grid", f"{t['metal2']['direction']} pitch {t['metal2']['pitch']} offset {t['metal2']['offset']}", "tech LEF"),
            ("NWell y", t["nwell_y"], f"{spread('nwell_y', 0)} / {spread('nwell_y', 1)}"),
            ("NWell overhang x", t["nwell_overhang_x"], spread("nwell_overhang_x", 0)),
            ("pSD (PMOS) y", t["psd_pmos_y"], f"{spread('psd_pmos_y', 0)} / {spread('psd_pmos_y', 1)}"),
            ("pSD (PMOS) overhang x", t["psd_pmos_overhang_x"], spread("psd_pmos_overhang_x", 0)),
            ("pSD (substrate tie) y", t["psd_tie_y"], f"{spread('psd_tie_y', 0)} / {spread('psd_tie_y', 1)}"),
            ("pSD (substrate tie) overhang x", t["psd_tie_overhang_x"], spread("psd_tie_overhang_x", 0)),
            ("substrate tie Activ y (full width, under VSS)", t["tie_sub_y"], f"{spread('tie_sub_y', 0)} / {spread('tie_sub_y', 1)}"),
            ("NWell tie Activ y (full width, under VDD)", t["tie_well_y"], f"{spread('tie_well_y', 0)} / {spread('tie_well_y', 1)}"),
            ("tie Activ x past cell edge", t["tie_x"], spread("tie_x", 0)),
            ("tie contacts: size / pitch / x offset", f"{t['tie_cont_size']} / {t['tie_cont_pitch']} / {t['tie_cont_offset']}", ""),
            ("nSD drawn", t["nsd_drawn"], "N+ is Activ outside pSD"),
            ("prBoundary layer", t["prboundary"], ""),
            ("pins", f"Metal1 pin {t['layers']['Metal1.pin']}, labels Metal1 text {t['layers']['Metal1.text']}, "
             f"size {t['label_size']}, label inside its pin shape: {t['labels_in_pin']}", ""),
            ]
    for r in rows:
        L.append(f"| {r[0]} | {r[1]} | {r[2]} |")
    L += ["", "Layer numbers (from `sg13g2.lyp`):", "",
          ", ".join(f"{k} {v[0]}/{v[1]}" for k, v in t["layers"].items()), ""]
    L += ["Tie manner: every kit cell carries a substrate tie (pSD Activ) under VSS and an NWell tie "
          "(Activ outside pSD) under VDD, each a full-width Activ strip with contacts on the site grid; "
          "tally-bus cells draw the same.", ""]
    if t["notes"]:
        L += ["Disagreements between kit cells:", ""] + [f"- {n}" for n in t["notes"]] + [""]
    else:
        L += ["All measured kit cells agree on every value above.", ""]
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("--out", default=None, help="template JSON (default build/template.json)")
    p.add_argument("--report", default=None, help="report (default reports/row-template.md)")


def run(args):
    t = measure()
    out = Path(args.out) if args.out else template_path()
    paths.write_atomic(out, json.dumps(t, indent=1))
    rep = Path(args.report) if args.report else paths.REPORTS / "row-template.md"
    paths.write_atomic(rep, report(t))
    print(f"template: height {t['height']} site {t['site']['width']} -> {out}, {rep}")
    return 0
