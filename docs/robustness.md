# Robustness run

The whole channel (every analog block as transistors, the state logic through d_cosim) with electrodes,
inputs and an overload other than the benches' own (review of the third landing, G3 and G5). Outside CI,
like the crossings: `make robust` (about 80 minutes on three cores). All figures are schematic: no
layout is drawn yet.

## How it runs
- The bench is `benches/robust.sp`, a plain deck on the same rig as every transient bench
  (`benches/rig_channel.inc`), listed in `signoff/jabot.toml` but read by no row. `signoff run` leaves
  such a bench out (it prints "not run, as no row uses them"; checked on a scratch configuration with one
  bench read by a row and one not), so CI does not run it. `benches/robust.py` runs it through `signoff
  sim signoff/jabot.toml robust --corner C --out build/robust/CASE.C --at NAME=VALUE ...`: signoff's
  corners, its `[spice]` settings (reltol 1e-4, xtrtol 15) and nothing else. `--at` may be given once
  for each parameter; signoff writes each one both before and after the deck, and the last `.param` of
  a name is the one ngspice uses, so a case overrides the deck's own values (and signoff refuses a
  parameter that the deck never uses).
- The electrode (`tests/cases/electrode.sp`) takes its values from the parameters el_rp, el_cp, el_rs,
  el_rre, el_rce and el_cce, whose values in that file are the specified electrode (Rp 1 GOhm, Cp 100 pF,
  Rs 10 kOhm, 10 kOhm to re, counter electrode 100 kOhm with 1 nF).
- The grid is `tests/cases/robust_cases.csv`: one case a line, its electrode, input, overload, corner
  and length in cycles. At most three runs at once, one ngspice thread each.
- Every run starts from power-up as the other benches do (supplies in 1 us, pd released at 10.5 us,
  the reset hold to 38.5 T) with the clock running from the start: the rig has no later clock start yet,
  so each case spends cycles on the cell's settling. A case with a slow counter electrode (100 kOhm with
  10 nF, 1 ms) runs 600 cycles, which is still less than five of its time constants.
- The deck writes its saved nodes at every accepted point (ngspice's wrdata) into its run folder, then
  ngspice's resource counts; `benches/robust.py` reads everything from them (its measurements have
  known-answer tests in `tests/test_robust.py`). The deck's own `.meas` lines read the last window
  too (i_last_na), and the script checks that both agree to 1 pA.

## What the figures mean
- Reading: the benches' own, I = fs (N1 C_DAC,nom vref - C_INT,nom dVo) / 256 over a 256-cycle window
  opened and closed at the end of phase 1. The settled reading is the run's last window; its error is
  (reading - input) / 100 nA. The input is the faradaic current; what Rp carries (V(s) - V(we) over Rp)
  is part of the error.
- Control error: the time mean of V(s) - V(we) - (V(vre) - V(vref)) over the last window, at the cell's
  sensing node s (vre = vref = 0.6 V).
- First valid reading: the end of the first 256-cycle window, opened at any cycle after the reset hold,
  from which on every window reads within 0.1 %FS of the settled reading with no reset or overrange
  in it; time from power-up (the start of the supply ramp).
- Overload: the reading over the overload, V(we) - vref and the control error across it, 8-cycle readings
  around it, and 256-cycle windows opened k cycles after it.

## Results

<!-- robust: begin -->
<!-- robust: end -->
