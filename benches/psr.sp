psr bench
*==============================================================================
* psr.sp
* Supply rejection of VREF, small signal
*==============================================================================

.include ../circuits/teal_anchor.spice

*------------------------------------------------------------------------------
* Supply and logic drivers, code 1000
*------------------------------------------------------------------------------
vsupply  vdd        0     dc {vdd} ac 1
ven      en_drive   0     dc {vdd}
ren      en_drive   en    1k
vtrim0   t0_drive   0     dc 0
rtrim0   t0_drive   t0    1k
vtrim1   t1_drive   0     dc 0
rtrim1   t1_drive   t1    1k
vtrim2   t2_drive   0     dc 0
rtrim2   t2_drive   t2    1k
vtrim3   t3_drive   0     dc {vdd}
rtrim3   t3_drive   t3    1k

*------------------------------------------------------------------------------
* Macro and gate load
*------------------------------------------------------------------------------
xdut     vdd 0 en t0 t1 t2 t3 vref teal_anchor
cload    vref 0 1p

* The core also balances with no current, so the operating point is
* steered onto the working state. VX and VREF are printed to show that the
* small-signal analysis ran about that state.
.nodeset v(xdut.vg)={vdd-0.7} v(xdut.vx)=0.7 v(xdut.xcore.y)=0.7 v(vref)=0.6

.control
set num_threads=1
save v(vref) v(xdut.vx)

op
let vx_op_mv   = v(xdut.vx)*1e3
let vref_op_mv = v(vref)*1e3
print vx_op_mv vref_op_mv

ac dec 20 1 1meg
let psr_db = db(v(vref))
set wr_singlescale
set wr_vecnames
wrdata psr.txt psr_db
meas ac psr_1 find psr_db at=1
meas ac psr_10k find psr_db at=10e3
let psr_dc_db    = psr_1
let psr_10k_db   = psr_10k
print psr_dc_db psr_10k_db
.endc
.end
