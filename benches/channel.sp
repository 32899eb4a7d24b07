* channel: the whole Jabot-redox channel from power-up, converting 50 nA (transistors)
* Start: supplies ramp in 1 us with pd high; pd falls at 10.5 us with the clock held low; the clock runs
* from tc = 500 us, once the cell's slowest branch (100 us) has settled for five time constants, so that
* the reading does not carry the cell's start-up drift (docs/failures.md, cause 8). The clock generator
* holds the reset until the 35th rising edge (tc + 34.5 T), then 8.5 cycles of warm-up; the window is
* 256 cycles from the end of phase 1 of cycle 43 after tc.
* Reading: I = fs * (N1 * C_DAC * vref - C_INT * dVo) / 256, with the nominal C_DAC and C_INT;
* N1 counts the ones of bs over the window, dVo is the integrator output's change over it.
* Figures: i_50n_na (reading), err_50n_pct (|reading - 50 nA|, % of the 100 nA full scale; with its
* sign: err_50n_signed_pct),
* p_analog_uw (vdda power over the window), resets_in_window (reset or overrange inside the window).

* ---- kit and circuit ----
.param vdd=1.2 vddd=1.2
.include benches/channel_parts.inc

* ---- conditions: from power-up, 50 nA from the start, vre = vref, measuring mode ----
.param ifar=50n ifar2=50n t2=1 ifar3=50n t3=2
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u tc=500u test0=0 ttest1=1 ttest2=2
vrip rip 0 0
.include benches/rig_channel.inc

* ---- window: cycles 43 .. 299 after tc ----
.param k0=43 k1=299 tw0='tc+k0*T-20n' tw1='tc+k1*T-20n'
.tran 0.2u 'tc+(k1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) i(vsa)

* ---- measurement ----
.meas tran vo_open  find v(xdut.vo) at=tw0
.meas tran vo_close find v(xdut.vo) at=tw1
.meas tran bs_integ integ v(bs) from='tc+k0*T+T/4' to='tc+k1*T+T/4'
.meas tran n1 param='floor(bs_integ/(T*vddd)+0.5)'
* a bitstream that never rises is no reading (an open bs would read as zero ones): the reading fails
.meas tran bs_max max v(bs) from=tw0 to=tw1
.meas tran i_50n param='fs*(n1*qnom-cint_nom*(vo_close-vo_open))/(k1-k0)/(bs_max>vddd/2)'
.meas tran i_50n_na param='i_50n*1e9'
.meas tran err_50n_signed_pct param='(i_50n-50n)/100n*100'
.meas tran err_50n_pct param='abs(err_50n_signed_pct)'
.meas tran ia_avg avg i(vsa) from=tw0 to=tw1
.meas tran p_analog_uw param='-ia_avg*vdd*1e6'
.meas tran rst_max max v(xdut.rst) from=tw0 to=tw1
.meas tran ovr_max max v(xdut.ovr) from=tw0 to=tw1
.meas tran resets_in_window param='(rst_max>vddd/2)+(ovr_max>vdd/2)'
.end
