* stab_integ: phase margin of the integrator's loop, probed at the OTA output (transistors)
* The analog chain as in jb_channel (bias, potentiostat closed on the electrode model, input switches,
* test resistor, comparators as the load on vo) with the DAC's switch closed, so X carries C_INT plus
* the DAC and its switches: the high-frequency feedback of ~0.75 of principle 1. The loop runs
* OTA output -> C_INT's plate (pin cfb) -> X -> OTA; it is not broken: a voltage probe (vprb, in series
* between out and cfb) and a current probe (iprb, into cfb) inject in turn, and the loop gain with both
* sides loaded follows from the two (Middlebrook's double injection). 10 MOhm from cfb to X stands in for
* the charge balance of the clocked loop and sets the operating point (a zero at ~5 kHz, far below the
* MHz crossover).
* Swept: test = 0 (measuring: electrode on X) and 1 (test path on X).
* Figures: pm_deg, fc_mhz (loop crossover).

* ---- kit and circuit ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2 test=0
.include blocks/jb_bias.sp
.include blocks/jb_pstat.sp
.include blocks/jb_inswitch.sp
.include blocks/jb_rtest.sp
.include blocks/jb_integ.sp
.include blocks/jb_comp.sp
.include blocks/jb_cdac.sp
.include tests/cases/electrode.sp

* ---- supplies, references and static control levels through 1 kOhm ----
vsa  vdda 0 {vdd}
vref vref_s 0 0.6
rref vref_s vref 1k
vvre vre_s 0 0.6
rvre vre_s vre 1k
vfor vfor_s 0 0.6
rfor vfor_s vforce 1k
vtst tst_s 0 {test*vddd}
rtst tst_s tst 1k
vtsb tsb_s 0 {(1-test)*vddd}
rtsb tsb_s tstb 1k
* DAC switch closed (con high), discharge open; comparators in reset (their inverted clock high), electrode switch B on (phase 2); no reset, no power-down
vcon con 0 {vddd}
vconb conb 0 0
vcf  dcf 0 {vddd}
vcfb dcfb 0 0
vdis dis 0 0
vckb ckb 0 {vddd}
vrst rst 0 0
vpd  pd 0 0

* ---- the chain ----
xbias  vdda 0 pd vref ib_pstat ib_integ ib_comp ib_ovr vovr jb_bias
xpstat vdda 0 vre re ce ib_pstat pd jb_pstat
xsw    vdda 0 we rt x vref tst tstb tst tstb ckb jb_inswitch
xrt    vforce rt 0 jb_rtest
xint   vdda 0 vref x out cfb rst ib_integ pd jb_integ
xcmp   vdda 0 vref out ckb bit bitb ib_comp pd jb_comp
xovr   vdda 0 out vovr ckb ovr ovrb ib_ovr pd jb_comp
xdac   vdda 0 vref x dis con conb dcf dcfb jb_cdac
xel    ce re we jb_electrode ifar=0
* wire loads as in jb_channel
cw_x   x  0 10f
cw_vo  out 0 12f
cw_we  we 0 130f
cw_ce  ce 0 130f
cw_re  re 0 130f

* ---- loop probe between out (driver side) and cfb (load side): double injection (Middlebrook) ----
* no break: both sides keep their loads. vprb: V(cfb) - V(out) = vinj; iprb: current into cfb.
vprb cfb out dc 0 ac 1
iprb 0 cfb dc 0 ac 0
* DC path across C_INT for the operating point: 10 MOhm || 3 pF is a 5 kHz zero, far below the MHz crossover
rdc  cfb x 10meg
* ---- measurement: loop gain out/cfb (T = -returned/injected, 0 deg at low frequency) ----
.control
op
* voltage injection: Tv = -v(out)/v(cfb)
ac dec 40 0.1 1g
let tv = -v(out)/v(cfb)
* current injection into cfb: I1 = current out -> cfb through vprb, I2 = current into the load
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
let fc_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
.endc
.end
