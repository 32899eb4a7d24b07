* fake_channel_nobs: a TEST STAND-IN for jb_channel, not product: a garbled channel for the tests'
* missing-input case. Ideal sources; vo, x, rst and ovr as a clean channel has them, but nothing
* drives bs: the pin is left open (only the bench's 50 fF hangs on it), so no figure built on the
* bitstream may come out as a number. No parameters.
.subckt jb_channel vdda vddd vss clk vref vre test pd vforce ce re we bs
vvo   vo   vss  pwl(0 0.75 1m 0.55)
bce   ce   vss  v='v(vre,vss)+1e5*(v(vre,vss)-v(re,vss))'
bwe   we   vss  v='v(vref,vss)'
vx    x    vref 0
vrst  rst  vss  0
vovr  ovr  vss  0
.ends jb_channel
