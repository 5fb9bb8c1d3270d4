# ------------------------------------------------------------------
# conftest.py   shared fixtures for the tests
# ------------------------------------------------------------------

import json
import shlex
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def stand_in(tmp_path, lines, code=0):
    """Write a shell script that prints the lines and exits with the code, in place of ngspice."""
    script = tmp_path / "ngspice-stand-in"
    echoes = "".join(f"echo {shlex.quote(line)}\n" for line in lines)
    script.write_text(f"#!/bin/sh\n{echoes}exit {code}\n")
    script.chmod(0o755)
    return str(script)


def netlist_with_lines(tmp_path, source, lines):
    """A copy of a case netlist with lines added before .ends."""
    text = source.read_text()
    assert ".ends" in text
    copy = tmp_path / source.name
    copy.write_text(text.replace(".ends", "\n".join([*lines, ".ends"])))
    return copy


def edited_copy(tmp_path, source, old, new):
    """A copy of a case file in tmp_path with one piece of text replaced, which must be found."""
    text = source.read_text()
    assert old in text
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new))
    return copy


def make(target):
    subprocess.run(["make", "-C", str(ROOT), target], check=True, capture_output=True, text=True)


@pytest.fixture(scope="session")
def sampler_gds():
    make("layout")
    return BUILD / "gds" / "phase_sampler.gds"


@pytest.fixture(scope="session")
def sampler_record(sampler_gds):
    return json.loads(sampler_gds.with_suffix(".json").read_text())


@pytest.fixture(scope="session")
def device_folder(sampler_gds):
    return BUILD / "devices"
