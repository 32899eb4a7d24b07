#!/usr/bin/env python3
"""decim: the self-checking benches of the project's logic, the sinc-squared decimator in Icarus and in
Verilator, and the clock generator's state logic in Icarus (RTL; a command bench of signoff/jabot.toml
with no corners).

Compiles rtl/jb_decim.sv with tests/decim_src.sv and tests/decim_tb.sv
  - in Icarus: iverilog -g2012 -Wall, run with vvp;
  - in Verilator: --binary --timing -Wall (warnings kept, not fatal), every variable that the code does
    not set starting random (--x-initial unique, +verilator+rand+reset+2, fixed seed), so that a register
    left out of the reset shows as a wrong output after reset (Verilator has no X);
each in its own folder under $SIGNOFF_DIR (or build/decim when run by hand). The bench ends with
"DECIM_TB failures = N". Failures are added up: each simulator's count, each compiler warning (the
bench and the decimator are lint clean with -Wall; a waiver stands in the source with its reason), and
one more if the two simulators' signatures of the bitstream and words differ.
The state logic rtl/jb_ctrl.sv (run in the channel's transient through d_cosim) adds its own bench,
rtl/jb_ctrl_tb.sv, in Icarus (iverilog -g2012 -Wall; "JB_CTRL_TB PASS" or "JB_CTRL_TB FAIL <n> checks"),
and Verilator's -Wall lint of the logic itself: the bench marks unsampled edges with X, which a two-state
simulator cannot hold, so it does not run in Verilator.

Prints, as "name = value": failures_icarus, failures_verilator, failures_ctrl, lint_warnings, words
(the decimator's words checked, per simulator, the smaller) and the figure
  failures          the sum above
Exits non-zero, printing no figure, when a tool is missing, a compile fails, or a bench's output has no
final count (or an unreadable one).
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "jb_decim.sv", ROOT / "tests" / "decim_src.sv", ROOT / "tests" / "decim_tb.sv"]
TOP = "decim_tb"
SEED = 7  # Verilator's seed for the random start of every variable
TOOLS = ("iverilog", "vvp", "verilator", "make")
CTRL = [ROOT / "rtl" / "jb_ctrl.sv", ROOT / "rtl" / "jb_ctrl_tb.sv"]
CTRL_TOP = "jb_ctrl_tb"


class BenchError(Exception):
    """The bench could not run or gave no count: no figure is printed."""


def read_bench(text):
    """{'failures', 'words', 'checks': int, 'signature': str} from a bench's output. The count is the
    last line that starts with "DECIM_TB failures"; BenchError when it, or any other of these, is
    missing or not a number."""
    out = {}
    for name in ("failures", "words", "checks", "signature"):
        found = re.findall(rf"^DECIM_TB {name}\b(.*)$", text, re.M)
        if not found:
            raise BenchError(f"no 'DECIM_TB {name}' line")
        m = re.fullmatch(r"\s*=\s*([0-9a-fA-F]+)\s*", found[-1])
        if not m or (name != "signature" and not m[1].isdigit()):
            raise BenchError(f"unreadable 'DECIM_TB {name}{found[-1]}'")
        out[name] = m[1].lower() if name == "signature" else int(m[1])
    return out


def read_ctrl_bench(text):
    """(failed checks, checks) from the state logic's bench output: its verdict line "JB_CTRL_TB PASS" or
    "JB_CTRL_TB FAIL <n> checks" and its "JB_CTRL_TB CHECK name PASS|FAIL" lines. BenchError with no
    verdict, no check, or a verdict that disagrees with the checks."""
    checks = re.findall(r"^JB_CTRL_TB CHECK \S+\s+(PASS|FAIL)\b", text, re.M)
    verdict = re.findall(r"^JB_CTRL_TB (PASS|FAIL (\d+) checks)\s*$", text, re.M)
    if not verdict:
        raise BenchError("no 'JB_CTRL_TB PASS' or 'JB_CTRL_TB FAIL <n> checks' line")
    if not checks:
        raise BenchError("no 'JB_CTRL_TB CHECK' line")
    failed = int(verdict[-1][1]) if verdict[-1][1] else 0
    if failed != checks.count("FAIL"):
        raise BenchError(f"the verdict counts {failed} failed checks, the check lines "
                         f"{checks.count('FAIL')}")
    return failed, len(checks)


def count_warnings(text):
    """The compiler warnings in a compile's output: Verilator's %Warning-... lines and Icarus's
    'warning:' lines."""
    return sum(1 for line in text.splitlines()
               if line.startswith("%Warning") or re.search(r":\s*warning:", line, re.I))


def fresh(folder):
    """folder, emptied: each simulator's run starts with nothing of an earlier one."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(cmd, folder, timeout):
    """Runs cmd in folder; (exit code, stdout and stderr together). Keeps the output as a log."""
    done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{pathlib.Path(cmd[0]).name}.log").write_text(log)
    return done.returncode, log


def icarus(folder, sources):
    rc, log = run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", "tb.vvp"] + sources, folder, 120)
    if rc != 0:
        raise BenchError(f"iverilog failed (exit {rc}):\n{log}")
    warnings = count_warnings(log)
    rc, out = run(["vvp", "-n", "tb.vvp"], folder, 600)
    if rc != 0:
        raise BenchError(f"vvp exited {rc}:\n{out[-2000:]}")
    return warnings, out


def verilator(folder, sources):
    rc, log = run(["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "--x-initial", "unique",
                   "--x-assign", "unique", "--build-jobs", "2", "--top-module", TOP, "-Mdir", "obj",
                   "-o", TOP] + sources, folder, 600)
    binary = folder / "obj" / TOP
    if rc != 0 or not binary.is_file():
        raise BenchError(f"verilator failed (exit {rc}):\n{log[-4000:]}")
    warnings = count_warnings(log)
    rc, out = run([str(binary), "+verilator+rand+reset+2", f"+verilator+seed+{SEED}"], folder, 600)
    if rc != 0:
        raise BenchError(f"the Verilator bench exited {rc}:\n{out[-2000:]}")
    return warnings, out


def ctrl(folder):
    """The state logic's bench in Icarus and its lint in Verilator: (warnings, failed checks)."""
    sources = [str(p) for p in CTRL]
    rc, log = run(["iverilog", "-g2012", "-Wall", "-s", CTRL_TOP, "-o", "ctrl.vvp"] + sources, folder, 120)
    if rc != 0:
        raise BenchError(f"iverilog failed on the state logic (exit {rc}):\n{log}")
    warnings = count_warnings(log)
    # the bench ends a failing run with $fatal (a non-zero exit): its count is read all the same
    rc, out = run(["vvp", "-n", "ctrl.vvp"], folder, 120)
    failed, _ = read_ctrl_bench(out)
    if rc != 0 and failed == 0:
        raise BenchError(f"vvp exited {rc} on the state logic's bench with no failed check:\n{out[-2000:]}")
    rc, log = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", str(CTRL[0])], folder, 120)
    if rc != 0:
        raise BenchError(f"verilator's lint failed on the state logic (exit {rc}):\n{log}")
    return warnings + count_warnings(log), failed


def main():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        print(f"decim: missing tool(s): {', '.join(missing)}", file=sys.stderr)
        return 1
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decim")
    sources = [str(p) for p in SOURCES]
    results = {}
    try:
        for name, runner in (("icarus", icarus), ("verilator", verilator)):
            folder = fresh(base / name)
            warnings, out = runner(folder, sources)
            for line in out.splitlines():
                if line.startswith("DECIM_TB FAIL"):
                    print(f"{name}: {line}", file=sys.stderr)
            try:
                results[name] = dict(read_bench(out), warnings=warnings)
            except BenchError as e:
                raise BenchError(f"{name}: {e} (log in {folder})") from None
        folder = fresh(base / "ctrl")
        try:
            ctrl_warnings, ctrl_failed = ctrl(folder)
        except BenchError as e:
            raise BenchError(f"ctrl: {e} (logs in {folder})") from None
    except (BenchError, subprocess.TimeoutExpired) as e:
        print(f"decim: {e}", file=sys.stderr)
        return 1

    ic, vl = results["icarus"], results["verilator"]
    mismatch = int(ic["signature"] != vl["signature"])
    if mismatch:
        print(f"decim: the simulators' signatures differ: Icarus {ic['signature']}, "
              f"Verilator {vl['signature']}", file=sys.stderr)
    lint = ic["warnings"] + vl["warnings"] + ctrl_warnings
    if lint:
        print(f"decim: {lint} compiler warning(s), see {base}/*/iverilog.log and verilator.log",
              file=sys.stderr)
    print(f"failures_icarus = {ic['failures']}")
    print(f"failures_verilator = {vl['failures']}")
    print(f"failures_ctrl = {ctrl_failed}")
    print(f"lint_warnings = {lint}")
    print(f"words = {min(ic['words'], vl['words'])}")
    print(f"failures = {ic['failures'] + vl['failures'] + ctrl_failed + lint + mismatch}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
