from pathlib import Path

import pytest
import yaml

from inigm import devices

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "design/csa/sizes.yaml"


def write(tmp_path, table):
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(table))
    return path


RESISTOR = {"name": "R1", "model": "res_high_po_0p35", "nets": {"p": "out", "n": "vss", "b": "vss"}, "l": 6}
PFET = {"name": "MP1", "model": "pfet_01v8_lvt", "nets": {"d": "out", "g": "in", "s": "vss", "b": "vss"},
        "w": 1, "l": 0.35}


@pytest.fixture
def small():
    return {"cell": "csa", "ports": ["in", "out", "vss"], "devices": [
        {"name": "MN1", "model": "nfet_01v8", "nets": {"d": "out", "g": "in", "s": "vss", "b": "vss"},
         "w": 1, "l": 0.15, "nf": 1},
        {"name": "CF", "model": "cap_mim_m3_1", "nets": {"top": "in", "bottom": "out"}, "w": 1.42, "l": 1.42}]}


def test_design_table_loads_and_writes_every_device():
    table = devices.load(TABLE)
    text = devices.subcircuit(table)
    assert text.startswith(".subckt csa in out vdd vss high_gain fast bias0 bias1 bias2 bias3 rtap0 rtap1\n")
    assert text.count("\nX") == len(table["devices"])


def test_spice_line_keeps_the_kit_terminal_order(small):
    assert devices.spice_line(small["devices"][0]) == "XMN1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1"
    assert devices.spice_line(small["devices"][1]) == "XCF in out sky130_fd_pr__cap_mim_m3_1 w=1.42 l=1.42"


@pytest.mark.parametrize("change, message", [
    (lambda t: t["devices"].append(dict(t["devices"][0])), "appears twice"),
    (lambda t: t["devices"][0].update(model="nfet_nokit"), "unknown device model"),
    (lambda t: t["devices"][0]["nets"].pop("b"), "needs the terminals"),
    (lambda t: t["devices"][0].update(w=0), "positive w"),
    (lambda t: t["devices"][0].update(nf=1.5), "fractional nf"),
    (lambda t: t["devices"][0].update(w=1, nf=3), "off the 0.01 um grid"),
    (lambda t: t["devices"][0].update(segments=2), "no resistor but has segments"),
    (lambda t: t["devices"].append(dict(RESISTOR, segments=0)), "whole number of segments"),
    (lambda t: t["devices"].append(dict(RESISTOR, segments=2.0)), "whole number of segments"),
    (lambda t: t["devices"].append(dict(RESISTOR, segments=2)) or t["devices"][0]["nets"].update(d="r1_1"),
     "segment nets r1_1 are nets of other devices"),
    (lambda t: t["devices"].append(dict(t["devices"][0], name="MN2_1")) or t["devices"].append(
        dict(t["devices"][0], name="MN2", nf=2)), "takes the name of another device"),
    (lambda t: t["devices"][1]["nets"].update(top="in put"), "bad net name"),
    (lambda t: t["ports"].append("rtap9"), "rtap9 reach no device"),
    (lambda t: t.pop("cell"), "names no cell"),
    (lambda t: t["devices"][0]["nets"].update(d="out2"), "net out2 reaches only device MN1, at terminal d"),
    (lambda t: t["devices"][0]["nets"].update(g="in2"), "net in2 reaches only device MN1, at terminal g"),
    (lambda t: t["devices"][0]["nets"].update(g="float") or t["devices"].append(
        dict(PFET, nets=dict(PFET["nets"], g="float"))), r"net float has no DC path.*\(MN1 g, MP1 g\)"),
    (lambda t: t["devices"][0]["nets"].update(g="float") or t["devices"].append(
        dict(PFET, nets={"d": "float", "g": "out", "s": "float", "b": "vss"})), "net float has no DC path"),
    (lambda t: t["devices"].append(dict(PFET, l=0.34)),
     r"device MP1 \(pfet_01v8_lvt, l 0.34 um, finger w 1 um\) is below the kit's minimum for pfet_01v8_lvt, "
     r"l 0.35 um and finger w 0.42 um"),
    (lambda t: t["devices"][0].update(w=0.82, nf=2), "device MN1 .* finger w 0.41 um.* below the kit's minimum"),
    (lambda t: t["devices"].append(dict(PFET, l=20.2)), "no bin of the kit's pfet_01v8_lvt holds l 20.2 um"),
])
def test_garbled_table_fails(tmp_path, small, change, message):
    change(small)
    with pytest.raises(devices.TableError, match=message):
        devices.load(write(tmp_path, small))


@pytest.mark.parametrize("change", [
    lambda t: t["ports"].append("bias") or t["devices"][0]["nets"].update(g="bias"),
    lambda t: t["devices"].append(PFET),
    lambda t: t["devices"].append(dict(PFET, l=2, w=0.42)),
], ids=["port_on_one_device", "kit_minimum_l", "bin_edges"])
def test_good_table_loads(tmp_path, small, change):
    change(small)
    devices.load(write(tmp_path, small))


def test_missing_kit_fails(tmp_path, small, monkeypatch):
    path = write(tmp_path, small)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(devices.TableError, match=r"device MN1 against the kit's bins: .*/nokit/sky130A/.*models_fet"
                                                 r"\.spice does not exist"):
        devices.load(path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(devices.TableError, match="PDK_ROOT is not set"):
        devices.load(path)


def test_unreadable_kit_bin_fails(tmp_path):
    models = tmp_path / "models_fet.spice"
    models.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model nshort_model.1 nmos\n"
                      "+ level = 54 lmin = {lmin_nokit} lmax = 2.02E-5\n+ wmin = 7E-6 wmax = 1.01E-3\n.ends\n")
    with pytest.raises(devices.TableError, match=":2: cannot read the bin of a nfet_01v8 model card"):
        devices.mos_bins(models)


def test_missing_or_unreadable_table_fails(tmp_path):
    with pytest.raises(devices.TableError, match="cannot read"):
        devices.load(tmp_path / "nokit.yaml")
    broken = tmp_path / "broken.yaml"
    broken.write_text("devices: [\n")
    with pytest.raises(devices.TableError, match="cannot read"):
        devices.load(broken)


def test_fingers_are_parallel_devices(tmp_path, small):
    # nf fingers of w/nf each, on the device's own nets, as Magic extracts them
    small["devices"][0].update(w=13, nf=4)
    table = devices.load(write(tmp_path, small))
    fingers = [device for device in table["devices"] if device["name"].startswith("MN1")]
    assert [device["name"] for device in fingers] == ["MN1_0", "MN1_1", "MN1_2", "MN1_3"]
    assert all(device["w"] == 3.25 and device["nf"] == 1 for device in fingers)
    assert all(device["nets"] == {"d": "out", "g": "in", "s": "vss", "b": "vss"} for device in fingers)
    assert devices.spice_line(fingers[2]) == "XMN1_2 out in vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 nf=1"
    small["devices"][0].update(nf=1)
    assert [device["name"] for device in devices.load(write(tmp_path, small))["devices"]] == ["MN1", "CF"]


def test_segments_are_a_series_string(tmp_path, small):
    # segments of the table's length each, joined by their own nets, as Magic extracts them
    small["devices"].append(dict(RESISTOR, segments=3))
    table = devices.load(write(tmp_path, small))
    string = [device for device in table["devices"] if device["name"].startswith("R1")]
    assert [device["name"] for device in string] == ["R1_0", "R1_1", "R1_2"]
    assert [device["nets"] for device in string] == [{"p": "out", "n": "r1_1", "b": "vss"},
                                                     {"p": "r1_1", "n": "r1_2", "b": "vss"},
                                                     {"p": "r1_2", "n": "vss", "b": "vss"}]
    assert all(device["l"] == 6 and "segments" not in device for device in string)
