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
| `blocks/jb_comp.sp` | preamp, StrongARM latch that regenerates slowly, its decision held on 25 fF through phase 2 (used twice: the bit, and overrange) |
| `blocks/jb_cdac.sp` | 4 x 126 fF cap_cmim in a 2 x 2 common centroid inside twelve dummies, T-switch to X |
| `blocks/jb_clkgen.sp` | kit sg13g2 standard cells at transistor level: non-overlapping phases (RC delay), strobe, bit and overrange registers, 32-cycle ripple hold counter, power-on detector |
| `top/jb_channel.sp` | the channel: the leaves wired with estimated wire loads |
| `tests/cases/electrode.sp` | the three-electrode model (Rp 1 GOhm, Cp 100 pF, faradaic source) |

## Results

Figures from the sign-off run inside `.ci/run` on a clean clone of commit 6b6c1ec, 2026-12-23 (its
report, `build/signoff/jabot/report.json`, is not committed), all on the schematic (no layout is
drawn yet); an earlier run at commit cdef1c9, stopped before its end, gave the same figures.
Transistor rows need a transient of the whole channel; every such run stopped before its window
closed (see Open items), so those rows have no figure yet.

| row | figure | limit | corners | view | stands |
|---|---|---|---|---|---|
| stability_integrator | 54.1 deg worst (ff_hot, TEST 1); 62.8 tt TEST 1; 105.3 tt TEST 0 | >= 45 deg | tt, ss_cold, ff_hot x TEST 0, 1 | schematic | met |
| stability_potentiostat | 65.7 deg worst (ff_hot, vre 0.6); 65.9..68.0 tt | >= 45 deg | tt, ss_cold, ff_hot x vre 0.3, 0.6, 0.9 | schematic | met |
| noise (estimate) | 17.4 pA tt, 17.5 ss_cold, 19.4 ff_hot | <= 10 pA rms | all three | schematic | missed, pending |
| startup | 88.3 us tt, 93.7 ss_cold, 58.7 ff_hot | <= 50 us | all three | schematic | missed, pending |
| function_tt, function_corners, power, gain_1n/10n/80n, linearity_10n (and mismatch), zero_error (and mismatch), supply_shift, test_current, window_clean_*, modes_* | none: each run stops at "Timestep too small", after 4..90 cycles in the run above | see the limits | as the limits name | schematic | pending (tool) |
| sndr, model_agreement, logic_* | not built | see the limits | | model, RTL, flow | pending |
| planted fault pstat_miller_to_vss | the Miller capacitor's far plate on vss: stability_potentiostat falls to 30.5..37.6 deg (in the `.ci/run` below) | fails the row | tt, ss_cold, ff_hot | schematic | caught |

Block figures by hand (each block's own bench in `benches/unit/`, at tt unless said; not sign-off
runs): bias outputs 0.498 / 0.387 / 0.675 uA (tt / ss / ff), start-up 1.1 us; potentiostat phase
margin 63..67 deg, offset < 0.9 mV, ce moves 0.3..0.5 mV for a 30 mV vdda step; integrator A0
71.7 dB, 7.0 MHz at feedback 0.75 with 59.8 deg, 9.8 uA, X leakage 2.7 pA; comparator decides
1 mV in 12..18 ns at every corner; DAC packet 505 fF x 0.6 V, none with bit 0; electrode switch
2.36 kOhm, test switch 32 kOhm; clock generator: 32-cycle hold after power-up and after a TEST
change, one cycle on overrange, dis/con gap ~57 ns.

One whole-channel run reached its window's end, by hand, only with 300 fF from every node to
ground (a setting CI does not use, since it loads every node beyond any real wiring): it read
31.1 nA for 50 nA because the overrange comparator reset the integrator twice inside the window
(resets_in_window = 2), which is what the window_clean rows exist to catch; analog power was
23.8 uW. The overrange trips because a DAC packet lifts vo by ~0.3 V instead of 0.1 V while the
slowed integrator lets X dip 160 mV and charge parks on the electrode's Cp (docs/failures.md).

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

CPU time of one run of each bench at tt in the run at commit cdef1c9 (ngspice's own count; the transient
benches stopped early, at the cycle given, so their full length is estimated from the ~2.3 s a
cycle they ran at):

| bench | cycles simulated | CPU s (to the stop) | full length | estimate for a full run |
|---|---|---|---|---|
| channel | ~16 of 302 | 146 | 302 cycles | ~12 min |
| transfer | ~28 of 830 | 276 | 830 cycles | ~32 min |
| zero | ~24 of 302 | 249 | 302 cycles | ~12 min |
| supply | ~34 of 1358 | 327 | 1358 cycles | ~52 min |
| testmode | ~4 of 302 | 49 | 302 cycles | ~12 min |
| modes (two channels) | ~18 of ~150 | 347 | ~150 cycles x 2 | ~12 min |
| startup (clock held low) | whole | 262 | 1.3 ms | 4.4 min |
| stab_integ, stab_pstat, noise | whole | < 10 each | | |

The one complete 302-cycle channel run (by hand, 300 fF on every node) took 717 s of CPU. At full
length the sign-off would need ~10 CPU-hours (three corners and the mismatch samples), far beyond
CI's aim of 30 minutes on 8 cores: most of it is the standard-cell clock generator (about 600 PSP
devices, ~1.7 s a cycle on its own). The whole `.ci/run` on a clean clone of commit 6b6c1ec (2026-12-23, 8 cores): 37 minutes of wall time,
164 CPU-minutes, ending in SIGNOFF OPEN; the measurement tests took 2.3 minutes of it. Most
transient runs stop within minutes; the ss_cold runs of testmode and transfer ran into the
sign-off's 30-minute limit a run, which sets the wall time.

## Open items

Everything not met or not built is in `signoff/pending`, a row each with its reason. The review
table (`docs/review.md`) names each finding of the design review with the row that shows it;
`docs/failures.md` keeps each design failure met, with cause and fix; `doc/design_review.rst`
holds the cases of the second review of the plan that held.
