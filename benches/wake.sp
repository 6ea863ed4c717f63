wake: from enable to a settled period (T4), after a long and a short sleep
* At V_CTRL 0.7 V, the 400 MHz setting and 1.2 V, in the setting's band:
* 1. the settled period T: the macro awake (V_CTRL from 0.7 V stepped to
*    the point at 20 ns: see the trim), 16 periods from 100 ns in a run of
*    240 ns at 0.7 V (so 125 MHz or more) and 150 ns at the setting and
*    at 1.2 V (400 MHz or more; T1 puts the chosen band's 1.2 V end at
*    420 MHz or more); the amplitude settles to 0.1% by about 75 ns;
* 2. seven wakes in one run, each followed by W = 125 ns + 22 T awake
*    (room for 20 settled periods after a wake of 125 ns): en low from the
*    operating point asleep (every bias cut, the tails collapsed; the
*    state of a long sleep, in which no node moves) for 20 ns, then, each
*    after the W awake before it, for 5, 20 and 60 ns (sleeps shorter
*    than the enable block's preset timing) and for 0.5, 1 and 1.5 ns (en
*    low pulses shorter than the sleep reset itself takes; the
*    specification sets no least sleep, and the control logic raises en
*    at once on a new request, so its en can fall and rise again within
*    a gate delay). en comes through the fixture's kit buffer with 200 ps
*    source edges; sleep is counted at the source, from fall to rise (so
*    a pulse of 0.5 ns is 0.2 ns of fall, 0.3 ns low and 0.2 ns of rise),
*    and each wake's en low time at the pin is printed (en_low_ns_...).
*    A wake whose en does not fall and rise at the pin within 1 ns of its
*    source edges does not count.
*    The edges are the rising crossings of v(outp) - v(outn) through
*    +0.1 V (above the noise floor, so none is counted before the ring has
*    grown), up to 160 of them after each en rise and before the next en
*    fall.
* t_settle is the time from en's rise at the macro pin to the end of the
* last period that is more than 1% from the settled period (the first
* edge, if none is); a wake counts only if at least 20 settled periods
* follow it. t_settle_ns is the worst of the 21 wakes, printed only
* when all 21 count (design review DR10; a settled value taken from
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
let rv = vector(8)*0
let fv = vector(8)*0
let sl = vector(8)*0
let tfa = 0
let tlow = 0
let tdr = 0
let tdf = 0
let miss = 0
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
    * en: up at 20 ns; down after each W awake for 5, 20, 60, 0.5, 1
    * and 1.5 ns (wake w rises at rv[w] after falling at fv[w], the
    * source's edge starts)
    let const.sl[2] = 5n
    let const.sl[3] = 20n
    let const.sl[4] = 60n
    let const.sl[5] = 0.5n
    let const.sl[6] = 1n
    let const.sl[7] = 1.5n
    let const.rv[1] = 20n
    let w = 2
    while w <= 7
      let const.fv[w] = rv[w-1] + tw1
      let const.rv[w] = fv[w] + sl[w]
      let w = w + 1
    end
    let trun = rv[7] + tw1
    let r1 = rv[1]
    let r2 = rv[2]
    let r3 = rv[3]
    let r4 = rv[4]
    let r5 = rv[5]
    let r6 = rv[6]
    let r7 = rv[7]
    let f2 = fv[2]
    let f3 = fv[3]
    let f4 = fv[4]
    let f5 = fv[5]
    let f6 = fv[6]
    let f7 = fv[7]
    let r1b = r1 + 0.2n
    let r2b = r2 + 0.2n
    let r3b = r3 + 0.2n
    let r4b = r4 + 0.2n
    let r5b = r5 + 0.2n
    let r6b = r6 + 0.2n
    let r7b = r7 + 0.2n
    let f2b = f2 + 0.2n
    let f3b = f3 + 0.2n
    let f4b = f4 + 0.2n
    let f5b = f5 + 0.2n
    let f6b = f6 + 0.2n
    let f7b = f7 + 0.2n
    alter @vens[pwl] = [ 0 0 $&r1 0 $&r1b $&vhi $&f2 $&vhi $&f2b 0 $&r2 0 $&r2b $&vhi $&f3 $&vhi $&f3b 0 $&r3 0 $&r3b $&vhi $&f4 $&vhi $&f4b 0 $&r4 0 $&r4b $&vhi $&f5 $&vhi $&f5b 0 $&r5 0 $&r5b $&vhi $&f6 $&vhi $&f6b 0 $&r6 0 $&r6b $&vhi $&f7 $&vhi $&f7b 0 $&r7 0 $&r7b $&vhi ]
    tran 50p $&trun 0 50p
    let vd = v(outp) - v(outn)
    let half = vhi/2
    let w = 1
    while w <= 7
      * en's rise at the pin after this wake's source rise, and its fall
      * after the source's fall (the pin follows within 1 ns or the wake
      * does not count)
      let tdr = rv[w]
      let tdf = fv[w]
      let miss = 0
      let wen = 0
      meas tran wen when v(en)=half rise=1 td=$&tdr
      let ten = wen
      if ten = 0 | ten > tdr + 1n
        let miss = 1
      end
      if w > 1
        let wen = 0
        meas tran wen when v(en)=half fall=1 td=$&tdf
        let tfa = wen
        if tfa = 0 | tfa > tdr + 1n
          let miss = 1
        end
        let tlow = (ten - tfa)*1e9
      end
      if miss = 1
        let okall = 0
        echo "en_pin_missed_point$&p = $&w"
      end
      let tend = trun
      if w < 7
        let tdf = fv[w+1]
        let wen = 0
        meas tran wen when v(en)=half fall=1 td=$&tdf
        let tend = wen
        if tend = 0
          let okall = 0
        end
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
      if w = 5
        echo "settle_ns_pulse0p5_point$&p = $&ts"
        echo "en_low_ns_pulse0p5_point$&p = $&tlow"
      end
      if w = 6
        echo "settle_ns_pulse1_point$&p = $&ts"
        echo "en_low_ns_pulse1_point$&p = $&tlow"
      end
      if w = 7
        echo "settle_ns_pulse1p5_point$&p = $&ts"
        echo "en_low_ns_pulse1p5_point$&p = $&tlow"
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
