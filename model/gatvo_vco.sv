// gatvo_vco: real-number model of the Gatvo macro (ip/gatvo.sp).
//
// The period follows the circuit's own chain:
//   1. the converter (v2i): a source-degenerated nfet, V_CTRL to current,
//        I_ctl = IS ln^2(1 + exp((V_CTRL - VT - I_ctl RS) / (2 n UT))) h(m)
//      (the EKV form, strong and weak inversion in one, solved for I_ctl),
//      h(m) = 1 / (1 + exp(-m)), m = (VDD - Vsw - V_CTRL + VTC) / VHS: the
//      upper (cascode) device's headroom, its drain vbp = VDD - Vsw against
//      its gate, which bends the current at the top of the range at low
//      VDD; plus the offset reference's current IOFF: I = I_ctl + IOFF, times
//      (1 + KI (VDD - VDD0)), the rest of the supply slope;
//   2. the loads (the replica loop sets the ring's low level to vbp): the
//      diode-connected symmetric load carries I at its swing
//        Vsw = VTP + sqrt(2 I / BETAP)        (square law, Vsw = VDD - vbp);
//   3. the ring: four stages, each a node capacitance charged by the tail
//      current over the swing, with u = Vsw - VSW0 and dv = VDD - VDD0:
//        C(band) = CB[band] (1 + KB1[band] u + KB2[band] u^2)
//        f       = I / (2 N Vsw C(band)) * (1 + (KF1 + KFU u) dv + KF2 dv^2)
//      C is the capacitance that the charge law f = I / (2 N Vsw C) sees,
//      each band's own: the drawn bank is not binary in its effect (its
//      bits interact: band 3 adds 11.5% less period than bands 1 and 2
//      add alone, summed; ring block runs at tt, V_CTRL 0.9 V), and its part moves
//      with the swing differently from the node's own; KF1, KFU and KF2
//      take the ring's own supply dependence (its tails' headroom, which
//      moves with the swing) beyond what the bias carries;
//   4. temperature: UT = k T / q, VT and VTP move by KVT and KVTP per C,
//      IS with mobility as T^-1.5, IOFF by KOFF per C.
// Supply ripple is a sinusoid on VDD, ripple_v peak at ripple_hz; each half
// period is taken at the supply of its own start (the static slope of
// steps 1 to 3: the dynamic 25 MHz path through the tails' Cgd, which the
// transistor jitter bench sees, is not in this model).
// Wake: en low holds the ring (outp = outn = 1, as the ring's nodes sit at
// VDD), clk high and clk_div2 low (the divider in reset). The core's own
// enable (en_core, the enable block's eni) falls with en and rises with en,
// but never sooner than TSLEEP after en's last fall: the enable block holds
// the core asleep that long after any en low pulse, so that its sleep
// reset completes. After en_core rises the first edge comes after TSTART, and the frequency approaches its settled
// value as f * (1 - ERR0 * exp(-t / TAU)) (ERR0 < 0: from above); settled
// rises once that error is under 1% either way. TSTART, TAU and ERR0 come
// (TSLEEP from a run of the whole macro with a short en low pulse, the
// rest) from a wake run of the whole macro at the corner: its first edge, its 1%
// settle time and the mean size of its period error before that; the
// macro's wake is no single exponential (a preset phase with long periods,
// then short ones as the preset lets go), and the model keeps only those.
// The parameters are in gatvo_vco_params.svh, generated for one corner by
// the model bench from block runs at that corner (model/params/).
`timescale 1ns / 1fs

module gatvo_vco (
  input  logic       en,
  input  logic [2:0] band,
  input  real        vctrl,      // V
  input  real        vdd,        // V, the dc supply
  input  real        temp_c,     // degrees C
  input  real        ripple_v,   // peak of a sinusoidal ripple on vdd, V
  input  real        ripple_hz,  // its frequency, Hz
  output logic       outp,
  output logic       outn,       // the ring's stage 4, as logic
  output logic       clk,        // the converter's output (high while en is low)
  output logic       clk_div2,   // clk divided by two (low while en is low)
  output real        f_hz,       // settled frequency at the present inputs, no ripple
  output logic       settled     // 1 once every period is within 1% of its settled value
);
  `include "gatvo_vco_params.svh"

  localparam real K_Q = 8.617333e-5;  // Boltzmann over charge, V/K
  localparam real N_STAGES = 4.0;

  // Step 1: the converter's current at V_CTRL, supply vs and temperature t.
  function automatic real i_conv(input real v, input real vs, input real t);
    real ut, vt, is_t, ioff, lo, hi, mid, g, m;
    ut = K_Q * (t + 273.15);
    vt = VT + KVT * (t - T0);
    is_t = IS * ((t + 273.15) / (T0 + 273.15)) ** (-1.5) * (ut / (K_Q * (T0 + 273.15))) ** 2;
    ioff = IOFF * (1.0 + KOFF * (t - T0));
    // I_ctl solves I = IS ln^2(1 + exp((v - vt - I RS)/(2 n ut))) h(m), the
    // upper device's headroom h(m) = 1 / (1 + exp(-m)) with
    // m = (VDD - Vsw(I + IOFF) - v + VTC) / VHS (its drain, vbp, against
    // its gate less VTC): the right side falls as I rises, so bisection
    // between 0 and v/RS finds it
    lo = 0.0;
    hi = v / RS;
    for (int k = 0; k < 60; k++) begin
      mid = 0.5 * (lo + hi);
      m = (vs - swing(mid + ioff, t) - v + VTC) / VHS;
      if (m > 50.0) m = 50.0;
      g = is_t * ln1pexp((v - vt - mid * RS) / (2.0 * NSLOPE * ut)) ** 2 / (1.0 + $exp(-m));
      if (g > mid) lo = mid; else hi = mid;
    end
    return (0.5 * (lo + hi) + ioff) * (1.0 + KI * (vs - VDD0));
  endfunction

  function automatic real ln1pexp(input real x);
    return (x > 30.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  // Step 2: the swing at which the loads carry the current i.
  function automatic real swing(input real i, input real t);
    return VTP + KVTP * (t - T0) + $sqrt(2.0 * i / BETAP);
  endfunction

  // Step 3: the ring's frequency.
  function automatic real freq(input real v, input logic [2:0] b, input real vs, input real t);
    real i, vsw, u, c, dv;
    i = i_conv(v, vs, t);
    vsw = swing(i, t);
    u = vsw - VSW0;
    c = CB[b] * (1.0 + KB1[b] * u + KB2[b] * u * u);
    dv = vs - VDD0;
    return i / (2.0 * N_STAGES * vsw * c) * (1.0 + (KF1 + KFU * u) * dv + KF2 * dv * dv);
  endfunction

  localparam real PI = 3.14159265358979;

  real t_en;        // time of en_core's last rise, ns
  real t_fall;      // time of en's last fall, ns
  logic en_core;    // the core's enable: en, held low TSLEEP after each fall
  real f_now;       // frequency of the half period being timed, Hz
  real err;         // wake error of that half period

  always_comb f_hz = freq(vctrl, band, vdd, temp_c);

  // the least sleep
  initial begin
    t_fall = -1.0e9;
    en_core = en;
  end
  always @(negedge en) begin
    t_fall = $realtime;
    en_core = 1'b0;
  end
  always @(posedge en) begin
    // (to within the time precision, 1 fs, so that the wait never rounds to 0)
    while (en && $realtime < t_fall + TSLEEP - 1.0e-6)
      #(t_fall + TSLEEP - $realtime);
    if (en) en_core = 1'b1;
  end

  initial begin
    outp = 1'b1;
    outn = 1'b1;
    settled = 1'b0;
    t_en = 0.0;
    forever begin
      if (!en_core) begin
        outp = 1'b1;
        outn = 1'b1;
        settled = 1'b0;
        @(posedge en_core);
        t_en = $realtime;
        #(TSTART);
        outp = 1'b0;
      end
      // one half period, timed at the supply of its start
      err = ERR0 * $exp(-($realtime - t_en - TSTART) / TAU);
      f_now = freq(vctrl, band,
                   vdd + ripple_v * $sin(2.0 * PI * ripple_hz * $realtime * 1e-9), temp_c)
              * (1.0 - err);
      if (err < 0.01 && err > -0.01) settled = 1'b1;
      fork : half
        #(0.5e9 / f_now);
        @(negedge en_core);
      join_any
      disable half;
      if (en_core) begin
        outp = ~outp;
        outn = ~outp;
      end
    end
  end

  // the converter and the divide-by-two (held in reset while en_core is low)
  always_comb clk = en_core ? outp : 1'b1;
  always_ff @(posedge clk or negedge en_core)
    if (!en_core) clk_div2 <= 1'b0;
    else clk_div2 <= ~clk_div2;
endmodule
