macro_vref bench: VREF of the whole macro after a wake-up
*==============================================================================
* macro_vref.sp
* VREF of the whole macro after a wake-up
*==============================================================================

.include ../circuits/teal_anchor.spice

*------------------------------------------------------------------------------
* Supply and enable
*------------------------------------------------------------------------------
vsupply VDD_SRC 0     {vdd}
rsupply VDD_SRC VDD   1

ven    EN_SRC  0     pwl(0 0  2u 0  2.005u {vdd})
ren    EN_SRC  EN    1k

*------------------------------------------------------------------------------
* Trim code 1000
*------------------------------------------------------------------------------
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

.control
set num_threads=1
save v(VREF)
tran 50n 32u
meas tran vref_end find v(VREF) at=32u
let vref_mv = vref_end * 1e3
print vref_mv
.endc

.end
