* jb_clkgen unit bench: the reset hold (power-up, TEST change, overrange, pd), the phase ramps and their
* non-overlap, the bitstream, the vddd current (transistors, run by hand: make unit B=jb_clkgen)
* The state logic runs through d_cosim as in the channel; this deck compiles it into its run folder.

* ---- parameters ----
.param vdd=1.2 vddd=1.2        $ V, supplies (vdd for the corner scripts)
.param fclk=384k T='1/fclk'    $ clock, falling edge k at k T, rising edges at (k + 1/2) T
.param tedge=5n                $ s, rise/fall of every bench input
.param tcomp=20n               $ s, the comparator outputs change this long after a rising edge
.param novr=60                 $ ovr is high (ovrb low) from rising edge novr-1/2 to novr+1/2
.param ntest=70                $ test rises in phase 2 of cycle ntest
.param npdon=110 npdoff=114    $ pd high from phase 2 of cycle npdon to phase 2 of cycle npdoff

* ---- kit ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include blocks/jb_clkgen.sp
.control
shell iverilog -g2012 -o jb_ctrl.vvp ../../rtl/jb_ctrl.sv
.endc

* ---- supply: ramps 0 -> vddd in 1 us through 1 ohm with 100 pF (the channel's rig) ----
vsd  vd_s 0 pwl(0 0 1u {vddd})
rsd  vd_s vddd 1
cdec vddd 0 100p
vss  vss 0 0

* ---- stimulus: every input through 1 kOhm with 5 ns edges ----
vclk clks 0 pulse(0 {vddd} {T/2} {tedge} {tedge} {T/2-tedge} {T})
rclk clks clk 1k
cclk clk 0 100f
* the bit: 1, 1, 0, 0, ... (decided at rising edges (k - 1/2) T, k = 1, 2, 3, ...), given inverted as the
* comparator's qb (bitb); ovrb likewise is the overrange flag inverted
vbit bits 0 pulse({vddd} 0 {T/2+tcomp} {tedge} {tedge} {2*T-tedge} {4*T})
rbit bits bitb 1k
vovr ovrs 0 pwl(0 {vddd} {(novr-0.5)*T+tcomp} {vddd} {(novr-0.5)*T+tcomp+tedge} 0
+ {(novr+0.5)*T+tcomp} 0 {(novr+0.5)*T+tcomp+tedge} {vddd})
rovr ovrs ovrb 1k
vtest tests 0 pwl(0 0 {(ntest+0.25)*T} 0 {(ntest+0.25)*T+tedge} {vddd})
rtest tests test 1k
vpd pds 0 pwl(0 0 {(npdon+0.25)*T} 0 {(npdon+0.25)*T+tedge} {vddd}
+ {(npdoff+0.25)*T} {vddd} {(npdoff+0.25)*T+tedge} 0)
rpd pds pd 1k

* ---- device under test and its loads (gates of the next stage and wire, as in jb_channel) ----
xdut vddd vss clk pd test bitb ovrb dis con conb cf cfb ckb rst tst tstb eo eob bs jb_clkgen
cldis dis 0 20f
clcon con 0 30f
clcnb conb 0 30f
clcf  cf 0 25f
clcfb cfb 0 25f
clckb ckb 0 85f
clrst rst 0 25f
cltst tst 0 20f
cltsb tstb 0 20f
clbs  bs 0 50f

.tran 0.2u '150.25*T'
.save v(clk) v(dis) v(con) v(conb) v(cf) v(bs) v(rst) v(ckb) i(vsd)

* ---- the hold: rst falls at rising edge 34.5 after power-up (3 synchronising, 32 counted) ----
.meas tran t_rst_up when v(rst)='vddd/2' fall=1
.meas tran hold_up_cyc param='t_rst_up/T'
* ---- overrange: rst high for one cycle ----
.meas tran t_ovr_r when v(rst)='vddd/2' rise=1 from='(novr-1)*T'
.meas tran t_ovr_f when v(rst)='vddd/2' fall=1 from='(novr-1)*T'
.meas tran ovr_cyc param='(t_ovr_f-t_ovr_r)/T'
* ---- TEST change: hold from rising edge ntest + 2.5 to ntest + 34.5 ----
.meas tran t_tst_r when v(rst)='vddd/2' rise=1 from='ntest*T'
.meas tran t_tst_f when v(rst)='vddd/2' fall=1 from='ntest*T'
.meas tran test_hold_cyc param='(t_tst_f-t_tst_r)/T'
* ---- pd: rst high at once, then the hold from the release ----
.meas tran t_pd_r when v(rst)='vddd/2' rise=1 from='npdon*T'
.meas tran t_pd_f when v(rst)='vddd/2' fall=1 from='npdon*T'
.meas tran pd_hold_cyc param='(t_pd_f-(npdoff+0.25)*T)/T'
* ---- phases in cycle 50 (bit 1 in phase 2 of cycles 49, 50; 0 in 51, 52): non-overlap ----
* phase 1 -> 2: the discharge NMOS off (dis < 0.4 V) to the X-side PMOS on (conb < vref - 0.35 V)
.meas tran t_dis_off when v(dis)=0.4 fall=1 from='49.9*T'
.meas tran t_cnb_on  when v(conb)=0.25 fall=1 from='49.9*T'
.meas tran gap12_ns param='(t_cnb_on-t_dis_off)*1e9'
* phase 2 -> 1: the X-side PMOS off (conb > 0.25 V) to the discharge NMOS on (dis > 0.4 V)
.meas tran t_cnb_off when v(conb)=0.25 rise=1 from='50.4*T'
.meas tran t_dis_on  when v(dis)=0.4 rise=1 from='50.4*T'
.meas tran gap21_ns param='(t_dis_on-t_cnb_off)*1e9'
* the ramps: con to 90 % and conb to 10 % after the falling edge, dis to 90 % after the rising edge
.meas tran t_con90 when v(con)='0.9*vddd' rise=1 from='49.9*T'
.meas tran con_ramp_ns param='(t_con90-50*T)*1e9'
.meas tran t_cnb10 when v(conb)='0.1*vddd' fall=1 from='49.9*T'
.meas tran conb_ramp_ns param='(t_cnb10-50*T)*1e9'
.meas tran t_dis90 when v(dis)='0.9*vddd' rise=1 from='50.4*T'
.meas tran dis_ramp_ns param='(t_dis90-50.5*T)*1e9'
* no packet in a bit-0 phase 2: con stays low in cycle 52
.meas tran con_max_b0 max v(con) from='52*T' to='52.5*T'
* ---- bitstream: high through cycles 49, 50 (bit 1), low through 51, 52, read near each end ----
.meas tran bs49 find v(bs) at='49.25*T'
.meas tran bs50 find v(bs) at='50.75*T'
.meas tran bs51 find v(bs) at='51.25*T'
.meas tran bs52 find v(bs) at='52.75*T'
* ---- vddd current over 20 cycles of conversion ----
.meas tran id_avg avg i(vsd) from='40*T' to='60*T'
.meas tran iddd_ua param='-id_avg*1e6'
.end
