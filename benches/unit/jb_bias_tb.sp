* jb_bias unit bench: output currents, own supply current, vovr, and start-up time after a 1 us and a 1 ms vdda ramp and after pd release

* ---- parameters
.param vdd=1.2          $ V, analog supply (the corner overrides it)
.param vrefv=0.6        $ V, channel reference
.param tr0=1u           $ s, start of the vdda ramp
.param tramp=1u         $ s, vdda ramp time (the second run uses 1 ms)
.param tsettle=100u     $ s, time after the ramp end given to settle
.param tpdon=20u        $ s, pd held high (power down) this long
.param tpde=5n          $ s, pd edges

* ---- kit
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include blocks/jb_bias.sp
.option method=gear reltol=1e-4

* ---- conditions: supply ramp, then pd high for tpdon, then released
.param trend={tr0+tramp}
.param tpd1={trend+tsettle}
.param tpd2={tpd1+tpdon}
.param tstop={tpd2+tsettle}
vdda vdda 0 pwl(0 0 {tr0} 0 {trend} {vdd})
vss  vss  0 0
vpd  pdsrc 0 pwl(0 0 {tpd1} 0 {tpd1+tpde} {vdd} {tpd2} {vdd} {tpd2+tpde} 0)
rpd  pdsrc pd 1k                    $ pd driven through 1 kOhm with 5 ns edges
vrs  vrefsrc 0 {vrefv}
rref vrefsrc vref 1k                $ vref through 1 kOhm
cvo  vovr 0 50f                     $ vovr load: a comparator input and wiring

* ---- device under test; each output loads a client diode (NMOS 2u/2u to vss) through an ammeter
xb vdda vss pd vref o1 o2 o3 o4 vovr jb_bias
vm1 o1 d1 0
vm2 o2 d2 0
vm3 o3 d3 0
vm4 o4 d4 0
xd1 d1 d1 vss vss sg13_lv_nmos w=2u l=2u
xd2 d2 d2 vss vss sg13_lv_nmos w=2u l=2u
xd3 d3 d3 vss vss sg13_lv_nmos w=2u l=2u
xd4 d4 d4 vss vss sg13_lv_nmos w=2u l=2u

.save vdda pd vovr d1 i(vdda) i(vm1) i(vm2) i(vm3) i(vm4) i(vrs)

* ---- measurement: currents at the end of the first settle window and of the pd window, then
*      start-up time = last time any output is more than 2 % off its final value, from the ramp
*      end and from the pd release
.csparam tr0={tr0}
.csparam tsettle={tsettle}
.csparam tpdon={tpdon}
.control
set wr_singlescale
foreach tr 1u 1m
  alterparam tramp = $tr
  reset
  let trend = tr0 + $tr
  let tpd1 = trend + tsettle
  let tpd2 = tpd1 + tpdon
  let tstop = tpd2 + tsettle
  tran 20n $&tstop 0 100n
  * final values: just before pd (tf1) and at the end of the run (tf2)
  let tf1 = tpd1 - 1u
  let tf2 = tstop - 1u
  let tpdm = tpd2 - 1u
  meas tran ib1 find i(vm1) at=$&tf1
  meas tran ib2 find i(vm2) at=$&tf1
  meas tran ib3 find i(vm3) at=$&tf1
  meas tran ib4 find i(vm4) at=$&tf1
  meas tran idd find i(vdda) at=$&tf1
  meas tran idiv find i(vrs) at=$&tf1
  meas tran vovr_v find v(vovr) at=$&tf1
  meas tran vdd_v find v(vdda) at=$&tf1
  meas tran vd1 find v(d1) at=$&tf1
  meas tran idd_pd find i(vdda) at=$&tpdm
  meas tran ib1_pd find i(vm1) at=$&tpdm
  meas tran vovr_pd find v(vovr) at=$&tpdm
  meas tran ib1e find i(vm1) at=$&tf2
  meas tran ib2e find i(vm2) at=$&tf2
  meas tran ib3e find i(vm3) at=$&tf2
  meas tran ib4e find i(vm4) at=$&tf2
  * start-up: last time any output is more than 2 % off its final value
  let bad = (abs(i(vm1)/ib1 - 1) gt 0.02) + (abs(i(vm2)/ib2 - 1) gt 0.02) + (abs(i(vm3)/ib3 - 1) gt 0.02) + (abs(i(vm4)/ib4 - 1) gt 0.02)
  let w1 = (time ge trend) * (time le tpd1)
  let tl1 = vecmax(time * (bad gt 0) * w1)
  let t_ramp = tl1 - trend
  if t_ramp lt 0
    let t_ramp = 0
  end
  let bad = (abs(i(vm1)/ib1e - 1) gt 0.02) + (abs(i(vm2)/ib2e - 1) gt 0.02) + (abs(i(vm3)/ib3e - 1) gt 0.02) + (abs(i(vm4)/ib4e - 1) gt 0.02)
  let w2 = (time ge tpd2) * (time le tstop)
  let tl2 = vecmax(time * (bad gt 0) * w2)
  let t_pd = tl2 - tpd2
  if t_pd lt 0
    let t_pd = 0
  end
  let ib_sum = ib1 + ib2 + ib3 + ib4
  let idd_tot = -idd
  let i_own = idd_tot - ib_sum - idiv
  let vovr_ideal = 0.6 + (vdd_v - 0.6)/3
  echo "---- vdda ramp $tr"
  print ib1 ib2 ib3 ib4
  print vd1
  print idd_tot idiv i_own
  print vovr_v vovr_ideal
  let idd_pd_abs = abs(idd_pd)
  print idd_pd_abs ib1_pd vovr_pd
  let t_start_ramp_us = t_ramp * 1e6
  let t_start_pd_us = t_pd * 1e6
  print t_start_ramp_us t_start_pd_us
end
.endc
.end
