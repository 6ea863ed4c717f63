osc: the main function, the divided clock at the 400 MHz setting
* Figures: fdiv_mhz (clk_div2 at the 400 MHz setting; rows function and
* function_typical), with fring_mhz and fclk_mhz beside it; and at the
* fastest setting (band 0, V_CTRL 1.2 V) ffast_ring_mhz, ffast_clk_mhz and
* ffast_div_mhz (design review DR12). Each is counted over the same window
* of 20 ring periods (from 75 ns, 40 ns at the fastest setting, once the
* ring's amplitude has settled): 20 clk periods and 10 clk_div2
* periods from that window's start must end within 0.2% of its end, at
* both settings, or fdiv_mhz is withheld (follow_ok = 0 is printed): a
* converter or divider that drops edges at the fastest setting fails the
* row too. follow_err_pct is the worst of those four, in % (the project's
* row clock_follows_ring).
.include lib/fixture.inc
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
      alter @vctl[pwl] = [ 0 1.2 1 1.2 ]
      let tw = 40n
      tran 5p 100n 0 2p
    else
      let tw = 75n
      tran 12.5p 135n 0 12.5p
    end
    let vd = v(outp) - v(outn)
    let half = vhi/2
    let og$&pass = 0
    let oa$&pass = 0
    let ob$&pass = 0
    meas tran og$&pass when vd=0.2 rise=1
    meas tran oa$&pass when vd=0 rise=1 td=$&tw
    meas tran ob$&pass when vd=0 rise=21 td=$&tw
    let oc$&pass = 0
    let od$&pass = 0
    let oe$&pass = 0
    let of$&pass = 0
    let oao = oa$&pass
    meas tran oc$&pass when v(clk)=half rise=1 td=$&oao
    meas tran od$&pass when v(clk)=half rise=21 td=$&oao
    meas tran oe$&pass when v(clk_div2)=half rise=1 td=$&oao
    meas tran of$&pass when v(clk_div2)=half rise=11 td=$&oao
    let span = ob$&pass - oa$&pass
    if span > 0
      let c20 = 0
      let d10 = 0
      if od$&pass > oc$&pass
        let c20 = 20/(od$&pass - oc$&pass)/1e6
      end
      if of$&pass > oe$&pass
        let d10 = 10/(of$&pass - oe$&pass)/1e6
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
      let e1 = abs((od$&pass - oc$&pass)/span - 1)*100
      if e1 > ferr
        let ferr = e1
      end
      let e1 = abs((of$&pass - oe$&pass)/span - 1)*100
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
