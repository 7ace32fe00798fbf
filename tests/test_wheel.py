"""The package as a user installs it: a wheel built offline, installed into a fresh virtual environment."""

import json
import os
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

from localclockcells.params import CellParams

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("pyproject.toml", "README.md", "localclockcells", "cells")

# runs inside the virtual environment, from a folder outside the repository
DRAW = """
import json, sys
import klayout.db as db
import localclockcells

cases = json.loads(sys.argv[1])
library = db.Library.library_by_name("localclockcells")
result = {"package": localclockcells.__file__, "names": library.layout().pcell_names(), "cells": {}}
layout = db.Layout()
layout.dbu = 0.001
for cell, sets in cases.items():
    for name, values in sets.items():
        top = layout.create_cell(cell, "localclockcells", values)
        box = top.dbbox()
        shapes = sum(top.shapes(index).size() for index in layout.layer_indexes())
        result["cells"][cell + "/" + name] = [top.is_library_cell(), shapes, [box.left, box.bottom, box.right, box.top]]
print(json.dumps(result))
"""


def cells():
    return sorted(folder.name for folder in (ROOT / "cells").iterdir() if (folder / "params.toml").exists())


def sets(cell):
    """The default set and the first other listed set of a cell."""
    params = CellParams.of(cell)
    return {entry["name"]: params.set(entry["name"]) for entry in params.sets[:2]}


def run(command, cwd, env):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=600)


def install(tmp_path, patch=None):
    """Builds the wheel of a copy of the sources and installs it; returns (wheel, venv python, env)."""
    source = tmp_path / "source"
    source.mkdir()
    for name in SOURCES:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, source / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy(ROOT / name, source / name)
    env = {key: value for key, value in os.environ.items() if not key.startswith(("PYTHON", "PIP_", "VIRTUAL_ENV"))}
    env["PIP_DISABLE_PIP_VERSION_CHECK"] = "1"
    if patch:
        applied = run(["git", "apply", "-p1", str(patch)], source, env)
        assert applied.returncode == 0, applied.stderr

    built = run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "--no-index",
                 "-w", str(tmp_path / "dist"), str(source)], tmp_path, env)
    assert built.returncode == 0, built.stdout + built.stderr
    wheel, = (tmp_path / "dist").glob("localclockcells-*.whl")

    venv = tmp_path / "venv"
    made = run([sys.executable, "-m", "venv", "--system-site-packages", str(venv)], tmp_path, env)
    assert made.returncode == 0, made.stderr
    python = venv / "bin" / "python"
    installed = run([str(python), "-m", "pip", "install", "--no-deps", "--no-index", str(wheel)], tmp_path, env)
    assert installed.returncode == 0, installed.stdout + installed.stderr
    return wheel, python, env


def draw(tmp_path, python, env, cases):
    work = tmp_path / "work"
    work.mkdir()
    return run([str(python), "-c", DRAW, json.dumps(cases)], work, env)


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    path = tmp_path_factory.mktemp("wheel")
    return path, *install(path)


def test_wheel_carries_every_cell(installed):
    _, wheel, _, _ = installed
    names = set(zipfile.ZipFile(wheel).namelist())
    assert "localclockcells/klayout/pymacros/localclockcells.lym" in names
    for cell in cells():
        for suffix in (".py", ".cdl", ".lef", ".v"):
            assert f"localclockcells/cells/{cell}/{cell}{suffix}" in names
        assert f"localclockcells/cells/{cell}/params.toml" in names


def test_installed_library_draws_every_cell(installed):
    tmp_path, _, python, env = installed
    cases = {cell: sets(cell) for cell in cells()}
    done = draw(tmp_path, python, env, cases)
    assert done.returncode == 0, done.stderr
    result = json.loads(done.stdout.splitlines()[-1])
    assert Path(result["package"]).is_relative_to(tmp_path / "venv")
    assert sorted(result["names"]) == cells()

    import klayout.db as db
    from localclockcells.library import draw_cell

    for cell, chosen in cases.items():
        assert len(chosen) == 2, f"{cell} lists no set besides default"
        for name, values in chosen.items():
            layout = db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell(cell)
            draw_cell(layout, top, cell, values)
            box = top.dbbox()
            proxy, shapes, drawn = result["cells"][f"{cell}/{name}"]
            assert proxy
            expected = sum(top.shapes(index).size() for index in layout.layer_indexes())
            assert shapes > 100 and shapes == expected, f"{cell}/{name}"
            assert drawn == pytest.approx([box.left, box.bottom, box.right, box.top], abs=1e-6), f"{cell}/{name}"


def test_old_package_layout_fails(tmp_path):
    _, python, env = install(tmp_path, ROOT / "tests" / "faults" / "old_package_layout.patch")
    done = draw(tmp_path, python, env, {cell: sets(cell) for cell in cells()})
    assert done.returncode != 0
    assert "FileNotFoundError" in done.stderr
