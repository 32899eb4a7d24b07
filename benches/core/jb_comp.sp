* jb_comp core bench (signoff/core.toml, bench comp): decision time at 1 mV overdrive from the
* comparator's own threshold, on the drawn cell's extracted netlist (or the schematic with --schematic)
*
* Taken from benches/unit/jb_comp_tb.sp, cut to what the row needs: common mode 0.6 V, both inputs
* through 10 kOhm, clkb from the digital supply through 1 kOhm with 0.1 ns edges (the buffered clock
* of jb_clkgen, as in the unit bench), ib 0.5 uA into its pin, pd low. The outputs carry what they
* drive in the channel (top/jb_channel.sp), drawn as the kit's MIM: qb the clock generator's two
* gates and 60 um of wire (~18 fF), q the test point's 40 um of wire (~10 fF).
*
* 1. Threshold: dv = V(innsrc) - V(inpsrc) at which the decision turns (the pair is drawn 3.6 um
*    against 4.5 um, so q = 1 needs dv below about -12.5 mV). Bisection (nbis halvings of
*    [dvlo, dvhi]) from each side, as the unit bench's trip runs: edge 0 sets the held node m hard
*    (dv = -+vset), edge 1 sees the trial dv; m read 1.25 us after edge 1. The threshold vcen is the
*    mean of the two trip points.
* 2. Decision run (6 cycles), dv at edges 0..5: vcen+vpre, vcen-vod, vcen-vpre, vcen+vod, vcen-vod,
*    vcen+vod. Edges 1 and 4 must raise m, edges 3 and 5 lower it (1 and 3 each against a hard
*    decision the cycle before). A decision's time is the last crossing of vdd/2 by m within 1.25 us
*    of clkb's falling edge (the clock's rising edge), measured from that edge; it is right when m
*    holds the expected level 1.25 us after the edge and q holds it 0.3 us after the falling clock
*    edge that follows (q takes m over there). A wrong or missing decision reads 1250 ns.
* Figures: t_decide_ns (the slowest of the four), wrong_decisions (1 if any was wrong or missing),
*   threshold_mv (V(inp) - V(inn) at the trip), hysteresis_mv (difference of the two trip points).
.param vdd=1.2          ; V (the corner overrides it)
.param tclk=2.6042u     ; s, clock period (384 kHz)
.param tedge=0.1n       ; s, clock edges
.param rsrc=10k         ; Ohm, source impedance of each input

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include blocks/jb_comp.sp

vdda  vdda 0 {vdd}
vbi   vbi  0 {vdd}
iib   vbi  ib 0.5u
vcm   inpsrc 0 0.6
rinp  inpsrc inp {rsrc}
vstep innsrc inpsrc pwl(0 0 1u 0)
rinn  innsrc inn {rsrc}
* clkb falls (the clock rises, the latch decides) at (k + 1/2) * tclk
vclkb clkbg 0 pulse({vdd} 0 '0.5*tclk' {tedge} {tedge} '0.5*tclk-tedge' {tclk})
rclkb clkbg clkb 1k
vpd   pdg 0 0
rpd   pdg pd 1k

xc vdda 0 inp inn clkb q qb ib pd jb_comp
* loads: qb to the clock generator (two gates, 60 um), q to a test point (40 um)
xlqb  qb 0 cap_cmim w=3.4u l=3.4u
xlq   q  0 cap_cmim w=2.5u l=2.5u

.control
save v(vdda) v(clkb) v(q) v(xc.m)
set tc = 2.6042e-6
set vpre = 100e-3
set vod = 1e-3
set vset = 50e-3
set nbis = 9
set dvlo = -30e-3
set dvhi = 5e-3

* ======== threshold: dir 1 from m high (dv = -vset at edge 0), dir 0 from m low
let t1 = 0.25*$tc
set tsw = $&t1
let t1 = 0.25*$tc + 1e-9
set tswb = $&t1
let t1 = 1.5*$tc + 1.25e-6
set tread = $&t1
let t1 = 1.5*$tc + 1.3e-6
set tstop = $&t1
* the trip runs need tight tolerances (the unit bench's reltol 1e-4 leaves +-0.3 mV of scatter on a trip
* point): signoff/core.toml's [spice] sets reltol 1e-6 for every bench of the drawn core
foreach dir 1 0
  set lo = $dvlo
  set hi = $dvhi
  repeat $nbis
    let mid = ($lo + $hi)/2
    set mids = $&mid
    if $dir = 1
      let v0 = -$vset
    else
      let v0 = $vset
    end
    alter @vstep[pwl] = [ 0 $&v0 $tsw $&v0 $tswb $mids ]
    tran 1n $tstop 0 5n
    meas tran vsup find v(vdda) at=1e-6
    let vh = vsup/2
    meas tran m1 find v(xc.m) at=$tread
    * m high at edge 1: dv below the trip point
    if m1 > vh
      set lo = $mids
    else
      set hi = $mids
    end
    destroy all
  end
  let x = ($lo + $hi)/2
  if $dir = 1
    set trip1 = $&x
  else
    set trip0 = $&x
  end
end
let x = ($trip1 + $trip0)/2
set vcen = $&x
let thr = -x*1e3
let hyst = abs($trip1 - $trip0)*1e3
echo "threshold_mv = $&thr"
echo "hysteresis_mv = $&hyst"

* ======== decision run
let a = $tc
let tp = vector(6)*a + 0.25*a
let v = vector(6)
let v[0] = $vcen + $vpre
let v[1] = $vcen - $vod
let v[2] = $vcen - $vpre
let v[3] = $vcen + $vod
let v[4] = $vcen - $vod
let v[5] = $vcen + $vod
let vk = v[0]
set vprev = $&vk
set pw = ( 0 $vprev )
foreach k 1 2 3 4 5
  let t1 = tp[$k]
  let t2 = tp[$k] + 1e-9
  let vk = v[$k]
  set pw = ( $pw $&t1 $vprev $&t2 $&vk )
  set vprev = $&vk
end
alter @vstep[pwl] = [ $pw ]
let ts = 6*$tc + 0.4e-6
set tstops = $&ts
tran 1n $tstops 0 5n
meas tran vsup find v(vdda) at=1e-6
let vh = vsup/2
set vhs = $&vh
let nerr = 0
let tworst = 0
* falls of clkb 2, 5 (edges 1, 4): m rises; 4, 6 (edges 3, 5): m falls
foreach ed 2 5 4 6
  meas tran tck when v(clkb)=$vhs fall=$ed
  let tw = tck + 1.25e-6
  let tq = -1
  meas tran tq when v(xc.m)=$vhs cross=LAST from=$&tck to=$&tw
  meas tran me find v(xc.m) at=$&tw
  let tqo = tck + 0.5*$tc + 0.3e-6
  meas tran qo find v(q) at=$&tqo
  let up = 0
  if $ed = 2 | $ed = 5
    let up = 1
  end
  let ok = 0
  if tq > 0
    if up = 1 & me > vh & qo > vh
      let ok = 1
    end
    if up = 0 & me < vh & qo < vh
      let ok = 1
    end
  end
  let td = 1250
  if ok = 1
    let td = (tq - tck)*1e9
  else
    let nerr = nerr + 1
  end
  echo "t_decide_ns_clkb_fall$ed = $&td"
  if td > tworst
    let tworst = td
  end
end
let wrong = 0
if nerr > 0
  let wrong = 1
end
echo "t_decide_ns = $&tworst"
echo "wrong_decisions = $&wrong"
.endc
.end
