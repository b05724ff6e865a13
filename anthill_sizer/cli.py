import argparse
import sys
import time
from pathlib import Path

from anthill_sizer import kit as kits
from anthill_sizer import lookup, ngspice, predict, tables


class UsageError(ValueError):
    pass


def command_tables(args) -> int:
    start = time.monotonic()
    written = tables.build(args.kit, Path(args.tables))
    size = sum(path.stat().st_size for path in written)
    print(f"tables: {len(written)} files, {size / 1e6:.1f} MB in {Path(args.tables) / args.kit}, "
          f"{time.monotonic() - start:.0f} s on {ngspice.workers()} workers")
    return 0


def command_predict(args) -> int:
    if args.check == (args.draw is not None):
        raise UsageError("predict: give --check, or --draw N --seed S")
    if args.check:
        return predict.check(args.kit, Path(args.tables), Path(args.cases), Path(args.pending))
    if args.seed is None:
        raise UsageError("predict --draw: --seed is needed, so that a draw can be repeated")
    return predict.draw(args.kit, Path(args.tables), args.draw, args.seed)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="anthill-sizer", description="gm/ID sizing for IHP SG13G2")
    top.add_argument("--kit", default="ihp-sg13g2")
    top.add_argument("--tables", default=str(tables.ROOT), help="folder of the table files")
    commands = top.add_subparsers(dest="command", required=True)

    commands.add_parser("tables", help="build the gm/ID tables from ngspice sweeps")

    predict = commands.add_parser("predict", help="hold table look-ups to ngspice .op")
    predict.add_argument("--check", action="store_true", help="every point of the holdout list")
    predict.add_argument("--cases", default="tests/cases/holdout_ops.yaml")
    predict.add_argument("--pending", default="signoff/pending", help="the list that holds known misses")
    predict.add_argument("--draw", type=int, metavar="N", help="score N random points; gates nothing")
    predict.add_argument("--seed", type=int, metavar="S")
    return top


HANDLERS = {"tables": command_tables, "predict": command_predict}


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        kits.kit(args.kit)
        return HANDLERS[args.command](args)
    except (UsageError, kits.KitError, tables.TableError, ngspice.SpiceError, predict.CaseError,
            lookup.OutOfGrid) as error:
        print(f"anthill-sizer {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
