import argparse
from pathlib import Path

import pytest

from inigm import cli, corners, crossings, margins, project, runner, schematic, specification
from inigm.crossings import Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIMITS = ROOT / "signoff/csa.limits.toml"
TABLE = ROOT / "design/csa/sizes.yaml"
PORTS = "in out vdd vss high_gain fast bias0 bias1 bias2 bias3 rtap0 rtap1"
STANDIN = f"* stand-in\n.subckt csa {PORTS}\n.ends csa\n"


@pytest.fixture
def standin(tmp_path):
    path = tmp_path / "csa.spice"
    path.write_text(STANDIN)
    return path


@pytest.fixture
def earlier(tmp_path, standin):
    """A run folder of an earlier run of the stand-in at tt, with a file in it."""
    folder = runner.run_folder("supply", "tt", {"fast": "1"}, tmp_path / "runs", standin)
    (folder / "kept.txt").write_text("earlier run\n")
    return folder / "kept.txt"


# the DUT netlist

@pytest.mark.parametrize("text", [
    STANDIN,
    f".SUBCKT CSA {PORTS.upper()}\n.ENDS\n",
    ".subckt csa in out vdd vss high_gain fast\n+ bias0 bias1 bias2 bias3\n+ rtap0 rtap1\n.ends csa\n",
    f".subckt inner a b\n.ends inner\n.subckt csa {PORTS} params: w=1\n.ends csa\n",
])
def test_a_netlist_of_the_cell_with_its_ports_passes(tmp_path, text):
    path = tmp_path / "dut.spice"
    path.write_text(text)
    assert runner.check_dut(path, "csa", PORTS.split()) == path


@pytest.mark.parametrize("text, message", [
    ("# inigm\n\ninigm sizes and trims the charge front end\n", "holds no .subckt csa"),
    (".subckt csb in out\n.ends\n", "holds no .subckt csa"),
    (".subckt csa out in vdd vss high_gain fast bias0 bias1 bias2 bias3 rtap0 rtap1\n", "has the ports out in"),
    (".subckt csa in out vdd vss high_gain fast bias0 bias1 bias2 bias3 rtap0\n", "not in out"),
    ("", "holds no .subckt csa"),
])
def test_a_netlist_without_the_cell_fails_naming_the_file(tmp_path, text, message):
    path = tmp_path / "dut.spice"
    path.write_text(text)
    with pytest.raises(runner.BenchError, match=message) as caught:
        runner.check_dut(path, "csa", PORTS.split())
    assert str(path) in str(caught.value)


def test_the_readme_as_dut_fails_before_any_run(earlier, tmp_path, capsys):
    assert cli.main(["run", "--dut", str(ROOT / "README.md"), "-j", "1"]) == 1
    error = capsys.readouterr().err
    assert "README.md holds no .subckt csa" in error
    assert runner.main(["run", "pulse", "--dut", str(ROOT / "README.md"), "--codes", "8", "0",
                        "--folder", str(tmp_path / "one")]) == 1
    assert "README.md holds no .subckt csa" in capsys.readouterr().err
    assert not (tmp_path / "one").exists()


# nothing removed before the inputs are checked

def test_a_missing_dut_leaves_the_earlier_runs(earlier, tmp_path):
    with pytest.raises(runner.BenchError, match="does not exist"):
        cli.run_all("tt", tmp_path / "nokit.spice", ROOT / "trim/csa.csv", 1, LIMITS, tmp_path / "runs")
    with pytest.raises(runner.BenchError, match="does not exist"):
        runner.run_corner("supply", "tt", tmp_path / "nokit.spice", {"fast": "1"}, (8, 0), runs=tmp_path / "runs")
    assert earlier.is_file()


def test_a_missing_ngspice_leaves_the_earlier_runs(earlier, standin, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(runner.BenchError, match="ngspice is not installed"):
        cli.run_all("tt", standin, ROOT / "trim/csa.csv", 1, LIMITS, tmp_path / "runs")
    with pytest.raises(runner.BenchError, match="ngspice is not installed"):
        runner.run_corner("supply", "tt", standin, {"fast": "1"}, (8, 0), runs=tmp_path / "runs")
    rows = specification.read_rows(LIMITS)
    point = crossings.points(LIMITS)[0]
    with pytest.raises(crossings.CrossingError, match="ngspice is not installed"):
        crossings.run_points([point], rows, {point.key: (9, 0)}, standin, 1, tmp_path / "runs")
    assert earlier.is_file()


def test_a_missing_ngspice_leaves_the_earlier_margins(tmp_path, monkeypatch):
    point = Point("tt", "typ", 1.8, 27.0)
    dut = tmp_path / "csa.spice"
    dut.write_text(STANDIN)
    folder = margins.run_folder(point, 8, margins.MODES, tmp_path / "runs" / project.netlist_key(dut))
    (folder / "kept.txt").write_text("earlier run\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(margins.MarginError, match="ngspice is not installed"):
        margins.run_all([point], {point: [8]}, {point: 0}, margins.MODES, dut, TABLE, tmp_path / "runs")
    assert (folder / "kept.txt").is_file()


@pytest.mark.parametrize("text, message", [
    ("process,res,bias_code,rtap_code\ntt,typ,16,0\n", "bias_code 16 is outside"),
    ("process,res,bias_code,rtap_code\nss,high,9,2\n", "no entry for process tt"),
    ("process;res;bias_code;rtap_code\n", "header"),
])
def test_a_bad_trim_table_leaves_the_earlier_runs(earlier, standin, tmp_path, text, message):
    table = tmp_path / "trim.csv"
    table.write_text(text)
    with pytest.raises(ValueError, match=message):
        cli.run_all("tt", standin, table, 1, LIMITS, tmp_path / "runs")
    assert earlier.is_file()


def test_a_bad_device_table_fails_the_input_check(standin, tmp_path):
    table = tmp_path / "sizes.yaml"
    table.write_text("cell: csa\nports: [in, out]\ndevices: nokit\n")
    with pytest.raises(ValueError, match="holds no device list"):
        runner.check_inputs(["pulse"], standin, table=table)


def test_a_missing_bench_netlist_fails_the_input_check(standin, tmp_path):
    with pytest.raises(runner.BenchError, match="bench netlist .*pulse.spice does not exist"):
        runner.check_inputs(["pulse"], standin, netlists=tmp_path)


# model files of another kit

def test_model_files_name_their_kit_and_pass_under_it(tmp_path):
    path = corners.write_models({"tt": corners.read_corners(LIMITS)["tt"]}, tmp_path)[0]
    assert path.read_text().splitlines()[0].endswith(f"from {corners.kit_library().resolve()}")
    assert corners.check_models(path) == path


def test_model_files_of_another_pdk_root_are_refused(tmp_path, monkeypatch):
    path = corners.write_models({"tt": corners.read_corners(LIMITS)["tt"]}, tmp_path)[0]
    kit = tmp_path / "nokit"
    (kit / "sky130A/libs.tech/combined").mkdir(parents=True)
    (kit / "sky130A/libs.tech/combined/sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(corners.CornerError, match="PDK_ROOT now gives .*nokit"):
        corners.check_models(path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.check_models(path)


def test_a_model_file_that_names_no_kit_is_refused(tmp_path, standin):
    path = tmp_path / "tt.spice"
    path.write_text("* tt: process tt, res typ, cap typ\n.lib x tt\n")
    with pytest.raises(corners.CornerError, match="does not name the kit library"):
        corners.check_models(path)
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.check_models(tmp_path / "ss.spice")
    with pytest.raises(corners.CornerError, match="does not name the kit library"):
        runner.check_inputs(["pulse"], standin, [path])


# counts and points

@pytest.mark.parametrize("text", ["0", "-3", "two", "1.5"])
def test_a_count_below_one_or_not_whole_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        project.count(text)


def test_a_count_of_one_passes():
    assert project.count("1") == 1


@pytest.mark.parametrize("arguments", [["run", "-j", "0"], ["run", "-j", "-3"], ["crossings", "-j", "0"],
                                       ["margins", "tt_typ_1v8_27c", "-j", "0"]])
def test_the_commands_refuse_no_runs_at_a_time(arguments, capsys):
    try:
        code = cli.main(arguments)
    except SystemExit as stop:
        code = stop.code
    assert code not in (0, None)
    assert "below 1" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["ff_low_3v3_150c", "ff_low_1v99_100c", "ff_low_1v61_0c", "tt_typ_1v8_101c",
                                  "tt_typ_1v8_-1c"])
def test_a_point_outside_the_specified_ranges_fails(name, tmp_path, capsys):
    assert margins.main([name, "--runs", str(tmp_path)]) == 1
    assert "outside the specified ranges, 1.62 to 1.98 V and 0 to 100 C" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name", ["ff_low_1v62_0c", "ss_high_1v98_100c", "tt_typ_1v8_27c"])
def test_a_point_inside_or_on_the_ranges_passes_the_check(name):
    assert crossings.check_within(margins.parse_point(name)).name == name


def test_an_outside_point_runs_when_asked_for(tmp_path, capsys):
    missing = tmp_path / "nokit.spice"
    assert margins.main(["ff_low_3v3_150c", "--outside-ranges", "--dut", str(missing), "--runs", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "specified ranges" not in error and "does not exist" in error


# run folders of each netlist

def test_run_folders_of_two_netlists_lie_apart(tmp_path):
    schematic_runs = runner.run_folder("pulse", "tt", {"cd": "50f"}, tmp_path, ROOT / "build/csa/csa.spice")
    extracted_runs = runner.run_folder("pulse", "tt", {"cd": "50f"}, tmp_path, ROOT / "build/extracted/csa.spice")
    assert schematic_runs != extracted_runs and schematic_runs.is_dir() and extracted_runs.is_dir()
    assert schematic_runs.relative_to(tmp_path).parts[:2] == ("build_csa_csa", "tt")
    assert extracted_runs.relative_to(tmp_path).parts[:2] == ("build_extracted_csa", "tt")


def test_netlists_of_one_name_outside_the_checkout_lie_apart(tmp_path):
    first, second = tmp_path / "a/csa.spice", tmp_path / "b/csa.spice"
    assert project.netlist_key(first) != project.netlist_key(second)
    assert project.netlist_key(first).startswith("csa_")


# what a designer reads

def test_run_has_a_description_corners_and_default_jobs(capsys):
    with pytest.raises(SystemExit):
        cli.main(["run", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "Run every bench case that the specification's rows need" in text
    assert "one of tt, ss, ff" in text
    assert f"default {project.cores()}" in text


@pytest.mark.parametrize("command", ["schematic", "models", "bench", "crossings", "margins"])
def test_sub_commands_give_their_usage_as_inigm(command, capsys):
    try:
        cli.main([command, "--help"])
    except SystemExit:
        pass
    assert capsys.readouterr().out.startswith(f"usage: inigm {command} ")


def test_run_prints_a_line_for_each_case_and_where_the_runs_are(standin, tmp_path, monkeypatch, capsys):
    def fake(name, corner, dut, conditions, codes, **keywords):
        assert keywords["checked"]
        return {"idd_ua": 120.0, "psrr_db": 9.0} if name == "supply" else {}

    monkeypatch.setattr(runner, "run_corner", fake)
    cli.run_all("tt", standin, ROOT / "trim/csa.csv", 2, LIMITS, tmp_path / "runs")
    out = capsys.readouterr().out
    needed = specification.runs(specification.read_rows(LIMITS), "tt")
    progress = [line for line in out.splitlines() if line.startswith("[")]
    assert len(progress) == len(needed)
    assert f"[{len(needed)}/{len(needed)} " in out
    assert any("supply " in line and "idd_ua 120" in line for line in progress)
    assert f"under {tmp_path / 'runs' / project.netlist_key(standin) / 'tt'}" in out


# the error line of a failed tool

def test_the_ngspice_line_that_names_the_cause():
    text = (CASES / "ngspice_no_model.txt").read_text()
    error = runner.log_error(text)
    assert error.startswith("could not find a valid modelname (Error on line 31460 or its substitute: "
                            "m.x1.msky130_fd_pr__pfet_01v8 d g 0 0 pshort_model l= 1.000000000000000e-01")
    assert runner.log_error("Note: no error here\n") is None


def test_an_ngspice_run_of_a_too_short_device_names_the_cause(tmp_path):
    deck = tmp_path / "short.cir"
    deck.write_text("* pfet below the kit's length\n"
                    f".include {corners.write_models({'tt': corners.read_corners(LIMITS)['tt']}, tmp_path)[0]}\n"
                    "X1 d g 0 0 sky130_fd_pr__pfet_01v8 w=4 l=0.1 nf=1\nV1 d 0 1\nV2 g 0 1\n"
                    ".control\nop\n.endc\n.end\n")
    with pytest.raises(runner.BenchError, match="could not find a valid modelname .*l= 1.0+e-01"):
        runner.run_ngspice(deck, tmp_path, [], runner.spiceinit(tmp_path))


def test_the_xschem_line_that_names_the_error():
    assert schematic.xschem_error((CASES / "xschem_undriven.txt").read_text()) == "Error: undriven node: floatg"
    assert schematic.xschem_error("----------/a/csa.sch\nplain last line\n-----------\n") == "plain last line"
    assert schematic.xschem_error("") == "no output"
