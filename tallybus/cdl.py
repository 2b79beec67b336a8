"""Read the hand-written CDL netlists (kit dialect: `M<n> D G S B sg13_lv_nmos m=1 w=.. l=.. ng=..`)."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import TallyError

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
_TO_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}  # SPICE suffix -> um


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w_um: float          # total width over all fingers (kit convention)
    l_um: float
    nf: int = 1          # fingers (the kit writes ng=)
    m: int = 1
    line: int = 0

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Cdl:
    name: str
    ports: list
    devices: list
    path: Path
    line: int = 0                      # line of the .SUBCKT card
    pininfo: dict = field(default_factory=dict)

    @property
    def nets(self):
        out = list(self.ports)
        for dv in self.devices:
            for n in dv.nets:
                if n not in out:
                    out.append(n)
        return out


def _um(text, path, line):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not m or m.group(2).lower() not in _TO_UM:
        raise TallyError(path, f"cannot read the size '{text}'", line=line)
    return float(m.group(1)) * _TO_UM[m.group(2).lower()]


def _cards(text):
    """(line number, text) of each card, with '+' continuations joined and comments dropped."""
    cards = []
    for i, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("*.PININFO") or s.upper().startswith("*.PININFO"):
            cards.append((i, s))
            continue
        if not s or s.startswith("*"):
            continue
        s = s.split("$", 1)[0].rstrip() if "$" in s else s
        if s.startswith("+") and cards:
            ln, prev = cards[-1]
            cards[-1] = (ln, prev + " " + s[1:].strip())
        else:
            cards.append((i, s))
    return cards


def parse_text(text, path="<text>", subckt=None):
    """All .SUBCKTs in a CDL text -> {name: Cdl}; or the one named `subckt`."""
    path = Path(path)
    subs, cur = {}, None
    for ln, card in _cards(text):
        head = card.split()[0].upper()
        if head == ".SUBCKT":
            if cur is not None:
                raise TallyError(path, f".SUBCKT {cur.name} has no .ENDS", line=cur.line)
            toks = card.split()
            if len(toks) < 2:
                raise TallyError(path, ".SUBCKT without a name", line=ln)
            cur = Cdl(toks[1], [t for t in toks[2:] if "=" not in t], [], path, ln)
        elif head == ".ENDS":
            if cur is None:
                raise TallyError(path, ".ENDS without .SUBCKT", line=ln)
            subs[cur.name] = cur
            cur = None
        elif head.startswith("*.PININFO"):
            if cur is not None:
                for t in card.split()[1:]:
                    if ":" in t:
                        pin, d = t.split(":", 1)
                        cur.pininfo[pin] = d
        elif head.startswith("M"):
            if cur is None:
                raise TallyError(path, "device outside a .SUBCKT", line=ln)
            toks = card.split()
            pos = [t for t in toks if "=" not in t]
            if len(pos) < 6:
                raise TallyError(path, f"device {toks[0]}: expected D G S B and a model", line=ln)
            name, d, g, s, b, model = pos[:6]
            if model not in MODELS:
                raise TallyError(path, f"device {name}: unknown device '{model}' (expected {' or '.join(MODELS)})", line=ln)
            params = {}
            for t in toks:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
            for k in ("w", "l"):
                if k not in params:
                    raise TallyError(path, f"device {name}: no {k}=", line=ln)
            w, l = _um(params["w"], path, ln), _um(params["l"], path, ln)
            nf = int(float(params.get("ng", params.get("nf", "1"))))
            m = int(float(params.get("m", "1")))
            if w <= 0 or l <= 0 or nf < 1 or m < 1:
                raise TallyError(path, f"device {name}: sizes must be positive", line=ln)
            cur.devices.append(Device(name, model, d, g, s, b, round(w, 6), round(l, 6), nf, m, ln))
        elif head in (".GLOBAL", ".PARAM", ".OPTION", ".OPTIONS", ".END", ".INCLUDE"):
            continue
        else:
            raise TallyError(path, f"unknown card '{card.split()[0]}' (only M devices are allowed)", line=ln)
    if cur is not None:
        raise TallyError(path, f".SUBCKT {cur.name} has no .ENDS", line=cur.line)
    if subckt is not None:
        if subckt not in subs:
            raise TallyError(path, f"no .SUBCKT {subckt}")
        return subs[subckt]
    return subs


def parse(path, spec=None):
    """The one cell in a CDL file; with a spec, also checked against it."""
    path = Path(path)
    if not path.is_file():
        raise TallyError(path, "CDL file not found")
    subs = parse_text(path.read_text(), path)
    if len(subs) != 1:
        raise TallyError(path, f"expected one .SUBCKT, found {len(subs)}")
    c = next(iter(subs.values()))
    for sup in ("VDD", "VSS"):
        if sup not in c.ports:
            raise TallyError(path, f".SUBCKT {c.name}: missing supply {sup}", line=c.line)
    for dv in c.devices:
        want = "VDD" if dv.model.endswith("pmos") else "VSS"
        if dv.b != want:
            raise TallyError(path, f"device {dv.name}: bulk on {dv.b}, expected {want}", line=dv.line)
    if spec is not None:
        check(c, spec)
    return c


def check(c, spec):
    """The CDL's ports are exactly the spec's pins; every port is used."""
    if c.name != spec.name:
        raise TallyError(c.path, f".SUBCKT {c.name} is not the spec's cell {spec.name}", line=c.line)
    for p in c.ports:
        if p not in spec.pins:
            raise TallyError(c.path, f"pin {p} is not named in the spec {spec.path.name}", line=c.line)
    for p in spec.pins:
        if p not in c.ports:
            raise TallyError(c.path, f"spec pin {p} is missing from .SUBCKT {c.name}", line=c.line)
    used = {n for dv in c.devices for n in dv.nets}
    for p in c.ports:
        if p not in used:
            raise TallyError(c.path, f"pin {p} connects to no device", line=c.line)
    return c
