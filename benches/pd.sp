pd: power-down current (T7)
* From the 400 MHz setting, en falls at 100 ns (through the fixture's kit
* buffer); the figure is the mean current from the VDD source 200 ns to
* 1 us after en falls, from a transient (a dc operating point could leave
* the divider's latch undecided).
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
if trim_ok = 1
  alter @vens[pwl] = [ 0 $&vhi 100n $&vhi 100.2n 0 ]
  tran 50p 1.1u 0 50p
  meas tran pdi avg i(vsup) from=300n to=1.1u
  let ipd = -pdi*1e6
  echo "ipd_ua = $&ipd"
end
.endc
.end
