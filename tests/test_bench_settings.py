"""The settings the post-layout benches use for speed, against the settings they replaced, on a
sample: the kit's sg13g2_mux2_1 extracted (kpex typ and max, Magic) and run at the post-layout
corners. New: matrix solver KLU, both pulls of a DC vector in one two-point sweep, transient step
capped at 100 ps. Old: Sparse 1.3, one `op` per pull, step capped at 50 ps. Every settled level
(DC: each vector, output and pull; transient: each sampled vector) may move by at most 1 % of
VDD; the worst difference is printed and written to build/bench_settings.json."""
import json
import shutil

import pytest

from tallybus import funcbench, paths
from tallybus.verify import corners, pex, tranbench
from test_pex import CASES, HAVE_KPEX, HAVE_PDF, KIT_CELL, kit_cdl, kit_gds_cell

OLD = {"SOLVER": "sparse", "PULL_SWEEP": False, "TMAX": 50e-12}
NEW = {"SOLVER": funcbench.SOLVER, "PULL_SWEEP": funcbench.PULL_SWEEP, "TMAX": tranbench.TMAX}
RUNS = (("typ", "tt", 27), ("max", "tt", 27), ("max", "ss", 125), ("magic", "tt", 27))
LIMIT = 0.01    # of VDD


@pytest.fixture(scope="module")
def sample():
    if not (HAVE_KPEX and HAVE_PDF and shutil.which("magic")):
        pytest.fail("needs .venv-pex, pdftotext and magic (make pexvenv pdftotext)")
    tmp = paths.BUILD / "pex" / "test-settings"
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    gds = kit_gds_cell(KIT_CELL, tmp / f"{KIT_CELL}.gds")
    corners.build_techs()
    pex.extract_cell(KIT_CELL, gds, kit_cdl(tmp), tmp / "root", which=("typ", "max", "magic"))
    return tmp


def levels(monkeypatch, settings, path, dev, temp, wd):
    """{(bench, key): volts} of both benches on one netlist with the given settings."""
    monkeypatch.setattr(funcbench, "SOLVER", settings["SOLVER"])
    monkeypatch.setattr(funcbench, "PULL_SWEEP", settings["PULL_SWEEP"])
    monkeypatch.setattr(tranbench, "TMAX", settings["TMAX"])
    spec = CASES / f"{KIT_CELL}.yaml"
    dc = funcbench.run(str(spec), path, KIT_CELL, dev, temp, tag=wd.name)
    tr = tranbench.run(spec, path, KIT_CELL, dev, temp, wd)
    assert dc.ok and tr["ok"], (dc.failures(), tr["detail"])
    out = {("dc", f"{i} {o} {side}"): v[side] for i, vec in enumerate(dc.vectors)
           for o, v in vec.volts.items() for side in (0, 1)}
    out.update({("tran", k): v for k, v in tr["levels"].items()})
    return out, dc.vdd


def test_new_bench_settings_keep_the_levels(sample, monkeypatch):
    worst = (0.0, None)
    for corner, dev, temp in RUNS:
        path = pex.netlist(KIT_CELL, corner, sample / "root")
        old, vdd = levels(monkeypatch, OLD, path, dev, temp, sample / f"old_{corner}_{dev}")
        new, _ = levels(monkeypatch, NEW, path, dev, temp, sample / f"new_{corner}_{dev}")
        assert old.keys() == new.keys() and len(old) > 16
        for k in old:
            d = abs(new[k] - old[k]) / vdd
            if d > worst[0]:
                worst = (d, f"{corner} {dev} {temp}C {k[0]} {k[1]}: {old[k]:.6g} V -> {new[k]:.6g} V")
    report = {"worst_fraction_of_vdd": worst[0], "where": worst[1], "old": OLD, "new": NEW}
    paths.write_atomic(paths.BUILD / "bench_settings.json", json.dumps(report, indent=1))
    print(f"bench settings: worst difference {worst[0] * 100:.4f} % of VDD ({worst[1]})")
    assert worst[0] <= LIMIT, worst
