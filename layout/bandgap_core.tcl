#==============================================================================
# bandgap_core.tcl
# Magic layout of the bandgap core and its subcells
#==============================================================================

#==============================================================================
# bandgap_pnp, a subcell of bandgap_core
#==============================================================================

proc bandgap_pnp {} {
    set pnp    sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
    set pitch  6.44
    set centre [expr {$pitch + 3.35}]
    set ring   22.4
    cell bandgap_pnp

    # The kit's own pitch, at which neighbours share their collector rings.
    # Q2 is the centre, Q1 the eight around it.
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            getcell $pnp child 0 0 parent [grid $x] [grid $y]
            identify xq[expr {$row + 1}][expr {$column + 1}]

            # Base ring to collector ring, both at VSS
            rect locali [expr {$x + 0.4}] [expr {$y + 3.1}] [expr {$x + 1.1}] [expr {$y + 3.6}]
            set emitter($row,$column) [list [expr {$x + 3.35}] [expr {$y + 3.35}]]
        }
    }

    # One guard ring around the array, tied to the collector rings. The
    # kit's ring procedure measures its contacts in internal units.
    box values [grid $centre] [grid $centre] [grid $centre] [grid $centre]
    units internal
    sky130::guard_ring $ring $ring [dict merge $sky130::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0
        viagl 80 viagr 80 viagt 80 viagb 80}]
    units microns
    set inner [expr {$centre - $ring / 2.0}]
    set outer [expr {$centre + $ring / 2.0}]

    # The procedure also fills the ring with substrate, which must not
    # overlap the pnp base wells
    set edge [grid [expr {$inner + 0.5}]]
    set far  [grid [expr {$outer - 0.5}]]
    box values $edge $edge $far $far
    erase psub
    foreach along {3.0 16.6} {
        rect locali $inner $along 0.4 [expr {$along + 0.5}]
        rect locali [expr {2 * $pitch + 6.3}] $along $outer [expr {$along + 0.5}]
    }

    # Q1 emitters on a metal2 ring, out to the bottom
    foreach {row column} {0 0  0 1  0 2  1 0  1 2  2 0  2 1  2 2} {
        via {*}$emitter($row,$column)
    }
    set low  3.35
    set high [expr {2 * $pitch + 3.35}]
    wire metal2 $low  $low  $high $low
    wire metal2 $low  $high $high $high
    wire metal2 $low  [expr {$inner - 1.5}] $low $high
    wire metal2 $high $low  $high $high

    # Q2 emitter up between the rows, then out to the right in metal2
    set between [expr {2 * $pitch + 0.12}]
    set exit    [expr {3 * $pitch + 0.6}]
    wire metal1 $centre $centre $centre $between
    wire metal1 $centre $between $exit $between
    via $exit $between
    wire metal2 $exit $between [expr {$outer + 1.5}] $between

    # Both emitters end on metal1 for the wires down to the core's channel
    via [expr {$outer + 1.5}] $between
    via $low [expr {$inner - 1.5}]
    wire metal1 $centre [expr {$inner - 1.0}] $centre $inner

    pin VX  metal1 [expr {$outer + 1.5}] $between         1
    pin Y1  metal1 $low [expr {$inner - 1.5}]             2
    pin VSS metal1 $centre [expr {$inner - 1.0}]          3
}

#==============================================================================
# bandgap_resistors, a subcell of bandgap_core
#==============================================================================

# Metal1 from a head out past the ring; returns the end
proc lead {edge index length} {
    global unit head
    set end [expr {$head($edge) + ($edge eq "top" ? $length : -$length)}]
    wire metal1 $unit($index) $head($edge) $unit($index) $end
    return $end
}

proc bandgap_resistors {r1_series r1_parallel r2a r2b} {
    global unit head ring

    set side [expr {$r2a + $r2b}]
    if {$side % 4 || $r1_series < 1 || $r1_parallel < 2 || $r1_parallel % 2} {
        error "bandgap_resistors: R2a + R2b must come in fours and R1's parallel units in twos"
    }

    # Dummy, X and Y interleaved XYYX, R1 with its parallel units (P) around
    # its series units (S), the mirror of the left half, dummy. Both sides and
    # R1 then share the array's centroid.
    set half {}
    for {set k 0} {$k < $side} {incr k} {lappend half [string index XYYX [expr {$k % 4}]]}
    set left  [expr {$r1_parallel / 2}]
    set order [list D {*}$half {*}[lrepeat $left P] {*}[lrepeat $r1_series S] \
                   {*}[lrepeat [expr {$r1_parallel - $left}] P] {*}$half D]
    set units [llength $order]
    set array [resistor_units $units]
    cell bandgap_resistors

    set array_x [expr {($units - 1) / 2.0 * 1.89 + 3.0}]
    set array_y 50.0
    resistor_array $array $units $array_x $array_y

    #--------------------------------------------------------------------------
    # R2 strings
    #--------------------------------------------------------------------------

    # Each side snakes from left to right through its units, link i (after
    # its unit i) on the bottom for odd i and on the top for even i. The tap
    # after R2a leaves through that link's head.
    foreach side_name {X Y} tap {INN INP} {
        set chain [lsearch -all $order $side_name]
        for {set i 1} {$i < $side} {incr i} {
            link [expr {$i % 2 ? "bottom" : "top"}] [lindex $chain [expr {$i - 1}]] [lindex $chain $i]
        }
        set index [lindex $chain [expr {$r2a - 1}]]
        set pin($tap) [list $unit($index) [lead [expr {$r2a % 2 ? "bottom" : "top"}] $index 3.0]]
        set first($side_name) [lindex $chain 0]
    }

    # Both strings end on the top of the two units before the right dummy
    strap top [expr {$units - 3}] [expr {$units - 1}]

    #--------------------------------------------------------------------------
    # R1
    #--------------------------------------------------------------------------

    # The series units snake from Y at the top of the first. The parallel
    # units join the far end of the string to Y1 on the near edge.
    set series   [lsearch -all $order S]
    set parallel [lsearch -all $order P]
    for {set i 1} {$i < $r1_series} {incr i} {
        strap [expr {$i % 2 ? "bottom" : "top"}] [lindex $series [expr {$i - 1}]] [lindex $series $i]
    }
    set far  [expr {$r1_series % 2 ? "bottom" : "top"}]
    set near [expr {$r1_series % 2 ? "top" : "bottom"}]
    set inner [lindex $parallel [expr {$left - 1}]]
    strap $far  [lindex $parallel 0] $inner
    strap $near [lindex $parallel 0] $inner
    strap $far  [lindex $series end] [lindex $parallel end]
    strap $near [lindex $parallel $left] [lindex $parallel end]
    jump  $far  $inner [lindex $series end]
    jump  $near $inner [lindex $parallel $left]
    set pin(Y1) [list $unit([lindex $parallel 0]) [lead $near [lindex $parallel 0] 3.0]]

    #--------------------------------------------------------------------------
    # Y, VX and VSS
    #--------------------------------------------------------------------------

    set track [lead top $first(Y) 3.0]
    lead top [lindex $series 0] 3.0
    via $unit($first(Y)) $track
    via $unit([lindex $series 0]) $track
    wire metal2 [expr {$unit($first(Y)) - 0.16}] $track [expr {$unit([lindex $series 0]) + 0.16}] $track
    set pin(VX) [list $unit($first(X)) [lead top $first(X) 4.0]]

    set edge [expr {$array_x - $ring}]
    rect metal1 [expr {$edge - 1.0}] [expr {$array_y - 0.5}] $edge [expr {$array_y + 0.5}]

    pin VX  metal1 {*}$pin(VX)                        1
    pin Y   metal2 [expr {($unit($first(Y)) + $unit([lindex $series 0])) / 2.0}] $track 2
    pin INN metal1 {*}$pin(INN)                       3
    pin INP metal1 {*}$pin(INP)                       4
    pin Y1  metal1 {*}$pin(Y1)                        5
    pin VSS metal1 [expr {$edge - 0.5}] $array_y      6
}

#==============================================================================
# bandgap_core
#==============================================================================

# A pin of a placed subcell, upright or flipped upside down (v)
proc pinof {cell x y orientation name} {
    lassign $::pinxy($cell,$name) px py
    if {$orientation eq "v"} {set py [expr {-$py}]}
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc bandgap_core {} {
    global track

    # Sizes of the core generator
    set r1_series      4
    set r1_parallel    4
    set r2a            5
    set r2b            39
    set mirror_fingers 4
    set mirror_w       8
    set mirror_l       20
    set cascode_w      5
    set cascode_l      2
    set cc_plates      2
    set cc_side        25
    set enable_nw      0.42
    set enable_nl      0.5
    set enable_pw      0.42
    set enable_pl      1
    set clamp_w        2
    set clamp_l        1

    if {$mirror_fingers % 2} {
        error "bandgap_core: a mirror needs an even finger count for the common centroid"
    }
    bandgap_pnp
    bandgap_resistors $r1_series $r1_parallel $r2a $r2b
    set mirror  [device pfet_01v8_lvt w $mirror_w l $mirror_l guard 0]
    set cascode [device pfet_01v8_lvt w $cascode_w l $cascode_l guard 0]
    set nenable [device nfet_01v8 w $enable_nw l $enable_nl topc 0 botc 1 viagl 100]
    set penable [device pfet_01v8 w $enable_pw l $enable_pl topc 0 botc 1 guard 0]
    set pclamp  [device pfet_01v8 w $clamp_w l $clamp_l topc 0 botc 1 guard 0]
    set plate   [device cap_mim_m3_1 w $cc_side l $cc_side]
    cell bandgap_core

    #--------------------------------------------------------------------------
    # Floor plan
    #--------------------------------------------------------------------------

    # Bottom to top: the resistor array, flipped so that its taps and Y1
    # face the lower channel, the lower channel, the row of the pnp array,
    # the enable logic and the PMOS well, and the upper channel. CC lies
    # over the mirror row.
    # The array's own wires end on the lowest tracks of the lower channel,
    # below the reach of the wires that come down from the row
    set array_y    99.0
    channel lower  98.0 {Y1 INN INP VSS VX Y IOUT d1 d2 d3 VC EN ENB ENBUF}
    set row_bottom 109.6
    set row_y      [expr {$row_bottom + $mirror_l / 2.0 + 0.8}]
    set row_top    [expr {$row_y + $mirror_l / 2.0 + 0.8}]
    set pnp_y      111.8

    # The upper channel clears the top of the pnp array's metal2 too, which
    # stands higher than a row of short mirror fingers
    channel upper  [expr {max($row_top + 0.8, $pnp_y + 16.7)}] {VSS ENB ENBUF VDD VG}

    # Left to right: ports, risers, resistor array and pnp array, the
    # wires that cross the row, the enable NMOS, the PMOS well
    set edge       1.0
    set array_x    2.0
    set pnp_x      4.5
    set crossing   27.9
    set nmos_x     30.4
    set well_left  35.0

    set enable_pitch  [expr {max($enable_pl, $clamp_l) + 1.2}]
    set cascode_pitch [expr {$cascode_w + 1.6}]
    set pitch         [expr {$mirror_w + 1.2}]
    set fingers       [expr {3 * $mirror_fingers + 2}]

    #--------------------------------------------------------------------------
    # Resistor array
    #--------------------------------------------------------------------------

    getcell bandgap_resistors v child 0 0 parent [grid $array_x] [grid $array_y]
    identify xr

    # The head row next to the lower channel, where the taps and Y1 must
    # leave for the wires up to it not to cross the array
    set heads [expr {$array_y - 5.0}]
    foreach net {INN INP Y1} {
        lassign [pinof bandgap_resistors $array_x $array_y v $net] x y
        if {$y < $heads} {
            error "bandgap_core: $net leaves the resistor array away from the lower channel"
        }
        tap lower $net $x $y
    }

    # VX and Y up the left side, clear of the ring
    lassign [pinof bandgap_resistors $array_x $array_y v VX] x y
    set riser [expr {$array_x - 0.3}]
    via $x $y
    wire metal2 [expr {$riser - 0.16}] $y [expr {$x + 0.16}] $y
    via $riser $y
    tap lower VX $riser $y

    lassign [pinof bandgap_resistors $array_x $array_y v Y] x y
    set riser [expr {$array_x + 0.2}]
    wire metal2 [expr {$riser - 0.16}] $y $x $y
    via $riser $y
    tap lower Y $riser $y

    # Ring to VSS from its left side, at the head row
    lassign [pinof bandgap_resistors $array_x $array_y v VSS] x y
    tap lower VSS [expr {$x + 0.5}] $heads

    #--------------------------------------------------------------------------
    # Pnp array
    #--------------------------------------------------------------------------

    getcell bandgap_pnp child 0 0 parent [grid $pnp_x] [grid $pnp_y]
    identify xq
    foreach net {VX Y1 VSS} {
        tap lower $net {*}[pinof bandgap_pnp $pnp_x $pnp_y 0 $net]
    }

    # VSS, ENB and ENBUF between both channels
    set x $crossing
    foreach net {VSS ENB ENBUF} {
        tap lower $net $x $track(upper,$net)
        tap upper $net $x $track(lower,$net)
        set x [expr {$x + 0.5}]
    }

    #--------------------------------------------------------------------------
    # Enable inverter and buffer, NMOS
    #--------------------------------------------------------------------------

    set centres [row $nenable {xmenbn xmenn} $nmos_x $row_y 1.93]
    foreach centre $centres output {ENB ENBUF} input {EN ENB} {
        lassign [pins $centre $row_y $enable_nw $enable_nl] xl xr yg
        tap upper VSS     $xl $row_y
        tap upper $output $xr $row_y
        tap lower $input  $centre $yg
    }
    tap lower VSS [expr {$nmos_x - 0.965}] $row_y

    #--------------------------------------------------------------------------
    # PMOS well
    #--------------------------------------------------------------------------

    # Enable PMOS and VG clamp, cascodes and mirror row in one n-well,
    # whose tap ring has metal1 on its left side only so that the wires of
    # the devices cross it above and below
    set x [expr {$well_left + 1.6}]
    foreach {name device w l drain gate} [list \
            xmenbp  $penable $enable_pw $enable_pl ENB   EN \
            xmenp   $penable $enable_pw $enable_pl ENBUF ENB \
            xmclamp $pclamp  $clamp_w   $clamp_l   VG    ENBUF] {
        place $device $name $x $row_y
        lassign [pins $x $row_y $w $l] xl xr yg
        tap upper VDD    $xl $row_y
        tap upper $drain $xr $row_y
        tap lower $gate  $x  $yg
        set last_enable $x
        set x [expr {$x + $enable_pitch}]
    }
    set cascode_x [expr {$last_enable + max($enable_pl, $clamp_l) / 2.0 + $cascode_w / 2.0 + 1.0}]
    set first     [expr {$cascode_x + 2 * $cascode_pitch + $cascode_w / 2.0 + $mirror_w / 2.0 + 1.8}]
    set last      [expr {$first + ($fingers - 1) * $pitch}]
    set middle    [expr {($first + $last) / 2.0}]
    set well_right [expr {$last + $mirror_w / 2.0 + 1.0}]

    box values [grid [expr {($well_left + $well_right) / 2.0}]] [grid $row_y] \
               [grid [expr {($well_left + $well_right) / 2.0}]] [grid $row_y]
    units internal
    sky130::guard_ring [expr {$well_right - $well_left}] [expr {$row_top - $row_bottom}] \
        [dict merge $sky130::ruleset {
            plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell
            viagl 100 viagr 0 viagt 0 viagb 0}]
    units microns
    # The ring procedure sets the cell's bounding box to the ring's
    property FIXED_BBOX ""
    tap upper VDD $well_left [expr {$row_top - 1.0}]

    # The well reaches up under the upper channel, so that VG's track there
    # couples to VDD and not to the substrate
    rect nwell $well_left [expr {$row_top - 1.0}] $well_right [expr {$track(upper,VG) + 0.35}]

    #--------------------------------------------------------------------------
    # Cascodes
    #--------------------------------------------------------------------------

    # Turned like the mirror fingers, their lower contacts (sources) in
    # line with the mirror drains. The upper contact (drain) runs over the
    # right gate contact and down beside it.
    set contact [expr {$cascode_l / 2.0 + 0.145}]
    set gate    [expr {$cascode_w / 2.0 + 0.32}]
    set y       [expr {$row_y - $mirror_l / 2.0 - 0.145 + $contact}]
    set x       $cascode_x
    foreach branch {1 2 3} drain {VX Y IOUT} {
        place $cascode xm${branch}c $x $y 90
        tap lower d$branch $x [expr {$y - $contact}]
        tap lower VC [expr {$x - $gate}] [expr {$y - $cascode_l / 2.0 + 0.02}]
        set side [expr {$x + $cascode_w / 2.0 + 0.8}]
        rect metal1 [expr {$x + 0.5}] [expr {$y + $contact - 0.015}] \
                    [expr {$side + 0.13}] [expr {$y + $contact + 0.515}]
        tap lower $drain $side [expr {$y + $contact + 0.515}]
        set x [expr {$x + $cascode_pitch}]
    }

    #--------------------------------------------------------------------------
    # Mirror row
    #--------------------------------------------------------------------------

    # Dummy, the fingers of M1, M2 and M3 in the order 123321 123321 and so
    # on, dummy, so that every mirror has its centroid at the row's centre
    set order D
    for {set k 0} {$k < $mirror_fingers / 2} {incr k} {lappend order 1 2 3 3 2 1}
    lappend order D

    set contact [expr {$mirror_l / 2.0 + 0.145}]
    set gate    [expr {$mirror_w / 2.0 + 0.32}]
    set reach   [expr {$mirror_l / 2.0 - 0.02}]
    array set count {1 0 2 0 3 0}
    set index 0
    foreach branch $order {
        set x [expr {$first + $index * $pitch}]
        set finger($index) $x
        if {$branch eq "D"} {
            # Gate, drain and source to VDD on the row's outer side
            place $mirror xmd$index $x $row_y 90
            set outer [expr {$index ? 1 : -1}]
            rect metal1 [expr {$x + $outer * ($gate + 0.115)}] [expr {$row_y - $contact - 0.115}] \
                        [expr {$x + $outer * ($mirror_w / 2.0 - 0.3)}] [expr {$row_y + $contact + 0.115}]
        } else {
            place $mirror xm${branch}_[incr count($branch)] $x $row_y 90
            tap lower d$branch $x [expr {$row_y - $contact}]
        }
        tap upper VDD $x [expr {$row_y + $contact}]
        incr index
    }

    # Gate contacts joined between neighbours, up to VG at the centre
    for {set index 1} {$index < $fingers - 2} {incr index} {
        rect metal1 [expr {$finger($index) + $gate - 0.115}] [expr {$row_y - $reach}] \
                    [expr {$finger([expr {$index + 1}]) - $gate + 0.115}] [expr {$row_y + $reach}]
    }
    tap upper VG $middle [expr {$row_y + $reach}]

    #--------------------------------------------------------------------------
    # Compensation capacitor
    #--------------------------------------------------------------------------

    # Bottom plates (metal3) to VDD through their right margin. Top plates
    # (metal4) joined above the row and down to VG, far enough from the
    # plates for a metal3 landing.
    set join [set track(upper,VG)]
    set plates {}
    for {set k 0} {$k < $cc_plates} {incr k} {
        set x [expr {$middle + ($k - ($cc_plates - 1) / 2.0) * ($cc_side + 3.4)}]
        getcell $plate child 0 0 parent [grid $x] [grid $row_y]
        identify xcc[expr {$k + 1}]
        set margin [expr {$x + $cc_side / 2.0 - 0.15}]
        rect metal3 [expr {$margin - 0.3}] [expr {$row_y + $cc_side / 2.0}] \
                    [expr {$margin + 0.3}] [expr {$track(upper,VDD) + 0.3}]
        rect via2 [expr {$margin - 0.14}] [expr {$track(upper,VDD) - 0.14}] \
                  [expr {$margin + 0.14}] [expr {$track(upper,VDD) + 0.14}]
        lappend ::taps(upper,VDD) $margin
        rect metal4 [expr {$x - 0.5}] [expr {$row_y + $cc_side / 2.0 - 0.5}] \
                    [expr {$x + 0.5}] [expr {$join + 0.35}]
        lappend plates $x
    }
    rect metal4 [expr {[lindex $plates 0] - 0.5}] [expr {$join - 0.35}] \
                [expr {[lindex $plates end] + 0.5}] [expr {$join + 0.35}]
    rect metal3 [expr {$middle - 0.5}]  [expr {$join - 0.2}]  [expr {$middle + 1.3}]  [expr {$join + 0.2}]
    rect via3   [expr {$middle - 0.16}] [expr {$join - 0.16}] [expr {$middle + 0.16}] [expr {$join + 0.16}]
    rect via2   [expr {$middle + 0.66}] [expr {$join - 0.14}] [expr {$middle + 0.94}] [expr {$join + 0.14}]
    lappend ::taps(upper,VG) [expr {$middle + 1.0}]

    #--------------------------------------------------------------------------
    # Tracks and ports
    #--------------------------------------------------------------------------

    # IOUT leaves on the right towards the trim array, the others on the left
    set right [expr {$well_right + 0.5}]
    foreach net {VSS EN VC INP INN VX} {lappend ::taps(lower,$net) $edge}
    foreach net {VDD VG} {lappend ::taps(upper,$net) $edge}
    lappend ::taps(lower,IOUT) $right
    foreach name {lower upper} {tracks $name}

    set index 1
    foreach net {VDD VSS EN VG VC INP INN IOUT VX} {
        set name [expr {$net in {VDD VG} ? "upper" : "lower"}]
        set x [expr {$net eq "IOUT" ? $right : $edge}]
        pin $net metal2 $x $track($name,$net) $index
        incr index
    }
}
