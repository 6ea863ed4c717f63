# Design notes

Each design failure met while building Gatvo: what was seen, its cause, and
the fix. Figures name the run that gave them; runs are of 2026-12-25
unless a note names another day.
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
- Fixed by the cell of the third supply-sensitivity attempt (the notes
  below, from "Ring: the frequency followed VDD through three elements"):
  a tail of low current density with a MIM to VDD on its node, and the
  pair's body on its source.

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
- Open: since the block bench biases the cascoded ring cell (commit
  07bd6ea), its 1.2 and 2 GHz runs give no clock at the four crossings
  (`make crossings`, 2026-12-26): clk sits at VDD while the driving
  stage's outputs swing 0.71 to 1.59 V. In the macro the converter follows
  the ring at its fastest setting at every corner and crossing (osc, 767
  to 1476 MHz), so the block bench's drive at those frequencies (one stage
  from ideal sines, its own bias) is the suspect; not shown by a run.
  Listed in `signoff/pending` (key crossings-cml-fast).

## Ring: no start at ss_cold near the setting under mismatch (fixed)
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
  cure is in the ring cell's common mode. The duty row stood in
  signoff/pending with this reason until the fix below.
- Seen again with the duty bench's per-sample rows (`signoff sim
  signoff/gatvo.toml duty --corner ss_cold --samples 10`, 2026-12-25, the
  ring cell before the provisional new cell): 9 of 10 samples found no
  setting; in sample 5 the ring grew from its operating point at V_CTRL
  0.993 V (404 MHz) and not at 0.984 V, so the start is marginal right at
  the setting. ring_starts stood in signoff/pending until the fix below.
- Fixed with the cell of the third supply-sensitivity attempt (tails of
  low density with a MIM on their node, cascoded; the pair's body on its
  source): every duty sample at every corner started in the whole run of
  2026-12-25 (ring_starts 1 in 30 of 30 samples, swing ratio 0.998 to
  0.9995).
- Seen again in the CI run of 2026-12-26 on commit b1fd493: sample 6 at
  ss_cold found no setting; its operating points were the ring's latched
  state (the latched-solution note below). Fixed with the balanced start
  of the benches: every sample at every corner started in the CI run on
  commit ef569bd (swing ratio 0.9985 to 0.9997).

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

## Benches: 236 to 270 core-minutes on the extracted ring (fixed: the next note)
- Seen: the CI runs of 2026-12-26 on fresh clones took 42.2 minutes on 8
  cores with 235.6 core-minutes of benches (commit a1e3f61; README, bench
  costs) and 44.0 with 245.0 (b63ec15), the same figures in both; on
  ef569bd, with four wake runs of `make review` sharing the machine for
  its first ten minutes, 45.9 minutes and 269.7; against 30 minutes and
  150 core-minutes. duty (69), tune (45), startup (35) and wake (26) are
  most of it.
- Cause: every bench and each of the 30 duty samples runs its own trim,
  and each run of the macro costs more than the plan's: the extracted ring
  alone holds 320 devices (fingers, banks and switches), and a 100 ns run
  at the setting takes about 5,600 time points at 3.6 Newton iterations
  each (`rusage all` on a copy of the osc deck at tt; device loading is
  two thirds of the time).
- Tried (copies with one change each, 2026-12-26; not kept):
  - every run started at its own V_CTRL instead of stepping up from 0.7 V
    at 20 ns: the frequency read from 15 ns was settled within 0.02%
    (400.60 against 400.54 to 400.58 MHz later, tt), since a V_CTRL step
    settles with the pin's 10 kohm and the converter's gates (about 8 ns:
    1.3% low 25 ns after a step, 0.2% 40 ns after), so the setting runs
    could be 42 ns instead of 100. Not kept: at ss_cold a start at 1.2 V
    fell into the ring's latched state (the latched-solution note), so the
    runs keep starting at 0.7 V;
  - KLU as the solver: 7% faster on the same run, the same frequency to
    six digits; a 500 ps noise hold at the same density: 6%; neither kept.
  - One thread a run: signoff's own start-up file already sets it; plain
    ngspice on a copy starts two OpenMP threads and, without that file's
    ngbehavior=hsa, draws other noise (so scratch runs take
    SPICE_USERINIT_DIR, as the cml2cmos note says).
- Fixed by the ring's merged fingers and the trim's first guesses (the
  next note).

## Benches: the ring's fingers and a trim that started cold (fixed)
- Seen: the CI run on 9071b93 (2026-12-26) took 62.2 minutes on 8 cores,
  its benches 335.2 core-minutes, against 30 and 150 (the note before).
  Every bench at a corner found the same setting (tune, supply, jitter,
  osc, tc and pd at ss_cold: band 0, V_CTRL 0.890378 V), each by four to
  five band-end runs and two or three runs at V_CTRL; a pd run at ff_hot,
  one 1.1 us run once trimmed, took 237 s.
- Cause: the extracted ring is 260 MOS fingers (a tail of 100/0.5 is
  twelve), each evaluated at every step: `rusage everything` on an 80 ns
  run of the whole macro at ff_hot gave 3495 time points and 15.6 of its
  22.4 s in loading the devices. And the trim's search started blind at
  band 4 and from the band ends' regula falsi at every bench and sample.
- Fix:
  - the benches simulate the ring's extraction with each group of
    parallel fingers (same drain and source, gate, bulk, w and l) as one
    instance with m and mult = N (tools/merge_parallel.py, `make pex`,
    the ring's `extracted` in signoff/gatvo.toml): 87 instances in place
    of 260, the wiring capacitors unchanged. The same 80 ns run took 9.0 s
    against 18.9 s; at a 10 ps max step it read the band ends at 0.7 V
    and 1.2 V 569.89 and 1279.5 MHz against 569.83 and 1279.1 MHz
    (0.01 and 0.03%; plain ngspice on copies of the pd deck at ff_hot,
    2026-12-26);
  - the trim starts from the setting that the tune bench found at the
    corner (benches/lib/trim_start.ctl, `make trim-start`): that band and
    its neighbour first, that V_CTRL first; where the start is right one
    or two band runs and one run at V_CTRL settle it. A wrong start costs
    runs, never the result;
  - KLU as the solver (about 7%, the note before; equal crossings to the
    last printed digit on the 80 ns run). ngspice 45 refuses .noise with
    KLU, which left pn with no figure in the CI run on d70fee8; the pn
    bench now switches to the default solver for its noise runs (the pn
    note).
- Gave (each bench alone at one corner, `signoff sim`, 2026-12-26, a few
  benches at once on the 8 cores; seconds before, in the CI run on
  9071b93, and after): pd at ff_hot 237 and 91; startup at tt 929 and 404;
  tune at tt 1066 and 410; osc at tt 329 and 84; gate at tt 601 and 325
  (the logic's 723 transistors are not merged); the model bench at tt 393
  and 164. The figures agree with that CI run's within their reading: tune
  at tt f_0v7_mhz 241.40 against 242.02 and f_1v2_mhz 797.77 against
  796.92 (its staircase's repeat reading 0.062 against 0.030 MHz, the
  noise's draw moving with the runs before it in the session), startup at
  tt swing_ratio 0.9994 against 0.9999, gate at tt ready_ns 184.33 against
  183.98, pd at ff_hot 0.5032 against 0.5028 uA, the model bench at tt
  f_err_pct 0.629 and band_step_min 1.0496.
- Gave in CI: `.ci/run` with an empty HOME on a fresh clone of ef77114
  (2026-12-26): 27.4 minutes on 8 cores, 123.3 core-minutes of benches
  (README, bench costs), the planted faults 318 s (on 690f577, with the
  model bench's wake run: 27.5 minutes, 122.3 core-minutes, the same
  table); the figures within
  their reading of the run on 9071b93 but for the mismatch samples, whose
  draws moved (the converter's mismatch note).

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
- Seen again on the redesigned macro (the CI run of 2026-12-26 on commit
  b1fd493, and `signoff sim signoff/gatvo.toml startup --corner ss_cold`
  the same day): the start from collapsed tails at ss_cold and 0.4 V
  ended with its swing 2.1% above the known-good run's (1.553 against
  1.521 V, 180 to 200 ns after en), so swing_ratio was withheld. A copy
  that read the swing every 50 ns for 600 ns (plain ngspice on the run's
  deck, not kept): after en the swing overshoots to 1.74 V about 140 ns
  after en and settles near 230 ns; the known-good run holds 1.516 to
  1.519 V from 100 ns on.
- Fix: the end is read 230 to 250 ns after the start (frequency from
  180 ns after it), in runs 40 ns longer (270 ns from en, 1.25 us with
  the supply ramp): 1.521 against 1.516 V at ss_cold (0.4%).

## Ring: the frequency followed VDD through three elements
- Seen: supply sensitivity 15.1 / 37.1 / 9.0% (tt / ss_cold / ff_hot, CI
  run of 32b30d3).
- Runs: scratch decks of the ring with the replica loop and an ideal
  converter current into the diode replica, VDD 1.62 and 1.98 V at each
  corner (parametric decks outside the project, not kept, 2026-12-25).
  With every tail an ideal current and the band capacitors linear, the
  ring moved 0.00%: the symmetric-load ring is referenced to VDD
  throughout. Three elements were not:
  1. the off band units: each off bottom plate was biased through a pfet
     whose gate sat on the band pin (Vsg = VDD) and whose resistance is of
     the order of the plate's reactance, so the off units' capacitance
     followed VDD: 5.3% at ss_cold in band 0 with ideal tails;
  2. the tails: the ring's tail node fell to 0.08 to 0.2 V at each crossing
     at ss_cold, so the tail's current over the cycle (not only its mean)
     changed with VDD; the frequency moved 1.8 to 4.7 times the mean tail
     current at a fixed vbp;
  3. the replica OTA's tail current came from a resistor to VDD: its
     current and its offset followed VDD (8 mV of regulation error over the
     range at ff_hot).
- Fix: off-unit bias pfets gated by vbp (Vsg = VDD - vbp); a tail of 100/0.5
  (about 3 uA/um) with a 250 fF MIM from its node to VDD, which holds its
  Vds over the cycle (0.31 V least at ss_cold, 1.62 V); the pair's body on
  its source (isolated p-well); the OTA's tail biased from vbp. With an
  ideal converter current: 0.65 / 0.84 / 1.0% (ff_hot / tt / ss_cold).
  Tried and left: a replica gate below VDD so that its tail sat at the
  ring's mean tail voltage (no gain: the mean was not the mechanism); a
  200 fF capacitor on the narrow first-cut tail (the ring then stopped).

## Converter and reference: their currents followed VDD
- Runs: operating points of the converter with its diode replica, V_CTRL
  0.4 to 1.2 V, VDD 1.62 and 1.98 V, each corner (scratch decks, not kept).
- Seen: the V_CTRL device straight on vbp moved its current 0.9 to 1.3%;
  through a pfet mirror and a cascoded nfet mirror (the plan's DR3 path)
  5 to 10%, the mirrors' bias being the weak point; the beta-multiplier
  reference 8 to 10%, up to 90% when its start-up device kept conducting
  (a start-up pfet too strong against its shut-off nfet).
- Cause: drains that ride vbp (and so VDD) on devices of low output
  resistance; in the reference, MB2 and MB4 see VDD across them.
- Fix: every sink on vbp and every reference device self-cascoded (a long
  device below a short, wide one on the same gate); the reference in weak
  inversion; the start-up's shut-off device 20 times stronger than its
  pull-up. Converter 0.6 to 0.8% at the setting, reference 2 to 2.6%.

## Ring: VDD's 25 MHz ripple reached the tails through vbn
- Seen: period jitter 115 ps at tt (`jitter`, 2026-12-25) with static
  supply sensitivity already down to 1.4 to 1.9%.
- Cause: the tail node rides VDD; the tails' Cgd (about 0.12 pF for four
  100 um tails) coupled it into vbn (8 mV p-p in a scratch run) and their
  output conductance into their current; the replica loop has no gain
  left at 25 MHz to correct either.
- Fix: a cascode on every tail (ring and replica alike, 100/0.15 at vcas,
  which a pfet at vbp into a diode of the tails' length sets about 0.2 V
  above the tails' own need): 95, then 46 ps with the bias nodes held
  (next note); the remaining paths are in doc/attempts/period_jitter.md.

## 25 MHz: vbp, vbn and the reference moved with the ripple
- Runs: the jitter bench's deck with its control section replaced by one
  ripple run that writes the bias nodes, amplitudes taken at 25 MHz
  (copies of the run folder, not kept, tt, 2026-12-25).
- Seen: vbp lagged VDD by 7.8 mV in 100 (the sinks' Cgd and junctions,
  about 0.2 pF, against 2 pF of Cbp and the diode's gm); nb1 (the
  reference, weak inversion: 1 mV is 3% of its current) moved 16.7 mV;
  vbn 2 mV, the OTA passing on the replica's own 25 MHz error.
- Tried: Cbp 8 pF, Cbn 5 pF, 1 pF from pb to VDD and from nb1 to VSS, 1 pF
  on vcas: 109 to 46 ps. Those capacitances made the trim's 1.2 V band
  ends read during vbp's settling (trim_ok = 0 at ss_cold) and slowed the
  wake past 200 ns, so they were taken back to Cbp 2 pF and Cbn 2 pF.

## Wake: the bias came up long after en
- Seen: the ring did not restart within 220 ns of en at 0.7 V (wake, tt,
  after the cascoded cell); runs of the wake deck with the bias nodes
  written showed why, one after the other: the OTA's tail at L = 0.3 um
  carried about 1 uA at V_CTRL 0.7 V (vbn crept at 0.1 mV/ns); a 4x copy
  of the converter put 10 pF of gate on V_CTRL, whose 10 kohm source then
  took 100 ns to recover after the copy switched; the offset reference
  with its 25 MHz capacitors settled over 100 ns; a vbn preset from a
  copy of the replica's load and tail landed 25 mV off.
- Fix: OTA tail at the loads' length (10/0.15); a short 8x copy of the
  converter and of the offset and an 8.8x copy of the diode replica
  switched onto vbp during a 50 ns window timed by an RC on en; the OTA
  given 300 uA more tail current in that window (the loop itself sets vbn,
  so it lands where the loop wants it); the reference without its
  capacitors; the off-unit bias pfets at minimum length (a plate that
  took over 100 ns to settle after a start made the awake reference run
  read 0.9% off the woken ring). tt, 0.7 V: settled 85 ns after en
  (scratch copy of the wake deck, not kept); ss_cold: see pending.

## Wake after a short sleep: no preset, and a reference that kept its kick (fixed)
- Seen: the wake bench's wakes after 5, 20 and 60 ns of sleep, each
  after 220 ns awake (added 2026-12-27, ip/ of bc433c2), took 133.2 to
  135.0 ns at tt (0.7 V; 115.3 to 118.3 at the setting), 115.6 to
  117.7 at ff_hot and 151.3 to 156.3 at ss_cold, where the first wakes
  from 200 ns of sleep took 79.6, 64.8 and 112.8 ns. Every earlier wake
  run started asleep from the operating point.
- Cause 1: the preset window's RC (RW into CW) emptied through RW alone,
  about 70 ns, so after a short sleep rw still sat above its inverter's
  threshold and pre did not rise, or rose for a short window.
- Fix 1: an nfet (1/0.15) on enb empties CW within about 1 ns of en
  falling. Alone it left tt at 112.1 ns after 5 ns of sleep (ff_hot
  99.8, ss_cold 132.8): the ring ran 1.3 to 2.0% fast from 67 to 103 ns
  after en and crept in with a time constant near 40 ns.
- Cause 2: the offset reference's self-cascode nodes (y1, y2 and yo
  under the nfet cascodes, x3 and x4 under the pfet ones) float in sleep.
  As the sleep switches pull nb1 to VSS and pb to VDD, the cascodes'
  gates kick those nodes past the rails (y1 -0.24 V, x3 2.13 V at tt 5 ns
  into the sleep), and only leakage brings them back. From there the
  reference overshot at the next wake (nb1 19 mV high 40 to 56 ns after
  en and 5.8 mV from 60 to 76 ns, where the first wake had 7.4 and 0 mV;
  in weak inversion a few mV is several % of the offset current) and
  settled at the beta multiplier's own slow rate; vbp sat 2.2 mV low
  (diagnostic copies of the wake run deck at tt, 0.7 V, band 2, with the
  bias nodes written; not kept).
- Fix 2: five minimum switches hold those nodes at their rails while en
  is low, where they also sit after a long sleep (the operating point).
  Both fixes (wake at each corner, 2026-12-27; first wake / after 5, 20,
  60 ns): tt 74.7 / 68.2, 68.3, 71.4 ns; ff_hot 58.5 / 56.2, 56.4,
  56.8 ns; ss_cold 110.6 (0.7 V) / 84.4, 83.9, 84.4 ns. The first wakes
  came sooner too (79.6 to 74.7 ns at tt, 64.8 to 58.5 at ff_hot): at the
  operating point asleep y2 and yo had sat at 70 and 49 mV, now at VSS.
- Left: the state is reset only if en stays low for about 2 ns. In the
  diagnostic deck at tt, 0.7 V, sleeps of 2 and 3 ns at the source
  settled in 67 and 69 ns, but an en low pulse of 1 ns at the source
  (0.7 ns at the pin) left the reference half reset and rw at 0.3 V, and
  that wake took 117.7 ns. The bench's shortest sleep was 5 ns; the
  control logic raises en at once on run, so it can make such a pulse
  (fixed: the next note).
- Left: the reference still overshoots at every wake and settles at its
  own slow rate, the last part of each wake. In the model bench's wake
  run (ideal sources, en without its kit buffer, V_CTRL without its
  10 kohm) the clamped start overshoots more at ff_hot: nb1 3.3 mV high
  60 to 75 ns after en against 1.7 mV unclamped, and that wake settled in
  73.0 ns against 56.5 (`make model-params`, 2026-12-27, and a copy of
  its ff_hot wake deck without the clamps, not kept; 70.8 ns after the
  converter change below); the wake bench's ff_hot wake, with the real
  sources, came sooner (64.8 to 58.5 ns).

## Wake after an en low pulse: the sleep reset cut short (fixed)
- Seen: the wake bench's wakes after en low pulses of 0.5, 1 and 1.5 ns
  at the driver's input (0.57, 1.08 and 1.59 ns at the pin; added
  2026-12-27, ip/ of 54d1942), at tt: 167.1, 118.4 and 57.2 ns at V_CTRL
  0.7 V, 154.6, 103.8 and 64.8 ns at the setting, 90.5, 69.0 and 63.9 ns
  at 1.2 V, where the long sleep and the sleeps of 5 to 60 ns took 65.2
  to 73.0 ns; the 0.7 V wake after 0.5 ns left fewer than 20 settled
  periods in its window, so the bench printed settle_ok = 0 (`signoff
  sim signoff/gatvo.toml wake --corner tt`).
- Cause: the sleep reset (the nfet that empties CW, the switches that
  hold the offset reference's self-cascode nodes at their rails, vbn and
  vbp taken to the rails) ran only while en was low, and takes about 2
  ns. A shorter pulse left rw part charged, so the preset window fired
  short, and the reference half reset, so it overshot at the wake and
  settled at its own slow rate.
- Fix, in the enable block: a least sleep. A latch of two kit nand2 (sl
  = not(en and ra), ra = not(sl and tb)) is set by any en fall that
  flips its nand, and holds the core asleep (eni low; every block's
  switches now take eni and enb from it) until a timer, res_high_po
  0.35/38 um into a 0.1 pF MIM from sl, emptied by an nfet while awake,
  has run out. A long sleep has run it out already, so then en's rise
  passes with two gate delays. In a deck of the enable block alone, with
  rough gate loads on eni and enb, eni stayed low 3.6 ns at tt, 4.6 at
  ss_cold and 3.5 at ff_hot after pulses of 0.5 to 1.5 ns at the source,
  and a 0.1 ns triangle at the source did not set it at any of the three
  corners (at ff_hot it took the pin below half for 0.05 ns, down to
  0.52 V; scratch deck, 2026-12-27, not kept). A first timer (RT 55 um:
  4.8 ns at tt, 5.8 at ss_cold in the same deck) was cut to this one,
  since a short sleep adds the timer's remainder to the wake; the macro
  was not run with it.
- Gave (`signoff sim signoff/gatvo.toml wake --corner C`, 2026-12-27):
  after the pulses at the three points (0.44 to 0.48, 0.95 to 0.98 and
  1.44 to 1.48 ns at the pin, which now loads its driver with one nand
  input), tt 68.4 to 70.2 ns, ss_cold 81.1 to 92.0 ns, ff_hot 51.6 to
  58.4 ns; the worst of all 21 wakes tt 74.9
  ns and ss_cold 110.0 ns (each the first wake at 0.7 V, the row's open
  figure at ss_cold) and ff_hot 58.6 ns (the first wake at the setting).
  The real-number model takes the least sleep as TSLEEP, from a run of
  the whole macro at each corner (the model bench's sleep run): from
  en's fall to eni's rise after a 0.5 ns pulse, 3.73 ns at tt, 5.61 at
  ss_cold and 2.90 at ff_hot (`make model-params`, 2026-12-27).

## Benches: the twelve wakes took the benches past 150 core-minutes (fixed)
- Seen: with the wakes after a short sleep the wake bench cost 27.2
  core-minutes in the CI run on ab037c4 (11.4 before), the benches 146.2
  in all; the CI run on 59fed20, on a day when every bench ran about a
  quarter slower (the flow's and the logic's commands too), 186.6.
- Cause: four windows of 220 ns and an awake run of 240 ns at each point,
  whatever its frequency, at a max step of 25 ps.
- Fix: each window 125 ns + 22 settled periods of its point (room for 20
  settled periods after a wake of 125 ns), the awake run 150 ns at the
  setting and at 1.2 V, the first wake 20 ns after the operating point
  asleep (200 ns before; nothing moves there), and a max step of 50 ps:
  against 25 ps at each corner t_settle_ns moved at most 0.04 ns, single
  wakes up to 7.3 ns (a period near the 1% line), the settled periods up
  to 0.5% (`signoff sim`, 2026-12-27; the bench's header).

## Benches: a second, latched solution at ss_cold
- Seen: the trim found no setting at ss_cold on the extracted ring: from
  the operating point at V_CTRL 1.01 V the ring never grew (osc, ss_cold,
  2026-12-25); a deck stepping V_CTRL 0.8, 0.9, 1.0, 1.1 V from fresh
  operating points left the ring at 1.1 V with stage 4's outputs both at
  VDD and stage 1's both low (a common-mode latch), while the same 1.1 V
  run on its own oscillated.
- Cause: above about 1.05 V at ss_cold the balanced common mode of a stage
  is too low for the next pair's Vgs at half the tail current, so a latched
  DC solution exists beside the balanced one, and which one the operating
  point finds depends on the solver's history. From sleep or a supply
  ramp the ring starts at low tail current and never meets it (wake,
  startup).
- Fix (benches): the trim's setting runs, wake's awake runs and startup's
  known-good runs start at 0.7 V (or their own lower point) and step to
  their V_CTRL at 20 ns, with the ring already running, as in use.
- Seen again (CI run of 2026-12-26 on commit b1fd493, and `signoff sim
  signoff/gatvo.toml duty --corner ss_cold --samples 10` the same day):
  sample 6 at ss_cold found no setting. Its log prints the operating point
  of every run: at V_CTRL 0.7 V in bands 4 and 2, and at the setting's
  first guess in band 1, the ring sat latched (o1p 1.454, o1n 1.471 V;
  o2p, o2n 0.685, 0.691 V; o3 both near 1.45 V; stage 4 both near
  0.69 V), and stayed so; in band 1 at 0.7 V the solver returned the
  opposite latch and the ring left it within 3.1 ns.
- How strong the latch is (plain ngspice on copies of that day's ss_cold
  run deck, the extracted ring, no mismatch; the ring's eight outputs
  held in the latched pattern by .ic for the operating point, then let
  go; decks not kept): at V_CTRL 0.7 V in band 4 the ring left the latch
  in 4.9 ns; at 0.9 V and at 1.1 V in band 0 it stayed latched for the
  whole 60 ns. With the input pairs and the replica's input device
  changed to nfet_01v8_lvt it left the latch at 0.7 and 0.9 V but not at
  1.1 V; with the pairs twice as wide, standard or LVT, it stayed latched
  at 1.0, 1.1 and 1.2 V. The latch is the ring's: in it a stage whose
  inputs sit at the low level (0.65 to 0.69 V, just above vbp) has its
  pair almost off (Vgs of the standard device about 0.65 V at -20 C with
  its source near 0 V), so its outputs rise near VDD and turn the next
  stage fully on. A stage conducts its tail current with its inputs at the
  low level only if that level exceeds the pair's Vgs at half the current
  plus the tail's saturation voltage, about 0.9 V at ss_cold against the
  0.65 to 0.69 V there; at the balanced point the tails are in triode
  (56 to 69 mV in the note above), where the stage's common-mode gain is
  above 1, so the alternating common-mode mode grows beside the
  oscillation. No size of the pair alone removes it; a larger low level
  (wider or LVT loads, with the v2i's diode replica scaled with them) or
  a latch breaker is the next design step, not made here.
- What stands: from collapsed tails and from a supply ramp the ring
  starts at every corner without mismatch (startup at 0.4 V and at the
  setting; wake at 0.7 V, the setting and 1.2 V): there the oscillation
  begins at low tail current, where no latch holds, and a running ring
  never latches. A start from sleep is not run on each mismatch sample;
  the duty samples start from the balanced state below. The latch stands
  in `signoff/pending` (key ring-cm-latch).
- Fix (benches): the benches that start with en high include
  `benches/lib/balanced.inc`, an .ic that holds the ring's eight outputs
  at one common voltage, 1.05 V, while the operating point is found and
  lets go at t = 0: no differential kick (INZ alone starts the ring,
  design review DR5), and no latched start. A .nodeset to the same values
  did not do: the supply bench at ss_cold got the latched operating point
  after the trim's runs (f read 858 MHz from noise crossings). In a trim
  that started its 1.2 V band ends there instead of stepping up from
  0.7 V (tried, not kept), the .ic start at 1.05 V did not grow in one of
  four bands at ss_cold and at 0.84 V in none of four: so every run still
  starts at 0.7 V or below and steps up with the ring running. startup
  and wake, whose starts must be from collapsed tails or VDD = 0 with no
  initial condition, keep the operating point.

## Benches: the fastest setting's run started at 1.2 V from the balanced start (fixed)
- Seen: the CI run of 2026-12-27 on 6765038 (the least sleep in, every
  other figure as before) failed rows function and clock_follows_ring at
  ss_cold: in osc's fastest-setting run (band 0, V_CTRL 1.2 V from t = 0,
  the balanced start) clk had no edge, so the bench withheld fdiv_mhz.
  The ring sat latched from the start (80 to 90 ns: stages 2 and 4 with
  both outputs at 1.606 V, stage 3 with both at 0.634 V; eni never left
  VDD). The same deck on the design before the least sleep had started.
- Cause: the bench, not the least sleep. Of all the runs that start with
  en high, this one alone started at a V_CTRL where the latched state
  holds at ss_cold (the note above: every other run starts at 0.7 V or
  below and steps up with the ring running). From the balanced start the
  common-mode mode grows beside the oscillation, and the ring's own
  noise decides which wins: that run alone with noise seeds 1 to 8
  latched at one seed of eight on each design (seed 4 on this one, seed 7
  on the one before; ngspice on copies of the ss_cold run deck,
  2026-12-27, not kept). A CI run draws its noise after every run before
  it in the deck, so any change to the circuit draws again.
- Fix (bench): the fastest setting's run starts at 0.7 V and steps to
  1.2 V at 5 ns, once the ring has grown (within about 3 ns), and its
  window starts at 75 ns, 70 ns after the step (read 30 ns after the step
  the ring ran 1 to 2% slow and clk's follow error at tt was 0.10%: the
  bias was still settling); the run is 110 ns long, so that the tenth
  clk_div2 period ends inside it at ss_cold. `signoff sim
  signoff/gatvo.toml osc --corner C` (2026-12-27): the fastest ring
  1033.25 (tt), 755.75 (ss_cold) and 1459.42 MHz (ff_hot), follow
  errors 0.0061, 0.0195 and 0.0030%. The latch itself stands (pending,
  ring-cm-latch); the gate bench's first run, which only times its second,
  still starts at 1.2 V from the balanced start.

## Converter: too little offset current for the low end
- Seen: in a whole run (`.ci/run` on a fresh clone, 2026-12-25, the
  converter with twice MB1's current as offset) tune read no step below
  0.7 V and startup no frequency at 0.4 V: at 0.4 V the ring ran near
  40 MHz and, from a supply ramp, had not started 100 ns after it.
- Cause: with the V_CTRL device's current at 0.4 V only its subthreshold
  leak, the offset current alone (about 12 uA) set the ring's current.
- Fix: offset at eight times MB1's current, a third of the converter's at
  the setting (ring near 110 MHz at 0.4 V at ss_cold, 220 MHz at tt), and
  the reference's cascodes at L = 0.5 um, so that its larger share of the
  current does not bring VDD back in (1.3 to 1.7%); tune's low steps and
  startup's known-good run read longer windows.

## Replica OTA: regulation error of 30 mV
- Seen: the duty bench's replica_regulation read -38 to -4 mV (the same
  whole run), the loop bench -31 mV at V_CTRL 1.2 V at tt.
- Cause: with its tail at the loads' length the OTA runs 10 to 60 uA; its
  4/1 mirror then sits well above vbn, and the two input devices see
  Vds apart by that much.
- Fix: mirror 12/1: -5 to +3 mV at tt (loop bench), phase margin 63 to
  67 deg at the three corners.

## cml2cmos: clk's duty 2% long behind the new ring
- Seen: the converter's duty error (duty bench, per sample) +1.8% on
  average, up to 4.1% (the same whole run); duty up to 54.8%.
- Cause: the new ring swings 1.3 to 1.9 V differential, against about 1 V
  for which the first inverter's ratio had centred the duty.
- Fix: the first inverter's nfet from 0.7 to 1 um: -0.3 to +1.3% over three
  samples at tt (`signoff sim signoff/gatvo.toml duty --corner tt
  --samples 3`).

## Converter: one mismatch sample added 3.5 points of duty (draw gone, cause not mended)
- Seen: in the CI run of 2026-12-26 (commit ef569bd) duty sample 8 gave a
  converter duty error (clk's duty less the ring's own) of 2.94 points at
  tt, 2.81 at ss_cold and 3.50 at ff_hot, over the project's limit of 3;
  the other 29 samples gave -1.22 to +1.48, and T5 held in every sample
  (49.09 to 53.51%).
- Cause, as far as the runs show: one draw of the converter's small
  devices (pairs 2/0.15, mirrors and first stages 3/0.2, the buffer's
  first inverter 1/0.15); the same sample is worst at every corner, so it
  is that draw, not a corner. Which device carries it was not run apart.
- Not mended: larger pairs and mirrors would cut the draw's spread but
  load ring stage 4 and slow the converter at the ring's fastest setting
  (the fast margin above); not tried.
- Since the ring is simulated with its parallel fingers merged (the note
  on the ring's fingers), it draws fewer mismatch values, so every sample
  after it draws other values: in the CI run of 2026-12-26 on d70fee8 the
  30 samples gave a converter duty error of -2.87 (ss_cold sample 5) to
  +2.39 points and T5 47.28 to 53.44%, within the row's 3 points, so the
  row no longer stands in `signoff/pending` (signoff refuses a pending row
  under which nothing fails). The converter is unchanged: a draw like the
  old sample 8, about 2.5 sigma of its duty error, would miss the row
  again, and -2.87 is near the limit too. Mended since: the next note.

## Converter: its duty error under mismatch at the row's limit (fixed)
- Seen: the CI run on ab037c4 (2026-12-27), whose new sleep switches in
  the v2i shifted every later device's mismatch draw, read the
  converter's duty error at +3.80 points (tt sample 2) and +3.20
  (ff_hot sample 3) against a limit of 3; over the 30 samples its mean
  was +1.15 points and its spread about 1.6: the draw that the note above
  expected.
- Cause: runs with a 10 mV source in series with each converter device's
  gate in turn (the whole macro at the 400 MHz setting, no mismatch, tt
  and ss_cold; scratch decks, not kept) moved the duty 0.5 to 1.4 points
  per 10 mV for the four mirror pfets and under 0.3 for any other
  device. Each amplifier slews oa through the first stage's trip point at
  its tail current over oa's capacitance, so a mirror current error
  becomes a shift in time. Bigger mirrors (4.5/0.3, 6/0.4) read worse (more
  capacitance on oa); the whole amplifier doubled kept that ratio, gained
  only the area, and left the duty 2.9 points apart between ss_cold and
  ff_hot until its pair was doubled too.
- Fix: three times the tail and sink current (24/0.5, 12/0.5) into the
  same 3/0.2 mirror and first-stage pfets, the pair at 4/0.15 (saturated
  at that current), and XDA at 0.9 um, which centres the duty: nominal
  error -0.05, +0.01 and -0.08 points at tt, ss_cold and ff_hot (+0.76,
  +0.36, +0.94 before); the mirror's effect 0.26 to 0.35 points per
  10 mV at ss_cold. Seeds 1 to 10 at each corner in the same scratch deck
  (the nominal trim's band and V_CTRL): -1.67 to +0.99 points, sd 0.44 to
  0.70, where the old converter gave -2.12 to +3.26, sd 1.35 to 1.84.
- Cost (signoff sim, 2026-12-27): T6 2.014 mA at tt (1.860 before); the
  pair's gates load ring stage 4, and the fastest ring fell from 1476.3 to
  1460.7 MHz at ff_hot (osc; clk and clk_div2 still follow it). T2 at
  ss_cold rose from 2.65 to 2.84% (the CI runs on ab037c4 and 59fed20;
  2.87% in the run on 7500636), inside its 3% with less room; its cause
  in the converter was not run apart.

## Model: the charge law with a binary bank missed the drawn ring
Runs of the model bench (`signoff sim signoff/gatvo.toml model --corner C`,
2026-12-26) while its equations were being chosen; the model,
model/gatvo_vco.sv, is fitted by gatvo/model_bench.py.
- Seen, first form (f = I / (2 N Vsw C), C = CFIX + CUNIT code, one slope
  of C in the swing, one supply slope; bands 0, 3 and 7 at three V_CTRL in
  the fit): the fit itself left 1.26% at tt, and the held-out points
  missed by 2.05% at tt and 2.09% at ss_cold (limit 2). The fit's solver
  (Levenberg-Marquardt) also took its derivative steps from 1e-9 of a
  parameter at zero, so slopes that started at 0 never moved; the step is
  now 1e-6 of the larger of the parameter and 1e-3.
- Seen, second form (each bit's own capacitance, CB0 to CB2, additive, with
  a load-saturation term; bands 0, 1, 2, 4 and 7 in the fit): 3.40% at tt
  on band 3. The ring block runs at tt, V_CTRL 0.9 V, every band, show
  why: the period that the bits add is not additive. Band 3 adds 11.5%
  less period than the sum of what bands 1 and 2 add alone, band 7 10.7%
  less than that of bands 1, 2 and 4, and the pairs differ (bits 0 and 1 interact most,
  bits 0 and 2 least), so no function of the total added capacitance
  takes it. A form with each unit's bottom plate behind its vbp-gated
  pfet, binary units, fitted to 3.5% at best: the drawn bank is not 1:2:4
  in its effect (the 4-unit bit adds 3.2 to 3.9 times what bit 0 adds,
  over V_CTRL 0.6 to 1.2 V).
- Fix: each band's own capacitance, a quadratic in the swing, from every
  band at V_CTRL 0.6, 0.9 and 1.2 V (24 ring runs); the held-out points
  are then at V_CTRL and supplies that no fit run has. A wiring slip in
  the bank no longer shows as a model error, so a row on the fitted
  model's band order (band_order) stands for it, and the planted fault
  tests/faults/band_bit_swapped.patch fails it (0.790 at tt against a
  least of 1; model_agreement stayed met at 0.85%).
- Seen, third form at ss_cold: 1.90% (held-out band 1 at 0.8 V, 1.98 V
  and band 2 at 1.1 V, 1.62 V). Cause: at ss_cold and 1.62 V the
  converter's upper device leaves saturation at the top of the range (the
  pending item v2i-top-headroom), which the EKV law alone missed by
  +1.75% at 1.2 V, and the ring's own supply slope moves with V_CTRL
  (band 7's supply runs left +-1.07%). Fix: the headroom factor h(m) in
  step 1, fitted to all three supply sweeps (now within 0.13%), and a
  supply slope that moves with the swing (KFU). Fitted again on the same
  runs, off line: 1.08% at ss_cold, 0.63% at tt, 0.20% at ff_hot.

## Model: its wake was a table of the CI run's figures (fixed)
- Seen: the model's TSTART, TAU and ERR0 were set inside the generator
  from a table of the wake bench's settle times in an earlier CI run
  (79.4, 110.8 and 62.3 ns), with TSTART 5 ns and ERR0 0.3 fixed: no
  block run of the model bench bore on them.
- Fix: the model bench runs the whole macro's wake at each corner (en up
  from its operating point asleep, 250 ns, at the fitted model's 400 MHz
  point nearest V_CTRL 0.95 V) and takes TSTART from the first edge, ERR0
  as the mean size of the period error up to the last period more than 1%
  off, and TAU so that the model settles to 1% at the macro's time. The
  macro's wake is no single exponential: at tt its periods run up to 18%
  long while the enable block presets the biases, then up to 40% short as
  the preset lets go, then settle from 0.5% slowly; the model keeps the
  first edge, the settle time and the mean error, not that shape. The
  model's settled flag takes the error either way (ERR0 < 0 at ff_hot: the
  wake comes from above).
- Gave (`make model-params`, 2026-12-26): settle 59.37 ns (tt, band 5 at
  0.945 V), 81.92 ns (ss_cold, band 1 at 0.945 V), 56.54 ns (ff_hot, band
  7 at 0.772 V) on transistors and in the model alike; TSTART 13.3, 27.4,
  8.4 ns; ERR0 0.133, 0.167, -0.368; f_err_pct and band_step_min as before
  (0.629, 1.0811, 0.1969 and 1.0496, 1.0600, 1.0447); `make logic` on the
  new tt parameters: 0 failures, 0 unknown outputs.

## Logic: the count and the clock gate at the slow Liberty
- Seen: -0.60 ns of setup on an AND-OR path of a 7-bit LFSR count at
  ss_n40C_1v60 and 1.35 ns (a yosys and OpenROAD trial without the clock
  tree, 2026-12-26; not kept).
- Cause: a reset flip-flop's clock to Q (about 0.78 ns) and setup (about
  0.40 ns) there leave room for no second gate.
- Fix: a Johnson prescaler on clk_div2 and a thermometer of ones on a
  gated clock; every AND is a clock gate (rtl/gatvo_ctrl.sv).

## Logic: en fell in the step where ready rose again
- Seen: the self-checking bench (`make logic`) when run pulsed high for
  one edge during the sleep sequence.
- Cause: ready followed run_s2 while en followed run_s3.
- Fix: en's clock is gated by ~run_s2, so en falls only at an edge where
  ready falls or stays low.

## Flow: false slack from two corners in one session, and the tree
`make flow` (flow/run.sh), 2026-12-26.
- Seen: -0.53 ns hold and -0.27 ns setup at the output gate's GATE pin,
  and a needless buffer on a direct register-to-register path. Cause: with
  both corners loaded in one OpenROAD session, a clock gate's generated
  clock took the slow corner's latency at the fast one. Fix: the generated
  clocks are created only in the sign-off timing, one corner at a time
  (flow/sta.tcl); in the flow clk_div2 passes through the gates.
- Seen: about 0.3 ns lost on every gating check. Cause: the clock tree put
  the gates ahead of the registers by the gate's own delay. Fix:
  CTS_ARGS -no_insertion_delay.
- Seen: setup -0.07 ns. Cause: the flow put a delay buffer
  (clkdlybuf4s15_1) on every port, clk_out among them. Fix:
  BUFFER_PORTS_ARGS -buffer_cell clkbuf_2; setup +0.02 ns.
- Seen: OpenSTA 3.1 did not return (stopped after 19 minutes) when a
  generated clock's source was the gate's own CLK pin. Fix: the source is
  traced back to the clk_div2 port or the gate ahead.
- Seen: yosys's read_slang refused en's flip-flop, which has both an
  asynchronous set and reset. Fix: the flow reads the RTL with yosys's own
  SystemVerilog reader.
- Left: the setup margin is +0.022 ns (the en clock gate's gating check);
  a tick taken straight from a register would give about 0.2 ns.

## Benches: the logic beside the macro multiplied each run's cost
- Seen: with gatvo_ctrl's routed netlist (ip/gatvo_ctrl.sp) driving en in
  the osc and wake decks, osc at tt had not finished after about 1550 s
  (293 s with the plain fixture), its trim alone about 20 minutes, and
  every osc and wake run reached signoff's 30-minute limit (trial decks,
  2026-12-26, not kept). In plain ngspice on osc's deck at tt, a 40 ns
  transient took 49.5 s with the logic against 11.4 s without: 6638
  equations against 2295, the time points nearly the same (2240, 2224).
- Cause: the kit cells' 772 transistors, evaluated at every step of every
  run, the trim's among them.
- Fix: the logic only in the run where it acts, a deck of its own
  (benches/gate.sp: no trim, the fastest setting, from sleep through a wake
  to a sleep); osc and wake keep the plain fixture (pending
  logic-in-wake-osc). Switching the logic off inside one deck with
  alterparam and reset stopped ngspice on the kit's models ("Undefined
  parameter [rrdl]").
- Again on the merged ring with the trim's first guesses (the note on the
  ring's fingers): osc at tt with the logic driving en took 498 s against
  84 s without it, with the same figures (fdiv_mhz 200.139, follow_err_pct
  0.0072; `signoff sim signoff/gatvo.toml osc --corner tt` on a copy whose
  osc deck includes lib/fixture_ctrl.inc, 2026-12-26, not kept): the
  logic still costs about five times the macro in every run.

## pn: the estimate read flicker noise at the wrong bias (fixed)
- Seen: pn at tt with the density's sources printed (`make datasheet`,
  2026-12-26): 96% of the density's power at 1 MHz is the input pair's
  flicker noise; the white-noise formula applied to it gives -90.6 dBc/Hz,
  the thermal part alone -104.3 (design review R10). On commit d70fee8,
  with KLU set for every run, pn at tt printed no figure: ngspice 45
  refuses .noise with KLU ("Noise simulation is not (yet) supported with
  'option KLU'"), and the bench went on to -INF.
- Cause: the density is read at 1 MHz, below the pair's flicker corner
  (near 40 MHz in a scratch sweep, not kept), and the white (1/f^2)
  formula took all of it; flicker reaches the phase through the tail
  current, which sets the stage delay, and through the ISF's mean alone
  for the pair. The cell copy's bias came from a bare operating point,
  where the V_CTRL source reads its waveform's first value (0.7 V), not
  the setting: 182 uA in the copy against 301 uA at the setting (tt).
- Fix (benches/pn.sp, whose header gives the formulas and what they
  assume): the operating point with V_CTRL held at the trimmed value, the
  copy's inputs at its own balanced output level (the macro's operating
  point may be its latched one at ss_cold); four terms summed in power:
  Hajimiri's ring form on the channel thermal density alone; the tail
  current's flicker density (a .noise of the copy's ground current) as a
  fractional frequency noise i_t/Itail a stage; its thermal part on the
  same path; and the cell's flicker through the ISF's mean, with k =
  (1/f0) df/dI read on the macro as the larger one-sided shift of f for a
  dc current of +-10 uA across the stage-4 outputs, a bound. The noise
  runs switch to ngspice's default solver (`option sparse`) first.
- Gave (`signoff sim signoff/gatvo.toml pn --corner C`, 2026-12-26, the
  extracted ring), in dBc/Hz at 1 MHz:

  | | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | band, V_CTRL (V) | 2, 0.8495 | 0, 0.8904 | 7, 0.7729 |
  | copy's Itail (uA); vbp, vbn, vcas (V) | 301.4; 0.837, 0.722, 0.846 | 206.2; 0.527, 0.763, 0.845 | 310.5; 1.187, 0.678, 0.855 |
  | white (channel thermal, 5.85, 4.71, 6.37 pA/rtHz) | -107.0 | -105.6 | -106.5 |
  | tail flicker (20.9, 13.5, 24.2 pA/rtHz) | -100.2 | -100.7 | -99.2 |
  | tail thermal (9.9, 4.9, 12.0 pA/rtHz) | -106.6 | -109.4 | -105.2 |
  | cell flicker through c0, a bound (k 44, 143, 82 ppm/uA; c0 0.021, 0.046, 0.040) | -121.2 | -113.1 | -116.5 |
  | pn_1mhz_dbc_hz | -98.6 | -98.9 | -97.6 |

  At ss_cold the copy's tail and cascode sit 49 and 38 mV into triode
  (Vds - Vdsat), and three quarters of the tail current's flicker power
  there is the pair's, leaking in as common mode (the tail's own is 6.7
  of the 13.5 pA/rtHz); at tt and ff_hot the tail's own is all of it.
  The bound puts c0/2 at 3 to 7% of Grms (0.32). The shifts read at
  +-10 uA, 0.00 to 0.14% of f, are small enough to be the reading's own:
  at ff_hot +10 and -10 uA both gave 399.902 MHz, 0.08% above the trim's
  own reading at 0 uA, which started from a different state; whether the
  shifts are the circuit's or the reading's was not run apart (a finer
  time step would tell), so the term stays a bound.
  The estimate stays one: pending `pn-estimate`.

## Ring layout: design failures met

Each entry: what `signoff run signoff/ring.toml --only drc,lvs` (or
`signoff extract signoff/ring.toml ring`) reported on the script as it then
stood, the cause and the fix; all runs of 2026-12-25. Where the draft was
not kept, the entry says so.

### Ring layout: one tc node a unit
- Seen: LVS, 96 nfets in the layout against 40 in the schematic (parallel
  ones as one), 76 nets against 48, on the first cut of the cascoded cell.
- Cause: each cascode unit was joined to the tail unit under it by a
  metal1 bridge alone, so every unit pair had its own tc node; the
  schematic has one tc a stage (one XMC and one XMT), and eight series
  pairs in parallel are not one series pair of parallel devices.
- Fix: one tc track a stage between the two rows; each bridge lies on
  its stage's track with via1 onto it.

### Ring layout: tail and cascode rows 0.35 um apart
- Seen: KLayout nsdm.1 (1) between the tail row and the cascode row, in
  the same first cut.
- Cause: with the bridges alone between them the rows stood 0.6 um apart,
  their N+ implants 0.35 um (0.38 um needed).
- Fix: the tc tracks now stand between the rows (2.5 um).

### Ring layout: gate contacts on shared strips
- Seen: KLayout poly.2 (16) and Magic poly.2 (56) in the switch rows,
  after the gate-contact rule was changed to put the pairs' gates above
  the row (contacts on the tail strips), so that inputs and outputs would
  leave on one side (draft not kept).
- Cause: the new rule put XS0's gate bar above the row, contacted on the
  strip it shares with XS1, whose gates are contacted below: XS1's first
  finger ended 0.04 um under XS0's bar. In A B B A the same rule cannot
  contact A's gates on a shared tail strip without its bar reaching the
  dummy's or B's finger.
- Fix: the earlier rule back (a gate contacted on a strip of its own net,
  else on one whose metal1 leaves on the other side); the pairs' gates
  stay below the row, contacted on the drain strips, and the input risers
  pass beside the pair row to the link channel.

### Ring layout: via1 at the ends of the tc bridges
- Seen: KLayout via.4a (64) and Magic via.5a/via.4a (256) at the tc
  bridges.
- Cause: the bridge ended 0.115 um beyond its outer strips' centres, so
  the via1 there had 0.04 um of metal1 beside it (0.055 um needed).
- Fix: the bridge runs 0.16 um beyond its outer strips.

### Ring layout: the spine short of the top unit
- Seen: KLayout m4.3 (8) in a copy with 3.4 um units (below).
- Cause: the spine ended 0.14 um below the top unit's edge; with 3.4 um
  units the last via3 stood 0.06 um from the spine's end.
- Fix: the spine runs to the top unit's edge.

### Ring layout: the nodes' wire load (open)
- Seen: the first cell's layout carried 30.3 to 36.5 fF of wiring a node
  (o1n to o1p 3.4 fF), against the 4 fF a node that the cell was first
  sized with.
- Cause: long node runs: each bank stood above its switch rows and the
  link channel, and the inputs rose from below the pair row past the
  loads to the link channel, 0.3 um beside the node spines; a column's p
  and n banks faced each other at its middle.
- Fix so far, on the cascoded cell (each step's range from
  `tools/node_wiring.py`): the link channel between the pairs and the
  loads, the banks at the columns' edges with every other column mirrored,
  a metal4 plate inside each unit's capm: 26.4 to 32.4 fF (o1n to o1p
  1.25 fF), but the s2 risers of a column's two banks stood 0.5 um apart
  (2.2 fF between the s2 of o_kp and that of o_kn, which couples the two
  nodes through their banks while the switches are off); the spine as the
  units' only metal4: 23.4 to 29.5 fF; the banks set on the loads with
  their switch rows above them, C2 reached by a tongue and the s0 risers
  2.5 um apart: 21.9 to 28.4 fF, and the ring alone at tt (300 uA a tail)
  from 438.5 to 450.9 MHz in band 0. Still open: the ring alone runs 18 to
  22% below its schematic in band 0, and the macro finds no 400 MHz setting
  at tt with the extracted ring (below). Closed since: every bench finds
  its setting on the extracted ring at every corner (doc/layout-notes.md,
  the CI run of 2026-12-26).

### Ring layout: the size table moved (cascoded cell)
The script was run on copies with other sizes written into both its table
and `ip/delay_cell.sp` or `ip/ring.sp`, then `signoff run signoff/ring.toml
--only drc,lvs` on each: tail 80/0.4 and cascode 80/0.15 with a 10 um tail
capacitor; tail 120/0.6 and cascode 120/0.18 with 12.5 um; tail and cascode
in 20 fingers; band units of 2.0, 3.0 and 3.4 um.
- Seen: the 3.4 um units first failed DRC (the spine, above); with the
  script as it now stands every copy passes DRC and LVS.
- The tail at 0.4 um runs only since the tail row's strip step became at
  least half a cascode unit and its gap (0.71 um), the gates centred in it:
  a cascode unit (1.15 um, and 0.27 um to the next) must fit over a tail
  unit of two fingers, 2 x (0.28 + L) um, and the script had refused a tail
  shorter than 0.43 um.

## Ring layout, first cell (before the cascodes): design failures met

These entries are from the layout of the first cell (no cascode, pair
body on VSS), kept because the script still holds their fixes.

### Ring layout: vias stacked on the tap rails
- Seen: KLayout via.1a_b (226 via1 longer than 0.15 um) and via.2 (123),
  Magic via1 spacing (122), on every tap rail (the first draft, not kept).
- Cause: a strip that ends on a tap rail got its own via1 and landing pad
  on top of the rail's via1 row, so cuts overlapped or stood 0.1 um apart.
- Fix: a strip that reaches a rail joins the rail's own metal1, whose via1
  row takes it to the rail; only tracks get a via1 per strip.

### Ring layout: landing pads of one net too close
- Seen: KLayout m1.2 (8) and Magic met1.2 (48) on the pair's tail track.
- Cause: the dummy's outer strip and its neighbour are both on the tail;
  their 0.32 um via1 landing pads on the same track stood 0.11 um apart.
- Fix: landing pads of one net on one track closer than 0.3 um are joined
  into one metal1 bar.

### Ring layout: metal3 pads of one riser, 20 nm apart
- Seen: KLayout m3.2 (4) and Magic met3.2 (56) where the node spines land
  on the outputs.
- Cause: each spine had a 0.5 um metal3 pad on the pair's output track and
  another on the load's, on tracks 0.52 um apart.
- Fix: one metal3 pad spans all the tracks a riser lands on.

### Ring layout: via2 at the foot of the bank risers
- Seen: KLayout m3.4 (24) and Magic met3.4 (24), metal3 enclosure of via2,
  at the lowest s track of every bank.
- Cause: the metal3 riser ended 0.06 um below the via2 (0.065 um needed).
- Fix: risers end 0.25 um beyond their lowest track.

### Ring layout: risers beside wide bank plates
- Seen: KLayout m3.3cd (3, later 8) and Magic met3.3c and met3.3d: 0.4 um
  spacing for metal3 wider than 3 um.
- Cause: the four-unit group's plate is 3.13 um wide; the s risers joined
  to such plates stood 0.3 um from their neighbours (the next bank's riser,
  and later each other).
- Fix: 0.5 um between banks and between a bank's two risers.

### Ring layout: n-well at the ends of the VDD tap rails
- Seen: Magic diff/tap.10 (32), n-well overlap of n-tap under 0.18 um, at
  both ends of both VDD tap rails.
- Cause: the n-well ended where the tap rail ended.
- Fix: the n-well runs 0.4 um beyond the rails.

### Ring layout: node spines off their link tracks
- Seen: after the banks were turned to face the column's middle, LVS
  found every ring node open (63 nets in the layout, 43 in the schematic)
  and KLayout via3.4_a and Magic met3.6 at the spines' link vias.
- Cause: the spines' positions were computed from the column's middle, but
  the banks still stood at the column's edges; the spine and the tracks it
  should reach missed each other.
- Fix: each bank stands against the column's middle, so that spine,
  link track and output tracks all follow from the same position.

### Ring layout: the size table moved, the script broke (first cell)
The script was run on copies with other sizes in its table (1: pair
30/0.18 in 8 fingers, tail 80/0.6 in 16, unit 3.2 um; 2: switches 3, 6 and
12 um, tail capacitor 8 x 14 um, loads 12 um in 4 fingers, bias pfets
0.42/3; 3: pair 16 um, tail 150/1, unit 2 um, two dummies at each end),
then `signoff run signoff/ring.toml --only drc,lvs` on each.
- Seen: copy 3, LVS found every ring node shorted to every other; copy 2,
  the script stopped (a bias row wider than its bank), then KLayout psdm.1
  between the bias rows of two banks; copy 1, Magic met4.5a where the
  unit's metal4 plates, wider than 3 um, met the node spine.
- Cause: with a 2 um unit the node spines, placed from the unit's centre,
  ran into the input risers (metal4 touching metal4 is no DRC error, but a
  short); a bank's width followed its MIM units alone, and a row wider than
  those ran out of the bank and to 0.25 um from the next bank's row; each
  unit had its own metal4 plate, so the spine bridged 0.84 um notches.
- Fix: the input risers stand at a fixed distance from the column's middle
  and the node spines at least a riser and a space beyond them, the units'
  distance from the bank's inner side following from that; a bank is as
  wide as its widest row plus 0.4 um outside; one metal4 plate covers each
  unit group. All three copies then passed DRC, and LVS differed only in the
  sizes; copy 1 with the same sizes written into `ip/delay_cell.sp` and
  `ip/ring.sp` passed LVS too.
