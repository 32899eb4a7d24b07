* noise: input-referred current noise over 1.5 kHz, an ESTIMATE from .noise plus the DAC's kT/C (transistors)
* ngspice has no periodic noise analysis, so the clocked channel's noise is estimated (design review R6):
*  - the integrator OTA and the potentiostat each run as a closed-loop follower; each one's output noise
*    is its input-referred noise v_n;
*  - a noiseless copy of each v_n drives the electrode's admittance into its own node held at vref, and
*    the current there is that amplifier's input-referred current:
*      OTA:          X's v_n across the electrode T-switch (whose R_on makes its own noise), then
*                    Rp || (Cp + C_X); Rp's 4kT/R counts here, once;
*      potentiostat: re's v_n moves s, then Rp || Cp with this Rp noiseless, i.e. v_n * 2 pi f Cp;
*  - .noise integrates each current's noise over the band (a log grid from 1.5 Hz, so that its last point is
*    1.5 kHz: from 1 Hz at 50 points a decade it stopped at 1.445 kHz, 11 % short in power for noise that
*    2 pi f Cp weights; below 1.5 Hz that weighting leaves nothing): alone (in_ota_pa, in_pstat_pa) and
*    summed on one output (in_amps_pa, which keeps any noise the two share, such as the bias block's);
*  - the DAC's kT/C (two switchings a cycle, every cycle: full density) adds in quadrature:
*    i = sqrt(2 k T C_DAC) fs sqrt(2 B / fs) (in_dac_pa).
* Every figure is an estimate. in_rms_pa = sqrt(in_amps_pa^2 + in_dac_pa^2).
* A .noise that does not run leaves its figure unset (each run starts from `destroy all`), so a broken
* follower never prints a number.

* ---- kit and circuit ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.include blocks/jb_bias.sp
.include blocks/jb_pstat.sp
.include blocks/jb_inswitch.sp
.include blocks/jb_integ.sp

* ---- constants: X's own capacitance besides Cp (switches, DAC switch, wire) ----
.param cx=0.5p

* ---- supplies and references through their source resistance ----
vsa  vdda 0 {vdd}
vref vref_s 0 dc 0.6 ac 1
rref vref_s vref 1k
vvre vre_s 0 0.6
rvre vre_s vre 1k
vpd  pd 0 0
vrst rst 0 0
vtst tst 0 0
vtsb tstb 0 {vddd}
* phase 1 held (inverted clock low): the electrode switch on (measuring mode)
vckb ckb1 0 0

* ---- the amplifiers as followers ----
xbias  vdda 0 pd vref ib_pstat ib_integ ib_comp ib_ovr vovr jb_bias
* integrator OTA: output tied to X (C_INT shorted), so v(x) - vref is its input-referred noise
xint   vdda 0 vref x x x rst ib_integ pd jb_integ
* potentiostat: output tied to its inverting input
xpstat vdda 0 vre pf pf ib_pstat pd jb_pstat
* the bias block's unused outputs, loaded as in the channel
xld1 ib_comp ib_comp 0 0 sg13_lv_nmos w=2u l=2u
xld2 ib_ovr  ib_ovr  0 0 sg13_lv_nmos w=2u l=2u

* ---- weighting: noiseless copies of each v_n drive the electrode admittance into a node at vref ----
* OTA: X's noise across the electrode T-switch (measuring mode), then Rp || (Cp + C_X) into sen1
eota a1 0 x 0 1
xsw  vdda 0 b1 rtn a1 vref tst tstb tst tstb ckb1 jb_inswitch
rtn  rtn vref 1g
rp1  b1 sen1 1g
cp1  b1 sen1 '100p+cx'
vsen1 sen1 0 0.6
* potentiostat: re's noise moves s, then Rp || Cp into sen2 (this Rp noiseless: Rp's noise counts once)
epst a2 0 pf 0 1
rp2  a2 sen2 1g noisy=0
cp2  a2 sen2 100p
vsen2 sen2 0 0.6
* each current as a volt (1 V per A), and their sum on one output: noiseless controlled sources
hota nota 0 vsen1 1
hpst npst 0 vsen2 1
hsum nout nmid vsen1 1
hsu2 nmid 0 vsen2 1
* the simulation's temperature, for kT/C
btemp tc 0 v='temper'

* ---- measurement ----
.control
op
* DAC kT/C: C_DAC as drawn (4 units of 9.07 um), 384 kHz, 1.5 kHz band
let in_dac_pa = 1e12*sqrt(2*1.380649e-23*(v(tc)+273.15)*4*(1.5e-15*9.07*9.07+40e-18*4*9.07))*384e3*sqrt(2*1.5e3/384e3)
set dacpa = "$&in_dac_pa"
destroy all
noise v(nota) vref dec 50 1.5 1.5k
let ota = 1e12*onoise_total
set otapa = "$&ota"
destroy all
noise v(npst) vref dec 50 1.5 1.5k
let pst = 1e12*onoise_total
set pstpa = "$&pst"
destroy all
noise v(nout) vref dec 50 1.5 1.5k
let in_amps_pa = 1e12*onoise_total
let in_rms_pa = sqrt(in_amps_pa^2 + $dacpa^2)
echo "in_ota_pa = $otapa"
echo "in_pstat_pa = $pstpa"
echo "in_dac_pa = $dacpa"
echo "in_amps_pa = $&in_amps_pa"
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
