* fake_channel_novo: a TEST STAND-IN for jb_channel, not product: a garbled channel for the tests'
* missing-input case. Ideal sources; a bitstream of one block of ones from cycle 46 after the deck's
* tc, but the integrator output is named vout, so there is no node vo: v(xdut.vo) cannot resolve and
* every figure built on it must fail rather than print a number. No parameters.
.subckt jb_channel vdda vddd vss clk vref vre test pd vforce ce re we bs
vbsp  bsp  vss  pulse(0 1 {tc+46/384k+30n} 5n 5n {100/384k-5n} 1)
bbs   bs   vss  v='v(vddd,vss)*v(bsp,vss)'
vvout vout vss  pwl(0 0.75 1m 0.55)
bce   ce   vss  v='v(vre,vss)+1e5*(v(vre,vss)-v(re,vss))'
bwe   we   vss  v='v(vref,vss)'
vx    x    vref 0
vrst  rst  vss  0
vovr  ovr  vss  0
.ends jb_channel
