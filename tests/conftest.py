"""Shared by the tests: the environment in which ngspice runs a bench (the kit's OSDI models, one
thread, the project's root on the source path), written by `make spiceinit`."""
import importlib.util
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICEINIT = ROOT / "build" / "spiceinit" / ".spiceinit"


def require_tool(name):
    """The path of the program name; a test that needs it fails (never skips) when it is missing."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def load_script(path, name):
    """The project's script at path, loaded as the module name, so that a test calls its functions."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def path_with_only(folder, tools):
    """A folder for PATH holding links to just these programs (a test of a script's missing-tool exit)."""
    folder.mkdir()
    for tool in tools:
        os.symlink(require_tool(tool), folder / tool)
    return str(folder)


@pytest.fixture(scope="session")
def ngspice_env():
    require_tool("ngspice")
    made = subprocess.run(["make", "-s", "spiceinit"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0 or not SPICEINIT.is_file():
        pytest.fail(f"`make -s spiceinit` did not write {SPICEINIT}:\n{made.stdout}{made.stderr}")
    if "osdi " not in SPICEINIT.read_text():
        pytest.fail(f"{SPICEINIT} loads no OSDI model (kit missing under PDK_ROOT?); remove it and rerun")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(SPICEINIT.parent), PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def run_deck(deck, name, env, tmp_path):
    """Writes deck to tmp_path/NAME.sp, runs it with ngspice from the repository root, keeps the
    output beside it as NAME.log and returns that output."""
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    (tmp_path / f"{name}.log").write_text(log)
    return log


def read_figures(text, pattern):
    """{name: float, or the text printed where it is not a number} of the lines matching pattern."""
    figures = {}
    for line in text.splitlines():
        m = re.match(pattern, line)
        if m:
            try:
                figures[m[1]] = float(m[2])
            except ValueError:
                figures[m[1]] = m[2]
    return figures
