"""A cell marked `layout_pending` in its spec must still fail to build, and every other cell
must build: the mark can neither hide a new failure nor outlive a fix."""
import pytest

from tallybus import paths, spec

SPECS = spec.all_cells()


@pytest.mark.parametrize("s", SPECS, ids=[s.name for s in SPECS])
def test_layout_matches_pending_mark(s):
    gds = paths.BUILD / "gds" / f"{s.name}.gds"
    if s.layout_pending:
        assert not gds.exists(), f"{s.name} now builds: remove its layout_pending mark"
    else:
        assert gds.is_file(), f"{s.name} has no layout ({gds}) and is not marked layout_pending"


def test_pending_mark_needs_a_reason(tmp_path):
    src = (paths.CELLS / "tb_einv_1.yaml").read_text()
    p = tmp_path / "tb_einv_1.yaml"
    p.write_text(src + "layout_pending: ''\n")
    with pytest.raises(spec.TallyError, match="layout_pending"):
        spec.load(p)
