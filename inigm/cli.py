import argparse
import concurrent.futures
import sys
from pathlib import Path

from inigm import corners, crossings, margins, project, runner, schematic, specification, trim, worst

DUT = Path("build/csa/csa.spice")
TRIM = Path("trim/csa.csv")


def _value(value):
    return str(value) if isinstance(value, int) else f"{value:.4g}"


def report(rows, results, corner):
    """Lines of the table of every row at a corner, and the count of benches that failed.

    results maps specification.run_key(bench, conditions) to the bench's figures or to its error.
    """
    lines = [f"{'row':<30} {'at':<24} {'figure':>14}  {'limit':<18} result"]
    unmet, stretch_unmet, failed, met = [], [], set(), 0
    for row in rows:
        title = f"{row.name} (stretch)" if row.stretch else row.name

        # rows that this run does not judge
        if row.samples:
            lines.append(f"{title:<30} not run: {row.samples} mismatch samples, which signoff runs")
            continue
        if not row.simulated:
            lines.append(f"{title:<30} not run: {row.figure} is a figure of the layout, which signoff measures")
            continue
        if row.corners is not None and corner not in row.corners:
            lines.append(f"{title:<30} not run: a row at {', '.join(row.corners)} only")
            continue

        # one line for each combination of the at table
        for verdict in specification.judge(row, results):
            shown = row.varying(verdict.conditions)
            if verdict.error is not None:
                failed.add(specification.run_key(row.bench, verdict.conditions))
                lines.append(f"{title:<30} {shown:<24} {'':>14}  {row.limit():<18} {verdict.result}")
                continue
            figure = f"{_value(verdict.value)} {row.unit}".strip()
            if verdict.met:
                met += 0 if row.stretch else 1
            elif row.stretch:
                stretch_unmet.append(f"{row.name} {shown}".strip())
            else:
                unmet.append(f"{row.name} {shown}".strip())
            lines.append(f"{title:<30} {shown:<24} {figure:>14}  {row.limit():<18} {verdict.result}")

    # summary
    summary = f"{corner}: {met} of {met + len(unmet)} binding cases met"
    if unmet:
        summary += f"; unmet: {', '.join(unmet)}"
    if stretch_unmet:
        summary += f"; stretch rows unmet: {', '.join(stretch_unmet)}"
    if failed:
        summary += f"; {len(failed)} bench runs failed"
    return lines + [summary], len(failed)


def run_all(corner, dut, table, jobs, limits=specification.LIMITS, runs=runner.RUNS, stream=None):
    """Every bench run that the specification's rows need at a corner, with the trim table's codes.

    Every input is checked before the first run folder is emptied.
    """
    stream = stream or sys.stdout
    found = corners.read_corners(limits)
    if corner not in found:
        raise runner.BenchError(f"no corner {corner} in {limits}; its corners are {', '.join(found)}")
    entry = found[corner]
    codes = trim.read_trim(table, entry.process, entry.res)
    rows = specification.read_rows(limits)
    needed = specification.runs(rows, corner)
    runner.check_inputs([bench for bench, _ in needed], dut, [Path(corners.MODELS, f"{corner}.spice")])
    for _, conditions in needed:
        runner.check_conditions(conditions)
    place = Path(runs, project.netlist_key(dut), corner)
    print(f"{corner}: process {entry.process}, passives {entry.res}, {entry.vdd:g} V, {entry.temp:g} C, "
          f"bias code {codes[0]}, rtap code {codes[1]}, DUT {project.shown(dut)}", file=stream)
    if Path(dut).resolve() == DUT.resolve():
        print("The schematic netlist lacks the wiring of the layout, so its loop is less stable than that of "
              "the extracted netlist, which signoff signs off.", file=stream)
    print(f"{len(needed)} bench runs, {jobs} at a time, each in a folder of its own under {project.shown(place)}",
          file=stream, flush=True)

    # bench runs, several at a time
    progress = runner.Progress(len(needed), stream)

    def one(bench, conditions):
        text = " ".join(f"{key}={value}" for key, value in conditions.items())
        try:
            figures = runner.run_corner(bench, corner, dut, conditions, codes, limits=limits, runs=runs,
                                        checked=True)
        except ValueError as error:
            progress(f"{bench} {text}: error: {error}")
            raise
        progress(f"{bench} {text}: {runner.brief(figures)}")
        return figures

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {specification.run_key(bench, conditions): pool.submit(one, bench, conditions)
                   for bench, conditions in needed}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except ValueError as error:
                results[key] = error
    lines, failed = report(rows, results, corner)
    print("\n".join(lines), file=stream)
    return failed


def _corner_names():
    """The corners of the specification, for the help text; none where it cannot be read."""
    try:
        return list(corners.read_corners(project.root(Path(__file__).parent) / specification.LIMITS))
    except ValueError:
        return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="inigm", description="sizing and trim of pixel charge front ends",
                                     epilog="inigm works from any folder of the checkout. Paths given are taken "
                                            "from the folder it starts in, defaults from the checkout's root.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("schematic", help="draw and netlist the CSA schematic (also python3 -m inigm.schematic)",
                        add_help=False)
    commands.add_parser("models", help="write the corner model files (also python3 -m inigm.corners)", add_help=False)
    commands.add_parser("bench", help="the batch runner of the benches (also python3 -m inigm.runner)", add_help=False)
    commands.add_parser("crossings", help="every bench case at the corner points of the specified ranges "
                                          "(also python3 -m inigm.crossings)", add_help=False)
    commands.add_parser("margins", help="saturation margins of the MOS devices from an operating point "
                                        "(also python3 -m inigm.margins)", add_help=False)
    commands.add_parser("worst", help="the worst figure of each row over the crossings and the signoff report "
                                      "(also python3 -m inigm.worst)", add_help=False)
    names = _corner_names()
    shown = f"one of {', '.join(names)}" if names else "a corner of the specification"
    every = commands.add_parser(
        "run", help="run the benches of every row of the specification at a corner",
        description="Run every bench case that the specification's rows need at one corner, with the trim "
                    "table's codes for the corner's process and passives, and print each figure beside its "
                    f"limit. Rows of mismatch samples and of the layout are left to signoff. The runs lie under "
                    f"{runner.RUNS}/NETLIST/CORNER/, a folder for each case, named for the DUT netlist. The "
                    "command fails when a bench cannot run; a figure that misses its limit is printed UNMET.")
    every.add_argument("--corner", default="tt", help=f"{shown} (default tt)")
    every.add_argument("--dut", type=project.given, help=f"DUT netlist, default {DUT} (the schematic)")
    every.add_argument("--trim", type=project.given, help=f"trim table, default {TRIM}")
    every.add_argument("-j", "--jobs", type=project.count, default=project.cores(),
                       help=f"bench runs at a time, default {project.cores()}, the cores this process may use")
    args, rest = parser.parse_known_args(argv)

    # commands of other modules
    prog = f"inigm {args.command}"
    if args.command == "schematic":
        return schematic.main(rest, prog=prog)
    if args.command == "models":
        return corners.main(rest, prog=prog)
    if args.command == "bench":
        return runner.main(rest, prog=prog)
    if args.command == "crossings":
        return crossings.main(rest, prog=prog)
    if args.command == "margins":
        return margins.main(rest, prog=prog)
    if args.command == "worst":
        return worst.main(rest, prog=prog)
    if rest:
        parser.error(f"unknown arguments {' '.join(rest)}")
    try:
        project.enter()
        failed = run_all(args.corner, args.dut or DUT, args.trim or TRIM, args.jobs)
    except ValueError as error:
        print(f"inigm run: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
