*==============================================================================
* teal_anchor.spice
* Teal-anchor analog macro top, instances only
*==============================================================================

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
.include cascode_bias.spice
.include bandgap_core.spice
.include error_amp.spice
.include startup.spice
.include trim_array.spice

.subckt teal_anchor VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF

*------------------------------------------------------------------------------
* Bias and cascode gate
*------------------------------------------------------------------------------
xbias  VDD VSS EN VC VBP VCP VCN                        cascode_bias

*------------------------------------------------------------------------------
* Core and error amplifier
*------------------------------------------------------------------------------
* INP is the tap on the Y side (R1 and Q1) and raises VG. Y has the higher
* node impedance, so a rise of VG lowers INP more than INN and the loop is
* negative. Swapping the taps latches the core at a rail.
xcore  VDD VSS EN VG VC INP INN VREF VX                 bandgap_core
xamp   VDD VSS EN INP INN VG VBP VCP VCN                error_amp

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
xstart VDD VSS EN VG VX VBP                             startup

*------------------------------------------------------------------------------
* Output resistor and trim
*------------------------------------------------------------------------------
xtrim  VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3             trim_array

.ends teal_anchor
