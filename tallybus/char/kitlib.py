"""What the characteriser takes from the kit's own Liberty files: corners, thresholds, the
index grid (lu_table template for the input slew, the load axis of sg13g2_buf_<drive>), and
the maximum slew. Nothing here is typed by hand; every figure is read from the kit file."""
import json
import re
from functools import lru_cache

from .. import paths
from ..errors import TallyError

# corner name -> kit Liberty file stem (the kit's own naming: <proc>_<V>V_<T>C)
CORNERS = ("typ", "slow", "fast")
KIT_STEMS = {"typ": "sg13g2_stdcell_typ_1p20V_25C", "slow": "sg13g2_stdcell_slow_1p08V_125C",
             "fast": "sg13g2_stdcell_fast_1p32V_m40C"}
MODEL_CORNER = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}


def kit_lib_path(corner):
    return paths.stdcell("lib", KIT_STEMS[corner] + ".lib")


def _floats(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip().strip('"')) if x]


@lru_cache(maxsize=None)
def _parsed(corner):
    from liberty.parser import parse_liberty
    p = kit_lib_path(corner)
    try:
        return parse_liberty(p.read_text())
    except Exception as e:  # the parser raises plain exceptions
        raise TallyError(p, f"cannot parse the kit Liberty: {e}")


def _cache_file(corner):
    return paths.BUILD / "char" / f"kit_{corner}.json"


def corner_info(corner):
    """dict: voltage, temperature, thresholds, index_1, index_2 by drive, max_transition."""
    if corner not in KIT_STEMS:
        raise TallyError("corner", f"unknown corner '{corner}' (one of {', '.join(CORNERS)})")
    p = kit_lib_path(corner)
    cf = _cache_file(corner)
    if cf.is_file():
        d = json.loads(cf.read_text())
        if d.get("mtime") == p.stat().st_mtime:
            return d
    L = _parsed(corner)
    oc = L.get_groups("operating_conditions")[0]
    d = {"corner": corner, "kit_lib": str(p), "mtime": p.stat().st_mtime,
         "voltage": float(oc["voltage"]), "temperature": float(oc["temperature"]),
         "model": MODEL_CORNER[corner], "kit_name": KIT_STEMS[corner]}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
              "default_max_transition"):
        d[k] = float(L[k])
    for k in ("time_unit", "leakage_power_unit", "capacitive_load_unit", "voltage_unit", "current_unit"):
        v = L[k]
        d[k] = str(v).strip('"') if not isinstance(v, list) else [str(x) for x in v]
    # the timing template: variable_1 input_net_transition, variable_2 total_output_net_capacitance
    for g in L.get_groups("lu_table_template"):
        if str(g["variable_1"]) == "input_net_transition" and str(g["variable_2"]) == "total_output_net_capacitance":
            d["delay_template"] = str(g.args[0])
            d["index_1"] = _floats(str(g["index_1"][0]))
            d["index_2_template"] = _floats(str(g["index_2"][0]))
    for g in L.get_groups("power_lut_template"):
        if str(g["variable_1"]) == "input_transition_time" and g["variable_2"] is not None:
            d["power_template"] = str(g.args[0])
    if "index_1" not in d:
        raise TallyError(p, "no lu_table_template on input_net_transition x total_output_net_capacitance")
    # load axis per drive: the kit's sg13g2_buf_<drive> cell_rise table
    d["index_2"] = {}
    for c in L.get_groups("cell"):
        m = re.fullmatch(r"sg13g2_buf_(\d+)", str(c.args[0]))
        if not m:
            continue
        t = c.get_groups("pin", "X")[0].get_groups("timing")[0].get_groups("cell_rise")[0]
        d["index_2"][m.group(1)] = _floats(str(t["index_2"][0]))
    cf.parent.mkdir(parents=True, exist_ok=True)
    paths.write_atomic(cf, json.dumps(d, indent=1))
    return d


def load_axis(info, drive):
    ax = info["index_2"].get(str(drive))
    if ax is None:
        raise TallyError(info["kit_lib"], f"the kit has no sg13g2_buf_{drive} to take a load axis for drive {drive}")
    return ax


def kit_cell(corner, name):
    """A kit cell's group from the kit Liberty (for the accuracy report)."""
    L = _parsed(corner)
    g = L.get_groups("cell", name)
    if not g:
        raise TallyError(kit_lib_path(corner), f"no cell {name}")
    return g[0]
