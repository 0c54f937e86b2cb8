*==============================================================================
* sequencer_cosim.inc
* Wake sequencer in Icarus with its bridges
*==============================================================================

* One threshold at half the supply. With in_low below in_high the bridge
* gives an unknown level inside the band, and Verilog takes 0 to X and X to 1
* as two rising edges, so the counter could advance twice on one clock edge.
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model seq_out dac_bridge(out_low=0 out_high={vdd})
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

aseq_in  [CLK RST_N EN] [clk_d rst_n_d en_d] seq_in
aseq     [clk_d rst_n_d en_d] [ready_d]      seq_rtl
aseq_out [ready_d] [READY]                   seq_out
