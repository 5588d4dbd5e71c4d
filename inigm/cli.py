import argparse
import concurrent.futures
import sys
from pathlib import Path

from inigm import corners, crossings, margins, project, runner, schematic, specification, trim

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


def run_all(corner, dut, table, jobs, limits=specification.LIMITS):
    """Every bench run that the specification's rows need at a corner, with the trim table's codes."""
    entry = corners.read_corners(limits).get(corner)
    if entry is None:
        raise runner.BenchError(f"no corner {corner} in {limits}")
    codes = trim.read_trim(table, entry.process, entry.res)
    rows = specification.read_rows(limits)
    print(f"{corner}: process {entry.process}, passives {entry.res}, {entry.vdd:g} V, {entry.temp:g} C, "
          f"bias code {codes[0]}, rtap code {codes[1]}, DUT {dut}")
    if Path(dut).resolve() == DUT.resolve():
        print("The schematic netlist lacks the wiring of the layout, so its loop is less stable than that of "
              "the extracted netlist, which signoff signs off.")

    # bench runs, several at a time
    needed = specification.runs(rows, corner)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {specification.run_key(bench, conditions):
                   pool.submit(runner.run_corner, bench, corner, dut, conditions, codes, limits=limits)
                   for bench, conditions in needed}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except ValueError as error:
                results[key] = error
    lines, failed = report(rows, results, corner)
    print("\n".join(lines))
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="inigm", description="sizing and trim of pixel charge front ends",
                                     epilog="inigm works from any folder of the checkout. Paths given are taken "
                                            "from the folder it starts in, defaults from the checkout's root.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("schematic", help="draw and netlist the CSA schematic (python3 -m inigm.schematic)",
                        add_help=False)
    commands.add_parser("models", help="write the corner model files (python3 -m inigm.corners)", add_help=False)
    commands.add_parser("bench", help="the batch runner of the benches (python3 -m inigm.runner)", add_help=False)
    commands.add_parser("crossings", help="every bench case at the corner points of the specified ranges "
                                          "(python3 -m inigm.crossings)", add_help=False)
    commands.add_parser("margins", help="saturation margins of the MOS devices from an operating point "
                                        "(python3 -m inigm.margins)", add_help=False)
    every = commands.add_parser("run", help="run the benches of every row of the specification at a corner")
    every.add_argument("--corner", default="tt")
    every.add_argument("--dut", type=project.given, help=f"DUT netlist, default {DUT} (the schematic)")
    every.add_argument("--trim", type=project.given, help=f"default {TRIM}")
    every.add_argument("-j", "--jobs", type=int, default=project.cores(), help="bench runs at a time, default the cores given")
    args, rest = parser.parse_known_args(argv)

    # commands of other modules
    if args.command == "schematic":
        return schematic.main(rest)
    if args.command == "models":
        return corners.main(rest)
    if args.command == "bench":
        return runner.main(rest)
    if args.command == "crossings":
        return crossings.main(rest)
    if args.command == "margins":
        return margins.main(rest, prog="inigm margins")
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
