# Coordinates are in Magic's internal units of 5 nm.
# Devices sit in rows with a routing channel below each row (drains, sources and wells)
# and one above it (gates). Channels run horizontal metal3 tracks, one a net, reached by
# metal2 stubs from the devices' metal1. Vertical metal4 trunks in a spine on the
# centre line join the tracks of one net across channels.

drc off
units internal
snap internal
crashbackups stop
cellname create ota1
load ota1
box values 0 0 0 0

set output build/layout/ota1.gds
set track_pitch 240
set channel_margin 100
set cap_margin 400
set trunk_pitch 240
set device_gap 120
set well_gap 280
set cap_mirror_offset 550
set cap_pitch 1600

proc um {value} { expr {int(round($value * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# device lists

set rows {}
set current {}

proc mos {name model w l nf drain gate source body} {
    lappend ::current [dict create kind mos name $name model $model w $w l $l nf $nf \
        drain $drain gate $gate source $source body $body]
}

proc cap {name top bottom} {
    lappend ::current [dict create kind cap name $name top $top bottom $bottom]
}

proc row {name kind body} {
    set ::current {}
    uplevel 1 $body
    lappend ::rows [dict create name $name kind $kind devices $::current]
}

proc dummy {name model w l nf net} { mos $name $model $w $l $nf $net $net $net $net }

# a transmission gate, nmos and pmos side by side, pmos first where mirrored
proc gate {name a n_gate p_gate b width {mirrored 0} {l 0.35} {flavour _lvt}} {
    set n [list ${name}_n nfet_01v8$flavour $width $l 1 $a $n_gate $b vss]
    set p [list ${name}_p pfet_01v8$flavour [expr {2 * $width}] $l 1 $a $p_gate $b avdd]
    if {$mirrored} { mos {*}$p; mos {*}$n } else { mos {*}$n; mos {*}$p }
}

proc inverter {net {mirrored 0}} {
    set n [list XMinverter_${net}_n nfet_01v8 0.42 0.15 1 ${net}b $net vss vss]
    set p [list XMinverter_${net}_p pfet_01v8 0.84 0.15 1 ${net}b $net dvdd dvdd]
    if {$mirrored} { mos {*}$p; mos {*}$n } else { mos {*}$n; mos {*}$p }
}

# control inverters in their own dvdd wells
row inverter mos {
    foreach bit {4 3 2 1 0} { inverter dac_p$bit }
    inverter cal_mode
    inverter cal_short
    inverter int_reset
    foreach bit {0 1 2 3 4} { inverter dac_n$bit 1 }
}

# bias, tail in the middle
row bias mos {
    mos XMcmfb_ref_diode nfet_01v8 3 6 1 vbref vbref vss vss
    mos XMcascode_n_diode nfet_01v8 0.42 5.5 1 vbnc vbnc vss vss
    mos XMload_bias nfet_01v8 2 1 1 vbp ibias vss vss
    mos XMtail nfet_01v8 32 1 8 tail ibias vss vss
    mos XMbias_ref nfet_01v8 4 1 1 ibias ibias vss vss
    mos XMcascode_p_bias nfet_01v8 1 1 1 vbpc ibias vss vss
}

# switches, p side from the outer edge in, n side mirrored
row switch mos {
    gate XMcmfb_vcm_p cmbotp p1 p1b vcm 2
    gate XMcmfb_ref_p cmtopp p1 p1b vbref 2
    gate XMcmfb_out_p cmbotp p2 p2b outp 2
    gate XMcmfb_ctrl_p cmtopp p2 p2b vctrl 2
    gate XMswitch_input_p vinp p1 p1b csp_bot 4
    gate XMswitch_ref_p_vrefp csp_bot rp rpb vrefp 4
    gate XMswitch_ref_p_vrefn csp_bot rn rnb vrefn 4
    gate XMswitch_top_vcm_p csp_top p1e p1eb vcm 4
    gate XMswitch_top_sum_p csp_top p2ei p2eib sump 8
    gate XMswitch_feedback_p cip cal_modeb cal_mode outp 10
    gate XMswitch_reset_p sump int_reset int_resetb cip 2
    gate XMswitch_cal_p sump cal_mode cal_modeb vcalp 2
    gate XMswitch_short outp cal_short cal_shortb outn 2
    gate XMswitch_cal_n sumn cal_mode cal_modeb vcaln 2 1
    gate XMswitch_reset_n sumn int_reset int_resetb cin 2 1
    gate XMswitch_feedback_n cin cal_modeb cal_mode outn 10 1
    gate XMswitch_top_sum_n csn_top p2ei p2eib sumn 8 1
    gate XMswitch_top_vcm_n csn_top p1e p1eb vcm 4 1
    gate XMswitch_ref_n_vrefn csn_bot rp rpb vrefn 4 1
    gate XMswitch_ref_n_vrefp csn_bot rn rnb vrefp 4 1
    gate XMswitch_input_n vinn p1 p1b csn_bot 4 1
    gate XMcmfb_ctrl_n cmtopn p2 p2b vctrl 2 1
    gate XMcmfb_out_n cmbotn p2 p2b outn 2 1
    gate XMcmfb_ref_n cmtopn p1 p1b vbref 2 1
    gate XMcmfb_vcm_n cmbotn p1 p1b vcm 2 1
}

# input pair, common centroid over two rows
proc input_unit {side index} {
    mos XMinput_$side$index nfet_01v8_lvt 18 1.5 1 fold$side sum$side tail vss
}
row input_upper mos {
    dummy XMinput_dummy1 nfet_01v8_lvt 18 1.5 1 vss
    input_unit p 1
    input_unit n 1
    input_unit n 2
    input_unit p 2
    dummy XMinput_dummy2 nfet_01v8_lvt 18 1.5 1 vss
}
row input_lower mos {
    dummy XMinput_dummy3 nfet_01v8_lvt 18 1.5 1 vss
    input_unit n 3
    input_unit p 3
    input_unit p 4
    input_unit n 4
    dummy XMinput_dummy4 nfet_01v8_lvt 18 1.5 1 vss
}

# sinks interdigitated, cascodes at the ends
row sink mos {
    mos XMcascode_sink_p nfet_01v8 6 0.5 1 outp vbnc srcp vss
    dummy XMsink_dummy1 nfet_01v8 10 6 1 vss
    foreach {side index} {p 1 n 1 p 2 n 2 n 3 p 3 n 4 p 4} {
        mos XMsink_$side$index nfet_01v8 10 6 1 src$side vctrl vss vss
    }
    dummy XMsink_dummy2 nfet_01v8 10 6 1 vss
    mos XMcascode_sink_n nfet_01v8 6 0.5 1 outn vbnc srcn vss
}

# folded loads interdigitated
row load mos {
    dummy XMload_dummy1 pfet_01v8 24 2 2 avdd
    foreach {side index} {p 1 n 1 p 2 n 2 p 3 n 3 p 4 n 4 n 5 p 5 n 6 p 6 n 7 p 7 n 8 p 8} {
        mos XMload_$side$index pfet_01v8 24 2 2 fold$side vbp avdd avdd
    }
    dummy XMload_dummy2 pfet_01v8 24 2 2 avdd
}

# PMOS cascodes at the ends, PMOS bias between them
row cascode mos {
    mos XMcascode_p pfet_01v8_lvt 48 1 1 outp vbpc foldp avdd
    mos XMcmfb_ref_bias pfet_01v8 6 2 1 vbref vbp avdd avdd
    mos XMload_diode pfet_01v8 12 2 1 vbp vbp avdd avdd
    mos XMcascode_p_diode pfet_01v8_lvt 0.42 1.5 1 vbpc vbpc avdd avdd
    mos XMcascode_n_bias pfet_01v8 6 2 1 vbnc vbp avdd avdd
    mos XMcascode_n pfet_01v8_lvt 48 1 1 outn vbpc foldn avdd
}

# DAC bit switches between the PMOS cascodes and the DAC array, regular devices since
# the folding nodes sit near avdd
row dac_switch mos {
    foreach bit {4 3 2 1 0} { gate XMswitch_dac_p$bit dacp$bit dac_p$bit dac_p${bit}b foldp 0.42 0 0.15 "" }
    foreach bit {0 1 2 3 4} { gate XMswitch_dac_n$bit dacn$bit dac_n$bit dac_n${bit}b foldn 0.42 1 0.15 "" }
}

# DAC unit array, top row first: lower case is a p DAC bit (a for bit 0), upper case
# the same n DAC bit, i the idac diode and x a dummy. Every group but bit 0 is
# point-symmetric about the centre, and the n DAC mirrors the p DAC.
set dac_map {
    xxxxxxxxxxxxxxxxxxxx
    xeEdDeEcibBiCeEdDeEx
    xEeDdEeCiaAicEeDdEex
    xeEdDeEcixxiCeEdDeEx
    xEeDdEeCiBbicEeDdEex
    xxxxxxxxxxxxxxxxxxxx
}

set counts [dict create]
proc next_index {group} {
    dict incr ::counts $group
    return [dict get $::counts $group]
}
foreach line [lreverse $dac_map] {
    set ::line $line
    row dac_[incr dac_row] mos {
        foreach symbol [split $::line ""] {
            if {$symbol eq "x"} {
                dummy XMdac_dummy[next_index dac_dummy] pfet_01v8 1 4 1 avdd
                continue
            }
            if {$symbol eq "i"} {
                mos XMdac_diode[next_index diode] pfet_01v8 1 4 1 idac idac avdd avdd
                continue
            }
            set side [expr {[string is lower $symbol] ? "p" : "n"}]
            set bit [expr {[scan [string tolower $symbol] %c] - [scan a %c]}]
            mos XMdac_$side${bit}_[next_index $side$bit] pfet_01v8 1 4 1 dac$side$bit idac avdd avdd
        }
    }
}

# capacitors, p side on the left from the outer edge in, n side mirrored
proc cap_half {side loads} {
    set units {}
    for {set i 0} {$i < $loads} {incr i} { lappend units [list XCload_$side[next_index load$side] out$side vss] }
    for {set i 0} {$i < 2} {incr i} { lappend units [list XCcmfb_$side[next_index cmfb$side] vctrl out$side] }
    lappend units [list XCcmfb_sample_$side[next_index sample$side] cmtop$side cmbot$side]
    return $units
}
foreach {name loads} {cap_lower 5 cap_upper 4} {
    set left [cap_half p $loads]
    set right [lreverse [cap_half n $loads]]
    row $name $name {
        foreach unit $::left { cap {*}$unit }
        lappend ::current spine
        foreach unit $::right { cap {*}$unit }
    }
}

# channels: down pins go to the channel below the row, up pins to the one above
proc channel_nets {row_spec side} {
    set nets {}
    foreach device [dict get $row_spec devices] {
        if {$device eq "spine"} continue
        if {[dict get $device kind] eq "cap"} {
            set wanted [expr {[dict get $row_spec kind] eq "cap_lower" ? "below" : "above"}]
            if {$side eq $wanted} { lappend nets [dict get $device top] [dict get $device bottom] }
        } elseif {$side eq "below"} {
            lappend nets [dict get $device drain] [dict get $device source] [dict get $device body]
        } else {
            lappend nets [dict get $device gate]
        }
    }
    return [lsort -unique $nets]
}

set channel_index 0
foreach row_spec $rows {
    foreach side {below above} {
        set nets [channel_nets $row_spec $side]
        set channel([dict get $row_spec name],$side) $nets
        foreach net $nets { dict lappend net_channels $net [list [dict get $row_spec name] $side] }
    }
}

# spine: p nets to the left of the centre line, their n twins mirrored on the right
proc twin {net} {
    foreach {from to} {sump sumn foldp foldn outp outn srcp srcn cmtopp cmtopn cmbotp cmbotn csp_ csn_ cip cin vinp vinn vcalp vcaln vrefp vrefn} {
        if {[string first $from $net] == 0} { return $to[string range $net [string length $from] end] }
    }
    if {[regexp {^dac(_?)p(\d.*)$} $net -> bar rest]} { return dac${bar}n$rest }
    return ""
}
set trunk_nets {}
dict for {net places} $net_channels {
    if {[llength $places] > 1} { lappend trunk_nets $net }
}
set first {sump foldp outp srcp cmtopp cmbotp vctrl tail}
set ordered {}
foreach net [concat $first [lsort $trunk_nets]] {
    if {$net in $trunk_nets && $net ni $ordered} {
        lappend ordered $net
        set other [twin $net]
        if {$other ne "" && $other in $trunk_nets} { lappend ordered $other }
    }
}
set left_slots 0
set right_slots 0
foreach net $ordered {
    if {[info exists trunk_x($net)]} continue
    set other [twin $net]
    if {$other ne "" && $other in $trunk_nets} {
        set slot [expr {max($left_slots, $right_slots)}]
        set trunk_x($net) [expr {-($slot * $trunk_pitch + $trunk_pitch / 2)}]
        set trunk_x($other) [expr {$slot * $trunk_pitch + $trunk_pitch / 2}]
        set left_slots [expr {$slot + 1}]
        set right_slots [expr {$slot + 1}]
    } elseif {$left_slots <= $right_slots} {
        set trunk_x($net) [expr {-($left_slots * $trunk_pitch + $trunk_pitch / 2)}]
        incr left_slots
    } else {
        set trunk_x($net) [expr {$right_slots * $trunk_pitch + $trunk_pitch / 2}]
        incr right_slots
    }
}
set spine_half [expr {max($left_slots, $right_slots) * $trunk_pitch + 400}]

# placement of one device; returns its pins as {net x y direction}
proc place_mos {device x y} {
    dict with device {}
    box values $x $y $x $y
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w [expr {double($w) / $nf}]
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters viagl 100
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    select clear
    return [instance list abutment $name]
}

proc mos_pins {device abutment} {
    dict with device {}
    lassign $abutment x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    set half_width [expr {[um [expr {double($w) / $nf}]] / 2}]
    set pitch [expr {[um $l] + 58}]
    set gate_offset [expr {[string match pfet* $model] ? 64 : 55}]
    set pins {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ((2 * $k - $nf) * $pitch) / 2}]
        lappend pins [list [expr {$k % 2 ? $source : $drain}] $x [expr {$cy - $half_width}] down]
    }
    lappend pins [list $body $x0 [expr {$y0 + 5}] down]

    # gate contacts joined on top by a metal1 bar; the bottom ones get a bar too, since a
    # lone bottom contact is below the metal1 minimum area
    set gate_y [expr {$cy + $half_width + $gate_offset}]
    set bottom_y [expr {$cy - $half_width - $gate_offset}]
    set pad [expr {max([um $l] - 8, 58) / 2}]
    set first [expr {$cx + ((1 - $nf) * $pitch) / 2}]
    set last [expr {$cx + (($nf - 1) * $pitch) / 2}]
    rect metal1 [expr {$first - $pad}] [expr {$gate_y - 23}] [expr {$last + $pad}] [expr {$gate_y + 23}]
    rect metal1 [expr {$first - $pad}] [expr {$bottom_y - 47}] [expr {$last + $pad}] [expr {$bottom_y + 23}]
    lappend pins [list $gate $cx $gate_y up]
    return $pins
}

# caps right of the spine are mirrored, so that both halves reach their plates alike
proc place_cap {device x y mirrored} {
    dict with device {}
    box values $x $y $x $y
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w 4.85
    dict set parameters l 4.85
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    if {$mirrored} { sideways }
    select clear
    return [instance list abutment $name]
}

# the top plate is reached from its middle, the bottom plate from the via3 strip beside it
proc cap_pins {device abutment direction mirrored} {
    dict with device {}
    lassign $abutment x0 y0 x1 y1
    set sign [expr {$direction eq "down" ? -1 : 1}]
    set side [expr {$mirrored ? -1 : 1}]
    set origin_x [expr {$mirrored ? $x1 - 671 : $x0 + 671}]
    set origin_y [expr {($y0 + $y1) / 2}]
    return [list [list $top [expr {$origin_x - $side * 146}] [expr {$origin_y + $sign * 426}] cap$direction 100] \
                 [list $bottom [expr {$origin_x + $side * 619}] [expr {$origin_y + $sign * 493}] cap$direction 48]]
}

proc is_pmos {device} {
    expr {$device ne "spine" && [dict get $device kind] eq "mos" && [string match pfet* [dict get $device model]]}
}

# rows, bottom to top
set y 0
set pins_of_channel [dict create]
set reach [dict create]
foreach row_spec $rows {
    set name [dict get $row_spec name]
    set kind [dict get $row_spec kind]
    set below [llength $channel($name,below)]
    set above [llength $channel($name,above)]
    set margin($name) [expr {[string match cap* $kind] ? $cap_margin : $channel_margin}]
    if {$kind eq "cap_upper"} { set y [expr {$y + $cap_margin}] }
    if {$below > 0} { set y [expr {$y + $below * $track_pitch + 2 * $margin($name)}] }
    set channel_edge($name,below) $y

    # a pmos beside an nmos keeps its n-well clear of the nmos guard ring
    set x 0
    set placed {}
    set previous ""
    set mirrored 0
    foreach device [dict get $row_spec devices] {
        if {$device eq "spine"} {
            lappend placed [list spine $x]
            set x [expr {$x + 2 * $spine_half + $cap_mirror_offset}]
            set mirrored 1
            continue
        }
        if {[dict get $device kind] eq "cap"} {
            set abutment [place_cap $device $x $y $mirrored]
            set x [expr {$x + $cap_pitch}]
        } else {
            if {$previous ne "" && [is_pmos $device] != [is_pmos $previous]} {
                set x [expr {$x + $well_gap - $device_gap}]
            }
            set abutment [place_mos $device $x $y]
            set x [expr {[lindex $abutment 2] + $device_gap}]
        }
        set previous $device
        lappend placed [list $device $abutment]
    }

    # centre the row, or the spine gap of a capacitor row
    set shift [expr {-($x - $device_gap) / 2}]
    foreach item $placed {
        if {[lindex $item 0] eq "spine"} { set shift [expr {-[lindex $item 1] - $spine_half}] }
    }
    set top $y
    set pins {}
    set wells {}
    set mirrored 0
    foreach item $placed {
        lassign $item device abutment
        if {$device eq "spine"} {
            set mirrored 1
            continue
        }
        set instance [dict get $device name]
        select cell $instance
        if {$shift < 0} { move w [expr {-$shift}] } else { move e $shift }
        select clear
        set abutment [instance list abutment $instance]
        set top [expr {max($top, [lindex $abutment 3])}]
        if {[dict get $device kind] eq "cap"} {
            set direction [expr {$kind eq "cap_lower" ? "down" : "up"}]
            set pins [concat $pins [cap_pins $device $abutment $direction $mirrored]]
        } else {
            set pins [concat $pins [mos_pins $device $abutment]]
        }
        if {[is_pmos $device]} { lappend wells $abutment } else { lappend wells {} }
    }

    # one n-well over each run of pmos devices
    lappend wells {}
    set run {}
    foreach abutment $wells {
        if {$abutment ne ""} {
            lappend run $abutment
            continue
        }
        if {$run ne ""} {
            rect nwell [expr {[lindex $run 0 0] - 80}] [expr {$y - 80}] [expr {[lindex $run end 2] + 80}] \
                [expr {[tcl::mathfunc::max {*}[lmap box $run { lindex $box 3 }]] + 80}]
        }
        set run {}
    }

    set channel_edge($name,above) $top
    foreach pin $pins {
        set side [expr {[lindex $pin 3] in {up capup} ? "above" : "below"}]
        dict lappend pins_of_channel "$name $side" $pin
    }
    set y $top
    if {$above > 0} { set y [expr {$y + $above * $track_pitch + 2 * $margin($name)}] }
}

# tracks: the first net of a channel runs nearest to its row
proc track_y {name side net} {
    set index [lsearch -exact $::channel($name,$side) $net]
    set offset [expr {$::margin($name) + $index * $::track_pitch + $::track_pitch / 2}]
    if {$side eq "below"} { return [expr {$::channel_edge($name,below) - $offset}] }
    return [expr {$::channel_edge($name,above) + $offset}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
    rect metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

dict for {key pins} $pins_of_channel {
    lassign $key name side
    foreach pin $pins {
        lassign $pin net x y direction half
        set track [track_y $name $side $net]
        dict lappend reach [list $name $side $net] $x
        switch $direction {
            down {
                rect metal1 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$y + 64}]
                rect metal2 [expr {$x - 26}] [expr {$track - 38}] [expr {$x + 26}] [expr {$y + 68}]
                rect via1 [expr {$x - 26}] [expr {$y + 6}] [expr {$x + 26}] [expr {$y + 58}]
                via2 $x $track
            }
            up {
                rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
                rect metal2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$track + 38}]
                rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
                via2 $x $track
            }
            capdown {
                rect metal4 [expr {$x - $half}] [expr {$track - 40}] [expr {$x + $half}] $y
                via3 $x $track
            }
            capup {
                rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$track + 40}]
                via3 $x $track
            }
        }
    }
}

# metal3 tracks, extended to the net's trunk
dict for {key xs} $reach {
    lassign $key name side net
    if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net) }
    set x0 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 200)}]
    set x1 [tcl::mathfunc::max {*}$xs]
    set track [track_y $name $side $net]
    rect metal3 [expr {$x0 - 40}] [expr {$track - 40}] [expr {$x1 + 40}] [expr {$track + 40}]
    lappend track_of($net) [list $x0 $x1 $track]
}

# metal4 trunks
foreach net $ordered {
    set x $trunk_x($net)
    set ys {}
    foreach track $track_of($net) {
        lappend ys [lindex $track 2]
        via3 $x [lindex $track 2]
    }
    rect metal4 [expr {$x - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] [expr {$x + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
}

# port and probe labels, on a trunk where the net has one
set ports {avdd dvdd vss ibias idac vcm vcalp vcaln vinp vinn vrefp vrefn csp_bot csp_top csn_bot
    csn_top sump sumn cip cin outp outn p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode
    cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4}
foreach net [concat $ports {vctrl vbref}] {
    if {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set ys [lmap track $track_of($net) { lindex $track 2 }]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
        label $net c metal4
    } else {
        lassign [lindex $track_of($net) 0] x0 x1 y
        box values $x0 [expr {$y - 40}] [expr {$x0 + 80}] [expr {$y + 40}]
        label $net c metal3
    }
}

select top cell
gds write $output
quit -noprompt
