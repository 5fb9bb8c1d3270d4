# ------------------------------------------------------------------
# test_make.py   set-up of a checkout by make
# ------------------------------------------------------------------

import subprocess
import sys
import tomllib

from conftest import ROOT


def setup_commands():
    result = subprocess.run(["make", "-C", str(ROOT), "-n", "-B", "build/setup.stamp"],
                            check=True, capture_output=True, text=True)
    return result.stdout


def test_setup_installs_the_dependencies_only():
    commands = setup_commands()
    installs = [line for line in commands.splitlines() if "pip install" in line]
    assert installs, commands
    for line in installs:
        words = line.split()
        assert "-e" not in words and "--editable" not in words, line
        assert not any(word.strip("'\"").startswith(".") for word in words), line


def test_setup_lists_every_dependency(tmp_path):
    # the command that writes the requirements, run on its own
    commands = setup_commands().replace("\\\n", " ")
    writer = next(line for line in commands.splitlines() if "requirements.txt" in line
                  and "pip install" not in line)
    writer = writer.replace("> build/requirements.txt", f"> {tmp_path / 'requirements.txt'}")
    writer = writer.replace("python3 ", f"{sys.executable} ", 1)
    subprocess.run(writer, shell=True, cwd=ROOT, check=True)

    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    expected = project["dependencies"] + project["optional-dependencies"]["test"]
    assert (tmp_path / "requirements.txt").read_text().split() == expected


def test_checkout_imports_its_own_tree():
    result = subprocess.run([sys.executable, "-c", "import kauprim; print(kauprim.__file__)"],
                            cwd=ROOT, check=True, capture_output=True, text=True)
    assert result.stdout.strip() == str(ROOT / "kauprim" / "__init__.py")
