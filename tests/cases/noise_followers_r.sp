* Test stand-in for the two followers of benches/noise.sp (not product): each amplifier's output
* node is a quiet 0.6 V source behind one resistor, and nothing else loads it (the deck senses it
* with a controlled source), so its noise is exactly 4kTR: rn_x at X (the integrator OTA's place),
* rn_p at pf (the potentiostat's place). The test sets rn_x and rn_p.
vsn_x sx 0 0.6
rsn_x sx x {rn_x}
vsn_p sp 0 0.6
rsn_p sp pf {rn_p}
