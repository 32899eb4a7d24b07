* jb_integ unit bench: open-loop gain, loop phase margin with X alone (C_INT, the block's own 1 pF C_X,
* wiring) and with the DAC's 0.5 pF added, input noise, offset, reset,
* 10 nA ramp (C_INT), DAC-packet recovery of X, supply and pd current, leakage integrated from X
*
* Parameters (units in the names' comments)
.param vdd=1.2
.param vrefv=0.6        ; V, DAC reference and working potential
.param iinv=10n         ; A, red-ox current into X in the transient
.param cxw=30f          ; F, wiring and switch diffusions on X to vss (C_X, 1 pF, is inside jb_integ)
.param cdacx=0          ; F, DAC capacitor seen on X in the AC run (swept: 0 and 0.5 pF)
.param clo=70f          ; F, output load: two comparator inputs ~20 fF and 50 fF wire
.param tedge=5n         ; s, logic edges

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include blocks/jb_integ.sp
.option method=gear reltol=1e-4

* ---- conditions: supplies (one per instance, so each current reads alone), reference, bias currents
vdda_a vdda_a 0 {vdd}
vdda_t vdda_t 0 {vdd}
vdda_l vdda_l 0 {vdd}
vbi    vbi    0 {vdd}
vrefs  vrefs  0 {vrefv} ac 1
rref   vrefs  vref 1k
iib_a  vbi ib_a 0.5u
iib_t  vbi ib_t 0.5u
iib_l  vbi ib_l 0.5u
vpd0   pd0 0 0
rpd0   pd0 pd_a 1k

* ---- (a) AC instance: DC loop closed through 1e9 H plus a level shift (out = vref + vsh); X carries
*      C_INT, C_X and cxa: feedback at high frequency 0.74 (X alone) or 0.66 (DAC on, through its series
*      resistor it is less); loop gain T = v(x)/(v(inp)-v(x)),
*      open-loop gain A = v(out)/(v(inp)-v(x))
xa   vdda_a 0 vref xa out_a out_a rst_a ib_a pd_a jb_integ
vrsta rst_a 0 0
cxa  xa 0 {cxw+cdacx}
coa  out_a 0 {clo}
lfb  out_a kfb 1e9
vsh  kfb xa 0

* ---- (b) transient instance: reset until 3 us, 10 nA into X (ideal source through the X node) until
*      12 us, a DAC packet at 10 us: 500 fF cap_cmim discharged to 0 V then switched onto X by a kit TG
*      for half a cycle (1.3 us); pd raised at 14 us
xt   vdda_t 0 vref xt out_t out_t rst_t ib_t pd_t jb_integ
cxt  xt 0 {cxw}
cot  out_t 0 {clo}
iin  0 xt pwl(0 {iinv} 11.9u {iinv} 12u 0)
vrstt rstg 0 pwl(0 {vdd} 3u {vdd} '3u+tedge' 0)
rrstt rstg rst_t 1k
vpdt  pdg 0 pwl(0 0 14u 0 '14u+tedge' {vdd})
rpdt  pdg pd_t 1k
xcdac dac 0 cap_cmim w=18.2u l=18.2u
* discharge switch (p1) and X-side TG (p2, p2b), driven through 1 kOhm with 5 ns edges
vp1  p1g  0 pwl(0 {vdd} 9.9u {vdd} '9.9u+tedge' 0 11.4u 0 '11.4u+tedge' {vdd})
vp2  p2g  0 pwl(0 0 10u 0 '10u+tedge' {vdd} 11.3u {vdd} '11.3u+tedge' 0)
vp2b p2bg 0 pwl(0 {vdd} 10u {vdd} '10u+tedge' 0 11.3u 0 '11.3u+tedge' {vdd})
rp1  p1g p1 1k
rp2  p2g p2 1k
rp2b p2bg p2b 1k
xdis dac p1 0 0 sg13_lv_nmos w=1u l=0.13u
xdn  xt p2 dac 0 sg13_lv_nmos w=2u l=0.13u
xdp  xt p2b dac vdda_t sg13_lv_pmos w=2u l=0.13u

* ---- (d) leakage instance: no input, reset until 3 us, then X held at vref by the loop; the current
*      integrated on C_INT is everything on X (reset-switch junctions and the OTA gate)
xl   vdda_l 0 vref xl out_l out_l rst_l ib_l pd_a jb_integ
cxl  xl 0 {cxw}
col  out_l 0 {clo}
vrstl rstlg 0 pwl(0 {vdd} 3u {vdd} '3u+tedge' 0)
rrstl rstlg rst_l 1k


* ---- measurement
.control
* operating point: systematic offset of the closed loop, static current
op
let vos_mv = (v(xa) - v(vref))*1e3
let idd_ua = -i(vdda_a)*1e6
echo "vos_sys_mv = $&vos_mv"
echo "idd_op_ua = $&idd_ua"
* open-loop gain and loop gain at out = vref, vref-0.25 V, vref+0.25 V
foreach cx 30f 530f
 alter cxa c = $cx
 foreach sh 0 -0.25 0.25
  alter vsh dc = $sh
  ac dec 20 1 1e9
  let a = v(out_a)/(v(vref)-v(xa))
  let adb = db(a)
  let t = v(xa)/(v(vref)-v(xa))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac a0db find adb at=1
  meas ac fu_hz when tdb=0
  meas ac tphu find tph when tdb=0
  let pmd = 180 + tphu
  echo "cx_on_x = $cx at_out_shift_v = $sh"
  echo "a0_db = $&a0db"
  echo "fu_hz = $&fu_hz"
  echo "pm_deg = $&pmd"
 end
end
alter vsh dc = 0
* input-referred noise (closed loop, noise of v(out) referred to vref)
noise v(out_a) vrefs dec 10 10 1e5 1
setplot previous
let vn = inoise_spectrum*1e9
let vn_1k_nv = vn[20]
let vn_100_nv = vn[10]
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100_nv = $&vn_100_nv"
* transient: reset, 10 nA ramp, packet, pd; leakage drift on xl
* transient: the AC instance's 1e9 H would stall the time step, shrink it (same DC point)
alter lfb = 1e-6
* keep only the nodes measured
save v(xt) v(out_t) v(out_l) i(vdda_t)
tran 2n 124u 0 20n
let iinv_val = 10e-9
* iinv_val repeats iinv (10 nA)
meas tran vo4 find v(out_t) at=4u
meas tran vo9 find v(out_t) at=9u
let slope_v_per_us = (vo9 - vo4)/5
let cint_pf = -iinv_val*1e12/(slope_v_per_us*1e6)
meas tran vorst find v(out_t) at=2.9u
meas tran xrst find v(xt) at=2.9u
meas tran xmin min v(xt) from=10u to=10.5u
meas tran x100 find v(xt) at=10.1u
meas tran xfin find v(xt) at=11.25u
meas tran vobef find v(out_t) at=9.95u
meas tran voaft find v(out_t) at=11.25u
meas tran tset when v(xt)='xfin-0.5e-3' cross=last from=10u to=11.25u
let xset_ns = (tset - 10u)*1e9
let xerr_100ns_mv = (x100 - xfin)*1e3
let xdip_mv = (xfin - xmin)*1e3
let dvo_packet_mv = (voaft - vobef)*1e3
let rst_err_mv = (vorst - xrst)*1e3
meas tran iavg avg i(vdda_t) from=5u to=9u
meas tran ipd avg i(vdda_t) from=20u to=30u
let idd_ua_tran = -iavg*1e6
let ipd_na = -ipd*1e9
meas tran vl20 find v(out_l) at=20u
meas tran vl120 find v(out_l) at=120u
let ileak_into_x_pa = -cint_pf*(vl120 - vl20)/100e-6
echo "vo_reset_minus_x_mv = $&rst_err_mv"
echo "vo_slope_mv_per_us = $&slope_v_per_us"
echo "cint_pf = $&cint_pf"
echo "x_dip_mv = $&xdip_mv"
echo "x_err_100ns_mv = $&xerr_100ns_mv"
echo "x_settle_0p5mv_ns = $&xset_ns"
echo "vo_step_packet_mv = $&dvo_packet_mv"
echo "idd_ua = $&idd_ua_tran"
echo "idd_pd_na = $&ipd_na"
echo "ileak_into_x_pa = $&ileak_into_x_pa"
.endc
.end
