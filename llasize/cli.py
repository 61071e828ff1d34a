"""llasize command line."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import load_kit
from llasize.sizing import read_sizing

EXIT_ERROR = 2
EXIT_PENDING = 3


class Pending(Exception):
    """A part of llasize that is not built yet, with its pending row."""

    def __init__(self, what, row):
        super().__init__(f"{what} is not built yet (pending row {row})")


def characterise(args):
    from llasize.characterise.command import characterise as run_all, check

    kit = load_kit(args.kit)
    jobs = args.jobs if args.jobs is not None else (os.cpu_count() or 1)
    if args.check:
        check(kit, Path.cwd(), args.out, jobs=min(jobs, 2))
    else:
        run_all(kit, Path.cwd(), args.out, jobs=jobs, samples=args.samples)
    return 0


def comparator(args):
    if args.render is None:
        raise Pending("the comparator sizer", "llasize:sizer")
    sizing_path = Path(args.render)
    sizing = read_sizing(sizing_path)
    if sizing["kit"] != args.kit:
        raise LlasizeError(f"sizing file {sizing_path} is for kit {sizing['kit']}, not {args.kit}")
    block = sizing.get("block", "dtc")
    out_dir = Path(args.out) if args.out else Path("build/designs") / f"{block}_{args.kit}"

    # Import the renderer only when it is asked for
    try:
        from llasize.comparator.render import render
    except ModuleNotFoundError as error:
        if error.name and error.name.startswith("llasize.comparator"):
            raise Pending("the comparator renderer", "llasize:sizer") from None
        raise

    print(f"llasize: rendering {sizing_path} into {out_dir}", flush=True)
    render(sizing_path, out_dir, Path.cwd())
    return 0


def ladder(args):
    raise Pending(f"the ladder sizer for {args.kit}", f"ladder_{args.kit}:*")


def signoff(args):
    config = Path("signoff") / f"{args.block}_{args.kit}.toml"
    if not config.is_file():
        raise LlasizeError(f"no sign-off config {config}")

    # Build what is missing, then pass the verdict through
    built = subprocess.run(["make", "all", f"KIT={args.kit}", f"BLOCK={args.block}"])
    if built.returncode != 0:
        return built.returncode
    return subprocess.run(["signoff", "run", str(config)]).returncode


def sar(args):
    raise Pending("the behavioural SAR loop", "llasize:sar-histogram")


def parser():
    top = argparse.ArgumentParser(prog="llasize", description="Sizes, draws and signs off analog blocks.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="characterise the kit's devices into data/KIT/")
    command.add_argument("--jobs", type=int, help="Dask workers of the local cluster (default: the number of cores)")
    command.add_argument("--samples", type=int, default=40, help="mismatch pairs per geometry (default 40)")
    command.add_argument("--out", metavar="DIR", help="output folder (default data/KIT), or with --check the tables to compare")
    command.add_argument("--check", action="store_true",
                         help="rerun one gm/ID corner and one mismatch geometry and compare them with the committed tables")
    command.set_defaults(run=characterise)

    command = commands.add_parser("comparator", help="size the double-tail comparator or render its views")
    command.add_argument("--spec", help="spec file (specs/dtc_KIT.toml)")
    command.add_argument("--render", metavar="SIZING", help="render every view from this sizing file, without searching")
    command.add_argument("--out", metavar="DIR", help="output folder (default build/designs/BLOCK_KIT)")
    command.set_defaults(run=comparator)

    command = commands.add_parser("ladder", help="size the R-2R ladder")
    command.add_argument("--bits", type=int, default=8)
    command.add_argument("--r", help="unit resistance (50k)")
    command.set_defaults(run=ladder)

    command = commands.add_parser("signoff", help="build what is missing and run signoff on one block")
    command.add_argument("--block", required=True, help="block name (dtc, ladder)")
    command.set_defaults(run=signoff)

    command = commands.add_parser("sar", help="histogram test of the behavioural 8-bit SAR loop")
    command.set_defaults(run=sar)

    for command in commands.choices.values():
        command.add_argument("--kit", required=True, help="kit name (sky130, sg13g2)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        load_kit(args.kit)
        return args.run(args)
    except Pending as pending:
        print(f"llasize {args.command}: {pending}", file=sys.stderr)
        return EXIT_PENDING
    except LlasizeError as error:
        print(f"llasize {args.command}: {error}", file=sys.stderr)
        return EXIT_ERROR


if __name__ == "__main__":
    sys.exit(main())
