psr_tran bench
*==============================================================================
* psr_tran.sp
* Supply rejection at 10 kHz, transient
*==============================================================================

.include ../circuits/teal_anchor.spice

*------------------------------------------------------------------------------
* Supply with a 10 kHz tone
*------------------------------------------------------------------------------
* The tone starts once the wake from power-down has settled, and the
* post script reads two whole periods after one period of run-in.
vsupply  vdd_source 0     dc {vdd} sin({vdd} 50m 10k 60u 0)
rsupply  vdd_source vdd   1

*------------------------------------------------------------------------------
* Logic drivers, code 1000
*------------------------------------------------------------------------------
ven      en_drive   0     pulse(0 {vdd} 2u 5n 5n 1 2)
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

.control
set num_threads=1
tran 20n 360u 0 100n
set wr_singlescale
set wr_vecnames
wrdata psr_tran.txt v(vdd) v(vref)
.endc
.end
