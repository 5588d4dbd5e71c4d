import argparse
import functools
import math
import re
import sys
from pathlib import Path

import yaml

from inigm import project
from inigm.kit import KitError, kit_file

TERMINALS = {
    "fet": ("d", "g", "s", "b"),
    "res": ("p", "n", "b"),
    "cap": ("top", "bottom"),
    "pnp": ("c", "b", "e"),
}
PARAMETERS = {"fet": ("w", "l", "nf"), "res": ("l",), "cap": ("w", "l"), "pnp": ()}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
TABLE = Path("design/csa/sizes.yaml")
MOS = re.compile(r"[np]fet_01v8(_lvt)?")
MOS_MODELS = "libs.tech/combined/continuous/models_fet.spice"
# ngspice 45 takes a size within about a part in 1e7 of a bin edge as on the edge
EDGE = 1e-7


class TableError(ValueError):
    pass


def kind(model):
    if MOS.fullmatch(model):
        return "fet"
    if re.fullmatch(r"res_(x)?high_po_0p35", model):
        return "res"
    if model == "cap_mim_m3_1":
        return "cap"
    if re.fullmatch(r"pnp_05v5_W3p40L3p40", model):
        return "pnp"
    raise TableError(f"unknown device model {model}")


def load(path=TABLE):
    """The device table, checked: every device named once, every terminal on a net, sizes positive.

    Every net that is not a port must reach two devices or more, and must have a DC path: a net
    that only MOS gates and capacitor plates touch fails. Both rules count the table's own
    entries, so the fingers of a MOS and the segments of a resistor are one device. The drain and
    source of a MOS whose drain and source share a net are the plate of a MOS capacitor, as is its
    bulk on that net; so is a resistor's body terminal, which the kit's model reaches only through
    capacitance.

    Each MOS must lie in a bin of the kit's model at its length and the width of one finger, as
    ngspice picks bins: lmin <= l < lmax and wmin <= w / nf < wmax.
    """
    try:
        table = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not isinstance(table, dict) or not isinstance(table.get("devices"), list) or not table["devices"]:
        raise TableError(f"{path} holds no device list")
    if not isinstance(table.get("cell"), str) or not NAME.match(table["cell"]):
        raise TableError(f"{path} names no cell")
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise TableError(f"{path} holds no port list")

    # each device
    seen = set()
    for device in table["devices"]:
        if not isinstance(device, dict):
            raise TableError(f"{path}: a device entry is not a mapping")
        name = device.get("name")
        if not isinstance(name, str) or not NAME.match(name):
            raise TableError(f"{path}: bad device name {name!r}")
        if name in seen:
            raise TableError(f"{path}: device {name} appears twice")
        seen.add(name)
        try:
            device_kind = kind(str(device.get("model")))
        except TableError as error:
            raise TableError(f"{path}: device {name}: {error}") from None
        nets = device.get("nets")
        if not isinstance(nets, dict) or set(nets) != set(TERMINALS[device_kind]):
            raise TableError(f"{path}: device {name} needs the terminals {', '.join(TERMINALS[device_kind])}")
        if not all(isinstance(net, str) and NAME.match(net) for net in nets.values()):
            raise TableError(f"{path}: device {name} has a bad net name")
        for parameter in PARAMETERS[device_kind]:
            value = device.get(parameter, 1 if parameter == "nf" else None)
            if not isinstance(value, (int, float)) or value <= 0:
                raise TableError(f"{path}: device {name} needs a positive {parameter}")
        if device_kind == "fet" and int(device.get("nf", 1)) != device.get("nf", 1):
            raise TableError(f"{path}: device {name} has a fractional nf")

    # fingers and segments
    entries = table["devices"]
    named = {net for device in entries for net in device["nets"].values()}
    expanded, inner = [], set()
    for device in entries:
        parts = expand(device, path)
        inner |= {net for part in parts for net in part["nets"].values()} - set(device["nets"].values())
        expanded += parts
    table["devices"] = expanded
    names = [device["name"] for device in expanded]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a resistor segment or a MOS finger takes the name of another device")
    if clash := inner & named:
        raise TableError(f"{path}: segment nets {', '.join(sorted(clash))} are nets of other devices")

    # ports
    used = {net for device in expanded for net in device["nets"].values()}
    if missing := [port for port in ports if port not in used]:
        raise TableError(f"{path}: ports {', '.join(missing)} reach no device")

    check_nets(entries, ports, path)
    for device in entries:
        if kind(device["model"]) == "fet":
            check_size(device, path)
    return table


def users(entries):
    """Every terminal on each net, as (device name, terminal)."""
    found = {}
    for entry in entries:
        for terminal, net in entry["nets"].items():
            found.setdefault(net, []).append((entry["name"], terminal))
    return found


def check_nets(entries, ports, path="the table"):
    """Every net that is not a port reaches two devices or more and has a DC path."""
    by_name = {device["name"]: device for device in entries}
    for net, touching in users(entries).items():
        if net in ports:
            continue
        names = {name for name, _ in touching}
        if len(names) == 1:
            ends = [terminal for _, terminal in touching]
            raise TableError(f"{path}: net {net} reaches only device {names.pop()}, "
                             f"at terminal{'s' if len(ends) > 1 else ''} {', '.join(ends)}")
        if all(plate(by_name[name], terminal) for name, terminal in touching):
            ends = ", ".join(f"{name} {terminal}" for name, terminal in touching)
            raise TableError(f"{path}: net {net} has no DC path, only gates and capacitor plates touch it ({ends})")


def plate(device, terminal):
    """Whether a terminal reaches its net only through capacitance."""
    device_kind = kind(device["model"])
    nets = device["nets"]
    if device_kind == "cap":
        return True
    if device_kind == "res":
        return terminal == "b"
    if device_kind == "fet":
        return terminal == "g" or (nets["d"] == nets["s"] and nets[terminal] == nets["d"])
    return False


def check_size(device, path="the table"):
    """A MOS whose length and finger width lie in a bin of the kit's model."""
    name, model = device["name"], device["model"]
    length, width = device["l"], device["w"] / int(device.get("nf", 1))
    try:
        models = kit_file(MOS_MODELS)
    except KitError as error:
        raise TableError(f"{path}: cannot check device {name} against the kit's bins: {error}") from None
    bins = mos_bins(models).get(model)
    if not bins:
        raise TableError(f"{path}: device {name}: {models} has no bins of {model}")

    if any(inside(length, *lengths) and inside(width, *widths) for lengths, widths in bins):
        return
    shortest = min(lengths[0] for lengths, _ in bins)
    narrowest = min(widths[0] for _, widths in bins)
    if not inside(length, shortest, math.inf) or not inside(width, narrowest, math.inf):
        raise TableError(f"{path}: device {name} ({model}, l {length:g} um, finger w {width:g} um) is below "
                         f"the kit's minimum for {model}, l {shortest:g} um and finger w {narrowest:g} um")
    raise TableError(f"{path}: device {name}: no bin of the kit's {model} holds l {length:g} um "
                     f"and finger w {width:g} um")


def inside(value, low, high):
    """low <= value < high, a value within EDGE of an edge counting as on it."""
    return ((value > low or math.isclose(value, low, rel_tol=EDGE))
            and value < high and not math.isclose(value, high, rel_tol=EDGE))


@functools.lru_cache
def mos_bins(path):
    """The bins of each MOS model in a kit models file, as ((lmin, lmax), (wmin, wmax)) in um."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error

    # cards, continuation lines joined
    cards = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1][1] += " " + line[1:]
        else:
            cards.append([number, line])

    # model cards of each MOS subcircuit, binned in metres; the kit's scale of 1u reads the table's sizes as um
    bins, model = {}, None
    for number, card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].removeprefix("sky130_fd_pr__")
            model = name if MOS.fullmatch(name) else None
        elif keyword == ".ends":
            model = None
        elif keyword == ".model" and model:
            found = {key.lower(): value
                     for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([^\s{}]+)(?=\s|$)", card, re.I)}
            try:
                lmin, lmax, wmin, wmax = (float(found[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
            except (KeyError, ValueError):
                raise TableError(f"{path}:{number}: cannot read the bin of a {model} model card") from None
            bins.setdefault(model, []).append(((lmin, lmax), (wmin, wmax)))
    return {name: tuple(model_bins) for name, model_bins in bins.items()}


def expand(device, path="the table"):
    """A device as the devices that the layout draws and Magic extracts.

    A resistor of several segments becomes its series segments: each segment has its own head
    resistance in the kit's models (about 1 kOhm for a res_high_po_0p35 segment at tt, from the
    difference of segments of 2 and 4 um). A MOS of nf fingers becomes nf parallel devices of
    w/nf, the devices that Magic extracts. The kit's models are binned by the width of a finger,
    and ngspice's nf parameter picks the finger's bin only in its HSPICE mode (ngbehavior=hsa,
    which the benches set): without it a pfet_01v8_lvt of 16 um at L = 0.5 um carries 14.3 uA
    with nf=4 and 16.6 uA as four devices of 4 um, with it both carry 16.6 uA. One device a finger
    simulates alike in either mode, and LVS merges the fingers in both views.
    """
    device_kind = kind(device["model"])
    if "segments" in device and device_kind != "res":
        raise TableError(f"{path}: device {device['name']} is no resistor but has segments")
    if device_kind == "fet":
        count = int(device.get("nf", 1))
        if count == 1:
            return [dict(device, nf=1)]
        width = device["w"] / count
        if abs(width * 100 - round(width * 100)) > 1e-6:
            raise TableError(f"{path}: device {device['name']} has fingers of {width:g} um, off the 0.01 um grid")
        return [dict(device, name=f"{device['name']}_{i}", w=round(width, 6), nf=1) for i in range(count)]
    if device_kind != "res":
        return [device]
    count = device.get("segments", 1)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise TableError(f"{path}: device {device['name']} needs a whole number of segments")
    if count == 1:
        return [{key: value for key, value in device.items() if key != "segments"}]
    nets = [device["nets"]["p"]] + [f"{device['name'].lower()}_{i}" for i in range(1, count)] + [device["nets"]["n"]]
    segments = []
    for i in range(count):
        segment = {key: value for key, value in device.items() if key not in ("segments", "nets")}
        segment["name"] = f"{device['name']}_{i}"
        segment["nets"] = {"p": nets[i], "n": nets[i + 1], "b": device["nets"]["b"]}
        segments.append(segment)
    return segments


def spice_line(device):
    """One device as the kit's subcircuit call, terminals in the model's order."""
    device_kind = kind(device["model"])
    nets = " ".join(device["nets"][terminal] for terminal in TERMINALS[device_kind])
    model = f"sky130_fd_pr__{device['model']}"
    if device_kind == "fet":
        nf = int(device.get("nf", 1))
        return f"X{device['name']} {nets} {model} w={device['w']:.12g} l={device['l']:.12g} nf={nf}"
    if device_kind == "res":
        return f"X{device['name']} {nets} {model} l={device['l']:.12g}"
    if device_kind == "cap":
        return f"X{device['name']} {nets} {model} w={device['w']:.12g} l={device['l']:.12g}"
    return f"X{device['name']} {nets} {model}"


def subcircuit(table):
    lines = [f".subckt {table.get('cell', 'csa')} {' '.join(table['ports'])}"]
    lines += [spice_line(device) for device in table["devices"]]
    lines.append(f".ends {table.get('cell', 'csa')}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m inigm.devices",
                                     description="check the device table and write it as a SPICE subcircuit")
    parser.add_argument("table", nargs="?", type=project.given, help=f"default {TABLE}")
    parser.add_argument("--check", action="store_true", help="check the table only")
    args = parser.parse_args(argv)
    try:
        project.enter()
        table = load(args.table or TABLE)
    except ValueError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    if args.check:
        print(f"{args.table or TABLE}: {len(table['devices'])} devices, fingers and segments counted singly")
    else:
        sys.stdout.write(subcircuit(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
