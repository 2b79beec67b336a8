"""Minimum and maximum parasitic corners for klayout-pex, derived from the kit's process spec.

klayout-pex ships one (typical) technology for ihp-sg13g2. The kit's process specification
(libs.doc/doc/SG13G2_os_process_spec.pdf) tabulates Min / Target / Max of the sheet
resistances (sections 2.7, 2.13), contact and via resistances (2.14) and metal area
capacitances (2.17). We read it with `pdftotext -layout` and build two technology files:

* every resistance entry of kpex's typical technology with a spec line is multiplied by
  that line's Min/Target (min corner) or Max/Target (max corner);
* every capacitance entry whose dielectric the spec measures (Metal1-Activ, Metal1-substrate,
  Metal(n)-Metal(n+1), TopMetal1-Metal5, TopMetal2-TopMetal1) is multiplied by that line's
  ratio: area, perimeter (fringe to the same lower layer) and side-overlap alike;
* every entry the spec does not measure (GatPoly to anything, same-layer sidewall coupling,
  pairs across more than one dielectric, MIM) takes the envelope: the smallest Min/Target and
  the largest Max/Target of all the area capacitances in section 2.17; likewise a resistance
  without a spec line takes the envelope of the resistance ratios.

min = every R and every C at its minimum; max = every R and every C at its maximum.
"""
import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

from .. import paths
from ..errors import TallyError

SPEC_PDF = ("libs.doc", "doc", "SG13G2_os_process_spec.pdf")

# kpex resistance entry -> the spec parameters that measure it (an envelope if several)
R_LAYERS = {
    "GatPoly": ["RSNRSIL"],     # salicided n+ GatPoly (Rsil) sheet resistance: the gate poly
    "Metal1": ["RSMET1"], "Metal2": ["RSMET2"], "Metal3": ["RSMET3"],
    "Metal4": ["RSMET4"], "Metal5": ["RSMET5"],
    "TopMetal1": ["RSTM1"], "TopMetal2": ["RSTM2"],
}
R_CONTACTS = {
    "cont_nsd_con": ["RCM1NSD"], "cont_psd_con": ["RCM1PSD"],
    "cont_poly_con": ["RCM1NPLY", "RCM1PPLY"],
}
R_VIAS = {"Via1": ["RVIA1"], "Via2": ["RVIA2"], "Via3": ["RVIA3"], "Via4": ["RVIA4"],
          "TopVia1": ["RTV1"], "TopVia2": ["RTV2"]}
# (upper layer, lower layer) -> area capacitance parameter of the one dielectric between them
_SUBSTRATE = ("NWell", "PWell")
_ACTIVE = ("Activ", "nSD", "pSD")
C_PAIRS = {}
for _lo in _SUBSTRATE:
    C_PAIRS[("Metal1", _lo)] = "CAMET1SUB"
for _lo in _ACTIVE:
    C_PAIRS[("Metal1", _lo)] = "CAMET1ACT"
for _n in range(1, 5):
    C_PAIRS[(f"Metal{_n + 1}", f"Metal{_n}")] = f"CAMET{_n}/{_n + 1}"
C_PAIRS[("TopMetal1", "Metal5")] = "CATOPMET1"
C_PAIRS[("TopMetal2", "TopMetal1")] = "CATOPMET2"
C_SUBSTRATE = {"Metal1": "CAMET1SUB"}   # kpex 'substrates' entry of a layer -> parameter
C_PARAMS = ["CAMET1ACT", "CAMET1SUB"] + [f"CAMET{n}/{n + 1}" for n in range(1, 5)] + \
    ["CATOPMET1", "CATOPMET2"]
R_PARAMS = sorted({p for d in (R_LAYERS, R_CONTACTS, R_VIAS) for v in d.values() for p in v})
PARAMS = R_PARAMS + C_PARAMS

_NUM = r"(-?\d+(?:[.,]\d+)?)"


def spec_pdf():
    return paths.kit(*SPEC_PDF)


def spec_text(pdf=None):
    """The process spec as text (pdftotext -layout), cached under build/pex/."""
    pdf = Path(pdf) if pdf else spec_pdf()
    out = paths.BUILD / "pex" / "process_spec.txt"
    if out.is_file() and out.stat().st_mtime >= pdf.stat().st_mtime and pdf == spec_pdf():
        return out.read_text()
    exe = shutil.which("pdftotext")
    if not exe:
        raise TallyError(pdf, "pdftotext not found: install poppler-utils "
                              "(apt-get install -y poppler-utils) to read the process spec")
    r = subprocess.run([exe, "-layout", str(pdf), "-"], capture_output=True, text=True)
    if r.returncode != 0:
        raise TallyError(pdf, f"pdftotext failed: {r.stderr.strip()[:200]}")
    if pdf == spec_pdf():
        paths.write_atomic(out, r.stdout)
    return r.stdout


def parse_spec(text, path="<process spec>"):
    """{parameter: (min, target, max)} for every parameter in PARAMS, read from the spec text.

    A line reads `<name> [unit] <min> <target> <max> ...`; a decimal comma is a point."""
    found, units = {}, {}
    for ln, line in enumerate(text.split("\n"), 1):   # pdftotext pages end in a form feed
        for name in PARAMS:
            m = re.search(r"(?<![\w/])" + re.escape(name) + r"(?![\w/])\s+(?:([^\s\d-][^\s]*)\s+)?"
                          + _NUM + r"\s+" + _NUM + r"\s+" + _NUM + r"(?!\S)", line)
            if m:
                unit = m.group(1) or ""
                vals = tuple(float(v.replace(",", ".")) for v in m.groups()[1:])
                if name in found and found[name][0] != vals:
                    raise TallyError(path, f"{name} is tabulated twice with different values",
                                     line=ln)
                if not (vals[0] <= vals[1] <= vals[2]) or vals[1] <= 0:
                    raise TallyError(path, f"{name}: Min {vals[0]} / Target {vals[1]} / "
                                           f"Max {vals[2]} are not in order", line=ln)
                found[name] = (vals, ln)
                units[name] = unit
    missing = [p for p in PARAMS if p not in found]
    if missing:
        raise TallyError(path, "no Min/Target/Max line for " + ", ".join(missing))
    parse_spec.units = units      # the unit token as pdftotext prints it ('m' = mOhm, Ohm is lost)
    return {k: v[0] for k, v in found.items()}, {k: v[1] for k, v in found.items()}


def ratios(spec):
    """{parameter: (min/target, max/target)} and the two envelopes ('R*', 'C*')."""
    r = {k: (v[0] / v[1], v[2] / v[1]) for k, v in spec.items()}
    r["C*"] = (min(r[p][0] for p in C_PARAMS), max(r[p][1] for p in C_PARAMS))
    r["R*"] = (min(r[p][0] for p in R_PARAMS), max(r[p][1] for p in R_PARAMS))
    return r


def _ratio(rat, names, which):
    i = 0 if which == "min" else 1
    vals = [rat[n][i] for n in names]
    return min(vals) if which == "min" else max(vals)


def typical_tech():
    """kpex's bundled ihp-sg13g2 technology (in the klayout-pex venv)."""
    venv = paths.REPO / ".venv-pex"
    hits = sorted(venv.glob("lib/python3*/site-packages/klayout_pex_protobuf/ihp-sg13g2_tech.pb.json"))
    if not hits:
        raise TallyError(venv, "klayout-pex technology ihp-sg13g2_tech.pb.json not found "
                               "(build the venv with `make pexvenv`)")
    return hits[0]


def scale_tech(tech, rat, which):
    """A copy of the kpex technology dict with every R and C entry scaled for `which`.

    Returns (tech, log) where log lists (kind, entry, parameter(s), factor)."""
    t = copy.deepcopy(tech)
    log = []
    pp = t["process_parasitics"]

    def factor(names, kind, entry):
        f = _ratio(rat, names, which)
        log.append((kind, entry, "+".join(names), f))
        return f

    res = pp["resistance"]
    for e in res.get("layers", []):
        e["resistance"] = e.get("resistance", 0.0) * factor(R_LAYERS.get(e["layer_name"], ["R*"]), "R sheet", e["layer_name"])
    for e in res.get("contacts", []):
        e["resistance"] *= factor(R_CONTACTS.get(e["contact_name"], ["R*"]), "R contact",
                                  e["contact_name"])
    for e in res.get("vias", []):
        e["resistance"] *= factor(R_VIAS.get(e["via_name"], ["R*"]), "R via", e["via_name"])
    cap = pp["capacitance"]
    for e in cap.get("substrates", []):
        f = factor([C_SUBSTRATE.get(e["layer_name"], "C*")], "C substrate", e["layer_name"])
        for k in ("area_capacitance", "perimeter_capacitance"):
            if k in e:
                e[k] *= f
    for e in cap.get("overlaps", []):
        pair = (e["top_layer_name"], e["bottom_layer_name"])
        e["capacitance"] = e.get("capacitance", 0.0) * factor([C_PAIRS.get(pair, "C*")], "C overlap",
                                                               "/".join(pair))
    for e in cap.get("sidewalls", []):
        e["capacitance"] = e.get("capacitance", 0.0) * factor(["C*"], "C sidewall", e["layer_name"])
    for e in cap.get("sideoverlaps", []):
        a, b = e["in_layer_name"], e["out_layer_name"]
        p = C_PAIRS.get((a, b)) or C_PAIRS.get((b, a)) or "C*"
        e["capacitance"] = e.get("capacitance", 0.0) * factor([p], "C sideoverlap", f"{a}/{b}")
    return t, log


def tech_path(which):
    return paths.BUILD / "pex" / "tech" / f"ihp-sg13g2_{which}.pb.json"


def build_techs(pdf=None):
    """Write build/pex/tech/ihp-sg13g2_{min,max}.pb.json; return a summary for the report."""
    text = spec_text(pdf)
    spec, lines = parse_spec(text, pdf or spec_pdf())
    rat = ratios(spec)
    tpath = typical_tech()
    try:
        tech = json.loads(Path(tpath).read_text())
    except json.JSONDecodeError as e:
        raise TallyError(tpath, f"malformed JSON: {e.msg}", line=e.lineno)
    summary = {"spec": spec, "lines": lines, "ratios": rat, "typical": str(tpath), "logs": {}}
    for which in ("min", "max"):
        t, log = scale_tech(tech, rat, which)
        t["name"] = tech.get("name", "ihp-sg13g2")
        paths.write_atomic(tech_path(which), json.dumps(t, indent=1))
        summary["logs"][which] = log
    summary["units"] = dict(parse_spec.units)
    summary["typical_values"] = _typical_values(tech, summary["units"])
    paths.write_atomic(paths.BUILD / "pex" / "tech" / "corners.json",
                       json.dumps(summary, indent=1, default=list))
    return summary


def _typical_values(tech, units):
    """kpex typical values next to each spec target, in the spec's unit (kpex writes mOhm;
    the spec prints milliohm with an 'm' unit token and ohm with none or '/CNT', '/VIA')."""

    def ohm(param, mohm):
        return mohm if units.get(param, "").startswith("m") else mohm / 1000.0
    res = tech["process_parasitics"]["resistance"]
    out = {}
    for e in res.get("layers", []):
        if e["layer_name"] in R_LAYERS:
            k = R_LAYERS[e["layer_name"]][0]
            out[k] = ohm(k, e["resistance"])
    for e in res.get("contacts", []):
        if e["contact_name"] in R_CONTACTS:
            k = R_CONTACTS[e["contact_name"]][0]
            out[k] = ohm(k, e["resistance"])
    for e in res.get("vias", []):
        if e["via_name"] in R_VIAS:
            k = R_VIAS[e["via_name"]][0]
            out[k] = ohm(k, e["resistance"])
    for e in tech["process_parasitics"]["capacitance"].get("overlaps", []):
        p = C_PAIRS.get((e["top_layer_name"], e["bottom_layer_name"]))
        if p:
            out.setdefault(p, e["capacitance"])                             # aF/um^2
    return out
