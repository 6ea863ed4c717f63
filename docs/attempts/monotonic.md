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
