gate: the control logic on transistors beside the macro, at the fastest setting
* The logic's routed netlist (ip/gatvo_ctrl.sp, kit cells) drives the
* macro's en (lib/fixture_ctrl.inc: VENS is the SoC's request, run), at
* band 0 and V_CTRL 1.2 V, the ring's fastest setting, where clk_div2 is
* fastest and the logic's count of 86 edges is shortest (design review
* DR12). No trim: the setting is fixed.
* 1. The ring's frequency at that setting: awake from the balanced start
*    (run high from the operating point), 10 periods of v(outp) - v(outn)
*    in rising zero crossings from 30 ns, in a 50 ns run.
* 2. From sleep through a wake to a sleep (the second review of the plan,
*    case 1): rst_n low for the first 1 ns (the power-on reset: en low at
*    the operating point, the macro asleep, the count reset), run rising at
*    3 ns and falling 110 clk_div2 periods later (T = 2 / the ring's
*    frequency from run 1: ready comes at the 86th clk_div2 edge after en,
*    READY_EDGES in rtl/gatvo_ctrl.sv, and the other 24 T hold the ring's
*    growth from sleep and a few periods of clk_out), the run lasting
*    6 T + 1 ns more (en falls three to four T after run). Max step 20 ps
*    (about 65 points a period of the fastest ring at ss_cold).
* Prints
* - ready_ns: en's rise at the macro pin to ready's rise (at least 100: the
*   logic's rule, 100 ns certainly passed at the fastest divided clock);
* - gate_pulse_ratio: clk_out's shortest high or low time, from its first
*   rise to its last fall, over clk_div2's shortest high or low time
*   between those two instants (about 1: no runt);
* - en_after_gate_ns: clk_out's last fall to en's fall at the macro pin
*   (above 0: en drops only once the gate has closed);
* each only when its edges were found; and fring_mhz, gate_pulses (the
* number of clk_out pulses) and en_delay_ns (run's rise to en's rise at
* the macro pin, through the logic and the kit buffers) beside them.
.include lib/fixture_ctrl.inc
.include lib/balanced.inc
.control
let vhi = 0
let fr = 0
let tdv = 0
let trun = 3n
let trun2 = 3.2n
let tfall = 0
let tfall2 = 0
let tstop = 0
let kk = 0
let ncr = 0
let tprev = 0
let tfirst = 0
let tlast = 0
let gmin_out = 0
let gmin_div = 0
let gap = 0
let g_ready = 0
let g_en_rise = 0
let g_run_rise = 0
let g_en_fall = 0
let g_ok = 0
alter vb0s dc = 0
alter vb1s dc = 0
alter vb2s dc = 0
alter @vctl[pwl] = [ 0 1.2 1 1.2 ]
op
let vhi = v(vsup0)
destroy all
tran 20p 50n 0 20p
let vd = v(outp) - v(outn)
let xa = 0
let xb = 0
meas tran xa when vd=0 rise=1 td=30n
meas tran xb when vd=0 rise=11 td=30n
if xb > xa
  let fr = 10/(xb - xa)/1e6
end
destroy all
if fr > 0
  let tdv = 2/(fr*1e6)
  let tfall = trun + 110*tdv
  let tfall2 = tfall + 0.2n
  let tstop = tfall + 6*tdv + 1n
  alter @vrsts[pwl] = [ 0 0 1n 0 1.2n $&vhi ]
  alter @vens[pwl] = [ 0 0 $&trun 0 $&trun2 $&vhi $&tfall $&vhi $&tfall2 0 ]
  tran 20p $&tstop 0 20p
  let half = vhi/2
  let xa = 0
  let xb = 0
  let xc = 0
  let xd = 0
  let xe = 0
  meas tran xa when v(en)=half rise=1
  meas tran xb when v(ready)=half rise=1
  meas tran xc when v(en)=half fall=1
  meas tran xd when v(clk_out)=half fall=LAST
  meas tran xe when v(run)=half rise=1
  let g_en_rise = xa
  let g_ready = xb
  let g_en_fall = xc
  let tlast = xd
  let g_run_rise = xe
  let ncr = 0
  let kk = 1
  while kk <= 80
    let xr = 0
    meas tran xr when v(clk_out)=half cross=$&kk
    if xr > 0 & xr <= tlast
      if kk = 1
        let tfirst = xr
      else
        let gap = xr - tprev
        if kk = 2 | gap < gmin_out
          let gmin_out = gap
        end
      end
      let tprev = xr
      let ncr = kk
      let kk = kk + 1
    else
      let kk = 81
    end
  end
  if ncr >= 4 & tlast > tfirst
    let kk = 1
    while kk <= 120
      let xu = 0
      meas tran xu when v(clk_div2)=half cross=$&kk td=$&tfirst
      if xu > 0 & xu <= tlast
        if kk > 1
          let gap = xu - tprev
          if kk = 2 | gap < gmin_div
            let gmin_div = gap
          end
        end
        let tprev = xu
        let kk = kk + 1
      else
        let kk = 121
      end
    end
    if gmin_div > 0
      let g_ok = 1
    end
  end
  destroy all
end
echo "fring_mhz = $&fr"
if g_en_rise > 0 & g_run_rise > 0
  let gap = (g_en_rise - g_run_rise)*1e9
  echo "en_delay_ns = $&gap"
end
if g_en_rise > 0 & g_ready > g_en_rise
  let g_ready = (g_ready - g_en_rise)*1e9
  echo "ready_ns = $&g_ready"
end
if g_ok = 1
  let gap = gmin_out/gmin_div
  echo "gate_pulse_ratio = $&gap"
end
if tlast > 0
  let gap = floor(ncr/2)
  echo "gate_pulses = $&gap"
end
if g_en_fall > 0 & tlast > 0
  let gap = (g_en_fall - tlast)*1e9
  echo "en_after_gate_ns = $&gap"
end
.endc
.end
