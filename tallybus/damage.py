"""`tallybus damage REPORT.xml`: each planted damage of the contract with the check that caught it.

The damage tests (pytest marker `damage`) run inside the one pytest session of `make test`, so the
fixtures they share with the other tests (damaged builds, DRC, LVS, extraction) run once; this
lists them from that session's JUnit report. It fails unless every test marked `damage` in tests/
ran and passed (a damage that was not caught, or did not run, fails).
"""
import ast
import xml.etree.ElementTree as ET
from pathlib import Path

from . import paths
from .errors import TallyError


def marked_tests(tests_dir=None):
    """{(module, test name)} of every test function decorated with pytest.mark.damage."""
    out = set()
    for f in sorted(Path(tests_dir or paths.REPO / "tests").glob("test_*.py")):
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.FunctionDef) and any("damage" in ast.unparse(d) and "mark" in ast.unparse(d)
                                                         for d in node.decorator_list):
                out.add((f.stem, node.name))
    return out


def outcomes(xml_path):
    """{(module, test name): 'passed' | 'failed' | 'error' | 'skipped'} from a JUnit report."""
    try:
        root = ET.parse(xml_path).getroot()
    except (OSError, ET.ParseError) as e:
        raise TallyError(xml_path, f"no readable pytest report ({e}): run the tests first")
    out = {}
    for tc in root.iter("testcase"):
        mod = (tc.get("classname") or "").split(".")[-1]
        name = (tc.get("name") or "").split("[")[0]
        kind = next((c.tag for c in tc if c.tag in ("failure", "error", "skipped")), "passed")
        kind = {"failure": "failed"}.get(kind, kind)
        prev = out.get((mod, name), "passed")
        out[(mod, name)] = kind if prev == "passed" else prev
    return out


def add_arguments(p):
    p.add_argument("report", help="JUnit XML of the pytest session (make test writes build/pytest.xml)")


def run(args):
    want, got = marked_tests(), outcomes(args.report)
    if not want:
        raise TallyError(paths.REPO / "tests", "no test is marked damage")
    bad = 0
    for mod, name in sorted(want):
        res = got.get((mod, name), "did not run")
        ok = res == "passed"
        bad += not ok
        print(f"damage {'caught' if ok else 'NOT CAUGHT'}: {mod}::{name} ({res})")
    print(f"damage: {len(want) - bad} of {len(want)} planted damages caught")
    return 1 if bad else 0
