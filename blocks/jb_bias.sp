* jb_bias: self-biased current reference of the Jabot-redox channel
*
* What it does
*   A beta multiplier in weak inversion: NMOS M1 (1 unit) and M2 (8 units) share a gate; the
*   rppd resistor R1 under M2 takes dVgs = n*UT*ln(8) ~ 68 mV, so each core branch carries
*   I = n*UT*ln(8)/R1 ~ 0.25 uA (PTAT over an rppd).
*   A PMOS mirror (L = 4 um) copies 2 x the core current to four output pins.
*   Start-up leg: a long PMOS (~20 nA) pulls node nst high while the core is off; MS0 then pulls
*   vbp low and the core starts. Once the core runs, MSN (a copy of M1, 0.25 uA) holds nst at
*   vss and MS0 is off: the leg then draws only the long PMOS's ~20 nA. At a pd release a 55 fF
*   capacitor from pdb lifts nst at once, so the core starts within tens of ns.
*   vovr = vref + (vdda - vref)/3 from an rppd divider vdda -[2R]- vovr -[R]- vref, R = 1 MOhm,
*   with a PMOS switch at the vdda end.
*
* Ports
*   vdda vss   supply (1.08..1.32 V)
*   pd         power down, vdda logic: high = every current off (core, start-up, divider, outputs)
*   vref       channel reference input (0.6 V), low end of the vovr divider
*   ib_pstat ib_integ ib_comp ib_ovr
*              PMOS mirror outputs, each SOURCES 0.5 uA (tt) into a client's diode-connected NMOS
*              (pin at ~0.3..0.5 V); zero in pd
*   vovr       overrange threshold vref + (vdda - vref)/3; goes to vref in pd (switch open)
*
* Budget (tt, 1.2 V, 27 C): 1.5 uA of its own (core 2 x 0.25 uA + start-up leg ~20 nA, pdb
*   inverter 0), excluding the four 0.5 uA outputs and the divider (0.2 uA).
*   Settles within 50 us after a supply ramp or a pd release.

.subckt jb_bias vdda vss pd vref ib_pstat ib_integ ib_comp ib_ovr vovr

* ---- power-down inverter (pdb = not pd); no static current
XMI1 pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u    ; logic inverter, drives gates only; L = 0.5 um: low leakage in pd
XMI0 pdb pd vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* ---- beta multiplier core, 0.25 uA a branch
* NMOS pair: W/L = 4 a unit, ~0.06 uA a square: deep weak inversion, so dVgs = n*UT*ln(8)
XM1  vbn vbn vss vss sg13_lv_nmos w=8u  l=2u        ; 1 unit, diode; L = 2 um: pair matching
XM2  n2  vbn nr  vss sg13_lv_nmos w=64u l=2u ng=8   ; 8 units: ln(8) sets dVgs ~ 68 mV
XR1  nr  vss vss rppd w=0.5u l=575u b=0             ; ~285 kOhm (260 ohm/sq): I = dVgs/R1, trimmed to 0.5 uA out
XMSS n2  pd  vbp vdda sg13_lv_pmos w=1u l=1u       ; series switch, ~10 mV at 0.25 uA; opens the M2 branch in pd
*                                                     (M2, 32 squares at Vgs = 0, would leak ~25 nA through R1)
* PMOS mirror: W/L = 0.5, moderate inversion at 0.25 uA (Vsg ~ 0.45 V); L = 4 um: output
* resistance, so the core current moves little with vdda
XMP2 vbp vbp vdda vdda sg13_lv_pmos w=2u l=4u       ; diode, carries the M2 branch
XMP1 vbn vbp vdda vdda sg13_lv_pmos w=2u l=4u       ; feeds the M1 diode

* ---- start-up leg (draws ~20 nA once the core runs)
XMSU nst pd  vdda vdda sg13_lv_pmos w=0.15u l=250u  ; weak pull-up, ~20 nA: L = 250 um keeps it small; off in pd
XMSN nst vbn vss  vss  sg13_lv_nmos w=8u    l=2u    ; copy of M1: 0.25 uA >> pull-up once running
XMS0 vbp nst vss  vss  sg13_lv_nmos w=0.5u  l=2u    ; kicks vbp low (~uA) while nst is high; L = 2 um: < 1 nA leak at ff hot
XMSP nst pd  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ; pd: hold nst low, MS0 off
* kick at pd release: pdb's rise lifts nst through 55 fF at once, so MS0 starts the core within the short
* steps that follow the pd edge. Without it pd's fall coupled nst to -0.36 V through the pull-up's gate,
* the 20 nA pull-up took ~0.4 us to bring it back to MS0's threshold, and the core's loop turned on inside
* a 110 ns step, where a run stopped (ss_cold; docs/failures.md, "The whole channel in ngspice", cause 10)
XCK  nst pdb cap_cmim w=6u l=6u

* ---- power-down clamps
XMDN vbn pd  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ; pd: NMOS gates to vss
XMDP vbp pdb vdda vdda sg13_lv_pmos w=0.5u  l=0.13u ; pd: PMOS gates to vdda, outputs off

* ---- output mirrors, 2 x the core branch each: 0.5 uA sourced into the client diode
XMO1 ib_pstat vbp vdda vdda sg13_lv_pmos w=4u l=4u ng=2 ; 2 units of MP1
XMO2 ib_integ vbp vdda vdda sg13_lv_pmos w=4u l=4u ng=2
XMO3 ib_comp  vbp vdda vdda sg13_lv_pmos w=4u l=4u ng=2
XMO4 ib_ovr   vbp vdda vdda sg13_lv_pmos w=4u l=4u ng=2

* ---- overrange divider: vdda -[2R]- vovr -[R]- vref, R = 1 MOhm rppd (3850 sq)
XMSW nsw  pd   vdda vdda sg13_lv_pmos w=1u l=1u     ; series switch, ~20 kOhm << 3 MOhm; L = 1 um: leaks < 1 nA when open (ff hot)
XRD2 nsw  vovr vss  rppd w=0.5u l=3840u b=0         ; 2R = 2 MOhm
XRD1 vovr vref vss  rppd w=0.5u l=1920u b=0         ; R  = 1 MOhm
.ends jb_bias
