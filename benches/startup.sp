* startup: the self-biased reference and both amplifiers settle after supply ramps and pd release (transistors)
* Whole channel with the clock held low (the reset hold then keeps the integrator a follower driving X,
* which is what settles first; the 32-cycle hold follows). Three events in one run:
*   a) supply ramp 0 -> vdd in 1 us at t = 0, pd low;
*   b) pd high at 100 us, released at 110 us;
*   c) supply down at 200 us, then a ramp 0 -> vdd in 1 ms from 220 us to 1220 us.
* Settled: the integrator's bias node within 0.5 mV of its final value (~1.4 % of the current in weak
* inversion, inside the 2 % asked), X within 1 mV of its final value, re within 1 mV of its final value.
* Figures: t_start_us (worst of the three events, from the end of the ramp or the pd release; 0 where
* the nodes had settled before it),
* t_ramp_us, t_pd_us, t_slow_us.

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
.include benches/ctrl.inc
.include tests/cases/electrode.sp

* ---- stimulus: supplies (1 ohm), pd, clock held low, references (1 kOhm) ----
vsa  va_s 0 pwl(0 0 1u {vdd} 200u {vdd} 201u 0 220u 0 1220u {vdd})
rsa  va_s vdda 1
vsd  vd_s 0 pwl(0 0 1u {vddd} 200u {vddd} 201u 0 220u 0 1220u {vddd})
rsd  vd_s vddd 1
vpd  pd_s 0 pwl(0 0 100u 0 100.005u {vddd} 110u {vddd} 110.005u 0)
rpd  pd_s pd 1k
vclk clk_s 0 0
rclk clk_s clk 1k
vtst tst_s 0 0
rtst tst_s test 1k
vref vref_s 0 0.6
rref vref_s vref 1k
vvre vre_s 0 0.6
rvre vre_s vre 1k
vfor vfor_s 0 0.6
rfor vfor_s vforce 1k
xdut vdda vddd 0 clk vref vre test pd vforce ce re we bs jb_channel
xel  ce re we jb_electrode ifar=0
cbs  bs 0 50f
.save v(xdut.ib_integ) v(xdut.x) v(re)

* ---- measurement: the last time each node leaves its band before the event's end ----
.control
tran 50n 1300u
meas tran ba find v(xdut.ib_integ) at=95u
meas tran xa find v(xdut.x) at=95u
meas tran ra find v(re) at=95u
let eba = abs(v(xdut.ib_integ)-ba)
let exa = abs(v(xdut.x)-xa)
let era = abs(v(re)-ra)
meas tran tba when eba=0.5m cross=last from=0 to=95u
meas tran txa when exa=1m cross=last from=0 to=95u
meas tran tra when era=1m cross=last from=0 to=95u
meas tran bb find v(xdut.ib_integ) at=195u
meas tran xb find v(xdut.x) at=195u
meas tran rb find v(re) at=195u
let ebb = abs(v(xdut.ib_integ)-bb)
let exb = abs(v(xdut.x)-xb)
let erb = abs(v(re)-rb)
meas tran tbb when ebb=0.5m cross=last from=110u to=195u
meas tran txb when exb=1m cross=last from=110u to=195u
meas tran trb when erb=1m cross=last from=110u to=195u
meas tran bc find v(xdut.ib_integ) at=1295u
meas tran xc find v(xdut.x) at=1295u
meas tran rc find v(re) at=1295u
let ebc = abs(v(xdut.ib_integ)-bc)
let exc = abs(v(xdut.x)-xc)
let erc = abs(v(re)-rc)
meas tran tbc when ebc=0.5m cross=last from=220u to=1295u
meas tran txc when exc=1m cross=last from=220u to=1295u
meas tran trc when erc=1m cross=last from=220u to=1295u
let t_ramp_us = max(0, (max(max(tba,txa),tra) - 1u)*1e6)
let t_pd_us = max(0, (max(max(tbb,txb),trb) - 110u)*1e6)
let t_slow_us = max(0, (max(max(tbc,txc),trc) - 1220u)*1e6)
let t_start_us = max(max(t_ramp_us,t_pd_us),t_slow_us)
echo "t_ramp_us = $&t_ramp_us"
echo "t_pd_us = $&t_pd_us"
echo "t_slow_us = $&t_slow_us"
echo "t_start_us = $&t_start_us"
.endc
.end
