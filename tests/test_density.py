"""The density step on a copy of the project with fill let into the macro."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/faults/macro_metal3_fill.patch"


def test_fill_inside_the_macro_fails_the_step(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, and the layout scripts and the density step need its klayout module"

    copy = tmp_path / "epigap"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, check=True)

    build = subprocess.run(["make", "gds"], cwd=copy, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    step = subprocess.run([python, "tapeout/density.py"], cwd=copy, capture_output=True, text=True)
    output = step.stdout + step.stderr
    assert step.returncode != 0, output
    assert "density: the tile FAILS" in output, output
    assert re.search(r"^  \d+ Metal3 fill shapes inside the macro's outline$", output, re.MULTILINE), output

    # Every other layer keeps its marker, so Metal3 is the only one with fill inside
    assert not re.search(r"^  \d+ (?!Metal3)\w+ fill shapes inside", output, re.MULTILINE), output
