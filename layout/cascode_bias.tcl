#==============================================================================
# cascode_bias.tcl
# Magic layout of the cascode bias generator
#==============================================================================

proc cascode_bias {} {
    global track

    # Sizes of the bias generator
    set unit_l       250
    set rs_units     3
    set rn_units     12
    set rc_units     18
    set rp_units     10
    set mirror_w     2
    set mirror_l     8
    set stack_units  6
    set stack_w      0.42
    set stack_l      8
    set sink_units   8
    set sink_w       4
    set sink_l       2
    set sense_w      8
    set sense_l      2
    set kick_w       0.42
    set kick_l       8
    set enable_nw    0.42
    set enable_nl    0.5
    set enable_pw    0.42
    set enable_pl    1
    set clamp_w      0.42
    set clamp_l      0.5
    set vc_clamp_w   0.84
    set vc_cap       11
    set vcp_cap      10
    set vcn_cap      10

    if {$sink_units % 4 || $stack_units % 2} {
        error "cascode_bias: the generator's sink units come in fours and the start-up stack in twos"
    }

    # Magic extracts a two-finger snake 4.03 um shorter than its fingers.
    # A finger off the 10 nm grid puts a jog in the bend, 0.17 um longer.
    set finger  [expr {round(($unit_l + 4.03) * 50) / 100.0}]
    set snake   [device res_high_po_0p35 w 0.35 l $finger nx 2 snake 1 guard 0]
    set pmirror [device pfet_01v8_lvt w $mirror_w l $mirror_l guard 0]
    set pcopy   [device pfet_01v8 w $mirror_w l $mirror_l guard 0]
    set stack   [device pfet_01v8 w $stack_w l $stack_l guard 0]
    set sink    [device nfet_01v8 w $sink_w l $sink_l guard 0 topc 0 botc 1]
    set sense   [device nfet_01v8 w $sense_w l $sense_l guard 0 topc 0 botc 1]
    set kick    [device nfet_01v8 w $kick_w l $kick_l guard 0 topc 0 botc 1]
    set nenable [device nfet_01v8 w $enable_nw l $enable_nl guard 0 topc 0 botc 1]
    set penable [device pfet_01v8 w $enable_pw l $enable_pl guard 0 topc 0 botc 1]
    set nclamp  [device nfet_01v8 w $clamp_w l $clamp_l guard 0 topc 0 botc 1]
    set pclamp  [device pfet_01v8 w $clamp_w l $clamp_l guard 0 topc 0 botc 1]
    set vcclamp [device pfet_01v8 w $vc_clamp_w l $clamp_l guard 0 topc 0 botc 1]
    set caps    [list [device cap_mim_m3_1 w $vc_cap l $vc_cap] $vc_cap VC VDD \
                      [device cap_mim_m3_1 w $vcp_cap l $vcp_cap] $vcp_cap VCP VDD \
                      [device cap_mim_m3_1 w $vcn_cap l $vcn_cap] $vcn_cap VCN VSS]
    cell cascode_bias

    #--------------------------------------------------------------------------
    # Floor plan
    #--------------------------------------------------------------------------

    # Left to right: the VSS array (RS, RN) on the substrate, the VDD array
    # (RC, RP) over an n-well at VDD, the transistor block and its risers.
    # Every unit is a snake of two fingers with both heads on top, and the
    # arrays' channel T0 runs under the heads over the units' bodies.
    # Bottom to top in the block: channel T4, the NMOS rows, channels T3 and
    # T2, the PMOS rows around channel T1. The capacitors lie over the VDD
    # array under channel T0.
    set pitch      1.66
    set units_y    [expr {0.9 + 0.9 + $finger / 2.0}]
    set heads_y    [expr {$units_y + $finger / 2.0 - 1.08}]
    set ring_top   [expr {$units_y + $finger / 2.0 + 0.65}]
    set ring_low   [expr {$units_y - $finger / 2.0 - 0.9}]
    channel T0     [expr {$heads_y - 1.08 - 0.8 - 9 * 0.8}] {VDD VSS EN RS VCN VBN VBP VC VCPA VCP}

    set well_top   [expr {$track(T0,VDD) - 0.8}]
    set stack_y    [expr {$well_top - 0.6 - $stack_l / 2.0 - 0.4}]
    set top        [expr {$stack_y - $stack_l / 2.0 - 0.26 - 0.8}]
    channel T1     [expr {$top - 8 * 0.8}] {ENB ENBUF VBP VC VCP SUPA VDD SENSE VCN}
    set small_y    [expr {$track(T1,ENB) - 0.8 - $vc_clamp_w / 2.0 - 0.18}]
    set well_low   [expr {$small_y - $vc_clamp_w / 2.0 - 0.255 - 0.65}]
    set top        [expr {$well_low - 0.8}]
    channel T2     [expr {$top - 6 * 0.8}] {RS VC VSS VBN ENB EN ENBUF}
    set sub_top  [expr {$track(T2,RS) - 0.8}]
    set sink_y     [expr {$sub_top - 0.7 - $sink_w / 2.0 - 0.155}]
    set copy_y     [expr {$sink_y - $sink_w - 1.0}]
    set top        [expr {$copy_y - $sink_w / 2.0 - 0.155 - 0.8}]
    channel T3     [expr {$top - 9 * 0.8}] {SENSE VBP ENB ENBUF VCN VBN VSS RS VC VCP}
    set nmos_y     [expr {$track(T3,SENSE) - 0.8 - $sense_w / 2.0 - 0.155}]
    set sub_low  [expr {$nmos_y - $sense_w / 2.0 - 0.255 - 0.65}]
    channel T4     [expr {$sub_low - 0.8 - 3 * 0.8}] {VCN SENSE EN ENB}

    set vss_units  [expr {$rs_units + $rn_units + 2}]
    set vdd_units  [expr {$rc_units + $rp_units + 2}]
    set vss_left   1.2
    set vss_x      [expr {$vss_left + 1.19}]
    set vss_right  [expr {$vss_x + ($vss_units - 1) * $pitch + 1.19}]
    set vdd_left   [expr {$vss_right + 1.4}]
    set vdd_x      [expr {$vdd_left + 1.49}]
    set vdd_right  [expr {$vdd_x + ($vdd_units - 1) * $pitch + 1.49}]
    set block      [expr {$vdd_right + 1.9}]

    #--------------------------------------------------------------------------
    # Resistor arrays
    #--------------------------------------------------------------------------

    # Strings of units left to right, each unit's right head joined on li
    # to the next unit's left head. Dummies at both ends and the VSS end of
    # RS go up to the ring. The units are flattened into the cell: as
    # instances, Magic writes the resistor implant around their bends with
    # notches between neighbours, which the rules refuse.
    foreach {first units kind right strings} [list \
            $vss_x $vss_units psub  $vss_right [list RS VSS $rs_units VCN VBN $rn_units] \
            $vdd_x $vdd_units nwell $vdd_right [list VBP VC $rc_units VCPA VCP $rp_units]] {
        for {set index 0} {$index < $units} {incr index} {
            set x [expr {$first + $index * $pitch}]
            place $snake xr$kind$index $x $units_y v
            select cell xr$kind$index
            flatten -doinplace
            select clear
            set head($index) [list [expr {$x - 0.415}] [expr {$x + 0.415}]]
        }
        set index 1
        foreach {start end count} $strings {
            set ends [list [lindex $head($index) 0] $start]
            for {set k 1} {$k < $count} {incr k} {
                rect li [expr {[lindex $head($index) 1] - 0.175}] [expr {$heads_y + 0.5}] \
                        [expr {[lindex $head([expr {$index + 1}]) 0] + 0.175}] [expr {$heads_y + 1.0}]
                incr index
            }
            lappend ends [lindex $head($index) 1] $end
            incr index
            foreach {x net} $ends {
                if {$net in {VSS VDD}} {
                    rect li [expr {$x - 0.175}] $heads_y [expr {$x + 0.175}] $ring_top
                } else {
                    rect viali  [expr {$x - 0.085}] [expr {$heads_y - 0.085}] [expr {$x + 0.085}] [expr {$heads_y + 0.085}]
                    rect metal1 [expr {$x - 0.145}] [expr {$heads_y - 0.3}]   [expr {$x + 0.145}] [expr {$heads_y + 0.3}]
                    tap T0 $net $x $heads_y
                }
            }
        }
        foreach index [list 0 [expr {$units - 1}]] {
            foreach x $head($index) {
                rect li [expr {$x - 0.175}] $heads_y [expr {$x + 0.175}] $ring_top
            }
        }
        set left [expr {$first - 1.19 - ($kind eq "nwell" ? 0.3 : 0)}]
        ring $kind $left $ring_low $right $ring_top r
    }
    tap T0 VSS $vss_right $track(T0,VSS)
    tap T0 VDD $vdd_right $track(T0,VDD)

    #--------------------------------------------------------------------------
    # PMOS rows
    #--------------------------------------------------------------------------

    # xmpa and xmpb share their gates, xmpa and xmpp are diodes. The start-up
    # stack snakes through its upper and lower contacts, its gates joined.
    set entries [list xmpa $pmirror $mirror_w $mirror_l 0  xmpb $pmirror $mirror_w $mirror_l 1 \
                      xmpp $pcopy   $mirror_w $mirror_l 0]
    for {set k 1} {$k <= $stack_units} {incr k} {
        lappend entries xmsw$k $stack $stack_w $stack_l [expr {$k > 1}]
    }
    set stack_right [turned [expr {$block + 0.6}] $stack_y $entries]

    foreach {name drain} {xmpa VBP  xmpb VCN  xmpp VCPA} {
        tap T0 $drain {*}[turnpin $name top]
        tap T1 VDD    {*}[turnpin $name bottom]
    }
    foreach name {xmpa xmpp} {
        lassign $::fet($name) x y w l
        rect metal1 [expr {$x - $w / 2.0 - 0.32 - 0.115}] [expr {$y + 1.0}] \
                    [expr {$x - $w / 2.0 + 0.1}] [expr {$y + $l / 2.0 + 0.26}]
    }
    for {set k 1} {$k < $stack_units} {incr k} {
        couple xmsw$k xmsw[expr {$k + 1}] [expr {$k % 2 ? "top" : "bottom"}]
    }
    tap T1 SUPA  {*}[turnpin xmsw1 bottom]
    tap T1 SENSE {*}[turnpin xmsw$stack_units bottom]
    tap T1 VCN   {*}[turnpin xmsw$stack_units gate]

    # Start-up enable, enable inverter and buffer, power-down clamps
    set small_right [fets [expr {$block + 1.0}] $small_y [list \
        xmsen  $penable $enable_pw  $enable_pl  xmenp  $penable $enable_pw $enable_pl \
        xmbfp  $penable $enable_pw  $enable_pl  xmcbp  $pclamp  $clamp_w   $clamp_l \
        xmcvc  $vcclamp $vc_clamp_w $clamp_l    xmcvcp $pclamp  $clamp_w   $clamp_l]]
    foreach {name drain gate} {xmsen SUPA ENB  xmenp ENB EN  xmbfp ENBUF ENB
                               xmcbp VBP ENBUF  xmcvc VC ENBUF  xmcvcp VCP ENBUF} {
        hookup $name T1 VDD $drain T2 $gate
    }
    set well_right [expr {max($stack_right + 0.7, $small_right + 1.0)}]
    ring nwell $block $well_low $well_right $well_top l
    tap T1 VDD $block $track(T1,VDD)

    #--------------------------------------------------------------------------
    # NMOS rows
    #--------------------------------------------------------------------------

    # Two rows of sink units with their gate contacts facing and joined, the
    # diode xmnb in the middle of the upper row and the VCP copy in the
    # middle of the lower row, linked between the rows
    set upper {}
    set lower {}
    for {set k 1} {$k <= $sink_units / 2} {incr k} {
        lappend upper xmna$k $sink $sink_w $sink_l
        lappend lower xmna[expr {$k + $sink_units / 2}] $sink $sink_w $sink_l
        if {$k == $sink_units / 4} {
            lappend upper xmnb $sink $sink_w $sink_l
            lappend lower xmnp $sink $sink_w $sink_l
        }
    }
    set sink_right [fets [expr {$block + 1.0}] $sink_y $upper]
    fets [expr {$block + 1.0}] $copy_y $lower 1
    foreach row [list $upper $lower] channel {T2 T3} {
        set names [lmap {name device w l} $row {set name}]
        foreach first [lrange $names 0 end-1] second [lrange $names 1 end] {
            join_gates $first $second
        }
        foreach name $names {
            switch $name {
                xmnb    {hookup $name $channel VSS VBN "" ""; tie $name right}
                xmnp    {hookup $name $channel VSS VCP "" ""}
                default {hookup $name $channel RS  VC  "" ""}
            }
        }
    }
    lassign $::fet(xmnb) x
    rect metal1 [expr {$x - 0.3}] [expr {$copy_y + $sink_w / 2.0}] \
                [expr {$x + 0.3}] [expr {$sink_y - $sink_w / 2.0}]

    # Start-up sense and kick, enable inverter and buffer, clamps
    set nmos_right [fets [expr {$block + 1.0}] $nmos_y [list \
        xmsns  $sense   $sense_w   $sense_l    xmkick $kick    $kick_w    $kick_l \
        xmkcp  $kick    $kick_w    $kick_l \
        xmenn  $nenable $enable_nw $enable_nl  xmbfn  $nenable $enable_nw $enable_nl \
        xmcvcn $nclamp  $clamp_w   $clamp_l    xmcvbn $nclamp  $clamp_w   $clamp_l \
        xmcsns $nclamp  $clamp_w   $clamp_l]]
    foreach {name drain gate} {xmsns SENSE VCN  xmkick VBP SENSE  xmkcp VCP SENSE  xmenn ENB EN  xmbfn ENBUF ENB
                               xmcvcn VCN ENB  xmcvbn VBN ENB  xmcsns SENSE ENB} {
        hookup $name T3 VSS $drain T4 $gate
    }
    set nmos_edge [expr {max($sink_right, $nmos_right) + 1.0}]
    ring psub $block $sub_low $nmos_edge $sub_top l
    tap T3 VSS $block $track(T3,VSS)

    #--------------------------------------------------------------------------
    # Capacitors
    #--------------------------------------------------------------------------

    # Over the VDD array, their tops under channel T0. The bottom plate
    # (metal3) rises from its right margin, the top plate (metal4) from its
    # centre to a metal3 landing above the plate.
    set x     [expr {$vdd_left + 1.0}]
    set land  [expr {$track(T0,VDD) - 0.8}]
    foreach {cap side top bottom} $caps {
        set cx [expr {$x + $side / 2.0 + 0.93}]
        set cy [expr {$land - 1.5 - $side / 2.0 - 0.2}]
        getcell $cap child 0 0 parent [grid $cx] [grid $cy]
        identify xc[string tolower $top]
        set margin [expr {$cx + $side / 2.0 + 0.5}]
        rect metal3 [expr {$margin - 0.2}] [expr {$cy + $side / 2.0}] [expr {$margin + 0.2}] $track(T0,$bottom)
        via2 $margin $track(T0,$bottom)
        reach T0 $bottom $margin
        rect metal4 [expr {$cx - 0.5}] [expr {$cy + $side / 2.0 - 0.5}] [expr {$cx + 0.5}] [expr {$land + 0.2}]
        via3 $cx $land
        rect metal3 [expr {$cx - 0.2}] $land [expr {$cx + 0.2}] $track(T0,$top)
        via2 $cx $track(T0,$top)
        reach T0 $top $cx
        set x [expr {$x + $side + 1.86 + 1.2}]
    }

    #--------------------------------------------------------------------------
    # Risers and ports
    #--------------------------------------------------------------------------

    set x [expr {max($well_right, $nmos_edge) + 1.0}]
    foreach {net channels} {
        RS    {T0 T2 T3}     VSS   {T0 T2 T3}     VDD   {T0 T1}
        EN    {T0 T2 T4}     VCN   {T0 T1 T3 T4}  VBN   {T0 T2 T3}
        VBP   {T0 T1 T3}     VC    {T0 T1 T2 T3}  VCP   {T0 T1 T3}
        SENSE {T1 T3 T4}     ENB   {T1 T2 T3 T4}  ENBUF {T1 T2 T3}
    } {
        riser $net $x $channels
        set x [expr {$x + 0.5}]
    }

    # The empty corner under the transistor block, where the start-up's
    # foot goes: right of the VDD array's well and below channel T4
    set ::corner [list [expr {$vdd_right + 0.27}] [expr {$track(T4,VCN) - 0.16}]]

    # Ports on the right edge, on the tracks of channel T0
    set edge [expr {$x + 0.5}]
    foreach net {VDD VSS EN VC VBP VCP VCN} {reach T0 $net $edge}
    foreach name {T0 T1 T2 T3 T4} {tracks $name}
    set index 1
    foreach net {VDD VSS EN VC VBP VCP VCN} {
        pin $net metal2 $edge $track(T0,$net) $index
        incr index
    }
}
