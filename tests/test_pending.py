"""Every cell not marked `layout_pending` must build. `make layout` does not try the marked
cells (their routing attempts alone would take most of CI's hour): try one with
`tallybus build <cell>` and remove its mark when it builds."""
import pytest

from tallybus import paths, spec

SPECS = spec.all_cells()


@pytest.mark.parametrize("s", SPECS, ids=[s.name for s in SPECS])
def test_layout_matches_pending_mark(s):
    gds = paths.BUILD / "gds" / f"{s.name}.gds"
    if not s.layout_pending:
        assert gds.is_file(), f"{s.name} has no layout ({gds}) and is not marked layout_pending"


def test_pending_mark_needs_a_reason(tmp_path):
    src = (paths.CELLS / "tb_einv_1.yaml").read_text()
    p = tmp_path / "tb_einv_1.yaml"
    p.write_text(src + "layout_pending: ''\n")
    with pytest.raises(spec.TallyError, match="layout_pending"):
        spec.load(p)
