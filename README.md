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

Figures from the sign-off run inside `.ci/run` on a clean clone of commit 7740024, 2026-12-25 (8 cores;
its reports, `build/signoff/jabot/report.json` and `build/signoff/core/report.json`, are not committed).
View "core extracted": the four drawn blocks (jb_integ, jb_comp, jb_cdac, jb_inswitch) simulated from their
extracted netlists (Magic, capacitance only, parallel fingers merged; "The drawn core" below), the other
blocks (jb_bias, jb_pstat, jb_rtest, jb_clkgen) from their schematics, and the wires between blocks as the
estimated loads of `top/jb_channel.sp`; signoff's own lines say "on the schematic" whenever any block is
one. Every row is printed at every corner it names; the channel's verdict was SIGNOFF OPEN (30 of 32 spec
items passed; the two open, sndr and model_agreement, are rows of `signoff/pending`: the model is not
built), the drawn core's SIGNOFF PASS, the three planted faults caught; `.ci/run` exited 0 after 53.8
minutes of wall time (412 CPU-minutes). The commits after it change docs and every run's time-out (doubled;
"Run times"); `.ci/run` on a clean clone of 1d3d6c4 gave the same worst figure for every row.

| row | figure (per corner) | limit | view | stands |
|---|---|---|---|---|
| function_tt | 0.060 %FS at tt (50.06 nA read for 50 nA) | <= 1 %FS | core extracted | met |
| function_corners | 0.060 tt, 4.28 ss_cold (45.72 nA), 5.24 ff_hot (55.24 nA) %FS | <= 7 %FS | core extracted | met |
| power | 24.7 uW at tt | <= 30 uW | core extracted | met |
| window_clean_channel | 0 at tt, ss_cold, ff_hot | 0 | core extracted | met |
| zero_error | 5.89 pA tt, 3.87 ss_cold, 1.80 ff_hot | <= 100 pA | core extracted | met |
| zero_error_mismatch | 4.55..7.30 pA over 8 samples at tt | <= 100 pA | core extracted | met |
| zero_error_stretch | 5.89 pA worst (tt) | <= 30 pA (stretch) | core extracted | met |
| window_clean_zero | 0 at tt, ss_cold, ff_hot | 0 | core extracted | met |
| cp_residue_zero | 0.36 tt, 0.06 ss_cold, 0.31 ff_hot pA | <= 30 pA (design review R3) | core extracted | met |
| zero_parts_leak_x | 5.31 tt, 1.86 ss_cold, 1.98 ff_hot pA (static leakage into X's net; below) | <= 20 pA (architecture, section 6) | core extracted | met |
| test_current | 45.8 nA tt, 34.7 nA ss_cold, 62.3 nA ff_hot | 30..70 nA | core extracted | met |
| window_clean_testmode | 0 at tt, ss_cold, ff_hot | 0 | core extracted | met |
| gain_1n, gain_10n, gain_80n | 0.003, 0.025, 0.020 %FS at tt | <= 1 %FS | core extracted | met |
| linearity_10n | 0.020 %FS tt, 0.027 ss_cold, 0.028 ff_hot | <= 0.3 %FS | core extracted | met |
| linearity_10n_mismatch | 0.022..0.026 %FS over 4 samples at tt | <= 0.3 %FS | core extracted | met |
| window_clean_transfer | 0 at tt, ss_cold, ff_hot and in the 4 samples | 0 | core extracted | met |
| cp_residue_transfer | 15.2 tt, 24.4 ss_cold, 11.8 ff_hot pA (worst of the three windows) | <= 30 pA (design review R3) | core extracted | met |
| supply_shift | 2.2 pA tt, 2.58 ss_cold, 2.1 ff_hot (ce ripple 0.58, 0.86, 0.73 mV; X at the DAC 0.12, 0.19, 0.13 mV) | <= 100 pA | core extracted | met |
| window_clean_supply | 0 at tt, ss_cold, ff_hot (five windows each) | 0 | core extracted | met |
| noise (estimate) | 5.05 pA tt, 5.07 ss_cold, 5.21 ff_hot (potentiostat 3.55, OTA 2.86, DAC 2.18 at tt) | <= 10 pA rms | core extracted | met |
| stability_integrator | 67.4 deg worst with the DAC switch closed (ff_hot, TEST 1); six values 67.4..145.5. The isolation window and the reset hold, with less capacitance on X, are not in this row; the core row integ_pm (56.3 deg at ff_hot) is the block's margin alone at the isolation window's feedback, and no row holds the reset hold's | >= 45 deg | core extracted | met |
| stability_potentiostat | 72.1 deg worst (ff_hot, vre 0.3); nine values 72.1..77.7 | >= 45 deg | core extracted | met |
| startup | 31.1 tt, 39.1 ss_cold, 27.7 ff_hot us (supply ramp; pd release 14.8, 16.4, 12.9 us) | <= 50 us | core extracted | met |
| modes_we_held | 0.058..0.274 mV (worst ff_hot, mode 1) | <= 1 mV | core extracted | met |
| modes_no_bits_negative | 0 at tt, ss_cold, ff_hot (mode 0) | 0 | core extracted | met |
| logic_bench | 0 failures (the decimator's bench in Icarus and Verilator; the state logic's in Icarus; lint clean) | 0 | RTL | met |
| logic_setup_slack | 99.24 ns (the state logic, its 200 ns bound on test to clk_en; the decimator 1196.93 ns) | >= 0 ns | routed layout, slow Liberty, 5 % derate | met |
| logic_hold_slack | 0.11 ns (the decimator; the state logic 0.15 ns) | >= 0 ns | routed layout, fast Liberty, 5 % derate | met |
| logic_route | 0 (both designs) | 0 | routed layout | met |
| sndr, model_agreement | not built | see the limits | model | pending |
| integ_pm (signoff/core.toml) | 58.3 tt, 59.3 ss_cold, 56.3 ff_hot deg | >= 45 deg | jb_integ extracted | met |
| comp_decide_1mv (signoff/core.toml) | 443 tt, 595 ss_cold, 412 ff_hot ns | <= 1000 ns | jb_comp extracted | met |
| cdac_packet (signoff/core.toml) | 302.1 tt, 330.8 ss_cold, 273.8 ff_hot fC | 273..343 fC | jb_cdac extracted | met |
| inswitch_leak_x (signoff/core.toml) | 2.17 tt, 1.22 ss_cold, 9.20 ff_hot pA | <= 10 pA | jb_inswitch extracted | met |
| DRC, LVS, extraction (signoff/core.toml) | 0 DRC errors, LVS match, for all four blocks | | drawn | pass |
| planted fault pstat_cc_size | the potentiostat's Miller capacitor drawn 8 um instead of 80 um: stability_potentiostat falls to 22.9 deg (ss_cold, vre 0.9), 5 of 9 values under 45 | fails the row | core extracted | caught |
| planted fault decim_integ_short | the decimator's first integrator one bit short: logic_bench reads 1025 failures | fails the row | RTL | caught |
| planted fault layout_cdac_unit_via | one of the DAC's four core units left without its via to the plate net: LVS finds its top plate on a net of its own | fails lvs | drawn | caught |

The zero error's parts (the zero bench and `benches/zero_parts.sp`, same run; pA, into X positive): at tt
the reading -5.89 is -0.45 through Rp (the offsets across the electrode, X 96 uV below vref), -0.36
through Cp and -5.08 entering X's net from the blocks, whose static leakage block by block is -5.31
(input switches -2.58, integrator's gate and reset switch -2.88, DAC +0.15): the net switch injection is
the ~0.2 pA left. At ff_hot, the worst corner of the architecture's budget (section 6): -1.80 = -0.71
through Rp (X 249 uV below vref), -0.31 through Cp, -0.78 from the blocks, whose static leakage is +1.98
(switches +11.37, integrator -10.41, DAC +1.02; junctions and gates within their 15 + 5 pA), injection
~-2.8 against its 5 pA. At ss_cold -3.87 = -0.18 - 0.06 - 3.63 (static -1.86).

The crossings (`make crossings`, outside CI, on commit a007ca8, before the core was drawn: schematic;
docs/crossings.md): the shorter benches at ss 0 C 1.32 V, ff 70 C 1.08 V, ss MOS with the passives' best
case and ff MOS with their worst all complete, and every row holds there but one: at ff 70 C 1.08 V the
static leakage into X's net is 37.8 pA against zero_parts_leak_x's 20, and the zero error reads 39.2 pA
(within the 100 pA row, past the 30 pA stretch). The switches' gate tunnelling, balanced at 1.32 V, tilts
as vdda falls; it is listed in `signoff/pending` (crossing_ff_hot_lv_leak_x), not mended. The test current
with the passives against the transistors reads 59.4 nA (ss MOS, bcs) and 36.1 nA (ff MOS, wcs), inside
30..70 nA (design review R1).

Block figures by hand (each block's own bench in `benches/unit/`, at tt unless said; not sign-off
runs; the fourth cut's comparator, `make unit B=jb_comp` at tt in the previous stop's worktree, its
commit not recorded, and for ss_cold the bench's .lib lines, supply and temperature set to ss_cold in a
scratch copy, run in the worktree at 43e338c; schematic): comparator threshold up to 13.1 mV at
tt and 12.8 mV at ss_cold, no hysteresis, 1 mV decides within 430 ns at tt and 584 ns at ss_cold,
kick-back 0.85 mV at tt and 0.66 mV at ss_cold (budget 1 mV); input switches at ff_hot 1.32 V 70 C: 1.7 pA into X averaged over whole
cycles (2.3 pA with the DAC and the reset switch) against 15 pA, the OTA's gate -4.1 pA (that bench
averages at reltol 1e-4, which the drawn core's own bench found off by several pA: docs/failures.md,
"Drawn core: jb_inswitch"); clock
generator: 32-cycle hold after power-up and after a TEST change, one cycle on overrange, dis/con
gaps 21..38 ns at the three corners.

## The drawn core

![jb_integ](docs/plots/layout_jb_integ.png) ![jb_comp](docs/plots/layout_jb_comp.png)
![jb_cdac](docs/plots/layout_jb_cdac.png) ![jb_inswitch](docs/plots/layout_jb_inswitch.png)

The integrator, the comparator, the DAC and the input switches are drawn by `layout/core.py` (`make
layout`), one file a block, from the kit's KLayout PCells placed one at a time; each file writes its wires
out as tracks and coordinates (no router) and labels the block's ports on metal. Matching as the
schematics ask: the integrator's input pair in common centroid (xm2 xm1 xm1 xm2), its folding sources
interdigitated, its bias mirror's diode between its copies; the comparator's input pair side by side in
one orientation, its loads and latch mirrored, each matched pair of nets (an/ap, d1/d2, x1/x2, e1/e2) on
two tracks of equal span between vss shields; the DAC's four units in a 2 x 2 common centroid inside a
ring of twelve dummies, each reached by one via from one square on the centroid; the input switches' PMOS
on X in an n-well of their own at vref. The estimated loads in `top/jb_channel.sp` stand for the wires
between the blocks, which are not drawn.

`signoff/core.toml` (kind analog) judges each block alone, at tt, ss_cold and ff_hot, on its extracted
netlist (Magic, capacitance only), from the CI run named in "Results":

| block | area | wiring | DRC, LVS | its row (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| jb_integ | 14,383 um^2 | 379.5 fF | 0 errors, match | integ_pm: phase margin at the channel's feedback of ~0.74, out loaded as in the channel: 58.3, 59.3, 56.3 deg (>= 45; schematic 59.1, 60.3, 56.9) |
| jb_comp | 6,308 um^2 | 313.2 fF | 0 errors, match | comp_decide_1mv: clock edge to the held node decided, 1 mV past the threshold: 443, 595, 412 ns (<= 1000; schematic 424, 553, 397); threshold 12.53 mV at tt (schematic 12.60) |
| jb_cdac | 2,940 um^2 | 47.4 fF | 0 errors, match | cdac_packet: the packet of one bit from X at vref: 302.1, 330.8, 273.8 fC (273..343, the reading's scale 303.6 fC with the cap corners) |
| jb_inswitch | 3,532 um^2 | 188.9 fF | 0 errors, match | inswitch_leak_x: leakage into X's net in measuring mode, clock running: 2.17, 1.22, 9.20 pA (<= 10) |

The planted layout fault `layout_cdac_unit_via` (tests/faults/, a patch of layout/jb_cdac.py that leaves
out one core unit's via to the plate net) is caught by LVS. The schematic figures in brackets are from
`signoff sim signoff/core.toml BENCH --corner C --schematic` in the helpers' worktrees (jb_integ at
36db9e2, jb_comp at 9ba014c); the drawn DAC's before its trim in docs/failures.md.

The channel's benches simulate the same four extractions (`signoff/jabot.toml`'s layout and `extracted`
keys, `make extract`), with each device's parallel fingers merged back into one multi-finger device as
the schematic writes it (`layout/merge_fingers.py`): Magic writes one MOS a gate finger, 245 PSP instances
for the schematic's 205, and that cost the channel's runs 25 % for the same time points and iterations
(docs/failures.md, "Drawn core in the channel's runs"); signoff holds the merged netlist to the schematic
and to Magic's capacitance. The DAC's units were trimmed from 9.07 to 8.94 um for the drawn plate net,
whose extraction adds 14.2 fF (2.8 % of the packet; of it ~9 fF, by Magic's rule, is the plates' fringe
to their own bottom plates, which the cap_cmim model's perimeter term may already hold: if so, silicon
reads ~1.8 % low at every current, inside what the user calibrates with the electrode).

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

Simulator settings, the same for every run of the channel and set only in `[spice]` of
`signoff/jabot.toml`: trapezoidal integration, reltol 1e-4, and a truncation-error tolerance of 15
(`xtrtol`; XSPICE would otherwise set trtol to 1). No cshunt, no rshunt. The drawn blocks' own benches
(`signoff/core.toml`'s `[spice]`) use gear integration, reltol 1e-6 and abstol 1e-15: they read pA
averaged over nA edge currents and trip points to 0.1 mV. The transient benches take the kit and the circuit from
`benches/channel_parts.inc` and share `benches/rig_channel.inc`, whose step marks (a source that drives
only its own resistor, with corners 2 ns and 1 ns before each clock edge, the same through the first
40 periods after power-up, and corners every ~25 ns through the 1 us supply ramp) make the simulator reach each edge, and cross the start-up, with short steps;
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
wall clock: eight runs at once on eight cores, and up to 20 while the supply bench's fifteen runs overlap
the zero and test-mode runs, so the later runs read up to twice their CPU time), with the cycles each
simulates (every transient bench from power-up: the 1 us supply ramp, 10.5 us with pd high, the clock
held low until 500 us, then the 35-cycle hold), the four drawn blocks extracted:

| bench | runs | cycles a run | time a run | note |
|---|---|---|---|---|
| channel | 3 corners | 299 after the clock's start | 445..553 s | 1.5..1.8 s a cycle, the clock-less 500 us included |
| transfer | 3 corners + 4 samples | 831 | 1139..1286 s | time-out 40 minutes, doubled |
| zero | 3 corners + 8 samples | 299 | 368..422 s (the last four samples, beside the supply runs, 654..1010 s) | |
| supply | 3 corners x 5 windows side by side | 299 each | 1116..1262 s | time-out 30 minutes, doubled |
| testmode | 3 corners | 299 | 668..1145 s | beside the supply runs |
| modes | 3 corners x 2 modes | 150 from power-up | 200..234 s | |
| decim, flow | 1 each (no corners) | | seconds; 163 s on two cores | beside the transient runs |
| startup, noise, stab_integ, stab_pstat, zero_parts, the planted faults | 32 runs | | seconds to ~1.5 minutes each | |
| the drawn core (signoff/core.toml) | DRC, LVS, extraction, 4 rows at 3 corners, the layout fault | | 1.6 minutes | beside the channel's sign-off |

The whole `.ci/run` on a clean clone of commit 7740024: 53.8 minutes of wall time and 412 CPU-minutes
(`time`), of which the channel's spec check took 53.5 minutes; the measurement tests (1.1 minutes) and the
drawn core's sign-off ran beside it (`make test` runs the three side by side). With the extraction's
fingers left apart the channel's runs cost 25 % more (docs/failures.md, "Drawn core in the channel's
runs"), which CI's hour would not have held. The review of the first landing asks for at most 1.0 CPU-s a
cycle (aim 0.5) and CI within 60 minutes (aim 30): the first is not met (`cycle_cost` in signoff/pending;
attempt 3 in docs/failures.md), the second is met with every row inside CI, but with 6 minutes to spare:
CI is CPU-bound (412 CPU-minutes on 8 cores), so the model's characterisation and its 10 nA transistor
reading at three corners (the next issue) will not fit beside it without a cheaper cycle. No run comes
within 5 minutes of its limit (the longest, 21.4 minutes, against 40). The machine's speed varies: on
one machine a `.ci/run` on a clean clone of 6bfeb48 ran the same runs ~1.65 times slower and the supply
and test-mode runs passed their 30 minutes (SIGNOFF FAIL, 88.7 minutes), and the next, on 1d3d6c4, took
55.6 minutes (434 CPU-minutes); every run's time-out is now doubled (`patience = 2` in signoff/jabot.toml;
docs/failures.md, "Time-outs in a slow hour").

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
