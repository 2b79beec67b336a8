"""Run klayout-pex at several technologies (the typical and the min/max parasitic corners) of one
cell in one process.

klayout-pex 0.6 takes its technology only from `--pdk` (its bundled typical stack). This
launcher runs under the klayout-pex venv's Python (.venv-pex, 3.12; it imports nothing from
tallybus) and replaces the technology path after kpex has validated its arguments:

    .venv-pex/bin/python kpex_launch.py TECH OUT_DIR [TECH OUT_DIR ...] -- <kpex arguments>

TECH '-' keeps kpex's own technology. Each pair is one `kpex <arguments> --out-dir OUT_DIR`
run; the first one's LVS database is reused by the others through `--cache-dir`. One process
saves kpex's start-up per corner, and pure repeats inside kpex are done once: the extraction
summary (computed three times per run from the same results), the tools' version queries, and
the verbatim CSV echo to the console (`--log-level info`; the CSV file is still written). The
netlists are the same bytes.
Prints `kpex-run OUT_DIR EXIT` per pair; exits non-zero if any run failed.
"""
import copy
import os
import sys


def _once(cls, name, key):
    """cls.name memoized on key(args): a pure repeat inside one process."""
    plain, memo = getattr(cls, name), {}

    def method(*args):
        k = key(args)
        if k not in memo:
            memo[k] = plain(*args)
        return memo[k]
    setattr(cls, name, method)


def _patch(kpex_cli, extraction_results, tech):
    """kpex's validate_args, then our technology file; summarize() once per result; the
    tool versions asked once per process (`klayout -v` twice a run)."""
    cls = kpex_cli.KpexCLI
    if not hasattr(cls, "_tb_validate"):
        from klayout_pex.tool_version_constraints import Tool
        _once(Tool, "detect_version", lambda a: (str(a[0]), a[1]))
        cls._tb_validate = cls.validate_args

        def validate_args(args):
            result = cls._tb_validate(args)
            if cls._tb_tech != "-":
                args.tech_pbjson_path = os.path.abspath(cls._tb_tech)
            return result
        cls.validate_args = staticmethod(validate_args)
        res = extraction_results.ExtractionResults
        once = res.summarize

        def summarize(self):
            if getattr(self, "_tb_summary", None) is None:
                self._tb_summary = once(self)
            return copy.deepcopy(self._tb_summary)
        res.summarize = summarize
    cls._tb_tech = tech


def _run(pair, args):
    from klayout_pex import kpex_cli
    from klayout_pex.rcx25 import extraction_results
    tech, out = pair
    if tech != "-" and not os.path.isfile(tech):
        print(f"{tech}: technology file not found", file=sys.stderr)
        return 2
    _patch(kpex_cli, extraction_results, tech)
    try:
        kpex_cli.KpexCLI().main(["kpex"] + args + ["--log-level", "info", "--out-dir", out])
    except SystemExit as e:
        return e.code if isinstance(e.code, int) else 1
    return 0


def main():
    argv = sys.argv[1:]
    if "--" not in argv or argv.index("--") % 2 or argv.index("--") == 0:
        print("usage: kpex_launch.py TECH OUT_DIR [TECH OUT_DIR ...] -- <kpex arguments>", file=sys.stderr)
        return 2
    cut = argv.index("--")
    pairs = list(zip(argv[:cut:2], argv[1:cut:2]))
    from klayout_pex.util.stdio import use_utf8_stdio
    use_utf8_stdio()
    worst = 0
    for pair in pairs:
        code = _run(pair, argv[cut + 1:])
        print(f"kpex-run {pair[1]} {code}", flush=True)
        worst = worst or code
    return worst


if __name__ == "__main__":
    sys.exit(main())
