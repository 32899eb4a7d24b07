* stab_pstat: phase margin of the potentiostat's loop, broken at the reference electrode (transistors)
* The analog chain as in jb_channel with the integrator closed (in reset: a follower holding X and the
* working electrode at vref, which also carries Rp's current when vre is away from vref). The loop
* runs pstat -> ce -> electrode -> re -> pstat's inverting input; it is cut between the electrode's
* re and the amplifier's input by 1e9 H, and the test signal enters the input through 1 F.
* Swept: vre = 0.3, 0.6, 0.9 V.
* Figures: pm_deg, fc_khz (loop crossover).

* ---- kit and circuit ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2 vre=0.6
.include blocks/jb_bias.sp
.include blocks/jb_pstat.sp
.include blocks/jb_inswitch.sp
.include blocks/jb_rtest.sp
.include blocks/jb_integ.sp
.include blocks/jb_comp.sp
.include blocks/jb_cdac.sp
.include tests/cases/electrode.sp

* ---- supplies, references and static control levels ----
vsa  vdda 0 {vdd}
vref vref_s 0 0.6
rref vref_s vref 1k
vvre vre_s 0 {vre}
rvre vre_s vre 1k
vfor vfor_s 0 0.6
rfor vfor_s vforce 1k
* measuring mode, integrator in reset, DAC idle, comparators in reset (their inverted clock high), electrode switch A on (phase 1), no power-down
vtst tst 0 0
vtsb tstb 0 {vddd}
vrst rst 0 {vddd}
vcon con 0 0
vconb conb 0 {vddd}
vdis dis 0 {vddd}
vckb ckb 0 {vddd}
vpd  pd 0 0

* ---- the chain ----
xbias  vdda 0 pd vref ib_pstat ib_integ ib_comp ib_ovr vovr jb_bias
xpstat vdda 0 vre inn ce ib_pstat pd jb_pstat
xsw    vdda 0 we rt x vref tst tstb tst tstb 0 jb_inswitch
xrt    vforce rt 0 jb_rtest
xint   vdda 0 vref x vo vo rst ib_integ pd jb_integ
xcmp   vdda 0 vref vo ckb bit bitb ib_comp pd jb_comp
xovr   vdda 0 vo vovr ckb ovr ovrb ib_ovr pd jb_comp
xdac   vdda 0 vref x dis con conb con conb jb_cdac
xel    ce re we jb_electrode ifar=0
* wire loads as in jb_channel
cw_x   x  0 10f
cw_vo  vo 0 12f
cw_we  we 0 130f
cw_ce  ce 0 130f
cw_re  re 0 130f

* ---- loop probe between re (driver side) and inn (load side): double injection (Middlebrook) ----
* no break: both sides keep their loads. vprb: V(inn) - V(re) = vinj; iprb: current into inn.
vprb inn re dc 0 ac 1
iprb 0 inn dc 0 ac 0
* ---- measurement: loop gain re/inn (T = -returned/injected, 0 deg at low frequency) ----
.control
op
* voltage injection: Tv = -v(re)/v(inn)
ac dec 40 0.1 1g
let tv = -v(re)/v(inn)
* current injection into inn: I1 = current re -> inn through vprb, I2 = current into the load
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 40 0.1 1g
let i1 = -i(vprb)
let ti = -i1/(i1 + 1)
* loop gain with both sides loaded: T = (Tv Ti - 1)/(Tv + Ti + 2); 0 deg at low frequency
let lg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let lgdb = db(lg)
let ph = 180/pi*cph(lg)
meas ac fc when lgdb=0 fall=1
meas ac phc find ph at=fc
* the phase at the crossover folded into -180..180, and the margin its distance from -180 or +180
* whichever is nearer: a phase that wandered above 0 reads as a small margin, never as one over 180
let phw = phc - 360*floor((phc+180)/360)
let pm_deg = 180 - abs(phw)
let fc_khz = fc/1e3
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
.endc
.end
