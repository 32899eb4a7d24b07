"""The robustness run (`make robust`; review of the third landing, G3 and G5): the whole channel at the
cases of tests/cases/robust_cases.csv, each run of benches/robust.sp through `signoff sim` in its own
folder build/robust/CASE.CORNER, at most three at once (one ngspice thread each); then the table of
docs/robustness.md from the runs' saved nodes. Fails (exit 1) if a run stopped, a figure is missing, or a
settled reading lies more than 1 %FS from its input (away from tt: from
its input times the corner's gain, read with the specified electrode at 10 nA).

    python3 benches/robust.py            run every case, then write the table
    python3 benches/robust.py --table    write the table from the runs already in build/robust
    python3 benches/robust.py --only spec_10n.tt,overload.tt   run those cases, then write the table

Readings are the benches' own: I = fs (N1 C_DAC,nom vref - C_INT,nom dVo) / (k1 - k0) over cycles k0..k1,
N1 the integral of bs from (k0 + 1/4) T to (k1 + 1/4) T over T vddd, rounded, vo read at k T - 20 ns
(benches/rig_channel.inc).
"""
import argparse
import bisect
import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "robust_cases.csv"
OUT = ROOT / "build" / "robust"
DOC = ROOT / "docs" / "robustness.md"

# ---- the reading's constants (benches/rig_channel.inc) ----
FS = 384e3
T = 1 / FS
CDAC_NOM = 4 * (1.5e-15 * 9.13**2 + 40e-18 * 4 * 9.13)   # 506.0 fF: the reading's scale
QNOM = CDAC_NOM * 0.6
CINT_NOM = 1.5e-15 * 44.67**2 + 40e-18 * 4 * 44.67        # 3.0 pF
FULL_SCALE = 100e-9                                         # %FS is of 100 nA (the specification's)
WINDOW = 256
HOLD_END = 35           # the first window may open at the end of phase 1 of cycle 35 (hold ends at 34.5 T)
TC_MIN = 500e-6         # the clock's start: five time constants of the slowest cell branch, at least 500 us
VALID_PCT = 0.1         # a reading is valid within 0.1 %FS of the settled reading
SETTLED_PCT = 1.0       # each settled reading within 1 %FS of its input
VDDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
ELECTRODE = {"rp": "el_rp", "cp": "el_cp", "rs": "el_rs", "rce": "el_rce", "cce": "el_cce"}


def read_cases(path=CASES):
    """The grid: a dict a row, with floats for the electrode values, the currents and the cycles."""
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    cases = []
    for row in csv.DictReader(lines):
        case = {"case": row["case"], "corner": row["corner"], "role": row["role"]}
        for key in ("rp", "cp", "rs", "rce", "cce", "iin", "ncyc"):
            case[key] = float(row[key])
        for key in ("iov", "kov0", "kov1"):
            case[key] = float(row[key]) if row[key] else None
        case["id"] = f"{case['case']}.{case['corner']}"
        cases.append(case)
    return cases


def clock_start(case):
    """The bench clock's start (s): five time constants of the cell's slowest branch (the counter
    electrode's RC, or Cp behind Rs), at least the 500 us that the benches give the specified cell."""
    return max(TC_MIN, 5 * max(case["rce"] * case["cce"], case["rs"] * case["cp"]))


def sim_args(case):
    """signoff sim's --at settings of a case: the electrode, the input, the overload, the run's length."""
    at = {ELECTRODE[k]: case[k] for k in ELECTRODE}
    at.update(iin=case["iin"], ncyc=int(case["ncyc"]), tc=clock_start(case))
    if case["iov"] is not None:
        at.update(iov=case["iov"], kov0=int(case["kov0"]), kov1=int(case["kov1"]))
    else:
        at.update(iov=case["iin"])
    return [arg for k, v in at.items() for arg in ("--at", f"{k}={v:g}" if isinstance(v, float) else f"{k}={v}")]


def run_case(case):
    """One run of benches/robust.sp in build/robust/CASE.CORNER; signoff's own output beside it."""
    out = OUT / case["id"]
    cmd = ["signoff", "sim", "signoff/jabot.toml", "robust", "--corner", case["corner"], "--out", str(out)]
    cmd += sim_args(case)
    with open(OUT / f"{case['id']}.sim.log", "w") as log:
        log.write(" ".join(cmd) + "\n")
        log.flush()
        subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return case["id"]


# ---- the saved nodes ----

def load(path):
    """{name: [values]} of an ngspice wrdata file (one time column, names on the first line); 'time' first."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    cols = [[] for _ in names]
    for ln in lines[1:]:
        vals = ln.split()
        if len(vals) != len(names):
            raise ValueError(f"{path}: a line with {len(vals)} values under {len(names)} names")
        for col, v in zip(cols, vals):
            col.append(float(v))
    data = dict(zip(names, cols))
    if names[0] != "time" or len(cols[0]) < 2:
        raise ValueError(f"{path}: no time column, or no data")
    return data


class Run:
    """The saved nodes of one run, with the benches' reading over any window of cycles."""

    def __init__(self, data, vddd, vdd=None, tc=0.0):
        # time from the clock's start, tc after power-up: cycle k ends at k T
        self.t = [x - tc for x in data["time"]]
        self.tc = tc
        self.d = data
        self.vddd = vddd
        self.vdd = vdd if vdd is not None else vddd
        for name in ("v(bs)", "v(xdut.vo)"):
            if name not in data:
                raise ValueError(f"no {name} among the saved nodes")
        # running integral of bs (trapezoid over the accepted points)
        bs, c = data["v(bs)"], [0.0]
        for i in range(1, len(self.t)):
            c.append(c[-1] + (self.t[i] - self.t[i - 1]) * (bs[i] + bs[i - 1]) / 2)
        self.cum_bs = c
        hi = []
        for name, level in (("v(xdut.rst)", self.vddd / 2), ("v(xdut.ovr)", self.vdd / 2)):
            hi += [t for t, v in zip(self.t, data.get(name, [])) if v > level]
        self.flag_times = sorted(hi)

    def _seg(self, at):
        if self.t[-1] < at <= self.t[-1] + 1e-12:     # the run's end, to rounding
            at = self.t[-1]
        if not self.t[0] <= at <= self.t[-1]:
            raise ValueError(f"{at:.6g} s lies outside the run (0 .. {self.t[-1]:.6g} s)")
        i = bisect.bisect_right(self.t, at) - 1
        return min(i, len(self.t) - 2)

    def at(self, name, at):
        """V(name) at time at, linear between points."""
        at = min(at, self.t[-1]) if at <= self.t[-1] + 1e-12 else at
        i, y = self._seg(at), self.d[name]
        f = (at - self.t[i]) / (self.t[i + 1] - self.t[i])
        return y[i] + f * (y[i + 1] - y[i])

    def bs_integral(self, t0, t1):
        def cum(at):
            at = min(at, self.t[-1]) if at <= self.t[-1] + 1e-12 else at
            i = self._seg(at)
            return self.cum_bs[i] + (at - self.t[i]) * (self.d["v(bs)"][i] + self.at("v(bs)", at)) / 2
        return cum(t1) - cum(t0)

    def reading(self, k0, k1):
        """Current (A) read over cycles k0..k1: fs (N1 Q_nom - C_INT,nom dVo) / (k1 - k0)."""
        n1 = math.floor(self.bs_integral((k0 + 0.25) * T, (k1 + 0.25) * T) / (T * self.vddd) + 0.5)
        dvo = self.at("v(xdut.vo)", k1 * T - 20e-9) - self.at("v(xdut.vo)", k0 * T - 20e-9)
        return FS * (n1 * QNOM - CINT_NOM * dvo) / (k1 - k0)

    def window(self, name, k0, k1, f=None):
        """(mean, min, max) of f(run, i) (default V(name)) over the window's accepted points, the mean
        weighted by time (trapezoid)."""
        t0, t1 = k0 * T - 20e-9, k1 * T - 20e-9
        i0, i1 = self._seg(t0) + 1, self._seg(t1)
        idx = range(i0, i1 + 1)
        vals = [f(self, i) if f else self.d[name][i] for i in idx]
        if len(vals) < 2:
            raise ValueError(f"fewer than two points in cycles {k0}..{k1}")
        ts = [self.t[i] for i in idx]
        area = sum((ts[j] - ts[j - 1]) * (vals[j] + vals[j - 1]) / 2 for j in range(1, len(ts)))
        return area / (ts[-1] - ts[0]), min(vals), max(vals)

    def resets(self, k0, k1):
        """1 if the integrator was reset, or the overrange flag rose, inside the window, else 0."""
        for name in ("v(xdut.rst)", "v(xdut.ovr)"):
            if name not in self.d:
                raise ValueError(f"no {name} among the saved nodes")
        i = bisect.bisect_left(self.flag_times, k0 * T - 20e-9)
        return int(i < len(self.flag_times) and self.flag_times[i] <= k1 * T - 20e-9)


def control_error(run, i):
    """V(s) - V(we) - (V(vre) - V(vref)) at point i: the working electrode's control error (V)."""
    d = run.d
    return d["v(xel.s)"][i] - d["v(we)"][i] - (d["v(vre)"][i] - d["v(vref)"][i])


def first_valid(run, ncyc, tol_pct=VALID_PCT):
    """(k, settled): the first cycle k at which a 256-cycle window opens from which on every window's
    reading lies within tol_pct %FS of the settled reading (the run's last window) with no reset in it;
    None for k when even the last window's predecessors never get there."""
    last = int(ncyc) - WINDOW
    settled = run.reading(last, last + WINDOW)
    k = None
    for k0 in range(last, HOLD_END - 1, -1):
        ok = abs(run.reading(k0, k0 + WINDOW) - settled) <= tol_pct / 100 * FULL_SCALE
        if not ok or run.resets(k0, k0 + WINDOW):
            break
        k = k0
    return k, settled


def recovery(run, k_end, ncyc, short=8, tol_pct=SETTLED_PCT, target=None):
    """After an overload ending at cycle k_end: the cycles after k_end from which on every short reading
    (short cycles each) lies within tol_pct %FS of target (the input)."""
    k, k0 = None, int(ncyc) - short
    while k0 >= k_end:
        if abs(run.reading(k0, k0 + short) - target) > tol_pct / 100 * FULL_SCALE:
            break
        k = k0 - k_end
        k0 -= short
    return k


# ---- a run's log ----

def read_log(text):
    """{'analysis_s': ngspice's Total analysis time, 'stop_s': the time of a "Timestep too small" stop,
    'i_last_na': the deck's own reading of the last window}; absent keys were not printed."""
    out = {}
    m = re.search(r"Total analysis time \(seconds\) = *([0-9.eE+-]+)", text)
    if m:
        out["analysis_s"] = float(m[1])
    m = re.search(r"[Tt]imestep too small.*?time *= *([0-9.eE+-]+)", text)
    if m:
        out["stop_s"] = float(m[1])
    elif re.search(r"[Tt]imestep too small", text):
        out["stop_s"] = float("nan")
    m = re.search(r"^i_last_na\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
    if m:
        out["i_last_na"] = float(m[1])
    return out


# ---- the table ----

def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def record_run(cmd, append=False):
    """build/robust/RUN.txt: a line for each invocation that ran cases (the command, the commit or the
    uncommitted worktree at it, the date); a whole run starts it anew, a run of some cases adds to it."""
    dirty = git("status", "--porcelain", "--untracked-files=no")
    commit = git("rev-parse", "--short", "HEAD")
    where = f"uncommitted worktree at {commit}" if dirty else f"commit {commit}"
    line = f"`{cmd}`, {where}, {datetime.date.today().isoformat()}\n"
    path = OUT / "RUN.txt"
    path.write_text((path.read_text() if append and path.is_file() else "") + line)


def fig(x, fmt):
    return "missing" if x is None or (isinstance(x, float) and math.isnan(x)) else format(x, fmt)


def si(x, unit):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-9, "n"), (1e-12, "p")):
        if abs(x) >= scale * 0.999:
            return f"{x / scale:g} {prefix}{unit}"
    return f"{x:g} {unit}"


def analyse(case):
    """The figures of one case from its run folder; 'problems' lists what fails the run."""
    r = {"case": case, "problems": []}
    runs = sorted((OUT / case["id"]).glob("spec/robust/*/run.log"))
    if len(runs) != 1:
        r["problems"].append(f"{case['id']}: " + ("no run" if not runs else f"{len(runs)} run folders, not 1"))
        return r
    folder = runs[0].parent
    r.update(read_log(runs[0].read_text(errors="replace")))
    if "analysis_s" not in r:
        r["problems"].append(f"{case['id']}: no Total analysis time in the log")
    try:
        run = Run(load(folder / "robust.dat"), VDDD[case["corner"]], tc=clock_start(case))
    except (OSError, ValueError) as e:
        r["problems"].append(f"{case['id']}: saved nodes unreadable ({type(e).__name__}: "
                             f"{str(e).replace(str(OUT), 'build/robust')})")
        return r
    ncyc, t_end = int(case["ncyc"]), run.t[-1]
    r["t_end"] = t_end
    if "stop_s" in r or t_end < (ncyc + 0.25) * T * (1 - 1e-6):
        r["stopped"] = True
        r["problems"].append(f"{case['id']}: stopped at {(t_end + run.tc) * 1e6:.2f} us after power-up "
                             f"(cycle {t_end / T:.2f} after the clock's start)")
        return r
    r["stopped"] = False
    if max(run.d["v(bs)"]) < run.vddd / 2:
        r["problems"].append(f"{case['id']}: bs never rose: no reading")
        return r
    try:
        figures(run, case, r)
    except ValueError as e:
        r["problems"].append(f"{case['id']}: {e}")
    return r


def figures(run, case, r):
    """The settled reading, its error, the control error, the first valid reading and the overload's."""
    ncyc = int(case["ncyc"])
    last = ncyc - WINDOW
    r["reading"] = run.reading(last, ncyc)
    r["err_pct"] = (r["reading"] - case["iin"]) / FULL_SCALE * 100
    r["resets"] = run.resets(last, ncyc)
    r["ctl"] = run.window(None, last, ncyc, control_error)
    r["ctl_mv"] = r["ctl"][0] * 1e3
    r["we"] = run.window(None, last, ncyc, lambda q, i: q.d["v(we)"][i] - q.d["v(vref)"][i])
    k, _ = first_valid(run, ncyc)
    r["valid_k"] = k
    r["valid_us"] = None if k is None else (run.tc + (k + WINDOW) * T) * 1e6
    if "i_last_na" in r and abs(r["i_last_na"] - r["reading"] * 1e9) > 1e-3:
        r["problems"].append(f"{case['id']}: the deck's own last reading {r['i_last_na']:.4f} nA differs")
    if case["iov"] is not None:
        k0, k1 = int(case["kov0"]), int(case["kov1"])
        r["ov_reading"] = run.reading(k0, k1)
        r["ov_we"] = run.window("v(we)", k0, k1, lambda q, i: q.d["v(we)"][i] - q.d["v(vref)"][i])
        r["ov_ctl"] = run.window(None, k0, k1, control_error)
        r["ov_short"] = [(k, run.reading(k, k + 8)) for k in range(k0 - 16, k1 + 96, 8)]
        r["ov_windows"] = [(k, run.reading(k1 + k, k1 + k + WINDOW)) for k in (0, 8, 16, 32, 64, 96)
                           if k1 + k + WINDOW <= ncyc]
        r["ov_recover_short"] = recovery(run, k1, ncyc, target=case["iin"])
        settled = r["reading"]
        r["ov_recover_window"] = next((k for k in range(0, ncyc - WINDOW - k1 + 1)
                                       if all(abs(run.reading(k1 + j, k1 + j + WINDOW) - settled)
                                              <= VALID_PCT / 100 * FULL_SCALE
                                              for j in range(k, ncyc - WINDOW - k1 + 1))), None)


def write_table(cases):
    """Writes the robustness run's tables into docs/robustness.md (between its markers); 1 on a problem."""
    results = [analyse(c) for c in cases]
    # The absolute gain follows cap_cmim (the gain rows are held at tt; function_corners allows 7 %FS at the
    # corners): away from tt a reading is judged against the corner's gain, the specified electrode's
    # reading at 10 nA over its input (case spec_10n at that corner).
    gain = {r["case"]["corner"]: r["reading"] / r["case"]["iin"] for r in results
            if r["case"]["case"] == "spec_10n" and "reading" in r}
    for r in results:
        c = r["case"]
        if "reading" not in r:
            continue
        if c["corner"] != "tt":
            if c["corner"] not in gain:
                r["problems"].append(f"{c['id']}: no spec_10n reading at {c['corner']} for the corner's gain")
                continue
            r["err_gain_pct"] = (r["reading"] - gain[c["corner"]] * c["iin"]) / FULL_SCALE * 100
        err = r.get("err_gain_pct", r["err_pct"])
        if abs(err) > SETTLED_PCT or r["resets"]:
            r["unsettled"] = True
            r["problems"].append(f"{c['id']}: last reading {r['reading'] * 1e9:.4f} nA for {c['iin'] * 1e9:g} nA "
                                 f"({err:+.3f} %FS{' against the corner gain' if 'err_gain_pct' in r else ''}, "
                                 f"resets {r['resets']})")
    run_txt = OUT / "RUN.txt"
    runs = "; then ".join(run_txt.read_text().splitlines()) if run_txt.is_file() else "not recorded"
    cpu = sum(r.get("analysis_s", 0) for r in results)
    cycles = sum(r["case"]["ncyc"] for r in results if "analysis_s" in r)
    rows = ["| case | corner | Rp | Cp | Rs | counter electrode | input (nA) | reading (nA) | error (%FS) | "
            "control error (mV) | first valid reading (us) | analysis time (s) | run |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        c = r["case"]
        if r.get("stopped"):
            outcome = f"stopped at cycle {r['t_end'] / T:.1f} after the clock's start"
        elif "t_end" in r:
            outcome = f"completed, {int(c['ncyc'])} cycles"
        else:
            outcome = "missing"
        reading = r.get("reading")
        valid = r.get("valid_us")
        rows.append(
            f"| {c['case']} | {c['corner']} | {si(c['rp'], 'Ohm')} | {si(c['cp'], 'F')} | {si(c['rs'], 'Ohm')} | "
            f"{si(c['rce'], 'Ohm')} with {si(c['cce'], 'F')} | {c['iin'] * 1e9:g}"
            + (f", {c['iov'] * 1e9:g} over cycles {int(c['kov0'])}..{int(c['kov1'])}" if c['iov'] else "")
            + f" | {fig(None if reading is None else reading * 1e9, '.4f')} | {fig(r.get('err_pct'), '+.3f')}"
            + ("" if "err_gain_pct" not in r else " (sets the corner's gain)" if c["case"] == "spec_10n"
               else f" ({r['err_gain_pct']:+.3f} at the corner's gain)") + " | "
            f"{fig(r.get('ctl_mv'), '+.3f')} | "
            + ("not settled within the run" if r.get("unsettled") else
               "after the overload: below" if c["iov"] and "reading" in r else
               fig(valid, '.0f') + f" (window from cycle {r['valid_k']})" if valid else
               ("not within the run" if "valid_k" in r else "missing"))
            + f" | {fig(r.get('analysis_s'), '.0f')} | {outcome} |")
    text = [f"Run: {runs}; schematic (no layout drawn); the cycles of each run and the "
            f"cases are in tests/cases/robust_cases.csv. ngspice's Total analysis time over all runs: "
            f"{cpu:.0f} s over {cycles:.0f} cycles after the clocks' starts, the clock-less stretches included "
            f"({cpu / max(cycles, 1):.2f} s a cycle; one thread a run, three runs at once).", "", *rows, ""]
    for r in results:
        if "ov_reading" not in r:
            continue
        c = r["case"]
        k0, k1 = int(c["kov0"]), int(c["kov1"])
        we, ctl = r["ov_we"], r["ov_ctl"]
        text += [f"Overload ({c['case']}, {c['corner']}): {c['iin'] * 1e9:g} nA, then {c['iov'] * 1e9:g} nA "
                 f"over cycles {k0}..{k1}, then {c['iin'] * 1e9:g} nA. Over the overload the channel reads "
                 f"{r['ov_reading'] * 1e9:.3f} nA; V(we) - vref averages {we[0] * 1e3:+.2f} mV "
                 f"({we[1] * 1e3:+.2f} to {we[2] * 1e3:+.2f} mV); V(s) - V(we) - (vre - vref) averages "
                 f"{ctl[0] * 1e3:+.3f} mV ({ctl[1] * 1e3:+.3f} to {ctl[2] * 1e3:+.3f} mV). 8-cycle readings "
                 f"are within {SETTLED_PCT:g} %FS of the input from {fig(r['ov_recover_short'], 'd')} cycles "
                 f"after it on; a 256-cycle window reads within {VALID_PCT:g} %FS of the settled reading "
                 f"when it opens {fig(r['ov_recover_window'], 'd')} or more cycles after it.", "",
                 "| 8-cycle reading from cycle | " + " | ".join(str(k) for k, _ in r["ov_short"]) + " |",
                 "|---|" + "---|" * len(r["ov_short"]),
                 "| reading (nA) | " + " | ".join(f"{v * 1e9:.1f}" for _, v in r["ov_short"]) + " |", "",
                 "| 256-cycle window opened k cycles after the overload: k | "
                 + " | ".join(str(k) for k, _ in r["ov_windows"]) + " |",
                 "|---|" + "---|" * len(r["ov_windows"]),
                 "| reading (nA) | " + " | ".join(f"{v * 1e9:.3f}" for _, v in r["ov_windows"]) + " |", ""]
    spec = {"rp": 1e9, "rs": 10e3, "rce": 100e3, "cce": 1e-9}
    ctl = [r for r in results if r["case"]["role"] == "control" and "ctl" in r]
    if ctl:
        text += ["Control error with the specified electrode (the last window; V(s) - V(we) - (vre - vref), "
                 "time mean and extremes over the window, and V(we) - vref):", "",
                 "| input (nA) | corner | control error, mean (mV) | min .. max (mV) | V(we) - vref, mean (mV) |",
                 "|---|---|---|---|---|"]
        text += [f"| {r['case']['iin'] * 1e9:g} | {r['case']['corner']} | {r['ctl'][0] * 1e3:+.3f} | "
                 f"{r['ctl'][1] * 1e3:+.3f} .. {r['ctl'][2] * 1e3:+.3f} | {r['we'][0] * 1e3:+.3f} |"
                 for r in sorted(ctl, key=lambda r: (r["case"]["corner"], r["case"]["iin"]))] + [""]
    tv = [r for r in results if r["case"]["iin"] == 10e-9 and r["case"]["corner"] == "tt" and not r["case"]["iov"]
          and all(r["case"][k] == v for k, v in spec.items()) and "valid_k" in r]
    if tv:
        text += [f"Time from power-up to the first valid reading (within {VALID_PCT:g} %FS of the settled one), "
                 "the specified electrode but for Cp, 10 nA, tt; the clock starts tc after power-up (five time "
                 "constants of the slowest cell branch, at least 500 us):", "",
                 "| Cp | first valid window opens at cycle | reading ready at (us) |", "|---|---|---|"]
        text += [f"| {si(r['case']['cp'], 'F')} ({r['case']['case']}) | "
                 + ("not settled within the run | - |" if r.get("unsettled") else
                    f"{fig(r['valid_k'], 'd')} | {fig(r['valid_us'], '.0f')} |")
                 for r in sorted(tv, key=lambda r: r["case"]["cp"])] + [""]
    problems = [p for r in results for p in r["problems"]]
    text += ["Problems: " + ("; ".join(problems) if problems else "none") + ".", ""]
    doc = DOC.read_text() if DOC.is_file() else "# Robustness run\n\n<!-- robust: begin -->\n<!-- robust: end -->\n"
    head, _, rest = doc.partition("<!-- robust: begin -->\n")
    _, _, tail = rest.partition("<!-- robust: end -->\n")
    DOC.write_text(head + "<!-- robust: begin -->\n" + "\n".join(text) + "<!-- robust: end -->\n" + tail)
    for p in problems:
        print("robust:", p)
    print(f"robust: {len(results)} cases, {len(problems)} problems; table in {DOC.relative_to(ROOT)}")
    return 1 if problems else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--table", action="store_true", help="no run: the table from the runs in build/robust")
    ap.add_argument("--only", help="CASE.CORNER[,...]: run these cases only")
    ap.add_argument("-j", type=int, default=3, help="runs at once (at most 3)")
    args = ap.parse_args(argv)
    cases = read_cases()
    OUT.mkdir(parents=True, exist_ok=True)
    if not args.table:
        record_run("python3 benches/robust.py" + (f" --only {args.only}" if args.only else ""), bool(args.only))
        todo = [c for c in cases if not args.only or c["id"] in args.only.split(",")]
        with ThreadPoolExecutor(max_workers=min(args.j, 3)) as pool:
            for done in pool.map(run_case, todo):
                print(f"robust: {done} done", flush=True)
    return write_table(cases)


if __name__ == "__main__":
    sys.exit(main())
