import argparse
import sys

from .kits import KitError
from .sizing import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orishift")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the Hdl21 netlists of every cell")
    netlist.add_argument("--kit", required=True)
    netlist.add_argument("--sizing", help="sizing file (default sizing/KIT.json)")
    netlist.add_argument("--out", help="output folder (default netlist/KIT)")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            from .netlist import write_all

            for path in write_all(args.kit, args.sizing, args.out):
                print(f"wrote {path}")
    except (KitError, SizingError) as error:
        print(f"orishift: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
