cml2cmos block bench: the converter behind one ring stage, 400 MHz to 2 GHz, and asleep
* The converter's VDD comes from {vdd} through 1 ohm on its own source, so
* that i(VBLK) is the block's current alone; the driver, the bias, the enable
* buffer and the loads' own supply run from VDR.
* Runs: 400 MHz (duty, frequencies, current, edges); 1.2 GHz, above the
* ring's fastest at ss 1.62 V -20 C; 2 GHz, the ring's fastest at ff 1.98 V
* 85 C (the ring at band 0 with a 350 uA tail, biased as below, ran at
* 0.96 GHz at ss -20 C, 1.31 GHz at tt and 1.70 GHz at ff 85 C); sleep, en
* low for 1 us, current averaged from 200 ns to 1 us after en falls.
* Figures with no suffix are at 400 MHz; _1200 and _2000 are the fast runs.
* Run: signoff sim signoff/gatvo.toml cml_block --corner C [--samples 10].
* The driver's bias is a 300 uA tail; the macro's ring runs near 90 uA a
* tail at the 400 MHz setting at tt and 223 uA at V_CTRL 1.2 V (operating-
* point runs of 2026-12-25), so this bench stands for the upper part of
* that range; the whole-macro benches (osc, duty) judge the rows.
.include ../../ip/delay_cell.sp
.param fin=400e6 ibias=300u cnode=70f tsl=1
VBLK vblk 0 {vdd}
RBLK vblk VDD 1
VDR vdr 0 {vdd}
VHALF hlf 0 {vdd/2}
* bias, standing for the replica loop: vbn from a diode-connected copy of
* the ring's tail (W = 100 um, L = 0.5 um) fed by ibias; vcas from a 4/0.5
* diode at 0.16 ibias (as ip/replica_bias.sp sets it); vbp from two
* diode-connected copies of the ring's 10 um loads carrying the same current
* (a half cell with the whole tail on one side: its low level is vbp).
IB vdr vbn PWL(0 0 0.5n {ibias} {tsl} {ibias} {tsl+1n} 0)
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XBR vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
IVC vdr vcas PWL(0 0 0.5n {0.16*ibias} {tsl} {0.16*ibias} {tsl+1n} 0)
XVC vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP1 vbp vbp vdr vdr sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBP2 vbp vbp vdr vdr sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* en through a kit buffer; in sleep the macro's enable block pulls vbn to
* VSS (here an nfet on enb) and the bias current stops
VENR enr 0 PWL(0 0 1n 0 1.1n {vdd} {tsl} {vdd} {tsl+0.1n} 0)
XBEN enr 0 0 vdr vdr en sky130_fd_sc_hd__buf_1
XBENB en 0 0 vdr vdr enb sky130_fd_sc_hd__inv_1
XSW vbn enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver: a ring stage (the ring's own delay cell) fed with sines of the
* ring's swing, so that inp/inn carry CML with the ring's levels and edges;
* the sines stop when the bench goes to sleep, as the ring does
BSP sp 0 V = {vdd-0.45} + 0.45*sin(6.283185307*{fin}*time)*u({tsl}-time)
BSN sn 0 V = {vdd-0.45} - 0.45*sin(6.283185307*{fin}*time)*u({tsl}-time)
XDRV vdr 0 vbp vbn vcas sp sn inp inn delay_cell
* the rest of a ring node: the next stage's pair gates and the band bank
* switched in at a mid band, about 100 fF in all with the cell's own
* (cnode = 70 fF); at band 0, for the fast runs, 20 fF
CNP inp 0 {cnode}
CNN inn 0 {cnode}
XDUT VDD 0 inp inn vbn en clk clk_div2 cml2cmos
* loads: a buf_4 input plus 20 fF on each output
XLC clk 0 0 vdr vdr lc sky130_fd_sc_hd__buf_4
XLD clk_div2 0 0 vdr vdr ld sky130_fd_sc_hd__buf_4
CLC clk 0 20f
CLD clk_div2 0 20f
.control
save v(clk) v(clk_div2) v(inp) v(inn) v(hlf) i(VBLK)
foreach tag 400 1200 2000
if $tag = 400
  set sfx = ""
  let tstop = 62n
  let tw = 20n
  let tmx = 10p
else
  set sfx = "_$tag"
  let fr = $tag*1e6
  alterparam fin=$&fr
  alterparam ibias=350u
  alterparam cnode=20f
  reset
  let tstop = 30n
  let tw = 10n
  let tmx = 2p
end
tran 1p $&tstop 0 $&tmx
* clk crossings of VDD/2, linearly interpolated between time points
let vh = v(hlf)[0]
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let a0 = v(clk)[0,n-2]
let a1 = v(clk)[1,n-1]
let da = a1 - a0
let ta = t0 + (vh - a0)*(t1 - t0)/(da + (da eq 0))
let ra = (a1 gt vh) * (a0 le vh) * (ta ge tw) * (ta le tstop)
let fa = (a1 le vh) * (a0 gt vh)
* the window runs from the first to the last rise in it, an even number of
* clk periods, so that clk_div2 counts to exactly half over the same window
let tfirst = vecmin(ta*ra + 1*(1 - ra))
let tlast = vecmax(ta*ra)
let np = mean(ra)*length(ra) - 1
if np - 2*floor(np/2) > 0.5
  let tlast = vecmax(ta*ra*(ta lt tlast))
  let np = np - 1
end
let ra = ra * (ta le tlast)
* fewer than two clk periods in the window: clk does not run, and every
* figure of this run reads 0
let live = np ge 2
if live < 0.5
  let np = 0
  let tfirst = tw
  let tlast = tstop
end
let fw = fa * (ta gt tfirst) * (ta lt tlast)
let nf = mean(fw)*length(fw)
* high time summed over the window: falls minus the rises before them
let hi = mean(fw*ta)*length(fw) - (mean(ra*ta)*length(ra) - tlast)
let duty = live*100*hi/(tlast - tfirst)
let fclk = np/(tlast - tfirst)/1e6
* clk_div2 rises counted in the same window
let b0 = v(clk_div2)[0,n-2]
let b1 = v(clk_div2)[1,n-1]
let db = b1 - b0
let tb = t0 + (vh - b0)*(t1 - t0)/(db + (db eq 0))
let rb = (b1 gt vh) * (b0 le vh) * (tb ge tfirst) * (tb lt tlast)
let nd = mean(rb)*length(rb)
let nd = live*nd
let fdiv = nd/(tlast - tfirst)/1e6
meas tran i_run$sfx avg i(VBLK) from=$&tfirst to=$&tlast
meas tran clk_lo$sfx min v(clk) from=$&tfirst to=$&tlast
meas tran clk_hi$sfx max v(clk) from=$&tfirst to=$&tlast
meas tran v_in_low$sfx min v(inp) from=$&tfirst to=$&tlast
meas tran v_in_high$sfx max v(inp) from=$&tfirst to=$&tlast
let idd = -1e6*i_run$sfx
echo "duty_pct$sfx = $&duty"
echo "f_clk_mhz$sfx = $&fclk"
echo "f_div_mhz$sfx = $&fdiv"
echo "clk_periods$sfx = $&np"
echo "clk_falls$sfx = $&nf"
echo "div_rises$sfx = $&nd"
echo "idd_ua$sfx = $&idd"
if $tag = 400
* 10-90% edges of clk, one of each in the window (the rise found from a
* quarter period after a rise's middle, when clk is low)
  let v10 = 0.2*vh
  let v90 = 1.8*vh
  let trd = tfirst + 0.75*(tlast - tfirst)/np
  meas tran t_rise trig v(clk) val=$&v10 rise=1 td=$&trd targ v(clk) val=$&v90 rise=1 td=$&trd
  meas tran t_fall trig v(clk) val=$&v90 fall=1 td=$&tfirst targ v(clk) val=$&v10 fall=1 td=$&tfirst
  let trise = 1e12*t_rise
  let tfall = 1e12*t_fall
  echo "clk_rise_ps = $&trise"
  echo "clk_fall_ps = $&tfall"
* the same for clk_div2, one rise and one fall after the window opens
  meas tran td_rise trig v(clk_div2) val=$&v10 rise=1 td=$&tfirst targ v(clk_div2) val=$&v90 rise=1 td=$&tfirst
  meas tran td_fall trig v(clk_div2) val=$&v90 fall=1 td=$&tfirst targ v(clk_div2) val=$&v10 fall=1 td=$&tfirst
  let drise = 1e12*td_rise
  let dfall = 1e12*td_fall
  echo "div_rise_ps = $&drise"
  echo "div_fall_ps = $&dfall"
end
end
* ---- sleep: 400 MHz for 19 ns, then en low for 1 us ----
alterparam fin=400e6
alterparam ibias=300u
alterparam cnode=70f
alterparam tsl=20n
reset
tran 0.5n 1.02u
meas tran i_sleep avg i(VBLK) from=220n to=1.02u
meas tran v_clk_sleep find v(clk) at=1.02u
meas tran v_div_sleep find v(clk_div2) at=1.02u
let ipd = -1e9*i_sleep
echo "idd_sleep_na = $&ipd"
.endc
.end
