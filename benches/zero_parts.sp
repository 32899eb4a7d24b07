* zero_parts: the static leakage into the picoamp node X's net, block by block (transistors)
* The zero bench reads the whole channel's zero-input error and splits it by node voltages into the current
* through the electrode's Rp (the offsets) and Cp, and the rest, which enters X's net from the blocks on it:
* junctions, gate tunnelling and net switch injection. This deck splits that rest by block, without the
* clock: each block on X alone, X (and the working electrode we) held at vref = 0.6 V by a source whose
* current is the block's leakage into the net, in measuring mode with its switches as the cycle sets them.
*   jb_inswitch: the electrode switches A and B are each on for about half of the cycle (A through phase 1,
*     B from t_iso after it), so the figure is the mean of two copies held in those two states; we's pin is
*     on X's net while a switch is on, so its current counts with X's;
*   jb_integ: the OTA's gate on X and the reset switch S1's X-side junctions (S1 open, its middle node at
*     vref), biased by jb_bias; vo free (the OTA open loop, X forced);
*   jb_cdac: bit = 0, phase 2 (the X-side switch off, its middle node shunted to vref).
* Against the budget of the architecture's section 6 (worst corner ff_hot): X-side junctions 15 pA with
* the reset switch, OTA gate 5 pA. What the zero bench's rest holds beyond this deck's sum is the net
* switch injection (budget 5 pA).
* Figures (pA, a current out of the block into X's net is positive, as a red-ox current reads):
*   leak_inswitch_pa, leak_integ_pa, leak_cdac_pa, leak_x_sum_pa (their sum), leak_x_abs_pa (|sum|).

* ---- kit and circuit (signoff replaces the kit lines with the corner's and the blocks with its cells) ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include blocks/jb_bias.sp
.include blocks/jb_inswitch.sp
.include blocks/jb_integ.sp
.include blocks/jb_cdac.sp

* ---- supplies and levels (static: no current of these sources is a figure) ----
vsa  vdda 0 {vdd}
vref vref 0 0.6
vhi  hi 0 {vdd}
vlo  lo 0 0
vfo  vforce 0 0.6

* ---- the sense sources: each holds its block's X (and we) pin at vref; i(v) > 0 flows out of the block ----
vxa  xa  0 0.6
vwa  wea 0 0.6
vxb  xb  0 0.6
vwb  web 0 0.6
vxi  xi  0 0.6
vxd  xd  0 0.6

* ---- jb_inswitch in measuring mode (tst low, eo low); phase 1 (ckb low: A on) and phase 2 (ckb high: B on)
* ports: vdda vss we rt x vref tst tstb eo eob ckb; rt at vforce (its 2.2 MOhm path is off in measuring mode)
xswa vdda 0 wea vforce xa vref lo hi lo hi lo jb_inswitch
xswb vdda 0 web vforce xb vref lo hi lo hi hi jb_inswitch

* ---- jb_integ integrating (rst low, pd low), biased by jb_bias ----
* jb_bias ports: vdda vss pd vref ib_pstat ib_integ ib_comp ib_ovr vovr; the unused outputs into vdda
xbias vdda 0 lo vref vdda ibi vdda vdda vovr jb_bias
xint  vdda 0 vref xi vo vo lo ibi lo jb_integ

* ---- jb_cdac, bit = 0, phase 2: dis low, con low, conb high, cf low, cfb high
* ports: vdda vss vref x dis con conb cf cfb
xdac vdda 0 vref xd lo lo hi lo hi jb_cdac

.control
op
let sw = ((i(vxa) + i(vwa)) + (i(vxb) + i(vwb))) / 2 * 1e12
let it = i(vxi) * 1e12
let dc = i(vxd) * 1e12
let sum = sw + it + dc
let sabs = abs(sum)
echo "leak_inswitch_pa = $&sw"
echo "leak_integ_pa = $&it"
echo "leak_cdac_pa = $&dc"
echo "leak_x_sum_pa = $&sum"
echo "leak_x_abs_pa = $&sabs"
.endc
.end
