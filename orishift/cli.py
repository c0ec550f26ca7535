import argparse
import sys

from .accuracy import AccuracyError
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
    size.add_argument("--second", action="store_true",
                      help="also run the second search method and record how it compares with the chosen sizing")
    accuracy = commands.add_parser("accuracy", help="compare the predicted word-line delays with ngspice and walk the"
                                   " addresses under the V_TH,LOW shift")
    accuracy.add_argument("--kit", required=True)
    accuracy.add_argument("--corner", action="append", help="a corner of the fit file (default: every one)")
    accuracy.add_argument("--fits", help="fit file (default fits/KIT.json)")
    accuracy.add_argument("--sizing", help="sizing file (default sizing/KIT.json)")
    accuracy.add_argument("--out", help="report file (default build/accuracy/KIT.json, or accuracy.json in SIGNOFF_DIR)")
    accuracy.add_argument("--workers", type=int, help="parallel ngspice runs (default: one per core)")
    accuracy.add_argument("--signoff", action="store_true",
                          help="run as a signoff bench: signoff's corner, header and netlist, one run at a time")
    accuracy_doc = commands.add_parser("accuracy-doc", help="write doc/accuracy.md from the signoff runs of both kits")
    accuracy_doc.add_argument("--out", default="doc/accuracy.md")
    accuracy_doc.add_argument("--run", action="append", metavar="CONFIG=FOLDER",
                              help="a signoff configuration and its build folder (default: both kits under build/signoff)")
    margins = commands.add_parser("margins", help="read and write margins of the bit cell on the column's own bit-line load")
    margins.add_argument("--kit", required=True)
    margins.add_argument("--corner", action="extend", nargs="+", metavar="NAME",
                         help="corners of the locked limits (default: every one)")
    margins.add_argument("--wire-ff", type=float, help="wire capacitance of each bit line in fF"
                         " (default: the most loaded bit line of the array's extraction)")
    margins.add_argument("--extraction", help="the array's extraction (default build/pex/rf16x16.spice, from make pex)")
    margins.add_argument("--out", help="report file (default build/margins/KIT.json)")
    margins.add_argument("--workers", type=int, help="parallel ngspice runs (default: one per core)")
    merge = commands.add_parser("merge-fingers", help="merge the parallel fingers of an extracted netlist into"
                                " instances with m and mult")
    merge.add_argument("source", metavar="IN", help="netlist extracted by Magic")
    merge.add_argument("target", metavar="OUT", help="merged netlist")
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

            path, document, model, best, result, broken = size_kit(args.kit, args.fits, args.out, second=args.second)
            for line in report_lines(document):
                print(line)
            if args.verify:
                for line in verify_lines(args.kit, document, model, result, args.verify, args.workers):
                    print(line)
            print(f"wrote {path} after {document['search']['model_evaluations']} model evaluations")
        elif args.command == "accuracy":
            import os

            from .accuracy import measure, summary, write

            env = dict(os.environ) if args.signoff else None
            if args.signoff and args.corner:
                raise AccuracyError("--corner and --signoff exclude each other: signoff names the corner")
            measured = measure(args.kit, args.corner, args.fits, args.sizing, env, args.workers)
            out = args.out or (os.path.join(env["SIGNOFF_DIR"], "accuracy.json") if env else f"build/accuracy/{args.kit}.json")
            path = write(out, measured)
            for line in summary(measured):
                print(line)
            print(f"wrote {path} from {measured['runs']} ngspice runs")
            if measured["failed"]:
                print(f"orishift: {len(measured['failed'])} runs failed", file=sys.stderr)
                return 2
        elif args.command == "accuracy-doc":
            from pathlib import Path

            from .accuracy import markdown

            pairs = args.run or [f"signoff/rowdec_{kit}.toml=build/signoff/rowdec_{kit}" for kit in ("sky130", "sg13g2")]
            if not all("=" in pair for pair in pairs):
                raise AccuracyError("--run takes CONFIG=FOLDER")
            runs = dict(pair.split("=", 1) for pair in pairs)
            Path(args.out).write_text(markdown(runs))
            print(f"wrote {args.out}")
        elif args.command == "margins":
            from .margins import MarginError, failing, measure, summary, write

            try:
                measured = measure(args.kit, args.corner, args.wire_ff, args.workers, extraction=args.extraction)
            except MarginError as error:
                print(f"orishift: {error}", file=sys.stderr)
                return 2
            path = write(args.out or f"build/margins/{args.kit}.json", measured)
            for line in summary(measured):
                print(line)
            print(f"wrote {path} from {measured['runs']} ngspice runs")
            if failing(measured):
                print(f"orishift: {len(failing(measured))} points fail a read or a write", file=sys.stderr)
                return 2
        elif args.command == "merge-fingers":
            from .pex import merge_file

            before, after = merge_file(args.source, args.target)
            print(f"wrote {args.target}: {before} device instances in, {after} out")
    except (KitError, SizingError, FitError, SpiceError, ModelError, AccuracyError) as error:
        print(f"orishift: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
