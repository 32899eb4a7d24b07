# Review table

Each finding of the design review of the plan (Jabot-redox: design review of the plan, R1 to R7), of its
second round (case 1), of a reading of the results' stability row (case 2), of the review of the first
landing (F1 to F6) and of the review of the third landing (G1 to G6), with the row, bench or run that shows
it closed, and where it stands. "Pending" means the item is on the list that CI prints (`signoff/pending`).
Figures marked CI come from the sign-off inside `.ci/run` named in the README's results (commit 7740024: the
integrator, comparator, DAC and input switches from their extracted layouts, the other blocks from their
schematics), unless a row names an earlier run; "by hand" marks a block's own bench in `benches/unit/` run
outside the sign-off.

| id | finding | closed by | shown by | stands |
|---|---|---|---|---|
| R1 | rhigh alone cannot hold the test window | jb_rtest: rhigh ~0.87 MOhm in series with rppd ~1.29 MOhm | `test_current` (bench `testmode`) at tt, ss_cold, ff_hot | met, CI (README); at the crossings with passives against transistors 59.4 nA (ss MOS, res and cap bcs) and 36.1 nA (ff MOS, wcs), and 34.7 / 62.6 nA at ss 0 C 1.32 V / ff 70 C 1.08 V (docs/crossings.md, `make crossings` on a007ca8, schematic) |
| R2 | SNDR budget 6 dB optimistic | jb_cdac: 4 x 125 fF of cap_cmim, trimmed so that the packet with its switches meets the reading's scale of 506 fF x vref, I_FS = 116.6 nA at typical | `sndr` needs the model | `sndr` pending: the model is not built yet |
| R3 | integrator stable at feedback 0.75 in both modes; charge parked on Cp | jb_integ folded cascode, 3 pF C_INT, 1 pF on X; packet lands with the electrode cut off X | `stability_integrator` at TEST 0 and 1; `cp_residue_transfer`, `cp_residue_zero` (rows of the project's own at R3's 30 pA, read on the settled cell) | met, CI (README) |
| R4 | supply ripple reaches X through the potentiostat and Cp | jb_pstat's output stage and compensation referred to vss | `supply_shift` (bench `supply`: the clean window and four ripple phases, `ce_ripple_mv`, `x_at_dac_mv`) | see the README's results (CI) |
| R5 | zero is the loop's edge | the 32-cycle hold (rtl/jb_ctrl.sv through d_cosim) after power-up, pd release and TEST change, one cycle on overrange; TEST and the hold keep we at vref through the electrode shunt; the comparator's 12.5 mV threshold keeps the reset level from setting a bit | `modes_we_held`, `modes_no_bits_negative` (bench `modes`, from power-up on an unsettled cell on purpose), `window_clean_*` | met, CI (README) |
| R6 | noise bench as planned gives no figure | .noise of the amplifiers as followers, weighted by the electrode admittance, plus the DAC's kT/C, labelled an estimate; split by contributor; the weighting's known-answer test (tests/test_noise_weighting.py) | `noise` | met, CI |
| R7 | CI time rests on a guess | every bench's run time measured in CI | README, "Run times" | measured (README) |
| case 1 | an overrange reset inside a reading window hides a zero error (a reading is the bit count plus the residue since the last reset; a constant offset cancels in the linearity row, and the gain rows run at typical only) | every current-reading bench prints `resets_in_window`, the windows in which the integrator reset or the overrange flag rose | `window_clean_channel`, `_transfer`, `_zero`, `_supply`, `_testmode` at 0 at every corner | met, CI |
| case 2 | `stability_integrator` read as the loop's worst margin, but its bench holds the DAC switch closed | the README's row narrowed to that state | README, Results: integ_pm at the isolation window's feedback; the reset hold in no row | closed (documents) |
| F1 | the whole channel does not simulate | no flip-flop in the transient (d_cosim state logic); step marks before each clock edge, and through the start-up while the clock is held low; the latch's regeneration slowed by a capacitor across it; the comparator's decision passed to its output only at the falling edge (master-slave), a kick at the bias's pd release | every transient row at every corner (docs/failures.md, "The whole channel in ngspice", causes 1 to 14) | every transient run completes at tt, ss_cold and ff_hot, mismatch samples and the planted fault included, CI; the robustness run's cases complete too (G3) |
| F2 | a cycle costs 2.3 to 5.4 CPU-s | options only in `[spice]`; the logic's clock gated off after the hold; the fourth cut's edges resolved together and fewer devices (G1) | `cycle_cost` (pending); README, "Run times" | pending: see G1 |
| F3 | packets outrun the integrator, park charge on Cp, trip overrange | 77 kOhm in the DAC path, the electrode cut off X for t_iso while a packet lands | `window_clean_*` rows; X and vo of one packet in docs/failures.md | no reset or overrange in any window, CI; the 10 mV dip target is retired (G4) |
| F4 | the potentiostat makes the noise | jb_pstat's low-noise folded-cascode input stage | `noise` at three corners, with `in_pstat_pa`, `in_ota_pa`, `in_dac_pa` | met, CI |
| F5 | start-up takes 88 us | jb_pstat's class-AB output; the bias's kick at pd release | `startup` at three corners | met, CI |
| F6 | small repairs | stab_integ header; `doc/` into `docs/`; transfer and supply fail an open bitstream; the input switches' leakage at ff_hot | tests/test_measurements.py (open bs); `benches/unit/jb_inswitch_tb.sp` at ff_hot 1.32 V 70 C by hand (third cut): 1.7 pA into X from the input switches averaged over whole cycles, 2.3 pA with the DAC and the reset switch, against 15 pA; the OTA's gate -4.1 pA against its own 5 pA | closed |
| G1 | supply_shift has no figure; a cycle costs 2 CPU-s, 60 % of its points in the gate chains after the edges | every phase one or two gates after one clock inverter (ckb), the comparators' latch clock one NOR, the input switches' gates one gate after ckb, cf one NOR after ck and the comparator's first output inverter; the fastest nodes slowed to ~0.5..1 ns; the latch's tail a small switch over an always-on long device; the supply bench's five windows as five runs side by side (benches/supply.py) | `supply_shift`, `window_clean_supply` at every corner in CI; `cycle_cost`; docs/failures.md, "Cost of a cycle", attempt 3 (before and after: points a cycle, share near the edges, Newton iterations, CPU seconds) | `supply_shift` has its figure at every corner, CI (README); `cycle_cost` pending with its best figure (third recorded attempt) |
| G2 | readings taken while the cell is still settling from power-up | the benches' clock starts at tc = 500 us, five time constants of the cell's slowest branch after power-up, with pd released and the cell biased before it (benches/rig_channel.inc); `modes` keeps its power-up start on purpose (R5) | `zero_error` (5.22 pA at tt in CI at f84d5ff, against 58.6 from power-up at 0d8bf08), `zero_error_stretch`, the gain rows, `cp_residue_transfer`, `cp_residue_zero`; the tc sweep in docs/failures.md, cause 8 | met, CI (README); the README states the time to the first valid reading and its growth with Cp (robustness run) |
| G3 | a run can stop with another electrode | `make robust` (benches/robust.py, benches/robust.sp, the grid in tests/cases/robust_cases.csv): the channel over electrodes of Cp 10 to 500 pF, Rs 1 to 100 kOhm, Rp 0.1 to 100 GOhm, counter electrode 10 to 100 kOhm with 1 to 10 nF, inputs 0.1 to 100 nA, at tt and ss_cold, with the clock started after five of the cell's time constants; the two start-up stops it found mended in the circuit: X and vo clamped to vref in pd (jb_integ), the electrode held off X at vref through the reset hold (jb_clkgen's eo, jb_inswitch) | docs/robustness.md; docs/failures.md, causes 13 and 14 | see docs/robustness.md (its run named there) |
| G4 | F3's 10 mV dip target served the design without isolation | retired: the electrode is off X while the packet lands, so the 68 mV dip parks no charge on Cp; what is left when the electrode returns shows in `cp_residue_*`, the gain and linearity rows and `window_clean_*` | `x_dip_packet` left `signoff/pending` | closed |
| G5 | what a user meets at the edges is not stated | the robustness run's control error at 1, 10 and 100 nA, time to the first valid reading against Cp, and the overload case (150 nA for 48 cycles) with its recovery | README, "Using the channel"; docs/robustness.md | stated (robustness run) |
| G6 | small repairs | one review table (this file; the second review's case folded in); the transient benches take the kit and the blocks from one include file (benches/channel_parts.inc) | this file; benches/*.sp | closed |
