#==============================================================================
# teal_anchor.tcl
# Magic layout of the teal-anchor analog macro
#==============================================================================

# Run from the project root by make layout. Only the project's own cells are
# written: a kit cell read from the PDK must never be saved back over it.

set out [file normalize build/layout]
file mkdir $out
cd $out
drc off

set written {}
set made    [dict create]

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

proc pin {name layer x y index} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

proc cell {name} {
    cellname create $name
    load $name
    units microns
    lappend ::written $name
}

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------

# One generated cell for each set of parameters
proc device {kind args} {
    set key [list $kind {*}$args]
    if {![dict exists $::made $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
        dict set ::made $key $name
        lappend ::written $name
    }
    return [dict get $::made $key]
}

# Generated cells are centred on their origin
proc place {device name x y} {
    getcell $device child 0 0 parent [grid $x] [grid $y]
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

proc tap {name net x y} {
    set track $::track($name,$net)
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

#==============================================================================
# trim_array
#==============================================================================

proc trim_array {} {
    set units  54
    set pitch  1.89
    set unit   [device res_high_po_1p41 w 1.41 l 88 nx $units viagl 100 viagr 100]
    set switch [device nfet_01v8 w 8 l 0.15 topc 0 botc 1 viagl 100]
    set ndec   [device nfet_01v8 w 1 l 0.5 topc 0 botc 1 viagl 100]
    set pdec   [device pfet_01v8 w 1 l 0.5 topc 0 botc 1 viagl 100]
    cell trim_array

    #--------------------------------------------------------------------------
    # Floor plan, bottom to top
    #--------------------------------------------------------------------------

    channel gates  1.0  {TRIM0 TRIM1 TRIM2 TRIM3 off0 off1 off2 off3}
    set decode_y   9.0
    channel decode 12.0 {VDD VSS off0 on0 off1 on1 off2 on2 off3 on3}
    set switch_y   25.1
    channel string 30.8 {VSS seg1 seg0 seg3 bit2 seg2 bit1 bit0 base}
    set array_x    53.0
    set array_y    85.4

    #--------------------------------------------------------------------------
    # Resistor array
    #--------------------------------------------------------------------------

    # Units 0 and 53 are dummies. 1 to 20 are the base string from VREF,
    # 21 to 25 its fraction, then bit 3 (three strings of four), bit 2
    # (three strings of two), bit 1 and bit 0.
    place $unit xr $array_x $array_y
    for {set index 0} {$index < $units} {incr index} {
        set x($index) [expr {$array_x + ($index - ($units - 1) / 2.0) * $pitch}]
    }
    set top    [expr {$array_y + 45.0}]
    set bottom [expr {$array_y - 45.0}]
    set ring   [expr {($units - 1) / 2.0 * $pitch + 1.27}]

    # Heads joined along the top and the bottom, as first and last unit
    set top_links {2 3  4 5  6 7  8 9  10 11  12 13  14 15  16 17  18 19  20 25
                   26 27  28 29  30 31  32 33  34 35  36 37
                   38 39  40 41  42 43  44 46  47 52}
    set bottom_links {1 2  3 4  5 6  7 8  9 10  11 12  13 14  15 16  17 18  19 20  21 25
                      27 28  29 30  31 32  33 34  35 36  39 40  41 42  44 46  47 52}
    foreach {first last} $top_links {
        rect metal1 [expr {$x($first) - 0.655}] [expr {$top - 1.0}] [expr {$x($last) + 0.655}] [expr {$top + 1.0}]
    }
    foreach {first last} $bottom_links {
        rect metal1 [expr {$x($first) - 0.655}] [expr {$bottom - 1.0}] [expr {$x($last) + 0.655}] [expr {$bottom + 1.0}]
    }

    # Dummies to the guard ring on both sides
    foreach side {-1 1} index {0 53} {
        set edge [expr {$array_x + $side * $ring}]
        rect metal1 $edge [expr {$top - 1.0}] $x($index) [expr {$top + 1.0}]
        rect metal1 $edge [expr {$bottom - 1.0}] $x($index) [expr {$bottom + 1.0}]
    }

    # Bottom heads down to the string channel
    foreach {index net} {23 base  49 base  45 bit0  38 bit1  41 bit1  39 seg2  43 seg2
                         26 bit2  33 bit2  29 seg3  37 seg3} {
        tap string $net $x($index) $bottom
    }

    # Bit 1 and bit 0 end at the top: over the array in metal2, down its right side
    foreach {index net offset right} {45 seg1 -0.6 1.95  50 seg0 0.4 2.65} {
        set y [expr {$top + $offset}]
        set edge [expr {$array_x + $ring + $right}]
        via $x($index) $y
        wire metal2 [expr {$x($index) - 0.16}] $y [expr {$edge + 0.16}] $y
        via $edge $y
        tap string $net $edge $y
    }

    # Guard ring to VSS
    tap string VSS [expr {$array_x - $ring}] $bottom

    #--------------------------------------------------------------------------
    # Switches
    #--------------------------------------------------------------------------

    # Segment (s) and bypass (b) switch of each bit, with the nets of their
    # left and right diffusion and of the gate
    set switches {
        xmb0 base bit0 off0   xms0 seg0 bit0 on0
        xmb1 bit0 bit1 off1   xms1 seg1 bit1 on1
        xmb2 bit1 bit2 off2   xms2 seg2 bit2 on2
        xmb3 bit2 VSS  off3   xms3 seg3 VSS  on3
    }
    set names [lmap {name left right gate} $switches {set name}]
    set centres [row $switch $names 4.0 $switch_y 1.58]
    foreach {name left right gate} $switches centre $centres {
        lassign [pins $centre $switch_y 8 0.15] xl xr yg
        tap string $left  $xl $switch_y
        tap string $right $xr $switch_y
        tap decode $gate  $centre $yg
    }

    # Shared guard ring to both VSS tracks
    set edge [expr {[lindex $centres 0] - 0.79}]
    tap string VSS $edge $switch_y
    tap decode VSS $edge $switch_y

    #--------------------------------------------------------------------------
    # Trim decode
    #--------------------------------------------------------------------------

    # Two inverters a bit: TRIM to off, off to on
    foreach {device kind rail first} [list $ndec n VSS 19.0  $pdec p VDD 38.5] {
        set names {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend names xmoff$kind$bit xmon$kind$bit
        }
        set centres [row $device $names $first $decode_y 1.93]
        set bit 0
        foreach {off on} $centres {
            foreach centre [list $off $on] output [list off$bit on$bit] input [list TRIM$bit off$bit] {
                lassign [pins $centre $decode_y 1 0.5] xl xr yg
                tap decode $rail   $xl $decode_y
                tap decode $output $xr $decode_y
                tap gates  $input  $centre $yg
            }
            incr bit
        }
        tap decode $rail [expr {$first - 0.965}] $decode_y
    }

    # off nets cross the decode row between the two groups
    for {set bit 0} {$bit < 4} {incr bit} {
        set crossing [expr {34.6 + 0.6 * $bit}]
        tap decode off$bit $crossing $::track(gates,off$bit)
        tap gates  off$bit $crossing $::track(decode,off$bit)
    }

    #--------------------------------------------------------------------------
    # Tracks and ports
    #--------------------------------------------------------------------------

    set edge 1.5
    foreach net {TRIM0 TRIM1 TRIM2 TRIM3} {lappend ::taps(gates,$net) $edge}
    foreach net {VDD VSS} {lappend ::taps(decode,$net) $edge}
    foreach name {gates decode string} {tracks $name}

    pin VDD   metal2 $edge $::track(decode,VDD) 1
    pin VSS   metal2 $edge $::track(decode,VSS) 2
    rect metal1 [expr {$x(1) - 0.655}] [expr {$top - 1.0}] [expr {$x(1) + 0.655}] [expr {$top + 1.0}]
    pin VREF  metal1 $x(1) $top                  3
    for {set bit 0} {$bit < 4} {incr bit} {
        pin TRIM$bit metal2 $edge $::track(gates,TRIM$bit) [expr {4 + $bit}]
    }
}

#==============================================================================
# Build
#==============================================================================

# A failed step must fail make, which Magic's own error handling does not do
if {[catch {
    trim_array
    writeall force {*}$written
} message]} {
    puts stderr "teal_anchor.tcl: $message"
    exit 1
}
quit -noprompt
