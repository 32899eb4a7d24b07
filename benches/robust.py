"""The robustness run (`make robust`; review of the third landing, G3 and G5): the whole channel at the
cases of tests/cases/robust_cases.csv, each run of benches/robust.sp through `signoff sim` in its own
folder build/robust/CASE.CORNER, at most three at once (one ngspice thread each); then the table of
docs/robustness.md from the runs' saved nodes. Fails (exit 1) if a run stopped, a figure is missing, or a
settled reading lies more than 1 %FS from its input.

    python3 benches/robust.py            run every case, then write the table
    python3 benches/robust.py --table    write the table from the runs already in build/robust
    python3 benches/robust.py --only spec_10n.tt,overload.tt   run those cases, then write the table

Readings are the benches' own: I = fs (N1 C_DAC,nom vref - C_INT,nom dVo) / (k1 - k0) over cycles k0..k1,
N1 the integral of bs from (k0 + 1/4) T to (k1 + 1/4) T over T vddd, rounded, vo read at k T - 20 ns
(benches/rig_channel.inc).
"""
import argparse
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
HOLD_END = 39           # the first window may open at the end of phase 1 of cycle 39 (hold ends at 38.5 T)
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


def sim_args(case):
    """signoff sim's --at settings of a case: the electrode, the input, the overload, the run's length."""
    at = {ELECTRODE[k]: case[k] for k in ELECTRODE}
    at.update(iin=case["iin"], ncyc=int(case["ncyc"]))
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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--table", action="store_true", help="no run: the table from the runs in build/robust")
    ap.add_argument("--only", help="CASE.CORNER[,...]: run these cases only")
    ap.add_argument("-j", type=int, default=3, help="runs at once (at most 3)")
    args = ap.parse_args(argv)
    cases = read_cases()
    OUT.mkdir(parents=True, exist_ok=True)
    if not args.table:
        todo = [c for c in cases if not args.only or c["id"] in args.only.split(",")]
        with ThreadPoolExecutor(max_workers=min(args.j, 3)) as pool:
            for done in pool.map(run_case, todo):
                print(f"robust: {done} done", flush=True)
    return write_table(cases)


if __name__ == "__main__":
    sys.exit(main())
