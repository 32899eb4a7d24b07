* rig_channel.inc: the bench around the whole channel, shared by the transient benches.
* Supplies through 1 ohm, with 100 pF of decoupling at each supply pin: they ramp from sup0 * vdd to vdd
* in 1 us (sup0 = 0: from power-up, as every bench starts; sup0 = 1: already up at the operating point,
* which failed to converge at ss_cold, docs/failures.md); clock,
* reference and control pins come through 1 kOhm from sources with 5 ns edges, each pin with its pad and
* wiring (100 fF on clk, 1 pF on the control pins) and the references with 10 pF of bench decoupling;
* the three-electrode model hangs on ce, re and we.
* The deck sets, before including this file: ifar, ifar2, t2, ifar3, t3 (electrode current schedule),
* vre_set, vforce_set, sup0, tpd (pd release), tc (the time the bench clock starts), and the test pin's
* waveform: test0 (its level at 0) and the times ttest1, ttest2 at which it toggles;
* and a source from the node rip to ground: the supply ripple both supplies ride on (0 V for none).
* Clock: held low (phase 2) until tc, as a system enables the clock once the sensor is biased: with pd
* released before tc the state logic holds the integrator in reset, the potentiostat biases the cell and
* the integrator's follower holds X at vref, and the simulator crosses the stretch in 0.2 us steps.
* From tc on, rising edges at tc + (k - 1/2) T start phase 1 and falling edges at tc + k T end it
* (tc = 0: the clock runs from power-up). Windows open and close at tc + k T - 20 ns, the end of
* phase 1, when X has settled (architecture, section 1).
* The reset hold ends at the 35th rising edge after pd falls (jb_ctrl: 3 to synchronise, 32 counted):
* at tc + 34.5 T when pd falls before tc.
* bs is high from tc + k T to tc + (k + 1) T for a packet that lands at tc + k T: the ones of a window
* from cycle k0 to k1 are the integral of bs from tc + (k0 + 1/4) T to tc + (k1 + 1/4) T, divided by
* T vddd and rounded (the first bit counts 3/4, the one after the window 1/4).

* ---- clock and nominal constants ----
.param fs=384k T='1/fs'
* the reading's scale: a packet of 506.0 fF x vref (four 9.13 um units of the kit's typical cap_cmim,
* 1.5 fF/um^2 and 40 aF/um; I_FS = 116.6 nA); the drawn DAC (4 x 9.07 um) reaches it with its switches'
* charge (blocks/jb_cdac.sp). C_INT nominal: typical cap_cmim at the drawn size
.param cdac_nom='4*(1.5f*9.13*9.13+40a*4*9.13)'
.param qnom='cdac_nom*0.6'
.param cint_nom='1.5f*44.67*44.67+40a*4*44.67'

* ---- supplies: sup0 * vdd -> vdd in 1 us, 1 ohm of source resistance, on top of the deck's ripple ----
vsa  va_s rip pwl(0 {sup0*vdd} 1u {vdd})
rsa  va_s vdda 1
cdeca vdda 0 100p
vsd  vd_s rip pwl(0 {sup0*vddd} 1u {vddd})
rsd  vd_s vddd 1
cdecd vddd 0 100p

* ---- clock 384 kHz, 50 %, 5 ns edges, 1 kOhm; low until tc + T/2 ----
vclk clk_s 0 pulse(0 {vddd} {tc+T/2} 5n 5n {T/2-5n} {T})
* Step marks: a source that drives only its own 1 MOhm and has its corners 2 ns and 1 ns before each clock
* edge. ngspice starts the step after a breakpoint at a tenth of the step before it; without these marks
* it arrived at each clock edge with a ~200 ns step and took the next one ~20 ns long, across the whole
* 5 ns edge, so the clock tree switched inside one step and Newton diverged (docs/failures.md, "The whole
* channel in ngspice"). The marks change no node of the channel; they start with the clock.
vmark mark 0 pulse(0 1 {tc+T/2-2n} 1n 1n {T/2-1n} {T})
rmark mark 0 1meg
* Start-up marks: the same corners through the first 40 periods after power-up (104 us), which hold the pd
* release and the start-up of the bias and the amplifiers (<= 50 us), while the clock is still held low. Without
* them the simulator's steps grew to 0.1..0.2 us there, and at ss_cold in test mode the comparator's preamp
* output swung 0.4 V within two steps as the integrator's tail came up, and Newton failed (docs/failures.md,
* "The whole channel in ngspice", cause 12). Like vmark, they change no node of the channel.
vmk0 mark0 0 pulse(0 1 {T/2-2n} 1n 1n {T/2-1n} {T} 40)
rmk0 mark0 0 1meg
* Ramp marks: corners every ~25 ns through the supplies' 1 us ramp, where every node of the channel moves at
* once and the power-on detector trips. Without them the steps there grew to the deck's 0.2 us, and with the
* core extracted the channel bench at tt stopped at 0.67 us, inside the detector's trip (a run whose result
* flipped with a change of one part in 1e15 in the ramp's end time; docs/failures.md, "The whole channel in
* ngspice", cause 15). ~1 s a run. Like vmark, they change no node of the channel.
vmkr markr 0 pulse(0 1 0 2n 2n 21n 50n 24)
rmkr markr 0 1meg
rclk clk_s clk 1k
cpclk clk 0 100f

* ---- references and control pins, 1 kOhm each ----
vref vref_s 0 0.6
rref vref_s vref 1k
cpref vref 0 10p
vvre vre_s 0 {vre_set}
rvre vre_s vre 1k
cpvre vre 0 10p
vfor vfor_s 0 {vforce_set}
rfor vfor_s vforce 1k
cpfor vforce 0 1p
vpd  pd_s 0 pwl(0 {vddd} {tpd} {vddd} {tpd+5n} 0)
rpd  pd_s pd 1k
cppd pd 0 1p
vtst tst_s 0 pwl(0 {test0*vddd} {ttest1} {test0*vddd} {ttest1+5n} {(1-test0)*vddd} {ttest2} {(1-test0)*vddd}
+ {ttest2+5n} {test0*vddd})
rtst tst_s test 1k
cptst test 0 1p

* ---- the channel and the electrode ----
xdut vdda vddd 0 clk vref vre test pd vforce ce re we bs jb_channel
xel  ce re we jb_electrode ifar={ifar} ifar2={ifar2} t2={t2} ifar3={ifar3} t3={t3}
* bs drives an output pin: 50 fF of wire and pad input
cbs  bs 0 50f
