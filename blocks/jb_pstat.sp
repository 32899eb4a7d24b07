* jb_pstat: potentiostat control amplifier of the Jabot-redox channel
*
* What it does
*   Two-stage Miller amplifier with a class-AB output, its first stage sized for low 1/f noise.
*   First stage: complementary input so that the common mode spans 0.3..0.9 V at vdda = 1.08 V.
*   The NMOS pair (MN1/MN2) folds through PMOS current sources (MFA/MFB) and PMOS cascodes
*   (MKA/MKB); the PMOS pair (MP1/MP2) lands directly on the same vss-referred NMOS mirror
*   (MB1 diode at d1, MB2 output at o1), so both pairs sum on one high-impedance node o1.
*   Second stage, class AB: MO (NMOS common source, gate o1) sinks; MPO (PMOS) sources a mirrored
*   N * (Ib - Ia), where Ia is a 1/4 copy of MO's current, so when o1 falls MPO sources up to ~4 uA
*   into ce (0.8 uA at rest). The class-A first cut sourced ~1 uA, ~10 mV/us into the electrode, and
*   took 88 us to start (review of the first landing, F5). Every node that sets the output current is
*   vss referred or a diode to vdda, and the Miller capacitor CC (nulling resistor RZ) runs from out to
*   o1: output stage and compensation are referred to vss, so a vdda step does not reach ce (R4).
*   Gain sign: out = +A (inp - inn). In the channel inp = vre, inn = re, out = ce: raising ce
*   raises re, so the loop is negative.
*
* Ports
*   vdda vss  supply (1.08..1.32 V)
*   inp       non-inverting input: vre, the reference-electrode set potential (0.3..0.9 V)
*   inn       inverting input: re, the sensed reference electrode
*   out       ce, drives the counter electrode (~91 pF in series with ~110 kOhm); 0.15..vdda-0.15 V
*   ib        bias input: 0.5 uA flows INTO this pin from jb_bias (two stacked NMOS diodes, ~0.5 V)
*   pd        power down, vdda logic: high = no current, out high-impedance (MO's source open, MPO off)
*
* Budget (tt, 1.2 V, 27 C): 3 uA total, ib included: ib 0.5 + PMOS bias 0.1 + cascode bias 0.05
*   + PMOS tail 0.2 + fold sources 2 x 0.25 (the NMOS tail's 0.2 comes out of them) + output stage
*   0.8 + class-AB control 0.25 + 0.05 = 2.45; 2.55..2.64 uA by the unit bench.
*
* Noise (the figure that sized the first stage): the input-referred voltage noise moves the solution
*   against the held working electrode, and Cp turns it into current, weighted by 2 pi f Cp, so 1/f
*   noise near 1 kHz dominates. The first cut's 4 um^2 pairs on wide mirror loads gave 17.1 pA; here
*   the NMOS pair has 400 um^2 a device, and every load device is long and sits in moderate-to-strong
*   inversion, so its gm is well below the pair's and its noise refers in small. ~3.3..4.1 pA over
*   vre 0.3..0.9 at the three corners; the fold sources MFA/MFB are the largest share.

.subckt jb_pstat vdda vss inp inn out ib pd

* ---- power-down inverter (pdb = not pd); no static current
XMI1 pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u    ; logic inverter, drives gates only; L = 0.5 um: low leakage in pd
XMI0 pdb pd vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* ---- bias: ib (0.5 uA in) on two stacked NMOS diodes: ibl (lower) gates the NMOS mirrors, ib (upper,
*      ~0.5 V) gates the cascode of MBN. PMOS diode MPB sets vbp (follows vdda), MPC sets vbpc.
*      Ratios are whole numbers of equal units: in weak inversion unequal widths do not ratio (the
*      kit's narrow devices carry half the current their W/L says)
XMBC ib   ib   ibl  vss  sg13_lv_nmos w=5u l=2u     ; upper diode: cascode gate bias
XMBD ibl  ibl  vss  vss  sg13_lv_nmos w=10u l=8u ng=5 ; 5 NMOS units of 2u/8u, 0.1 uA each; L = 8 um: little drain-voltage effect
XMBN nbn  ibl  vss  vss  sg13_lv_nmos w=2u l=8u     ; 1 unit: 0.1 uA into the PMOS bias diode
XMBK vbp  ib   nbn  vss  sg13_lv_nmos w=1u l=2u     ; cascode: vbp tracks vdda to ~0.1 %, so the PMOS sources do not step
*                                                     with vdda (R4)
XMPB vbp  vbp  vdda vdda sg13_lv_pmos w=2u l=12u ng=2 ; PMOS bias diode, 0.1 uA: 2 PMOS units of 1u/12u, 0.05 uA each
XMCN vbpc ibl  vss  vss  sg13_lv_nmos w=2u l=16u    ; ~0.05 uA into the cascode bias diode (a unit at twice its length)
XMPC vbpc vbpc vdda vdda sg13_lv_pmos w=0.5u l=16u  ; long narrow diode: Vsg ~ Vsg(MKA) + ~0.25 V sets MFA/MFB's Vsd
XMTN tn   ibl  nts  vss  sg13_lv_nmos w=4u l=8u ng=2 ; NMOS pair tail, 2 units: 0.2 uA
XMTS nts  pdb  vss  vss  sg13_lv_nmos w=1u l=0.5u   ; off in pd: two stacked off devices cut the tail's leakage
XMTP tp   vbp  vdda vdda sg13_lv_pmos w=4u l=12u ng=4 ; PMOS pair tail, 4 units: 0.2 uA

* ---- input pairs: weak inversion (gm/Id ~ 25..30)
* NMOS pair: 400 um^2 each against 1/f noise; Vgs ~ 0.1..0.15 V keeps the tail alive at cm 0.3 V
XMN1 fa   inp  tn   vss  sg13_lv_nmos w=20u l=20u
XMN2 fb   inn  tn   vss  sg13_lv_nmos w=20u l=20u
* PMOS pair: 54 um^2 each. Its 1/f noise is a small share (the loads dominate), and its gate-to-well
* capacitance couples supply steps into re and vre, so it is kept small. Its n-well is its own, tied
* to the tail node tp: on vdda, the well of a 600 um^2 pair put a 3.6 mV spike on ce for a 30 mV vdda
* step (R4 asks <= 1 mV). Works from cm 0.3 V up to ~vdda - 0.45 V
XMP1 o1   inp  tp   tp   sg13_lv_pmos w=9u l=6u
XMP2 d1   inn  tp   tp   sg13_lv_pmos w=9u l=6u
cwell tp   vss  25f                                  ; the pair's own n-well to substrate (~150 um^2 and ~60 um of edge at
*                                                     ~0.1 fF/um^2): an estimated junction load, not a component

* ---- folding of the NMOS pair: PMOS sources (0.25 uA, above the 0.2 uA tail, so neither cascode ever
*      cuts off) and PMOS cascodes onto the NMOS mirror. The sources are long: low gm against the pair's,
*      and large area, so their 1/f noise refers to the input small. Vsd ~ 0.25 V leaves the NMOS pair
*      saturated at cm 0.9 V and vdda 1.08 V
XMFA fa   vbp  vdda vdda sg13_lv_pmos w=5u l=12u ng=5 ; 5 units: 0.25 uA
XMFB fb   vbp  vdda vdda sg13_lv_pmos w=5u l=12u ng=5
XMKA o1   vbpc fa   vdda sg13_lv_pmos w=4u l=1u     ; cascode, 0.15 uA at balance; weak inversion
XMKB d1   vbpc fb   vdda sg13_lv_pmos w=4u l=1u

* ---- NMOS mirror load, vss referred: d1 diode, o1 the first-stage output; long (low gm, low 1/f)
XMB1 d1   d1   vss  vss  sg13_lv_nmos w=2u l=20u
XMB2 o1   d1   vss  vss  sg13_lv_nmos w=2u l=20u

* ---- class-AB output stage, vss referred
* MO (NMOS common source, gate o1) sinks; MPO (PMOS) sources N * (Ib - Ia): Ia is MA's current, a
* 1/4 copy of MO (same gate, same units), taken from a fixed Ib = 0.25 uA at node h; the rest, through
* the NMOS mirror MH/MH2, runs the PMOS diode MPD, and MPO = 16 x MPD. At rest out balances at
* I(MO) = I(MPO) = 16 * 4 / 20 * Ib = 0.8 uA; when o1 falls (the loop asks ce to rise) MA lets go and
* MPO sources up to 16 * Ib = 4 uA; when o1 rises MO sinks as much as it is driven and MPO turns off.
* Every gate that sets MPO's current is vss referred (MA, MH, MH2) or a diode to vdda (MPD), so
* a vdda step leaves I(MPO) alone (R4); the extra path adds poles only at a few MHz.
XMO  out  o1   nmo  vss  sg13_lv_nmos w=4u l=4u ng=4 ; 4 units of 1u/4u: 0.8 uA at rest, its Vgs near V(d1) so MB2
*                                                     stays saturated (offset < 1 mV at ff hot)
XMA  h    o1   nmo  vss  sg13_lv_nmos w=1u l=4u     ; 1 unit: Ia = I(MO)/4
XMOS nmo  pdb  vss  vss  sg13_lv_nmos w=4u l=0.13u  ; pd switch in MO's and MA's sources (~1 mV drop): in pd out is
*                                                     high-impedance while o1 and CC keep their charge, so at pd release o1
*                                                     is already near its operating point and ce does not run away
XMIB h    vbp  vdda vdda sg13_lv_pmos w=5u l=12u ng=5 ; Ib = 5 PMOS units: 0.25 uA
XMH  h    h    vss  vss  sg13_lv_nmos w=1u l=8u     ; takes Ib - Ia (0.05 uA at rest, up to 0.25 uA)
XMH2 g    h    vss  vss  sg13_lv_nmos w=1u l=8u     ; 1:1 copy into the PMOS diode; L = 8 um: its current moves ~0.2 %
*                                                     for 30 mV on vdda
XMPD g    g    vdda vdda sg13_lv_pmos w=1u l=1u     ; PMOS diode, 0.05 uA at rest
XMPO out  g    vdda vdda sg13_lv_pmos w=16u l=1u ng=16 ; 16 x MPD: 0.8 uA at rest, up to ~4 uA into ce
XCG  g    vdda cap_cmim w=10u l=10u                 ; ~150 fF: on a 10 ns vdda edge g follows vdda within ~1 mV (without it
*                                                     MPO's gate lagged 2.4 mV: a 55 nA kick into ce, ~1 mV)

* ---- Miller compensation, out to o1 (vss referred)
XRZ  o1   nz   vss  rppd w=0.5u l=100u b=0          ; ~50 kOhm ~ 1/gm of the class-AB output stage: its zero sits near the
*                                                     second pole (gain margin >= 20 dB; a larger RZ flattens the loop gain
*                                                     near 0 dB up to MHz)
XCC  nz   out  cap_cmim w=80u l=80u                 ; ~9.6 pF: loop crossover 33..76 kHz, PM 72..81 deg over vre and corners

* ---- HF shunt of the output to vss: a 10 ns vdda edge couples the output PMOS's drain-well junction
*      and Cgd into out; against ~2 pF the spike stays a fraction of a mV (R4)
XCL  out  vss  cap_cmim w=36u l=36u                 ; ~2 pF

* ---- power-down clamps
XMDB ib   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; NMOS bias gates to vss
XMDL ibl  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMDP vbp  pdb  vdda vdda sg13_lv_pmos w=0.5u l=0.13u ; PMOS bias gates to vdda: MTP, MFA/MFB, MIB off
XMDC vbpc pdb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMDG g    pdb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; MPO off
.ends jb_pstat
