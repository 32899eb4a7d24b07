* jb_inswitch unit bench: on-resistance of each path in each mode, and what the open switches leak
* into X with X at vref (the integrator's virtual ground). Typical corner by hand; others by editing .lib.
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.include blocks/jb_inswitch.sp
.option method=gear reltol=1e-4
vdd  vdda 0 {vdd}
vref vref 0 0.6
vx   x 0 0.6
* 10 mV across each path in turn, test level swept by alter
vwe  we 0 0.61
vrt  rt 0 0.61
vts  tst 0 0
vtb  tstb 0 {vdd}
xdut vdda 0 we rt x vref tst tstb jb_inswitch
.control
op
let r_e_meas = 0.01 / (-i(vwe))
let i_rt_meas = -i(vrt)
print r_e_meas i_rt_meas
alter vts dc = 1.2
alter vtb dc = 0
op
let r_t_test = 0.01 / (-i(vrt))
let i_we_test = -i(vwe)
print r_t_test i_we_test
* leakage into X with both paths at 0 V across, measuring mode
alter vts dc = 0
alter vtb dc = 1.2
alter vwe dc = 0.6
alter vrt dc = 0.6
op
let ileak_x_pa = i(vx) * 1e12
print ileak_x_pa
.endc
.end
