# ------------------------------------------------------------------
# test_make.py   set-up of a checkout by make
# ------------------------------------------------------------------

import subprocess
import sys
import tomllib

from conftest import ROOT, make


def test_setup_installs_the_dependencies_only():
    result = subprocess.run(["make", "-C", str(ROOT), "-n", "-B", "build/setup.stamp"],
                            check=True, capture_output=True, text=True)
    installs = [line for line in result.stdout.splitlines() if "pip install" in line]
    assert installs, result.stdout
    for line in installs:
        words = line.split()
        assert "-e" not in words and "--editable" not in words, line
        assert not any(word.strip("'\"").startswith(".") for word in words), line


def test_setup_lists_every_dependency():
    make("build/requirements.txt")
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    expected = project["dependencies"] + project["optional-dependencies"]["test"]
    assert (ROOT / "build" / "requirements.txt").read_text().split() == expected


def test_checkout_imports_its_own_tree():
    result = subprocess.run([sys.executable, "-c", "import kauprim; print(kauprim.__file__)"],
                            cwd=ROOT, check=True, capture_output=True, text=True)
    assert result.stdout.strip() == str(ROOT / "kauprim" / "__init__.py")
