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
