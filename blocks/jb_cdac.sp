* jb_cdac: the one-bit charge DAC of Jabot-redox.
* C_DAC ~ 500 fF of cap_cmim, four 125 fF units in a 2 x 2 common-centroid array inside a ring of
* twelve dummy units (plates tied to vss). Phase 1 (dis high): the top plate t is discharged to vss.
* Phase 2 with bit = 1 (con high): t is connected to X through a T-switch and a 77 kOhm rppd resistor
* and takes Q = C_DAC * V(X) (~0.3 pC) from X with a time constant of ~50 ns, while jb_inswitch keeps
* the electrode off X (its t_iso, ~0.3 us from the start of phase 2). With bit = 0 the X-side switch
* never closes, so no DAC charge moves and neither the OTA's offset nor supply ripple on X can make a
* zero error (architecture, principle 2).
* I_FS = C_DAC * vref * fs = 115 nA at typical (design review R2).
* Ports: vdda vss (gate and body levels), vref (0.6 V, the T-switch shunt), x (picoamp node),
*        dis (phase 1), con/conb (phase 2 AND bit AND NOT rst, and its complement, with slow turn-on
*        ramps: the series switches), cf/cfb (the same with fast edges: the shunt, open before the
*        series switches start to conduct; all from jb_clkgen).
.subckt jb_cdac vdda vss vref x dis con conb cf cfb

* ---- capacitor array: 4 x 121 fF, top plate (PLUS, TopMetal1) switched, bottom plate on vss ----
* unit 8.94 um x 8.94 um: 1.5 fF/um^2 x 79.9 um^2 + 40 aF/um x 35.8 um = 121.3 fF at typical (485.3 fF
* drawn). Trimmed twice, so that the packet the channel moves aims at the reading's scale, 506.0 fF x vref
* (benches/rig_channel.inc): from 9.13 um (506.0 fF) to 9.07 um, since the switches' drains on t and their
* channel charge added ~1.3 % to each packet (CI at 1587b83: 78.98 nA for 80 nA, tt); then to 8.94 um for
* the drawn array (layout/jb_cdac.py), whose extracted plate net t carries 14.2 fF more to vss (the TopMetal2
* square, the vias and, by Magic's rule, ~9 fF of the top plates' fringe to their bottom plates, which the
* cap_cmim model's perimeter term may already hold): the packet read 310.6 fC drawn against 302.2 fC on
* the schematic (bench cdac at tt, 9.07 um). The dummies keep the units' size.
xcu1 t vss cap_cmim w=8.94u l=8.94u
xcu2 t vss cap_cmim w=8.94u l=8.94u
xcu3 t vss cap_cmim w=8.94u l=8.94u
xcu4 t vss cap_cmim w=8.94u l=8.94u
* dummy ring: twelve units around the 2 x 2 core, both plates on vss (edge effects fall on them)
xcd1  vss vss cap_cmim w=8.94u l=8.94u
xcd2  vss vss cap_cmim w=8.94u l=8.94u
xcd3  vss vss cap_cmim w=8.94u l=8.94u
xcd4  vss vss cap_cmim w=8.94u l=8.94u
xcd5  vss vss cap_cmim w=8.94u l=8.94u
xcd6  vss vss cap_cmim w=8.94u l=8.94u
xcd7  vss vss cap_cmim w=8.94u l=8.94u
xcd8  vss vss cap_cmim w=8.94u l=8.94u
xcd9  vss vss cap_cmim w=8.94u l=8.94u
xcd10 vss vss cap_cmim w=8.94u l=8.94u
xcd11 vss vss cap_cmim w=8.94u l=8.94u
xcd12 vss vss cap_cmim w=8.94u l=8.94u

* ---- phase-1 discharge of the top plate to vss ----
* NMOS 0.5 um at full gate drive: ~4 kOhm, 500 fF discharges in ~10 ns of a 1.3 us phase. Small, since
* whatever sits on t at 0 V joins the packet (its drain) and its channel charge, left on t as dis falls,
* starts the plate below 0 V (1 um: -2 mV, +0.3 % of the packet, channel at tt). L stays at 0.13 um: in
* phase 2 it holds off 0.6 V, and at ff_hot a 0.5 um long device leaks 5.2 nA against 0.63 nA (the
* kit's halo implants lower Vth of longer devices)
xdis t dis vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- phase-2 path from X to the plate: X-side switch, series resistor, plate-side switch ----
* A packet that lands in ~8 ns pulls X down by ~260 mV and the OTA slews (review of the first landing,
* F3). A rppd resistor sets the path's time constant to ~50 ns at tt, ~60 ns at ss_cold (rppd spreads
* only +-10 %; rhigh 1.3:1 cold against 0.7:1 hot): the packet peaks at ~5 uA, X dips 45..85 mV and is
* back within ~0.3 mV after ~0.3 us, before jb_inswitch puts the electrode back on X (t_iso), and the
* packet is complete to < 1e-4 long before con falls. A slower packet (100..200 ns) does not help by
* itself: whatever X does while the electrode is on it, Cp takes a share (~23 % of each packet at
* tt) that the potentiostat's loop returns only over ~20 us (unit bench, scan of the series R).
* X-side switch: one PMOS in an n-well tied to vref (no junction leakage to its well, no body effect):
* 1 um is ~19 kOhm at ss_cold, part of the path's resistance; off, its gate at vdda.
xxp  x    conb m    vref sg13_lv_pmos w=1u l=0.13u
* series resistor between the two switches: with the T open, both its ends sit at vref (shunt on m),
* so its capacitance to the substrate carries no charge from cycle to cycle.
* 0.5 x 150 um: 77 kOhm tt (255 Ohm/sq), ~9 fF to the substrate. Written as its PCell draws it
* (layout/jb_cdac.py): six stripes of l = 24.39 um joined by five bends (b = 5); the kit's model reads
* leff = 6 x 24.39 + 5 x (2/1.85 x 0.506 + 0.18) = 149.98 um, the straight 150 um of the first cut.
xrs  m    m2   vss  rppd w=0.5u l=24.39u b=5
* plate-side gate: TG, it sees the whole 0..0.6 V swing of t; ~10 kOhm at ss_cold beside the 77 kOhm,
* and half the first cut's size: its t-side drains join the packet (a 1 % larger packet at 2u/1u)
xtp  m2   conb t    vdda sg13_lv_pmos w=1u l=0.13u
xtn  m2   con  t    vss  sg13_lv_nmos w=0.5u l=0.13u
* shunt of the middle node to vref while the T is open (bit = 0, or phase 1); driven by the fast copies,
* so it opens at the clock edge, before the con/conb ramps let the series switches conduct
xsp  m    cf   vref vdda sg13_lv_pmos w=0.5u l=0.13u
xsn  m    cfb  vref vss  sg13_lv_nmos w=0.5u l=0.13u
.ends jb_cdac
