import argparse
import sys

from .fit import FitError
from .kits import KitError
from .sizing import SizingError
from .spice import SpiceError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orishift")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the Hdl21 netlists of every cell")
    netlist.add_argument("--kit", required=True)
    netlist.add_argument("--sizing", help="sizing file (default sizing/KIT.json)")
    netlist.add_argument("--out", help="output folder (default netlist/KIT)")
    fit = commands.add_parser("fit", help="fit the alpha-power law to the kit's own I-V curves")
    fit.add_argument("--kit", required=True)
    fit.add_argument("--out", help="fit file (default fits/KIT.json)")
    fit.add_argument("--limits", help="locked limits with the corners (default signoff/rowdec_KIT.limits.toml)")
    fit.add_argument("--plots", help="folder for one PNG per device")
    fit.add_argument("--workers", type=int, help="parallel ngspice runs (default: one per core)")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            from .netlist import write_all

            for path in write_all(args.kit, args.sizing, args.out):
                print(f"wrote {path}")
        elif args.command == "fit":
            from .fit import fit_kit, quality_lines

            path, document = fit_kit(args.kit, args.out, args.limits, args.workers, args.plots)
            for line in quality_lines(document):
                print(line)
            print(f"wrote {path} from {document['ngspice_runs']} ngspice runs")
    except (KitError, SizingError, FitError, SpiceError) as error:
        print(f"orishift: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
