* supply: input-referred shift at 10 nA under a 30 mV p-p square wave on the supplies at the clock rate
* (transistors). One run at 10 nA from power-up (supplies ramp in 1 us, pd high), pd released at 10.5 us
* with the clock held low. Start: the clock runs from tc = 500 us, once the cell's slowest branch (100 us)
* has settled for five time constants, so that the clean window reads the same settled cell as the rippled
* ones (docs/failures.md, cause 8). After the reset hold (to tc + 34.5 T) a clean 256-cycle window from
* cycle 43 after tc, then four windows with the ripple on both vdda and vddd at 0, 90, 180 and 270 degrees
* of the clock, each after 8 cycles of warm-up.
* Sampling folds clock-synchronous supply noise to DC (architecture, principle 4): the shift is each
* rippled reading minus the clean one. The ripple is centred on the supply (+-15 mV, 5 ns edges).
* Figures: shift_10n_pa (worst absolute shift), ce_ripple_mv (worst rise of the counter electrode's
* peak-to-peak over the clean window), x_at_dac_mv (worst change of V(X) at the end of phase 2, when the
* DAC switch opens, against the clean window), resets_in_window. A window whose bitstream never rises
* gives no reading (an open bs would read as zero ones).

* ---- kit and circuit ----
.param vdd=1.2 vddd=1.2
.include benches/channel_parts.inc

* ---- conditions: 10 nA, vre = vref, measuring mode ----
.param ifar=10n ifar2=10n t2=1 ifar3=10n t3=2
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u tc=500u test0=0 ttest1=1 ttest2=2
* windows (cycle numbers): clean, then ripple at 0, 90, 180, 270 degrees
.param fsr=384k Tr='1/fsr'
.param a0=43 a1=299 b0=307 b1=563 c0=571 c1=827 d0=835 d1=1091 e0=1099 e1=1355

* ---- stimulus: the ripple, switched on at the start of each warm-up (cycle b0-8 ...) with its phase,
* and off again at the same phase 264 cycles later (a train minus the same train), centred by a
* -15 mV step while it is on ----
vr1  rip  r1 pulse(0  30m 'tc+(b0-8)*Tr'        5n 5n 'Tr/2-5n' Tr)
vr1x r1   r2 pulse(0 -30m 'tc+(c0-8)*Tr'        5n 5n 'Tr/2-5n' Tr)
vr2  r2   r3 pulse(0  30m 'tc+(c0-8+0.25)*Tr'   5n 5n 'Tr/2-5n' Tr)
vr2x r3   r4 pulse(0 -30m 'tc+(d0-8+0.25)*Tr'   5n 5n 'Tr/2-5n' Tr)
vr3  r4   r5 pulse(0  30m 'tc+(d0-8+0.5)*Tr'    5n 5n 'Tr/2-5n' Tr)
vr3x r5   r6 pulse(0 -30m 'tc+(e0-8+0.5)*Tr'    5n 5n 'Tr/2-5n' Tr)
vr4  r6   r7 pulse(0  30m 'tc+(e0-8+0.75)*Tr'   5n 5n 'Tr/2-5n' Tr)
vroff r7  0  pwl(0 0 'tc+(b0-8)*Tr' 0 'tc+(b0-8)*Tr+5n' -15m)
.include benches/rig_channel.inc

.tran 0.2u 'tc+(e1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) v(xdut.x) v(ce)

* ---- five windows: reading, V(X) at the end of phase 2 in the window's last cycle, ce peak-to-peak ----
.meas tran va0 find v(xdut.vo) at='tc+a0*T-20n'
.meas tran va1 find v(xdut.vo) at='tc+a1*T-20n'
.meas tran ba  integ v(bs) from='tc+a0*T+T/4' to='tc+a1*T+T/4'
.meas tran ma  max v(bs) from='tc+a0*T-20n' to='tc+a1*T-20n'
.meas tran ia param='fs*(floor(ba/(T*vddd)+0.5)*qnom-cint_nom*(va1-va0))/256/(ma>vddd/2)'
.meas tran xa find v(xdut.x) at='tc+(a1-0.5)*T-10n'
.meas tran cea pp v(ce) from='tc+a0*T' to='tc+a1*T'
.meas tran vb0 find v(xdut.vo) at='tc+b0*T-20n'
.meas tran vb1 find v(xdut.vo) at='tc+b1*T-20n'
.meas tran bb  integ v(bs) from='tc+b0*T+T/4' to='tc+b1*T+T/4'
.meas tran mb  max v(bs) from='tc+b0*T-20n' to='tc+b1*T-20n'
.meas tran ib param='fs*(floor(bb/(T*vddd)+0.5)*qnom-cint_nom*(vb1-vb0))/256/(mb>vddd/2)'
.meas tran xb find v(xdut.x) at='tc+(b1-0.5)*T-10n'
.meas tran ceb pp v(ce) from='tc+b0*T' to='tc+b1*T'
.meas tran vc0 find v(xdut.vo) at='tc+c0*T-20n'
.meas tran vc1 find v(xdut.vo) at='tc+c1*T-20n'
.meas tran bc  integ v(bs) from='tc+c0*T+T/4' to='tc+c1*T+T/4'
.meas tran mc  max v(bs) from='tc+c0*T-20n' to='tc+c1*T-20n'
.meas tran ic param='fs*(floor(bc/(T*vddd)+0.5)*qnom-cint_nom*(vc1-vc0))/256/(mc>vddd/2)'
.meas tran xc find v(xdut.x) at='tc+(c1-0.5)*T-10n'
.meas tran cec pp v(ce) from='tc+c0*T' to='tc+c1*T'
.meas tran vd0 find v(xdut.vo) at='tc+d0*T-20n'
.meas tran vd1 find v(xdut.vo) at='tc+d1*T-20n'
.meas tran bd  integ v(bs) from='tc+d0*T+T/4' to='tc+d1*T+T/4'
.meas tran md  max v(bs) from='tc+d0*T-20n' to='tc+d1*T-20n'
.meas tran id param='fs*(floor(bd/(T*vddd)+0.5)*qnom-cint_nom*(vd1-vd0))/256/(md>vddd/2)'
.meas tran xd find v(xdut.x) at='tc+(d1-0.5)*T-10n'
.meas tran ced pp v(ce) from='tc+d0*T' to='tc+d1*T'
.meas tran ve0 find v(xdut.vo) at='tc+e0*T-20n'
.meas tran ve1 find v(xdut.vo) at='tc+e1*T-20n'
.meas tran be  integ v(bs) from='tc+e0*T+T/4' to='tc+e1*T+T/4'
.meas tran me  max v(bs) from='tc+e0*T-20n' to='tc+e1*T-20n'
.meas tran ie param='fs*(floor(be/(T*vddd)+0.5)*qnom-cint_nom*(ve1-ve0))/256/(me>vddd/2)'
.meas tran xe find v(xdut.x) at='tc+(e1-0.5)*T-10n'
.meas tran cee pp v(ce) from='tc+e0*T' to='tc+e1*T'

* ---- figures ----
.meas tran i_clean_na param='ia*1e9'
.meas tran shift_10n_pa param='max(max(abs(ib-ia),abs(ic-ia)),max(abs(id-ia),abs(ie-ia)))*1e12'
.meas tran ce_ripple_mv param='max(max(ceb,cec),max(ced,cee))*1e3-cea*1e3'
.meas tran x_at_dac_mv param='max(max(abs(xb-xa),abs(xc-xa)),max(abs(xd-xa),abs(xe-xa)))*1e3'
.meas tran wra max v(xdut.rst) from='tc+a0*T-20n' to='tc+a1*T-20n'
.meas tran wrb max v(xdut.rst) from='tc+b0*T-20n' to='tc+b1*T-20n'
.meas tran wrc max v(xdut.rst) from='tc+c0*T-20n' to='tc+c1*T-20n'
.meas tran wrd max v(xdut.rst) from='tc+d0*T-20n' to='tc+d1*T-20n'
.meas tran wre max v(xdut.rst) from='tc+e0*T-20n' to='tc+e1*T-20n'
.meas tran oa max v(xdut.ovr) from='tc+a0*T-20n' to='tc+a1*T-20n'
.meas tran ob max v(xdut.ovr) from='tc+b0*T-20n' to='tc+b1*T-20n'
.meas tran oc max v(xdut.ovr) from='tc+c0*T-20n' to='tc+c1*T-20n'
.meas tran od max v(xdut.ovr) from='tc+d0*T-20n' to='tc+d1*T-20n'
.meas tran oe max v(xdut.ovr) from='tc+e0*T-20n' to='tc+e1*T-20n'
.meas tran resets_in_window param='(wra>vddd/2)+(wrb>vddd/2)+(wrc>vddd/2)+(wrd>vddd/2)+(wre>vddd/2)+(oa>vdd/2)+(ob>vdd/2)+(oc>vdd/2)+(od>vdd/2)+(oe>vdd/2)'
.end
