import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from inigm import corners, devices, loopbreak, measure, project, schematic, specification, trim
from inigm.kit import KitError, kit_file

TEMPLATES = Path("cace/templates")
NETLISTS = Path("build/benches")
SYMBOL = Path("design/csa/csa.sym")
RUNS = Path("build/runs")
BENCHES = specification.BENCHES
FIGURES = {
    "pulse": ("step_mv", "rise_ns", "tail_ns"),
    "noise": ("enc_e", "snr", "vnoise_uv"),
    "supply": ("idd_ua", "psrr_db"),
    "loop": ("pm_deg", "crossover_mhz", "loop_gain_db"),
    "powerup": ("bias_error_pct",),
}
# model line of the templates
MODELS_LINE = ".include CACE{root}/build/models/CACE{corner}.spice"
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

T_PULSE = 50e-9
T_PULSE_END = 1e-6
NOISE_BAND = (1e4, 1e9)
POWERUP_WAIT = 20e-6
NGSPICE_MINUTES = 30

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PLACEHOLDER = re.compile(r"CACE\{([^{}]*)\}")
SLICE = re.compile(r"(\w+)\[(\d+)\]")


class BenchError(ValueError):
    pass


def spice_number(text):
    """A SPICE number such as 160a, 1.8 or 4.7meg, in plain units."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?\s*",
                         str(text), re.IGNORECASE)
    if not match:
        raise BenchError(f"{text!r} is not a number")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BenchError(f"{text!r} is not finite")
    return value


def substitute(text, values):
    """Replace CACE{name}, CACE{name=default} and the bit CACE{name[i]} by the given values."""
    if "CACE[" in text:
        raise BenchError("CACE[expression] is not supported by the batch runner")

    def replace(match):
        body = match[1]
        name, equals, default = body.partition("=")
        default = default if equals else None
        bit = SLICE.fullmatch(name)
        key = bit[1] if bit else name
        if key in values and values[key] is not None:
            value = str(values[key])
        elif default is not None and not bit:
            value = default
        else:
            raise BenchError(f"no value for CACE{{{body}}}")
        if bit:
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"{key} = {value!r} is not a non-negative integer, so it has no bit {bit[2]}")
            return str((int(value) >> int(bit[2])) & 1)
        return value

    result = PLACEHOLDER.sub(replace, text)
    if "CACE{" in result:
        raise BenchError("a CACE{ placeholder is left unclosed")
    return result


def _xschemrc():
    try:
        return kit_file("libs.tech/xschem/xschemrc")
    except KitError as error:
        raise BenchError(str(error)) from None


def netlist(name, symbol=SYMBOL, templates=TEMPLATES, out=NETLISTS):
    """Netlist cace/templates/NAME.sch with xschem into OUT/NAME.spice, with the DUT as a primitive."""
    template = Path(templates, f"{name}.sch").resolve()
    if not template.is_file():
        raise BenchError(f"{template} does not exist")
    symbol = Path(symbol)
    try:
        text = symbol.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the DUT symbol: {error}") from error
    if "type=subcircuit" not in text and "type=primitive" not in text:
        raise BenchError(f"{symbol} is neither a subcircuit nor a primitive")

    # xschem and its folder in HOME
    if shutil.which("xschem") is None:
        raise BenchError("xschem is not installed")
    if not os.environ.get("HOME"):
        raise BenchError("HOME is not set, and xschem needs $HOME/.xschem")
    home = Path(os.environ["HOME"])
    try:
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise BenchError(f"xschem needs {home}/.xschem: {error}") from error
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.spice"
    target.unlink(missing_ok=True)

    # As CACE does, the DUT symbol is made a primitive so that xschem writes only its instance line.
    with tempfile.TemporaryDirectory(prefix="inigm-xschem-") as folder:
        Path(folder, symbol.name).write_text(text.replace("type=subcircuit", "type=primitive"))
        command = ["xschem", "-n", "-s", "-r", "-x", "-q", "--rcfile", str(_xschemrc()),
                   "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{folder}",
                   "-o", str(out), "-N", target.name, str(template)]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)

    # exit status and missing symbols
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"xschem failed on {template} (exit {done.returncode}): {schematic.xschem_error(log)}")
    if not target.is_file():
        raise BenchError(f"xschem wrote no {target}: {schematic.xschem_error(log)}")
    missing = re.findall(r"Symbol not found: \S+|\S+ IS MISSING", log + target.read_text())
    if missing:
        raise BenchError(f"xschem netlist of {template}: {missing[0]}")
    return target


def spiceinit(folder):
    """Write the folder's .spiceinit; returns the environment that makes ngspice read it."""
    Path(folder, ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return {"SPICE_USERINIT_DIR": str(Path(folder).resolve())}


# lines of an ngspice log that void its run
_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|\berror:|simulation\(s\) aborted|timestep too small|no such command|no such vector|"
    r"no such device|no such parameter|is not available or has zero length|"
    r"unable to open|can't open|cannot open|could not find|undefined parameter|unknown subckt|"
    r"too (few|many) (parameters|nodes)|is not a valid|unknown model|"
    r"there aren't any circuits|transient op started", re.IGNORECASE | re.MULTILINE)


# lines among those that name the cause rather than the place
_CAUSE = re.compile(r"could not find|unknown|no such|unable to open|can't open|cannot open|undefined|too (few|many)|"
                    r"is not a valid|is not available|timestep too small|error:", re.IGNORECASE)
_PLACE = re.compile(r"^\s*error on line \d+", re.IGNORECASE)


def log_error(text):
    """The line of an ngspice log that names why the run failed, with the statement it failed on.

    ngspice writes "Error on line N or its substitute:", then the statement, then the cause, and a
    generic complaint about the netlist after that, so neither the first nor the last line says it.
    """
    lines = text.splitlines()
    errors = [(number, line.strip()) for number, line in enumerate(lines) if _ERROR.search(line)]
    if not errors:
        return None
    causes = [(number, line) for number, line in errors if _CAUSE.search(line) and not _PLACE.search(line)]
    number, line = (causes or errors)[0]
    places = [place for place, text in errors if _PLACE.search(text) and place < number]
    if places and places[-1] + 1 < len(lines):
        statement = " ".join(lines[places[-1] + 1].split())
        statement = statement if len(statement) <= 120 else statement[:117] + "..."
        if statement and statement != line:
            return f"{line} ({lines[places[-1]].strip().rstrip(':')}: {statement})"
    return line


def run_ngspice(deck, folder, outputs, environment=None):
    """Run a deck in batch in folder; every file of outputs must be written by this run."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    folder = Path(folder)
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    log = Path(deck).with_suffix(".log")
    env = dict(os.environ) | dict(environment or {})
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
                                  timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {NGSPICE_MINUTES} minutes on {deck}") from None

    # errors, exit status and outputs
    text = log.read_text(errors="replace")
    error = log_error(text)
    if error:
        raise BenchError(f"ngspice: {error} (see {log})")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} (see {log})")
    missing = [str(output) for output in outputs if not Path(output).is_file()]
    if missing:
        raise BenchError(f"ngspice wrote no {missing[0]} (see {log})")
    return text


def _outputs(name, folder):
    stem = Path(folder).resolve() / f"{name}_0"
    files = {
        "pulse": {"out": f"{stem}_out.txt"},
        "noise": {"out": f"{stem}_out.txt", "noise": f"{stem}_noise.txt"},
        "supply": {"data": f"{stem}.data"},
        "loop": {"voltage": f"{stem}_voltage.txt", "current": f"{stem}_current.txt"},
        "powerup": {"data": f"{stem}.data"},
    }
    return {key: Path(path) for key, path in (files[name] | {"op": f"{stem}_op.txt"}).items()}


def check_operating_point(path, vdd):
    """Reject an operating point outside the supply rails.

    The voltage coefficient of the kit's res_xhigh_po model turns negative at some tens of volts,
    so Newton steps can land on a solution with nodes far outside the rails. Such a point is an
    error, never a result.
    """
    data = measure.read_wrdata(path, ["v(in)", "v(out)", "idd_op"], min_rows=1)
    check_rails("operating point", float(data["v(in)"][0]), float(data["v(out)"][0]), float(data["idd_op"][0]), vdd)
    return data


def check_rails(state, v_in, v_out, idd, vdd):
    """Reject a state of the block with in or out outside the rails or a supply current it cannot draw."""
    for node, value in (("v(in)", v_in), ("v(out)", v_out)):
        if not -0.1 <= value <= vdd + 0.1:
            raise BenchError(f"{state} has {node} = {value:.4g} V, outside the rails 0 and {vdd:g} V")
    if not 0 < idd < 0.01:
        raise BenchError(f"{state} draws {idd:.4g} A from vdd")


def read_data(path, count):
    """The numbers of a .data file that a control block wrote with echo."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(fields) != count:
        raise BenchError(f"{path} holds {len(fields)} values, not {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number: {' '.join(fields)}") from None
    if not all(map(math.isfinite, values)):
        raise BenchError(f"{path} holds a value that is not finite: {' '.join(fields)}")
    return values


def peak_step(time, vout, t_pulse):
    """Output step at its peak above the mean of the 5 ns before the pulse.

    The run must go on past the peak, or the peak is not known.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or time.size < 3:
        raise BenchError("transient data are missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise BenchError("transient data hold NaN or infinite values")
    before = (time >= t_pulse - 5e-9) & (time <= t_pulse)
    after = np.nonzero(time > t_pulse)[0]
    if not np.any(before) or after.size < 2:
        raise BenchError("the transient does not cover the pulse")
    baseline = float(np.mean(vout[before]))
    peak = int(after[np.argmax(vout[after])])
    if peak == time.size - 1:
        raise BenchError(f"the output still rises at {time[-1] * 1e9:.4g} ns, the end of the run")
    step = float(vout[peak]) - baseline
    if not step > 0:
        raise BenchError(f"output step {step * 1e3:.4g} mV is not positive")
    return step


def evaluate(name, folder, conditions):
    """Figures of a finished run from the files that its deck wrote."""
    files = _outputs(name, folder)
    check_operating_point(files["op"], spice_number(conditions["vdd"]))

    # figures of each bench
    if name == "pulse":
        data = measure.read_wrdata(files["out"], ["time", "v(out)"])
        return measure.pulse_figures(data["time"], data["v(out)"], T_PULSE, pulse_window(conditions))
    if name == "noise":
        data = measure.read_wrdata(files["out"], ["time", "v(out)"])
        step = peak_step(data["time"], data["v(out)"], T_PULSE)
        spectrum = measure.read_wrdata(files["noise"], ["frequency", "onoise_spectrum"])
        vnoise = measure.integrated_noise(spectrum["frequency"], spectrum["onoise_spectrum"], *NOISE_BAND)
        if not vnoise > 0:
            raise BenchError("the integrated output noise is zero")
        charge = spice_number(conditions["qin"])
        return {"enc_e": measure.enc_electrons(vnoise, step, charge), "snr": step / vnoise,
                "vnoise_uv": vnoise * 1e6}
    if name == "supply":
        idd, ripple = read_data(files["data"], 2)
        if not ripple > 0:
            raise BenchError(f"the output ripple {ripple} is not positive")
        return {"idd_ua": idd * 1e6, "psrr_db": -20 * math.log10(ripple)}
    if name == "loop":
        voltage = measure.read_wrdata(files["voltage"], ["frequency", "gate_v"])
        current = measure.read_wrdata(files["current"], ["frequency", "probe_i"])
        if voltage["frequency"].shape != current["frequency"].shape or not np.allclose(
                voltage["frequency"], current["frequency"], rtol=1e-9, atol=0):
            raise BenchError("the two probe runs have different frequencies")
        gain = measure.tian_loop_gain(voltage["gate_v"], current["probe_i"])
        return measure.loop_figures(voltage["frequency"], gain)
    if name == "powerup":
        idd_op, t_end, idd_end, v_in_end, v_out_end = read_data(files["data"], 5)
        t_wanted = spice_number(conditions["ramp"]) + POWERUP_WAIT
        if not math.isclose(t_end, t_wanted, rel_tol=1e-6):
            raise BenchError(f"the transient ended at {t_end:.6g} s, not at {t_wanted:.6g} s")
        # a transient can step into the same false states as a Newton operating point
        check_rails("the end of the power-up", v_in_end, v_out_end, idd_end, spice_number(conditions["vdd"]))
        return {"bias_error_pct": measure.bias_error_pct(idd_op, idd_end)}
    raise BenchError(f"unknown bench {name}")


def pulse_window(conditions):
    """The pulse run lasts 1 us in the fast, high-gain mode. The slow string and the doubled feedback
    capacitance each double the discharge time constant, so each doubles the window too, to keep the
    tail measurable in every mode."""
    window = T_PULSE_END
    if str(conditions.get("fast", "1")).strip() == "0":
        window *= 2
    if str(conditions.get("high_gain", "1")).strip() == "0":
        window *= 2
    return window


def check_conditions(conditions):
    """The conditions with their numbers checked and the switches high_gain and fast written 0 or 1.

    signoff hands a switch of the at table over as 1.0, so a switch is taken by its value.
    """
    checked = dict(conditions)
    for key, value in conditions.items():
        if key in ("cd", "qin", "cload", "vdd", "temperature", "ramp"):
            spice_number(value)
        if key in ("high_gain", "fast"):
            try:
                level = spice_number(value)
            except BenchError:
                level = None
            if level not in (0.0, 1.0):
                raise BenchError(f"{key} = {value!r} is neither 0 nor 1")
            checked[key] = str(int(level))
    return checked


def prepare(name, folder, dut, models, conditions, codes, netlists=NETLISTS):
    """Write the deck of bench NAME into folder, on the DUT netlist with the models file and trim codes given."""
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name}; the benches are {', '.join(BENCHES)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bias_code, rtap_code = codes
    trim.code_bits(bias_code, rtap_code)
    conditions = check_conditions(conditions)
    template = Path(netlists, f"{name}.spice")
    try:
        text = template.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the bench netlist {template} (built by xschem): {error}") from error

    # DUT, opened for the loop probe
    dut = Path(dut).resolve()
    try:
        dut_text = dut.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the DUT netlist: {error}") from error
    if name == "loop":
        opened, moved = loopbreak.break_loop(dut_text)
        dut = folder / "csa_open.spice"
        dut.write_text(f"* csa opened for the loop probe, {moved} gates on in_gate\n{opened}")

    # models
    models = Path(models).resolve()
    if not models.is_file():
        raise BenchError(f"model file {models} does not exist")
    if text.count(MODELS_LINE) != 1:
        raise BenchError(f"{template} does not load its models by '{MODELS_LINE}' exactly once")
    text = text.replace(MODELS_LINE, f".include {models}")

    # placeholders
    values = dict(conditions) | {"bias_code": bias_code, "rtap_code": rtap_code, "DUT_path": dut,
                                 "simpath": folder, "filename": name, "N": 0,
                                 "window": f"{pulse_window(conditions):g}"}
    deck = folder / f"bench_{name}.spice"
    deck.write_text(f"* {name} bench\n" + substitute(text, values))
    return deck


def run_bench(name, folder, dut, models, conditions, codes, netlists=NETLISTS, environment=None):
    """Run bench NAME in folder and return its figures, the trim codes among them."""
    try:
        conditions = check_conditions(conditions)
        deck = prepare(name, folder, dut, models, conditions, codes, netlists)
        run_ngspice(deck, folder, _outputs(name, folder).values(), environment)
        figures = evaluate(name, folder, conditions)
    except ValueError as error:
        raise BenchError(f"bench {name} in {Path(folder).resolve()}: {error}") from error
    missing = [figure for figure in FIGURES[name] if figure not in figures]
    if missing:
        raise BenchError(f"bench {name} in {Path(folder).resolve()} gave no {missing[0]}")
    bias_code, rtap_code = codes
    return figures | {"bias_code": bias_code, "rtap_code": rtap_code}


def subcircuits(text):
    """The ports of every .subckt of a netlist, by the cell's name in lower case."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    found = {}
    for statement in statements:
        words = statement.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            found[words[1].lower()] = ports
    return found


def cell_ports(table=devices.TABLE):
    """The cell and its ports in the order of the device table, which the benches' DUT symbol has."""
    loaded = devices.load(table)
    return loaded["cell"], list(loaded["ports"])


def check_dut(path, cell, ports):
    """Refuse a DUT netlist that holds no .subckt of the cell with exactly these ports in this order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the DUT netlist {path} does not exist")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the DUT netlist {path}: {error}") from None
    found = subcircuits(text).get(cell.lower())
    if found is None:
        raise BenchError(f"the DUT netlist {path} holds no .subckt {cell}")
    if [port.lower() for port in found] != [port.lower() for port in ports]:
        raise BenchError(f"the DUT netlist {path} has the ports {' '.join(found)} on .subckt {cell}, "
                         f"not {' '.join(ports)}")
    return path


def check_inputs(names, dut, models=(), netlists=NETLISTS, table=devices.TABLE):
    """Check what the runs of the benches names need before any run folder is emptied: ngspice, the
    DUT netlist, the corner model files and the bench netlists."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed or not on PATH")
    check_dut(dut, *cell_ports(table))
    for path in models:
        corners.check_models(path)
    for name in dict.fromkeys(names):
        if name not in BENCHES:
            raise BenchError(f"unknown bench {name}; the benches are {', '.join(BENCHES)}")
        path = Path(netlists, f"{name}.spice")
        if not path.is_file():
            raise BenchError(f"the bench netlist {path} does not exist (make benches writes it)")


def run_folder(name, corner, conditions, runs=RUNS, dut=None):
    """The run folder of a bench, corner and set of conditions, emptied for a new run.

    With a DUT netlist given, the folders of each netlist lie apart, under a folder named for it.
    Each combination keeps only its last run, so build/runs holds one folder for each.
    """
    key = "_".join(f"{key}{value}" for key, value in sorted(conditions.items()))
    place = Path(runs, project.netlist_key(dut), corner) if dut is not None else Path(runs, corner)
    folder = place / (f"{name}_{key}" if key else name)
    if folder.is_dir():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def corner_setup(name, corner, conditions, folder=None, limits=corners.LIMITS, models=corners.MODELS, dut=None,
                 runs=RUNS):
    """Run folder, models file and conditions of a batch run at a corner of the limits file."""
    table = corners.read_corners(limits)
    if corner not in table:
        raise BenchError(f"{limits} has no corner {corner}; its corners are {', '.join(table)}")
    entry = table[corner]
    if folder is None:
        folder = run_folder(name, corner, conditions, runs, dut)
    Path(folder).mkdir(parents=True, exist_ok=True)
    values = {"vdd": f"{entry.vdd:g}", "temperature": f"{entry.temp:g}"} | dict(conditions)
    return Path(folder), Path(models, f"{corner}.spice"), values


def run_corner(name, corner, dut, conditions, codes, folder=None, limits=corners.LIMITS,
               models=corners.MODELS, netlists=NETLISTS, runs=RUNS, checked=False):
    """Batch run of bench NAME at a corner of the limits file, in a run folder of its own.

    The inputs are checked before the run folder of the case is emptied, unless the caller has
    checked them for all its runs (checked).
    """
    if not checked:
        if corner not in corners.read_corners(limits):
            raise BenchError(f"{limits} has no corner {corner}")
        check_inputs([name], dut, [Path(models, f"{corner}.spice")], netlists)
        check_conditions(conditions)
        trim.code_bits(*codes)
    folder, models, values = corner_setup(name, corner, conditions, folder, limits, models, dut, runs)
    return run_bench(name, folder, dut, models, values, codes, netlists, spiceinit(folder))


def brief(figures):
    """The figures of a run on one line, without its trim codes."""
    return ", ".join(f"{key} {value:.4g}" for key, value in figures.items() if key not in ("bias_code", "rtap_code"))


class Progress:
    """One line for each finished run: how many of all, the minutes since the start, and what it gave."""

    def __init__(self, total, stream=None):
        self.total, self.stream = total, stream or sys.stdout
        self.count, self.start, self.lock = 0, time.monotonic(), threading.Lock()

    def __call__(self, text):
        with self.lock:
            self.count += 1
            minutes = (time.monotonic() - self.start) / 60
            print(f"[{self.count}/{self.total} {minutes:.1f} min] {text}", file=self.stream, flush=True)


def print_figures(figures, stream=None):
    for key, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{key} = {text}", file=stream or sys.stdout)


def _setting(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    key, value = text.split("=", 1)
    return key.strip(), value.strip()


def main(argv=None, prog="python3 -m inigm.runner"):
    parser = argparse.ArgumentParser(prog=prog, description="the batch runner of the benches",
                                     epilog="Paths given are taken from the folder the command starts in, "
                                            "defaults from the checkout's root.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("netlist", help="netlist the testbench schematics with xschem")
    make.add_argument("names", nargs="*", default=list(BENCHES))
    make.add_argument("--symbol", type=project.given, default=None, help=f"default {SYMBOL}")
    make.add_argument("--out", type=project.given, default=None, help=f"default {NETLISTS}")
    run = commands.add_parser("run", help="run one bench at one corner")
    run.add_argument("name", choices=BENCHES)
    run.add_argument("--corner", default="tt", help="a corner of the specification, default tt")
    run.add_argument("--dut", type=project.given, required=True, help="the DUT netlist, which holds .subckt csa")
    codes = run.add_mutually_exclusive_group(required=True)
    codes.add_argument("--trim", type=project.given, help="trim table, read by the corner's process and res")
    codes.add_argument("--codes", nargs=2, type=int, metavar=("BIAS", "RTAP"))
    run.add_argument("--set", type=_setting, action="append", default=[], metavar="NAME=VALUE",
                     help="a condition such as cd=50f")
    run.add_argument("--folder", type=project.given, help=f"default a folder of its own under {RUNS}")
    run.add_argument("--models", type=project.given, help=f"folder of the corner model files, default {corners.MODELS}")
    run.add_argument("--netlists", type=project.given, help=f"folder of the bench netlists, default {NETLISTS}")
    args = parser.parse_args(argv)

    try:
        project.enter()
        if args.command == "netlist":
            for name in args.names:
                print(netlist(name, args.symbol or SYMBOL, out=args.out or NETLISTS))
            return 0
        if args.trim:
            table = corners.read_corners()
            if args.corner not in table:
                raise BenchError(f"no corner {args.corner}; the corners are {', '.join(table)}")
            entry = table[args.corner]
            bias_code, rtap_code = trim.read_trim(args.trim, entry.process, entry.res)
        else:
            bias_code, rtap_code = args.codes
        figures = run_corner(args.name, args.corner, args.dut, dict(args.set), (bias_code, rtap_code),
                             args.folder, models=args.models or corners.MODELS, netlists=args.netlists or NETLISTS)
    except ValueError as error:
        print(f"runner: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
