* supply: input-referred shift at 10 nA under a 30 mV p-p square wave on the supplies at the clock rate
* (transistors). One run at 10 nA from power-up (supplies ramp in 1 us, pd high), pd released at 10.5 us,
* in phase 2; after the reset hold (to 38.5 T) a clean 256-cycle window, then four windows with the ripple on
* both vdda and vddd at 0, 90, 180 and 270 degrees of the clock, each after 8 cycles of warm-up.
* Sampling folds clock-synchronous supply noise to DC (architecture, principle 4): the shift is each
* rippled reading minus the clean one. The ripple is centred on the supply (+-15 mV, 5 ns edges).
* Figures: shift_10n_pa (worst absolute shift), ce_ripple_mv (worst rise of the counter electrode's
* peak-to-peak over the clean window), x_at_dac_mv (worst change of V(X) at the end of phase 2, when the
* DAC switch opens, against the clean window), resets_in_window. A window whose bitstream never rises
* gives no reading (an open bs would read as zero ones).

* ---- kit and circuit ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2
.include blocks/jb_bias.sp
.include blocks/jb_pstat.sp
.include blocks/jb_inswitch.sp
.include blocks/jb_rtest.sp
.include blocks/jb_integ.sp
.include blocks/jb_comp.sp
.include blocks/jb_ovr.sp
.include blocks/jb_cdac.sp
.include blocks/jb_clkgen.sp
.include top/jb_channel.sp
.include benches/ctrl.inc
.include tests/cases/electrode.sp

* ---- conditions: 10 nA, vre = vref, measuring mode ----
.param ifar=10n ifar2=10n t2=1 ifar3=10n t3=2
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u test0=0 ttest1=1 ttest2=2
* windows (cycle numbers): clean, then ripple at 0, 90, 180, 270 degrees
.param fsr=384k Tr='1/fsr'
.param a0=47 a1=303 b0=311 b1=567 c0=575 c1=831 d0=839 d1=1095 e0=1103 e1=1359

* ---- stimulus: the ripple, switched on at the start of each warm-up (cycle b0-8 ...) with its phase,
* and off again at the same phase 264 cycles later (a train minus the same train), centred by a
* -15 mV step while it is on ----
vr1  rip  r1 pulse(0  30m '(b0-8)*Tr'        5n 5n 'Tr/2-5n' Tr)
vr1x r1   r2 pulse(0 -30m '(c0-8)*Tr'        5n 5n 'Tr/2-5n' Tr)
vr2  r2   r3 pulse(0  30m '(c0-8+0.25)*Tr'   5n 5n 'Tr/2-5n' Tr)
vr2x r3   r4 pulse(0 -30m '(d0-8+0.25)*Tr'   5n 5n 'Tr/2-5n' Tr)
vr3  r4   r5 pulse(0  30m '(d0-8+0.5)*Tr'    5n 5n 'Tr/2-5n' Tr)
vr3x r5   r6 pulse(0 -30m '(e0-8+0.5)*Tr'    5n 5n 'Tr/2-5n' Tr)
vr4  r6   r7 pulse(0  30m '(e0-8+0.75)*Tr'   5n 5n 'Tr/2-5n' Tr)
vroff r7  0  pwl(0 0 '(b0-8)*Tr' 0 '(b0-8)*Tr+5n' -15m)
.include benches/rig_channel.inc

.tran 0.2u '(e1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) v(xdut.x) v(ce)

* ---- five windows: reading, V(X) at the end of phase 2 in the window's last cycle, ce peak-to-peak ----
.meas tran va0 find v(xdut.vo) at='a0*T-20n'
.meas tran va1 find v(xdut.vo) at='a1*T-20n'
.meas tran ba  integ v(bs) from='a0*T+T/4' to='a1*T+T/4'
.meas tran ma  max v(bs) from='a0*T-20n' to='a1*T-20n'
.meas tran ia param='fs*(floor(ba/(T*vddd)+0.5)*qnom-cint_nom*(va1-va0))/256/(ma>vddd/2)'
.meas tran xa find v(xdut.x) at='(a1-0.5)*T-10n'
.meas tran cea pp v(ce) from='a0*T' to='a1*T'
.meas tran vb0 find v(xdut.vo) at='b0*T-20n'
.meas tran vb1 find v(xdut.vo) at='b1*T-20n'
.meas tran bb  integ v(bs) from='b0*T+T/4' to='b1*T+T/4'
.meas tran mb  max v(bs) from='b0*T-20n' to='b1*T-20n'
.meas tran ib param='fs*(floor(bb/(T*vddd)+0.5)*qnom-cint_nom*(vb1-vb0))/256/(mb>vddd/2)'
.meas tran xb find v(xdut.x) at='(b1-0.5)*T-10n'
.meas tran ceb pp v(ce) from='b0*T' to='b1*T'
.meas tran vc0 find v(xdut.vo) at='c0*T-20n'
.meas tran vc1 find v(xdut.vo) at='c1*T-20n'
.meas tran bc  integ v(bs) from='c0*T+T/4' to='c1*T+T/4'
.meas tran mc  max v(bs) from='c0*T-20n' to='c1*T-20n'
.meas tran ic param='fs*(floor(bc/(T*vddd)+0.5)*qnom-cint_nom*(vc1-vc0))/256/(mc>vddd/2)'
.meas tran xc find v(xdut.x) at='(c1-0.5)*T-10n'
.meas tran cec pp v(ce) from='c0*T' to='c1*T'
.meas tran vd0 find v(xdut.vo) at='d0*T-20n'
.meas tran vd1 find v(xdut.vo) at='d1*T-20n'
.meas tran bd  integ v(bs) from='d0*T+T/4' to='d1*T+T/4'
.meas tran md  max v(bs) from='d0*T-20n' to='d1*T-20n'
.meas tran id param='fs*(floor(bd/(T*vddd)+0.5)*qnom-cint_nom*(vd1-vd0))/256/(md>vddd/2)'
.meas tran xd find v(xdut.x) at='(d1-0.5)*T-10n'
.meas tran ced pp v(ce) from='d0*T' to='d1*T'
.meas tran ve0 find v(xdut.vo) at='e0*T-20n'
.meas tran ve1 find v(xdut.vo) at='e1*T-20n'
.meas tran be  integ v(bs) from='e0*T+T/4' to='e1*T+T/4'
.meas tran me  max v(bs) from='e0*T-20n' to='e1*T-20n'
.meas tran ie param='fs*(floor(be/(T*vddd)+0.5)*qnom-cint_nom*(ve1-ve0))/256/(me>vddd/2)'
.meas tran xe find v(xdut.x) at='(e1-0.5)*T-10n'
.meas tran cee pp v(ce) from='e0*T' to='e1*T'

* ---- figures ----
.meas tran i_clean_na param='ia*1e9'
.meas tran shift_10n_pa param='max(max(abs(ib-ia),abs(ic-ia)),max(abs(id-ia),abs(ie-ia)))*1e12'
.meas tran ce_ripple_mv param='max(max(ceb,cec),max(ced,cee))*1e3-cea*1e3'
.meas tran x_at_dac_mv param='max(max(abs(xb-xa),abs(xc-xa)),max(abs(xd-xa),abs(xe-xa)))*1e3'
.meas tran wra max v(xdut.rst) from='a0*T-20n' to='a1*T-20n'
.meas tran wrb max v(xdut.rst) from='b0*T-20n' to='b1*T-20n'
.meas tran wrc max v(xdut.rst) from='c0*T-20n' to='c1*T-20n'
.meas tran wrd max v(xdut.rst) from='d0*T-20n' to='d1*T-20n'
.meas tran wre max v(xdut.rst) from='e0*T-20n' to='e1*T-20n'
.meas tran oa max v(xdut.ovr) from='a0*T-20n' to='a1*T-20n'
.meas tran ob max v(xdut.ovr) from='b0*T-20n' to='b1*T-20n'
.meas tran oc max v(xdut.ovr) from='c0*T-20n' to='c1*T-20n'
.meas tran od max v(xdut.ovr) from='d0*T-20n' to='d1*T-20n'
.meas tran oe max v(xdut.ovr) from='e0*T-20n' to='e1*T-20n'
.meas tran resets_in_window param='(wra>vddd/2)+(wrb>vddd/2)+(wrc>vddd/2)+(wrd>vddd/2)+(wre>vddd/2)+(oa>vdd/2)+(ob>vdd/2)+(oc>vdd/2)+(od>vdd/2)+(oe>vdd/2)'
.end
