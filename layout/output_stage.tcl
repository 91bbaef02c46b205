# Lednam class-AB output stage layout

# internal units and device placement shared with the bias block
source [file join [file dirname [file normalize [info script]]] bias.tcl]

namespace eval lednam_output_stage {
    namespace path ::lednam_bias
}

proc lednam_output_stage::rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# metal1 up to metal3 at (x, y)
proc lednam_output_stage::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc lednam_output_stage::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc lednam_output_stage::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# MOS with its first source/drain column at x and its diffusion from ydiff
# up, gate contacts on one side only (top or bottom)
proc lednam_output_stage::mos {kind x ydiff w l nf side} {
    set parameters [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    # The kit centres the outline, contacts included, rather than the channel.
    set contact [expr {$kind eq "n" ? 0.275 : 0.32}]
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    if {$side eq "top"} {
        dict set parameters botc 0
        set y [expr {$ydiff + $w / 2.0 + $shift}]
        set gate [expr {$ydiff + $w + $contact}]
    } else {
        dict set parameters topc 0
        set y [expr {$ydiff + $w / 2.0 - $shift}]
        set gate [expr {$ydiff - $contact}]
    }
    set pitch [expr {$l + 0.29}]
    place sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $parameters \
        [expr {$x + $nf * $pitch / 2.0}] $y
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + $k * $pitch}]
    }
    return [dict create columns $columns gate $gate bottom $ydiff top [expr {$ydiff + $w}] \
        riser [expr {[lindex $columns end] + 0.6}]]
}

# Gate strap over the contacts and a metal1 riser beside the last column
# down or up to a track
proc lednam_output_stage::gate {device ytrack} {
    set ygate [dict get $device gate]
    set x [dict get $device riser]
    rect metal1 [expr {[lindex [dict get $device columns] 0] + 0.165}] [expr {$ygate - 0.115}] \
        [expr {$x + 0.115}] [expr {$ygate + 0.115}]
    rect metal1 [expr {$x - 0.115}] $ygate [expr {$x + 0.115}] $ytrack
    stack $x $ytrack
}

# guard ring through the contact centres x1..x2, y1..y2, with metal along
# its top or bottom side
proc lednam_output_stage::ring {kind x1 y1 x2 y2 side} {
    if {$kind eq "p"} {
        set parameters [dict create plus_diff_type mvnsd plus_contact_type mvnsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.33]
    } else {
        set parameters [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub]
    }
    if {$side ne ""} {
        dict set parameters [dict get {bottom viagb top viagt} $side] 100
    }
    set xc [internal [expr {($x1 + $x2) / 2.0}]]
    set yc [internal [expr {($y1 + $y2) / 2.0}]]
    box values $xc $yc $xc $yc
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $parameters]
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.475}] [expr {$y1 - 0.475}] [expr {$x2 + 0.475}] [expr {$y2 + 0.475}]
    }
}

# ring contact on a left side at height y, taken up to metal3
proc lednam_output_stage::ring_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    stack $x $y
}

# Small device: columns alternate source and drain, starting with a source.
# A terminal on a track gets a via stack there on each of its columns; one
# on a rail gets its columns run on in metal1 to the rail edge at that height.
# The stacks are listed under taps, net by net.
proc lednam_output_stage::small {kind x ydiff w l nf side drain source gate tracks rails} {
    set device [mos $kind $x $ydiff $w $l $nf $side]
    set taps [dict create]
    set k 0
    foreach column [dict get $device columns] {
        set net [expr {$k % 2 ? $drain : $source}]
        if {[dict exists $tracks $net]} {
            stack $column [dict get $tracks $net]
            dict lappend taps $net $column
        } else {
            set edge [dict get $rails $net]
            set end [expr {$edge < $ydiff ? $ydiff : $ydiff + $w}]
            rect metal1 [expr {$column - 0.115}] $end [expr {$column + 0.115}] $edge
        }
        incr k
    }
    gate $device [dict get $tracks $gate]
    dict lappend taps $gate [dict get $device riser]
    dict set device taps $taps
    return $device
}

# add a device's taps to the points that each track must reach
proc lednam_output_stage::gather {reach_name row device} {
    upvar $reach_name reach
    dict for {net xs} [dict get $device taps] {
        dict lappend reach $row,$net {*}$xs
    }
}

# supply rail across the cell, metal1 under metal2 with a via array between
proc lednam_output_stage::rail {y1 y2 width} {
    rect metal1 0 $y1 $width $y2
    rect metal2 0 $y1 $width $y2
    rect via1 0.6 [expr {$y1 + 0.6}] [expr {$width - 0.6}] [expr {$y2 - 0.6}]
}

# start the cell afresh and make it the edit cell
proc lednam_output_stage::open_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        load $name
        box values -1000000 -1000000 1000000 1000000
        select area
        delete
        select clear
    } else {
        cellname create $name
        load $name
    }
}

proc draw_lednam_output_stage {} {
    return [lednam_output_stage::draw]
}

proc lednam_output_stage::draw {} {
    set snap [snap]
    snap internal
    open_cell lednam_output_stage

    # finger width, length and fingers
    set size {
        Mp {10 0.5 60} Mn {10 1 60} Mabp {10 1 4} Mabn {10 1 2} Mpr {13 0.5 2}
        Mabpr {10 1 4} Msp {10 4 10} Msn {4 2 20} Mabnr {10 1 2} Mnr {13 1 2}
    }

    # Wires of out, vddo and vss are 1 um wide per mA on every layer, 12 um for the full 12 mA.

    # heights
    # The out bus overlaps the top of the NMOS row and the bottom of the
    # PMOS row. No other metal2 may enter its span.
    set vss {0 12.0}
    set bus {18.6 30.6}
    set ndiff 12.3
    set nring [expr {$ndiff - 0.7}]
    set n_tracks [dict create gate_n 13.1 nbias 15.6 vbp 17.1 gate_p 18.1 vbn 19.1 rn 20.1]
    set p_tracks [dict create gate_p 32.1 rp 32.9 vbn 33.7 pbias 34.6 gate_n 35.5 vbp 36.4]
    set links [dict create gate_n 0.8 vbp 1.6 gate_p 2.4 vbn 3.2]
    set mp_ring 24.4
    set msn_ring 30.1

    # The vddo rail covers the top of the Mp ring, and the vdd rail is beside it.
    lassign [dict get $size Mpr] w
    set mp_diff [expr {$mp_ring + 0.69 + 0.32}]
    set mp_top [expr {$mp_diff + $w + 0.7}]
    set vddo [list [expr {$mp_top - 0.3}] [expr {$mp_top + 11.7}]]
    set vdd [list [expr {$mp_top + 12.3}] [expr {$mp_top + 15.3}]]
    set rails [dict create vss [lindex $vss 1] vddo [expr {[lindex $vddo 0] + 0.1}]]
    set reach [dict create]

    # NMOS row: bias and class-AB devices, then the references beside Mn
    set xleft 4.5
    set x [expr {$xleft + 0.67}]
    set devices {
        Msp vbp vss nbias
        Mabn gate_p gate_n vbn
        Mabnr vbn rn vbn
        Mnr rn vss rn
    }
    set ytop $ndiff
    foreach {name drain source gate} $devices {
        lassign [dict get $size $name] w l nf
        set device [small n $x $ndiff $w $l $nf top $drain $source $gate $n_tracks $rails]
        gather reach n $device
        set x [expr {[dict get $device riser] + 0.6}]
        set ytop [expr {max($ytop, [dict get $device gate] + 0.69)}]
    }
    set xjoin [expr {$x + 0.07}]
    ring n $xleft $nring $xjoin $ytop bottom

    # Mn
    lassign [dict get $size Mn] w l nf
    set mn [mos n [expr {$xjoin + 0.67}] $ndiff $w $l $nf top]
    set k 0
    foreach column [dict get $mn columns] {
        set x1 [expr {$column - 0.2}]
        set x2 [expr {$column + 0.2}]
        if {$k % 2} {
            rect metal1 $x1 $ndiff $x2 [dict get $mn top]
            rect metal2 $x1 [expr {$ndiff + 0.2}] $x2 [lindex $bus 0]
            rect via1 [expr {$column - 0.13}] [expr {$ndiff + 0.3}] [expr {$column + 0.13}] [expr {[dict get $mn top] - 0.3}]
        } else {
            rect metal1 $x1 [lindex $vss 1] $x2 [dict get $mn top]
        }
        incr k
    }
    gate $mn [dict get $n_tracks gate_n]
    dict lappend reach n,gate_n [dict get $mn riser]
    set xright [expr {[dict get $mn riser] + 0.67}]
    ring n $xjoin $nring $xright [expr {[dict get $mn gate] + 0.69}] bottom
    set width [expr {ceil(($xright + 0.8) * 2) / 2.0}]
    set xbus [expr {[lindex [dict get $mn columns] 1] - 0.2}]

    # PMOS row, Mp and Mpr in the vddo well at the right
    # Mp's well clears the NMOS ring below it by the 5 V n-well to p-tap
    # spacing, and the small wells clear the taller ring under them.
    lassign [dict get $size Mpr] w l nf
    lassign [dict get $size Mp] mp_w mp_l mp_nf
    set mp_left [expr {$xright - 0.67 - $nf * ($l + 0.29) - 1.2 - $mp_nf * ($mp_l + 0.29) - 1.27}]
    set mpr [small p [expr {$mp_left + 0.67}] $mp_diff $w $l $nf bottom rp vddo rp $p_tracks $rails]
    gather reach p $mpr
    set mp [mos p [expr {[dict get $mpr riser] + 0.6}] $mp_diff $mp_w $mp_l $mp_nf bottom]
    set k 0
    foreach column [dict get $mp columns] {
        set x1 [expr {$column - 0.2}]
        set x2 [expr {$column + 0.2}]
        if {$k % 2} {
            rect metal1 $x1 $mp_diff $x2 [dict get $mp top]
            rect metal2 $x1 [lindex $bus 1] $x2 [dict get $mp top]
            rect via1 [expr {$column - 0.13}] [expr {$mp_diff + 0.3}] [expr {$column + 0.13}] [expr {[dict get $mp top] - 0.3}]
        } else {
            rect metal1 $x1 $mp_diff $x2 [dict get $rails vddo]
        }
        incr k
    }
    gate $mp [dict get $p_tracks gate_p]
    dict lappend reach p,gate_p [dict get $mp riser]
    ring p $mp_left $mp_ring $xright $mp_top top

    # class-AB pair and its reference, each in a well on its own source
    set small_ring [expr {$ytop + 0.145 + 0.6 + 0.475}]
    set small_diff [expr {$small_ring + 0.69 + 0.32}]
    set x $xleft
    foreach {name drain source} {Mabp gate_n gate_p Mabpr vbp rp} {
        lassign [dict get $size $name] w l nf
        set device [small p [expr {$x + 0.67}] $small_diff $w $l $nf bottom $drain $source vbp $p_tracks $rails]
        gather reach p $device
        set x2 [expr {[dict get $device riser] + 0.67}]
        ring p $x $small_ring $x2 [expr {[dict get $device top] + 0.7}] ""
        ring_tap $x [dict get $p_tracks $source]
        dict lappend reach p,$source $x
        set x [expr {$x2 + 3.5}]
    }

    # Msn in a vdd well, fed from the vdd rail over the vddo rail in metal3
    lassign [dict get $size Msn] w l nf
    set msn_top [expr {$msn_ring + 0.69 + 0.32 + $w + 0.7}]
    set msn [small p [expr {$x + 0.67}] [expr {$msn_ring + 0.69 + 0.32}] $w $l $nf bottom \
        vbn vdd pbias $p_tracks [dict create vdd $msn_top]]
    gather reach p $msn
    ring p $x $msn_ring [expr {[dict get $msn riser] + 0.67}] $msn_top top
    set xjumper [expr {$x + 2.0}]
    stack $xjumper $msn_top
    set yvdd [expr {([lindex $vdd 0] + [lindex $vdd 1]) / 2.0}]
    rect metal3 [expr {$xjumper - 0.3}] $msn_top [expr {$xjumper + 0.3}] $yvdd
    via2 $xjumper $yvdd

    # supplies
    rail {*}$vss $width
    rail {*}$vddo $width
    rail {*}$vdd $width

    # out bus and pin, with a via array over their overlap
    set pins [dict create]
    set pin_left [expr {$width - 12.3}]
    set pin_right [expr {$width - 0.3}]
    rect metal2 $xbus [lindex $bus 0] $pin_right [lindex $bus 1]
    rect metal3 $pin_left [lindex $bus 0] $pin_right [lindex $bus 1]
    rect via2 [expr {$pin_left + 0.1}] [expr {[lindex $bus 0] + 0.1}] \
        [expr {$pin_right - 0.1}] [expr {[lindex $bus 1] - 0.1}]
    dict set pins out [list metal3 $pin_left [lindex $bus 0] $pin_right [lindex $bus 1]]

    # links between the rows at the left edge
    dict for {net x} $links {
        set y1 [dict get $n_tracks $net]
        set y2 [dict get $p_tracks $net]
        rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        via2 $x $y1
        via2 $x $y2
        dict lappend reach n,$net $x
        dict lappend reach p,$net $x
    }

    # signal pins on the right edge
    foreach {row net} {n gate_n n nbias p gate_p p pbias} {
        set y [dict get [set ${row}_tracks] $net]
        set x [expr {$width - 1.3}]
        rect metal3 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        dict set pins $net [list metal3 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]
        dict lappend reach $row,$net $x
    }

    # metal3 tracks
    dict for {key xs} $reach {
        lassign [split $key ,] row net
        set y [dict get [set ${row}_tracks] $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }

    foreach net {vss vddo vdd} {
        lassign [set $net] y1 y2
        dict set pins $net [list metal2 0 $y1 $width $y2]
    }
    set result [ports $pins {gate_p gate_n out nbias pbias vdd vddo vss}]
    property FIXED_BBOX ""
    snap $snap
    return $result
}
