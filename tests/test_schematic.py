import re
from pathlib import Path

import pytest

from inigm import devices, schematic

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "design/csa/sizes.yaml"
DESIGN = ROOT / "design/csa"

# pin places of the block symbol that the testbenches connect to
PLACES = [("in", -120, -100), ("out", 120, -100), ("vdd", 0, -140), ("vss", 0, 140), ("high_gain", -120, -60),
          ("fast", -120, -40), ("bias0", -120, -20), ("bias1", -120, 0), ("bias2", -120, 20), ("bias3", -120, 40),
          ("rtap0", -120, 60), ("rtap1", -120, 80)]


@pytest.fixture(autouse=True)
def empty_home(tmp_path, monkeypatch):
    """Every test runs xschem with a HOME that has no .xschem yet."""
    monkeypatch.setenv("HOME", str(tmp_path / "home"))


@pytest.fixture(scope="module")
def csa_netlist(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(home))
        out = tmp_path_factory.mktemp("netlist") / "csa.spice"
        parsed = schematic.netlist(DESIGN / "csa.sch", out)
    return parsed, out.read_text()


# netlist against the table

def test_netlist_holds_the_table(csa_netlist):
    parsed, text = csa_netlist
    table = devices.load(TABLE)
    assert schematic.differences(table, parsed) == []
    assert len(parsed["devices"]) == len(table["devices"])
    assert parsed["ports"] == table["ports"]
    assert re.search(r"^\.subckt csa in out vdd vss high_gain fast bias0 bias1 bias2 bias3 rtap0 rtap1$", text, re.M)


def test_netlist_is_plain(csa_netlist):
    _, text = csa_netlist
    dot_lines = [line.split()[0] for line in text.splitlines() if line.startswith(".")]
    assert dot_lines == [".subckt", ".ends"]
    for line in text.splitlines():
        if line and line[0] not in "*+.":
            assert re.match(r"X\w+ .* sky130_fd_pr__\w+ ", line), line
    # MN1 of 13 um in four fingers is four devices of 3.25 um, as Magic extracts it
    fingers = [line for line in text.splitlines() if line.startswith("XMN1_")]
    assert len(fingers) == 4
    assert all(re.search(r" L=0\.15 W=3\.25 nf=1 ", fet) for fet in fingers)


def test_netlist_of_every_model(tmp_path):
    case = Path(__file__).parent / "cases/schematic_small.yaml"
    schematic.render(case, tmp_path)
    parsed = schematic.netlist(tmp_path / "csa.sch", tmp_path / "csa.spice")
    assert schematic.differences(devices.load(case), parsed) == []
    assert (tmp_path / "home/.xschem").is_dir()


def _edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("XMPA_0 pg pg vdd vdd ", "XMPA_0 pg ng vdd vdd ", "MPA_0 connects pg ng vdd vdd"),
    ("XRP_0 rb rp_1 vss ", "XRP_0 rp_1 rb vss ", "RP_0 connects rp_1 rb vss"),
    ("XCF in out ", "XCF out in ", "CF connects out in"),
    ("XMNT_0 nt nt vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ", "XMNT_0 nt nt vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=2 ",
     "MNT_0 has nf=2"),
    ("XCF in out sky130_fd_pr__cap_mim_m3_1 W=1.45 ", "XCF in out sky130_fd_pr__cap_mim_m3_1 W=2.9 ", "CF has w=2.9"),
    ("XRP_0 rb rp_1 vss sky130_fd_pr__res_high_po_0p35 L=12.5 mult=1 m=1", "XRP_0 rb rp_1 vss sky130_fd_pr__res_high_po_0p35 L=12.5 mult=2 m=2",
     "RP_0 has the multiplier"),
    ("XQ1 vss vss eq1 sky130_fd_pr__pnp_05v5_W3p40L3p40 ", "XQ1 vss vss eq1 sky130_fd_pr__pnp_05v5_W0p68L0p68 ",
     "Q1 is pnp_05v5_W0p68L0p68"),
    ("XQ1 vss vss eq1", "XQ9 vss vss eq1", "Q1 of the table is not in the netlist"),
    (".ends", "XQ9 vss vss eq1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\n.ends", "Q9 of the netlist is not in the table"),
])
def test_a_changed_netlist_differs(csa_netlist, old, new, message):
    _, text = csa_netlist
    found = schematic.differences(devices.load(TABLE), schematic.parse_netlist(_edited(text, old, new)))
    assert any(item.startswith(message) for item in found), found
    with pytest.raises(schematic.SchematicError, match="does not match the table"):
        schematic.check_netlist(devices.load(TABLE), schematic.parse_netlist(_edited(text, old, new)))


@pytest.mark.parametrize("old, new, message", [
    (".ends", ".include /tmp/models.spice\n.ends", r"\.include in the netlist"),
    (".ends", "", "no complete .subckt"),
    (".subckt csa ", ".subckt csa rtap2 ", None),
    ("XMPA_0 ", "MPA_0 ", "not a subcircuit call"),
    ("XRP_0 rb rp_1 vss sky130_fd_pr__res_high_po_0p35", "XRP_0 rb rp_1 vss res_high_po_0p35", "not a device of the kit"),
    (".ends", ".ends\nXQ9 vss vss eq1 sky130_fd_pr__pnp_05v5_W3p40L3p40", "outside the .subckt"),
    ("XMPA_0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=", "XMPA_0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt nf=1 vss L=",
     "after its parameters"),
])
def test_a_garbled_netlist_fails(csa_netlist, old, new, message):
    _, text = csa_netlist
    table = devices.load(TABLE)
    with pytest.raises(schematic.SchematicError, match=message or "ports rtap2"):
        schematic.check_netlist(table, schematic.parse_netlist(_edited(text, old, new)))


# committed files

def test_committed_files_are_fresh():
    sch, sym = schematic.render_text(TABLE)
    assert (DESIGN / "csa.sch").read_text() == sch, "design/csa/csa.sch is stale: run make schematic"
    assert (DESIGN / "csa.sym").read_text() == sym, "design/csa/csa.sym is stale: run make schematic"


def test_render_is_repeatable(tmp_path):
    first = [path.read_text() for path in schematic.render(TABLE, tmp_path / "first")]
    second = [path.read_text() for path in schematic.render(TABLE, tmp_path / "second")]
    assert first == second


def test_generated_files_say_so():
    for name in ("csa.sch", "csa.sym"):
        first = (DESIGN / name).read_text().splitlines()[0]
        assert first.startswith("v {xschem version=") and first.endswith("}")
        assert "generated by python3 -m inigm.schematic render from design/csa/sizes.yaml" in first


def test_symbol_keeps_the_bench_pins():
    text = (DESIGN / "csa.sym").read_text()
    assert 'K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}' in text.splitlines()
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", text, re.M)
    places = [(name, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2) for x1, y1, x2, y2, name in boxes]
    assert places == PLACES


def test_schematic_uses_the_kit_symbols():
    text = (DESIGN / "csa.sch").read_text()
    symbols = set(re.findall(r"^C \{(\S+)\}", text, re.M))
    assert symbols == {"devices/iopin.sym", "devices/opin.sym", "devices/ipin.sym", "devices/lab_pin.sym",
                       "sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_01v8_lvt.sym", "sky130_fd_pr/pfet_01v8.sym",
                       "sky130_fd_pr/pfet_01v8_lvt.sym", "sky130_fd_pr/res_high_po_0p35.sym",
                       "sky130_fd_pr/res_xhigh_po_0p35.sym", "sky130_fd_pr/cap_mim_m3_1.sym", "sky130_fd_pr/pnp_05v5.sym"}
    groups = {device["group"] for device in devices.load(TABLE)["devices"]}
    assert groups <= set(re.findall(r"^T \{(\w+)\}", text, re.M))


# faulty inputs

@pytest.mark.parametrize("case, message", [
    ("schematic_missing_terminal.yaml", "MN1 needs the terminals"),
    ("schematic_unknown_model.yaml", "unknown device model pfet_nokit"),
    ("schematic_duplicate_name.yaml", "MN2 appears twice"),
])
def test_a_garbled_table_fails(tmp_path, capsys, case, message):
    path = Path(__file__).parent / "cases" / case
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.render_text(path)
    assert schematic.main(["render", "--table", str(path), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not list(tmp_path.glob("csa.*"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        schematic.render_text(tmp_path / "sizes.yaml")


def test_a_missing_symbol_fails_the_netlist(tmp_path, capsys):
    case = Path(__file__).parent / "cases/schematic_missing_symbol.sch"
    with pytest.raises(schematic.SchematicError, match="Symbol not found: nokit/nfet_01v8.sym"):
        schematic.netlist(case, tmp_path / "case.spice")
    assert not (tmp_path / "case.spice").exists()
    assert schematic.main(["netlist", "--schematic", str(case), "--out", str(tmp_path / "case.spice")]) == 1
    assert capsys.readouterr().err.count("\n") == 1


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="does not exist"):
        schematic.netlist(tmp_path / "csa.sch", tmp_path / "csa.spice")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschem is not installed"):
        schematic.netlist(DESIGN / "csa.sch", tmp_path / "csa.spice")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(schematic.SchematicError, match=r"nokit/sky130A/libs\.tech/\S+ does not exist"):
        schematic.render_text(TABLE)


def test_netlist_of_a_stale_schematic_fails(tmp_path, capsys):
    table = tmp_path / "sizes.yaml"
    table.write_text(TABLE.read_text().replace("w: 13.0", "w: 12.0"))
    out = tmp_path / "csa.spice"
    assert schematic.main(["netlist", "--table", str(table), "--schematic", str(DESIGN / "csa.sch"), "--out", str(out)]) == 1
    assert "MN1_0 has w=3.25 in the netlist, 3 in the table" in capsys.readouterr().err
    assert not out.exists()


def test_a_bad_command_line_fails_in_one_line(capsys):
    with pytest.raises(SystemExit) as stop:
        schematic.main(["draw"])
    assert stop.value.code != 0
    assert capsys.readouterr().err.count("\n") == 1


def test_netlist_of_an_edited_table_is_drawn_afresh(tmp_path):
    table = tmp_path / "sizes.yaml"
    table.write_text(TABLE.read_text().replace("w: 13.0", "w: 12.0"))
    out = tmp_path / "build/csa.spice"
    assert schematic.main(["netlist", "--table", str(table), "--out", str(out)]) == 0
    assert (tmp_path / "build/csa.sch").is_file()
    fingers = [line for line in out.read_text().splitlines() if line.startswith("XMN1_")]
    assert len(fingers) == 4 and all(" W=3 nf=1 " in line for line in fingers)
