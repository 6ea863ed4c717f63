# wake_time (T4: a period within 1% of its settled value within 100 ns of enable)

The row stands unmet at ss_cold. Figures are from
`signoff sim signoff/gatvo.toml wake --corner C` (2026-12-25): the worst of
V_CTRL 0.7 V, the 400 MHz setting and 1.2 V, in the setting's band.

## Before any attempt
- tt: the ring did not restart within 220 ns of en at 0.7 V (its settled
  period could not be read either: the reference window was too short).

## Attempt 1: a faster bias on wake
- Change: the v2i's diode replica and its sinks at 4x current (same vbp);
  the OTA's bias through 27.5 kohm into a 1:1 mirror (was 105 kohm); the
  OTA pair at L = 0.15 um (the L = 0.3 um pair left its tail no room).
- Gave, tt: 117 ns (0.7 V), 108 ns (the setting); the ring then ran 3% fast
  at 66 ns after en and crept in with a time constant near 35 ns.

## Attempt 2: the slow tail was the offset reference
- Change: the reference's pfets back from 16/4 to 4/1 (they had been
  lengthened for supply rejection, with 1.1 pF on a 0.05 mS node); the v2i
  mirrors shortened, then removed (V_CTRL device straight on vbp).
- Gave: tt 61.7 / 57.2 ns (0.7 V / setting) with the mirrors; with the
  direct v2i: tt 74.2 ns (0.7 V), ff_hot 39.8 ns, ss_cold 117.1 ns
  (0.7 V; 97.0 ns at the setting, 77.6 ns at 1.2 V).
- Left: at ss_cold and 0.7 V the currents are lowest and the ring's tails
  sit in triode (headroom bench); the plan's preset of vbp and vbn on wake
  (enable block) is not built yet (signoff/pending, enable-preset).
