* jb_cdac unit bench: the charge one packet takes from X (held at vref by a source), with bit = 1,
* and with bit = 0 (must be none). Phases as jb_clkgen makes them: dis in phase 1, con in phase 2.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2 T=2.604u
.include blocks/jb_cdac.sp
.option method=gear reltol=1e-4
vdd  vdda 0 {vdd}
vref vref 0 0.6
vx   x 0 0.6
* cycle: dis high 0..T/2-50n, con high T/2..T-50n in the first 4 cycles (bit = 1), then bit = 0
vdis dis 0 pulse(0 {vdd} 10n 2n 2n {T/2-60n} {T})
vcon con 0 pwl(0 0 {T/2} 0 {T/2+2n} {vdd} {T-50n} {vdd} {T-48n} 0
+ {1.5*T} 0 {1.5*T+2n} {vdd} {2*T-50n} {vdd} {2*T-48n} 0)
vconb conb 0 pwl(0 {vdd} {T/2} {vdd} {T/2+2n} 0 {T-50n} 0 {T-48n} {vdd}
+ {1.5*T} {vdd} {1.5*T+2n} 0 {2*T-50n} 0 {2*T-48n} {vdd})
xdut vdda 0 vref x dis con conb jb_cdac
.tran 1n {6*T}
.meas tran q1 integ i(vx) from={T/2-20n} to={T-20n}
.meas tran q2 integ i(vx) from={1.5*T-20n} to={2*T-20n}
.meas tran q0 integ i(vx) from={2.5*T-20n} to={3*T-20n}
.meas tran cdac_ff param='q2/0.6*1e15'
.meas tran q_bit0_fc param='q0*1e15'
.end
