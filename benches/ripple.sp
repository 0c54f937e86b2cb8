ripple bench
*==============================================================================
* ripple.sp
* VREF deviation under square supply ripple
*==============================================================================

.include ../circuits/teal_anchor.spice

.param period = 1u

*------------------------------------------------------------------------------
* Supply with switching-logic ripple
*------------------------------------------------------------------------------
* 100 mV peak to peak about the supply, 1 ns edges, from 60 us on. The
* square is a 0 to 100 mV pulse train over a 50 mV step down, so that VDD
* sits at its nominal value before the ripple starts. The post script takes
* the quiet VREF from 50 to 60 us.
vsupply  vdd_source vdd_step dc {vdd}
vstep    vdd_step   vdd_ripple pulse(0 -0.05 60u 1n 1n 1 2)
vripple  vdd_ripple 0     pulse(0 0.1 60u 1n 1n {period/2 - 1n} {period})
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
tran 1n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vdd) v(vref)
.endc
.end
