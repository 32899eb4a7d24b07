* robust: the whole channel with another electrode, input or overload (transistors; `make robust`)
* One run from power-up (supplies ramp in 1 us with pd high; pd released at 10.5 us with the clock held
* low), the clock from tc (the script sets it to five time constants of the case's slowest cell branch, at
* least 500 us, as the other benches' 500 us are for the specified cell), the reset hold to the 35th rising
* edge after tc (tc + 34.5 T), then ncyc cycles after tc in all; cycle k ends at tc + k T. The faradaic current is iin,
* except from the end of phase 1 of cycle kov0 to that of cycle kov1, where it is iov (the overload case;
* otherwise kov0 lies past the run). The electrode's values are the el_* parameters of
* tests/cases/electrode.sp (the specified electrode unless a case sets them with --at).
* Not a bench of the sign-off: no row reads it, so `signoff run` does not run it (it prints "not run, as
* no row uses them"); benches/robust.py runs it through `signoff sim` with --at, one case a run.
* The run writes the saved nodes, at every accepted time point, to robust.dat in its own folder (ngspice's
* wrdata, one time column); benches/robust.py reads its readings from them: a 256-cycle window opened at
* any cycle, the reading's short windows around the overload, the working electrode's control error. It
* then prints ngspice's resource counts (Total analysis time). A run that stops still writes the nodes
* up to the stop.
* Figure printed here: i_last_na, the reading of the run's last 256-cycle window by the benches' own
* .meas lines (the same sum as benches/channel.sp), against which robust.py's own reading is checked.

* ---- kit and circuit ----
.param vdd=1.2 vddd=1.2
.include benches/channel_parts.inc

* ---- conditions: iin, with an overload of iov over cycles kov0 .. kov1; vre = vref, measuring mode ----
.param ncyc=400 iin=50n iov=50n kov0=100000 kov1=100001 tc=500u
.param fsr=384k Tr='1/fsr'
.param ifar=iin ifar2=iov t2='tc+kov0*Tr-20n' ifar3=iin t3='tc+kov1*Tr-20n'
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u test0=0 ttest1=1 ttest2=2
vrip rip 0 0
.include benches/rig_channel.inc

.tran 0.2u 'tc+(ncyc+0.25)*T'
* the reading (bs, vo), void flags (rst, ovr), the working electrode (s, we, and vre, vref at the pins),
* X, the counter electrode, and the comparators' latch nodes for a stop's cause
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) v(xel.s) v(we) v(vre) v(vref) v(xdut.x) v(ce) v(re)
+ v(xdut.ckb) v(xdut.xcmp.d1) v(xdut.xcmp.d2) v(xdut.xovr.d1) v(xdut.xovr.d2)

* ---- the last window, by the benches' own lines ----
.param kl0='ncyc-256' kl1=ncyc
.meas tran vl0 find v(xdut.vo) at='tc+kl0*T-20n'
.meas tran vl1 find v(xdut.vo) at='tc+kl1*T-20n'
.meas tran bl  integ v(bs) from='tc+kl0*T+T/4' to='tc+kl1*T+T/4'
.meas tran ml  max v(bs) from='tc+kl0*T-20n' to='tc+kl1*T-20n'
.meas tran i_last_na param='1e9*fs*(floor(bl/(T*vddd)+0.5)*qnom-cint_nom*(vl1-vl0))/256/(ml>vddd/2)'

.control
set wr_singlescale
set wr_vecnames
run
wrdata robust.dat v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) v(xel.s) v(we) v(vre) v(vref) v(xdut.x) v(ce) v(re) v(xdut.ckb) v(xdut.xcmp.d1) v(xdut.xcmp.d2) v(xdut.xovr.d1) v(xdut.xovr.d2)
rusage everything
quit
.endc
.end
