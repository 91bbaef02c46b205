# Lednam gain resistors (lednam_feedback): one row of Rin and Rf units per side

# The kit's generators paint at the origin whatever the box, so the cell is
# drawn shifted by this offset and every device is moved out after drawing.
namespace eval lednam_feedback {
    variable offset 5000
}

proc lednam_feedback::rect {layer x1 y1 x2 y2} {
    variable offset
    set xa [format %.3f [expr {min($x1, $x2) + $offset}]]
    set xb [format %.3f [expr {max($x1, $x2) + $offset}]]
    set ya [format %.3f [expr {min($y1, $y2) + $offset}]]
    set yb [format %.3f [expr {max($y1, $y2) + $offset}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    foreach name $layer {
        paint $name
    }
}

# Paints both metals over the rectangle and the cut layer inset by 0.1 um.
proc lednam_feedback::via {cut x1 y1 x2 y2} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $cut]
    rect $metals $x1 $y1 $x2 $y2
    rect $cut [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc lednam_feedback::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    return [list $layer [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]]
}

proc lednam_feedback::device {name parameters x y} {
    variable offset
    box values 0 0 0 0
    sky130::${name}_draw $parameters
    box values -200um -200um 200um 200um
    select area
    move e [format %.3f [expr {$x + $offset}]]um
    move n [format %.3f [expr {$y + $offset}]]um
    select clear
}

proc draw_lednam_feedback {} {
    return [lednam_feedback::draw]
}

proc lednam_feedback::draw {} {
    variable offset

    # row geometry of the kit's res_high_po_5p73 generator, nx 10, l 42.8
    set pitch 6.21
    set pad_half 2.845
    set pad_inner 21.375
    set pad_outer 23.42
    set ring_metal_outer 24.16
    set row_half_width 31.64
    set row_half_height 24.31

    # common-centroid order between two dummies
    set order {dummy Rin Rf Rf Rin Rin Rf Rf Rin dummy}

    # Each resistor's units are chained alternately over the top and bottom
    # pads, so its first and last units end on the bottom pads.
    set links {}
    set ends [dict create]
    foreach resistor {Rin Rf} {
        set units [lsearch -all $order $resistor]
        for {set index 1} {$index < [llength $units]} {incr index} {
            lappend links [expr {$index % 2 ? "top" : "bottom"}] [lindex $units $index-1] [lindex $units $index]
        }
        dict set ends $resistor [list [lindex $units 0] [lindex $units end]]
    }
    lappend links bottom [lindex [dict get $ends Rin] end] [lindex [dict get $ends Rf] end]

    set rail 3.0
    set tracks {in 5.0 fb 8.0 sum 11.0}
    set track_half 1.0
    set margin 1.0
    set row_gap 2.0
    set row_center_y [expr {13.5 + $row_half_height}]
    set left_x [expr {$margin + $row_half_width}]
    set right_x [expr {$left_x + 2 * $row_half_width + $row_gap}]
    set width [expr {$right_x + $row_half_width + $margin}]

    load lednam_feedback
    box values -1000um -1000um [expr {$offset + 1000}]um [expr {$offset + 1000}]um
    erase *
    erase labels

    set pins [dict create]
    foreach {side center direction edge} [list p $left_x 1 0.0 n $right_x -1 $width] {
        set names [dict create in in$side fb fb$side sum sum_$side]
        set x {}
        for {set unit 0} {$unit < 10} {incr unit} {
            lappend x [expr {$center + $direction * ($unit - 4.5) * $pitch}]
        }

        # resistor row
        set parameters [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
        dict set parameters l 42.8
        dict set parameters nx 10
        dict set parameters viagb 100
        device sky130_fd_pr__res_high_po_5p73 $parameters $center $row_center_y

        set top_low [expr {$row_center_y + $pad_inner}]
        set top_high [expr {$row_center_y + $pad_outer}]
        set bottom_low [expr {$row_center_y - $pad_outer}]
        set bottom_high [expr {$row_center_y - $pad_inner}]
        set ring_low [expr {$row_center_y - $ring_metal_outer}]

        # dummies shorted end to end and tied to the guard ring
        foreach unit {0 9} {
            set xc [lindex $x $unit]
            rect metal1 [expr {$xc - $pad_half}] $ring_low [expr {$xc + $pad_half}] $top_high
            rect metal1 [expr {$xc - 1.0}] 0 [expr {$xc + 1.0}] $ring_low
        }

        # series links, neighbours on metal1 and the others on metal2
        foreach {end first second} $links {
            set low [expr {$end eq "top" ? $top_low : $bottom_low}]
            set high [expr {$end eq "top" ? $top_high : $bottom_high}]
            set xa [expr {min([lindex $x $first], [lindex $x $second]) - $pad_half}]
            set xb [expr {max([lindex $x $first], [lindex $x $second]) + $pad_half}]
            if {abs($second - $first) == 1} {
                rect metal1 $xa $low $xb $high
            } else {
                rect metal2 $xa $low $xb $high
                foreach unit [list $first $second] {
                    set xc [lindex $x $unit]
                    via via1 [expr {$xc - $pad_half}] $low [expr {$xc + $pad_half}] $high
                }
            }
        }

        # pins from the bottom pads to the cell edge
        set pads [list in [lindex [dict get $ends Rin] 0] fb [lindex [dict get $ends Rf] 0] \
            sum [lindex [dict get $ends Rin] end]]
        foreach {track unit} $pads {
            set xc [lindex $x $unit]
            set yc [dict get $tracks $track]
            via via1 [expr {$xc - $pad_half}] $bottom_low [expr {$xc + $pad_half}] $bottom_high
            rect metal2 [expr {$xc - 1.0}] [expr {$yc - $track_half}] [expr {$xc + 1.0}] $bottom_low
            via via2 [expr {$xc - 1.0}] [expr {$yc - $track_half}] [expr {$xc + 1.0}] [expr {$yc + $track_half}]
            rect metal3 $edge [expr {$yc - $track_half}] $xc [expr {$yc + $track_half}]
            dict set pins [dict get $names $track] [pin [dict get $names $track] metal3 \
                $edge [expr {$yc - $track_half}] [expr {$edge + $direction * 2.5}] [expr {$yc + $track_half}]]
        }
    }

    # vss rail
    rect {metal1 metal2} 0 0 $width $rail
    via via1 0.3 0.3 [expr {$width - 0.3}] [expr {$rail - 0.3}]
    dict set pins vss [pin vss metal1 0 0 $width $rail]

    box values -100um -100um [expr {$offset + 1000}]um [expr {$offset + 1000}]um
    select area
    move w ${offset}um
    move s ${offset}um
    select clear
    property FIXED_BBOX ""

    return $pins
}
