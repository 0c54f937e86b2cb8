#==============================================================================
# common.tcl
# Drawing procedures shared by the teal-anchor cells
#==============================================================================

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

# Coordinates in um, rounded to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire of the layer's width, from point to point
set width(metal1) 0.26
set width(metal2) 0.30

proc wire {layer x1 y1 x2 y2} {
    set half [expr {$::width($layer) / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Metal1 to metal2 with the enclosures of a vertical metal1 wire
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set width(metal3) 0.4
set width(metal4) 0.4

# Metal2 to metal3 and metal3 to metal4, on pads of 0.4 um
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Port label; its place is kept for the cell that holds this one
proc pin {name layer x y index} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
    set ::pinxy($::current,$name) [list $x $y]

    # Direction and use, which the macro's LEF carries
    switch -glob $name {
        VDD     {port use power;  port class inout}
        VSS     {port use ground; port class inout}
        VREF    {port use signal; port class output}
        EN      -
        TRIM*   {port use signal; port class input}
    }
}

proc cell {name} {
    cellname create $name
    load $name
    units microns
    lappend ::written $name
    set ::current $name
    set ::runs {}

    # Channels are the open cell's own: one of another cell with the same
    # name would otherwise draw its tracks here as well
    array unset ::track
    array unset ::taps
}

# Bounding box of a finished cell, in um
proc cellbox {name} {
    load $name
    select top cell
    set values [box values]
    select clear
    return $values
}

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------

# One generated cell for each set of parameters. The generators work in
# Magic's default units and draw broken cells in microns.
proc device {kind args} {
    set key [list $kind {*}$args]
    if {![dict exists $::made $key]} {
        set saved [units]
        units default
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
        units {*}$saved
        dict set ::made $key $name
        lappend ::written $name
    }
    return [dict get $::made $key]
}

# Generated cells are centred on their origin. A turn of 90 puts a
# transistor's gate contacts on its sides and its diffusion contacts above
# and below.
proc place {device name x y {orientation 0}} {
    getcell $device $orientation child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# Devices side by side, their guard rings shared; returns the centres
proc row {device names x y pitch} {
    set centres {}
    foreach name $names {
        place $device $name $x $y
        lappend centres $x
        set x [expr {$x + $pitch}]
    }
    return $centres
}

# Left and right diffusion pins and the gate pin of a one-finger transistor
# drawn with its gate contact below
proc pins {x y w l} {
    set side [expr {$l / 2.0 + 0.145}]
    return [list [expr {$x - $side}] [expr {$x + $side}] [expr {$y - $w / 2.0 - 0.13}]]
}

#------------------------------------------------------------------------------
# Channels
#------------------------------------------------------------------------------

# Horizontal metal2 tracks, one a net, reached by vertical metal1 wires.
# A track spans the wires that land on it.
proc channel {name bottom nets} {
    set y $bottom
    foreach net $nets {
        set ::track($name,$net) $y
        set ::taps($name,$net) {}
        set y [expr {$y + 0.8}]
    }
}

# Vertical metal1 runs of the open cell must clear each other, which is
# checked here because a short between two runs is found only by LVS
proc tap {name net x y} {
    set track $::track($name,$net)
    set low  [expr {min($y, $track - 0.16)}]
    set high [expr {max($y, $track + 0.16)}]
    foreach {other ox olow ohigh} $::runs {
        if {abs($x - $ox) < 0.4 && $low < $ohigh + 0.14 && $olow < $high + 0.14} {
            if {$other ne $net} {
                error "tap of $net at $x $y runs into $other at $ox"
            }

            # A run of the same net closer than the spacing rule is joined
            # to this one where both run side by side
            if {max($low, $olow) < min($high, $ohigh)} {
                rect metal1 [expr {min($x, $ox)}] [expr {max($low, $olow)}] \
                            [expr {max($x, $ox)}] [expr {min($high, $ohigh)}]
            }
        }
    }
    lappend ::runs $net $x $low $high
    wire metal1 $x $y $x $track
    via $x $track
    lappend ::taps($name,$net) $x
}

proc tracks {name} {
    foreach key [array names ::taps "$name,*"] {
        set xs [lsort -real $::taps($key)]
        if {[llength $xs] < 2} {
            error "track $key reaches fewer than two wires"
        }
        wire metal2 [expr {[lindex $xs 0] - 0.16}] $::track($key) [expr {[lindex $xs end] + 0.16}] $::track($key)
    }
}

#------------------------------------------------------------------------------
# Resistor arrays
#------------------------------------------------------------------------------

# The kit's res_high_po units side by side in one guard ring, made before
# the cell that holds them is opened
proc resistor_units {units {well psub}} {
    return [device res_high_po_1p41 w 1.41 l 88 nx $units viagl 100 viagr 100 n_guard [expr {$well eq "nwell"}]]
}

# Units placed centred on x y. Sets the head x of every unit, the head
# centres on both edges and the half width to the ring's centre line.
proc resistor_array {device units x y {edge 1.27} {name xr}} {
    global unit head ring links
    set pitch 1.89
    place $device $name $x $y
    array unset unit
    for {set index 0} {$index < $units} {incr index} {
        set unit($index) [expr {$x + ($index - ($units - 1) / 2.0) * $pitch}]
    }
    set head(top)     [expr {$y + 45.0}]
    set head(bottom)  [expr {$y - 45.0}]
    set ring          [expr {($units - 1) / 2.0 * $pitch + $edge}]
    set links(top)    {}
    set links(bottom) {}

    # Dummies at both ends to the ring
    foreach sign {-1 1} index [list 0 [expr {$units - 1}]] {
        foreach edge {top bottom} {
            rect metal1 [expr {$x + $sign * $ring}] [expr {$head($edge) - 1.0}] \
                        $unit($index) [expr {$head($edge) + 1.0}]
        }
    }
}

# Heads first to last in one metal1 strap
proc strap {edge first last} {
    global unit head
    rect metal1 [expr {$unit($first) - 0.655}] [expr {$head($edge) - 1.0}] \
                [expr {$unit($last) + 0.655}]  [expr {$head($edge) + 1.0}]
}

# Heads first and last joined in metal2 over the heads between, at the
# first level over the heads that no other such link takes there
proc jump {edge first last} {
    global unit head links
    set low  [expr {$unit($first) - 0.7}]
    set high [expr {$unit($last) + 0.7}]
    foreach level {0.0 0.7 -0.7} {
        set free 1
        foreach {a b taken} $links($edge) {
            if {$taken == $level && $low < $b && $a < $high} {set free 0}
        }
        if {$free} {
            set y [expr {$head($edge) + $level}]
            lappend links($edge) $low $high $level
            via $unit($first) $y
            via $unit($last)  $y
            wire metal2 [expr {$unit($first) - 0.16}] $y [expr {$unit($last) + 0.16}] $y
            return
        }
    }
    error "no free level for the $edge link from unit $first to $last"
}

proc link {edge first last} {
    if {$last - $first == 1} {strap $edge $first $last} else {jump $edge $first $last}
}

#------------------------------------------------------------------------------
# Rows, wells and risers
#------------------------------------------------------------------------------

# Unturned devices left to right from the left end x of the first gate, 1 um
# between neighbouring gates. An entry is name, device, w and l. A row
# upside down has its gate contacts above. Returns the right end of the last
# gate.
proc fets {x y entries {upside_down 0}} {
    foreach {name device w l} $entries {
        set centre [expr {$x + $l / 2.0}]
        place $device $name $centre $y [expr {$upside_down ? "v" : 0}]
        set ::fet($name) [list $centre $y $w $l [expr {$upside_down ? -1 : 1}]]
        set x [expr {$x + $l + 1.0}]
    }
    return [expr {$x - 1.0}]
}

# Left or right diffusion contact, or gate contact, of a placed device
proc fetpin {name which} {
    lassign $::fet($name) x y w l sign
    switch $which {
        left  {return [list [expr {$x - $l / 2.0 - 0.145}] [expr {$y + $sign * 0.16}]]}
        right {return [list [expr {$x + $l / 2.0 + 0.145}] [expr {$y + $sign * 0.16}]]}
        gate  {return [list $x [expr {$y - $sign * ($w / 2.0 + 0.13)}]]}
    }
}

# Diffusions to one channel and the gate to another; an empty net is left
proc hookup {name diffusions left right gates gate} {
    foreach which {left right gate} net [list $left $right $gate] \
            channel [list $diffusions $diffusions $gates] {
        if {$net ne ""} {tap $channel $net {*}[fetpin $name $which]}
    }
}

# Gate contact joined to the left, the right or both diffusion contacts
proc tie {name sides} {
    lassign $::fet($name) x y w l sign
    set x1 [expr {"left"  in $sides ? $x - $l / 2.0 - 0.26 : $x}]
    set x2 [expr {"right" in $sides ? $x + $l / 2.0 + 0.26 : $x}]
    rect metal1 $x1 [expr {$y - $sign * ($w / 2.0 + 0.2)}] $x2 [expr {$y - $sign * ($w / 2.0 - 0.35)}]
}

# Gate contacts of two neighbours of the same width joined under their
# diffusion contacts
proc join_gates {first second} {
    lassign $::fet($first) x1 y w l1
    lassign $::fet($second) x2 - - l2
    set gate [lindex [fetpin $first gate] 1]
    rect metal1 [expr {$x1 + $l1 / 2.0 - 0.1}] [expr {$gate - 0.1}] \
                [expr {$x2 - $l2 / 2.0 + 0.1}] [expr {$gate + 0.1}]
}

# Tap ring on the contact centre lines x1 y1 x2 y2, with metal1 along the
# sides named (l r t b). The kit's ring procedure fills it with its well or
# substrate and sets the cell's bounding box to its own.
proc ring {kind x1 y1 x2 y2 sides} {
    set rules [dict get {
        nwell {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell}
        psub  {plus_diff_type psd plus_contact_type psc sub_type pwell guard_sub_type pwell}
    } $kind]
    foreach side {l r t b} {
        dict set rules viag$side [expr {$side in $sides ? 100 : 0}]
    }
    set cx [grid [expr {($x1 + $x2) / 2.0}]]
    set cy [grid [expr {($y1 + $y2) / 2.0}]]
    box values $cx $cy $cx $cy
    units internal
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $rules]
    units microns
    property FIXED_BBOX ""
}

# Row of well or substrate contacts on li along y from x1 to x2
proc tapstrip {kind x1 x2 y} {
    lassign [dict get {nwell {nsd nsc} psub {psd psc}} $kind] diffusion contact
    set cx [grid [expr {($x1 + $x2) / 2.0}]]
    box values $cx [grid $y] $cx [grid $y]
    units internal
    sky130::draw_contact [expr {$x2 - $x1}] 0 0 [dict get $sky130::ruleset metal_surround] \
        [dict get $sky130::ruleset contact_size] $diffusion $contact li horz
    units microns
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
}

# A net's metal1 riser at x through the channels that hold it
proc riser {net x channels} {
    set levels {}
    foreach name $channels {lappend levels [list $::track($name,$net) $name]}
    set levels [lsort -real -index 0 $levels]
    set low  [lindex $levels 0 0]
    set high [lindex $levels end 0]
    foreach level $levels {
        lassign $level y name
        tap $name $net $x [expr {$y == $low ? $high : $low}]
    }
}

# A track reaches out to x, for a port or a landing from above
proc reach {name net x} {
    lappend ::taps($name,$net) $x
}

#------------------------------------------------------------------------------
# Turned devices
#------------------------------------------------------------------------------

# Devices turned by 90 degrees, their gate contacts on both sides and their
# diffusion contacts above and below, left to right from x. An entry is
# name, device, w, l and 1 when its gates join those of the device before.
proc turned {x y entries} {
    set last ""
    foreach {name device w l joined} $entries {
        if {$last ne ""} {
            set x [expr {$x + $last / 2.0 + $w / 2.0 + ($joined ? 1.2 : 1.5)}]
        } else {
            set x [expr {$x + $w / 2.0 + 0.32 + 0.115}]
        }
        place $device $name $x $y 90
        set ::fet($name) [list $x $y $w $l 0]
        if {$joined} {
            lassign $::fet($previous) px
            set gate [expr {$w / 2.0 + 0.32}]
            rect metal1 [expr {$px + $last / 2.0 + 0.32 - 0.115}] [expr {$y - 1.0}] \
                        [expr {$x - $gate + 0.115}] [expr {$y + 1.0}]
        }
        set last $w
        set previous $name
    }
    return [expr {$x + $last / 2.0 + 0.32 + 0.115}]
}

# Upper or lower diffusion contact of a turned device, or its right gate
# contact
proc turnpin {name which} {
    lassign $::fet($name) x y w l
    switch $which {
        top    {return [list $x [expr {$y + $l / 2.0 + 0.145}]]}
        bottom {return [list $x [expr {$y - $l / 2.0 - 0.145}]]}
        gate   {return [list [expr {$x + $w / 2.0 + 0.32}] $y]}
    }
}

# Upper or lower diffusion contacts of two turned neighbours joined, clear
# of the gate contacts between them
proc couple {first second edge} {
    lassign $::fet($first) x1 y w l
    lassign $::fet($second) x2
    set sign [expr {$edge eq "top" ? 1 : -1}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y + $sign * ($l / 2.0 + 0.125)}] \
                [expr {$x2 + 0.1}] [expr {$y + $sign * ($l / 2.0 + 0.4)}]
}
