Second review of the plan: cases and their state
================================================

Five cases found by reading the plan and the specification (nothing was
simulated in that review). Each held for the plan as written; each is
entered here in short, with what the project now does about it. The first
review's findings and the runs that show them are in the project's review
table (docs/review.md).

1. The gated output clock is cut short when en falls
----------------------------------------------------

Held for the plan: en drives both the divider's reset and the tails, so a
gate in the logic that learns of sleep only from the same en cannot wait
for clk to go low; a runt reaches the user's flip-flops at the end of a
burst.

State: not built yet. The logic (gatvo_ctrl) does not exist; its rule is
in the pending list (key ``logic``): it takes the sleep request, closes
the gate while the clock is low, and only then drops the macro's en; on
wake it raises en at once; its bench checks every pulse width at random
request times. The case itself stands as ``case-gated-clock-runt``.

2. T2 to T6 could be measured in another band than T1's
-------------------------------------------------------

Held for the plan: a trim that takes the first band that brackets 400 MHz
can differ from the band that tune judges for T1.

State: handled in the first circuit. Every bench includes the same trim
(benches/lib/trim.ctl), which measures the band ends and picks the band
with the widest margin round 380..420 MHz, min(380/f(0.7 V), f(1.2 V)/420)
(tune's rule), then trims only V_CTRL; every bench prints ``band``. The other
benches run only the bands that the rule needs: f falls with the band
code at both ends, so the best band is next to the first band whose low
end is the tighter side, found by bisection; a band not run can never be
picked, and the choice is tune's. In the CI runs of 2026-12-25 (``.ci/run``
on a fresh clone) every bench without mismatch printed tune's band: 3 at
tt, 1 at ss_cold, 7 at ff_hot.

3. The start-up row passes when the offset reference never starts
-----------------------------------------------------------------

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
-------------------------------------------------------------------

Held for the plan: a slow drift, or a reference that never starts, passes.

State: fixed in the bench. The settled period comes from a separate
awake run at the same band and V_CTRL; t_settle is the end of the last
period more than 1% from it, and a point counts only with at least 20
settled periods after it.

5. Nothing checked clk and clk_div2 at the fastest setting
----------------------------------------------------------

Held for the plan: a converter or divider that drops edges at the ring's
fastest frequency would pass every row.

State: fixed in the bench. osc also runs band 0 at V_CTRL 1.2 V at every
corner and withholds ``fdiv_mhz`` unless clk runs at the ring's frequency
and clk_div2 at half of it over the same 20 ring periods, at both
settings; the project's row ``clock_follows_ring`` holds that difference
to 0.2%.
