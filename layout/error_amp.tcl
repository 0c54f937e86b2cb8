#==============================================================================
# error_amp.tcl
# Magic layout of the error amplifier
#==============================================================================

# Degeneration units of a group in series, the first leaving on one edge
# and links alternating. Returns the edge and index of the far end.
proc chain {indices edge} {
    set other [expr {$edge eq "top" ? "bottom" : "top"}]
    for {set i 1} {$i < [llength $indices]} {incr i} {
        link [expr {$i % 2 ? $other : $edge}] [lindex $indices [expr {$i - 1}]] [lindex $indices $i]
    }
    return [list [expr {[llength $indices] % 2 ? $other : $edge}] [lindex $indices end]]
}

proc error_amp {} {
    global unit head ring track

    # Sizes of the amplifier
    set pair_fingers   8
    set pair_w         15
    set pair_l         5
    set tail_fingers   4
    set tail_w         9
    set tail_l         8
    set load_fingers   2
    set load_w         8
    set load_l         4
    set ncas_fingers   2
    set ncas_w         7
    set ncas_l         1
    set mirror_fingers 2
    set mirror_w       7
    set mirror_l       6
    set pcas_fingers   3
    set pcas_w         7
    set pcas_l         2
    set degeneration   3
    set enable_nw      0.42
    set enable_nl      0.5
    set enable_pw      0.42
    set enable_pl      1
    set clamp_w        0.42
    set clamp_l        0.5

    if {$pair_fingers % 4 || $load_fingers % 2 || $ncas_fingers % 2 || $mirror_fingers % 2
            || $degeneration % 2 == 0} {
        error "error_amp: pair fingers must come in fours, load, cascode and mirror fingers\
               in twos, and degeneration units in odd numbers"
    }
    set vss_units [expr {4 * $degeneration + 2}]
    set vdd_units [expr {2 * $degeneration + 2}]
    set vss_array [resistor_units $vss_units]
    set vdd_array [resistor_units $vdd_units nwell]
    set pair      [device pfet_01v8_lvt w $pair_w l $pair_l guard 0 topc 0 botc 1]
    set tail      [device pfet_01v8_lvt w $tail_w l $tail_l guard 0 topc 0 botc 1]
    set load      [device nfet_01v8 w $load_w l $load_l guard 0 topc 0 botc 1]
    set ncas      [device nfet_01v8 w $ncas_w l $ncas_l guard 0 topc 0 botc 1]
    set mirror    [device pfet_01v8 w $mirror_w l $mirror_l guard 0 topc 0 botc 1]
    set pcas      [device pfet_01v8 w $pcas_w l $pcas_l guard 0 topc 0 botc 1]
    set nenable   [device nfet_01v8 w $enable_nw l $enable_nl guard 0 topc 0 botc 1]
    set penable   [device pfet_01v8 w $enable_pw l $enable_pl guard 0 topc 0 botc 1]
    set nclamp    [device nfet_01v8 w $clamp_w l $clamp_l guard 0 topc 0 botc 1]
    set pclamp    [device pfet_01v8 w $clamp_w l $clamp_l guard 0 topc 0 botc 1]
    cell error_amp

    #--------------------------------------------------------------------------
    # Floor plan
    #--------------------------------------------------------------------------

    # Bottom to top: the NMOS row between its gate channel and the low
    # channel, then on the left the two resistor arrays standing on the low
    # channel, and on the right the pair rows in the TAIL well around
    # channel B, channel C, the tail, mirror and cascode rows in the VDD well
    # around channels D and E, and the port channel F. Risers on the right
    # edge join the channels.
    channel gates 1.0 {VSS DP DN VCN EN ENB}
    set nmos_w         [expr {max($load_w, $ncas_w)}]
    set nmos_low       [expr {$track(gates,ENB) + 0.8}]
    set nmos_y         [expr {$nmos_low + 0.9 + $nmos_w / 2.0}]
    set nmos_high      [expr {$nmos_y + $nmos_w / 2.0 + 0.8}]
    channel low        [expr {$nmos_high + 0.8}] \
                       {VSS NP NN VG PD ENB ENBUF DP DN SLP SCP SLN SCN INP INN}

    # The arrays' lowest metal2 links clear the low channel
    set array_y        [expr {$track(low,INN) + 46.2}]

    set pair_low       [expr {$track(low,INN) + 0.8}]
    set pair1_y        [expr {$pair_low + 0.9 + $pair_w / 2.0}]
    channel B          [expr {$pair1_y + $pair_w / 2.0 + 0.8}] {TAIL DP DN}
    set pair2_y        [expr {$track(B,DN) + 0.8 + $pair_w / 2.0}]
    set pair_high      [expr {$pair2_y + $pair_w / 2.0 + 0.9}]
    channel C          [expr {$pair_high + 0.8}] {INP INN TAIL VDD ENB ENBUF PD}
    set well_low       [expr {$track(C,PD) + 0.8}]
    set tail_y         [expr {$well_low + 0.8 + $tail_w / 2.0}]
    channel D          [expr {$tail_y + $tail_w / 2.0 + 0.9}] {VBP EN ENB ENBUF PD}
    set mirror_y       [expr {$track(D,PD) + 0.9 + $mirror_w / 2.0}]
    channel E          [expr {$mirror_y + $mirror_w / 2.0 + 0.8}] {SM1 SM2 VDD PS PO PD VG}
    set pcas_y         [expr {$track(E,VG) + 0.8 + $pcas_w / 2.0}]
    set well_high      [expr {$pcas_y + $pcas_w / 2.0 + 0.9}]
    channel F          [expr {$well_high + 0.8}] {VCP VG INP INN VBP VCN EN VDD}

    # Left to right: the VSS array, the VDD array over its n-well and the
    # pair and VDD wells, each well 1.27 um clear of the next
    set left           1.2
    set vss_half       [expr {($vss_units - 1) / 2.0 * 1.89 + 1.27}]
    set vdd_half       [expr {($vdd_units - 1) / 2.0 * 1.89 + 1.315}]
    set vss_x          [expr {$left + $vss_half}]
    set vdd_x          [expr {$vss_x + $vss_half + 1.3 + $vdd_half}]
    set column         [expr {$vdd_x + $vdd_half + 1.9}]

    #--------------------------------------------------------------------------
    # Resistor arrays
    #--------------------------------------------------------------------------

    # VSS array: dummy, the units of LP OP LN ON in that order and back
    # again, dummy, so that the four groups share nearly one centroid. Each
    # group leaves on the bottom for its source, and the far ends, which
    # come last, are strapped to the dummy and so to the ring.
    set order D
    for {set k 0} {$k < $degeneration} {incr k} {
        lappend order {*}[expr {$k % 2 ? {ON LN OP LP} : {LP OP LN ON}}]
    }
    lappend order D
    resistor_array $vss_array $vss_units $vss_x $array_y 1.27 xrvss
    set ends {}
    foreach group {LP OP LN ON} source {SLP SCP SLN SCN} {
        set indices [lsearch -all $order $group]
        lassign [chain $indices bottom] edge far
        tap low $source $unit([lindex $indices 0]) $head(bottom)
        lappend ends $far
    }
    strap $edge [tcl::mathfunc::min {*}$ends] [expr {$vss_units - 1}]
    tap low VSS [expr {$vss_x - $ring}] $head(bottom)

    # VDD array: dummy, M1 M2 M2 M1 and so on, dummy, the sources on the
    # top, down over the array to channel E
    set order D
    for {set k 0} {$k < $degeneration} {incr k} {
        lappend order {*}[expr {$k % 2 ? {M2 M1} : {M1 M2}}]
    }
    lappend order D
    resistor_array $vdd_array $vdd_units $vdd_x $array_y 1.315 xrvdd
    set ends {}
    foreach group {M1 M2} source {SM1 SM2} {
        set indices [lsearch -all $order $group]
        lassign [chain $indices top] edge far
        tap E $source $unit([lindex $indices 0]) $head(top)
        lappend ends $far
    }
    strap $edge [tcl::mathfunc::min {*}$ends] [expr {$vdd_units - 1}]
    tap E VDD [expr {$vdd_x + $ring}] $track(E,VDD)

    #--------------------------------------------------------------------------
    # NMOS row
    #--------------------------------------------------------------------------

    # Dummy, loads and copies LP OP LN ON ON LN OP LP and so on, dummy; the
    # cascodes CP CN CN CP; the enable inverter and buffer and the clamps
    array set count {lp 0 op 0 ln 0 on 0 cp 0 cn 0}
    set loads [list xmnd1 $load $load_w $load_l]
    for {set k 0} {$k < $load_fingers} {incr k} {
        foreach group [expr {$k % 2 ? {on ln op lp} : {lp op ln on}}] {
            lappend loads xm$group[incr count($group)] $load $load_w $load_l
        }
    }
    lappend loads xmnd2 $load $load_w $load_l
    set cascodes {}
    for {set k 0} {$k < $ncas_fingers} {incr k} {
        foreach group [expr {$k % 2 ? {cn cp} : {cp cn}}] {
            lappend cascodes xm$group[incr count($group)] $ncas $ncas_w $ncas_l
        }
    }
    set x [expr {[fets [expr {$left + 1.0}] $nmos_y $loads] + 2.0}]
    set x [expr {[fets $x $nmos_y $cascodes] + 2.0}]
    set x [fets $x $nmos_y [list xmenn $nenable $enable_nw $enable_nl  xmbfn $nenable $enable_nw $enable_nl \
                                 xmcdp $nclamp  $clamp_w   $clamp_l    xmcdn $nclamp  $clamp_w   $clamp_l]]

    # Source, drain and gate of each group; the loads are diodes
    set nets {lp {SLP DP DP} op {SCP NP DP} ln {SLN DN DN} on {SCN NN DN} cp {NP VG VCN} cn {NN PD VCN}}
    foreach {name device w l} [concat $loads $cascodes] {
        set group [string range $name 2 3]
        if {$group eq "nd"} {
            tie $name {left right}
            tap low VSS {*}[fetpin $name left]
            continue
        }
        lassign [dict get $nets $group] source drain gate
        hookup $name low $source $drain gates $gate
        if {$group in {lp ln}} {tie $name right}
    }
    foreach {name drain gate} {xmenn ENB EN  xmbfn ENBUF ENB  xmcdp DP ENB  xmcdn DN ENB} {
        hookup $name low VSS $drain gates $gate
    }

    set nmos_right [expr {$x + 1.0}]
    ring psub $left $nmos_low $nmos_right $nmos_high l
    tap gates VSS $left [expr {$nmos_low + 0.5}]
    tap low   VSS $left [expr {$nmos_high - 0.5}]

    #--------------------------------------------------------------------------
    # Input pair
    #--------------------------------------------------------------------------

    # Two equal rows of ABBA ABBA and so on between dummies, A on INP and B
    # on INN, in the pair's own well tied to TAIL. The lower row has its
    # gates below and the upper row above, and both drain into channel B.
    array set count {A 0 B 0 D 0}
    foreach y [list $pair1_y $pair2_y] upside_down {0 1} gates {low C} {
        set entries [list xmpd[incr count(D)] $pair $pair_w $pair_l]
        for {set k 0} {$k < $pair_fingers} {incr k} {
            set side [string index ABBA [expr {$k % 4}]]
            lappend entries [expr {$side eq "A" ? "xmp" : "xmn"}][incr count($side)] $pair $pair_w $pair_l
        }
        lappend entries xmpd[incr count(D)] $pair $pair_w $pair_l
        set pair_right [fets [expr {$column + 1.0}] $y $entries $upside_down]
        foreach {name device w l} $entries {
            if {[string match xmpd* $name]} {
                tie $name {left right}
                tap B TAIL {*}[fetpin $name left]
            } elseif {[string match xmp* $name]} {
                hookup $name B TAIL DP $gates INP
            } else {
                hookup $name B TAIL DN $gates INN
            }
        }
    }
    set pair_right [expr {$pair_right + 1.0}]
    ring nwell $column $pair_low $pair_right $pair_high l
    tapstrip nwell [expr {$column + 0.5}] [expr {$pair_right - 0.5}] [expr {($pair1_y + $pair2_y) / 2.0}]
    tap B TAIL $column $track(B,TAIL)

    #--------------------------------------------------------------------------
    # VDD well
    #--------------------------------------------------------------------------

    # Tail fingers, then the enable inverter, buffer and PD clamp, upside
    # down so that they drain into channel C
    set tails {}
    for {set k 1} {$k <= $tail_fingers} {incr k} {lappend tails xmt$k $tail $tail_w $tail_l}
    set x [expr {[fets [expr {$column + 1.0}] $tail_y $tails 1] + 2.0}]
    set tail_right [fets $x $tail_y [list xmenp $penable $enable_pw $enable_pl \
                                          xmbfp $penable $enable_pw $enable_pl \
                                          xmcpd $pclamp  $clamp_w   $clamp_l] 1]
    foreach {name device w l} $tails {hookup $name C VDD TAIL D VBP}
    foreach {name drain gate} {xmenp ENB EN  xmbfp ENBUF ENB  xmcpd PD ENBUF} {
        hookup $name C VDD $drain D $gate
    }

    # Mirror row: dummy, M1 M2 M2 M1 and so on, dummy
    array set count {1 0 2 0}
    set mirrors [list xmmd1 $mirror $mirror_w $mirror_l]
    for {set k 0} {$k < $mirror_fingers} {incr k} {
        foreach side [expr {$k % 2 ? {2 1} : {1 2}}] {
            lappend mirrors xmm$side[incr count($side)] $mirror $mirror_w $mirror_l
        }
    }
    lappend mirrors xmmd2 $mirror $mirror_w $mirror_l
    set mirror_right [fets [expr {$column + 1.0}] $mirror_y $mirrors]
    foreach {name device w l} $mirrors {
        set side [string index $name 3]
        if {$side eq "d"} {
            tie $name {left right}
            tap E VDD {*}[fetpin $name left]
        } else {
            hookup $name E SM$side [expr {$side == 1 ? "PS" : "PO"}] D PD
        }
    }

    # Cascode row K1 K2 K2 K1 and so on, upside down, draining into channel
    # E with its gates on channel F
    array set count {1 0 2 0}
    set cascodes {}
    for {set k 0} {$k < 2 * $pcas_fingers} {incr k} {
        set side [string index 1221 [expr {$k % 4}]]
        lappend cascodes xmk$side[incr count($side)] $pcas $pcas_w $pcas_l
    }
    set pcas_right [fets [expr {$column + 1.0}] $pcas_y $cascodes 1]
    foreach {name device w l} $cascodes {
        if {[string index $name 3] == 1} {
            hookup $name E PS PD F VCP
        } else {
            hookup $name E PO VG F VCP
        }
    }

    # Well contacts across the middle as well, within the latch-up distance
    # of the mirror row
    set well_right [expr {max($tail_right, $mirror_right, $pcas_right) + 1.0}]
    ring nwell $column $well_low $well_right $well_high l
    set y [expr {($tail_y + $tail_w / 2.0 + $mirror_y - $mirror_w / 2.0) / 2.0}]
    tapstrip nwell [expr {$column + 0.5}] [expr {$well_right - 0.5}] $y
    tap E VDD $column $track(E,VDD)

    #--------------------------------------------------------------------------
    # Risers and ports
    #--------------------------------------------------------------------------

    set edge [expr {max($nmos_right, $pair_right, $well_right) + 1.0}]
    set x $edge
    # INP and INN each between the tail and their own side's drain, so
    # that both inputs see the same neighbours. VDD's riser runs beside
    # VG's.
    foreach {net channels} {
        DP    {low B}      INP   {low C F}      TAIL  {B C}
        INN   {low C F}    DN    {low B}        PD    {low C D E}
        VG    {low E F}    VDD   {C E F}        ENB   {gates low C D}
        ENBUF {low C D}    EN    {gates D F}    VCN   {gates F}
        VBP   {D F}
    } {
        riser $net $x $channels
        set x [expr {$x + 0.5}]
    }

    # Ports on channel F far enough apart for the top cell's metal3 drops
    set x [expr {$edge - 8 * 0.8}]
    foreach net {VCP VG INP INN VBP VCN EN VDD} {
        reach F $net $x
        set port($net) $x
        set x [expr {$x + 0.8}]
    }
    reach gates VSS [expr {$left + 0.8}]
    foreach name {gates low B C D E F} {tracks $name}

    # Open above channel F's lowest track between the wells' left edge and
    # the ports, which the start-up's cap takes in the top cell
    set ::opening [list $column $port(VCP) [expr {$track(F,VCP) + 0.16}]]

    set index 1
    foreach net {VDD VSS EN INP INN VG VBP VCP VCN} {
        if {$net eq "VSS"} {
            pin VSS metal2 [expr {$left + 0.8}] $track(gates,VSS) $index
        } else {
            pin $net metal2 $port($net) $track(F,$net) $index
        }
        incr index
    }
}
