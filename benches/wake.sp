wake: from enable to a settled period (T4), after a long and a short sleep
* At V_CTRL 0.7 V, the 400 MHz setting and 1.2 V, in the setting's band:
* 1. the settled period T: the macro awake (V_CTRL from 0.7 V stepped to
*    the point at 20 ns: see the trim), 16 periods from 100 ns in a run of
*    240 ns at 0.7 V (so 125 MHz or more) and 150 ns at the setting and
*    at 1.2 V (400 MHz or more; T1 puts the chosen band's 1.2 V end at
*    420 MHz or more); the amplitude settles to 0.1% by about 75 ns;
* 2. four wakes in one run, each followed by W = 125 ns + 22 T awake (room
*    for 20 settled periods after a wake of 125 ns): en low from the
*    operating point asleep (every bias cut, the tails collapsed; the
*    state of a long sleep, in which no node moves) for 20 ns, then, each
*    after the W awake before it, for 5, 20 and 60 ns (a sleep shorter
*    than the enable block's preset timing; the specification sets no
*    least sleep, and the control logic raises en at once on a new
*    request). en comes through the fixture's kit buffer with 200 ps
*    source edges; sleep is counted at the source, from fall to rise.
*    The edges are the rising crossings of v(outp) - v(outn) through
*    +0.1 V (above the noise floor, so none is counted before the ring has
*    grown), up to 160 of them after each en rise and before the next en
*    fall.
* t_settle is the time from en's rise at the macro pin to the end of the
* last period that is more than 1% from the settled period (the first
* edge, if none is); a wake counts only if at least 20 settled periods
* follow it. t_settle_ns is the worst of the twelve wakes, printed only
* when all twelve count (design review DR10; a settled value taken from
* the end of the same short run could hide a slow drift). Max step 50 ps,
* for about a fifth less time than 25 ps: against a 25 ps run at each
* corner (2026-12-27) t_settle_ns moved at most 0.04 ns, the settled
* periods at most 0.5%, and single wakes up to 7.3 ns (a period near the
* 1% line falls on the other side of it).
* Measure names are preset to 0 before each of their measures in the same
* plot, so a crossing that does not come reads 0 (tests/cases/meas_reuse.sp).
.include lib/fixture.inc
.control
let trim_full = 0
.include lib/trim.ctl
let p = 0
let vcp = 0
let tref = 0
let ten = 0
let tend = 0
let worst = 0
let okall = 1
let kk = 0
let w = 0
let more = 0
let last = 0
let nval = 0
let per = 0
let ts = 0
let trefns = 0
let tawk = 0
let tw1 = 0
let trun = 0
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
    let tawk = 150n
    if p = 0
      let tawk = 240n
    end
    alter @vctl[pwl] = [ 0 0.7 20n 0.7 20.2n $&vcp ]
    alter @vens[pwl] = [ 0 $&vhi 1 $&vhi ]
    tran 50p $&tawk 0 50p
    let vd = v(outp) - v(outn)
    let wra = 0
    let wrb = 0
    meas tran wra when vd=0.1 rise=1 td=100n
    meas tran wrb when vd=0.1 rise=17 td=100n
    let tref = (wrb - wra)/16
    let trefns = tref*1e9
    let tw1 = 220n
    if tref > 0
      let tw1 = 125n + 22*tref
    end
    destroy all
    * en: up at 20 ns; down after each W awake for 5, 20 and 60 ns
    let ea = 20n
    let eb = ea + tw1
    let ec = eb + 5n
    let ed = ec + tw1
    let ee = ed + 20n
    let ef = ee + tw1
    let eg = ef + 60n
    let trun = eg + tw1
    let ea2 = ea + 0.2n
    let eb2 = eb + 0.2n
    let ec2 = ec + 0.2n
    let ed2 = ed + 0.2n
    let ee2 = ee + 0.2n
    let ef2 = ef + 0.2n
    let eg2 = eg + 0.2n
    alter @vens[pwl] = [ 0 0 $&ea 0 $&ea2 $&vhi $&eb $&vhi $&eb2 0 $&ec 0 $&ec2 $&vhi $&ed $&vhi $&ed2 0 $&ee 0 $&ee2 $&vhi $&ef $&vhi $&ef2 0 $&eg 0 $&eg2 $&vhi ]
    tran 50p $&trun 0 50p
    let vd = v(outp) - v(outn)
    let half = vhi/2
    let w = 1
    while w <= 4
      let wen = 0
      meas tran wen when v(en)=half rise=$&w
      let ten = wen
      let tend = trun
      if w < 4
        let wen = 0
        meas tran wen when v(en)=half fall=$&w
        let tend = wen
      end
      let const.tw = vector(161)*0
      let kk = 1
      let more = 1
      while more = 1
        let wk = 0
        meas tran wk when vd=0.1 rise=$&kk td=$&ten
        if wk > 0 & wk < tend
          let const.tw[kk] = wk
        else
          let more = 0
        end
        let kk = kk + 1
        if kk > 160
          let more = 0
        end
      end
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
      if ten = 0
        let okall = 0
      end
      if w = 1
        echo "settle_ns_point$&p = $&ts"
      end
      if w = 2
        echo "settle_ns_sleep5_point$&p = $&ts"
      end
      if w = 3
        echo "settle_ns_sleep20_point$&p = $&ts"
      end
      if w = 4
        echo "settle_ns_sleep60_point$&p = $&ts"
      end
      if nval - last < 20
        let okall = 0
      end
      if ts > worst
        let worst = ts
      end
      let w = w + 1
    end
    destroy all
    echo "period_ns_point$&p = $&trefns"
    if tref <= 0
      let okall = 0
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
