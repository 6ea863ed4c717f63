power: supply current at the 400 MHz setting (T6)
* Mean current from the VDD source over 40 periods of the ring, from 75 ns
* (amplitude settled), with clk and clk_div2 driving their loads; the kit
* buffers that drive en and the band pins are fed from the same VDD and
* counted in (a few nA standing). Max step 25 ps.
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
if trim_ok = 1
  tran 25p 180n 0 25p
  let vd = v(outp) - v(outn)
  let pwa = 0
  let pwb = 0
  meas tran pwa when vd=0 rise=1 td=75n
  meas tran pwb when vd=0 rise=41 td=75n
  if pwb > pwa
    meas tran pwi avg i(vsup) from=$&pwa to=$&pwb
    let idd = -pwi*1000
    echo "idd_ma = $&idd"
  end
end
.endc
.end
