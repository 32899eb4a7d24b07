# Review table

Each finding of the design review of the plan (Jabot-redox: design review of the plan, R1 to R7) and
of the review of the first landing (Jabot-redox: review of the first landing, F1 to F6), with the row,
bench or run that shows it closed, and where it stands. "Pending" means the item is on the list that
CI prints (`signoff/pending`). Figures marked CI come from the sign-off inside `.ci/run` named in the
README's results; "by hand" marks a block's own bench in `benches/unit/` run outside the sign-off.

| id | finding | closed by | shown by | stands |
|---|---|---|---|---|
| R1 | rhigh alone cannot hold the test window | jb_rtest: rhigh ~0.87 MOhm in series with rppd ~1.29 MOhm | `test_current` (bench `testmode`) at tt, ss_cold, ff_hot | met: 45.8 nA tt, 34.6 ss_cold, 62.4 ff_hot (30..70), CI; the crossings with passives swapped are not run yet |
| R2 | SNDR budget 6 dB optimistic | jb_cdac: 4 x 125 fF of cap_cmim, trimmed so that the packet with its switches meets the reading's scale of 506 fF x vref, I_FS = 116.6 nA at typical | `sndr` needs the model | `sndr` pending: the model is not built yet |
| R3 | integrator stable at feedback 0.75 in both modes; charge parked on Cp | jb_integ folded cascode, 3 pF C_INT, 1 pF on X; packet lands with the electrode cut off X | `stability_integrator` at TEST 0 and 1; `cp_residue_pa` (bench `transfer`) | stability_integrator met, 67.5 deg worst (ff_hot, TEST 1), CI; cp_residue_pa 68.5 pA tt, 119.2 ss_cold, 40.5 ff_hot (printed, no row), CI |
| R4 | supply ripple reaches X through the potentiostat and Cp | jb_pstat's output stage and compensation referred to vss | `supply_shift` (bench `supply`: four ripple phases, `ce_ripple_mv`, `x_at_dac_mv`); the potentiostat's own bench by hand: ce moves 0.37..0.72 mV for a 30 mV vdda step | `supply_shift` pending: the supply run's 1359 cycles do not fit CI (F2) |
| R5 | zero is the loop's edge | the 32-cycle hold (rtl/jb_ctrl.sv through d_cosim) after power-up, pd release and TEST change, one cycle on overrange; TEST holds we at vref; the comparator's 12.5 mV threshold keeps the reset level from setting a bit | `modes_we_held`, `modes_no_bits_negative` (bench `modes`), `window_clean_*` | met: we within 0.098..0.295 mV of vref at every corner and mode, no bit on -2 nA at any corner, no reset inside the channel's or the zero bench's windows, CI |
| R6 | noise bench as planned gives no figure | .noise of the amplifiers as followers, weighted by the electrode admittance, plus the DAC's kT/C, labelled an estimate; split by contributor; the weighting's known-answer test (tests/test_noise_weighting.py) | `noise` | met: 5.05 pA tt, 5.07 ss_cold, 5.21 ff_hot, CI |
| R7 | CI time rests on a guess | every bench's CPU minutes measured | README, "Run times" | measured: CI wall and CPU, and every bench's run times (README) |
| F1 | the whole channel does not simulate | no flip-flop in the transient (d_cosim state logic); step marks before each clock edge; the latch's regeneration slowed by a capacitor across it; the comparator's decision passed to its output only at the falling edge (master-slave), a faster latch clock, a kick at the bias's pd release; every bench from power-up | every transient row at every corner (docs/failures.md, "The whole channel in ngspice", causes 1 to 11) | channel, transfer (with its four samples), zero (with its eight), test mode, modes, startup and the planted fault complete at tt, ss_cold and ff_hot, CI at 0d8bf08; supply is held to 5 minutes and has no figure (F2) |
| F2 | a cycle costs 2.3 to 5.4 CPU-s | options only in `[spice]`; the logic's clock gated off after the hold; looser tolerances tried (0.85 s a cycle, but runs stop at ss_cold) | `cycle_cost` (pending); README, "Run times" | pending: 1.96..2.00 s a cycle in CI against at most 1.0 CPU-s; CI 50.5 minutes (within 60, aim 30) only with the supply bench held to 5 minutes |
| F3 | packets outrun the integrator, park charge on Cp, trip overrange | 77 kOhm in the DAC path, the electrode cut off X for t_iso while a packet lands | `window_clean_*` rows; X and vo of one packet in docs/failures.md | no reset or overrange in any window (channel, zero, test mode, transfer at every corner), CI; X still dips 68 mV; a current-limited packet (31 mV) moved the gain and was not adopted (`x_dip_packet`, pending) |
| F4 | the potentiostat makes the noise | jb_pstat's low-noise folded-cascode input stage | `noise` at three corners, with `in_pstat_pa`, `in_ota_pa`, `in_dac_pa` | met, CI |
| F5 | start-up takes 88 us | jb_pstat's class-AB output; the bias's kick at pd release | `startup` at three corners | met: 32.9 ff_hot, 40.5 tt, 48.5 us ss_cold (supply ramp; pd release 12.3..16.8 us), CI |
| F6 | small repairs | stab_integ header; `doc/` into `docs/`; transfer and supply fail an open bitstream; the input switches' leakage at ff_hot | tests/test_measurements.py (open bs); `benches/unit/jb_inswitch_tb.sp` at ff_hot 1.32 V 70 C by hand: 1.7 pA into X from the input switches averaged over whole cycles (9.6 pA in phase 1 alone), 2.3 pA with the DAC and the reset switch, against 15 pA; the OTA's gate -4.1 pA against its own 5 pA | closed |
