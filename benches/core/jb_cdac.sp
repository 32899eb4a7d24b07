* jb_cdac core bench: the charge packet of one bit = 1 cycle (signoff/core.toml, row cdac_packet)
* The DAC alone, as jb_channel connects it: x on the picoamp node, vref from the bias. X is held at vref by a
* 0.6 V source through a small kit resistor (rsil, ~70 Ohm) in place of the integrator's virtual ground, and
* the packet is the charge that source gives in phase 2, after the phase-1 discharge of the plate: the charge
* the integrator would see. The phases are jb_clkgen's levels (0 and vdd) and edges: dis ramps up over
* ~50 ns in phase 1 and falls at once at the clock's falling edge; there cf rises and cfb falls at once
* (~1 ns, the shunt opens), and con and conb ramp over ~50 ns (the series switches close); all return at
* once at the end of phase 2. Two cycles; the second's phase 2 is measured.
* Figure: packet_fc, the charge taken from X's source over phase 2 of cycle 2 (fC, positive).

.param vdd=1.2
.param T=2.604u          ; s, clock period (384 kHz)
.param tr=50n            ; s, jb_clkgen's slow ramps (dis up, con up, conb down)
.param tf=1n             ; s, its fast edges

xdac vdda vss vref x dis con conb cf cfb jb_cdac

* supply and reference
vdd  vdda 0 {vdd}
vss  vss 0 0
vrf  vref_s 0 0.6
xrrf vref_s vref vss rsil w=1u l=10u
* X held at vref through a small kit resistor: the packet flows out of vx
vx   x_s 0 0.6
xrx  x_s x vss rsil w=1u l=10u

* phases, cycle k (k = 0, 1): phase 1 from k*T + 100n to (k + 1/2)*T, phase 2 from there to (k + 1)*T
vdis dis 0 pulse(0 {vdd} 100n {tr} {tf} {T/2-100n-tr} {T})
vcf  cf  0 pulse(0 {vdd} {T/2} {tf} {tf} {T/2-tf} {T})
vcfb cfb 0 pulse({vdd} 0 {T/2} {tf} {tf} {T/2-tf} {T})
vcon con 0 pulse(0 {vdd} {T/2+tf} {tr} {tf} {T/2-tr-tf} {T})
vcnb conb 0 pulse({vdd} 0 {T/2+tf} {tr} {tf} {T/2-tr-tf} {T})

.csparam T={T}
.control
let t1 = 1.5*T - 20n
let t2 = 2*T + 100n
tran 1n $&t2
meas tran q1 integ i(vx) from=$&t1 to=$&t2
let packet_fc = -q1*1e15
echo "packet_fc = $&packet_fc"
.endc
.end
