startup: start-up from collapsed tails and from a supply ramp
* Four starts, each at V_CTRL 0.4 V (the offset reference's current alone)
* and at the 400 MHz setting (its band throughout):
*   en: en low 20 ns (tails collapsed, biases cut), then high;
*   ramp: VDD from 0 to the corner's VDD in 1 us with en already high
*   (the reference's start-up device must act on its own; DR6).
* Each is compared with a known-good run at the same band, V_CTRL and
* supply: the macro awake (V_CTRL stepped from 0.7 V at 20 ns where it is
* higher: see the trim), its least stage swing (peak to peak of
* v(o_kp) - v(o_kn) over the four stages, 230 to 250 ns), its frequency (6
* periods from 150 ns, in a 250 ns run: at 0.4 V at ss_cold the ring runs
* near 110 MHz and grows slowly out of its operating point) and the voltage
* across the offset reference's resistor (vrb_mv, the reference current
* times RB, 230 to 250 ns). The start counts only if, at its end (swing
* and vrb 230 to 250 ns after the start, frequency over 6 periods from
* 180 ns after it: at ss_cold and 0.4 V the swing overshoots 6% 150 ns
* after en and settles near 230 ns), frequency, swing and vrb agree with
* the known-good run within 2%; its figure is its least stage
* swing 90 to 100 ns after the start (en's rise at the macro pin, or the
* end of the ramp) over the known-good swing. swing_ratio is the worst of
* the four, printed only when all four count: a macro whose reference
* never starts runs at another frequency and does not count. ref_err_pct,
* the worst difference of vrb from the known-good run, in %, is the
* project's row startup_reference. Max step 25 ps (a peak read within
* 0.3% at 400 MHz); every measure name is preset in its run's own plot.
.include lib/fixture.inc
.control
let trim_full = 0
.include lib/trim.ctl
let p = 0
let q = 0
let vcp = 0
let sref = 0
let fref = 0
let vref = 0
let t0 = 0
let sw = 0
let fend = 0
let send = 0
let vend = 0
let worst = 1000
let okall = 1
let ratio = 0
let vrbmv = 0
let rerr = 0
let e1 = 0
if trim_ok = 1
  while p < 2
    let vcp = 0.4
    if p = 1
      let vcp = vctrl_v
    end
    let vcs0 = 0.7
    if vcp < 0.7
      let vcs0 = vcp
    end
    alter @vctl[pwl] = [ 0 $&vcs0 20n $&vcs0 20.2n $&vcp ]
    alter @vens[pwl] = [ 0 $&vhi 1 $&vhi ]
    alter @vrmp[pwl] = [ 0 0 1 0 ]
    tran 25p 250n 0 25p
    let vd = v(outp) - v(outn)
    let u1 = v(xdut.o1p) - v(xdut.o1n)
    let u2 = v(xdut.o2p) - v(xdut.o2n)
    let u3 = v(xdut.o3p) - v(xdut.o3n)
    let gs1 = 0
    let gs2 = 0
    let gs3 = 0
    let gs4 = 0
    let gv = 0
    let gfa = 0
    let gfb = 0
    meas tran gs1 pp u1 from=230n to=250n
    meas tran gs2 pp u2 from=230n to=250n
    meas tran gs3 pp u3 from=230n to=250n
    meas tran gs4 pp vd from=230n to=250n
    meas tran gv avg v(xdut.xv2i.nrb) from=230n to=250n
    meas tran gfa when vd=0.1 rise=1 td=150n
    meas tran gfb when vd=0.1 rise=7 td=150n
    let sref = gs1
    if gs2 < sref
      let sref = gs2
    end
    if gs3 < sref
      let sref = gs3
    end
    if gs4 < sref
      let sref = gs4
    end
    let fref = 0
    if gfb > gfa
      let fref = 6/(gfb - gfa)/1e6
    end
    let vref = gv
    let vrbmv = vref*1000
    echo "known_good_vrb_mv_point$&p = $&vrbmv"
    echo "known_good_f_mhz_point$&p = $&fref"
    echo "known_good_swing_v_point$&p = $&sref"
    destroy all
    let q = 0
    while q < 2
      if q = 0
        alter @vens[pwl] = [ 0 0 20n 0 20.2n $&vhi ]
        tran 25p 270n 0 25p
        let half = vhi/2
        let ha = 0
        meas tran ha when v(en)=half rise=1
        let t0 = ha
      else
        alter @vens[pwl] = [ 0 $&vhi 1 $&vhi ]
        let vneg = -vhi
        alter @vrmp[pwl] = [ 0 $&vneg 1u 0 ]
        tran 25p 1.25u 0 25p
        let t0 = 1u
      end
      let vd = v(outp) - v(outn)
      let u1 = v(xdut.o1p) - v(xdut.o1n)
      let u2 = v(xdut.o2p) - v(xdut.o2n)
      let u3 = v(xdut.o3p) - v(xdut.o3n)
      let wa = t0 + 90n
      let wb = t0 + 100n
      let we = t0 + 230n
      let wf = t0 + 250n
      let hs1 = 0
      let hs2 = 0
      let hs3 = 0
      let hs4 = 0
      let he1 = 0
      let he2 = 0
      let he3 = 0
      let he4 = 0
      let hv = 0
      let hfa = 0
      let hfb = 0
      meas tran hs1 pp u1 from=$&wa to=$&wb
      meas tran hs2 pp u2 from=$&wa to=$&wb
      meas tran hs3 pp u3 from=$&wa to=$&wb
      meas tran hs4 pp vd from=$&wa to=$&wb
      meas tran he1 pp u1 from=$&we to=$&wf
      meas tran he2 pp u2 from=$&we to=$&wf
      meas tran he3 pp u3 from=$&we to=$&wf
      meas tran he4 pp vd from=$&we to=$&wf
      meas tran hv avg v(xdut.xv2i.nrb) from=$&we to=$&wf
      let wg = t0 + 180n
      meas tran hfa when vd=0.1 rise=1 td=$&wg
      meas tran hfb when vd=0.1 rise=7 td=$&wg
      let sw = hs1
      if hs2 < sw
        let sw = hs2
      end
      if hs3 < sw
        let sw = hs3
      end
      if hs4 < sw
        let sw = hs4
      end
      let send = he1
      if he2 < send
        let send = he2
      end
      if he3 < send
        let send = he3
      end
      if he4 < send
        let send = he4
      end
      let fend = 0
      if hfb > hfa & hfb < wf
        let fend = 6/(hfb - hfa)/1e6
      end
      let vend = hv
      destroy all
      let ratio = sw/sref
      let vrbmv = vend*1000
      echo "swing_ratio_case$&p$&q = $&ratio"
      echo "vrb_mv_case$&p$&q = $&vrbmv"
      echo "f_end_mhz_case$&p$&q = $&fend"
      echo "swing_end_v_case$&p$&q = $&send"
      if fref <= 0
        let okall = 0
      else
        if abs(fend/fref - 1) > 0.02
          let okall = 0
        end
      end
      if abs(send/sref - 1) > 0.02
        let okall = 0
      end
      let e1 = abs(vend/vref - 1)*100
      if e1 > rerr
        let rerr = e1
      end
      if e1 > 2
        let okall = 0
      end
      if ratio < worst
        let worst = ratio
      end
      let q = q + 1
    end
    alter @vrmp[pwl] = [ 0 0 1 0 ]
    let p = p + 1
  end
  echo "ref_err_pct = $&rerr"
  if okall = 1
    echo "swing_ratio = $&worst"
  else
    echo "start_ok = 0"
  end
end
.endc
.end
