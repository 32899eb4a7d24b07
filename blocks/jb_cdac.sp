* jb_cdac: the one-bit charge DAC of Jabot-redox.
* C_DAC ~ 500 fF of cap_cmim, four 125 fF units in a 2 x 2 common-centroid array inside a ring of
* twelve dummy units (plates tied to vss). Phase 1 (dis high): the top plate t is discharged to vss.
* Phase 2 with bit = 1 (con high): t is connected to X through a T-switch and takes Q = C_DAC * V(X)
* (~0.3 pC) from X. With bit = 0 the X-side switch never closes, so no DAC charge moves and neither
* the OTA's offset nor supply ripple on X can make a zero error (architecture, principle 2).
* I_FS = C_DAC * vref * fs = 115 nA at typical (design review R2).
* Ports: vdda vss (gate and body levels), vref (0.6 V, the T-switch shunt), x (picoamp node),
*        dis (phase 1), con/conb (phase 2 AND bit AND NOT rst, and its complement, ~100 ns turn-on
*        ramps: the series switches), cf/cfb (the same with fast edges: the shunt, open before the
*        series switches start to conduct; all from jb_clkgen).
.subckt jb_cdac vdda vss vref x dis con conb cf cfb

* ---- capacitor array: 4 x 125 fF, top plate (PLUS, Metal3) switched, bottom plate on vss ----
* unit 9.13 um x 9.13 um: 1.5 fF/um^2 x 83.4 um^2 + 40 aF/um x 36.5 um = 126.5 fF at typical
xcu1 t vss cap_cmim w=9.13u l=9.13u
xcu2 t vss cap_cmim w=9.13u l=9.13u
xcu3 t vss cap_cmim w=9.13u l=9.13u
xcu4 t vss cap_cmim w=9.13u l=9.13u
* dummy ring: twelve units around the 2 x 2 core, both plates on vss (edge effects fall on them)
xcd1  vss vss cap_cmim w=9.13u l=9.13u
xcd2  vss vss cap_cmim w=9.13u l=9.13u
xcd3  vss vss cap_cmim w=9.13u l=9.13u
xcd4  vss vss cap_cmim w=9.13u l=9.13u
xcd5  vss vss cap_cmim w=9.13u l=9.13u
xcd6  vss vss cap_cmim w=9.13u l=9.13u
xcd7  vss vss cap_cmim w=9.13u l=9.13u
xcd8  vss vss cap_cmim w=9.13u l=9.13u
xcd9  vss vss cap_cmim w=9.13u l=9.13u
xcd10 vss vss cap_cmim w=9.13u l=9.13u
xcd11 vss vss cap_cmim w=9.13u l=9.13u
xcd12 vss vss cap_cmim w=9.13u l=9.13u

* ---- phase-1 discharge of the top plate to vss ----
* NMOS 1 um at full gate drive: ~2 kOhm, 500 fF discharges in a few ns of a 1.3 us phase
xdis t dis vss vss sg13_lv_nmos w=1u l=0.13u

* ---- phase-2 T-switch between t and X ----
* X-side gate: PMOS 2 um + NMOS 1 um, ~15 kOhm at ss: the packet settles (tau ~ 8 ns) far inside the
* phase; small so that its X-side junction leaks little and its channel charge (~1 fC) is 0.3 % of Q,
* partly cancelled between the NMOS and the PMOS
xxp  x    conb m    vdda sg13_lv_pmos w=2u l=0.13u
xxn  x    con  m    vss  sg13_lv_nmos w=1u l=0.13u
* plate-side gate: twice the X-side one, it sees the whole 0..0.6 V swing of t
xtp  m    conb t    vdda sg13_lv_pmos w=4u l=0.13u
xtn  m    con  t    vss  sg13_lv_nmos w=2u l=0.13u
* shunt of the middle node to vref while the T is open (bit = 0, or phase 1); driven by the fast copies,
* so it opens at the clock edge, before the slow con/conb ramps let the series switches conduct
xsp  m    cf   vref vdda sg13_lv_pmos w=0.5u l=0.13u
xsn  m    cfb  vref vss  sg13_lv_nmos w=0.5u l=0.13u
.ends jb_cdac
