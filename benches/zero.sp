* zero: zero-input error current with leakage, equal electrode potentials, faradaic source off (transistors)
* vre = vref = 0.6 V and I_f = 0, so the only current into X is leakage (switch junctions, OTA gate),
* switch injection and what the offset drives through Rp. From power-up (supplies ramp in 1 us with pd
* high: the operating point at 0 V always solves, where one with the supplies up failed to converge at
* ss_cold, docs/failures.md); pd released at 10.5 us, in phase 2; the reset hold ends at the 35th rising
* edge after it (38.5 T), then 8.5 cycles of warm-up and one 256-cycle window from the end of phase 1 of
* cycle 47.
* Figures: err_pa (absolute reading in pA), zero_signed_pa (the reading with its sign), resets_in_window.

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

* ---- conditions: no faradaic current, vre = vref, measuring mode ----
.param ifar=0 ifar2=0 t2=1 ifar3=0 t3=2
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u test0=0 ttest1=1 ttest2=2
vrip rip 0 0
.include benches/rig_channel.inc

* ---- window: cycles 47 .. 303 ----
.param k0=47 k1=303
.tran 0.2u '(k1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr)

* ---- measurement ----
.meas tran vo_open  find v(xdut.vo) at='k0*T-20n'
.meas tran vo_close find v(xdut.vo) at='k1*T-20n'
.meas tran bs_integ integ v(bs) from='k0*T+T/4' to='k1*T+T/4'
.meas tran n1 param='floor(bs_integ/(T*vddd)+0.5)'
.meas tran i0 param='fs*(n1*qnom-cint_nom*(vo_close-vo_open))/(k1-k0)'
.meas tran zero_signed_pa param='i0*1e12'
.meas tran err_pa param='abs(i0)*1e12'
.meas tran rst_max max v(xdut.rst) from='k0*T-20n' to='k1*T-20n'
.meas tran ovr_max max v(xdut.ovr) from='k0*T-20n' to='k1*T-20n'
.meas tran resets_in_window param='(rst_max>vddd/2)+(ovr_max>vdd/2)'
.end
