*==============================================================================
* cascode_bias.spice
* Self-biased current generator and cascode gates
*==============================================================================

.subckt cascode_bias VDD VSS EN VC VBP VCP VCN

*------------------------------------------------------------------------------
* Enable inverter and buffer
*------------------------------------------------------------------------------
xmenp  ENB    EN     VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=1 cuts off-state leakage at 85 C
xmenn  ENB    EN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage
xmbfp  ENBUF  ENB    VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=1 cuts off-state leakage at 85 C
xmbfn  ENBUF  ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage

*------------------------------------------------------------------------------
* Beta multiplier
*------------------------------------------------------------------------------
* The drop across RC puts VC below VBP, and the drop across RN puts VCN
* above VBN. Both carry the generator current, which is set by a PTAT
* voltage across RS, so each drop is a ratio of resistors times a PTAT
* voltage and follows the subthreshold VDSsat of the mirrors it serves.
xmpa   VBP    VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit, near M1 density
xmpb   VCN    VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit

xmnb   VBN    VBN    VSS    VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ weak inversion, amplifier cascode density
xmna1  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight, ratio sets VT*ln(8)
xmna2  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight
xmna3  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight
xmna4  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight
xmna5  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight
xmna6  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight
xmna7  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight
xmna8  VC     VBN    RS     VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one of eight

* RS, about 750 kOhm
xrs1   RS     RS1    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrs2   RS1    RS2    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrs3   RS2    VSS    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250

* RC, VBP to VC, about 4.5 MOhm. RC and RP sit over an n-well at VDD, so
* their body capacitance helps VBP, VC and VCP follow the supply.
xrc1   VBP    RC1    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc2   RC1    RC2    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc3   RC2    RC3    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc4   RC3    RC4    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc5   RC4    RC5    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc6   RC5    RC6    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc7   RC6    RC7    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc8   RC7    RC8    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc9   RC8    RC9    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc10  RC9    RC10   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc11  RC10   RC11   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc12  RC11   RC12   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc13  RC12   RC13   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc14  RC13   RC14   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc15  RC14   RC15   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc16  RC15   RC16   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc17  RC16   RC17   VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrc18  RC17   VC     VDD          sky130_fd_pr__res_high_po   w=0.35 l=250

* RN, VCN to VBN, about 3 MOhm
xrn1   VCN    RN1    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn2   RN1    RN2    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn3   RN2    RN3    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn4   RN3    RN4    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn5   RN4    RN5    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn6   RN5    RN6    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn7   RN6    RN7    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn8   RN7    RN8    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn9   RN8    RN9    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn10  RN9    RN10   VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn11  RN10   RN11   VSS          sky130_fd_pr__res_high_po   w=0.35 l=250
xrn12  RN11   VBN    VSS          sky130_fd_pr__res_high_po   w=0.35 l=250

*------------------------------------------------------------------------------
* Amplifier PMOS cascode gate
*------------------------------------------------------------------------------
xmpp   VCPA   VCPA   VDD    VDD   sky130_fd_pr__pfet_01v8     w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ standard VT like the amplifier mirror
xmnp   VCP    VBN    VSS    VSS   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of the generator current

* RP, VCPA to VCP, about 2.5 MOhm
xrp1   VCPA   RP1    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp2   RP1    RP2    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp3   RP2    RP3    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp4   RP3    RP4    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp5   RP4    RP5    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp6   RP5    RP6    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp7   RP6    RP7    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp8   RP7    RP8    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp9   RP8    RP9    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250
xrp10  RP9    VCP    VDD          sky130_fd_pr__res_high_po   w=0.35 l=250

*------------------------------------------------------------------------------
* Cascode gate decoupling
*------------------------------------------------------------------------------
xcvc   VC     VDD                 sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                         $ VC takes 93% of a VDD edge at once, the rest in 9 us
xcvcp  VCP    VDD                 sky130_fd_pr__cap_mim_m3_1  w=10   l=10                                         $ holds VCP to VDD against VG
xcvcn  VCN    VSS                 sky130_fd_pr__cap_mim_m3_1  w=10   l=10                                         $ holds VCN to VSS against VG

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* SENSE is pulled up by a weak standard-VT stack whose gate is VCN. With no
* generator current VCN sits at VSS, the stack pulls SENSE high and the
* kick device drags VBP down. VCN is xmpb's drain, so it rises as soon as
* the PMOS side conducts, and the detector on VCN ends the kick then. A
* detector on VBN waits for RN to charge VBN's gates, about 1 us, while
* the kick pulls VBP far below its final level and the amplifier's tail
* jumps (design review DR20). Once the generator runs, VCN shuts the stack
* and holds SENSE at VSS.
xmsen  SUPA   ENB    VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off in power-down
xmsw1  SUPB   VCN    SUPA   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long weak pull-up
xmsw2  SUPC   VCN    SUPB   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long weak pull-up
xmsw3  SUPD   VCN    SUPC   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long weak pull-up
xmsw4  SUPE   VCN    SUPD   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long weak pull-up
xmsw5  SUPF   VCN    SUPE   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long weak pull-up
xmsw6  SENSE  VCN    SUPF   VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long weak pull-up
xmsns  SENSE  VCN    VSS    VSS   sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ wide, wins over the stack once VCN lifts
xmkick VBP    SENSE  VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak kick on VBP, L=8
xmkcp  VCP    SENSE  VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ drops VCP from VDD, which xmnp alone slews in 20 us

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------
xmcbp  VBP    ENBUF  VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcvc  VC     ENBUF  VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ clears xcvc inside 0.5 us
xmcvcp VCP    ENBUF  VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcvcn VCN    ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcvbn VBN    ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcsns SENSE  ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ keeps the kick off in power-down

.ends cascode_bias
