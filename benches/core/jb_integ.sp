* jb_integ core bench: the integrator OTA's loop phase margin, open-loop gain and crossover, on the drawn
* block's extracted netlist (signoff/core.toml, bench integ; --schematic for the schematic)
* The loop of the unit bench (benches/unit/jb_integ_tb.sp, AC instance): out tied to cfb as in the channel,
* C_INT from out to X, X carrying the block's own 1 pF C_X and 30 fF of wiring and switch diffusions outside
* the block (kit cap_cmim), so the high-frequency feedback is ~0.74, the channel's highest (X alone: DAC
* off, electrode cut off). The DC loop closes through 1e9 H from out to X (open from ~1 Hz up); the AC
* source is on vref (inp), and the loop gain follows from X: T = v(x) / (v(vref) - v(x)), the open-loop
* gain A = v(out) / (v(vref) - v(x)).
* Conditions: rst low, pd low, 0.5 uA into ib from vdda (jb_bias's mirror output gives it so), out loaded as
* in the channel: the two comparator inputs, 25 fF at 0.6 V (an ngspice AC run, tt, 1.2 V, 27 C, of two
* jb_comp schematics of commit fe24f6e, xcmp's inn and xovr's inp on one node, clkb high: 25.5 fF at 100 kHz,
* 24.1 fF at 1 MHz) and cw_vo's 12 fF of wire, each
* as a kit cap_cmim of that size (1.5 fF/um^2 plus 40 aF/um of perimeter).
* Figures: a0_db (1 Hz), fu_hz (loop crossover), pm_deg.
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include blocks/jb_integ.sp

* ---- supply, reference (through 1 kOhm, AC 1 V), bias, static control through 1 kOhm
vdda  vdda 0 {vdd}
vrefs vrefs 0 0.6 ac 1
rref  vrefs vref 1k
iib   vdda ib 0.5u
vrst  rstg 0 0
rrst  rstg rst 1k
vpd   pdg 0 0
rpd   pdg pd 1k

* ---- the block, cfb tied to out as in the channel
xdut  vdda 0 vref x out out rst ib pd jb_integ
* X outside the block: wiring and switch diffusions, 30 fF (1.5 * 4.42^2 + 0.04 * 17.7 = 30.0 fF)
xcxw  x 0 cap_cmim w=4.42u l=4.42u
* out: two comparator inputs, 25 fF (1.5 * 4.03^2 + 0.04 * 16.1 = 25.0 fF), and 12 fF of wire
*      (1.5 * 2.77^2 + 0.04 * 11.1 = 11.9 fF)
xcoc  out 0 cap_cmim w=4.03u l=4.03u
xcow  out 0 cap_cmim w=2.77u l=2.77u
* DC loop: out = v(x) at DC, open at the loop's frequencies
lfb   out x 1e9

.control
op
let vos_mv = (v(x) - v(vref))*1e3
echo "vos_mv = $&vos_mv"
ac dec 40 1 1e9
let a = v(out)/(v(vref)-v(x))
let adb = db(a)
let t = v(x)/(v(vref)-v(x))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find adb at=1
meas ac fu_hz when tdb=0 fall=1
meas ac phu find tph at=fu_hz
* the phase at the crossover folded into -180..180; the margin is its distance from +-180
let phw = phu - 360*floor((phu+180)/360)
let pm = 180 - abs(phw)
echo "a0_db = $&a0_db"
echo "fu_hz = $&fu_hz"
echo "pm_deg = $&pm"
.endc
.end
