duty: duty cycle of clk at the 400 MHz setting (T5), and per sample the start, the replica's regulation and the converter's duty error
* One mismatch sample a run (the rows draw 10 at each corner). The trim's
* run that met 400 MHz (110 ns from the operating point at the setting)
* leaves v(clk), v(outp), v(outn), the replica's output and vbp in
* trim_setting.dat in the run's folder; the post script (gatvo.measure
* sample) reads them from 75 ns, over whole periods (about 13), and prints:
*   duty_pct           clk's time above VDD/2 (T5)
*   started            1 when the ring's least whole-period swing from
*                      75 ns is at least 0.9 of its settled swing (the
*                      mean of the run's last four periods); swing_ratio
*                      is that ratio, settled_swing_v the swing
*   reg_err_mv         v(xdut.xrep.rep) - v(xdut.vbp), the replica loop's
*                      regulation error, averaged over whole ring periods
*   ring_duty_pct      the ring's own duty, time with v(outp) > v(outn)
*   conv_duty_err_pct  duty_pct less ring_duty_pct: what the converter's
*                      crossing offset adds, in points of the period
* No file is written when the trim fails, so no figure is printed.
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
set trim_save = ( v(clk) v(outp) v(outn) v(xdut.xrep.rep) v(xdut.vbp) )
.include lib/trim.ctl
.endc
.end
