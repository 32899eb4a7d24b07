"""The clock generator's state logic (rtl/jb_ctrl.sv, the reset hold) against its own bench.

rtl/jb_ctrl_tb.sv drives in = {porb, pd, test, clk} at 384 kHz, gates the logic's clock with its
clk_en as the channel does, and checks hold and clk_en edge by edge against the header of
rtl/jb_ctrl.sv; it prints one "JB_CTRL_TB CHECK name PASS|FAIL" line per check and ends with
"JB_CTRL_TB PASS" or "JB_CTRL_TB FAIL <n> checks". Each test compiles the bench with Icarus
(iverilog -g2012) in a temporary folder and runs it with vvp; the real logic must pass. Each planted
fault tests/faults/ctrl_*.patch, applied to a copy of rtl/jb_ctrl.sv, must make the bench fail, and
fail the checks that its "Fails:" line names, each of which the real logic passes.
A run takes well under a second.
"""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, require_tool

RTL = ROOT / "rtl" / "jb_ctrl.sv"
BENCH = ROOT / "rtl" / "jb_ctrl_tb.sv"
FAULTS = sorted((ROOT / "tests" / "faults").glob("ctrl_*.patch"))
CHECK = r"JB_CTRL_TB CHECK (\S+)\s+(PASS|FAIL)\b"


def run_bench(design, folder):
    """Compiles design (a jb_ctrl.sv) with the bench in folder and runs it:
    (vvp's exit code, its output, {check: 'PASS' or 'FAIL'})."""
    vvp = folder / "jb_ctrl_tb.vvp"
    made = subprocess.run([require_tool("iverilog"), "-g2012", "-s", "jb_ctrl_tb", "-o", str(vvp),
                           str(design), str(BENCH)], cwd=folder, capture_output=True, text=True)
    if made.returncode != 0:
        pytest.fail(f"iverilog failed on {design}:\n{made.stdout}{made.stderr}")
    done = subprocess.run([require_tool("vvp"), "-n", str(vvp)], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / "jb_ctrl_tb.log").write_text(log)
    return done.returncode, log, dict(re.findall(CHECK, log))


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """The bench on the real rtl/jb_ctrl.sv, run once for the module."""
    return run_bench(RTL, tmp_path_factory.mktemp("ctrl_real"))


def test_ctrl_bench_passes(real):
    rc, log, checks = real
    assert len(checks) >= 30, f"the bench printed {len(checks)} checks:\n{log}"
    failed = [name for name, verdict in checks.items() if verdict == "FAIL"]
    assert not failed and "JB_CTRL_TB PASS" in log and rc == 0, \
        f"rtl/jb_ctrl.sv fails {failed} (vvp exit {rc}):\n{log}"


def test_ctrl_faults_present():
    assert len(FAULTS) >= 2, "fewer than two tests/faults/ctrl_*.patch"


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_ctrl_bench_fails_on_fault(patch, real, tmp_path):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), f"{patch.name}: first line is not the notice"
    named = re.search(r"^Fails: (.+)$", text, re.M)
    assert named, f"{patch.name}: no 'Fails:' line"
    must_fail = named[1].split()
    # the names must be checks that the real logic passes
    assert all(real[2].get(c) == "PASS" for c in must_fail), \
        f"{patch.name}: {must_fail} are not all passing checks on the real logic: {real[2]}"

    copy = tmp_path / "rtl" / "jb_ctrl.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    applied = subprocess.run([require_tool("patch"), "-p1", "--forward", "--no-backup-if-mismatch",
                              "-d", str(tmp_path), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"
    assert copy.read_text() != RTL.read_text()

    rc, log, checks = run_bench(copy, tmp_path)
    assert rc != 0, f"{patch.name}: vvp exited 0:\n{log}"
    assert re.search(r"^JB_CTRL_TB FAIL \d+ checks$", log, re.M), f"{patch.name}: no FAIL line:\n{log}"
    assert "JB_CTRL_TB PASS" not in log
    missed = [c for c in must_fail if checks.get(c) != "FAIL"]
    assert not missed, f"{patch.name}: {missed} did not fail:\n{log}"
