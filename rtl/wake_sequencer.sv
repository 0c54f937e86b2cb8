//==============================================================================
// wake_sequencer.sv
// READY delay counter for the reference wake-up
//==============================================================================

`timescale 1ns / 1ps

// SETTLE_CYCLES is 1.5 times the worst settling time in 1 us clock cycles,
// plus three cycles for the synchroniser: ceil(1.5 * 13.6) + 3 = 24, from
// the worst wake of make crossings (ff_highrc_hot, extracted macro). READY
// rises on the SETTLE_CYCLES + 3 = 27th clock edge after the clear
// releases, 26 to 27 us after EN, so the synchroniser is counted twice.
module wake_sequencer #(
  parameter int SETTLE_CYCLES = 24
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic ready
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

  //----------------------------------------------------------------------------
  // Clear
  //----------------------------------------------------------------------------

  // EN is folded into the asynchronous clear so that READY drops with EN
  // without waiting for a clock edge. It also holds the synchroniser clear.
  logic clear_n;

  assign clear_n = rst_n & en;

  //----------------------------------------------------------------------------
  // Enable synchroniser
  //----------------------------------------------------------------------------

  logic [1:0] en_sync;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      en_sync <= 2'b00;
    else
      en_sync <= {en_sync[0], 1'b1};
  end

  //----------------------------------------------------------------------------
  // Settle counter
  //----------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] count;
  logic                   settled;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count   <= '0;
      settled <= 1'b0;
    end else if (en_sync[1] && !settled) begin
      if (count == COUNT_WIDTH'(SETTLE_CYCLES))
        settled <= 1'b1;
      else
        count <= count + 1'b1;
    end
  end

  //----------------------------------------------------------------------------
  // READY
  //----------------------------------------------------------------------------

  // A clear held low from time zero has no edge, so the flops stay unknown
  // in simulation until the first clock edge. Gating READY with the clear
  // keeps it low and known while RST_N or EN is low.
  assign ready = settled & clear_n;

endmodule
