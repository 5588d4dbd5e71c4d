import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from inigm import project, specification
from inigm.specification import LIMITS
from inigm.kit import KitError, kit_file

MODELS = Path("build/models")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("typ", "low", "high")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_corners(limits=LIMITS):
    """The [[corner]] tables of a limits file, by name."""
    path = Path(limits)
    table = specification.load(path, CornerError)
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete: {error}") from error
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} names process {corner.process}")
        if corner.res not in LEVELS or corner.cap not in LEVELS:
            raise CornerError(f"{path}: corner {corner.name} has res {corner.res}, cap {corner.cap}")
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name} is listed twice")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} has no [[corner]] table")
    return corners


def kit_library():
    try:
        return kit_file("libs.tech/combined/sky130.lib.spice")
    except KitError as error:
        raise CornerError(str(error)) from None


def _section(path, name):
    """Dot cards of one section of a model library, nested sections written out and paths made whole."""
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise CornerError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process, res="typ", cap="typ", mismatch=False, library=None):
    """The lines that load the FET models of process with the passives of the given levels."""
    if process not in PROCESSES:
        raise CornerError(f"unknown process {process}")
    if res not in LEVELS or cap not in LEVELS:
        raise CornerError(f"unknown passive level: res {res}, cap {cap}")
    # The kit has res_typical__cap_typical or res_L__cap_L files only, so typ goes with typ.
    if (res == "typ") != (cap == "typ"):
        raise CornerError(f"res {res} and cap {cap} must both be typ or both be low or high")
    text = "\n".join(_section(Path(library or kit_library()), process + ("_mm" if mismatch else "")))

    # the kit pairs its passive corners with tt only, so they are swapped in here
    if res != "typ":
        for old in ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"):
            if old not in text:
                raise CornerError(f"section {process} of the kit library has no {old} to replace")
        text = text.replace("parameters_res_nom", f"parameters_res_{res}")
        text = text.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")

    # every file it loads
    for path in re.findall(r"^\.include (\S+)", text, re.M):
        if not Path(path).is_file():
            raise CornerError(f"model file {path} does not exist")
    return text.split("\n")


def write_models(corners, folder=MODELS, library=None):
    """Write FOLDER/NAME.spice for every corner; returns the paths.

    The first line names the kit library that the file was written from, so that a run can refuse a
    file whose kit paths belong to another PDK_ROOT.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(library or kit_library()).resolve()
    written = []
    for corner in corners.values():
        lines = [f"* {corner.name}: process {corner.process}, res {corner.res}, cap {corner.cap}, from {library}"]
        lines += model_lines(corner.process, corner.res, corner.cap, library=library)
        path = folder / f"{corner.name}.spice"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


def check_models(path, library=None):
    """Refuse a corner model file that is missing or was written from another kit library than the one
    that PDK_ROOT gives now."""
    path = Path(path)
    try:
        with open(path) as stream:
            first = stream.readline()
    except OSError as error:
        raise CornerError(f"cannot read the model file {path}: {error}") from None
    match = re.search(r", from (\S+)$", first.strip())
    if not first.startswith("* ") or not match:
        raise CornerError(f"{path} does not name the kit library it was written from; make models writes it again")
    wanted = Path(library or kit_library()).resolve()
    if Path(match[1]) != wanted:
        raise CornerError(f"{path} was written from {match[1]}, but PDK_ROOT now gives {wanted}; "
                          "make models writes it again")
    return path


def main(argv=None, prog="python3 -m inigm.corners"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="write the corner model files of the batch runner and CACE")
    parser.add_argument("--limits", type=project.given, help=f"default {LIMITS}")
    parser.add_argument("--out", type=project.given, help=f"default {MODELS}")
    args = parser.parse_args(argv)
    try:
        project.enter()
        for path in write_models(read_corners(args.limits or LIMITS), args.out or MODELS):
            print(path)
    except ValueError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
