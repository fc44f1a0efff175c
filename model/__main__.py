"""Command line of the model"""

import argparse
import sys

from benches import measure

from . import bench, closed_loop, records
from .spice import ModelError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model bench at the corner that signoff sets")
    commands.add_parser("closed-loop", help="figures of a closed-loop run in SIGNOFF_DIR")
    locked = commands.add_parser("closed-loop-record", help="the closed loop at every corner, written to a record")
    locked.add_argument("--out", default="build/closed_loop")
    locked.add_argument("--record", default="doc/closed_loop.rst")
    record = commands.add_parser("records", help="the model over the whole range at every corner")
    record.add_argument("--out", default="build/model")
    record.add_argument("--step-mv", type=float, default=5.0)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            bench.main()
        elif arguments.command == "closed-loop":
            closed_loop.main()
        elif arguments.command == "closed-loop-record":
            return 0 if closed_loop.record(arguments.out, arguments.record) else 1
        else:
            records.main(arguments.out, arguments.step_mv)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
