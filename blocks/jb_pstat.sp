* jb_pstat: potentiostat control amplifier of the Jabot-redox channel
*
* What it does
*   Two-stage Miller amplifier, sized for low 1/f noise at the input.
*   First stage: complementary input so that the common mode spans 0.3..0.9 V at vdda = 1.08 V.
*   The NMOS pair (MN1/MN2) folds through PMOS current sources (MFA/MFB) and PMOS cascodes
*   (MKA/MKB); the PMOS pair (MP1/MP2) lands directly on the same vss-referred NMOS mirror
*   (MB1 diode at d1, MB2 output at o1), so both pairs sum on one high-impedance node o1.
*   Second stage: NMOS common source MO (gate o1, vss referred) with a PMOS current-source load
*   MPL whose gate follows vdda (bias diode to vdda). Miller capacitor CC (nulling resistor RZ)
*   from out to o1: output stage and compensation are referred to vss, so a vdda step does not
*   reach ce (design review R4).
*   Start-up and slew boost: the NMOS pair's folding sources carry less than its tail (MFA/MFB
*   0.15 uA against 0.2 uA), so when the input error passes ~30 mV and the pair is fully steered,
*   the steered side's fold node (fa or fb) falls by several hundred mV. A falling fa turns on MQA:
*   its current, mirrored, sinks extra current from o1 (the Miller capacitor's charge) and pulls
*   the boost PMOS MQS on, which sources up to ~10 uA into ce. A falling fb turns on MQB, whose
*   current, mirrored, sources into o1, so MO sinks hard. Inside the ~30 mV dead zone both are off (fa, fb
*   sit ~0.2 V below vdda), so the linear loop, its stability and its supply rejection are those
*   of the class-A stage; the boost ends by itself once re is within range.
*   Gain sign: out = +A (inp - inn). In the channel inp = vre, inn = re, out = ce: raising ce
*   raises re, so the loop is negative.
*
* Ports
*   vdda vss  supply (1.08..1.32 V)
*   inp       non-inverting input: vre, the reference-electrode set potential (0.3..0.9 V)
*   inn       inverting input: re, the sensed reference electrode
*   out       ce, drives the counter electrode (~91 pF in series with ~110 kOhm); 0.15..vdda-0.15 V
*   ib        bias input: 0.5 uA flows INTO this pin from jb_bias (two stacked NMOS diodes, ~0.45 V)
*   pd        power down, vdda logic: high = no current, out high-impedance (MO, MPL, MQS off)
*
* Budget (tt, 1.2 V, 27 C): 3 uA total, ib included: ib 0.5 + PMOS bias 0.1 + cascode bias 0.05
*   + NMOS tail 0.2 + PMOS tail 0.2 + fold sources 2 x 0.15 + output stage ~0.8 = ~2.1 uA.
*
* Noise (the figure that sized the first stage): the input-referred voltage noise moves the solution
*   against the held working electrode, and Cp turns it into current, weighted by 2 pi f Cp, so 1/f
*   noise near 1 kHz dominates. Input devices have hundreds of um^2 of gate; every load device is long,
*   in moderate-to-strong inversion, so its gm is well below the pair's and its noise refers in small.

.subckt jb_pstat vdda vss inp inn out ib pd

* ---- power-down inverter (pdb = not pd); no static current
XMI1 pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u    ; logic inverter, drives gates only; L = 0.5 um: low leakage in pd
XMI0 pdb pd vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* ---- bias: ib (0.5 uA in) on two stacked NMOS diodes: ibl (lower) gates the NMOS mirrors, ib (upper,
*      ~0.45 V) gates the cascode of MBN. PMOS diode MPB sets vbp (follows vdda), MPC sets vbpc
XMBC ib   ib   ibl  vss  sg13_lv_nmos w=5u l=2u     ; upper diode: cascode gate bias, pin at ~0.5 V
XMBD ibl  ibl  vss  vss  sg13_lv_nmos w=10u l=8u ng=5 ; 5 units of 2u/8u, 0.1 uA each; equal units ratio well in weak
*                                                     inversion (unequal widths do not), L = 8 um: little drain-voltage effect
XMBN nbn  ibl  vss  vss  sg13_lv_nmos w=2u l=8u     ; 1 unit: 0.1 uA into the PMOS bias diode
XMBK vbp  ib   nbn  vss  sg13_lv_nmos w=1u l=2u     ; cascode: vbp tracks vdda closely
XMPB vbp  vbp  vdda vdda sg13_lv_pmos w=2u l=12u ng=2 ; PMOS bias diode, 0.1 uA: 2 units of 1u/12u, 0.05 uA each; every
*                                                     PMOS source is a whole number of the same unit
XMBN2 nbl ibl  vss  vss  sg13_lv_nmos w=2u l=8u     ; 1 unit: 0.1 uA into the output stage's own PMOS bias diode
XMBK2 vbpl ib  nbl  vss  sg13_lv_nmos w=1u l=2u     ; cascode: vbpl tracks vdda to 0.1 %, so MPL's current does not
*                                                     step with vdda (R4)
XMPB2 vbpl vbpl vdda vdda sg13_lv_pmos w=2u l=2u ng=2 ; short diode: MPL on its own gate keeps vbp's capacitance (and
*                                                     its settling after pd release) small
XMCN vbpc ibl  vss  vss  sg13_lv_nmos w=2u l=16u    ; ~0.05 uA into the cascode bias diode (a unit at twice its length)
XMPC vbpc vbpc vdda vdda sg13_lv_pmos w=0.5u l=16u  ; long narrow diode: Vsg ~ Vsg(MKA) + ~0.2 V sets MFA/MFB's Vsd
XMTR ntd  vbp  vdda vdda sg13_lv_pmos w=2u l=12u ng=2 ; 2 PMOS units (0.1 uA) into the tail's diode: the NMOS tail is a copy of
*                                                     the PMOS unit, so while the bias starts it never runs ahead of the fold
*                                                     sources (which would sag both fold nodes and fire the boost)
XMTD ntd  ntd  vss  vss  sg13_lv_nmos w=2u l=8u     ; NMOS unit diode
XMTN tn   ntd  nts  vss  sg13_lv_nmos w=4u l=8u ng=2 ; NMOS pair tail, 2 units: 0.2 uA
XMTS nts  pdb  vss  vss  sg13_lv_nmos w=1u l=0.5u   ; off in pd: two stacked off devices cut the tail's leakage
XMTP tp   vbp  vdda vdda sg13_lv_pmos w=4u l=12u ng=4 ; PMOS pair tail, 4 units: 0.2 uA

* ---- input pairs: weak inversion (gm/Id ~ 28), large gate area against 1/f noise
* NMOS pair: 400 um^2 each; Vgs ~ 0.1..0.15 V keeps the tail alive at cm 0.3 V
XMN1 fa   inp  tn   vss  sg13_lv_nmos w=20u l=20u
XMN2 fb   inn  tn   vss  sg13_lv_nmos w=20u l=20u
* PMOS pair: 600 um^2 each (the kit's PMOS has ~3x the NMOS 1/f noise at equal area); works from
* cm 0.3 V up to ~vdda - 0.45 V
XMP1 o1   inp  tp   vdda sg13_lv_pmos w=30u l=20u
XMP2 d1   inn  tp   vdda sg13_lv_pmos w=30u l=20u

* ---- folding of the NMOS pair: PMOS sources (0.15 uA, 3/4 of the 0.2 uA tail: the dead-zone
*      detector) and PMOS cascodes onto the NMOS mirror. MFA/MFB long for low gm and 1/f, long for low gm and 1/f
XMFA fa   vbp  vdda vdda sg13_lv_pmos w=3u l=12u ng=3 ; 3 units: 0.15 uA
XMFB fb   vbp  vdda vdda sg13_lv_pmos w=3u l=12u ng=3
XMKA o1   vbpc fa   vdda sg13_lv_pmos w=4u l=1u     ; cascode, 0.04 uA at balance; weak inversion
XMKB d1   vbpc fb   vdda sg13_lv_pmos w=4u l=1u

* ---- NMOS mirror load, vss referred: d1 diode, o1 the first-stage output; long (low gm, low 1/f)
XMB1 d1   d1   vss  vss  sg13_lv_nmos w=2u l=20u
XMB2 o1   d1   vss  vss  sg13_lv_nmos w=2u l=20u

* ---- output stage: NMOS common source (vss referred), PMOS current-source load ~0.8 uA
XMO  out  o1   nmo  vss  sg13_lv_nmos w=4u l=4u   ; at 0.8 uA its Vgs sits near V(d1), so MB2 stays saturated (offset < 1 mV at ff hot)
XMPL out  vbpl vdda vdda sg13_lv_pmos w=16u l=2u ng=16 ; 8 x MPB2: 0.8 uA
XMOS nmo  pdb  vss  vss  sg13_lv_nmos w=4u l=0.13u ; pd switch in MO's source (~1 mV drop): in pd out is high-impedance
*                                                     while o1 and CC keep their charge, so at pd release o1 is already near
*                                                     its operating point and ce does not run away on MPL

* ---- Miller compensation, out to o1 (vss referred)
XRZ  o1   nz   vss  rppd w=0.5u l=600u b=0          ; ~300 kOhm: its zero 1/(2 pi RZ CC) ~ 55 kHz sits just past the loop
*                                                     crossover and takes back the phase of the electrode pole (Rs Cp, ~160 kHz) and of MO
XCC  nz   out  cap_cmim w=80u l=80u                 ; ~9.6 pF: loop crossover ~ 40 kHz at cm 0.6 (both pairs on); Miller slew
*                                                     0.23 uA / 9.6 pF ~ 24 mV/us, what the integrator absorbs through Cp

* ---- HF shunt of the output to vss: a 10 ns vdda edge couples the load PMOS's drain-well junction
*      and Cgd into out; against ~2 pF the spike stays a fraction of a mV (R4)
XCL  out  vss  cap_cmim w=36u l=36u                 ; ~2 pF

* ---- start-up and slew boost of the output's source side, off inside the dead zone
* A PMOS detector on fa, a threshold sink (~50 nA, so the detector's leakage while fa sits ~0.25 V
* below vdda moves nothing: ff hot), and a limited copy of the excess into a PMOS mirror.
* The boost is capped at ~2.4 uA: through Cp (100 pF) every microamp on ce is a microamp that the
* integrator's follower must take from X, and it holds X only up to a few microamps.
XMQA  na   fa   vdda vdda sg13_lv_pmos w=0.5u l=4u  ; off while fa sits ~0.25 V below vdda; ~0.5 uA once fa falls
XMQTA na   ibl  vss  vss  sg13_lv_nmos w=2u l=16u   ; threshold ~50 nA (a unit at twice its length): swallows MQA's
*                                                     leakage at ff hot
XMQDA na   na   vss  vss  sg13_lv_nmos w=0.5u l=16u ; takes MQA's excess over the threshold; long and narrow, so na
*                                                     rises to ~0.4 V and turns MQNA fully on
XMQNA nbg  na   nq   vss  sg13_lv_nmos w=4u l=1u    ; switch, on once na rises
XMQL  nq   ibl  vss  vss  sg13_lv_nmos w=6u l=8u ng=3 ; 3 units: caps the boost at 0.3 uA into the mirror
XMQG  nbg  nbg  vdda vdda sg13_lv_pmos w=1u l=1u    ; boost mirror diode
XMQU  nbg  vbp  vdda vdda sg13_lv_pmos w=1u l=12u   ; 1 PMOS unit (0.05 uA) pulls nbg to vdda once MQNA lets go, so MQS
*                                                     turns off within ~0.2 us instead of a diode's slow tail; no current
*                                                     while the boost is off
XMQS  out  nbg  vdda vdda sg13_lv_pmos w=8u l=1u ng=8 ; 8 x MQG: up to ~2.4 uA into ce
* The other direction needs no boost: MO sinks as much as o1 asks, and the Miller slew I/CC
* (0.4 uA / 16 pF = 25 mV/us) already matches what the integrator can absorb through Cp.

* ---- power-down clamps
XMDB ib   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; NMOS bias gates to vss
XMDL ibl  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMDT ntd  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMDNA na  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ; boost mirror off
XMDP vbp  pdb  vdda vdda sg13_lv_pmos w=0.5u l=0.13u ; PMOS bias gates to vdda: MPL, MTP, MFA/MFB off
XMDC vbpc pdb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMDQ vbpl pdb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMDF fa   pdb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; fold node to vdda: MQA off
.ends jb_pstat
