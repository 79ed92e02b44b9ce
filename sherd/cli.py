"""The sherd command."""

import argparse
import sys

from . import netlist, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sherd", description="SRAM sizing for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write netlists/*.spice from design/sizes.toml")
    write.add_argument("--out", default=str(netlist.NETLISTS), help="output folder")
    write.add_argument("--sizes", default=str(sizes.SIZES), help="sizes file")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            for path in netlist.write(args.out, args.sizes):
                print(f"wrote {path}")
    except sizes.SizesError as error:
        print(f"sherd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
