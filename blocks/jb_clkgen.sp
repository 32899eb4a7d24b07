* jb_clkgen: clock generator and control logic of the Jabot-redox channel
*
* Every fast edge of this block happens at an edge of the bench clock, and every delay is a slow ramp
* that drives a switch's gate and nothing after it: no standard-cell flip-flop, no RC delay into a
* gate that snaps, so no node jumps by a volt inside a step that the simulator took large (review of
* the first landing, F1; docs/failures.md, "The whole channel in ngspice").
*   Kit sg13g2 cells (combinational only) buffer the clock, pd and TEST and gate the phases.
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
*     over ~100 ns (the DAC plate discharges to vss); strobe rises and the comparators decide within
*     ~0.5 us, inside themselves; bit_in and ovr keep the previous cycle's decisions through phase 1.
*   clk falling edge (k T): phase 2. bit_in and ovr take the decisions of the phase 1 just ended, a few
*     ns after the edge (jb_comp); dis falls at once; the shunt of the DAC's T-switch opens at once
*     (cf, cfb) and, if bit_in = 1 and rst = 0, con and conb ramp over ~50 ns and connect the DAC to X.
*     When the bit goes from 1 to 0, ncf is low for those few ns: cf opens the shunt and con and conb
*     start their ramps, but the series switches stay off, so no charge moves (a 60-cycle run of the
*     channel at tt with these nodes saved: con reaches 45 mV, conb falls to 1.10 V, the DAC plate stays
*     at 0 V, and X moves -1.2..+1.7 mV, as in a cycle without a bit).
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
*   bit_in     in, modulator comparator's output (q): the decision of each phase 1 from the falling edge
*              that ends it to the next one; read in phase 2
*   ovr        in, overrange comparator's output (q), same timing
*   dis        out, phase 1 (DAC discharge): fast fall, ~100 ns rise
*   con, conb  out, phase 2 AND bit AND NOT rst, to the DAC's series switches: ~50 ns turn-on ramps,
*              fast turn-off
*   cf, cfb    out, the same with fast edges, to the DAC T-switch's shunt (off before the ramps start)
*   strobe     out, comparator strobe (clk, buffered)
*   rst        out, integrator reset (high = reset)
*   tst, tstb  out, buffered test and its complement
*   bs         out, bitstream
* Budget: vddd current ~1 uA at 384 kHz; power-on detector < 50 nA once released.

.subckt jb_clkgen vddd vss clk pd test bit_in ovr dis con conb cf cfb strobe rst tst tstb bs

* Every kit cell here is a single stage (inverter, NAND), so that each node it drives is reachable, and
* each such node carries a cap_cmim that sets its edge to ~1 ns (cell output current ~50..100 uA):
* a node that can jump a volt within the simulator's step is what makes Newton diverge (no PSP voltage
* limiting), and no node here moves faster than the step that follows a clock edge.

* ---- input buffers ----
xick  ckn0 clk vddd vss sg13g2_inv_1           $ clk input: one small gate on the 1 kOhm source
xc1   ckn0 vss cap_cmim w=4u l=4u              ; 25 fF
xickp ckp ckn0 vddd vss sg13g2_inv_2           $ ckp = clk: state logic, bs gate
xc2   ckp vss cap_cmim w=6u l=6u               ; 55 fF
xickn ckn ckp vddd vss sg13g2_inv_2            $ ckn = not clk: phase 2 gate, bs gate, strobe
xc3   ckn vss cap_cmim w=6u l=6u               ; 55 fF
xstb  strobe ckn vddd vss sg13g2_inv_2         $ strobe = clk, drives two comparators and 25 fF of wire
xc4   strobe vss cap_cmim w=5u l=5u            ; 38 fF
xipd  pdn pd vddd vss sg13g2_inv_1             $ pdn = not pd
xc5   pdn vss cap_cmim w=3u l=3u               ; 14 fF
xipp  pdp pdn vddd vss sg13g2_inv_1            $ pdp = pd, sensed by the state logic
xc6   pdp vss cap_cmim w=3u l=3u
xits  tn test vddd vss sg13g2_inv_1            $ tn = not test
xc7   tn vss cap_cmim w=3u l=3u
xtst  tst tn vddd vss sg13g2_inv_2             $ tst = test, drives the T-switches (20 fF)
xitp  tp tn vddd vss sg13g2_inv_1              $ tp = test, sensed by the state logic
xc8   tp vss cap_cmim w=3u l=3u
xtstb tstb tp vddd vss sg13g2_inv_2            $ tstb = not test, same two-stage delay as tst

* ---- power-on detector ----
xpor  vddd vss porb jb_clkgen_por              $ porb low while vddd < ~0.8 V; sensed by the state logic

* ---- state logic (rtl/jb_ctrl.sv through d_cosim): in = {porb, pd, test, clk}, out = {clk_en, hold} ----
* Its clock is ckp gated by its own clk_en: the logic sees no clock edge once the hold has ended, so the
* simulator has no digital event to handle through the conversion.
* The bridges only sense the outputs of gates (threshold 0.55 V: mid-swing at 1.08..1.32 V) and drive the
* gate of one kit inverter; no analog node sees an ideal element.
asns  [porb pdp tp ckg] [d_porb d_pd d_test d_clk] jb_clkgen_sense
actrl [d_porb d_pd d_test d_clk] [d_clken d_hold] jb_clkgen_ctrl
adrv  [d_clken d_hold] [ceng holdg] jb_clkgen_drive
.model jb_clkgen_sense adc_bridge(in_low=0.55 in_high=0.55)
.model jb_clkgen_ctrl  d_cosim simulation="ivlng" sim_args=["jb_ctrl.vvp"]
.model jb_clkgen_drive dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)
xhld  holdn holdg vddd vss sg13g2_inv_1         $ holdn = not hold: the logic's output through a kit inverter
xc9   holdn vss cap_cmim w=3u l=3u
xcen  ckgn ckp ceng vddd vss sg13g2_nand2_1     $ the logic's clock: ckg = ckp and clk_en
xc19  ckgn vss cap_cmim w=3u l=3u
xckg  ckg ckgn vddd vss sg13g2_inv_1
xc20  ckg vss cap_cmim w=3u l=3u

* ---- reset: the hold, or the overrange comparator's decision: rst = not(holdn and not ovr) ----
xovn  ovrn ovr vddd vss sg13g2_inv_1
xc10  ovrn vss cap_cmim w=3u l=3u
xrst  rst holdn ovrn vddd vss sg13g2_nand2_2    $ rst drives the integrator's reset switch, 20 fF of wire
xc11  rst vss cap_cmim w=4u l=4u
xnrq  nrq rst vddd vss sg13g2_inv_1             $ nrq = not rst
xc12  nrq vss cap_cmim w=3u l=3u

* ---- phase 2 with the bit: fast copies (cf, cfb) for the T-switch shunt ----
* ncf = not(clk low and bit and not rst); bit_in and rst change only just after clk edges, so ncf changes
* only at clk edges; in pd rst is high and ncf stays high
xncf  ncf ckn bit_in nrq vddd vss sg13g2_nand3_1
xc13  ncf vss cap_cmim w=3u l=3u
xcf   cf ncf vddd vss sg13g2_inv_2              $ cf = phase 2 and bit: shunt PMOS gate, 20 fF of wire
xc14  cf vss cap_cmim w=4u l=4u
xcfb  cfb cf vddd vss sg13g2_inv_2              $ cfb = not cf: shunt NMOS gate, 20 fF of wire
xc15  cfb vss cap_cmim w=4u l=4u

* ---- con: ramps up over ~50 ns when ncf falls, falls at once when ncf rises ----
* The rise is the channel current of a long narrow PMOS into the gates of the series switches and
* 20 fF of wire: the X-side switch conducts ~30 ns after the edge, after dis has fallen and the shunt
* has opened (>= 20 ns at ff 1.32 V 70 C); the fall is a 1 um NMOS (~ns), at the clock's edge.
xcnp  con ncf vddd vddd sg13_lv_pmos w=0.15u l=6u    ; slow turn-on ramp
xcnn  con ncf vss  vss  sg13_lv_nmos w=1u   l=0.13u  ; fast turn-off
* ---- conb: the mirror image, ramps down over ~50 ns, rises at once ----
xcbn  conb cf vss  vss  sg13_lv_nmos w=0.15u l=16u   ; slow turn-on ramp
xcbp  conb cf vddd vddd sg13_lv_pmos w=2u    l=0.13u ; fast turn-off

* ---- dis: falls at once at the clk falling edge, ramps up over ~100 ns at the rising edge ----
* dis = not(clk low and not pd): in pd dis is high (DAC plate held at vss)
xdsn1 dis  ckn vsd  vss  sg13_lv_nmos w=1u    l=0.13u ; fast turn-off, two in series
xdsn2 vsd  pdn vss  vss  sg13_lv_nmos w=1u    l=0.13u
xdsp1 dis  ckn vddd vddd sg13_lv_pmos w=0.15u l=16u   ; slow turn-on ramp into the 1 um discharge gate,
xdsp2 dis  pdn vddd vddd sg13_lv_pmos w=0.15u l=16u   ;   the input switches' delay and 10 fF of wire

* ---- bitstream: the bit of each phase 2, held through the next phase 1 ----
* bsi = bit and not rst; a transmission gate open while clk is low (ckn high) passes it to bsd, where
* 25 fF of cap_cmim holds it while the comparator decides the next bit in phase 1 (off-leakage at
* ff 70 C ~1 nA: < 50 mV over the 1.3 us phase); bs is bsd buffered. No regenerative loop.
xbsg  bsn bit_in nrq vddd vss sg13g2_nand2_1
xc16  bsn vss cap_cmim w=3u l=3u
xbsi  bsi bsn vddd vss sg13g2_inv_1
xc17  bsi vss cap_cmim w=3u l=3u
xbtn  bsi ckn bsd vss  sg13_lv_nmos w=0.5u l=0.13u
xbtp  bsi ckp bsd vddd sg13_lv_pmos w=0.5u l=0.13u
xbsc  bsd vss cap_cmim w=4u l=4u                      ; 25 fF + 0.6 fF perimeter
xbs1  bsdn bsd vddd vss sg13g2_inv_1
xc18  bsdn vss cap_cmim w=3u l=3u
xbs   bs bsdn vddd vss sg13g2_inv_2                     $ bs drives 50 fF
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
