"""Known-answer tests of the transient benches' measurement lines.

Each test copies a real bench deck (benches/*.sp) to a temporary folder with its shared include of
the kit and the circuit (benches/channel_parts.inc) written in, puts the test stand-in
tests/cases/fake_channel*.sp where `.include top/jb_channel.sp` stood (and drops the line that builds
the clock generator's state logic, which the stand-in does not have), runs it with ngspice from
the repository root and reads the "name = value" lines that its .meas lines print. The fake lays
down bs, vo, x, rst, ovr, ce and we from parameters, so every figure has a value worked out by hand
here, independently of the deck: the windows are the benches' (counted from tc, when the bench clock
starts: cycles 43..299, then 256-cycle windows after 8 warm-up cycles), the nominal capacitors the
drawn sizes on the kit's typical cap_cmim.
A run takes 1 to 4 seconds.
"""
import pathlib
import re

import pytest
from conftest import read_figures, run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARTS_LINE = ".include benches/channel_parts.inc"
DUT_LINE = ".include top/jb_channel.sp"
CTRL_LINE = ".include benches/ctrl.inc"

# ---- hand values ----
FS = 384e3
T = 1 / FS
CDAC = 4 * (1.5e-15 * 9.13**2 + 40e-18 * 4 * 9.13)  # the reading's scale: 506.0 fF (benches/rig_channel.inc)
QNOM = CDAC * 0.6  # packet at vref
CINT = 1.5e-15 * 44.67**2 + 40e-18 * 4 * 44.67  # one 44.67 um cmim
U = FS * QNOM / 256  # reading per one of bs over a 256-cycle window (A)
K = FS * CINT / 256  # reading per volt of vo change over the window (A/V)
# window cycles (first, last): clean or 1 nA, then 10 nA, 80 nA or the rippled ones
# cycles count from tc, when the bench clock starts (the fake lays its waveforms from the deck's tc):
# the reset hold ends at the 35th rising edge, the first window opens at 43
WINDOWS = {"a": (43, 299), "b": (307, 563), "c": (571, 827), "d": (835, 1091), "e": (1099, 1355)}
NEVER = 1.0  # a flag pulse time past every run (s after tc)


def reading(n, v0, v1):
    """The benches' reading by hand: fs * (N1 * Q_nom - C_INT_nom * dVo) / 256."""
    return U * n - K * (v1 - v0)


def close_for(target, n, v0):
    """vo at a window's closing instant that makes the reading equal target (A) with n ones."""
    return v0 + (U * n - target) / K


def fake(windows=WINDOWS, **over):
    """All parameters of tests/cases/fake_channel.sp: quiet defaults, then the case's own."""
    p = {"fk_T": T, "fk_loop": 1, "fk_rst_t": NEVER, "fk_ovr_t": NEVER, "fk_rload": 1e9}
    for w, (k0, k1) in windows.items():
        p.update({f"fk_{w}0": k0, f"fk_{w}1": k1, f"fk_{w}na": 1, f"fk_{w}nb": 1,
                  f"fk_{w}v0": 0.7, f"fk_{w}v1": 0.7, f"fk_{w}x": 0, f"fk_{w}ce": 0, f"fk_{w}wd": 0})
    for k, v in over.items():
        assert "fk_" + k in p, k
        p["fk_" + k] = v
    return p


def window(w, target, n, v0=0.72):
    """Window w reading target (A) with n ones split over both ends; vo set to match."""
    return {f"{w}na": n - n // 2, f"{w}nb": n // 2, f"{w}v0": v0, f"{w}v1": close_for(target, n, v0)}


# ngspice_env: the fixture in tests/conftest.py


@pytest.fixture
def run_bench(ngspice_env, tmp_path):
    """run_bench(bench, params, fake_file) -> (ngspice's output, {figure: float or 'failed'})."""

    def run(bench, params=None, fake_file="fake_channel.sp"):
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        if bench == "supply_window":
            # the window deck holds no kit, circuit or supply lines (benches/supply.py puts signoff's header
            # and cells of the corner before it): the shared include and the typical supplies go after its
            # title line
            title, _, rest = deck.partition("\n")
            deck = title + "\n.param vdd=1.2 vddd=1.2\n" + PARTS_LINE + "\n" + rest
        assert deck.count(PARTS_LINE + "\n") == 1, f"{bench}.sp: no single '{PARTS_LINE}' line"
        deck = deck.replace(PARTS_LINE + "\n", (ROOT / "benches" / "channel_parts.inc").read_text())
        assert deck.count(DUT_LINE + "\n") == 1, f"{bench}.sp: no single '{DUT_LINE}' line"
        assert deck.count(CTRL_LINE + "\n") == 1, f"{bench}.sp: no single '{CTRL_LINE}' line"
        stand_in = "".join(f".param {k}={v!r}\n" for k, v in (params or {}).items())
        # the stand-in's ideal steps ring under the trapezoidal rule (tiny steps, minutes a run)
        stand_in += ".option method=gear\n"
        stand_in += f".include {CASES / fake_file}\n"
        deck = deck.replace(DUT_LINE + "\n", stand_in).replace(CTRL_LINE + "\n", "")
        log = run_deck(deck, bench, ngspice_env, tmp_path)
        _, found, meas = log.partition("Measurements for Transient Analysis")
        if not found:
            pytest.fail(f"{bench}: ngspice printed no measurements:\n" + log[-3000:])
        return log, read_figures(meas, r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)")

    return run


# ---- 1. channel bench: the reading, the power, the reset count ----

# bs: ones on cycles 43..102 and 249..298 (110, so a window moved by a cycle loses one);
# vo: 0.75 V at the opening, 0.55 V at the closing (a residue term of +0.90 nA)
CHANNEL = dict(ana=60, anb=50, av0=0.75, av1=0.55)


def test_channel_reading(run_bench):
    log, f = run_bench("channel", fake(WINDOWS, **CHANNEL, rload=80e3))
    i = reading(110, 0.75, 0.55)  # 50.99 nA
    assert f["n1"] == 110
    assert f["i_50n_na"] == pytest.approx(i * 1e9, rel=1e-3)
    assert f["err_50n_signed_pct"] == pytest.approx((i - 50e-9) / 1e-9, abs=1e-3)
    assert f["err_50n_pct"] == pytest.approx(abs(i - 50e-9) / 1e-9, abs=1e-3)
    # 80 kOhm on vdda behind the rig's 1 ohm: P = I * vdd
    assert f["p_analog_uw"] == pytest.approx(1.2 / 80001 * 1.2 * 1e6, rel=1e-4)
    assert f["resets_in_window"] == 0


def test_channel_error_is_absolute(run_bench):
    """A reading below 50 nA: the row's figure is the error's size, its sign printed beside it."""
    log, f = run_bench("channel", fake(WINDOWS, **dict(CHANNEL, av1=0.75 + 3 * 0.2)))
    i = reading(110, 0.75, 0.75 + 3 * 0.2)  # residue term -3 x -0.90 nA: 47.39 nA
    assert i < 49e-9
    assert f["err_50n_signed_pct"] == pytest.approx((i - 50e-9) / 1e-9, abs=1e-3)
    assert f["err_50n_pct"] == pytest.approx((50e-9 - i) / 1e-9, abs=1e-3)


A0, A1 = WINDOWS["a"]


@pytest.mark.parametrize("flags, count", [
    (dict(rst_t=150 * T), 1),                           # reset pulse mid-window
    (dict(ovr_t=200 * T), 1),                           # overrange pulse mid-window
    (dict(rst_t=150 * T, ovr_t=200 * T), 2),            # both
    (dict(rst_t=(A0 - 0.5) * T - 40e-9, ovr_t=A1 * T - 10e-9), 0),  # 15 ns before, 10 ns after
], ids=["rst_in", "ovr_in", "both_in", "outside"])
def test_channel_resets_in_window(run_bench, flags, count):
    log, f = run_bench("channel", fake(WINDOWS, **CHANNEL, **flags))
    assert f["resets_in_window"] == count
    assert f["i_50n_na"] == pytest.approx(reading(110, 0.75, 0.55) * 1e9, rel=1e-3)


# ---- zero and testmode read the same way: their own figure names ----

def test_zero_signed_and_absolute(run_bench):
    target = -37e-12  # a negative zero-input error: two ones, vo rising
    # V(we) rises 0.4 mV across the window: V(s) - V(we) falls, the figure is its size
    log, f = run_bench("zero", fake(**window("a", target, 2, v0=0.60), awd=0.4e-3))
    assert f["zero_signed_pa"] == pytest.approx(-37.0, abs=0.01)
    assert f["err_pa"] == pytest.approx(37.0, abs=0.01)
    # 100 pF * 0.4 mV over 256 cycles
    assert f["cp_residue_pa"] == pytest.approx(100e-12 * 0.4e-3 / (256 * T) * 1e12, rel=1e-3)
    assert f["resets_in_window"] == 0


def test_testmode_reading(run_bench):
    log, f = run_bench("testmode", fake(**CHANNEL, rst_t=100 * T))
    assert f["current_na"] == pytest.approx(reading(110, 0.75, 0.55) * 1e9, rel=1e-3)
    assert f["resets_in_window"] == 1


# ---- 2. supply bench: one window's reading, V(X) at the DAC's opening and ce's peak-to-peak (the worst of
#      the four ripple phases against the clean window is benches/supply.py's, tests/test_supply.py) ----

def test_supply_window_reading(run_bench):
    ia = 10.02e-9
    p = dict(window("a", ia, 22), ax=0.37e-3, ace=4e-3, loop=0)
    log, f = run_bench("supply_window", fake(**p))
    assert f["i_na"] == pytest.approx(10.02, rel=1e-4)
    assert f["x_dac_v"] == pytest.approx(0.6 + 0.37e-3, abs=1e-6)   # vref plus the window's level
    assert f["ce_pp_v"] == pytest.approx(4e-3, abs=1e-6)
    assert f["resets"] == 0


# ---- 3. transfer bench: errors, linearity at 10 nA, charge left on Cp ----

@pytest.mark.parametrize("off_pct", [0.0, 0.25], ids=["on_line", "off_line"])
def test_transfer_linearity(run_bench, off_pct):
    i1, i80 = 1.05e-9, 79.6e-9
    i10 = i1 + (i80 - i1) * 9 / 79 + off_pct * 1e-9  # the line through 1 and 80 nA, then off it
    p = dict(**window("a", i1, 2), **window("b", i10, 22), **window("c", i80, 175))
    p.update(awd=0.2e-3, bwd=-0.9e-3, cwd=0.5e-3)  # V(we) moves: Cp's charge, worst in window b
    log, f = run_bench("transfer", fake(**p))
    assert f["lin_10n_pct"] == pytest.approx(off_pct, abs=1e-3)
    assert f["lin_10n_signed_pct"] == pytest.approx(off_pct, abs=1e-3)
    assert f["err_1n_signed_pct"] == pytest.approx((i1 - 1e-9) / 1e-9, abs=1e-3)
    assert f["err_10n_signed_pct"] == pytest.approx((i10 - 10e-9) / 1e-9, abs=1e-3)
    assert f["err_80n_signed_pct"] == pytest.approx((i80 - 80e-9) / 1e-9, abs=1e-3)
    # the rows' figures are the sizes: 79.6 nA reads -0.4 % FS, printed 0.4
    assert f["err_1n_pct"] == pytest.approx(abs(i1 - 1e-9) / 1e-9, abs=1e-3)
    assert f["err_10n_pct"] == pytest.approx(abs(i10 - 10e-9) / 1e-9, abs=1e-3)
    assert f["err_80n_pct"] == pytest.approx(0.4, abs=1e-3)
    # 100 pF * 0.9 mV over 256 cycles
    assert f["cp_residue_pa"] == pytest.approx(100e-12 * 0.9e-3 / (256 * T) * 1e12, rel=1e-3)
    assert f["resets_in_window"] == 0


# ---- 4. missing input: no node vo, or nothing on bs ----

@pytest.mark.parametrize("bench, names", [
    ("channel", ["i_50n_na", "err_50n_pct"]),
    ("zero", ["err_pa", "zero_signed_pa"]),
    ("testmode", ["current_na"]),
    ("transfer", ["err_1n_pct", "err_10n_pct", "err_80n_pct", "lin_10n_pct"]),
    ("supply_window", ["i_na"]),
])
def test_missing_vo_gives_no_figure(run_bench, bench, names):
    log, f = run_bench(bench, fake_file="fake_channel_novo.sp")
    assert "no such vector as v(xdut.vo)" in log
    assert re.search(r"find v\(xdut\.vo\).*failed", log)
    for name in names:
        assert not isinstance(f.get(name), float), f"{bench}: {name} = {f.get(name)} with no vo"


@pytest.mark.parametrize("bench, names", [
    ("channel", ["i_50n_na", "err_50n_pct"]),
    ("transfer", ["err_1n_pct", "err_10n_pct", "err_80n_pct", "lin_10n_pct"]),
    ("supply_window", ["i_na"]),
])
def test_open_bs_gives_no_figure(run_bench, bench, names):
    log, f = run_bench(bench, fake_file="fake_channel_nobs.sp")
    assert "singular matrix:  check node bs" in log  # ngspice does see it, and goes on
    for name in names:
        assert not isinstance(f.get(name), float), f"{bench}: {name} = {f.get(name)} with bs open"
