# ==============================================================================
# __main__.py : python -m analysis, the hand analysis pipeline
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# matplotlib keeps its cache and configuration under HOME unless told
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))

from . import corners as corner_set  # noqa: E402
from . import design_point as dp  # noqa: E402
from . import inputs as stated  # noqa: E402

# exit codes
BAD_INPUT = 2
RUN_FAILED = 3
MODEL_MISS = 1


def progress(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------------------------

def study(inputs, args):
    from . import report
    report.write(inputs, args.folder)
    print(f"written: {Path(args.folder) / 'report.txt'}")


def sweep(inputs, args):
    from . import sweep as device_sweep
    corners = corner_set.load()
    rows = device_sweep.run(inputs, corners, Path(args.folder) / "sweep", full=args.full)
    path = Path(args.folder) / "device_data.csv"
    device_sweep.write(rows, path)
    print(f"written: {path} ({len(rows)} rows)")


def design(inputs, args):
    from . import design as sizing
    from . import network as net
    corners = corner_set.load()
    data = sizing.point(inputs, corners, ROOT / "build" / "design_runs", progress)
    dp.write(args.point, data)
    _, point_design, _ = dp.load(args.point)
    Path(args.network).write_text(dp.bench_network_deck(net.Parts(inputs), point_design))
    print(f"written: {args.point}, {args.network}")


def check(inputs, args):
    from . import model_check
    folder = Path(args.folder)
    data, sims, by_corner = model_check.check(inputs, args.point, folder / "model_check")
    lines, misses = model_check.lines_of(data, sims, by_corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_check.txt").write_text("\n".join(lines) + "\n")
    print(f"written: {folder / 'model_check.txt'} ({len(misses)} misses)")
    for miss in misses:
        print(f"model miss: {miss}")
    return MODEL_MISS if misses else 0


def tables(inputs, args):
    from . import tables as rst
    rst.write(inputs, args.point, ROOT / "build" / "tables", args.folder)
    print(f"written: {args.folder}")


def plots(inputs, args):
    from . import plots as png
    png.write(inputs, args.point, args.folder, ROOT / "build" / "figures")
    print(f"written: {args.folder}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python -m analysis",
                                  description="Hand analysis of the atilay LNA.")
    top.add_argument("--inputs", default=str(stated.DEFAULT), help="stated inputs (TOML)")
    commands = top.add_subparsers(dest="command", required=True)

    one = commands.add_parser("study", help="network study and note reproduction")
    one.add_argument("folder")
    one.set_defaults(run=study)

    one = commands.add_parser("sweep", help="nfet_01v8 device data")
    one.add_argument("folder")
    one.add_argument("--full", action="store_true", help="every corner, width, length, density")
    one.set_defaults(run=sweep)

    one = commands.add_parser("design", help="size the stage, write the design point")
    one.add_argument("point", nargs="?", default=str(dp.COMMITTED))
    one.add_argument("network", nargs="?", default=str(dp.BENCH_NETWORK))
    one.set_defaults(run=design)

    for name, run, about in (("check", check, "the design point against ngspice"),
                             ("tables", tables, "RST tables of the datasheet"),
                             ("plots", plots, "PNG plots of the datasheet")):
        one = commands.add_parser(name, help=about)
        one.add_argument("folder")
        one.add_argument("--point", default=str(dp.COMMITTED), help="design point (JSON)")
        one.set_defaults(run=run)
    return top


def main(argv):
    from . import design as sizing
    from . import mismatch
    from . import model_check
    from . import spice
    from . import stage

    args = parser().parse_args(argv)
    try:
        inputs = stated.load(args.inputs)
        corner_set.load()
        if getattr(args, "point", None) and args.command != "design":
            dp.load(args.point)
    except (stated.InputError, corner_set.CornerError, dp.DesignPointError) as error:
        print(error, file=sys.stderr)
        return BAD_INPUT
    try:
        return args.run(inputs, args) or 0
    except dp.DesignPointError as error:
        print(error, file=sys.stderr)
        return BAD_INPUT
    except (spice.SpiceError, stage.StageError, sizing.DesignError,
            model_check.CheckError, mismatch.MismatchError) as error:
        print(error, file=sys.stderr)
        return RUN_FAILED


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
