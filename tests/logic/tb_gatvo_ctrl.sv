// tb_gatvo_ctrl: self-checking bench of gatvo_ctrl driving the real-number
// model of the macro (gatvo_vco), in Verilator (--binary --timing).
//
// A fixed seed draws REQUESTS clock requests: run high for a random time
// (from a pulse shorter than the ring's start to well past ready), then low
// for a random time (from a glitch shorter than a clk_div2 period, through a
// wake during the sleep sequence, to a whole sleep). The requests run in four
// blocks of the macro's settings, changed only while en is low: band 0 at
// V_CTRL 1.2 V (the fastest), band 3 at 0.85 V, band 7 at 0.4 V (the
// slowest), and band 0 at 1.2 V under 100 mV of 25 MHz supply ripple. Reset
// comes first: held with run low, then with run high, then released.
//
// Checks (each evaluated one femtosecond after the event, once every signal
// of that time step has settled; each failure is counted and the first few
// printed):
//   pulse       every clk_out high and low time at least clk_div2's own,
//               one ring period (1 / f_hz), less PULSE_TOL
//   settled     ready rises only while the model says settled
//   ready_en    ready rises only while en is high, and has fallen at an
//               earlier time step whenever en falls
//   ready_count ready rises no earlier than READY_MIN clk_div2 rising edges,
//               and no earlier than 100 ns, after en rose
//   en_rise     en is high in the time step where run rises (risen in that
//               very step, or high already)
//   en_fall     when en falls, clk_out is low, fell at an earlier time step,
//               and did not rise at the latest clk_div2 edge
//   out_ready   clk_out toggles only while ready is high and rose at an
//               earlier time step
//   reset       en, ready and clk_out low while rst_n is low, whatever run
//               is; en follows run at once when rst_n rises
//   live_ready  ready is high once run has been high for four edges and en
//               has seen READY_LIVE edges (ready must come at all)
//   live_out    clk_out pulses at every edge once ready has been high for two
//               edges and run for four
//   live_sleep  no clk_div2 edge comes more than SLEEP_LIVE edges into a
//               sleep request (en must fall)
// Prints "name = number" lines: failures, checks, requests, wakes (en's
// rises), rewakes (run's rises while en was still high), ready_rises,
// clk_out_pulses, pulse_min_periods (the least clk_out high or low time, in
// ring periods 1 / f_hz), seed, and each block's ring frequency.
`timescale 1ns / 1fs

module tb_gatvo_ctrl;
  localparam int unsigned REQUESTS   = 200;
  localparam int unsigned BLOCKS     = 4;
  localparam int unsigned SEED       = 32'h5eed_0c7a;
  localparam real         FS         = 1.0e-6;  // one femtosecond, in ns
  // clk_div2's high and low times are one ring period each; the model's
  // periods after a wake are longer than the settled one, and 100 mV of
  // ripple shortened one by 0.7% (pulse_min_periods 0.9931, this bench on the
  // model's fitted tt parameters, 2026-12-26): 2% leaves room for that and for
  // the femtosecond grid.
  localparam real         PULSE_TOL  = 0.02;
  // ready's requirement, derived here from the same figures as the logic's:
  // the fastest ring 1476.3 MHz (band 0, 1.2 V, ff_hot; the CI run of
  // 2026-12-26) with 15% margin gives clk_div2 at most 848.9 MHz, a period
  // of at least 1.178 ns; 100 ns then needs 1 + ceil(100 / 1.178) = 86
  // rising edges.
  localparam int unsigned READY_MIN  = 86;
  localparam int unsigned READY_LIVE = 2 * READY_MIN;
  localparam int unsigned SLEEP_LIVE = 8;
  localparam real         T_WAKE_MIN = 100.0;  // ns
  localparam int unsigned PRINT_MAX  = 20;

  // the macro's inputs
  logic [2:0] band      = 3'd0;
  real        vctrl     = 1.2;
  real        vdd       = 1.8;
  real        temp_c    = 27.0;
  real        ripple_v  = 0.0;
  real        ripple_hz = 25.0e6;
  logic       outp, outn, clk, clk_div2, settled;
  real        f_hz;

  logic rst_n = 1'b0;
  logic run   = 1'b0;
  logic en, ready, clk_out;

  gatvo_vco u_vco (
    .en, .band, .vctrl, .vdd, .temp_c, .ripple_v, .ripple_hz,
    .outp, .outn, .clk, .clk_div2, .f_hz, .settled
  );

  gatvo_ctrl u_ctrl (
    .clk_div2, .rst_n, .run, .en, .ready, .clk_out
  );

  // ---------------------------------------------------------------- tally
  int unsigned failures = 0, checks = 0;
  int unsigned requests = 0, wakes = 0, rewakes = 0, ready_rises = 0, clk_out_pulses = 0;
  real pulse_min = 1.0e9;  // least clk_out high or low time over one ring period

  // the checks begin once time 0's initial values have settled
  bit started = 1'b0;
  initial #(0.5) started = 1'b1;

  function automatic void check(input bit ok, input string what);
    if (!started) return;
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINT_MAX)
        $display("FAIL %s at %.6f ns", what, $realtime);
    end
  endfunction

  // ------------------------------------------------------ event times (ns)
  real t_run_rise = -1.0, t_en_rise = -1.0, t_en_fall = -1.0;
  real t_ready_rise = -1.0, t_ready_fall = -1.0;
  real t_out_rise = -1.0, t_out_fall = -1.0, t_div2_rise = -1.0;
  int unsigned n_div2 = 0;     // clk_div2 rising edges since en rose
  int unsigned n_run_hi = 0;   // consecutive edges with run high
  int unsigned n_run_lo = 0;   // consecutive edges with run low
  int unsigned n_ready_hi = 0; // consecutive edges with ready high

  // Each check waits one femtosecond in a process of its own (fork ...
  // join_none), so that no monitor misses an event of the same time step.
  always @(posedge en) begin
    t_en_rise = $realtime;
    n_div2 = 0;
    wakes++;
  end

  always @(negedge en) begin
    t_en_fall = $realtime;
    fork
      begin
        automatic real t = $realtime;
        #(FS);
        check(ready == 1'b0 && t_ready_fall < t && t_ready_fall >= t_ready_rise,
              "ready_en: en fell with ready high, or ready fell in the same step");
        check(clk_out == 1'b0 && t_out_fall < t,
              "en_fall: en fell with clk_out high, or clk_out fell in the same step");
        check(t_out_rise < 0.0 || t_out_rise < t_div2_rise,
              "en_fall: clk_out rose at the last clk_div2 edge before en fell");
      end
    join_none
  end

  always @(posedge run) begin
    t_run_rise = $realtime;
    if (en && t_en_rise < $realtime) rewakes++;  // back before en fell
    if (rst_n) fork
      begin
        automatic real t = $realtime;
        #(FS);
        check(en == 1'b1 && (t_en_rise == t || (t_en_rise < t && t_en_fall < t_en_rise)),
              "en_rise: en not high in the step where run rose");
      end
    join_none
  end

  always @(posedge rst_n) begin
    fork
      begin
        automatic real t = $realtime;
        #(FS);
        check(en == run && (!run || t_en_rise == t), "reset: en did not follow run as rst_n rose");
      end
    join_none
  end

  always @(posedge ready) begin
    t_ready_rise = $realtime;
    ready_rises++;
    fork
      begin
        automatic real t = $realtime;
        automatic int unsigned n = n_div2;
        #(FS);
        check(settled == 1'b1, "settled: ready rose before the model settled");
        check(en == 1'b1, "ready_en: ready rose while en low");
        check(n >= READY_MIN, $sformatf("ready_count: ready rose at edge %0d after en", n));
        check(t - t_en_rise >= T_WAKE_MIN, "ready_count: ready rose within 100 ns of en");
      end
    join_none
  end

  always @(negedge ready) t_ready_fall = $realtime;

  // clk_out: pulse widths against one ring period, and only within ready
  always @(clk_out) begin
    real w, tmin;
    tmin = (1.0 - PULSE_TOL) * 1.0e9 / f_hz;
    if (clk_out) begin
      w = $realtime - t_out_fall;
      if (t_out_fall >= 0.0) begin
        check(w >= tmin, $sformatf("pulse: clk_out low for %.4f ns, under %.4f", w, tmin));
        if (w * f_hz * 1.0e-9 < pulse_min) pulse_min = w * f_hz * 1.0e-9;
      end
      t_out_rise = $realtime;
      clk_out_pulses++;
    end else begin
      w = $realtime - t_out_rise;
      check(w >= tmin, $sformatf("pulse: clk_out high for %.4f ns, under %.4f", w, tmin));
      if (started && w * f_hz * 1.0e-9 < pulse_min) pulse_min = w * f_hz * 1.0e-9;
      t_out_fall = $realtime;
    end
    fork
      begin
        automatic real t = $realtime;
        #(FS);
        check(ready == 1'b1 && t_ready_rise < t,
              "out_ready: clk_out toggled with ready low, or ready rose in the same step");
      end
    join_none
  end

  // per edge: counts and the liveness checks
  always @(posedge clk_div2) begin
    t_div2_rise = $realtime;
    n_div2++;
    if (run) begin n_run_hi++; n_run_lo = 0; end
    else begin n_run_lo++; n_run_hi = 0; end
    if (ready) n_ready_hi++; else n_ready_hi = 0;
    check(n_run_lo <= SLEEP_LIVE, "live_sleep: en still high after a sleep request");
    if (n_run_hi >= 4 && n_div2 >= READY_LIVE)
      check(ready == 1'b1, "live_ready: ready not high long after en");
    if (n_run_hi >= 4 && n_ready_hi >= 2) fork
      begin
        #(FS);
        check(clk_out == 1'b1, "live_out: clk_out did not pulse with ready high");
      end
    join_none
  end

  // reset: outputs low while rst_n is low
  task automatic check_in_reset(input string when);
    #(FS);
    check(en == 1'b0 && ready == 1'b0 && clk_out == 1'b0, {"reset: an output high in reset, ", when});
  endtask

  // -------------------------------------------------------- random numbers
  logic [31:0] rng = SEED;

  function automatic real urand();  // uniform in [0, 1)
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return real'(rng) / 4294967296.0;
  endfunction

  function automatic real between(input real lo, input real hi);
    return lo + (hi - lo) * urand();
  endfunction

  // ---------------------------------------------------------------- stimulus
  task automatic set_block(input int unsigned b);
    case (b)
      0: begin band = 3'd0; vctrl = 1.2;  ripple_v = 0.0; end
      1: begin band = 3'd3; vctrl = 0.85; ripple_v = 0.0; end
      2: begin band = 3'd7; vctrl = 0.4;  ripple_v = 0.0; end
      default: begin band = 3'd0; vctrl = 1.2; ripple_v = 0.1; end
    endcase
  endtask

  real f_block[BLOCKS];

  // wait for en to fall after a sleep request, at most 2 us (the slowest
  // setting's start and a few edges take well under that)
  task automatic wait_sleep();
    fork : w
      wait (!en);
      #(2000.0);
    join_any
    disable w;
    check(!en, "live_sleep: en still high 2 us after a sleep request");
  endtask

  initial begin
    real t2, hi, lo, r;
    int unsigned per_block, b;
    per_block = REQUESTS / BLOCKS;

    // reset with the clock stopped: run low, then high, then released high
    rst_n = 1'b0;
    run = 1'b0;
    #20;
    check_in_reset("run low");
    run = 1'b1;
    #20;
    check_in_reset("run high");
    #5;
    rst_n = 1'b1;  // en must rise here (posedge rst_n check)
    #5;
    run = 1'b0;
    wait_sleep();
    #20;

    for (b = 0; b < BLOCKS; b++) begin
      // settings change only while the macro sleeps
      run = 1'b0;
      wait_sleep();
      #10;
      set_block(b);
      #1;
      f_block[b] = f_hz;
      t2 = 2.0e9 / f_hz;  // clk_div2's settled period, ns
      for (int unsigned k = 0; k < per_block; k++) begin
        r = urand();
        if (r < 0.15)      hi = between(0.1, 10.0);             // shorter than the start
        else if (r < 0.35) hi = between(0.0, 100.0) * t2;       // asleep again before ready
        else if (r < 0.55) hi = between(80.0, 110.0) * t2;      // round ready's edge
        else               hi = between(200.0, 280.0) * t2;     // well past ready
        r = urand();
        if (r < 0.10)      lo = between(0.01, 0.9) * t2;        // a glitch under a period
        else if (r < 0.35) lo = between(0.9, 5.0) * t2;         // back during the sleep sequence
        else if (r < 0.55) lo = between(5.0, 20.0) * t2;
        else               lo = between(20.0, 60.0) * t2;       // a whole sleep
        run = 1'b1;
        #(hi);
        run = 1'b0;
        #(lo);
        requests++;
      end
    end
    run = 1'b0;
    wait_sleep();
    #50;

    $display("requests = %0d", requests);
    $display("wakes = %0d", wakes);
    $display("rewakes = %0d", rewakes);
    $display("ready_rises = %0d", ready_rises);
    $display("clk_out_pulses = %0d", clk_out_pulses);
    $display("pulse_min_periods = %.6f", pulse_min);
    for (int unsigned i = 0; i < BLOCKS; i++)
      $display("f_block%0d_mhz = %.4f", i, f_block[i] / 1.0e6);
    $display("seed = %0d", SEED);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bound on simulated time, so that a hang ends the run (as an error)
  initial begin
    #(2.0e6);
    $fatal(1, "tb_gatvo_ctrl: 2 ms of simulated time passed; the bench hangs");
  end
endmodule
