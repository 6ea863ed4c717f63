# supply_sensitivity (T2: Sv of 3% or less over 1.62 to 1.98 V)

The row is met since attempt 3 (below). Each attempt: what was changed, the
run, and what it gave. Figures are from `signoff sim signoff/gatvo.toml supply --corner tt`
unless stated.

## Before any attempt
- 15.2% at tt (2026-12-25, the first cut: f from 366 to 427 MHz over the
  five supplies, at the 400 MHz setting, band 2, V_CTRL 0.798 V).

## Attempt 1: channel-length modulation of the bias currents
- Seen first: at the operating point (a scratch deck of the macro with
  device currents, `--schematic`, tt; the deck is not kept), the load current into the diode
  replica rose 9% from 1.62 to 1.98 V (its sink mirror and the offset
  reference's mirror have their drains on vbp, which follows VDD), and the
  ring's tail 16.6% against the replica's tail 9.2%.
- Change: the v2i mirrors and the reference's pfets lengthened (pfet mirror
  32/2, nfet mirror 8/2 then 32/2, reference pfets 16/4); ring and replica
  tails tried at 72/1.5 and 18/1.5.
- Gave: load current +5.9% (from +9%), ring tail +10.7% at the operating
  point; the long tails put 4 pF on vbn and slowed wake, so they were put
  back to 24/0.5 and 6/0.5. Sv at tt afterwards: 15.8% (band 3, V_CTRL
  0.844 V). No gain on the row.

## Attempt 2: find the mechanism
- Runs (scratch decks with ideal sources, tt, 2026-12-25; the decks are
  not kept): the ring alone
  with vbp held at VDD - 0.82 V by an ideal source and vbn fixed: f from
  266.7 to 307.2 MHz (+15%); the same with the replica loop setting vbn:
  +14% (vbn moved 0.5 mV); the same ring with every tail an ideal 83 uA
  source: 337.8 to 342.6 MHz (+1.4%). Pair 12 um, or tails 48/1: +14.5%
  and +22% (the second with the replica tail not scaled with it).
- Finding: the ring's tail transistor makes the sensitivity. Its node sits
  at 0.35 V (1.62 V) to 0.64 V (1.98 V), near the triode edge, and rises
  almost one for one with VDD, while the replica's tail node sits near
  1.0 V, deep in saturation: the replica does not see what the ring's
  tails see, so the loop cannot correct it. The symmetric load's high
  level stays 0.32 to 0.37 V below VDD (the diode pfet in weak inversion),
  so the ring's pair sources sit low.
- Next: raise the ring's tail node into saturation with margin (a lower
  common mode for the pair, or a pair in a well of its own), or make the
  replica's tail see the ring's tail voltage; then re-centre the bands.

## Attempt 3: a ring, replica and converter that see VDD only through VDD-referenced elements
- Analysis first (scratch runs of the ring with the replica loop and an
  ideal converter current, at each corner, VDD 1.62 and 1.98 V; parametric
  decks outside the project, not kept; 2026-12-25). With every tail an
  ideal current source and the band caps linear, the ring moved 0.00% over
  the supply: the symmetric-load ring is referenced to VDD throughout. Three
  elements were not:
  1. the off band units: the bias pfet of each off bottom plate had its gate
     on the band pin (Vsg = VDD), so its resistance, which is comparable to
     the plate's reactance, followed VDD: 5.3% at ss_cold in band 0 with
     ideal tails;
  2. the tails: at ss_cold the ring's tail node fell to 0.08 to 0.2 V at each
     crossing, so the tail's current waveform (not only its mean) changed
     with VDD; the frequency moved 1.8 to 4.7 times the mean tail current;
  3. the bias: the replica OTA's tail was set by a resistor from VDD (its
     current, and its offset, followed VDD: 8 mV of regulation error over
     the range at ff_hot), the converter's and the offset reference's
     devices had short lengths with their drains riding VDD (reference 8%).
- Change (all at once, the design of this attempt): off-unit bias gated by
  vbp (Vsg = VDD - vbp, the swing); tail 100/0.5 (about 3 uA/um) with a
  250 fF MIM from the tail node to VDD, which holds its Vds over the cycle;
  pair body on the tail (isolated p-well in deep n-well), no body effect;
  tail cascodes (for the 25 MHz path, period_jitter.md) with a bias that
  follows the loads' current; replica scaled 1/4 of the new cell, its tail
  cascoded alike; OTA tail biased from vbp; converter and offset sinks
  self-cascoded (a short, wide device above a long one on one gate); offset
  reference a self-cascoded beta multiplier in weak inversion with a start-up
  that lets go; diode replica twice the replica half at twice its current.
- Gave (`signoff sim signoff/gatvo.toml supply --corner C`, 2026-12-25, on
  the schematic): 2.44% (tt), 2.64% (ss_cold), 2.43% (ff_hot, on the
  extracted ring). On the extracted ring, in the CI run of 2026-12-26
  (`.ci/run` on a fresh clone of commit ef569bd; README, results): 2.44%
  (tt), 2.65% (ss_cold), 2.45% (ff_hot), met at every corner.
