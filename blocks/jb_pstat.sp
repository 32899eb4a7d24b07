* jb_pstat: potentiostat control amplifier of the Jabot-redox channel
*
* What it does
*   Two-stage Miller amplifier. First stage: complementary input (NMOS pair MN1/MN2 and PMOS pair
*   MP1/MP2 in parallel) so that the common mode spans 0.3..0.9 V at vdda = 1.08 V. The PMOS pair's
*   drains land on an NMOS mirror load (MB1 diode at d1, MB2 output at o1); the NMOS pair's drain
*   currents go up into PMOS diodes (MFA, MFB) and are mirrored back down onto d1 and o1, so both
*   pairs sum on one vss-referred node o1. Second stage: NMOS common source MO (gate o1, vss
*   referred) with a PMOS current-source load whose gate follows vdda (bias diode to vdda).
*   Miller capacitor CC (with nulling resistor RZ) from out to o1: the output stage and its
*   compensation are referred to vss, so a vdda step does not reach ce (design review R4).
*   Gain sign: out = +A (inp - inn). In the channel inp = vre, inn = re, out = ce: raising ce
*   raises re, so the loop is negative.
*
* Ports
*   vdda vss  supply (1.08..1.32 V)
*   inp       non-inverting input: vre, the reference-electrode set potential (0.3..0.9 V)
*   inn       inverting input: re, the sensed reference electrode
*   out       ce, drives the counter electrode (~91 pF in series with ~110 kOhm); 0.15..vdda-0.15 V
*   ib        bias input: 0.5 uA flows INTO this pin from jb_bias (two stacked NMOS diodes, ~0.45 V)
*   pd        power down, vdda logic: high = no current, out high-impedance (MO and MPL off)
*
* Budget (tt, 1.2 V, 27 C): 3 uA total, ib included: ib 0.5 + PMOS bias 0.1 + NMOS tail 0.25
*   + PMOS tail 0.25 + folded copies 0.25 + output stage ~0.9 = 2.1..2.2 uA (unit bench).
*   Slew: ce rises at ~10 mV/us (class-A PMOS load, ~1 uA at tt, into Cp 100 pF); falls faster.

.subckt jb_pstat vdda vss inp inn out ib pd

* ---- power-down inverter (pdb = not pd); no static current
XMI1 pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u    ; logic inverter, drives gates only; L = 0.5 um: low leakage in pd
XMI0 pdb pd vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* ---- bias: ib (0.5 uA in) on two stacked NMOS diodes: ibl (lower) gates the mirrors, ib (upper,
*      ~0.45 V) gates the cascode of MBN. NMOS copies at 1/5; one PMOS diode for the top side
XMBC ib   ib   ibl  vss  sg13_lv_nmos w=5u l=2u     ; upper diode: cascode gate bias, pin at ~0.45 V
XMBD ibl  ibl  vss  vss  sg13_lv_nmos w=5u l=2u     ; W/L = 2.5 for 0.5 uA; L = 2 um: mirror matching
XMBN nbn  ibl  vss  vss  sg13_lv_nmos w=1u l=2u     ; 0.1 uA into the PMOS bias diode
XMBK vbp  ib   nbn  vss  sg13_lv_nmos w=1u l=2u     ; cascode: MBN's gds alone leaves vbp 2 % short of
*                                                     tracking vdda, a 27 nA step in MPL for 30 mV (R4)
XMPB vbp  vbp  vdda vdda sg13_lv_pmos w=1u l=2u     ; PMOS bias diode, gate follows vdda
XMTN tn   ibl  nts  vss  sg13_lv_nmos w=2.5u l=2u   ; NMOS pair tail, 0.25 uA: slew I/CC ~ 20 mV/us
XMTS nts  pdb  vss  vss  sg13_lv_nmos w=1u l=0.5u   ; off in pd: two stacked off devices cut the tail's
*                                                     leakage (~20 nA at ff hot through MTN alone); ~2 mV on
XMTP tp   vbp  vdda vdda sg13_lv_pmos w=2.5u l=2u   ; PMOS pair tail, 0.25 uA

* ---- input pairs
* NMOS pair: W/L = 1/16 (moderate inversion, Vgs ~ 0.3 V) keeps its drains (vdda - Vsg(MFA))
* above its sources at cm 0.9 V and vdda 1.08 V; low gm/Id keeps CC small for a given slew
* L = 8 um: matching
XMN1 fa   inp  tn   vss  sg13_lv_nmos w=0.5u l=8u
XMN2 fb   inn  tn   vss  sg13_lv_nmos w=0.5u l=8u
* PMOS pair: W/L = 1/16, works from cm 0.3 V up to ~vdda - 0.5 V
XMP1 o1   inp  tp   vdda sg13_lv_pmos w=0.5u l=8u
XMP2 d1   inn  tp   vdda sg13_lv_pmos w=0.5u l=8u

* ---- folding of the NMOS pair: PMOS diodes in weak inversion (W/L = 8, Vsg ~ 0.25 V) for headroom
XMFA fa   fa   vdda vdda sg13_lv_pmos w=8u l=1u     ; from MN1 (inp)
XMFB fb   fb   vdda vdda sg13_lv_pmos w=8u l=1u     ; from MN2 (inn)
XMCA d1   fa   vdda vdda sg13_lv_pmos w=8u l=1u     ; MN1 copy onto the diode side
XMCB o1   fb   vdda vdda sg13_lv_pmos w=8u l=1u     ; MN2 copy onto the output side

* ---- NMOS mirror load, vss referred: d1 diode, o1 the first-stage output
XMB1 d1   d1   vss  vss  sg13_lv_nmos w=2.5u l=4u   ; 0.12..0.25 uA; W/L = 0.6: V(d1) ~ 0.2 V gives MB2 headroom
XMB2 o1   d1   vss  vss  sg13_lv_nmos w=2.5u l=4u   ; L = 4 um: output resistance, first-stage gain

* ---- output stage: NMOS common source (vss referred), PMOS current-source load ~0.9 uA
XMO  out  o1   vss  vss  sg13_lv_nmos w=11u l=4u ng=2 ; 11 x MB1 (sized by simulation: DIBL at Vds ~0.6 V): Vgs(MO) ~ V(d1), low systematic offset
XMPL out  vbp  vdda vdda sg13_lv_pmos w=20u l=2u ng=4 ; 20 x MPB: ~0.9 uA (MBN short of 0.1 uA), gm(MO) ~ 30 uS keeps the Zout-Cp pole high

* ---- Miller compensation, out to o1 (vss referred)
XRZ  o1   nz   vss  rppd w=0.5u l=100u b=0          ; ~50 kOhm nulling resistor ~ 1/gm(MO): RHP zero out
XCC  nz   out  cap_cmim w=90u l=90u                 ; ~12 pF: loop UGF ~ 20 kHz at cm 0.6 (both pairs on)

* ---- HF shunt of the output to vss: a 10 ns vdda edge couples ~15 fF (MPL drain-well junction
*      and Cgd) into out; against ~2 pF the spike stays ~0.25 mV (R4). Output pole 1/(2 pi 38k 2p) ~ 2 MHz
XCL  out  vss  cap_cmim w=36u l=36u                 ; ~2 pF

* ---- power-down clamps
XMDB ib   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; NMOS bias gates to vss
XMDL ibl  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMDO o1   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; MO gate to vss: MO off
XMDP vbp  pdb  vdda vdda sg13_lv_pmos w=0.5u l=0.13u ; PMOS bias gates to vdda: MPL, MTP off
.ends jb_pstat
