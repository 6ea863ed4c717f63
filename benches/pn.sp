pn: phase noise at 1 MHz offset, an ESTIMATE (S1, stretch)
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this is an estimate from .noise densities and a
* charge-injection impulse sensitivity function (Hajimiri's ring form),
* and says so (pn_is_estimate = 1):
*   L(df) = N Grms^2 in^2 / (2 qmax^2 (2 pi df)^2),  Grms^2 = 2 pi^2/(3 N^3)
* with N = 4 stages; in^2 the differential current noise density of one
* stage at its balanced point (the .noise input-referred density to a
* current source across its outputs), from a copy of the delay cell biased
* at the macro's own vbp, vbn and vcas at the 400 MHz setting; and
* qmax = Itail x T/(2N), the charge one tail moves in a stage delay at
* 400 MHz (Itail: the copy's supply current). It also prints in_pa_rthz,
* the density that sizes the fixture's noise current, and that density's
* sources (design review R10): pn_src_DEV_thermal_pa_rthz and
* pn_src_DEV_flicker_pa_rthz, each device's channel thermal and flicker
* parts at 1 MHz, input-referred like in_pa_rthz; pn_src_thermal_pa_rthz
* and pn_src_flicker_pa_rthz their root sums of squares over the copy's
* devices (the rest of in_pa_rthz is their resistances' noise).
.include lib/fixture.inc
.include lib/balanced.inc
VNSD vnsd 0 {vdd}
VNBP vnbp 0 0.9
VNBN vnbn 0 0.7
VNIN vnin 0 1.4
VNCS vncs 0 0.9
XNS vnsd 0 vnbp vnbn vncs vnin vnin nsp nsn delay_cell
INI nsp nsn dc 0 ac 1
.control
let trim_full = 0
.include lib/trim.ctl
let inpa = 0
let itua = 0
let pn = 0
let itail = 0
let vbpo = 0
let vcso = 0
let vbno = 0
let vbal = 0
let n1 = 0
if trim_ok = 1
  op
  let vbpo = v(xdut.vbp)
  let vbno = v(xdut.vbn)
  let vcso = v(xdut.vcas)
  let vbal = v(xdut.o1p)
  destroy all
  alter vnbp dc = $&vbpo
  alter vnbn dc = $&vbno
  alter vncs dc = $&vcso
  alter vnin dc = $&vbal
  op
  let itail = -i(vnsd)
  destroy all
  noise v(nsp,nsn) ini dec 10 100k 10meg 1
  setplot noise1
  let inz = inoise_spectrum
  let fr = frequency
  let kk = 0
  let n1 = 0
  let srk = 0
  while kk < length(fr)
    if abs(fr[kk] - 1e6) < 1
      let n1 = inz[kk]
      let srk = kk
    end
    let kk = kk + 1
  end
  let inpa = n1*1e12
  let nst = 4
  let gr2 = 2*pi^2/(3*nst^3)
  let qmax = itail*(1/400e6)/(2*nst)
  let lin = nst*gr2*n1^2/(2*qmax^2*(2*pi*1e6)^2)
  let pn = 10*log10(lin)
  let itua = itail*1e6
  let srh = onoise_spectrum[srk]/inoise_spectrum[srk]
  let srth = 0
  let srfl = 0
  foreach d xmn1 xmn2 xmc xmt
    let srt = onoise.m.xns.{$d}.msky130_fd_pr__nfet_01v8.id[srk]/srh*1e12
    let srf = onoise.m.xns.{$d}.msky130_fd_pr__nfet_01v8.1overf[srk]/srh*1e12
    echo "pn_src_{$d}_thermal_pa_rthz = $&srt"
    echo "pn_src_{$d}_flicker_pa_rthz = $&srf"
    let srth = srth + srt^2
    let srfl = srfl + srf^2
  end
  foreach d xmpd1 xmpd2 xmpb1 xmpb2
    let srt = onoise.m.xns.{$d}.msky130_fd_pr__pfet_01v8.id[srk]/srh*1e12
    let srf = onoise.m.xns.{$d}.msky130_fd_pr__pfet_01v8.1overf[srk]/srh*1e12
    echo "pn_src_{$d}_thermal_pa_rthz = $&srt"
    echo "pn_src_{$d}_flicker_pa_rthz = $&srf"
    let srth = srth + srt^2
    let srfl = srfl + srf^2
  end
  let srth = sqrt(srth)
  let srfl = sqrt(srfl)
  echo "pn_src_thermal_pa_rthz = $&srth"
  echo "pn_src_flicker_pa_rthz = $&srfl"
  setplot const
  echo "in_pa_rthz = $&inpa"
  echo "itail_ua = $&itua"
  echo "pn_is_estimate = 1"
  echo "pn_1mhz_dbc_hz = $&pn"
end
.endc
.end
