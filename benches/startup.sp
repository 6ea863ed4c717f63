startup: start-up from collapsed tails and from a supply ramp
* Four starts, each at V_CTRL 0.4 V (the offset reference's current alone)
* and at the 400 MHz setting (its band throughout):
*   en: en low 20 ns (tails collapsed, biases cut), then high;
*   ramp: VDD from 0 to the corner's VDD in 1 us with en already high
*   (the reference's start-up device must act on its own; DR6).
* Each is compared with a known-good run at the same band, V_CTRL and
* supply: the macro awake from its operating point, its least stage swing
* (peak to peak of v(o_kp) - v(o_kn) over the four stages, 130 to 150 ns),
* its frequency (12 periods from 100 ns, in a 180 ns run) and the voltage
* across the offset
* reference's resistor (vrb_mv, the reference current times RB). The start
* counts only if, at its end, frequency, swing and vrb agree with the
* known-good run within 2%; its figure is its least stage swing 90 to
* 100 ns after the start (en's rise at the macro pin, or the end of the
* ramp) over the known-good swing. swing_ratio is the worst of the four,
* printed only when all four count: a macro whose reference never starts
* runs at another frequency and does not count. ref_err_pct, the worst
* difference of vrb from the known-good run, in %, is the project's row
* startup_reference.
.include lib/fixture.inc
.control
let trim_full = 0
.include lib/trim.ctl
let p = 0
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
let q = 0
let rerr = 0
let e1 = 0
if trim_ok = 1
  while p < 2
    let vcp = 0.4
    if p = 1
      let vcp = vctrl_v
    end
    alter @vctl[pwl] = [ 0 $&vcp 1 $&vcp ]
    alter @vens[pwl] = [ 0 $&vhi 1 $&vhi ]
    alter @vrmp[pwl] = [ 0 0 1 0 ]
    tran 12.5p 180n 0 12.5p
    let vd = v(outp) - v(outn)
    let u1 = v(xdut.o1p) - v(xdut.o1n)
    let u2 = v(xdut.o2p) - v(xdut.o2n)
    let u3 = v(xdut.o3p) - v(xdut.o3n)
    meas tran gs1$&p pp u1 from=130n to=150n
    meas tran gs2$&p pp u2 from=130n to=150n
    meas tran gs3$&p pp u3 from=130n to=150n
    meas tran gs4$&p pp vd from=130n to=150n
    meas tran gv$&p avg v(xdut.xv2i.nrb) from=130n to=150n
    let gfa$&p = 0
    let gfb$&p = 0
    meas tran gfa$&p when vd=0.1 rise=1 td=100n
    meas tran gfb$&p when vd=0.1 rise=13 td=100n
    let sref = gs1$&p
    if gs2$&p < sref
      let sref = gs2$&p
    end
    if gs3$&p < sref
      let sref = gs3$&p
    end
    if gs4$&p < sref
      let sref = gs4$&p
    end
    let fref = 0
    if gfb$&p > gfa$&p
      let fref = 12/(gfb$&p - gfa$&p)/1e6
    end
    let vref = gv$&p
    let vrbmv = vref*1000
    echo "known_good_vrb_mv_point$&p = $&vrbmv"
    echo "known_good_f_mhz_point$&p = $&fref"
    echo "known_good_swing_v_point$&p = $&sref"
    destroy all
    let q = 0
    while q < 2
      if q = 0
        alter @vens[pwl] = [ 0 0 20n 0 20.2n $&vhi ]
        tran 12.5p 230n 0 12.5p
        let half = vhi/2
        let ha$&p$&q = 0
        meas tran ha$&p$&q when v(en)=half rise=1
        let t0 = ha$&p$&q
      else
        alter @vens[pwl] = [ 0 $&vhi 1 $&vhi ]
        let vneg = -vhi
        alter @vrmp[pwl] = [ 0 $&vneg 1u 0 ]
        tran 25p 1.2u 0 25p
        let t0 = 1u
      end
      let vd = v(outp) - v(outn)
      let u1 = v(xdut.o1p) - v(xdut.o1n)
      let u2 = v(xdut.o2p) - v(xdut.o2n)
      let u3 = v(xdut.o3p) - v(xdut.o3n)
      let wa = t0 + 90n
      let wb = t0 + 100n
      let we = t0 + 180n
      let wf = t0 + 200n
      meas tran hs1$&p$&q pp u1 from=$&wa to=$&wb
      meas tran hs2$&p$&q pp u2 from=$&wa to=$&wb
      meas tran hs3$&p$&q pp u3 from=$&wa to=$&wb
      meas tran hs4$&p$&q pp vd from=$&wa to=$&wb
      meas tran he1$&p$&q pp u1 from=$&we to=$&wf
      meas tran he2$&p$&q pp u2 from=$&we to=$&wf
      meas tran he3$&p$&q pp u3 from=$&we to=$&wf
      meas tran he4$&p$&q pp vd from=$&we to=$&wf
      meas tran hv$&p$&q avg v(xdut.xv2i.nrb) from=$&we to=$&wf
      let wg = t0 + 130n
      let hfa$&p$&q = 0
      let hfb$&p$&q = 0
      meas tran hfa$&p$&q when vd=0.1 rise=1 td=$&wg
      meas tran hfb$&p$&q when vd=0.1 rise=13 td=$&wg
      let sw = hs1$&p$&q
      if hs2$&p$&q < sw
        let sw = hs2$&p$&q
      end
      if hs3$&p$&q < sw
        let sw = hs3$&p$&q
      end
      if hs4$&p$&q < sw
        let sw = hs4$&p$&q
      end
      let send = he1$&p$&q
      if he2$&p$&q < send
        let send = he2$&p$&q
      end
      if he3$&p$&q < send
        let send = he3$&p$&q
      end
      if he4$&p$&q < send
        let send = he4$&p$&q
      end
      let fend = 0
      if hfb$&p$&q > hfa$&p$&q
        let fend = 12/(hfb$&p$&q - hfa$&p$&q)/1e6
      end
      let vend = hv$&p$&q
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
