supply: supply sensitivity at the 400 MHz setting (T2)
* Band and V_CTRL fixed at the setting; VDD at 1.62, 1.71, 1.80, 1.89 and
* 1.98 V (through the fixture's 1 ohm); fc is the frequency at the corner's
* own VDD, one of the five. sv_pct = (fmax - fmin)/fc x 100 (Gargouri et
* al., "A performance comparison of single ended and differential ring
* oscillator in 0.18 um CMOS process", section IV), printed only when all
* five runs gave a frequency.
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
let fx = 0
let k = 0
let vs = 0
let fmax = 0
let fmin = 1e6
let fc = 0
let nok = 0
if trim_ok = 1
  while k < 5
    let vs = 1.62 + 0.09*k
    alter vsup dc = $&vs
    alter @vsup[sin] = [ $&vs 0 25e6 ]
.include lib/freq.ctl
    echo "f_mhz_vdd$&k = $&fx"
    if fx > 0
      let nok = nok + 1
      if fx > fmax
        let fmax = fx
      end
      if fx < fmin
        let fmin = fx
      end
      if abs(vs - vhi) < 1e-6
        let fc = fx
      end
    end
    let k = k + 1
  end
  if nok = 5
    if fc > 0
      let sv = (fmax - fmin)/fc*100
      echo "sv_pct = $&sv"
    end
  end
end
.endc
.end
