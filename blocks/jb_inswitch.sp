* jb_inswitch: the input switches on the picoamp node X of Jabot-redox.
*
* Electrode path: a PMOS and an NMOS between we and X, open from the start of phase 2 (dis falling)
*   for t_iso (0.28 us ff_hot .. 0.37 us ss_cold), closed the rest of the cycle in measuring mode.
*   While a DAC packet lands, X is cut off from the electrode: the OTA alone restores X, so no packet
*   charge is parked on Cp (100 pF behind ~12 kOhm draws ~23 % of each packet at MHz, and the
*   potentiostat's loop gives it back only over ~20 us; review of the first landing, F3). The faradaic
*   current meanwhile charges the cell and flows into X once the switch closes, well before the strobe;
*   the switch opens and closes every cycle whatever the bit, so what it delays is the same each cycle.
*   Both ends of the switch lie on X's net (X, we, Cp's plate), so its switching charge returns within
*   the cycle and makes no offset.
*   In TEST the switch stays open and a shunt holds we at vref, so the open switch sees ~0 V.
* Test path (T): rt -[outer]- mt -[inner, X side]- x ; mt -[shunt to vref]- while not in TEST.
*
* Leakage into X (gate tunnelling dominates the junctions here): the electrode PMOS sits in an n-well
* tied to vref, not vdda. Its source and drain then see 0 V to the well (no junction leakage), and
* without body effect it conducts 2.5x better at ss_cold (18.7 vs 47.9 kOhm um), so it needs 2.5x
* less width, hence less gate tunnelling. The well-to-substrate junction leaks into vref, not X.
*
* Ports: vdda vss (gate and body levels), we (working electrode pin), rt (from jb_rtest), x (picoamp
*        node), vref (0.6 V, shunt level and the electrode PMOS's well), tst/tstb (test level and its
*        complement), dis (phase 1, from jb_clkgen; the same net as jb_cdac's dis).
* Budget: 100 nA moves the working electrode's mean potential by <= 1 mV (R_on and the isolation window
*        together; jb_cdac_tb's we_shift_mv: 1.2 mV tt, 1.8 mV ss_cold, 0.85 mV ff_hot, not met at
*        ss_cold); leakage on X's net (this block) <= 10 pA at ff_hot. Supply: ~0.23 uA at tt, mostly
*        charging C_d and the rhigh's own capacitance each cycle.
.subckt jb_inswitch vdda vss we rt x vref tst tstb dis

* ---- gate of the electrode switch ----
* The switch opens when phase 1 ends (dis falls) and closes again t_iso later, once the packet has
* landed and the OTA has restored X; t_iso is the delay of dis through rhigh into cap_cmim (0.33 us at
* tt, jb_inswitch_tb). Cutting the electrode off for all of phase 2 would let the potentiostat's output (soft at the
* clock rate) lift the cell by ~10 mV at 100 nA while the faradaic current has nowhere to go, a ~10 mV
* shift of the working electrode's mean potential (unit bench, ss_cold); the shift grows with t_iso^2.
*   disb = not dis ; dly = disb through R_d C_d ; disd = dis delayed (long-L inverter: slow input,
*   little crowbar current) ; nd = not disd
*   ge = not( tstb and (dis or nd) ): low (switch on) in measuring mode except from dis falling to disd
*   falling. In TEST ge stays high.
xi1p disb dis  vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi1n disb dis  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* R_d 0.5 x 680 um rhigh (~2.2 MOhm tt) into C_d 0.2 pF: tau ~0.6 us with the resistor's own
* capacitance; rhigh's spread (1.3:1 cold, 0.7:1 hot) moves t_iso the way the OTA's settling moves
xrd  disb dly  vss  rhigh w=0.5u l=680u
xcd  dly  vss  cap_cmim w=11.5u l=11.5u
xi2p disd dly  vdda vdda sg13_lv_pmos w=0.3u l=10u
xi2n disd dly  vss  vss  sg13_lv_nmos w=0.3u l=20u
xi3p nd   disd vdda vdda sg13_lv_pmos w=0.3u l=2u
xi3n nd   disd vss  vss  sg13_lv_nmos w=0.3u l=2u
* OAI21: pull-down tstb in series with (dis || nd); pull-up tstb || (dis in series with nd). L = 0.5 um:
* ge moves in ~10 ns, so the switch's charge and the cell's catch-up current arrive gently (with 0.13 um
* devices here jb_cdac_tb stopped at a reconnection at tt, "timestep too small"; now it completes)
xgn1 ge   tstb gn   vss  sg13_lv_nmos w=0.5u l=0.5u
xgn2 gn   dis  vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xgn3 gn   nd   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xgp1 ge   tstb vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xgp2 ge   dis  gp   vdda sg13_lv_pmos w=0.6u l=0.5u
xgp3 gp   nd   vdda vdda sg13_lv_pmos w=0.6u l=0.5u

* ---- electrode path: PMOS (n-well at vref) and NMOS in parallel ----
* PMOS 4 um: 4.5 kOhm at ss_cold (1.08 V, 0 C), 2.2 kOhm tt; the NMOS adds little conduction at
* ss_cold (0.48 V of gate drive) but, on, its gate tunnels into X what the PMOS's gate draws out of it:
* 4 um PMOS on alone leaks -28 pA at ff_hot (-7 pA/um, gate at 0 V, channel at 0.6 V), the NMOS
* +6 pA/um at 1.32 V. Off: PMOS gate at vdda, NMOS gate at vss; ~2 pA/um flow at 50 mV across even at
* ff_hot, so X's dip during a packet pulls nothing from Cp. Two fingers each, sharing the drain on X.
xei  x    ge   we   vref sg13_lv_pmos w=4u l=0.13u ng=2
xein x    gen  we   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xgip gen  ge   vdda vdda sg13_lv_pmos w=0.6u l=0.5u
xgin gen  ge   vss  vss  sg13_lv_nmos w=0.3u l=0.5u
* ---- electrode shunt: we -> vref in TEST (holds the working electrode) ----
* PMOS with its well at vref too: 37 kOhm at ss_cold; small, its we side is on X's net in measuring mode
xes  we   tstb vref vref sg13_lv_pmos w=0.5u l=0.13u

* ---- test path: outer switch, on in TEST, in series with jb_rtest's 2.2 MOhm. Its well stays at vdda
*      (rt follows vforce, which may sit anywhere when not testing); 2 um PMOS: ~24 kOhm at ss_cold.
*      Its leakage goes to vref through the shunt, never to X ----
xtop rt   tstb mt   vdda sg13_lv_pmos w=2u l=0.13u
xton rt   tst  mt   vss  sg13_lv_nmos w=0.5u l=0.13u
* ---- test path: inner switch (X side), on in TEST: PMOS with its well at vref, 37 kOhm at ss_cold
*      (1.7 % of jb_rtest); off in measuring mode with its gate at vdda ----
xtip x    tstb mt   vref sg13_lv_pmos w=0.5u l=0.13u
* ---- test path: shunt of its middle node to vref, on in measuring mode ----
xtsp mt   tst  vref vdda sg13_lv_pmos w=0.5u l=0.13u
xtsn mt   tstb vref vss  sg13_lv_nmos w=0.5u l=0.13u
.ends jb_inswitch
