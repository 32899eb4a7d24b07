"""Known-answer tests of the supply bench's own arithmetic (benches/supply.py): each rippled window against
the clean one, the worst picked wherever it lies, and a stopped, missing or garbled window, which must fail.
The window logs are written here as ngspice prints its measurements; every expected figure is worked out by
hand from the typed-in readings."""

import pytest

from conftest import ROOT, load_script

supply = load_script(ROOT / "benches" / "supply.py", "supply")

RIPPLED = ["ph0", "ph90", "ph180", "ph270"]


def log(i_na, x_dac_v=0.6, ce_pp_v=2e-3, resets=0):
    """One window's ngspice log, as its .meas lines print."""
    return ("Measurements for Transient Analysis\n\n"
            f"v0                  =  7.200000e-01 at=  1.2e-04\n"
            f"i_na                =  {i_na:.9e}\n"
            f"x_dac_v             =  {x_dac_v:.9e} at=  7.7e-04\n"
            f"ce_pp_v             =  {ce_pp_v:.9e} from=  6.1e-04 to=  1.2e-03\n"
            f"resets              =  {resets:.6e}\n")


def windows(clean, rippled, x=(0.6,) * 5, ce=(2e-3,) * 5, resets=(0,) * 5):
    names = ["clean"] + RIPPLED
    return {n: supply.read_window(log(i, xx, cc, r))
            for n, i, xx, cc, r in zip(names, (clean, *rippled), x, ce, resets)}


@pytest.mark.parametrize("rippled, worst", [
    ((10.320, 9.900, 10.070, 9.820), 300),     # worst first, above
    ((9.820, 10.070, 9.900, 10.310), 290),     # worst last, above; the first below by 200 pA
    ((10.040, 9.760, 10.200, 9.980), 260),     # worst in the middle, below
], ids=["first", "last", "middle"])
def test_shift_is_the_worst_absolute_difference(rippled, worst):
    f = supply.combine(windows(10.02, rippled))
    assert f["i_clean_na"] == pytest.approx(10.02)
    assert f["shift_10n_pa"] == pytest.approx(worst, abs=1e-6)


def test_x_and_ce_against_the_clean_window():
    # V(X) at the DAC's opening: the clean window at 0.6001 V, the worst change -0.45 mV (third window)
    x = (0.6001, 0.6002, 0.6000, 0.59965, 0.6003)
    # ce peak-to-peak: 2.0 mV clean, the worst rippled window 9.5 mV: a rise of 7.5 mV
    ce = (2.0e-3, 3.0e-3, 9.5e-3, 4.0e-3, 2.5e-3)
    f = supply.combine(windows(10.02, (10.02,) * 4, x=x, ce=ce, resets=(0, 1, 0, 0, 1)))
    assert f["x_at_dac_mv"] == pytest.approx(0.45, abs=1e-9)
    assert f["ce_ripple_mv"] == pytest.approx(7.5, abs=1e-9)
    assert f["resets_in_window"] == 2
    assert f["shift_10n_pa"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("text", [
    log(10.0).replace("i_na ", "i_nb "),                                   # no reading
    log(10.0).replace(f"{10.0:.9e}", "failed"),                           # a failed .meas
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-03\n" + log(10.0),  # the run stopped
    "",                                                                    # nothing at all
], ids=["missing", "failed", "stopped", "empty"])
def test_a_bad_window_fails(text):
    with pytest.raises(ValueError):
        supply.read_window(text)


def test_outside_signoff_it_refuses(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert supply.main() == 2
    assert "not set" in capsys.readouterr().err
