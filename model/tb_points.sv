// tb_points: the model at a list of settings, for the model bench.
// Reads +points=FILE, one setting a line: band vctrl_v vdd_v temp_c. For
// each, wakes the model (en low 50 ns, then high), waits until it says it
// has settled and 300 ns more, then times 20 periods of outp from
// rising edge to rising edge and prints
//   point K f_edges_hz f_equation_hz
// (the frequency of the edges, and the model's own f_hz output).
`timescale 1ns / 1fs

module tb_points;
  logic       en = 1'b0;
  logic [2:0] band = 3'd0;
  real        vctrl = 0.8, vdd = 1.8, temp_c = 27.0;
  real        ripple_v = 0.0, ripple_hz = 25e6;
  logic       outp, outn, clk, clk_div2, settled;
  real        f_hz;

  gatvo_vco dut (.*);

  string path;
  int fd, n, k, b;
  real v, s, t, t0, t1;

  initial begin
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    k = 0;
    while (1) begin
      n = $fscanf(fd, "%d %f %f %f", b, v, s, t);
      if (n != 4) break;
      en = 1'b0;
      band = b[2:0];
      vctrl = v;
      vdd = s;
      temp_c = t;
      #50;
      en = 1'b1;
      wait (settled);
      #300;  // the wake error down to exp(-300 ns / TAU), far under 1e-3
      @(posedge outp);
      t0 = $realtime;
      repeat (20) @(posedge outp);
      t1 = $realtime;
      $display("point %0d %.9e %.9e", k, 20.0 / ((t1 - t0) * 1e-9), f_hz);
      k++;
    end
    $fclose(fd);
    $finish;
  end
endmodule
