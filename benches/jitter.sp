jitter: period jitter under supply ripple (T3)
* After the trim, VSUP carries 100 mV peak of 25 MHz on the corner's VDD,
* through the fixture's 1 ohm; v(outp) and v(outn) are written to
* jitter.dat and the post script (gatvo.measure jitter) finds rising zero
* crossings of the difference from 75 ns (amplitude settled) over ten
* ripple periods (400 ns), and prints pj_sigma_ps (period jitter) and
* apj_sigma_ps (adjacent-period jitter), each a sample deviation over M - 1
* (Ceperic and Baric, "Voltage Controlled Differential Ring Oscillator
* Based on the SCFL Delay Cell", section III). The trrandom noise of the
* fixture adds its random part. Max step 25 ps, which reads the same
* jitter as 12.5 ps (design notes, bench cost).
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
if trim_ok = 1
  alter @vsup[sin] = [ $&vhi 0.1 25e6 ]
  tran 25p 476n 0 25p
  wrdata jitter.dat v(outp) v(outn)
end
.endc
.end
