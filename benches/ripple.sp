ripple: supply ripple to the biases and the ring's tail at 25 MHz (design review DR9, R2); no row
* At the 400 MHz setting's operating point (the ring balanced), .ac with
* 1 V on the supply source: per volt of VDD at 25 MHz, the magnitude of vbn
* (the tails' gate), of VDD - vbp (the swing the loads set), of the
* replica output less vbp (what the loop leaves), and of stage 1's tail
* current (tail_ua_per_v). At dc (1 kHz) the same, for comparison.
* ngspice's .ac holds no small-signal device current (a device's [id] there
* is the operating point's value), so the tail current is the tail
* device's own linearisation at the operating point: its drain current
* moves by gm v(vbn) + gds v(tc) (tc: the drain under the tail's cascode) (source and body on VSS), with gm and
* gds read from the operating point. tail_ua is that device's dc current,
* and tail_pct_per_100mv the 25 MHz figure as % of it per 100 mV of
* supply. Device quantities need the schematic:
*   signoff sim signoff/gatvo.toml ripple --schematic --corner C
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
let a1 = 0
let a2 = 0
let a3 = 0
let a4 = 0
let d1 = 0
let d2 = 0
let d3 = 0
let d4 = 0
let gmt = 0
let gdt = 0
let idt = 0
let pct = 0
if trim_ok = 1
  alter @vsup[acmag] = 1
  op
  let gmt = @m.xdut.xring.x1.xmt.msky130_fd_pr__nfet_01v8[gm]
  let gdt = @m.xdut.xring.x1.xmt.msky130_fd_pr__nfet_01v8[gds]
  let idt = @m.xdut.xring.x1.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
  destroy all
  ac lin 1 25meg 25meg
  let a1 = abs(v(xdut.vbn))
  let a2 = abs(v(vdd) - v(xdut.vbp))
  let a3 = abs(v(xdut.xrep.rep) - v(xdut.vbp))
  let a4 = abs(gmt*v(xdut.vbn) + gdt*v(xdut.xring.x1.tc))*1e6
  destroy all
  ac lin 1 1k 1k
  let d1 = abs(v(xdut.vbn))
  let d2 = abs(v(vdd) - v(xdut.vbp))
  let d3 = abs(v(xdut.xrep.rep) - v(xdut.vbp))
  let d4 = abs(gmt*v(xdut.vbn) + gdt*v(xdut.xring.x1.tc))*1e6
  destroy all
  let pct = a4*0.1/idt*100
  echo "vbn_per_v_25mhz = $&a1"
  echo "swing_per_v_25mhz = $&a2"
  echo "reg_per_v_25mhz = $&a3"
  echo "tail_ua_per_v_25mhz = $&a4"
  echo "vbn_per_v_dc = $&d1"
  echo "swing_per_v_dc = $&d2"
  echo "reg_per_v_dc = $&d3"
  echo "tail_ua_per_v_dc = $&d4"
  echo "tail_ua = $&idt"
  echo "tail_pct_per_100mv_25mhz = $&pct"
end
.endc
.end
