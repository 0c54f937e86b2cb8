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

# Metal4 to metal5, for the rails
proc via4 {x y} {
    rect metal4 [expr {$x - 0.6}]  [expr {$y - 0.6}]  [expr {$x + 0.6}]  [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.6}]  [expr {$y - 0.6}]  [expr {$x + 0.6}]  [expr {$y + 0.6}]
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

# A pin of a placed subcell, upright or flipped upside down (v)
proc pinof {cell x y orientation name} {
    lassign $::pinxy($cell,$name) px py
    if {$orientation eq "v"} {set py [expr {-$py}]}
    return [list [expr {$x + $px}] [expr {$y + $py}]]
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

# Metal1 from a head out past the ring; returns the end
proc lead {edge index length} {
    global unit head
    set end [expr {$head($edge) + ($edge eq "top" ? $length : -$length)}]
    wire metal1 $unit($index) $head($edge) $unit($index) $end
    return $end
}

#==============================================================================
# trim_array
#==============================================================================

proc trim_array {} {
    global unit head ring
    set units  54
    set array  [resistor_units $units]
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
    resistor_array $array $units $array_x $array_y

    # Heads joined along the top and the bottom, as first and last unit
    set top_links {2 3  4 5  6 7  8 9  10 11  12 13  14 15  16 17  18 19  20 25
                   26 27  28 29  30 31  32 33  34 35  36 37
                   38 39  40 41  42 43  44 46  47 52}
    set bottom_links {1 2  3 4  5 6  7 8  9 10  11 12  13 14  15 16  17 18  19 20  21 25
                      27 28  29 30  31 32  33 34  35 36  39 40  41 42  44 46  47 52}
    foreach {first last} $top_links    {strap top    $first $last}
    foreach {first last} $bottom_links {strap bottom $first $last}

    # Bottom heads down to the string channel
    foreach {index net} {23 base  49 base  45 bit0  38 bit1  41 bit1  39 seg2  43 seg2
                         26 bit2  33 bit2  29 seg3  37 seg3} {
        tap string $net $unit($index) $head(bottom)
    }

    # Bit 1 and bit 0 end at the top: over the array in metal2, down its right side
    foreach {index net offset right} {45 seg1 -0.6 1.95  50 seg0 0.4 2.65} {
        set y [expr {$head(top) + $offset}]
        set edge [expr {$array_x + $ring + $right}]
        via $unit($index) $y
        wire metal2 [expr {$unit($index) - 0.16}] $y [expr {$edge + 0.16}] $y
        via $edge $y
        tap string $net $edge $y
    }

    # Guard ring to VSS
    tap string VSS [expr {$array_x - $ring}] $head(bottom)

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
    strap top 1 1
    pin VREF  metal1 $unit(1) $head(top)         3
    for {set bit 0} {$bit < 4} {incr bit} {
        pin TRIM$bit metal2 $edge $::track(gates,TRIM$bit) [expr {4 + $bit}]
    }
}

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
    channel upper  [expr {max($row_top + 0.8, $pnp_y + 16.7)}] {VDD VSS ENB ENBUF VG}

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

#==============================================================================
# Rows, wells and risers of the amplifier and the bias
#==============================================================================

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

# Degeneration units of a group in series, the first leaving on one edge
# and links alternating. Returns the edge and index of the far end.
proc chain {indices edge} {
    set other [expr {$edge eq "top" ? "bottom" : "top"}]
    for {set i 1} {$i < [llength $indices]} {incr i} {
        link [expr {$i % 2 ? $other : $edge}] [lindex $indices [expr {$i - 1}]] [lindex $indices $i]
    }
    return [list [expr {[llength $indices] % 2 ? $other : $edge}] [lindex $indices end]]
}

# A track reaches out to x, for a port or a landing from above
proc reach {name net x} {
    lappend ::taps($name,$net) $x
}

#==============================================================================
# error_amp
#==============================================================================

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
    foreach {net channels} {
        DP    {low B}      DN    {low B}        TAIL  {B C}
        INP   {low C F}    INN   {low C F}      PD    {low C D E}
        VG    {low E F}    ENB   {gates low C D} ENBUF {low C D}
        EN    {gates D F}  VCN   {gates F}      VBP   {D F}
        VDD   {C E F}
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

#==============================================================================
# cascode_bias
#==============================================================================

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

#==============================================================================
# startup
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
    channel C [expr {$top - 3.5}] {VDD KDRAIN VG REPLICA VEBREF}
    set copy_high [expr {$track(C,VDD) - 0.8}]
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
    tap C KDRAIN {*}[turnpin xmk1 top]
    tap C VG {*}[turnpin xmk$copy_units gate]

    # Replica and reference pnps beside them, bases tied to the collector
    # ring, emitters up to channel C
    set x [expr {$copy_right + 1.6}]
    set y [expr {$track(C,VDD) - 0.8 - 6.7}]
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
    if {$track(T,REPLICA) + 0.8 > $track(C,VDD) - 0.8} {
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
    set index 1
    foreach net $ports {
        pin $net metal3 $port($net) $::lane($net) $index
        incr index
    }
}

#==============================================================================
# teal_anchor
#==============================================================================

# Bounding box of a finished cell, in um
proc cellbox {name} {
    load $name
    select top cell
    set values [box values]
    select clear
    return $values
}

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
    foreach net {VG VBP VCP VCN VDD} {
        set y [expr {$y + 0.8}]
        set lane($net) $y
    }
    if {$y + 0.75 > $lane(VC)} {
        error "floorplan: the lanes between VX and VC run into the lane of VC"
    }

    # The opening over the amplifier, mirrored, from its left edge
    lassign $plan(box,error_amp) x1 y1 x2 y2
    lassign $::opening open_left open_right open_low
    set cap [list [expr {$x2 - $open_right + 1.2}] [expr {$x2 - $open_left - 1.0}] \
                  [expr {$plan(base) - $y1 + $open_low + 1.0}]]
    set ::frame [list $column $foot [expr {$plan(top) - 0.3}] $plan(base) $plan(gap) {*}$cap]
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
