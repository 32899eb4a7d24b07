* jb_cdac unit bench: one DAC packet landing on the closed integrator loop, electrode model and potentiostat on
*
* (a) Packet charge with X held by a source: C_DAC = Q / 0.6 V, and the charge of a bit = 0 cycle (none).
* (b) Closed loop, two identical chains A and B: jb_bias, jb_pstat holding re at vre through the
*     electrode model (tests/cases/electrode.sp, Cp 100 pF), jb_inswitch in measuring mode, jb_integ,
*     jb_cdac, and the two comparators (jb_comp, in reset) as the load on vo. Phases dis / con / conb
*     and rst come from pulse sources through 1 kOhm with 5 ns edges; dis and con do not overlap (50 ns).
*     In A the DAC fires once (con high in one phase 2, bit = 1); in B never (bit = 0). A - B is the
*     packet's response alone; every drift common to both cancels.
*     The faradaic source carries iin (0 or 100 nA) through the electrode path for the whole run. An
*     ideal bench source draws the same iin out of X, so that vo stays where the preset put it: it only
*     adds a current at X, no impedance, and the packet's response is that of the loop as built.
*     A preset current (bench) moves vo to vst before the packet: vst = 0.75 V (the packet ends near
*     0.85 V, the top of the range) or 0.35 V (the bottom).
* Figures per case (iin, vst):
*   x_exc_mv   largest |V(X_A) - V(X_B)| from the packet's start to the strobe: X's excursion from its
*              settled level (vref plus the OTA's offset)
*   vo_err_mv  vo's distance from its final value at the strobe, 1.3 us after the packet starts:
*              (vo_A - vo_B) at the strobe minus (vo_A - vo_B) 40 us later
*   q_pkt_fc   charge the packet took from X (through the DAC's x pin, up to the strobe), q_ideal_fc =
*              C_DAC * V(X) with C_DAC from (a) and V(X) as con falls; q_err_pct their difference
*   incomplete_ppm  1 - V(plate)/V(X) as con falls
*   x_shift_uv, vo_err_gain_mv  X's settled shift after the packet (the OTA's finite gain) and the part
*              of vo_err it makes once Cp has taken Cp * dX (not a settling error)
*   we_shift_mv  shift of the electrode interface's mean voltage (s to we) that iin makes (B, the cycle
*              before the packet): the working electrode's error at that current
*   cp_res_fc  charge parked on Cp at the strobe (A - B)
*   x_exc_mv etc. are printed per case; cases: 1 (0 nA, 0.75 V), 2 (100 nA, 0.75 V), 3 (0 nA, 0.35 V),
*   4 (100 nA, 0.35 V)
* Corner: typical here; the other corners by replacing the .lib lines, .temp and vdd (see the report).

.param vdd=1.2
.param T=2.604u          ; s, clock period (384 kHz)
.param tph=1.25u         ; s, length of phase 1 (dis) and phase 2 (con)
.param tgap=52n          ; s, non-overlap between dis and con
.param tedge=5n          ; s, edges of the phase sources
.param trst=40u          ; s, reset released (the electrode and the potentiostat settle under reset)
.param kp=29             ; the packet lands in phase 2 of cycle kp (t = kp*T + tph + tgap)
.param tp='kp*T+tph+tgap'
.param tfin='tp+41.3u'   ; s, "final value" instant: 40 us after the strobe
.param iin=100n          ; A, faradaic current through the electrode path
.param vst=0.75          ; V, vo before the packet
.param cint_nom=3p
.param qpre='(vst-0.6)*cint_nom'   ; C, preset charge taken from X between 42 us and 57 us

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* the sign-off configuration's simulator setting ([spice] of signoff/jabot.toml), for this hand bench
.option reltol=1e-4
.include blocks/jb_bias.sp
.include blocks/jb_pstat.sp
.include blocks/jb_inswitch.sp
.include blocks/jb_integ.sp
.include blocks/jb_comp.sp
.include blocks/jb_cdac.sp
.include tests/cases/electrode.sp

* ---- supply; each chain takes vref and vre through its own 1 kOhm with 10 pF of bench decoupling ----
vdd  vdda 0 {vdd}
vrf  vref_s 0 0.6
vre  vre_s 0 0.6
vlo  lo 0 0

* ---- phases through 1 kOhm, 5 ns edges ----
* dis: phase 1 from k*T to k*T + tph; con: phase 2 from k*T + tph + tgap for tph
vdis dis_s 0 pulse({vdd} 0 {tph} {tedge} {tedge} {T-tph-tedge} {T})
rdis dis_s dis 1k
* the input switches' phase: the clock inverted (low in phase 1), as jb_clkgen's ckb
vckb ckb_s 0 pulse(0 {vdd} {tph} {tedge} {tedge} {T-tph-tedge} {T})
rckb ckb_s ckb 1k
* A: con high only in cycle kp; B: con low throughout
vcon con_s 0 pwl(0 0 {tp} 0 {tp+tedge} {vdd} {tp+tph} {vdd} {tp+tph+tedge} 0)
rcon con_s cona 1k
vcnb cnb_s 0 pwl(0 {vdd} {tp} {vdd} {tp+tedge} 0 {tp+tph} 0 {tp+tph+tedge} {vdd})
rcnb cnb_s conba 1k
vcbb cbb_s 0 {vdd}
rcbb cbb_s conbb 1k
* reset, then the integrator is released at trst
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
rrst rst_s rst 1k
* measuring mode: tst low, tstb high
vtst tst_s 0 0
rtst tst_s tst 1k
vtsb tsb_s 0 {vdd}
rtsb tsb_s tstb 1k

* ---- one chain: the channel's analog blocks around X (bench subcircuit, instantiated twice) ----
.subckt chain vdda vref_s vre_s dis ckb con conb rst tst tstb x xd vo we iin=0 qpre=0
rrf    vref_s vref 1k
cdrf   vref 0 10p
rre    vre_s vre 1k
cdre   vre 0 10p
xbias  vdda 0 lo vref ib_pstat ib_integ ib_comp ib_ovr vovr jb_bias
xpstat vdda 0 vre re ce ib_pstat lo jb_pstat
xsw    vdda 0 we rt x vref tst tstb tst tstb ckb jb_inswitch
xint   vdda 0 vref x vo vo rst ib_integ lo jb_integ
xcmp   vdda 0 vref vo vdda bit bitb ib_comp lo jb_comp
xovr   vdda 0 vo vovr vdda ovr ovrb ib_ovr lo jb_comp
xdac   vdda 0 vref xd dis con conb con conb jb_cdac
xel    ce re we jb_electrode ifar={iin}
* test path: rt held at vref through the 2.2 MOhm test resistor's place (jb_rtest left out: open switch)
rrt    rt vref 2.2meg
vlo    lo 0 0
* wire loads as in jb_channel
cw_x   x  0 10f
cw_vo  vo 0 12f
cw_we  we 0 130f
cw_ce  ce 0 130f
cw_re  re 0 130f
* bench: iin drawn out of X (vo holds still), and the preset charge qpre out of X from 12 to 27 us
icmp   x 0 {iin}
ipre   x 0 pwl(0 0 42u 0 42.1u {qpre/15u} 57u {qpre/15u} 57.1u 0)
.ends chain

xa vdda vref_s vre_s dis ckb cona conba rst tst tstb xa xda voa wea chain iin={iin} qpre={qpre}
xb vdda vref_s vre_s dis ckb lo   conbb rst tst tstb xb xdb vob web chain iin={iin} qpre={qpre}
* zero-volt ammeters between each DAC's x pin and X (a wire; they read the packet's charge)
vama xa xda 0
vamb xb xdb 0

* ---- (a) the DAC alone, X held at 0.6 V by a source: packet charge and bit = 0 charge ----
vxh  xh 0 0.6
xdh  vdda 0 vref_s xh dis conh conbh conh conbh jb_cdac
vch  ch_s 0 pwl(0 0 {T+tph+tgap} 0 {T+tph+tgap+tedge} {vdd} {T+2*tph+tgap} {vdd} {T+2*tph+tgap+tedge} 0)
rch  ch_s conh 1k
vchb chb_s 0 pwl(0 {vdd} {T+tph+tgap} {vdd} {T+tph+tgap+tedge} 0 {T+2*tph+tgap} 0 {T+2*tph+tgap+tedge} {vdd})
rchb chb_s conbh 1k

.save v(xa) v(xb) v(voa) v(vob) v(xa.xel.s) v(wea) v(xb.xel.s) v(web) i(vama) i(vxh) v(xa.xdac.t)

.csparam T={T}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tp={tp}
.csparam tfin={tfin}
.csparam kp={kp}
.csparam cint_nom={cint_nom}
.control
set wr_singlescale
let qh = 0
foreach case 1 2 3 4
  if $case = 1
    alterparam iin = 0
    alterparam vst = 0.75
  end
  if $case = 2
    alterparam iin = 100n
    alterparam vst = 0.75
  end
  if $case = 3
    alterparam iin = 0
    alterparam vst = 0.35
  end
  if $case = 4
    alterparam iin = 100n
    alterparam vst = 0.35
  end
  reset
  tran 1n $&tfin 0 20n
  * (a) packet with X held (cycle 1) and a bit = 0 cycle (cycle 2)
  let t1 = T + tph + tgap - 20n
  let t2 = T + 2*tph + tgap + 40n
  let qhc = integ(i(vxh))
  meas tran qh1a find qhc at=$&t1
  meas tran qh1b find qhc at=$&t2
  let qh1 = qh1b - qh1a
  let t1 = 2*T + tph + tgap - 20n
  let t2 = 2*T + 2*tph + tgap + 40n
  meas tran qh0a find qhc at=$&t1
  meas tran qh0b find qhc at=$&t2
  let qh0 = qh0b - qh0a
  let cdac_ff = -qh1/0.6*1e15
  let q_bit0_fc = qh0*1e15
  * (b) the packet on the loop
  let ts = tp + 1.3u
  let t0 = tp - 20n
  meas tran vxpre find v(xa) at=$&t0
  meas tran vopre find v(voa) at=$&t0
  let dx = v(xa) - v(xb)
  let dvo = v(voa) - v(vob)
  let dcp = v(xa.xel.s) - v(wea) - v(xb.xel.s) + v(web)
  meas tran xmax max dx from=$&t0 to=$&ts
  meas tran xmin min dx from=$&t0 to=$&ts
  meas tran dvs find dvo at=$&ts
  meas tran dvf find dvo at=$&tfin
  meas tran dxf find dx at=$&tfin
  let tf2 = tfin - 10u
  meas tran dvf2 find dvo at=$&tf2
  let qac = integ(i(vama))
  meas tran qpka find qac at=$&t0
  meas tran qpkb find qac at=$&ts
  let qpk = qpkb - qpka
  let tcf = tp + tph - 2n
  meas tran vtend find v(xa.xdac.t) at=$&tcf
  meas tran vxend find v(xa) at=$&tcf
  let incomplete_ppm = 1e6*(1 - vtend/vxend)
  meas tran dcps find dcp at=$&ts
  * working electrode: mean voltage across the electrode's interface (s to we) over the cycle before
  * the packet, in B; its shift from the iin = 0 case is the working-node error that the current makes
  let vcpb = v(xb.xel.s) - v(web)
  let tc0 = (kp - 1)*T
  let tc1 = kp*T
  meas tran vcpm avg vcpb from=$&tc0 to=$&tc1
  let vcp_mv = 1e3*vcpm
  let x_exc_mv = 1e3*max(abs(xmax), abs(xmin))
  let vo_err_mv = 1e3*(dvs - dvf)
  let vo_drift_mv = 1e3*(dvf - dvf2)
  * the part of vo_err that is the OTA's finite gain: the packet moves vo by ~0.1 V, X by 0.1 V / A0,
  * and Cp takes Cp * dX once the electrode is back on X (slowly, through the potentiostat)
  let x_shift_uv = 1e6*dxf
  let vo_err_gain_mv = -1e3*100p*dxf/cint_nom
  let q_pkt_fc = 1e15*qpk
  let q_ideal_fc = cdac_ff*vxend
  let q_err_pct = 100*(q_pkt_fc - q_ideal_fc)/q_ideal_fc
  let cp_res_fc = 100p*dcps*1e15
  let vo_step_mv = 1e3*dvf
  echo "case $case"
  echo "cdac_ff = $&cdac_ff"
  echo "q_bit0_fc = $&q_bit0_fc"
  echo "vo_pre_v = $&vopre"
  if $case = 1
    set vcp0 = "$&vcp_mv"
  end
  if $case = 3
    set vcp0 = "$&vcp_mv"
  end
  let we_shift_mv = vcp_mv - $vcp0
  echo "vcp_mv = $&vcp_mv"
  echo "we_shift_mv = $&we_shift_mv"
  echo "x_exc_mv = $&x_exc_mv"
  echo "vo_err_mv = $&vo_err_mv"
  echo "vo_final_drift_mv = $&vo_drift_mv"
  echo "x_shift_uv = $&x_shift_uv"
  echo "vo_err_gain_mv = $&vo_err_gain_mv"
  echo "vo_step_mv = $&vo_step_mv"
  echo "q_pkt_fc = $&q_pkt_fc"
  echo "q_ideal_fc = $&q_ideal_fc"
  echo "q_err_pct = $&q_err_pct"
  echo "incomplete_ppm = $&incomplete_ppm"
  echo "cp_res_fc = $&cp_res_fc"
end
.endc
.end
