//==============================================================================
// sequencer_tb.sv
// Self-checking testbench of the sequencer inside the model
//==============================================================================

`timescale 1ns / 1ps

module sequencer_tb #(
  // Model corner, always given by the bench script
  parameter real DELAY_NS      = -1.0,
  parameter real SLEW_V_PER_US = -1.0,
  parameter real TAU_NS        = -1.0,
  parameter real BIAS_ERROR    = 0.0,
  parameter real BIAS_TAU_NS   = -1.0,

  parameter int  SEED          = 1
);

  localparam real CLOCK_NS        = 1000.0;
  localparam real SAMPLE_NS       = 10.0;
  localparam real READY_LIMIT_NS  = 50000.0;
  localparam real BAND            = 0.01;
  localparam real FALL_CHECK_NS   = 1.0;
  localparam real FINAL_HOLD_NS   = 200000.0;
  localparam real WAKE_HOLD_NS    = 60000.0;
  localparam real UNTRIMMED_MIN_V = 0.564;
  localparam real UNTRIMMED_MAX_V = 0.636;
  localparam int  SYNC_EDGES      = 3;

  //----------------------------------------------------------------------------
  // Model and clock
  //----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       vdd;
  logic       en;
  logic       rst_n;
  logic [3:0] trim = 4'b1000;
  real        vref;
  logic       ready;

  teal_anchor_model #(
    .DELAY_NS     (DELAY_NS),
    .SLEW_V_PER_US(SLEW_V_PER_US),
    .TAU_NS       (TAU_NS),
    .BIAS_ERROR   (BIAS_ERROR),
    .BIAS_TAU_NS  (BIAS_TAU_NS)
  ) model (
    .vdd  (vdd),
    .en   (en),
    .trim (trim),
    .clk  (clk),
    .rst_n(rst_n),
    .vref (vref),
    .ready(ready)
  );

  // The RTL's own count, to catch a model that overrides it
  wake_sequencer product (
    .clk  (1'b0),
    .rst_n(1'b0),
    .en   (1'b0),
    .ready()
  );

  // Rising edges fall on odd half microseconds, and every input change on
  // the 100 ns grid away from them
  always #(CLOCK_NS / 2.0) clk = ~clk;

  //----------------------------------------------------------------------------
  // Failure log
  //----------------------------------------------------------------------------

  int    failures = 0;
  string phase    = "power-up";

  task automatic fail(input string what);
    failures++;
    $display("failure at %0.3f us, %s: %s", $realtime / 1000.0, phase, what);
  endtask

  // A change at a rising edge would race the flops
  always @(vdd or en or rst_n) begin : edge_guard
    real phase_ns;
    phase_ns = $realtime - CLOCK_NS * $floor($realtime / CLOCK_NS);
    if ($realtime > 0.0 && phase_ns > CLOCK_NS / 2.0 - 2.0 && phase_ns < CLOCK_NS / 2.0 + 2.0)
      fail("the bench changed an input at a clock edge");
  end

  //----------------------------------------------------------------------------
  // Wake tracking
  //----------------------------------------------------------------------------

  logic    awake;
  realtime wake_ns      = 0.0;
  int      wake_edges   = 0;
  bit      wake_late    = 1'b0;
  int      rises        = 0;
  int      rises_wanted = 0;

  bit      final_known = 1'b0;
  real     vref_final  = 0.0;
  bit      held_check  = 1'b0;
  real     held_vref;
  realtime held_ns;

  bit      unknown_seen = 1'b0;
  bit      asleep_seen  = 1'b0;
  bit      band_seen    = 1'b0;

  assign awake = vdd & en & rst_n;

  always @(posedge awake) begin
    wake_ns    = $realtime;
    wake_edges = 0;
    wake_late  = 1'b0;
  end

  always @(posedge clk)
    if (awake === 1'b1)
      wake_edges++;

  function automatic bit in_band(input real value);
    return (value - vref_final <= BAND * vref_final) && (vref_final - value <= BAND * vref_final);
  endfunction

  // A miss here also stands for the sampled band check that follows
  task automatic check_band(input real value, input realtime at_ns);
    if (!in_band(value)) begin
      fail($sformatf("READY rose at %0.3f us with VREF %0.4f V, %0.2f%% from its final %0.4f V",
                     at_ns / 1000.0, value, 100.0 * (value - vref_final) / vref_final, vref_final));
      band_seen = 1'b1;
    end
  endtask

  //----------------------------------------------------------------------------
  // Checks at READY's rising edge
  //----------------------------------------------------------------------------

  always @(posedge ready) begin
    if (awake === 1'b1) begin
      rises++;

      if ($realtime - wake_ns > READY_LIMIT_NS && !wake_late)
        fail($sformatf("READY rose %0.3f us after the wake, beyond 50 us",
                       ($realtime - wake_ns) / 1000.0));

      if (wake_edges != model.SETTLE_CYCLES + SYNC_EDGES)
        fail($sformatf("READY rose on clock edge %0d of the wake, not on edge %0d",
                       wake_edges, model.SETTLE_CYCLES + SYNC_EDGES));

      // The first wake's VREF is judged once the final value is known
      if (final_known)
        check_band(vref, $realtime);
      else begin
        held_check = 1'b1;
        held_vref  = vref;
        held_ns    = $realtime;
      end
    end
  end

  //----------------------------------------------------------------------------
  // Checks at READY's falling causes
  //----------------------------------------------------------------------------

  // No clock edge lies within FALL_CHECK_NS of any input change
  always @(negedge awake) begin
    #(FALL_CHECK_NS);
    if (ready !== 1'b0)
      fail($sformatf("READY is %b %0.0f ns after EN, RST_N or VDD fell", ready, FALL_CHECK_NS));
  end

  //----------------------------------------------------------------------------
  // Sampled checks
  //----------------------------------------------------------------------------

  // Samples sit 5 ns off the model's 10 ns steps. Each check counts once
  // for each stretch of samples that break it.
  initial begin
    #(SAMPLE_NS / 2.0);
    forever begin
      if ($isunknown(ready)) begin
        if (!unknown_seen)
          fail("READY is unknown");
        unknown_seen = 1'b1;
      end else
        unknown_seen = 1'b0;

      if (awake !== 1'b1 && ready === 1'b1) begin
        if (!asleep_seen)
          fail($sformatf("READY is high with EN %b, RST_N %b, VDD %b", en, rst_n, vdd));
        asleep_seen = 1'b1;
      end else
        asleep_seen = 1'b0;

      if (ready === 1'b1 && final_known && !in_band(vref)) begin
        if (!band_seen)
          fail($sformatf("READY is high with VREF %0.4f V, %0.2f%% from its final %0.4f V",
                         vref, 100.0 * (vref - vref_final) / vref_final, vref_final));
        band_seen = 1'b1;
      end else
        band_seen = 1'b0;

      if (awake === 1'b1 && ready !== 1'b1 && $realtime - wake_ns > READY_LIMIT_NS && !wake_late) begin
        fail("READY has not risen 50 us after the wake");
        wake_late = 1'b1;
      end

      #(SAMPLE_NS);
    end
  end

  //----------------------------------------------------------------------------
  // Sequences
  //----------------------------------------------------------------------------

  task automatic hold_awake();
    rises_wanted++;
    #(WAKE_HOLD_NS);
  endtask

  task automatic wake_after(input string name, input real low_ns);
    phase = name;
    en = 1'b0;
    #(low_ns);
    en = 1'b1;
    hold_awake();
  endtask

  task automatic reset_pulse(input string name, input real low_ns);
    phase = name;
    rst_n = 1'b0;
    #(low_ns);
    rst_n = 1'b1;
    hold_awake();
  endtask

  integer seed = SEED;

  initial begin
    // Power-up with EN high, the flops at random and RST_N low over the
    // ramp. RST_N falls by a nonblocking assignment, after the deposit,
    // because a simulated clear acts on its edge and would keep a later one.
    model.sequencer.en_sync = $random(seed);
    model.sequencer.count   = $random(seed);
    model.sequencer.settled = $random(seed);
    vdd   <= 1'b0;
    en    <= 1'b1;
    rst_n <= 1'b0;

    if (DELAY_NS < 0.0 || SLEW_V_PER_US <= 0.0 || TAU_NS <= 0.0 || BIAS_TAU_NS <= 0.0)
      fail("the model's corner parameters are not given");
    if (model.SETTLE_CYCLES != product.SETTLE_CYCLES)
      fail($sformatf("the model counts %0d cycles, the sequencer's default is %0d",
                     model.SETTLE_CYCLES, product.SETTLE_CYCLES));

    #2200.0;
    vdd = 1'b1;
    #4000.0;
    rst_n = 1'b1;
    rises_wanted++;
    #(FINAL_HOLD_NS);

    vref_final  = vref;
    final_known = 1'b1;
    if (vref_final < UNTRIMMED_MIN_V || vref_final > UNTRIMMED_MAX_V)
      fail($sformatf("final VREF %0.4f V is outside 564 to 636 mV", vref_final));
    if (held_check)
      check_band(held_vref, held_ns);
    else
      fail("READY did not rise after the power-up");

    // Wakes from power-down
    wake_after("long power-down", 100000.0);
    wake_after("power-down 0.2 us", 200.0);
    wake_after("power-down 0.3 us", 300.0);
    wake_after("power-down 1 us", 1000.0);
    wake_after("power-down 10 us", 10000.0);

    // Glitches of EN with READY high: 20 ns and 300 ns between clock
    // edges, and 900 ns across one
    wake_after("EN glitch 20 ns", 20.0);
    wake_after("EN glitch 300 ns", 300.0);
    wake_after("EN glitch 900 ns", 900.0);

    // Glitch during the count, which must restart it
    phase = "EN glitch during the count";
    en = 1'b0;
    #1000.0;
    en = 1'b1;
    #20000.0;
    en = 1'b0;
    #20.0;
    en = 1'b1;
    hold_awake();

    // EN toggled while VREF is still settling
    phase = "EN toggled while settling";
    en = 1'b0;
    #2000.0;
    en = 1'b1;
    #3000.0;
    en = 1'b0;
    #1000.0;
    en = 1'b1;
    #6000.0;
    en = 1'b0;
    #300.0;
    en = 1'b1;
    hold_awake();

    // RST_N while running
    reset_pulse("RST_N low 3 us", 3000.0);
    reset_pulse("RST_N low 20 ns", 20.0);
    phase = "RST_N during the count";
    rst_n = 1'b0;
    #1000.0;
    rst_n = 1'b1;
    #15000.0;
    rst_n = 1'b0;
    #300.0;
    rst_n = 1'b1;
    hold_awake();

    // Supply cycle with EN high, RST_N low over the ramp
    phase = "power cycle";
    vdd   = 1'b0;
    rst_n = 1'b0;
    #20000.0;
    vdd = 1'b1;
    #4000.0;
    rst_n = 1'b1;
    hold_awake();

    phase = "power-down";
    en = 1'b0;
    #10000.0;

    if (rises != rises_wanted)
      fail($sformatf("READY rose %0d times over %0d wakes", rises, rises_wanted));

    $display("model corner: DELAY_NS %0.6f, SLEW_V_PER_US %0.6f, TAU_NS %0.6f, BIAS_ERROR %0.6f, BIAS_TAU_NS %0.6f, SETTLE_CYCLES %0d",
             DELAY_NS, SLEW_V_PER_US, TAU_NS, BIAS_ERROR, BIAS_TAU_NS, model.SETTLE_CYCLES);
    $display("wakes checked: %0d", rises);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
