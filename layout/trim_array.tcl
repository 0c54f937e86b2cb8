#==============================================================================
# trim_array.tcl
# Magic layout of the VREF trim array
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
