import os
import subprocess
import sys
from pathlib import Path

import pytest

from inigm import cli, project, runner, specification
from inigm.specification import SpecificationError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/csa.limits.toml"


@pytest.fixture
def small(cases):
    return {row.name: row for row in specification.read_rows(cases / "spec_small.toml")}


# rows of the locked specification

def test_locked_rows_and_their_runs():
    rows = {row.name: row for row in specification.read_rows(LIMITS)}
    assert [conditions["cd"] for conditions in rows["phase_margin"].combinations()] == ["30f", "50f"]
    assert [conditions["ramp"] for conditions in rows["start_up"].combinations()] == ["1u", "100u"]
    assert len(rows["phase_margin_modes"].combinations()) == 8
    assert rows["enc"].combinations() == [{"cd": "50f", "qin": "160a", "cload": "30f", "high_gain": "1", "fast": "1"}]
    assert rows["enc_mc"].samples == 30 and rows["psrr"].stretch and not rows["area"].simulated

    # the binding rows and their modes share runs: 4 pulse, 2 noise, 4 supply, 8 loop, 2 powerup
    benches = [bench for bench, _ in specification.runs(list(rows.values()), "tt")]
    assert {bench: benches.count(bench) for bench in set(benches)} == {
        "pulse": 4, "noise": 2, "supply": 4, "loop": 8, "powerup": 2}


def test_conditions_of_a_bench_come_from_its_first_row():
    assert specification.conditions("loop", LIMITS) == {"cd": "30f", "cload": "30f", "high_gain": "1", "fast": "1"}
    with pytest.raises(SpecificationError, match="no row for bench nokit"):
        specification.conditions("nokit", LIMITS)


def test_at_tables_expand_and_rename(small):
    assert small["rise_time"].combinations() == [
        {"cd": "50f", "qin": "160a", "high_gain": "0", "fast": "1"},
        {"cd": "50f", "qin": "160a", "high_gain": "1", "fast": "1"}]
    assert small["rise_time"].varying(small["rise_time"].combinations()[0]) == "high_gain=0"
    assert small["output_step"].varying(small["output_step"].combinations()[0]) == ""
    assert small["snr_130"].combinations() == [{"cd": "50f", "qin": "130a", "temperature": "0", "vdd": "1.62"}]


def test_runs_skip_samples_layout_and_other_corners(cases):
    rows = specification.read_rows(cases / "spec_small.toml")
    assert [(bench, conditions.get("cd")) for bench, conditions in specification.runs(rows, "tt")] == [
        ("pulse", "50f"), ("pulse", "50f"), ("loop", "30f"), ("loop", "50f"), ("noise", "50f")]
    assert ("powerup", {"ramp": "1u"}) in specification.runs(rows, "ss")


# limits

def test_limits_just_inside_and_just_past(small):
    rise, step, margin = small["rise_time"], small["output_step"], small["phase_margin"]
    assert rise.meets(5.0) and not rise.meets(5.001)
    assert step.meets(20.0) and step.meets(40.0)
    assert not step.meets(19.999) and not step.meets(40.001)
    assert margin.meets(55.0) and not margin.meets(54.999)
    with pytest.raises(SpecificationError, match="not a finite number"):
        margin.meets(float("nan"))
    assert (rise.limit(), step.limit(), margin.limit()) == ("5 ns or less", "20 to 40 mV", "55 deg or more")
    assert small["snr_130"].limit() == "10 or more"


@pytest.mark.parametrize("name, message", [
    ("spec_unknown_condition.toml", "at names nokit"),
    ("spec_no_bound.toml", "neither min nor max"),
    ("spec_crossed_bounds.toml", "min 40 is above max 20"),
    ("spec_bad_figure.toml", "not BENCH.NAME"),
    ("spec_text_bound.toml", "is not a number"),
    ("spec_twice.toml", "listed twice"),
    ("spec_empty_list.toml", "no value or list"),
    ("spec_garbled.toml", "cannot read"),
    ("spec_no_rows.toml", "no \\[\\[spec\\]\\] rows"),
    ("nokit.toml", "cannot read"),
])
def test_bad_specifications_fail(cases, name, message):
    with pytest.raises(SpecificationError, match=message):
        specification.read_rows(cases / name)


# the table of inigm run

def _results(rows, corner, values, error_bench=None):
    results = {}
    for bench, conditions in specification.runs(rows, corner):
        key = specification.run_key(bench, conditions)
        if bench == error_bench:
            results[key] = runner.BenchError(f"bench {bench} in /nokit/run: ngspice exited with 1")
        else:
            results[key] = dict(values[bench](conditions))
    return results


def test_report_marks_each_case_against_its_limit(cases):
    rows = specification.read_rows(cases / "spec_small.toml")
    values = {
        "pulse": lambda c: {"rise_ns": 4.9 if c["high_gain"] == "1" else 5.1, "step_mv": 30.0},
        "loop": lambda c: {"pm_deg": 47.2 if c["cd"] == "30f" else 62.0},
        "noise": lambda c: {"snr": 9.9},
    }
    lines, failed = cli.report(rows, _results(rows, "tt", values), "tt")
    assert failed == 0
    text = "\n".join(lines)
    assert lines[1].split()[:2] == ["rise_time", "high_gain=0"] and lines[1].endswith("UNMET")
    assert lines[2].split()[:2] == ["rise_time", "high_gain=1"] and lines[2].endswith(" met")
    assert "5.1 ns" in lines[1] and "5 ns or less" in lines[1]
    margins = [line for line in lines if line.startswith("phase_margin ")]
    assert margins[0].split()[1] == "cd=30f" and margins[0].endswith("UNMET")
    assert margins[1].split()[1] == "cd=50f" and margins[1].endswith(" met")
    assert "unmet (stretch)" in text and "not run: 30 mismatch samples" in text
    assert "csa.area_um2 is a figure of the layout" in text and "not run: a row at ss only" in text
    assert lines[-1] == ("tt: 3 of 5 binding cases met; unmet: rise_time high_gain=0, phase_margin cd=30f; "
                         "stretch rows unmet: snr_130")


def test_report_counts_a_failed_bench_and_names_its_folder(cases):
    rows = specification.read_rows(cases / "spec_small.toml")
    values = {"pulse": lambda c: {"rise_ns": 4.0, "step_mv": 30.0}, "noise": lambda c: {"snr": 12.0}}
    lines, failed = cli.report(rows, _results(rows, "tt", values, error_bench="loop"), "tt")
    assert failed == 2
    errors = [line for line in lines if "error: " in line]
    assert len(errors) == 2 and all("/nokit/run" in line for line in errors)
    assert lines[-1].endswith("; 2 bench runs failed")


def test_report_fails_a_row_whose_figure_the_bench_did_not_print(cases):
    rows = specification.read_rows(cases / "spec_small.toml")
    values = {"pulse": lambda c: {"rise_ns": 4.0}, "loop": lambda c: {"pm_deg": 60.0},
              "noise": lambda c: {"snr": 12.0}}
    lines, failed = cli.report(rows, _results(rows, "tt", values), "tt")
    assert failed == 1
    assert [line.split()[0] for line in lines if "printed no step_mv" in line] == ["output_step"]


# the checkout's root

def test_root_is_found_from_a_subfolder(tmp_path):
    assert project.root(ROOT / "design/csa") == ROOT
    with pytest.raises(project.ProjectError, match="no folder above it"):
        project.root(tmp_path)


def test_commands_work_from_another_folder_of_the_checkout(tmp_path):
    out = tmp_path / "models"
    done = subprocess.run([sys.executable, "-m", "inigm.corners", "--out", str(out)], cwd=ROOT / "design",
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["ff.spice", "ss.spice", "tt.spice"]

    # a relative path is taken from the folder the command starts in
    done = subprocess.run([sys.executable, "-m", "inigm.cli", "run", "--corner", "nokit"], cwd=ROOT / "doc",
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 1 and "no corner nokit in signoff/csa.limits.toml" in done.stderr
    done = subprocess.run([sys.executable, "-m", "inigm.devices", "--check", "sizes.yaml"], cwd=ROOT / "design/csa",
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr


def test_commands_outside_a_checkout_fail(tmp_path):
    done = subprocess.run([sys.executable, "-m", "inigm.cli", "run"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 1 and "lies in no checkout of inigm" in done.stderr
