* jb_comp unit bench: decision time at 1 mV overdrive (after a 100 mV step of the other sign, and on
* inputs alternating +-1 mV), wrong decisions, offset and hysteresis (trip points by bisection),
* kick-back on both inputs from 10 kOhm, static and average supply current, pd current, q in pd and
* the first decisions after pd, at input common modes 0.35, 0.6 and 0.85 V
*
* Each measurement is its own short transient (3 to 10 clock cycles): SG13G2's PSP model now and then
* stops a run with 'timestep too small' at a clock edge (about once in 500 edges here, in the
* original circuit too); a stopped run is repeated with another maximum step (4 tries, fixed list),
* and the count is printed (sim_retries, sim_failed).
*
* Parameters (tclk is repeated in the control section, which holds the stimulus levels vpre, vod,
* vset, vtrip, vstp and ntrip)
.param vdd=1.2          ; V, vdda = vddd (the corner overrides it)
.param tclk=2.6042u     ; s, clock period (384 kHz)
.param tedge=0.1n       ; s, strobe edges (buffered clock from jb_clkgen's sg13g2_buf_2)
.param rsrc=10k         ; Ohm, source impedance of each input
.param cq=10f           ; F, load on q and qb (next stage and wire)

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include blocks/jb_comp.sp
.option method=gear reltol=1e-4

* ---- conditions: supply, bias current, common mode (altered per run)
vdda  vdda 0 {vdd}
vbi   vbi  0 {vdd}
iib   vbi  ib 0.5u
vcm   inpsrc 0 0.6

* ---- stimulus: inp = cm through 10 kOhm; inn = cm + dv through 10 kOhm. dv (vstep, a PWL set per
*      run) changes a quarter period before each rising edge, so the source is still across both
*      clock edges; pd (vpd) is set per run as well
rinp  inpsrc inp {rsrc}
vstep innsrc inpsrc pwl(0 0 1u 0)
rinn  innsrc inn {rsrc}
* clock from the digital supply through 1 kOhm, rising edges at (k + 1/2) * tclk; the comparator takes
* it inverted (clkb, as jb_clkgen's ckb), which falls at those instants
vclk  clkg 0 pulse(0 {vdd} '0.5*tclk' {tedge} {tedge} '0.5*tclk-tedge' {tclk})
rclk  clkg clk 1k
vclkb clkbg 0 pulse({vdd} 0 '0.5*tclk' {tedge} {tedge} '0.5*tclk-tedge' {tclk})
rclkb clkbg clkb 1k
vpd   pdg 0 pwl(0 0 1u 0)
rpd   pdg pd 1k

xc vdda 0 inp inn clkb q qb ib pd jb_comp
* ---- loads: qb drives the clock generator's gates and wire, q a test point's wire
cq1 q  0 {cq}
cq2 qb 0 {cq}

* ---- measurement
* Trip runs (3 cycles each, first): edge 0 sets q hard (dv = -+vset), edge 1 sees dv -+ vstp, edge 2
*   sees dv; bisection (ntrip halvings of +-vtrip) on dv for the rising trip (q falls, coming from
*   q = 1) and the falling trip (q rises, coming from q = 0), i.e. a ramp of vstp per cycle each way.
*   offset = V(inn) - V(inp) at the trip (q = 1 below it), mean of both; hysteresis = their difference.
* Decision run (10 cycles), dv around the measured trip (the offset, 0 without mismatch): at edges
*   0..9 +vpre +vpre -vod -vpre +vod -vod +vod -vod +vod +vpre. The decision is the comparator's
*   held node m (high = inp above the threshold), which q takes over at the next falling edge. A
*   decision is right when m holds the expected level 1.25 us after its rising edge (the falling
*   edge is at 1.30 us) and q holds it 0.3 us after that falling edge; its time is the LAST crossing
*   of vdd/2 by m in the first window, from the clock's vdd/2 crossing. A wrong or missing decision,
*   or a q that did not take it over, counts in dec_errors and reads 1250 ns; q_glitches counts
*   windows where m crossed vdd/2 more than once, or q crossed it between the rising edge and 0.3 us
*   after the falling edge. Kick-back: the largest |input - its source| over
*   cycles 2..8, from 0.05 cycle after each source step (both clock edges inside). Static current:
*   end of the decided phase of cycle 8; average: cycles 2..9.
* pd run (8 cycles): dv = -20 mV (q = 1), pd high (5 ns edges) from 2 to 6.25 cycles with the clock
*   running; idd over cycles 3..6, q and qb at 6 cycles; after release, the decision m at edge 6 and
*   q 0.3 us after the falling edge that follows it (high again).
.control
save v(vdda) v(inp) v(inn) v(inpsrc) v(innsrc) v(clk) v(q) v(qb) v(xc.m) i(vdda)
set tc = 2.6042e-6
set vpre = 100e-3
set vod = 1e-3
set vtrip = 20e-3
set vset = 50e-3
set vstp = 1e-4
set ntrip = 12
set sim_retries = 0
set sim_failed = 0
set worst_t = 0
set worst_off = 0
set worst_hyst = 0
set worst_kick = 0
set nerr_all = 0
foreach tag 035 060 085
  let cmv = $tag/100
  alter vcm dc = $&cmv
  set cms = $&cmv
  echo "common_mode_v = $cms"
  alter @vpd[pwl] = [ 0 0 1e-6 0 ]

  * ======== trip runs: dir 1 = rising trip (q falls), dir 0 = falling trip (q rises)
  let t1 = 1.25*$tc
  set tt1 = $&t1
  let t1 = 1.25*$tc + 1e-9
  set tt1b = $&t1
  let t1 = 2.25*$tc
  set tt2 = $&t1
  let t1 = 2.25*$tc + 1e-9
  set tt2b = $&t1
  let t1 = 1.5*$tc + 1.25e-6
  set tq1 = $&t1
  let t1 = 2.5*$tc + 1.25e-6
  set tq2 = $&t1
  let ts = 3*$tc
  set tstops = $&ts
  * reltol 1e-4 leaves +-0.3 mV of numerical scatter on a trip point (the latch's decision on a few
  * tens of uV at ap/an); 1e-5 here, for the trip runs only
  option reltol=1e-5
  foreach dir 1 0
    let x = -$vtrip
    set lo = $&x
    set hi = $vtrip
    repeat $ntrip
      let mid = ($lo + $hi)/2
      set mids = $&mid
      if $dir = 1
        let v0 = -$vset
        let v1 = mid - $vstp
      else
        let v0 = $vset
        let v1 = mid + $vstp
      end
      alter @vstep[pwl] = [ 0 $&v0 $tt1 $&v0 $tt1b $&v1 $tt2 $&v1 $tt2b $mids ]
      set trdone = 0
      foreach tmx 5n 3.3n 2.1n 7.7n
        if $trdone = 0
          tran 1n $tstops 0 $tmx
          let tl = time[length(time)-1]
          if tl > $tstops*0.9999
            set trdone = 1
          else
            let x = $sim_retries + 1
            set sim_retries = $&x
          end
        end
      end
      if $trdone = 0
        let x = $sim_failed + 1
        set sim_failed = $&x
      end
      meas tran vsup find v(vdda) at=1e-6
      let vh = vsup/2
      set vhs = $&vh
      meas tran q1 find v(xc.m) at=$tq1
      meas tran q2 find v(xc.m) at=$tq2
      * flipped: q left the state that edge 0 set, at edge 1 or edge 2
      let flip = 0
      if $dir = 1 & (q1 < $vhs | q2 < $vhs)
        let flip = 1
      end
      if $dir = 0 & (q1 > $vhs | q2 > $vhs)
        let flip = 1
      end
      * rising trip: flipped means trip <= mid; falling trip: not flipped means trip <= mid
      if flip = $dir
        set hi = $mids
      else
        set lo = $mids
      end
    end
    let x = ($lo + $hi)/2
    if $dir = 1
      set trip_up = $&x
    else
      set trip_dn = $&x
    end
  end
  option reltol=1e-4
  let offs = ($trip_up + $trip_dn)/2*1e3
  let x = ($trip_up + $trip_dn)/2
  set vcen = $&x
  let hyst = ($trip_up - $trip_dn)*1e3
  echo "offset_mv_cm$tag = $&offs"
  echo "hysteresis_mv_cm$tag = $&hyst"
  if abs(offs) > $worst_off
    let x = abs(offs)
    set worst_off = $&x
  end
  if hyst > $worst_hyst
    set worst_hyst = $&hyst
  end

  * ======== decision run
  let a = $tc
  let tp = vector(10)*a + 0.25*a
  let v = vector(10)
  let v[0] = $vcen + $vpre
  let v[1] = $vcen + $vpre
  let v[2] = $vcen - $vod
  let v[3] = $vcen - $vpre
  let v[4] = $vcen + $vod
  let v[5] = $vcen - $vod
  let v[6] = $vcen + $vod
  let v[7] = $vcen - $vod
  let v[8] = $vcen + $vod
  let v[9] = $vcen + $vpre
  let vk = v[0]
  set vprev = $&vk
  set pw = ( 0 $vprev )
  foreach k 1 2 3 4 5 6 7 8 9
    let t1 = tp[$k]
    let t2 = tp[$k] + 1e-9
    let vk = v[$k]
    set pw = ( $pw $&t1 $vprev $&t2 $&vk )
    set vprev = $&vk
  end
  alter @vstep[pwl] = [ $pw ]
  let ts = 10*$tc
  set tstops = $&ts
  set trdone = 0
  foreach tmx 5n 3.3n 2.1n 7.7n
    if $trdone = 0
      tran 1n $tstops 0 $tmx
      let tl = time[length(time)-1]
      if tl > $tstops*0.9999
        set trdone = 1
      else
        let x = $sim_retries + 1
        set sim_retries = $&x
      end
    end
  end
  if $trdone = 0
    let x = $sim_failed + 1
    set sim_failed = $&x
  end
  let vh = $vhs
  let kp = abs(v(inp) - v(inpsrc))
  let kn = abs(v(inn) - v(innsrc))
  let nerr = 0
  let tdr = 0
  let tdf = 0
  let nglitch = 0
  let kick_inp = 0
  let kick_inn = 0
  * rising edges 3, 6, 8 (edges 2, 5, 7: q should rise), 5, 7, 9 (edges 4, 6, 8: q should fall)
  foreach ed 3 6 8 5 7 9
    meas tran tck when v(clk)=$vhs rise=$ed
    let tw = tck + 1.25e-6
    let tq = -1
    meas tran tq when v(xc.m)=$vhs cross=LAST from=$&tck to=$&tw
    let tq1 = -1
    meas tran tq1 when v(xc.m)=$vhs cross=1 from=$&tck to=$&tw
    if tq1 > 0 & tq1 < tq - 1e-12
      let nglitch = nglitch + 1
    end
    meas tran qe find v(xc.m) at=$&tw
    * q: held from the rising edge, takes m over at the falling edge (tck + tc/2)
    let tqo = tck + 0.5*$tc + 0.3e-6
    meas tran qo find v(q) at=$&tqo
    let tqx = -1
    meas tran tqx when v(q)=$vhs cross=2 from=$&tck to=$&tqo
    if tqx > 0
      let nglitch = nglitch + 1
    end
    let up = 0
    if $ed = 3 | $ed = 6 | $ed = 8
      let up = 1
    end
    let ok = 0
    if tq > 0
      if up = 1 & qe > vh & qo > vh
        let ok = 1
      end
      if up = 0 & qe < vh & qo < vh
        let ok = 1
      end
    end
    let td = 1250
    if ok = 1
      let td = (tq - tck)*1e9
    else
      let nerr = nerr + 1
    end
    if up = 1 & td > tdr
      let tdr = td
    end
    if up = 0 & td > tdf
      let tdf = td
    end
  end
  foreach k 2 3 4 5 6 7 8
    let t1 = ($k + 0.3)*$tc
    let t2 = ($k + 1.2)*$tc
    meas tran kpm max kp from=$&t1 to=$&t2
    meas tran knm max kn from=$&t1 to=$&t2
    if kpm*1e3 > kick_inp
      let kick_inp = kpm*1e3
    end
    if knm*1e3 > kick_inn
      let kick_inn = knm*1e3
    end
  end
  let t1 = 8.5*$tc + 0.6e-6
  let t2 = 9*$tc - 20e-9
  meas tran ist avg i(vdda) from=$&t1 to=$&t2
  let t1 = 2*$tc
  let t2 = 10*$tc
  meas tran iav avg i(vdda) from=$&t1 to=$&t2
  let idd_st = -ist*1e6
  let idd_av = -iav*1e6
  echo "t_dec_rise_1mv_ns_cm$tag = $&tdr"
  echo "t_dec_fall_1mv_ns_cm$tag = $&tdf"
  echo "dec_errors_cm$tag = $&nerr"
  echo "q_glitches_cm$tag = $&nglitch"
  echo "kick_inp_mv_cm$tag = $&kick_inp"
  echo "kick_inn_mv_cm$tag = $&kick_inn"
  echo "idd_static_ua_cm$tag = $&idd_st"
  echo "idd_avg_ua_cm$tag = $&idd_av"
  let x = $nerr_all + nerr
  set nerr_all = $&x
  if tdr > $worst_t
    set worst_t = $&tdr
  end
  if tdf > $worst_t
    set worst_t = $&tdf
  end
  if kick_inp > $worst_kick
    set worst_kick = $&kick_inp
  end
  if kick_inn > $worst_kick
    set worst_kick = $&kick_inn
  end

  * ======== pd run
  alter @vstep[pwl] = [ 0 -20e-3 1e-6 -20e-3 ]
  let t1 = 2*$tc
  let t2 = 2*$tc + 5e-9
  let t3 = 6.25*$tc
  let t4 = 6.25*$tc + 5e-9
  let vp = 2*$vhs
  alter @vpd[pwl] = [ 0 0 $&t1 0 $&t2 $&vp $&t3 $&vp $&t4 0 ]
  let ts = 8*$tc
  set tstops = $&ts
  set trdone = 0
  foreach tmx 5n 3.3n 2.1n 7.7n
    if $trdone = 0
      tran 1n $tstops 0 $tmx
      let tl = time[length(time)-1]
      if tl > $tstops*0.9999
        set trdone = 1
      else
        let x = $sim_retries + 1
        set sim_retries = $&x
      end
    end
  end
  if $trdone = 0
    let x = $sim_failed + 1
    set sim_failed = $&x
  end
  let t1 = 3*$tc
  let t2 = 6*$tc - 10e-9
  meas tran ipd avg i(vdda) from=$&t1 to=$&t2
  meas tran qpd find v(q) at=$&t2
  meas tran qbpd find v(qb) at=$&t2
  let t1 = 6.5*$tc + 1.25e-6
  meas tran qr1 find v(xc.m) at=$&t1
  let t1 = 7*$tc + 0.3e-6
  meas tran qr2 find v(q) at=$&t1
  let idd_pd = -ipd*1e9
  echo "idd_pd_na_cm$tag = $&idd_pd"
  echo "q_in_pd_v_cm$tag = $&qpd"
  echo "qb_in_pd_v_cm$tag = $&qbpd"
  echo "m_first_decision_after_pd_v_cm$tag = $&qr1"
  echo "q_after_it_v_cm$tag = $&qr2"
  destroy all
end
echo "t_dec_1mv_max_ns = $worst_t"
echo "dec_errors = $nerr_all"
echo "offset_abs_max_mv = $worst_off"
echo "hysteresis_max_mv = $worst_hyst"
echo "kick_max_mv = $worst_kick"
echo "sim_retries = $sim_retries"
echo "sim_failed = $sim_failed"
.endc
.end
