# Lednam PMOS gain stage layout

# drawing procedures shared with the bias block
source [file join [file dirname [file normalize [info script]]] bias.tcl]

namespace eval lednam_pmos_stage {
    namespace path ::lednam_bias
}

proc draw_lednam_pmos_stage {} {
    return [lednam_pmos_stage::draw]
}

proc lednam_pmos_stage::draw {} {
    set snap [snap]
    snap internal
    open_cell lednam_pmos_stage

    # mirror, then input device and load, over one zone of tracks
    set xleft 7.0
    set band [band 3.6 {vss vdd in d10 pbias out} [list \
        [list n vss $xleft {{d10 10 1 {{M11 d10 vss 1} {M12 out vss 1}}}}] \
        {p vdd next {
            {in 10 1 {{M10 d10 vdd 2}}}
            {pbias 4 2 {{M13 out vdd 10}}}}}]]
    set drawn [list $band]

    # supplies
    set xout [expr {[dict get $band right] + 1.0}]
    set width [expr {$xout + 3.0}]
    set vss {0 3.0}
    set y [expr {[dict get $band top] + 0.6}]
    set vdd [list $y [expr {$y + 3.0}]]
    rail {*}$vss $width
    rail {*}$vdd $width

    # in and pbias on the left edge, out level with in on the right
    lassign [dict get $band ring] yring
    set yin [expr {$yring + 5.0}]
    set ypbias [expr {$yring + 2.0}]
    set yout $yin
    set pins [dict create]
    dict set pins in [pin 1.0 $yin 4.8]
    dict set pins pbias [pin 1.0 $ypbias 5.7]
    dict set pins out [pin [expr {$width - 1.0}] $yout $xout]

    # trunks
    trunk 3.0 vss $drawn $xleft [railvias $vss]
    trunk 3.9 vdd $drawn $xleft [railvias $vdd]
    trunk 4.8 in $drawn $xleft [list $yin]
    trunk 5.7 pbias $drawn $xleft [list $ypbias]
    trunk $xout out $drawn $xleft [list $yout]

    dict set pins vss [list metal2 0 [lindex $vss 0] $width [lindex $vss 1]]
    dict set pins vdd [list metal2 0 [lindex $vdd 0] $width [lindex $vdd 1]]
    set result [ports $pins {in out pbias vdd vss}]
    snap $snap
    return $result
}
