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


def test_a_hanging_test_fails(tmp_path):
    hang = tmp_path / "test_hang.py"
    hang.write_text("def test_hang():\n    while True:\n        pass\n")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "-c", str(ROOT / "pyproject.toml"), "--rootdir", str(tmp_path),
                             "-o", "timeout=2", str(hang)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stdout
    assert "Timeout" in result.stdout + result.stderr


def test_every_test_has_a_time_out():
    options = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["pytest"]["ini_options"]
    assert 0 < options["timeout"] <= 1800
