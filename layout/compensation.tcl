# Lednam compensation network (lednam_compensation): MIM unit arrays with their range L switches

# The kit's generators paint at the origin whatever the box, so the cell is
# drawn shifted by this offset and every device is moved out after drawing.
# The n side is drawn with p-side coordinates and mirrored on the way out.
namespace eval lednam_compensation {
    variable offset 5000
    variable mirror 0
    variable width 0
}

proc lednam_compensation::place_x {x} {
    variable mirror
    variable width
    if {$mirror} {
        return [expr {$width - $x}]
    }
    return $x
}

proc lednam_compensation::rect {layer x1 y1 x2 y2} {
    variable offset
    set x1 [place_x $x1]
    set x2 [place_x $x2]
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
proc lednam_compensation::via {cut x1 y1 x2 y2} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
    rect $metals $x1 $y1 $x2 $y2
    rect $cut [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc lednam_compensation::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set x1 [place_x $x1]
    set x2 [place_x $x2]
    return [list $layer [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]]
}

proc lednam_compensation::device {name parameters x y} {
    variable offset
    variable mirror
    box values 0 0 0 0
    sky130::${name}_draw $parameters
    box values -200um -200um 200um 200um
    select area
    if {$mirror} {
        sideways
    }
    move e [format %.3f [expr {[place_x $x] + $offset}]]um
    move n [format %.3f [expr {$y + $offset}]]um
    select clear
}

# One switch or park transistor of the range L network, with its gate pad
# above the guard ring and two metal2 straps over its source/drain columns.
# Returns the y of the gate pad and of the straps.
proc lednam_compensation::transistor {type w nf x y} {
    set parameters [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    dict set parameters w $w
    dict set parameters nf $nf
    if {$type eq "pfet"} {
        dict set parameters viagl 100
        set gate_low [expr {$w / 2.0 + 0.205}]
        set gate_high [expr {$w / 2.0 + 0.435}]
    } else {
        dict set parameters viagr 100
        set gate_low [expr {$w / 2.0 + 0.16}]
        set gate_high [expr {$w / 2.0 + 0.39}]
    }
    device sky130_fd_pr__${type}_g5v0d10v5 $parameters $x $y

    # gate bar and pad
    set finger [expr {($nf - 1) * 0.395}]
    rect metal1 [expr {$x - $finger - 0.23}] [expr {$y + $gate_low}] \
        [expr {$x + $finger + 0.23}] [expr {$y + $gate_high}]
    set pad [expr {$y + $w / 2.0 + 1.8}]
    rect metal1 [expr {$x - 0.23}] [expr {$y + $gate_low}] [expr {$x + 0.23}] $pad
    via via1 [expr {$x - 0.3}] [expr {$pad - 0.3}] [expr {$x + 0.3}] [expr {$pad + 0.3}]

    # via pads, even columns on the lower strap, odd on the upper
    set height [expr {min(1.0, $w / 2.0 - 0.4)}]
    set lower [expr {$y - $w / 4.0}]
    set upper [expr {$y + $w / 4.0}]
    for {set column 0} {$column <= $nf} {incr column} {
        set xc [expr {$x + ($column - $nf / 2.0) * 0.79}]
        set yc [expr {$column % 2 ? $upper : $lower}]
        via via1 [expr {$xc - 0.23}] [expr {$yc - $height / 2}] [expr {$xc + 0.23}] [expr {$yc + $height / 2}]
    }
    return [list $pad $lower $upper $height]
}

proc draw_lednam_compensation {} {
    # MIM units of 250 um2 per capacitor and side
    set units {C1 12 C2 18 C3 6 C1x 8 C2x 10 C3x 6}
    set columns 5

    return [lednam_compensation::draw $units $columns]
}

proc lednam_compensation::draw {units columns} {
    variable offset
    variable mirror
    variable width

    # unit geometry of the kit's cap_mim_m3_1 generator at w = l = 15.8
    # The row pitch is 0.6 um over the generator's own, which leaves room for
    # a metal4 band wire between the bottom-plate via strips of two rows.
    set pitch_x 18.86
    set pitch_y 18.0
    set bottom_half_x 8.83
    set bottom_half_y 8.1
    set top_left -7.0
    set top_right 5.5
    set top_half_y 7.705

    # x of the switch column: pins, left spines, vdd spine, devices,
    # vss spine, right spines, array
    set left_spine {mode_h 4.5 mode_l 6.5 rep1 8.5 rep2 10.5 rep3 12.5}
    set vdd_spine {14.5 16.5}
    set device_x 23.0
    set vss_spine {29.5 31.5}
    set right_spine {o 33.5 nx 36.0}
    set array_x 38.5
    set array_right [expr {$array_x + ($columns - 1) * $pitch_x + 2 * $bottom_half_x}]
    set width [expr {2 * ($array_right + 1.5)}]

    # switches and park devices of each range, top to bottom:
    # type, finger width, fingers, gate, lower strap net, upper strap net
    # The generator takes w per finger, so w=40 nf=4 in the schematic is 10 x 4 here.
    set switches {
        1 {{pfet 10 2 mode_h o nx} {nfet 10 1 mode_l o nx} {pfet 4 1 mode_l rep nx}}
        2 {{pfet 10 4 mode_h o nx} {nfet 10 2 mode_l o nx} {nfet 2 1 mode_h rep nx}}
        3 {{pfet 10 10 mode_h o nx} {nfet 10 4 mode_l o nx} {pfet 4 1 mode_l rep nx}}
    }

    # top-plate net of each Miller capacitor
    # C3 returns to c3 while the range 3 switches stay on o3. There the band
    # wire is left off the o spine, and the switches get their own pin.
    set miller {1 o1 2 o2 3 c3}

    # vertical plan, bottom up: rail, outp strip, ranges 3 to 1, channel, rail
    set rail 3.0
    set strip {4.5 10.5}
    set bottom 12.0
    set plan {}
    set y $bottom
    foreach range {3 2 1} {
        set rows {}
        set slots 0
        foreach capacitor [list C$range C${range}x] {
            set count [dict get $units $capacitor]
            set row_count [expr {($count + $columns - 1) / $columns}]
            lappend rows $capacitor $row_count [expr {($count + $row_count - 1) / $row_count}]
            incr slots $row_count
        }
        set stack 1.0
        foreach spec [dict get $switches $range] {
            set stack [expr {$stack + [lindex $spec 1] + 5.6}]
        }
        set y [expr {$y + max($slots * $pitch_y, $stack)}]
        lappend plan $range $y $rows
    }
    set height [expr {$y + 19.0}]

    load lednam_compensation
    box values -1000um -1000um [expr {$offset + 1000}]um [expr {$offset + 1000}]um
    erase *
    erase labels

    set pins [dict create]
    foreach side {p n} {
        set mirror [expr {$side eq "n"}]
        set reach [dict create vss $rail]

        foreach {range top rows} $plan {
            set spine_y [dict create o {} nx {}]
            set switch_pin [expr {[dict get $miller $range] ne "o$range"}]

            # capacitor bands, C on top of Cx
            set slot 0
            foreach {capacitor row_count per_row} $rows {
                set count [dict get $units $capacitor]
                set net [expr {[string index $capacitor end] eq "x" ? "nx" : "o"}]
                set boundary [expr {$top - ($slot + 1) * $pitch_y}]
                set last 0
                for {set unit 0} {$unit < $count} {incr unit} {
                    set row [expr {$unit / $per_row}]
                    set column [expr {$unit % $per_row}]
                    set ux [expr {$array_x + $bottom_half_x + $column * $pitch_x}]
                    set uy [expr {$top - ($slot + $row) * $pitch_y - $pitch_y / 2}]
                    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
                    dict set parameters w 15.8
                    dict set parameters l 15.8
                    device sky130_fd_pr__cap_mim_m3_1 $parameters $ux $uy

                    # top plate to the band wire, or to the unit above
                    if {$row == 0} {
                        rect metal4 [expr {$ux + $top_left}] [expr {$uy - $top_half_y}] \
                            [expr {$ux + $top_right}] [expr {$boundary + 0.6}]
                    } elseif {$row == 1} {
                        rect metal4 [expr {$ux + $top_left}] [expr {$uy + $top_half_y}] \
                            [expr {$ux + $top_right}] [expr {$boundary - 0.6}]
                    } else {
                        rect metal4 [expr {$ux + $top_left}] [expr {$uy + $top_half_y}] \
                            [expr {$ux + $top_right}] [expr {$uy + $pitch_y - $top_half_y}]
                    }
                    set last [expr {max($last, $ux + $top_right)}]
                }

                # band wire under the first row, out to its spine
                set spine [dict get $right_spine $net]
                set start [expr {$net eq "o" ? 0.0 : $spine - 0.5}]
                rect metal4 $start [expr {$boundary - 0.6}] $last [expr {$boundary + 0.6}]
                if {!($net eq "o" && $switch_pin)} {
                    via via3 [expr {$spine - 0.5}] [expr {$boundary - 0.6}] [expr {$spine + 0.5}] [expr {$boundary + 0.6}]
                    dict lappend spine_y $net $boundary
                }
                if {$net eq "o"} {
                    set name [dict get $miller $range]$side
                    rect metal4 0 [expr {$boundary - 1.0}] 2.5 [expr {$boundary + 1.0}]
                    via via3 0 [expr {$boundary - 1.0}] 2.5 [expr {$boundary + 1.0}]
                    dict set pins $name [pin $name metal3 0 [expr {$boundary - 1.0}] 2.5 [expr {$boundary + 1.0}]]
                }
                incr slot $row_count
            }

            # switch and park devices
            set cursor [expr {$top - 1.0}]
            foreach spec [dict get $switches $range] {
                lassign $spec type w nf gate lower_net upper_net
                set yc [expr {$cursor - $w / 2.0 - 2.1}]
                set cursor [expr {$yc - $w / 2.0 - 3.5}]
                lassign [transistor $type $w $nf $device_x $yc] pad lower upper strap

                # gate to its spine
                set spine [dict get $left_spine $gate]
                rect metal2 [expr {$spine - 0.5}] [expr {$pad - 0.3}] $device_x [expr {$pad + 0.3}]
                via via2 [expr {$spine - 0.5}] [expr {$pad - 0.3}] [expr {$spine + 0.5}] [expr {$pad + 0.3}]
                dict lappend reach $gate [expr {$pad - 0.3}]

                # straps to their spines
                set first [expr {$device_x - $nf / 2.0 * 0.79}]
                foreach net [list $lower_net $upper_net] ys [list $lower $upper] {
                    if {$net eq "rep"} {
                        set spine [dict get $left_spine rep$range]
                        rect metal2 [expr {$spine - 0.5}] [expr {$ys - $strap / 2}] $first [expr {$ys + $strap / 2}]
                        dict lappend reach rep$range [expr {$ys - $strap / 2}]
                    } else {
                        set spine [dict get $right_spine $net]
                        rect metal2 $first [expr {$ys - $strap / 2}] [expr {$spine + 0.5}] [expr {$ys + $strap / 2}]
                        dict lappend spine_y $net $ys
                    }
                    via via2 [expr {$spine - 0.5}] [expr {$ys - $strap / 2}] [expr {$spine + 0.5}] [expr {$ys + $strap / 2}]
                }

                # switch-side pin off the nfet's o strap
                if {$switch_pin && $type eq "nfet" && $lower_net eq "o"} {
                    rect metal2 2.5 [expr {$lower - $strap / 2}] $first [expr {$lower + $strap / 2}]
                    via via2 0 [expr {$lower - 1.0}] 2.5 [expr {$lower + 1.0}]
                    set name o$range$side
                    dict set pins $name [pin $name metal3 0 [expr {$lower - 1.0}] 2.5 [expr {$lower + 1.0}]]
                }

                # body to its supply spine
                set ring [expr {$nf * 0.395 + 0.755}]
                if {$type eq "pfet"} {
                    rect metal1 [lindex $vdd_spine 0] [expr {$yc - 0.5}] [expr {$device_x - $ring + 0.1}] [expr {$yc + 0.5}]
                    dict lappend reach vdd [expr {$yc - 0.5}]
                } else {
                    rect metal1 [expr {$device_x + $ring - 0.1}] [expr {$yc - 0.5}] [lindex $vss_spine 1] [expr {$yc + 0.5}]
                    dict lappend reach vss [expr {$yc + 0.5}]
                }
            }

            # right spines of this range
            foreach net {o nx} {
                set spine [dict get $right_spine $net]
                set ys [dict get $spine_y $net]
                rect metal3 [expr {$spine - 0.5}] [expr {[tcl::mathfunc::min {*}$ys] - 0.6}] \
                    [expr {$spine + 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
            }
        }

        # capacitor bottom plates and the output pin
        set array_top [lindex $plan end-1]
        rect metal3 $array_x [lindex $strip 0] $array_right [expr {$array_top - $pitch_y / 2 + $bottom_half_y}]
        rect metal3 0 [lindex $strip 0] [expr {$array_x + 1.0}] [lindex $strip 1]
        set name out$side
        dict set pins $name [pin $name metal3 0 [lindex $strip 0] 2.5 [lindex $strip 1]]

        # left spines from the channel down, supply spines from their rails
        set line 0
        foreach {net spine} $left_spine {
            set yl [expr {$height - $rail - 2.0 - 3.0 * $line}]
            set low [tcl::mathfunc::min {*}[dict get $reach $net]]
            rect metal3 [expr {$spine - 0.5}] $low [expr {$spine + 0.5}] [expr {$yl + 0.5}]
            via via2 [expr {$spine - 0.5}] [expr {$yl - 0.5}] [expr {$spine + 0.5}] [expr {$yl + 0.5}]
            incr line
        }
        rect metal1 [lindex $vdd_spine 0] [tcl::mathfunc::min {*}[dict get $reach vdd]] [lindex $vdd_spine 1] $height
        rect metal1 [lindex $vss_spine 0] 0 [lindex $vss_spine 1] [tcl::mathfunc::max {*}[dict get $reach vss]]
    }
    set mirror 0

    # control channel across both sides, pins on the left edge
    set line 0
    foreach {net spine} $left_spine {
        set yl [expr {$height - $rail - 2.0 - 3.0 * $line}]
        rect metal2 0 [expr {$yl - 0.5}] [expr {$width - $spine + 0.5}] [expr {$yl + 0.5}]
        via via2 0 [expr {$yl - 1.0}] 2.5 [expr {$yl + 1.0}]
        dict set pins $net [pin $net metal3 0 [expr {$yl - 1.0}] 2.5 [expr {$yl + 1.0}]]
        incr line
    }

    # supply rails
    rect {metal1 metal2} 0 0 $width $rail
    via via1 0.3 0.3 [expr {$width - 0.3}] [expr {$rail - 0.3}]
    dict set pins vss [pin vss metal1 0 0 $width $rail]
    rect {metal1 metal2} 0 [expr {$height - $rail}] $width $height
    via via1 0.3 [expr {$height - $rail + 0.3}] [expr {$width - 0.3}] [expr {$height - 0.3}]
    dict set pins vdd [pin vdd metal1 0 [expr {$height - $rail}] $width $height]

    # back to the origin
    box values -100um -100um [expr {$offset + 1000}]um [expr {$offset + 1000}]um
    select area
    move w ${offset}um
    move s ${offset}um
    select clear
    property FIXED_BBOX ""

    return $pins
}
