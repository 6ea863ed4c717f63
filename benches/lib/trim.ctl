* The 400 MHz setting (the plan, section 5; design review DR4, DR11), a
* fragment of every bench's .control. It leaves the sources at the setting
* and, in the const plot, trim_ok, band, vctrl_v, f400_mhz, and the band
* ends fa (V_CTRL 0.7 V) and fb (1.2 V) in MHz.
* 1. Band ends: one run a band, V_CTRL at 0.7 V for 90 ns, then 1.2 V (a
*    step up settles in a few ns; a step down waits on vbp's slow rise
*    through the diode replica). Each window is 12 periods of
*    v(outp) - v(outn) in rising zero crossings: at 0.7 V from the 3rd after
*    the difference first rises through 0.2 V (the ring has grown out of the
*    noise; DR5), at 1.2 V from the 2nd after 80 ns (9 ns after the step). A
*    window that does not fit leaves 0: at 0.7 V the band is then slower
*    than about 190 MHz, at 1.2 V slower than about 300 MHz (too slow for
*    T1). A deck that sets trim_full = 1 first runs all eight bands (the
*    tune bench prints every band end); the others run only the bands
*    that step 2 needs.
* 2. The band with the widest margin round 380..420 MHz, the larger
*    min(380/fa, fb/420): the tune bench's rule, so every bench works in
*    the band that T1 is judged in. No band with a margin of at least 1:
*    the trim fails. Each code step adds capacitance, so f falls with the
*    code at both ends: 380/fa rises with it and fb/420 falls, and the
*    widest margin is at the first band k where 380/fa >= fb/420 or at
*    k - 1. Without trim_full that k is found by bisection over 0..8 (8:
*    no such band), and then k and k - 1 are run if not yet run: at most
*    five runs instead of eight. The margin of each band run is kept in
*    mg; a band not run keeps margin 0 and is never picked. A band slower
*    than its 0.7 V window (fa = 0 after the ring grew) counts as 380/fa
*    beyond every fb/420; a band in which the ring never grew out of its
*    operating point at 0.7 V has no known low end: margin 0, never
*    picked (the bisection then looks at faster bands).
* 3. V_CTRL by regula falsi (Illinois) inside that band's bracket
*    [0.7, 1.2] V to 400 MHz +- 0.1%, at most 8 runs of 120 ns, each
*    measured over 12 periods from 75 ns (settled to 0.1%).
*    A deck that first sets the variable trim_save (set trim_save) gets
*    v(clk) of the run that met 400 MHz (120 ns from the operating point
*    at the setting) in trim_setting.dat in its folder.
* Every measure has a fresh name and a 0 preset, so one that finds nothing
* can never leave an old value. It prints trim_ok, band, vctrl_v, f400_mhz;
* with trim_ok = 0 the deck prints no other figure.
* State lives in the const plot: created here before any analysis, so that
* each let below updates it; a run's own vectors die with its plot.
if trim_full = 1
  let trim_full = 1
else
  let trim_full = 0
end
let tsave = 0
if $?trim_save
  let tsave = 1
end
let vhi = 0
let fx = 0
let vc = 0
let v0 = 0
let v1 = 0
let v2 = 0
let bv = 0
let si = 0
let m = 0
let mlo = 0
let mhi = 0
let best = 0
let vlo = 0
let flo = 0
let vup = 0
let fup = 0
let side = 0
let fa = vector(8)*0
let ran = vector(8)*0
let mg = vector(8)*0
let grew = 0
let lo = 0
let hi = 8
let nxt = 0
let fb = vector(8)*0
let trim_ok = 0
let band = -1
let vctrl_v = 0
let f400_mhz = 0
op
let vhi = v(vsup0)
destroy all
if trim_full = 0
  let nxt = 4
end
while nxt >= 0
  let bi = nxt
  let v0 = vhi*(bi - 2*floor(bi/2))
  let v1 = vhi*(floor(bi/2) - 2*floor(bi/4))
  let v2 = vhi*floor(bi/4)
  alter vb0s dc = $&v0
  alter vb1s dc = $&v1
  alter vb2s dc = $&v2
  alter @vctl[pwl] = [ 0 0.7 90n 0.7 91n 1.2 ]
  tran 20p 150n 0 20p
  let vd = v(outp) - v(outn)
  let tg$&bi = 0
  let th$&bi = 0
  let ti$&bi = 0
  let tj$&bi = 0
  let tk$&bi = 0
  meas tran tg$&bi when vd=0.2 rise=1
  meas tran th$&bi when vd=0 rise=1 td=30n
  meas tran ti$&bi when vd=0 rise=13 td=30n
  meas tran tj$&bi when vd=0 rise=2 td=100n
  meas tran tk$&bi when vd=0 rise=14 td=100n
  if tg$&bi > 0
    if ti$&bi > th$&bi
      if ti$&bi < 90n
        let const.fa[bi] = 12/(ti$&bi - th$&bi)/1e6
      end
    end
  end
  if tk$&bi > tj$&bi
    let const.fb[bi] = 12/(tk$&bi - tj$&bi)/1e6
  end
  let const.grew = 0
  if tg$&bi > 0
    let const.grew = 1
  end
  destroy all
  let const.ran[bi] = 1
  let mlo = 1000
  if fa[bi] > 0
    let mlo = 380/fa[bi]
  end
  let mhi = fb[bi]/420
  if grew = 1
    let const.mg[bi] = mlo
    if mhi < mlo
      let const.mg[bi] = mhi
    end
  end
  let nxt = -1
  if trim_full = 1
    if bi < 7
      let nxt = bi + 1
    end
  else
    if mlo >= mhi
      let hi = bi
    else
      let lo = bi + 1
    end
    if lo < hi
      let nxt = floor((lo + hi)/2)
    else
      if lo < 8
        if ran[lo] = 0
          let nxt = lo
        end
      end
      if nxt < 0
        if lo > 0
          if ran[lo - 1] = 0
            let nxt = lo - 1
          end
        end
      end
    end
  end
end
let bi = 0
while bi < 8
  if mg[bi] > best
    let best = mg[bi]
    let band = bi
  end
  let bi = bi + 1
end
if best >= 1
  let bv = band
  let v0 = vhi*(bv - 2*floor(bv/2))
  let v1 = vhi*(floor(bv/2) - 2*floor(bv/4))
  let v2 = vhi*floor(bv/4)
  alter vb0s dc = $&v0
  alter vb1s dc = $&v1
  alter vb2s dc = $&v2
  let vlo = 0.7
  let flo = fa[bv]
  let vup = 1.2
  let fup = fb[bv]
  let si = 0
  while si < 8
    let vc = vlo + (400 - flo)*(vup - vlo)/(fup - flo)
    alter @vctl[pwl] = [ 0 $&vc 1 $&vc ]
    tran 12.5p 120n 0 12.5p
    let vd = v(outp) - v(outn)
    let sg$&si = 0
    let sa$&si = 0
    let sb$&si = 0
    meas tran sg$&si when vd=0.2 rise=1
    meas tran sa$&si when vd=0 rise=1 td=75n
    meas tran sb$&si when vd=0 rise=13 td=75n
    let fx = 0
    if sg$&si > 0
      if sb$&si > sa$&si
        let fx = 12/(sb$&si - sa$&si)/1e6
      end
    end
    if tsave = 1
      if fx > 0
        if abs(fx - 400) <= 0.4
          wrdata trim_setting.dat v(clk)
        end
      end
    end
    destroy all
    if fx = 0
      let si = 8
    else
      if abs(fx - 400) <= 0.4
        let trim_ok = 1
        let vctrl_v = vc
        let f400_mhz = fx
        let si = 8
      else
        if fx < 400
          let vlo = vc
          let flo = fx
          if side = -1
            let fup = 400 + (fup - 400)/2
          end
          let side = -1
        else
          let vup = vc
          let fup = fx
          if side = 1
            let flo = 400 - (400 - flo)/2
          end
          let side = 1
        end
      end
    end
    let si = si + 1
  end
end
if trim_ok = 1
  echo "trim_ok = 1"
  echo "band = $&band"
  echo "vctrl_v = $&vctrl_v"
  echo "f400_mhz = $&f400_mhz"
else
  echo "trim_ok = 0"
end
