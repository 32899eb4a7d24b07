"""Known-answer tests of the noise bench's weighting (benches/noise.sp).

Each test copies the real deck to a temporary folder, puts a stand-in from tests/cases/ where the
two amplifier followers stood (the integrator OTA's line is replaced, the potentiostat's removed),
runs it with ngspice from the repository root and reads the "name = value" lines it echoes.
The stand-in noise_followers_r.sp makes each follower's output a quiet source behind one resistor,
so its noise is exactly 4kTR, and the deck's weighting must turn it into the current worked out by
hand here:
  potentiostat: i^2 = 4kTR * integral over 1..1500 Hz of (1/Rp^2 + (2 pi f Cp)^2) df
  OTA:          the same with Cp + C_X, plus Rp's own 4kT/Rp (the T-switch's R_on adds its
                few kOhm of thermal noise through the same admittance: ~0.16 pA, under 1 % of the
                power at the megohms used here)
  DAC:          sqrt(2 k T C_DAC) fs sqrt(2 B / fs), C_DAC the drawn nominal
A factor of 2 in either weighting, a swapped pair of labels, or a lost contributor fails.
A run takes a few seconds.
"""
import math
import pathlib

import pytest
from conftest import read_figures, run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OTA_LINE = "xint   vdda 0 vref x x x rst ib_integ pd jb_integ"
PSTAT_LINE = "xpstat vdda 0 vre pf pf ib_pstat pd jb_pstat"

# ---- hand values ----
K = 1.380649e-23
T = 300.15  # ngspice's default 27 C, which the deck runs at outside sign-off
F1, F2 = 1.5, 1.5e3  # the deck's band (its log grid starts at 1.5 Hz so that it ends on 1.5 kHz)
CP, CX, RP = 100e-12, 0.5e-12, 1e9  # electrode Cp, X's own capacitance, Rp (the deck's values)
CDAC = 4 * (1.5e-15 * 9.07**2 + 40e-18 * 4 * 9.07)  # four 9.07 um cmim units, as drawn
FS = 384e3


def weighted_pa(r, c):
    """4kTR through the admittance 1/Rp + j 2 pi f c, integrated over the band (pA rms)."""
    s = 4 * K * T * r
    i2 = s * ((F2 - F1) / RP**2 + (2 * math.pi * c) ** 2 * (F2**3 - F1**3) / 3)
    return 1e12 * math.sqrt(i2)


RP_PA = 1e12 * math.sqrt(4 * K * T / RP * (F2 - F1))  # Rp's own noise, counted on the OTA's side
DAC_PA = 1e12 * math.sqrt(2 * K * T * CDAC) * FS * math.sqrt(2 * F2 / FS)


# ngspice_env: the fixture in tests/conftest.py


@pytest.fixture
def run_noise(ngspice_env, tmp_path):
    """run_noise(params, stand_in) -> (ngspice's output, {figure: float or the text printed})."""

    def run(params, stand_in="noise_followers_r.sp"):
        deck = (ROOT / "benches" / "noise.sp").read_text()
        for line in (OTA_LINE, PSTAT_LINE):
            assert deck.count(line + "\n") == 1, f"noise.sp: no single '{line}' line"
        swap = "".join(f".param {k}={v!r}\n" for k, v in params.items())
        swap += f".include {CASES / stand_in}\n"
        deck = deck.replace(OTA_LINE + "\n", swap).replace(PSTAT_LINE + "\n", "")
        log = run_deck(deck, "noise", ngspice_env, tmp_path)
        return log, read_figures(log, r"\s*(in_[a-z_]+)\s*=\s*(\S*)")

    return run


def test_hand_values_are_what_they_claim():
    # the hand formula itself: 1 MOhm through 100 pF over 1.5 kHz is 2.71 pA; DAC kT/C 2.18 pA (499.4 fF)
    assert weighted_pa(1e6, CP) == pytest.approx(2.712, abs=0.002)
    assert DAC_PA == pytest.approx(2.184, abs=0.001)


def test_potentiostat_weighting(run_noise):
    # 1 MOhm at pf, 1 Ohm at X: the potentiostat's share is 4kTR through 2 pi f Cp
    log, f = run_noise({"rn_p": 1e6, "rn_x": 1})
    want = weighted_pa(1e6, CP)
    assert f["in_pstat_pa"] == pytest.approx(want, rel=0.02), log[-2000:]
    # the OTA's side then carries only Rp and the T-switch's R_on (at most 10 kOhm, architecture
    # section 4) through the same admittance: never the potentiostat's 2.7 pA
    assert RP_PA * 0.98 <= f["in_ota_pa"] <= math.hypot(RP_PA, weighted_pa(10e3, CP + CX))
    assert f["in_amps_pa"] == pytest.approx(math.hypot(want, f["in_ota_pa"]), rel=0.01)
    assert f["in_dac_pa"] == pytest.approx(DAC_PA, rel=0.005)
    assert f["in_rms_pa"] == pytest.approx(math.hypot(f["in_amps_pa"], DAC_PA), rel=1e-3)


def test_ota_weighting(run_noise):
    # 4 MOhm at X, 1 Ohm at pf: the OTA's share is 4kTR through Cp + C_X, plus Rp's own noise
    log, f = run_noise({"rn_p": 1, "rn_x": 4e6})
    want = math.hypot(weighted_pa(4e6, CP + CX), RP_PA)
    assert f["in_ota_pa"] == pytest.approx(want, rel=0.03), log[-2000:]
    assert f["in_pstat_pa"] < 0.01
    assert f["in_amps_pa"] == pytest.approx(f["in_ota_pa"], rel=0.01)


def test_unequal_shares_add_in_quadrature(run_noise):
    # both sides noisy, unequal (2:1 in current): each keeps its own label and the sum is their hypot
    log, f = run_noise({"rn_p": 4e6, "rn_x": 1e6})
    p, o = weighted_pa(4e6, CP), math.hypot(weighted_pa(1e6, CP + CX), RP_PA)
    assert f["in_pstat_pa"] == pytest.approx(p, rel=0.02)
    assert f["in_ota_pa"] == pytest.approx(o, rel=0.03)
    assert f["in_amps_pa"] == pytest.approx(math.hypot(p, o), rel=0.02)


def test_missing_potentiostat_prints_no_number(run_noise):
    # pf driven by nothing: the deck must not print a number for the potentiostat or the total
    log, f = run_noise({"rn_x": 1e6}, stand_in="noise_followers_nopstat.sp")
    for name in ("in_pstat_pa", "in_amps_pa", "in_rms_pa"):
        assert not isinstance(f.get(name), float), f"{name} = {f.get(name)} printed with pf undriven"
