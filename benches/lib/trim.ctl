* The 400 MHz setting (the plan, section 5; design review DR4, DR11), a
* fragment of every bench's .control. It leaves the sources at the setting
* and, in the const plot, trim_ok, band, vctrl_v, f400_mhz, vhi (the
* corner's VDD), and the band ends fa (V_CTRL 0.7 V) and fb (1.2 V) in MHz.
* 1. Band ends: one 80 ns run a band, V_CTRL at 0.7 V, then a step up to
*    1.2 V at 50 ns (vbp follows a step up in a few ns; a step down waits
*    on its slow rise through the diode replica). Each end is 6 periods of
*    v(outp) - v(outn) in rising zero crossings, at 0.7 V from 25 ns (the
*    amplitude within a few %: a few % of f is all the band choice needs)
*    and before the step, at 1.2 V from 62 ns (12 ns after it). A window
*    that does not fit leaves 0: at 0.7 V the band is slower than about
*    240 MHz, at 1.2 V slower than about 330 MHz (too slow for T1). Max
*    step 50 ps. A deck that sets trim_full = 1 runs all eight bands (tune
*    prints every band end); the others run only the bands that step 2
*    needs.
* 2. The band with the widest margin round 380..420 MHz, the larger
*    min(380/fa, fb/420): the tune bench's rule, so every bench works in
*    the band that T1 is judged in. No band with a margin of at least 1:
*    the trim fails. f falls with the code at both ends, so 380/fa rises
*    with it and fb/420 falls: the widest margin is at the first band k
*    where 380/fa >= fb/420, or at k - 1. Without trim_full, k is found by
*    bisection over 0..8 (8: no such band), then k and k - 1 are run if
*    not yet run: at most five runs. A band not run keeps margin 0; a band
*    slower than its 0.7 V window (fa = 0 after the ring grew) counts as
*    380/fa beyond every fb/420; a band in which the ring never grew out
*    of its operating point at 0.7 V has margin 0 and is never picked.
* 3. V_CTRL inside that band's bracket [0.7, 1.2] V to 400 MHz +- 0.25%,
*    at most 6 runs of 100 ns (110 ns where the run is saved for a post
*    script), each started at 0.7 V and stepped to its
*    V_CTRL at 20 ns (the ring is running before the step, as in use: from
*    an operating point at ss_cold above about 1.05 V the solver can land
*    in a second, latched solution; doc/design-notes.md), each read over 8
*    periods from 75 ns (amplitude settled to 0.1%), max step 25 ps:
*    regula falsi (Illinois) from the band ends, which lands in two runs
*    where f is near linear in V_CTRL.
*    A deck that sets the list variable trim_save, e.g.
*    set trim_save = ( v(clk) ), gets those vectors of the run that met
*    400 MHz in trim_setting.dat in its folder (wrdata).
* Measure names are reused run after run: each run is its own plot,
* destroyed once read, and every name is preset to 0 in the new plot
* before it is measured, so one that finds nothing reads 0, never an old
* value (tests/cases/meas_reuse.sp). It prints trim_ok, band, vctrl_v and
* f400_mhz; with trim_ok = 0 the deck prints no other figure.
* State lives in the const plot: made here before any analysis, so that
* each let below updates it; a run's own vectors die with its plot.
if trim_full = 1
  let trim_full = 1
else
  let trim_full = 0
end
let vhi = 0
let tset = 100n
if $?trim_save
  let tset = 110n
end
let fx = 0
let vc = 0
let v0 = 0
let v1 = 0
let v2 = 0
let bi = 0
let si = 0
let mlo = 0
let mhi = 0
let best = 0
let grew = 0
let lo = 0
let hi = 8
let nxt = 0
let fa = vector(8)*0
let fb = vector(8)*0
let ran = vector(8)*0
let mg = vector(8)*0
let vlo = 0
let flo = 0
let vup = 0
let fup = 0
let side = 0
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
  alter @vctl[pwl] = [ 0 0.7 50n 0.7 50.2n 1.2 ]
  tran 50p 80n 0 50p
  let vd = v(outp) - v(outn)
  let tg = 0
  let th = 0
  let ti = 0
  let tj = 0
  let tk = 0
  meas tran tg when vd=0.2 rise=1
  meas tran th when vd=0 rise=1 td=25n
  meas tran ti when vd=0 rise=7 td=25n
  meas tran tj when vd=0 rise=1 td=62n
  meas tran tk when vd=0 rise=7 td=62n
  let grew = 0
  if tg > 0
    let grew = 1
    if ti > th & ti < 50n
      let const.fa[bi] = 6/(ti - th)/1e6
    end
  end
  if tk > tj
    let const.fb[bi] = 6/(tk - tj)/1e6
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
      if nxt < 0 & lo > 0
        if ran[lo - 1] = 0
          let nxt = lo - 1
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
  let bi = band
  let v0 = vhi*(bi - 2*floor(bi/2))
  let v1 = vhi*(floor(bi/2) - 2*floor(bi/4))
  let v2 = vhi*floor(bi/4)
  alter vb0s dc = $&v0
  alter vb1s dc = $&v1
  alter vb2s dc = $&v2
  let vlo = 0.7
  let flo = fa[bi]
  let vup = 1.2
  let fup = fb[bi]
  let vc = vlo + (400 - flo)*(vup - vlo)/(fup - flo)
  let si = 0
  while si < 6
    alter @vctl[pwl] = [ 0 0.7 20n 0.7 20.2n $&vc ]
    tran 25p $&tset 0 25p
    let vd = v(outp) - v(outn)
    let sg = 0
    let sa = 0
    let sb = 0
    meas tran sg when vd=0.2 rise=1
    meas tran sa when vd=0 rise=1 td=75n
    meas tran sb when vd=0 rise=9 td=75n
    let fx = 0
    if sg > 0 & sb > sa
      let fx = 8/(sb - sa)/1e6
    end
    if fx > 0 & abs(fx - 400) <= 1 & $?trim_save
      wrdata trim_setting.dat $trim_save
    end
    destroy all
    let si = si + 1
    if fx = 0
      let si = 6
    else
      if abs(fx - 400) <= 1
        let trim_ok = 1
        let vctrl_v = vc
        let f400_mhz = fx
        let si = 6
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
        let vc = vlo + (400 - flo)*(vup - vlo)/(fup - flo)
      end
    end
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
