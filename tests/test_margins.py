import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from inigm import cli, crossings, margins, measure, runner
from inigm.crossings import Point
from inigm.margins import Device, Figures, MarginError, Probe

ROOT = Path(__file__).resolve().parents[1]
DUT = ROOT / "build/csa/csa.spice"
TT = Point("tt", "typ", 1.8, 27)
PROBES = [Probe("MPA", "xdut.xmpa_0", "pfet_01v8_lvt"), Probe("MNM1", "xdut.xmnm1", "nfet_01v8")]
PAIR = [Probe("n", "xn", "nfet_01v8"), Probe("p", "xp", "pfet_01v8")]
LEVELS = margins.levels_of(8, 0, margins.MODES)


def figures(vds, vdsat, vgs=0.8, vth=0.5):
    return Figures(vgs=vgs, vth=vth, vds=vds, vdsat=vdsat, id=1e-6)


def device(name, role="", series=None):
    return Device(name, "fold", "nfet_01v8", role, Probe(name, f"xdut.x{name.lower()}", "nfet_01v8"), series)


@pytest.fixture(scope="module")
def table():
    chosen, ports, cell = margins.table_devices(ROOT / "design/csa/sizes.yaml")
    return {entry.name: entry for entry in chosen}


# the vector print

def test_a_good_print_gives_every_figure(cases):
    read = margins.read_vectors(cases / "margins_good.txt", PROBES)
    assert list(read) == ["MPA", "MNM1"]
    assert read["MNM1"].vds == pytest.approx(0.2078607970951081, abs=1e-15)
    assert read["MNM1"].margin == pytest.approx(0.2078607970951081 - 0.1537947225607050, abs=1e-12)
    assert read["MPA"].id == pytest.approx(2.531275311221178e-07, rel=1e-12)
    assert read["MPA"].region == "saturation"


@pytest.mark.parametrize("name, message", [
    ("margins_missing.txt", r"device MNM1: no vector @m\.xdut\.xmnm1\.msky130_fd_pr__nfet_01v8\[vgs\]"),
    ("margins_nan.txt", "device MNM1: vdsat is nan"),
    ("margins_garbled.txt", "device MNM1: unparsed line")])
def test_a_print_with_a_device_missing_a_nan_or_a_garbled_line_fails(cases, name, message):
    with pytest.raises(MarginError, match=message):
        margins.read_vectors(cases / name, PROBES)


def test_a_vector_printed_twice_or_not_asked_for_fails(cases, tmp_path):
    text = (cases / "margins_good.txt").read_text()
    path = tmp_path / "devices.txt"
    path.write_text(text + text.splitlines()[0] + "\n")
    with pytest.raises(MarginError, match="device MPA: vgs is printed twice"):
        margins.read_vectors(path, PROBES)
    with pytest.raises(MarginError, match=r"margins_good.txt:1: vector @m\.xdut\.xmpa_0\.\S+\[vgs\] was not asked for"):
        margins.read_vectors(cases / "margins_good.txt", PROBES[1:])
    with pytest.raises(MarginError, match="cannot read"):
        margins.read_vectors(tmp_path / "nokit.txt", PROBES)


# region and least margin

@pytest.mark.parametrize("vds, region", [(0.2 - 1e-6, "triode"), (0.2 + 1e-6, "saturation")])
def test_a_margin_just_below_zero_is_triode_just_above_saturated(vds, region):
    assert figures(vds, 0.2).region == region


def test_magnitudes_of_a_device_in_reverse_and_a_device_below_threshold():
    assert figures(-0.5, 0.2).margin == pytest.approx(0.3)
    assert figures(0.5, 0.05, vgs=0.3, vth=0.5).region == "subthreshold"


@pytest.mark.parametrize("first, second", [(0.10, 0.30), (0.30, 0.10)])
def test_the_least_margin_in_either_order(first, second):
    chosen = [device("A"), device("B"), device("C"), device("D")]
    read = {"A": figures(0.2 + first, 0.2), "B": figures(0.2 + second, 0.2), "C": figures(0.9, 0.2),
            "D": figures(0.9, 0.2)}
    least = [entry.name for entry in margins.least(chosen, read, LEVELS)]
    assert least[:2] == (["A", "B"] if first < second else ["B", "A"])
    assert least[2] == "C" and len(least) == 3


def test_triode_and_least_leave_out_the_devices_not_judged():
    chosen = [device("A"), device("S", "switch"), device("U", series=("S", "bias0", 1))]
    read = {"A": figures(0.21, 0.2), "S": figures(0.0, 0.2), "U": figures(0.0, 0.2)}
    assert margins.least(chosen, read, LEVELS) == chosen[:1]
    assert margins.in_triode(chosen, read, LEVELS) == []
    high = margins.levels_of(1, 0, margins.MODES)
    assert margins.in_triode(chosen, read, high) == chosen[2:]


def test_roles_of_the_table(table):
    roles = {name: entry.role for name, entry in table.items()}
    assert roles["MS1_0"] == "" and {roles[f"MS1_{i}"] for i in range(1, 8)} == {"stack"}
    assert roles["MS5"] == roles["MS6"] == roles["MPI_fast"] == roles["MNI_rtap0"] == "inverter"
    assert roles["MNS0"] == roles["MPCC"] == roles["MNSWS"] == roles["MNCFO"] == roles["MNSW1"] == roles["MPSWK"] == "switch"
    assert roles["MCD_pm"] == roles["MNCAP"] == "capacitor"
    assert roles["MP5"] == roles["MP5K"] == roles["MPM"] == roles["MNT"] == "diode"
    assert roles["MN1"] == roles["MNM1"] == roles["MS2"] == roles["MS3"] == ""
    assert table["MNU16"].series is None
    assert table["MNU0"].probe.path == "xdut.xmnu0" and table["MNU1"].probe.path == "xdut.xmnu1_0"


def test_a_unit_behind_an_open_switch_is_idle(table):
    assert margins.idle(table["MNU0"], margins.levels_of(8, 0, margins.MODES))
    assert not margins.idle(table["MNU0"], margins.levels_of(15, 0, margins.MODES))
    assert not margins.idle(table["MNU3"], margins.levels_of(8, 0, margins.MODES))
    # the sink switch takes fast_b, so the sink runs in slow mode only
    assert margins.idle(table["MNSKS"], margins.levels_of(8, 0, {"high_gain": 1, "fast": 1}))
    assert not margins.idle(table["MNSKS"], margins.levels_of(8, 0, {"high_gain": 1, "fast": 0}))


# points and codes

def test_point_names():
    assert margins.parse_point("ff_low_1v62_100c") == Point("ff", "low", 1.62, 100)
    assert margins.parse_point("tt_typ_2v_-40c") == Point("tt", "typ", 2.0, -40)


@pytest.mark.parametrize("name, message", [
    ("tt_typ_27c", "is no point name"), ("fast", "is no point name"), ("tt_typ_1v80_27c", "is written tt_typ_1v8_27c"),
    ("nokit_typ_1v8_27c", "unknown process nokit"), ("tt_hgih_1v8_27c", "unknown passive level hgih")])
def test_an_unknown_point_fails(name, message):
    with pytest.raises(MarginError, match=message):
        margins.parse_point(name)


@pytest.mark.parametrize("code", [-1, 16])
def test_a_code_outside_0_to_15_fails(code, capsys):
    with pytest.raises(MarginError, match=f"bias_code {code} is outside 0..15"):
        margins.check_code(code)
    assert margins.main(["tt_typ_1v8_27c", "--codes", "8", str(code)]) == 1
    assert f"bias_code {code} is outside 0..15" in capsys.readouterr().err


def test_an_unknown_point_or_process_fails_the_command(capsys, tmp_path):
    assert margins.main(["nokit_typ_1v8_27c"]) == 1
    assert "unknown process nokit" in capsys.readouterr().err
    assert margins.main(["tt_typ_1v8"]) == 1
    assert "is no point name" in capsys.readouterr().err
    assert margins.main(["tt_typ_1v8_27c", "--fast", "2"]) == 1
    with pytest.raises(ValueError, match="nokit"):
        margins.run_all([Point("nokit", "typ", 1.8, 27)], {Point("nokit", "typ", 1.8, 27): [8]},
                        {Point("nokit", "typ", 1.8, 27): 0}, margins.MODES, DUT, runs=tmp_path)


def test_the_command_of_the_cli(capsys):
    assert cli.main(["margins", "nokit_typ_1v8_27c"]) == 1
    assert capsys.readouterr().err.startswith("margins: point nokit_typ_1v8_27c: unknown process nokit")


def test_a_missing_dut_fails(tmp_path, capsys):
    assert margins.main(["tt_typ_1v8_27c", "--dut", str(tmp_path / "csa.spice"), "--runs", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


# report

def test_report_marks_triode_and_counts_it():
    chosen = [device("A"), device("B"), device("S", "switch")]
    results = {(TT, 8): {"A": figures(0.19, 0.2), "B": figures(0.5, 0.2), "S": figures(0.0, 0.2)}}
    text = margins.document(chosen, results, [TT], {TT: [8]}, {TT: 0}, margins.MODES, "python3 -m inigm.margins x",
                            DUT)
    lines = text.splitlines()
    assert lines[0] == ".. generated by python3 -m inigm.margins x; do not edit"
    assert any(line.startswith("A ") and "**-10 triode**" in line for line in lines)
    assert any(line.startswith("S ") and "-200 triode" in line and "**" not in line for line in lines)
    assert "At code 8, 1 judged device is in triode: A." in lines
    summary = margins.summary(chosen, results, [TT], {TT: [8]}, {TT: 0}, margins.MODES)
    assert summary == ["tt_typ_1v8_27c code 8: least margin A -10 mV, B 300 mV; in triode A -10 mV"]


def test_the_rst_table_writer_is_the_crossings_one():
    assert margins.rst_table is crossings.rst_table


# runs of ngspice

@pytest.mark.slow
def test_operating_point_of_the_csa(tmp_path, capsys):
    assert margins.main(["tt_typ_1v8_27c", "--codes", "8", "--runs", str(tmp_path), "--out",
                         str(tmp_path / "margins.rst"), "-j", "1"]) == 0
    assert (tmp_path / "margins.rst").read_text().startswith(".. generated by python3 -m inigm.margins")
    assert capsys.readouterr().out.startswith("tt_typ_1v8_27c code 8: least margin ")
    chosen, results = margins.run_all([TT], {TT: [8]}, {TT: 0}, margins.MODES, DUT, runs=tmp_path)
    read = results[TT, 8]
    assert not isinstance(read, Exception), read
    entries = yaml.safe_load((ROOT / "design/csa/sizes.yaml").read_text())["devices"]
    assert [entry.name for entry in chosen] == [entry["name"] for entry in entries if "fet_" in entry["model"]]
    assert set(read) == {entry.name for entry in chosen}
    for entry in chosen:
        if entry.role != "switch":
            assert math.isfinite(read[entry.name].margin), entry.name
    # the pair and the PTAT mirror, saturated in any working bias
    assert read["MN1"].region == read["MPA"].region == "saturation"


@pytest.mark.slow
def test_a_device_missing_from_the_netlist_fails_by_name(tmp_path, capsys):
    kept, dropping = [], False
    for line in DUT.read_text().splitlines():
        dropping = line.startswith("XMNM1 ") or (dropping and line.startswith("+"))
        if not dropping:
            kept.append(line)
    assert len(kept) < len(DUT.read_text().splitlines())
    dut = tmp_path / "csa.spice"
    dut.write_text("\n".join(kept) + "\n")
    assert margins.main(["tt_typ_1v8_27c", "--dut", str(dut), "--runs", str(tmp_path)]) == 1
    assert "device MNM1: no vector" in capsys.readouterr().err


def _pair_run(name, folder, models, cases):
    text = runner.substitute((cases / f"{name}.spice").read_text(), {
        "models": models, "folder": folder,
        "prints": "\n".join(margins.print_commands(PAIR, folder / margins.VECTORS_FILE))})
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    runner.run_ngspice(deck, folder, [], runner.spiceinit(folder))


def _crossing(x, y):
    """The x at which y crosses zero upward, by linear interpolation."""
    index = int(np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0][0])
    return x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])


@pytest.mark.slow
def test_figures_against_node_voltages_and_sweeps(tmp_path, cases):
    """An nfet and a pfet of W 4 L 1, read as the CSA's devices are, against a second run.

    V_DS, V_GS and I_D are held to the node voltages and source currents of the same operating
    point. The margin is held to a sweep of V_DS, where the device's own vdsat meets vds; this
    compares with ngspice's V_dsat, not with the drain current's knee. V_th is held to the linear
    extrapolation of I_D against V_GS at V_DS = 50 mV, which differs from BSIM4's threshold by some mV.
    """
    models = crossings.write_models([TT], tmp_path)[TT.key]
    _pair_run("margins_pair", tmp_path, models, cases)
    read = margins.read_vectors(tmp_path / margins.VECTORS_FILE, PAIR)
    nodes = measure.read_wrdata(tmp_path / "nodes.txt", ["v(dn)", "v(gn)", "v(sn)", "v(dp)", "v(gp)", "v(sp)",
                                                         "i(vdn)", "i(vdp)"], min_rows=1)
    node = {key: float(value[0]) for key, value in nodes.items()}

    # the same operating point, pfet figures in the sense of the type
    assert read["n"].vds == pytest.approx(node["v(dn)"] - node["v(sn)"], abs=1e-3)
    assert read["n"].vgs == pytest.approx(node["v(gn)"] - node["v(sn)"], abs=1e-3)
    assert read["p"].vds == pytest.approx(node["v(sp)"] - node["v(dp)"], abs=1e-3)
    assert read["p"].vgs == pytest.approx(node["v(sp)"] - node["v(gp)"], abs=1e-3)
    assert read["n"].id == pytest.approx(-node["i(vdn)"], rel=1e-3)
    assert read["p"].id == pytest.approx(node["i(vdp)"], rel=1e-3)
    assert read["n"].region == read["p"].region == "saturation"

    # the sweeps
    _pair_run("margins_pair_sweep", tmp_path, models, cases)
    for name, model in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
        probe = Probe(name, f"x{name}", model)
        sweep = measure.read_wrdata(tmp_path / f"sweep_{name}.txt", [probe.vector("vds").lower(),
                                                                      probe.vector("vdsat").lower()])
        vds, vdsat = (np.asarray(sweep[probe.vector(key).lower()]) for key in ("vds", "vdsat"))
        assert read[name].vds - read[name].margin == pytest.approx(_crossing(vds, vds - vdsat), abs=10e-3)

        transfer = measure.read_wrdata(tmp_path / f"transfer_{name}.txt", ["v-sweep", f"i(vd{name})"])
        vgs, current = np.abs(transfer["v-sweep"]), np.abs(transfer[f"i(vd{name})"])
        slope = np.gradient(current, vgs)
        peak = int(np.argmax(slope))
        extrapolated = vgs[peak] - current[peak] / slope[peak] - 0.05 / 2
        assert read[name].vth == pytest.approx(extrapolated, abs=30e-3)
