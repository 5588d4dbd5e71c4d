import argparse
import concurrent.futures
import datetime
import math
import re
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from inigm import crossings, devices, project, runner, trim
from inigm.crossings import Point, rst_table

DUT = Path("build/csa/csa.spice")
TRIM = Path("trim/csa.csv")
RUNS = Path("build/margins")
# margin below which a device's own figures are listed
NEAR = 0.1
COMMAND = "python3 -m inigm.margins"
# figures of ngspice's BSIM4 instance, in the order they are printed
PARAMETERS = ("vgs", "vth", "vds", "vdsat", "id")
DIGITAL = ("high_gain", "fast", "bias0", "bias1", "bias2", "bias3", "rtap0", "rtap1")
RAILS = ("vdd", "vss")
OPEN = ("in", "out")
MODES = {"high_gain": 1, "fast": 1}
INSTANCE = "xdut"
OP_FILE = "op.txt"
VECTORS_FILE = "devices.txt"
POINT_NAME = re.compile(r"([a-z]+)_([a-z]+)_(\d+)v(\d*)_(-?\d+(?:\.\d+)?)c")
VECTOR_LINE = re.compile(r"(@m\.[\w.]+\[(\w+)\])\s*=\s*(\S+)")


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    device: str
    path: str
    model: str

    def vector(self, parameter):
        return f"@m.{self.path}.msky130_fd_pr__{self.model}[{parameter}]"


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    model: str
    role: str
    probe: Probe
    # (switch, digital input, level at which the switch conducts)
    series: tuple | None = None


@dataclass(frozen=True)
class Figures:
    """ngspice's figures of one device. BSIM4 gives them in the sense of the device type, so a
    conducting pfet has positive V_GS, V_th, V_DS and I_D like an nfet."""
    vgs: float
    vth: float
    vds: float
    vdsat: float
    id: float

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def region(self):
        if self.margin < 0:
            return "triode"
        if self.vgs < self.vth:
            return "subthreshold"
        return "saturation"


def parse_point(name):
    """The point of a name such as ff_low_1v62_100c: process, passive level, supply, temperature."""
    match = POINT_NAME.fullmatch(name)
    if not match:
        raise MarginError(f"{name!r} is no point name; a point reads PROCESS_PASSIVES_SUPPLY_TEMPERATURE, "
                          "such as ff_low_1v62_100c")
    process, level = match[1], match[2]
    if process not in crossings.PROCESSES:
        raise MarginError(f"point {name}: unknown process {process}; the processes are "
                          f"{', '.join(crossings.PROCESSES)}")
    if level not in crossings.LEVELS:
        raise MarginError(f"point {name}: unknown passive level {level}; the levels are "
                          f"{', '.join(crossings.LEVELS)}")
    point = Point(process, level, float(f"{match[3]}.{match[4] or 0}"), float(match[5]))
    if point.name != name:
        raise MarginError(f"point {name} is written {point.name}")
    return point


def check_code(code):
    """A bias code of 0 to 15."""
    try:
        trim.code_bits(code, 0)
    except trim.TrimError as error:
        raise MarginError(str(error)) from None
    return code


def roles(entries, ports):
    """The role of each MOS of the table that is not judged for saturation, by its nets.

    An inverter is a pfet and an nfet with gate and drain in common and sources on vdd and vss. A
    switch has its gate on a digital input or on the output of an inverter of one. A capacitor has
    drain and source on one net, a diode drain and gate. A lower device of a stack has its drain on a net that only the
    source of a device of the same gate and type takes besides, so it is in triode by design and
    the stack is judged by its top device.
    """
    missing = [port for port in DIGITAL + RAILS + OPEN if port not in ports]
    if missing:
        raise MarginError(f"the table has no ports {', '.join(missing)}")
    fets = [entry for entry in entries if devices.kind(entry["model"]) == "fet"]
    users = devices.users(entries)

    # inverters
    inverters = {}
    for upper in fets:
        nets = upper["nets"]
        if not upper["model"].startswith("pfet") or nets["s"] != "vdd":
            continue
        for lower in fets:
            if (lower["model"].startswith("nfet") and lower["nets"]["s"] == "vss"
                    and (lower["nets"]["g"], lower["nets"]["d"]) == (nets["g"], nets["d"])):
                inverters[upper["name"]] = inverters[lower["name"]] = nets
    complements = {nets["d"] for nets in inverters.values() if nets["g"] in DIGITAL}

    found = {}
    for entry in fets:
        nets = entry["nets"]
        if entry["name"] in inverters:
            found[entry["name"]] = "inverter"
        elif nets["d"] == nets["s"]:
            found[entry["name"]] = "capacitor"
        elif nets["d"] == nets["g"]:
            found[entry["name"]] = "diode"
        elif nets["g"] in DIGITAL or nets["g"] in complements:
            found[entry["name"]] = "switch"
        elif len(users[nets["d"]]) == 2 and any(
                other is not entry and other["nets"]["s"] == nets["d"] and other["nets"]["g"] == nets["g"]
                and other["model"][:4] == entry["model"][:4] for other in fets):
            found[entry["name"]] = "stack"
    return found


def series_switches(entries, found):
    """For each judged MOS in series with a switch, the switch, its digital input and the input's
    level at which it conducts.

    The device and the switch share a net that nothing else takes, so the device carries no
    current while the switch is open.
    """
    by_name = {entry["name"]: entry for entry in entries}
    inputs = {entry["nets"]["d"]: entry["nets"]["g"] for entry in entries
              if found.get(entry["name"]) == "inverter" and entry["nets"]["g"] in DIGITAL}
    users = devices.users(entries)
    series = {}
    for entry in entries:
        if devices.kind(entry["model"]) != "fet" or found.get(entry["name"]):
            continue
        for terminal in ("d", "s"):
            net = entry["nets"][terminal]
            others = [(name, side) for name, side in users[net] if name != entry["name"]]
            if net in RAILS or len(others) != 1 or found.get(others[0][0]) != "switch" or others[0][1] == "g":
                continue
            switch = by_name[others[0][0]]
            gate = switch["nets"]["g"]
            level = 0 if switch["model"].startswith("pfet") else 1
            if gate in inputs:
                gate, level = inputs[gate], 1 - level
            series[entry["name"]] = (switch["name"], gate, level)
    return series


def idle(device, levels):
    """Whether a device's series switch is open at these levels of the digital inputs."""
    if device.series is None:
        return False
    _, gate, level = device.series
    return levels[gate] != level


def judged(device, levels):
    return not device.role and not idle(device, levels)


def levels_of(code, rtap_code, modes):
    """The level of every digital input."""
    return trim.code_bits(code, rtap_code) | modes


def state(device, figures, levels):
    """The region of a device, or idle where its series switch is open."""
    return "idle" if idle(device, levels) else figures.region


def table_devices(path=devices.TABLE, instance=INSTANCE):
    """The MOS devices of the table in its order, each probed at its first finger; the table's ports; its cell."""
    table = devices.load(path)
    # load gives the fingers, so the table's own entries are read again for one line per device
    entries = yaml.safe_load(Path(path).read_text())["devices"]
    found = roles(entries, table["ports"])
    series = series_switches(entries, found)
    chosen = []
    for entry in entries:
        if devices.kind(entry["model"]) != "fet":
            continue
        first = devices.expand(entry, path)[0]["name"]
        probe = Probe(entry["name"], f"{instance}.x{first}".lower(), entry["model"])
        chosen.append(Device(entry["name"], entry.get("group", ""), entry["model"], found.get(entry["name"], ""),
                             probe, series.get(entry["name"])))
    return chosen, table["ports"], table["cell"]


def print_commands(probes, path):
    """The control lines that append each device's figures to path, one print for each device."""
    return [f"print {' '.join(probe.vector(parameter) for parameter in PARAMETERS)} >> {path}" for probe in probes]


def read_vectors(path, probes):
    """The figures of every probed device from a file of print lines, NAME = VALUE.

    A line that does not parse, a vector printed twice or not asked for, a missing vector and a
    value that is not finite are errors that name their device.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}") from error
    if not probes:
        raise MarginError("no device is probed")
    expected = [(probe, parameter) for probe in probes for parameter in PARAMETERS]
    owners = {probe.vector(parameter).lower(): (probe, parameter) for probe, parameter in expected}

    # each line
    values = {}
    filled = [(number, line.strip()) for number, line in enumerate(lines, start=1) if line.strip()]
    for index, (number, line) in enumerate(filled):
        where = f"{path}:{number}"
        match = VECTOR_LINE.fullmatch(line)
        if match and match[1].lower() not in owners:
            raise MarginError(f"{where}: vector {match[1]} was not asked for")
        if not match:
            # a garbled line is put to the device it names, else to the device printed at its place
            near = [probe for probe in probes if f".{probe.path}.".lower() in line.lower()]
            probe = near[0] if near else expected[min(index, len(expected) - 1)][0]
            raise MarginError(f"{where}: device {probe.device}: unparsed line {line!r}")
        probe, parameter = owners[match[1].lower()]
        try:
            value = float(match[3])
        except ValueError:
            raise MarginError(f"{where}: device {probe.device}: {parameter} {match[3]!r} is not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{where}: device {probe.device}: {parameter} is {match[3]}")
        if (probe.device, parameter) in values:
            raise MarginError(f"{where}: device {probe.device}: {parameter} is printed twice")
        values[probe.device, parameter] = value

    # every device whole
    figures = {}
    for probe in probes:
        missing = [parameter for parameter in PARAMETERS if (probe.device, parameter) not in values]
        if missing:
            raise MarginError(f"{path}: device {probe.device}: no vector {probe.vector(missing[0])}")
        figures[probe.device] = Figures(*(values[probe.device, parameter] for parameter in PARAMETERS))
    return figures


def least(table, figures, levels, count=3):
    """The judged devices of least margin, least first; equal margins keep the table's order."""
    chosen = [device for device in table if judged(device, levels)]
    return sorted(chosen, key=lambda device: figures[device.name].margin)[:count]


def in_triode(table, figures, levels):
    """The judged devices of negative margin, in the table's order."""
    return [device for device in table if judged(device, levels) and figures[device.name].region == "triode"]


def deck(point, codes, modes, models, dut, cell, ports, probes, folder):
    """An operating point of the cell at the point, every digital input driven by its code or mode."""
    bias_code, rtap_code = codes
    levels = levels_of(bias_code, rtap_code, modes)
    nets = ["0" if port == "vss" else port for port in ports]
    lines = [f"* operating point of {cell} at {point.name}, bias code {bias_code}, rtap code {rtap_code}, "
             + ", ".join(f"{key} {value}" for key, value in modes.items()),
             f".include {models}", f".include {dut}", f".temp {point.temp:g}", ".option method=gear klu",
             f"{INSTANCE} {' '.join(nets)} {cell}", f"Vvdd vdd 0 {point.vdd:g}"]
    for port in ports:
        if port in DIGITAL:
            lines.append(f"V{port} {port} 0 {point.vdd * levels[port]:g}")
        elif port not in RAILS + OPEN:
            raise MarginError(f"port {port} is neither a rail, in, out nor a digital input")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "set width=1000", "op",
              "let idd_op = -i(Vvdd)", f"wrdata {folder / OP_FILE} v(in) v(out) idd_op",
              *print_commands(probes, folder / VECTORS_FILE), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_folder(point, code, modes, runs=RUNS):
    """The folder of one run, emptied; a mode other than the default is part of its name."""
    name = f"{point.name}_code{code}" + "".join(f"_{key}{value}" for key, value in modes.items()
                                                if value != MODES[key])
    folder = Path(runs, name)
    if folder.is_dir():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder.resolve()


def run_point(point, codes, modes, models, dut, table, cell, ports, folder):
    """One operating point in folder; the figures of every device of the table."""
    path = folder / "margins.spice"
    probes = [device.probe for device in table]
    path.write_text(deck(point, codes, modes, Path(models).resolve(), Path(dut).resolve(), cell, ports, probes,
                         folder))
    try:
        try:
            runner.run_ngspice(path, folder, [folder / OP_FILE, folder / VECTORS_FILE],
                                      runner.spiceinit(folder))
        except runner.BenchError:
            # an unknown device is logged as an error of the run, and the print names it
            if (folder / VECTORS_FILE).is_file():
                read_vectors(folder / VECTORS_FILE, probes)
            raise
        figures = read_vectors(folder / VECTORS_FILE, probes)
        runner.check_operating_point(folder / OP_FILE, point.vdd)
    except ValueError as error:
        raise MarginError(f"{point.name}, bias code {codes[0]} in {folder}: {error}") from None
    return figures


def run_all(points, codes, rtap, modes, dut=DUT, table_path=devices.TABLE, runs=RUNS, jobs=1):
    """Every point at each of its bias codes, jobs runs at a time.

    codes and rtap map each point to its bias codes and to its rtap code. Returns the table's
    devices and {(point, bias code): figures, or the run's error}.
    """
    dut = Path(dut)
    for point in points:
        for code in codes[point]:
            levels_of(code, rtap[point], modes)
    table, ports, cell = table_devices(table_path)
    try:
        runner.check_inputs([], dut, table=table_path)
    except runner.BenchError as error:
        raise MarginError(f"{error}; make netlist writes it from {table_path}") from None
    models = crossings.write_models(points, runs)

    def one(point, code):
        folder = run_folder(point, code, modes, Path(runs, project.netlist_key(dut)))
        return run_point(point, (code, rtap[point]), modes, models[point.key], dut, table, cell, ports, folder)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(point, code): pool.submit(one, point, code) for point in points for code in codes[point]}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except ValueError as error:
                results[key] = error
    return table, results


def _cell(device, figures, levels):
    region = state(device, figures, levels)
    text = f"{figures.margin * 1e3:.0f} {region}"
    return f"**{text}**" if judged(device, levels) and region == "triode" else text


def document(table, results, points, codes, rtap, modes, command, dut, stamp=None):
    """The RST report: for each point a table of margins at every code, then the figures of the devices near the edge."""
    run = f", run of {stamp}" if stamp else ""
    mode_text = " and ".join(f"``{key}`` = {value}" for key, value in modes.items())
    text = [f".. generated by {command}; do not edit", "", "Saturation margins of the CSA",
            "=============================", "",
            f"Each table comes from a plain operating point (ngspice ``op``, no transient fallback) of the schematic "
            f"netlist {project.shown(dut)} with {mode_text}{run}. The margin is \\|V_DS\\| - \\|V_dsat\\| in mV, from ngspice's "
            "own figures of the kit's BSIM4 instance. BSIM4 gives them in the sense of the device type, so a "
            "conducting pfet has positive V_GS, V_th, V_DS and I_D. A device of several fingers is one kit device "
            "for each finger, all alike, and its figures are those of its first finger (NAME_0).", "",
            "The region is triode below a margin of 0, else subthreshold where V_GS is below V_th, else "
            "saturation. A judged device in triode is in bold and counted under the table. A device is not judged "
            "where the role column names it: a switch (gate on a digital input or its complement), an inverter, a "
            "MOS capacitor (drain and source on one net), a diode (drain on its gate, so it stays saturated although "
            "BSIM4's V_dsat can exceed its V_DS near threshold) or a lower device of a stack (in triode by design, "
            "the stack being judged by its top device). A device in series with an open switch carries no current; "
            "it is shown idle and is not judged at that code.", ""]
    for point in points:
        title = point.name
        text += [title, "-" * len(title), "",
                 f"Process {point.process}, {point.level} passives, {point.vdd:g} V, {point.temp:g} C, "
                 f"rtap code {rtap[point]}, bias codes {', '.join(str(code) for code in codes[point])}.", ""]
        levels = {code: levels_of(code, rtap[point], modes) for code in codes[point]}
        heads = ["device", "group", "model", *(f"code {code} mV" for code in codes[point]), "role"]
        rows = [[device.name, device.group, device.model,
                 *(_cell(device, results[point, code][device.name], levels[code]) for code in codes[point]),
                 device.role] for device in table]
        text += [*rst_table(heads, rows), ""]
        for code in codes[point]:
            triode = in_triode(table, results[point, code], levels[code])
            if triode:
                count = "1 judged device is" if len(triode) == 1 else f"{len(triode)} judged devices are"
                text.append(f"At code {code}, {count} in triode: {', '.join(device.name for device in triode)}.")
            else:
                text.append(f"At code {code}, no judged device is in triode.")
            text.append("")

        # each code's figures of the devices near the edge
        for code in codes[point]:
            title = f"{point.name}, code {code}"
            text += [title, "~" * len(title), ""]
            rows = []
            for device in table:
                figures = results[point, code][device.name]
                if not judged(device, levels[code]) or figures.margin >= NEAR:
                    continue
                rows.append([device.name, f"{figures.vgs * 1e3:.1f}", f"{figures.vth * 1e3:.1f}",
                             f"{figures.vds * 1e3:.1f}", f"{figures.vdsat * 1e3:.1f}", f"{figures.id * 1e6:.4g}",
                             f"{figures.margin * 1e3:.1f}", state(device, figures, levels[code])])
            if rows:
                text += [f"The judged devices with less than {NEAR * 1e3:.0f} mV of margin:", "",
                         *rst_table(["device", "V_GS mV", "V_th mV", "V_DS mV", "V_dsat mV", "I_D uA", "margin mV",
                                     "region"], rows), ""]
            else:
                text += [f"No judged device has less than {NEAR * 1e3:.0f} mV of margin.", ""]
    return "\n".join(text).rstrip("\n") + "\n"


def summary(table, results, points, codes, rtap, modes):
    """For each point and code: the three judged devices of least margin and every judged device in triode."""
    lines = []
    for point in points:
        for code in codes[point]:
            figures, levels = results[point, code], levels_of(code, rtap[point], modes)
            low = ", ".join(f"{device.name} {figures[device.name].margin * 1e3:.0f} mV"
                            for device in least(table, figures, levels))
            triode = in_triode(table, figures, levels)
            shown = ", ".join(f"{device.name} {figures[device.name].margin * 1e3:.0f} mV" for device in triode)
            lines.append(f"{point.name} code {code}: least margin {low}; "
                         + (f"in triode {shown}" if triode else "no judged device in triode"))
    return lines


def _level(text):
    if text not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"{text!r} is neither 0 nor 1")
    return int(text)


def main(argv=None, prog=COMMAND):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=prog, description="saturation margins of the CSA's MOS devices from an "
                                                            "operating point at corner points and bias codes")
    parser.add_argument("points", nargs="+", help="points named as the crossings name them, such as ff_low_1v62_100c")
    parser.add_argument("--codes", nargs="+", type=int, help="bias codes, default the trim table's for each point")
    parser.add_argument("--high-gain", type=_level, default=MODES["high_gain"], help="default 1")
    parser.add_argument("--fast", type=_level, default=MODES["fast"], help="default 1")
    parser.add_argument("--dut", type=project.given, help=f"default {DUT}")
    parser.add_argument("--table", type=project.given, help=f"default {devices.TABLE}")
    parser.add_argument("--trim", type=project.given, help=f"default {TRIM}")
    parser.add_argument("--runs", type=project.given, help=f"default {RUNS}")
    parser.add_argument("--out", type=project.given, help="the RST report, default printed")
    parser.add_argument("--outside-ranges", action="store_true",
                        help="run points outside the specified supply and temperature ranges too")
    parser.add_argument("-j", "--jobs", type=project.count, default=project.cores(),
                        help=f"runs at a time, default {project.cores()}, the cores this process may use")
    # a usage error exits with 1, as every other failure does
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code in (0, None) else 1

    try:
        project.enter()
        points = list(dict.fromkeys(parse_point(name) for name in args.points))
        if not args.outside_ranges:
            for point in points:
                try:
                    crossings.check_within(point)
                except crossings.CrossingError as error:
                    raise MarginError(f"{error}; --outside-ranges runs it all the same") from None
        for code in args.codes or ():
            check_code(code)
        rtap, codes = {}, {}
        for point in points:
            bias_code, rtap[point] = trim.read_trim(args.trim or TRIM, *point.key)
            codes[point] = list(dict.fromkeys(args.codes)) if args.codes else [bias_code]
        modes = {"high_gain": args.high_gain, "fast": args.fast}
        dut = args.dut or DUT
        table, results = run_all(points, codes, rtap, modes, dut, args.table or devices.TABLE,
                                 args.runs or RUNS, args.jobs)
    except ValueError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    # a failed run leaves no report
    failed = [error for error in results.values() if isinstance(error, Exception)]
    for error in failed:
        print(f"margins: {error}", file=sys.stderr)
    if failed:
        return 1
    print("\n".join(summary(table, results, points, codes, rtap, modes)))
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = document(table, results, points, codes, rtap, modes, shlex.join([*prog.split(), *argv]), dut, stamp)
    if args.out:
        Path(args.out).write_text(text)
        print(f"wrote {project.shown(args.out)}")
    else:
        print()
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
