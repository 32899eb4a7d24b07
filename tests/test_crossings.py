"""Tests of the crossings report's own reading (benches/crossings.py): the figures signoff sim prints for a
bench at a corner, a run that printed nothing, and lines of other benches or corners, which it must not take."""

from conftest import ROOT, load_script

crossings = load_script(ROOT / "benches" / "crossings.py", "crossings")

PRINTED = """\
zero_parts ss_cold_hv: leak_inswitch_pa=0.092902, leak_x_abs_pa=0.43345
zero_parts ff_hot_lv: leak_inswitch_pa=-23.709, leak_x_abs_pa=37.768
row zero_parts_leak_x, missed on the schematic: 37.7681 pA (at most 20) at ff_hot_lv
modes ff_hot_lv mode=1: we_err_mv=0.2
modes ff_hot_lv mode=0: we_err_mv=0.1
zero_parts tt: leak_x_abs_pa=5.7
noise_other ff_hot_lv: in_rms_pa=5
"""


def test_figures_by_bench_and_corner():
    f = crossings.parse_figures(PRINTED)
    assert f[("zero_parts", "ss_cold_hv")] == "leak_inswitch_pa=0.092902, leak_x_abs_pa=0.43345"
    assert f[("zero_parts", "ff_hot_lv")].endswith("leak_x_abs_pa=37.768")
    assert f[("modes", "ff_hot_lv")] == "mode=1: we_err_mv=0.2; mode=0: we_err_mv=0.1"


def test_other_corners_benches_and_row_lines_are_not_taken():
    f = crossings.parse_figures(PRINTED)
    assert ("zero_parts", "tt") not in f            # a corner of the sign-off, not a crossing
    assert not any(b == "noise_other" for b, _ in f)
    assert len(f) == 3


def test_a_run_that_printed_nothing_is_missing():
    f = crossings.parse_figures("zero_parts ss_cold_hv: leak_x_abs_pa=0.4\nTimestep too small\n")
    missing = [(b, c) for b in crossings.BENCHES for c in crossings.CORNERS if (b, c) not in f]
    assert ("zero_parts", "ff_hot_lv") in missing and ("zero_parts", "ss_cold_hv") not in missing
