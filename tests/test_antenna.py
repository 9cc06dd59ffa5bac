"""The antenna step on the trim cell, with and without the planted long wire, and when it cannot run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/antenna_long_wire.patch"
VIOLATION = re.compile(r"^ {4}(\S+) at \((\S+), (\S+)\) in (\S+), net (\S+)(, ratio (\S+))?$")

# Stand-ins for the kit's run_drc.py
SLOW_DECK = """import os, sys, time
open(sys.argv[0] + ".pid", "w").write(str(os.getpid()))
time.sleep(60)
"""
WRITING_DECK = """import sys
run_dir = [argument for argument in sys.argv if argument.startswith("--run_dir=")][0][10:]
open(run_dir + "/epigap_trim_epigap_trim_antenna.lyrdb", "w").write({report!r})
"""
EMPTY_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>epigap_trim</top-cell>
 <categories/>
 <cells/>
 <items/>
</report-database>
"""


def python():
    # The layout scripts and the step need the klayout module, which the test's own Python lacks
    return os.environ.get("PYTHON_EXE", "python3")


def copy_project(folder, patch=None):
    for path in ("layout/epigap_trim.py", "tapeout/antenna.py"):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder, check=True)


def build_trim(folder):
    (folder / "build/tmp").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(folder / "build/tmp"))
    subprocess.run([python(), "layout/epigap_trim.py"], cwd=folder, env=environment, check=True)


def run_step(folder, *arguments, environment=None):
    done = subprocess.run([python(), "tapeout/antenna.py", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr)
    return done


def fake_kit(folder, body):
    deck = folder / "kit/ihp-sg13g2/libs.tech/klayout/tech/drc"
    (deck / "rule_decks").mkdir(parents=True)
    (deck / "rule_decks/antenna.drc").write_text("")
    (deck / "run_drc.py").write_text(body)
    return dict(os.environ, PDK_ROOT=str(folder / "kit")), deck / "run_drc.py"


def test_long_wire_on_trim0_fails(tmp_path):
    copy_project(tmp_path, PATCH)
    build_trim(tmp_path)
    done = run_step(tmp_path, "trim")
    assert done.returncode == 1
    assert re.search(r"^trim +FAIL +\d+ violations", done.stdout, re.M)

    violations = [VIOLATION.match(line) for line in done.stdout.splitlines() if line.startswith("    ")]
    assert violations and all(violations)
    assert {match[5] for match in violations} == {"TRIM0"}
    assert {match[1] for match in violations} >= {"Ant.b_Metal3"}
    assert all(match[1].startswith("Ant.b_") and float(match[7]) > 200 for match in violations)


def test_trim_as_drawn_passes(tmp_path):
    copy_project(tmp_path)
    build_trim(tmp_path)
    done = run_step(tmp_path, "trim")
    assert done.returncode == 0
    assert re.search(r"^trim +pass +0 violations", done.stdout, re.M)
    assert "antenna: pass" in done.stdout


def test_missing_gds_fails(tmp_path):
    copy_project(tmp_path)
    done = run_step(tmp_path, "trim")
    assert done.returncode == 1
    assert "epigap_trim.gds not found" in done.stdout


def test_missing_deck_fails(tmp_path):
    copy_project(tmp_path)
    build_trim(tmp_path)
    (tmp_path / "kit").mkdir()
    done = run_step(tmp_path, "trim", environment=dict(os.environ, PDK_ROOT=str(tmp_path / "kit")))
    assert done.returncode == 1
    assert "run_drc.py not found" in done.stdout


def test_deck_over_time_fails_and_is_ended(tmp_path):
    copy_project(tmp_path)
    build_trim(tmp_path)
    environment, deck = fake_kit(tmp_path, SLOW_DECK)
    done = run_step(tmp_path, "--limit", "2", "trim", environment=environment)
    assert done.returncode == 1
    assert "did not finish within 2 s" in done.stdout
    pid = int(Path(f"{deck}.pid").read_text())
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)


def test_unreadable_report_fails(tmp_path):
    copy_project(tmp_path)
    build_trim(tmp_path)
    environment, _ = fake_kit(tmp_path, WRITING_DECK.format(report="no report"))
    done = run_step(tmp_path, "trim", environment=environment)
    assert done.returncode == 1
    assert "cannot read" in done.stdout


def test_report_without_rules_fails(tmp_path):
    copy_project(tmp_path)
    build_trim(tmp_path)
    environment, _ = fake_kit(tmp_path, WRITING_DECK.format(report=EMPTY_REPORT))
    done = run_step(tmp_path, "trim", environment=environment)
    assert done.returncode == 1
    assert "report lacks the rules Ant.a" in done.stdout
