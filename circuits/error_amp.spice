*==============================================================================
* error_amp.spice
* Subthreshold symmetrical OTA with cascoded output
*==============================================================================

.subckt error_amp VDD VSS EN INP INN VG VBP VCP VCN

*------------------------------------------------------------------------------
* Enable inverter and buffer
*------------------------------------------------------------------------------
xmenp  ENB    EN     VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=1 cuts off-state leakage at 85 C
xmenn  ENB    EN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage
xmbfp  ENBUF  ENB    VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=1 cuts off-state leakage at 85 C
xmbfn  ENBUF  ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage

*------------------------------------------------------------------------------
* Tail
*------------------------------------------------------------------------------
xmt1   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=9    l=8    ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 18 bias units, 1.3 uA at tt
xmt2   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=9    l=8    ad=2.61  as=2.61  pd=18.58 ps=18.58 $ tail finger
xmt3   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=9    l=8    ad=2.61  as=2.61  pd=18.58 ps=18.58 $ tail finger
xmt4   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=9    l=8    ad=2.61  as=2.61  pd=18.58 ps=18.58 $ tail finger

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* The pair sits in its own n-well tied to TAIL. A well at VDD couples
* supply ripple into both taps through the gate-to-body capacitance, and
* the unequal tap impedances turn it into a differential input.
xmp1   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ 600 um2 a side for 0.41 mV, more puts the tap pole under 1 MHz
xmp2   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INP side
xmp3   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INP side
xmp4   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INP side
xmp5   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INP side
xmp6   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INP side
xmp7   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INP side
xmp8   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INP side

xmn1   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ 600 um2 a side for 0.41 mV, more puts the tap pole under 1 MHz
xmn2   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INN side
xmn3   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INN side
xmn4   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INN side
xmn5   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INN side
xmn6   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INN side
xmn7   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INN side
xmn8   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=15   l=5    ad=4.35  as=4.35  pd=30.58 ps=30.58 $ finger of INN side

*------------------------------------------------------------------------------
* NMOS loads and output copies
*------------------------------------------------------------------------------
* DP drives the pull-down on VG and DN the PMOS mirror, so VG rises with INP.
* Copies equal the loads, which keeps the DP and DN poles near 2 MHz for the
* area that matching needs. Each group has three resistor units in its
* source (gm*R near 1), which halves the offset of a given gate area and
* costs about 40 mV of the pair's drain headroom.
xmlp1  DP     DP     SLP    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ weak inversion, 64 um2 a group
xmlp2  DP     DP     SLP    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ load finger
xmop1  NP     DP     SCP    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ copy, same as the load
xmop2  NP     DP     SCP    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ copy finger
xmln1  DN     DN     SLN    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ weak inversion, 64 um2 a group
xmln2  DN     DN     SLN    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ load finger
xmon1  NN     DN     SCN    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ copy, same as the load
xmon2  NN     DN     SCN    VSS   sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ copy finger

* Source degeneration, 61.5 kOhm a group
xrlp1  SLP    RLP1   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrlp2  RLP1   RLP2   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrlp3  RLP2   VSS    VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrop1  SCP    ROP1   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrop2  ROP1   ROP2   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrop3  ROP2   VSS    VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrln1  SLN    RLN1   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrln2  RLN1   RLN2   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xrln3  RLN2   VSS    VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xron1  SCN    RON1   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xron2  RON1   RON2   VSS          sky130_fd_pr__res_high_po   w=1.41 l=88
xron3  RON2   VSS    VSS          sky130_fd_pr__res_high_po   w=1.41 l=88

* NMOS cascodes
xmcp1  VG     VCN    NP     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcp2  VG     VCN    NP     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcn1  PD     VCN    NN     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcn2  PD     VCN    NN     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN

*------------------------------------------------------------------------------
* PMOS output mirror
*------------------------------------------------------------------------------
* Standard-VT devices match almost twice as well as lvt for the same area,
* and their higher VSG leaves the diode-side cascode well out of triode at
* ff_hot. PD then sits about 1.1 V below VDD, which the NMOS cascode takes
* at ss_cold. The mirror's own three-unit degeneration cuts its area and
* the PD pole for the same offset.
xmm11  PS     PD     SM1    VDD   sky130_fd_pr__pfet_01v8     w=7    l=6    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 84 um2 a side, moderate inversion
xmm12  PS     PD     SM1    VDD   sky130_fd_pr__pfet_01v8     w=7    l=6    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ mirror finger
xmk11  PD     VCP    PS     VDD   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ wide and short, low VSG leaves the mirror its VDS
xmk12  PD     VCP    PS     VDD   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ cascode finger
xmk13  PD     VCP    PS     VDD   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ cascode finger

xmm21  PO     PD     SM2    VDD   sky130_fd_pr__pfet_01v8     w=7    l=6    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 84 um2 a side, moderate inversion
xmm22  PO     PD     SM2    VDD   sky130_fd_pr__pfet_01v8     w=7    l=6    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ mirror finger
xmk21  VG     VCP    PO     VDD   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ wide and short, low VSG leaves the mirror its VDS
xmk22  VG     VCP    PO     VDD   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ cascode finger
xmk23  VG     VCP    PO     VDD   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ cascode finger

* Source degeneration, 61.5 kOhm a side, bodies on VDD
xrm11  SM1    RM11   VDD          sky130_fd_pr__res_high_po   w=1.41 l=88
xrm12  RM11   RM12   VDD          sky130_fd_pr__res_high_po   w=1.41 l=88
xrm13  RM12   VDD    VDD          sky130_fd_pr__res_high_po   w=1.41 l=88
xrm21  SM2    RM21   VDD          sky130_fd_pr__res_high_po   w=1.41 l=88
xrm22  RM21   RM22   VDD          sky130_fd_pr__res_high_po   w=1.41 l=88
xrm23  RM22   VDD    VDD          sky130_fd_pr__res_high_po   w=1.41 l=88

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------
xmcpd  PD     ENBUF  VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcdp  DP     ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcdn  DN     ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C

.ends error_amp
