"""Which arcs a cell gets in Liberty, and the static input vector each is measured with.

* A combinational arc with a `when` (e.g. tmux2_1's input-dependent arcs) is measured with the
  first input vector (binary counting order) that satisfies the `when` and toggles the output.
* A `non_unate` arc without `when` (a mux select) is split, as the kit's sg13g2_mux4_1 does,
  into one unate arc per prime condition on the side inputs (`when` + `sdf_cond`), plus the
  default arc (no `when`), whose tables are the element-wise worst of the conditioned arcs.
* A unate arc without `when` (mux data input) is measured with the first sensitizing vector.
* three_state_enable / _disable arcs: the data inputs are set so that the enabled output is 1
  (output rise) or 0 (output fall); the enable pin moves from its disabling to its enabling
  value (enable) or back (disable).
"""
import itertools
from dataclasses import dataclass, field

from .. import spec as specmod
from ..errors import TallyError


@dataclass
class CharArc:
    frm: str
    to: str
    sense: str
    type: str
    when: str | None
    sdf_cond: str | None = None
    default_of: list = field(default_factory=list)   # indices of the conditioned arcs (default arc)
    vectors: dict = field(default_factory=dict)      # 'rise'/'fall'/'both' -> {side pin: 0/1}
    from_edge: dict = field(default_factory=dict)    # output edge -> (from start value, from end value)

    def key(self):
        return f"{self.frm}->{self.to}:{self.type}:{self.when or ''}"


def _out(spec, out, vec):
    return spec.expected(vec)[out]


def _cube(spec, when):
    """{pin: value} if `when` is a plain conjunction of literals, else None."""
    ins = spec.inputs
    sat = [v for v in spec.vectors() if specmod.evaluate(when, v)]
    if not sat:
        return None
    fixed = {p: sat[0][p] for p in ins if all(v[p] == sat[0][p] for v in sat)}
    return fixed if len(sat) == 2 ** (len(ins) - len(fixed)) else None


def when_text(cube, order):
    return "&".join(("" if cube[p] else "!") + p for p in order if p in cube)


def sdf_text(cube, order):
    return " && ".join(f"{p} == 1'b{cube[p]}" for p in order if p in cube)


def _sensitizing(spec, frm, out, vec):
    """sense of `frm` -> `out` with side inputs `vec`: 'positive_unate', 'negative_unate' or None."""
    a = _out(spec, out, {**vec, frm: 0})
    b = _out(spec, out, {**vec, frm: 1})
    if a in (0, 1) and b in (0, 1) and a != b:
        return "positive_unate" if b == 1 else "negative_unate"
    return None


def _prime_cubes(spec, frm, out):
    """Prime conditions on the side inputs under which `frm` toggles `out`, each with its sense.
    Greedy from every sensitizing vector (binary order), dropping side pins in pin order while
    every vector in the enlarged cube stays sensitizing with the same sense."""
    side = [p for p in spec.inputs if p != frm]
    cubes = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        vec = dict(zip(side, bits))
        sense = _sensitizing(spec, frm, out, vec)
        if not sense:
            continue
        cube = dict(vec)
        for p in side:
            trial = {k: v for k, v in cube.items() if k != p}
            free = [q for q in side if q not in trial]
            if all(_sensitizing(spec, frm, out, {**trial, **dict(zip(free, fb))}) == sense
                   for fb in itertools.product((0, 1), repeat=len(free))):
                cube = trial
        if (cube, sense) not in cubes:
            cubes.append((cube, sense))
    return cubes


def _first_vector(spec, frm, out, when, sense):
    side = [p for p in spec.inputs if p != frm]
    for bits in itertools.product((0, 1), repeat=len(side)):
        vec = dict(zip(side, bits))
        if when and not specmod.evaluate(when, {**vec, frm: 0}):
            continue
        s = _sensitizing(spec, frm, out, vec)
        if s and (sense == "non_unate" or s == sense):
            return vec, s
    raise TallyError(spec.path, f"arc {frm}->{out} ({sense}, when {when}): no input vector toggles the output")


def _tristate_vectors(spec, a):
    """For an enable/disable arc: output value -> (side vector, enable value, disable value)."""
    side = [p for p in spec.inputs if p != a.frm]
    res = {}
    for bits in itertools.product((0, 1), repeat=len(side)):
        vec = dict(zip(side, bits))
        v0, v1 = _out(spec, a.to, {**vec, a.frm: 0}), _out(spec, a.to, {**vec, a.frm: 1})
        for en, dis in ((0, 1), (1, 0)):
            val, z = (v0, v1) if en == 0 else (v1, v0)
            if z == "Z" and val in (0, 1) and val not in res:
                res[val] = (vec, en, dis)
    if set(res) != {0, 1}:
        raise TallyError(spec.path, f"arc {a.frm}->{a.to} {a.type}: no vectors enable the output at 0 and 1")
    return res


def expand(spec):
    """The Liberty arcs of a spec, each with the vectors it is measured with."""
    out = []
    for a in spec.arcs:
        if a.type == "combinational":
            if a.sense == "non_unate" and not a.when:
                idx = []
                for cube, sense in _prime_cubes(spec, a.frm, a.to):
                    vec, _ = _first_vector(spec, a.frm, a.to, when_text(cube, spec.inputs) or None, sense)
                    c = CharArc(a.frm, a.to, sense, "combinational", when_text(cube, spec.inputs),
                                sdf_text(cube, spec.inputs))
                    c.vectors = {"both": vec}
                    idx.append(len(out))
                    out.append(c)
                if not idx:
                    raise TallyError(spec.path, f"arc {a.frm}->{a.to}: the input never toggles the output")
                out.append(CharArc(a.frm, a.to, "non_unate", "combinational", None, None, default_of=idx))
                continue
            vec, sense = _first_vector(spec, a.frm, a.to, a.when, a.sense)
            if a.sense != "non_unate" and sense != a.sense:
                raise TallyError(spec.path, f"arc {a.frm}->{a.to}: spec says {a.sense}, function gives {sense}")
            cube = _cube(spec, a.when) if a.when else None
            c = CharArc(a.frm, a.to, a.sense, "combinational", a.when,
                        sdf_text(cube, spec.inputs) if cube else None)
            c.vectors = {"both": vec}
            out.append(c)
        else:
            c = CharArc(a.frm, a.to, a.sense, a.type, a.when)
            for val, (vec, en, dis) in _tristate_vectors(spec, a).items():
                edge = "rise" if val == 1 else "fall"
                if a.type == "three_state_disable":   # 0 -> Z is the rise, 1 -> Z the fall
                    edge = "rise" if val == 0 else "fall"
                c.vectors[edge] = vec
                c.from_edge[edge] = (dis, en) if a.type == "three_state_enable" else (en, dis)
            out.append(c)
    return out
