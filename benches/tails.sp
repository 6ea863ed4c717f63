tails: the ring's and the replica's tail nodes over a period at the 400 MHz setting (design review R1); no row
* After the trim, one run from the operating point at the setting, its
* points kept from 98 to 115 ns (the amplitude has settled to 0.1% by
* 75 ns). Over four ring periods from the first rising zero crossing of
* v(outp) - v(outn) after 100 ns it prints the mean (time average), least
* and greatest of
*   ring_tail_*_mv  the tail node of stage 1, v(xdut.xring.x1.tail)
*   rep_tail_*_mv   the replica half cell's tail node, v(xdut.xrep.xhalf.rtail)
*   ring_tail_*_ua  stage 1's tail current (its tail device's drain current)
*   rep_tail_*_ua   the replica's tail current, for comparison
* and writes the four traces over 98 to 115 ns to tails.dat in its run
* folder (wrdata: time and value in pairs of columns). Device currents
* need the schematic:
*   signoff sim signoff/gatvo.toml tails --schematic --corner C
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
if trim_ok = 1
  save v(outp) v(outn) v(xdut.xring.x1.tail) v(xdut.xrep.xhalf.rtail) @m.xdut.xring.x1.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xrep.xhalf.xmrt.msky130_fd_pr__nfet_01v8[id]
  tran 12.5p 115n 98n 12.5p
  let vd = v(outp) - v(outn)
  let vrt = v(xdut.xring.x1.tail)*1000
  let vqt = v(xdut.xrep.xhalf.rtail)*1000
  let irt = @m.xdut.xring.x1.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
  let iqt = @m.xdut.xrep.xhalf.xmrt.msky130_fd_pr__nfet_01v8[id]*1e6
  wrdata tails.dat vrt vqt irt iqt
  let twa = 0
  let twb = 0
  meas tran twa when vd=0 rise=1 td=100n
  meas tran twb when vd=0 rise=5 td=100n
  if twb > twa
    meas tran rtm avg vrt from=$&twa to=$&twb
    meas tran rtl min vrt from=$&twa to=$&twb
    meas tran rth max vrt from=$&twa to=$&twb
    meas tran qtm avg vqt from=$&twa to=$&twb
    meas tran qtl min vqt from=$&twa to=$&twb
    meas tran qth max vqt from=$&twa to=$&twb
    meas tran rim avg irt from=$&twa to=$&twb
    meas tran ril min irt from=$&twa to=$&twb
    meas tran rih max irt from=$&twa to=$&twb
    meas tran qim avg iqt from=$&twa to=$&twb
    meas tran qil min iqt from=$&twa to=$&twb
    meas tran qih max iqt from=$&twa to=$&twb
    let tper = (twb - twa)/4*1e12
    echo "period_ps = $&tper"
    echo "ring_tail_mean_mv = $&rtm"
    echo "ring_tail_min_mv = $&rtl"
    echo "ring_tail_max_mv = $&rth"
    echo "rep_tail_mean_mv = $&qtm"
    echo "rep_tail_min_mv = $&qtl"
    echo "rep_tail_max_mv = $&qth"
    echo "ring_tail_mean_ua = $&rim"
    echo "ring_tail_min_ua = $&ril"
    echo "ring_tail_max_ua = $&rih"
    echo "rep_tail_mean_ua = $&qim"
    echo "rep_tail_min_ua = $&qil"
    echo "rep_tail_max_ua = $&qih"
  end
  destroy all
end
.endc
.end
