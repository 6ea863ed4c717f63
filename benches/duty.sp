duty: duty cycle of clk at the 400 MHz setting (T5)
* One mismatch sample a run (the row draws 10 at each corner). After the
* trim, 60 ns of clk from 75 ns are written to duty.dat in the run's folder;
* the post script (gatvo.measure duty) prints duty_pct at VDD/2, the
* high time over whole periods.
.include lib/fixture.inc
.control
let trim_full = 0
.include lib/trim.ctl
if trim_ok = 1
  tran 12.5p 140n 0 12.5p
  wrdata duty.dat v(clk)
end
.endc
.end
