wake bench: READY timing and VREF accuracy over repeated wake-ups
*==============================================================================
* wake.sp
* Wake-up and short power-down testbench
*==============================================================================

.include ../circuits/teal_anchor.spice

*------------------------------------------------------------------------------
* Supply
*------------------------------------------------------------------------------
vsupply VDD_SRC 0     {vdd}
rsupply VDD_SRC VDD   1

*------------------------------------------------------------------------------
* Enable schedule
*------------------------------------------------------------------------------
* Power-down for 5 us first, then six wakes 50 us apart. The power-downs
* ahead of wakes 2 to 5 last 0.3, 0.2, 1 and 10 us, and wake 6 follows a
* 20 ns glitch low. The last 2 us of the 10 us power-down give the idle
* current.
ven    EN_SRC  0  pwl(0 0  5u 0  5.005u {vdd}
+                    55u {vdd}   55.005u 0   55.3u 0   55.305u {vdd}
+                    105.3u {vdd}  105.305u 0  105.5u 0  105.505u {vdd}
+                    155.5u {vdd}  155.505u 0  156.5u 0  156.505u {vdd}
+                    206.5u {vdd}  206.505u 0  216.5u 0  216.505u {vdd}
+                    266.5u {vdd}  266.505u 0  266.52u 0  266.525u {vdd}
+                    316.5u {vdd}  316.505u 0)
ren    EN_SRC  EN    1k

*------------------------------------------------------------------------------
* Logic drivers
*------------------------------------------------------------------------------
vclk   CLK_SRC 0     pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk   CLK_SRC CLK   1k
vrst   RST_SRC 0     {vdd}
rrst   RST_SRC RST_N 1k

* nominal code 1000
vtrim0 T0_SRC  0     0
rtrim0 T0_SRC  TRIM0 1k
vtrim1 T1_SRC  0     0
rtrim1 T1_SRC  TRIM1 1k
vtrim2 T2_SRC  0     0
rtrim2 T2_SRC  TRIM2 1k
vtrim3 T3_SRC  0     {vdd}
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

.control
set num_threads=1
save v(VDD) v(EN) v(READY) v(VREF) i(vsupply) v(RST_N) v(CLK)
tran 50n 317u
set wr_singlescale
set wr_vecnames
* Steps at the EN and ramp edges can be far below 1 ps, which ten digits
* print as equal times, so the table gets sixteen.
set numdgt=15
wrdata wake.txt v(VDD) v(EN) v(READY) v(VREF) i(vsupply) v(RST_N) v(CLK)
.endc

.end
