ripple: supply ripple to the biases at 25 MHz (design review DR9); no row
* At the 400 MHz setting's operating point (the ring balanced), .ac with
* 1 V on the supply source: per volt of VDD at 25 MHz, the magnitude of vbn
* (the tails' gate), of VDD - vbp (the swing the loads set), and of the
* replica output less vbp (what the loop leaves). At dc the same, for
* comparison.
.include lib/fixture.inc
.control
let trim_full = 0
.include lib/trim.ctl
let a1 = 0
let a2 = 0
let a3 = 0
let d1 = 0
let d2 = 0
let d3 = 0
if trim_ok = 1
  alter @vsup[acmag] = 1
  op
  destroy all
  ac lin 1 25meg 25meg
  let a1 = abs(v(xdut.vbn))
  let a2 = abs(v(vdd) - v(xdut.vbp))
  let a3 = abs(v(xdut.xrep.rep) - v(xdut.vbp))
  destroy all
  ac lin 1 1k 1k
  let d1 = abs(v(xdut.vbn))
  let d2 = abs(v(vdd) - v(xdut.vbp))
  let d3 = abs(v(xdut.xrep.rep) - v(xdut.vbp))
  destroy all
  echo "vbn_per_v_25mhz = $&a1"
  echo "swing_per_v_25mhz = $&a2"
  echo "reg_per_v_25mhz = $&a3"
  echo "vbn_per_v_dc = $&d1"
  echo "swing_per_v_dc = $&d2"
  echo "reg_per_v_dc = $&d3"
end
.endc
.end
