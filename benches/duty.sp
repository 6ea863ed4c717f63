duty: duty cycle of clk at the 400 MHz setting (T5)
* One mismatch sample a run (the row draws 10 at each corner). The trim's
* run that met 400 MHz (120 ns from the operating point at the setting)
* leaves clk in trim_setting.dat in the run's folder; the post script
* (gatvo.measure duty) prints duty_pct at VDD/2 from 75 ns, the high time
* over whole periods (18 periods). No file is written when the trim fails.
.include lib/fixture.inc
.control
let trim_full = 0
set trim_save
.include lib/trim.ctl
.endc
.end
