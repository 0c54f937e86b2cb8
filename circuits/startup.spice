*==============================================================================
* startup.spice
* Replica-clamped start-up of the mirror gate
*==============================================================================

.subckt startup VDD VSS EN VG VX VBP

*------------------------------------------------------------------------------
* Enable and hold logic
*------------------------------------------------------------------------------
* HOLD is high from EN until VX has passed the replica, and held high while
* the clamp below is overpowered (OK low).
xmenp  ENB     EN      VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=1 cuts off-state leakage at 85 C
xmenn  ENB     EN      VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ L=0.5 for low leakage
xmfrp1 FREEB   RELEASE VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND of RELEASE and OK
xmfrp2 FREEB   OK      VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xmfrn1 FREEB   RELEASE FREEN   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmfrn2 FREEN   OK      VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmhdp1 HOLDB   EN      VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND of EN and FREEB
xmhdp2 HOLDB   FREEB   VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xmhdn1 HOLDB   EN      HOLDN   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmhdn2 HOLDN   FREEB   VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmhlp  HOLD    HOLDB   VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
xmhln  HOLD    HOLDB   VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* VEB replica
*------------------------------------------------------------------------------
* Three bias units in series give about a twentieth of the X-side pnp
* current, so REPLICA sits near VEB - VT*ln(20) and tracks VEB over corners.
xmrep1 STACK1  VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmrep2 STACK2  VBP     STACK1  VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmrep3 REPLICA VBP     STACK2  VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xqrep  VSS     VSS     REPLICA       sky130_fd_pr__pnp_05v5_W3p40L3p40                                                              $ same device as Q2

*------------------------------------------------------------------------------
* VX comparator
*------------------------------------------------------------------------------
* The NMOS mirror sinks two thirds of the replica-side current, so the
* comparator holds the start-up on when VX and REPLICA are equal (both at
* 0 V after a long power-down) and releases about 15 mV above REPLICA. Once
* released, a third unit takes the threshold back to REPLICA, which gives
* about 15 mV of hysteresis.
xmtail TAIL    VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit, 100 nA
xmvx   DECIDE  VX      TAIL    TAIL  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ wide for low VSG headroom
xmvr   MIRROR  REPLICA TAIL    TAIL  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ wide for low VSG headroom
xmdio1 MIRROR  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmdio2 MIRROR  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmdio3 MIRROR  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmout1 DECIDE  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmout2 DECIDE  MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmout3 HYST    MIRROR  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror unit
xmhyst DECIDE  RELEASE HYST    VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ hysteresis switch
xminv  RELEASE DECIDE  VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ fast against one unit
xmload RELEASE VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmrclr RELEASE ENB     VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ known state in power-down

*------------------------------------------------------------------------------
* Clamp reference
*------------------------------------------------------------------------------
* VEBREF is a second copy of REPLICA, and SENSE sits one reference unit's
* gate-source voltage below SHIFT, about 40 mV under VEBREF, so the TARGET
* current is close to VEB/RC. The release point is VEB/R2 in the same
* res_high_po, so the clamp stays 1.2 to 1.35 times the release current at
* every corner, 0.53 to 0.86 of the final current from 85 C to -40 C. The
* branch is cut at RC's foot once released. SENSE then rises and lifts
* SHIFT through the reference gates, so the comparator has its own replica
* and the release stands.
xmrfs1 SHIFT1  VBP     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmrfs2 SHIFT2  VBP     SHIFT1  VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmrfs3 SHIFT   VBP     SHIFT2  VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ bias unit
xmshft SHIFT   SHIFT   VEBREF  VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ lvt keeps SHIFT low, so xmrfs1-3 keep VDS at 1.57 V
xqref  VSS     VSS     VEBREF        sky130_fd_pr__pnp_05v5_W3p40L3p40                                                              $ same device as Q2
xmcnv1 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ eight units against one in SHIFT
xmcnv2 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ clamp reference unit
xmcnv3 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ clamp reference unit
xmcnv4 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ clamp reference unit
xmcnv5 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ clamp reference unit
xmcnv6 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ clamp reference unit
xmcnv7 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ clamp reference unit
xmcnv8 TARGET  SHIFT   SENSE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ clamp reference unit
xrc1   SENSE   RC1     VSS     sky130_fd_pr__res_high_po   w=0.35 l=118
xrc2   RC1     RC2     VSS     sky130_fd_pr__res_high_po   w=0.35 l=118
xrc3   RC2     RC3     VSS     sky130_fd_pr__res_high_po   w=0.35 l=118
xrc4   RC3     RC4     VSS     sky130_fd_pr__res_high_po   w=0.35 l=118
xrc5   RC4     RCFOOT  VSS     sky130_fd_pr__res_high_po   w=0.35 l=118
xmrcsw RCFOOT  HOLD    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small drop against 590 kOhm
xmtgt1 TARGET  TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit, lvt for SENSE headroom at ss_cold
xmtgt2 TARGET  TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
xmtclr TARGET  HOLD    VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ keeps the lvt copies off when idle

*------------------------------------------------------------------------------
* Mirror gate replica
*------------------------------------------------------------------------------
* MK is a copy of M1 at the same gate, so COPY carries the branch current
* that VG would give the core once the cascodes conduct.
xmk1   KDRAIN  VG      VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ M1 finger
xmk2   KDRAIN  VG      VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ M1 finger
xmk3   KDRAIN  VG      VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ M1 finger
xmk4   KDRAIN  VG      VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ M1 finger
xmksw  COPY    HOLDB   KDRAIN  VDD   sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ off once released
xmcpy1 COPY    COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy unit
xmcpy2 COPY    COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy unit
xmcclr COPY    HOLDB   VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ clears the copies at release

*------------------------------------------------------------------------------
* Pull-down
*------------------------------------------------------------------------------
* PULL carries the target less half the copy, so the pull-down fades as VG
* nears the replica gate and keeps half the target as a standing current.
xmfd1  FEED    TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
xmfd2  FEED    TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
xmfsw  PULL    HOLDB   FEED    VDD   sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ blocks lvt leakage into PULL when idle
xmcpd1 PULL    COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy unit
xmpd   PULL    PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpdo1 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain of 6, low enough for a stable clamp
xmpdo2 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpdo3 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpdo4 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpdo5 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpdo6 VG      PULL    VSS     VSS   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpdc  PULL    HOLDB   VSS     VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch

*------------------------------------------------------------------------------
* Pull-up
*------------------------------------------------------------------------------
* PUSH carries the copy less half the target, the mirror image of PULL, so
* the two balance where the copy equals the target.
xmpus1 PUSH    TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
xmcpu1 PUSH    COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy unit
xmcpu2 PUSH    COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy unit
xmpu   PUSH    PUSH    VDD     VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpuo1 VG      PUSH    VDD     VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain of 6
xmpuo2 VG      PUSH    VDD     VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpuo3 VG      PUSH    VDD     VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpuo4 VG      PUSH    VDD     VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpuo5 VG      PUSH    VDD     VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpuo6 VG      PUSH    VDD     VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gain unit
xmpuc  PUSH    HOLD    VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch

*------------------------------------------------------------------------------
* Overload
*------------------------------------------------------------------------------
* While cascode_bias kicks VBP, the amplifier sinks up to about 100 uA from
* VG, which the linear pull-up cannot hold. OK falls once the copy exceeds
* 1.5 times the target, turns on the wide pull-up and blocks the release.
xmoks1 OK      TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
xmoks2 OK      TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
xmoks3 OK      TARGET  VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror unit
xmokn1 OK      COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy unit
xmokn2 OK      COPY    VSS     VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy unit
xmokc  OK      HOLD    VDD     VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch
xmemg  VG      OK      VDD     VDD   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ several 100 uA, L=1 for low leakage into VG

.ends startup
