# Command line

import argparse
import sys

from .lookup import SizingError
from .ngspice import SimulationError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="gm/ID sizing for runhallbias")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="build gm/ID and inverter delay tables with ngspice")
    tables.add_argument("--out", default="build/sizing", help="output folder (default build/sizing)")
    tables.add_argument("--keep-work", action="store_true", help="keep the generated decks and logs")

    blocks = commands.add_parser("blocks", help="size every block from sizing/budgets.py")
    blocks.add_argument("--tables", default="build/sizing", help="table folder (default build/sizing)")
    blocks.add_argument("--csv", metavar="FILE", help="also write the results as CSV")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "tables":
            from .tables import build
            build(arguments.out, keep_work=arguments.keep_work)
        else:
            from .blocks import run
            run(arguments.tables, arguments.csv)
    except (SizingError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
