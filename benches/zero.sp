* zero: zero-input error current with leakage, equal electrode potentials, faradaic source off (transistors)
* vre = vref = 0.6 V and I_f = 0, so the only current into X is leakage (switch junctions, OTA gate),
* switch injection and what the offset drives through Rp. Start: power-up at 0 (supplies ramp in 1 us with
* pd high: the operating point at 0 V always solves, where one with the supplies up failed to converge at
* ss_cold, docs/failures.md), pd released at 10.5 us with the clock held low, the clock from tc = 500 us, when
* the cell's slowest branch (100 us) has settled for five time constants: a window on the unsettled cell read
* its drift through Cp (docs/failures.md, cause 8). The reset hold ends at the 35th rising edge (tc + 34.5 T),
* then 8.5 cycles of warm-up and one 256-cycle window from the end of phase 1 of cycle 43 after tc.
* Figures: err_pa (absolute reading in pA), zero_signed_pa (the reading with its sign), cp_residue_pa (charge
* left on Cp over the window: Cp * change of V(s) - V(we) over it, as a current, absolute), resets_in_window.
* Its parts, read from node voltages over the same window (pA, signed as the reading: into X positive):
*   rp_pa         the mean current through the electrode's Rp, (V(s) - V(we)) / Rp: the offsets (the
*                 integrator's, the potentiostat's, the switch's drop) across the interface
*   cp_signed_pa  the current through Cp (cp_residue_pa with its sign)
*   rest_pa       zero_signed_pa - rp_pa - cp_signed_pa: what enters X's net from the blocks on it, their
*                 junctions and gates (benches/zero_parts.sp, block by block, static) and the net switch
*                 injection, with the reading's own error
*   vos_x_uv      the mean of V(X) - vref over the window, in uV

* ---- kit and circuit ----
.param vdd=1.2 vddd=1.2
.include benches/channel_parts.inc

* ---- conditions: no faradaic current, vre = vref, measuring mode ----
.param ifar=0 ifar2=0 t2=1 ifar3=0 t3=2
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u tc=500u test0=0 ttest1=1 ttest2=2
vrip rip 0 0
.include benches/rig_channel.inc

* ---- window: cycles 43 .. 299 after tc ----
.param k0=43 k1=299 tw0='tc+k0*T-20n' tw1='tc+k1*T-20n'
.tran 0.2u 'tc+(k1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) v(xel.s) v(we) v(xdut.x) v(vref)

* ---- measurement ----
.meas tran vo_open  find v(xdut.vo) at=tw0
.meas tran vo_close find v(xdut.vo) at=tw1
.meas tran bs_integ integ v(bs) from='tc+k0*T+T/4' to='tc+k1*T+T/4'
.meas tran n1 param='floor(bs_integ/(T*vddd)+0.5)'
.meas tran i0 param='fs*(n1*qnom-cint_nom*(vo_close-vo_open))/(k1-k0)'
.meas tran zero_signed_pa param='i0*1e12'
.meas tran err_pa param='abs(i0)*1e12'
.meas tran ps0 find par('v(xel.s)-v(we)') at=tw0
.meas tran ps1 find par('v(xel.s)-v(we)') at=tw1
.meas tran cp_signed_pa param='el_cp*(ps1-ps0)/((k1-k0)*T)*1e12'
.meas tran cp_residue_pa param='abs(cp_signed_pa)'
.meas tran vsw_avg avg par('v(xel.s)-v(we)') from=tw0 to=tw1
.meas tran rp_pa param='vsw_avg/el_rp*1e12'
.meas tran rest_pa param='zero_signed_pa-rp_pa-cp_signed_pa'
.meas tran vxr_avg avg par('v(xdut.x)-v(vref)') from=tw0 to=tw1
.meas tran vos_x_uv param='vxr_avg*1e6'
.meas tran rst_max max v(xdut.rst) from=tw0 to=tw1
.meas tran ovr_max max v(xdut.ovr) from=tw0 to=tw1
.meas tran resets_in_window param='(rst_max>vddd/2)+(ovr_max>vdd/2)'
.end
