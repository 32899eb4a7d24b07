# Jabot-redox

Jabot-redox is an amperometric current-to-digital channel for an implantable dopamine and
serotonin sensor, on IHP SG13G2 at 1.2 V (vdda and vddd 1.08 to 1.32 V, 0 to 70 C). It converts
0 to 100 nA of red-ox current into a bitstream with a current-mode first-order delta-sigma loop
sampled at 384 kHz (OSR 128, 1.5 kHz band, 10-bit code after a sinc-squared decimator), and it
gives a production tester a test mode that forces a known current through an on-chip resistor.

This landing is the fifth cut: every analog block at transistor level on the kit, the state logic of
the reset hold as synthesisable SystemVerilog run inside the same transient (with its own self-checking
bench), wired into one channel that converts in ngspice at every corner, with a bench for each transistor
row of the specification; the sinc-squared decimator and the state logic through the kit's stock OpenROAD
flow (`make decim`, `make flow`). Since the fourth cut: the core drawn from the kit's KLayout PCells
(integrator, comparator, DAC with its common centroid in a dummy ring, input switches; `make layout`),
each block alone clean in DRC, matched in LVS and held to a row of its own on its extracted netlist
(`signoff/core.toml`), and every transistor row of the channel run again with the four blocks extracted;
the zero error split into its parts; the crossings run outside CI (`make crossings`,
`docs/crossings.md`). The real-number model is not built yet.

## Block diagram

```
          vre                                      vref (0.6 V)
           |                                         |
     +-----v-----+ ce   +-----------+ we   +---------v--+  X   +-------------+ vo   +---------+ bit, ovr +-----------+
     | jb_pstat  |----->| electrode |----->| jb_inswitch|----->|  jb_integ   |----->| jb_comp |--------->| jb_clkgen |--> bs
     | class AB  |<-----| (bench)   |      | T-switches |      | folded-casc.|      | x2      |          | phases,   |
     +-----------+ re   +-----------+      +-----^------+      | OTA + C_INT |      +---------+          | hold via  |
                                                 | rt          +------^------+                         | jb_ctrl.sv|
     vforce --[ jb_rtest: rhigh + rppd ]---------+                    | X                              +-----+-----+
                                                              +-------+------+   dis, con, conb, rst, tst  |
     jb_bias: self-biased reference, start-up leg, pd         |   jb_cdac    |<----------------------------+
              -> ib to every amplifier, vovr (overrange)      |  499 fF cmim |
                                                              +--------------+
```

Red-ox current flows into the picoamp node X and integrates on C_INT (3 pF); each cycle the
comparator decides bit = (vo < vref - 12.5 mV) after the clock's rising edge and hands it on at the
falling edge, holding it through phase 2, and for bit = 1 the DAC removes C_DAC x V(X) from X in phase 2 while the electrode is cut off X. The potentiostat holds re at vre
through ce; the integrator's virtual ground holds the working electrode at vref. The clock
generator holds the integrator in reset with the DAC idle for 32 counted cycles after power-up,
pd release and any TEST change, and for one cycle when the second comparator flags vo above
its range. Over a window of 256 cycles the reading is
I = fs (N1 C_DAC,nom vref - C_INT,nom dVo) / 256.

| file | block |
|---|---|
| `blocks/jb_bias.sp` | self-biased reference with its own start-up leg and a kick at pd release; four 0.5 uA outputs, vovr; pd stops every current |
| `blocks/jb_pstat.sp` | potentiostat: low-noise folded-cascode input, class-AB output, compensation referred to vss |
| `blocks/jb_inswitch.sp` | the electrode and test T-switches on X, each with its shunt to vref; the electrode is cut off X for ~0.37 us while a packet lands, and held at vref by its shunt in TEST and through the reset hold |
| `blocks/jb_rtest.sp` | test resistor: rhigh 0.87 MOhm in series with rppd 1.29 MOhm |
| `blocks/jb_integ.sp` | NMOS-input wide-swing folded-cascode OTA, C_INT 3 pF cap_cmim, T-switch reset (its middle node clamped to vref in pd), 1 pF on X |
| `blocks/jb_comp.sp` | preamp, StrongARM latch that regenerates slowly (a small clocked switch over an always-on long tail device, its clock one NOR after the clock line), its decision passed by two transmission gates in master and slave onto capacitors, so the output changes only at the falling edge (used twice: the bit, and overrange) |
| `blocks/jb_cdac.sp` | 4 x 121 fF cap_cmim (8.94 um units, trimmed so that the packet the drawn DAC moves, with its switches' charge and its plate net's wiring, meets the reading's scale of 506 fF x vref) in a 2 x 2 common centroid inside twelve dummies, T-switch to X through 77 kOhm |
| `blocks/jb_clkgen.sp` | kit sg13g2 single-stage cells at transistor level: one clock inverter (ckb, the comparators' and input switches' clock) and every phase one gate after it or its complement, slow turn-on ramps for the DAC and discharge gates, the bitstream on a held node, power-on detector; no flip-flop |
| `rtl/jb_ctrl.sv` | the reset-hold state logic (32 counted cycles after power-up, pd release and TEST change), run in the channel's transient through d_cosim (Icarus); its clock stops once the hold has ended; `rtl/jb_ctrl_tb.sv` is its self-checking Icarus bench (34 checks, run by `tests/test_ctrl.py` with four planted logic bugs) |
| `top/jb_channel.sp` | the channel: the leaves wired with estimated loads for the wires between them |
| `layout/core.py`, `layout/kit.py`, `layout/jb_integ.py`, `layout/jb_comp.py`, `layout/jb_cdac.py`, `layout/jb_inswitch.py` | the drawn core: each block from the kit's PCells placed one at a time, its wires written out, its ports labelled on metal (`make layout`, GDS into build/gds, never committed) |
| `layout/merge_fingers.py` | the extracted netlists the channel's benches simulate: Magic's extraction with each device's parallel fingers merged back into one multi-finger device (`make extract`) |
| `layout/plot.py` | the layout pictures in docs/plots (`make plots`) |
| `signoff/core.toml`, `benches/core/` | the drawn blocks alone: DRC, LVS, extraction and a row a block on its extracted netlist (phase margin, decision time at 1 mV, packet charge, leakage into X), and the planted layout fault |
| `benches/zero_parts.sp` | the static leakage into X's net block by block (the zero error's parts) |
| `benches/crossings.py`, `benches/crossings.toml` | the crossings, outside CI (`make crossings`, `docs/crossings.md`) |
| `tests/cases/electrode.sp` | the three-electrode model (Rp 1 GOhm, Cp 100 pF, faradaic source), its values parameters (el_*) for the robustness run |
| `benches/channel_parts.inc`, `benches/rig_channel.inc` | the kit and the circuit, and the bench around the channel, shared by the transient benches |
| `benches/supply.py`, `benches/supply_window.sp` | the supply bench: five runs side by side (clean, four ripple phases), combined |
| `benches/robust.py`, `benches/robust.sp`, `tests/cases/robust_cases.csv` | the robustness run (`make robust`, outside CI) |
| `rtl/jb_decim.sv` | the sinc-squared decimator: second-order CIC on the bitstream, R = 128, 15-bit word, code = round(word / 16) saturated at 1023, 384 kHz clock, synchronous reset, a valid strobe at 3 kHz |
| `tests/decim_tb.sv`, `tests/decim_src.sv` | the decimator's self-checking bench (a reference for every word and code, the reset test, DC levels and a sine) and its bitstream source, an ideal first-order loop that the model will replace |
| `benches/decim.py` | the `decim` bench: the decimator's bench in Icarus and Verilator, the state logic's in Icarus, -Wall lint in both (`make decim`) |
| `flow/` | the kit's stock OpenROAD flow on the decimator and the state logic: `common.mk`, `jb_decim.mk`/`.sdc`, `jb_ctrl.mk`/`.sdc`, the clock-tree and track settings, `run.py` (`make flow`, the `flow` bench) |

## Results

Figures from the sign-off run inside `.ci/run` on a clean clone of commit f84d5ff, 2026-12-24 (8 cores;
its report, `build/signoff/jabot/report.json`, is not committed), all on the schematic (no layout is
drawn yet). Every row is printed at every corner it names; the verdict was SIGNOFF OPEN (29 of 31 spec
items passed; the two open, sndr and model_agreement, are rows of `signoff/pending`: the model is not
built), both planted faults caught; `.ci/run` exited 0 after 55.0 minutes of wall time. The commits
after it change docs only.

| row | figure (per corner) | limit | view | stands |
|---|---|---|---|---|
| function_tt | 0.045 %FS at tt (50.04 nA read for 50 nA) | <= 1 %FS | schematic | met |
| function_corners | 0.045 tt, 4.40 ss_cold (45.60 nA), 5.39 ff_hot (55.39 nA) %FS | <= 7 %FS | schematic | met |
| power | 24.4 uW at tt | <= 30 uW | schematic | met |
| window_clean_channel | 0 at tt, ss_cold, ff_hot | 0 | schematic | met |
| zero_error | 5.22 pA tt, 0.59 ss_cold, 0.71 ff_hot | <= 100 pA | schematic | met |
| zero_error_mismatch | 4.99..6.36 pA over 8 samples at tt | <= 100 pA | schematic | met |
| zero_error_stretch | 5.22 pA worst (tt) | <= 30 pA (stretch) | schematic | met |
| window_clean_zero | 0 at tt, ss_cold, ff_hot | 0 | schematic | met |
| cp_residue_zero | 0.36 tt, 0.51 ss_cold, 0.33 ff_hot pA | <= 30 pA (design review R3) | schematic | met |
| test_current | 45.8 nA tt, 34.6 nA ss_cold, 62.4 nA ff_hot | 30..70 nA | schematic | met |
| window_clean_testmode | 0 at tt, ss_cold, ff_hot | 0 | schematic | met |
| gain_1n, gain_10n, gain_80n | 0.003, 0.022, 0.002 %FS at tt | <= 1 %FS | schematic | met |
| linearity_10n | 0.019 %FS tt, 0.027 ss_cold, 0.027 ff_hot | <= 0.3 %FS | schematic | met |
| linearity_10n_mismatch | 0.018..0.025 %FS over 4 samples at tt | <= 0.3 %FS | schematic | met |
| window_clean_transfer | 0 at tt, ss_cold, ff_hot and in the 4 samples | 0 | schematic | met |
| cp_residue_transfer | 14.5 tt, 25.9 ss_cold, 14.4 ff_hot pA (worst of the three windows) | <= 30 pA (design review R3) | schematic | met |
| supply_shift | 1.9 pA tt, 2.66 ss_cold, 2.2 ff_hot (ce ripple 0.66, 0.90, 0.72 mV; X at the DAC 0.12, 0.18, 0.13 mV) | <= 100 pA | schematic | met |
| window_clean_supply | 0 at tt, ss_cold, ff_hot (five windows each) | 0 | schematic | met |
| noise (estimate) | 5.05 pA tt, 5.07 ss_cold, 5.21 ff_hot (potentiostat 3.55, OTA 2.86, DAC 2.18 at tt) | <= 10 pA rms | schematic | met |
| stability_integrator | 67.5 deg worst (ff_hot, TEST 1); six values 67.5..150.7 | >= 45 deg | schematic | met |
| stability_potentiostat | 72.1 deg worst (ff_hot, vre 0.3); nine values 72.1..77.7 | >= 45 deg | schematic | met |
| startup | 31.1 tt, 39.1 ss_cold, 27.7 ff_hot us (supply ramp; pd release 14.8, 16.3, 12.9 us) | <= 50 us | schematic | met |
| modes_we_held | 0.074..0.275 mV (worst ff_hot, mode 1) | <= 1 mV | schematic | met |
| modes_no_bits_negative | 0 at tt, ss_cold, ff_hot (mode 0) | 0 | schematic | met |
| logic_bench | 0 failures (the decimator's bench in Icarus and Verilator, 506 words each; the state logic's in Icarus; lint clean) | 0 | RTL | met |
| logic_setup_slack | 99.24 ns (the state logic, its 200 ns bound on test to clk_en; the decimator 1196.93 ns) | >= 0 ns | routed layout, slow Liberty, 5 % derate | met |
| logic_hold_slack | 0.11 ns (the decimator; the state logic 0.15 ns) | >= 0 ns | routed layout, fast Liberty, 5 % derate | met |
| logic_route | 0 (both designs) | 0 | routed layout | met |
| sndr, model_agreement | not built | see the limits | model | pending |
| planted fault pstat_cc_size | the potentiostat's Miller capacitor drawn 8 um instead of 80 um: stability_potentiostat falls to 22.5 deg (ss_cold, vre 0.9), 6 of 9 values under 45 | fails the row | schematic | caught |
| planted fault decim_integ_short | the decimator's first integrator one bit short: logic_bench reads 1025 failures | fails the row | RTL | caught |

Block figures by hand (each block's own bench in `benches/unit/`, at tt unless said; not sign-off
runs; the fourth cut's comparator, `make unit B=jb_comp` at tt in the previous stop's worktree, its
commit not recorded, and for ss_cold the bench's .lib lines, supply and temperature set to ss_cold in a
scratch copy, run in the worktree at 43e338c; schematic): comparator threshold up to 13.1 mV at
tt and 12.8 mV at ss_cold, no hysteresis, 1 mV decides within 430 ns at tt and 584 ns at ss_cold,
kick-back 0.85 mV at tt and 0.66 mV at ss_cold (budget 1 mV); input switches at ff_hot 1.32 V 70 C: 1.7 pA into X averaged over whole
cycles (2.3 pA with the DAC and the reset switch) against 15 pA, the OTA's gate -4.1 pA; clock
generator: 32-cycle hold after power-up and after a TEST change, one cycle on overrange, dis/con
gaps 21..38 ns at the three corners.

## Decimator

`rtl/jb_decim.sv` is a second-order CIC (two integrators at 384 kHz, decimation by 128, two combs) on
the 1-bit bitstream. Its output spans 0 .. R^2 = 16384, 15 bits; every register is 15 bits and wraps, so
the combs' differences are exact. The word strobed at the edge that takes a frame's 128th bit is that
frame and the one before it weighted 1..128..1 from the newest bit back; the 10-bit code is
(word + 8) / 16, saturated at 1023 (all ones, full scale, reads 1023). The bench (`tests/decim_tb.sv`)
computes each word from that definition on the bits the decimator took, and checks word, code and the
strobe at every cycle, no X or Z from the first reset edge on (from power-up, after a one-cycle reset in
mid-frame and after a reset held 300 cycles), and the scale: the mean of 22 settled words per DC level
within one code of 16384 u. In Verilator every variable starts random, so a register left out of the
reset shows as a wrong output. The source is an ideal first-order loop (`tests/decim_src.sv`, dither from a
fixed seed) on the net that the model's bitstream will drive.

From `signoff sim signoff/jabot.toml decim flow --out build/signoff-logic` on commit 841c7df,
2026-12-24 (8 cores shared with other runs; the flow on two):
- Bench: 0 failures in Icarus 13 and in Verilator 5.046, 506 words and 65,143 checks each, equal
  signatures of bits and words in both; 0 compiler warnings with -Wall (one waiver, with its reason, in the
  decimator); the state logic's bench 34 of 34 checks in Icarus. About 10 s.
- Flow (OpenROAD-flow-scripts, ihp-sg13g2, sg13g2_stdcell; routed, filled, parasitics extracted by the
  flow; the worst setup path at the slow corner, 1.08 V 125 C, the worst hold path at the fast one,
  1.32 V -40 C; 5 % derate early and late, 0.2/0.05 ns clock uncertainty, 0.1 ns hold margin; OR_SEED 1):

| design | cells (no fill) | area | setup slack | hold slack | route violations | wall time |
|---|---|---|---|---|---|---|
| jb_decim | 918 (93 flip-flops) | 11,877 um^2 in a 160 um core | 1196.93 ns (bs, which changes after the falling edge; register to register 2598.33 ns) | 0.11 ns | 0 | 97 s |
| jb_ctrl | 62 | 1,072 um^2 in a 100 um core | 99.24 ns (test to clk_en, against its 200 ns bound) | 0.15 ns | 0 | 54 s |

  The whole flow bench: 150.5 s of wall time, 175 CPU-s.

The CI run named in "Results" (commit f84d5ff) gave the same slacks, violations, areas and cell
counts; there the flow bench took 209 s of wall time and 220 CPU-s, beside the transient runs.

## At the edges: other electrodes, control error, first reading, overload

From the robustness run (`make robust`, outside CI; review of the third landing, G3 and G5) on the
circuit of commit 13238f3 (the circuit of this landing), whose table, run and definitions are in
`docs/robustness.md`;
schematic, at tt unless said, each run's clock started tc after power-up (five time constants of the
cell's slowest branch, at least 500 us), as the benches' is:
- Control error of the working electrode, V(s) - V(we) - (vre - vref) averaged over a 256-cycle window
  with the specified electrode: -0.26 mV at 1 nA, -0.51 mV at 10 nA, -2.96 mV at 100 nA (-0.44 mV at
  10 nA at ss_cold). Most of it at 100 nA is X sitting above vref (I/gm of the integrator's input):
  V(we) - vref is +2.62 mV there, -0.07 mV at 1 nA.
- Time from power-up to the first valid reading (within 0.1 %FS of the settled reading): tc plus the
  reset hold plus one window, 1258 us with the specified electrode (the first window after the hold is
  already valid; the benches open theirs 8 cycles later and read it at 1279 us). It grows with the cell's
  slowest time constant, which sets tc: Cp of 30, 100, 300 and 500 pF behind 10 kOhm all give 1258 us
  (Rs Cp <= 5 us, the counter electrode's 100 us sets tc); a counter electrode of 100 kOhm with 10 nF
  (1 ms) gives tc = 5 ms and 5758 us. With the clock running from power-up instead (the third cut's
  benches; the robustness run on commit bae0e5b, the third cut's circuit) the first valid reading came
  at 768 us for Cp up to 100 pF, 1026 us for 300 pF and 1719 us for 500 pF: the potentiostat's start-up
  swing parked charge through Cp on X, which the DAC, removing charge only, then had to work off.
- Overload: 150 nA for 48 cycles (above the 116.6 nA full scale) after 50 nA reads 127.1 nA over those
  cycles (the rest is held back on Cp and X and read in the next ~16 cycles); the working electrode
  drifts +10.9 mV from vref on average (-5.0 to +31.5 mV); 8-cycle readings are within 1 %FS of 50 nA
  from 24 cycles after the overload on, and a 256-cycle window opened 18 or more cycles after it reads
  within 0.1 %FS of the settled 50.04 nA.
- Other electrodes (Cp 10 to 500 pF, Rs 1 to 100 kOhm, Rp 0.1 to 100 GOhm, counter electrode 10 to
  100 kOhm with 1 to 10 nF, 0.1 to 100 nA, at tt and ss_cold): all 17 runs complete and read within
  0.1 %FS of their input (at ss_cold of their input times the corner's gain, read at 10 nA; 0.34 %FS at
  80 nA with Cp 500 pF behind 100 kOhm there). The two start-up stops that the grid found on the way
  (Cp 50 pF behind 50 kOhm at 100 nA at tt; Cp 500 pF behind 1 kOhm at ss_cold) were mended in the
  circuit: X and vo held at vref in pd, the electrode held off X at vref through the reset hold
  (docs/failures.md, causes 13 and 14).

## The sign-off, and what it needs

The project is judged by `signoff`, a tool the project needs on the machine (see `signoff help`);
it builds nothing and runs the benches listed in `signoff/jabot.toml` at the corners and against
the limits of `signoff/jabot.limits.toml`, an equal copy of the locked limits. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands, with its
reason, in `signoff/pending`, which CI prints.

Also needed: ngspice (45, with OSDI and XSPICE's d_cosim), Icarus Verilog (`iverilog`, for the
state logic that runs inside the transient, and the logic benches), Verilator (5.046) with a C++ compiler,
OpenROAD, Yosys (with read_slang), KLayout (the layout script and the kit's DRC deck), Magic and Netgen
(signoff's LVS and extraction), OpenROAD-flow-scripts with the ihp-sg13g2 platform under
`FLOW_HOME` (default /opt/orfs/flow), the IHP SG13G2 kit under `PDK_ROOT` (its PSP, r3_cmc
and mosvar OSDI models and the sg13g2_stdcell SPICE netlists), GNU make, GNU patch (installed by
`.ci/run` when missing), Python 3 with pytest.

Simulator settings, the same for every run and set only in `[spice]` of `signoff/jabot.toml`:
trapezoidal integration, reltol 1e-4, and a truncation-error tolerance of 15 (`xtrtol`; XSPICE would
otherwise set trtol to 1). No cshunt, no rshunt. The transient benches take the kit and the circuit from
`benches/channel_parts.inc` and share `benches/rig_channel.inc`, whose step marks (a source that drives
only its own resistor, with corners 2 ns and 1 ns before each clock edge, and the same through the first
40 periods after power-up) make the simulator reach each edge, and cross the start-up, with short steps;
no node of the channel sees them. Every transient bench starts from power-up, whose operating point
always solves (one with the supplies up failed to converge at ss_cold; docs/failures.md, "The whole
channel in ngspice", cause 8), with pd released at 10.5 us and the clock held low until tc = 500 us,
five time constants of the cell's slowest branch (100 kOhm with 1 nF): as a system enables the clock
once the sensor is biased, the readings are taken on a settled cell (review of the third landing, G2),
and the clock-less stretch costs ~6 cycles' worth of simulator time. The modes bench keeps the clock from
power-up: it tests the reset hold on an unsettled cell on purpose (design review R5).

## Commands on a fresh machine

    make channel    # the main job: the whole channel at typical from power-up, 50 nA in; prints its reading
    make test       # the tests: measurement known-answer tests (pytest), the drawn core's sign-off
                    # (signoff/core.toml) and the channel's (signoff/jabot.toml), side by side
    make layout     # the drawn core's GDS into build/gds (KLayout with the kit's PCells); make extract
                    # adds the extracted netlists the benches simulate; make plots the layout pictures
    make crossings  # outside CI: the shorter benches at four crossing corners (~40 minutes); docs/crossings.md
    make robust     # outside CI: the channel with other electrodes, inputs and an overload (~50 minutes,
                    # three runs at once); tables in docs/robustness.md
    make decim      # the logic's self-checking benches (Icarus, Verilator); prints failures (~10 s)
    make flow       # the decimator and the state logic through the stock OpenROAD flow in build/flow
                    # (two cores, ~2.5 minutes); prints slacks, route violations, area, cells, run time

`.ci/run` runs `make test` with an empty HOME, prints `signoff/pending`, and fails unless the
channel's sign-off ends in SIGNOFF PASS or SIGNOFF OPEN and the drawn core's passes. `make unit B=jb_comp` runs one block's own bench.

## Run times (design review R7; review of the first landing, F2; review of the third landing, G1)

Time of each run in the CI run named in "Results" (ngspice's analysis timer, which here follows the
wall clock: eight runs at once on eight cores, and up to 23 while the supply bench's fifteen runs overlap
the zero and test-mode runs, so the later runs read up to twice their CPU time), with the cycles each
simulates (every transient bench from power-up: 10.5 us with pd high, the clock held low until 500 us,
then the 35-cycle hold):

| bench | runs | cycles a run | time a run | note |
|---|---|---|---|---|
| channel | 3 corners | 299 after the clock's start | 482..494 s | 1.6 s a cycle, the clock-less 500 us included |
| transfer | 3 corners + 4 samples | 831 | 1130..1396 s | limit 40 minutes |
| zero | 3 corners + 8 samples | 299 | 370..400 s (the last four samples, beside the supply runs, 659..874 s) | |
| supply | 3 corners x 5 windows side by side | 299 each | 927..1088 s | limit 30 minutes |
| testmode | 3 corners | 299 | 725..1037 s | beside the supply runs |
| modes | 3 corners x 2 modes | 150 from power-up | 213..253 s | |
| decim, flow | 1 each (no corners) | | 10 s; 209 s on two cores | beside the transient runs |
| startup, noise, stab_integ, stab_pstat, the planted faults | 29 runs | | seconds to ~1.5 minutes each | |

The whole `.ci/run` on a clean clone of commit f84d5ff: 55.0 minutes of wall time (the measurement
tests 3.0 minutes of it; the sign-off's spec check 51.8 minutes); the sum of the 45 transient runs'
timers is 585 minutes (CPU time was not counted separately in this run). The review of the first
landing asks for at most 1.0 CPU-s a cycle (aim 0.5) and CI within 60 minutes (aim 30): the first is
not met (`cycle_cost` in signoff/pending; attempt 3 in docs/failures.md), the second is met with every
row inside CI, the supply bench's included. No run comes within 5 minutes of its limit (the longest,
23.3 minutes, against 40).

## Where the circuit departs from the architecture

- jb_comp has no SR latch: the StrongARM's decided side passes through two transmission gates in
  master and slave onto capacitors, so that its output, and every gate behind it, changes only a few
  ns after the falling edge, where the simulator's steps are short; a 1 pF capacitor across its latch
  nodes slows the regeneration so that the simulator's step follows it at about one time constant,
  not twice (docs/failures.md, jb_comp and "The whole channel in ngspice", causes 7 and 10). It
  decides 1 mV in ~0.42 us at tt (the architecture's row says 100 ns; the bit is used from the falling
  edge, 1.3 us after the strobe) and its threshold is drawn at +12.5 mV, so that the integrator's
  reset level reads as no bit (design review R5). An overrange decision resets the integrator from
  the next falling edge for one cycle.
- jb_clkgen has no flip-flop: the reset hold is rtl/jb_ctrl.sv run through d_cosim, as the updated
  architecture allows; every signal it hands to the analog side leaves through a kit inverter.
- Every transient bench starts from power-up, not from the operating point with pd low as the review
  of the first landing asks (F2): the operating point with the supplies up did not converge at
  ss_cold (docs/failures.md, cause 8); the bench's clock then starts once the cell has settled.
- The comparators' clock is the clock generator's ckb (the clock inverted), and the clock generator
  reads their qb outputs: one gate fewer at each edge.
- Through the reset hold, not only in TEST, the input switches cut the electrode off X and hold it at
  vref by its shunt (jb_clkgen's eo = test or hold): the potentiostat then brings the cell up into vref,
  not into the integrator in reset, which with Cp 500 pF stopped a run (docs/failures.md, cause 14). The
  overrange reset cycle leaves the electrode on X.
- The flow's script is `flow/run.py` (the architecture names flow/run.sh): it runs the flow and reads
  its reports, with known-answer tests of that reading (`tests/test_flow.py`). The state logic's bench
  runs in Icarus only (its unsampled edges are X; `logic_ctrl_verilator` in signoff/pending); the
  decimator's runs in both simulators.

## Open items

Everything not met or not built is in `signoff/pending`, a row each with its reason. The review
table (`docs/review.md`) names each finding of the reviews with the row or run that shows it;
`docs/failures.md` keeps each design failure met, with cause and fix.
