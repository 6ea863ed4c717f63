# monotonic (T1: frequency never falls as V_CTRL rises from 0.4 V)

The row stands unmet at ss_cold. Figures are from
`signoff sim signoff/gatvo.toml tune --corner C` (2026-12-25).

## Before any attempt
- tt: rise_min -0.59 MHz, then -0.43 MHz after a v2i change, between 0.45
  and 0.5 V.

## Attempt 1: let the start settle before the staircase
- Change: the first step of the staircase holds 200 ns, so that the ring's
  start (amplitude and bias settling, up to about 100 ns) is over before
  the first frequency is read.
- Gave: tt +0.60 MHz, ff_hot +2.59 MHz, ss_cold -0.030 MHz (244.53 to
  244.50 MHz from 0.40 to 0.45 V).
- Left: below about 0.5 V at ss_cold the V_CTRL device is off and the
  offset current alone runs the ring, so the true rise per step is far
  under the bench's resolution (the design review's DR8 asks for a rise of
  ten times the resolution at every step). The cure is in the v2i: a
  current that V_CTRL moves from 0.4 V at every corner.

## Attempt 2: a longer first step, to tell settling from noise (a copy)
- Run: `signoff sim signoff/gatvo.toml tune --corner ss_cold` on a copy
  whose staircase holds 0.4 V for 400 ns instead of 200 ns (every later
  step 200 ns later), 2026-12-25; the unchanged bench at ss_cold the same
  day gave -0.286 MHz (stairs 244.228, 243.942, 244.860 MHz at 0.40, 0.45,
  0.50 V; repeat_diff 0.063 MHz) after a change to the converter.
- Gave: +0.120 MHz (stairs 244.322, 244.442, 244.795 MHz). The 0.40 and
  0.50 V readings moved by 0.09 and 0.07 MHz between the two runs, the
  0.45 V reading by 0.50 MHz; and the 0.40 V reading rose with the longer
  wait, so a start still settling would have made the first step read
  low, not high.
- Left: the fall is the noise of a 6-period reading (the fixture's seeded
  noise current), not settling, so the longer step is not adopted: its
  pass is one draw of that noise. repeat_diff_mhz, one sample at 0.7 V,
  understates the bench's resolution at 0.45 V. The row needs a true rise
  per step well above about 0.5 MHz at ss_cold below 0.5 V, that is a
  V_CTRL device that conducts from 0.4 V at every corner (v2i), and a
  reading over more periods.

## Attempt 3: a converter that conducts from 0.4 V, a reading of its own resolution
- Change: the converter became a self-cascoded, source-degenerated nfet
  whose weak conduction from 0.4 V at every corner moves the current at
  every step (the supply-sensitivity attempt 3), with the offset current a
  third of the converter's at the setting (so that the ring starts, wakes
  and tunes near 100 to 220 MHz at 0.4 V); tune reads its resolution on
  three steps held at 0.4 V and prints each step's rise over it, reading
  each step over its last 75 ns up to 0.7 V (the ring near 110 MHz at
  0.4 V at ss_cold), 45 ns above.
- Gave (the CI run of 2026-12-26, `.ci/run` on a fresh clone of commit
  ef569bd, the extracted ring): ss_cold -0.039 MHz (112.811 to
  112.772 MHz from 0.40 to 0.45 V), its resolution 0.081 MHz, and each
  step's rise over it -0.49 (0.40 to 0.45 V), +4.0 (0.45 to 0.50 V), then
  39.8 and more; tt +0.46 MHz with every step at least 15 times its
  resolution (0.030 MHz); ff_hot +2.99 MHz, at least 209 times
  (0.014 MHz). So below 0.5 V at ss_cold the rise per step is still
  within ten times the noise of the reading (design review DR8, R5).

## Analysis: why ss_cold stays at the noise of the reading
- At ss_cold the V_CTRL device is 0.25 V below its threshold at 0.4 V:
  its current rises by about 0.3 uA per 50 mV against an offset of about
  35 uA, so f rises by about 0.2% (0.2 MHz at 110 MHz) per step from 0.4
  to 0.45 V, and the reading's resolution (the fixture's noise over 6
  periods) is of the same size. Ten times the resolution would need either
  a tenth of the offset (then the ring runs near 40 MHz at 0.4 V and does
  not start within the startup row's window, design notes) or ten times
  the periods per step (tune then costs about as much as the rest of CI).
  The row stays pending: best figure -0.030 MHz at ss_cold (attempt 1),
  -0.039 MHz for the design as built (attempt 3).
