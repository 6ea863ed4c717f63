pn: phase noise at 1 MHz offset, an ESTIMATE (S1, stretch)
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this is an estimate (pn_is_estimate = 1): the power sum of
* four terms at df = 1 MHz, from .noise densities of a copy of one delay
* cell (XNS) biased at the macro's own vbp, vbn and vcas at the 400 MHz
* setting, with N = 4 stages whose noise sources are independent and
* f0 = f400_mhz (pn_1mhz_dbc_hz):
* 1. white (pn_white_dbc_hz), Hajimiri's ring form,
*      L = N Grms^2 in^2 / (2 qmax^2 (2 pi df)^2),  Grms^2 = 2 pi^2/(3 N^3),
*    in^2 the channel thermal part of the cell's differential current noise
*    (input-referred to INI across its outputs, at its balanced point) and
*    qmax = Itail/(2 N f0), the charge one tail moves in a stage delay;
* 2. tail flicker (pn_tail_flicker_dbc_hz): a stage's delay goes as
*    1/Itail (the replica holds the swing), so a slow noise i_t in one
*    tail's current is a fractional frequency noise i_t/(N Itail):
*      L = f0^2 (i_t/Itail)^2 / (2 N df^2),
*    i_t the flicker part of the tail current's noise, read as the copy's
*    ground current: the tail's own (XMT, XMC), and the pair's where the
*    tail's devices leave saturation and let it leak in as common mode;
*    pn_tail_thermal_dbc_hz is the channel thermal part on the same path
*    (the differential density holds none of it: in the balanced copy it
*    is common mode);
* 3. cell flicker (pn_pair_flicker_dbc_hz, a bound): the pair's flicker
*    noise (nearly all of the cell's flicker at 1 MHz; the loads' rest is
*    taken with it) is a slow differential current across a stage's
*    outputs, which reaches the phase only through the ISF's mean c0/2. In
*    a matched ring that mean is nil (v_d(t + T/2) = -v_d(t): a slow
*    offset moves a period's two crossings by equal and opposite times),
*    so the bench reads it off the macro instead of assuming it:
*      L = N k^2 ifl^2 f0^2 / (2 df^2),  c0 = 2 pi k Itail/N,
*    k = (1/f0) df/dI for a dc current I across the stage-4 outputs, the
*    larger of the two one-sided slopes over +-10 uA: the layout's own
*    asymmetry plus the curvature at a 5 uA offset, a stand-in for the
*    mismatch that a nominal run lacks (pn_pair_ofs_mv: the pair's input
*    offset that 5 uA stands for); ifl the cell's flicker density, as in^2
*    in term 1. The shifts read (a few 0.01% of f) are near the reading's
*    own resolution, so k, and the term with it, are upper bounds.
* Assumed, not computed: the bias nets are quiet (the replica loop's, the
* converter's and V_CTRL's noise are not in it); noise near f0's harmonics
* is not folded down; the cell's noise is taken at its balanced point for
* the whole cycle (an upper side: the pair's noise reaches the outputs only
* while both its devices conduct); f goes as Itail (a stage's own tail
* noise also widens that stage's swing, the replica setting vbp for the
* mean current, so df/f is below di/Itail: an upper side for term 2).
* Also printed: in_pa_rthz, the whole differential density at 1 MHz that
* sizes the fixture's noise current; its sources (design review R10)
* pn_src_DEV_thermal_pa_rthz and pn_src_DEV_flicker_pa_rthz, each device's
* channel thermal and flicker parts input-referred like in_pa_rthz, and
* pn_src_thermal_pa_rthz, pn_src_flicker_pa_rthz their root sums of
* squares over the copy's devices (the rest of in_pa_rthz is their
* resistances' noise); itail_ua, the copy's current; the biases used.
.include lib/fixture.inc
.include lib/balanced.inc
* the copy: its own ideal sources, loading no node of the macro; its ground
* through VNSS, whose current HNT writes as a voltage (1 V/A) for the tail's
* .noise
VNSD vnsd 0 {vdd}
VNBP vnbp 0 0.9
VNBN vnbn 0 0.7
VNIN vnin 0 1.4
VNCS vncs 0 0.9
XNS vnsd nss vnbp vnbn vncs vnin vnin nsp nsn delay_cell
VNSS nss 0 0
HNT ntl 0 VNSS 1
INI nsp nsn dc 0 ac 1
* a dc current across the macro's stage-4 outputs for k (0 but in k's runs)
IOFS outp outn dc 0
.control
let trim_full = 0
.include lib/trim.ctl
* state, in the const plot before any analysis here
let inpa = 0
let itua = 0
let pn = 0
let itail = 0
let vbpo = 0
let vcso = 0
let vbno = 0
let vbal = 0
let n1 = 0
let srk = 0
let srth = 0
let srfl = 0
let ntf = 0
let ntt = 0
let ntz = 0
let nto = 0
let ioff = 10u
let iof = 0
let fx = 0
let fp = 0
let fm = 0
let kpa = 0
let ofsmv = 0
let tmg = 0
let cmg = 0
if trim_ok = 1
* k: the trim's last run (V_CTRL stepped from 0.7 V at 20 ns, 8 periods
* from 75 ns) again with +10 and -10 uA across the stage-4 outputs; the
* trim's own reading, f400_mhz, is the point at 0 uA
  foreach sgn 1 -1
    let iof = $sgn*ioff
    alter iofs dc = $&iof
    alter @vctl[pwl] = [ 0 0.7 20n 0.7 20.2n $&vctrl_v ]
    tran 25p $&tset 0 25p
    let vd = v(outp) - v(outn)
    let pa = 0
    let pb = 0
    meas tran pa when vd=0 rise=1 td=75n
    meas tran pb when vd=0 rise=9 td=75n
    let fx = 0
    if pb > pa
      let fx = 8/(pb - pa)/1e6
    end
    destroy all
    if $sgn > 0
      let fp = fx
    else
      let fm = fx
    end
  end
  alter iofs dc = 0
  let kpa = abs(fp - f400_mhz)
  if abs(f400_mhz - fm) > kpa
    let kpa = abs(f400_mhz - fm)
  end
  let kpa = kpa/f400_mhz/ioff
* the biases at the setting: V_CTRL held at the trimmed value (a bare op
* would read the PWL's first value, 0.7 V); the bias nets hang on the
* replica and the converter, not on the ring's state
  alter @vctl[pwl] = [ 0 $&vctrl_v 1 $&vctrl_v ]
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
* inputs at the copy's own output level: the balanced point of a stage in
* the ring, whatever state the macro's operating point took (at ss_cold it
* has a latched one)
  let vbal = (v(nsp) + v(nsn))/2
  destroy all
  alter vnin dc = $&vbal
  op
  let itail = -i(vnsd)
* the pair's input offset equal to 5 uA across its outputs: 2 x 5 uA/gm
  let ofsmv = 2*5e-6/@m.xns.xmn1.msky130_fd_pr__nfet_01v8[gm]*1e3
  let tmg = (@m.xns.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xns.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let cmg = (@m.xns.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xns.xmc.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  destroy all
* ngspice 45 refuses .noise with KLU, which the configuration sets for
* every run: the noise runs take its default solver
  option sparse
* the differential density, input-referred to INI
  noise v(nsp,nsn) ini dec 10 100k 10meg 1
  setplot noise1
  let inz = inoise_spectrum
  let fr = frequency
  let kk = 0
  while kk < length(fr)
    if abs(fr[kk] - 1e6) < 1
      let n1 = inz[kk]
      let srk = kk
    end
    let kk = kk + 1
  end
  let inpa = n1*1e12
  let srh = onoise_spectrum[srk]/inoise_spectrum[srk]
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
  destroy all
* the tail current's density: the copy's ground current (XMT's drain
* current, which the cascode hands to the pair; the tail capacitor shunts
* under 0.1% of it at 1 MHz), read in A/rtHz through HNT; INI is only the
* run's nominal input, its gain to this output is nil. Every device's part
* counts: where the tail's devices leave saturation (pn_xmt_margin_mv,
* pn_xmc_margin_mv: Vds - Vdsat) the pair's flicker leaks into the tail
* current as common mode
  noise v(ntl) ini dec 10 100k 10meg 1
  setplot noise1
  let ntz = onoise_spectrum[srk]*1e12
  let nto = sqrt(onoise.m.xns.xmt.msky130_fd_pr__nfet_01v8.1overf[srk]^2 + onoise.m.xns.xmc.msky130_fd_pr__nfet_01v8.1overf[srk]^2)*1e12
  foreach d xmn1 xmn2 xmc xmt
    let ntf = ntf + onoise.m.xns.{$d}.msky130_fd_pr__nfet_01v8.1overf[srk]^2
    let ntt = ntt + onoise.m.xns.{$d}.msky130_fd_pr__nfet_01v8.id[srk]^2
  end
  foreach d xmpd1 xmpd2 xmpb1 xmpb2
    let ntf = ntf + onoise.m.xns.{$d}.msky130_fd_pr__pfet_01v8.1overf[srk]^2
    let ntt = ntt + onoise.m.xns.{$d}.msky130_fd_pr__pfet_01v8.id[srk]^2
  end
  let ntf = sqrt(ntf)*1e12
  let ntt = sqrt(ntt)*1e12
  destroy all
* the terms (densities printed in pA/rtHz, here in A/rtHz; f0, df in Hz)
  let nst = 4
  let f0 = f400_mhz*1e6
  let df = 1e6
  let gr2 = 2*pi^2/(3*nst^3)
  let qmax = itail/(2*nst*f0)
  let lw = nst*gr2*(srth*1e-12)^2/(2*qmax^2*(2*pi*df)^2)
  let ltf = f0^2*(ntf*1e-12/itail)^2/(2*nst*df^2)
  let ltt = f0^2*(ntt*1e-12/itail)^2/(2*nst*df^2)
  let lp = nst*kpa^2*(srfl*1e-12)^2*f0^2/(2*df^2)
  let c0 = 2*pi*kpa*itail/nst
  let pn = 10*log10(lw + ltf + ltt + lp)
  let pw = 10*log10(lw)
  let ptf = 10*log10(ltf)
  let ptt = 10*log10(ltt)
  let pp = 10*log10(lp)
  let itua = itail*1e6
  echo "pn_src_thermal_pa_rthz = $&srth"
  echo "pn_src_flicker_pa_rthz = $&srfl"
  echo "in_pa_rthz = $&inpa"
  echo "itail_ua = $&itua"
  echo "vbp_v = $&vbpo"
  echo "vbn_v = $&vbno"
  echo "vcas_v = $&vcso"
  echo "vin_v = $&vbal"
  echo "pn_xmt_margin_mv = $&tmg"
  echo "pn_xmc_margin_mv = $&cmg"
  echo "pn_tail_pa_rthz = $&ntz"
  echo "pn_tail_flicker_pa_rthz = $&ntf"
  echo "pn_tail_own_flicker_pa_rthz = $&nto"
  echo "pn_tail_thermal_pa_rthz = $&ntt"
  echo "pn_fofs_p10ua_mhz = $&fp"
  echo "pn_fofs_m10ua_mhz = $&fm"
  echo "pn_pair_k_ppm_per_ua = $&kpa"
  echo "pn_pair_ofs_mv = $&ofsmv"
  echo "pn_pair_c0 = $&c0"
  echo "pn_white_dbc_hz = $&pw"
  echo "pn_tail_flicker_dbc_hz = $&ptf"
  echo "pn_tail_thermal_dbc_hz = $&ptt"
  echo "pn_pair_flicker_dbc_hz = $&pp"
  echo "pn_is_estimate = 1"
  echo "pn_1mhz_dbc_hz = $&pn"
end
.endc
.end
