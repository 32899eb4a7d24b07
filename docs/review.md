# Review table

Each finding of the design review of the plan (Jabot-redox: design review of the plan), with the
row, bench or run that shows it closed, and where it stands. "Pending" means the row is on the
list that CI prints (`signoff/pending`); the README's table gives the figures and the run. Figures
here come from the sign-off inside `.ci/run` on a clean clone of commit 6b6c1ec (schematic) unless
they say "by hand".

| id | finding | closed by | shown by | stands |
|---|---|---|---|---|
| R1 | rhigh alone cannot hold the test window | jb_rtest: rhigh ~0.87 MOhm in series with rppd ~1.29 MOhm (2.16 MOhm at typical; 2.57 / 1.76 MOhm at the resistor corners by hand, readings ~35 / 46 / 63 nA expected) | `test_current` row at tt, ss_cold, ff_hot (bench `testmode`) | pending: the whole-channel run stops before the window closes; the crossings with passives swapped are not run yet |
| R2 | SNDR budget 6 dB optimistic | jb_cdac: 4 x 126 fF = 505 fF of cap_cmim, I_FS = 116 nA at typical | `benches/unit/jb_cdac_tb.sp` (505 fF by hand at tt); `sndr` row needs the model | `sndr` pending: the model is not built yet |
| R3 | integrator stable at feedback 0.75 in both modes; charge parked on Cp | jb_integ folded cascode with 3 pF C_INT; windows edged at the end of phase 1; transfer prints `cp_residue_pa` | `stability_integrator` at test 0 and 1 (bench `stab_integ`); `cp_residue_pa` (bench `transfer`) | met at all three corners and both modes (54.1 deg worst); `cp_residue_pa` has no figure yet (transfer run stops) |
| R4 | supply ripple reaches X through the potentiostat and Cp | jb_pstat output stage and compensation referred to vss | `supply_shift` row (bench `supply`: four ripple phases, `ce_ripple_mv`, `x_at_dac_mv`); the potentiostat's own bench (`benches/unit/jb_pstat_tb.sp`: ce moves 0.3..0.5 mV for a 30 mV vdda step, by hand) | `supply_shift` pending: the whole-channel run stops before its windows close |
| R5 | zero is the loop's edge | jb_clkgen holds rst with the DAC idle for 32 counted cycles after power-on, pd release and any TEST change, one cycle on overrange; in TEST the electrode's outer switch and shunt hold we at vref | project rows `modes_we_held` and `modes_no_bits_negative` (bench `modes`); `window_clean_*` rows; the hold itself in the clock generator's own bench (32 cycles after power-up and TEST change, one on overrange, by hand) | pending: the two-channel run stops before its checks |
| R6 | noise bench as planned gives no figure | .noise of the amplifiers as followers, weighted by the electrode admittance, plus the DAC's kT/C, labelled an estimate | `noise` row (bench `noise`) | missed: 17.4..19.4 pA against 10, pending; the weighting's known-answer test is not written yet |
| R7 | CI time rests on a guess | one 256-cycle channel run measured and every bench's CPU minutes reported | README, section "Run times" | measured: one complete channel run 717 s of CPU (by hand, with 300 fF on every node); the other benches to their stop |
