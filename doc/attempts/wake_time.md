# wake_time (T4: a period within 1% of its settled value within 100 ns of enable)

The row stands unmet at ss_cold. Figures are from
`signoff sim signoff/gatvo.toml wake --corner C` (2026-12-25 unless an
attempt names another day): the worst of V_CTRL 0.7 V, the 400 MHz
setting and 1.2 V, in the setting's band. Since 2026-12-27 the bench
wakes each point seven times, from the operating point asleep (a long
sleep) and then after 5, 20 and 60 ns of sleep and after en low pulses
of 0.5, 1 and 1.5 ns, each after a settled run; the row takes the worst
of the 21 (the bench's header).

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
  (enable block) was not built yet (attempt 3 builds it).

## Attempt 3: the preset of vbp and vbn on wake, timed inside the macro
- Change (the enable block, the converter and the replica OTA): an RC on en
  (res_high_po and a MIM) times a window pre of about 50 ns after en
  rises; in it the converter switches onto vbp a short copy of itself and
  of the offset at about eight times their current with an 8.8x copy of
  its diode replica, so that vbp falls to near its own final value within
  about 20 ns, and the replica OTA gets 300 uA more tail current, so that
  vbn follows the loop's own value within a few ns once vbp is there. The
  offset reference lost its 25 MHz capacitors (it settled over 100 ns with
  them), the OTA's tail came to the loads' length (at L = 0.3 um it had
  about 1 uA at 0.7 V), the off band units' bias pfets to minimum length
  (design notes: "Wake: the bias came up long after en").
- Gave (the CI run of 2026-12-26, `.ci/run` on a fresh clone of commit
  ef569bd, the extracted ring; V_CTRL 0.7 V / the setting / 1.2 V):
  tt 79.4 / 70.6 / 66.4 ns, ss_cold 110.8 / 76.8 / 84.6 ns, ff_hot 62.3 /
  60.3 / 56.7 ns. The Cbp copies (`make review`, wake at tt on the
  schematic, 2026-12-26): Cbp 1 pF 78.1 ns, the design's 2 pF 80.9 ns,
  4 pF 88.3 ns, 10 pF 109.5 ns (each the 0.7 V point, the worst).

## Attempt 4: the preset after a short sleep (2026-12-27)
- Seen first (the bench's new wakes, ip/ of bc433c2): after 5, 20 and
  60 ns of sleep tt took up to 135.0 ns, ff_hot 117.7 ns and ss_cold
  156.3 ns (0.7 V; settle_ok = 0 there), against 79.6, 64.8 and 112.8 ns
  at the first wake.
- Change: the preset window's RC emptied by an nfet on enb within about
  1 ns of en falling (it had emptied through RW, about 70 ns, so the
  window did not fire after a short sleep); then five minimum switches
  holding the offset reference's self-cascode nodes at their rails in
  sleep (the sleep switches had kicked them past the rails, and the
  reference overshot at the next wake). Design notes: "Wake after a short
  sleep".
- Gave, the window alone: 112.1 (tt), 99.8 (ff_hot), 132.8 ns (ss_cold)
  after 5 ns of sleep. Both: tt 74.7 ns, ff_hot 58.5 ns (each the first
  wake at 0.7 V; after a short sleep at most 71.4 and 56.8), ss_cold
  110.6 ns at the first wake, 0.7 V (after 5, 20 and 60 ns of sleep 84.4,
  83.9 and 84.4 ns, the worst of the three points; the setting 76.8,
  1.2 V 84.2 at the first wake).
- Left at ss_cold: the first wake at 0.7 V, as analysed below; a sleep
  no longer makes it worse.

## The wake after an en low pulse (2026-12-27; not an attempt on ss_cold's figure)
- Seen first (the bench's wakes after en low pulses, ip/ of 54d1942, tt):
  167.1, 118.4 and 57.2 ns after pulses of 0.5, 1 and 1.5 ns at V_CTRL
  0.7 V (settle_ok = 0), 154.6, 103.8 and 64.8 ns at the setting.
- Change: a least sleep in the enable block (a latch set by en low, let
  go by an RC timer after 3 to 5.5 ns), so that the sleep reset of
  attempt 4 always completes. Design notes: "Wake after an en low pulse".
- Gave (`signoff sim signoff/gatvo.toml wake --corner C`, 2026-12-27):
  after the pulses at most 70.2 (tt), 92.0 (ss_cold) and 58.4 ns
  (ff_hot) over the three points; the long sleep at ss_cold and 0.7 V,
  110.0 ns in the same run, stays the row's worst.

## Analysis: why ss_cold misses
- At ss_cold and V_CTRL 0.7 V the ring runs near 160 MHz on the offset
  current and the converter's subthreshold current; every bias is slowest
  there: the reference starts within about 20 ns, vbp (2 pF of Cbp and
  the converter's copies) reaches its value about 40 ns after en, vbn then
  takes the OTA's boost, so the ring starts 60 to 90 ns after en, and the
  last period more than 1% off ends after the window releases the copies
  (their vbp is a few mV off the final one, and 1 mV of vbp is about 1% of
  f at ss_cold). A longer window helps ss_cold and costs tt (the release
  comes later: 103 ns at tt with a 65 ns window, scratch copy of the wake
  deck, not kept); a shorter one cuts the preset short at ss_cold.
- What would reach it: a window that ends on the loop's own state (the
  replica's error within a few mV) instead of a fixed RC, or a preset of
  vbp from a sampled value; both are blocks of their own, not built. Best
  figure: 106.95 ns at ss_cold, V_CTRL 0.7 V, the wake from a long sleep
  (attempt 4 with the converter change of the same day: the CI run of
  2026-12-27 on 7500636; after 5, 20 and 60 ns of sleep at most 89.3 ns
  there). The CI run on 8e146d5 that README names, with the least sleep,
  read 110.02 ns for the same wake (after a short sleep or an en low
  pulse at most 92.0 ns); the least sleep adds only two gate delays to
  that wake's path from en, so the 3 ns between the two runs is taken
  for the spread of runs whose noise draw differs (design notes, the
  twelve wakes: single wakes moved up to 7.3 ns with the time step
  alone; no seed sweep of this wake was run).
