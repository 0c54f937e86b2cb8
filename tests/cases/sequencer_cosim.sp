sequencer cosim case: READY count of the wake sequencer alone in d_cosim
*==============================================================================
* sequencer_cosim.sp
* Wake sequencer alone behind the benches' bridges
*==============================================================================

.param vdd  = 1.8
.param step = 50n

*------------------------------------------------------------------------------
* Supply and logic drivers
*------------------------------------------------------------------------------
vsupply VDD     0     {vdd}
rload   VDD     0     1meg
vclk    CLK_SRC 0     pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk    CLK_SRC CLK   1k
vrst    RST_SRC 0     {vdd}
rrst    RST_SRC RST_N 1k
ven     EN_SRC  0     pwl(0 0 5u 0 5.005u {vdd})
ren     EN_SRC  EN    1k

* 1 pF on each input makes the solver place points inside every edge, as
* the macro's own steps do in the benches. Without it each edge is crossed
* in one step and a band in the bridge never shows.
cclk    CLK     0     1p
crst    RST_N   0     1p
cen     EN      0     1p

*------------------------------------------------------------------------------
* Sequencer
*------------------------------------------------------------------------------
.include ../../benches/sequencer_cosim.inc

.tran {step} 35u 0 {step}

.control
set num_threads=1
save v(VDD) v(CLK) v(RST_N) v(EN) v(READY)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata sequencer_cosim.txt v(VDD) v(CLK) v(RST_N) v(EN) v(READY)
.endc

.end
