* testmode: the test-mode current read by the channel, vforce 100 mV above the working node (transistors)
* From power-up (supplies ramp in 1 us) with TEST high and pd high; pd released at 10.5 us with the clock
* held low. The T-switches isolate the electrode (its working node held at vref by the shunt) and route
* vforce through jb_rtest into X. Start: the clock runs from tc = 500 us, as in every current-reading bench
* (the cell settled, as a system enables the clock after the sensor is biased; docs/failures.md, cause 8).
* After the reset hold (to tc + 34.5 T) and 8.5 cycles of warm-up, one 256-cycle window from the end of
* phase 1 of cycle 43 after tc.
* Figures: current_na (the reading), resets_in_window.

* ---- kit and circuit ----
.param vdd=1.2 vddd=1.2
.include benches/channel_parts.inc

* ---- conditions: TEST high from the start, vforce = vref + 0.1 V, no faradaic current ----
.param ifar=0 ifar2=0 t2=1 ifar3=0 t3=2
.param vre_set=0.6 vforce_set=0.7 sup0=0 tpd=10.5u tc=500u test0=1 ttest1=1 ttest2=2
vrip rip 0 0
.include benches/rig_channel.inc

* ---- window: cycles 43 .. 299 after tc ----
.param k0=43 k1=299 tw0='tc+k0*T-20n' tw1='tc+k1*T-20n'
.tran 0.2u 'tc+(k1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr)

* ---- measurement ----
.meas tran vo_open  find v(xdut.vo) at=tw0
.meas tran vo_close find v(xdut.vo) at=tw1
.meas tran bs_integ integ v(bs) from='tc+k0*T+T/4' to='tc+k1*T+T/4'
.meas tran n1 param='floor(bs_integ/(T*vddd)+0.5)'
* a bitstream that never rises is no reading (an open bs would read as zero ones): the reading fails
.meas tran bs_max max v(bs) from=tw0 to=tw1
.meas tran itest param='fs*(n1*qnom-cint_nom*(vo_close-vo_open))/(k1-k0)/(bs_max>vddd/2)'
.meas tran current_na param='itest*1e9'
.meas tran rst_max max v(xdut.rst) from=tw0 to=tw1
.meas tran ovr_max max v(xdut.ovr) from=tw0 to=tw1
.meas tran resets_in_window param='(rst_max>vddd/2)+(ovr_max>vdd/2)'
.end
