loop: phase margin of the replica-bias loop, broken at vbn
* The macro's blocks as in ip/gatvo.sp, but the replica loop is broken
* between the OTA's output (vbn, which also drives the ring tails, the
* converter's tail, the sleep switch and Cbn) and the replica half cell's
* tail gate (vbnr): LBRK closes it at dc, CBRK injects ac 1 V at vbnr. A
* second replica half cell with its gate on vbn (output unused) keeps the
* gate load that the broken-out one takes from vbn. H = v(vbn)/v(vbnr) is
* the return ratio; negative feedback has H(0) real and negative, and the
* loop gain is T = -H. Phase of T is unwrapped from dc; PM = 180 + phase(T)
* at |T| = 1. For V_CTRL 0.4 to 1.2 V in 0.2 V steps it prints the dc loop
* gain, the phase margin and the regulation error v(rep) - v(vbp) at the
* operating point; pm_deg is the least PM, printed only if at every point
* the loop is negative at dc with at least 20 dB and has one crossover
* (design review DR7). ugf_mhz, printed with it, is the least crossover
* frequency over the same points (the loop's bandwidth, for the datasheet).
.include ../ip/v2i.sp
.include ../ip/replica_bias.sp
.include ../ip/ring.sp
.include ../ip/cml2cmos.sp
.include ../ip/enable.sp
VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VCTL vcs 0 0.8
RCTL vcs vctrl 10k
VENS ens 0 {vdd}
XBEN ens 0 0 VDD VDD en sky130_fd_sc_hd__buf_2
XV2I VDD 0 vctrl eni enb pre vbp v2i
XOTA VDD 0 rep vbp vbp preb vbn replica_ota
XHALF VDD 0 vbp vbnr vcas rep replica_half
XHLD VDD 0 vbp vbn vcas repd replica_half
* the cascode bias, as in replica_bias
XMVP vcas vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15
XMVN vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XRING VDD 0 vbp vbn vcas 0 0 0 o1p o1n o2p o2n o3p o3n o4p o4n ring
XCML VDD 0 o4p o4n vbn eni clk clk_div2 cml2cmos
XEN VDD 0 en eni enb pre preb vbp vbn enable
XLCK clk 0 0 VDD VDD lck sky130_fd_sc_hd__buf_4
XLDV clk_div2 0 0 VDD VDD ldv sky130_fd_sc_hd__buf_4
CLCK clk 0 20f
CLDV clk_div2 0 20f
LBRK vbn vbnr 1e9
CBRK vbnr vinj 1
VINJ vinj 0 dc 0 ac 1
.control
let pmin = 1000
let okall = 1
let k = 0
let vc = 0
let g0 = 0
let ph0 = 0
let pm = 0
let ncross = 0
let regmv = 0
let fcx = 0
let ugfmin = 1e15
while k < 5
  let vc = 0.4 + 0.2*k
  alter vctl dc = $&vc
  op
  let regmv = (v(rep) - v(vbp))*1000
  destroy all
  ac dec 40 1k 10g
  let t = -v(vbn)/v(vbnr)
  let mag = abs(t)
  let ph = unwrap(cph(t))*180/pi
  let g0 = 20*log10(mag[0])
  let ph0 = ph[0]
  let npts = length(mag)
  let ncross = 0
  let pm = 0
  let fcx = 0
  let i = 1
  while i < npts
    if mag[i-1] >= 1
      if mag[i] < 1
        let ncross = ncross + 1
        let pm = 180 + ph[i-1] + (ph[i] - ph[i-1])*(mag[i-1] - 1)/(mag[i-1] - mag[i])
        let fcx = real(frequency[i-1]) + real(frequency[i] - frequency[i-1])*(mag[i-1] - 1)/(mag[i-1] - mag[i])
      end
    end
    let i = i + 1
  end
  destroy all
  echo "lp$&k vctrl $&vc dc_gain_db $&g0 phase_dc_deg $&ph0 crossings $&ncross pm $&pm reg_err_mv $&regmv"
  let point_ok = 1
  if abs(ph0) > 10
    let point_ok = 0
  end
  if g0 < 20
    let point_ok = 0
  end
  if ncross <> 1
    let point_ok = 0
  end
  if point_ok = 0
    let okall = 0
  else
    if pm < pmin
      let pmin = pm
    end
    if fcx < ugfmin
      let ugfmin = fcx
    end
  end
  let k = k + 1
end
if okall = 1
  echo "pm_deg = $&pmin"
  let ugfmin = ugfmin/1e6
  echo "ugf_mhz = $&ugfmin"
else
  echo "loop_ok = 0"
end
.endc
.end
