"""Placement: an OR-Tools CP-SAT model orders, flips and pairs the transistor fingers.

Each gate column ("slot") holds at most one NMOS and one PMOS finger; two fingers share a
column only when they have the same gate net and length (one GatPoly line). Neighbouring
fingers in a row share their diffusion when the facing nets are equal; otherwise the row
needs a diffusion break, which costs two half-pitch columns. Objective: minimum cell width.
"""
import math
import time
from dataclasses import dataclass, field

from .errors import TallyError


@dataclass
class Finger:
    id: int
    typ: str            # "n" | "p"
    dev: str
    g: str
    a: str              # source side when not flipped
    b: str
    w: int              # nm
    l: int              # nm
    m: int              # gate span in half-pitches (each side)


@dataclass
class Placement:
    cell: str
    fingers: list
    slots: list         # [{"n": (fid, flip) | None, "p": ..., "gate": col, "m": m}]
    last_col: int
    status: str
    seconds: float
    objective: int
    breaks: list = field(default_factory=list)

    def row_items(self, typ):
        """Fingers of one row: (finger, gate col, left col, right col, left net, right net)."""
        out = []
        for s in self.slots:
            e = s[typ]
            if e is None:
                continue
            f = self.fingers[e[0]]
            ln, rn = (f.b, f.a) if e[1] else (f.a, f.b)
            out.append((f, s["gate"], s["gate"] - s["m"], s["gate"] + s["m"], ln, rn))
        return out

    def to_json(self):
        return {"status": self.status, "seconds": round(self.seconds, 3), "last_col": self.last_col,
                "min_last_col": self.objective, "extra_cols": getattr(self, "extra_cols", 0),
                "phase1": getattr(self, "phase1", None), "span_status": getattr(self, "span_status", None),
                "slots": [{"gate_col": s["gate"], "m": s["m"],
                           **{t: (None if s[t] is None else {"dev": self.fingers[s[t][0]].dev,
                                                             "w_nm": self.fingers[s[t][0]].w,
                                                             "flip": bool(s[t][1])}) for t in ("n", "p")}}
                          for s in self.slots], "breaks_after_slot": self.breaks}


def fingers_of(cdl, plan):
    """Split each device into fingers that fit its row band (widths on the grid, summing to W)."""
    out = []
    g = plan.grid
    for dv in cdl.devices:
        typ = "n" if dv.model.endswith("nmos") else "p"
        W = round(dv.w_um * 1000) * dv.m
        L = round(dv.l_um * 1000)
        if W % g or L % g:
            raise TallyError(cdl.path, f"device {dv.name}: W or L is off the {g} nm grid", line=dv.line)
        nf = max(dv.nf * dv.m, math.ceil(W / plan.max_finger(typ)))
        units = W // g
        base, extra = divmod(units, nf)
        ws = [(base + (1 if i < extra else 0)) * g for i in range(nf)]
        if min(ws) < 2 * plan.ce:
            raise TallyError(cdl.path, f"device {dv.name}: finger width {min(ws)} nm is narrower than a "
                             f"contacted diffusion ({2 * plan.ce} nm)", line=dv.line)
        if L < plan.v["gat_w"]:
            raise TallyError(cdl.path, f"device {dv.name}: L below the GatPoly width rule", line=dv.line)
        for w in ws:
            out.append(Finger(len(out), typ, dv.name, dv.g, dv.s, dv.d, w, L, plan.gate_half(L)))
    return out


def place(cdl, plan, time_limit=20.0, workers=2, extra_slots=2, extra_cols=0, min_last=None):
    """Phase 1 finds the minimum width (unless min_last is given); phase 2 keeps the width at
    minimum + extra_cols (spare columns are diffusion breaks the router may use) and minimises
    the total column span of the nets, which keeps nets short and easier to route."""
    from ortools.sat.python import cp_model
    t0 = time.time()
    F = fingers_of(cdl, plan)
    N = [f for f in F if f.typ == "n"]
    P = [f for f in F if f.typ == "p"]
    keys = sorted({(f.g, f.l) for f in F})
    S = sum(max(sum(1 for f in N if (f.g, f.l) == k), sum(1 for f in P if (f.g, f.l) == k)) for k in keys)
    S += extra_slots
    nets = sorted({n for f in F for n in (f.a, f.b)})
    nid = {n: i for i, n in enumerate(nets)}
    kid = {k: i for i, k in enumerate(keys)}
    mdl = cp_model.CpModel()
    x = {(f.id, s): mdl.NewBoolVar(f"x{f.id}_{s}") for f in F for s in range(S)}
    flip = {f.id: mdl.NewBoolVar(f"f{f.id}") for f in F}
    pos = {}
    for f in F:
        mdl.AddExactlyOne(x[f.id, s] for s in range(S))
        pos[f.id] = mdl.NewIntVar(0, S - 1, f"pos{f.id}")
        mdl.Add(pos[f.id] == sum(s * x[f.id, s] for s in range(S)))
    # fingers of one device are interchangeable: keep them in order
    for f1, f2 in zip(F, F[1:]):
        if f1.dev == f2.dev and f1.w == f2.w:
            mdl.Add(pos[f1.id] < pos[f2.id])
    occ, lnet, rnet = {}, {}, {}
    for typ, fs in (("n", N), ("p", P)):
        for s in range(S):
            o = mdl.NewBoolVar(f"occ{typ}{s}")
            mdl.Add(sum(x[f.id, s] for f in fs) == o)
            occ[typ, s] = o
            lnet[typ, s] = mdl.NewIntVar(0, len(nets), f"l{typ}{s}")
            rnet[typ, s] = mdl.NewIntVar(0, len(nets), f"r{typ}{s}")
            for f in fs:
                xs = x[f.id, s]
                mdl.Add(lnet[typ, s] == nid[f.a]).OnlyEnforceIf([xs, flip[f.id].Not()])
                mdl.Add(rnet[typ, s] == nid[f.b]).OnlyEnforceIf([xs, flip[f.id].Not()])
                mdl.Add(lnet[typ, s] == nid[f.b]).OnlyEnforceIf([xs, flip[f.id]])
                mdl.Add(rnet[typ, s] == nid[f.a]).OnlyEnforceIf([xs, flip[f.id]])
    used, half, gk = [], [], []
    mmax = max(f.m for f in F)
    for s in range(S):
        u = mdl.NewBoolVar(f"u{s}")
        mdl.AddMaxEquality(u, [occ["n", s], occ["p", s]])
        used.append(u)
        hv = mdl.NewIntVar(0, mmax, f"h{s}")
        k = mdl.NewIntVar(0, len(keys), f"k{s}")
        for f in F:
            mdl.Add(hv == f.m).OnlyEnforceIf(x[f.id, s])
            mdl.Add(k == kid[(f.g, f.l)]).OnlyEnforceIf(x[f.id, s])   # one gate line per column
        mdl.Add(hv == 0).OnlyEnforceIf(u.Not())
        half.append(hv)
        gk.append(k)
    for s in range(S - 1):
        mdl.AddImplication(used[s + 1], used[s])
    brk = []
    for s in range(S - 1):
        b = mdl.NewBoolVar(f"b{s}")
        for typ in ("n", "p"):
            eq = mdl.NewBoolVar(f"eq{typ}{s}")
            mdl.Add(rnet[typ, s] == lnet[typ, s + 1]).OnlyEnforceIf(eq)
            # both occupied and not sharing -> break
            mdl.AddBoolOr([occ[typ, s].Not(), occ[typ, s + 1].Not(), eq, b])
        mdl.AddImplication(b, used[s + 1])
        brk.append(b)
    last = mdl.NewIntVar(0, 4 * S * mmax + 2 * S, "last")
    tail = mdl.NewIntVar(0, 8, "tail")       # spare column pairs after the last slot
    mdl.Add(last == sum(2 * hv for hv in half) + sum(2 * b for b in brk) + 2 * tail)
    # net spans (in slots) for phase 2
    span_terms = []
    for n in sorted({n for f in F for n in (f.a, f.b, f.g)} - {"VDD", "VSS"}):
        fs = [f for f in F if n in (f.a, f.b, f.g)]
        if len(fs) < 2:
            continue
        lo_, hi_ = mdl.NewIntVar(0, S, f"slo{n}"), mdl.NewIntVar(0, S, f"shi{n}")
        for f in fs:
            for s_ in range(S):
                mdl.Add(lo_ <= s_).OnlyEnforceIf(x[f.id, s_])
                mdl.Add(hi_ >= s_).OnlyEnforceIf(x[f.id, s_])
        span_terms.append(hi_ - lo_)
    solver = cp_model.CpSolver()
    solver.parameters.num_search_workers = workers
    solver.parameters.random_seed = 1

    def solve(limit):
        solver.parameters.max_time_in_seconds = limit
        return solver.Solve(mdl)

    if min_last is None:
        mdl.Minimize(last)
        st = solve(time_limit)
        status = solver.StatusName(st)
        if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise TallyError(cdl.path, f"placement of {cdl.name} is {status}: no column order fits the "
                             f"{len(N)} NMOS and {len(P)} PMOS fingers")
        min_last = int(solver.Value(last))
        phase1 = (status, round(time.time() - t0, 3), min_last)
    else:
        phase1 = None
    mdl.Add(last == min_last + extra_cols)
    if phase1 is not None and extra_cols == 0:
        # phase 1's answer is a valid start for phase 2
        for var in list(x.values()) + list(flip.values()) + brk + used:
            mdl.AddHint(var, solver.Value(var))
        keep = {var: solver.Value(var) for var in list(x.values()) + list(flip.values()) + brk + used + half + [tail]}
    else:
        keep = None
    # keep N/P pairs in one column (fewer columns, spare width goes to breaks), then short nets
    mdl.Minimize(len(F) * 4 * sum(used) + sum(span_terms) + tail)
    st = solve(time_limit / 2)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        if keep is None:
            raise TallyError(cdl.path, f"placement of {cdl.name} with {extra_cols} spare columns is "
                             f"{solver.StatusName(st)}")
        value = keep.__getitem__          # keep phase 1's answer
        span_status = "phase-1 answer kept"
    else:
        value = solver.Value
        span_status = solver.StatusName(st)
    status = phase1[0] if phase1 else "given"
    slots, col, breaks = [], 0, []
    for s in range(S):
        if not value(used[s]):
            continue
        ent = {"n": None, "p": None}
        for f in F:
            if value(x[f.id, s]):
                ent[f.typ] = (f.id, value(flip[f.id]))
        m = value(half[s])
        ent["m"] = m
        ent["gate"] = col + m
        col += 2 * m
        if s < S - 1 and value(used[s + 1]) and value(brk[s]):
            # a break is needed only if some row really has two different facing nets
            col += 2
            breaks.append(len(slots))
        slots.append(ent)
    col += 2 * value(tail)
    pl = Placement(cdl.name, F, slots, col, status, time.time() - t0, min_last, breaks)
    pl.phase1 = phase1
    pl.span_status = span_status
    pl.extra_cols = extra_cols
    check(pl)
    return pl


def check(pl):
    """Independent check of the solver's answer: facing nets of touching fingers are equal."""
    for typ in ("n", "p"):
        items = pl.row_items(typ)
        for (f1, g1, l1, r1, ln1, rn1), (f2, g2, l2, r2, ln2, rn2) in zip(items, items[1:]):
            if r1 == l2 and rn1 != ln2:
                raise TallyError(pl.cell, f"placement shorts {rn1} and {ln2} in a shared diffusion")
            if r1 > l2:
                raise TallyError(pl.cell, "placement overlaps two fingers")
    for s in pl.slots:
        if s["n"] and s["p"]:
            fn, fp = pl.fingers[s["n"][0]], pl.fingers[s["p"][0]]
            if (fn.g, fn.l) != (fp.g, fp.l):
                raise TallyError(pl.cell, "placement pairs two different gates in one column")
