* modes: the working node after each reset hold, and no bits on an anodic input (transistors)
* Zero is the loop's edge (design review R5): the DAC only removes charge, so the reset hold must park
* the working node at vref after power-up, pd release and TEST changes, and a negative input must read 0.
* Two channels in one run, each from power-up with its Cp discharged, pd released at 10 us:
*   dut1: vre = 0.3 V; from cycle 45 an anodic -2 nA; its bits are counted over cycles 50 .. 150;
*   dut2: vre = 0.9 V; TEST high from cycle 60 to cycle 100.
* we is read at the end of phase 1: dut1 and dut2 at cycle 40 (after the 32-cycle hold), dut2 at
* cycle 95 (in TEST: shunt holds we) and at cycle 140 (after the hold that follows TEST falling).
* Figures: we_err_mv (worst |we - vref|), ones_neg (bits set on -2 nA).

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
.include blocks/jb_cdac.sp
.include blocks/jb_clkgen.sp
.include top/jb_channel.sp
.include tests/cases/electrode.sp
.param fs=384k T='1/fs'

* ---- shared supplies (1 ohm) and clock (1 kOhm, 5 ns edges) ----
vsa  va_s 0 pwl(0 0 1u {vdd})
rsa  va_s vdda 1
vsd  vd_s 0 pwl(0 0 1u {vddd})
rsd  vd_s vddd 1
vclk clk_s 0 pulse(0 {vddd} {T/2} 5n 5n {T/2-5n} {T})
rclk clk_s clk 1k
vpd  pd_s 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
vref vref_s 0 0.6

* ---- dut1: vre = 0.3 V, anodic -2 nA from cycle 45 ----
rpd1  pd_s pd1 1k
rref1 vref_s vref1 1k
vvre1 vre1_s 0 0.3
rvre1 vre1_s vre1 1k
vfor1 vfor1_s 0 0.6
rfor1 vfor1_s vforce1 1k
vts1  test1 0 0
xdut1 vdda vddd 0 clk vref1 vre1 test1 pd1 vforce1 ce1 re1 we1 bs1 jb_channel
xel1  ce1 re1 we1 jb_electrode ifar=0 ifar2=-2n t2='45*T'
cbs1  bs1 0 50f

* ---- dut2: vre = 0.9 V, TEST high from cycle 60 to cycle 100 ----
rpd2  pd_s pd2 1k
rref2 vref_s vref2 1k
vvre2 vre2_s 0 0.9
rvre2 vre2_s vre2 1k
vfor2 vfor2_s 0 0.6
rfor2 vfor2_s vforce2 1k
vts2  ts2_s 0 pwl(0 0 '(60+0.25)*T' 0 '(60+0.25)*T+5n' {vddd} '(100+0.25)*T' {vddd} '(100+0.25)*T+5n' 0)
rts2  ts2_s test2 1k
xdut2 vdda vddd 0 clk vref2 vre2 test2 pd2 vforce2 ce2 re2 we2 bs2 jb_channel
xel2  ce2 re2 we2 jb_electrode ifar=0
cbs2  bs2 0 50f

.tran 20n '150.5*T'
.save v(we1) v(we2) v(vref1) v(vref2) v(bs1)

* ---- measurement ----
.meas tran w1a find par('v(we1)-v(vref1)') at='40*T-20n'
.meas tran w2a find par('v(we2)-v(vref2)') at='40*T-20n'
.meas tran w2b find par('v(we2)-v(vref2)') at='95*T-20n'
.meas tran w2c find par('v(we2)-v(vref2)') at='140*T-20n'
.meas tran we_err_mv param='1e3*max(max(abs(w1a),abs(w2a)),max(abs(w2b),abs(w2c)))'
.meas tran bsn integ v(bs1) from='50*T+T/4' to='150*T+T/4'
.meas tran ones_neg param='floor(bsn/(T*vddd)+0.5)'
.end
