#==============================================================================
# teal_anchor.tcl
# Magic layout of the teal-anchor analog macro
#==============================================================================

# Run from the project root by make layout. Only the project's own cells are
# written: a kit cell read from the PDK must never be saved back over it.

# Shared procedures and the cells, from this script's folder
set here [file dirname [file normalize [info script]]]
foreach name {common trim_array bandgap_core error_amp cascode_bias startup} {
    source [file join $here $name.tcl]
}

set out [file normalize build/layout]
file mkdir $out
cd $out
drc off

set written {}
set made    [dict create]

#==============================================================================
# teal_anchor
#==============================================================================

# A pin of a placed subcell, upright or mirrored left to right (h)
proc portof {cell x y orientation name} {
    lassign $::pinxy($cell,$name) px py
    if {$orientation eq "h"} {set px [expr {-$px}]}
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# Blocks in a row along a common base, in the top cell's um: the bias
# generator at the left edge, the start-up in the bias generator's empty
# corner, beside it and over the amplifier's open part, the amplifier
# mirrored so that its ports face the bias, the core and the trim array.
# The wires between the blocks run in metal4 lanes across the blocks and
# in metal3 up and down. The lanes lie at the heights of the core's ports
# and on the free tracks between them. The start-up's frame and the lanes
# are set here, before the start-up is drawn.
proc floorplan {} {
    global plan lane
    set plan(base) 0.1
    set plan(gap)  1.0
    foreach name {cascode_bias error_amp bandgap_core trim_array} {
        set plan(box,$name) [cellbox $name]
    }

    lassign $plan(box,cascode_bias) x1 y1 x2 y2
    set plan(bias) [list [expr {-$x1}] [expr {$plan(base) - $y1}]]
    lassign $::corner corner_x corner_y
    set foot_x [expr {$corner_x - $x1 + 1.3}]
    set plan(startup) [list $foot_x 0.0]
    set column [expr {$x2 - $x1 + $plan(gap) - $foot_x}]
    set foot   [expr {$corner_y - $y1 + $plan(base) - 1.0}]

    lassign $plan(box,bandgap_core) x1 y1 x2 y2
    set core_y [expr {$plan(base) - $y1}]
    set plan(top) [expr {$core_y + $y2}]
    foreach net {INN INP VSS VX VC EN} {
        set lane($net) [expr {$core_y + [lindex $::pinxy(bandgap_core,$net) 1]}]
    }
    set y $lane(VX)
    foreach net {VBP VCP VCN VDD} {
        set y [expr {$y + 0.8}]
        set lane($net) $y
    }
    if {$y + 0.75 > $lane(VC)} {
        error "floorplan: the lanes between VX and VC run into the lane of VC"
    }

    # VG's lane runs above the others between two VDD shields, so that its
    # wiring capacitance goes to VDD and not to VX or the substrate
    set lane(VG) [expr {$lane(EN) + 1.6}]
    set plan(shields) [list [expr {$lane(VG) - 0.8}] [expr {$lane(VG) + 0.8}]]

    # The opening over the amplifier, mirrored, from its left edge
    lassign $plan(box,error_amp) x1 y1 x2 y2
    lassign $::opening open_left open_right open_low
    set cap [list [expr {$x2 - $open_right + 1.2}] [expr {$x2 - $open_left - 1.0}] \
                  [expr {$plan(base) - $y1 + $open_low + 1.0}]]
    set ::frame [list $column $foot [expr {$plan(top) - 0.3}] $plan(base) $plan(gap) {*}$cap]
}

# Metal4 to metal5, for the rails
proc via4 {x y} {
    rect metal4 [expr {$x - 0.6}]  [expr {$y - 0.6}]  [expr {$x + 0.6}]  [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.6}]  [expr {$y - 0.6}]  [expr {$x + 0.6}]  [expr {$y + 0.6}]
}

# A block's port on metal2 up to a metal4 lane. The metal3 between the
# vias reaches 0.3 um further to one side (-1 left, 1 right), for its
# minimum area.
proc land {x y {side -1}} {
    via2 $x $y
    via3 $x $y
    rect metal3 $x [expr {$y - 0.2}] [expr {$x + $side * 0.5}] [expr {$y + 0.2}]
}

# Metal3 across from x1 to x2 at y, past x1 by the half width, so that it
# turns a clean corner into a wire at x1
proc stub {x1 x2 y} {
    set sign [expr {$x2 > $x1 ? -1 : 1}]
    rect metal3 [expr {$x1 + $sign * 0.2}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Metal3 from a point down or up to a lane, which then reaches x
proc drop {net x y} {
    lappend ::reach($net) $x
    wire metal3 $x $y $x $::lane($net)
    via3 $x $::lane($net)
}

# Metal3 from a point to a rail, joined by metal4 to metal5
proc rail {x y level} {
    wire metal3 $x $y $x $level
    via3 $x $level
    via4 $x $level
}

proc teal_anchor {} {
    global plan lane reach
    cell teal_anchor
    array unset reach
    foreach net [array names lane] {set reach($net) {}}

    #--------------------------------------------------------------------------
    # Blocks
    #--------------------------------------------------------------------------

    lassign $plan(bias) bias_x bias_y
    getcell cascode_bias child 0 0 parent [grid $bias_x] [grid $bias_y]
    identify xbias

    lassign $plan(startup) start_x start_y
    getcell startup child 0 0 parent [grid $start_x] [grid $start_y]
    identify xstart

    lassign $plan(box,error_amp) x1 y1 x2 y2
    set amp_left [expr {$start_x + $plan(amp_left)}]
    set amp_x    [expr {$amp_left + $x2}]
    set amp_y    [expr {$plan(base) - $y1}]
    set amp_right [expr {$amp_x - $x1}]
    getcell error_amp h child 0 0 parent [grid $amp_x] [grid $amp_y]
    identify xamp

    lassign $plan(box,bandgap_core) x1 y1 x2 y2
    set core_x [expr {$amp_right + $plan(gap) - $x1}]
    set core_y [expr {$plan(base) - $y1}]
    set core_right [expr {$core_x + $x2}]
    getcell bandgap_core child 0 0 parent [grid $core_x] [grid $core_y]
    identify xcore

    lassign $plan(box,trim_array) x1 y1 x2 y2
    set trim_x [expr {$core_right + $plan(gap) - $x1}]
    set trim_y [expr {$plan(base) - $y1}]
    set right  [expr {$trim_x + $x2}]
    getcell trim_array child 0 0 parent [grid $trim_x] [grid $trim_y]
    identify xtrim

    foreach net {VDD VSS EN VC VBP VCP VCN} {
        set bias($net) [portof cascode_bias $bias_x $bias_y 0 $net]
    }
    foreach net {VDD VSS EN VG VX VBP} {
        set start($net) [portof startup $start_x $start_y 0 $net]
    }
    foreach net {VDD VSS EN INP INN VG VBP VCP VCN} {
        set amp($net) [portof error_amp $amp_x $amp_y h $net]
    }
    foreach net {VDD VSS EN VG VC INP INN IOUT VX} {
        set core($net) [portof bandgap_core $core_x $core_y 0 $net]
    }
    foreach net {VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3} {
        set trim($net) [portof trim_array $trim_x $trim_y 0 $net]
    }

    # Rails in metal5 over the blocks' lower and upper edges
    set top  $plan(top)
    set low  1.2
    set high [expr {$top - 2.4}]
    rect metal5 0 0 $right 2.4
    rect metal5 0 [expr {$top - 3.6}] $right $top

    #--------------------------------------------------------------------------
    # Bias generator
    #--------------------------------------------------------------------------

    # Its ports lie on one edge, so each leaves on metal3 to its own x,
    # the lowest nearest the edge, and goes down to its lane from there.
    # VDD crosses them in metal4 to rise to the rail beyond them.
    set rank 1
    foreach net {VSS EN VCN VBP VC VCP} {
        lassign $bias($net) x y
        set to [expr {$x - 0.8 * $rank}]
        via2 $x $y
        stub $to $x $y
        drop $net $to $y
        incr rank
    }
    lassign $bias(VDD) x y
    set to [expr {$x - 0.8 * $rank}]
    land $x $y 1
    wire metal4 $to $y $x $y
    via3 $to $y
    rail $to $y $high

    #--------------------------------------------------------------------------
    # Start-up, amplifier and core
    #--------------------------------------------------------------------------

    # The start-up's ports lie on its risers at the lanes' heights
    foreach net {VDD VSS EN VG VX VBP} {
        lassign $start($net) x y
        via3 $x $y
        lappend reach($net) $x
    }

    # Amplifier ports down to their lanes; VDD also up to the rail and
    # VSS from the lower rail up to its lane
    foreach net {EN INP INN VG VBP VCP VCN VDD} {
        lassign $amp($net) x y
        via2 $x $y
        drop $net $x $y
    }
    lassign $amp(VDD) x y
    rail $x $y $high
    lassign $amp(VSS) x y
    via2 $x $y
    drop VSS $x $y
    rail $x $y $low

    # Core ports on the lanes' heights, VG down its left edge to its lane,
    # VDD up to the rail
    foreach net {INN INP VSS VX VC EN} {
        lassign $core($net) x y
        land $x $y
        lappend reach($net) $x
    }
    lassign $core(VG) x y
    via2 $x $y
    stub [expr {$x + 0.8}] $x $y
    drop VG [expr {$x + 0.8}] $y
    lassign $core(VDD) x y
    via2 $x $y
    rail $x $y $high

    #--------------------------------------------------------------------------
    # Lanes
    #--------------------------------------------------------------------------

    # EN also down to its pin on the lower edge, over the amplifier's arrays
    set en_x [expr {$amp_right - 16.0}]
    drop EN $en_x 0

    foreach net [array names lane] {
        set xs [lsort -real $reach($net)]
        if {[llength $xs] < 2} {
            error "teal_anchor: the lane of $net reaches fewer than two blocks"
        }
        wire metal4 [expr {[lindex $xs 0] - 0.2}] $lane($net) [expr {[lindex $xs end] + 0.2}] $lane($net)
    }

    # VG's shields, tied to the start-up's VDD riser at their left end
    set vg_right [lindex [lsort -real $reach(VG)] end]
    lassign $start(VDD) vdd_x
    foreach y $plan(shields) {
        wire metal4 [expr {$vdd_x - 0.2}] $y [expr {$vg_right + 0.6}] $y
        via3 $vdd_x $y
    }

    #--------------------------------------------------------------------------
    # VREF and the trim array
    #--------------------------------------------------------------------------

    # IOUT of the core is VREF, up the gap to the top of the trim string and
    # on to the macro's top edge
    lassign $core(IOUT) x y
    via2 $x $y
    wire metal3 $x $y $x $top
    set vref_x $x
    lassign $trim(VREF) xv yv
    via2 $x $yv
    wire metal2 $x $yv $xv $yv
    via $xv $yv

    # TRIM pins down the lower edge, each leaving on metal3 to its own x
    set rank 1
    foreach net {TRIM0 TRIM1 TRIM2 TRIM3} {
        lassign $trim($net) x y
        set to [expr {$x - 0.8 * $rank}]
        via2 $x $y
        stub $to $x $y
        wire metal3 $to $y $to 0
        set bottom($net) $to
        incr rank
    }

    # VSS right of the port to the lower rail, VDD crossing it in metal4
    lassign $trim(VSS) x y
    via2 $x $y
    stub [expr {$x + 1.6}] $x $y
    rail [expr {$x + 1.6}] $y $low
    lassign $trim(VDD) x y
    land $x $y
    wire metal4 $x $y [expr {$x + 2.4}] $y
    via3 [expr {$x + 2.4}] $y
    rail [expr {$x + 2.4}] $y $high

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------

    pin VDD metal5 [expr {$right / 2.0}] [expr {$top - 1.8}] 1
    pin VSS metal5 [expr {$right / 2.0}] 1.2                  2
    pin EN  metal3 $en_x 0.2                                   3
    for {set bit 0} {$bit < 4} {incr bit} {
        pin TRIM$bit metal3 $bottom(TRIM$bit) 0.2 [expr {4 + $bit}]
    }
    pin VREF metal3 $vref_x [expr {$top - 0.2}]               8
}

#==============================================================================
# Build
#==============================================================================

# A failed step must fail make, which Magic's own error handling does not do
if {[catch {
    trim_array
    bandgap_core
    error_amp
    cascode_bias
    floorplan
    startup
    teal_anchor
    writeall force {*}$written

    # Abstract of the macro for the chip's router, every layer hidden but
    # the pins
    load teal_anchor
    lef write teal_anchor -hide
} message]} {
    puts stderr "teal_anchor.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
