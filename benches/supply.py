#!/usr/bin/env python3
"""supply: the input-referred shift at 10 nA under a 30 mV p-p square wave on the supplies at the clock rate
(transistors; a command bench of signoff/jabot.toml, run once a corner).

Runs benches/supply_window.sp five times side by side, each in its own folder under $SIGNOFF_DIR and one
ngspice thread: clean (ph = -1) and with the ripple at 0, 90, 180 and 270 degrees of the clock (ph = 0,
0.25, 0.5, 0.75). Each deck is signoff's header and cells of the corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
the channel, the state logic's build, the electrode, then the window's own deck. Sampling folds
clock-synchronous supply noise to DC (architecture, principle 4): the shift is each rippled reading minus
the clean one.

Prints, as "name = value": i_clean_na and each window's i_na, and the figures
  shift_10n_pa      the worst |rippled reading - clean reading|, in pA
  ce_ripple_mv      the worst rise of the counter electrode's peak-to-peak over the clean window, in mV
  x_at_dac_mv       the worst |change of V(X) at the end of phase 2 (when the DAC switch opens)|, in mV
  resets_in_window  resets or overrange flags inside the five windows
Exits non-zero, printing no figure, when a run stops, a window prints no reading or an unreadable one.
"""
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
WINDOW_DECK = ROOT / "benches" / "supply_window.sp"
PARTS = ["top/jb_channel.sp", "benches/ctrl.inc", "tests/cases/electrode.sp"]
# the five windows: name and ripple phase in clock periods (negative: no ripple)
WINDOWS = [("clean", -1.0), ("ph0", 0.0), ("ph90", 0.25), ("ph180", 0.5), ("ph270", 0.75)]
NAMES = ("i_na", "x_dac_v", "ce_pp_v", "resets")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.M)


def deck(header, netlist, ph):
    """The deck of one window: the corner's header and cells, the channel's parts, the window's deck."""
    lines = [f"* supply window at ph = {ph:g}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / p}" for p in PARTS]
    body = WINDOW_DECK.read_text()
    if body.count("\n.end\n") != 1:
        raise ValueError(f"{WINDOW_DECK.name}: no single .end line")
    # the window's phase after the deck's own default: ngspice takes the last .param of a name
    lines.append(body.replace("\n.end\n", f"\n.param ph={ph:g}\n.end\n"))
    return "\n".join(lines)


def read_window(log):
    """{name: float} of one window's log; ValueError when the run stopped or a figure is missing or not a
    number (a failed .meas prints 'failed', or the name is not there at all)."""
    if re.search(r"Timestep too small|simulation\(s\) aborted", log):
        raise ValueError("the run stopped")
    found = dict(FIGURE.findall(log.partition("Measurements for Transient Analysis")[2]))
    out = {}
    for name in NAMES:
        if name not in found:
            raise ValueError(f"no {name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]}") from None
    return out


def combine(windows):
    """The figures from {window name: figures of read_window}: each rippled window against the clean one."""
    clean = windows["clean"]
    rippled = [windows[n] for n, ph in WINDOWS if ph >= 0]
    return {
        "i_clean_na": clean["i_na"],
        "shift_10n_pa": max(abs(w["i_na"] - clean["i_na"]) for w in rippled) * 1e3,
        "ce_ripple_mv": max(w["ce_pp_v"] for w in rippled) * 1e3 - clean["ce_pp_v"] * 1e3,
        "x_at_dac_mv": max(abs(w["x_dac_v"] - clean["x_dac_v"]) for w in rippled) * 1e3,
        "resets_in_window": sum(w["resets"] for w in windows.values()),
    }


def run_window(base, header, netlist, name, ph):
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(header, netlist, ph))
    env = dict(os.environ, ROOT=str(ROOT))
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (folder / "run.log").write_text(log)
    return name, log


def main():
    try:
        base = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"supply: {e.args[0]} is not set (run by signoff)", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=len(WINDOWS)) as pool:
        logs = dict(pool.map(lambda w: run_window(base, header, netlist, *w), WINDOWS))
    windows, bad = {}, []
    for name, _ in WINDOWS:
        try:
            windows[name] = read_window(logs[name])
        except ValueError as e:
            bad.append(f"{name}: {e}")
    for name in windows:
        print(f"i_{name}_na = {windows[name]['i_na']:.6g}")
    if bad:
        print("supply: " + "; ".join(bad) + f" (logs in {base})", file=sys.stderr)
        return 1
    for name, value in combine(windows).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
