*==============================================================================
* error_amp.spice
* Subthreshold symmetrical OTA with cascoded output
*==============================================================================

.subckt error_amp VDD VSS EN INP INN VG VBP VCP VCN

*------------------------------------------------------------------------------
* Enable inverter and buffer
*------------------------------------------------------------------------------
xmenp  ENB    EN     VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ minimum logic
xmenn  ENB    EN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum logic
xmbfp  ENBUF  ENB    VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ minimum logic
xmbfn  ENBUF  ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum logic

*------------------------------------------------------------------------------
* Tail
*------------------------------------------------------------------------------
xmt1   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 3.5 bias units, 0.35 uA
xmt2   TAIL   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 3.5 bias units, 0.35 uA

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* Bodies sit at VDD. The body effect lifts TAIL, which keeps the pair
* saturated above the NMOS loads with the taps down at 0.3 V.
xmp1   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 448 um2 per side for offset
xmp2   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp3   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp4   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp5   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp6   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp7   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side
xmp8   DP     INP    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INP side

xmn1   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 448 um2 per side for offset
xmn2   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn3   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn4   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn5   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn6   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn7   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side
xmn8   DN     INN    TAIL   VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ finger of INN side

*------------------------------------------------------------------------------
* NMOS loads and mirrors
*------------------------------------------------------------------------------
* DP drives the pull-down on VG and DN the PMOS mirror, so VG rises with INP.
xmlp1  DP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 112 um2 load, well below pair gm
xmlp2  DP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ load finger
xmln1  DN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 112 um2 load, well below pair gm
xmln2  DN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ load finger

xmop1  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 1:1 copy of the load
xmop2  NP     DP     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 1:1 copy of the load
xmon1  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 1:1 copy of the load
xmon2  NN     DN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 1:1 copy of the load

xmcp   VG     VCN    NP     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density for VCN
xmcn   PD     VCN    NN     VSS   sky130_fd_pr__nfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ generator VBN density for VCN

*------------------------------------------------------------------------------
* PMOS output mirror
*------------------------------------------------------------------------------
xmpm1  PS     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density for VCP
xmpc1  PD     VCP    PS     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ splits 0.45 V at ff_hot with the mirror
xmpm2  PO     PD     VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=7    l=8    ad=2.03  as=2.03  pd=14.58 ps=14.58 $ bias unit density for VCP
xmpc2  VG     VCP    PO     VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ splits 0.45 V at ff_hot with the mirror

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------
xmcpd  PD     ENBUF  VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcdp  DP     ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C
xmcdn  DN     ENB    VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage at 85 C

.ends error_amp
