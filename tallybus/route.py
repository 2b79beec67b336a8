"""Routing: a z3 model assigns every net a horizontal Metal1 trunk on one of the template's
tracks, every contact a track, and vertical Metal1 branches from contacts to trunks, so that
no two nets come closer than Metal1 spacing, and every signal pin's trunk holds an on-grid
Metal2 point where a Via1 with its Metal1 enclosure lands (a router reaches it from Metal2).

Geometry of the model (from layout.Plan): nodes sit on (column, track); two nodes of
different nets conflict when their columns are closer than `dmin` half-pitches.
"""
import time
from dataclasses import dataclass

from .errors import TallyError

RAILS = ("VSS", "VDD")
LAST = {"status": None}      # z3's verdict of the last route() call: sat, unsat or unknown


@dataclass
class Terminal:
    net: str
    kind: str      # "n" | "p" diffusion, "g" gate
    col: int
    rows: list     # tracks where its contact may sit
    fingers: list  # finger ids touching it


def terminals(pl, plan, cdl):
    """Contacts the layout needs: every gate column, every diffusion node except internal
    stack nodes (one diffusion shared by two fingers, used nowhere else)."""
    uses = {}
    nodes = []
    for typ in ("n", "p"):
        byc = {}
        for f, g, lc, rc, ln, rn in pl.row_items(typ):
            for c, net in ((lc, ln), (rc, rn)):
                e = byc.setdefault(c, {"net": net, "fingers": []})
                if e["net"] != net:
                    raise TallyError(pl.cell, f"placement: column {c} holds {e['net']} and {net}")
                e["fingers"].append(f)
        for c, e in sorted(byc.items()):
            nodes.append((typ, c, e))
            uses[e["net"]] = uses.get(e["net"], 0) + 1
    gates = {}
    for s in pl.slots:
        f = pl.fingers[(s["n"] or s["p"])[0]]
        gates.setdefault(f.g, []).append(s["gate"])
    ports = set(cdl.ports)
    out = []
    for typ, c, e in nodes:
        net = e["net"]
        internal = (uses[net] == 1 and len(e["fingers"]) == 2 and net not in gates and net not in ports)
        if internal:
            continue
        rows = None
        for f in e["fingers"]:
            r = set(plan.contact_rows(typ, plan.act_y(typ, f.w)))
            rows = r if rows is None else rows & r
        if not rows:
            raise TallyError(pl.cell, f"no track fits a contact on {net} at column {c}")
        out.append(Terminal(net, typ, c, sorted(rows), [f.id for f in e["fingers"]]))
    for net, cols in gates.items():
        for c in cols:
            out.append(Terminal(net, "g", c, list(plan.gate_rows), []))
    return out


# z3 work is bounded by its resource count, not the clock, so a cell routes (or not) the same
# way on a loaded machine: about this many units per second of solving, measured here.
RLIMIT_PER_S = 4_000_000


def _rcount(s):
    st = s.statistics()
    return st.get_key_value("rlimit count") if "rlimit count" in st.keys() else 0


def route(pl, plan, cdl, last_col=None, time_limit=30.0, distinct_landing=True, K=2, metal2=False, flex=False,
          escape=None, _skip=()):
    """Each signal net has up to K trunks (trunk 0 carries the pin); trunk k>0 joins trunk 0
    by a vertical jog at a column both span (a dogleg). With metal2, a trunk that is not a
    pin may run on Metal2 (Via1 at each branch end), at a cost, for cells that Metal1 alone
    cannot route."""
    import z3
    t0 = time.time()
    last_col = pl.last_col if last_col is None else last_col
    terms = terminals(pl, plan, cdl)
    time_limit = time_limit + 0.5 * len(terms)      # large cells get more time
    h, v = plan.h, plan.v
    sep = 2 * plan.pad_x + v["m1_space"]
    dmin = -(-sep // h)                       # columns apart for two nets on one Metal1 track
    vx = plan.via_half                        # Via1 Metal1 pad half length (x); half height is wt/2
    vdmin = -(-(vx + plan.pad_x + v["m1_space"]) // h)   # a via pad to another net's Metal1
    m2e = plan.m2_end                         # Metal2 trunk end past the via centre
    m2dmin = -(-(2 * m2e + plan.v["m2_space"]) // h)
    m2min = 1
    while (m2min * h + 2 * m2e) * plan.m2w < plan.m2_area:
        m2min += 1
    pitch = plan.tracks[1] - plan.tracks[0]
    rgap = 1
    while rgap * pitch - 2 * plan.pad_y < v["m1_space"]:
        rgap += 1
    top = len(plan.tracks)                    # the VDD rail is "track" len(tracks) (y = H)
    nets = sorted({t.net for t in terms} | (set(cdl.ports) - set(RAILS)))
    signal = [n for n in nets if n not in RAILS]
    pins = [p for p in cdl.ports if p not in RAILS]
    width = plan.width(last_col)
    s = z3.Solver()
    s.set("rlimit", int(time_limit * RLIMIT_PER_S))
    s.set("random_seed", 1)
    rows = plan.rows
    F = z3.BoolVal(False)
    tk = {}      # net -> [(T, lo, hi, m2)]
    use = {}     # net -> [bool per extra trunk]
    br = []      # (net, col expr, zmin, zmax, fixed col or None, bottom is contact, top is contact)
    vias = []    # (net, col expr, row expr, condition)
    cost = []
    jogs = []
    nterm, tcols = {}, {}
    for t in terms:
        nterm[t.net] = nterm.get(t.net, 0) + 1
        tcols.setdefault(t.net, []).append(t.col)
    for n in signal:
        # with Metal2, non-pin nets first get one fixed-span trunk (fast); flex gives them doglegs
        kk = K if (nterm.get(n, 0) >= 2 and (n in pins or not metal2 or flex)) else 1
        tk[n], use[n] = [], []
        for k in range(kk):
            T, lo, hi = z3.Int(f"T{k}_{n}"), z3.Int(f"lo{k}_{n}"), z3.Int(f"hi{k}_{n}")
            m2 = z3.Bool(f"m2{k}_{n}") if (metal2 and not (k == 0 and n in pins)) else F
            s.add(z3.Or([T == r for r in rows]), lo >= 0, hi <= last_col, hi - lo >= 1)
            s.add(z3.Implies(m2, hi - lo >= m2min))
            if kk == 1 and n not in pins and metal2:
                # a single trunk spans exactly its terminals (stretched to the minimum length):
                # a small finite model z3 settles quickly on large cells
                a, b = min(tcols[n]), max(tcols[n])
                need1, need2 = max(0, 1 - (b - a)), max(0, m2min - (b - a))
                for need, cond in ((need1, z3.Not(m2)), (need2, m2)):
                    lo_c = max(0, a - need)
                    hi_c = min(last_col, lo_c + max(b - a, (b - a) + need))
                    s.add(z3.Implies(cond, z3.And(lo == lo_c, hi == max(hi_c, b))))
            tk[n].append((T, lo, hi, m2))
            if k == 0:
                cost.append(hi - lo + z3.If(m2, 20, 0))
                continue
            u = z3.Bool(f"u{k}_{n}")
            use[n].append(u)
            T0, lo0, hi0, m20 = tk[n][0]
            s.add(z3.Implies(z3.Not(u), z3.And(T == T0, lo == lo0, hi == hi0, m2 == m20)))
            j = z3.Int(f"j{k}_{n}")
            s.add(j >= lo0, j <= hi0, j >= lo, j <= hi)
            s.add(z3.Implies(z3.And(u, m2 == m20), T != T0))
            zmin, zmax = z3.If(T < T0, T, T0), z3.If(T < T0, T0, T)
            br.append((n, j, zmin, zmax, None, F, F))
            vias.append((n, j, T0, z3.And(u, m20)))
            vias.append((n, j, T, z3.And(u, m2)))
            jogs.append((n, k - 1, j, zmin, zmax))
            cost.append(z3.If(u, hi - lo + zmax - zmin + 2 + z3.If(m2, 20, 0), 0))
    tr, sel = [], []
    for i, t in enumerate(terms):
        vv = z3.Int(f"t{i}")
        s.add(z3.Or([vv == r for r in t.rows]))
        tr.append(vv)
        if t.net == "VSS":
            br.append((t.net, t.col, z3.IntVal(0), vv, t.col, F, z3.BoolVal(True)))
            sel.append(None)
        elif t.net == "VDD":
            br.append((t.net, t.col, vv, z3.IntVal(top), t.col, z3.BoolVal(True), F))
            sel.append(None)
        else:
            opts = tk[t.net]
            sv = z3.Int(f"sel{i}")
            s.add(sv >= 0, sv < len(opts))
            sel.append(sv)
            Tt, Mt = opts[0][0], opts[0][3]
            for k in range(1, len(opts)):
                Tt = z3.If(sv == k, opts[k][0], Tt)
                Mt = z3.If(sv == k, opts[k][3], Mt)
            for k, (T, lo, hi, m2) in enumerate(opts):
                s.add(z3.Implies(sv == k, z3.And(lo <= t.col, hi >= t.col)))
            zmin, zmax = z3.If(vv < Tt, vv, Tt), z3.If(vv < Tt, Tt, vv)
            br.append((t.net, t.col, zmin, zmax, t.col, vv <= Tt, vv >= Tt))
            vias.append((t.net, t.col, Tt, Mt))
            if metal2:
                # a contact cannot sit under its own via: the branch needs length
                s.add(z3.Implies(Mt, vv != Tt))
            cost.append(zmax - zmin)
    add = s.add
    track = {}

    def s_add(grp):  # debugging aid: drop a group, or track it for an unsat core
        if grp in _skip:
            return lambda *a: None
        if "core:" + grp in _skip:
            def tr(e):
                nm_ = f"{grp}{len(track)}"
                track[nm_] = e
                s.assert_and_track(e, nm_)
            return tr
        return add
    # spacing between different nets: Metal1 trunks
    for i, a in enumerate(signal):
        for b in signal[i + 1:]:
            for (Ta, loa, hia, ma) in tk[a]:
                for (Tb, lob, hib, mb) in tk[b]:
                    s_add('tt')(z3.Or(Ta != Tb, ma != mb,
                                z3.And(z3.Not(ma), z3.Or(lob - hia >= dmin, loa - hib >= dmin)),
                                z3.And(ma, z3.Or(lob - hia >= m2dmin, loa - hib >= m2dmin))))
    for (n, c, zmin, zmax, *_) in br:
        for a in signal:
            if a == n:
                continue
            for (Ta, loa, hia, ma) in tk[a]:
                s_add('tb')(z3.Or(ma, Ta < zmin, Ta > zmax, c <= loa - dmin, c >= hia + dmin))

    def gap(top_c, bot_c):
        # two contact endcaps facing each other need rgap rows, otherwise one row
        return z3.If(z3.And(top_c, bot_c), rgap, 1)

    for i, (n1, c1, a1, b1, f1, cb1, ct1) in enumerate(br):
        for (n2, c2, a2, b2, f2, cb2, ct2) in br[i + 1:]:
            if n1 == n2:
                continue
            if f1 is not None and f2 is not None:
                if abs(f1 - f2) >= dmin:
                    continue
                s_add('bb')(z3.Or(b1 + gap(ct1, cb2) <= a2, b2 + gap(ct2, cb1) <= a1))
            else:
                s_add('bb')(z3.Or(b1 + gap(ct1, cb2) <= a2, b2 + gap(ct2, cb1) <= a1, c1 - c2 >= dmin, c2 - c1 >= dmin))
    # Via1 pads are wider than a branch: keep other nets' Metal1 off the neighbouring columns
    for (n, c, r, cond) in vias:
        for a in signal:
            if a == n:
                continue
            for (Ta, loa, hia, ma) in tk[a]:
                s_add('vt')(z3.Or(z3.Not(cond), ma, Ta != r, c <= loa - vdmin, c >= hia + vdmin))
        for (n2, c2, a2, b2, f2, *_) in br:
            if n2 == n:
                continue
            if f2 is not None and isinstance(c, int) and abs(c - f2) >= vdmin:
                continue
            s_add('vb')(z3.Or(z3.Not(cond), r < a2, r > b2, c - c2 >= vdmin, c2 - c >= vdmin))
    # pins: a Via1 landing on the Metal2 grid inside trunk 0, clear of in-cell Metal2
    land = {}
    xs = plan.landing_xs(width)
    for p in pins:
        opts = []
        L = z3.Int(f"land_{p}")
        T0, lo0, hi0, _ = tk[p][0]
        for X in xs:
            maxlo = [c for c in range(last_col + 1) if plan.x(c) - plan.pad_x <= X - plan.via_half]
            minhi = [c for c in range(last_col + 1) if plan.x(c) + plan.pad_x >= X + plan.via_half]
            if not maxlo or not minhi:
                continue
            opts.append(z3.And(L == X, lo0 <= max(maxlo), hi0 >= min(minhi)))
        if not opts:
            LAST["status"] = "no Metal2 grid line fits a pin"
            return None
        s_add('land')(z3.Or(opts))
        land[p] = L
        if metal2:
            # the router's Metal2 leaves the landing up or down; no in-cell Metal2 on that side
            clear = plan.m2w // 2 + plan.v["m2_space"] + m2e
            up = z3.Bool(f"up_{p}")
            if escape and p in escape:
                # a staged cell joins this pin from Metal3 on a fixed side (compose.py)
                s.add(up == (escape[p] == "up"))
            for a in signal:
                if a == p:
                    continue
                for (Ta, loa, hia, ma) in tk[a]:
                    s_add('esc')(z3.Or(z3.Not(ma), plan.x0 + hia * h + clear <= L, plan.x0 + loa * h - clear >= L,
                                z3.And(up, Ta < T0), z3.And(z3.Not(up), Ta > T0)))
    if distinct_landing and len(pins) > 1:
        s_add('land')(z3.Distinct(*[land[p] for p in pins]))
    wire = z3.Sum(cost)
    r = s.check()
    LAST["status"] = str(r)
    if r != z3.sat:
        if track and r == z3.unsat:
            for c in s.unsat_core():
                print("core:", track[str(c)])
        return None
    best = s.model()
    bestv = best.eval(wire, model_completion=True).as_long()
    budget, start = int(time_limit * 0.5 * RLIMIT_PER_S), _rcount(s)
    while budget - (_rcount(s) - start) > RLIMIT_PER_S:
        s.push()
        s.add(wire < bestv)
        s.set("rlimit", budget - (_rcount(s) - start))
        r = s.check()
        if r == z3.sat:
            best = s.model()
            bestv = best.eval(wire, model_completion=True).as_long()
            s.pop()
        else:
            s.pop()
            break
    M = best
    val = lambda e: e if isinstance(e, int) else M.eval(e, model_completion=True).as_long()
    tru = lambda e: z3.is_true(M.eval(e, model_completion=True))
    res = {"nets": {}, "terminals": [], "jogs": [], "vias": [], "pins": {}, "last_col": last_col, "width": width,
           "seconds": round(time.time() - t0, 3), "wire": bestv, "dmin": dmin, "rgap": rgap, "metal2": False}
    for n in signal:
        trunks = [tk[n][0]] + [tk[n][k] for k in range(1, len(tk[n])) if tru(use[n][k - 1])]
        res["nets"][n] = {"row": val(trunks[0][0]), "lo": val(trunks[0][1]), "hi": val(trunks[0][2]),
                          "trunks": [{"row": val(T), "lo": val(lo), "hi": val(hi), "layer": "Metal2" if tru(m2) else "Metal1"}
                                     for (T, lo, hi, m2) in trunks]}
        if any(t["layer"] == "Metal2" for t in res["nets"][n]["trunks"]):
            res["metal2"] = True
    for (n, ki, j, za, zb) in jogs:
        if tru(use[n][ki]):
            res["jogs"].append({"net": n, "col": val(j), "branch": [val(za), val(zb)]})
    for (n, c, r_, cond) in vias:
        if tru(cond):
            via = {"net": n, "col": val(c), "row": val(r_)}
            if via not in res["vias"]:
                res["vias"].append(via)
    bt = [b for b in br if b[4] is not None]
    for t, vv, (n, c, za, zb, *_) in zip(terms, tr, bt):
        res["terminals"].append({"net": t.net, "kind": t.kind, "col": t.col, "row": val(vv),
                                 "allowed": t.rows, "branch": [val(za), val(zb)], "fingers": t.fingers})
    for p in pins:
        res["pins"][p] = {"x": val(land[p]), "row": val(tk[p][0][0])}
    check(res, plan)
    return res


def check(res, plan):
    """Independent check of the solver's answer on the model's grid (no two nets too close)."""
    occ = {}
    for n, t in res["nets"].items():
        for tt in t["trunks"]:
            if tt["layer"] != "Metal1":
                continue
            for c in range(tt["lo"], tt["hi"] + 1):
                occ.setdefault((c, tt["row"]), set()).add(n)
    ends = set()
    for t in res["terminals"] + res["jogs"]:
        a, b = t["branch"]
        if "kind" in t:
            ends.add((t["col"], t["row"]))
        for r in range(a, b + 1):
            occ.setdefault((t["col"], r), set()).add(t["net"])
    for (c, r), ns in occ.items():
        if len(ns) > 1:
            raise TallyError("route", f"nets {sorted(ns)} overlap at column {c} track {r}")
        for dr in range(1, res["rgap"]):
            other = occ.get((c, r + dr), set())
            if other and other != ns and (c, r) in ends and (c, r + dr) in ends:
                raise TallyError("route", f"branch ends of {sorted(ns | other)} too close at column {c}")
        for dc in range(1, res["dmin"]):
            other = occ.get((c + dc, r), set())
            if other and other != ns:
                raise TallyError("route", f"nets {sorted(ns | other)} too close at column {c} track {r}")
