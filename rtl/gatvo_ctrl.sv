// gatvo_ctrl: the control logic beside the Gatvo macro, for sky130_fd_sc_hd.
//
// It takes the SoC's clock request (run), drives the macro's en, counts the
// macro's divided clock after en rises to raise ready once 100 ns have
// certainly passed, and passes clk_div2 to clk_out through integrated clock
// gates only inside ready's window.
//
// The macro holds its divider in reset while en is low, so clk_div2 sits low
// and this logic has no clock while the macro sleeps: every wake is
// asynchronous, every sleep is sequenced on clk_div2.
//
// Sleep (run falls): run passes a two-stage synchroniser (run_s1, run_s2)
// and a third stage (run_s3). At the edge where run_s2 falls, the output
// gate's latch takes 0 in the low phase that follows, so the pulse that began
// at that edge is clk_out's last, whole; at the next edge ready falls (clk_out
// has then been low for a whole low phase and did not rise); at the next, en
// falls. So ready falls after clk_out's last edge, and en after ready: three to
// four clk_div2 periods from run falling to en falling. ready follows run_s2
// one edge late, en run_s3, and en's clock is gated by ~run_s2, so that en
// falls only at an edge where ready falls or stays low: a request that
// returns to the synchroniser just then keeps en high.
//
// Wake (run rises): run sets the en flip-flop asynchronously, so en rises at
// once with no clock; en low had held the count in reset, so it restarts from
// zero on each wake. A wake request that comes before en has fallen holds en
// high (it never fell); the count is kept (the macro never slept), and the
// synchronised run raises ready and then reopens the gate. Enables reach
// clk_out only through the clock gates' latches, so there is no runt.
//
// Reset: rst_n low holds en low whatever run is, so that en is defined while
// run itself may be unknown during power-on, and the macro and the count start
// together from en's rise after reset. rst_n resets the synchroniser; en low
// holds the count, and with it ready, in reset; clk_div2 is then low, so the
// clock gates' latches are transparent and clk_out is low. With the clock
// running during reset the latches take their enables at the first low phase.
// After rst_n rises, en follows run at once. rst_n is not sequenced: it is the
// power-on reset, not a sleep request.
//
// Timing: at the slow Liberty (ss_n40C_1v60) a reset flip-flop's clock to Q
// and setup take most of the 1.35 ns period, so every register-to-register
// path on clk_div2 is a wire or one inverting gate. The count is a Johnson
// prescaler on clk_div2 and a thermometer of ones on a gated clock (no adder,
// no XOR, no wide decode). The AND conditions are clock gates (the
// thermometer's clock, en's clock, clk_out's two gates) or the thermometer's
// last stage holding ready in reset, a path that leaves the gated clock a
// clock gate's delay late and so sits clear of the reset's removal time.
//
// Asynchronous paths for the flow: run into the en flip-flop's set (its
// release as run falls meets D = run_s3 = 1, or no clock edge at all, whenever
// run was high for three edges) and into run_s1; rst_n into the en flip-flop
// and the synchroniser; en into the count's resets. en rises only through its
// set, never at a clock edge (clk_div2 is held low while en is low), so a
// recovery or removal check of en's rise from the en flip-flop's clock is
// false; en falls just after a clk_div2 rising edge.
//
// The clock gates are the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_1,
// instantiated (a latch transparent while CLK is low, GCLK = CLK & latch). For
// RTL simulation in Icarus and Verilator, GATVO_CTRL_ICG_MODEL selects a
// behavioural latch-and-AND of the same function in their place; synthesis
// reads the file without it and keeps the kit's cells.
//
// Cells: 19 flip-flops (14 of them the count), four clock gates, a NOR2, a
// NAND2 and two inverters.

module gatvo_ctrl #(
  // READY_EDGES: ready rises at this rising edge of clk_div2 after en rose.
  // Fastest ring: 1476.3 MHz (band 0, V_CTRL 1.2 V, ff_hot; tune and osc in
  // the CI run of 2026-12-26), 1460.7 MHz since the converter's larger input
  // pair (osc at ff_hot, 2026-12-27); the count keeps the higher figure.
  // Margin 15% on frequency:
  //   - the four crossings gave at most 1450 MHz at band 0, 1.2 V (ff_low),
  //     below ff_hot, and at the 400 MHz setting the frequency rises with
  //     temperature (tc), so 85 C is the top of the range: no margin taken;
  //   - mismatch, not run at the fastest setting: 10%;
  //   - the wake: no term. In every wake the ring runs faster than its
  //     settled frequency for a few periods before it settles; the count
  //     holds 100 ns with those fast periods in it on transistors (the gate
  //     bench, row ready_after_100ns), and the 3% once taken here stays in
  //     the 15%;
  //   - 25 MHz supply ripple, which nearly averages out over the 2.5 ripple
  //     periods in 100 ns: 2%.
  // Ring at most 1.15 * 1476.3 = 1697.7 MHz, so clk_div2 at most 848.9 MHz and
  // its period at least 1.178 ns. The first edge comes after en rose, and the
  // N-th at least N - 1 periods after the first:
  //   (N - 1) * 1.178 ns >= 100 ns  ->  N - 1 >= 84.9  ->  N = 86.
  // At the 400 MHz setting (clk_div2 at 200 MHz) ready then comes 425 ns
  // after the ring's first edge.
  parameter int unsigned READY_EDGES = 86
) (
  input  logic clk_div2, // the macro's divided clock; runs only while en is high
  input  logic rst_n,    // power-on reset, asynchronous, active low
  input  logic run,      // 1: the SoC wants the clock; 0: sleep request
  output logic en,       // to the macro's en pin
  output logic ready,    // 1 once 100 ns have certainly passed since en rose
  output logic clk_out   // clk_div2, gated glitch-free: runs only while ready
);

  // The count: a 6-stage Johnson prescaler on clk_div2 (12 states from all
  // zeros; all zeros, decoded by one NOR2 of its end stages, is tick) gates
  // the clock of a thermometer of STAGES ones (each stage takes the one
  // before, the first takes 1, so it fills and stays full). tick is 1 while
  // the prescaler stands at all zeros, after edges 0, 12, 24, ..., so the
  // thermometer's clock pulses at edges 1, 13, 25, ...; its last stage, done,
  // rises at edge 1 + TICK * (STAGES - 1), and ready takes run_s2 at the next
  // edge. Hence READY_EDGES = 2 + TICK * (STAGES - 1), with STAGES rounded up
  // so that ready never comes before READY_EDGES.
  localparam int unsigned TICK   = 12;
  localparam int unsigned STAGES = (READY_EDGES - 2 + TICK - 1) / TICK + 1;

  if (READY_EDGES < 3) begin : g_bad_ready_edges
    $error("gatvo_ctrl: READY_EDGES must be at least 3");
  end

  logic              awake_q;   // drives en
  logic              run_s1, run_s2, run_s3;
  logic [5:0]        pre_q;     // Johnson prescaler
  logic              tick;
  logic              clk_fill;  // clk_div2 gated by tick
  logic [STAGES-1:0] fill_q;    // thermometer
  logic              done;
  logic              ready_q;
  logic              clk_ready; // clk_div2 gated by ready_q
  logic              clk_en;    // clk_div2 gated by ~run_s2
  logic              set_en;

  // en: set asynchronously by run (once out of reset), reset by rst_n, and
  // cleared at an edge where run_s3 is low (ready fell at the edge before)
  // and run_s2 is low too (ready stays low): its clock is clk_div2 gated by
  // ~run_s2, so a run that returns to the synchroniser keeps en high.
  assign set_en = run & rst_n;

  always_ff @(posedge clk_en or negedge rst_n or posedge set_en) begin
    if (!rst_n)      awake_q <= 1'b0;
    else if (set_en) awake_q <= 1'b1;
    else             awake_q <= run_s3;
  end

  assign en = awake_q;

  // The synchroniser and its third stage, reset by rst_n alone: at a wake
  // they may still hold the last sleep's values, which ready (held by done)
  // and en (held by its set) do not heed.
  always_ff @(posedge clk_div2 or negedge rst_n) begin
    if (!rst_n) begin
      run_s1 <= 1'b0;
      run_s2 <= 1'b0;
      run_s3 <= 1'b0;
    end else begin
      run_s1 <= run;
      run_s2 <= run_s1;
      run_s3 <= run_s2;
    end
  end

  // The count, held in reset while en is low.
  always_ff @(posedge clk_div2 or negedge en) begin
    if (!en) pre_q <= '0;
    else     pre_q <= {pre_q[4:0], ~pre_q[5]};
  end

  assign tick = ~(pre_q[0] | pre_q[5]);

  always_ff @(posedge clk_fill or negedge en) begin
    if (!en) fill_q <= '0;
    else     fill_q <= {fill_q[STAGES-2:0], 1'b1};
  end

  assign done = fill_q[STAGES-1];

  // ready: held low until done, then run_s2 one edge late.
  always_ff @(posedge clk_div2 or negedge done) begin
    if (!done) ready_q <= 1'b0;
    else       ready_q <= run_s2;
  end

  assign ready = ready_q;

  // clk_out: clk_div2 through two clock gates in series, the first enabled by
  // ready_q, the second by run_s2, which rises before ready_q and falls one
  // edge before it: clk_out's first pulse comes at the edge after ready rises,
  // its last begins at the edge where run_s2 falls, and ready falls at the
  // next edge.
`ifdef GATVO_CTRL_ICG_MODEL
  // Behavioural model of sky130_fd_sc_hd__dlclkp_1 (each gate), for RTL
  // simulation only.
  logic en_l, tick_l, ready_l, run_l;
  always_latch begin
    if (!clk_div2) en_l = ~run_s2;
  end
  always_latch begin
    if (!clk_div2) tick_l = tick;
  end
  always_latch begin
    if (!clk_div2) ready_l = ready_q;
  end
  assign clk_en    = clk_div2 & en_l;
  assign clk_fill  = clk_div2 & tick_l;
  assign clk_ready = clk_div2 & ready_l;
  always_latch begin
    if (!clk_ready) run_l = run_s2;
  end
  assign clk_out = clk_ready & run_l;
`else
  sky130_fd_sc_hd__dlclkp_1 u_icg_en (
    .CLK  (clk_div2),
    .GATE (~run_s2),
    .GCLK (clk_en)
  );

  sky130_fd_sc_hd__dlclkp_1 u_icg_fill (
    .CLK  (clk_div2),
    .GATE (tick),
    .GCLK (clk_fill)
  );

  sky130_fd_sc_hd__dlclkp_1 u_icg_ready (
    .CLK  (clk_div2),
    .GATE (ready_q),
    .GCLK (clk_ready)
  );

  sky130_fd_sc_hd__dlclkp_1 u_icg_out (
    .CLK  (clk_ready),
    .GATE (run_s2),
    .GCLK (clk_out)
  );
`endif

endmodule
