"""Known-answer tests of benches/decim.py, the logic benches' runner (the `decim` command bench).

Its reading of the benches' output and of compiler warnings, on typed-in outputs: a count of 0 and of 3, the
last count taken, the state logic's bench's verdict against its check lines, a missing or garbled line
refused. Its failure paths, on real runs: a tool missing from
PATH, a compile that fails and a bench with no final count each exit non-zero with no figure. The
decimator's own bench runs in the sign-off (logic_bench) and in `make decim`.
"""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, load_script, path_with_only

SCRIPT = ROOT / "benches" / "decim.py"
decim = load_script(SCRIPT, "decim_bench")


def bench_output(failures, words=506, checks=65143, signature="17be23ab"):
    return (f"DECIM_TB DC u=0 mean_word=0.00 expected=0.00\n"
            f"DECIM_TB words = {words}\nDECIM_TB checks = {checks}\n"
            f"DECIM_TB signature = {signature}\nDECIM_TB failures = {failures}\n"
            f"tests/decim_tb.sv:199: $finish called at 169617144078 (1ps)\n")


def test_read_bench_zero_and_three():
    assert decim.read_bench(bench_output(0)) == {"failures": 0, "words": 506, "checks": 65143,
                                                 "signature": "17be23ab"}
    got = decim.read_bench(bench_output(3, words=12, signature="0000ABCD"))
    assert got["failures"] == 3 and got["words"] == 12 and got["signature"] == "0000abcd"


def test_read_bench_takes_the_last_count():
    text = "DECIM_TB failures = 7\n" + bench_output(2)
    assert decim.read_bench(text)["failures"] == 2
    text = bench_output(0) + "DECIM_TB failures = 5\n"
    assert decim.read_bench(text)["failures"] == 5


@pytest.mark.parametrize("broken", [
    bench_output(0).replace("DECIM_TB failures = 0\n", ""),            # no final count
    bench_output(0).replace("failures = 0", "failures = x"),            # garbled
    bench_output(0).replace("failures = 0", "failures = -1"),           # not a count
    bench_output(0).replace("failures = 0", "failures ="),              # empty
    bench_output(0).replace("DECIM_TB words = 506\n", ""),              # no word count
    "",
])
def test_read_bench_refuses(broken):
    with pytest.raises(decim.BenchError):
        decim.read_bench(broken)


def test_count_warnings():
    verilator_log = ("%Warning-WIDTHTRUNC: rtl/jb_decim.sv:70:13: Operator ASSIGNDLY expects 14 bits\n"
                     "                     ... For warning description see https://verilator.org\n"
                     "%Warning-UNUSEDSIGNAL: tests/decim_tb.sv:5:3: Signal is not used: 'x'\n"
                     "- V e r i l a t i o n   R e p o r t\n")
    icarus_log = "tests/decim_tb.sv:150: warning: Static variable initialization requires ...\n"
    assert decim.count_warnings(verilator_log) == 2
    assert decim.count_warnings(icarus_log) == 1
    assert decim.count_warnings("- Verilator: Built from 0.030 MB sources\n") == 0


def run_script(env=None, cwd=ROOT):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=300)


def test_missing_tool_fails(tmp_path):
    # a PATH that has everything the script needs but Verilator
    bin_dir = path_with_only(tmp_path / "bin", ("iverilog", "vvp", "make"))
    done = run_script(env=dict(os.environ, PATH=bin_dir, SIGNOFF_DIR=str(tmp_path / "run")))
    assert done.returncode != 0
    assert "failures" not in done.stdout
    assert "verilator" in done.stderr


def copy_project(tmp_path):
    """The script and the three sources in a copy of the project's layout."""
    for rel in ["benches/decim.py", "rtl/jb_decim.sv", "tests/decim_src.sv", "tests/decim_tb.sv"]:
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    return tmp_path


def run_copy(project):
    """The copy's script, run from the copy, outside any signoff run folder."""
    return subprocess.run([sys.executable, str(project / "benches" / "decim.py")], cwd=project,
                          capture_output=True, text=True, timeout=300,
                          env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})


def test_compile_failure_fails(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl" / "jb_decim.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    done = run_copy(project)
    assert done.returncode != 0
    assert "failures" not in done.stdout
    assert "iverilog failed" in done.stderr


def test_bench_without_count_fails(tmp_path):
    project = copy_project(tmp_path)
    tb = project / "tests" / "decim_tb.sv"
    text = tb.read_text()
    assert '$display("DECIM_TB failures = %0d", n_fail);' in text
    tb.write_text(text.replace('$display("DECIM_TB failures = %0d", n_fail);', ""))
    done = run_copy(project)
    assert done.returncode != 0
    assert "failures" not in done.stdout
    assert "no 'DECIM_TB failures' line" in done.stderr


def ctrl_output(verdicts, final):
    lines = [f"JB_CTRL_TB CHECK check_{k}/hold {'':30} {v}  after edges 1..34 high"
             for k, v in enumerate(verdicts)]
    return "\n".join(lines + [final, "rtl/jb_ctrl_tb.sv:263: $finish called at 1083264000 (1ps)"]) + "\n"


def test_read_ctrl_bench_pass_and_fail():
    assert decim.read_ctrl_bench(ctrl_output(["PASS"] * 34, "JB_CTRL_TB PASS")) == (0, 34)
    text = ctrl_output(["PASS", "FAIL", "PASS", "FAIL", "FAIL"], "JB_CTRL_TB FAIL 3 checks")
    assert decim.read_ctrl_bench(text) == (3, 5)


@pytest.mark.parametrize("broken", [
    ctrl_output(["PASS"] * 3, "JB_CTRL_TB DONE"),                    # no verdict
    ctrl_output([], "JB_CTRL_TB PASS"),                              # no check
    ctrl_output(["PASS", "FAIL"], "JB_CTRL_TB PASS"),                # verdict against the checks
    ctrl_output(["FAIL", "FAIL"], "JB_CTRL_TB FAIL 1 checks"),
    "",
])
def test_read_ctrl_bench_refuses(broken):
    with pytest.raises(decim.BenchError):
        decim.read_ctrl_bench(broken)
