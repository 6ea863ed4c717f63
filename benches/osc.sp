osc: the main function, the divided clock at the 400 MHz setting
* Figures: fdiv_mhz (clk_div2 at the 400 MHz setting; rows function and
* function_typical), with fring_mhz and fclk_mhz beside it; and at the
* fastest setting (band 0, V_CTRL 1.2 V) ffast_ring_mhz, ffast_clk_mhz and
* ffast_div_mhz (design review DR12). The fastest setting's run starts at
* V_CTRL 0.7 V and steps to 1.2 V at 5 ns with the ring running (it grows
* from the balanced start within about 3 ns), as the trim's runs step up
* (from the balanced start at 1.2 V the ring can fall into its latched
* state at ss_cold; design notes, the latched solution). Each is counted
* over the same window of 20 ring periods (from 75 ns, once the ring's
* amplitude and the bias after the step have settled; the fastest
* setting's run lasts 110 ns): 20 clk periods and 10 clk_div2
* periods from that window's start must end within 0.2% of its end, at
* both settings, or fdiv_mhz is withheld (follow_ok = 0 is printed): a
* converter or divider that drops edges at the fastest setting fails the
* row too. follow_err_pct is the worst of those four, in % (the project's
* row clock_follows_ring). Max step 25 ps at the setting and 5 ps at the
* fastest setting (100 points a period at 2 GHz). Each measure name is
* preset in its run's own plot.
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
let okall = 1
let ferr = 0
let spanok = 1
let c20 = 0
let d10 = 0
let e1 = 0
let fr = 0
let fd = 0
let fc = 0
let ffr = 0
let ffd = 0
let ffc = 0
let pass = 0
let tw = 0
let span = 0
if trim_ok = 1
  while pass < 2
    if pass = 1
      alter vb0s dc = 0
      alter vb1s dc = 0
      alter vb2s dc = 0
      alter @vctl[pwl] = [ 0 0.7 5n 0.7 5.2n 1.2 ]
      let tw = 75n
      tran 5p 110n 0 5p
    else
      let tw = 75n
      tran 25p 135n 0 25p
    end
    let vd = v(outp) - v(outn)
    let half = vhi/2
    let og = 0
    let oa = 0
    let ob = 0
    meas tran og when vd=0.2 rise=1
    meas tran oa when vd=0 rise=1 td=$&tw
    meas tran ob when vd=0 rise=21 td=$&tw
    let oc = 0
    let od = 0
    let oe = 0
    let of = 0
    let oao = oa
    meas tran oc when v(clk)=half rise=1 td=$&oao
    meas tran od when v(clk)=half rise=21 td=$&oao
    meas tran oe when v(clk_div2)=half rise=1 td=$&oao
    meas tran of when v(clk_div2)=half rise=11 td=$&oao
    let span = ob - oa
    if span > 0
      let c20 = 0
      let d10 = 0
      if od > oc
        let c20 = 20/(od - oc)/1e6
      end
      if of > oe
        let d10 = 10/(of - oe)/1e6
      end
      if pass = 0
        let fr = 20/span/1e6
        let fc = c20
        let fd = d10
      else
        let ffr = 20/span/1e6
        let ffc = c20
        let ffd = d10
      end
      let e1 = abs((od - oc)/span - 1)*100
      if e1 > ferr
        let ferr = e1
      end
      let e1 = abs((of - oe)/span - 1)*100
      if e1 > ferr
        let ferr = e1
      end
    else
      let okall = 0
      let spanok = 0
    end
    destroy all
    let pass = pass + 1
  end
  echo "fring_mhz = $&fr"
  echo "fclk_mhz = $&fc"
  echo "ffast_ring_mhz = $&ffr"
  echo "ffast_clk_mhz = $&ffc"
  echo "ffast_div_mhz = $&ffd"
  if spanok = 1
    echo "follow_err_pct = $&ferr"
  end
  if ferr > 0.2
    let okall = 0
  end
  if okall = 1
    echo "fdiv_mhz = $&fd"
  else
    echo "follow_ok = 0"
  end
end
.endc
.end
