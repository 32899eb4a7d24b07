* jb_inswitch unit bench: on-resistance of each path, the electrode switch's isolation window, and the
* leakage into X's net of the three blocks that switch on X (jb_inswitch, jb_cdac, jb_integ's reset
* switch S1), with X held at vref (the integrator's virtual ground).
* Typical corner here; the other corners by replacing the .lib lines, .temp and vdd (see the report).
* Leakage sign: positive = current into X. Budget (architecture, section 6): 15 pA at ff_hot for the
* X-side junctions, reset switch included; the OTA's gate (5 pA) is printed apart.
*
* (1) R_on: 1 mV across each path (op), measuring mode (ckb low, phase 1) and TEST.
* (2) Isolation window: the inverted clock (port ckb, here ckb2) from a pulse source through 1 kOhm, 5 ns
*     edges; t_iso from ckb rising (the end of phase 1) to the gate r of the delayed switch B crossing
*     0.25 V (vref - |Vtp|); vdda current.
* (3) Leakage, measuring mode: what leaks onto X and we all ends on X (we has no other path than Rp,
*     1 GOhm), so X's leakage is i(vx) + i(vwe) with both held at vref, averaged in the transient over
*     two whole cycles (the gate ramps' displacement currents cancel over a cycle); phase 1 alone from
*     op. TEST mode from op.
* (4) jb_cdac idle (con low): current from its x pin (op, dis high and low).
* (5) jb_integ, rst low, inn held at vref and out at 0.6 V: the X-side drains of S1, and the OTA's gate.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 T=2.604u tph=1.25u
* gear here (a hand bench, not a sign-off one): trapezoidal integration rings step by step on the
* currents of the held nodes, nA against the pA this bench reads
.option method=gear reltol=1e-4
.include blocks/jb_inswitch.sp
.include blocks/jb_cdac.sp
.include blocks/jb_integ.sp
vdd  vdda 0 {vdd}
vref vref 0 0.6

* ---- (1) on-resistance: x at vref, we and rt 1 mV above ----
vx1  x1 0 0.6
vwe1 we1 0 0.601
vrt1 rt1 0 0.601
vts1 tst1 0 0
vtb1 tstb1 0 {vdd}
vds1 ckb1 0 0
xr   vdda 0 we1 rt1 x1 vref tst1 tstb1 tst1 tstb1 ckb1 jb_inswitch

* ---- (2) and (3): clock running, measuring mode; x, we and rt held at vref ----
vx2  x2 0 0.6
vwe2 we2 0 0.6
vrt2 rt2 0 0.6
vdd2 vdda2 0 {vdd}
vts2 tst2 0 0
vtb2 tstb2 0 {vdd}
vdis ds 0 pulse(0 {vdd} {tph} 5n 5n {T-tph-5n} {T})
rdis ds ckb2 1k
xl   vdda2 0 we2 rt2 x2 vref tst2 tstb2 tst2 tstb2 ckb2 jb_inswitch

* ---- TEST mode leakage: x, we and rt held at vref ----
vx3  x3 0 0.6
vwe3 we3 0 0.6
vrt3 rt3 0 0.6
vts3 tst3 0 {vdd}
vtb3 tstb3 0 0
xt   vdda 0 we3 rt3 x3 vref tst3 tstb3 tst3 tstb3 tst3 jb_inswitch

* ---- (4) DAC idle ----
vxd  xd 0 0.6
vdsd dsd 0 {vdd}
vcon cond 0 0
vcnb conbd 0 {vdd}
xd   vdda 0 vref xd dsd cond conbd cond conbd jb_cdac

* ---- (5) integrator: reset open, inn and out held ----
vxi  xi 0 0.6
voi  oi 0 0.6
ibi  vdda ibi 0.5u
vrsi rsti 0 0
vpdi pdi 0 0
xi   vdda 0 vref xi oi oi rsti ibi pdi jb_integ

.csparam T={T}
.csparam vddv={vdd}
.csparam tph={tph}
.control
* (1) on-resistance, measuring mode
op
let r_e_kohm = 0.001/(-i(vwe1))/1e3
echo "r_on_electrode_kohm = $&r_e_kohm"
* phase-1 duty of jb_clkgen's dis: (T/2 - gap)/T, gap 48 ns tt, 72 ns ss_cold, 29 ns ff_hot; the
* working electrode sees r_on / duty (the isolation window aside, see jb_cdac_tb's we_shift_mv)
let i_rt_off_pa = -i(vrt1)*1e12
echo "i_rt_measuring_pa = $&i_rt_off_pa"
* (4) DAC idle, phase 1 (dis high)
let ileak_dac_ph1 = i(vxd)*1e12
set dac1 = "$&ileak_dac_ph1"
* (5) S1's X-side drains and the OTA's gate (X is xm1's gate)
let ileak_s1 = -(@n.xi.xs1n.nsg13_lv_nmos[ide] + @n.xi.xs1p.nsg13_lv_pmos[ide])*1e12
let ileak_ota_gate = -@n.xi.xm1.nsg13_lv_nmos[ige]*1e12
let ileak_integ_pin = i(vxi)*1e12
* (3) phase 1 alone (op, dis high)
let ileak_sw_ph1 = (i(vx2) + i(vwe2))*1e12
let ileak_sw_test = i(vx3)*1e12
echo "ileak_dac_phase1_pa = $&ileak_dac_ph1"
echo "ileak_s1_pa = $&ileak_s1"
set s1 = "$&ileak_s1"
echo "ileak_ota_gate_pa = $&ileak_ota_gate"
echo "ileak_integ_pin_pa = $&ileak_integ_pin"
echo "ileak_inswitch_phase1_pa = $&ileak_sw_ph1"
echo "ileak_inswitch_test_pa = $&ileak_sw_test"
* TEST mode on-resistance
alter vts1 dc = $&vddv
alter vtb1 dc = 0
op
let r_t_kohm = 0.001/(-i(vrt1))/1e3
let i_we_test_na = -i(vwe1)*1e9
let ileak_sw_test = i(vx2)*1e12
echo "r_on_test_path_kohm = $&r_t_kohm"
echo "i_we_test_na = $&i_we_test_na"
* (4) DAC idle, phase 2 (dis low, con low)
alter vdsd dc = 0
op
let ileak_dac_ph2 = i(vxd)*1e12
echo "ileak_dac_phase2_pa = $&ileak_dac_ph2"
set dac2 = "$&ileak_dac_ph2"
* (2) and (3): clock running
let tstop = 6*T
tran 1n $&tstop 0 10n
let t0 = 3*T
let t1 = 5*T
meas tran idda avg i(vdd2) from=$&t0 to=$&t1
meas tran tdf when v(ckb2)=0.6 rise=4
meas tran tgf when v(xl.r)=0.25 fall=4
let t_iso_ns = (tgf - tdf)*1e9
let ilx = i(vx2) + i(vwe2)
* over whole cycles the gates' displacement currents (their ramps couple into X and we through the
* overlap capacitance) cancel, as does the switches' channel charge; what is left is the leakage
meas tran ileak avg ilx from=$&t0 to=$&t1
let ileak_inswitch_pa = ileak*1e12
let idd_inswitch_na = -idda*1e9
echo "t_iso_ns = $&t_iso_ns"
echo "idd_inswitch_na = $&idd_inswitch_na"
echo "ileak_inswitch_pa = $&ileak_inswitch_pa"
* total on X, measuring mode: electrode switch (weighted), DAC idle (mean of its two phases), S1
let ileak_x_total_pa = ileak_inswitch_pa + ($dac1 + $dac2)/2 + $s1
echo "ileak_x_switches_pa = $&ileak_x_total_pa"
.endc
.end
