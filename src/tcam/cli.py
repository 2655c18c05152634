"""The tcam command line."""

import argparse
import sys
from pathlib import Path

from tcam import build, devices, equations, kit, montecarlo, simulate, sizing, spec
from tcam.benches.bench import BenchError
from tcam.benches import comparator_sizing
from tcam.benches.comparator_sizing import SizingTableError


def build_views(args):
    sizes = spec.load_sizes(args.sizes)
    for path in build.write_netlists(sizes, args.out / "spice"):
        print(path)
    for path in build.write_layouts(sizes, args.out / "gds"):
        print(path)
    return 0


def size(args):
    if args.generations < 0:
        raise sizing.SizingError(f"--generations {args.generations}: give 0 or more")
    if args.study_generations < 1:
        raise sizing.SizingError(f"--study-generations {args.study_generations}: give 1 or more")
    limits = spec.load_limits(args.limits)
    sizes = spec.load_sizes(args.sizes)
    table = devices.load_table(args.devices)
    lines = equations.load_lines(args.lines)
    rows, skipped = sizing.checks(limits, args.config)
    inputs = sizing.Inputs(limits, table, lines, equations.parts_from_sizes(sizes), rows)
    required = montecarlo.required_sigma()

    choice = sizing.choose(inputs, sizing.base_design(sizes), required, args.generations)
    outcome = sizing.outcome(inputs, choice, required, skipped)
    print("\n".join(sizing.summary(outcome) + sizing.tables(outcome, inputs)))
    study_lines = []
    if args.comparators is not None:
        sizings = sizing.study_sizings(comparator_sizing.load_table(args.comparators))
        rows = sizing.study(inputs, choice.design, required, sizings, args.study_generations)
        study_lines = sizing.study_table(rows)
        print("\n".join(study_lines))

    cycle = next(iter(outcome.results.values())).cycle_ns
    chosen = sizing.apply(choice.design, sizes, table.characterized["comparator"], cycle)
    header = ["Sizes of the ternary cell and its periphery. Written by `tcam size` (src/tcam/sizing.py),",
              f"which chose the periphery and compare sizes from the equations over {args.limits};",
              "the storage sizes, the tile and the array are carried over from the file it read.",
              "Every generator reads its sizes from here. Widths and lengths in um."]
    sources = [f"Specification {args.limits}, our own rows from {args.config}.",
               f"Device table {args.devices}, measured lines {args.lines}, start from {args.sizes}.",
               f"Differential evolution, seed {sizing.SEED}, {args.generations} generations of "
               f"{sizing.POPULATION} per variable, for each sense input and release."]
    written = [args.report, args.figures]
    if args.generations == 0:
        sources[-1] = f"The sizes of {args.sizes} as they stand, without a search."
    else:
        args.out_sizes.write_text(spec.sizes_text(chosen, header))
        written.insert(0, args.out_sizes)
    if args.comparators is not None:
        sources.append(f"Comparator sizings {args.comparators}, each with its cheapest strobe over "
                       f"{args.study_generations} generations.")
    args.report.write_text(sizing.prediction_md(outcome, inputs, sources, study_lines))
    args.figures.write_text(sizing.prediction_toml(outcome, inputs))
    for path in written:
        print(f"wrote {path}")
    return 0


def device_table(args):
    path, notes = devices.generate(args.limits, args.sizes, args.out, workers=args.workers)
    for note in notes:
        print(f"tcam: note: {note}", file=sys.stderr)
    print(path)
    return 0


def periphery_benches(args):
    from tcam import benches as periphery_benches
    from tcam.benches import bench

    limits = spec.load_limits(args.limits)
    sizes = spec.load_sizes(args.sizes)
    lines = equations.load_lines(args.lines)
    prediction = bench.load_prediction(args.prediction)
    benches = periphery_benches.BENCHES
    if args.only:
        unknown = sorted(set(args.only) - {item.name for item in benches})
        if unknown:
            raise bench.BenchError(f"no bench named {', '.join(unknown)}; the benches are "
                                   f"{', '.join(item.name for item in benches)}")
        benches = tuple(item for item in benches if item.name in args.only)
    conditions = limits.conditions()
    grouped = bench.run(benches, conditions, sizes, lines, args.runs, args.quick, args.workers)
    found = bench.figures(benches, conditions, sizes, grouped)
    table = bench.rows(benches, found, prediction, sizes)
    print("\n".join(bench.table_lines(table)))
    if args.report:
        header = [f"Periphery benches, written by `tcam periphery` (src/tcam/benches/bench.py) from {args.sizes}",
                  f"and {args.lines}, against the prediction in {args.prediction}.", ""]
        args.report.write_text("\n".join(header + bench.table_lines(table)) + "\n")
        print(f"wrote {args.report}")
    return 0


def comparator_sizings(args):
    limits = spec.load_limits(args.limits)
    sizes = spec.load_sizes(args.sizes)
    lines = equations.load_lines(args.lines)
    out, found = comparator_sizing.generate(limits, sizes, lines, args.devices, args.out, args.runs, args.workers,
                                            sizes_path=args.sizes)
    for name, by_condition in found.items():
        for condition in comparator_sizing.OFFSET_CONDITIONS:
            figures = by_condition[condition]
            print(f"{name} {condition}: offset {figures['offset_mv']:.1f} mV, "
                  f"{figures['energy_fj']:.2f} fJ a decision, {figures['delay_ps']:.0f} ps")
    print(f"wrote {out}")
    return 0


def make_parser():
    parser = argparse.ArgumentParser(prog="tcam", description="Sizing, layout and views of the ternary CAM.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("build", help="write every netlist and layout from the sizes file")
    command.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes file (%(default)s)")
    command.add_argument("--out", type=Path, default=Path("build"), help="output folder (%(default)s)")
    command.set_defaults(run=build_views)

    command = commands.add_parser("devices", help="characterize the kit devices at every condition")
    command.add_argument("--limits", type=Path, default=Path("signoff/tcam.limits.toml"),
                         help="specification (%(default)s)")
    command.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes file (%(default)s)")
    command.add_argument("--out", type=Path, default=Path("design/device_table.toml"),
                         help="device table (%(default)s)")
    command.add_argument("--workers", type=int, default=simulate.MAX_WORKERS,
                         help="ngspice runs at a time (%(default)s)")
    command.set_defaults(run=device_table)

    command = commands.add_parser("size", help="choose the sizes from the equations and print the prediction")
    command.add_argument("--limits", type=Path, default=Path("signoff/tcam.limits.toml"),
                         help="specification (%(default)s)")
    command.add_argument("--config", type=Path, default=Path("signoff/tcam.toml"),
                         help="sign-off configuration with our own rows (%(default)s)")
    command.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes to start from (%(default)s)")
    command.add_argument("--devices", type=Path, default=Path("design/device_table.toml"),
                         help="device table (%(default)s)")
    command.add_argument("--lines", type=Path, default=Path("design/line_caps.toml"),
                         help="measured line capacitances (%(default)s)")
    command.add_argument("--generations", type=int, default=sizing.GENERATIONS,
                         help="search generations per option (%(default)s); 0 predicts the sizes as they stand "
                              "and leaves the sizes file alone")
    command.add_argument("--out-sizes", type=Path, default=Path("design/sizes.toml"), help="(%(default)s)")
    command.add_argument("--report", type=Path, default=Path("design/prediction.md"), help="(%(default)s)")
    command.add_argument("--figures", type=Path, default=Path("design/prediction.toml"), help="(%(default)s)")
    command.add_argument("--comparators", type=Path, default=None,
                         help="comparator sizing table; pairs each sizing with its cheapest strobe")
    command.add_argument("--study-generations", type=int, default=20,
                         help="search generations per comparator sizing (%(default)s)")
    command.set_defaults(run=size)

    command = commands.add_parser("periphery", help="run the periphery benches and set them beside the prediction")
    command.add_argument("--limits", type=Path, default=Path("signoff/tcam.limits.toml"),
                         help="specification (%(default)s)")
    command.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes file (%(default)s)")
    command.add_argument("--lines", type=Path, default=Path("design/line_caps.toml"),
                         help="measured line capacitances (%(default)s)")
    command.add_argument("--prediction", type=Path, default=Path("design/prediction.toml"),
                         help="predicted figures (%(default)s)")
    command.add_argument("--only", nargs="+", metavar="BENCH", help="run these benches only")
    command.add_argument("--quick", action="store_true", help="the conditions and seeds that `make test` runs")
    command.add_argument("--runs", type=Path, default=Path("build/periphery"), help="run folders (%(default)s)")
    command.add_argument("--workers", type=int, default=simulate.MAX_WORKERS,
                         help="ngspice runs at a time (%(default)s)")
    command.add_argument("--report", type=Path, help="also write the table to this file")
    command.set_defaults(run=periphery_benches)

    command = commands.add_parser("comparators", help="offset, energy and delay of the trial comparator sizings")
    command.add_argument("--limits", type=Path, default=Path("signoff/tcam.limits.toml"),
                         help="specification (%(default)s)")
    command.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes file (%(default)s)")
    command.add_argument("--lines", type=Path, default=Path("design/line_caps.toml"),
                         help="measured line capacitances (%(default)s)")
    command.add_argument("--devices", type=Path, default=Path("design/device_table.toml"),
                         help="device table, for its mismatch coefficients (%(default)s)")
    command.add_argument("--out", type=Path, default=Path("design/comparator_sizings.toml"), help="(%(default)s)")
    command.add_argument("--runs", type=Path, default=Path("build/comparator_sizing"),
                         help="run folders (%(default)s)")
    command.add_argument("--workers", type=int, default=simulate.MAX_WORKERS,
                         help="ngspice runs at a time (%(default)s)")
    command.set_defaults(run=comparator_sizings)

    return parser


def main(argv=None):
    try:
        args = make_parser().parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        return args.run(args)
    except (BenchError, SizingTableError, spec.SizesError, spec.LimitsError, devices.DeviceTableError,
            equations.EquationsError, sizing.SizingError, montecarlo.MonteCarloError, kit.KitError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"tcam: error: {message}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
