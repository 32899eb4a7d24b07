# Design failures

Each failure met while designing, with its cause and its fix. Runs named "unit bench by hand" are
the blocks' own decks in `benches/unit/`, run by hand at the corner named; the others are sign-off
runs (`signoff sim` or `signoff run`) named where they appear.

## jb_bias
- **Start-up pull-up drew 95 nA instead of ~15 nA** (unit bench by hand, tt). Cause: narrow-width
  effect at 0.15u/60u. Fix: L = 250 um, now 18 nA.
- **27 nA in power-down at tt** (unit bench by hand). Cause: the large core NMOS (32 squares at
  Vgs = 0) leaked through the resistor once vbp was clamped to vdda. Fix: a PMOS series switch opens
  that branch in pd; now 0.16 nA.
- **12..14 nA in power-down at ff 1.32 V 70 C** (unit bench by hand). Cause: the divider switch
  (1u/0.13u), the start-up kick device and the inverter PMOS leak at Vgs = 0. Fix: longer L on each
  (1u, 2u, 0.5u); now 4 nA.

## jb_pstat
- **Systematic offset -1.6..-2.2 mV** (unit bench by hand, three corners). Cause: the output NMOS
  was too strong against the mirror diode (drain-voltage effect at Vds 0.6 V), pulling o1 40 mV
  below d1; the first stage's gain was only ~22 with the mirror output at Vds 0.13 V. Fix: mirror
  W/L 0.25 at L = 4 um and the output device resized; |offset| <= 0.9 mV at all corners.
- **ce moved 0.9..1.05 mV for a 30 mV vdda step** (unit bench by hand), from two causes: (a) the
  PMOS bias gate tracked vdda only 98 %, a 27 nA load step that is ~0.85 mV on ce; a longer bias
  NMOS did not help (2.4x the current for 2x the output resistance in this kit). Fix: cascode that
  device; tracking is 99.9 %. (b) a ~1 mV, 20 ns spike from the PMOS load's drain-well junction and
  Cgd (~15 fF) on the 10 ns edge. Fix: 2 pF cmim from out to vss; now 0.3..0.5 mV in all.
- **23 nA in power-down at ff 1.32 V 70 C** (unit bench by hand). Cause: the NMOS tail at Vgs = 0,
  and a fold mirror whose gate floated 0.1 V below vdda. Fix: a second off switch stacked in the
  tail; now 8.5 nA.
- **The unit bench printed empty transient figures.** Cause: `meas` results live in the transient
  plot and are not visible once `ac` switches the current plot. Fix: print them before `ac`.

## jb_comp
- **Wrong decisions at 1 mV and a metastable latch at common mode 0.85 V** (unit bench by hand, three
  corners). Cause: the NAND SR latch loaded the StrongARM outputs d1/d2 unequally, depending on the
  state it held, an offset of ~8.5 mV that followed q. Fix: an inverter on each of d1/d2 and a NOR SR
  latch, so d1/d2 see equal loads; decisions at 1 mV now take 12..18 ns at every corner.
- **31 nA "in pd"** was the latch firing every cycle with the clock running. Fix: the latch clock is
  gated by pd; 2 nA at tt, 13 nA at ff_hot.
- **Kick-back up to 2.5 mV with fast strobe edges.** Fix: weak latch clock inverter, tail and reset
  devices (edges of nanoseconds), and a separate pd inverter for the preamp tail; now <= 0.33 mV.
- **The unit bench itself misread decision time and kick-back** (no time window; the source's own RC
  step taken as kick-back). Fix: windowed measurements, trip points by bisection.

## jb_clkgen
- **The first non-overlap delay, 2 x 80 delay cells per direction, stalled ngspice** ("timestep too
  small" at the first clock edge; ~125 s for the 1 us supply ramp alone). Cause: 160 cells of slow
  internal nodes in a loop. Fix: one RC delay per direction (rhigh 163 kOhm into 0.34 pF cap_cmim
  between two inverters), 48 ns tt, 29 ns ff_hot, 72 ns ss_cold.

## jb_inswitch and jb_cdac
- **The integrator sat at 0 V in the first channel run** (channel deck by hand at tt). Cause: every
  switch transistor of these two blocks was written with its pins as (drain, source, gate, bulk)
  instead of the kit's (drain, gate, source, bulk), so X was tied to the control lines through the
  devices. Neither block had had a bench of its own. Fix: pins reordered; each block now has a
  short unit bench (benches/unit/).

## The whole channel in ngspice
- **Every transient run of the whole channel stops with "Timestep too small" after 4..160
  clock cycles** (channel deck by hand at tt, and `signoff sim ... channel --corner tt`). With
  `set ngdebug` ngspice reports "non-convergence, node clk is nan": a device evaluation returns
  NaN at a clock edge, and no smaller step recovers. The kit here carries PSP 103.6; the kit's
  own tracker reports PSP 103.6 convergence faults mended in 103.8.2. Runs of parts complete:
  the clock generator alone (134 and 150 cycles), the analog blocks and both comparators driven
  by ideal phases (153 cycles, with 0.1 ns and with 5 ns edges), the comparators with their
  outputs left open. Only the closed loop with the standard-cell clock generator stops.
  Attempts, each on the whole channel to 200..800 us:
  1. Simulator settings: gear and trapezoidal, maxord 1 and 2, reltol 1e-4 to 1e-2, trtol 1 to
     50, itl4 3 to 1000, gmin 1e-15 to 1e-9, rshunt 1e11 to 1e14, cshunt 1e-16 to 3e-13 F, KLU,
     bypass off, maximum step 2 to 100 ns. Larger cshunt only delays the stop (30 fF: ~100 cycles;
     100 fF: ~160 cycles). Adopted for every run: trapezoidal, reltol 1e-3, trtol 30, cshunt 30 fF,
     rshunt 1 TOhm, the fastest of those that reach 60 cycles and more.
  2. Circuit: the clock generator's 2 x 80 delay cells replaced by one RC delay per direction;
     the hold counter made a ripple counter whose clock is gated off once done (4 flops clocked a
     cycle instead of 11); 17 fF and 9 fF on the latch nodes of the comparator. Each moved the stop
     later, none removed it.
  3. Bench: 100 pF of decoupling at each supply pin, 10 pF on the references, pad loads on the
     control pins. No change.
  The rows that need a whole-channel transient are pending (signoff/pending) with this reason.

## jb_bias, jb_pstat and jb_integ together: start-up
- **startup 88 us against 50 us at tt** (`signoff sim ... startup --corner tt`). The bias node
  settles in 2.2 us after the ramp, but X and re take ~88 us: the potentiostat sources ce slowly
  (~1 uA, ~10 mV/us, found in its own bench) and the integrator's follower charges the electrode's
  100 pF through the reset switch. After pd release both settle in 26 us. Not fixed yet.

## Noise estimate
- **noise 17.4 pA rms against 10 pA at tt** (`signoff sim ... noise --corner tt`; 17.3 pA from the
  amplifiers, 2.2 pA DAC kT/C). Not yet split by contributor or fixed.

## The loop: overrange resets inside the window
- **The one whole-channel run that reached its window's end read 31.1 nA for 50 nA** (channel deck
  by hand at tt, with 300 fF from every node to ground so that it would not stop). Cause, from its
  waveforms: each DAC packet lifts vo by ~0.3 V instead of the 0.1 V of Q/C_INT, because X (and we
  with it, through the 2.4 kOhm electrode switch) dips 160 mV and the slowed integrator takes
  ~600 ns to restore it, so charge parks on the electrode's Cp; vo then sits above vovr (0.8 V) at
  the next strobe, the overrange comparator resets the integrator, and the packet's charge is
  lost. The window_clean_channel row reports it (resets_in_window = 2). How much of this is the
  300 fF load is not known yet, since the adopted 30 fF stops the run first. Not fixed yet.
