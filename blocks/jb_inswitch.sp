* jb_inswitch: the input T-switches on the picoamp node X of Jabot-redox.
* Two paths end on X, each a T: outer switch, middle node, inner (X-side) switch, and a shunt that
* holds the middle node at vref whenever the inner switch is open, so every open switch on X sees
* ~0 V and leaks only through the junctions of its X-side diffusion (architecture, principle 3).
*   electrode path: we -[outer, always on]- me -[inner, on when tst = 0]- x ; me -[shunt, on when tst = 1]- vref
*   test path:      rt -[outer, on when tst]- mt -[inner, on when tst = 1]- x ; mt -[shunt, on when tst = 0]- vref
* In TEST the electrode's outer switch stays on with its shunt, so the working electrode is held at vref.
* Ports: vdda vss (gate and body levels), we (working electrode pin), rt (from jb_rtest), x (picoamp node),
*        vref (0.6 V), tst/tstb (test level and complement, from jb_clkgen).
* Budget: R_on of the electrode path <= 10 kOhm at ss_cold; X-side diffusion as small as that allows.
* Transmission gates everywhere a node sits at mid-rail: at 0.6 V and 1.08 V an NMOS alone has ~0.5 V of
* gate drive and R_on ~50 kOhm for 4 um (hand run at ss), so the PMOS carries most of the conduction.
.subckt jb_inswitch vdda vss we rt x vref tst tstb

* ---- electrode path: outer switch, always on (gates tied to the rails) ----
* W = 8 um PMOS + 4 um NMOS: ~4 kOhm at ss 1.08 V, half the path's 10 kOhm budget
xeop we   vss  me   vdda sg13_lv_pmos w=8u l=0.13u ng=2
xeon we   vdda me   vss  sg13_lv_nmos w=4u l=0.13u ng=2
* ---- electrode path: inner switch (X side), on in measuring mode ----
* same size as the outer one for R_on; two fingers share the drain on X, halving its diffusion
xeip x    tst  me   vdda sg13_lv_pmos w=8u l=0.13u ng=2
xein x    tstb me   vss  sg13_lv_nmos w=4u l=0.13u ng=2
* ---- electrode path: shunt of the middle node to vref, on in TEST (holds we at vref) ----
* small: it carries only the electrode's current in TEST (<= 100 nA), R_on ~20 kOhm is plenty
xesp me   tstb vref vdda sg13_lv_pmos w=1u l=0.13u
xesn me   tst  vref vss  sg13_lv_nmos w=1u l=0.13u

* ---- test path: outer switch, on in TEST; it sits in series with 2.2 MOhm, so minimum size ----
xtop rt   tstb mt   vdda sg13_lv_pmos w=0.5u l=0.13u
xton rt   tst  mt   vss  sg13_lv_nmos w=0.5u l=0.13u
* ---- test path: inner switch (X side), on in TEST; minimum size for the least X-side junction ----
xtip x    tstb mt   vdda sg13_lv_pmos w=0.5u l=0.13u
xtin x    tst  mt   vss  sg13_lv_nmos w=0.5u l=0.13u
* ---- test path: shunt of its middle node to vref, on in measuring mode ----
xtsp mt   tst  vref vdda sg13_lv_pmos w=0.5u l=0.13u
xtsn mt   tstb vref vss  sg13_lv_nmos w=0.5u l=0.13u
.ends jb_inswitch
