import re
import tomllib
from pathlib import Path

import pytest

from inigm import crossings, runner, specification, trim
from inigm.crossings import CrossingError, Point

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/csa.limits.toml"
TRIM = ROOT / "trim/csa.csv"


@pytest.fixture(scope="module")
def rows():
    return specification.read_rows(LIMITS)


def row_named(rows, name):
    return next(row for row in rows if row.name == name)


# points of the specified ranges

def test_the_36_points_in_slow_to_fast_order():
    chosen = crossings.points(LIMITS)
    assert len(chosen) == 36
    assert chosen[0] == Point("ss", "high", 1.62, 0) and chosen[-1] == Point("ff", "low", 1.98, 100)
    assert [point.name for point in chosen[:4]] == [
        "ss_high_1v62_0c", "ss_high_1v62_100c", "ss_high_1v98_0c", "ss_high_1v98_100c"]
    assert len({point.name for point in chosen}) == 36
    assert {point.key for point in chosen} == {(process, level) for process in ("ss", "tt", "ff")
                                               for level in ("high", "typ", "low")}


def test_points_of_a_limits_file_with_one_corner(cases):
    assert crossings.points(cases / "spec_small.toml") == [Point("tt", "typ", 1.8, 27)]


def test_point_names_of_whole_volts():
    assert Point("tt", "typ", 2.0, -40).name == "tt_typ_2v_-40c"
    assert Point("tt", "typ", 1.8, 27).name == "tt_typ_1v8_27c"


def test_points_of_a_missing_limits_file_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        crossings.points(tmp_path / "nokit.limits.toml")


@pytest.mark.parametrize("point, corner", [
    (Point("ss", "high", 1.62, 0), "ss"), (Point("ss", "high", 1.98, 100), "ss"), (Point("ff", "low", 1.62, 100), "ff"),
    (Point("tt", "typ", 1.98, 0), "tt"), (Point("ss", "low", 1.62, 100), None), (Point("ff", "high", 1.98, 0), None),
    (Point("tt", "high", 1.62, 0), None)])
def test_a_point_is_reached_by_the_corner_of_its_process_and_passives(point, corner):
    assert crossings.reached_by(point, LIMITS) == corner


def test_cases_of_a_point_leave_out_samples_layout_and_corner_rows(rows, cases):
    benches = [bench for bench, _ in crossings.cases(rows)]
    assert {bench: benches.count(bench) for bench in set(benches)} == {
        "pulse": 4, "noise": 2, "supply": 4, "loop": 8, "powerup": 2}
    small = specification.read_rows(cases / "spec_small.toml")
    assert "powerup" not in [bench for bench, _ in crossings.cases(small)]


def test_choice_of_points():
    chosen = crossings.choose(crossings.points(LIMITS), ["ff"], ["typ", "low"])
    assert {point.key for point in chosen} == {("ff", "typ"), ("ff", "low")} and len(chosen) == 8
    with pytest.raises(CrossingError, match="no point"):
        crossings.choose(crossings.points(LIMITS), ["nokit"])
    with pytest.raises(CrossingError, match="no point of process nokit"):
        crossings.choose(crossings.points(LIMITS), ["ss", "nokit"])
    with pytest.raises(CrossingError, match="no point of passive level hgih"):
        crossings.choose(crossings.points(LIMITS), ["ss"], ["high", "hgih"])


# worst of a row

@pytest.mark.parametrize("name, values, worst", [
    ("rise_time_modes", (4.1, 5.2, 3.0, 4.9), 5.2), ("rise_time_modes", (5.2, 4.1, 4.9, 3.0), 5.2),
    ("phase_margin", (61.0, 56.0), 56.0), ("phase_margin", (56.0, 61.0), 56.0),
    ("output_step", (21.0,), 21.0), ("output_step", (39.5,), 39.5)])
def test_worst_is_the_combination_nearest_a_limit(rows, name, values, worst):
    row = row_named(rows, name)
    verdicts = [specification.Verdict(row, conditions, value=value)
                for conditions, value in zip(row.combinations(), values)]
    assert specification.worst(verdicts).value == worst
    assert specification.worst(list(reversed(verdicts))).value == worst


def test_worst_of_a_two_sided_row_in_both_orders(rows):
    row = row_named(rows, "output_step")
    low, high = (specification.Verdict(row, {}, value=value) for value in (21.0, 38.5))
    assert specification.worst([low, high]) is low and specification.worst([high, low]) is low
    past = specification.Verdict(row, {}, value=40.01)
    assert specification.worst([low, past]) is past and specification.worst([past, low]) is past


def test_a_failed_run_is_the_worst(rows):
    row = row_named(rows, "phase_margin")
    good = specification.Verdict(row, {}, value=40.0)
    failed = specification.Verdict(row, {}, error="ngspice: timestep too small")
    assert specification.worst([good, failed]) is failed and specification.worst([failed, good]) is failed
    assert failed.result.startswith("error: ") and not failed.met
    with pytest.raises(specification.SpecificationError):
        specification.worst([])


@pytest.mark.parametrize("name, value, met", [
    ("tail", 500.0, True), ("tail", 500.01, False), ("phase_margin", 55.0, True), ("phase_margin", 54.99, False),
    ("output_step", 19.99, False), ("output_step", 40.01, False), ("output_step", 20.0, True)])
def test_margin_just_inside_and_just_past(rows, name, value, met):
    row = row_named(rows, name)
    assert (row.margin(value) >= 0) == met == row.meets(value)


def test_margin_of_a_garbled_figure_fails(rows):
    with pytest.raises(specification.SpecificationError):
        row_named(rows, "tail").margin(float("nan"))


def test_judge_marks_runs_missing_and_figures_missing(rows):
    row = row_named(rows, "phase_margin")
    first, second = row.combinations()
    results = {specification.run_key("loop", first): {"crossover_mhz": 60.0}}
    verdicts = specification.judge(row, results)
    assert "printed no pm_deg" in verdicts[0].error and "not run" in verdicts[1].error
    results[specification.run_key("loop", second)] = runner.BenchError("ngspice: timestep too small")
    assert "timestep" in specification.judge(row, results)[1].error


# runs with a stand-in for the bench runner

STANDIN = "* stand-in\n.subckt csa in out vdd vss high_gain fast bias0 bias1 bias2 bias3 rtap0 rtap1\n.ends csa\n"


def fake_bench(figures, failing=()):
    def run(name, folder, dut, models, conditions, codes, environment=None):
        assert Path(folder).is_dir() and Path(models).is_file() and Path(environment["SPICE_USERINIT_DIR"]).is_dir()
        if (name, conditions["temperature"]) in failing:
            raise runner.BenchError(f"bench {name} in {folder}: ngspice: timestep too small")
        return dict(figures[name](conditions)) | {"bias_code": codes[0], "rtap_code": codes[1]}
    return run


FIGURES = {
    "pulse": lambda c: {"step_mv": 30.0, "rise_ns": 4.0 + (c["fast"] == "0") * 0.5, "tail_ns": 300.0 + float(c["temperature"])},
    "noise": lambda c: {"enc_e": 70.0, "snr": 11.0, "vnoise_uv": 100.0},
    "supply": lambda c: {"idd_ua": 100.0 + float(c["vdd"]) * 20, "psrr_db": 8.0},
    "loop": lambda c: {"pm_deg": 60.0 - (c["high_gain"] == "0"), "crossover_mhz": 60.0, "loop_gain_db": 90.0},
    "powerup": lambda c: {"bias_error_pct": 0.1},
}


@pytest.fixture
def ran(rows, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "run_bench", fake_bench(FIGURES, failing={("loop", "100")}))
    dut = tmp_path / "csa.spice"
    dut.write_text(STANDIN)
    chosen = crossings.choose(crossings.points(LIMITS), ["ss"], ["high", "low"])
    codes = {point.key: (9, 0) for point in chosen}
    results = crossings.run_points(chosen, rows, codes, dut, 3, tmp_path / "runs")
    return chosen, codes, results, capsys.readouterr().out


def test_every_case_runs_once_and_shows_progress(ran):
    chosen, _, results, out = ran
    progress = [line for line in out.splitlines() if line.startswith("[")]
    assert len(progress) == len(chosen) * 20 and f"[{len(chosen) * 20}/{len(chosen) * 20} " in out
    assert sum("error: " in line for line in progress) == 4 * 8
    assert all(len(results[point]) == 20 for point in chosen)


def test_rows_at_each_point_with_their_worst(ran, rows):
    chosen, codes, results, _ = ran
    lines = crossings.figure_rows(crossings.judged(rows, chosen, results), codes, LIMITS)
    line = {(line["point"], line["row"]): line for line in lines}
    assert line["ss_high_1v98_0c", "supply_current"]["figure"] == "139.6"
    assert line["ss_high_1v62_0c", "rise_time_modes"]["figure"] == "4.5"
    assert line["ss_high_1v62_0c", "rise_time_modes"]["at"] == "high_gain=0 fast=0"
    assert line["ss_high_1v62_100c", "tail"]["result"] == "met"
    assert line["ss_high_1v62_100c", "phase_margin"]["result"].startswith("error: ")
    assert line["ss_high_1v62_0c", "phase_margin_modes"]["figure"] == "59"
    assert line["ss_low_1v62_0c", "tail"]["reached_by"] == "" and line["ss_high_1v62_0c", "tail"]["reached_by"] == "ss"


def test_the_report_and_its_csv(ran, rows, tmp_path):
    chosen, codes, results, _ = ran
    lines = crossings.figure_rows(crossings.judged(rows, chosen, results), codes, LIMITS)
    crossings.write_figures(lines, tmp_path / "x.csv", "2026-12-22 00:00 UTC")
    assert crossings.read_figures(tmp_path / "x.csv") == [
        {key: str(value) for key, value in line.items()} for line in lines]
    crossings.write_table(lines, rows, tmp_path / "x.rst", "2026-12-22 00:00 UTC", 1.0, 160, 3, "csa.spice")
    text = (tmp_path / "x.rst").read_text()
    assert text.startswith(".. generated by make crossings")
    crossings.write_table(lines, rows, tmp_path / "y.rst", "now", 1.0, 160, 3, "csa.spice",
                          "python3 -m inigm.crossings --dut csa.spice")
    assert (tmp_path / "y.rst").read_text().startswith(".. generated by python3 -m inigm.crossings --dut csa.spice;")
    assert "csa:spec:phase_margin_ss_high_1v98_100c" in text and "crossing:ss_low_1v62_100c:phase_margin" in text
    assert re.search(r"^ss_high_1v62_100c .* csa:spec:phase_margin$", text, re.M)
    assert "csa:spec:phase_margin_ss_high_1v62_100c" not in text
    assert "**error**" in text


def test_rows_kept_for_the_misses_that_a_ci_corner_reaches(ran, rows):
    chosen, codes, results, _ = ran
    lines = crossings.figure_rows(crossings.judged(rows, chosen, results), codes, LIMITS)
    entries = crossings.kept(lines, LIMITS)
    assert [entry["name"] for entry in entries] == ["phase_margin_ss_high_1v98_100c", "phase_margin_modes_ss_high_1v98_100c"]
    first = entries[0]
    assert first["corners"] == ["ss"] and first["min"] == 55 and "max" not in first
    assert first["at"] == {"cd": ["30f", "50f"], "cload": "30f", "high_gain": 1, "fast": 1, "temp": 100.0, "vdd": 1.98}
    assert tomllib.loads(crossings.toml_rows(entries))["spec"] == entries


def test_a_stretch_row_is_never_kept_as_a_binding_row(rows, tmp_path, monkeypatch):
    figures = dict(FIGURES) | {"supply": lambda c: {"idd_ua": 100.0, "psrr_db": 8.0}}
    monkeypatch.setattr(runner, "run_bench", fake_bench(figures, failing={("noise", "0")}))
    dut = tmp_path / "csa.spice"
    dut.write_text(STANDIN)
    chosen = crossings.choose(crossings.points(LIMITS), ["ss"], ["high"])
    codes = {point.key: (9, 0) for point in chosen}
    results = crossings.run_points(chosen, rows, codes, dut, 2, tmp_path / "runs")
    lines = crossings.figure_rows(crossings.judged(rows, chosen, results), codes, LIMITS)
    names = {entry["name"] for entry in crossings.kept(lines, LIMITS)}
    assert names == {f"{name}_ss_high_{point}" for name in ("enc",) for point in ("1v62_0c", "1v98_0c")}
    psrr = next(line for line in lines if line["row"] == "psrr")
    assert psrr["result"] == "unmet (stretch)"
    crossings.write_table(lines, rows, tmp_path / "x.rst", "now", 1.0, 80, 2, "csa.spice")
    text = (tmp_path / "x.rst").read_text()
    assert "csa:spec:snr_130" not in text and "csa:spec:psrr" not in text


def test_points_of_corners_in_another_order(tmp_path):
    text = (ROOT / "signoff/csa.limits.toml").read_text()
    blocks = text.split("[[corner]]")
    (tmp_path / "swapped.toml").write_text(blocks[0] + "[[corner]]" + blocks[3].split("\n# spec")[0] + "\n[[corner]]"
                                           + blocks[2] + "[[corner]]" + blocks[1] + "\n")
    assert [corner for corner in crossings.corners.read_corners(tmp_path / "swapped.toml")] == ["ff", "ss", "tt"]
    assert crossings.points(tmp_path / "swapped.toml") == crossings.points(LIMITS)


def test_processes_outside_the_known_order_come_last_by_name():
    assert crossings._order({"fs", "ff", "sf", "ss"}, crossings.PROCESSES) == ["ss", "ff", "fs", "sf"]


def test_a_run_that_crashes_is_an_error_of_that_run(rows, tmp_path, monkeypatch):
    def crash(name, folder, *args, **kwargs):
        raise PermissionError(f"cannot write {folder}")
    monkeypatch.setattr(runner, "run_bench", crash)
    dut = tmp_path / "csa.spice"
    dut.write_text(STANDIN)
    chosen = crossings.points(LIMITS)[:1]
    results = crossings.run_points(chosen, rows, {chosen[0].key: (9, 0)}, dut, 2, tmp_path / "runs")
    assert all("PermissionError" in str(outcome) for outcome in results[chosen[0]].values())


def test_a_partial_run_writes_no_kept_rows_and_fails_on_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "run_bench", fake_bench(FIGURES, failing={("supply", "0")}))
    dut = tmp_path / "csa.spice"
    dut.write_text(STANDIN)
    common = ["--dut", str(dut), "--runs", str(tmp_path / "runs"), "--process", "ss", "--passives", "high"]
    assert crossings.main([*common, "--rows", "tail,supply_current"]) == 1
    assert crossings.main([*common, "--rows", "tail", "--out", str(tmp_path / "x.rst")]) == 0
    assert (tmp_path / "x.rst").is_file() and (tmp_path / "x.csv").is_file()
    assert not (tmp_path / "runs/kept.toml").exists()
    assert "UNMET" not in capsys.readouterr().out


def test_rst_tables_keep_every_cell_in_its_column():
    table = crossings.rst_table(["a", "long head"], [["x", 1], ["longer cell", 22]])
    rule = table[0]
    assert table[2] == rule == table[-1] and len(table) == 6
    starts = [index for index, char in enumerate(rule) if char == "=" and (index == 0 or rule[index - 1] == " ")]
    for line in table[1:-1]:
        if line != rule:
            assert line[starts[1] - 1] == " " and line[starts[1]] != " "


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n", 1)[1], "names its generator"),
    (lambda text: text.replace("combinations_missed", "missed"), "columns"),
    (lambda text: text.replace(",met,", ",passed,", 1), "result"),
    (lambda text: text.rstrip("\n").rsplit(",", 1)[0] + "\n", "fields"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no lines"),
    (lambda text: text.replace(",1.62,", ",one,", 1), "one"),
    (lambda text: text.replace(",9,0,", ",nine,0,", 1), "nine"),
    (lambda text: text + text.splitlines()[2] + "\n", "twice")])
def test_a_garbled_csv_fails(ran, rows, tmp_path, edit, message):
    chosen, codes, results, _ = ran
    path = tmp_path / "x.csv"
    crossings.write_figures(crossings.figure_rows(crossings.judged(rows, chosen, results), codes, LIMITS), path, "now")
    path.write_text(edit(path.read_text()))
    with pytest.raises(CrossingError, match=message):
        crossings.read_figures(path)


def test_a_missing_csv_fails(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.read_figures(tmp_path / "crossings.csv")


def test_a_missing_dut_fails(rows, tmp_path):
    chosen = crossings.points(LIMITS)[:1]
    with pytest.raises(CrossingError, match="does not exist"):
        crossings.run_points(chosen, rows, {chosen[0].key: (9, 0)}, tmp_path / "csa.spice", 1, tmp_path)


@pytest.mark.parametrize("arguments, message", [
    (["--rows", "nokit"], "no row nokit"), (["--codes", "16", "0"], "bias_code 16"),
    (["--process", "nokit"], "no point"), (["--trim", "nokit.csv"], "cannot read")])
def test_bad_choices_fail_before_any_run(arguments, message, capsys):
    assert crossings.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_a_trim_table_without_a_key_fails_before_any_run(tmp_path, capsys):
    table = tmp_path / "trim.csv"
    table.write_text("process,res,bias_code,rtap_code\nss,high,9,0\n")
    assert crossings.main(["--trim", str(table), "--process", "ss"]) == 1
    assert "no entry for process ss, res typ" in capsys.readouterr().err


# the committed trim table, crossings and the rows kept from them

def test_trim_table_has_every_key_slow_to_fast():
    keys = list(trim.read_table(TRIM))
    assert keys == [(process, level) for process in ("ss", "tt", "ff") for level in ("high", "typ", "low")]


def pending_list():
    listed = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            listed[key] = reason.strip()
    return listed


def test_each_binding_miss_of_the_committed_crossings_is_a_row_or_listed():
    lines = crossings.read_figures(ROOT / "doc/crossings.csv")
    rows = {row.name: row for row in specification.read_rows(LIMITS)}
    listed = pending_list()
    own = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff/csa.toml").read_text()).get("spec", [])}

    # rows of signoff/csa.toml where a CI corner reaches the point, keys of the pending list where none does
    for entry in crossings.kept(lines, LIMITS):
        assert own.get(entry["name"]) == entry, entry["name"]
    misses = [line for line in lines if crossings.binding_miss(line, rows)]
    keys = {crossings.pending_key(line, LIMITS) for line in misses}
    assert keys <= set(listed), sorted(keys - set(listed))
    for line in misses:
        if not line["reached_by"]:
            assert f"{line['figure']} {line['unit']}" in listed[crossings.pending_key(line, LIMITS)]
    assert {key for key in listed if key.startswith("crossing:")} == {key for key in keys if key.startswith("crossing:")}
    assert "project:crossings" not in listed
