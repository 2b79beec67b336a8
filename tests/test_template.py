"""Row template: measured from the kit, with clear errors on bad input."""
import json

import pytest

from tallybus import template
from tallybus.errors import TallyError


@pytest.fixture(scope="module")
def T():
    return template.measure()


def test_measured_row(T):
    assert T["height"] == T["site"]["height"]
    assert T["site"]["width"] > 0
    assert len(T["tracks"]) == round(T["height"] / T["metal1"]["pitch"])
    assert T["rail_vss"][0] < 0 < T["rail_vss"][1]
    assert T["rail_vdd"][0] < T["height"] < T["rail_vdd"][1]
    # NWell covers the upper half and overhangs the cell; the PMOS pSD sits inside it
    assert 0 < T["nwell_y"][0] < T["psd_pmos_y"][0] < T["psd_pmos_y"][1] < T["height"] < T["nwell_y"][1]
    assert T["nwell_overhang_x"][0] > 0
    # substrate tie under VSS in pSD, NWell tie under VDD outside pSD
    assert T["tie_sub_y"][0] < 0 < T["tie_sub_y"][1] <= T["psd_tie_y"][1]
    assert T["tie_well_y"][0] > T["psd_pmos_y"][1]
    for key in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "NWell", "pSD", "Via1", "Metal2"):
        assert key in T["layers"]
    same = [c for c in T["per_cell"].values() if c["tie_well_y"] == T["tie_well_y"]]
    assert len(same) > len(T["per_cell"]) // 2
    for c in same:
        assert c["tie_sub_in_psd"] and not c["tie_well_in_psd"]


def test_report_lists_every_cell(T):
    rep = template.report(T)
    for c in T["measured_on"]:
        assert c in rep


def test_missing_template_names_file(tmp_path):
    with pytest.raises(TallyError) as e:
        template.load(tmp_path / "nope.json")
    assert "nope.json" in str(e.value)


def test_malformed_template(tmp_path):
    p = tmp_path / "t.json"
    p.write_text("{not json")
    with pytest.raises(TallyError) as e:
        template.load(p)
    assert "t.json" in str(e.value) and e.value.line == 1


def test_lyp_without_layers(tmp_path):
    p = tmp_path / "bad.lyp"
    p.write_text("<layer-properties></layer-properties>")
    with pytest.raises(TallyError) as e:
        template.read_lyp(p)
    assert "bad.lyp" in str(e.value)


def test_missing_kit_cell():
    with pytest.raises(TallyError) as e:
        template.measure(["sg13g2_no_such_cell"])
    assert "sg13g2_no_such_cell" in str(e.value)


def test_written_template_loads(tmp_path, T):
    p = tmp_path / "t.json"
    p.write_text(json.dumps(T))
    assert template.load(p)["height"] == T["height"]
