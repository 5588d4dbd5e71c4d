import argparse
import functools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import jinja2

from inigm import devices, project
from inigm.kit import KitError, kit_file

TABLE = devices.TABLE
DESIGN = Path("design/csa")
NETLIST = Path("build/csa/csa.spice")
ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).resolve().parent / "templates"
GENERATOR = "python3 -m inigm.schematic render"
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"

# kit symbol of each model
SYMBOLS = {
    "nfet_01v8": "nfet_01v8",
    "nfet_01v8_lvt": "nfet_01v8_lvt",
    "pfet_01v8": "pfet_01v8",
    "pfet_01v8_lvt": "pfet_01v8_lvt",
    "res_high_po_0p35": "res_high_po_0p35",
    "res_xhigh_po_0p35": "res_xhigh_po_0p35",
    "cap_mim_m3_1": "cap_mim_m3_1",
    "pnp_05v5_W3p40L3p40": "pnp_05v5",
}

# The resistor symbols list their pins as M P B, so the table's p goes on M and the netlist keeps
# the kit's order r0 r1 sub, the order devices.py writes.
PINS = {
    "fet": {"d": "D", "g": "G", "s": "S", "b": "B"},
    "res": {"p": "M", "n": "P", "b": "B"},
    "cap": {"top": "c0", "bottom": "c1"},
    "pnp": {"c": "collector", "b": "base", "e": "emitter"},
}

# pin places of the block symbol
PORTS = {
    "in": (-120, -100, "inout"),
    "out": (120, -100, "out"),
    "vdd": (0, -140, "inout"),
    "vss": (0, 140, "inout"),
    "high_gain": (-120, -60, "in"),
    "fast": (-120, -40, "in"),
    "bias0": (-120, -20, "in"),
    "bias1": (-120, 0, "in"),
    "bias2": (-120, 20, "in"),
    "bias3": (-120, 40, "in"),
    "rtap0": (-120, 60, "in"),
    "rtap1": (-120, 80, "in"),
}
PIN_SYMBOLS = {"inout": "iopin", "out": "opin", "in": "ipin"}

# drawing grid
COLUMNS = 8
PITCH_X = 320
PITCH_Y = 200
GROUP_GAP = 120
PORT_X = -400
PORT_PITCH = 40

XSCHEM_SECONDS = 300
MISSING = re.compile(r"Symbol not found: \S+|\S+ +- +\S+ +IS MISSING")
TOKEN = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{]+)|\S+""")


class SchematicError(ValueError):
    pass


def number(value):
    return f"{float(value):.12g}"


def kit_folder():
    try:
        return kit_file("libs.tech/xschem/xschemrc").parent
    except KitError as error:
        raise SchematicError(str(error)) from None


@functools.lru_cache(maxsize=None)
def symbol_pins(path):
    """Centre of every pin box of an xschem symbol, by pin name, in the symbol's order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SchematicError(f"cannot read the symbol {path}: {error}") from error
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)", text, re.M):
        name = re.search(r"(?:^|\s)name=(\S+)", match[5])
        if name:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins[name[1]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SchematicError(f"the symbol {path} has no pins")
    return pins


def _instance(device, x, y, kit):
    device_kind = devices.kind(device["model"])
    symbol = SYMBOLS[device["model"]]
    pins = symbol_pins(kit / "sky130_fd_pr" / f"{symbol}.sym")
    labels = []
    for terminal in devices.TERMINALS[device_kind]:
        pin = PINS[device_kind][terminal]
        if pin not in pins:
            raise SchematicError(f"the kit symbol {symbol} has no pin {pin} for terminal {terminal}")
        px, py = pins[pin]
        labels.append({"x": number(x + px), "y": number(y + py), "flip": 0 if px < 0 else 1,
                       "net": device["nets"][terminal], "name": f"l_{device['name']}_{terminal}"})
    sizes = {key: number(device[key]) for key in devices.PARAMETERS[device_kind] if key in device}
    if device_kind == "fet":
        sizes["nf"] = str(int(device.get("nf", 1)))
    return {"name": device["name"], "kind": device_kind, "model": device["model"], "symbol": symbol,
            "x": number(x), "y": number(y), "labels": labels, **sizes}


def drawing(table, kit):
    """Places of the ports, group titles, devices and net labels of the schematic."""
    if list(table["ports"]) != list(PORTS):
        raise SchematicError(f"the ports {' '.join(table['ports'])} are not the block symbol's {' '.join(PORTS)}")
    ports = []
    for index, name in enumerate(table["ports"]):
        direction = PORTS[name][2]
        ports.append({"name": name, "symbol": PIN_SYMBOLS[direction], "x": PORT_X, "y": index * PORT_PITCH})

    groups = {}
    for device in table["devices"]:
        if not isinstance(device.get("group"), str) or not device["group"]:
            raise SchematicError(f"device {device['name']} has no group")
        groups.setdefault(device["group"], []).append(device)

    top = 0
    titles, instances = [], []
    for name, members in groups.items():
        titles.append({"name": name, "x": 0, "y": top - 60})
        for index, device in enumerate(members):
            row, column = divmod(index, COLUMNS)
            instances.append(_instance(device, 100 + column * PITCH_X, top + 40 + row * PITCH_Y, kit))
        rows = -(-len(members) // COLUMNS)
        top += rows * PITCH_Y + GROUP_GAP
    return {"ports": ports, "groups": titles, "devices": instances}


def block_pins(table):
    """Pins of the block symbol with their stubs and names, in the table's port order."""
    pins = []
    for name in table["ports"]:
        x, y, direction = PORTS[name]
        if x < 0:
            stub, text, flip = (x, y, x + 20, y), (x + 25, y - 6), 0
        elif x > 0:
            stub, text, flip = (x - 20, y, x, y), (x - 25, y - 6), 1
        elif y < 0:
            stub, text, flip = (x, y, x, y + 20), (x + 4, y + 24), 0
        else:
            stub, text, flip = (x, y - 20, x, y), (x + 4, y - 40), 0
        box = (x - 2.5, y - 2.5, x + 2.5, y + 2.5)
        pins.append({"name": name, "direction": direction, "box": [number(value) for value in box],
                     "stub": [number(value) for value in stub], "text": [number(value) for value in text],
                     "flip": flip})
    return pins


def _shown(path):
    """A path as the header names it: from the repository root when it lies inside."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def render_text(table_path=TABLE, kit=None):
    """The schematic and the symbol of the table's cell, as text."""
    try:
        table = devices.load(table_path)
    except devices.TableError as error:
        raise SchematicError(str(error)) from error
    if table.get("cell", "csa") != "csa":
        raise SchematicError(f"{table_path} describes {table['cell']}, and the templates draw csa")
    kit = Path(kit) if kit else kit_folder()
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    header = f"{XSCHEM_VERSION} * generated by {GENERATOR} from {_shown(table_path)}, do not edit"
    try:
        schematic = environment.get_template("csa.sch.j2").render(header=header, **drawing(table, kit))
        symbol = environment.get_template("csa.sym.j2").render(header=header, pins=block_pins(table))
    except jinja2.TemplateError as error:
        raise SchematicError(f"template: {error}") from error
    return schematic, symbol


def render(table_path=TABLE, folder=DESIGN):
    schematic, symbol = render_text(table_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in (("csa.sch", schematic), ("csa.sym", symbol)):
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


def xschem_command(schematic, out):
    return ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(kit_folder() / "xschemrc"),
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "-o", str(Path(out).parent), "-N", Path(out).name, str(schematic)]


def netlist(schematic=DESIGN / "csa.sch", out=NETLIST, table=None):
    """Netlist a schematic with xschem into out, a plain .subckt of the kit's devices; returns its parse.

    With a device table given, the netlist must hold exactly its devices. A netlist that fails a check
    is removed, so no later step can take it for a good one.
    """
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"{schematic} does not exist")
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not installed")
    home = os.environ.get("HOME")
    if not home:
        raise SchematicError("HOME is not set, and xschem needs $HOME/.xschem")
    try:
        Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SchematicError(f"xschem needs {home}/.xschem: {error}") from error
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)

    # netlist, then its checks
    with tempfile.TemporaryDirectory(prefix="inigm-xschem-") as folder:
        try:
            done = subprocess.run(xschem_command(schematic, out), cwd=folder, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=XSCHEM_SECONDS)
        except subprocess.TimeoutExpired:
            out.unlink(missing_ok=True)
            raise SchematicError(f"xschem ran past {XSCHEM_SECONDS} s on {schematic}") from None
    log = done.stdout + done.stderr
    try:
        if done.returncode != 0:
            raise SchematicError(f"xschem failed on {schematic} (exit {done.returncode}): {xschem_error(log)}")
        if not out.is_file():
            raise SchematicError(f"xschem wrote no {out}: {xschem_error(log)}")
        text = out.read_text()

        # xschem exits 0 and leaves a comment where a symbol is missing
        missing = MISSING.search(log) or MISSING.search(text)
        if missing:
            raise SchematicError(f"xschem netlist of {schematic.name}: {' '.join(missing[0].split())}")
        try:
            parsed = parse_netlist(text)
        except SchematicError as error:
            raise SchematicError(f"{out}: {error}") from error
        if parsed["cell"] != schematic.stem:
            raise SchematicError(f"{out} defines {parsed['cell']}, not {schematic.stem}")
        if table is not None:
            check_netlist(table, parsed, out)
    except SchematicError:
        out.unlink(missing_ok=True)
        raise
    return parsed


def xschem_error(log):
    """The line of xschem's output that names its error, else its last line that is not a rule.

    xschem frames its messages with lines of dashes and the schematic's path, so the last line of
    the output names no error.
    """
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for line in lines:
        if re.search(r"\berror\b|not found|is missing|undriven|can't|cannot|couldn't", line, re.IGNORECASE):
            return line
    plain = [line for line in lines if not re.match(r"-{3,}", line)]
    return plain[-1] if plain else "no output"


def parse_netlist(text):
    """The one .subckt of a netlist: cell, ports and every device as model, nets and parameters."""
    statements = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise SchematicError(f"line {line_number}: continuation without a statement")
            statements[-1][1].append(stripped[1:])
        else:
            statements.append((line_number, [stripped]))

    cell, ports, ended, found = None, None, False, {}
    for line_number, pieces in statements:
        line = " ".join(pieces)
        tokens = TOKEN.findall(line)
        head = tokens[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise SchematicError(f"line {line_number}: a second .subckt")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise SchematicError(f"line {line_number}: .subckt without a name or with parameters")
            cell, ports = tokens[1], tokens[2:]
        elif head == ".ends":
            if cell is None or ended:
                raise SchematicError(f"line {line_number}: .ends without its .subckt")
            ended = True
        elif head.startswith("."):
            raise SchematicError(f"line {line_number}: {tokens[0]} in the netlist, which must hold devices only")
        elif cell is None or ended:
            raise SchematicError(f"line {line_number}: {tokens[0]} outside the .subckt")
        elif head.startswith("x"):
            name, device = _device(line_number, tokens)
            if name in found:
                raise SchematicError(f"line {line_number}: instance {tokens[0]} appears twice")
            found[name] = device
        else:
            raise SchematicError(f"line {line_number}: {tokens[0]} is not a subcircuit call of the kit")
    if cell is None or not ended:
        raise SchematicError("the netlist holds no complete .subckt")
    return {"cell": cell, "ports": ports, "devices": found}


def _device(line_number, tokens):
    positional = [token for token in tokens if "=" not in token]
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if len(positional) != first:
        raise SchematicError(f"line {line_number}: {tokens[0]} has a node after its parameters")
    if first < 3:
        raise SchematicError(f"line {line_number}: {tokens[0]} has no nodes or no model")
    model = tokens[first - 1]
    if not model.startswith("sky130_fd_pr__"):
        raise SchematicError(f"line {line_number}: {tokens[0]} calls {model}, not a device of the kit")
    parameters = {}
    for token in tokens[first:]:
        key, value = token.split("=", 1)
        parameters[key.lower()] = value.strip("'\"")
    return tokens[0][1:], {"model": model[len("sky130_fd_pr__"):], "nets": tokens[1:first - 1],
                           "parameters": parameters}


def _same(text, value):
    try:
        parsed = float(text)
    except (TypeError, ValueError):
        return False
    return math.isclose(parsed, float(value), rel_tol=1e-9, abs_tol=0.0)


def differences(table, parsed):
    """Every way in which a parsed netlist and the device table disagree, both ways round."""
    found = []
    cell = table.get("cell", "csa")
    if parsed["cell"] != cell:
        found.append(f"the netlist defines {parsed['cell']}, the table {cell}")
    if parsed["ports"] != list(table["ports"]):
        found.append(f"ports {' '.join(parsed['ports'])} differ from the table's {' '.join(table['ports'])}")

    rows = {device["name"]: device for device in table["devices"]}
    for name, device in rows.items():
        instance = parsed["devices"].get(name)
        if instance is None:
            found.append(f"{name} of the table is not in the netlist")
            continue
        device_kind = devices.kind(device["model"])
        if instance["model"] != device["model"]:
            found.append(f"{name} is {instance['model']} in the netlist, {device['model']} in the table")
        nets = [device["nets"][terminal] for terminal in devices.TERMINALS[device_kind]]
        if instance["nets"] != nets:
            found.append(f"{name} connects {' '.join(instance['nets'])} in the netlist, {' '.join(nets)} in the table")
        parameters = instance["parameters"]
        for key in devices.PARAMETERS[device_kind]:
            value = device.get(key, 1 if key == "nf" else None)
            if not _same(parameters.get(key), value):
                found.append(f"{name} has {key}={parameters.get(key)} in the netlist, {value:g} in the table")
        for key in ("m", "mult", "mf"):
            if key in parameters and not _same(parameters[key], 1):
                found.append(f"{name} has the multiplier {key}={parameters[key]}")
    for name in parsed["devices"]:
        if name not in rows:
            found.append(f"{name} of the netlist is not in the table")
    return found


def check_netlist(table, parsed, path=NETLIST):
    found = differences(table, parsed)
    if found:
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        raise SchematicError(f"{path} does not match the table: {found[0]}{more}")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"schematic: {message}\n")


def main(argv=None, prog="python3 -m inigm.schematic"):
    parser = _Parser(prog=prog,
                     description="draw the xschem schematic and symbol of the CSA from its device table",
                     epilog="Paths given are taken from the folder the command starts in, defaults from the "
                            "checkout's root.")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("render", help="write csa.sch and csa.sym from the device table")
    draw.add_argument("--table", type=project.given, help=f"default {TABLE}")
    draw.add_argument("--out", type=project.given, help=f"folder of csa.sch and csa.sym, default {DESIGN}")
    make = commands.add_parser("netlist", help="draw the schematic beside the netlist, netlist it with xschem and "
                                               "hold it to the table")
    make.add_argument("--table", type=project.given, help=f"default {TABLE}")
    make.add_argument("--schematic", type=project.given,
                      help="netlist this schematic instead of one drawn from the table")
    make.add_argument("--out", type=project.given, help=f"default {NETLIST}")
    args = parser.parse_args(argv)

    try:
        project.enter()
        table_path = args.table or TABLE
        if args.command == "render":
            for path in render(table_path, args.out or DESIGN):
                print(path)
            return 0
        try:
            table = devices.load(table_path)
        except devices.TableError as error:
            raise SchematicError(str(error)) from error
        out = Path(args.out or NETLIST)
        drawn = args.schematic or render(table_path, out.parent)[0]
        netlist(drawn, out, table)
        print(out)
    except (ValueError, OSError) as error:
        print(f"schematic: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
