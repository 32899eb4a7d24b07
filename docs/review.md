# Review table

Each finding of the design review of the plan (Jabot-redox: design review of the plan, R1 to R7) and
of the review of the first landing (Jabot-redox: review of the first landing, F1 to F6), with the row,
bench or run that shows it closed, and where it stands. "Pending" means the item is on the list that
CI prints (`signoff/pending`). Figures marked CI come from the sign-off inside `.ci/run` named in the
README's results; "by hand" marks a block's own bench in `benches/unit/` run outside the sign-off.

| id | finding | closed by | shown by | stands |
|---|---|---|---|---|
| R1 | rhigh alone cannot hold the test window | jb_rtest: rhigh ~0.87 MOhm in series with rppd ~1.29 MOhm | `test_current` (bench `testmode`) at tt, ss_cold, ff_hot | met at tt (45.2 nA) and ff_hot (61.6 nA), CI; the ss_cold run stops (F1), pending; the crossings with passives swapped are not run yet |
| R2 | SNDR budget 6 dB optimistic | jb_cdac: 4 x 126 fF of cap_cmim, I_FS = 116 nA at typical | `sndr` needs the model | `sndr` pending: the model is not built yet |
| R3 | integrator stable at feedback 0.75 in both modes; charge parked on Cp | jb_integ folded cascode, 3 pF C_INT, 1 pF on X; packet lands with the electrode cut off X | `stability_integrator` at TEST 0 and 1; `cp_residue_pa` (bench `transfer`) | stability_integrator met, 67.5 deg worst (ff_hot, TEST 1), CI; cp_residue_pa 68.8 pA at tt, 40.2 ff_hot (printed, no row), CI |
| R4 | supply ripple reaches X through the potentiostat and Cp | jb_pstat's output stage and compensation referred to vss | `supply_shift` (bench `supply`: four ripple phases, `ce_ripple_mv`, `x_at_dac_mv`); the potentiostat's own bench by hand: ce moves 0.37..0.72 mV for a 30 mV vdda step | `supply_shift` pending: the supply run's 1359 cycles do not fit CI (F2) |
| R5 | zero is the loop's edge | the 32-cycle hold (rtl/jb_ctrl.sv through d_cosim) after power-up, pd release and TEST change, one cycle on overrange; TEST holds we at vref; the comparator's 12.5 mV threshold keeps the reset level from setting a bit | `modes_we_held`, `modes_no_bits_negative` (bench `modes`), `window_clean_*` | met: we within 0.098..0.295 mV of vref at every corner and mode, no bit on -2 nA at any corner, no reset inside the channel's or the zero bench's windows, CI |
| R6 | noise bench as planned gives no figure | .noise of the amplifiers as followers, weighted by the electrode admittance, plus the DAC's kT/C, labelled an estimate; split by contributor; the weighting's known-answer test (tests/test_noise_weighting.py) | `noise` | met: 5.06 pA tt, 5.08 ss_cold, 5.22 ff_hot, CI |
| R7 | CI time rests on a guess | every bench's CPU minutes measured | README, "Run times" | measured: CI wall and CPU, and every bench's run times (README) |
| F1 | the whole channel does not simulate | no flip-flop in the transient (d_cosim state logic, comparator outputs held on capacitors); step marks before each clock edge; the latch's regeneration slowed by a capacitor across it; every bench from power-up | every transient row at every corner (docs/failures.md, "The whole channel in ngspice", causes 1 to 9) | channel, zero (with its eight samples), modes, startup and the planted fault complete at every corner; test mode and transfer (with its four samples) complete at tt and ff_hot; at ss_cold the test-mode and transfer runs still stop in the comparators' slow decision (pending); supply is held to 5 minutes (F2) |
| F2 | a cycle costs 2.3 to 5.4 CPU-s | options only in `[spice]`; the logic's clock gated off after the hold | `cycle_cost` (pending); README, "Run times" | pending: 1.96..2.10 s a cycle in CI against at most 1.0 CPU-s; CI 44.6 minutes (within 60, aim 30) only with the supply bench held to 5 minutes |
| F3 | packets outrun the integrator, park charge on Cp, trip overrange | 77 kOhm in the DAC path, the electrode cut off X for t_iso while a packet lands | `window_clean_*` rows; X and vo of one packet in docs/failures.md | no reset or overrange in any window that completed (channel, zero, test mode, transfer), CI; X still dips 68 mV (`x_dip_packet`, pending) |
| F4 | the potentiostat makes the noise | jb_pstat's low-noise folded-cascode input stage | `noise` at three corners, with `in_pstat_pa`, `in_ota_pa`, `in_dac_pa` | met, CI |
| F5 | start-up takes 88 us | jb_pstat's class-AB output | `startup` at three corners | met: 32.9..46.9 us (worst ss_cold), CI |
| F6 | small repairs | stab_integ header; `doc/` into `docs/`; transfer and supply fail an open bitstream; the input switches' leakage at ff_hot | tests/test_measurements.py (open bs); `benches/unit/jb_inswitch_tb.sp` at ff_hot 1.32 V 70 C by hand: 1.7 pA into X from the input switches averaged over whole cycles (9.6 pA in phase 1 alone), 2.3 pA with the DAC and the reset switch, against 15 pA; the OTA's gate -4.1 pA against its own 5 pA | closed |
