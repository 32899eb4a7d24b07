* jb_comp unit bench: decision delay at 1 mV overdrive, offset and hysteresis (ramp up then down),
* kick-back on both inputs from 10 kOhm, supply current and pd, at common modes 0.6, 0.35, 0.85 V
*
* Parameters
.param vdd=1.2
.param tclk=2.6042u     ; s, clock period (384 kHz)
.param tedge=5n         ; s, clock and pd edges
.param vod=1m           ; V, overdrive of the delay test
.param vramp=8m         ; V, ramp span is -vramp..+vramp on inn around inp
.param rsrc=10k         ; Ohm, source impedance of each input
.param cq=10f           ; F, load on q and qb (next stage and wire)

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include blocks/jb_comp.sp
.option method=gear reltol=1e-4

* ---- conditions: supplies, bias current, common mode (altered per run)
vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd}
vbi   vbi  0 {vdd}
iib   vbi  ib 0.5u
vcm   inpsrc 0 0.6

* ---- stimulus: inp = cm through 10 kOhm; inn = cm + steps of +-1 mV for 4 cycles, then a ramp
*      -vramp -> +vramp over 64 cycles and back over 64 cycles (0.25 mV a cycle); pd high from 134 cycles
rinp  inpsrc inp {rsrc}
vstep innsrc inpsrc pwl(0 '-vod' '1*tclk' '-vod' '1*tclk+1n' 'vod' '2*tclk' 'vod' '2*tclk+1n' '-vod'
+  '3*tclk' '-vod' '3*tclk+1n' 'vod' '4*tclk' 'vod' '4*tclk+1n' '-vramp' '68*tclk' 'vramp' '132*tclk' '-vramp')
rinn  innsrc inn {rsrc}
* clock from the digital supply through 1 kOhm, rising edges at (k + 1/2) * tclk
vclk  clkg 0 pulse(0 {vdd} '0.5*tclk' {tedge} {tedge} '0.5*tclk-tedge' {tclk})
rclk  clkg clk 1k
vpd   pdg 0 pwl(0 0 '134*tclk' 0 '134*tclk+tedge' {vdd})
rpd   pdg pd 1k

xc vdda 0 inp inn clk q qb ib pd jb_comp
* ---- loads: q and qb drive the clock generator's bit register input and wire
cq1 q  0 {cq}
cq2 qb 0 {cq}

* ---- measurement
.control
save v(inp) v(inn) v(inpsrc) v(innsrc) v(clk) v(q) v(qb) i(vdda)
foreach cm 0.6 0.35 0.85
  alter vcm dc = $cm
  tran 1n 358u 0 5n
  echo "common_mode_v = $cm"
  let dsrc = v(innsrc) - v(inpsrc)
  let kp = v(inp) - v(inpsrc)
  let kn = v(inn) - v(innsrc)
  * decision delay: rising edge 3 (2.5 tclk, inn = cm - 1 mV after +1 mV: q rises), edge 4 (q falls)
  meas tran tck3 when v(clk)=0.6 rise=3
  meas tran tq3 when v(q)=0.6 rise=1 from=6.4u
  meas tran tck4 when v(clk)=0.6 rise=4
  meas tran tq4 when v(q)=0.6 fall=1 from=9u
  let tdr_ns = (tq3 - tck3)*1e9
  let tdf_ns = (tq4 - tck4)*1e9
  echo "t_dec_rise_1mv_ns = $&tdr_ns"
  echo "t_dec_fall_1mv_ns = $&tdf_ns"
  * trip points on the ramp (source values, 0.25 mV a cycle): up, q falls; down, q rises
  meas tran tup when v(q)=0.6 fall=1 from=10.5u to=177u
  meas tran tdn when v(q)=0.6 rise=1 from=177u to=344u
  meas tran trip_up find dsrc at=tup
  meas tran trip_dn find dsrc at=tdn
  let offset_mv = (trip_up + trip_dn)/2*1e3
  let hyst_mv = (trip_up - trip_dn)*1e3
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hyst_mv"
  * kick-back: input minus its source over the steps and ramp
  meas tran kpmax max kp from=1u to=340u
  meas tran kpmin min kp from=1u to=340u
  meas tran knmax max kn from=1u to=340u
  meas tran knmin min kn from=1u to=340u
  let kick_inp_mv = abs(kpmax)*1e3
  if abs(kpmin) > abs(kpmax)
    let kick_inp_mv = abs(kpmin)*1e3
  end
  let kick_inn_mv = abs(knmax)*1e3
  if abs(knmin) > abs(knmax)
    let kick_inn_mv = abs(knmin)*1e3
  end
  echo "kick_inp_mv = $&kick_inp_mv"
  echo "kick_inn_mv = $&kick_inn_mv"
  * supply: average over 8 clock cycles (static plus latch switching), and in pd
  meas tran iavg avg i(vdda) from=50u to=70.83u
  meas tran ipd avg i(vdda) from=351u to=357u
  meas tran qpd find v(q) at=357u
  let idd_ua = -iavg*1e6
  let ipd_na = -ipd*1e9
  echo "idd_ua = $&idd_ua"
  echo "idd_pd_na = $&ipd_na"
  echo "q_in_pd_v = $&qpd"
end
.endc
.end
