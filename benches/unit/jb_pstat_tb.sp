* jb_pstat unit bench: operating point, supply current, offset V(re) - vre, loop phase margin at vre 0.3/0.6/0.9 V (loop broken at re),
* ce step for a 30 mV vdda step, and in pd: supply current and the current ce leaks into the electrode.
* It sets no simulator option of its own: run it with the project's (reltol 1e-4, as in [spice] of signoff/jabot.toml);
* at ngspice's default reltol 1e-3 the vre = 0.9 V transient crawls.

* ---- parameters
.param vdd=1.2          $ V, analog supply (the corner overrides it)
.param vre=0.6          $ V, reference-electrode set potential (swept 0.3, 0.6, 0.9)
.param vwe=0.6          $ V, working electrode held through 10 kOhm (the integrator holds it in the channel)
.param ibias=0.5u       $ A, bias current from jb_bias into ib
.param dvdd=30m         $ V, supply step
.param tstep=50u        $ s, time of the supply step
.param tedge=10n        $ s, supply step edge
.param tstop=250u       $ s, end of the transient

* ---- kit
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include blocks/jb_pstat.sp
.include tests/cases/electrode.sp

* ---- conditions, closed loop (copy 1): vdda with a 30 mV step, vre through 10 kOhm,
*      ib from a 0.5 uA source (jb_bias output), pd low through 1 kOhm, electrode on ce/re/we
vdda1 vdda1 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} {vdd+dvdd})
vres  vresrc 0 {vre}
rre1  vresrc inp1 10k                   $ vre from its DAC through 10 kOhm
ib1   vdda1 ib1 {ibias}
vpd   pdsrc 0 0
rpd1  pdsrc pd1 1k
x1    vdda1 0 inp1 re1 ce1 ib1 pd1 jb_pstat
xel1  ce1 re1 we1 jb_electrode ifar=0
rwe1  we1 wesrc 10k
vwes  wesrc 0 {vwe}

* ---- conditions, loop broken at re (copy 2): inn fed from re through 1e9 H (DC closed),
*      the AC test signal into inn through 1 F; loop gain T = -v(re2)/v(inn2)
vdda2 vdda2 0 {vdd}
rre2  vresrc inp2 10k
ib2   vdda2 ib2 {ibias}
rpd2  pdsrc pd2 1k
x2    vdda2 0 inp2 inn2 ce2 ib2 pd2 jb_pstat
xel2  ce2 re2 we2 jb_electrode ifar=0
rwe2  we2 wesrc 10k
lbrk  re2 inn2 1e9
cbrk  inn2 tsig 1
vtst  tsig 0 dc 0 ac 1

.save vdda1 inp1 re1 ce1 i(vdda1) re2 inn2 xel1.s we1

* ---- measurement, at each vre: operating point and supply current from the transient just before
*      the supply step, offset V(re) - V(inp), largest ce excursion after the step, then the loop
*      gain's unity-gain frequency and phase margin
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam vdd={vdd}
.control
foreach v 0.3 0.6 0.9
  alterparam vre = $v
  reset
  tran 20n $&tstop 0 200n
  let t0 = tstep - 1u
  meas tran vinp find v(inp1) at=$&t0
  meas tran vre_v find v(re1) at=$&t0
  meas tran vce find v(ce1) at=$&t0
  meas tran idd find i(vdda1) at=$&t0
  meas tran cemax max v(ce1) from=$&tstep to=$&tstop
  meas tran cemin min v(ce1) from=$&tstep to=$&tstop
  meas tran cend find v(ce1) at=$&tstop
  let offset_mv = (vre_v - vinp) * 1e3
  let idd_ua = -idd * 1e6
  let ce_step_mv = max(abs(cemax - vce), abs(cemin - vce)) * 1e3
  let ce_shift_mv = (cend - vce) * 1e3
  echo "---- vre = $v V"
  print vinp vre_v vce
  print offset_mv idd_ua
  print ce_step_mv ce_shift_mv
  ac dec 40 10 100meg
  let tl = -v(re2)/v(inn2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf_hz when tdb=0
  meas ac phu find tph at=ugf_hz
  meas ac a0_db find tdb at=10
  let pm_deg = 180 + phu
  print a0_db ugf_hz pm_deg
  destroy all
end
* ---- power-down (copy 1): pd high, no bias current (jb_bias is off in pd too); ce then floats on the
*      electrode, and the current it leaks is what crosses Rp (1 GOhm): (V(s) - V(we)) / Rp
alter vpd = $&vdd
alter ib1 = 0
alter ib2 = 0
op
let ipd_na = -i(vdda1) * 1e9
let ice_pd_na = (v(xel1.s) - v(we1)) / 1e9 * 1e9
echo "---- pd"
print v(ce1) ipd_na ice_pd_na
.endc
.end
