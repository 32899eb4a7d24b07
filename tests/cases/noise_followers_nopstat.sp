* Test stand-in for benches/noise.sp (not product) with the potentiostat's follower missing: X is
* a quiet 0.6 V source behind rn_x, and pf is driven by nothing. The deck must then print no number
* for the potentiostat's share or for the total.
vsn_x sx 0 0.6
rsn_x sx x {rn_x}
