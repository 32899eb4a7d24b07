#!/usr/bin/env python3
"""crossings: the sign-off's shorter benches at the four crossing corners of benches/crossings.toml, outside CI
(make crossings; architecture, section 7; the issue of the review's repairs, part B).

Each block's shortest bench: startup (jb_bias and the start-up), stab_pstat (jb_pstat), stab_integ (jb_integ),
noise (jb_pstat, jb_integ), zero_parts (jb_inswitch, jb_integ, jb_cdac: leakage into X), modes (jb_comp and
jb_clkgen: the reset hold, no bit on a negative input), zero (the channel at zero input), testmode (jb_rtest)
and channel (the main function), on the schematic, no mismatch samples. Runs
    signoff sim benches/crossings.toml BENCH ... --corner CROSSINGS --samples 0 -j JOBS --out build/crossings
and writes docs/crossings.md from its table (build/crossings/spec/values.csv) and its printed figures: each
row's figure at each crossing corner, against the row's limit, and every run that printed nothing.
Exits non-zero when signoff could not run or a bench printed nothing at a corner (the doc is written first).
"""
import csv
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
CORNERS = ["ss_cold_hv", "ff_hot_lv", "ss_pass_bcs", "ff_pass_wcs"]
BENCHES = ["startup", "stab_pstat", "stab_integ", "noise", "zero_parts", "modes", "zero", "testmode", "channel"]
OUT = "build/crossings"
DOC = ROOT / "docs" / "crossings.md"
BENCH_LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[^ :]+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")


def parse_figures(text):
    """{(bench, corner): 'a=1, b=2'} from signoff sim's printed lines 'bench corner: a=1, b=2'."""
    out = {}
    for line in text.splitlines():
        m = BENCH_LINE.match(line.strip())
        if m and m.group(1) in BENCHES and m.group(2) in CORNERS:
            key = (m.group(1), m.group(2))
            text = (m.group(3).strip() + ": " if m.group(3) else "") + m.group(4)
            out[key] = (out[key] + "; " if key in out else "") + text
    return out


def read_values(path):
    """[(row, corner, value, unit, netlist)] of signoff's values.csv."""
    with open(path, newline="") as f:
        return [(r["row"], r["where"], r["value"], r["unit"], r["netlist"]) for r in csv.DictReader(f)]


def rows_held_at(path):
    """{row name: its corners} for the locked rows that name their corners (function_tt, power and the gain
    rows at tt only): at a crossing they are printed, not held."""
    with open(path, "rb") as f:
        spec = tomllib.load(f).get("spec", [])
    return {r["name"]: r["corners"] for r in spec if "corners" in r}


def main():
    jobs = os.environ.get("JOBS", "4")
    cmd = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0", "-j", jobs,
           "--out", OUT]
    log, meta = ROOT / OUT / "crossings.log", ROOT / OUT / "run.json"
    if os.environ.get("REUSE") == "1":
        # the doc again from the last run's log, table and record (REUSE=1 make crossings), no simulation
        text = log.read_text()
        run = json.loads(meta.read_text())
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        t0 = time.time()
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        text = r.stdout + r.stderr
        run = {"commit": commit, "dirty": bool(dirty), "minutes": round((time.time() - t0) / 60, 1),
               "exit": r.returncode, "date": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"}
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        log.write_text(text)
        meta.write_text(json.dumps(run))
    returncode, minutes = run["exit"], run["minutes"]
    values_csv = ROOT / OUT / "spec" / "values.csv"
    if not values_csv.exists():
        print(text)
        print(f"crossings: signoff wrote no table (exit {returncode}); log in {OUT}/crossings.log", file=sys.stderr)
        return 1
    values = read_values(values_csv)
    figures = parse_figures(text)
    rows_said = [m.group(0) for m in map(ROW_LINE.match, text.splitlines()) if m]
    missing = [(b, c) for b in BENCHES for c in CORNERS if (b, c) not in figures]

    # the table: a row a line, its figure at each crossing corner
    by_row = {}
    units = {}
    for row, where, value, unit, netlist in values:
        corner = where.split(" ")[0].split("@")[0]
        by_row.setdefault(row, {}).setdefault(corner, []).append(value)
        units[row] = unit
    lines = [
        "# Crossings (outside CI)",
        "",
        "Written by `make crossings` (benches/crossings.py); do not edit by hand. Each block's shortest bench of the",
        "sign-off at four corners beyond the specification's three, where supply and temperature, or the passives",
        "and the transistors, go opposite ways (benches/crossings.toml): ss_cold_hv (ss MOS, 0 C, 1.32 V, passives",
        "wcs), ff_hot_lv (ff MOS, 70 C, 1.08 V, passives bcs), ss_pass_bcs (ss MOS with res and cap bcs, 27 C,",
        "1.2 V) and ff_pass_wcs (ff MOS with res and cap wcs, 27 C, 1.2 V). Rows and limits are the sign-off's",
        "(signoff/jabot.toml and the locked limits); no mismatch samples.",
        "",
        f"Run: `{' '.join(cmd)}` on commit {run['commit']}{' with uncommitted changes' if run['dirty'] else ''},",
        f"{run['date']}, {minutes:.1f} minutes of wall time, signoff's exit {returncode} (1 when a row misses).",
        "View: as signoff's lines below say (the schematic of every block, or the drawn blocks' extraction).",
        "",
        "## Rows",
        "",
        "| row | unit | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    held = rows_held_at(ROOT / "signoff" / "jabot.limits.toml")
    for row in by_row:
        cells = [", ".join(by_row[row].get(c, ["-"])) for c in CORNERS]
        name = row + (f" (held at {', '.join(held[row])} only)" if row in held else "")
        lines.append(f"| {name} | {units[row]} | " + " | ".join(cells) + " |")
    lines += ["", "A row that the limits hold at named corners only (marked \"held at tt only\") is printed here",
              "against its limit, not held: at the crossings the rows of every corner apply.",
              "", "What signoff said of each row (met or missed, worst corner):", ""]
    lines += [f"- {s}" for s in rows_said] or ["- (no row line printed)"]
    lines += ["", "## Figures each bench printed", "", "| bench | corner | figures |", "|---|---|---|"]
    for b in BENCHES:
        for c in CORNERS:
            lines.append(f"| {b} | {c} | {figures.get((b, c), 'NOTHING PRINTED (the run stopped or failed)')} |")
    lines += ["", "## Runs that printed nothing", ""]
    lines += [f"- {b} at {c}" for b, c in missing] or ["- none"]
    DOC.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {DOC.relative_to(ROOT)}; {len(missing)} runs printed nothing; {minutes:.1f} minutes")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
