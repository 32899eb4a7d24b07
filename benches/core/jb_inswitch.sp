* jb_inswitch core bench: leakage into X's net in measuring mode (signoff/core.toml, row inswitch_leak_x)
* The block as jb_channel connects it, in measuring mode (tst low, tstb high, eo low, eob high) with the
* clock running: ckb, the clock inverted (low in phase 1), from a pulse source through 1 kOhm with 5 ns
* edges, as benches/unit/jb_inswitch_tb.sp drives it; the electrode switch's gates toggle every cycle.
* X and we are held at vref (0.6 V, the integrator's virtual ground) by sources: in measuring mode both
* lie on X's net, so what the block puts on that net is i(vx) + i(vwe) (positive: into X). rt sees
* jb_rtest's 2.2 MOhm to vref (its place; jb_rtest is not a cell of this configuration).
* Averaged over four whole cycles after four: the gate ramps' displacement currents and the switches'
* channel charge cancel over a cycle, the leakage is left.
* Figures: leak_x_pa (its magnitude, the row), leak_x_signed_pa (with its sign).

.param vdd=1.2
.param T=2.604u tph=1.25u
* gear: trapezoidal integration rings step by step on the held nodes' currents, nA against the pA read
* here (as in benches/unit/jb_inswitch_tb.sp). The average of edge currents of nA, read to a pA, also needs
* tighter tolerances than the sign-off's reltol = 1e-4: at ff_hot on the extracted block it read 13.5 pA
* with reltol 1e-4 and 10 ns steps, 9.20 with reltol 1e-6 and 2 ns (as here), 8.94 with reltol 1e-7 and
* 1 ns; trapezoidal integration read 8.89 and 8.88 at those two settings, and 8.90 and 8.89 over cycles
* 8..12 and 12..16 (hand runs of this deck as signoff writes it, worktree wt-cdac, the commit that adds
* it; vntol 1e-9 changed nothing). The phase interiors carry displacement currents of 0.06..4 nA (the
* R_r C_r ramps through the switches' gates) that must cancel over the cycle to a pA.
* (those settings are signoff/core.toml's [spice] options, for every bench of the drawn core)

xsw  vdda vss we rt x vref tst tstb eo eob ckb jb_inswitch

vdd  vdda 0 {vdd}
vss  vss 0 0
vrf  vref 0 0.6
vx   x 0 0.6
vwe  we 0 0.6
rrt  rt vref 2.2meg
* measuring mode
vtst tst 0 0
vtsb tstb 0 {vdd}
veo  eo 0 0
veob eob 0 {vdd}
* the clock inverted: low in phase 1 (0 .. tph), high in phase 2
vck  ck_s 0 pulse(0 {vdd} {tph} 5n 5n {T-tph-5n} {T})
rck  ck_s ckb 1k

.csparam T={T}
.control
let tstop = 8*T + 10n
tran 0.2n $&tstop 0 2n
let t0 = 4*T
let t1 = 8*T
let ilx = i(vx) + i(vwe)
meas tran ileak avg ilx from=$&t0 to=$&t1
let leak_x_signed_pa = ileak*1e12
let leak_x_pa = abs(leak_x_signed_pa)
echo "leak_x_signed_pa = $&leak_x_signed_pa"
echo "leak_x_pa = $&leak_x_pa"
.endc
.end
