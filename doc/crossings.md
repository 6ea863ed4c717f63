<!-- The tables between the "generated" markers are written by tools/crossings_table.py (make crossings, make review-bias); the rest of this file is written by hand. -->
# Crossings and bias runs

## Crossings

The specification (section 3) asks that, before the corners count as
closed, each block's shortest bench runs once, outside CI, at the crossings
that its ranges allow; the plan (section 4) names four. Each is one locked
corner with one axis moved:

- `ss_hot`: ss_cold at 85 C (slow transistors with the slow corner's high
  passives, hot, low supply);
- `ff_low`: ff_hot at 1.62 V (fast and hot at low supply, the fast corner's
  low passives);
- `ss_cold_rcl`: ss_cold with res and cap low (passives against the
  transistors, at -20 C and 1.62 V as the slow corner has them);
- `ff_hot_rch`: ff_hot with res and cap high (85 C, 1.98 V).

`benches/crossings.toml` includes `signoff/gatvo.toml` whole (cells,
benches, the locked corners and rows) and adds only these four corners, so
`signoff sim benches/crossings.toml BENCH --corner NAME` runs any bench at
a crossing and judges that bench's rows there. It lives outside `signoff/`
because CI runs `signoff run` on every `signoff/*.toml` but the limits file.
`make crossings` runs the five benches below at the four crossings, two
runs at a time, and writes the table below.

### The benches, and why each

| Block | Bench | Why this one |
|---|---|---|
| v2i | headroom (`--schematic`) | Nine dc operating points over V_CTRL 0.4 to 1.2 V and no trim: the cheapest run that shows the converter working, namely its V_CTRL device saturated (Vds - Vdsat) and its output, the load current into the diode replica on vbp, rising with V_CTRL (also at 1.62 and 1.98 V). Device quantities need the schematic. |
| replica_bias | loop | The replica loop alone, five ac runs: dc loop gain, regulation error and phase margin over V_CTRL (row loop_phase_margin). No trim. |
| ring | osc | The shortest bench in which the ring runs at the 400 MHz setting: the trim (two to five band runs and a few V_CTRL steps) and two runs, one at the setting and one at the fastest (band 0, 1.2 V); rows function, function_typical and clock_follows_ring. No ring bench without the trim shows the ring at a setting that the rows use. |
| cml2cmos | cml_block | The converter and divider behind one ring stage fed at 400 MHz, 1.2 GHz and 2 GHz, and asleep; it does not depend on the trim, so it shows the converter even where the ring's setting is not found. No row. |
| enable | pd | The enable block's job, sleep: from the 400 MHz setting en falls and the supply current is read from a transient (row powerdown_current, judged at each crossing in place of its own corner). |

A block "works" in the table when: v2i, its V_CTRL device is saturated at
every point and its load current rises at every step at the crossing's
VDD; replica_bias, the loop bench prints a phase margin (negative feedback
at dc with at least 20 dB and one crossover at every point); ring, the
trim finds the setting and clk and clk_div2 follow the ring; cml2cmos, clk
is within 0.2% of the input and clk_div2 within 0.2% of half of it at all
three frequencies; enable, signoff finds row powerdown_current met. The
rows column is signoff's own verdict, copied from the run's output.

### Results

<!-- generated: crossings -->
<!-- end generated: crossings -->

## Bias runs

<!-- generated: bias -->
<!-- end generated: bias -->
