tc bench
*==============================================================================
* tc.sp
* Box temperature coefficient at code 1000
*==============================================================================

.include ../circuits/teal_anchor.spice

*------------------------------------------------------------------------------
* Supply and logic drivers, code 1000
*------------------------------------------------------------------------------
vsupply  vdd        0     dc {vdd}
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

* The core also balances with no current at all. The sweep starts at -40 C,
* so the first point is steered onto the working state from the cold side,
* and the lowest VX is printed to show that the pnp conducted at every point.
.nodeset v(xdut.vg)={vdd-0.8} v(xdut.vx)=0.75 v(xdut.xcore.y)=0.75 v(vref)=0.6

.control
set num_threads=1
save v(vref) v(xdut.vx)
dc temp -40 85 5

let vref_v    = v(vref)
let vx_v      = v(xdut.vx)
set wr_singlescale
set wr_vecnames
wrdata tc.txt vref_v
meas dc vref_max    max vref_v
meas dc vref_min    min vref_v
meas dc vref_mean   avg vref_v
meas dc vref_27     find vref_v at=27
meas dc vx_min      min vx_v

let tc_ppm        = (vref_max - vref_min)/(vref_mean*125)*1e6
let vref_27_mv    = vref_27*1e3
let bow_mv        = (vref_27 - (vref_max + vref_min)/2)*1e3
let vref_min_mv   = vref_min*1e3
let vref_max_mv   = vref_max*1e3
let vx_min_mv     = vx_min*1e3
print tc_ppm vref_27_mv bow_mv vref_min_mv vref_max_mv vx_min_mv
.endc
.end
