* jb_clkgen: clock generator and control logic of the Jabot-redox channel
*
* Built from the kit's sg13g2 standard cells at transistor level, plus a power-on detector of kit MOS.
* One cycle (clk 384 kHz, 50 %):
*   clk high = phase 1: dis high (DAC capacitor discharged); strobe (= buffered clk) rises, the
*     comparators decide and hold bit_in / ovr from ~100 ns after it.
*   clk falling edge: the bit register captures bit_in (Q = bs), the overrange register captures
*     ovr, and the hold counter counts; these change only at this edge.
*   clk low = phase 2: con high only if bit = 1 and rst = 0; conb = not con.
*   dis and con never overlap: cross-coupled generator, each waits for the other's fall through
*     an RC delay of rhigh and cap_cmim between two inverters (>= 20 ns at ff 1.32 V 70 C).
* rst (high = integrator reset, DAC idle, bs = 0) is high for 32 cycles after power-on, after pd
*   falls (held high while pd is high) and after any change of test (test sampled by one flop at
*   the clk rising edge), and for one cycle after a falling edge that saw ovr = 1.
*   The 32 cycles are counted by a 5-bit ripple counter and a done flop, whose clock is gated off
*   once done; nothing is timed by delays or RC except the power-on detector and the phase gap.
* Async resets (power-on, pd) are released at a clk RISING edge by a synchroniser flop, half a
*   cycle away from the falling edge that clocks the counter, so the count is exact.
*
* Ports:
*   vddd vss   digital supply 1.08..1.32 V
*   clk        in, 384 kHz clock (bench through 1 kOhm, 5 ns edges)
*   pd         in, power down (high): rst high, con low, dis held high, delays idle
*   test       in, test mode; tst = test buffered, tstb = not test (input T-switches, ~20 fF each)
*   bit_in     in, modulator comparator output, valid ~100 ns after strobe rises
*   ovr        in, overrange comparator output, same timing
*   dis        out, phase 1 (DAC discharge)
*   con, conb  out, phase 2 gated by bit and not rst (DAC to picoamp node), and its complement
*   strobe     out, comparator strobe (buffered clk)
*   rst        out, integrator reset (high = reset)
*   tst, tstb  out, buffered test and its complement
*   bs         out, bitstream (bit register Q, buffered)
* Budget: vddd current ~1.3 uA at 384 kHz (unit bench, tt; much of it the crowbar current of the two RC delays); power-on detector
*   < 50 nA once released.

.subckt jb_clkgen vddd vss clk pd test bit_in ovr dis con conb strobe rst tst tstb bs

* ---- input buffers ----
xick  ckn0 clk vddd vss sg13g2_inv_1           $ clk input: one small gate on the 1 kOhm source
xickp ckp ckn0 vddd vss sg13g2_inv_4           $ ckp = clk: strobe, pd and test synchronisers, phase 2 gate
xickn ckn ckp vddd vss sg13g2_inv_4            $ ckn = not clk: clocks the overrange and bit registers and the hold counter
xstb  strobe ckp vddd vss sg13g2_buf_2         $ strobe = buffered clk, drives 20 fF
xipd  pdn pd vddd vss sg13g2_inv_1             $ pdn = not pd
xits  tn test vddd vss sg13g2_inv_1            $ tn = not test
xtst  tst tn vddd vss sg13g2_inv_2             $ tst = test, drives the T-switches (20 fF)
xitp  tp tn vddd vss sg13g2_inv_1              $ tp = test, D of the test synchroniser
xtstb tstb tp vddd vss sg13g2_inv_2            $ tstb = not test, same two-stage delay as tst

* ---- power-on reset ----
xpor  vddd vss porb jb_clkgen_por              $ porb low while vddd < ~0.8 V
xporb rbp porb vddd vss sg13g2_buf_1           $ rbp: reset of the synchroniser flops

* ---- reset release synchroniser: flop on clk RISING edge ----
* enq = 0 while porb is low or pd was high at the last rising edge; rbm = enq and not pd
xfen  enq enqn ckp pdn rbp vddd vss sg13g2_dfrbp_1
xrbm  rbm enq pdn vddd vss sg13g2_and2_2       $ rbm: async reset of the overrange and bit registers, and of the counter through crb

* ---- test synchroniser: one flop at clk RISING edge; nchg = 0 from a test change to that edge ----
* (test is a slow control pin; its change resets the hold counter at once, and the reset is released
* at a rising edge, half a cycle away from the falling edges that the counter counts)
xft1  t1 t1n ckp tp rbp vddd vss sg13g2_dfrbp_1
xchg  nchg t1 tp vddd vss sg13g2_xnor2_1
xcrb  crb rbm nchg vddd vss sg13g2_and2_1       $ crb: async reset of the hold counter (power-on, pd, test change)

* ---- 32-cycle hold counter: 5-bit ripple counter and a done flop; nothing is timed ----
* s0 counts clk falling edges; each next stage toggles when the one before falls (binary up count),
* so s4 falls at the 32nd edge and clocks done high. Once done, s0's clock is gated off: the counter
* stands still until the next reset (done low only while crb holds it, so the gate cannot miscount).
xckg  ckg ckn donen vddd vss sg13g2_and2_1      $ counter clock, off once done
xfc0  c0 c0n ckg c0n crb vddd vss sg13g2_dfrbp_1
xfc1  c1 c1n c0n c1n crb vddd vss sg13g2_dfrbp_1
xfc2  c2 c2n c1n c2n crb vddd vss sg13g2_dfrbp_1
xfc3  c3 c3n c2n c3n crb vddd vss sg13g2_dfrbp_1
xfc4  c4 c4n c3n c4n crb vddd vss sg13g2_dfrbp_1
xfdn  done donen c4n vddd crb vddd vss sg13g2_dfrbp_1

* ---- overrange register, reset output, bit register (clk falling edge) ----
* rst = not(done and not ovq): high through the hold, and for the cycle after an edge that saw ovr
xfo   ovq ovqn ckn ovr rbm vddd vss sg13g2_dfrbp_1
xrst  rst done ovqn vddd vss sg13g2_nand2_2      $ rst drives the integrator's reset switch, 10 fF
xnrq  nrq rst vddd vss sg13g2_inv_1              $ nrq = not rst, gates con
* bit forced to 0 for any cycle that follows an overrange edge or lies in the hold
xnrd  nrd ovr done vddd vss sg13g2_nor2b_1       $ nrd = not ovr and done
xbd   bd bit_in nrd vddd vss sg13g2_and2_1
xfb   bq bqn ckn bd rbm vddd vss sg13g2_dfrbp_1
xbs   bs bq vddd vss sg13g2_buf_2              $ bs drives 50 fF

* ---- non-overlapping phases: dis (phase 1) and con (phase 2) ----
* dis rises only after con's delayed copy has fallen; con rises only after dis's delayed copy.
* In pd the clock is gated off here: dis stays high, con low, the delays idle.
xp1   p1 ckn pdn cond vddd vss sg13g2_a21oi_1  $ p1 = not((ckn and pdn) or cond)
xdis  dis p1 vddd vss sg13g2_buf_2            $ dis drives 10 fF
xdla  disd2 dis vddd vss jb_clkgen_dly        $ RC delay: ~48 ns tt, >= 29 ns ff hot
xp2   p2 ckp disd2 vddd vss sg13g2_nor2_1      $ p2 = clk low and dis (delayed) low
xcon  ncon p2 bq nrq vddd vss sg13g2_nand3_1   $ con = p2 and bit and not rst
xcob  con ncon vddd vss sg13g2_inv_2           $ con drives 10 fF
xconb conb con vddd vss sg13g2_inv_2           $ conb = not con, drives 10 fF
xdlc  cond con vddd vss jb_clkgen_dly          $ RC delay back to the phase 1 gate
.ends jb_clkgen

* ---- non-overlap delay: inverter, rhigh into cap_cmim, inverter (y = a, both edges delayed) ----
* tau = 163 kOhm * 0.34 pF = 55 ns at typical; the second inverter trips near vddd/2, so the delay is
* ~0.7 tau: ~48 ns tt, ~72 ns ss 0 C, ~29 ns ff 70 C (rhigh bcs and its -2300 ppm/K, cap bcs).
* A chain of 80 delay cells per direction did the same job first but stalled the simulator (docs/failures.md).
* The slow edge into the second inverter costs ~0.2 uA of crowbar current per delay at 384 kHz.
.subckt jb_clkgen_dly y a vddd vss
xi1  an a   vddd vss sg13g2_inv_1
xr   an r   vss  rhigh w=0.5u l=60u b=0             $ 120 squares, ~163 kOhm at 1360 ohm/sq
xc   r  vss cap_cmim w=15u l=15u                    $ ~0.34 pF
xi2  y  r   vddd vss sg13g2_inv_1
.ends jb_clkgen_dly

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
xmn5 porb bn vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends jb_clkgen_por
