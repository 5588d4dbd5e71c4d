import argparse
import concurrent.futures
import csv
import datetime
import io
import itertools
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from inigm import corners, project, runner, specification, trim

DUT = Path("build/extracted/csa.spice")
TRIM = Path("trim/csa.csv")
RUNS = Path("build/crossings")
TABLE = Path("doc/crossings.rst")
COMMAND = "make crossings"
WHOLE = f"{COMMAND} (python3 -m inigm.crossings)"
# slow to fast, the order of the trim table
PROCESSES = ("ss", "tt", "ff")
LEVELS = ("high", "typ", "low")
# short heads of the crossings table
HEADS = {"output_step": "step", "rise_time": "rise", "tail": "tail", "enc": "enc", "supply_current": "idd",
         "phase_margin": "pm", "start_up": "start", "rise_time_modes": "rise m", "phase_margin_modes": "pm m",
         "supply_current_modes": "idd m", "snr_130": "snr", "psrr": "psrr", "output_step_low_gain": "step lg"}
COLUMNS = ("point", "process", "passives", "vdd_v", "temp_c", "bias_code", "rtap_code", "row", "at", "figure",
           "unit", "limit", "result", "combinations_missed", "reached_by")


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    level: str
    vdd: float
    temp: float

    @property
    def name(self):
        supply = f"{self.vdd:g}".replace(".", "v") if "." in f"{self.vdd:g}" else f"{self.vdd:g}v"
        return f"{self.process}_{self.level}_{supply}_{self.temp:g}c"

    @property
    def key(self):
        return self.process, self.level

    def conditions(self):
        return {"vdd": f"{self.vdd:g}", "temperature": f"{self.temp:g}"}


def _order(values, order):
    return sorted(values, key=lambda value: (order.index(value), "") if value in order else (len(order), value))


def points(limits=specification.LIMITS):
    """The corner points of the specified ranges that the limits file's corners span.

    Processes and passive levels are those of the corners, in slow-to-fast order; supply and
    temperature take the least and greatest of the corners' values.
    """
    table = corners.read_corners(limits).values()
    processes = _order({corner.process for corner in table}, PROCESSES)
    levels = _order({corner.res for corner in table}, LEVELS)
    vdds, temps = ranges(limits)
    return [Point(*values) for values in itertools.product(processes, levels, sorted(set(vdds)), sorted(set(temps)))]


def ranges(limits=specification.LIMITS):
    """The specified supply and temperature ranges, the least and greatest of the corners' values."""
    table = corners.read_corners(limits).values()
    return ((min(corner.vdd for corner in table), max(corner.vdd for corner in table)),
            (min(corner.temp for corner in table), max(corner.temp for corner in table)))


def check_within(point, limits=specification.LIMITS):
    """Refuse a point whose supply or temperature lies outside the specified ranges."""
    (vdd_low, vdd_high), (temp_low, temp_high) = ranges(limits)
    if not (vdd_low <= point.vdd <= vdd_high and temp_low <= point.temp <= temp_high):
        raise CrossingError(f"point {point.name} lies outside the specified ranges, {vdd_low:g} to {vdd_high:g} V "
                            f"and {temp_low:g} to {temp_high:g} C")
    return point


def reached_by(point, limits=specification.LIMITS):
    """The CI corner of the same process and passives, whose rows can be run at the point by at; or None."""
    for corner in corners.read_corners(limits).values():
        if (corner.process, corner.res) == point.key:
            return corner.name
    return None


def is_corner(point, limits=specification.LIMITS):
    """Whether the point is a CI corner itself, where the locked rows run already."""
    return any((corner.process, corner.res, corner.vdd, corner.temp) == (point.process, point.level, point.vdd, point.temp)
               for corner in corners.read_corners(limits).values())


def crossing_rows(rows):
    """The rows that a crossing runs: simulated, without mismatch samples, without corners of their own,
    and with no supply or temperature of their own in the at table."""
    return [row for row in rows if row.simulated and not row.samples and row.corners is None
            and not any(key in ("vdd", "temp") for key, _ in row.at)]


def cases(rows):
    """The distinct bench runs that the crossing rows need at one point."""
    return specification.runs(crossing_rows(rows), None)


def write_models(chosen, folder):
    """One model file for each process and passive level among the points."""
    keys = sorted({point.key for point in chosen})
    table = {f"{process}_{level}": corners.Corner(f"{process}_{level}", process, 0.0, 0.0, level, level)
             for process, level in keys}
    corners.write_models(table, Path(folder, "models"))
    return {(process, level): Path(folder, "models", f"{process}_{level}.spice") for process, level in keys}


def run_points(chosen, rows, codes, dut, jobs, runs=RUNS, stream=None):
    """Every case at every point, jobs runs at a time, each in a run folder of its own.

    codes maps a point's (process, level) to its (bias_code, rtap_code). Returns {point: results},
    where results maps run_key to a run's figures or to its error, as specification.judge reads them.
    Every input is checked before the first run folder is emptied.
    """
    stream = stream or sys.stdout
    needed = cases(rows)
    try:
        runner.check_inputs([bench for bench, _ in needed], dut)
    except runner.BenchError as error:
        raise CrossingError(f"{error} (make crossings extracts the DUT netlist with signoff)") from None
    for key in {point.key for point in chosen}:
        trim.code_bits(*codes[key])
    dut = Path(dut).resolve()
    models = write_models(chosen, runs)
    total = len(chosen) * len(needed)
    print(f"{total} runs: {len(needed)} cases at {len(chosen)} points, {jobs} at a time, DUT {dut}, "
          f"each in a folder of its own under {project.shown(Path(runs, project.netlist_key(dut)))}",
          file=stream, flush=True)

    # runs, several at a time
    progress = runner.Progress(total, stream)

    def one(point, bench, conditions):
        folder = runner.run_folder(bench, point.name, conditions, runs, dut)
        values = point.conditions() | conditions
        # Any failure of one run, not only a bench error, is kept as that run's error, so that
        # the other runs of a long crossing still reach the report.
        try:
            outcome = runner.run_bench(bench, folder, dut, models[point.key], values, codes[point.key],
                                       environment=runner.spiceinit(folder))
            shown = runner.brief(outcome)
        except Exception as error:
            outcome = error if isinstance(error, ValueError) else runner.BenchError(
                f"bench {bench} in {folder}: {type(error).__name__}: {error}")
            shown = f"error: {outcome}"
        text = " ".join(f"{key}={value}" for key, value in conditions.items())
        progress(f"{point.name} {bench} {text}: {shown}")
        return outcome

    results = {point: {} for point in chosen}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(point, specification.run_key(bench, conditions)): pool.submit(one, point, bench, conditions)
                   for point in chosen for bench, conditions in needed}
        for (point, key), future in futures.items():
            results[point][key] = future.result()
    return results


def judged(rows, chosen, results):
    """For each point, the crossing rows and each row's verdicts there."""
    return {point: [(row, specification.judge(row, results[point])) for row in crossing_rows(rows)]
            for point in chosen}


def binding_miss(line, rows):
    """Whether a line of the crossings misses a binding row, by its figure or by a failed run."""
    return line["result"] != specification.MET and not rows[line["row"]].stretch


def _figure(verdict):
    if verdict.error is not None:
        return "error"
    return f"{verdict.value:.4g}"


def figure_rows(table, codes, limits=specification.LIMITS):
    """The lines of the crossings CSV: for each point and row, its worst combination and how many missed.

    reached_by names the CI corner that runs the point's rows by at; it is empty where none does and
    where the point is a CI corner itself, whose locked rows run there already.
    """
    lines = []
    for point, entries in table.items():
        corner = None if is_corner(point, limits) else reached_by(point, limits)
        for row, verdicts in entries:
            worst = specification.worst(verdicts)
            missed = sum(1 for verdict in verdicts if not verdict.met)
            lines.append({"point": point.name, "process": point.process, "passives": point.level,
                          "vdd_v": f"{point.vdd:g}", "temp_c": f"{point.temp:g}",
                          "bias_code": codes[point.key][0], "rtap_code": codes[point.key][1], "row": row.name,
                          "at": row.varying(worst.conditions), "figure": _figure(worst), "unit": row.unit,
                          "limit": row.limit(), "result": worst.result, "combinations_missed": missed,
                          "reached_by": corner or ""})
    return lines


def project_row(row, point):
    """The name of the row of signoff/csa.toml that holds a locked row at a point its CI corner reaches."""
    return f"{row}_{point}"


def pending_key(line, limits=specification.LIMITS):
    """The key of signoff/pending under which a binding miss of the crossings is listed."""
    if line["reached_by"]:
        return f"csa:spec:{project_row(line['row'], line['point'])}"
    point = Point(line["process"], line["passives"], float(line["vdd_v"]), float(line["temp_c"]))
    if is_corner(point, limits):
        return f"csa:spec:{line['row']}"
    return f"crossing:{line['point']}:{line['row']}"


def kept(lines, limits=specification.LIMITS):
    """The rows of signoff/csa.toml that hold each binding miss at a point that a CI corner reaches.

    Each is the locked row with corners set to that CI corner and the point's temperature and
    supply added to its at table, so signoff runs it there on every sign-off.
    """
    locked = {entry["name"]: entry for entry in specification.load(limits).get("spec", [])}
    rows = {row.name: row for row in specification.read_rows(limits)}
    entries = []
    for line in lines:
        if not line["reached_by"] or not binding_miss(line, rows):
            continue
        source = locked[line["row"]]
        entry = {"name": project_row(line["row"], line["point"]), "figure": source["figure"]}
        entry |= {key: source[key] for key in ("min", "max", "unit", "cell") if key in source}
        entry["corners"] = [line["reached_by"]]
        entry["reason"] = (f"{line['point']} is a crossing of the specified ranges, {line['process']} transistors "
                           f"with {line['passives']} passives at {line['temp_c']} C and {line['vdd_v']} V, "
                           f"which the {line['reached_by']} corner reaches by at")
        entry["at"] = dict(source.get("at", {})) | {"temp": float(line["temp_c"]), "vdd": float(line["vdd_v"])}
        entries.append(entry)
    return entries


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return str(value) if isinstance(value, int) else repr(float(value))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"{value!r} has no TOML form here")


def toml_rows(entries):
    """The [[spec]] tables of entries as TOML text."""
    blocks = ["[[spec]]\n" + "".join(f"{key} = {_toml_value(value)}\n" for key, value in entry.items())
              for entry in entries]
    return "\n".join(blocks)


def write_figures(lines, path, stamp):
    """The crossings CSV, its first line naming its generator and run."""
    buffer = io.StringIO()
    buffer.write(f"# generated by {COMMAND} (python3 -m inigm.crossings), run of {stamp}\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(lines)
    Path(path).write_text(buffer.getvalue())


def read_figures(path):
    """The lines of a crossings CSV; a file that is missing, garbled or of other columns is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    if not text.startswith("# generated by "):
        raise CrossingError(f"{path} does not open with the line that names its generator")
    reader = csv.DictReader(io.StringIO(text.split("\n", 1)[1]))
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise CrossingError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
    lines, seen = list(reader), set()
    for number, line in enumerate(lines, start=3):
        where = f"{path}:{number}"
        if None in line or None in line.values():
            raise CrossingError(f"{where}: {len(COLUMNS)} fields expected")
        if line["result"] not in specification.RESULTS and not line["result"].startswith("error: "):
            raise CrossingError(f"{where}: result {line['result']!r} is not {', '.join(specification.RESULTS)} "
                                "or an error")
        try:
            numbers = [float(line[key]) for key in ("vdd_v", "temp_c")]
            numbers += [int(line[key]) for key in ("bias_code", "rtap_code", "combinations_missed")]
            if line["figure"] != "error":
                numbers.append(float(line["figure"]))
        except ValueError as error:
            raise CrossingError(f"{where}: {error}") from None
        if (line["point"], line["row"]) in seen:
            raise CrossingError(f"{where}: point {line['point']} and row {line['row']} are listed twice")
        seen.add((line["point"], line["row"]))
    if not lines:
        raise CrossingError(f"{path} holds no lines")
    return lines


def rst_table(heads, lines):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(heads, *lines)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(heads), rule, *(line(cells) for cells in lines), rule]


def write_table(lines, rows, path, stamp, minutes, runs, jobs, dut, command=WHOLE):
    """The crossings report in RST: every point's worst figure of each row, then every miss."""
    names = list(dict.fromkeys(line["row"] for line in lines))
    by_name = {row.name: row for row in rows}
    by_point = {}
    for line in lines:
        by_point.setdefault(line["point"], {})[line["row"]] = line

    # the table of every point
    heads = ["point", "codes", *(HEADS.get(name, name) for name in names), "misses"]
    table = []
    for point, entries in by_point.items():
        first = next(iter(entries.values()))
        cells = [point, f"{first['bias_code']} {first['rtap_code']}"]
        for name in names:
            entry = entries[name]
            cells.append(entry["figure"] if entry["result"] == specification.MET else f"**{entry['figure']}**")
        cells.append(sum(1 for entry in entries.values() if binding_miss(entry, by_name)))
        table.append(cells)
    legend = [[HEADS.get(row.name, row.name), row.name, row.limit(), "stretch" if row.stretch else "binding"]
              for row in rows if row.name in names]
    misses = [line for line in lines if line["result"] != specification.MET]

    text = [f".. generated by {command}; do not edit", "",
            "Crossings of the specified ranges", "=================================", "",
            f"These figures come from ``{command}``, run of {stamp} on {jobs} cores in {minutes:.1f} minutes, "
            f"{runs} bench runs of the netlist {dut}. Each point runs every bench case of the "
            "specification's rows, except rows of mismatch samples and rows held to a corner, supply or "
            "temperature of their own, with the trim table's codes for its process and "
            "passives (bias code, then rtap code). Each cell holds the worst figure of the row over its "
            "combinations, the one nearest a limit. A figure in bold misses its limit, and the last column "
            "counts the binding rows missed. The point names give process, passives, supply and temperature.", "",
            *rst_table(["head", "row", "limit", "kind"], legend), "",
            *rst_table(heads, table), "", "Misses", "------", ""]
    if not misses:
        text.append("Every binding and stretch row is met at every point.")
    else:
        text += ["A binding miss at a point that a CI corner reaches is held as a row of signoff/csa.toml; one that "
                 "no CI corner reaches is listed in signoff/pending under the key given. A stretch row gates nothing.",
                 ""]
        rows = [[line["point"], line["row"], line["at"] or "-", f"{line['figure']} {line['unit']}".strip(),
                 line["limit"], line["combinations_missed"],
                 "stretch" if by_name[line["row"]].stretch else pending_key(line)] for line in misses]
        text += rst_table(["point", "row", "worst at", "figure", "limit", "missed", "key"], rows)
    Path(path).write_text("\n".join(text) + "\n")


def choose(all_points, process=None, passives=None):
    for names, known, what in ((process, {point.process for point in all_points}, "process"),
                               (passives, {point.level for point in all_points}, "passive level")):
        unknown = sorted(set(names or ()) - known)
        if unknown:
            raise CrossingError(f"no point of {what} {', '.join(unknown)}")
    chosen = [point for point in all_points
              if (not process or point.process in process) and (not passives or point.level in passives)]
    if not chosen:
        raise CrossingError("no point is left by the choice of process and passives")
    return chosen


def _list(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def main(argv=None, prog="python3 -m inigm.crossings"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="every bench case at the corner points of the specified ranges",
                                     epilog=f"With no choice of points, rows or codes, it writes {TABLE} and the "
                                            "CSV beside it; otherwise it writes only what --out names.")
    parser.add_argument("--dut", type=project.given, help=f"default {DUT}")
    parser.add_argument("--trim", type=project.given, help=f"default {TRIM}")
    parser.add_argument("--limits", type=project.given, help=f"default {specification.LIMITS}")
    parser.add_argument("--process", type=_list, help="these processes only, with commas between them")
    parser.add_argument("--passives", type=_list, help="these passive levels only")
    parser.add_argument("--rows", type=_list, help="these rows only")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("BIAS", "RTAP"),
                        help="these trim codes at every point in place of the trim table's")
    parser.add_argument("--out", type=project.given, help="the RST report, the CSV beside it")
    parser.add_argument("--runs", type=project.given, help=f"default {RUNS}")
    parser.add_argument("-j", "--jobs", type=project.count, default=project.cores(),
                        help=f"runs at a time, default {project.cores()}, the cores this process may use")
    args = parser.parse_args(argv)

    try:
        project.enter()
        limits = args.limits or specification.LIMITS
        rows = specification.read_rows(limits)
        if args.rows:
            unknown = set(args.rows) - {row.name for row in rows}
            if unknown:
                raise CrossingError(f"no row {', '.join(sorted(unknown))} in {limits}")
            rows = [row for row in rows if row.name in args.rows]
        chosen = choose(points(limits), args.process, args.passives)
        table = args.trim or TRIM
        codes = {point.key: tuple(args.codes) if args.codes else trim.read_trim(table, *point.key)
                 for point in chosen}
        if args.codes:
            trim.code_bits(*codes[chosen[0].key])
        whole = not (args.process or args.passives or args.rows or args.codes)
        out = args.out or (TABLE if whole else None)

        # runs and report
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        start = time.monotonic()
        dut = args.dut or DUT
        results = run_points(chosen, rows, codes, dut, args.jobs, args.runs or RUNS)
        minutes = (time.monotonic() - start) / 60
        lines = figure_rows(judged(rows, chosen, results), codes, limits)
        for line in lines:
            if line["result"] != specification.MET:
                print(f"{line['point']:<18} {line['row']:<22} {line['at']:<24} {line['figure']:>10} {line['unit']:<6}"
                      f" {line['limit']:<18} {line['result']}")
        failed = sum(1 for line in lines if line["result"].startswith("error"))
        print(f"crossings: {len(chosen)} points in {minutes:.1f} minutes; "
              f"{sum(1 for line in lines if line['result'] == specification.UNMET)} binding rows missed; "
              f"{failed} rows without a figure")
        if out:
            Path(out).parent.mkdir(parents=True, exist_ok=True)
            write_figures(lines, Path(out).with_suffix(".csv"), stamp)
            command = (WHOLE if whole and not args.dut
                       else shlex.join(["python3", "-m", "inigm.crossings", *(sys.argv[1:] if argv is None else argv)]))
            write_table(lines, rows, out, stamp, minutes, len(chosen) * len(cases(rows)), args.jobs,
                        project.shown(dut), command)
            print(f"wrote {out} and {Path(out).with_suffix('.csv')}")
        if whole:
            rows_file = Path(args.runs or RUNS, "kept.toml")
            rows_file.write_text(f"# generated by python3 -m inigm.crossings, run of {stamp}: the rows that "
                                 "signoff/csa.toml holds for the binding misses that a CI corner reaches\n\n"
                                 + toml_rows(kept(lines, limits)))
            print(f"wrote {rows_file}")
    except ValueError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
