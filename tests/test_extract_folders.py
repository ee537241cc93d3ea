import os
import re
import shlex
import subprocess
from pathlib import PurePosixPath

import pytest

from conftest import ROOT

# signoff run's folder for signoff/pilot.toml, which every signoff command empties when it is its --out
REPORT = PurePosixPath("build/signoff/pilot")
SIGNOFF = PurePosixPath("build/signoff")


def commands(target):
    """The commands that make runs for a target and its prerequisites from a clean build, one a line."""
    done = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), target], capture_output=True, text=True, check=True)
    return done.stdout.replace("\\\n", " ").splitlines()


def extract_folders(lines):
    """The --out folder of every signoff extract among the commands, None where it gives none."""
    folders = []
    for line in lines:
        if not re.match(r"\s*signoff extract\s", line):
            continue
        words = shlex.split(line)
        given = [words[index + 1] for index, word in enumerate(words[:-1]) if word == "--out"]
        given += [word.split("=", 1)[1] for word in words if word.startswith("--out=")]
        folders.append(given[-1] if given else None)
    return folders


def faults(lines):
    found = []
    for folder in extract_folders(lines):
        if folder is None:
            found.append("signoff extract without --out empties a folder under build/signoff")
            continue
        path = PurePosixPath(os.path.normpath(folder))
        if path.is_relative_to(SIGNOFF) or REPORT.is_relative_to(path):
            found.append(f"signoff extract --out {folder} empties the report in {REPORT}")
    return found


@pytest.mark.parametrize("target", ["loads", "targets", "extract", "lib", "signoff"])
def test_extractions_keep_out_of_the_signoff_report(target):
    lines = commands(target)
    assert extract_folders(lines), f"make {target} runs no signoff extract"
    assert faults(lines) == []


def test_loads_extracts_the_kit_cells_into_a_folder_of_its_own():
    lines = [line for line in commands("loads") if "sg13g2_inv_1" in line and "signoff extract" in line]
    assert extract_folders(lines) == ["build/loads/extract"]


@pytest.mark.parametrize("line", [
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --to build/loads/kit",
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --out build/signoff/pilot",
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --out=build/signoff/pilot/",
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --out build/signoff",
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --out build",
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --out build/loads/../signoff/kit",
    "  signoff extract signoff/pilot.toml --out build/loads/extract sg13g2_inv_1 --out build/signoff/pilot",
])
def test_an_extraction_into_the_report_fails(line):
    assert len(faults([line])) == 1


@pytest.mark.parametrize("line", [
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --to build/loads/kit --out build/loads/extract",
    "signoff extract signoff/pilot.toml sg13g2_inv_1 --out build/signoffs",
    "echo signoff extract without --out",
])
def test_an_extraction_elsewhere_passes(line):
    assert faults([line]) == []
