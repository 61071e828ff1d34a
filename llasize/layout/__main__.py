"""Layout command."""

import argparse
import sys

from llasize import LlasizeError
from llasize.layout import build_layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.layout", description="Draw a sized block in layout.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--block", required=True)
    parser.add_argument("--sizing", help="sizing file, default designs/BLOCK_KIT/sizing.toml")
    parser.add_argument("--output", help="output folder, default build/BLOCK_KIT")
    arguments = parser.parse_args(argv)
    try:
        build_layout(arguments.kit, arguments.block, arguments.sizing, arguments.output)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
