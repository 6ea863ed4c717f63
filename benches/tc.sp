tc: temperature coefficient at fixed band and V_CTRL (S2, stretch)
* The 400 MHz setting is found at the corner's temperature; then, with band
* and V_CTRL held, f at -20, 27 and 85 C (12 periods from 75 ns).
* tc_abs_ppm_per_c is the larger of |f(T) - f(27)| / (f(27) |T - 27|) for
* T = -20 and 85 C, in ppm/C (Gargouri et al., section IV).
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 0
.include lib/trim.ctl
let fx = 0
let fm = 0
let f27 = 0
let fh = 0
if trim_ok = 1
  option temp = -20
.include lib/freq.ctl
  let fm = fx
  option temp = 27
.include lib/freq.ctl
  let f27 = fx
  option temp = 85
.include lib/freq.ctl
  let fh = fx
  echo "f_m20c_mhz = $&fm"
  echo "f_27c_mhz = $&f27"
  echo "f_85c_mhz = $&fh"
  if fm > 0
    if f27 > 0
      if fh > 0
        let tca = abs(fm - f27)/f27/47*1e6
        let tcb = abs(fh - f27)/f27/58*1e6
        let tcx = tca
        if tcb > tca
          let tcx = tcb
        end
        echo "tc_abs_ppm_per_c = $&tcx"
      end
    end
  end
end
.endc
.end
