# Lednam core: the eight blocks placed and joined with straight runs

set here [file dirname [info script]]
foreach block {feedback compensation input_stage cmfb bias pmos_stage nmos_stage output_stage} {
    source [file join $here $block.tcl]
}

namespace eval lednam_core {
    variable blocks [dict create]
    variable instances [dict create]
    variable core_width 0
}

# blocks
# bias and pmos_stage leave the FIXED_BBOX of the kit's guard ring set, which
# would move getcell's origin and the cell boundary, so it is cleared on every
# block. The outline comes from the selected contents because Magic can
# report a stale bounding box for a freshly drawn cell.
foreach cell {lednam_feedback lednam_compensation lednam_input_stage lednam_cmfb
        lednam_bias lednam_pmos_stage lednam_nmos_stage lednam_output_stage} {
    set pins [draw_$cell]
    snap internal
    load $cell
    property FIXED_BBOX ""
    box values -2000000 -2000000 2000000 2000000
    select area
    set outline {}
    foreach value [select bbox] {
        lappend outline [expr {$value / 200.0}]
    }
    select clear
    dict set lednam_core::blocks $cell [dict create pins $pins outline $outline]
}

proc lednam_core::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc lednam_core::rect {layers x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    foreach layer $layers {
        paint $layer
    }
}

proc lednam_core::size {cell} {
    variable blocks
    lassign [dict get $blocks $cell outline] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# instance with its lower left corner at (x, y), flipped left to right if mirrored
proc lednam_core::place {name cell x y {mirror 0}} {
    variable instances
    set x [expr {round($x * 200) / 200.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    if {$mirror} {
        sideways
    }
    identify $name
    select clear
    dict set instances $name [list $cell $x $y $mirror]
}

# centre of an instance pin in core coordinates
proc lednam_core::pin {name port} {
    variable instances
    variable blocks
    lassign [dict get $instances $name] cell x y mirror
    lassign [dict get $blocks $cell outline] left bottom right
    lassign [dict get $blocks $cell pins $port] layer x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set offset [expr {$mirror ? $right - $xc : $xc - $left}]
    return [list [expr {$x + $offset}] [expr {$y + ($y1 + $y2) / 2.0 - $bottom}]]
}

# rail of an instance as {y1 y2}
proc lednam_core::rail {name port} {
    variable instances
    variable blocks
    lassign [dict get $instances $name] cell x y
    set bottom [lindex [dict get $blocks $cell outline] 1]
    lassign [dict get $blocks $cell pins $port] layer x1 y1 x2 y2
    return [list [expr {$y + $y1 - $bottom}] [expr {$y + $y2 - $bottom}]]
}

# instance outline as {x1 y1 x2 y2}
proc lednam_core::outline {name} {
    variable instances
    lassign [dict get $instances $name] cell x y
    lassign [size $cell] w h
    return [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
}

# A run is painted on the n side too, mirrored about the core's axis,
# when it is given a second net name.
proc lednam_core::mirrored {nets script} {
    foreach net $nets side {0 1} {
        if {$net eq ""} {
            continue
        }
        uplevel 1 [list set mirror $side]
        uplevel 1 $script
    }
}

proc lednam_core::x {x mirror} {
    variable core_width
    return [expr {$mirror ? $core_width - $x : $x}]
}

proc lednam_core::area {nets layers x1 y1 x2 y2} {
    mirrored $nets {
        rect $layers [x $x1 $mirror] $y1 [x $x2 $mirror] $y2
    }
}

# straight run between two points of a centre line
proc lednam_core::run {nets layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        area $nets $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        area $nets $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    }
}

# metal3 to metal4 over a square pad centred on (x, y)
proc lednam_core::via {nets x y width} {
    set half [expr {$width / 2.0}]
    mirrored $nets {
        set xc [x $x $mirror]
        rect {metal3 metal4} [expr {$xc - $half}] [expr {$y - $half}] [expr {$xc + $half}] [expr {$y + $half}]
        rect via3 [expr {$xc - $half + 0.1}] [expr {$y - $half + 0.1}] \
            [expr {$xc + $half - 0.1}] [expr {$y + $half - 0.1}]
    }
}

# metal2 to metal4 over a rectangle, for the supply straps
proc lednam_core::stack {nets x1 y1 x2 y2} {
    mirrored $nets {
        set xa [x $x1 $mirror]
        set xb [x $x2 $mirror]
        rect {metal2 metal3 metal4} $xa $y1 $xb $y2
        rect {via2 via3} [expr {min($xa, $xb) + 0.1}] [expr {$y1 + 0.1}] \
            [expr {max($xa, $xb) - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Vertical metal4 track at x with a metal3 stub from each point, and a via
# where each stub meets the track. A point on the track only gets the via.
proc lednam_core::trunk {nets x width points} {
    set ys {}
    foreach point $points {
        lassign $point px py
        if {$px != $x} {
            run $nets metal3 $px $py $x $py $width
        }
        via $nets $x $py $width
        lappend ys $py
    }
    run $nets metal4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] $width
}

proc lednam_core::terminal {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc lednam_core::draw {} {
    variable core_width

    lassign [size lednam_output_stage] output_width output_height
    lassign [size lednam_pmos_stage] pmos_width pmos_height
    lassign [size lednam_compensation] comp_width comp_height
    set nmos_width [lindex [size lednam_nmos_stage] 0]

    # floor plan, left half
    # From the edge inwards: supply straps, the stage column, the channel of
    # stage tracks, then the shared blocks centred on the axis. Stubs leave
    # the pins on metal3 and turn onto metal4 tracks in the channels, so no
    # run passes over a block and metal5 stays free.
    set strap {vddo {4 16} vss {20 32} vdd {36 40}}
    set column_left 46.0
    set column_right [expr {$column_left + max($output_width, $nmos_width, $pmos_width)}]
    set track [dict create]
    set x [expr {$column_right + 3.0}]
    foreach net {pbias nbias pcas gnp} {
        dict set track $net $x
        set x [expr {$x + 2.5}]
    }
    dict set track outp [expr {$x + 7.5}]
    set x [expr {$x + 16.0}]
    foreach net {o3p c3p o2p o1p fbp rep3 rep2 rep1 mode_l mode_h} {
        dict set track $net $x
        set x [expr {$x + 2.5}]
    }
    set comp_left [expr {$x + 0.5}]
    set axis [expr {$comp_left + $comp_width / 2.0}]
    set width [expr {2.0 * $axis}]
    set core_width $width
    dict set track ncas [expr {$x + 3.5}]

    # heights
    set vddo_bus {0 12}
    set vss_bus {14 27.5}
    set base 26.0
    set comp_top [expr {$base + $comp_height}]
    set cross [dict create]
    set y [expr {$comp_top + 4.0}]
    foreach net {nbias pbias pcas ncas cm_ctrl} {
        dict set cross $net $y
        set y [expr {$y + 2.5}]
    }
    set input_y [expr {$comp_top + 20.0}]
    set feedback_y [expr {$input_y + [lindex [size lednam_input_stage] 1] + 6.0}]
    set cmfb_y [expr {$feedback_y + [lindex [size lednam_feedback] 1] + 6.0}]
    set bias_y [expr {$cmfb_y + [lindex [size lednam_cmfb] 1] + 6.0}]
    set nmos_y [expr {$base + $output_height + 10.0}]
    set pmos_y [expr {$comp_top - 15.0 - $pmos_height}]

    # placement, n side mirrored
    cellname create lednam_core
    load lednam_core
    snap internal

    foreach {name cell y} [list Xfb lednam_feedback $feedback_y Xin lednam_input_stage $input_y \
            Xcm lednam_cmfb $cmfb_y Xbias lednam_bias $bias_y Xcomp lednam_compensation $base] {
        place $name $cell [expr {$axis - [lindex [size $cell] 0] / 2.0}] $y
    }
    foreach {side mirror} {p 0 n 1} {
        foreach {name cell y} [list Xs2 lednam_pmos_stage $pmos_y Xs3 lednam_nmos_stage $nmos_y \
                Xout lednam_output_stage $base] {
            set x [expr {$column_right - [lindex [size $cell] 0]}]
            if {$mirror} {
                set x [expr {$width - $column_right}]
            }
            place $name$side $cell $x $y $mirror
        }
    }

    # stage tracks, p side with its n mirror
    set pmos_left [lindex [outline Xs2p] 0]
    set o1_outer [expr {$pmos_left - 4.0}]
    set pbias_outer [expr {$pmos_left - 6.5}]
    set pbias_jog [expr {$pmos_y + $pmos_height + 6.0}]
    set o1_y [lindex [pin Xin o1p] 1]
    trunk {o1p o1n} $o1_outer 1 [list [pin Xin o1p] [pin Xs2p in]]
    trunk {o1p o1n} [dict get $track o1p] 1 [list [list [dict get $track o1p] $o1_y] [pin Xcomp o1p]]
    trunk {o2p o2n} [dict get $track o2p] 1 [list [pin Xs2p out] [pin Xs3p in] [pin Xcomp o2p]]
    trunk {o3p o3n} [dict get $track o3p] 1 [list [pin Xs3p out] [pin Xoutp gate_p] [pin Xcomp o3p]]
    trunk {c3p c3n} [dict get $track c3p] 1 [list [pin Xs3p comp] [pin Xcomp c3p]]
    trunk {gnp gnn} [dict get $track gnp] 1 [list [pin Xs3p sink] [pin Xoutp gate_n]]
    trunk {nbias nbias} [dict get $track nbias] 1 [list [pin Xs3p nbias] [pin Xoutp nbias] \
        [list [expr {$width - [dict get $track nbias]}] [dict get $cross nbias]]]
    trunk {pcas pcas} [dict get $track pcas] 1 [list [pin Xs3p pcas] \
        [list [expr {$width - [dict get $track pcas]}] [dict get $cross pcas]]]
    trunk {pbias pbias} [dict get $track pbias] 1 [list [pin Xoutp pbias] \
        [list $pbias_outer $pbias_jog] \
        [list [expr {$width - [dict get $track pbias]}] [dict get $cross pbias]]]
    trunk {pbias pbias} $pbias_outer 1 [list [pin Xs2p pbias] [list [dict get $track pbias] $pbias_jog]]

    # outputs
    # Every wire of outp/outn, vddo and vss is 1 um wide per mA of its 12 mA peak, on every layer.
    set x [dict get $track outp]
    lassign [pin Xoutp out] xp yp
    run {outp outn} metal3 $xp $yp $x $yp 12
    via {outp outn} $x $yp 12
    run {outp outn} metal4 $x 0 $x $yp 12

    # bias lines to the input stage, the CMFB and across to the n side
    set input_left [lindex [outline Xin] 0]
    set input_right [lindex [outline Xin] 2]
    set cm_left [expr {$input_left - 4.0}]
    set ncas_right [expr {$input_right + 4.0}]
    set cm_right [expr {$width - [dict get $track ncas]}]
    trunk nbias [dict get $track nbias] 1 [list [list [dict get $track nbias] [dict get $cross nbias]] \
        [pin Xcm nbias] [pin Xbias nbias]]
    trunk nbias [expr {$width - [dict get $track nbias]}] 1 \
        [list [list [expr {$width - [dict get $track nbias]}] [dict get $cross nbias]] [pin Xin nbias]]
    trunk pbias [dict get $track pbias] 1 [list [list [dict get $track pbias] [dict get $cross pbias]] \
        [pin Xin pbias] [pin Xbias pbias]]
    trunk pcas [dict get $track pcas] 1 [list [list [dict get $track pcas] [dict get $cross pcas]] \
        [pin Xin pcas] [pin Xbias pcas]]
    trunk ncas [dict get $track ncas] 1 [list [pin Xbias ncas] [list $ncas_right [dict get $cross ncas]]]
    trunk ncas $ncas_right 1 [list [list [dict get $track ncas] [dict get $cross ncas]] [pin Xin ncas]]
    trunk cm_ctrl $cm_right 1 [list [pin Xcm cm_ctrl] [list $cm_left [dict get $cross cm_ctrl]]]
    trunk cm_ctrl $cm_left 1 [list [list $cm_right [dict get $cross cm_ctrl]] [pin Xin cm_ctrl]]

    # range controls and replica levels to the compensation
    foreach net {mode_h mode_l rep1 rep2 rep3} {
        trunk $net [dict get $track $net] 1 [list [pin Xbias $net] [pin Xcomp $net]]
    }

    # summing nodes
    # sum_n lands 1 um lower on the input stage, so the sum_p track runs on
    # by that much to keep the two wires equal.
    set feedback_left [lindex [outline Xfb] 0]
    set sum_track [expr {$feedback_left - 3.0}]
    trunk sum_p $sum_track 1 [list [pin Xfb sum_p] [pin Xin sum_p]]
    trunk sum_n [expr {$width - $sum_track}] 1 [list [pin Xfb sum_n] [pin Xin sum_n]]
    set drop [expr {[lindex [pin Xin sum_p] 1] - [lindex [pin Xin sum_n] 1]}]
    set sum_y [lindex [pin Xin sum_p] 1]
    run sum_p metal4 $sum_track $sum_y $sum_track [expr {$sum_y - $drop}] 1

    # feedback and Miller side to the CMFB and the core pins
    set x [dict get $track fbp]
    lassign [pin Xfb fbp] xf yf
    run fbp metal3 $xf $yf 0 $yf 1
    trunk fbp $x 1 [list [pin Xcomp outp] [list $x $yf] [pin Xcm outp]]
    lassign [pin Xfb fbn] xf yf
    run fbn metal3 $xf $yf $width $yf 1
    trunk fbn [expr {$width - $x}] 1 [list [pin Xcomp outn] [list [expr {$width - $x}] $yf] [pin Xcm outn]]
    lassign [pin Xfb inp] xf yf
    run {inp inn} metal3 $xf $yf 0 $yf 1
    foreach net {ibias mode} {
        lassign [pin Xbias $net] xb yb
        run $net metal3 $xb $yb 0 $yb 1
    }

    # supply buses under the blocks
    # The vss bus overlaps the rails of the blocks that stand on it, and its
    # vias stop below them to keep clear of the blocks' own via rows.
    foreach {net span} [list vddo $vddo_bus vss $vss_bus] {
        lassign $span y1 y2
        area $net {metal1 metal2} 0 $y1 $width $y2
        area $net via1 0.1 [expr {$y1 + 0.1}] [expr {$width - 0.1}] [expr {min($y2, $base) - 0.1}]
    }

    # supply straps at both edges, joined to every rail
    set top [dict create]
    set rails [list Xoutp vdd Xoutp vddo Xs3p vss Xs3p vdd Xs2p vss Xs2p vdd Xcomp vdd \
        Xin vss Xin vdd Xfb vss Xcm vss Xcm vdd Xbias vss Xbias vddo Xbias vdd]
    foreach {name net} $rails {
        lassign [rail $name $net] y1 y2
        lassign [dict get $strap $net] x1 x2
        set edge [expr {[lindex [outline $name] 0] + 1.0}]
        run [list $net $net] metal2 $x1 [expr {($y1 + $y2) / 2.0}] $edge [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1}]
        stack [list $net $net] $x1 $y1 $x2 $y2
        if {![dict exists $top $net] || [dict get $top $net] < $y2} {
            dict set top $net $y2
        }
    }
    foreach {net span} [list vddo $vddo_bus vss $vss_bus] {
        stack [list $net $net] [lindex [dict get $strap $net] 0] [lindex $span 0] \
            [lindex [dict get $strap $net] 1] [lindex $span 1]
    }
    foreach {net bottom} [list vddo [lindex $vddo_bus 0] vss [lindex $vss_bus 0] \
            vdd [lindex [rail Xoutp vdd] 0]] {
        lassign [dict get $strap $net] x1 x2
        run [list $net $net] metal4 [expr {($x1 + $x2) / 2.0}] $bottom [expr {($x1 + $x2) / 2.0}] \
            [dict get $top $net] [expr {$x2 - $x1}]
    }

    # core pins
    set y [lindex [pin Xfb inp] 1]
    terminal inp metal3 0 [expr {$y - 0.5}] 2 [expr {$y + 0.5}]
    terminal inn metal3 [expr {$width - 2}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    set x [dict get $track outp]
    terminal outp metal4 [expr {$x - 6}] 0 [expr {$x + 6}] 2
    terminal outn metal4 [expr {$width - $x - 6}] 0 [expr {$width - $x + 6}] 2
    set y [lindex [pin Xfb fbp] 1]
    terminal fbp metal3 0 [expr {$y - 0.5}] 2 [expr {$y + 0.5}]
    set y [lindex [pin Xfb fbn] 1]
    terminal fbn metal3 [expr {$width - 2}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    foreach net {mode ibias} {
        set y [lindex [pin Xbias $net] 1]
        terminal $net metal3 0 [expr {$y - 0.5}] 2 [expr {$y + 0.5}]
    }
    lassign [rail Xbias vdd] y1 y2
    area vdd metal2 0 $y1 [lindex [dict get $strap vdd] 0] $y2
    terminal vdd metal2 0 $y1 2 $y2
    terminal vddo metal2 0 [lindex $vddo_bus 0] 2 [lindex $vddo_bus 1]
    terminal vss metal2 0 [lindex $vss_bus 0] 2 [lindex $vss_bus 1]
}

lednam_core::draw

# GDS of every block and of the core
# Magic leaves the RPM marker out of a cell that it writes a second time, so
# every cell is saved here and read back from its .mag after each write.
writeall force
foreach cell [concat [dict keys $lednam_core::blocks] lednam_core] {
    load $cell
    gds write $cell.gds
    foreach name [cellname list allcells] {
        if {$name ne "(UNNAMED)"} {
            flush $name
        }
    }
}
quit -noprompt
