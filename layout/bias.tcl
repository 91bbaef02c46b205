# Lednam bias block layout

namespace eval lednam_bias {}

proc lednam_bias::internal {x} {
    return [expr {round($x * 200.0)}]
}

proc lednam_bias::rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# via1 from a metal1 column to a metal2 track
proc lednam_bias::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lednam_bias::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc lednam_bias::via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The kit generators draw at the origin of the edit cell, so each device is
# drawn in a cell of its own and flattened into the block where it belongs.
proc lednam_bias::place {draw parameters x y} {
    set cell [cellname list self]
    set scratch ${cell}_device
    cellname create $scratch
    load $scratch
    $draw $parameters
    load $cell
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    flatten -doinplace [getcell $scratch child 0 0]
    cellname delete $scratch
}

# MOS with its first source/drain column at x and its diffusion from ydiff
# up, gate contacts on top only so that the columns can leave downwards
proc lednam_bias::mos {kind x ydiff w l nf} {
    set parameters [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters botc 0
    # The kit centres the outline rather than the channel. This gate contact
    # offset keeps that shift on the 5 nm grid.
    set contact 0.275
    if {$kind eq "p"} {
        set contact 0.325
        dict set parameters gate_to_polycont $contact
    }
    set pitch [expr {$l + 0.29}]
    set shift [expr {($contact + 0.035) / 2.0}]
    place sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $parameters \
        [expr {$x + $nf * $pitch / 2.0}] [expr {$ydiff + $w / 2.0 + $shift}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + $k * $pitch}]
    }
    return [dict create columns $columns gate [expr {$ydiff + $w + $contact}]]
}

# guard ring on a centre-line box, contacted to metal1 along its left side
proc lednam_bias::ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set parameters [dict create plus_diff_type mvnsd plus_contact_type mvnsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.33]
    } else {
        set parameters [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub]
    }
    dict set parameters viagl 100
    box values [internal [expr {($x1 + $x2) / 2.0}]] [internal [expr {($y1 + $y2) / 2.0}]] \
        [internal [expr {($x1 + $x2) / 2.0}]] [internal [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $parameters]
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.475}] [expr {$y1 - 0.475}] [expr {$x2 + 0.475}] [expr {$y2 + 0.475}]
    }
}

# A band is a row of guard rings over a zone of metal2 tracks, one track a
# net. Every source, drain, gate and ring contact drops in metal1 to its track.
# Rings are {kind body xleft groups}, where xleft "next" follows the ring
# before. Groups share a gate strap and are {gate w l devices}, and devices
# are {name drain source nf}.
proc lednam_bias::band {y0 tracks rings} {
    set track [dict create]
    set i 0
    foreach net $tracks {
        dict set track $net [expr {$y0 + 0.3 + 0.6 * $i}]
        incr i
    }
    set yring [expr {$y0 + 0.6 * [llength $tracks] + 0.4}]
    set ydiff [expr {$yring + 0.7}]
    set reach [dict create]
    set top $ydiff
    set right 0

    foreach ring $rings {
        lassign $ring kind body xleft groups
        if {$xleft eq "next"} {
            set xleft [expr {$right + 3.5}]
        }
        set x [expr {$xleft + 0.67}]
        set gates {}
        foreach group $groups {
            lassign $group gate w l devices
            set start [expr {$x + 0.165}]
            foreach unit $devices {
                lassign $unit name drain source nf
                set device [mos $kind $x $ydiff $w $l $nf]
                set k 0
                foreach column [dict get $device columns] {
                    set net [expr {$k % 2 ? $source : $drain}]
                    set y [dict get $track $net]
                    rect metal1 [expr {$column - 0.115}] [expr {$y - 0.18}] [expr {$column + 0.115}] $ydiff
                    via1 $column $y
                    dict lappend reach $net $column
                    incr k
                }
                set x [expr {[lindex [dict get $device columns] end] + 0.6}]
            }
            set ygate [dict get $device gate]
            lappend gates $ygate
            set y [dict get $track $gate]
            rect metal1 $start [expr {$ygate - 0.115}] [expr {$x + 0.115}] [expr {$ygate + 0.115}]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.18}] [expr {$x + 0.115}] [expr {$ygate + 0.115}]
            via1 $x $y
            dict lappend reach $gate $x
            set x [expr {$x + 0.6}]
        }

        set xright [expr {$x - 0.6 + 0.67}]
        set ytop [expr {[tcl::mathfunc::max {*}$gates] + 0.69}]
        ring $kind $xleft $yring $xright $ytop
        set y [dict get $track $body]
        rect metal1 [expr {$xleft - 0.115}] [expr {$y - 0.18}] [expr {$xleft + 0.115}] [expr {$yring + 0.3}]
        via1 $xleft $y
        dict lappend reach $body $xleft
        set top [expr {max($top, $ytop + 0.475)}]
        set right [expr {max($right, $xright + 0.475)}]
    }

    set xstart [expr {[lindex $rings 0 2] - 0.3}]
    dict for {net xs} $reach {
        set y [dict get $track $net]
        rect metal2 $xstart [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
    return [dict create track $track top $top right $right ring [list $yring [expr {$top - 0.475}]]]
}

# supply rail across the cell, metal1 under metal2
proc lednam_bias::rail {y1 y2 width} {
    rect metal1 0 $y1 $width $y2
    rect metal2 0 $y1 $width $y2
    for {set x 0.6} {$x < $width - 0.6} {set x [expr {$x + 1.0}]} {
        foreach y [list [expr {$y1 + 0.8}] [expr {$y2 - 0.8}]] {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }
}

# metal3 trunk at x joining a net's tracks, each run in from the band edge
# at xedge, and the further points ys (pin stubs, rails)
proc lednam_bias::trunk {x net bands xedge ys} {
    foreach band $bands {
        if {[dict exists $band track $net]} {
            set y [dict get $band track $net]
            rect metal2 [expr {min($x, $xedge) - 0.2}] [expr {$y - 0.15}] \
                [expr {max($x, $xedge) + 0.2}] [expr {$y + 0.15}]
            lappend ys $y
        }
    }
    foreach y $ys {
        via2 $x $y
    }
    rect metal3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# 2 x 2 um metal3 pin centred on (x, y) with a metal2 stub to its trunk
proc lednam_bias::pin {x y xtrunk} {
    rect metal3 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via2 $x $y
    rect metal2 [expr {min($x, $xtrunk)}] [expr {$y - 0.15}] [expr {max($x, $xtrunk)}] [expr {$y + 0.15}]
    return [list metal3 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]
}

proc lednam_bias::railvias {rail} {
    set y [lindex $rail 0]
    return [list [expr {$y + 0.8}] [expr {$y + 1.5}] [expr {$y + 2.2}]]
}

# label the ports in subcircuit order and return them rounded to 1 nm
proc lednam_bias::ports {pins order} {
    set result [dict create]
    foreach net $order {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
        label $net FreeSans 0.5 0 0 0 c $layer
        port make
        set corners {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend corners [expr {round($value * 1000) / 1000.0}]
        }
        dict set result $net [list $layer {*}$corners]
    }
    return $result
}

# start the block cell afresh and make it the edit cell
proc lednam_bias::open_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        load $name
        box values -1000000 -1000000 1000000 1000000
        select area
        delete
    } else {
        cellname create $name
        load $name
    }
}

proc draw_lednam_bias {} {
    return [lednam_bias::draw]
}

proc lednam_bias::draw {} {
    set snap [snap]
    snap internal
    open_cell lednam_bias

    # mirror units
    # The reference units sit on the centroid of the diode units (places
    # 1, 2, 6, 7 against 0, 3, 5, 8), and likewise Mpd1 and Mpd2 among Mpn.
    set ibias_units {}
    foreach {name drain} {Mib1 ibias Mre1 drx Mre2 drx Mib2 ibias Mnc1 pcas
            Mib3 ibias Mrb pbias Mre3 drx Mib4 ibias} {
        lappend ibias_units [list $name $drain vss 1]
    }
    set nbias_units {}
    foreach {name drain} {Mnd1 nbias Mnd2 nbias Mnr1 rep1 Mnd3 nbias Mnd4 nbias
            Mnd5 nbias Mnd6 nbias Mnr3 rep3 Mnd7 nbias Mnd8 nbias} {
        lappend nbias_units [list $name $drain vss 1]
    }
    set pbias_units [list {Mpc1 ncas vdd 1}]
    foreach {name drain} {Mpn1 tpn Mpn2 tpn Mpd1 tpd Mpn3 tpn Mpn4 tpn
            Mpn5 tpn Mpn6 tpn Mpd2 tpd Mpn7 tpn Mpn8 tpn} {
        lappend pbias_units [list $name $drain vdd 2]
    }
    lappend pbias_units {Mpr2 rep2 vdd 3}

    # device bands, bottom to top
    set xleft 20.0
    set bands [list \
        [list {vss ibias drx pbias pcas nc1 ncas} [list \
            [list n vss $xleft [list \
                [list ibias 5 4 $ibias_units] \
                {nc1 5 4 {{Mca nc1 vss 1}}} \
                {ncas 2.5 1 {{Mcb ncas nc1 1}}}]]]] \
        [list {vss nbias rep3 pbias mode_h drx rep2 mode_l mode rep1} [list \
            [list n vss $xleft [list \
                [list nbias 10 4 $nbias_units] \
                {mode_h 10 0.5 {{Msw pbias drx 1}}} \
                {rep2 2 1 {{Mr2 rep2 vss 1}}} \
                {mode 1 0.5 {{Mi1n mode_l vss 1}}} \
                {mode_l 2 0.5 {{Mi2n mode_h vss 1}}}]]]] \
        [list {vdd pbias tpd tpn ncas rep2} [list \
            [list p vdd $xleft [list [list pbias 4 2 $pbias_units]]]]] \
        [list {vdd pcas tpd tpn pbias nbias rep1 mode_l mode mode_h rep3 vddo} [list \
            [list p vdd $xleft { \
                {pcas 8 1 {{Mpnc nbias tpn 8} {Mpdc pbias tpd 2}}} \
                {pcas 0.42 2 {{Mpcas pcas vdd 1}}} \
                {rep1 4 1 {{Mr1 rep1 vdd 1}}} \
                {mode 2 0.5 {{Mi1p mode_l vdd 1}}} \
                {mode_l 4 0.5 {{Mi2p mode_h vdd 1}}}}] \
            {p vddo next {{rep3 1 0.5 {{Mr3 rep3 vddo 1}}}}}]]]

    set y 3.6
    set drawn {}
    set right 0
    foreach spec $bands {
        set band [band $y {*}$spec]
        lappend drawn $band
        set y [expr {[dict get $band top] + 0.6}]
        set right [expr {max($right, [dict get $band right])}]
    }
    lassign [lrange $drawn 1 end] nhigh plow phigh

    # supplies
    set xcap [expr {round(($right + 13.0) * 200) / 200.0}]
    set width [expr {$xcap + 10.93}]
    set vss {0 3.0}
    set vddo [list $y [expr {$y + 3.0}]]
    set vdd [list [expr {$y + 3.6}] [expr {$y + 6.6}]]
    foreach rail [list $vss $vddo $vdd] {
        rail {*}$rail $width
    }

    # replica capacitors
    # Bottom plates are 1.2 um apart, and every top plate tab is level with
    # its track or jogs to it in metal3 outside the MIM spacing.
    set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set mim w 20
    dict set mim l 20
    set xpad [expr {$xcap - 12.5}]
    set caps [list \
        [list 10.5 [dict get $nhigh track rep2] {}] \
        [list 32.1 [dict get $nhigh track rep1] [dict get $plow track vdd]] \
        [list 53.7 [dict get $phigh track rep3] {}]]
    foreach cap $caps {
        lassign $cap ycap ytop ybottom
        place sky130::sky130_fd_pr__cap_mim_m3_1_draw $mim $xcap $ycap
        set ytab [expr {max($ytop, $ycap - 9.1)}]
        rect metal4 $xpad [expr {$ytab - 0.3}] [expr {$xcap - 10.0}] [expr {$ytab + 0.3}]
        via3 $xpad $ytab
        rect metal3 [expr {$xpad - 0.25}] [expr {$ytop - 0.35}] [expr {$xpad + 0.25}] [expr {$ytab + 0.35}]
        via2 $xpad $ytop
        rect metal2 $xleft [expr {$ytop - 0.15}] [expr {$xpad + 0.2}] [expr {$ytop + 0.15}]
        if {$ybottom ne ""} {
            rect metal3 [expr {$xpad - 0.2}] [expr {$ybottom - 0.25}] [expr {$xcap - 10.8}] [expr {$ybottom + 0.25}]
            via2 $xpad $ybottom
            rect metal2 $xleft [expr {$ybottom - 0.15}] [expr {$xpad + 0.2}] [expr {$ybottom + 0.15}]
        }
    }

    # The vss and vddo bottom plates reach their rails through tabs beside
    # the capacitors, so that the vias stay clear of the MIM layer.
    set x1 [expr {$xcap - 12.3}]
    set x2 [expr {$xcap - 10.8}]
    rect metal3 $x1 0.3 $x2 2.7
    rect metal3 $x1 [expr {[lindex $caps end 0] + 9.0}] $x2 [expr {[lindex $vddo 1] - 0.3}]
    foreach y [concat [railvias $vss] [railvias $vddo]] {
        via2 [expr {$x1 + 0.6}] $y
    }

    # trunk channel
    set trunks [dict create]
    set x 3.0
    foreach net {vss vdd vddo ibias ncas pbias pcas nbias rep2 mode mode_l mode_h rep1 rep3 drx tpd tpn} {
        dict set trunks $net $x
        set x [expr {$x + 0.9}]
    }
    set ends [dict create \
        vss [railvias $vss] vddo [railvias $vddo] vdd [railvias $vdd]]

    # pins on the left edge, level with the guard rings
    set slots {}
    foreach band $drawn {
        lassign [dict get $band ring] y1 y2
        for {set y [expr {$y1 + 1.2}]} {$y < $y2 - 1.2} {set y [expr {$y + 2.8}]} {
            lappend slots $y
        }
    }
    set pins [dict create]
    foreach net {ibias ncas pbias pcas nbias rep2 mode mode_l mode_h rep1 rep3} y $slots {
        dict set pins $net [pin 1.0 $y [dict get $trunks $net]]
        dict set ends $net [list $y]
    }

    dict for {net x} $trunks {
        set ys {}
        if {[dict exists $ends $net]} {
            set ys [dict get $ends $net]
        }
        trunk $x $net $drawn $xleft $ys
    }

    foreach net {vss vddo vdd} {
        lassign [set $net] y1 y2
        dict set pins $net [list metal2 0 $y1 $width $y2]
    }
    set result [ports $pins {ibias mode pbias nbias pcas ncas rep1 rep2 rep3 mode_h mode_l vdd vddo vss}]
    snap $snap
    return $result
}
