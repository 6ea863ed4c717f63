tune: tuning range, K_VCO and monotonicity (T1; design review DR1, DR8, DR12)
* 1. Both ends of all eight bands (the trim's 16 end points, 12-period
*    windows: printed as band_f0v7_mhz_bK and band_f1v2_mhz_bK, and f at
*    band 0 and
*    1.2 V as fmax_b0_1v2_mhz), the band with the widest margin round
*    380..420 MHz, and the 400 MHz setting in it (trim.ctl).
* 2. In that band, V_CTRL as a staircase from 0.4 to 1.2 V in 17 steps of
*    50 mV (the first 200 ns long, so that the start has settled; the rest
*    80 ns), on one fixed time grid with a step of at most T/200 at the
*    band's 1.2 V end; f of each step over 6 periods from 40 ns before its
*    end (rising crossings of v(outp) - v(outn) through 0 V).
* f_0v7_mhz and f_1v2_mhz are that band's frequencies at 0.7 and 1.2 V,
* kvco_min_mhz_per_v the least rise per volt between successive steps from
* 0.7 to 1.2 V, rise_min_mhz the least rise between successive steps from
* 0.4 to 1.2 V. repeat_diff_mhz is the bench's resolution: the 0.7 V point
* run again on its own from its operating point, 12 periods from 75 ns.
* No figure is printed unless every step gave a frequency.
.include lib/fixture.inc
.control
let trim_full = 1
.include lib/trim.ctl
let fk = 0
let fx = 0
let k = 0
let ok = 1
let fs = vector(17)*0
let tmx = 0
let t1 = 0
let kv = 0
let rmin = 1e6
let kvmin = 1e6
let rr = 0
let bfa = 0
let bfb = 0
let bi = 0
while bi < 8
  let bfa = fa[bi]
  let bfb = fb[bi]
  echo "band_f0v7_mhz_b$&bi = $&bfa"
  echo "band_f1v2_mhz_b$&bi = $&bfb"
  let bi = bi + 1
end
let bfb = fb[0]
echo "fmax_b0_1v2_mhz = $&bfb"
if trim_ok = 1
  let tmx = 1/(200*fb[band]*1e6)
  alter @vctl[pwl] = [ 0 0.4 200n 0.4 200.2n 0.45 280n 0.45 280.2n 0.5 360n 0.5 360.2n 0.55 440n 0.55 440.2n 0.6 520n 0.6 520.2n 0.65 600n 0.65 600.2n 0.7 680n 0.7 680.2n 0.75 760n 0.75 760.2n 0.8 840n 0.8 840.2n 0.85 920n 0.85 920.2n 0.9 1000n 0.9 1000.2n 0.95 1080n 0.95 1080.2n 1.0 1160n 1.0 1160.2n 1.05 1240n 1.05 1240.2n 1.1 1320n 1.1 1320.2n 1.15 1400n 1.15 1400.2n 1.2 ]
  tran $&tmx 1480n 0 $&tmx
  let vd = v(outp) - v(outn)
  let k = 0
  while k < 17
    let t1 = 160n
    if k > 0
      let t1 = 200n + 80n*(k - 1) + 40n
    end
    let tua$&k = 0
    let tub$&k = 0
    meas tran tua$&k when vd=0 rise=1 td=$&t1
    meas tran tub$&k when vd=0 rise=7 td=$&t1
    if tub$&k > tua$&k
      if tub$&k < t1 + 40n
        let const.fs[k] = 6/(tub$&k - tua$&k)/1e6
      end
    end
    let k = k + 1
  end
  destroy all
  let k = 0
  while k < 17
    if fs[k] <= 0
      let ok = 0
    end
    if k > 0
      let rr = fs[k] - fs[k-1]
      if rr < rmin
        let rmin = rr
      end
      if k > 6
        let kv = rr/0.05
        if kv < kvmin
          let kvmin = kv
        end
      end
    end
    let k = k + 1
  end
  alter @vctl[pwl] = [ 0 0.7 1 0.7 ]
.include lib/freq.ctl
  let k = 0
  while k < 17
    let rr = fs[k]
    echo "stair_mhz_at$&k = $&rr"
    let k = k + 1
  end
  if fx > 0
    let rr = abs(fx - fs[6])
    echo "repeat_diff_mhz = $&rr"
  end
  if ok = 1
    let bfa = fs[6]
    let bfb = fs[16]
    echo "f_0v7_mhz = $&bfa"
    echo "f_1v2_mhz = $&bfb"
    echo "kvco_min_mhz_per_v = $&kvmin"
    echo "rise_min_mhz = $&rmin"
  else
    echo "tune_ok = 0"
  end
end
.endc
.end
