"""The sherd command."""

import argparse
import os
import sys

from . import corners, ekv, fit, netlist, sizes, spice, sweep


def cores():
    return len(os.sched_getaffinity(0))


def plan(args):
    chosen = corners.pick(corners.load(args.limits), args.corner)
    return sweep.plan(sizes.load(args.sizes), chosen)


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
        command.add_argument("--limits", default=str(corners.LIMITS), help="limits file with the corners")
        command.add_argument("--corner", action="append", help="only this corner (repeatable)")
        command.add_argument("--sweeps", default=str(sweep.SWEEPS), help="sweep folder")
    commands.choices["sweep"].add_argument("--jobs", type=int, default=cores(), help="ngspice runs at a time")
    commands.choices["fit"].add_argument("--out", default=str(fit.FIT), help="fit folder")
    commands.choices["fit"].add_argument("--check", action="store_true", help="check Eq. 2 against the sweeps")
    commands.choices["fit"].add_argument("--no-plots", action="store_true", help="skip the gm/ID plots")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            for path in netlist.write(args.out, args.sizes):
                print(f"wrote {path}")
        elif args.command == "sweep":
            runs = plan(args)
            paths = sweep.run_all(runs, args.sweeps, args.jobs)
            print(f"wrote {len(paths)} sweeps to {args.sweeps}")
        elif args.command == "fit" and not args.check:
            fits = fit.fit_all(plan(args), args.sweeps, args.out, plots=not args.no_plots)
            print(f"wrote {args.out}/ekv.json with {len(fits)} fits")
        else:
            results = fit.check(plan(args), fit.load(f"{args.out}/ekv.json"), args.sweeps)
            print(fit.report(results))
            status = 0
            for figure, text in (("gmid", fit.FAIL_TEXT), ("current", fit.CURRENT_FAIL_TEXT)):
                missed = fit.failures(results, figure)
                if missed:
                    print(f"sherd: {text} at {len(missed)} of {len(results)} fits", file=sys.stderr)
                    status = 1
            if status:
                return status
            print(f"fit check passed at all {len(results)} fits")
    except (sizes.SizesError, corners.CornerError, spice.SpiceError, sweep.SweepError, ekv.FitError,
            fit.CheckError) as error:
        print(f"sherd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
