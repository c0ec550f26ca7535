import argparse
import json
import sys
from pathlib import Path

from orishift import fit
from orishift.corners import FitError, corners
from orishift.kits import KitError, get_kit
from orishift.spice import SpiceError, run_all

CASES = Path("tests/cases/fit")


def main():
    parser = argparse.ArgumentParser(description="Record the ngspice data of one corner's fit run as a test case.")
    parser.add_argument("kit")
    parser.add_argument("corner")
    args = parser.parse_args()
    try:
        kit = get_kit(args.kit)
        chosen = [corner for corner in corners(kit.name) if corner.name == args.corner]
        if not chosen:
            raise FitError(f"{kit.name} has no corner '{args.corner}'")
        result = run_all([fit.deck(kit, chosen[0])], f"fit_case_{kit.name}", limit=fit.RUNS_PER_CORNER)[0]
    except (FitError, KitError, SpiceError) as error:
        sys.exit(f"record_fit_case: {error}")

    # Written in one line per column, so that the case reads as a table and diffs stay short.
    command = f"python scripts/record_fit_case.py {kit.name} {args.corner}"
    lines = ["{" + json.dumps("generated") + ": " + json.dumps(f"{command} wrote this file from orishift fit's deck for that corner") + ",",
             f' "kit": {json.dumps(kit.name)},', f' "corner": {json.dumps(args.corner)},', ' "data": {']
    files = list(result.data.items())
    for number, (file, columns) in enumerate(files):
        lines.append(f"  {json.dumps(file)}: {{")
        names = list(columns)
        for index, name in enumerate(names):
            comma = "," if index < len(names) - 1 else ""
            lines.append(f"   {json.dumps(name)}: {json.dumps(columns[name])}{comma}")
        lines.append("  }" + ("," if number < len(files) - 1 else ""))
    lines += [" }", "}"]
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{kit.name}_{args.corner}.json"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
