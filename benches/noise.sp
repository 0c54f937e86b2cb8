noise bench
*==============================================================================
* noise.sp
* Output noise of VREF, small-signal estimate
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

op
let vx_op_mv   = v(xdut.vx)*1e3
let vref_op_mv = v(vref)*1e3
print vx_op_mv vref_op_mv

* Spot density at 1 kHz, then the total over 10 Hz to 100 kHz, the band of
* the converters' reference buffer
noise v(vref) vsupply dec 20 10 100k 1
* .meas does not take a noise analysis. At 20 points a decade from 10 Hz,
* point 40 is 1 kHz, and its frequency is printed beside it.
setplot noise1
let spot_hz     = real(frequency[40])
let noise_1k_nv = onoise_spectrum[40]*1e9
print spot_hz noise_1k_nv
setplot noise2
let noise_uv_rms = onoise_total*1e6
print noise_uv_rms
.endc

.end
