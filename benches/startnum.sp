startnum: is the start time physics or numerics? (design review DR5); no row
* At the 400 MHz setting, en rises at 20 ns from collapsed tails; the start
* time is when v(outp) - v(outn) first rises through 0.2 V after en's rise
* at the macro pin. Run at reltol 1e-4 and again at 1e-6; the seeded
* noise current is the same in both. start_diff_periods is their
* difference in 400 MHz periods (DR5 asks for less than one).
.include lib/fixture.inc
.control
let trim_full = 0
.include lib/trim.ctl
let sa = 0
let sb = 0
if trim_ok = 1
  alter @vens[pwl] = [ 0 0 20n 0 20.2n $&vhi ]
  option reltol=1e-4
  tran 12.5p 120n 0 12.5p
  let vd = v(outp) - v(outn)
  let half = vhi/2
  meas tran sna when v(en)=half rise=1
  meas tran snb when vd=0.2 rise=1 td=$&sna
  let sa = (snb - sna)*1e9
  destroy all
  option reltol=1e-6
  tran 12.5p 120n 0 12.5p
  let vd = v(outp) - v(outn)
  let half = vhi/2
  meas tran snc when v(en)=half rise=1
  meas tran snd when vd=0.2 rise=1 td=$&snc
  let sb = (snd - snc)*1e9
  destroy all
  option reltol=1e-3
  let dp = abs(sa - sb)/2.5
  echo "start_ns_reltol_1e4 = $&sa"
  echo "start_ns_reltol_1e6 = $&sb"
  echo "start_diff_periods = $&dp"
end
.endc
.end
