* jb_integ: integrator of the Jabot-redox channel (IHP SG13G2 lv MOS, vdda 1.08..1.32 V)
*
* NMOS-input wide-swing folded-cascode OTA with C_INT = 3 pF (cap_cmim) between X (inn) and vo (out),
* and a T-switch reset across C_INT. Red-ox current flows into X and integrates on C_INT (vo falls);
* a DAC packet takes charge from X and vo rises.
*
* Ports
*   vdda vss  supply
*   inp       vref (0.6 V), the OTA's non-inverting input; also the T-switch shunt level
*   inn       X, the picoamp node: inverting input and top plate (PLUS) of C_INT
*   out       vo, integrator output, 0.35..0.85 V at vdda 1.08 V
*   cfb       feedback side of C_INT (its MINUS plate) and of the reset switch; tied to out in the
*             channel, kept apart only so that the stability bench can put its loop probe there
*   rst       high (vdda level): reset, X -[S1]- m -[S2]- vo closed, C_INT discharged, OTA a follower
*             low: integrate, S1/S2 open and m shunted to inp, so S1 sees ~0 V across it
*   ib        bias current 0.5 uA flowing INTO this pin (from jb_bias); own NMOS diode terminates it
*   pd        high (vdda level): every current of the block off; X and out held at inp through the reset
*             switch and a clamp on its middle node
*
* Budget (tt, 1.2 V, 27 C): 12 uA from vdda. Tail 5 uA, each folding source 5 uA (2.5 uA pair half
* plus 2.5 uA cascode branch, so either cascode branch keeps current while the pair fully slews),
* bias legs 3 x 0.5 uA. A0 >= 70 dB, PM >= 45 deg at feedback 0.75, X gate leakage <= 5 pA at ff 70 C.
*
.subckt jb_integ vdda vss inp inn out cfb rst ib pd

* ---- control: own inverters on vdda (rstb for the T-switch, pdb for the PMOS bias clamps)
xirn  rstb rst vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xirp  rstb rst vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xipn  pdb  pd  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xipp  pdb  pd  vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* ---- bias: ib terminated by an NMOS diode, mirrored 10x to the tail and 1x to three bias legs
xmnb  ib   ib   vss  vss  sg13_lv_nmos w=1u  l=4u        ; diode for 0.5 uA, L = 4 um: mirror matching
xmnt  tail ib   vss  vss  sg13_lv_nmos w=12u l=4u ng=12  ; tail 6 uA: 12 fingers of the 1u diode (narrow-width Vth matched)
xmb1  vbp  ib   vss  vss  sg13_lv_nmos w=1u  l=4u        ; 0.5 uA into the PMOS low-voltage-cascode diode
xmb2  vbpc ib   vss  vss  sg13_lv_nmos w=1u  l=4u        ; 0.5 uA into the PMOS cascode-bias diode
* PMOS source bias: low-voltage cascode diode, so MPB sits at the same Vds (~0.12 V) as the folding sources
xmpb  sbp  vbp  vdda vdda sg13_lv_pmos w=9u  l=4u        ; 1/8 of a folding source
xmpbc vbp  vbpc sbp  vdda sg13_lv_pmos w=12u l=2u ng=2   ; 1/2 of a PMOS cascode
* PMOS cascode bias: long narrow diode, Vsg ~ Vsg(cascode) + 0.12 V (ratio of current density ~30)
xmpc  vbpc vbpc vdda vdda sg13_lv_pmos w=1.5u l=3u
* NMOS cascode bias: PMOS mirror leg (0.5 uA) into a long narrow NMOS diode, Vgs ~ Vgs(cascode) + 0.15 V
xmb3  vbnc vbp  vdda vdda sg13_lv_pmos w=9u  l=4u
xmnc  vbnc vbnc vss  vss  sg13_lv_nmos w=0.5u l=8u

* ---- pd clamps: NMOS mirror gates to vss, PMOS gates to vdda, so no leg conducts
xpd1  ib   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xpd2  vbnc pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xpd3  vbp  pdb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xpd4  vbpc pdb  vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* ---- input pair: 16u/3u, 2.5 uA each, weak inversion (gm ~58 uS); 48 um^2 for 1/f noise; at this
*      W/L the gate-channel and gate-drain-overlap tunnelling of the X device nearly cancel (|Ig| < 2 pA
*      at tt and at ff 70 C), a smaller W/L raises Vgs and the gate leakage on X tenfold
xm1   f1   inn  tail vss  sg13_lv_nmos w=16u l=3u ng=2   ; X side: its fold node feeds the output branch
xm2   f2   inp  tail vss  sg13_lv_nmos w=16u l=3u ng=2

* ---- folding sources (5 uA) and PMOS cascodes (2.5 uA)
xmp1  f1   vbp  vdda vdda sg13_lv_pmos w=63u l=4u ng=7   ; weak-moderate inversion: Vds ~0.12 V leaves swing
xmp2  f2   vbp  vdda vdda sg13_lv_pmos w=63u l=4u ng=7   ;   L = 4 um: 1/f noise (gm_p ~ gm_in)
xmp3  out  vbpc f1   vdda sg13_lv_pmos w=24u l=2u ng=4
xmp4  o1   vbpc f2   vdda sg13_lv_pmos w=24u l=2u ng=4

* ---- NMOS wide-swing cascode mirror (2.5 uA)
xmn3  o1   vbnc n1   vss  sg13_lv_nmos w=10u l=2u ng=2
xmn4  out  vbnc n2   vss  sg13_lv_nmos w=10u l=2u ng=2
xmn1  n1   o1   vss  vss  sg13_lv_nmos w=2u  l=4u        ; strong-ish inversion: low gm, low noise
xmn2  n2   o1   vss  vss  sg13_lv_nmos w=2u  l=4u

* ---- integrating capacitor, 3 pF: 1.5 fF/um^2 * 44.67^2 + 40 aF/um * 178.7 = 3.000 pF (typ)
xcint inn  cfb  cap_cmim w=44.67u l=44.67u

* ---- capacitance from X to vss, 1 pF cap_cmim: keeps the loop's feedback factor <= 0.75 when X carries
*      nothing else (phase 2 with bit = 0, the electrode cut off, or TEST): with C_INT, the OTA's gate and
*      ~10 fF of wiring alone, X's feedback is ~0.9 and the phase margin was 8..19 deg (stab_integ's deck
*      with con low in TEST, tt/ss_cold/ff_hot); with it 58..61 deg (jb_integ_tb, X alone). cmim: no junction
xcx   inn  vss  cap_cmim w=25.5u l=25.5u

* ---- reset T-switch: X -[S1]- m -[S2]- cfb (= out), m shunted to inp while open
* S1 on X: minimum TG, its X-side diffusions are the only junctions on X (leakage)
xs1n  inn  rst  m    vss  sg13_lv_nmos w=0.3u l=0.13u
xs1p  inn  rstb m    vdda sg13_lv_pmos w=0.3u l=0.13u
* S2 on vo: TG over the whole output range
xs2n  m    rst  cfb  vss  sg13_lv_nmos w=1u   l=0.13u
xs2p  m    rstb cfb  vdda sg13_lv_pmos w=1u   l=0.13u
* shunt m -> inp while integrating
xshn  m    rstb inp  vss  sg13_lv_nmos w=0.5u l=0.13u
xshp  m    rst  inp  vdda sg13_lv_pmos w=0.5u l=0.13u
* pd clamp m -> inp: in pd rst is high (S1, S2 closed) and the OTA is off, so any current into X lifts
* X and vo together (the red-ox current, 0.84 V at 100 nA, before the electrode was held off X through
* the hold; in TEST the test current still) and the OTA's start-up after pd release slewed them back
* while the comparators' preamps came up (a simulator stop: failure notes, cause 13). Clamped here,
* X and vo wait at vref. On m, not X: no junction of its own on X; a TG, since neither device alone is
* firmly on at 0.6 V with 1.08 V of gate drive (ss_cold); 100 nA drops a few mV across it and S1
xpcn  m    pd   inp  vss  sg13_lv_nmos w=0.3u l=0.13u
xpcp  m    pdb  inp  vdda sg13_lv_pmos w=0.3u l=0.13u

.ends jb_integ
