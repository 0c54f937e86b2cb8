//==============================================================================
// teal_anchor_model.sv
// Real-number model of the teal-anchor reference macro
//==============================================================================

`timescale 1ns / 1ps

module teal_anchor_model #(
  // Wake-up, from block simulations at the corner in use
  parameter real DELAY_NS      = 2000.0,
  parameter real SLEW_V_PER_US = 0.3,
  parameter real TAU_NS        = 2500.0,

  // Slow settling of the bias, relative to the final value at release
  parameter real BIAS_ERROR    = 0.0,
  parameter real BIAS_TAU_NS   = 5000.0,

  // Final value. The default step is the model bench's tt figure, which
  // moves by under 0.1% of itself over the corners.
  parameter real VREF_NOMINAL  = 0.600,
  parameter real TRIM_STEP     = 0.00773,
  parameter real PSR_DC_DB     = -60.0,
  parameter real VDD_VOLTS     = 1.8,

  // Power-down through R3, the 1 pF load and the wiring at code 1000,
  // by default the model bench's tt figure
  parameter real TAU_OFF_NS    = 544.0,

  // The product's count of rtl/wake_sequencer.sv
  parameter real STEP_NS       = 10.0,
  parameter int  SETTLE_CYCLES = 24
) (
  input  logic       vdd,
  input  logic       en,
  input  logic [3:0] trim,
  input  logic       clk,
  input  logic       rst_n,
  output real        vref,
  output logic       ready
);

  //----------------------------------------------------------------------------
  // Final value
  //----------------------------------------------------------------------------

  // R3 against its value at code 1000
  function automatic real trim_scale(input logic [3:0] code);
    return 1.0 + TRIM_STEP * ($itor(code) - 8.0);
  endfunction

  // VREF_final = VREF_NOMINAL * (1 + TRIM_STEP * (code - 8)) + A_psr * (VDD - 1.8)
  function automatic real final_value(input logic [3:0] code);
    return VREF_NOMINAL * trim_scale(code) + 10.0 ** (PSR_DC_DB / 20.0) * (VDD_VOLTS - 1.8);
  endfunction

  //----------------------------------------------------------------------------
  // Wake-up and power-down
  //----------------------------------------------------------------------------

  // A dead supply or EN low lets VREF decay through R3 and the load with
  // TAU_OFF_NS. After EN rises the bias and the start-up restart and the
  // core carries no current for DELAY_NS, so VREF keeps decaying. It then
  // rises at the slew limit until its distance from the final value is
  // SLEW * TAU, where the exponential's own slope equals the slew limit,
  // and settles with TAU. The ramp is the mirror current's rise across R3,
  // so SLEW_V_PER_US holds at code 1000 and scales with R3.
  //
  // The bias's offset enters the loop at release, where the ramp hands over
  // to TAU, so it rises with TAU and decays with BIAS_TAU_NS:
  //   VREF = path + VREF_final * BIAS_ERROR * (exp(-t'/BIAS_TAU) - exp(-t'/TAU)),
  //   t' = t - t_release
  logic running;
  logic released;
  real  since_ns;
  real  release_ns;
  real  path;

  assign running = vdd && en;

  initial begin
    vref       = 0.0;
    path       = 0.0;
    since_ns   = 0.0;
    release_ns = 0.0;
    released   = 1'b0;
  end

  always @(posedge running) begin
    since_ns = 0.0;
    released = 1'b0;
  end

  always #(STEP_NS) begin : step
    real slew_v_per_ns;
    real knee;
    real vref_final;
    real after_ns;

    slew_v_per_ns = SLEW_V_PER_US / 1000.0 * trim_scale(trim);
    knee          = slew_v_per_ns * TAU_NS;
    vref_final    = final_value(trim);

    if (running)
      since_ns = since_ns + STEP_NS;

    if (!running || since_ns <= DELAY_NS) begin
      path = vref * $exp(-STEP_NS / TAU_OFF_NS);
      vref = path;
    end else begin
      if (vref_final - path > knee)
        path = path + slew_v_per_ns * STEP_NS;
      else begin
        if (!released) begin
          released   = 1'b1;
          release_ns = since_ns;
        end
        path = vref_final - (vref_final - path) * $exp(-STEP_NS / TAU_NS);
      end

      vref = path;
      if (released) begin
        after_ns = since_ns - release_ns;
        vref = path + vref_final * BIAS_ERROR
                      * ($exp(-after_ns / BIAS_TAU_NS) - $exp(-after_ns / TAU_NS));
      end
    end
  end

  //----------------------------------------------------------------------------
  // Wake-up sequencer
  //----------------------------------------------------------------------------

  wake_sequencer #(
    .SETTLE_CYCLES(SETTLE_CYCLES)
  ) sequencer (
    .clk  (clk),
    .rst_n(rst_n & vdd),
    .en   (en),
    .ready(ready)
  );

endmodule
