// tb_reset: gatvo_ctrl's reset in Icarus Verilog, the RTL alone.
//
// Five copies of the logic start from time 0 with every register unknown,
// each under its own reset (rst_n unknown, then low for 20 ns, then high):
//   stopped_run0   clk_div2 held low (the macro asleep), run low throughout
//   stopped_run1   clk_div2 held low during reset, run high; after reset
//                  clk_div2 runs while en is high, as the macro's would
//   stopped_runx   clk_div2 held low, run unknown during reset, then low
//   running_run0   clk_div2 running at 1.35 ns during reset and after, run low
//   running_run1   clk_div2 running during reset and after, run high
// Outputs en, ready and clk_out are sampled 1, 10, 100, 300 and 600 ns after
// rst_n rises (ready, at 86 clk_div2 edges, comes near 120 ns where the clock
// runs); each sample of an output that is X or Z counts one. While rst_n is
// low, en, ready and clk_out are sampled too (en must be low whatever run
// is). Prints unknown_outputs, unknown_in_reset, high_in_reset, samples and
// ready_after_reset (copies whose ready rose after reset; the two with
// run high).
`timescale 1ns / 1ps

module tb_reset;
  localparam int N = 5;
  localparam real T_CLK = 1.35;

  logic [N-1:0] rst_n, run, en, ready, clk_out;
  logic         clk_run;

  // the clock of the copies that run it throughout
  initial clk_run = 1'b0;
  always #(T_CLK / 2.0) clk_run = ~clk_run;

  // stopped copies: clk_div2 low in reset, and running only while en is high
  // after it (the macro's divider runs only then)
  wire [N-1:0] clk_div2;
  assign clk_div2[0] = 1'b0;
  assign clk_div2[1] = (rst_n[1] === 1'b1 && en[1] === 1'b1) ? clk_run : 1'b0;
  assign clk_div2[2] = 1'b0;
  assign clk_div2[3] = clk_run;
  assign clk_div2[4] = clk_run;

  for (genvar i = 0; i < N; i++) begin : g_dut
    gatvo_ctrl u_ctrl (
      .clk_div2 (clk_div2[i]),
      .rst_n    (rst_n[i]),
      .run      (run[i]),
      .en       (en[i]),
      .ready    (ready[i]),
      .clk_out  (clk_out[i])
    );
  end

  int unknown_outputs = 0, unknown_in_reset = 0, high_in_reset = 0, samples = 0;
  int ready_after_reset = 0;

  function automatic int n_unknown(input logic v);
    return (v !== 1'b0 && v !== 1'b1) ? 1 : 0;
  endfunction

  task automatic sample_after();
    for (int i = 0; i < N; i++) begin
      unknown_outputs += n_unknown(en[i]) + n_unknown(ready[i]) + n_unknown(clk_out[i]);
      samples += 3;
    end
  endtask

  task automatic sample_in_reset();
    for (int i = 0; i < N; i++) begin
      unknown_in_reset += n_unknown(en[i]) + n_unknown(ready[i]) + n_unknown(clk_out[i]);
      high_in_reset += (en[i] === 1'b1) + (ready[i] === 1'b1) + (clk_out[i] === 1'b1);
    end
  endtask

  logic [N-1:0] ready_seen = '0;
  always @(posedge ready[0]) ready_seen[0] = 1'b1;
  always @(posedge ready[1]) ready_seen[1] = 1'b1;
  always @(posedge ready[2]) ready_seen[2] = 1'b1;
  always @(posedge ready[3]) ready_seen[3] = 1'b1;
  always @(posedge ready[4]) ready_seen[4] = 1'b1;

  initial begin
    rst_n  = 'x;
    run[0] = 1'b0;  // stopped_run0
    run[1] = 1'b1;  // stopped_run1
    run[2] = 1'bx;  // stopped_runx
    run[3] = 1'b0;  // running_run0
    run[4] = 1'b1;  // running_run1
    #1;
    rst_n = '0;
    #10;
    sample_in_reset();
    #9.3;
    sample_in_reset();
    run[2] = 1'b0;  // the unknown request settles before reset ends
    #0.7;
    rst_n = '1;
    ready_seen = '0;
    #1;   sample_after();
    #9;   sample_after();
    #90;  sample_after();
    #200; sample_after();
    #300; sample_after();
    for (int i = 0; i < N; i++) ready_after_reset += ready_seen[i];
    $display("samples = %0d", samples);
    $display("unknown_in_reset = %0d", unknown_in_reset);
    $display("high_in_reset = %0d", high_in_reset);
    $display("ready_after_reset = %0d", ready_after_reset);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
