power_on bench: VREF and READY after VDD ramps from 0 V
*==============================================================================
* power_on.sp
* Supply ramp testbench with EN tied high
*==============================================================================

.include ../circuits/teal_anchor.spice

.param ramp_time = 1e-6
.param settle_time = 60u

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
vsupply VDD_SRC 0     pwl(0 0 {ramp_time} {vdd})
rsupply VDD_SRC VDD   1

*------------------------------------------------------------------------------
* Logic drivers
*------------------------------------------------------------------------------
* EN follows the supply, and RST_N is held low until the ramp ends
ven    EN_SRC  0     pwl(0 0 {ramp_time} {vdd})
ren    EN_SRC  EN    1k
vrst   RST_SRC 0     pwl(0 0 {ramp_time} 0 {ramp_time + 5n} {vdd})
rrst   RST_SRC RST_N 1k
vclk   CLK_SRC 0     pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk   CLK_SRC CLK   1k

* nominal code 1000
vtrim0 T0_SRC  0     0
rtrim0 T0_SRC  TRIM0 1k
vtrim1 T1_SRC  0     0
rtrim1 T1_SRC  TRIM1 1k
vtrim2 T2_SRC  0     0
rtrim2 T2_SRC  TRIM2 1k
vtrim3 T3_SRC  0     pwl(0 0 {ramp_time} {vdd})
rtrim3 T3_SRC  TRIM3 1k

*------------------------------------------------------------------------------
* Macro and load
*------------------------------------------------------------------------------
xdut   VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF teal_anchor
cload  VREF    0     1p

*------------------------------------------------------------------------------
* Wake sequencer in Icarus
*------------------------------------------------------------------------------
.include sequencer_cosim.inc

.tran 50n {ramp_time + settle_time}

.control
set num_threads=1
save v(VDD) v(RST_N) v(READY) v(VREF) v(EN) v(CLK)
run
set wr_singlescale
set wr_vecnames
* Steps at the EN and ramp edges can be far below 1 ps, which ten digits
* print as equal times, so the table gets sixteen.
set numdgt=15
wrdata power_on.txt v(VDD) v(RST_N) v(READY) v(VREF) v(EN) v(CLK)
.endc

.end
