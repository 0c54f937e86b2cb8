*==============================================================================
* startup.spice
* VX-sensed start-up pull-down on the mirror gate
*==============================================================================

.subckt startup VDD VSS EN VG VX VBP

*------------------------------------------------------------------------------
* Enable inverter
*------------------------------------------------------------------------------
xmenp  ENB     EN      VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ minimum logic
xmenn  ENB     EN      VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum logic

*------------------------------------------------------------------------------
* VEB replica
*------------------------------------------------------------------------------
* Three bias units in series give about a twentieth of the X-side pnp
* current, so REPLICA sits near VEB - VT*ln(20) and tracks VEB over corners.
xmrep1 STACK1  VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmrep2 STACK2  VBP     STACK1  VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmrep3 REPLICA VBP     STACK2  VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xqrep  VSS     VSS     REPLICA       sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ same device as Q2

*------------------------------------------------------------------------------
* VX comparator
*------------------------------------------------------------------------------
* The NMOS mirror sinks two thirds of the replica-side current, so the
* comparator holds the pull-down on when VX and REPLICA are equal (both at
* 0 V after a long power-down) and releases about 15 mV above REPLICA.
xmtail TAIL    VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit, 100 nA
xmvx   DECIDE  VX      TAIL    TAIL  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ wide for low VSG headroom
xmvr   MIRROR  REPLICA TAIL    TAIL  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ wide for low VSG headroom
xmdio1 MIRROR  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmdio2 MIRROR  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmdio3 MIRROR  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmout1 DECIDE  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmout2 DECIDE  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit

*------------------------------------------------------------------------------
* Release stage
*------------------------------------------------------------------------------
* RELEASE is high once VX has passed the replica. Its load then sits at
* zero VDS, so the released start-up draws only replica and tail current.
xminv  RELEASE DECIDE  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ fast against one unit
xmload RELEASE VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit

*------------------------------------------------------------------------------
* Pull-down on VG
*------------------------------------------------------------------------------
* The pull-down is a mirror of two bias units, so its current tracks the
* bias (about 4 uA at tt) and VG slews at about 0.5 V/us into its 8 pF.
* The bias start-up kicks VBP close to VSS for about 0.5 us, so the feed
* passes a long limiter that holds it under about twice its normal value.
xmfed1 FEEDTOP VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmfed2 FEEDTOP VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmlim1 LIMIT1  VSS     FEEDTOP VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ narrow and long, limiter
xmlim2 LIMIT2  VSS     LIMIT1  VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ narrow and long, limiter
xmlim3 LIMIT3  VSS     LIMIT2  VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ narrow and long, limiter
xmlim4 FEED    VSS     LIMIT3  VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ narrow and long, limiter
xmswit PULL    RELEASE FEED    VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ standard VT for low leakage off
xmpdio PULL    PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit, ratio 1:20
xmpul1 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 $ five units
xmpul2 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 $ five units
xmpul3 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 $ five units
xmpul4 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 $ five units

* A 0.15 copy of the mirror current is taken back out of PULL, so the
* pull-down fades as the branch current nears its final value and VG lands
* softly instead of overshooting while VX and VC catch up.
xmcopy COPYS   VG      VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=3    l=8    ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 0.15 of the M1 mirror
xmcpsw COPY    RELEASE COPYS   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off once released
xmcdio COPY    COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmcsub PULL    COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit

* PULL would otherwise decay slowly through its diode, so it is shorted as
* soon as RELEASE rises and held at VSS in power-down.
xmclr  PULL    RELEASE VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch
xmoff  PULL    ENB     VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch

.ends startup
