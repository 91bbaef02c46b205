# Lednam common-mode feedback for Magic

# shares the drawing helpers of the input stage
if {[info procs ::lednam_input_stage::unit] eq ""} {
    source [file join [file dirname [info script]] input_stage.tcl]
}

namespace eval lednam_cmfb {
    namespace path ::lednam_input_stage

    # Series chain of res_high_po units centred at y_centre, joined head to head on
    # metal2. Jumpers sit at an offset within the head, so two interleaved
    # chains (one at +0.45, one at -0.45) can cross each other.
    proc chain {xs y_centre length first offset} {
        set reach [expr {$length / 2.0 + 0.9975}]
        set side $first
        for {set k 0} {$k < [llength $xs] - 1} {incr k} {
            set y [expr {$side eq "top" ? $y_centre + $reach + $offset : $y_centre - $reach + $offset}]
            set x1 [lindex $xs $k]
            set x2 [lindex $xs [expr {$k + 1}]]
            via via1 $x1 $y
            via via1 $x2 $y
            track [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
    }

    # metal1 bridge between two resistor heads
    proc bridge {x1 x2 y} {
        rect metal1 [expr {$x1 - 0.295}] [expr {$y - 1.05}] [expr {$x2 + 0.295}] [expr {$y + 1.05}]
    }
}

proc lednam_cmfb::draw {} {
    load lednam_cmfb
    select top cell
    select area
    delete
    select clear

    set width 228.0
    set height 161.0
    set pins [dict create]

    # rails
    rail 0 0 $width 3.0
    rail 0 158.0 $width $height

    # reference capacitor, 2 x 16 units of 25 x 25 um
    # The bottom plates sit on the vss rail and the top plates join in a
    # metal4 strap above the array.
    set y_caps 53.4
    unit Cr cap_mim_m3_1 57.88 $y_caps {w 25 l 25 nx 4 ny 4}
    unit Cr2 cap_mim_m3_1 170.12 $y_caps {w 25 l 25 nx 4 ny 4}
    set columns {}
    for {set i 0} {$i < 8} {incr i} {
        lappend columns [expr {15.79 + 28.06 * $i}]
    }
    foreach x $columns {
        via via2 [expr {$x + 12.35}] 1.3
        via via2 [expr {$x + 12.35}] 2.3
        rect metal4 [expr {$x - 12.9}] 106.5 [expr {$x + 11.4}] 107.0
    }
    rect metal4 [expr {[lindex $columns 0] - 12.9}] 107.0 [expr {[lindex $columns end] + 11.4}] 108.5

    # heights in the device strip
    set y_resistors 134.78
    set unit_length 41.0
    set reach [expr {$unit_length / 2.0 + 0.9975}]
    set head_top [expr {$y_resistors + $reach}]
    set head_bottom [expr {$y_resistors - $reach}]
    set y_nmos 119.2
    set y_loads 134.5

    # NMOS tracks
    set y_nbias 123.4
    set y_cm_ctrl 122.4
    set y_vcm 121.4
    set y_vref 120.4
    set y_de1 119.2
    set y_de2 118.2
    set y_se1 116.8
    set y_se2 115.8
    set y_outn 110.6

    # PMOS tracks
    set y_load_de1 137.8
    set y_load_de2 136.8
    set y_load_cm_ctrl 135.8

    # sense resistors, Rsp and Rsn interleaved, 5 units of 41 um each
    set sense_p {}
    set sense_n {}
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {20.0 + 1.6 * $k}]
        if {$k % 2 == 0} {
            unit Rsp[expr {$k / 2 + 1}] res_high_po_0p69 $x $y_resistors {l 41 guard 0}
            lappend sense_p $x
        } else {
            unit Rsn[expr {$k / 2 + 1}] res_high_po_0p69 $x $y_resistors {l 41 guard 0}
            lappend sense_n $x
        }
    }
    chain $sense_p $y_resistors $unit_length top 0.45
    chain $sense_n $y_resistors $unit_length top -0.45

    # sense capacitors
    # Their top plates (vcm) join on metal4 above the bottom-plate straps
    # that the generator draws on the right of each capacitor.
    set y_sense_caps 116.0
    unit Csp cap_mim_m3_1 8.5 $y_sense_caps {w 10 l 10}
    unit Csn cap_mim_m3_1 43.5 $y_sense_caps {w 10 l 10}
    rect metal4 3.0 [expr {$y_sense_caps + 4.7}] 12.5 [expr {$y_sense_caps + 5.6}]
    rect metal4 38.0 [expr {$y_sense_caps + 4.7}] 47.5 [expr {$y_sense_caps + 5.6}]
    rect metal4 3.0 [expr {$y_sense_caps + 5.6}] 47.5 [expr {$y_sense_caps + 6.4}]

    # vcm node: both chain ends, the capacitor tops and the gate of Me1
    set x_vcm 35.8
    bridge [lindex $sense_p end] $x_vcm $head_top
    stack $x_vcm $head_top
    riser $x_vcm $y_vcm $head_top
    via via2 $x_vcm $y_vcm
    via via3 $x_vcm [expr {$y_sense_caps + 6.0}]
    track $x_vcm 75.3 $y_vcm

    # outp: first Rsp head to the Csp bottom plate and the left edge
    stack [lindex $sense_p 0] $head_bottom
    rect metal3 14.0 [expr {$head_bottom - 0.3}] [expr {[lindex $sense_p 0] + 0.3}] [expr {$head_bottom + 0.3}]
    rect metal3 0.3 115.0 2.8 117.0

    # outn: first Rsn head down to its track, which feeds Csn and the right edge
    set x_outn [lindex $sense_n 0]
    via via1 $x_outn $head_bottom
    rect metal2 [expr {$x_outn - 0.18}] [expr {$y_outn - 0.18}] [expr {$x_outn + 0.18}] [expr {$head_bottom + 0.18}]
    track [expr {$x_outn - 0.18}] $width $y_outn
    rect metal2 48.52 [expr {$y_outn - 0.18}] 48.88 112.0
    via via2 48.7 111.7

    # error pair between its tail units, and the cm_ctrl diode
    set sink_params {w 10 l 4 nf 1 guard 0 botc 0}
    set pair_params {w 10 l 1 nf 1 guard 0 botc 0}
    set y_gate [expr {$y_nmos + 5.12}]
    unit Mcm nfet_g5v0d10v5 62.0 $y_nmos $sink_params
    unit Mt1 nfet_g5v0d10v5 70.0 $y_nmos $sink_params
    unit Me1 nfet_g5v0d10v5 75.0 $y_nmos $pair_params
    unit Me2 nfet_g5v0d10v5 78.5 $y_nmos $pair_params
    unit Mt2 nfet_g5v0d10v5 83.5 $y_nmos $sink_params
    set y_diff [expr {$y_nmos - 5.155}]
    foreach x {59.855 67.855 85.645} {
        rect metal1 [expr {$x - 0.115}] 112.4 [expr {$x + 0.115}] $y_diff
    }
    via via1 64.145 $y_cm_ctrl
    gate_tap 62.0 $y_gate $y_cm_ctrl
    via via1 72.145 $y_se1
    gate_tap 70.0 $y_gate $y_nbias
    via via1 74.355 $y_se1
    via via1 75.645 $y_de1
    gate_tap 75.0 $y_gate $y_vcm
    via via1 77.855 $y_de2
    via via1 79.145 $y_se2
    gate_tap 78.5 $y_gate $y_vref
    via via1 81.355 $y_se2
    gate_tap 83.5 $y_gate $y_nbias
    ring p 57.5 112.5 87.5 125.8
    stack 70.0 112.5
    riser 70.0 105.5 112.5

    track 0 83.8 $y_nbias
    track 61.8 $width $y_cm_ctrl
    track 78.2 175.5 $y_vref
    track 65.7 75.9 $y_de1
    track 77.6 88.8 $y_de2
    track 71.9 125.3 $y_se1
    track 79.0 130.1 $y_se2

    # loads, two units each, common centroid
    set load_params {w 8 l 8 nf 1 guard 0 topc 0 botc 1}
    set loads {Ml1a de1 de1 Ml2a de2 de2 Ml3a cm de2 Ml3b cm de2 Ml2b de2 de2 Ml1b de1 de1}
    set tracks [dict create de1 $y_load_de1 de2 $y_load_de2 cm $y_load_cm_ctrl]
    set i 0
    foreach {name drain gate} $loads {
        set x [expr {76.75 + ($i - 2.5) * 10.0}]
        unit $name pfet_g5v0d10v5 $x $y_loads $load_params
        rect metal1 [expr {$x - 4.26}] [expr {$y_loads + 4.0}] [expr {$x - 4.03}] 158.6
        via via1 [expr {$x + 4.145}] [dict get $tracks $drain]
        gate_tap $x [expr {$y_loads - 4.14}] [dict get $tracks $gate]
        incr i
    }
    ring n 45.5 129.0 108.0 158.5
    rect nwell 45.5 129.0 108.0 158.5
    track 51.5 106.2 $y_load_de1
    track 61.5 96.2 $y_load_de2
    track 71.5 93.3 $y_load_cm_ctrl

    # drains between the rows
    foreach {x low high} [list 66.0 $y_de1 $y_load_de1 88.5 $y_de2 $y_load_de2 93.0 $y_cm_ctrl $y_load_cm_ctrl] {
        riser $x $low $high
        via via2 $x $low
        via via2 $x $high
    }

    # degeneration, 4 units of 33.5 um from se1 to se2
    set deg_length 33.5
    set y_deg [expr {$head_bottom + $deg_length / 2.0 + 0.9975}]
    set deg_x {}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {125.0 + 1.6 * $k}]
        unit Rdeg[expr {$k + 1}] res_high_po_0p69 $x $y_deg {l 33.5 guard 0}
        lappend deg_x $x
    }
    chain $deg_x $y_deg $deg_length top 0
    stack 125.0 $head_bottom
    riser 125.0 $head_bottom $y_se1
    via via2 125.0 $y_se1
    stack 129.8 $head_bottom
    riser 129.8 $head_bottom $y_se2
    via via2 129.8 $y_se2

    # reference divider, Rr1 and Rr2 interleaved, 10 units of 41 um each
    set ref_1 {}
    set ref_2 {}
    for {set k 0} {$k < 20} {incr k} {
        set x [expr {143.0 + 1.6 * $k}]
        if {$k % 2 == 0} {
            unit Rr1_[expr {$k / 2 + 1}] res_high_po_0p69 $x $y_resistors {l 41 guard 0}
            lappend ref_1 $x
        } else {
            unit Rr2_[expr {$k / 2 + 1}] res_high_po_0p69 $x $y_resistors {l 41 guard 0}
            set ref_2 [linsert $ref_2 0 $x]
        }
    }
    chain $ref_1 $y_resistors $unit_length bottom 0.45
    chain $ref_2 $y_resistors $unit_length bottom -0.45

    # vdd end into the rail, vss end down to the capacitor bottom plates
    rect metal1 [expr {[lindex $ref_1 0] - 0.295}] $head_top [expr {[lindex $ref_1 0] + 0.295}] 158.5
    set x_vss [lindex $ref_2 end]
    stack $x_vss $head_top
    riser $x_vss 105.5 $head_top

    # vref: divider tap, capacitor strap and the gate of Me2
    set x_vref 175.2
    bridge [lindex $ref_1 end] $x_vref $head_top
    stack $x_vref $head_top
    riser $x_vref 107.75 $head_top
    via via3 $x_vref 107.75
    via via2 $x_vref $y_vref

    # pins, in the subcircuit's port order
    port_label outp metal3 0.3 115.0 2.3 117.0
    dict set pins outp {metal3 0.3 115.0 2.3 117.0}
    edge_pin pins outn right $y_outn $width
    edge_pin pins cm_ctrl right $y_cm_ctrl $width
    edge_pin pins nbias left $y_nbias $width
    port_label vdd metal2 0 158.0 $width $height
    dict set pins vdd [list metal2 0 158.0 $width $height]
    port_label vss metal2 0 0 $width 3.0
    dict set pins vss [list metal2 0 0 $width 3.0]

    return $pins
}

proc draw_lednam_cmfb {} {
    return [lednam_cmfb::draw]
}
