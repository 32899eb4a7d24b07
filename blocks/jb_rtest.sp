* jb_rtest: the test-mode current resistor of Jabot-redox.
* In TEST the tester forces vforce 100 mV above the working node; the current through this
* resistor (about 46 nA at typical) flows through the test T-switch into the picoamp node X.
* Ports: vforce (tester pin), rt (to jb_inswitch's test path), vss (substrate of the poly bodies).
* Budget: the reading (0.1 V / R)(C_nom / C) must stay within 30..70 nA at every corner.
* rhigh alone spans 2.39:1 over the corners against the window's 2.33:1 (design review R1):
* rhigh (-2300 ppm/K, 1020..1700 ohm/sq) in series with rppd (+-10 %, small tc) spans ~1.9:1.
.subckt jb_rtest vforce rt vss
* Split chosen from the kit's corners (hand runs of each resistor at 0.1 V): rhigh spans 1.96:1
* from ss 0 C to ff 70 C, rppd 1.21:1; 0.87 MOhm + 1.29 MOhm = 2.16 MOhm puts the reading at
* ~35 nA (ss, cap wcs), ~46 nA (tt), ~63 nA (ff, cap bcs): margin at both ends of the window.
* rhigh ~0.87 MOhm: w = 0.5 um, 10 segments of 26.4 um (b = 9 bends), 1360 ohm/sq at typical
xrh  vforce mid vss rhigh w=0.5u l=26.4u b=9
* rppd ~1.29 MOhm: w = 0.5 um, 20 segments of 126 um (b = 19 bends), 260 ohm/sq at typical
xrp  mid    rt  vss rppd  w=0.5u l=126u b=19
.ends jb_rtest
