import argparse
import sys

from .delaymodel import ModelError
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
    size = commands.add_parser("size", help="size the decoder for the least worst-case word-line delay")
    size.add_argument("--kit", required=True)
    size.add_argument("--fits", help="fit file (default fits/KIT.json)")
    size.add_argument("--out", help="sizing file (default sizing/KIT.json)")
    size.add_argument("--verify", type=int, default=0, metavar="N",
                      help="simulate the N slowest cases in ngspice and print their stages against the model")
    size.add_argument("--workers", type=int, help="parallel ngspice runs (default: one per core)")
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
        elif args.command == "size":
            from .size import report_lines, size_kit, verify_lines

            path, document, model, best, result, broken = size_kit(args.kit, args.fits, args.out)
            for line in report_lines(document):
                print(line)
            if args.verify:
                for line in verify_lines(args.kit, document, model, result, args.verify, args.workers):
                    print(line)
            print(f"wrote {path} after {document['search']['model_evaluations']} model evaluations")
    except (KitError, SizingError, FitError, SpiceError, ModelError) as error:
        print(f"orishift: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
