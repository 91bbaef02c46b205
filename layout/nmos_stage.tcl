# Lednam third gain stage layout

# drawing procedures shared with the output stage
source [file join [file dirname [file normalize [info script]]] output_stage.tcl]

namespace eval lednam_nmos_stage {
    namespace path {::lednam_output_stage ::lednam_bias}
}

proc draw_lednam_nmos_stage {} {
    return [lednam_nmos_stage::draw]
}

proc lednam_nmos_stage::draw {} {
    set snap [snap]
    snap internal
    open_cell lednam_nmos_stage

    set vss {0 3.0}
    set ndiff 3.3
    set nring [expr {$ndiff - 0.7}]
    set n_tracks [dict create sink 5.8 nbias 12.0 in 21.0 d14 24.0 s14 28.6]
    set p_tracks [dict create d14 33.5 comp 35.0 out 37.5 pcas 40.0]
    set reach [dict create]

    # M15 in four rows of ten fingers
    # Each pair of rows shares its gate strap, and the middle two rows share
    # a vss strip, so only the bottom row reaches the rail directly.
    set xleft 1.0
    set x [expr {$xleft + 0.67}]
    set rows {}
    set ydiff $ndiff
    foreach side {top bottom top bottom} {
        set row [mos n $x $ydiff 5 4 10 $side]
        lappend rows $row
        if {$side eq "top"} {
            set ydiff [expr {[dict get $row gate] + 0.8 + 0.275}]
        } else {
            set ydiff [expr {[dict get $row top] + 1.0}]
        }
    }
    lassign $rows row1 row2 row3 row4
    set ystrip [expr {[dict get $row2 top] + 0.5}]
    # Rs14 stands upright beside M14, and its 26.6 um outline sets the ring height.
    set yres [expr {$ndiff + 13.3}]
    set ytop [expr {max([dict get $row4 top] + 0.7, $yres + 13.28 + 0.62)}]
    set columns [dict get $row1 columns]
    set xlast [lindex $columns end]

    # sources to the rail, the vss strip or the ring top; drains on metal2 verticals
    foreach row $rows edge [list [lindex $vss 1] $ystrip $ystrip $ytop] {
        set y1 [dict get $row bottom]
        set y2 [dict get $row top]
        set k 0
        foreach column $columns {
            if {$k % 2} {
                rect metal1 [expr {$column - 0.15}] $y1 [expr {$column + 0.15}] $y2
                rect via1 [expr {$column - 0.13}] [expr {$y1 + 0.3}] [expr {$column + 0.13}] [expr {$y2 - 0.3}]
            } else {
                set end [expr {$edge < $y1 ? $y1 : $y2}]
                rect metal1 [expr {$column - 0.115}] $end [expr {$column + 0.115}] $edge
            }
            incr k
        }
        set ygate [dict get $row gate]
        rect metal1 [expr {[lindex $columns 0] + 0.165}] [expr {$ygate - 0.115}] \
            [expr {[dict get $row riser] + 0.115}] [expr {$ygate + 0.115}]
    }
    set k 0
    foreach column $columns {
        if {$k % 2} {
            rect metal2 [expr {$column - 0.2}] [expr {[dict get $row1 bottom] + 0.2}] \
                [expr {$column + 0.2}] [expr {[dict get $row4 top] - 0.2}]
            via2 $column [dict get $n_tracks sink]
            dict lappend reach n,sink $column
        }
        incr k
    }
    rect metal1 $xleft [expr {$ystrip - 0.2}] [expr {$xlast + 0.2}] [expr {$ystrip + 0.2}]
    set xriser [dict get $row1 riser]
    rect metal1 [expr {$xriser - 0.115}] [dict get $row1 gate] [expr {$xriser + 0.115}] [dict get $row4 gate]
    stack $xriser [dict get $n_tracks nbias]
    dict lappend reach n,nbias $xriser

    # M14 and its degeneration resistor beside M15
    set m14 [mos n [expr {$xriser + 1.2}] [expr {$ytop - 0.69 - 0.275 - 10}] 10 1 2 top]
    lassign [dict get $m14 columns] source drain other
    foreach column [list $source $other] {
        stack $column [dict get $n_tracks s14]
        dict lappend reach n,s14 $column
    }
    via1 $drain [dict get $n_tracks d14]
    gate $m14 [dict get $n_tracks in]
    dict lappend reach n,in [dict get $m14 riser]
    set resistor [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set resistor l 22
    dict set resistor guard 0
    set xres [expr {[dict get $m14 riser] + 1.6}]
    place sky130::sky130_fd_pr__res_high_po_1p41_draw $resistor $xres $yres
    stack $xres [dict get $n_tracks s14]
    dict lappend reach n,s14 $xres
    rect metal1 [expr {$xres - 0.655}] [lindex $vss 1] [expr {$xres + 0.655}] [expr {$yres - 10.945}]
    set xright [expr {$xres + 1.65}]
    ring n $xleft $nring $xright $ytop bottom
    rect metal1 [expr {$xleft - 0.145}] [lindex $vss 1] [expr {$xleft + 0.145}] $ytop
    rect metal1 $xleft [expr {$ytop - 0.145}] $xright [expr {$ytop + 0.145}]

    # mirror M16 and M17 as one row of sixteen fingers, then the cascode M18
    set pring [expr {$ytop + 0.145 + 0.6 + 0.475}]
    set pdiff [expr {$pring + 0.69 + 0.32}]
    set pring_top [expr {$pdiff + 10 + 0.7}]
    set vdd [list [expr {$pring_top - 0.3}] [expr {$pring_top + 2.7}]]
    set mirror [mos p [expr {$xleft + 0.67}] $pdiff 10 1 16 bottom]
    set k 0
    foreach column [dict get $mirror columns] {
        if {$k % 2 == 0} {
            rect metal1 [expr {$column - 0.115}] [dict get $mirror top] [expr {$column + 0.115}] \
                [expr {[lindex $vdd 0] + 0.1}]
        } else {
            set net [expr {$k < 8 ? "d14" : "comp"}]
            stack $column [dict get $p_tracks $net]
            dict lappend reach p,$net $column
        }
        incr k
    }
    gate $mirror [dict get $p_tracks d14]
    dict lappend reach p,d14 [dict get $mirror riser]
    set cascode [mos p [expr {[dict get $mirror riser] + 0.6}] $pdiff 10 1 16 bottom]
    set k 0
    foreach column [dict get $cascode columns] {
        set net [expr {$k % 2 ? "out" : "comp"}]
        stack $column [dict get $p_tracks $net]
        dict lappend reach p,$net $column
        incr k
    }
    gate $cascode [dict get $p_tracks pcas]
    dict lappend reach p,pcas [dict get $cascode riser]
    ring p $xleft $pring [expr {[dict get $cascode riser] + 0.67}] $pring_top top

    # d14 rises from M14 to the mirror beside the PMOS well
    rect metal2 [expr {$drain - 0.2}] [dict get $n_tracks d14] [expr {$drain + 0.2}] [dict get $p_tracks d14]
    via2 $drain [dict get $p_tracks d14]
    dict lappend reach p,d14 $drain

    # supplies
    set width [expr {ceil(($xright + 2.5) * 2) / 2.0}]
    rail {*}$vss $width
    rail {*}$vdd $width

    # signal pins on the right edge
    set pins [dict create]
    foreach {row net} {n in p out p comp n sink p pcas n nbias} {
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

    foreach net {vss vdd} {
        lassign [set $net] y1 y2
        dict set pins $net [list metal2 0 $y1 $width $y2]
    }
    set result [ports $pins {in out comp sink pcas nbias vdd vss}]
    property FIXED_BBOX ""
    snap $snap
    return $result
}
