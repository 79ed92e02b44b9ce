"""The sherd command."""

import argparse
import os
import sys

from . import array, cell, confirm, corners, ekv, fit, loads, netlist, periphery, power, size, sizes, spice, sweep, switches


def cores():
    return len(os.sched_getaffinity(0))


def plan(args):
    chosen = corners.pick(corners.load(args.limits), args.corner)
    grid = sizes.load_grid(args.search) if args.search else None
    extra = (periphery.search_geometries(args.search) | switches.search_geometries(args.search)) if args.search else set()
    return sweep.plan(sizes.load(args.sizes), chosen, grid, extra)


def periphery_command(args):
    work = os.path.join(args.out or str(size.OUT), "loads")
    result = periphery.size_periphery(args.fit, args.limits, args.search, args.sizes, args.bitcell, args.netlists, work)
    for choice in result[1]:
        print(f"{choice.block}: {', '.join(choice.devices)} {periphery.size_text(choice)}, "
              f"{choice.figure} {choice.worst:.3g} {choice.unit} at {choice.corner}")
    targets = (args.sizes, args.report or str(periphery.REPORT))
    if args.out:
        targets = (os.path.join(args.out, "sizes.toml"), os.path.join(args.out, "periphery.md"))
    for path in periphery.write(*result, *targets):
        print(f"wrote {path}")
    return 0


def predict_command(args):
    chosen = corners.pick(corners.load(args.limits), args.corner)
    fits = power.load_fits(args.fit, chosen)
    if args.header:
        width, length, fingers = args.header
    else:
        header = sizes.device(sizes.load(args.sizes), "power", "header")
        width, length, fingers = header.w, header.l, header.fingers
    loads = {} if args.rail_f is not None and args.load_a is not None else switches.read_wake_loads(args.loads)
    for corner in chosen:
        if corner.name not in loads and (args.rail_f is None or args.load_a is None):
            raise switches.SwitchError(f"{args.loads} holds no wake loads at {corner.name}; give --rail-f and --load-a")
        rail = args.rail_f if args.rail_f is not None else loads[corner.name][0]
        load = args.load_a if args.load_a is not None else loads[corner.name][1]
        wake = power.predict_wake(fits, corner, (width, length, fingers), rail, load, args.vdd)
        print(f"{corner.name}: wake {wake:.2f} ns (header {fingers:g} x {width:g}/{length:g}, rail {rail:.3g} F, "
              f"load {load:.3g} A)")
    return 0


def power_command(args):
    work = os.path.join(args.out or str(size.OUT), "power")
    table, choices, measured, droop_names = switches.size_power(args.fit, args.limits, args.search, args.sizes,
                                                                args.netlists, work, args.jobs)
    for choice in choices:
        figures = ", ".join(f"{name} {switches._value(worst, unit)} at {corner}"
                            for name, (worst, corner, _, unit) in choice.figures.items())
        print(f"{choice.part}: {switches.size_text(choice.size)}, {figures}")
    report = args.report or str(size.REPORT)
    targets = (args.sizes, report, report)
    if args.out:
        built = os.path.join(args.out, "sizing.md")
        targets = (os.path.join(args.out, "sizes.toml"), built if os.path.isfile(built) else report, built)
    for path in switches.write(table, choices, measured, droop_names, *targets,
                               loads_out=os.path.join(args.out or str(size.OUT), "power.json")):
        print(f"wrote {path}")
    return 0


def size_command(args):
    if args.block == "periphery":
        return periphery_command(args)
    if args.block == "power":
        return power_command(args)
    result = size.size_cell(args.fit, args.limits, args.search, args.jobs)
    chosen = result.chosen
    print(f"chose {chosen.candidate.text()}: {chosen.leakage * 1e3:.3f} pA, {chosen.area:.3f} um2, "
          f"{len([item for item in result.ranked if item.passed])} of {result.total} candidates pass")
    targets = (args.sizes, args.report or str(size.REPORT), args.model)
    if args.out:
        targets = tuple(os.path.join(args.out, name) for name in ("sizes.toml", "sizing.md", "model.json"))
    for path in size.write(result, args.fit, args.limits, args.search, args.sizes, *targets):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sherd", description="SRAM sizing for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write netlists/*.spice from design/sizes.toml")
    write.add_argument("--out", default=str(netlist.NETLISTS), help="output folder")
    write.add_argument("--sizes", default=str(sizes.SIZES), help="sizes file")

    for name, text in (("sweep", "sweep every device geometry of the sizes file at every corner"),
                       ("fit", "fit the EKV model to the sweeps, or check the fit with --check")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--sizes", default=str(sizes.SIZES), help="sizes file")
        command.add_argument("--search", default=str(sizes.SEARCH),
                             help="search grid of the cell sizing, swept too ('' for none)")
        command.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the corners")
        command.add_argument("--corner", action="append", help="only this corner (repeatable)")
        command.add_argument("--sweeps", default=str(sweep.SWEEPS), help="sweep folder")
    commands.choices["sweep"].add_argument("--jobs", type=int, default=cores(), help="ngspice runs at a time")
    commands.choices["fit"].add_argument("--jobs", type=int, default=cores(), help="fits at a time")
    commands.choices["fit"].add_argument("--out", default=str(fit.FIT), help="fit folder")
    commands.choices["fit"].add_argument("--check", action="store_true", help="check Eq. 1, Eq. 2 and the short-channel current against the sweeps")
    commands.choices["fit"].add_argument("--pending", default=str(sizes.ROOT / "signoff" / "pending"),
                                         help="open items; the output-family bar is open while its row stands")
    commands.choices["fit"].add_argument("--no-plots", action="store_true", help="skip the gm/ID plots")

    sizing = commands.add_parser("size", help="size a block from the EKV fit")
    sizing.add_argument("block", choices=["cell", "periphery", "power"], help="what to size")
    sizing.add_argument("--fit", default=str(fit.FIT / "ekv.json"), help="fit file")
    sizing.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the corners and rows")
    sizing.add_argument("--search", default=str(sizes.SEARCH), help="search grid")
    sizing.add_argument("--sizes", default=str(sizes.SIZES), help="sizes file, read and written")
    sizing.add_argument("--report", help="sizing report to write (default doc/sizing.md, or doc/periphery.md; "
                                         "power adds its section to the sizing report)")
    sizing.add_argument("--bitcell", default=str(loads.EXTRACTED), help="extracted bitcell netlist, for the periphery's loads")
    sizing.add_argument("--netlists", default=str(sizes.ROOT / "build" / "netlists"),
                        help="folder of the cell netlists, for the bitline load and the array's load on the rail")
    sizing.add_argument("--model", default=str(size.OUT / "model.json"), help="model figures for sherd confirm")
    sizing.add_argument("--out", help="write sizes.toml and the report (and model.json for the cell) in this folder instead")
    sizing.add_argument("--jobs", type=int, default=cores(), help="corners scored at a time")

    checking = commands.add_parser("confirm", help="run the benches on the sized cell beside the model's figures")
    confirm.add_arguments(checking)

    predicting = commands.add_parser("predict", help="predict a figure of the macro from the EKV fit")
    predicting.add_argument("figure", choices=["wake"], help="what to predict")
    predicting.add_argument("--fit", default=str(fit.FIT / "ekv.json"), help="fit file")
    predicting.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the corners")
    predicting.add_argument("--corner", action="append", help="only this corner (repeatable)")
    predicting.add_argument("--header", nargs=3, type=float, metavar=("W", "L", "FINGERS"),
                            help="PMOS header: finger width and length in um, and finger count (default: the sizes file's)")
    predicting.add_argument("--sizes", default=str(sizes.SIZES), help="sizes file, for the header")
    predicting.add_argument("--rail-f", type=float, help="rail capacitance in F (default: the power sizing's, by corner)")
    predicting.add_argument("--load-a", type=float, help="read cycles' average current at VDD in A (default: the power sizing's)")
    predicting.add_argument("--loads", default=str(size.OUT / "power.json"), help="wake loads that `sherd size power` wrote")
    predicting.add_argument("--vdd", type=float, help="supply in V (default: each corner's)")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            for path in netlist.write(args.out, args.sizes):
                print(f"wrote {path}")
        elif args.command == "size":
            return size_command(args)
        elif args.command == "predict":
            return predict_command(args)
        elif args.command == "confirm":
            return confirm.command(args.model, args.out)
        elif args.command == "sweep":
            runs = plan(args)
            paths = sweep.run_all(runs, args.sweeps, args.jobs)
            print(f"wrote {len(paths)} sweeps to {args.sweeps}")
        elif args.command == "fit" and not args.check:
            drawn = {(model, w, l) for model, w, l in sizes.geometries(sizes.load(args.sizes))}
            fits = fit.fit_all(plan(args), args.sweeps, args.out, plots=not args.no_plots, plotted=drawn, jobs=args.jobs)
            print(f"wrote {args.out}/ekv.json with {len(fits)} fits")
        else:
            results = fit.check(plan(args), fit.load(f"{args.out}/ekv.json"), args.sweeps)
            print(fit.report(results))
            status, messages = fit.verdict(results, fit.pending_rows(args.pending))
            for message in messages:
                print(f"sherd: {message}", file=sys.stderr)
            if status:
                return status
            print(f"fit check passed at all {len(results)} fits" if not messages else
                  f"fit check passed at all {len(results)} fits but for the open row {fit.FAMILY_ROW}")
    except (sizes.SizesError, corners.CornerError, spice.SpiceError, sweep.SweepError, ekv.FitError,
            fit.CheckError, size.SizingError, cell.CellError, periphery.PeripheryError, loads.LoadError, power.PowerError,
            switches.SwitchError, array.ArrayError) as error:
        print(f"sherd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
