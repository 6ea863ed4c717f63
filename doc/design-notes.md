# Design notes

Each design failure met while building Gatvo: what was seen, its cause, and
the fix. Figures name the run that gave them; all runs are of 2026-12-25.
A run named as a bench is `signoff sim signoff/gatvo.toml BENCH --corner C`
on the design of its day. Scratch runs were plain `ngspice -b` on
diagnostic decks; of those only `benches/scratch/sweep0.sp` is kept (its
note says what it is), and a note whose deck is not kept says so.

## Ring: band bank too fine for the corner spread
- Seen: with a 32 fF band unit, band 7 ran at 0.21 of band 0 at tt, far
  slower than needed; with 12.5 fF units the ff_hot band 7 still ran at
  0.38 of band 0, leaving ff_hot only 1.18 of margin at 0.7 V (scratch
  sweep of the core, bands 0..7 at V_CTRL 0.7 and 1.2 V, all corners:
  `benches/scratch/sweep0.sp` as it then stood). That deck is kept as a
  diagnostic, not a bench: v2i, replica, ring and enable without the
  converter, fed from ideal sources with an ideal current kick to start
  the ring and no bench fixture, so no row reads it.
- Cause: the fixed node capacitance is only about 45 to 60 fF (the cell is
  small and fast), and the MIM is at its low corner at ff_hot.
- Fix: a 2.85 x 2.85 um unit (about 16 fF): ss_cold uses band 0 (margin
  1.15), tt band 2, ff_hot band 6 or 7 (margin 1.27 to 1.29).

## Ring: off band units pumped their own bottom plates
- Seen: at tt, band 2, V_CTRL 0.80 V, the ring ran at 400 MHz over its
  first 30 ns and drifted to 390 MHz by 100 ns; in band 7 (every unit
  switched on) the same run held within 0.15% (scratch drift runs of the
  core in the bench fixture, 400 ns; the deck was not kept).
- Cause: an off unit's bottom plate floated; the switch's drain junction
  rectified the node's swing and moved the plate's charge, and with it the
  junction capacitance, over about 100 ns. Wake (T4) would have read it.
- Fix: a long, weak pfet (0.42/3 um, about 90 kohm, off when the unit is on)
  biases each off plate at VDD; the drift fell to that of band 7.

## Every bench: frequency read before the amplitude had settled
- Seen: a 12-period window opened 3 periods after the ring grew out of the
  noise read 4.4% high; the same ring settled within 1% by about 30 ns and
  within 0.1% by about 75 ns (band 2 and band 7 at tt; scratch runs of
  the macro in the bench fixture, the deck not kept).
- Cause: the symmetric-load ring's amplitude settles slowly after start, and
  a growing ring runs fast.
- Fix: every 400 MHz window opens at 75 ns (trim.ctl, freq.ctl, osc, power,
  jitter, duty); the band-end windows, which need only a few %, at 30 ns.

## Trim: a 0.7 V end measured after a step down read far too high
- Seen: band ends measured in one run, 1.2 V then 0.7 V, gave f(0.7 V) of
  1000 MHz in band 0 at tt against 575 MHz from a run at 0.7 V alone
  (the first cut's osc bench at tt, and a scratch run at 0.7 V whose deck
  was not kept).
- Cause: when V_CTRL falls, vbp must rise, and only the diode replica's
  falling current pulls it up: a slow tail.
- Fix: 0.7 V first, then a step up to 1.2 V, which vbp follows in a few ns.

## Benches: trrandom's hold time set the time step
- Seen: a 100 ns run of the macro took 44160 time points with a 10 ps noise
  hold, 11005 with 100 ps (same noise density; scratch runs of the macro
  in the bench fixture at tt, the deck not kept).
- Cause: each new random value is a breakpoint.
- Fix: 0.41 uA held 100 ps (5.8 pA/rtHz, flat to 5 GHz).

## ngspice control language (bench code)
- A nested substitution such as `td=$&tg$&bi` is not expanded: copy the value
  into a fixed name first.
- A vector made after an analysis lives in that analysis's plot and is
  gone after `destroy all`; state for a whole search is made in the const
  plot before the first analysis, where `let` then updates it.
- A failed `meas` keeps the value that its name already holds in the
  current plot; in a new plot it leaves no vector at all, and reading it
  is an error. So a measure name is reused run after run only when it is
  preset to 0 in the plot that it is measured in, before each measure
  (`tests/cases/meas_reuse.sp`, held by `tests/test_ngspice_meas.py`).

## Replica OTA: tail in triode, then a dead pair (design review DR2)
- Seen: the headroom bench (tt, `--schematic`) gave the OTA tail's
  |Vds| - |Vdsat| = -283 mV (80 uA in an 8/1 pfet); with a wider tail and
  an L = 0.3 um pair still -75 mV; in a wake the OTA then passed only
  5 uA, its pair needing about 0.9 V of Vsg.
- Cause: the kit's pfet threshold rises steeply with L: at L = 0.3 um,
  |Vgs| = 0.8 V passes 54 nA/um (gm/ID table, tt), against 2 uA/um at
  L = 0.15 um at 0.6 V. The pair's Vsg ate the room under vbp.
- Fix: pair 80/0.15 (0.25 uA/um), tail 80/0.5 at 40 uA. Margin now +86 mV
  (ss_cold) to +299 mV (ff_hot) over V_CTRL 0.4 to 1.2 V (headroom bench
  at each corner); loop dc gain fell from 38 to 24 dB, phase margin 75 to
  81 deg at tt (loop bench).

## v2i: out of saturation at ss_cold (design review DR3)
- Seen: with its pfet diode at 8/0.5 (Vsg 1.1 V at tt), the V_CTRL device
  kept only 69 mV of Vds - Vdsat at ss_cold with V_CTRL at 1.0 V, and less
  above (headroom bench, ss_cold).
- Cause: the same long-L pfet threshold.
- Fix: the pfet diode and mirror at 8/0.15: 266 mV at 1.0 V even at 1.52 V
  supply (headroom bench, ss_cold, `--at vdd=1.52,1.62`).

## Wake: vbp, the OTA's bias and the reference were slow
- Seen: in the first wake runs (wake bench, tt) the ring did not restart
  within 220 ns of en (0.7 V); then vbp took about 100 ns to come down from VDD and vbn
  crept up at 6 mV/ns; once those were fast, the ring ran 3% fast at 66 ns
  after en and settled with a time constant near 35 ns (t_settle 108 to
  117 ns at tt).
- Causes, one after the other: the v2i's diode replica at 1x current
  (about 25 uA into 1 pF from VDD); the OTA's tail bias node charged
  through 105 kohm; and the reference's 16/4 pfets (1.1 pF at 0.05 mS, put
  in for supply rejection).
- Fix: the replica and its sinks at 4x current (same vbp), the OTA bias at
  27.5 kohm into a 1:1 mirror, and the reference back to 4/1 pfets.
  t_settle at tt: 61.7 ns (0.7 V) and 57.2 ns (the 400 MHz setting) on
  that day's design (wake bench, tt); 75.0 and 69.1 ns in the CI run of
  2026-12-25, after the v2i came to sink straight from the replica.

## Ring: tails near or in triode at low supply
- Seen: at the balanced operating point the ring's tail node is 0.35 V at
  tt and 42 to 74 mV at ss_cold, 1.52 to 1.62 V (headroom bench); the ring
  with ideal tail currents moves 1.4% over 1.62 to 1.98 V, with its real
  tails 15% (supply-sensitivity attempt 2).
- Cause: the symmetric loads' high level stays about 0.35 V below VDD and
  the low level at vbp, so the pair's sources, one Vgs (with body effect)
  below, sit low; the replica's tail sits near 1.0 V and cannot copy them.
- Open: this is what T2 and T3 miss by (signoff/pending); see
  doc/attempts/supply_sensitivity.md.

## Tune: the staircase read the start's settling as a fall
- Seen: rise_min -0.59 and -0.43 MHz between 0.45 and 0.5 V (tune, tt),
  where V_CTRL is below the v2i's threshold and only the offset current
  runs the ring.
- Cause: the first steps were measured while the ring was still settling
  from its start.
- Fix: the first step holds 200 ns.

## cml2cmos (block bench: `signoff sim signoff/gatvo.toml cml_block`)
- Sleep current of 120 uA: pulling one amplifier output low in sleep drew
  the mirror's current through the pair, whose gates sit at VDD in sleep.
  Fix: both outputs held high, the cross-coupled pair cut from both rails.
- Sleep leakage at ff_hot: pfet_01v8 at L = 0.15 um leaks 56 nA/um off at
  ff, 85 C, 1.98 V. A first fix used hvt pfets, which the specification's
  device list does not allow. Fix: the pfets that are off in sleep with VDD
  across them at L = 0.2 um (0.13 nA/um; 1.4 nA/um at 0.18 um), the mirror
  at the same L so that its level tracks the first stage; sleep current
  3.9 nA at ff_hot.
- The L = 0.2 um swap alone lost the fast margin: in one tt mismatch draw
  clk stuck between 1.0 and 1.85 V at 2 GHz. Cause: slower amplifier
  edges, and duty at 2 GHz moving 0.36% per mV of mirror offset. Fix: tail
  8 um and sinks 4 um (0.13%/mV); every draw follows.
- Duty drift to 52.4% at ff_hot: the amplifiers' crossing level moves from
  0.75 to 1.24 V over the corners, far more than a plain inverter's trip
  point. Fix: a first stage whose trip point tracks that level.
- Mismatch: a 0.42/0.15 nfet has 62 mV of Vgs sigma; at 1/0.5 the ss_cold
  duty sigma fell from 1.45% to 1.28%, then re-centred by the first
  buffer inverter.
- Slow edges: clk one inverter from a slow node rose in 104 ps at ss_cold,
  clk_div2 straight from the flip-flop in 380 to 610 ps. Fix: a three-stage
  buffer to clk, two inverters after Q.
- Scratch decks run without signoff's start-up file drew other mismatch
  samples than signoff does; with its .spiceinit (SPICE_USERINIT_DIR) they
  reproduce signoff's samples.
- Block-bench figures (10 samples each): duty 49.19 to 51.60% (tt), 48.24
  to 51.95% (ss_cold), 49.62 to 51.73% (ff_hot) at 400 MHz; current 303 uA
  at tt with the bench's 300 uA ring bias.

## Ring: no start at ss_cold near the setting under mismatch (open)
- Seen: in 9 of 10 ss_cold mismatch samples of the duty bench (the first
  CI run of 2026-12-25; 8 of 10 in the second) the trim's run at the
  interpolated V_CTRL, 0.92 to 1.02 V, showed no oscillation in 120 ns
  from the operating point: v(outp) - v(outn) never reached 0.2 V, or
  never crossed 0 after 75 ns. In the second run, 7 of the 8 grew out of
  their operating point within 30 ns at 0.7 V and, once running, kept
  running when V_CTRL stepped to 1.2 V (the band-end runs); sample 2
  started in no band until the step to 1.2 V at 91 ns. Without mismatch the macro starts at the same setting
  (osc, startup at ss_cold).
- Cause, as far as the logs show: the operating point printed in one
  sample's log (sample 5, V_CTRL 0.7 V) has the ring's tail nodes at 56 to
  69 mV (VDD 1.62 V, -20 C), so the tails are deep in triode; more current
  near the setting pulls the outputs' common mode lower still, and what is
  left of the ring's loop gain at its balanced point no longer carries it
  out of its offsets. Not yet shown by a small-signal run.
- Open: the same headroom that T2 and T3 miss by (previous note); the
  cure is in the ring cell's common mode. The duty row stands in
  signoff/pending with this reason.
- Seen again with the duty bench's per-sample rows (`signoff sim
  signoff/gatvo.toml duty --corner ss_cold --samples 10`, 2026-12-25, the
  ring cell before the provisional new cell): 9 of 10 samples found no
  setting; in sample 5 the ring grew from its operating point at V_CTRL
  0.993 V (404 MHz) and not at 0.984 V, so the start is marginal right at
  the setting. ring_starts stands in signoff/pending.

## Benches: the trim cost more than the figures
- Seen: the first whole CI run took 44.5 minutes on 8 cores (2026-12-25);
  of its 284 core-minutes, most went into the trims' band-end runs: eight
  at ff_hot and six or seven at tt in each of about 50 trims.
- Cause: the trim ran the bands in order until one was too slow.
- Fix: f falls with the band code at both ends, so the rule's best band is
  found by bisection in three to five runs (trim.ctl), and the duty bench
  reads the trim's run at the setting instead of running again. The
  chosen bands came out as before (tune at tt, the ten duty samples at
  tt, osc at ss_cold and ff_hot, runs of 2026-12-25); the settings moved
  within the trim's 0.1% (osc at ss_cold: 400.20 against 399.97 MHz).

## Benches: 207 core-minutes, more than a 2-core CI affords
- Seen: the benches of the CI run of 2026-12-25 took 207 core-minutes
  (README, bench costs), against at most 150 for everything once the
  layout, model and logic benches join, if CI is to end within 120
  minutes on 2 cores; the trims (one in every bench and in each of the 30
  duty samples) took about two thirds of it. The cost of a run follows
  its time points: 80 a ns at a 20 ps max step, 110 at 12.5 ps, 130 at
  10 ps (the runs' logs: 12005 points in a 150 ns band-end run).
- Cause: each of the fixture's noise values, held 100 ps, is a
  breakpoint after which ngspice takes a short step, so every max step
  under 100 ps adds about three points a hold to those it sets itself;
  and the runs were longer and finer than their figures need.
- Fix, from runs of 2026-12-25 at ss_cold at a fixed setting (band 1,
  V_CTRL 0.970 V) on copies with one extra deck each (the decks are not
  kept):
  - band ends: 8-period windows in a 100 ns run at 50 ps read 281.42 and
    491.81 MHz against 281.40 and 493.68 MHz from 12 periods in 150 ns at
    20 ps, in 5124 points against 12005; the band choice needs a few
    tenths of a percent. The trim reads 6 periods, the 1.2 V end from
    13 ns after the step: from 9 ns, tune at tt read fmax_b0_1v2_mhz
    991.4 MHz against 999.4 before, from 13 ns 999.7;
  - the run at the setting: 8 periods from 75 ns at 25 ps read 400.037 MHz
    against 400.051 at 12.5 ps and 400.034 over 12 periods, in 7355
    points against 13205; the same run at reltol 1e-4 read 399.942, so
    the simulator's own floor is about 0.04%;
  - jitter at 25 ps: PJ 304.17 ps against 304.19 at 12.5 ps, APJ 124.62
    against 124.48 ps, in 33325 points against 52365;
  - a 1 us supply ramp at 50 ps read stage 4's swing 1.0% low against
    25 ps: startup stays at 25 ps;
  - wake: the wake run read the same t_settle at 12.5 and 25 ps (77.127
    and 77.129 ns at tt), but t_settle moves by a few ns with the runs
    before it in the session, most likely because trrandom's sequence
    runs on through the session and the wake run gets another draw of
    the noise (not shown by a run of its own). With the same settled
    period to six digits (3.09466 ns), an awake run of 240 ns instead of
    180 ns before the wake run moved t_settle at tt from 73.07 to
    76.37 ns (74.95 ns before the cost cut); at ss_cold 119.44 before,
    119.88 and 123.37 ns after. Its reading is good to about 3 ns;
  - tune: after a 50 mV step of V_CTRL, f is within 0.1% in about 17 ns
    (0.75 V); 6-period readings wander by 0.1 to 0.25 MHz at 0.4 to
    0.5 V, so the staircase's 50 ns steps read 6 periods from 30 ns
    before their end, and its resolution is read on repeated 0.4 V steps;
  - V_CTRL: an inverse quadratic through the band ends and the last run
    took three runs at tt where regula falsi takes two (the band ends
    carry a few tenths of a percent of error); regula falsi stays.
- Gave (each bench alone at one corner, `signoff sim` with -j 1,
  2026-12-25, on the ring cell before the provisional new cell; wall
  clock on a shared machine): the benches but duty 43.4 core-minutes at
  tt and 44.8 at ss_cold before, 27.5 and 28.6 after; a duty sample 2.3
  minutes at tt before, 1.2 after. The figures agree with the CI run's
  within their reading (tune at tt: 323.1 and 556.3 MHz, K_VCO 404 MHz/V;
  duty samples within 0.06 points).

## Startup: a shorter start read an unsettled end
- Seen: with the start-up runs cut to 160 ns after the start (frequency
  from 100 ns after it), the start from collapsed tails at ss_cold and
  V_CTRL 0.4 V ended at 236.2 MHz against the known-good 244.2 MHz, so
  it did not count and swing_ratio was withheld (startup at ss_cold,
  2026-12-25).
- Cause: at ss_cold and 0.4 V the ring's swing overshoots (1.19 of the
  settled swing 90 to 100 ns after en) and the frequency is still 3% low
  100 ns after en.
- Fix: the end stays where it was, 180 to 200 ns after the start
  (frequency from 130 ns after it): 242.9 MHz, within 0.6%; the cost
  went into the known-good runs (130 ns) and the 25 ps step instead.
