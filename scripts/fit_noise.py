import argparse
import sys

from orishift import fit
from orishift.corners import FitError, corners
from orishift.kits import KitError, get_kit
from orishift.spice import RUNS_DIR, SpiceError


def main():
    parser = argparse.ArgumentParser(description="Move of every written fit value, in its own steps, when the "
                                     "currents of the last orishift fit run are nudged.")
    parser.add_argument("kit")
    parser.add_argument("--relative", type=float, default=1e-6)
    parser.add_argument("--seeds", type=int, default=5)
    parser.add_argument("--top", type=int, default=3)
    args = parser.parse_args()

    total, values = 0.0, 0
    try:
        kit = get_kit(args.kit)
        print(f"{kit.name}: currents nudged by {args.relative:g}, seeds 1 to {args.seeds}")
        for corner in corners(kit.name):
            data = fit.read_run(kit, corner, RUNS_DIR / f"fit_{kit.name}" / corner.name)
            largest, changed = fit.moves(kit, corner, data, args.relative, range(1, args.seeds + 1))
            chance = fit.flip_chance(largest)
            total += chance
            values += len(largest)
            top = sorted(largest.items(), key=lambda item: -item[1])[:args.top]
            named = ", ".join(f"{key.split('/')[1]} {key.rsplit('/', 1)[1]} {move:.3g}" for key, move in top)
            print(f"{corner.name:8} {len(largest)} values, {len(changed)} of {args.seeds} seeds changed the bytes, "
                  f"flip chance {chance:.3g}; largest moves in steps: {named}")
    except (FitError, KitError, SpiceError) as error:
        sys.exit(f"fit_noise: {error}")
    print(f"all corners: {values} values, flip chance {total:.3g}")


if __name__ == "__main__":
    main()
