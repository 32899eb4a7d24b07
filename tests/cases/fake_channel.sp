* fake_channel: a TEST STAND-IN for jb_channel, not product. Ideal sources only (pulse, pwl,
* behavioural); no modulator, no loop. It lets tests/test_measurements.py run the real transient
* benches in seconds and check their .meas lines against hand values: every figure the benches
* read (bs, vo, x, rst, ovr, ce, we, the vdda current) is laid down here from parameters.
*
* Same ports and internal node names as top/jb_channel.sp, so v(xdut.vo) etc. resolve.
* The deck that includes this file sets every parameter below as a global .param (no defaults
* here, so a missing one is an error, not a silent value). Every time here counts from the deck's own
* tc, the time its clock starts (benches/rig_channel.inc):
*   fk_T                 clock period on which the waveforms are laid (s)
*   fk_W0, fk_W1         for W in a..e: first and last cycle of window W; it opens and closes at
*                        tc + k*T - 20 ns, the end of phase 1 (windows in time order, gaps >= 6 cycles)
*   fk_Wna, fk_Wnb       ones of bs in window W: cycles W0 .. W0+na-1 and W1-nb .. W1-1 (each >= 1),
*                        bs at v(vddd) and changing 30 ns after tc + k*T (the bit register's falling edge)
*   fk_Wv0, fk_Wv1       vo at the window's opening and closing instants; vo slopes through them
*                        at -50 mV/cycle (opening) and -25 mV/cycle (closing), so an instant moved by
*                        a cycle shows
*   fk_Wx                V(X) - vref through window W (cycles W0-2 .. W1+2)
*   fk_Wce               peak-to-peak of a clock-rate square wave on ce through window W
*   fk_Wwd               change of V(we) - vref across window W (a ramp from opening to closing)
*   fk_loop              1: ce is an ideal potentiostat holding re at vre (+ the square wave);
*                        0: ce = vre + the square wave, open loop (its peak-to-peak is exact)
*   fk_rst_t, fk_ovr_t   start of a half-cycle pulse on rst (to v(vddd)) / ovr (to v(vdda)), after tc;
*                        a time past the run for none
*   fk_rload             load from vdda to vss (ohm): the analog supply current
.subckt jb_channel vdda vddd vss clk vref vre test pd vforce ce re we bs

* ---- bitstream: two blocks of ones in each window, 0/1 on bsp, scaled to vddd ----
vbs1  bsp  bs1  pulse(0 1 {tc+fk_a0*fk_T+30n}        5n 5n {fk_ana*fk_T-5n} 1)
vbs2  bs1  bs2  pulse(0 1 {tc+(fk_a1-fk_anb)*fk_T+30n} 5n 5n {fk_anb*fk_T-5n} 1)
vbs3  bs2  bs3  pulse(0 1 {tc+fk_b0*fk_T+30n}        5n 5n {fk_bna*fk_T-5n} 1)
vbs4  bs3  bs4  pulse(0 1 {tc+(fk_b1-fk_bnb)*fk_T+30n} 5n 5n {fk_bnb*fk_T-5n} 1)
vbs5  bs4  bs5  pulse(0 1 {tc+fk_c0*fk_T+30n}        5n 5n {fk_cna*fk_T-5n} 1)
vbs6  bs5  bs6  pulse(0 1 {tc+(fk_c1-fk_cnb)*fk_T+30n} 5n 5n {fk_cnb*fk_T-5n} 1)
vbs7  bs6  bs7  pulse(0 1 {tc+fk_d0*fk_T+30n}        5n 5n {fk_dna*fk_T-5n} 1)
vbs8  bs7  bs8  pulse(0 1 {tc+(fk_d1-fk_dnb)*fk_T+30n} 5n 5n {fk_dnb*fk_T-5n} 1)
vbs9  bs8  bs9  pulse(0 1 {tc+fk_e0*fk_T+30n}        5n 5n {fk_ena*fk_T-5n} 1)
vbs10 bs9  vss  pulse(0 1 {tc+(fk_e1-fk_enb)*fk_T+30n} 5n 5n {fk_enb*fk_T-5n} 1)
bbs   bs   vss  v='v(vddd,vss)*v(bsp,vss)'

* ---- integrator output: through (W0 T - 20n, Wv0) and (W1 T - 20n, Wv1), steep around each ----
vvo   vo   vss  pwl(0 {fk_av0+0.1}
+ {tc+(fk_a0-2)*fk_T} {fk_av0+0.1} {tc+fk_a0*fk_T-20n} {fk_av0} {tc+(fk_a0+2)*fk_T} {fk_av0-0.1}
+ {tc+(fk_a1-2)*fk_T} {fk_av1+0.05} {tc+fk_a1*fk_T-20n} {fk_av1} {tc+(fk_a1+2)*fk_T} {fk_av1-0.05}
+ {tc+(fk_b0-2)*fk_T} {fk_bv0+0.1} {tc+fk_b0*fk_T-20n} {fk_bv0} {tc+(fk_b0+2)*fk_T} {fk_bv0-0.1}
+ {tc+(fk_b1-2)*fk_T} {fk_bv1+0.05} {tc+fk_b1*fk_T-20n} {fk_bv1} {tc+(fk_b1+2)*fk_T} {fk_bv1-0.05}
+ {tc+(fk_c0-2)*fk_T} {fk_cv0+0.1} {tc+fk_c0*fk_T-20n} {fk_cv0} {tc+(fk_c0+2)*fk_T} {fk_cv0-0.1}
+ {tc+(fk_c1-2)*fk_T} {fk_cv1+0.05} {tc+fk_c1*fk_T-20n} {fk_cv1} {tc+(fk_c1+2)*fk_T} {fk_cv1-0.05}
+ {tc+(fk_d0-2)*fk_T} {fk_dv0+0.1} {tc+fk_d0*fk_T-20n} {fk_dv0} {tc+(fk_d0+2)*fk_T} {fk_dv0-0.1}
+ {tc+(fk_d1-2)*fk_T} {fk_dv1+0.05} {tc+fk_d1*fk_T-20n} {fk_dv1} {tc+(fk_d1+2)*fk_T} {fk_dv1-0.05}
+ {tc+(fk_e0-2)*fk_T} {fk_ev0+0.1} {tc+fk_e0*fk_T-20n} {fk_ev0} {tc+(fk_e0+2)*fk_T} {fk_ev0-0.1}
+ {tc+(fk_e1-2)*fk_T} {fk_ev1+0.05} {tc+fk_e1*fk_T-20n} {fk_ev1} {tc+(fk_e1+2)*fk_T} {fk_ev1-0.05})

* ---- picoamp node X: vref plus a level per window ----
vxo   xo   vss  pwl(0 {fk_ax}
+ {tc+(fk_a1+2)*fk_T} {fk_ax} {tc+(fk_b0-2)*fk_T} {fk_bx} {tc+(fk_b1+2)*fk_T} {fk_bx}
+ {tc+(fk_c0-2)*fk_T} {fk_cx} {tc+(fk_c1+2)*fk_T} {fk_cx} {tc+(fk_d0-2)*fk_T} {fk_dx}
+ {tc+(fk_d1+2)*fk_T} {fk_dx} {tc+(fk_e0-2)*fk_T} {fk_ex})
bx    x    vss  v='v(vref,vss)+v(xo,vss)'

* ---- counter electrode: potentiostat (ideal, or open loop) plus a square wave per window ----
vsq   sq   vss  pulse(0 1 {tc} 5n 5n {fk_T/2-5n} {fk_T})
vcea  cea  vss  pwl(0 {fk_ace}
+ {tc+(fk_a1+2)*fk_T} {fk_ace} {tc+(fk_b0-2)*fk_T} {fk_bce} {tc+(fk_b1+2)*fk_T} {fk_bce}
+ {tc+(fk_c0-2)*fk_T} {fk_cce} {tc+(fk_c1+2)*fk_T} {fk_cce} {tc+(fk_d0-2)*fk_T} {fk_dce}
+ {tc+(fk_d1+2)*fk_T} {fk_dce} {tc+(fk_e0-2)*fk_T} {fk_ece})
bce   ce   vss  v='v(vre,vss)+v(cea,vss)*v(sq,vss)+fk_loop*1e5*(v(vre,vss)-v(re,vss))'

* ---- working electrode: held at vref plus a ramp across each window (charge left on Cp) ----
vwo   wo   vss  pwl(0 0 {tc+fk_a0*fk_T-20n} 0
+ {tc+fk_a1*fk_T-20n} {fk_awd} {tc+fk_b0*fk_T-20n} {fk_awd}
+ {tc+fk_b1*fk_T-20n} {fk_awd+fk_bwd} {tc+fk_c0*fk_T-20n} {fk_awd+fk_bwd}
+ {tc+fk_c1*fk_T-20n} {fk_awd+fk_bwd+fk_cwd} {tc+fk_d0*fk_T-20n} {fk_awd+fk_bwd+fk_cwd}
+ {tc+fk_d1*fk_T-20n} {fk_awd+fk_bwd+fk_cwd+fk_dwd} {tc+fk_e0*fk_T-20n} {fk_awd+fk_bwd+fk_cwd+fk_dwd}
+ {tc+fk_e1*fk_T-20n} {fk_awd+fk_bwd+fk_cwd+fk_dwd+fk_ewd})
bwe   we   vss  v='v(vref,vss)+v(wo,vss)'

* ---- reset and overrange flags: one half-cycle pulse each ----
vrp   rp   vss  pulse(0 1 {tc+fk_rst_t} 5n 5n {fk_T/2-5n} 1)
vop   op   vss  pulse(0 1 {tc+fk_ovr_t} 5n 5n {fk_T/2-5n} 1)
brst  rst  vss  v='v(vddd,vss)*v(rp,vss)'
bovr  ovr  vss  v='v(vdda,vss)*v(op,vss)'

* ---- analog supply current ----
rload vdda vss {fk_rload}
.ends jb_channel
