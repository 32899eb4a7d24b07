# Jabot-redox

Jabot-redox is an amperometric current-to-digital channel for an implantable dopamine and
serotonin sensor, on IHP SG13G2 at 1.2 V (vdda and vddd 1.08 to 1.32 V, 0 to 70 C). It converts
0 to 100 nA of red-ox current into a bitstream with a current-mode first-order delta-sigma loop
sampled at 384 kHz (OSR 128, 1.5 kHz band, 10-bit code after a sinc-squared decimator), and it
gives a production tester a test mode that forces a known current through an on-chip resistor.

This landing is the first cut: every analog block and the control logic at transistor level on
the kit, wired into one channel, with a bench for each transistor row of the specification. The
decimator, the real-number model, the drawn core and its extraction are not built yet.

## Block diagram

```
          vre                                      vref (0.6 V)
           |                                         |
     +-----v-----+ ce   +-----------+ we   +---------v--+  X   +-------------+ vo   +---------+ bit, ovr +-----------+
     | jb_pstat  |----->| electrode |----->| jb_inswitch|----->|  jb_integ   |----->| jb_comp |--------->| jb_clkgen |--> bs
     | Miller    |<-----| (bench)   |      | T-switches |      | folded-casc.|      | x2      |          | phases,   |
     +-----------+ re   +-----------+      +-----^------+      | OTA + C_INT |      +---------+          | hold, bit |
                                                 | rt          +------^------+                         | register  |
     vforce --[ jb_rtest: rhigh + rppd ]---------+                    | X                              +-----+-----+
                                                              +-------+------+   dis, con, conb, rst, tst  |
     jb_bias: self-biased reference, start-up leg, pd         |   jb_cdac    |<----------------------------+
              -> ib to every amplifier, vovr (overrange)      |  505 fF cmim |
                                                              +--------------+
```

Red-ox current flows into the picoamp node X and integrates on C_INT (3 pF); each cycle the
comparator decides bit = (vo < vref), the bit register takes it at the clock's falling edge, and
for bit = 1 the DAC removes C_DAC x V(X) from X in phase 2. The potentiostat holds re at vre
through ce; the integrator's virtual ground holds the working electrode at vref. The clock
generator holds the integrator in reset with the DAC idle for 32 counted cycles after power-up,
pd release and any TEST change, and for one cycle when the second comparator flags vo above
its range. Over a window of 256 cycles the reading is
I = fs (N1 C_DAC,nom vref - C_INT,nom dVo) / 256.

| file | block |
|---|---|
| `blocks/jb_bias.sp` | self-biased reference with its own start-up leg; four 0.5 uA outputs, vovr; pd stops every current |
| `blocks/jb_pstat.sp` | two-stage Miller potentiostat, complementary input pair, output stage and compensation referred to vss |
| `blocks/jb_inswitch.sp` | the electrode and test T-switches on X, each with its shunt to vref |
| `blocks/jb_rtest.sp` | test resistor: rhigh 0.87 MOhm in series with rppd 1.29 MOhm |
| `blocks/jb_integ.sp` | NMOS-input wide-swing folded-cascode OTA, C_INT 3 pF cap_cmim, T-switch reset |
| `blocks/jb_comp.sp` | preamp, StrongARM latch, NOR SR latch (used twice: the bit, and overrange) |
| `blocks/jb_cdac.sp` | 4 x 126 fF cap_cmim in a 2 x 2 common centroid inside twelve dummies, T-switch to X |
| `blocks/jb_clkgen.sp` | kit sg13g2 standard cells at transistor level: non-overlapping phases (RC delay), strobe, bit and overrange registers, 32-cycle ripple hold counter, power-on detector |
| `top/jb_channel.sp` | the channel: the leaves wired with estimated wire loads |
| `tests/cases/electrode.sp` | the three-electrode model (Rp 1 GOhm, Cp 100 pF, faradaic source) |

## Results

RESULTS_TABLE

## The sign-off, and what it needs

The project is judged by `signoff`, a tool the project needs on the machine (see `signoff help`);
it builds nothing and runs the benches listed in `signoff/jabot.toml` at the corners and against
the limits of `signoff/jabot.limits.toml`, an equal copy of the locked limits. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands, with its
reason, in `signoff/pending`, which CI prints.

Also needed: ngspice (45, with OSDI), the IHP SG13G2 kit under `PDK_ROOT` (its PSP, r3_cmc
and mosvar OSDI models and the sg13g2_stdcell SPICE netlists), GNU make, Python 3 with pytest.

Simulator settings, the same for every run (`[spice]` in `signoff/jabot.toml`): trapezoidal
integration, reltol 1e-3, trtol 30, and two settings that change the circuit a little and are
written down here for that reason: 30 fF from every node to ground (`cshunt`) and 1 TOhm from
every node to ground (`rshunt`, 0.6 pA at X). Without them the kit's PSP 103.6 model returns NaN
in ngspice at clock edges within the first few cycles (docs/failures.md); with them it still does
so, later (see Open items).

## Commands on a fresh machine

    make channel    # the main job: the whole channel at typical from power-up, 50 nA in; prints its reading
    make test       # the tests: measurement known-answer tests (pytest), then signoff run signoff/jabot.toml

`.ci/run` runs `make test` with an empty HOME, prints `signoff/pending`, and fails unless the
sign-off ends in SIGNOFF PASS or SIGNOFF OPEN.

## Run times (design review R7)

RUN_TIMES

## Open items

Everything not met or not built is in `signoff/pending`, a row each with its reason. The review
table (`docs/review.md`) names each finding of the design review with the row that shows it;
`docs/failures.md` keeps each design failure met, with cause and fix; `doc/design_review.rst`
holds the cases of the second review of the plan that held.
