# Design notes

Each design failure met while building Gatvo: what was seen, its cause, and
the fix. Figures name the run that gave them (all `signoff sim` runs of
2026-12-25 unless stated).

## Ring: band bank too fine for the corner spread
- Seen: with a 32 fF band unit, band 7 ran at 0.21 of band 0 at tt, far
  slower than needed; with 12.5 fF units the ff_hot band 7 still ran at
  0.38 of band 0, leaving ff_hot only 1.18 of margin at 0.7 V (scratch
  sweep of the core, bands 0..7 at V_CTRL 0.7 and 1.2 V, all corners).
- Cause: the fixed node capacitance is only about 45 to 60 fF (the cell is
  small and fast), and the MIM is at its low corner at ff_hot.
- Fix: a 2.85 x 2.85 um unit (about 16 fF): ss_cold uses band 0 (margin
  1.15), tt band 2, ff_hot band 6 or 7 (margin 1.27 to 1.29).

## Ring: off band units pumped their own bottom plates
- Seen: at tt, band 2, V_CTRL 0.80 V, the ring ran at 400 MHz over its
  first 30 ns and drifted to 390 MHz by 100 ns; in band 7 (every unit
  switched on) the same run held within 0.15% (drift runs of the core in
  the bench fixture, 400 ns).
- Cause: an off unit's bottom plate floated; the switch's drain junction
  rectified the node's swing and moved the plate's charge, and with it the
  junction capacitance, over about 100 ns. Wake (T4) would have read it.
- Fix: a long, weak pfet (0.42/3 um, about 90 kohm, off when the unit is on)
  biases each off plate at VDD; the drift fell to that of band 7.

## Every bench: frequency read before the amplitude had settled
- Seen: a 12-period window opened 3 periods after the ring grew out of the
  noise read 4.4% high; the same ring settled within 1% by about 30 ns and
  within 0.1% by about 75 ns (band 2 and band 7 at tt).
- Cause: the symmetric-load ring's amplitude settles slowly after start, and
  a growing ring runs fast.
- Fix: every 400 MHz window opens at 75 ns (trim.ctl, freq.ctl, osc, power,
  jitter, duty); the band-end windows, which need only a few %, at 30 ns.

## Trim: a 0.7 V end measured after a step down read far too high
- Seen: band ends measured in one run, 1.2 V then 0.7 V, gave f(0.7 V) of
  1000 MHz in band 0 at tt against 575 MHz from a run at 0.7 V alone.
- Cause: when V_CTRL falls, vbp must rise, and only the diode replica's
  falling current pulls it up: a slow tail.
- Fix: 0.7 V first, then a step up to 1.2 V, which vbp follows in a few ns.

## Benches: trrandom's hold time set the time step
- Seen: a 100 ns run of the macro took 44160 time points with a 10 ps noise
  hold, 11005 with 100 ps (same noise density).
- Cause: each new random value is a breakpoint.
- Fix: 0.41 uA held 100 ps (5.8 pA/rtHz, flat to 5 GHz).

## ngspice control language (bench code)
- A nested substitution such as `td=$&tg$&bi` is not expanded: copy the value
  into a fixed name first.
- A vector made after an analysis lives in that analysis's plot and is
  gone after `destroy all`; state for a whole search is made in the const
  plot before the first analysis, where `let` then updates it.
