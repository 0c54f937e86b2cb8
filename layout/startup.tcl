#==============================================================================
# startup.tcl
# Magic layout of the start-up circuit
#==============================================================================

proc union {list args} {
    foreach item $args {
        if {$item ne "" && $item ni $list} {lappend list $item}
    }
    return $list
}

# Rows of unturned devices with their gates below, no longer than the width
# given, each between a channel for its gates and one for its diffusions.
# An entry is name, device, w, l, left, right and gate net and a flag: join
# (gate joined to the device before), tie (gate also tied to the right
# diffusion), new (first of a new row) or -. A joined run takes one gate
# tap, or none if one of its devices ties it. The first and the last
# channel also take the nets given. Channels are named by the prefix and
# their number from the bottom. Returns the last channel's name, its top
# track and the longest row.
proc stack {prefix x y width entries {below {}} {above {}}} {
    set rows {}
    set row {}
    set length 0
    foreach {name device w l left right gate flag} $entries {
        if {$row ne "" && ($length + 1.0 + $l > $width || $flag eq "new")} {
            lappend rows $row
            set row {}
        }
        set length [expr {$row eq "" ? $l : $length + 1.0 + $l}]
        lappend row [list $name $device $w $l $left $right $gate $flag]
    }
    lappend rows $row

    # Joined runs, cut where a row ends
    set plans {}
    foreach row $rows {
        set runs {}
        set run {}
        foreach entry $row {
            if {[lindex $entry 7] ne "join" && $run ne ""} {
                lappend runs $run
                set run {}
            }
            lappend run $entry
        }
        lappend runs $run
        set gates {}
        set diffusions {}
        foreach run $runs {
            if {[lsearch -index 7 $run tie] < 0} {set gates [union $gates [lindex $run 0 6]]}
            foreach entry $run {set diffusions [union $diffusions {*}[lrange $entry 4 5]]}
        }
        lappend plans [list $runs $gates $diffusions]
    }

    set nets [union $below {*}[lindex $plans 0 1]]
    channel ${prefix}0 $y $nets
    set index 0
    set longest 0
    foreach plan $plans {
        lassign $plan runs gates diffusions
        set wmax 0
        set placed {}
        foreach run $runs {
            foreach entry $run {
                set wmax [expr {max($wmax, [lindex $entry 2])}]
                lappend placed {*}[lrange $entry 0 3]
            }
        }
        set top [expr {[llength $nets] ? $y + 0.8 * ([llength $nets] - 1) + 0.9 : $y + 0.5}]
        set row_y [expr {$top + $wmax / 2.0}]
        set longest [expr {max($longest, [fets $x $row_y $placed] - $x)}]

        # The next channel holds this row's diffusions and the next row's
        # gates, or the nets given above the last row
        incr index
        set nets [union $diffusions {*}[lindex $plans $index 1]]
        if {$index == [llength $plans]} {set nets [union $nets {*}$above]}
        set y [expr {$row_y + $wmax / 2.0 + 0.8}]
        channel $prefix$index $y $nets

        foreach run $runs {
            set previous ""
            foreach entry $run {
                lassign $entry name device w l left right gate flag
                if {$previous ne ""} {join_gates $previous $name}
                if {$flag eq "tie"} {tie $name right}
                foreach which {left right} net [list $left $right] {
                    if {$net ne ""} {tap $prefix$index $net {*}[fetpin $name $which]}
                }
                set previous $name
            }
            lassign [lindex $run 0] name - - - - - gate
            if {[lsearch -index 7 $run tie] < 0} {
                tap $prefix[expr {$index - 1}] $gate {*}[fetpin $name gate]
            }
        }
    }
    return [list $prefix$index [expr {$y + 0.8 * ([llength $nets] - 1)}] $longest]
}

# Span of the tracks of a net in the open cell, widened to low and high
proc span {net {low ""} {high ""}} {
    set levels {}
    foreach key [array names ::track "*,$net"] {lappend levels $::track($key)}
    if {$low ne ""} {lappend levels $low $high}
    set levels [lsort -real $levels]
    return [list [lindex $levels 0] [lindex $levels end]]
}

# First place, counted from 0, where no riser taken (place, low, high)
# comes within 1 um of the span from low to high
proc free {taken low high} {
    for {set slot 0} {1} {incr slot} {
        set clear 1
        foreach {other a b} $taken {
            if {$other == $slot && $low < $b + 1.0 && $a < $high + 1.0} {set clear 0}
        }
        if {$clear} {return $slot}
    }
}

# Metal3 riser of a net at x from low to high, through every track that it
# has in the open cell
proc lift {net x low high} {
    foreach key [array names ::track "*,$net"] {
        via2 $x $::track($key)
        reach [lindex [split $key ,] 0] $net $x
    }
    wire metal3 $x [expr {$low - 0.2}] $x [expr {$high + 0.2}]
}

# Nets of a channel of the open cell, bottom to top
proc nets_in {name} {
    set levels {}
    foreach key [array names ::track "$name,*"] {
        lappend levels [list $::track($key) [lindex [split $key ,] 1]]
    }
    return [lmap level [lsort -real -index 0 $levels] {lindex $level 1}]
}

# Channels of the open cell that hold a net
proc holders {net} {
    set names {}
    foreach key [array names ::track "*,$net"] {lappend names [lindex [split $key ,] 0]}
    return [lsort $names]
}

proc startup {} {
    global track

    # Sizes of the start-up
    set logic_pw    0.42
    set logic_pl    1
    set logic_nw    0.42
    set logic_nl    0.5
    set bias_w      2
    set bias_l      8
    set replica     3
    set shift       3
    set pair_w      4
    set pair_l      1
    set sink_w      1
    set sink_l      2
    set mirror_in   3
    set mirror_out  2
    set switch_w    1
    set switch_l    1
    set shift_w     2
    set shift_l     2
    set convert     8
    set res_units   5
    set res_w       0.35
    set res_l       118
    set cut_w       1
    set cut_l       0.5
    set target_w    10
    set target_l    4
    set target      2
    set feed        2
    set push        1
    set ok          3
    set copy_units  4
    set copy_w      8
    set copy_l      20
    set release_w   2
    set release_l   0.5
    set unit_w      2
    set unit_l      2
    set copy_diodes 2
    set pull_copies 1
    set push_copies 2
    set ok_copies   2
    set gain_w      1
    set gain_l      2
    set gain        6
    set rescue_w    8
    set rescue_l    1

    # NMOS row length, the narrowest column that holds the rows, the VX
    # pair beside the pnps and the risers
    set inner       12.0

    set plogic  [device pfet_01v8 w $logic_pw l $logic_pl guard 0 topc 0 botc 1]
    set nlogic  [device nfet_01v8 w $logic_nw l $logic_nl guard 0 topc 0 botc 1]
    set bias    [device pfet_01v8_lvt w $bias_w l $bias_l guard 0]
    set pair    [device pfet_01v8_lvt w $pair_w l $pair_l guard 0 topc 0 botc 1]
    set sink    [device nfet_01v8 w $sink_w l $sink_l guard 0 topc 0 botc 1]
    set switch  [device nfet_01v8 w $switch_w l $switch_l guard 0 topc 0 botc 1]
    set shifter [device nfet_01v8_lvt w $shift_w l $shift_l guard 0 topc 0 botc 1]
    set cut     [device nfet_01v8 w $cut_w l $cut_l guard 0 topc 0 botc 1]
    set mirror  [device pfet_01v8_lvt w $target_w l $target_l guard 0 topc 0 botc 1]
    set copy    [device pfet_01v8_lvt w $copy_w l $copy_l guard 0]
    set release [device pfet_01v8 w $release_w l $release_l guard 0 topc 0 botc 1]
    set unit    [device nfet_01v8 w $unit_w l $unit_l guard 0 topc 0 botc 1]
    set pgain   [device pfet_01v8 w $gain_w l $gain_l guard 0 topc 0 botc 1]
    set ngain   [device nfet_01v8 w $gain_w l $gain_l guard 0 topc 0 botc 1]
    set rescue  [device pfet_01v8 w $rescue_w l $rescue_l guard 0 topc 0 botc 1]
    set string  [device res_high_po_0p35 w $res_w l $res_l nx $res_units viagl 100 viagr 100]
    set pnp     sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
    lassign [cellbox $string] - - string_half string_tall
    cell startup

    #--------------------------------------------------------------------------
    # Floor plan
    #--------------------------------------------------------------------------

    # The foot fills the empty corner under the bias generator's transistor
    # block, the column rises beside the bias and the cap lies over the
    # amplifier's open part. In this cell's frame, from ::frame, the foot
    # starts at x = 0 and ends below foot, the column starts at x = column
    # and the cell ends below top. The cap lies from cap_from to cap_to
    # past the amplifier's left edge, a gap past the column, and above
    # cap_low. The foot holds the PMOS well, the column the NMOS rows, the
    # VX pair and the pnps with the resistor string at its right edge, and
    # the cap the M1 copies.
    lassign $::frame column foot top base gap cap_from cap_to cap_low
    set edge     [expr {$column + $inner + 2.6}]
    set string_x [expr {$edge + 1.5 + $string_half}]
    set string_y [expr {$base + $string_tall}]
    set amp_left [expr {$string_x + $string_half + $gap}]
    set ::plan(amp_left) $amp_left

    #--------------------------------------------------------------------------
    # PMOS well in the foot
    #--------------------------------------------------------------------------

    # Bias units turned along the well's lower edge, their sources straight
    # down to the ring and their gates joined. Unit to unit, the replica and
    # shift stacks are coupled alternately at the top and the bottom, so an
    # odd count ends on top.
    if {$replica % 2 == 0 || $shift % 2 == 0} {
        error "startup: the replica and shift stacks need odd unit counts"
    }
    set well_low [expr {$base + 0.4}]
    set units_y  [expr {$well_low + 1.0 + $bias_l / 2.0 + 0.145}]
    set names {}
    for {set k 1} {$k <= $replica} {incr k} {lappend names xmrep$k}
    for {set k 1} {$k <= $shift} {incr k} {lappend names xmrfs$k}
    lappend names xmtail xmload
    set entries {}
    foreach name $names {lappend entries $name $bias $bias_w $bias_l [expr {$entries ne ""}]}
    set longest [turned 0.9 $units_y $entries]
    foreach prefix {xmrep xmrfs} count [list $replica $shift] {
        for {set k 1} {$k < $count} {incr k} {
            couple $prefix$k $prefix[expr {$k + 1}] [expr {$k % 2 ? "top" : "bottom"}]
        }
    }
    foreach name {xmrep1 xmrfs1 xmtail xmload} {
        lassign [turnpin $name bottom] x y
        wire metal1 $x $well_low $x $y
    }
    set ends [list xmrep$replica REPLICA xmrfs$shift SHIFT xmtail TAIL xmload RELEASE]

    # Above them the gain units of the pull-up, the enable and hold logic
    # and the release switches, then the rescue device and the target
    # mirror units, whose gates are joined and tied by the first
    set entries [list xmpu $pgain $gain_w $gain_l VDD PUSH PUSH tie]
    for {set k 1} {$k <= $gain} {incr k} {
        lappend entries xmpuo$k $pgain $gain_w $gain_l VDD VG PUSH join
    }
    foreach {name left right gate flag} {
        xmenp  VDD ENB    EN      -
        xmhdp1 VDD HOLDB  EN      join
        xmhdp2 VDD HOLDB  FREEB   -
        xmfrp1 VDD FREEB  RELEASE -
        xmfrp2 VDD FREEB  OK      -
        xmhlp  VDD HOLD   HOLDB   -
        xmtclr VDD TARGET HOLD    -
        xmokc  VDD OK     HOLD    join
        xmpuc  VDD PUSH   HOLD    join
    } {
        lappend entries $name $plogic $logic_pw $logic_pl $left $right $gate $flag
    }
    lappend entries xmksw $release $release_w $release_l KDRAIN COPY HOLDB - \
                    xmfsw $release $release_w $release_l FEED   PULL HOLDB join \
                    xmemg $rescue  $rescue_w  $rescue_l  VDD    VG   OK    new
    set flag tie
    foreach {prefix number out} [list xmtgt $target TARGET xmfd $feed FEED xmpus $push PUSH xmoks $ok OK] {
        for {set k 1} {$k <= $number} {incr k} {
            lappend entries $prefix$k $mirror $target_w $target_l VDD $out TARGET $flag
            set flag join
        }
    }
    set below {}
    foreach {name out} $ends {lappend below $out}
    lappend below VBP
    lassign [stack F 1.3 [expr {$units_y + $bias_l / 2.0 + 1.1}] [expr {$edge - 2.6}] $entries $below] \
        upper upper_top width
    set longest [expr {max($longest, $width + 1.3)}]
    foreach {name out} $ends {tap F0 $out {*}[turnpin $name top]}
    tap F0 VBP {*}[turnpin xmload gate]

    # Well contacts across the middle, within the latch-up distance of the
    # logic row and the mirror row
    set nets [nets_in F1]
    set net [lindex $nets [expr {[llength $nets] / 2 - 1}]]
    tapstrip nwell 1.0 [expr {$edge - 1.0}] [expr {$track(F1,$net) + 0.4}]

    set well_high [expr {$upper_top + 0.8}]
    if {$well_high > $foot} {
        error "startup: the PMOS well reaches $well_high, above the foot at $foot"
    }
    if {$longest > $edge - 1.3} {
        error "startup: a PMOS row reaches $longest, past the foot's well"
    }
    ring nwell 0.3 $well_low [expr {$edge - 0.3}] $well_high b
    channel B $well_low {VDD}
    tap B VDD 1.0 $well_low

    #--------------------------------------------------------------------------
    # NMOS rows in the column
    #--------------------------------------------------------------------------

    # Logic, then the comparator mirror and the pull-down gain units, then
    # the clamp reference and the copy units
    set entries {}
    foreach {name left right gate flag} {
        xmenn  VSS   ENB     EN      -
        xmhdn1 HOLDN HOLDB   EN      join
        xmhdn2 VSS   HOLDN   FREEB   -
        xmfrn1 FREEN FREEB   RELEASE -
        xmfrn2 VSS   FREEN   OK      -
        xmrclr VSS   RELEASE ENB     -
        xmhln  VSS   HOLD    HOLDB   -
        xmcclr VSS   COPY    HOLDB   join
        xmpdc  VSS   PULL    HOLDB   join
    } {
        lappend entries $name $nlogic $logic_nw $logic_nl $left $right $gate $flag
    }
    lappend entries xmrcsw $cut $cut_w $cut_l VSS RCFOOT HOLD - \
                    xmhyst $switch $switch_w $switch_l HYST DECIDE RELEASE - \
                    xminv  $switch $switch_w $switch_l VSS RELEASE DECIDE -
    for {set k 1} {$k <= $mirror_in} {incr k} {
        lappend entries xmdio$k $sink $sink_w $sink_l VSS MIRROR MIRROR [expr {$k == 1 ? "tie" : "join"}]
    }
    for {set k 1} {$k <= $mirror_out} {incr k} {
        lappend entries xmout$k $sink $sink_w $sink_l VSS DECIDE MIRROR join
    }
    lappend entries xmout[expr {$mirror_out + 1}] $sink $sink_w $sink_l VSS HYST MIRROR join \
                    xmpd $sink $sink_w $sink_l VSS PULL PULL tie
    for {set k 1} {$k <= $gain} {incr k} {
        lappend entries xmpdo$k $ngain $gain_w $gain_l VSS VG PULL join
    }
    lappend entries xmshft $shifter $shift_w $shift_l VEBREF SHIFT SHIFT tie
    for {set k 1} {$k <= $convert} {incr k} {
        lappend entries xmcnv$k $shifter $shift_w $shift_l SENSE TARGET SHIFT join
    }
    set flag tie
    foreach {prefix number out} [list xmcpy $copy_diodes COPY xmcpd $pull_copies PULL \
                                      xmcpu $push_copies PUSH xmokn $ok_copies OK] {
        for {set k 1} {$k <= $number} {incr k} {
            lappend entries $prefix$k $unit $unit_w $unit_l VSS $out COPY $flag
            set flag join
        }
    }
    set sub_low [expr {$well_high + 1.5}]
    lassign [stack N [expr {$column + 1.3}] [expr {$sub_low + 0.8}] $inner $entries] \
        last last_top width
    set sub_high [expr {$last_top + 0.8}]
    ring psub [expr {$column + 0.3}] $sub_low [expr {$edge - 0.3}] $sub_high l
    set name [lindex [holders VSS] 0]
    tap $name VSS [expr {$column + 0.3}] $track($name,VSS)

    #--------------------------------------------------------------------------
    # VX pair
    #--------------------------------------------------------------------------

    # The pair upside down in a well of its own at TAIL, its diffusions
    # down to channel Q and its gates up to channel T
    channel Q [expr {$sub_high + 0.8}] {TAIL DECIDE MIRROR}
    set low    [expr {$track(Q,MIRROR) + 0.8}]
    set pair_y [expr {$low + 0.9 + $pair_w / 2.0}]
    set pair_right [fets [expr {$column + 1.3}] $pair_y \
        [list xmvx $pair $pair_w $pair_l xmvr $pair $pair_w $pair_l] 1]
    set pair_high [expr {$pair_y + $pair_w / 2.0 + 0.9}]
    channel T [expr {$pair_high + 0.8}] {VX REPLICA}
    hookup xmvx Q TAIL DECIDE T VX
    hookup xmvr Q TAIL MIRROR T REPLICA
    ring nwell [expr {$column + 0.3}] $low [expr {$pair_right + 1.0}] $pair_high l
    tap Q TAIL [expr {$column + 0.3}] [expr {$low + 0.5}]

    #--------------------------------------------------------------------------
    # M1 copies and pnps
    #--------------------------------------------------------------------------

    # In the cap over the amplifier's open part, turned in a well of their
    # own with drains and sources coupled and gates joined. The sources'
    # coupling runs on to the ring's left side. Channel C along the top
    # takes the drains, the gates, the ring and the pnps' emitters back to
    # the column's risers over everything that the column holds.
    set cap_left [expr {$amp_left + $cap_from}]
    # VG takes the top track, with VDD's below it and the rail above, away
    # from the replica and the copies' drains
    set channel_low [expr {$top - 3.5}]
    channel C $channel_low {KDRAIN REPLICA VEBREF VDD VG}
    set copy_high [expr {$channel_low - 0.8}]
    set copy_y    [expr {$copy_high - 1.2 - $copy_l / 2.0}]
    set copy_low  [expr {$copy_y - $copy_l / 2.0 - 1.2}]
    set entries {}
    for {set k 1} {$k <= $copy_units} {incr k} {
        lappend entries xmk$k $copy $copy_w $copy_l [expr {$k > 1}]
    }
    set copy_right [expr {[turned [expr {$cap_left + 0.9}] $copy_y $entries] + 0.6}]
    for {set k 1} {$k < $copy_units} {incr k} {
        couple xmk$k xmk[expr {$k + 1}] top
        couple xmk$k xmk[expr {$k + 1}] bottom
    }
    rect metal1 [expr {$cap_left + 0.3}] [expr {$copy_y - $copy_l / 2.0 - 0.4}] \
                [expr {[lindex $::fet(xmk1) 0] + 0.1}] [expr {$copy_y - $copy_l / 2.0 - 0.125}]
    ring nwell [expr {$cap_left + 0.3}] $copy_low $copy_right $copy_high l
    tap C VDD [expr {$cap_left + 0.3}] [expr {$copy_high - 0.5}]

    # The copies' well reaches up under channel C, so that VG's track
    # there couples to VDD and not to the substrate
    rect nwell [expr {$cap_left + 0.3}] [expr {$copy_high - 1.0}] $copy_right [expr {$track(C,VG) + 0.35}]
    tap C KDRAIN {*}[turnpin xmk1 top]
    tap C VG {*}[turnpin xmk$copy_units gate]

    # Replica and reference pnps beside them, bases tied to the collector
    # ring, emitters up to channel C
    set x [expr {$copy_right + 1.6}]
    set y [expr {$channel_low - 0.8 - 6.7}]
    foreach name {xqrep xqref} net {REPLICA VEBREF} {
        getcell $pnp child 0 0 parent [grid $x] [grid $y]
        identify $name
        rect locali [expr {$x + 0.4}] [expr {$y + 3.1}] [expr {$x + 1.1}] [expr {$y + 3.6}]
        tap C $net [expr {$x + 3.35}] [expr {$y + 3.35}]
        set x [expr {$x + 6.44}]
    }
    if {$copy_low - 0.4 < $cap_low || $x + 0.6 > $amp_left + $cap_to} {
        error "startup: the M1 copies and the pnps do not fit in the cap over the amplifier"
    }
    if {$track(T,REPLICA) + 0.8 > $channel_low - 0.8} {
        error "startup: the column reaches [expr {$track(T,REPLICA) + 0.8}], into channel C"
    }

    #--------------------------------------------------------------------------
    # Resistor string
    #--------------------------------------------------------------------------

    # Units joined alternately at the bottom and the top, SENSE on the first
    # unit's top and RCFOOT on the last unit's free end. The generator puts
    # the units 0.83 um apart and the heads' centres 1.91 um inside the
    # cell's edge.
    place $string xrc $string_x $string_y
    set heads [expr {$string_tall - 1.91}]
    for {set k 0} {$k < $res_units} {incr k} {
        set head($k) [expr {$string_x + ($k - ($res_units - 1) / 2.0) * 0.83}]
    }
    for {set k 0} {$k < $res_units - 1} {incr k} {
        set y [expr {$string_y + ($k % 2 ? 1 : -1) * $heads}]
        rect metal1 [expr {$head($k) - 0.125}] [expr {$y - 0.5}] \
                    [expr {$head([expr {$k + 1}]) + 0.125}] [expr {$y + 0.5}]
    }
    set name [lindex [holders SENSE] end]
    tap $name SENSE $head(0) [expr {$string_y + $heads}]
    set sign [expr {$res_units % 2 ? -1 : 1}]
    tap [lindex [holders RCFOOT] 0] RCFOOT $head([expr {$res_units - 1}]) [expr {$string_y + $sign * $heads}]
    set name [lindex [holders VSS] end]
    tap $name VSS [expr {$string_x - 2.4}] $track($name,VSS)

    #--------------------------------------------------------------------------
    # Risers and ports
    #--------------------------------------------------------------------------

    # A riser for each net in more than one channel and for each port,
    # which reaches its lane in the top cell, over the column and the
    # resistor string. Risers share a place where their spans keep clear
    # of each other.
    set ports {VDD VSS EN VG VX VBP}
    set nets {}
    foreach key [array names track] {lappend nets [lindex [split $key ,] 1]}
    set taken {}
    foreach net [lsort -unique $nets] {
        if {$net in $ports} {
            lassign [span $net $::lane($net) $::lane($net)] low high
        } elseif {[llength [holders $net]] > 1} {
            lassign [span $net] low high
        } else {
            continue
        }
        set slot [free $taken $low $high]
        lappend taken $slot $low $high
        set x [expr {$column + 1.0 + 0.8 * $slot}]
        if {$x > $string_x + $string_half - 0.5} {
            error "startup: the riser of $net at $x lies past the resistor string"
        }
        lift $net $x $low $high
        set port($net) $x
    }
    foreach name [lsort -unique [lmap key [array names track] {lindex [split $key ,] 0}]] {
        tracks $name
    }

    # Metal1 under VG's riser, tied to VDD's riser beside it in the first
    # gap between the tracks, so that the riser's fringe lands on VDD and
    # not on the substrate. No metal1 of the column lies there.
    lassign [span VG $::lane(VG) $::lane(VG)] low high
    rect metal1 [expr {$port(VDD) - 0.1}] [expr {$low - 0.5}] \
                [expr {$port(VG) + 0.55}] [expr {min($high, $channel_low) - 1.0}]
    set levels [lsort -real [lmap key [array names track] {set track($key)}]]
    foreach below $levels above [lrange $levels 1 end] {
        if {$below > $low && $above ne "" && $above - $below >= 1.6} {
            set y [expr {($below + $above) / 2.0}]
            via2 $port(VDD) $y
            via  $port(VDD) $y
            break
        }
    }

    set index 1
    foreach net $ports {
        pin $net metal3 $port($net) $::lane($net) $index
        incr index
    }
}
