# Robustness run

The whole channel (every analog block as transistors, the state logic through d_cosim) with electrodes,
inputs and an overload other than the benches' own (review of the third landing, G3 and G5). Outside CI,
like the crossings: `make robust` (about 50 minutes with three runs at once). All figures are schematic: no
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
- Every run starts from power-up as the other benches do (supplies in 1 us, pd released at 10.5 us) with
  the clock held low until tc, then the reset hold to tc + 34.5 T: benches/robust.py sets tc to five time
  constants of the case's slowest cell branch (the counter electrode's RC, or Cp behind Rs), at least the
  500 us of the other benches; cycles count from tc. Each case runs 320 cycles (the overload case 550),
  its last window from cycle 64.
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
Run: `python3 benches/robust.py`, uncommitted worktree at 13238f3, 2026-12-24; schematic (no layout drawn); the cycles of each run and the cases are in tests/cases/robust_cases.csv. ngspice's Total analysis time over all runs: 8440 s over 5670 cycles after the clocks' starts, the clock-less stretches included (1.49 s a cycle; one thread a run, three runs at once).

| case | corner | Rp | Cp | Rs | counter electrode | input (nA) | reading (nA) | error (%FS) | control error (mV) | first valid reading (us) | analysis time (s) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_ce | tt | 100 MOhm | 10 pF | 100 kOhm | 100 kOhm with 10 nF | 1 | 0.9925 | -0.007 | -0.305 | 5758 (window from cycle 35) | 528 | completed, 320 cycles |
| overload | tt | 1 GOhm | 100 pF | 10 kOhm | 100 kOhm with 1 nF | 50, 150 over cycles 150..198 | 50.0434 | +0.043 | -1.601 | after the overload: below | 875 | completed, 550 cycles |
| cp300_ce50k | tt | 10 GOhm | 300 pF | 10 kOhm | 50 kOhm with 5 nF | 30 | 30.0482 | +0.048 | -1.057 | 2008 (window from cycle 35) | 502 | completed, 320 cycles |
| spec_10n | ss_cold | 1 GOhm | 100 pF | 10 kOhm | 100 kOhm with 1 nF | 10 | 9.1371 | -0.863 (sets the corner's gain) | -0.440 | 1258 (window from cycle 35) | 392 | completed, 320 cycles |
| cp500_rs1k | ss_cold | 100 MOhm | 500 pF | 1 kOhm | 10 kOhm with 10 nF | 10 | 9.1328 | -0.867 (-0.004 at the corner's gain) | -0.406 | 1258 (window from cycle 35) | 409 | completed, 320 cycles |
| cp500_rs100k | ss_cold | 1 GOhm | 500 pF | 100 kOhm | 100 kOhm with 1 nF | 80 | 72.7583 | -7.242 (-0.338 at the corner's gain) | -5.226 | 1315 (window from cycle 57) | 571 | completed, 320 cycles |
| spec_10n | tt | 1 GOhm | 100 pF | 10 kOhm | 100 kOhm with 1 nF | 10 | 10.0193 | +0.019 | -0.505 | 1258 (window from cycle 35) | 434 | completed, 320 cycles |
| spec_1n | tt | 1 GOhm | 100 pF | 10 kOhm | 100 kOhm with 1 nF | 1 | 0.9970 | -0.003 | -0.258 | 1258 (window from cycle 35) | 433 | completed, 320 cycles |
| spec_100n | tt | 1 GOhm | 100 pF | 10 kOhm | 100 kOhm with 1 nF | 100 | 99.9053 | -0.095 | -2.964 | 1258 (window from cycle 35) | 552 | completed, 320 cycles |
| cp500_rs1k | tt | 100 MOhm | 500 pF | 1 kOhm | 10 kOhm with 10 nF | 10 | 10.0128 | +0.013 | -0.484 | 1258 (window from cycle 35) | 443 | completed, 320 cycles |
| cp500_rs100k | tt | 1 GOhm | 500 pF | 100 kOhm | 100 kOhm with 1 nF | 80 | 79.9905 | -0.009 | -3.191 | 1297 (window from cycle 50) | 534 | completed, 320 cycles |
| tv_cp300 | tt | 1 GOhm | 300 pF | 10 kOhm | 100 kOhm with 1 nF | 10 | 10.0162 | +0.016 | -0.505 | 1258 (window from cycle 35) | 430 | completed, 320 cycles |
| tv_cp500 | tt | 1 GOhm | 500 pF | 10 kOhm | 100 kOhm with 1 nF | 10 | 10.0055 | +0.006 | -0.504 | 1258 (window from cycle 35) | 432 | completed, 320 cycles |
| tv_cp30 | tt | 1 GOhm | 30 pF | 10 kOhm | 100 kOhm with 1 nF | 10 | 10.0198 | +0.020 | -0.506 | 1258 (window from cycle 35) | 425 | completed, 320 cycles |
| cp10_rs1k | tt | 100 GOhm | 10 pF | 1 kOhm | 10 kOhm with 1 nF | 50 | 50.0606 | +0.061 | -1.615 | 1258 (window from cycle 35) | 512 | completed, 320 cycles |
| cp50_rs50k | tt | 100 GOhm | 50 pF | 50 kOhm | 100 kOhm with 1 nF | 100 | 99.9217 | -0.078 | -3.487 | 1258 (window from cycle 35) | 546 | completed, 320 cycles |
| spec_0p1n | tt | 1 GOhm | 100 pF | 10 kOhm | 100 kOhm with 1 nF | 0.1 | 0.1001 | +0.000 | -0.230 | 1258 (window from cycle 35) | 423 | completed, 320 cycles |

Overload (overload, tt): 50 nA, then 150 nA over cycles 150..198, then 50 nA. Over the overload the channel reads 127.101 nA; V(we) - vref averages +10.88 mV (-4.98 to +31.48 mV); V(s) - V(we) - (vre - vref) averages -11.315 mV (-26.291 to -1.419 mV). 8-cycle readings are within 1 %FS of the input from 24 cycles after it on; a 256-cycle window reads within 0.1 %FS of the settled reading when it opens 18 or more cycles after it.

| 8-cycle reading from cycle | 134 | 142 | 150 | 158 | 166 | 174 | 182 | 190 | 198 | 206 | 214 | 222 | 230 | 238 | 246 | 254 | 262 | 270 | 278 | 286 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reading (nA) | 50.1 | 50.0 | 134.1 | 146.7 | 126.3 | 119.4 | 118.3 | 117.8 | 113.2 | 103.0 | 56.7 | 50.1 | 49.9 | 50.1 | 50.0 | 49.9 | 50.1 | 50.0 | 50.1 | 50.0 |

| 256-cycle window opened k cycles after the overload: k | 0 | 8 | 16 | 32 | 64 | 96 |
|---|---|---|---|---|---|---|
| reading (nA) | 53.869 | 51.895 | 50.242 | 50.035 | 50.040 | 50.043 |

Control error with the specified electrode (the last window; V(s) - V(we) - (vre - vref), time mean and extremes over the window, and V(we) - vref):

| input (nA) | corner | control error, mean (mV) | min .. max (mV) | V(we) - vref, mean (mV) |
|---|---|---|---|---|
| 10 | ss_cold | -0.440 | -0.523 .. -0.344 | +0.352 |
| 1 | tt | -0.258 | -0.419 .. -0.144 | -0.069 |
| 10 | tt | -0.505 | -0.649 .. -0.385 | +0.177 |
| 100 | tt | -2.964 | -3.191 .. -2.668 | +2.624 |

Time from power-up to the first valid reading (within 0.1 %FS of the settled one), the specified electrode but for Cp, 10 nA, tt; the clock starts tc after power-up (five time constants of the slowest cell branch, at least 500 us):

| Cp | first valid window opens at cycle | reading ready at (us) |
|---|---|---|
| 30 pF (tv_cp30) | 35 | 1258 |
| 100 pF (spec_10n) | 35 | 1258 |
| 300 pF (tv_cp300) | 35 | 1258 |
| 500 pF (tv_cp500) | 35 | 1258 |

Problems: none.
<!-- robust: end -->

## Findings
(The run named in the results above: the circuit of commit 13238f3, with the pd clamp on jb_integ's
reset switch and the electrode held off X through the reset hold; the worktree's uncommitted changes
were docs.)
- All 17 runs complete, at tt and at ss_cold, and every settled reading lies within 0.1 %FS of its input
  (at ss_cold, of its input times the corner's gain, read at 10 nA), but for one: -0.338 %FS at 80 nA with
  Cp 500 pF behind 100 kOhm at ss_cold, within the run's 1 %FS.
- The run before it on the fourth cut (commit 867319d) stopped in one case, cp50_rs50k at tt, in the
  start-up after pd release (docs/failures.md, "The whole channel in ngspice", cause 13); with the pd
  clamp that case completed, and the grid on that circuit (commit 43e338c) stopped in another,
  cp500_rs1k at ss_cold, as the integrator left its slew against Cp's charging current (cause 14). Both
  were mended in the circuit, not in the simulator's settings.
- With the clock started after the cell has settled and the electrode held at vref through the hold, Cp
  up to 500 pF does not matter to the first valid reading: the first window after the reset hold is valid
  for every Cp (1258 us after power-up with the counter electrode's 100 us setting tc). The run on the
  third cut's circuit with the clock from power-up (commit bae0e5b) read full scale for ~350 cycles after
  the hold with Cp 500 pF, the working electrode left 0.25..0.42 V above vref by the potentiostat's
  start-up swing through Cp, which the reset follower (sinking ~2.5 uA) had not returned.
- The slow counter electrode (100 kOhm with 10 nF, 1 ms, tc = 5 ms) with Cp 10 pF reads right from the
  first window. The slow counter electrode with a larger Cp was not run.
- The control error grows with the input and at ss_cold: -2.96 mV at 100 nA (tt), -5.2 mV at 80 nA with
  Cp 500 pF behind 100 kOhm (ss_cold); V(we) - vref is +2.62 mV at 100 nA. X's time mean stays near vref
  (its packet dip pulls the mean down while it sits above vref through most of the cycle), so the rest is
  the drop across the electrode switch and the cell floating while it is cut off.
- Away from tt the readings carry the corner's absolute gain (ss_cold: 9.137 nA for 10 nA, -8.6 %),
  which follows cap_cmim and is calibrated with the electrode; they are judged against that gain.
