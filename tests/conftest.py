import shutil
import subprocess
from pathlib import Path

import pytest

from inigm import specification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "csa.limits.toml"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def ngspice(tmp_path_factory):
    """Run a deck in batch mode in its own folder, one thread, and return the folder."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, name="deck"):
        folder = tmp_path_factory.mktemp(name)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / f"{name}.cir").write_text(deck)
        result = subprocess.run([program, "-b", f"{name}.cir"], cwd=folder,
                                capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return folder

    return run


@pytest.fixture(scope="session")
def limits():
    return {row.name: row for row in specification.read_rows(LIMITS)}


@pytest.fixture
def within_limit(limits):
    """Whether a figure meets the min and max of a row of the specification."""

    def check(row_name, value):
        return limits[row_name].meets(value)

    return check
