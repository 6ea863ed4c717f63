# period_jitter (T3: period-jitter sigma of 25 ps or less under 100 mV of 25 MHz ripple)

The row stands unmet. Each attempt: what was changed, the run, what it
gave. Figures are `signoff sim signoff/gatvo.toml jitter --corner C`
(2026-12-25) unless stated; the fixture's seeded noise current alone gives
1.5 ps at tt (the same deck with the ripple's amplitude at 0, a copy of the
run folder, 2026-12-25), so the figure is the ripple's.

## Before any attempt
- The first circuit: 126.7 ps (tt), 303.6 ps (ss_cold), 93.0 ps (ff_hot)
  (CI run of 2026-12-25).
- The third supply-sensitivity attempt's cell before the cascodes (static
  sensitivity 1.4 to 1.9%): 114.8 ps at tt. The 25 MHz path is not the
  static one: 100 mV of ripple moved f by 6% peak, against 0.4% from the
  static slope.

## Attempt 1: cascoded tails
- Change: a cascode on every ring tail and on the replica's tail (vcas from
  a pfet at vbp into a diode of the tails' length), so that the tail node's
  ripple reaches neither vbn through the tails' Cgd nor the tails' current
  through their output conductance (design notes: "Ring: VDD's 25 MHz
  ripple reached the tails through vbn").
- Gave: 95.1 ps at tt; scratch runs of the ring with an ideal converter
  current and an ideal vcas gave 20 to 27 ps at tt, ss_cold and ff_hot
  (parametric decks, not kept), so the rest was in the bias blocks.

## Attempt 2: the bias nodes held at 25 MHz
- Runs: the jitter deck's ripple run with the bias nodes written (copies of
  the run folder, tt): per 100 mV of ripple, vbp lagged VDD by 7.8 mV (the
  sinks' Cgd and junctions against Cbp and the diode's gm), the reference's
  nb1 moved 16.7 mV (weak inversion: 1 mV is 3% of Ioff), vbn 2 mV (the
  OTA passing on the replica's own 25 MHz error against vbp).
- Change: Cbp 8 pF, Cbn 5 pF, 1 pF from pb to VDD and from nb1 to VSS,
  1 pF on vcas.
- Gave: 46.2 ps at tt (the copies: 109, 59 with the reference and vcas
  capacitors, 47 with Cbn 5 pF, 32 with Cbp 20 pF). Taken back: with
  8 pF on vbp the trim's 1.2 V band end read during vbp's settling and
  found no setting at ss_cold, and the wake grew past 200 ns (design
  notes: "25 MHz: vbp, vbn and the reference moved with the ripple").

## Attempt 3: the design as signed off (Cbp 2 pF, Cbn 2 pF, wake preset)
- Change: the capacitances of attempt 2 traded back for wake (T4) and the
  trim; the reference without its capacitors (it must settle within the
  wake); the OTA's tail at the loads' length (more current, faster loop).
- Gave (the CI run of 2026-12-26, `.ci/run` on a fresh clone of commit
  ef569bd, the extracted ring): 129.5 ps (tt), 155.9 ps (ss_cold),
  117.0 ps (ff_hot); adjacent-period jitter 50.5, 61.3 and 45.9 ps. The
  static sensitivity of the same design is 2.4 to 2.7% (T2, met).

## Analysis: why 25 ps is out of reach in this cut
- 25 ps of period-jitter sigma from a sinusoidal modulation is a peak
  frequency deviation of 25 ps x sqrt(2) / 2.5 ns = 1.4%: the macro may move
  f by at most 14% per volt of supply at 25 MHz. Static T2 allows
  3% / 0.36 V = 8.3% per volt, so the 25 MHz path must be as good as the
  static one.
- At 25 MHz the replica loop has little gain left (the plan's review,
  DR9, estimated 1 + T of 1.6 to 2.6 there; the loop bench prints the
  phase margin, 62 to 66 deg, not the crossover; the OTA's tail comes
  from vbp, so it has 10 to 60 uA and drives Cbn with the tails' gates, about 4 pF): every bias node must
  follow its reference (VDD for vbp and pb, VSS for vbn, nb1, vcas) by its
  own capacitance. f moves about 1% per mV of vbp error (the loads' current
  goes with (VDD - vbp - |Vtp|)^2 over a swing of 0.8 to 1.1 V with 0.2 to
  0.3 V of overdrive) and about 1.7% per mV of vbn (gm/I of 17 /V in the
  tails).
- For 1.4% the errors must stay near 0.5 mV per 100 mV of ripple: vbp
  needs Cbp about 200 times the capacitance from vbp to VSS and to V_CTRL
  (0.2 pF of sink drains and gates): 40 pF; vbn needs Cbn about 200 times
  its coupling to the replica's error: 20 pF or more; nb1 in weak
  inversion needs a filter of 100 ns or more. Each of those slows the wake
  (T4, 100 ns) and every step of V_CTRL by the same ratio: attempt 2 went
  a quarter of the way and already broke the wake and the trim.
- What would reach it and is not built: a bias loop with gain at 25 MHz
  (crossover near 250 MHz, which this replica's poles do not allow), or a
  regulated local supply for the core whose own rejection at 25 MHz is
  30 dB or more; either is a block of its own beyond this cut. Best
  figure: attempt 2's 46 ps at tt, which the design cannot keep with a
  100 ns wake; the design as built gives the figure of attempt 3.
