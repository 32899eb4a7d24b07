* transfer: readings at 1, 10 and 80 nA, their error from ideal and the linearity at 10 nA (transistors)
* One run from power-up (supplies ramp in 1 us, pd high), pd released at 10.5 us with the clock held low.
* Start: the clock runs from tc = 500 us, once the cell's slowest branch (100 us) has settled for five time
* constants, so that no window reads the cell's start-up drift through Cp (docs/failures.md, cause 8).
* After the reset hold (to tc + 34.5 T), three 256-cycle windows from cycle 43 after tc, each after the
* electrode current steps (1 nA, then 10 nA, then 80 nA) and 8 cycles of warm-up.
* Reading: I = fs * (N1 * C_DAC * vref - C_INT * dVo) / 256 (nominal C_DAC and C_INT).
* Figures: err_1n_pct, err_10n_pct, err_80n_pct (|reading - input|, % of 100 nA; with their sign:
* err_*_signed_pct), lin_10n_pct (|10 nA reading - the line through the 1 and 80 nA readings|; signed:
* lin_10n_signed_pct), cp_residue_pa (charge left on Cp over a
* window: Cp * change of V(s) - V(we), worst window), resets_in_window. A window whose bitstream never
* rises gives no reading (an open bs would read as zero ones).

* ---- kit and circuit ----
.param vdd=1.2 vddd=1.2
.include benches/channel_parts.inc

* ---- conditions: 1 nA, 10 nA, 80 nA in turn; vre = vref, measuring mode ----
.param fsr=384k Tr='1/fsr'
.param a0=43 a1=299 b0=307 b1=563 c0=571 c1=827
.param ifar=1n ifar2=10n t2='tc+(a1+0.25)*Tr' ifar3=80n t3='tc+(b1+0.25)*Tr'
.param vre_set=0.6 vforce_set=0.6 sup0=0 tpd=10.5u tc=500u test0=0 ttest1=1 ttest2=2
vrip rip 0 0
.include benches/rig_channel.inc

.tran 0.2u 'tc+(c1+0.25)*T'
.save v(bs) v(xdut.vo) v(xdut.rst) v(xdut.ovr) v(xel.s) v(we)

* ---- window 1: 1 nA ----
.meas tran va0 find v(xdut.vo) at='tc+a0*T-20n'
.meas tran va1 find v(xdut.vo) at='tc+a1*T-20n'
.meas tran ba  integ v(bs) from='tc+a0*T+T/4' to='tc+a1*T+T/4'
.meas tran ma  max v(bs) from='tc+a0*T-20n' to='tc+a1*T-20n'
.meas tran i1 param='fs*(floor(ba/(T*vddd)+0.5)*qnom-cint_nom*(va1-va0))/(a1-a0)/(ma>vddd/2)'
.meas tran pa0 find par('v(xel.s)-v(we)') at='tc+a0*T-20n'
.meas tran pa1 find par('v(xel.s)-v(we)') at='tc+a1*T-20n'
* ---- window 2: 10 nA ----
.meas tran vb0 find v(xdut.vo) at='tc+b0*T-20n'
.meas tran vb1 find v(xdut.vo) at='tc+b1*T-20n'
.meas tran bb  integ v(bs) from='tc+b0*T+T/4' to='tc+b1*T+T/4'
.meas tran mb  max v(bs) from='tc+b0*T-20n' to='tc+b1*T-20n'
.meas tran i10 param='fs*(floor(bb/(T*vddd)+0.5)*qnom-cint_nom*(vb1-vb0))/(b1-b0)/(mb>vddd/2)'
.meas tran pb0 find par('v(xel.s)-v(we)') at='tc+b0*T-20n'
.meas tran pb1 find par('v(xel.s)-v(we)') at='tc+b1*T-20n'
* ---- window 3: 80 nA ----
.meas tran vc0 find v(xdut.vo) at='tc+c0*T-20n'
.meas tran vc1 find v(xdut.vo) at='tc+c1*T-20n'
.meas tran bc  integ v(bs) from='tc+c0*T+T/4' to='tc+c1*T+T/4'
.meas tran mc  max v(bs) from='tc+c0*T-20n' to='tc+c1*T-20n'
.meas tran i80 param='fs*(floor(bc/(T*vddd)+0.5)*qnom-cint_nom*(vc1-vc0))/(c1-c0)/(mc>vddd/2)'
.meas tran pc0 find par('v(xel.s)-v(we)') at='tc+c0*T-20n'
.meas tran pc1 find par('v(xel.s)-v(we)') at='tc+c1*T-20n'

* ---- figures ----
.meas tran i_1n_na  param='i1*1e9'
.meas tran i_10n_na param='i10*1e9'
.meas tran i_80n_na param='i80*1e9'
.meas tran err_1n_signed_pct  param='(i1-1n)/100n*100'
.meas tran err_10n_signed_pct param='(i10-10n)/100n*100'
.meas tran err_80n_signed_pct param='(i80-80n)/100n*100'
.meas tran lin_10n_signed_pct param='(i10-(i1+(i80-i1)*9/79))/100n*100'
.meas tran err_1n_pct  param='abs(err_1n_signed_pct)'
.meas tran err_10n_pct param='abs(err_10n_signed_pct)'
.meas tran err_80n_pct param='abs(err_80n_signed_pct)'
.meas tran lin_10n_pct param='abs(lin_10n_signed_pct)'
.meas tran cp_residue_pa param='100p*max(max(abs(pa1-pa0),abs(pb1-pb0)),abs(pc1-pc0))/(256*T)*1e12'
.meas tran ra max v(xdut.rst) from='tc+a0*T-20n' to='tc+a1*T-20n'
.meas tran rb max v(xdut.rst) from='tc+b0*T-20n' to='tc+b1*T-20n'
.meas tran rc max v(xdut.rst) from='tc+c0*T-20n' to='tc+c1*T-20n'
.meas tran oa max v(xdut.ovr) from='tc+a0*T-20n' to='tc+a1*T-20n'
.meas tran ob max v(xdut.ovr) from='tc+b0*T-20n' to='tc+b1*T-20n'
.meas tran oc max v(xdut.ovr) from='tc+c0*T-20n' to='tc+c1*T-20n'
.meas tran resets_in_window param='(ra>vddd/2)+(rb>vddd/2)+(rc>vddd/2)+(oa>vdd/2)+(ob>vdd/2)+(oc>vdd/2)'
.end
