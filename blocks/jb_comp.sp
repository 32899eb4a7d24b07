* jb_comp: clocked comparator of the Jabot-redox channel (IHP SG13G2 lv MOS, vdda 1.08..1.32 V)
*
* Continuous NMOS-input preamp (gain ~8, isolates the inputs from the latch's kick-back), StrongARM
* regenerative latch (reset while clk is low, decides on the rising edge), one inverter on each
* latch output, two transmission gates in master and slave on capacitors that pass the decision to
* the output at the falling edge and hold it for one cycle, output inverters. All own MOS, no
* standard cells. The StrongARM is the only regenerative loop, and it regenerates slowly (below): no
* flip inside one of the simulator's steps.
*
* The latch outputs d1/d2 see only their inverters' gates, equal whatever qb holds: a NAND SR latch
* on d1/d2 (first cut) loaded the side that would flip its output with a conducting stack and the other with
* a floating one, several mV of state-dependent offset at the latch input.
*
* Ports
*   vdda vss  supply
*   inp inn   inputs, common mode 0.35..0.85 V
*   clkb      the clock inverted (ckb from jb_clkgen: low in phase 1), full swing at vdda level (from the
*             digital supply, equal in value); the latch decides at its falling edge (clk rising)
*   q qb      q = 1 (qb = 0) when V(inp) > V(inn) + ~12.5 mV at a rising edge of clk; qb takes the
*             decision at the falling edge of clk that follows it (a few ns after), q one inverter later,
*             and both hold it to the next falling edge. The clock generator reads qb; q is the test point
*             that the benches read (the overrange flag ovr).
*   ib        bias current 0.5 uA flowing INTO this pin (from jb_bias); own NMOS diode terminates it
*   pd        high (vdda level): no static current, latch held in reset (lclk low), q low, qb high
*
* Budget (tt): 1.5 uA static from vdda (preamp tail 3 x ib); latch and logic draw only switching charge.
* Decides within ~0.6 us at 1 mV overdrive (the bit is used 1.3 us after the strobe), hysteresis < 5 mV,
* kick-back < 1 mV from 10 kOhm.
* Threshold: the input pair is drawn 3.6 um (inp) against 4.5 um (inn), so a bit (qb = 0) needs inp ~12.5 mV above
* inn. In the channel the bit is vref > vo + 12.5 mV: the integrator's reset level (vo = vref + the OTA's
* offset) reads as no bit, so zero input sets no bit after a reset (design review R5; the modes bench).
* Inside the loop the offset only moves vo's mean; on the overrange instance it raises the threshold by
* as much (vovr + 12.5 mV).
* Unit bench (benches/unit/jb_comp_tb.sp, CM 0.35/0.6/0.85 V) at tt, this cut: threshold 12.1, 12.6,
* 13.1 mV, no hysteresis, 1 mV decides in 415..424 ns (the held node m; the output takes it over at the falling
* edge, 1.30 us; 544..571 ns with the bench set to ss_cold by hand, kick-back 0.41 mV there), no wrong
* decision, kick-back <= 0.25 mV, 3.0..3.3 uA average, pd 2.9..3.0 nA. The second cut (one hold
* gate, 0.3/2 um lclk inverter): 408..417 ns, kick-back <= 0.046 mV. First cut at
* tt/ss_cold/ff_hot: 1 mV decided in 12..18 ns, kick-back <= 0.35 mV, 1.1..1.7 uA; pd 1..13 nA
* (leakage). Offset from mismatch: -10..+4 mV over 10 samples at tt (sigma ~4 mV, mostly the preamp's
* 4 um^2 pair and loads); inside the modulator loop it only moves vo's mean. No hysteresis with mismatch
* either. The unit-bench figures above predate the fourth cut's clock gate and tail (below), which the
* channel's runs measure.
*
.subckt jb_comp vdda vss inp inn clkb q qb ib pd

* ---- pd inverters (own, on vdda): pdb for the latch and its clock gate, pdba for the preamp's tail
*      switch alone, so the clock gate's edges that couple into pdb do not reach the tail (and the inputs)
xipn  pdb  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xipp  pdb  pd   vdda vdda sg13_lv_pmos w=0.3u l=0.5u     ; drives gates only; L = 0.5 um: low leakage in pd
xian  pdba pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xiap  pdba pd   vdda vdda sg13_lv_pmos w=0.3u l=0.5u

* ---- bias: ib into an NMOS diode, tail 3 x (same 1u finger as the diode)
xmb   ib   ib   vss  vss  sg13_lv_nmos w=1u l=4u         ; L = 4 um: mirror matching
xmt   tailm ib  vss  vss  sg13_lv_nmos w=3u l=4u ng=3    ; 1.5 uA, weak inversion: Vds > 0.1 V enough; at CM
*                                                          0.35 V it has less and gives 10 % (tt) to 22 % (ss) less
xts   tail pdba tailm vss sg13_lv_nmos w=1u l=0.13u      ; pd: second off device in the tail (the mirror alone
*                                                          leaked 7.6 nA at ff 70 C); ~5 mV drop in operation
xpd1  ib   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u    ; pd: mirror gate to vss, no current

* ---- preamp: NMOS pair, PMOS diode loads with a cross-coupled pair at 0.75 of their size
*      (load conductance gm_d - gm_c ~ gm_d / 4, gain ~8, no hysteresis since the ratio is < 1)
xm1   an   inp  tail vss  sg13_lv_nmos w=3.6u l=1u        ; weak inversion, Vgs ~0.2 V: works at CM 0.35 V;
*                                                            ~4 um^2: Vth mismatch sigma ~2 mV each
xm2   ap   inn  tail vss  sg13_lv_nmos w=4.5u l=1u        ; 1.25 x xm1: the threshold, ~12.5 mV (see above)
xmd1  an   an   vdda vdda sg13_lv_pmos w=2u l=2u
xmd2  ap   ap   vdda vdda sg13_lv_pmos w=2u l=2u
xmc1  an   ap   vdda vdda sg13_lv_pmos w=1.5u l=2u
xmc2  ap   an   vdda vdda sg13_lv_pmos w=1.5u l=2u
* kick-back filter: 150 fF on each preamp output (1.5 fF/um^2 * 100 um^2 + perimeter) holds ap/an while
* the latch's internal nodes swing rail to rail; tau ~ 250 kOhm * 0.17 pF ~ 40 ns << half a clock period
xcan  an   vss  cap_cmim w=10u l=10u
xcap  ap   vss  cap_cmim w=10u l=10u

* ---- latch clock: lclk = NOR(clkb, pd) = clk and not pd, one gate after the clock line, and the
*      master-slave gates below take clkb itself as the complement (in pd the latch rests in reset, e1
*      low, and qi is held low, so clkb may toggle there). Every clock-driven gate of the channel sits one
*      or two stages after the clock pin, so the edges of one clock edge overlap inside the same few
*      simulator steps (review of the third landing, G1; the third cut's NAND and inverter here were two
*      more stages behind four in the clock generator). Edges ~0.5 ns; L = 0.5 um keeps the latch
*      clock's kick-back low (docs/failures.md, jb_comp)
xgn1  lclk clkb vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xgn2  lclk pd   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xgp1  lcp  pd   vdda vdda sg13_lv_pmos w=2u   l=0.5u
xgp2  lclk clkb lcp  vdda sg13_lv_pmos w=2u   l=0.5u

* ---- StrongARM latch: inputs ap (rises when inp > inn) and an; d1 falls when inp > inn
* Tail: a small clocked switch over a long, weak device that is always on (gate on pdb: off in pd). The
* third cut clocked the long device itself (0.3/8 um): at each rising edge its channel charge, taken from
* the floating tail node, pumped ns to 3.2 V and x1/x2 above vdda (a 53-cycle run of the channel at tt,
* every node saved), and the simulator spent steps and Newton iterations on the spike.
xlt   ns   lclk nt   vss  sg13_lv_nmos w=0.3u l=0.13u    ; clocked switch, small gate
xlts  nt   pdb  vss  vss  sg13_lv_nmos w=0.3u l=8u       ; weak tail (~1 uA), on unless pd
xl1   x1   ap   ns   vss  sg13_lv_nmos w=1u l=0.25u       ; small: its Cgd kicks ap/an; offset / preamp gain
xl2   x2   an   ns   vss  sg13_lv_nmos w=1u l=0.25u
* Regeneration: the trapezoidal rule turns a regenerating pair's Jacobian singular when the step reaches
* twice its time constant (2C/h = gm), and the kit's PSP limits no voltage, so the iterates run away and
* the run stops (review of the first landing, F1; docs/failures.md, "The whole channel in ngspice",
* cause 7). The integrating phase discharges d1 and d2 together (common mode) and the regeneration is
* their difference, so a capacitor between d1 and d2 (1 pF) slows the regeneration to tens of ns (the
* steps follow it at about one time constant, measured) without slowing the integrating phase. One
* between x1 and x2 as well held back the input's own imbalance there and left the overrange latch near
* its balance point for ~0.5 us at ss_cold, where a run stopped: removed. Equalising switches short d1
* to d2 and x1 to x2 while clk is low, or the pair would remember the last decision (5 mV of hysteresis
* without them, unit bench). 1 mV decides in ~0.41 us at tt and ~0.52 us at ss_cold, inside the 1.3 us
* before phase 2 uses it.
xln1  d1   d2   x1   vss  sg13_lv_nmos w=0.5u l=1u        ; cross-coupled pair
xln2  d2   d1   x2   vss  sg13_lv_nmos w=0.5u l=1u
xlp1  d1   d2   vdda vdda sg13_lv_pmos w=0.5u l=1u
xlp2  d2   d1   vdda vdda sg13_lv_pmos w=0.5u l=1u
xcd1  d1   vss  cap_cmim w=10u l=10u                        ; 150 fF each: 1.5 fF/um^2 * 100 um^2 + perimeter
xcd2  d2   vss  cap_cmim w=10u l=10u
xcdd  d1   d2   cap_cmim w=26u l=26u                         ; 1.0 pF: the regeneration's capacitance
xeqd  d1   lclk d2   vdda sg13_lv_pmos w=0.3u l=0.5u      ; equalise while clk is low (no memory of the last
xeqx  x1   lclk x2   vdda sg13_lv_pmos w=0.3u l=0.5u      ;   decision)
xcx1  x1   vss  cap_cmim w=6u l=6u                          ; 55 fF each on the pair's sources: the same for the
xcx2  x2   vss  cap_cmim w=6u l=6u                          ;   first, integrating phase of the decision
xr1   d1   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u       ; reset to vdda while clk is low; weak (~10 ns) for the
xr2   d2   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u       ;   same reason, the reset phase lasts 1.3 us
xr3   x1   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u
xr4   x2   lclk vdda vdda sg13_lv_pmos w=0.3u l=4u

* ---- latch output inverters: equal gate loads on d1/d2 whatever qb holds (both outputs low in reset)
xe1n  e1   d1   vss  vss  sg13_lv_nmos w=0.3u l=0.5u     ; small: adds ~2 fF to d1/d2
xe1p  e1   d1   vdda vdda sg13_lv_pmos w=0.6u l=0.5u
xe2n  e2   d2   vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xe2p  e2   d2   vdda vdda sg13_lv_pmos w=0.6u l=0.5u
xce1  e1   vss  cap_cmim w=3u l=3u                          ; 14 fF: e1/e2 move in a few ns
xce2  e2   vss  cap_cmim w=3u l=3u

* ---- the decision, held, master and slave without a regenerative loop: a transmission gate open while
*      clk is high passes e1 to m (150 fF); it closes at the falling edge, before the latch's reset lifts
*      d1 (the equalisers and resets take tens of ns). A second one, open while clk is low, passes m to
*      qi (25 fF; m's charge sets qi to >= 85 % of the swing, qb restores it), which holds the bit from
*      the falling edge through the next phase 1 (leakage at ff 70 C ~1 nA: < 50 mV over the 1.3 us
*      phase). So the decision moves only e1 and the passive m, whenever in phase 1 it comes; qb and
*      the clock generator's gates behind them change only at the falling edge, where the simulator's
*      steps are short. When qi followed e1 (second cut), the latch's slow decision drove a chain of
*      four inverters through their thresholds inside a 40 ns step and runs stopped at ss_cold
*      (docs/failures.md, "The whole channel in ngspice", cause 10); a cross-coupled SR latch here
*      flipped at any time in phase 1 (cause 7).
*      The clock generator reads the bit in phase 2; an overrange decision resets the integrator from
*      the next falling edge for one cycle.
xhn   e1   lclk m    vss  sg13_lv_nmos w=0.3u l=0.13u
xhp   e1   clkb m    vdda sg13_lv_pmos w=0.3u l=0.13u
xcm   m    vss  cap_cmim w=10u l=10u                        ; 150 fF
xtn   m    clkb qi   vss  sg13_lv_nmos w=0.3u l=0.13u
xtp   m    lclk qi   vdda sg13_lv_pmos w=0.3u l=0.13u
xhd   qi   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.5u     ; pd: qi low, and m with it (the second TG's PMOS is
*                                                          on), so q low and qb high
xcqi  qi   vss  cap_cmim w=4u l=4u                          ; 25 fF
* ---- output inverters: qb = not qi, to the clock generator (15 fF of wire and two gates), and q = not qb;
*      L = 0.5 um: edges of ~1 ns and little off-leakage at ff 70 C
xqbn  qb   qi   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xqbp  qb   qi   vdda vdda sg13_lv_pmos w=1u   l=0.5u
xoqn  q    qb   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
xoqp  q    qb   vdda vdda sg13_lv_pmos w=1u   l=0.5u

.ends jb_comp
