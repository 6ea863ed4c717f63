meas_reuse: when a reused measure name can leave an old value (ngspice 45)
* The benches reuse one measure name for each quantity of a search: every
* run of the search is its own plot, destroyed once it has been read, and
* the name is preset to 0 in the new plot before it is measured, or preset
* again in the same plot before each measure. This deck shows that only
* those uses are safe. A 100 MHz sine through an RC, so that v(b) crosses
* 0.1 V once a period and never reaches 5 V.
V1 a 0 SIN(0 1 100MEG)
R1 a b 1k
C1 b 0 1p
.control
* 1. first plot: a measure that succeeds
tran 0.1n 50n
meas tran tx when v(b)=0.1 rise=1
echo "first_ok = $&tx"
destroy all
* 2. new plot, preset, measure succeeds: the new value, not the preset
tran 0.1n 50n
let tx = 0
meas tran tx when v(b)=0.1 rise=2
echo "new_plot_ok = $&tx"
destroy all
* 3. new plot, preset, measure fails: the preset, not the old value
tran 0.1n 50n
let tx = 0
meas tran tx when v(b)=5 rise=1
echo "new_plot_failed = $&tx"
* 4. same plot, preset again before each measure: the second one fails
let ty = 0
meas tran ty when v(b)=0.1 rise=1
echo "same_plot_ok = $&ty"
let ty = 0
meas tran ty when v(b)=5 rise=1
echo "same_plot_preset_failed = $&ty"
* 5. the hazard: same plot, no preset, a failed measure keeps the old value
let tz = 0
meas tran tz when v(b)=0.1 rise=1
meas tran tz when v(b)=5 rise=1
echo "same_plot_kept = $&tz"
destroy all
* 6. new plot, no preset, measure fails: there is no vector to read (an
*    error; the old plot's value is gone with it)
tran 0.1n 50n
meas tran tx when v(b)=5 rise=1
echo "new_plot_no_preset = $&tx"
.endc
.end
