wake: from enable to a settled period (T4)
* At V_CTRL 0.7 V, the 400 MHz setting and 1.2 V, in the setting's band:
* 1. the settled period: the macro awake (V_CTRL from 0.7 V stepped to the
*    point at 20 ns: see the trim), 16
*    periods from 100 ns in a 240 ns run (so 125 MHz or more; the
*    amplitude settles to 0.1% by about 75 ns);
* 2. a wake: en low (collapsed tails, every bias cut) for 200 ns, then high
*    through the fixture's kit buffer; the edges are the rising crossings
*    of v(outp) - v(outn) through +0.1 V (above the noise floor, so none
*    is counted before the ring has grown), up to 160 of them in the
*    220 ns after en.
* t_settle is the time from en's rise at the macro pin to the end of the
* last period that is more than 1% from the settled period (the first
* edge, if none is); a point counts only if at least 20 settled periods
* follow it. t_settle_ns is the worst of the three, printed only when all
* three count (design review DR10; a settled value taken from the end of
* the same short run could hide a slow drift). Max step 25 ps, a tenth of
* 1% of the period in crossing time.
* The edge name wk is preset to 0 before each of its measures in the same
* plot, so a crossing that does not come reads 0 (tests/cases/meas_reuse.sp).
.include lib/fixture.inc
.control
let trim_full = 0
.include lib/trim.ctl
let p = 0
let vcp = 0
let tref = 0
let ten = 0
let worst = 0
let okall = 1
let kk = 0
let last = 0
let nval = 0
let per = 0
let ts = 0
let trefns = 0
let tw = vector(161)*0
if trim_ok = 1
  while p < 3
    let vcp = 0.7
    if p = 1
      let vcp = vctrl_v
    end
    if p = 2
      let vcp = 1.2
    end
    alter @vctl[pwl] = [ 0 0.7 20n 0.7 20.2n $&vcp ]
    alter @vens[pwl] = [ 0 $&vhi 1 $&vhi ]
    tran 25p 240n 0 25p
    let vd = v(outp) - v(outn)
    let wra = 0
    let wrb = 0
    meas tran wra when vd=0.1 rise=1 td=100n
    meas tran wrb when vd=0.1 rise=17 td=100n
    let tref = (wrb - wra)/16
    let trefns = tref*1e9
    destroy all
    alter @vens[pwl] = [ 0 0 200n 0 200.2n $&vhi ]
    tran 25p 420n 0 25p
    let vd = v(outp) - v(outn)
    let half = vhi/2
    let wen = 0
    meas tran wen when v(en)=half rise=1
    let ten = wen
    let kk = 1
    while kk <= 160
      let wk = 0
      meas tran wk when vd=0.1 rise=$&kk td=$&ten
      let const.tw[kk] = wk
      let kk = kk + 1
    end
    destroy all
    let last = 0
    let nval = 0
    let kk = 2
    while kk <= 160
      if tw[kk] > 0 & tref > 0
        let per = tw[kk] - tw[kk-1]
        if abs(per/tref - 1) > 0.01
          let last = kk
        end
        let nval = kk
      end
      let kk = kk + 1
    end
    if last > 0
      let ts = (tw[last] - ten)*1e9
    else
      let ts = (tw[1] - ten)*1e9
    end
    echo "settle_ns_point$&p = $&ts"
    echo "period_ns_point$&p = $&trefns"
    if tref <= 0
      let okall = 0
    end
    if nval - last < 20
      let okall = 0
    end
    if ts > worst
      let worst = ts
    end
    let p = p + 1
  end
  if okall = 1
    echo "t_settle_ns = $&worst"
  else
    echo "settle_ok = 0"
  end
end
.endc
.end
