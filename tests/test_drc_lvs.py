"""The kit's DRC and LVS on generated cells, and damaged copies each check must catch."""
from multiprocessing import Pool
from pathlib import Path

import pytest

from tallybus import build, paths
from tallybus.verify import drc, lvs

CELL = "tb_einv_1"
NEIGHBOUR = "tb_einv_1_clean"
CASES = Path(__file__).parent / "cases" / "layout"


def _make(args):
    name, cell, fault = args
    out = paths.BUILD / "faults" / f"{name}.gds"
    build.build_cell(cell, fault, out)
    return out


@pytest.fixture(scope="module")
def built():
    jobs = [("clean", CELL, None), ("space", CELL, "cut-space:M1.b"), ("nocont", CELL, "drop-contact"),
            ("swap", "tb_mux2i_1", "swap-pins:A0,A1"), ("cut", CELL, "cut-net:ENB")]
    with Pool(min(len(jobs), paths.cores())) as p:
        outs = p.map(_make, jobs)
    return {j[0]: (j[1], o) for j, o in zip(jobs, outs)}


def _lvs(a):
    cell, gds = a
    return lvs.lvs_cell(cell, gds)


@pytest.fixture(scope="module")
def results(built, tmp_path_factory):
    # DRC as `tallybus drc all` runs it: one run of the deck over cells far apart, the damaged
    # cell beside a clean one; each marker must land on its own cell
    src = {CELL: built["space"][1], NEIGHBOUR: (built["clean"][1], CELL)}
    d = {r["cell"]: r for r in drc.drc_all(src, tmp_path_factory.mktemp("drc_all"))}
    with Pool(paths.cores()) as p:
        v = p.map(_lvs, [built["clean"], built["nocont"], built["swap"], built["cut"]])
    return {"drc_clean": d.pop(NEIGHBOUR), "drc_space": d.pop(CELL), "drc_other": d,
            "lvs_clean": v[0], "lvs_nocont": v[1], "lvs_swap": v[2], "lvs_cut": v[3]}


def test_clean_cell_passes(results):
    assert results["drc_clean"]["count"] == 0, results["drc_clean"]["errors"]
    assert results["drc_other"] == {}       # no marker between or outside the cells
    assert results["lvs_clean"]["match"], results["lvs_clean"]["reasons"]


@pytest.mark.damage
def test_spacing_cut_is_caught_by_drc(results):
    assert results["drc_space"]["errors"].get("M1.b", 0) >= 1


@pytest.mark.damage
def test_removed_contact_is_caught_by_lvs(results):
    assert not results["lvs_nocont"]["match"]


@pytest.mark.damage
def test_swapped_pins_are_caught_by_lvs(results):
    r = results["lvs_swap"]
    assert not r["match"]
    assert any("A0" in x and "A1" in x for x in r["reasons"])


@pytest.mark.damage
def test_cut_net_is_caught_by_lvs(results):
    assert not results["lvs_cut"]["match"]


def test_lyrdb_count(tmp_path):
    p = tmp_path / "x.lyrdb"
    p.write_text("<report-database><items><item><category>'M1.b'</category></item>"
                 "<item><category>'M1.b'</category></item><item><category>'Cnt.a'</category></item>"
                 "</items></report-database>")
    assert drc.count_lyrdb(p) == {"M1.b": 2, "Cnt.a": 1}


def test_lyrdb_unreadable(tmp_path):
    p = tmp_path / "x.lyrdb"
    p.write_text("<report-database><items>")
    with pytest.raises(Exception) as e:
        drc.count_lyrdb(p)
    assert "x.lyrdb" in str(e.value)


def test_a_crashed_deck_is_no_verdict(tmp_path):
    """run_drc.py exits as if it found violations when a deck crashed: only the main deck's
    report is left, unmerged. Such a run must be refused, not read as clean."""
    (tmp_path / "x_main.lyrdb").write_text("<report-database><items/></report-database>")
    log = "subprocess.CalledProcessError: Command 'klayout ...' returned non-zero exit status 11."
    assert "did not complete" in drc.incomplete(tmp_path, log)
    assert "did not complete" in drc.incomplete(tmp_path, "")       # main report alone
    (tmp_path / "x_main.lyrdb").rename(tmp_path / "x_full.lyrdb")
    assert drc.incomplete(tmp_path, "all decks ran") is None
