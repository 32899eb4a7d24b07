* jb_ovr: overrange flag of the Jabot-redox channel (IHP SG13G2 lv MOS, vdda 1.08..1.32 V)
*
* A coarse clocked threshold: q = 1 when vo is above vovr (~0.8 V) at a rising edge of the clock.
* The clock generator resets the integrator for one cycle on it (design review R5). Tens of mV of
* error do not matter here, so this is the bit comparator's (jb_comp) latch and hold alone, without
* its preamp, bias and second output inverter: 27 devices and no static current, against 47 and
* 1.5 uA for a copy of jb_comp (review of the third landing, G1: every device is evaluated at every
* Newton iteration of the channel's transient).
* Kick-back lands on vo, the integrator's output: the OTA absorbs it and X's charge does not change,
* so it moves no reading (windows read vo at the end of phase 1, ~1.3 us after the strobe), and on
* vovr, a bias divider whose level only moves the coarse threshold.
*
* Ports
*   vdda vss  supply
*   inp       vo, the integrator output (common mode ~0.8 V at the threshold)
*   inn       vovr, the threshold from jb_bias
*   clkb      clock, low in phase 1 (from jb_clkgen); the latch decides at its falling edge
*   q qb      q = 1 when inp > inn at the last rising clock edge; both change only a few ns after the
*             falling clock edge that follows the decision, and hold to the next one
*   pd        high: latch held in reset, q low, qb high; no static current in any state
.subckt jb_ovr vdda vss inp inn clkb q qb pd

* ---- pd inverter: pdb for the latch's tail
xipn  pdb  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xipp  pdb  pd   vdda vdda sg13_lv_pmos w=0.3u l=0.5u     ; L = 0.5 um: low leakage in pd

* ---- latch clock: lclk = NOR(clkb, pd), one stage from the clock line (as in jb_comp)
xgn1  lclk clkb vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xgn2  lclk pd   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xgp1  lcp  pd   vdda vdda sg13_lv_pmos w=2u   l=0.5u
xgp2  lclk clkb lcp  vdda sg13_lv_pmos w=2u   l=0.5u

* ---- StrongARM latch on vo and vovr directly; d1 falls when inp > inn. Same slow regeneration as
*      jb_comp (1 pF across d1-d2, 150 fF on each): Newton follows it (docs/failures.md, "The whole
*      channel in ngspice", cause 7)
xlt   ns   lclk nt   vss  sg13_lv_nmos w=0.3u l=0.13u    ; clocked switch, small gate: its channel charge
*                                                          does not pump ns above the supply
xlts  nt   pdb  vss  vss  sg13_lv_nmos w=0.3u l=8u       ; weak tail (~1 uA), on unless pd
xl1   x1   inp  ns   vss  sg13_lv_nmos w=1u l=0.25u
xl2   x2   inn  ns   vss  sg13_lv_nmos w=1u l=0.25u
xln1  d1   d2   x1   vss  sg13_lv_nmos w=0.5u l=1u
xln2  d2   d1   x2   vss  sg13_lv_nmos w=0.5u l=1u
xlp1  d1   d2   vdda vdda sg13_lv_pmos w=0.5u l=1u
xlp2  d2   d1   vdda vdda sg13_lv_pmos w=0.5u l=1u
xcd1  d1   vss  cap_cmim w=10u l=10u                        ; 150 fF each
xcd2  d2   vss  cap_cmim w=10u l=10u
xcdd  d1   d2   cap_cmim w=26u l=26u                        ; 1.0 pF: the regeneration's capacitance
xeqd  d1   lclk d2   vdda sg13_lv_pmos w=0.3u l=0.5u      ; equalise while the clock is low
xeqx  x1   lclk x2   vdda sg13_lv_pmos w=0.3u l=0.5u
xcx1  x1   vss  cap_cmim w=6u l=6u                          ; 55 fF each
xcx2  x2   vss  cap_cmim w=6u l=6u
xr1   d1   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u       ; weak resets to vdda while the clock is low
xr2   d2   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u
xr3   x1   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u
xr4   x2   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u

* ---- decided side: e1 = not d1 (d2's side carries no inverter: 2 fF against 150 fF, a mV of offset)
xe1n  e1   d1   vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xe1p  e1   d1   vdda vdda sg13_lv_pmos w=0.6u l=0.5u
xce1  e1   vss  cap_cmim w=3u l=3u                          ; 14 fF

* ---- master and slave hold (as in jb_comp): e1 -> m while the clock is high, m -> qi while it is low
xhn   e1   lclk m    vss  sg13_lv_nmos w=0.3u l=0.13u
xhp   e1   clkb m    vdda sg13_lv_pmos w=0.3u l=0.13u
xcm   m    vss  cap_cmim w=10u l=10u                        ; 150 fF
xtn   m    clkb qi   vss  sg13_lv_nmos w=0.3u l=0.13u
xtp   m    lclk qi   vdda sg13_lv_pmos w=0.3u l=0.13u
xhd   qi   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.5u     ; pd: qi low
xcqi  qi   vss  cap_cmim w=4u l=4u                          ; 25 fF

* ---- outputs: qb = not qi drives the clock generator's reset gate; q = not qb
xqbn  qb   qi   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xqbp  qb   qi   vdda vdda sg13_lv_pmos w=1u   l=0.5u
xoqn  q    qb   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xoqp  q    qb   vdda vdda sg13_lv_pmos w=1u   l=0.5u
.ends jb_ovr
