import argparse
import sys
import time
from pathlib import Path

from anthill_sizer import kit as kits
from anthill_sizer import electrode, lookup, model, ngspice, passives, predict, spec, tables, units
from anthill_sizer.sizing import devices, network, tia, vga
from anthill_sizer.views import datasheet, netlist, xschem


SIZERS = {"tia": tia, "vga": vga}


class UsageError(ValueError):
    pass


def command_tables(args) -> int:
    start = time.monotonic()
    written = tables.build(args.kit, Path(args.tables))
    written.append(passives.build(args.kit, Path(args.tables)))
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


def command_size(args) -> int:
    start = time.monotonic()
    specification = spec.load(Path(args.spec))
    if specification.kit != args.kit:
        raise UsageError(f"{args.spec}: kit: expected {args.kit}, as --kit gives, got {specification.kit}")
    sizer = SIZERS[specification.block]
    output = args.output or f"designs/{specification.block}/sized.yaml"
    try:
        result = sizer.size(specification, Path(args.tables), thin=args.thin)
    except tia.SizingError as error:
        raise tia.SizingError(f"{error}; stopped after {time.monotonic() - start:.1f} s") from None
    content = sizer.document(specification, result)
    written = tia.write(Path(output), specification, content)
    corners = specification.size_at
    print(f"{'row':<20} {'limit':>16} " + " ".join(f"{name:>9}" for name in corners))
    for row, entry in content["predicted"].items():
        if not all(isinstance(entry.get(name), float) for name in corners):
            continue
        bounds = " ".join(f"{side} {entry[side]:g}" for side in ("min", "max") if side in entry) or "-"
        print(f"{row:<20} {bounds + ' ' + entry['unit']:>16} " + " ".join(f"{entry[name]:>9.4g}" for name in corners))
    if result["thin"]:
        print(f"size: thin on {', '.join(result['thin'])}: every limit is met, not every margin")
    if result.get("stretch"):
        print(f"size: no candidate meets {', '.join(result['stretch'])} as well; the first that meets every binding "
              f"row is written")
    print(f"size: {written}, {result['evaluated']} of {specification.candidates} candidates, "
          f"{time.monotonic() - start:.1f} s")
    return 0


def command_views(args) -> int:
    written = netlist.build(Path(args.sized), Path(args.out))
    if args.render:
        netlist.render(xschem.read(Path(args.sized)), Path(args.out), Path(args.render))
    print(f"views: {len(written)} files under {args.out}")
    return 0


def command_electrode(args) -> int:
    cases = electrode.load(Path(args.cases))
    if args.spice:
        print(f"electrode: {electrode.write_subcircuits(cases, Path(args.spice), Path(args.cases))}")
        return 0
    simulations = {name: electrode.simulate(case) for name, case in cases.items()}
    for line in electrode.report(cases, simulations):
        print(line)
    return 0 if all(electrode.within_tolerance(electrode.compare(case, simulations[name]))
                    for name, case in cases.items()) else 1


def command_model(args) -> int:
    written = model.write(Path(args.output), Path(args.sized), Path(args.spec), Path(args.tables))
    print(f"model: {written}")
    return 0


def command_datasheet(args) -> int:
    written = datasheet.write(Path(args.run), Path(args.vref_run), Path(args.config), Path(args.output),
                              Path(args.output).with_suffix(""))
    print(f"datasheet: {written} from {args.run}")
    return 0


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

    size = commands.add_parser("size", help="size a block from its specification")
    size.add_argument("spec", help="the YAML specification, as specs/tia.yaml")
    size.add_argument("-o", "--output", help="the sized file; designs/BLOCK/sized.yaml unless given")
    size.add_argument("--thin", action="store_true",
                      help="where no candidate meets every margin, write one that meets every limit")

    views = commands.add_parser("views", help="xschem schematics and the netlist from a sized file")
    views.add_argument("sized", help="the sized file, as designs/tia/sized.yaml")
    views.add_argument("--out", default=".", help="folder that gets xschem/ and netlist/")
    views.add_argument("--render", metavar="FOLDER", help="also draw every schematic as SVG there")

    cases = commands.add_parser("electrode", help="the electrode model against ngspice .ac")
    cases.add_argument("--cases", default=str(electrode.CASES))
    cases.add_argument("--spice", metavar="FILE", help="write the cases as SPICE subcircuits instead")
    behaviour = commands.add_parser("model", help="the Verilog-A model's parameters from a sized file")
    behaviour.add_argument("sized", nargs="?", default=str(model.SIZED))
    behaviour.add_argument("--spec", default=str(model.SPEC))
    behaviour.add_argument("-o", "--output", default=str(model.PARAMS))

    sheet = commands.add_parser("datasheet", help="the TIA's datasheet from a signoff run")
    sheet.add_argument("--run", default=str(datasheet.RUN), help="the signoff run's folder")
    sheet.add_argument("--vref-run", default=str(datasheet.VREF_RUN), help="the vref bench's signoff sim folder")
    sheet.add_argument("--config", default=str(datasheet.CONFIG))
    sheet.add_argument("-o", "--output", default=str(datasheet.DATASHEET), help="the datasheet; its plots go in a "
                       "folder of the same name beside it")
    return top


HANDLERS = {"tables": command_tables, "predict": command_predict, "size": command_size, "views": command_views,
            "electrode": command_electrode, "model": command_model, "datasheet": command_datasheet}


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        kits.kit(args.kit)
        return HANDLERS[args.command](args)
    except (UsageError, kits.KitError, tables.TableError, ngspice.SpiceError, predict.CaseError, lookup.OutOfGrid,
            spec.SpecError, units.UnitError, electrode.ElectrodeError, tia.SizingError, devices.DesignError,
            network.NetworkError, xschem.ViewError, model.ModelError, datasheet.DatasheetError) as error:
        print(f"anthill-sizer {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
