Design review: findings, runs and state
=======================================

The project's review table. Each finding of a design review is entered with
the run or test that shows it and its state: **shown** (the run was made and
shows what the finding asks), **failing** (the run was made and the design
does not yet do what the finding asks), **not yet run**. Unless an entry
says otherwise, its runs are of 2026-12-26 on the design of commit ef569bd
(ip/ unchanged since 07bd6ea): "the CI run" is `.ci/run` on a fresh clone
of ef77114 with an empty HOME (the same table on 690f577), which simulates the
extracted ring (its parallel fingers merged) with the other blocks as
schematic; the entries give that run's figures, and name an earlier CI
run (on ef569bd, b63ec15, a1e3f61 or 9071b93) where they quote one, and
the later one (on 7500636, 2026-12-27, after the wake and converter
changes) where they say so; ``make review`` and
``make review-bias`` runs are on the schematic (a review copy holds no
built layout).

Review of the plan (DR1 to DR12)
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 24 40 10

   * - id
     - finding, in short
     - run or test
     - what it gave
     - state
   * - DR1
     - bands must cover the corner spread
     - ``tune`` at tt, ss_cold, ff_hot (the CI run)
     - chosen bands tt 2, ss_cold 0, ff_hot 7; T1's ends in them 187.5 to
       324.4 MHz at 0.7 V (limit 380) and 750.2 to 832.4 MHz at 1.2 V
       (limit 420); ff_hot needs band 7, the slowest, whose 0.7 V end is
       324.4 MHz
     - shown
   * - DR2
     - the 5T OTA's inputs at vbp everywhere; a floor on Ioff
     - ``make review-bias``: ``headroom`` at tt, ss_cold, ff_hot, V_CTRL
       0.4 to 1.2 V (ip/ of 07bd6ea)
     - replica low level - vbp: -6.3 to 2.4 mV (tt), -1.5 to 3.4 mV
       (ss_cold), -17.6 to -3.1 mV (ff_hot, -17.6 at 1.2 V); OTA tail
       Vsd - Vdsat: +48 to +154 mV (tt), +22 to +114 (ss_cold), +84 to
       +194 (ff_hot). At the setting, per mismatch sample (project row
       replica_regulation, the CI run): -10.7 to 6.2 mV, limit 15
     - shown
   * - DR3
     - v2i device and tails short of headroom at ss_cold
     - ``headroom --schematic --corner ss_cold --at vdd=1.52,1.62``
       (``make review``, ip/ of 07bd6ea)
     - the converter's upper device: Vds - Vdsat at V_CTRL 1.1 V +38 mV,
       at 1.2 V -55 mV (1.62 V; pending ``v2i-top-headroom``); ring tail
       node at the balanced operating point 57 to 64 mV (1.52 V) and 78 to
       95 mV (1.62 V): the tails are in triode there, which also leaves the
       ring a latched state (pending ``ring-cm-latch``); running, the tail
       node swings 387 to 515 mV (R1)
     - failing (the balanced point; V_CTRL 1.2 V)
   * - DR4
     - the trim can fail silently
     - ``make review``: copies with the band unit x3 (osc at ss_cold) and
       x1/3 (osc at ff_hot)
     - x1/3 at ff_hot: no band brackets 380..420 MHz, ``trim_ok = 0`` and
       no other figure, so function, function_typical and
       clock_follows_ring have no value. x3 at ss_cold: the trim still
       succeeds in band 0, which has no unit switched in (fdiv 200.08 MHz),
       so this design needs the x1/3 case to show the failure
     - shown
   * - DR5
     - start-up from an exact equilibrium is numerical
     - ``make review``: ``startnum`` at tt (reltol 1e-4 and 1e-6); pytest
       ``tests/test_measure.py`` (refusal of 1 uV of noise)
     - start 24.42 and 24.29 ns after en: 0.05 of a period apart; the
       pytest case passes. The benches that start with en high hold the
       ring's outputs at one common voltage for the operating point (no
       differential kick, ``benches/lib/balanced.inc``), since at ss_cold
       the operating point can be the ring's latched state
     - shown
   * - DR6
     - the offset reference's start-up is never shown
     - ``startup`` at every corner (the CI run); ``make review``: copy with
       the start-up device's gate on VSS, startup at ss_cold
     - unpatched: swing_ratio 0.9994 (tt), 0.9999 (ss_cold), 0.9943
       (ff_hot); the reference within 0.02% of the known-good run after
       every start. The copy: the reference's voltage 0 mV after every
       start against 60.0 mV, ref_err 100%, swing_ratio withheld,
       startup_reference missed
     - shown
   * - DR7
     - the loop bench can't see a wrong sign or a railed loop
     - planted fault ``tests/faults/ota_inputs_swapped.patch`` (signoff's
       faults check, the CI run)
     - caught (loop_phase_margin fails on the copy); unpatched PM 64.0
       (tt), 66.4 (ss_cold), 62.1 (ff_hot) deg
     - shown
   * - DR8
     - monotonic and kvco_positive read numerical noise
     - ``tune`` prints its resolution (three steps at 0.4 V) and each
       step's rise over it (the CI run)
     - resolution 0.062 (tt), 0.038 (ss_cold), 0.051 (ff_hot) MHz (the
       CI run on ef77114; 0.030, 0.081 and 0.014 in the run on 9071b93:
       three readings make a loose resolution); at tt the step 0.40 to
       0.45 V rises 6.5 times it, the rest 54.6 times or more; at ff_hot
       every step 61.5 times or more; at ss_cold the steps 0.40 to 0.45 V
       and 0.45 to 0.50 V rise -2.41 and +10.1 times it, the rest 88.5
       times or more (doc/attempts/monotonic.md)
     - failing (ss_cold below 0.5 V)
   * - DR9
     - little loop gain left at 25 MHz
     - ``make review-bias``: ``ripple`` at tt, ss_cold, ff_hot (.ac on the
       supply source, ip/ of 07bd6ea); ``jitter`` at every corner (the CI
       run)
     - per volt of supply at 25 MHz: vbn 54, 35, 58 mV; VDD - vbp 131,
       133, 133 mV; ring tail current 11.4%, 27.1%, 9.0% per 100 mV (tt,
       ss_cold, ff_hot); jitter 129.5, 156.1, 117.0 ps against 25 ps
       (doc/attempts/period_jitter.md)
     - failing
   * - DR10
     - Cbp breaks wake; the preset
     - ``wake`` at every corner (the CI run); ``make review``: copies with
       Cbp 1, 4, 10 pF against the design's 2 pF, wake at tt
     - with the preset: 79.6 (tt), 112.8 (ss_cold), 64.8 (ff_hot) ns, the
       worst of three points; at tt on the schematic 78.1 ns (1 pF), 80.9
       (2 pF), 88.3 (4 pF), 109.5 (10 pF). ``make datasheet`` (2026-12-26,
       ip/ of 07bd6ea): copies with Cbn 0.5, 1 and 4 pF, wake and loop at
       tt on the schematic: loop crossover 25.5, 20.9, 10.0 MHz (the
       design's 2 pF: 15.4), wake 76.9, 77.9, 82.1 ns (80.9), phase margin
       54.7, 58.2, 71.4 deg (63.8); the Cbp copies again 78.1, 88.3, 109.5
       ns. Cbp sets the wake (about 3.5 ns a pF), the loop's bandwidth
       barely does (the datasheet's wake curves). The wake bench does not
       print vbp's error at the window's release or at 60 ns
     - failing (ss_cold, 0.7 V)
   * - DR11
     - the CI time budget
     - the CI run and each bench's core-minutes
       (``tools/bench_costs.py``)
     - 27.4 minutes and 123.3 core-minutes of benches on ef77114 (README,
       bench costs), against 30 minutes and 150; before, 62.2 minutes and
       335.2 on 9071b93, with the model, gate, logic and flow benches,
       and 42.2 and 235.6 on a1e3f61 without them. The cut: the extracted
       ring's parallel fingers merged into one instance each (260 MOS
       fingers as 87 instances, ``make pex``), the trim started from the
       tune bench's setting at the corner, KLU (design notes, the ring's
       fingers)
     - shown
   * - DR12
     - the logic's clock and the converter at the fastest setting
     - ``tune`` prints ``fmax_b0_1v2_mhz``; ``osc`` runs band 0 at 1.2 V
       at every corner and withholds fdiv_mhz unless clk and clk_div2
       follow (the CI run)
     - the ring at band 0, 1.2 V: 1046.6 (tt), 767.4 (ss_cold), 1476.4
       (ff_hot) MHz; clk followed and clk_div2 ran at half; worst
       difference over both settings 0.0128% (project row
       clock_follows_ring, limit 0.2%). The logic's flow
       (``flow/run.sh``) is constrained at 1.35 ns, half of 1476.3 MHz:
       setup +0.022 ns, hold +0.139 ns, no violation (``make flow``,
       2026-12-26); the logic counts 86 clk_div2 edges for ready, 100 ns
       at a clock 15% above the fastest ring
     - shown (converter and divider)

Second review of the plan: cases and their state
------------------------------------------------

Five cases found by reading the plan and the specification (nothing was
simulated in that review). Each held for the plan as written; each is
entered here in short, with what the project now does about it.

1. The gated output clock is cut short when en falls
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan: en drives both the divider's reset and the tails, so a
gate in the logic that learns of sleep only from the same en cannot wait
for clk to go low; a runt reaches the user's flip-flops at the end of a
burst.

State: built and shown. The logic (``rtl/gatvo_ctrl.sv``) takes the
sleep request, closes the gate in a low phase of the clock, drops ready
one edge later and en one edge after that; on wake it raises en at once,
with no clock. Its self-checking bench around the model checks every
clk_out pulse at 200 seeded random request times (``make logic``,
2026-12-26: no failure, the shortest clk_out pulse 0.993 of a ring
period), and on transistors the routed netlist drives the macro's en at
the fastest setting from sleep through a wake to a sleep
(the gate bench in the CI run on ef77114): ready 184.3 (tt), 257.2
(ss_cold) and 124.0 ns (ff_hot) after en, clk_out's shortest half period
0.990, 0.982 and 0.990 of clk_div2's own, en falling 3.19, 4.36 and
2.27 ns after clk_out's last fall (rows ready_after_100ns,
gated_clock_whole, en_after_gate; within 1 ns and 0.002 of the run on
9071b93, before the ring's fingers were merged). The logic runs on transistors in that bench of
its own, not in wake and osc (pending ``logic-in-wake-osc``).

2. T2 to T6 could be measured in another band than T1's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan: a trim that takes the first band that brackets 400 MHz
can differ from the band that tune judges for T1.

State: handled in the first circuit. Every bench includes the same trim
(benches/lib/trim.ctl), which measures the band ends and picks the band
with the widest margin round 380..420 MHz, min(380/f(0.7 V), f(1.2 V)/420)
(tune's rule), then trims only V_CTRL; every bench prints ``band``. The other
benches run only the bands that the rule needs: f falls with the band
code at both ends, so the best band is next to the first band whose low
end is the tighter side, found by bisection; a band not run can never be
picked, and the choice is tune's. In the CI run every bench without
mismatch printed tune's band (2 at tt, 0 at ss_cold, 7 at ff_hot) but one:
none (in the run on 9071b93, before the trim started from tune's
setting, pn at tt printed band 3, bands 2 and 3 being near a tie at tt;
what tipped it in pn's deck was not found). The duty samples at tt took
bands 1 to 3 (2 in 6 of 10), each its own trim under its own mismatch,
started from tune's band at the corner.

3. The start-up row passes when the offset reference never starts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan: dividing the swing by the settled swing of the same
faulty run reads about 1.0.

State: fixed in the bench. Each of the four starts is compared with a
known-good run (awake from its operating point, same band, V_CTRL and
supply): frequency, swing and the reference's current (the voltage across
its resistor) must agree within 2%, and the ratio divides by the
known-good swing; otherwise ``swing_ratio`` is withheld. The project's
row ``startup_reference`` holds the reference's current to 2%. A copy
with the start-up device removed is run by ``make review`` (DR6).

4. The wake row took its settled value from the end of the same run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan: a slow drift, or a reference that never starts, passes.

State: fixed in the bench. The settled period comes from a separate
awake run at the same band and V_CTRL; t_settle is the end of the last
period more than 1% from it, and a point counts only with at least 20
settled periods after it.

5. Nothing checked clk and clk_div2 at the fastest setting
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan: a converter or divider that drops edges at the ring's
fastest frequency would pass every row.

State: fixed in the bench. osc also runs band 0 at V_CTRL 1.2 V at every
corner and withholds ``fdiv_mhz`` unless clk runs at the ring's frequency
and clk_div2 at half of it over the same 20 ring periods, at both
settings; the project's row ``clock_follows_ring`` holds that difference
to 0.2%.

Review of the first circuit (R1 to R10)
---------------------------------------

Its findings, in short, with the run that shows each, what it gave and
its state.

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 36 10

   * - id
     - finding, in short
     - run that shows it
     - what it gave
     - state
   * - R1
     - the tails do not hold their current over the supply range, least
       of all at ss_cold
     - ``supply`` at all three corners (the CI run); ``make review-bias``:
       ``tails`` at each corner, the ring's and the replica's tail node and
       current over four periods at the setting (doc/crossings.md, bias
       runs, before and after)
     - Sv 2.44% (tt), 2.61% (ss_cold), 2.45% (ff_hot), limit 3 (was 15.1,
       37.1, 9.0%). At ss_cold the ring's tail node over a period: before,
       80 to 322 mV with the current 100.7 to 140.1 uA; after, 387 to
       515 mV with 214.9 to 220.2 uA (cascoded tails with a MIM on the
       node). doc/attempts/supply_sensitivity.md
     - shown
   * - R2
     - the 25 MHz path is worse than the static one
     - ``make review-bias``: ``ripple`` at every corner; ``jitter`` at
       every corner (the CI run)
     - see DR9: jitter 129.5, 156.1, 117.0 ps against 25 (was 127, 304,
       93); the ring's tail current moves 9 to 27% per 100 mV at 25 MHz
       against 0.2 to 1.4% at dc. Three attempts and the analysis:
       doc/attempts/period_jitter.md
     - failing (pending)
   * - R3
     - the v2i's current follows VDD
     - ``make review-bias``: ``headroom``, the load current at 1.62 and
       1.98 V over V_CTRL 0.4 to 1.2 V at each corner
     - the change from 1.62 to 1.98 V: 1.05 to 3.16% (tt), 1.31 to 4.55%
       (ss_cold), 0.92 to 2.52% (ff_hot), the largest at 0.4 V, where the
       offset current alone runs (was 5 to 6%)
     - shown
   * - R4
     - the ring does not start at ss_cold under mismatch
     - every ``duty`` sample at every corner prints whether it started,
       the replica's regulation error and the converter's duty error;
       project rows ring_starts, replica_regulation, converter_offset with
       10 samples a corner (the CI run)
     - every sample started; regulation -10.7 to 6.2 mV (limit 15);
       converter duty error -2.87 to +2.39 points (limit 3) and T5 47.28
       to 53.44% in the CI run on ef77114; in the runs before it one
       draw, sample 8, gave 3.50 points at ff_hot. The ring's merged
       fingers draw fewer mismatch values, so every later device draws
       other values; the converter is unchanged, and such a draw would
       miss again (design notes, the converter's mismatch sample). The
       samples start from the balanced state; a start from sleep per
       sample is not run (pending ``ring-cm-latch``)
     - shown (start, converter_offset in these 30 draws)
   * - R5
     - monotonic reads noise at ss_cold
     - ``tune`` at ss_cold (the CI run), its resolution printed and each
       step's rise over it
     - see DR8: -0.092 MHz between 0.40 and 0.45 V at ss_cold; that step
       under ten times the resolution at tt and ss_cold
     - failing (pending)
   * - R6
     - wake misses at ss_cold
     - ``wake`` at every corner with the preset (the CI run); the Cbp
       copies again (``make review``)
     - see DR10: 112.8 ns at ss_cold (0.7 V), 79.6 ns at tt, 64.8 ns at
       ff_hot; Cbp 1 to 10 pF at tt 78.1 to 109.5 ns
     - failing (ss_cold; pending)
   * - R7
     - CI would not land on a 2-core machine
     - the README's bench-cost table from the CI run
     - 123.3 core-minutes, 27.4 minutes on 8 cores (the CI run on ef77114;
       see DR11): about 75 minutes on 2 cores by the core-minutes (no
       2-core run made); 172.8 and 39.0 in the CI run of 2026-12-27, on a
       slower day, about 100 (README, bench costs; pending ``ci-time``)
     - shown
   * - R8
     - the drawn ring's schematic holds ideal capacitors
     - ``signoff run signoff/ring.toml`` (LVS, DRC, the ring alone's row,
       the layout fault); every row of ``signoff/gatvo.toml`` on the
       extracted ring
     - the ideal wire loads are gone from delay_cell.sp and ring.sp (the
       undrawn blocks keep theirs); LVS matched, DRC clean in Magic and
       KLayout, ring_alone_span met, SIGNOFF PASS; the planted slip
       ``tests/faults/band_unit_via_missing.patch`` (a band unit's via
       left out) is caught by LVS. signoff notes every gatvo row as
       simulated with the ring extracted and the other blocks from their
       netlists
     - shown
   * - R9
     - the house is hard to read
     - read on this landing
     - device comments cut to their reasons, the history in
       doc/design-notes.md; one doc/ folder; ``benches/scratch/`` holds one
       deck, which a design note names; one reused name per measure, so
       the may_fail lists hold at most 15 names a bench, eight of them the
       trim's
     - shown
   * - R10
     - the phase-noise estimate sits far above the ring's thermal bound
     - ``pn`` at tt with the density's sources printed
     - first (``make datasheet``, 2026-12-26, ip/ of 07bd6ea): -90.64
       dBc/Hz at tt from a density 96% flicker put through the white
       formula, the cell copy biased at V_CTRL 0.7 V (182 uA). Mended:
       the copy biased at the trimmed V_CTRL (301 uA at tt), and four
       terms summed, the white form on the thermal density alone (-105.6
       to -107.0), the tail current's flicker (-99.2 to -100.7) and
       thermal noise as frequency noise, the pair's flicker through the
       ISF's mean as a bound; -98.57 (tt), -98.86 (ss_cold), -97.55
       (ff_hot) in the CI run on ef77114 (the datasheet's phase-noise
       section)
     - shown; still an estimate (pending ``pn-estimate``: no periodic
       noise analysis, the bias nets' noise not in it)

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 36 10

   * - id
     - finding, in short
     - run or test
     - what it gave
     - state
   * - W1
     - a wake after a short sleep missed T4
     - ``wake``, every corner: also after 5, 20, 60 ns asleep
     - preset RC emptied, reference nodes held in sleep: at most 71.3
       (tt), 56.2 (ff_hot), 89.3 (ss_cold) ns (CI, 2026-12-27)
     - shown
   * - W2
     - an en low pulse under 1.5 ns missed T4
     - ``wake``, every corner: also after en low 0.5, 1, 1.5 ns
     - enable's least sleep: after them at most 70.2 (tt), 58.4
       (ff_hot), 92.0 (ss_cold) ns (CI on 8e146d5)
     - shown

The crossings (``make crossings``) are entered in doc/crossings.md. The
planted faults, each a patch that signoff's faults check applies to a copy:
``tests/faults/ota_inputs_swapped.patch`` (loop_phase_margin) and
``tests/faults/divider_d_on_q.patch`` (function_typical), both caught in
the CI run; ``tests/faults/band_bit_swapped.patch`` (the bank's 2- and
4-unit switches on each other's bit, in the schematic and the drawn ring
alike, so that the layout still matches: band_order, the fitted model's
band order, 0.790 at tt, 0.761 at ss_cold and 0.809 at ff_hot against a
least of 1, the copy's ring redrawn and extracted again) and
``tests/faults/ready_count_short.patch`` (the logic's count one stage
short: logic_bench, 123 failed checks), both caught in the CI run on
ef77114;
``tests/faults/band_unit_via_missing.patch`` in
``signoff/ring.toml`` (LVS), caught in the CI runs on b63ec15 and
a1e3f61 (on ef569bd the gatvo run's failure stopped ``make`` before
``signoff/ring.toml``, which ``signoff run signoff/ring.toml`` then passed
on its own).
