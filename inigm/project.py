import argparse
import hashlib
import os
from pathlib import Path


class ProjectError(ValueError):
    pass


def root(start=None):
    """The checkout that holds the folder start (default: the working folder)."""
    start = Path(start or Path.cwd()).resolve()
    for folder in (start, *start.parents):
        if (folder / "pyproject.toml").is_file() and (folder / "inigm" / "__init__.py").is_file():
            return folder
    raise ProjectError(f"{start} lies in no checkout of inigm: no folder above it holds pyproject.toml and inigm/")


def given(path):
    """A path named on the command line, taken from the folder the command was started in."""
    return None if path is None else Path(path).resolve()


def shown(path):
    """A path as reports name it: from the working folder when it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path


def enter(start=None):
    """Work from the checkout's root, where every default path of the package is rooted."""
    folder = root(start)
    os.chdir(folder)
    return folder


def cores():
    """The cores that this process may run on, as taskset gives them."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def count(text):
    """A count of one or more, such as the runs at a time of -j."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def netlist_key(path):
    """A folder name for the runs of one netlist: its path from the root of the checkout it runs in, or
    its name and a hash of its whole path where it lies outside, so runs of two netlists never share a
    folder."""
    path = Path(path).resolve()
    try:
        relative = path.relative_to(root())
    except (ProjectError, ValueError):
        relative = None
    if relative is not None and relative.parts:
        return "_".join(relative.with_suffix("").parts)
    digest = hashlib.sha1(str(path).encode()).hexdigest()[:8]
    return f"{path.stem}_{digest}"
