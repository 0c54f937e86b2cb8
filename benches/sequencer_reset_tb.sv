//==============================================================================
// sequencer_reset_tb.sv
// Reset test of the sequencer from random flop states
//==============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb #(
  // Model corner, always given by the bench script
  parameter real DELAY_NS      = -1.0,
  parameter real SLEW_V_PER_US = -1.0,
  parameter real TAU_NS        = -1.0,
  parameter real BIAS_ERROR    = 0.0,
  parameter real BIAS_TAU_NS   = -1.0,

  parameter int  SEEDS         = 16,
  parameter int  FIRST_SEED    = 1
);

  // The last run keeps its flops at X
  localparam int  RUNS          = SEEDS + 1;
  localparam real CLOCK_NS      = 1000.0;
  localparam real SAMPLE_NS     = 100.0;
  localparam real RAMP_START_NS = 2200.0;
  localparam real RELEASE_NS    = 6200.0;
  localparam real END_NS        = 60000.0;
  localparam real HELD_FIRST_NS = 1.0;

  //----------------------------------------------------------------------------
  // Shared inputs
  //----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       vdd;
  logic       en;
  logic       rst_n;
  logic [3:0] trim = 4'b1000;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // RST_N falls by a nonblocking assignment, after the deposits, because a
  // simulated clear acts on its edge and would keep a later deposit
  initial begin
    vdd   <= 1'b0;
    en    <= 1'b1;
    rst_n <= 1'b0;
    #(RAMP_START_NS);
    vdd = 1'b1;
    #(RELEASE_NS - RAMP_START_NS);
    rst_n = 1'b1;
  end

  //----------------------------------------------------------------------------
  // One model for each seed
  //----------------------------------------------------------------------------

  int unknown [RUNS];
  int high    [RUNS];
  int samples [RUNS];

  for (genvar run = 0; run < RUNS; run++) begin : unit
    real  vref;
    logic ready;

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

    integer seed = FIRST_SEED + run;

    // The first sample is 50 ns after RST_N falls, and every sample sits
    // 50 ns off the input changes and clock edges
    initial begin
      unknown[run] = 0;
      high[run]    = 0;
      samples[run] = 0;
      if (run < SEEDS) begin
        model.sequencer.en_sync = $random(seed);
        model.sequencer.count   = $random(seed);
        model.sequencer.settled = $random(seed);
      end

      #(SAMPLE_NS / 2.0);
      while ($realtime < END_NS) begin
        samples[run]++;
        if ($isunknown(ready))
          unknown[run]++;
        else if (ready === 1'b1 && rst_n !== 1'b1)
          high[run]++;
        #(SAMPLE_NS);
      end
    end
  end

  //----------------------------------------------------------------------------
  // Clear held low from time zero
  //----------------------------------------------------------------------------

  // RST_N and EN are low from their declarations, so the clear never has an
  // edge, and the clock runs from the start. The model and the RTL alone
  // must give a known, low READY from the first sample. The corner's
  // parameters move only VREF, so the model keeps its defaults.
  logic held_vdd   = 1'b1;
  logic held_en    = 1'b0;
  logic held_rst_n = 1'b0;
  real  held_vref;
  logic held_model_ready;
  logic held_rtl_ready;

  teal_anchor_model held_model (
    .vdd  (held_vdd),
    .en   (held_en),
    .trim (trim),
    .clk  (clk),
    .rst_n(held_rst_n),
    .vref (held_vref),
    .ready(held_model_ready)
  );

  wake_sequencer held_rtl (
    .clk  (clk),
    .rst_n(held_rst_n),
    .en   (held_en),
    .ready(held_rtl_ready)
  );

  string held_name    [2] = '{"model", "RTL alone"};
  int    held_unknown [2] = '{0, 0};
  int    held_high    [2] = '{0, 0};
  int    held_samples     = 0;

  initial begin
    #(HELD_FIRST_NS);
    while ($realtime < END_NS) begin
      held_samples++;
      foreach (held_unknown[unit]) begin
        logic value;
        value = unit ? held_rtl_ready : held_model_ready;
        if ($isunknown(value))
          held_unknown[unit]++;
        else if (value === 1'b1)
          held_high[unit]++;
      end
      #(SAMPLE_NS);
    end
  end

  //----------------------------------------------------------------------------
  // Counts
  //----------------------------------------------------------------------------

  initial begin
    int unknown_total;
    int failures;

    #(END_NS + SAMPLE_NS);

    unknown_total = 0;
    failures      = 0;
    for (int run = 0; run < RUNS; run++) begin
      if (run < SEEDS)
        $display("run %0d, seed %0d: %0d of %0d samples unknown, %0d high in reset",
                 run, FIRST_SEED + run, unknown[run], samples[run], high[run]);
      else
        $display("run %0d, flops at X: %0d of %0d samples unknown, %0d high in reset",
                 run, unknown[run], samples[run], high[run]);
      unknown_total += unknown[run];
      if (high[run] > 0) begin
        failures++;
        $display("failure in run %0d: READY is high in %0d samples with RST_N low", run, high[run]);
      end
    end

    foreach (held_unknown[unit]) begin
      $display("clear held from time zero, %s: %0d of %0d samples unknown, %0d high",
               held_name[unit], held_unknown[unit], held_samples, held_high[unit]);
      unknown_total += held_unknown[unit];
      if (held_high[unit] > 0) begin
        failures++;
        $display("failure with the clear held from time zero, %s: READY is high in %0d samples",
                 held_name[unit], held_high[unit]);
      end
    end

    $display("model corner: DELAY_NS %0.6f, SLEW_V_PER_US %0.6f, TAU_NS %0.6f, BIAS_ERROR %0.6f, BIAS_TAU_NS %0.6f",
             DELAY_NS, SLEW_V_PER_US, TAU_NS, BIAS_ERROR, BIAS_TAU_NS);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_total);
    $finish;
  end

endmodule
