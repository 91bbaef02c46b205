# Lednam input stage (folded cascode with a PMOS pair) for Magic

namespace eval lednam_input_stage {
    variable cells [dict create]

    proc um {value} { return [format %.3fum $value] }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # via1, via2 or via3 centred at (x, y), drawn by the kit's via procedures.
    # The centre is put on the 5 nm grid first, or Magic would round the two
    # edges apart and shrink the cut below its minimum.
    proc via {kind x y} {
        set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
        set x [expr {round($x * 200) / 200.0}]
        set y [expr {round($y * 200) / 200.0}]
        box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
            [um [expr {$x + $half}]] [um [expr {$y + $half}]]
        sky130::${kind}_draw
    }

    # metal1 to metal3 at (x, y)
    proc stack {x y} {
        via via1 $x $y
        via via2 $x $y
    }

    # A kit device with its origin at (x, y). Each parameter set is generated
    # once and then placed again, so repeated units share one cell.
    proc unit {name device x y params} {
        variable cells
        set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
        set key [list $device $params]
        if {![dict exists $cells $key] || [cellname list exists [dict get $cells $key]] == 0} {
            box values 0 0 0 0
            set instance [magic::gencell_create sky130_fd_pr__$device sky130 $params]
            dict set cells $key [instance list celldef $instance]
            select cell $instance
            delete
        }
        box values [um $x] [um $y] [um $x] [um $y]
        getcell [dict get $cells $key] child 0 0 parent [um $x] [um $y]
        identify $name
        select clear
    }

    # Tap ring through contact centres x1..x2, y1..y2: n taps in their own
    # n-well, or p taps on the substrate
    proc ring {kind x1 y1 x2 y2} {
        if {$kind eq "n"} {
            set rules {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell
                guard_sub_type nwell guard_sub_surround 0.33}
        } else {
            set rules {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
        }
        set rules [dict merge $sky130::ruleset $rules \
            {full_metal 1 viagb 100 viagt 100 viagl 80 viagr 80}]
        set x_centre [expr {($x1 + $x2) / 2.0}]
        set y_centre [expr {($y1 + $y2) / 2.0}]
        box values [um $x_centre] [um $y_centre] [um $x_centre] [um $y_centre]
        sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
        # the kit's ring sets a fixed bounding box on the cell it draws in,
        # which would become the block's boundary in the GDS
        property FIXED_BBOX {}
    }

    # Supply rail on metal1 and metal2, joined by a row of vias
    proc rail {x1 y1 x2 y2} {
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 $x1 $y1 $x2 $y2
        set y [expr {($y1 + $y2) / 2.0}]
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 1.5}]} {
            via via1 $x $y
        }
    }

    # Metal3 pin square at the cell edge, fed by a metal2 track at height y
    proc edge_pin {pins name side y width} {
        upvar $pins pin_dict
        if {$side eq "left"} {
            set x1 0.3
        } else {
            set x1 [expr {$width - 2.3}]
        }
        set x2 [expr {$x1 + 2.0}]
        rect metal3 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        via via2 [expr {($x1 + $x2) / 2.0}] $y
        port_label $name metal3 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        dict set pin_dict $name [list metal3 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]]
    }

    proc port_label {name layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name center $layer
        port make
    }

    # Horizontal metal2 track, 0.36 um wide, centred on y
    proc track {x1 x2 y} {
        rect metal2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    }

    # Vertical metal3 run, 0.6 um wide, centred on x
    proc riser {x y1 y2} {
        rect metal3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    }

    # Gate bar tapped by a metal1 stub that runs down (or up) between the
    # source and drain stripes to a track, where a via lands
    proc gate_tap {x ybar ytrack} {
        rect metal1 [expr {$x - 0.15}] [expr {min($ybar, $ytrack)}] \
            [expr {$x + 0.15}] [expr {max($ybar, $ytrack)}]
        via via1 $x $ytrack
    }
}

proc lednam_input_stage::draw {} {
    # start from an empty cell, even if an older one was read from disk
    load lednam_input_stage
    select top cell
    select area
    delete
    select clear

    set width 63.0
    set height 47.0
    set middle [expr {$width / 2.0}]
    set pins [dict create]

    # rails
    rail 0 0 $width 3.0
    rail 0 44.0 $width $height

    # row heights: sinks, pair, top PMOS
    set y_sinks 9.0
    set y_pair 24.4
    set y_top 37.0
    set y_cascodes 39.0

    # NMOS tracks
    set y_nbias 13.2
    set y_cm_ctrl 12.2
    set y_ncas 10.4
    set y_fold_p 8.0
    set y_fold_n 6.8
    set y_o1 4.6

    # pair tracks
    set y_sum_p 27.6
    set y_sum_n 26.6
    set y_pair_fold_n 25.0
    set y_pair_fold_p 24.0
    set y_tail 21.0

    # top tracks
    set y_pcas 38.6
    set y_tp 37.6
    set y_tn 36.8
    set y_top_tail 36.0
    set y_pbias 34.86

    # fold sinks and NMOS cascodes, p-tap ring on vss
    set sink_params {w 10 l 4 nf 1 guard 0 botc 0}
    set cascode_params {w 10 l 1 nf 1 guard 0 botc 0}
    set sinks {Mscp1 p cm Mscn1 n cm Msfn n nbias Msfp p nbias
               Mscp2 p cm Mscn2 n cm Mscn3 n cm Mscp3 p cm}
    set i 0
    foreach {name side gate} $sinks {
        set x [expr {$middle + ($i - 3.5) * 5.8}]
        unit $name nfet_g5v0d10v5 $x $y_sinks $sink_params
        # source stripe down to the rail, drain to its fold track
        rect metal1 [expr {$x - 2.26}] 2.0 [expr {$x - 2.03}] [expr {$y_sinks - 5.155}]
        via via1 [expr {$x + 2.145}] [expr {$side eq "p" ? $y_fold_p : $y_fold_n}]
        gate_tap $x [expr {$y_sinks + 5.12}] [expr {$gate eq "cm" ? $y_cm_ctrl : $y_nbias}]
        incr i
    }
    set x_mcp 5.355
    set x_mcn [expr {$width - 5.355}]
    unit Mcp nfet_g5v0d10v5 $x_mcp $y_sinks $cascode_params
    unit Mcn nfet_g5v0d10v5 $x_mcn $y_sinks $cascode_params
    via via1 [expr {$x_mcp - 0.645}] $y_fold_p
    via via1 [expr {$x_mcn + 0.645}] $y_fold_n
    gate_tap $x_mcp [expr {$y_sinks + 5.12}] $y_ncas
    gate_tap $x_mcn [expr {$y_sinks + 5.12}] $y_ncas
    stack [expr {$x_mcp + 0.645}] $y_o1
    stack [expr {$x_mcn - 0.645}] $y_o1
    ring p 3.0 2.5 [expr {$width - 3.0}] 15.6

    set sink_first [expr {$middle - 3.5 * 5.8}]
    set sink_last [expr {$middle + 3.5 * 5.8}]
    track 0 [expr {$sink_last + 0.3}] $y_cm_ctrl
    track [expr {$sink_first - 0.3}] $width $y_nbias
    track [expr {$x_mcp - 0.3}] $width $y_ncas
    track [expr {$x_mcp - 0.9}] [expr {$sink_last + 2.5}] $y_fold_p
    track [expr {$sink_first + 2.0}] [expr {$x_mcn + 0.9}] $y_fold_n

    # input pair in its own well on tail, dummies at the ends: D A B B A D
    set pair {{Mdl dummy} {M1a M1} {M2a M2} {M2b M2} {M1b M1} {Mdr dummy}}
    set i 0
    foreach item $pair {
        lassign $item name device
        set x [expr {$middle + ($i - 2.5) * 6.0}]
        dict set pair_x $name $x
        unit $name pfet_g5v0d10v5 $x $y_pair {w 8 l 2 nf 2 guard 0 botc 0}
        rect metal1 [expr {$x - 2.125}] [expr {$y_pair + 4.025}] [expr {$x + 2.125}] [expr {$y_pair + 4.255}]
        via via1 [expr {$x - 2.29}] $y_tail
        via via1 [expr {$x + 2.29}] $y_tail
        switch $device {
            M1 { gate_tap [expr {$x - 1.145}] [expr {$y_pair + 4.14}] $y_sum_p }
            M2 { gate_tap [expr {$x - 1.145}] [expr {$y_pair + 4.14}] $y_sum_n }
            dummy {
                gate_tap [expr {$x - 1.145}] [expr {$y_pair + 4.14}] $y_tail
                via via1 $x $y_tail
            }
        }
        incr i
    }

    # drain wires, one per unit: the middle stripe lands on its fold track
    set fold_track [dict create fold_n $y_pair_fold_n fold_p $y_pair_fold_p]

    # M1a drain
    via via1 [dict get $pair_x M1a] [dict get $fold_track fold_n]

    # M2a drain
    via via1 [dict get $pair_x M2a] [dict get $fold_track fold_p]

    # M2b drain
    via via1 [dict get $pair_x M2b] [dict get $fold_track fold_p]

    # M1b drain
    via via1 [dict get $pair_x M1b] [dict get $fold_track fold_n]

    set pair_left 12.5
    set pair_right [expr {$width - 12.5}]
    ring n $pair_left 19.0 $pair_right 30.0
    rect nwell $pair_left 19.0 $pair_right 30.0
    track 0 [expr {$pair_right - 3.0}] $y_sum_p
    track [expr {$pair_left + 3.0}] $width $y_sum_n
    track [expr {$pair_left + 3.0}] [expr {$pair_right - 3.0}] $y_pair_fold_n
    track [expr {$pair_left + 3.0}] [expr {$pair_right - 3.0}] $y_pair_fold_p
    track [expr {$pair_left - 0.2}] [expr {$pair_right + 0.2}] $y_tail
    via via1 $pair_left $y_tail
    via via1 $pair_right $y_tail

    # tail units and loads, interleaved, then the PMOS cascodes at the ends
    set top_params {w 4 l 2 nf 2 guard 0 topc 0 botc 1}
    set tops {Mtp1 tp Mtail1 tail Mtn1 tn Mtail2 tail Mtail3 tail Mtn2 tn Mtail4 tail Mtp2 tp}
    set i 0
    foreach {name net} $tops {
        set x [expr {$middle + ($i - 3.5) * 6.0}]
        unit $name pfet_g5v0d10v5 $x $y_top $top_params
        rect metal1 [expr {$x - 2.405}] [expr {$y_top + 1.8}] [expr {$x - 2.175}] 44.6
        rect metal1 [expr {$x + 2.175}] [expr {$y_top + 1.8}] [expr {$x + 2.405}] 44.6
        via via1 $x [dict get [list tp $y_tp tn $y_tn tail $y_top_tail] $net]
        incr i
    }
    set top_first [expr {$middle - 3.5 * 6.0}]
    set top_last [expr {$middle + 3.5 * 6.0}]
    rect metal1 [expr {$top_first - 2.125}] [expr {$y_pbias - 0.115}] \
        [expr {$top_last + 2.125}] [expr {$y_pbias + 0.115}]
    via via1 [expr {$top_first - 1.6}] $y_pbias
    track 0 [expr {$top_first - 1.4}] $y_pbias

    set x_mtcp 6.0
    set x_mtcn [expr {$width - 6.0}]
    set top_cascode_params {w 8 l 1 nf 2 guard 0 topc 0 botc 1}
    foreach {name x net} [list Mtcp $x_mtcp $y_tp Mtcn $x_mtcn $y_tn] {
        unit $name pfet_g5v0d10v5 $x $y_cascodes $top_cascode_params
        rect metal1 [expr {$x - 1.125}] [expr {$y_pbias - 0.115}] [expr {$x + 1.125}] [expr {$y_pbias + 0.115}]
        gate_tap [expr {$x + 0.645}] $y_pbias $y_pcas
        via via1 [expr {$x - 1.29}] $net
        via via1 [expr {$x + 1.29}] $net
        stack $x 42.5
    }
    ring n 3.0 33.5 [expr {$width - 3.0}] 44.5
    rect nwell 3.0 33.5 [expr {$width - 3.0}] 44.5
    track 0 [expr {$x_mtcn + 1.0}] $y_pcas
    track [expr {$x_mtcp - 1.6}] [expr {$top_last + 0.3}] $y_tp
    track [expr {$middle - 9.3}] [expr {$x_mtcn + 1.6}] $y_tn
    track [expr {$middle - 15.3}] [expr {$middle + 15.3}] $y_top_tail

    # risers between the rows
    set x_fold_p [expr {$middle - 6.0}]
    set x_fold_n [expr {$middle + 6.0}]
    riser $x_fold_p $y_fold_p $y_pair_fold_p
    via via2 $x_fold_p $y_fold_p
    via via2 $x_fold_p $y_pair_fold_p
    riser $x_fold_n $y_fold_n $y_pair_fold_n
    via via2 $x_fold_n $y_fold_n
    via via2 $x_fold_n $y_pair_fold_n
    riser $middle $y_tail $y_top_tail
    via via2 $middle $y_tail
    via via2 $middle $y_top_tail
    riser [expr {$x_mcp + 0.645}] $y_o1 42.5
    riser [expr {$x_mcn - 0.645}] $y_o1 42.5

    # pins, in the subcircuit's port order
    edge_pin pins sum_p left $y_sum_p $width
    edge_pin pins sum_n right $y_sum_n $width
    rect metal3 0.3 5.0 [expr {$x_mcp + 0.945}] 7.0
    port_label o1p metal3 0.3 5.0 2.3 7.0
    dict set pins o1p {metal3 0.3 5.0 2.3 7.0}
    rect metal3 [expr {$x_mcn - 0.945}] 5.0 [expr {$width - 0.3}] 7.0
    port_label o1n metal3 [expr {$width - 2.3}] 5.0 [expr {$width - 0.3}] 7.0
    dict set pins o1n [list metal3 [expr {$width - 2.3}] 5.0 [expr {$width - 0.3}] 7.0]
    edge_pin pins cm_ctrl left $y_cm_ctrl $width
    edge_pin pins pbias left $y_pbias $width
    edge_pin pins nbias right $y_nbias $width
    edge_pin pins pcas left $y_pcas $width
    edge_pin pins ncas right $y_ncas $width
    port_label vdd metal2 0 44.0 $width $height
    dict set pins vdd [list metal2 0 44.0 $width $height]
    port_label vss metal2 0 0 $width 3.0
    dict set pins vss [list metal2 0 0 $width 3.0]

    return $pins
}

proc draw_lednam_input_stage {} {
    return [lednam_input_stage::draw]
}
