* modes: the working node after each reset hold, and no bits on an anodic input (transistors)
* Zero is the loop's edge (design review R5): the DAC only removes charge, so the reset hold must park
* the working node at vref after power-up, pd release and TEST changes, and a negative input must read 0.
* One channel from power-up with the electrode's Cp discharged, pd released at 10.5 us, in phase 2 (hold to 38.5 T);
* the faradaic current is -2 nA (anodic) from cycle 45. Swept by the rows: mode =
*   0: vre = 0.3 V;
*   1: vre = 0.9 V, TEST high from cycle 60.25 to 100.25 (hold from 62.5 T to 94.5 T, and from 102.5 T
*      to 134.5 T after TEST falls).
* we is read at the end of phase 1 of cycles 41 (after the power-up hold), 95 (mode 1: in TEST, the shunt
* holds it) and 140 (mode 1: after the hold that follows TEST falling).
* Figures: we_err_mv (worst |we - vref|), ones_neg (bits over cycles 50 .. 60, in mode 0 also 60 .. 150;
* the row reads it at mode 0).
* Start: the clock runs from power-up (tc = 0), unlike the current benches: the hold is tested on the
* unsettled cell on purpose (design review R5), and no figure here is a current reading (ones_neg counts bits).

* ---- kit and circuit ----
.param vdd=1.2 vddd=1.2 mode=0
.include benches/channel_parts.inc

* ---- conditions ----
.param fsr=384k Tr='1/fsr'
.param ifar=0 ifar2=-2n t2='45*Tr' ifar3=-2n t3=1
.param vre_set='0.3+0.6*mode' vforce_set=0.6 sup0=0 tpd=10.5u tc=0
.param test0=0 ttest1='mode*60.25*Tr+(1-mode)*1' ttest2='mode*100.25*Tr+(1-mode)*2'
vrip rip 0 0
.include benches/rig_channel.inc

.tran 0.2u '150.25*T'
.save v(we) v(vref) v(bs)

* ---- measurement ----
.meas tran wa find par('v(we)-v(vref)') at='41*T-20n'
.meas tran wb find par('v(we)-v(vref)') at='95*T-20n'
.meas tran wc find par('v(we)-v(vref)') at='140*T-20n'
.meas tran we_err_mv param='1e3*max(abs(wa),mode*max(abs(wb),abs(wc)))'
.meas tran bsn integ v(bs) from='50*T+T/4' to='(60+(1-mode)*90)*T+T/4'
.meas tran ones_neg param='floor(bsn/(T*vddd)+0.5)'
.end
