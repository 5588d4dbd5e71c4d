import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def laid_out(tmp_path_factory):
    """A copy of the checkout's layout sources with one good layout built in it."""
    copy = tmp_path_factory.mktemp("project")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, copy / name)
    for name in ("layout", "design", "inigm"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    done = make_layout(copy)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy, (copy / "build/csa/csa.gds").read_bytes()


def make_layout(folder):
    return subprocess.run(["make", "--no-print-directory", "layout", f"PYTHON={sys.executable}"], cwd=folder,
                          capture_output=True, text=True, timeout=600, env=os.environ | {"PYTHONPATH": str(folder)})


def edit_table(folder, old, new):
    table = folder / "design/csa/sizes.yaml"
    text = (ROOT / "design/csa/sizes.yaml").read_text()
    assert old in text
    table.write_text(text.replace(old, new, 1))
    gds = folder / "build/csa/csa.gds"
    stamp = table.stat().st_mtime - 10
    os.utime(gds, (stamp, stamp))


@pytest.mark.parametrize("old, new, message", [
    ("devices:\n", "devices: [\n", "cannot read"),
    ("  w: 13.0\n  l: 0.15\n  nf: 4\n", "  w: -13.0\n  l: 0.15\n  nf: 4\n", "needs a positive w"),
    ("  l: 12.5\n", "  l: 40.0\n", "do not fit the row's lmax"),
], ids=["garbled", "negative_width", "not_drawable"])
def test_a_bad_table_keeps_the_last_good_layout(laid_out, old, new, message):
    folder, good = laid_out
    edit_table(folder, old, new)
    done = make_layout(folder)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert (folder / "build/csa/csa.gds").read_bytes() == good
