# Coordinates are in Magic's internal units of 5 nm.
# Devices sit in rows with a routing channel below each row (drains, sources and wells)
# and one above it (gates). Channels run horizontal metal3 tracks, one a net, reached by
# metal2 stubs from the devices' metal1. Vertical metal4 trunks in a spine on the
# centre line join the tracks of one net across channels.

drc off
units internal
snap internal
crashbackups stop

set track_pitch 240
set channel_margin 100
set cap_margin 400
set trunk_pitch 240
set device_gap 120
set well_gap 280
set cap_mirror_offset 550
set cap_size 4.85
set cap_spacing 550
set cap_rows 0

set rows {}
set current {}
set ports {}
set probes {}
set twins {}
set trunk_first {}
set track_order {}
set mirrored_trunks {}
set channel_tracks [dict create]
set strict_mirror 0
set local_trunks 0
set track_gap 200
set packed_channels 0
set fitted_spine 0

proc start_cell {name} {
    set ::cell $name
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc um {value} { expr {int(round($value * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# device lists

proc mos {name model w l nf drain gate source body} {
    lappend ::current [dict create kind mos name $name model $model w $w l $l nf $nf \
        drain $drain gate $gate source $source body $body]
}

proc cap {name top bottom {size ""}} {
    if {$size eq ""} { set size $::cap_size }
    lappend ::current [dict create kind cap name $name top $top bottom $bottom size $size]
}

proc resistor {name model l top bottom body} {
    lappend ::current [dict create kind res name $name model $model l $l top $top bottom $bottom body $body]
}

proc row {name kind body} {
    set ::current {}
    uplevel 1 $body
    lappend ::rows [dict create name $name kind $kind devices $::current]
}

proc dummy {name model w l nf net} { mos $name $model $w $l $nf $net $net $net $net }

# the mirror image of a device left of the spine: drain and source change places and the
# body is reached on the right side of its ring
proc mos_mirrored {name model w l nf drain gate source body} {
    mos $name $model $w $l $nf $source $gate $drain $body
    lset ::current end [dict replace [lindex $::current end] mirrored 1]
}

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

set counts [dict create]
proc next_index {group} {
    dict incr ::counts $group
    return [dict get $::counts $group]
}

# A capacitor array from a map of the p half, one string a row from the bottom, each read
# from the outer edge to the spine. The n half mirrors it about the spine, and rows take
# their channels below and above in turn. units gives each letter its name, its p and n
# plates and, where it differs from the array's size, its own size, as {name top_p
# bottom_p top_n bottom_n size}. A letter not in units is a dummy on vss. size is the
# array's unit and its dummies', cap_size unless given.
proc cap_array {map units {size ""}} {
    if {$size eq ""} { set size $::cap_size }
    set kind cap_lower
    foreach line $map {
        set halves {}
        foreach side {p n} {
            set half {}
            foreach symbol [split $line ""] {
                if {[dict exists $units $symbol]} {
                    lassign [dict get $units $symbol] name top_p bottom_p top_n bottom_n unit_size
                    if {$unit_size eq ""} { set unit_size $size }
                    set top [expr {$side eq "p" ? $top_p : $top_n}]
                    set bottom [expr {$side eq "p" ? $bottom_p : $bottom_n}]
                    lappend half [list XC${name}_$side[next_index $name$side] $top $bottom $unit_size]
                } else {
                    lappend half [list XCdummy[next_index cap_dummy] vss vss $size]
                }
            }
            lappend halves $half
        }
        set ::left [lindex $halves 0]
        set ::right [lreverse [lindex $halves 1]]
        row cap_row[incr ::cap_rows] $kind {
            foreach unit $::left { cap {*}$unit }
            lappend ::current spine
            foreach unit $::right { cap {*}$unit }
        }
        set kind [expr {$kind eq "cap_lower" ? "cap_upper" : "cap_lower"}]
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
        } elseif {[dict get $device kind] eq "res"} {
            if {$side eq "below"} {
                lappend nets [dict get $device bottom] [dict get $device body]
            } else {
                lappend nets [dict get $device top]
            }
        } elseif {$side eq "below"} {
            lappend nets [dict get $device drain] [dict get $device source] [dict get $device body]
        } else {
            lappend nets [dict get $device gate]
        }
    }
    return [lsort -unique $nets]
}

# tracks in the block's track_order where it gives one, the rest after them by name
proc track_order_of {nets} {
    set listed {}
    foreach net $::track_order {
        if {$net in $nets} { lappend listed $net }
    }
    return [concat $listed [lmap net $nets { expr {$net in $listed ? [continue] : $net} }]]
}

# the n twin of a p net, from the block's prefix pairs
proc twin {net} {
    foreach {from to} $::twins {
        if {[string first $from $net] == 0} { return $to[string range $net [string length $from] end] }
    }
    return ""
}

# the twin of a net from either side
proc twin_of {net} {
    foreach {from to} $::twins {
        foreach {own other} [list $from $to $to $from] {
            if {[string first $own $net] == 0} { return $other[string range $net [string length $own] end] }
        }
    }
    return ""
}

# the metal3 track of a net from its pins' and trunks' x, at least 200 long
proc track_extent {xs} {
    set x0 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 200)}]
    set x1 [tcl::mathfunc::max {*}$xs]
    # with strict_mirror a short track right of the spine grows to the right,
    # as the mirror of its twin on the left
    if {$::strict_mirror && [tcl::mathfunc::min {*}$xs] > 0} {
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [expr {max($x1, $x0 + 200)}]
    }
    return [list $x0 $x1]
}

proc spans_apart {spans span} {
    lassign $span x0 x1
    foreach other $spans {
        lassign $other y0 y1
        if {$x1 + $::track_gap > $y0 && $y1 + $::track_gap > $x0} { return 0 }
    }
    return 1
}

# With packed_channels the nets of a channel share tracks where their spans leave room,
# each on the first track from the row that takes it. A net and its twin take one track
# together where both fit, so that the halves stay mirror images. Channels listed in
# channel_tracks keep their tracks as given.
proc pack_channel {name side pins} {
    if {[dict exists $::channel_tracks "$name $side"]} { return $::channel($name,$side) }
    set xs_of [dict create]
    foreach pin $pins { dict lappend xs_of [lindex $pin 0] [lindex $pin 1] }
    set spans [dict create]
    foreach net [concat {*}$::channel($name,$side)] {
        set xs [dict get $xs_of $net]
        if {[info exists ::trunk_x($net)]} { lappend xs $::trunk_x($net) }
        if {[info exists ::mirror_x($net)]} { lappend xs $::mirror_x($net) }
        dict set spans $net [track_extent $xs]
    }
    set tracks {}
    set done {}
    dict for {net span} $spans {
        if {$net in $done} continue
        set group [list $net]
        set other [twin_of $net]
        if {$other ne "" && $other ni $done && [dict exists $spans $other] && [spans_apart [list $span] [dict get $spans $other]]} {
            lappend group $other
        }
        set index 0
        foreach track $tracks {
            lassign $track nets taken
            if {[lsearch -exact -not [lmap member $group { spans_apart $taken [dict get $spans $member] }] 1] < 0} break
            incr index
        }
        if {$index == [llength $tracks]} { lappend tracks [list {} {}] }
        lassign [lindex $tracks $index] nets taken
        foreach member $group {
            lappend nets $member
            lappend taken [dict get $spans $member]
        }
        lset tracks $index [list $nets $taken]
        lappend done {*}$group
    }
    return [lmap track $tracks { lindex $track 0 }]
}

# placement of one device; returns its pins as {net x y direction}
proc place_mos {device x y} {
    dict with device {}
    box values $x $y $x $y
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w [expr {double($w) / $nf}]
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters viagl 100
    if {[dict exists $device mirrored]} {
        dict set parameters viagl 0
        dict set parameters viagr 100
    }
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    select clear
    return [instance list abutment $name]
}

proc mos_pins {device abutment {draw 1}} {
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
    lappend pins [list $body [expr {[dict exists $device mirrored] ? $x1 : $x0}] [expr {$y0 + 5}] down]

    # gate contacts joined on top by a metal1 bar; the bottom ones get a bar too, since a
    # lone bottom contact is below the metal1 minimum area
    set gate_y [expr {$cy + $half_width + $gate_offset}]
    set bottom_y [expr {$cy - $half_width - $gate_offset}]
    set pad [expr {max([um $l] - 8, 58) / 2}]
    set first [expr {$cx + ((1 - $nf) * $pitch) / 2}]
    set last [expr {$cx + (($nf - 1) * $pitch) / 2}]
    if {$draw} {
        rect metal1 [expr {$first - $pad}] [expr {$gate_y - 23}] [expr {$last + $pad}] [expr {$gate_y + 23}]
        rect metal1 [expr {$first - $pad}] [expr {$bottom_y - 47}] [expr {$last + $pad}] [expr {$bottom_y + 23}]
    }
    lappend pins [list $gate $cx $gate_y up]
    return $pins
}

# poly resistors stand upright in their own guard rings
proc place_res {device x y} {
    dict with device {}
    box values $x $y $x $y
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters l $l
    dict set parameters viagl 100
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    select clear
    return [instance list abutment $name]
}

# The end contacts are reached 0.9 um inside the cell, where the generator's metal1 heads
# are, for any length; the guard ring is reached on its left side as a transistor's is.
proc res_pins {device abutment} {
    dict with device {}
    lassign $abutment x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]
    return [list [list $bottom $cx [expr {$y0 + 180}] down] [list $body $x0 [expr {$y0 + 5}] down] \
                 [list $top $cx [expr {$y1 - 180}] up]]
}

# half the body of a cap unit of cap_size, which sets the pitch and the plates' pins
proc cap_half_body {{size ""}} {
    if {$size eq ""} { set size $::cap_size }
    expr {[um $size] / 2 + 40}
}

# caps right of the spine are mirrored, so that both halves reach their plates alike
proc place_cap {device x y mirrored} {
    dict with device {}
    box values $x $y $x $y
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $size
    dict set parameters l $size
    # The generator refuses units under 2 um, which the kit's rule capm.1 allows down to
    # 1 um, so its floor is lowered to the unit's size and the DRC deck judges the unit.
    dict set parameters wmin [expr {min($size, 2.0)}]
    dict set parameters lmin [expr {min($size, 2.0)}]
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
    set half [cap_half_body $size]
    set origin_x [expr {$mirrored ? $x1 - $half - 146 : $x0 + $half + 146}]
    set origin_y [expr {($y0 + $y1) / 2}]
    return [list [list $top [expr {$origin_x - $side * 146}] [expr {$origin_y + $sign * ($half - 99)}] cap$direction 100] \
                 [list $bottom [expr {$origin_x + $side * ($half + 94)}] [expr {$origin_y + $sign * ($half - 32)}] cap$direction 48]]
}

proc is_pmos {device} {
    expr {$device ne "spine" && [dict get $device kind] eq "mos" && [string match pfet* [dict get $device model]]}
}

# a pmos beside an nmos keeps its n-well clear of the nmos guard ring
proc well_step {previous device} {
    if {$previous ne "" && [is_pmos $device] != [is_pmos $previous]} { return [expr {$::well_gap - $::device_gap}] }
    return 0
}

# tracks: the first net of a channel runs nearest to its row
# A block may list a channel's tracks under "ROW SIDE" in channel_tracks, nearest the row
# first. An entry of two nets puts twins that stay on their own sides of the spine on one
# track, so that both get the same length and neighbours.
proc tracks_of {name side nets} {
    if {![dict exists $::channel_tracks "$name $side"]} { return $nets }
    set tracks [dict get $::channel_tracks "$name $side"]
    if {[lsort [concat {*}$tracks]] ne [lsort $nets]} {
        error "channel $name $side holds $nets, which its tracks $tracks do not"
    }
    return $tracks
}

proc track_index {tracks net} {
    set index 0
    foreach track $tracks {
        if {$net in $track} { return $index }
        incr index
    }
    return -1
}

proc track_y {name side net} {
    set index [track_index $::channel($name,$side) $net]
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

# With local_trunks a net's trunk stands in a column near its pins instead of in the
# spine, nets whose channels do not overlap share a column, and nets whose tracks do not
# overlap share a track. The rows are placed at the bottom first, to learn where their
# pins fall, and raised to their heights once the channels are known. Each row waits at a
# height of its own, since Magic refuses a cell placed on an exact copy of itself. Rows of
# capacitors need the spine and are refused.
proc place_rows_flat {} {
    set pins [dict create]
    set waiting -40000
    foreach row_spec $::rows {
        set name [dict get $row_spec name]
        set ::waiting_y($name) $waiting
        set x 0
        set previous ""
        set placed {}
        foreach device [dict get $row_spec devices] {
            if {$device eq "spine" || [dict get $device kind] eq "cap"} {
                error "row $name: local trunks take transistors and resistors only"
            }
            incr x [well_step $previous $device]
            set abutment [place_[dict get $device kind] $device $x $waiting]
            set x [expr {[lindex $abutment 2] + $::device_gap}]
            set previous $device
            lappend placed [list $device $abutment]
        }
        set waiting [expr {$waiting - 40000}]
        set shift [expr {-($x - $::device_gap) / 2}]
        foreach item $placed {
            lassign $item device abutment
            lassign $abutment x0 y0 x1 y1
            set abutment [list [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1]
            if {[dict get $device kind] eq "mos"} {
                set device_pins [mos_pins $device $abutment 0]
            } else {
                set device_pins [res_pins $device $abutment]
            }
            foreach pin $device_pins {
                lassign $pin net x y direction
                set side [expr {$direction eq "up" ? "above" : "below"}]
                dict lappend pins [list $name $side $net] $x
            }
        }
    }
    return $pins
}

proc raise_device {device row y} {
    set name [dict get $device name]
    select cell $name
    move n [expr {$y - $::waiting_y($row)}]
    select clear
    return [instance list abutment $name]
}

# the length of track that a trunk at x adds to the net's channels
proc column_cost {ranges x} {
    set cost 0
    foreach range $ranges {
        lassign $range low high
        if {$x < $low} {
            incr cost [expr {$low - $x}]
        } elseif {$x > $high} {
            incr cost [expr {$x - $high}]
        }
    }
    return $cost
}

proc column_free {spans low high} {
    foreach span $spans {
        lassign $span first last
        if {$high >= $first && $low <= $last} { return 0 }
    }
    return 1
}

proc place_trunks {pins} {
    set ordinal 0
    foreach row_spec $::rows {
        foreach side {below above} {
            set order([list [dict get $row_spec name] $side]) $ordinal
            incr ordinal
        }
    }
    set channels_of [dict create]
    dict for {key xs} $pins {
        lassign $key name side net
        dict lappend channels_of $net [list $order([list $name $side]) \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # the nets that span most channels choose their columns first
    set nets {}
    dict for {net channels} $channels_of {
        if {[llength $channels] < 2} continue
        set ordinals [lmap channel $channels { lindex $channel 0 }]
        set low [tcl::mathfunc::min {*}$ordinals]
        set high [tcl::mathfunc::max {*}$ordinals]
        lappend nets [list $net $low $high [expr {$high - $low}]]
    }
    set nets [lsort -integer -decreasing -index 3 [lsort -dictionary -index 0 $nets]]

    set used [dict create]
    foreach entry $nets {
        lassign $entry net low high
        set ranges [lmap channel [dict get $channels_of $net] { lrange $channel 1 2 }]
        set xs [concat {*}$ranges]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        set first [expr {[tcl::mathfunc::min {*}$xs] / $::trunk_pitch - 40}]
        set last [expr {[tcl::mathfunc::max {*}$xs] / $::trunk_pitch + 40}]
        set candidates {}
        for {set k $first} {$k <= $last} {incr k} {
            set x [expr {$k * $::trunk_pitch}]
            lappend candidates [list $x [column_cost $ranges $x] [expr {abs($x - $centre)}]]
        }
        set candidates [lsort -integer -index 1 [lsort -integer -index 2 $candidates]]
        set chosen ""
        foreach candidate $candidates {
            set x [lindex $candidate 0]
            if {![dict exists $used $x] || [column_free [dict get $used $x] $low $high]} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} { error "net $net finds no free column for its trunk" }
        dict lappend used $chosen [list $low $high]
        set ::trunk_x($net) $chosen
    }
}

# left-edge packing of each channel's tracks, the track with most pins nearest its row
proc pack_tracks {pins} {
    set intervals [dict create]
    dict for {key xs} $pins {
        lassign $key name side net
        set count [llength $xs]
        if {[info exists ::trunk_x($net)]} { lappend xs $::trunk_x($net) }
        set x1 [tcl::mathfunc::max {*}$xs]
        set x0 [expr {min([tcl::mathfunc::min {*}$xs], $x1 - 200)}]
        dict lappend intervals [list $name $side] [list $net $x0 $x1 $count]
    }
    dict for {key entries} $intervals {
        lassign $key name side
        set tracks {}
        foreach entry [lsort -integer -index 1 [lsort -dictionary -index 0 $entries]] {
            lassign $entry net x0 x1 count
            set index 0
            foreach track $tracks {
                if {[lindex $track 0] + $::track_gap <= $x0} break
                incr index
            }
            if {$index == [llength $tracks]} {
                lappend tracks [list $x1 [list $net] $count]
            } else {
                lassign [lindex $tracks $index] end nets pins
                lset tracks $index [list $x1 [concat $nets [list $net]] [expr {$pins + $count}]]
            }
        }
        set tracks [lsort -integer -decreasing -index 2 $tracks]
        set ::channel($name,$side) [lmap track $tracks { lindex $track 1 }]
    }
}

# placement, channels, spine and labels of the rows listed so far
proc finish_cell {} {
    uplevel #0 {
        set channel_index 0
        foreach row_spec $rows {
            foreach side {below above} {
                set nets [track_order_of [channel_nets $row_spec $side]]
                set channel([dict get $row_spec name],$side) [tracks_of [dict get $row_spec name] $side $nets]
                foreach net $nets { dict lappend net_channels $net [list [dict get $row_spec name] $side] }
            }
        }

        set trunk_nets {}
        dict for {net places} $net_channels {
            if {[llength $places] > 1} { lappend trunk_nets $net }
        }
        set ordered {}
        foreach net [concat $trunk_first [lsort $trunk_nets]] {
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
            # a net of mirrored_trunks has no twin and gets a trunk on each side, so that
            # its tracks cross both halves alike
            if {$net in $mirrored_trunks} {
                set slot [expr {max($left_slots, $right_slots)}]
                set trunk_x($net) [expr {-($slot * $trunk_pitch + $trunk_pitch / 2)}]
                set mirror_x($net) [expr {$slot * $trunk_pitch + $trunk_pitch / 2}]
                set left_slots [expr {$slot + 1}]
                set right_slots [expr {$slot + 1}]
                continue
            }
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

        # with fitted_spine a row's spine gap holds only the trunks that reach its channels
        set row_index 0
        foreach row_spec $rows {
            set name [dict get $row_spec name]
            set spine_of($name) $spine_half
            set position($name,below) [expr {3 * $row_index}]
            set position($name,above) [expr {3 * $row_index + 2}]
            incr row_index
        }
        if {$fitted_spine} {
            foreach row_spec $rows {
                set name [dict get $row_spec name]
                set reach 0
                foreach net $ordered {
                    set places [lmap place [dict get $net_channels $net] { set position([join $place ,]) }]
                    if {[tcl::mathfunc::min {*}$places] > $position($name,above)} continue
                    if {[tcl::mathfunc::max {*}$places] < $position($name,below)} continue
                    foreach xs [list trunk_x mirror_x] {
                        if {[info exists ${xs}($net)]} {
                            set reach [expr {max($reach, abs([set ${xs}($net)]) + $trunk_pitch / 2)}]
                        }
                    }
                }
                set spine_of($name) [expr {$reach + 400}]
            }
        }
        if {$local_trunks} {
            set flat_pins [place_rows_flat]
            place_trunks $flat_pins
            pack_tracks $flat_pins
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
            if {$below > 0 && !$packed_channels} { set y [expr {$y + $below * $track_pitch + 2 * $margin($name)}] }

            # capacitors stand at the pitch of the row's largest unit
            set pitch_size 0
            foreach device [dict get $row_spec devices] {
                if {$device ne "spine" && [dict get $device kind] eq "cap"} {
                    set pitch_size [expr {max($pitch_size, [dict get $device size])}]
                }
            }

            set x 0
            set placed {}
            set previous ""
            set mirrored 0
            foreach device [dict get $row_spec devices] {
                if {$device eq "spine"} {
                    lappend placed [list spine $x]
                    set x [expr {$x + 2 * $spine_of($name) + $cap_mirror_offset}]
                    set mirrored 1
                    continue
                }
                if {[dict get $device kind] eq "cap"} {
                    set abutment [place_cap $device $x $y $mirrored]
                    set x [expr {$x + 2 * [cap_half_body $pitch_size] + $cap_spacing}]
                } else {
                    incr x [well_step $previous $device]
                    if {$local_trunks} {
                        set abutment [raise_device $device $name $y]
                    } else {
                        set abutment [place_[dict get $device kind] $device $x $y]
                    }
                    set x [expr {[lindex $abutment 2] + $device_gap}]
                }
                set previous $device
                lappend placed [list $device $abutment]
            }

            # centre the row, or the spine gap of a capacitor row
            set shift [expr {-($x - $device_gap) / 2}]
            foreach item $placed {
                if {[lindex $item 0] eq "spine"} { set shift [expr {-[lindex $item 1] - $spine_of($name)}] }
            }

            # with packed_channels the row is placed first and raised over its packed channel
            set lift 0
            if {$packed_channels} {
                set early {}
                set mirrored 0
                foreach item $placed {
                    lassign $item device abutment
                    if {$device eq "spine"} {
                        set mirrored 1
                        continue
                    }
                    lassign $abutment x0 y0 x1 y1
                    set abutment [list [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1]
                    switch [dict get $device kind] {
                        cap { set early [concat $early [cap_pins $device $abutment [expr {$kind eq "cap_lower" ? "down" : "up"}] $mirrored]] }
                        mos { set early [concat $early [mos_pins $device $abutment 0]] }
                        res { set early [concat $early [res_pins $device $abutment]] }
                    }
                }
                set down [lmap pin $early { expr {[lindex $pin 3] in {down capdown} ? $pin : [continue]} }]
                set channel($name,below) [pack_channel $name below $down]
                set below [llength $channel($name,below)]
                if {$below > 0} { set lift [expr {$below * $track_pitch + 2 * $margin($name)}] }
                set y [expr {$y + $lift}]
            }
            set channel_edge($name,below) $y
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
                if {$lift > 0} { move n $lift }
                select clear
                set abutment [instance list abutment $instance]
                set top [expr {max($top, [lindex $abutment 3])}]
                if {[dict get $device kind] eq "cap"} {
                    set direction [expr {$kind eq "cap_lower" ? "down" : "up"}]
                    set pins [concat $pins [cap_pins $device $abutment $direction $mirrored]]
                } else {
                    set pins [concat $pins [[dict get $device kind]_pins $device $abutment]]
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
            if {$packed_channels} {
                set up [lmap pin $pins { expr {[lindex $pin 3] in {up capup} ? $pin : [continue]} }]
                set channel($name,above) [pack_channel $name above $up]
                set above [llength $channel($name,above)]
            }
            foreach pin $pins {
                set side [expr {[lindex $pin 3] in {up capup} ? "above" : "below"}]
                dict lappend pins_of_channel "$name $side" $pin
            }
            set y $top
            if {$above > 0} { set y [expr {$y + $above * $track_pitch + 2 * $margin($name)}] }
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
            if {[info exists mirror_x($net)]} { lappend xs $mirror_x($net) }
            lassign [track_extent $xs] x0 x1
            set track [track_y $name $side $net]
            rect metal3 [expr {$x0 - 40}] [expr {$track - 40}] [expr {$x1 + 40}] [expr {$track + 40}]
            lappend track_of($net) [list $x0 $x1 $track]
        }

        # metal4 trunks
        foreach net $ordered {
            set xs [list $trunk_x($net)]
            if {[info exists mirror_x($net)]} { lappend xs $mirror_x($net) }
            # with strict_mirror both trunks of a twin pair span the tracks of both
            set other [twin $net]
            foreach x $xs {
                set ys {}
                foreach track $track_of($net) {
                    lappend ys [lindex $track 2]
                    via3 $x [lindex $track 2]
                }
                if {$strict_mirror && $other ne "" && [info exists track_of($other)]} {
                    foreach track $track_of($other) { lappend ys [lindex $track 2] }
                }
                rect metal4 [expr {$x - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] [expr {$x + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
            }
        }

        # port and probe labels, on a trunk where the net has one
        foreach net [concat $ports $probes] {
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
        gds write build/layout/$cell.gds
    }
}
