loop bench
*==============================================================================
* loop.sp
* Error amplifier loop gain by double injection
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
* Macro with VG opened
*------------------------------------------------------------------------------
* Wired as the top, except that VG is split into the amplifier side (vga)
* and the core side (vgc). The start-up pull-down and the core clamp stay
* on the core side.
xbias    vdd 0 en vc vbp vcp vcn                        cascode_bias
xcore    vdd 0 en vgc vc inp inn vref vx                bandgap_core
xamp     vdd 0 en inp inn vga vbp vcp vcn               error_amp
xstart   vdd 0 en vgc vx vbp                            startup
xtrim    vdd 0 vref t0 t1 t2 t3                         trim_array
cload    vref 0 1p

*------------------------------------------------------------------------------
* Injection at VG
*------------------------------------------------------------------------------
* Both sources are zero at DC, so the operating point is the closed loop.
vinject  vgc        vga   dc 0 ac 0
iinject  0          vgc   dc 0 ac 0

* The core also balances with no current, so the operating point is
* steered onto the working state and the branch current is printed.
.nodeset v(vgc)={vdd-0.7} v(vga)={vdd-0.7} v(vx)=0.7 v(xcore.y)=0.7 v(vref)=0.6

.control
set num_threads=1
save v(vga) v(vgc) i(vinject)

op
let branch_ua = abs(@m.xcore.xm1c.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
print branch_ua

* voltage injection
alter vinject ac = 1
alter iinject ac = 0
ac dec 20 1 100meg

* current injection
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 100meg

* Middlebrook's two return ratios combine into the loop gain
let tv    = -ac1.v(vga)/ac1.v(vgc)
let ti    = i(vinject)/(1 - i(vinject))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb   = db(tloop)
let tph   = 180/pi*cph(tloop)

meas ac loop_ugf   when tdb=0
meas ac loop_phase find tph when tdb=0
let loop_gain_db     = tdb[0]
let ugf_khz          = loop_ugf/1e3
let phase_margin_deg = 180 + loop_phase
print phase_margin_deg ugf_khz loop_gain_db
.endc
.end
