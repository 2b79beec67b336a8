"""Run klayout-pex with a technology file of our choice (the min/max parasitic corners).

klayout-pex 0.6 takes its technology only from `--pdk` (its bundled typical stack). This
launcher runs under the klayout-pex venv's Python (.venv-pex, 3.12; it imports nothing from
tallybus) and replaces the technology path after kpex has validated its arguments:

    .venv-pex/bin/python kpex_launch.py TECH.pb.json  extract --pdk ihp-sg13g2 ...

With TECH '-' it runs kpex unchanged.
"""
import os
import sys


def main():
    if len(sys.argv) < 3:
        print("usage: kpex_launch.py TECH.pb.json|- <kpex arguments>", file=sys.stderr)
        return 2
    tech = sys.argv[1]
    from klayout_pex import kpex_cli
    if tech != "-":
        if not os.path.isfile(tech):
            print(f"{tech}: technology file not found", file=sys.stderr)
            return 2
        original = kpex_cli.KpexCLI.validate_args

        def validate_args(args):
            result = original(args)
            args.tech_pbjson_path = os.path.abspath(tech)
            return result
        kpex_cli.KpexCLI.validate_args = staticmethod(validate_args)
    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + sys.argv[2:]
    return kpex_main()


if __name__ == "__main__":
    sys.exit(main())
