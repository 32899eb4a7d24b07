* jb_channel: the whole Jabot-redox channel (not a listed cell; benches include it).
* Current-mode first-order delta-sigma: red-ox current enters the picoamp node X through the
* electrode T-switch and integrates on C_INT (jb_integ); each cycle the comparator decides
* bit = (vo < vref) at the clock's rising edge, the bit register takes it at the falling edge, and
* on bit = 1 the charge DAC removes C_DAC * V(X) from X in phase 2. The potentiostat holds
* re at vre through ce; the integrator's virtual ground holds we at vref.
* Reading over N cycles: I = fs * (N1 * C_DAC * vref - C_INT * dVo) / N.
* Ports: vdda vddd vss | clk (384 kHz) vref (0.6 V) vre (0.3..0.9 V) test pd vforce | ce re we | bs
* Wire loads: estimated from the floor plan (core ~150 um x 100 um, pins at the edge); each
* cw_ capacitor is a wire's capacitance, not a component.
.subckt jb_channel vdda vddd vss clk vref vre test pd vforce ce re we bs

* ---- bias: self-biased reference, four 0.5 uA outputs, overrange threshold ----
xbias  vdda vss pd vref ib_pstat ib_integ ib_comp ib_ovr vovr jb_bias
* ---- potentiostat: re follows vre, driving the counter electrode ----
xpstat vdda vss vre re ce ib_pstat pd jb_pstat
* ---- input T-switches and the test resistor ----
xsw    vdda vss we rt x vref tst tstb eo eob ckb jb_inswitch
xrt    vforce rt vss jb_rtest
* ---- integrator: C_INT between X and vo, reset T-switch ----
xint   vdda vss vref x vo vo rst ib_integ pd jb_integ
* ---- comparators: the bit (vo below vref) and the overrange flag (vo above vovr) ----
xcmp   vdda vss vref vo ckb bit bitb ib_comp pd jb_comp
xovr   vdda vss vo vovr ckb ovr ovrb ib_ovr pd jb_comp
* ---- charge DAC ----
xdac   vdda vss vref x dis con conb cf cfb jb_cdac
* ---- clock generator, bit register, reset hold ----
xclk   vddd vss clk pd test bitb ovrb dis con conb cf cfb ckb rst tst tstb eo eob bs jb_clkgen

* ---- estimated wire loads ----
* X: short and shielded, 40 um of Metal2 between switch, DAC, integrator
cw_x    x   vss 10f
* vo: to two comparators, 60 um
cw_vo   vo  vss 12f
* electrode pins to their pads, 150 um each, plus the pad's own ~100 fF
cw_we   we  vss 130f
cw_ce   ce  vss 130f
cw_re   re  vss 130f
* vref across the core to the integrator, DAC and switches, 200 um
cw_vref vref vss 40f
* control lines from the clock generator, 100 um each
cw_dis  dis vss 20f
cw_con  con vss 20f
cw_conb conb vss 20f
cw_cf   cf vss 20f
cw_cfb  cfb vss 20f
cw_ckb  ckb vss 25f
cw_rst  rst vss 20f
cw_tst  tst vss 20f
cw_tstb tstb vss 20f
cw_eo   eo vss 20f
cw_eob  eob vss 20f
* the comparators' qb outputs to the clock generator, 60 um each; their q outputs, test points (the
* benches read ovr), 40 um each
cw_bitb bitb vss 15f
cw_ovrb ovrb vss 15f
cw_bit  bit  vss 10f
cw_ovr  ovr  vss 10f
.ends jb_channel
