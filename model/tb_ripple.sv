// tb_ripple: period jitter of the model under supply ripple, for the
// datasheet (make model-sweep). The record is too long for transistors:
// ten ripple periods at 1 MHz are 4000 ring periods.
// +band=B picks the band; V_CTRL is set by bisection on the model's own
// f_hz to +f_mhz=F (default 400) at the corner's VDD (VDD0 of the
// parameters). Then for each line "amp_mv freq_mhz" of +cases=FILE it wakes
// the model, waits until it has settled and 300 ns more, takes the rising
// edges of outp over ten ripple periods (at least 200 ring periods), and
// prints
//   ripple AMP_MV FREQ_MHZ PJ_PS
// where PJ is the sample deviation over M-1 of t(n+1) - t(n) - T, T the
// mean period (the specification's period jitter).
`timescale 1ns / 1fs

module tb_ripple;
  `include "gatvo_vco_params.svh"
  logic       en = 1'b0;
  logic [2:0] band = 3'd0;
  real        vctrl = 0.8, vdd = VDD0, temp_c = T0;
  real        ripple_v = 0.0, ripple_hz = 25e6;
  logic       outp, outn, clk, clk_div2, settled;
  real        f_hz;

  gatvo_vco dut (.*);

  string path;
  int fd, n, b, m, count;
  real target, lo, hi, amp, fr, t_prev, t_now, sum, sumsq, per, mean, sd;
  real periods [$];

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
    if (!$value$plusargs("band=%d", b)) b = 0;
    if (!$value$plusargs("f_mhz=%f", target)) target = 400.0;
    band = b[2:0];
    lo = 0.4;
    hi = 1.2;
    repeat (50) begin
      vctrl = 0.5 * (lo + hi);
      #1;
      if (f_hz > target * 1e6) hi = vctrl; else lo = vctrl;
    end
    $display("setting band %0d vctrl_v %.6f f_mhz %.4f", b, vctrl, f_hz / 1e6);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (1) begin
      n = $fscanf(fd, "%f %f", amp, fr);
      if (n != 2) break;
      en = 1'b0;
      ripple_v = amp * 1e-3;
      ripple_hz = fr * 1e6;
      #50;
      en = 1'b1;
      wait (settled);
      #300;
      count = $rtoi(10.0 * target / fr) + 1;
      if (count < 201) count = 201;
      periods.delete();
      @(posedge outp);
      t_prev = $realtime;
      repeat (count) begin
        @(posedge outp);
        t_now = $realtime;
        periods.push_back(t_now - t_prev);
        t_prev = t_now;
      end
      m = periods.size();
      sum = 0.0;
      foreach (periods[k]) sum += periods[k];
      mean = sum / m;
      sumsq = 0.0;
      foreach (periods[k]) sumsq += (periods[k] - mean) ** 2;
      sd = $sqrt(sumsq / (m - 1));
      $display("ripple %.3f %.6f %.6f", amp, fr, sd * 1e3);
    end
    $fclose(fd);
    $finish;
  end
endmodule
