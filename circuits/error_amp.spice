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
xmt1   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 3.5 bias units
xmt2   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 3.5 bias units

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* The pair sits in its own n-well tied to TAIL. A well at VDD couples
* supply ripple into both taps through the gate-to-body capacitance, and
* the unequal tap impedances turn it into a differential input. Without
* body effect TAIL sits lower, which the core offsets with higher taps.
xmp1   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 224 um2 a side, weak inversion
xmp2   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp3   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp4   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp5   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp6   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp7   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp8   DP     INP    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side

xmn1   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 224 um2 a side, weak inversion
xmn2   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn3   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn4   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn5   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn6   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn7   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn8   DN     INN    TAIL   TAIL  sky130_fd_pr__pfet_01v8_lvt w=7    l=4    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side

*------------------------------------------------------------------------------
* NMOS loads and output mirrors
*------------------------------------------------------------------------------
* DP drives the pull-down on VG and DN the PMOS mirror, so VG rises with INP.
* The copies are three times the load, so the output stage carries three
* quarters of the amplifier current and sets its transconductance.
xmlp1  DP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ L=3 trades match against the DP pole
xmlp2  DP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ load finger
xmln1  DN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ L=3 trades match against the DP pole
xmln2  DN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ load finger
xmop1  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmop2  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmop3  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmop4  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmop5  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmop6  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmon1  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmon2  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmon3  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmon4  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmon5  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger
xmon6  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=3    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ copy of a load finger

xmcp1  VG     VCN    NP     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcp2  VG     VCN    NP     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcp3  VG     VCN    NP     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcn1  PD     VCN    NN     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcn2  PD     VCN    NN     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN
xmcn3  PD     VCN    NN     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density, tracks VCN

*------------------------------------------------------------------------------
* PMOS output mirror
*------------------------------------------------------------------------------
* VG sits only 0.45 V below VDD at ff_hot, so the mirror and its cascode
* each get about half of that.
xmm11  PS     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density, replica of VCPA
xmm12  PS     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density, replica of VCPA
xmm13  PS     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density, replica of VCPA
xmk11  PD     VCP    PS     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low VSG, L=4 for output resistance
xmk12  PD     VCP    PS     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low VSG, L=4 for output resistance
xmk13  PD     VCP    PS     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low VSG, L=4 for output resistance

xmm21  PO     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density, replica of VCPA
xmm22  PO     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density, replica of VCPA
xmm23  PO     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density, replica of VCPA
xmk21  VG     VCP    PO     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low VSG, L=4 for output resistance
xmk22  VG     VCP    PO     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low VSG, L=4 for output resistance
xmk23  VG     VCP    PO     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low VSG, L=4 for output resistance

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------
xmcpd  PD     ENBUF  VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcdp  DP     ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcdn  DN     ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C

*------------------------------------------------------------------------------
* Estimated well load, removed once drawn
*------------------------------------------------------------------------------
cwtail TAIL   VSS    150f

.ends error_amp
