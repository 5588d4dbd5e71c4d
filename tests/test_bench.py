import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inigm import corners, devices, runner, specification

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIMITS = ROOT / "signoff/csa.limits.toml"
SYMBOL = ROOT / "design/csa/csa.sym"
TABLE = ROOT / "design/csa/sizes.yaml"
PORTS = "in out vdd GND high_gain fast bias0 bias1 bias2 bias3 rtap0 rtap1"
BENCH_CONDITIONS = {name: specification.conditions(name, LIMITS) for name in runner.BENCHES}
SPECIFIED = BENCH_CONDITIONS["pulse"]


def figure_lines(text):
    return dict(line.split(" = ", 1) for line in text.strip().splitlines())


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """The CSA as the device table describes it, without xschem in the way."""
    path = tmp_path_factory.mktemp("dut") / "csa.spice"
    path.write_text(devices.subcircuit(devices.load(TABLE)))
    return path


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, standin):
    folder = tmp_path_factory.mktemp("benches")
    for name in runner.BENCHES:
        runner.netlist(name, SYMBOL, ROOT / "cace/templates", folder)
    return folder


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    corners.write_models(corners.read_corners(LIMITS), folder)
    return folder


@pytest.fixture
def project(tmp_path, netlists):
    """A project root for the bench command, with a trim table, the device table and the bench netlists."""
    root = tmp_path / "project"
    (root / "trim").mkdir(parents=True)
    shutil.copy(CASES / "bench_trim.csv", root / "trim/csa.csv")
    (root / "design/csa").mkdir(parents=True)
    shutil.copy(TABLE, root / "design/csa/sizes.yaml")
    shutil.copytree(netlists, root / "build/benches")
    return root


@pytest.fixture
def signoff_run(tmp_path, standin):
    """The files and variables that signoff hands a command bench at tt."""
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", *corners.model_lines("tt"), ".option seed=1", ".temp 27",
                                 ".param vdd=1.8"]) + "\n")
    cells = folder / "cells.spice"
    shutil.copy(standin, cells)
    home = tmp_path / "home"
    home.mkdir()
    environment = {"PATH": os.environ["PATH"], "HOME": str(home), "PDK_ROOT": os.environ["PDK_ROOT"],
                   "PYTHONPATH": str(ROOT), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                   "SIGNOFF_RES": "typ", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    return environment | {f"SIGNOFF_{key.upper()}": value for key, value in SPECIFIED.items()}


def bench_command(name, project, environment):
    return subprocess.run([sys.executable, "-m", "inigm.bench", name], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=600)


# placeholders

def test_substitute_values_defaults_and_bits():
    text = "C1 in 0 CACE{cd} CACE{cload=30f} V CACE{bias_code[0]}CACE{bias_code[1]}CACE{bias_code[3]}"
    result = runner.substitute(text, {"cd": "50f", "bias_code": 9})
    assert result == "C1 in 0 50f 30f V 101"
    assert runner.substitute("CACE{cload=30f}", {"cload": "10f"}) == "10f"


def test_substitute_missing_value_fails():
    with pytest.raises(runner.BenchError, match="CACE\\{qin\\}"):
        runner.substitute("I1 in 0 CACE{qin}", {"cd": "50f"})
    with pytest.raises(runner.BenchError, match="bias_code"):
        runner.substitute("CACE{bias_code[2]}", {})


def test_substitute_garbled_fails():
    with pytest.raises(runner.BenchError, match="not supported"):
        runner.substitute("CACE[CACE{vdd} / 2]", {"vdd": "1.8"})
    with pytest.raises(runner.BenchError, match="unclosed"):
        runner.substitute("V1 a 0 CACE{vdd", {"vdd": "1.8"})
    with pytest.raises(runner.BenchError, match="no bit"):
        runner.substitute("CACE{bias_code[0]}", {"bias_code": "8.5"})


def test_spice_numbers():
    assert runner.spice_number("160a") == pytest.approx(160e-18)
    assert runner.spice_number("4.7Meg") == pytest.approx(4.7e6)
    assert runner.spice_number("1.8") == 1.8
    for text in ("", "fast", "1.8 V", "nan"):
        with pytest.raises(runner.BenchError):
            runner.spice_number(text)


def test_conditions_checked():
    with pytest.raises(runner.BenchError, match="neither 0 nor 1"):
        runner.check_conditions({"high_gain": "2"})
    with pytest.raises(runner.BenchError, match="not a number"):
        runner.check_conditions({"cd": "fifty"})


@pytest.mark.parametrize("value, level", [("1.0", "1"), ("0.0", "0"), ("1", "1"), (0, "0"), ("1e0", "1"),
                                          (" 1.00 ", "1")])
def test_switches_taken_by_value(value, level):
    checked = runner.check_conditions({"high_gain": value, "fast": value, "cd": "50f"})
    assert checked == {"high_gain": level, "fast": level, "cd": "50f"}


@pytest.mark.parametrize("value", ["0.5", "2", "-1", "1.001", "-0.001", "0.999", "1m", "on", "", "1.0 V"])
def test_switches_of_other_values_fail(value):
    for key in ("high_gain", "fast"):
        with pytest.raises(runner.BenchError, match=f"{key} = .* is neither 0 nor 1"):
            runner.check_conditions({key: value})


def test_window_of_a_switch_written_as_signoff_writes_it():
    conditions = runner.check_conditions({"high_gain": "0.0", "fast": "1.0"})
    assert math.isclose(runner.pulse_window(conditions), 2 * runner.T_PULSE_END)


# step of the noise bench

def test_peak_step():
    time = np.linspace(0, 100e-9, 1001)
    vout = 0.5 + 0.02 * np.clip(time - 50e-9, 0, None) / 10e-9 * np.exp(1 - np.clip(time - 50e-9, 0, None) / 10e-9)
    assert runner.peak_step(time, vout, 50e-9) == pytest.approx(0.02, rel=1e-3)


def test_peak_step_still_rising_fails():
    time = np.linspace(0, 60e-9, 601)
    vout = np.clip(time - 50e-9, 0, None) * 1e6
    with pytest.raises(runner.BenchError, match="still rises"):
        runner.peak_step(time, vout, 50e-9)


def test_peak_step_garbled_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(runner.BenchError, match="unequal"):
        runner.peak_step(time, np.zeros(10), 50e-9)
    with pytest.raises(runner.BenchError, match="NaN"):
        runner.peak_step(time, np.full(11, math.nan), 50e-9)
    dip = np.where(time > 50e-9, -1 + 0.5 * np.exp(-((time - 70e-9) / 5e-9) ** 2), 0.0)
    with pytest.raises(runner.BenchError, match="not positive"):
        runner.peak_step(time, dip, 50e-9)


def test_read_data(tmp_path):
    path = tmp_path / "supply_0.data"
    path.write_text("2.9e-05 0.55\n")
    assert runner.read_data(path, 2) == [2.9e-05, 0.55]
    with pytest.raises(runner.BenchError, match="holds 2 values, not 3"):
        runner.read_data(path, 3)
    path.write_text("2.9e-05 nan\n")
    with pytest.raises(runner.BenchError, match="not finite"):
        runner.read_data(path, 2)
    with pytest.raises(runner.BenchError, match="cannot read"):
        runner.read_data(tmp_path / "missing.data", 2)


# netlists

@pytest.mark.parametrize("line", [
    "Error on line 12 : r1 a b",
    "  fatal error in the matrix",
    "stdin: error: vector vout is not defined",
    "Warning: no such device: m.xdut.mn9",
    "Error: no such parameter: vdsat",
    "vout is not available or has zero length",
    "Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
])
def test_log_lines_that_void_a_run(line):
    assert runner.log_error(f"Circuit: bench\n{line}\nbinary raw file\n") == line.strip()


@pytest.mark.parametrize("line", [
    "Note: No compatibility mode selected!",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Reference value :  1.00000e-06",
    "errors = 0 in the previous run",
])
def test_log_lines_that_keep_a_run(line):
    assert runner.log_error(line) is None


def test_netlists(netlists):
    for name in runner.BENCHES:
        text = (netlists / f"{name}.spice").read_text()
        dut = [line for line in text.splitlines() if line.startswith("xdut ")]
        ports = PORTS + (" in_gate" if name == "loop" else "")
        assert dut == [f"xdut {ports} csa"], name
        assert text.count(runner.MODELS_LINE) == 1, name
        assert ".include CACE{DUT_path}" in text, name


def test_netlist_missing_symbol_fails(tmp_path):
    with pytest.raises(runner.BenchError, match="symbol"):
        runner.netlist("pulse", tmp_path / "csa.sym", ROOT / "cace/templates", tmp_path)


# runs on the stand-in

@pytest.mark.slow
@pytest.mark.parametrize("name", runner.BENCHES)
def test_batch_run_prints_every_figure(name, standin, netlists, models, tmp_path, capsys):
    settings = [f"--set={key}={value}" for key, value in BENCH_CONDITIONS[name].items()]
    code = runner.main(["run", name, "--corner", "tt", "--dut", str(standin), "--codes", "8", "0",
                        "--folder", str(tmp_path), "--models", str(models), "--netlists", str(netlists), *settings])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = figure_lines(captured.out)
    assert set(figures) == set(runner.FIGURES[name]) | {"bias_code", "rtap_code"}
    assert (figures["bias_code"], figures["rtap_code"]) == ("8", "0")
    assert all(math.isfinite(float(value)) for value in figures.values())


@pytest.mark.slow
def test_bench_command_prints_only_figures(project, signoff_run):
    done = bench_command("pulse", project, signoff_run)
    assert done.returncode == 0, done.stderr
    figures = figure_lines(done.stdout)
    assert list(figures) == ["step_mv", "rise_ns", "tail_ns", "bias_code", "rtap_code"]
    assert (figures["bias_code"], figures["rtap_code"]) == ("8", "0")
    assert not list(Path(signoff_run["HOME"]).iterdir())


def test_bench_missing_trim_key_fails(project, signoff_run):
    done = bench_command("supply", project, signoff_run | {"SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "low"})
    assert done.returncode != 0
    assert "no entry" in done.stderr
    assert done.stdout == ""


def test_bench_missing_dut_file_fails(project, signoff_run):
    done = bench_command("supply", project, signoff_run | {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"})
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.slow
def test_bench_ngspice_error_fails(project, signoff_run, tmp_path):
    text = Path(signoff_run["SIGNOFF_NETLIST"]).read_text()
    assert "sky130_fd_pr__res_high_po_0p35" in text
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace("sky130_fd_pr__res_high_po_0p35", "nokit_res_high_po_0p35", 1))
    done = bench_command("supply", project, signoff_run | {"SIGNOFF_NETLIST": str(broken)})
    assert done.returncode != 0
    assert "ngspice" in done.stderr
    assert f"bench supply in {signoff_run['SIGNOFF_DIR']}: " in done.stderr
    assert done.stdout == ""


def test_bench_missing_netlist_variable_fails(project, signoff_run):
    environment = dict(signoff_run)
    del environment["SIGNOFF_NETLIST"]
    done = bench_command("pulse", project, environment)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr
    assert done.stdout == ""


def test_bench_missing_condition_fails(project, signoff_run):
    environment = dict(signoff_run)
    del environment["SIGNOFF_QIN"]
    done = bench_command("pulse", project, environment)
    assert done.returncode != 0
    assert "qin" in done.stderr


@pytest.mark.slow
def test_bench_takes_switches_as_signoff_writes_them(project, signoff_run):
    done = bench_command("supply", project, signoff_run | {"SIGNOFF_HIGH_GAIN": "1.0", "SIGNOFF_FAST": "0.0"})
    assert done.returncode == 0, done.stderr
    deck = Path(signoff_run["SIGNOFF_DIR"], "bench_supply.spice").read_text()
    assert "{vdd*1}" in deck and "{vdd*0}" in deck
    assert "{vdd*1.0}" not in deck and "{vdd*0.0}" not in deck


def test_bench_unknown_name_fails(project, signoff_run):
    done = bench_command("nokit", project, signoff_run)
    assert done.returncode == 2


def write_op(path, v_in, v_out, idd):
    path.write_text("v(in) v(out) idd_op\n" f"{v_in} {v_out} {idd}\n")
    return path


def test_operating_point_inside_the_rails_passes(tmp_path):
    data = runner.check_operating_point(write_op(tmp_path / "op.txt", 0.83, 0.25, 125e-6), 1.8)
    assert math.isclose(float(data["idd_op"][0]), 125e-6)


@pytest.mark.parametrize("v_in, v_out, idd, message", [
    (0.83, 1.95, 125e-6, "v\\(out\\) = 1.95"),
    (-0.15, 0.25, 125e-6, "v\\(in\\) = -0.15"),
    (0.83, 11.3, 125e-6, "outside the rails"),
    (0.83, 0.25, -1e-6, "draws"),
    (0.83, 0.25, 0.02, "draws"),
])
def test_operating_point_outside_the_rails_fails(tmp_path, v_in, v_out, idd, message):
    with pytest.raises(runner.BenchError, match=message):
        runner.check_operating_point(write_op(tmp_path / "op.txt", v_in, v_out, idd), 1.8)


def test_operating_point_just_inside_and_past_the_rail(tmp_path):
    runner.check_operating_point(write_op(tmp_path / "op.txt", 0.8, 1.899, 1e-4), 1.8)
    with pytest.raises(runner.BenchError):
        runner.check_operating_point(write_op(tmp_path / "op.txt", 0.8, 1.901, 1e-4), 1.8)


def test_operating_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        runner.check_operating_point(tmp_path / "nokit.txt", 1.8)
    garbled = tmp_path / "op.txt"
    garbled.write_text("v(in) v(out)\n0.8 0.25\n")
    with pytest.raises(ValueError):
        runner.check_operating_point(garbled, 1.8)


def powerup_folder(folder, end):
    write_op(folder / "powerup_0_op.txt", 0.87, 0.17, 103.6e-6)
    (folder / "powerup_0.data").write_text(" ".join(str(value) for value in end) + "\n")
    return folder


def test_power_up_inside_the_rails_gives_its_figure(tmp_path):
    conditions = {"vdd": "1.62", "ramp": "1u"}
    figures = runner.evaluate("powerup", powerup_folder(tmp_path, (103.6e-6, 21e-6, 103.4e-6, 0.87, 0.17)), conditions)
    assert figures["bias_error_pct"] == pytest.approx(100 * 0.2 / 103.6)


# the first end state is that of a run of the crossings whose transient stepped into a false state
@pytest.mark.parametrize("end, message", [
    ((103.6e-6, 21e-6, -3.006e-3, -0.116, 0.0023), "end of the power-up has v\\(in\\) = -0.116"),
    ((103.6e-6, 21e-6, -3.006e-3, 0.87, 0.17), "end of the power-up draws"),
    ((103.6e-6, 21e-6, 103.4e-6, 0.87, 1.73), "v\\(out\\) = 1.73"),
    ((103.6e-6, 21e-6, 103.4e-6, 0.87), "holds 4 values, not 5"),
])
def test_power_up_outside_the_rails_or_garbled_fails(tmp_path, end, message):
    with pytest.raises(runner.BenchError, match=message):
        runner.evaluate("powerup", powerup_folder(tmp_path, end), {"vdd": "1.62", "ramp": "1u"})


def test_run_folder_keeps_one_run_of_each_case(tmp_path):
    first = runner.run_folder("loop", "tt", {"cd": "30f", "fast": "1"}, tmp_path)
    (first / "loop_0_voltage.txt").write_text("old run\n")
    assert first == tmp_path / "tt/loop_cd30f_fast1"
    assert runner.run_folder("loop", "tt", {"fast": "1", "cd": "30f"}, tmp_path) == first
    assert not list(first.iterdir())
    runner.run_folder("loop", "tt", {"cd": "50f", "fast": "1"}, tmp_path)
    runner.run_folder("loop", "ss", {"cd": "30f", "fast": "1"}, tmp_path)
    assert sorted(str(path.relative_to(tmp_path)) for path in tmp_path.glob("*/*")) == [
        "ss/loop_cd30f_fast1", "tt/loop_cd30f_fast1", "tt/loop_cd50f_fast1"]


def test_a_failed_run_names_its_folder(tmp_path, netlists, models, standin):
    with pytest.raises(runner.BenchError, match=f"bench supply in {tmp_path}: .*nokit"):
        runner.run_bench("supply", tmp_path, standin, models / "nokit.spice", BENCH_CONDITIONS["supply"] | {
            "vdd": "1.8", "temperature": "27"}, (8, 0), netlists)


@pytest.mark.parametrize("high_gain, fast, window", [("1", "1", 1e-6), ("1", "0", 2e-6), ("0", "1", 2e-6),
                                                      ("0", "0", 4e-6)])
def test_pulse_window_doubles_with_each_slower_mode(high_gain, fast, window):
    assert math.isclose(runner.pulse_window({"high_gain": high_gain, "fast": fast}), window)
