"""One thread per ngspice run: every .control block the package writes sets num_threads=1 first
(ngspice runs OSDI devices on two OpenMP threads by default, OMP_NUM_THREADS notwithstanding), or
is built by funcbench.control(), which does."""
import re

from tallybus import funcbench, paths


def test_every_control_block_sets_one_thread():
    assert "set num_threads=1" in funcbench.control()
    bad = []
    for f in sorted((paths.REPO / "tallybus").rglob("*.py")):
        text = f.read_text()
        for m in re.finditer(r'"\.control"', text):
            if '"set num_threads=1"' not in text[m.end():m.end() + 60]:
                bad.append(f"{f.name}:{text.count(chr(10), 0, m.start()) + 1}")
    assert bad == [], f".control without set num_threads=1 right after it: {bad}"
