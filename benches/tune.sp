tune: tuning range, K_VCO and monotonicity (T1; design review DR1, DR8, DR12)
* 1. Both ends of the bands the trim runs (printed as band_f0v7_mhz_bK and
*    band_f1v2_mhz_bK; f at band 0 and 1.2 V as fmax_b0_1v2_mhz when band 0
*    ran), the band with the widest margin round 380..420 MHz, and the
*    400 MHz setting in it (trim.ctl). Both ends of all eight bands at
*    each corner (DR1) are the bands bench's (make bands), outside CI.
* 2. In that band, one run of V_CTRL as a staircase: 0.4 V for 200 ns (the
*    start settles), 0.4 V twice more, then 0.45 to 1.2 V in 16 steps of
*    50 mV; the steps to 0.7 V hold 90 ns (read over their last 75 ns: the
*    ring runs near 100 MHz at 0.4 V at ss_cold), the others 60 ns. One fixed time grid,
*    max step T/200 at the band's 1.2 V end. Each step is read over 6
*    periods of v(outp) - v(outn) (rising zero crossings) from 75 or 45 ns
*    before its end (so 80 or 135 MHz or more); stair_mhz_atK is step K from 0.4 V (K = 0, the last
*    of the three 0.4 V steps) to 1.2 V (K = 16).
* repeat_diff_mhz is the bench's resolution: the larger change between
* the three readings at 0.4 V, steps of 0 V read just as the others are,
* at the low end, where the rise per step is smallest
* (doc/attempts/monotonic.md). rise_over_res_atK is the rise from step
* K - 1 to step K over that resolution, for a row that asks each rise to
* be at least ten times the resolution.
* f_0v7_mhz and f_1v2_mhz are the band's frequencies at 0.7 and 1.2 V,
* kvco_min_mhz_per_v the least rise per volt between successive steps from
* 0.7 to 1.2 V, rise_min_mhz the least rise between successive steps from
* 0.4 to 1.2 V. No figure is printed unless every step gave a frequency.
* The crossing names tua and tub are preset before each of their measures
* in the staircase's plot (tests/cases/meas_reuse.sp).
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
let nst = 19
let tst = 60n
let twin = 45n
let tlo = 90n
let wlo = 75n
let tend = vector(19)*0
let tw = 0
let k = 0
let ok = 1
let fr = vector(19)*0
let tmx = 0
let t1 = 0
let te = 0
let vk = 0
let vn = 0
let kv = 0
let rmin = 1e6
let kvmin = 1e6
let rr = 0
let res = 0
let bfa = 0
let bfb = 0
let bi = 0
while bi < 8
  if ran[bi] = 1
    let bfa = fa[bi]
    let bfb = fb[bi]
    echo "band_f0v7_mhz_b$&bi = $&bfa"
    echo "band_f1v2_mhz_b$&bi = $&bfb"
  end
  let bi = bi + 1
end
if ran[0] = 1
  let bfb = fb[0]
  echo "fmax_b0_1v2_mhz = $&bfb"
end
if trim_ok = 1
  let tmx = 1/(200*fb[band]*1e6)
  let const.tend[0] = 200n
  let k = 1
  while k < nst
    let const.tend[k] = tend[k - 1] + tst
    if k <= 7
      let const.tend[k] = tend[k - 1] + tlo
    end
    let k = k + 1
  end
  set pw = ( 0 0.4 )
  let vk = 0.4
  let k = 3
  while k < nst
    let te = tend[k - 1]
    let t1 = te + 0.2n
    let vn = vk + 0.05
    set pw = ( $pw $&te $&vk $&t1 $&vn )
    let vk = vn
    let k = k + 1
  end
  alter @vctl[pwl] = [ $pw ]
  let te = tend[nst - 1]
  tran $&tmx $&te 0 $&tmx
  let vd = v(outp) - v(outn)
  let k = 0
  while k < nst
    let te = tend[k]
    let tw = twin
    if k <= 7
      let tw = wlo
    end
    let t1 = te - tw
    let tua = 0
    let tub = 0
    meas tran tua when vd=0 rise=1 td=$&t1
    meas tran tub when vd=0 rise=7 td=$&t1
    if tub > tua & tub < te
      let const.fr[k] = 6/(tub - tua)/1e6
    end
    let k = k + 1
  end
  destroy all
  let k = 0
  while k < nst
    if fr[k] <= 0
      let ok = 0
    end
    let k = k + 1
  end
  let res = abs(fr[1] - fr[0])
  if abs(fr[2] - fr[1]) > res
    let res = abs(fr[2] - fr[1])
  end
  let k = 0
  while k < 17
    let rr = fr[k + 2]
    echo "stair_mhz_at$&k = $&rr"
    if k > 0
      let rr = fr[k + 2] - fr[k + 1]
      if rr < rmin
        let rmin = rr
      end
      if k > 6
        let kv = rr/0.05
        if kv < kvmin
          let kvmin = kv
        end
      end
      if res > 0
        let rr = rr/res
        echo "rise_over_res_at$&k = $&rr"
      end
    end
    let k = k + 1
  end
  if ok = 1
    echo "repeat_diff_mhz = $&res"
    let bfa = fr[8]
    let bfb = fr[18]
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
