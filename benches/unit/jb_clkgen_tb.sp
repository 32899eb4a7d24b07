* jb_clkgen unit bench: rst cycle counts (power-up, test change, overrange, pd), dis/con gap, con vs bs, vddd current

* ---- parameters ----
.param vdd=1.2                 $ V, digital supply (the corner overrides it)
.param fclk=384k               $ Hz, clock
.param tper={1/fclk}           $ s, clock period (2.604 us)
.param tramp=1u                $ s, vddd ramp 0 -> vdd at start
.param tedge=5n                $ s, rise/fall of every bench input
.param tcomp=20n               $ s, comparator outputs change this long after strobe rises
.param novr=41                 $ ovr is high from rising edge novr to novr+1: captured at falling edge novr
.param ntest=45                $ test rises in phase 2 of cycle ntest (after falling edge ntest)
.param npdon=88                $ pd high from phase 2 of cycle npdon ...
.param npdoff=92               $ ... to phase 2 of cycle npdoff
.param ncyc=134                $ cycles checked (falling edges 1..ncyc)
.csparam tper={tper}
.csparam vdd={vdd}
.csparam novr={novr}
.csparam ntest={ntest}
.csparam npdoff={npdoff}
.csparam ncyc={ncyc}

* ---- kit ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include blocks/jb_clkgen.sp
.option reltol=1e-3 cshunt=3e-14 rshunt=1e12 trtol=30

* ---- conditions: supply ramps 0 -> vdd in tramp ----
vddd vddd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* ---- stimulus: every input through 1 kOhm with 5 ns edges ----
* clk: 50 %, first rising edge at tper/2 (after the ramp), falling edge k at k*tper
vclk clks 0 pulse(0 {vdd} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 1k
* bit_in: 1,1,0,0,... captured at falling edges 1,2 / 3,4 / ...; changes tcomp after strobe rises
vbit bits 0 pulse(0 {vdd} {tper/2+tcomp} {tedge} {tedge} {2*tper-tedge} {4*tper})
rbit bits bit_in 1k
* ovr: high for one cycle, captured at falling edge novr
vovr ovrs 0 pwl(0 0 {(novr-0.5)*tper+tcomp} 0 {(novr-0.5)*tper+tcomp+tedge} {vdd}
+ {(novr+0.5)*tper+tcomp} {vdd} {(novr+0.5)*tper+tcomp+tedge} 0)
rovr ovrs ovr 1k
* test: toggles once (low -> high) mid phase 2 of cycle ntest
vtest tests 0 pwl(0 0 {(ntest+0.25)*tper} 0 {(ntest+0.25)*tper+tedge} {vdd})
rtest tests test 1k
* pd: one pulse, falls mid phase 2 of cycle npdoff
vpd pds 0 pwl(0 0 {(npdon+0.25)*tper} 0 {(npdon+0.25)*tper+tedge} {vdd}
+ {(npdoff+0.25)*tper} {vdd} {(npdoff+0.25)*tper+tedge} 0)
rpd pds pd 1k

* ---- device under test ----
xdut vddd vss clk pd test bit_in ovr dis con conb strobe rst tst tstb bs jb_clkgen

* ---- input wiring: each driven pin sees its wire and the driver's output (20 fF) ----
cwclk clk 0 20f
cwbit bit_in 0 20f
cwovr ovr 0 20f
cwtst test 0 20f
cwpd  pd 0 20f

* ---- loads: the next stages' gates ----
cdis dis 0 10f      $ DAC discharge switch
ccon con 0 10f      $ DAC X-side switch
cconb conb 0 10f    $ its complementary gate
cstb strobe 0 20f   $ two comparator clocks
crst rst 0 10f      $ integrator reset T-switch
ctst tst 0 20f      $ input T-switches
ctstb tstb 0 20f
cbs bs 0 50f        $ decimator input and pad wiring

* ---- measurement ----
.save v(vddd) v(clk) v(dis) v(con) v(bs) v(rst) v(bit_in) v(pd) v(xdut.porb) i(vddd)
.tran 10n {(ncyc+1)*tper}
.control
run
let vh = vdd/2
* power-on: count clk falling edges from the power-on release to the fall of rst
meas tran tpor when v(xdut.porb)=vh rise=1
meas tran vpor find v(vddd) when v(xdut.porb)=vh rise=1
meas tran trf1 when v(rst)=vh fall=1
let n_pu = floor(trf1/tper) - floor(tpor/tper)
* overrange and test change: rst rises and falls just after clk falling edges; count whole periods
meas tran tov when v(clk)=vh fall=$&novr
meas tran tor when v(rst)=vh rise=1 from=$&tov
meas tran tof when v(rst)=vh fall=1 from=$&tor
let n_ovr = floor((tof - tor)/tper + 0.5)
meas tran tte when v(clk)=vh fall=$&ntest
meas tran ttr when v(rst)=vh rise=1 from=$&tte
meas tran ttf when v(rst)=vh fall=1 from=$&ttr
let n_test = floor((ttf - ttr)/tper + 0.5)
let lag_test = (ttr - tte)/tper
* pd: rst must already be high; count clk falling edges from pd's fall to rst's fall
meas tran tpf when v(pd)=vh fall=1
meas tran tpr when v(rst)=vh fall=1 from=$&tpf
let n_pd = floor(tpr/tper) - floor(tpf/tper)
* cycle by cycle: sample in phase 2 of cycle k (a quarter period after falling edge k)
let ncon = 0
let nbs1 = 0
let nbad = 0
let nrstc = 0
let gap1 = 1
let gap2 = 1
let k = 1
while k < ncyc
  meas tran tk when v(clk)=vh fall=$&k
  let ts = tk + tper/4
  let tb = tk - 50n
  meas tran vcon find v(con) at=$&ts
  meas tran vbs find v(bs) at=$&ts
  meas tran vrs find v(rst) at=$&ts
  meas tran vbi find v(bit_in) at=$&tb
  let c = vcon > vh
  let b = vbs > vh
  let r = vrs > vh
  let e = (vbi > vh) & (r eq 0)
  let ncon = ncon + c
  let nbs1 = nbs1 + (b & (r eq 0))
  let nrstc = nrstc + r
  if (c ne (b & (r eq 0))) | (b ne e)
    let nbad = nbad + 1
  end
  if c
    let tw = tk - tper/4
    meas tran tdf when v(dis)=vh fall=1 from=$&tw
    meas tran tcr when v(con)=vh rise=1 from=$&tw
    meas tran tcf when v(con)=vh fall=1 from=$&tcr
    meas tran tdr when v(dis)=vh rise=1 from=$&tcf
    let g1 = tcr - tdf
    let g2 = tdr - tcf
    if g1 < gap1
      let gap1 = g1
    end
    if g2 < gap2
      let gap2 = g2
    end
  end
  let k = k + 1
end
* vddd current: 8 running cycles (bit pattern 1100), and 3 cycles in pd
let ka = novr - 9
let kb = novr - 1
meas tran ta when v(clk)=vh fall=$&ka
meas tran tb when v(clk)=vh fall=$&kb
meas tran iavg avg i(vddd) from=$&ta to=$&tb
let kc = npdoff - 3
meas tran tc when v(clk)=vh fall=$&kc
meas tran td when v(clk)=vh fall=$&npdoff
meas tran ipd avg i(vddd) from=$&tc to=$&td
echo "---- jb_clkgen results ----"
echo "vddd_at_por_release_V = $&vpor"
echo "n_rst_powerup = $&n_pu"
echo "n_rst_ovr = $&n_ovr"
echo "n_rst_test = $&n_test"
echo "n_rst_pd = $&n_pd"
echo "rst_rise_after_test_edge_cycles = $&lag_test"
print gap_dis_to_con_ns = gap1*1e9
print gap_con_to_dis_ns = gap2*1e9
echo "con_pulses = $&ncon"
echo "bs_ones_rst_low = $&nbs1"
echo "cycles_rst_high = $&nrstc"
echo "cycles_checked = $&ncyc"
echo "cycles_bad = $&nbad"
print idd_run_uA = -iavg*1e6
print idd_pd_uA = -ipd*1e6
.endc
.end
