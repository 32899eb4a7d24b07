* supply_window: one reading window of the supply bench (transistors); benches/supply.py runs it five times at
* each corner, once clean and once with the ripple at each of four phases, and combines the readings.
* Input-referred shift at 10 nA under a 30 mV p-p square wave on the supplies at the clock rate. One run at 10 nA
* from power-up (supplies ramp in 1 us, pd high), pd released at 10.5 us with the clock held low; the clock runs
* from tc = 500 us, once the cell's slowest branch (100 us) has settled for five time constants (docs/failures.md,
* cause 8). After the reset hold (to tc + 34.5 T) and 8 cycles of warm-up, one 256-cycle window from cycle 43
* after tc. With ph >= 0 the ripple rides on both vdda and vddd from the start of the warm-up (cycle 35) to the
* run's end, at a phase of ph clock periods (0, 0.25, 0.5, 0.75: 0, 90, 180 and 270 degrees) after the falling
* edges; with ph < 0 there is none. The ripple is centred on the supply (+-15 mV, 5 ns edges).
* Sampling folds clock-synchronous supply noise to DC (architecture, principle 4): the shift is each rippled
* reading minus the clean one, each window read on the same settled cell after the same start (five runs side
* by side, not one run of five windows in a row: the bench's 1355 cycles in one run outlasted CI's hour).
* The deck holds no kit or circuit lines: benches/supply.py puts signoff's header and cells of the corner, the
* channel, the state logic's build and the electrode before it.
* Printed: i_na (reading), x_dac_v (V(X) at the end of phase 2 of the window's last cycle, when the DAC switch
* opens), ce_pp_v (the counter electrode's peak-to-peak over the window), resets (reset or overrange inside the
* window). A window whose bitstream never rises gives no reading (an open bs would read as zero ones).

* ---- conditions: 10 nA, vre = vref, measuring mode ----
.param ph=-1
.param ifar=10n ifar2=10n t2=1 ifar3=10n t3=2
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u tc=500u test0=0 ttest1=1 ttest2=2
.param fsr=384k Tr='1/fsr' k0=43 k1=299

* ---- stimulus: the ripple, 30 mV p-p at the clock rate from cycle k0 - 8 at phase ph (none for ph < 0),
* centred by a -15 mV step ----
vr1  rip r1 pulse(0 '30m*(ph>=0)' 'tc+(k0-8+max(ph,0))*Tr' 5n 5n 'Tr/2-5n' Tr)
vroff r1 0  pwl(0 0 'tc+(k0-8)*Tr' 0 'tc+(k0-8)*Tr+5n' '-15m*(ph>=0)')
.include benches/rig_channel.inc

.tran 0.2u 'tc+(k1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) v(xdut.x) v(ce)

* ---- the window: reading, V(X) at the end of phase 2 in its last cycle, ce peak-to-peak ----
.meas tran v0 find v(xdut.vo) at='tc+k0*T-20n'
.meas tran v1 find v(xdut.vo) at='tc+k1*T-20n'
.meas tran bsi integ v(bs) from='tc+k0*T+T/4' to='tc+k1*T+T/4'
.meas tran bsm max v(bs) from='tc+k0*T-20n' to='tc+k1*T-20n'
.meas tran i_na param='1e9*fs*(floor(bsi/(T*vddd)+0.5)*qnom-cint_nom*(v1-v0))/256/(bsm>vddd/2)'
.meas tran x_dac_v find v(xdut.x) at='tc+(k1-0.5)*T-10n'
.meas tran ce_pp_v pp v(ce) from='tc+k0*T' to='tc+k1*T'
.meas tran rstm max v(xdut.rst) from='tc+k0*T-20n' to='tc+k1*T-20n'
.meas tran ovrm max v(xdut.ovr) from='tc+k0*T-20n' to='tc+k1*T-20n'
.meas tran resets param='(rstm>vddd/2)+(ovrm>vdd/2)'
.end
