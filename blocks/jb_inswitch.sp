* jb_inswitch: the input switches on the picoamp node X of Jabot-redox.
*
* Electrode path: PMOS and NMOS switches between we and X, open from the start of phase 2 (ck falling)
*   for t_iso, closed the rest of the cycle in measuring mode.
*   While a DAC packet lands, X is cut off from the electrode: the OTA alone restores X, so no packet
*   charge is parked on Cp (100 pF behind ~12 kOhm draws ~23 % of each packet at MHz, and the
*   potentiostat's loop gives it back only over ~20 us; review of the first landing, F3). The faradaic
*   current meanwhile charges the cell and flows into X once the switch closes, well before the strobe;
*   the switch opens and closes every cycle whatever the bit, so what it delays is the same each cycle.
*   Both ends of the switch lie on X's net (X, we, Cp's plate), so its switching charge returns within
*   the cycle and makes no offset.
*   In TEST and through the reset hold (eo high) the switch stays open and a shunt holds we at vref, so
*   the open switch sees ~0 V: while the potentiostat brings the cell up after power-up or pd release,
*   Cp's charging current flows through the shunt into vref, not through X into the integrator, which
*   waits in reset with X at vref (a 500 pF Cp dragged X 0.1 V below vref and the OTA, slewing into the
*   reset switch, came out of its slew within one long step: failure notes, cause 14).
* Test path (T): rt -[outer]- mt -[inner, X side]- x ; mt -[shunt to vref]- while not in TEST.
*
* Leakage into X (gate tunnelling dominates the junctions here): the electrode PMOS sits in an n-well
* tied to vref, not vdda. Its source and drain then see 0 V to the well (no junction leakage), and
* without body effect it conducts 2.5x better at ss_cold (18.7 vs 47.9 kOhm um), so it needs 2.5x
* less width, hence less gate tunnelling. The well-to-substrate junction leaks into vref, not X.
*
* Ports: vdda vss (gate and body levels), we (working electrode pin), rt (from jb_rtest), x (picoamp
*        node), vref (0.6 V, shunt level and the electrode PMOS's well), tst/tstb (test level and its
*        complement: the test path), eo/eob (electrode off: high in TEST and through the reset hold, and
*        its complement: the electrode path), ckb (the clock inverted, from jb_clkgen).
* Budget: 100 nA moves the working electrode's mean potential by <= 1 mV (R_on and the isolation window
*        together; jb_cdac_tb's we_shift_mv: 1.2 mV tt, 1.8 mV ss_cold, 0.85 mV ff_hot, not met at
*        ss_cold); leakage on X's net (this block) <= 10 pA at ff_hot. Supply: ~0.23 uA at tt, mostly
*        charging C_d and the rhigh's own capacitance each cycle.
.subckt jb_inswitch vdda vss we rt x vref tst tstb eo eob ckb

* ---- the electrode switch's timing: no gate that snaps after a delay ----
* Two switches in parallel between we and X, each driven so that it turns off at an edge of the clock
* (fast, where the simulator's step is short) and on again along a slow ramp that drives its gate and
* nothing else: no node jumps by a volt inside a long step (review of the first landing, F1; the first
* cut here, an RC delay into an inverter and an OAI gate, stopped the channel's transient at tt there).
*   A (xea, xean): on through phase 1 (ck high), off at once when phase 1 ends.
*   B (xeb, xebn): gates ramp through R_r C_r from the clock: off through phase 1 and the start of phase
*     2, on from t_iso after phase 1 ends, when its gate r has decayed below ~vref - |Vtp| (~1.6 tau).
* The switch is thus open from the end of phase 1 for t_iso, once the packet has landed and the OTA has
* restored X. Cutting the electrode off for all of phase 2 would let the potentiostat's output (soft at
* the clock rate) lift the cell by ~10 mV at 100 nA while the faradaic current has nowhere to go (unit
* bench, ss_cold); the shift grows with t_iso^2. With eo high both stay off.
*   sa  = not(ck and not eo)   : A's PMOS gate (low = on)      sab = not sa : A's NMOS gate
*   sr  = ck or eo             : through R_r C_r to r, B's PMOS gate; srb = not sr, through R_r C_r to rb
* The gates switch only at clock edges and eo changes; L = 0.5 um keeps their edges at ~ns.
xsb1  sab  ckb  sbn  vdda sg13_lv_pmos w=1.2u l=0.5u     ; sab = NOR(ckb, eo): A's NMOS gate
xsb0  sbn  eo   vdda vdda sg13_lv_pmos w=1.2u l=0.5u
xsb2  sab  ckb  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xsb3  sab  eo   vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xsa1  sa   sab  vdda vdda sg13_lv_pmos w=0.6u l=0.5u     ; sa = not sab: A's PMOS gate
xsa2  sa   sab  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xcsa  sa   vss  cap_cmim w=3u l=3u                      ; 14 fF each: edges of ~0.5 ns, not 0.2
xcsab sab  vss  cap_cmim w=3u l=3u
xsr1  sr   ckb  vdda vdda sg13_lv_pmos w=0.6u l=0.5u     ; sr = NAND(ckb, eob) = ck or eo
xsr2  sr   eob  vdda vdda sg13_lv_pmos w=0.6u l=0.5u
xsr3  sr   ckb  srn  vss  sg13_lv_nmos w=0.6u l=0.5u
xsr4  srn  eob  vss  vss  sg13_lv_nmos w=0.6u l=0.5u
xsrb1 srb  sr   vdda vdda sg13_lv_pmos w=0.6u l=0.5u     ; srb = not sr
xsrb2 srb  sr   vss  vss  sg13_lv_nmos w=0.3u l=0.5u
* R_r 0.5 x 330 um rhigh (~1.1 MOhm tt) into C_r 0.2 pF cap_cmim: tau ~0.22 us, t_iso ~0.35 us;
* rhigh's spread (1.3:1 cold, 0.7:1 hot) moves t_iso the way the OTA's settling moves.
* Each R_r written as its PCell draws it (layout/jb_inswitch.py): ten stripes of l = 32.39 um joined by
* nine bends (b = 9); the kit's model reads leff = 10 x 32.39 + 9 x (2/1.85 x 0.46 + 0.18) = 330.0 um,
* the straight 330 um of the first cut.
xrr   sr   r    vss  rhigh w=0.5u l=32.39u b=9
xcr   r    vss  cap_cmim w=11.5u l=11.5u
xrrb  srb  rb   vss  rhigh w=0.5u l=32.39u b=9
xcrb  rb   vss  cap_cmim w=11.5u l=11.5u

* ---- electrode path: PMOS (n-well at vref) and NMOS pairs in parallel ----
* Each PMOS 4 um: 4.5 kOhm at ss_cold (1.08 V, 0 C), 2.2 kOhm tt. The NMOS add little conduction at
* ss_cold (0.48 V of gate drive) but, on, their gates tunnel into X what the PMOS's gates draw out of
* it: a 4 um PMOS on alone leaks -28 pA at ff_hot (-7 pA/um, gate at 0 V, channel at 0.6 V), the NMOS
* +6 pA/um at 1.32 V. A and B are each on for about half of the cycle, so together they tunnel about
* as one switch that is always on. Two fingers each, sharing the drain on X.
xea   x    sa   we   vref sg13_lv_pmos w=4u l=0.13u ng=2
xean  x    sab  we   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xeb   x    r    we   vref sg13_lv_pmos w=4u l=0.13u ng=2
xebn  x    rb   we   vss  sg13_lv_nmos w=4u l=0.13u ng=2
* ---- electrode shunt: we -> vref in TEST and through the hold (holds the working electrode) ----
* PMOS with its well at vref too: 37 kOhm at ss_cold; small, its we side is on X's net in measuring mode
xes  we   eob  vref vref sg13_lv_pmos w=0.5u l=0.13u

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
