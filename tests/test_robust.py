"""Known-answer tests of the robustness run's own measurements (benches/robust.py): the reading over a
window of cycles, the reset flag, the control error, the first valid reading, the recovery after an
overload, the log's figures, and inputs that are missing or garbled, which must fail.
The stand-in runs are written here as ngspice's wrdata would write them (one time column, names on the
first line); their figures are worked out by hand from the typed-in constants below, not from the script's.
"""

import pytest

from conftest import ROOT, load_script

robust = load_script(ROOT / "benches" / "robust.py", "robust")

T = 1 / 384e3
Q = 506.0e-15 * 0.6      # the reading's packet: 506.0 fF x vref (benches/rig_channel.inc)
CINT = 3.000e-12          # one 44.67 um cap_cmim
U = 384e3 * Q / 256       # one one over 256 cycles: 0.4554 nA
NAMES = ["time", "v(bs)", "v(xdut.vo)", "v(xdut.rst)", "v(xdut.ovr)", "v(xel.s)", "v(we)", "v(vre)", "v(vref)"]


def stand_in(path, ncyc, ones, vo=lambda t: 0.7, rst=(), sw=lambda t: 0.0, vddd=1.2, tc=0.0):
    """A run of ncyc cycles: bs high from k T to (k + 1) T for each cycle k in ones (1 ns edges), vo(t),
    rst high over each (t0, t1) in rst, V(s) - V(we) = sw(t), vre - vref = 0.25 mV; every time (t, k T)
    counts from the clock's start, which the file puts tc after its zero (power-up)."""
    times = sorted({k * T + dt for k in range(ncyc + 1) for dt in (-30e-9, -20e-9, -10e-9, 0, 1e-9, T / 2)
                    if 0 <= k * T + dt <= (ncyc + 0.25) * T} | {(ncyc + 0.25) * T}
                   | {t for a, b in rst for t in (a, a + 1e-9, b, b + 1e-9)})
    ones = set(ones)

    def bs(t):
        k = int(t // T)
        frac = t - k * T
        now = vddd if k in ones else 0.0
        before = vddd if (k - 1) in ones else 0.0
        return now if frac >= 1e-9 else before + (now - before) * frac / 1e-9

    lines = [" ".join(NAMES)]
    for t in times:
        r = vddd if any(a + 1e-9 <= t <= b for a, b in rst) else 0.0
        lines.append(" ".join(f"{v:.12e}" for v in (t + tc, bs(t), vo(t), r, 0.0, 0.6 + sw(t), 0.6, 0.60025, 0.6)))
    path.write_text("\n".join(lines) + "\n")
    return robust.Run(robust.load(path), vddd, tc=tc)


def test_reading_known_answer(tmp_path):
    # 64 ones over cycles 100..356 (every fourth) and vo rising 50 mV across the window
    run = stand_in(tmp_path / "a.dat", 400, range(0, 400, 4), vo=lambda t: 0.7 + 0.05 * (t - 100 * T) / (256 * T))
    want = 64 * U - 384e3 * CINT * 0.05 / 256      # 29.14 - 22.50 = 6.64 nA
    assert run.reading(100, 356) == pytest.approx(want, rel=1e-3)
    # vo falling the same 50 mV adds instead (the integrator is inverting)
    run = stand_in(tmp_path / "b.dat", 400, range(0, 400, 4), vo=lambda t: 0.7 - 0.05 * (t - 100 * T) / (256 * T))
    assert run.reading(100, 356) == pytest.approx(64 * U + 384e3 * CINT * 0.05 / 256, rel=1e-3)
    # a short window reads the same current: 2 ones over 8 cycles, vo flat
    assert run.reading(200, 208) == pytest.approx(2 * 384e3 * Q / 8 - 384e3 * CINT * -0.05 / 256, rel=1e-3)


def test_clock_start_shifts_the_cycles(tmp_path):
    # the same run with the clock starting 500 us after power-up reads the same over the same cycles
    vo = lambda t: 0.7 + 0.05 * (t - 100 * T) / (256 * T)
    a = stand_in(tmp_path / "a.dat", 400, range(0, 400, 4), vo=vo)
    b = stand_in(tmp_path / "b.dat", 400, range(0, 400, 4), vo=vo, tc=500e-6)
    assert b.reading(100, 356) == pytest.approx(a.reading(100, 356), rel=1e-9)
    # read without the shift, cycle 100 would lie 240 us before the run's first point: refused
    c = robust.Run(robust.load(tmp_path / "b.dat"), 1.2)
    with pytest.raises(ValueError):
        c.reading(100, 356)
    # the clock's start: five time constants of the slowest branch, at least 500 us
    spec_cell = {"rce": 100e3, "cce": 1e-9, "rs": 10e3, "cp": 100e-12}
    assert robust.clock_start(spec_cell) == pytest.approx(500e-6)
    assert robust.clock_start(dict(spec_cell, cce=10e-9)) == pytest.approx(5e-3)
    assert robust.clock_start(dict(spec_cell, rs=100e3, cp=2e-9)) == pytest.approx(1e-3)


def test_resets_inside_window_only(tmp_path):
    run = stand_in(tmp_path / "a.dat", 400, [], rst=[(150 * T, 150.5 * T)])
    assert run.resets(100, 356) == 1
    assert run.resets(151, 400) == 0     # the pulse ended before the window opened
    assert run.resets(40, 140) == 0      # and began after this one closed


def test_control_error_is_a_time_mean(tmp_path):
    # V(s) - V(we) ramps 0 -> 2 mV over cycles 100..356: mean 1 mV, less vre - vref (0.25 mV) = 0.75 mV
    run = stand_in(tmp_path / "a.dat", 400, [], sw=lambda t: min(max((t - 100 * T) / (256 * T), 0), 1) * 2e-3)
    mean, lo, hi = run.window(None, 100, 356, robust.control_error)
    assert mean == pytest.approx(0.75e-3, abs=5e-6)
    assert lo == pytest.approx(-0.25e-3, abs=2e-5) and hi == pytest.approx(1.75e-3, abs=2e-5)


def test_first_valid_and_recovery(tmp_path):
    # every fourth cycle a one, and three more on cycles 41..43: windows that count them read 1.37 %FS high
    run = stand_in(tmp_path / "a.dat", 320, list(range(0, 320, 4)) + [41, 42, 43])
    k, settled = robust.first_valid(run, 320)
    assert settled == pytest.approx(64 * U, rel=1e-3)
    assert k == 44            # the window from cycle 43 still counts 3/4 of cycle 43's one
    # 8-cycle readings after an "overload" ending at cycle 40: right from cycle 48 on
    assert robust.recovery(run, 40, 320, target=2 * 384e3 * Q / 8) == 8


def test_read_log():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1.2345e-04, timestep = 1.25e-20: trouble with node\n"
           "i_last_na           =  5.00310e+01\nTotal analysis time (seconds) = 531.211\n")
    assert robust.read_log(log) == {"analysis_s": 531.211, "stop_s": 1.2345e-4, "i_last_na": 50.031}
    assert robust.read_log("i_last_na = failed\n") == {}


def test_missing_or_garbled_input_fails(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError):
        robust.load(empty)
    short = tmp_path / "short.dat"
    short.write_text("time v(bs) v(xdut.vo)\n0 0 0.7\n1e-6 0\n")
    with pytest.raises(ValueError):
        robust.load(short)
    nobs = tmp_path / "nobs.dat"
    nobs.write_text("time v(xdut.vo)\n0 0.7\n1e-6 0.7\n")
    with pytest.raises(ValueError):
        robust.Run(robust.load(nobs), 1.2)
    run = stand_in(tmp_path / "a.dat", 300, range(0, 300, 4))
    with pytest.raises(ValueError):
        run.reading(100, 356)            # the window runs past the end of the run


def test_stopped_or_missing_run_is_a_problem(tmp_path, monkeypatch):
    monkeypatch.setattr(robust, "OUT", tmp_path)
    case = {"case": "c", "corner": "tt", "id": "c.tt", "iin": 10e-9, "iov": None, "ncyc": 300.0,
            "rp": 1e9, "cp": 100e-12, "rs": 10e3, "rce": 100e3, "cce": 1e-9}
    assert robust.analyse(case)["problems"]                  # no run folder
    folder = tmp_path / "c.tt" / "spec" / "robust" / "tt_x"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Timestep too small; time = 4.0e-4\nTotal analysis time (seconds) = 100\n")
    stand_in(folder / "robust.dat", 150, range(0, 150, 4), tc=500e-6)  # the nodes end at the stop
    r = robust.analyse(case)
    assert r["stopped"] and r["problems"] and "reading" not in r
