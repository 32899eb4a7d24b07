* jb_clkgen: clock generator and control logic of the Jabot-redox channel
*
* Every fast edge of this block happens at an edge of the bench clock, and every delay is a slow ramp
* that drives a switch's gate and nothing after it: no standard-cell flip-flop, no RC delay into a
* gate that snaps, so no node jumps by a volt inside a step that the simulator took large (review of
* the first landing, F1; docs/failures.md, "The whole channel in ngspice").
*   Kit sg13g2 cells (combinational only) buffer the clock, pd and TEST and gate the phases.
*   Every clock-driven gate of the channel is one or two stages after the clock pin: one inverter
*   makes ckb, and every phase is derived from ckb or ck = not ckb in parallel (here, in the
*   comparators' latch clocks and in the input switches), so that the transitions of one clock edge
*   overlap inside the same few simulator steps. The third cut ran each edge through up to ten single
*   stages in series (clock buffers, strobe, latch clock, phase gates, the bit's hand-over, switch
*   drivers): 60 % of a cycle's points lay within 26 ns after the two edges (review of the third
*   landing, G1).
*   Own drivers ramp the DAC's series-switch gates (con, conb) and the discharge gate (dis) slowly in
*   the direction that turns a switch on and fast in the one that turns it off: the non-overlap of
*   phase 1 and phase 2 is the turned-off switch's fast edge against the other's slow ramp.
*   The state logic that acts only at power-up, pd release and TEST changes (the 32-cycle hold) is
*   rtl/jb_ctrl.sv, run in the same transient through ngspice's d_cosim (Icarus): its inputs are
*   sensed at kit-cell outputs, its one output leaves through a kit buffer on vddd. The bench compiles
*   rtl/jb_ctrl.sv to jb_ctrl.vvp in its run folder (benches/ctrl.inc).
*
* One cycle (clk 384 kHz, 50 %), k-th falling edge at k T:
*   clk rising edge ((k - 1/2) T): phase 1. con falls and conb rises at once (DAC off X); dis ramps up
*     over ~100 ns (the DAC plate discharges to vss); ckb falls and the comparators decide within
*     ~0.5 us, inside themselves; bitb and ovrb keep the previous cycle's decisions through phase 1.
*   clk falling edge (k T): phase 2. bitb and ovrb take the decisions of the phase 1 just ended, a few
*     ns after the edge (jb_comp); dis falls at once; the shunt of the DAC's T-switch opens at
*     once (cf, cfb) and, if the bit is 1 and rst = 0, con and conb ramp over ~50 ns and connect the DAC
*     to X. When the bit goes from 1 to 0, cf is high for the ns between ck's fall and bitb's rise: cf
*     opens the shunt and con and conb start their ramps, but the series switches stay off, so no charge
*     moves (the third cut's 60-cycle run of the channel at tt with these nodes saved, where the same
*     glitch came from its NAND: con reached 45 mV, conb fell to 1.10 V, the DAC plate stayed at 0 V, and
*     X moved -1.2..+1.7 mV, as in a cycle without a bit).
*     bs takes the bit of this phase 2 through a transmission gate that is open while clk is low, and
*     holds it on a capacitor through the next phase 1: bs changes only at falling edges, and is high
*     from k T to (k + 1) T for a packet that lands at k T.
* rst (high = integrator reset, DAC idle, bs = 0) = hold OR ovr:
*   hold, from jb_ctrl: high while the supply comes up and while pd is high, and for 32 cycles after
*     that and after any TEST change; it changes only at a clk rising edge;
*   ovr, the overrange comparator's output: a decision that vo is above its range resets the
*     integrator from the next falling edge to the one after it (the comparator decides again, on vo
*     held at vref, in between): one cycle.
*
* Ports:
*   vddd vss   digital supply 1.08..1.32 V
*   clk        in, 384 kHz clock (bench through 1 kOhm, 5 ns edges)
*   pd         in, power down (high): rst high, con and cf low, dis high
*   test       in, test mode; tst = test buffered, tstb = not test (input T-switches, ~20 fF each)
*   bitb       in, modulator comparator's output qb (not the bit): the decision of each phase 1 from the
*              falling edge that ends it to the next one; read in phase 2
*   ovrb       in, overrange flag's output qb (not ovr), same timing
*   dis        out, phase 1 (DAC discharge): fast fall, ~100 ns rise
*   con, conb  out, phase 2 AND bit AND NOT rst, to the DAC's series switches: ~50 ns turn-on ramps,
*              fast turn-off
*   cf, cfb    out, the same with fast edges, to the DAC T-switch's shunt (off before the ramps start)
*   ckb        out, the clock inverted (low in phase 1): the comparators' strobe and the input switches'
*              phase, ~60 fF of gates and 25 fF of wire
*   rst        out, integrator reset (high = reset)
*   tst, tstb  out, buffered test and its complement
*   eo, eob    out, electrode off (test or hold) and its complement, to the input switches' electrode path
*   bs         out, bitstream
* Budget: vddd current ~1 uA at 384 kHz; power-on detector < 50 nA once released.

.subckt jb_clkgen vddd vss clk pd test bitb ovrb dis con conb cf cfb ckb rst tst tstb eo eob bs

* Every kit cell here is a single stage (inverter, NAND, NOR), so that each node it drives is
* reachable; a node with few gates on it carries a cap_cmim for edges of ~0.5..1 ns: a node that jumps
* a volt within the simulator's step is what makes Newton diverge (the kit's PSP limits no voltage).

* ---- clock: one inverter from the pin, every phase from ckb or ck in parallel ----
xick  ckb clk vddd vss sg13g2_inv_4              $ ckb = not clk: ~60 fF of gates (two latch clocks, two hold
*                                                  gates each, the input switches, dis, bs, ck) and 25 fF of wire
xick2 ck  ckb vddd vss sg13g2_inv_1              $ ck = clk: cf, the bs gate, the state logic's clock
xc2   ck vss cap_cmim w=6u l=6u                  ; 55 fF: ~0.5 ns edges (an inv_2 with 25 fF gave 0.2 ns)
xipd  pdn pd vddd vss sg13g2_inv_1               $ pdn = not pd
xc5   pdn vss cap_cmim w=3u l=3u                 ; 14 fF
xipp  pdp pdn vddd vss sg13g2_inv_1              $ pdp = pd, sensed by the state logic
xc6   pdp vss cap_cmim w=3u l=3u
xits  tn test vddd vss sg13g2_inv_1              $ tn = not test
xc7   tn vss cap_cmim w=3u l=3u
xtst  tst tn vddd vss sg13g2_inv_2               $ tst = test, drives the T-switches (20 fF)
xitp  tp tn vddd vss sg13g2_inv_1                $ tp = test, sensed by the state logic
xc8   tp vss cap_cmim w=3u l=3u
xtstb tstb tp vddd vss sg13g2_inv_2              $ tstb = not test, same two-stage delay as tst

* ---- power-on detector ----
xpor  vddd vss porb jb_clkgen_por                $ porb low while vddd < ~0.8 V; sensed by the state logic

* ---- state logic (rtl/jb_ctrl.sv through d_cosim): in = {porb, pd, test, clk}, out = {clk_en, hold} ----
* Its clock is ck gated by its own clk_en: the logic sees no clock edge once the hold has ended, so the
* simulator has no digital event to handle through the conversion.
* The bridges only sense the outputs of gates (threshold 0.55 V: mid-swing at 1.08..1.32 V) and drive the
* gate of one kit inverter; no analog node sees an ideal element.
asns  [porb pdp tp ckg] [d_porb d_pd d_test d_clk] jb_clkgen_sense
actrl [d_porb d_pd d_test d_clk] [d_clken d_hold] jb_clkgen_ctrl
adrv  [d_clken d_hold] [ceng holdg] jb_clkgen_drive
.model jb_clkgen_sense adc_bridge(in_low=0.55 in_high=0.55)
.model jb_clkgen_ctrl  d_cosim simulation="ivlng" sim_args=["jb_ctrl.vvp"]
.model jb_clkgen_drive dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)
xhld  holdn holdg vddd vss sg13g2_inv_1          $ holdn = not hold: the logic's output through a kit inverter
xc9   holdn vss cap_cmim w=3u l=3u
xcen  ckgn ck ceng vddd vss sg13g2_nand2_1       $ the logic's clock: ckg = ck and clk_en
xc19  ckgn vss cap_cmim w=3u l=3u
xckg  ckg ckgn vddd vss sg13g2_inv_1
xc20  ckg vss cap_cmim w=3u l=3u

* ---- electrode off: eo = test or hold = NAND(tn, holdn), eob = not eo (jb_inswitch's electrode path) ----
* Through the hold the electrode is cut off X and held at vref by its shunt, as in TEST, while the
* potentiostat brings the cell up (failure notes, cause 14); not on overrange, where it stays on X.
xeo   eo tn holdn vddd vss sg13g2_nand2_1        $ eo: two gates of jb_inswitch and its eob inverter
xc21  eo vss cap_cmim w=3u l=3u
xeob  eob eo vddd vss sg13g2_inv_1               $ eob: two gates and the shunt of jb_inswitch
xc22  eob vss cap_cmim w=3u l=3u

* ---- reset: the hold, or the overrange flag's decision: rst = hold or ovr = NAND(holdn, ovrb) ----
xrst  rst holdn ovrb vddd vss sg13g2_nand2_2     $ rst drives the integrator's reset switch, 20 fF of wire
xc11  rst vss cap_cmim w=4u l=4u

* ---- phase 2 with the bit: cf = NOR(ck, bitb, rst), cfb = not cf; fast copies for the T-switch shunt ----
* bitb and rst change only just after clk edges, so cf changes only at clk edges; in pd rst is high and
* cf stays low. One gate after ck, or after the comparator's qb at a falling edge where the bit changes.
xcf   cf ck bitb rst vddd vss sg13g2_nor3_2      $ cf = phase 2 and bit: shunt PMOS gate, conb's drivers, 20 fF
xc14  cf vss cap_cmim w=4u l=4u
xcfb  cfb cf vddd vss sg13g2_inv_2               $ cfb = not cf: shunt NMOS gate, con's drivers, 20 fF
xc15  cfb vss cap_cmim w=4u l=4u

* ---- con: ramps up over ~50 ns when cfb falls, falls at once when cfb rises ----
* The rise is the channel current of a long narrow PMOS into the gates of the series switches and
* 20 fF of wire: the X-side switch conducts ~30 ns after the edge, after dis has fallen and the shunt
* has opened (>= 20 ns at ff 1.32 V 70 C); the fall is a 1 um NMOS (~ns), at the clock's edge.
xcnp  con cfb vddd vddd sg13_lv_pmos w=0.15u l=6u    ; slow turn-on ramp
xcnn  con cfb vss  vss  sg13_lv_nmos w=1u   l=0.13u  ; fast turn-off
* ---- conb: the mirror image, ramps down over ~50 ns when cf rises, rises at once when cf falls ----
xcbn  conb cf vss  vss  sg13_lv_nmos w=0.15u l=16u   ; slow turn-on ramp
xcbp  conb cf vddd vddd sg13_lv_pmos w=2u    l=0.13u ; fast turn-off

* ---- dis: falls at once at the clk falling edge, ramps up over ~100 ns at the rising edge ----
* dis = not(clk low and not pd) = not(ckb and pdn): in pd dis is high (DAC plate held at vss)
xdsn1 dis  ckb vsd  vss  sg13_lv_nmos w=0.5u  l=0.13u ; fast turn-off (~0.5 ns), two in series
xdsn2 vsd  pdn vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
xdsp1 dis  ckb vddd vddd sg13_lv_pmos w=0.15u l=16u   ; slow turn-on ramp into the 1 um discharge gate
xdsp2 dis  pdn vddd vddd sg13_lv_pmos w=0.15u l=16u   ;   and 20 fF of wire

* ---- bitstream: the bit of each phase 2, held through the next phase 1 ----
* bsi = bit and not rst = NOR(bitb, rst); a transmission gate open while clk is low (ckb high) passes it
* to bsd, where 25 fF of cap_cmim holds it while the comparator decides the next bit in phase 1
* (off-leakage at ff 70 C ~1 nA: < 50 mV over the 1.3 us phase); bs is bsd buffered. No regenerative loop.
xbsi  bsi bitb rst vddd vss sg13g2_nor2_1
xc17  bsi vss cap_cmim w=3u l=3u
xbtn  bsi ckb bsd vss  sg13_lv_nmos w=0.5u l=0.13u
xbtp  bsi ck  bsd vddd sg13_lv_pmos w=0.5u l=0.13u
xbsc  bsd vss cap_cmim w=4u l=4u                      ; 25 fF + 0.6 fF perimeter
xbs1  bsdn bsd vddd vss sg13g2_inv_1
xc18  bsdn vss cap_cmim w=4u l=4u
xbs   bs bsdn vddd vss sg13g2_inv_1                     $ bs drives 50 fF in ~1 ns
.ends jb_clkgen

* ---- power-on detector: kit MOS only, no standard cells ----
* Sensor a = vddd - Vsg(mp1) against the weak mn1; the skewed inverter mn2/mp2 flips when a
* passes ~vddd/2, i.e. near vddd = Vtn + |Vtp| + ~0.1 V: releases at ~0.77 V tt (0.53 ff 70 C,
* 0.89 ss 0 C on a 1 ms ramp; ~0.1 V later on a 1 us ramp). Feedback: once released, bn turns
* mn1 off, a rises to ~vddd and holds b low: no static path, only leakage (~1 nA tt, ~20 nA ff 70 C).
* Every stage is skewed toward the reset state, so the loop starts in reset at any ramp rate.
.subckt jb_clkgen_por vddd vss porb
xmp1 a a vddd vddd sg13_lv_pmos w=2u l=0.5u       $ sensor diode, wide: a close to vddd - |Vtp|
xmn1 a bn vss vss sg13_lv_nmos w=0.15u l=10u      $ weak pull-down (uA only while in reset), off after release
xca  a vss cap_cmim w=3u l=3u                     $ 14 fF: holds a low against mp1's Cgs on fast ramps
xmp2 b a vddd vddd sg13_lv_pmos w=1u l=0.13u      $ strong pull-up: b high at low vddd, any corner
xmn2 b a vss vss sg13_lv_nmos w=0.15u l=1u        $ weak pull-down: trips at a ~ vddd/2
xcb  vddd b cap_cmim w=3u l=3u                    $ 14 fF: b follows vddd on fast ramps
xmp3 c b vddd vddd sg13_lv_pmos w=0.15u l=2u      $ c = not b, skewed low (reset state)
xmn3 c b vss vss sg13_lv_nmos w=0.5u l=0.13u
xcc  c vss cap_cmim w=3u l=3u                     $ 14 fF: c stays low on fast ramps
xmp4 bn c vddd vddd sg13_lv_pmos w=1u l=0.13u     $ bn = not c, skewed high (reset state)
xmn4 bn c vss vss sg13_lv_nmos w=0.15u l=0.5u
xmp5 porb bn vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ porb = not bn (high = released)
xcbn bn vss cap_cmim w=3u l=3u                    $ 14 fF on the last two nodes too: no fast edge
xcpb porb vss cap_cmim w=3u l=3u
xmn5 porb bn vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends jb_clkgen_por
