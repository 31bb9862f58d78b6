# Coordinates are in Magic's internal units of 5 nm, u from the spine outward within a half.

source [file join [file dirname [info script]] rows.tcl]

# the kit generator's unit, from the edge of its capacitor
set plate_rim [um 0.2]
set strip_reach [um 1.66]
set strip_inner [um 1.16]
set plate_inset [um 0.195]

# The wide gap keeps other metal3 1.34 um from a capacitor (capm.11), and the narrow one
# is the spacing of wide metal3.
set plate_gap [um 1.14]
set strip_gap [um 0.4]
set capm_clearance [um 1.34]

# wires
set track_width 60
set track_spacing 80
set stub_width 100
set via2_inset 80
set line_width 40
set line_pitch_most [um 2.0]
set trunk_width 60
set trunk_pitch 120
set collector_width 60
set collector_pitch 140
set array_gap [um 1.5]

set arrays {}

# An array from a map of its p half, one string a row from the bottom, each read from the
# outer edge to the spine. The n half mirrors it about the spine. units gives each letter
# its name and its p and n plates, and a size where it differs from the array's, as {name
# top_p bottom_p top_n bottom_n size}. Any other letter is a dummy on vss. The first array
# is centred on the spine, and each further one stands beyond its outer columns, level
# with its top.
proc unit_array {map units {size ""}} {
    if {$size eq ""} { set size $::cap_size }
    lappend ::arrays [dict create map $map units $units size $size]
}

# the letter's unit, or the empty string for a dummy
proc unit_of {array symbol} {
    set units [dict get $array units]
    if {![dict exists $units $symbol]} { return "" }
    lassign [dict get $units $symbol] name top_p bottom_p top_n bottom_n size
    if {$size eq ""} { set size [dict get $array size] }
    return [dict create name $name top_p $top_p bottom_p $bottom_p top_n $top_n bottom_n $bottom_n size $size]
}

# Tracks for the gaps of one half, which carry the top plates on metal4. A top-plate track
# beside a unit of its own capacitor adds to that capacitor, by about 0.2 fF for a 50 fF
# unit at the spacing used here, so every unit gets exactly one track of its own top plate
# beside it, at the same distance and over its whole side, and the ratios keep their unit
# counts. Gap k lies on the outer side of column k, and gap C between the last column and
# the spine. A gap holds one track, which both its columns see alike, or two, each of a net
# of one column only and each beside its own column. The search takes the fewest tracks and
# keeps the outer gap and the spine's gap empty where it can.
proc assign_tracks {columns} {
    set ::best_cost -1
    set ::best_gaps {}
    search_gaps $columns 0 {} 0
    if {$::best_cost < 0} { error "no track assignment gives every unit one track of its own net" }
    return $::best_gaps
}

proc gap_options {columns gap} {
    set left [expr {$gap > 0 ? [lindex $columns [expr {$gap - 1}]] : {}}]
    set right [expr {$gap < [llength $columns] ? [lindex $columns $gap] : {}}]
    set options [list {}]
    foreach net [lsort -unique [concat $left $right]] { lappend options [list $net] }
    foreach near_left $left {
        if {$near_left in $right} continue
        foreach near_right $right {
            if {$near_right in $left} continue
            lappend options [list $near_left $near_right]
        }
    }
    return $options
}

proc search_gaps {columns gap chosen cost} {
    if {$::best_cost >= 0 && $cost >= $::best_cost} return
    set count [llength $columns]
    if {$gap > $count} {
        set ::best_cost $cost
        set ::best_gaps $chosen
        return
    }
    foreach option [gap_options $columns $gap] {
        set step [expr {[llength $option] == 2 ? 3 : [llength $option]}]
        if {[llength $option] > 0 && ($gap == 0 || $gap == $count)} { incr step 5 }
        set trial [concat $chosen [list $option]]
        if {$gap > 0} {
            set column [lindex $columns [expr {$gap - 1}]]
            set outer [lindex $trial [expr {$gap - 1}]]
            set ok 1
            foreach net $column {
                if {($net in $outer) + ($net in $option) != 1} { set ok 0 }
            }
            if {!$ok} continue
        }
        search_gaps $columns [expr {$gap + 1}] $trial [expr {$cost + $step}]
    }
}

proc gap_width {tracks} {
    if {[llength $tracks] == 2} {
        return [expr {$::plate_gap + $::track_width + $::track_spacing}]
    }
    return $::plate_gap
}

# Track centres of a gap whose outer edge is at u, distances from the spine growing outward.
# A lone track stands in the middle; a pair stands each at the lone track's distance from
# its own column.
proc track_places {tracks u} {
    set width [gap_width $tracks]
    if {[llength $tracks] == 0} { return {} }
    if {[llength $tracks] == 1} { return [list [expr {$u - $width / 2}]] }
    set margin [expr {($::plate_gap - $::track_width) / 2 + $::track_width / 2}]
    return [list [expr {$u - $margin}] [expr {$u - $width + $margin}]]
}

# Layout of one array's p half in its own frame. Each unit is the kit's generator cell turned
# a quarter, so that its bottom-plate strip lies along its upper or lower edge. Rows take
# turns, so that strips face strips across a narrow gap and top plates face top plates
# across a wide one, which keeps the top plate of one unit 1.34 um from the next one's
# bottom plate (capm.11) and far from its strip.
proc plan_array {array} {
    set map [dict get $array map]
    set rows [llength $map]
    set columns [string length [lindex $map 0]]
    set size 0
    foreach line $map {
        foreach symbol [split $line ""] {
            set unit [unit_of $array $symbol]
            set unit_size [expr {$unit eq "" ? [dict get $array size] : [dict get $unit size]}]
            set size [expr {max($size, $unit_size)}]
        }
    }
    set body [um $size]
    set cell_width [expr {$body + 2 * $::plate_rim}]

    # the nets of each column, outer column first
    set column_nets {}
    for {set k 0} {$k < $columns} {incr k} {
        set nets {}
        foreach line $map {
            set unit [unit_of $array [string index $line $k]]
            if {$unit ne ""} { lappend nets [dict get $unit top_p] }
        }
        lappend column_nets [lsort -unique $nets]
    }
    set gaps [assign_tracks $column_nets]
    if {[llength [lindex $gaps end]] > 0} { error "a track beside the spine is not drawn" }

    # columns from the spine outward
    set u [expr {$::plate_gap / 2}]
    set column_inner {}
    set track_at [dict create]
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set column_inner [linsert $column_inner 0 $u]
        set u [expr {$u + $cell_width}]
        set tracks [lindex $gaps $k]
        if {$k > 0 || [llength $tracks] > 0} {
            foreach net $tracks place [track_places $tracks [expr {$u + [gap_width $tracks]}]] {
                dict set track_at [list $k $net] $place
            }
            set u [expr {$u + [gap_width $tracks]}]
        }
    }
    set outer_edge [expr {[lindex $column_inner 0] + $cell_width}]

    # rows from the bottom: even rows have their strip above, odd rows below
    set y 0
    set centres {}
    for {set r 0} {$r < $rows} {incr r} {
        set reach [expr {$body / 2 + ($r % 2 ? $::strip_reach : $::plate_rim)}]
        set y [expr {$y + $reach}]
        lappend centres $y
        set y [expr {$y + $body / 2 + ($r % 2 ? $::plate_rim : $::strip_reach)}]
        if {$r < $rows - 1} { set y [expr {$y + ($r % 2 ? $::plate_gap : $::strip_gap)}] }
    }
    set top $y

    # units, their stubs and the nets of each row's lines
    set units {}
    set row_nets {}
    set track_top [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set line [lindex $map $r]
        set nets {}
        for {set k 0} {$k < $columns} {incr k} {
            set unit [unit_of $array [string index $line $k]]
            set cu [expr {[lindex $column_inner $k] + $cell_width / 2}]
            set entry [dict create row $r column $k u $cu y [lindex $centres $r]]
            if {$unit eq ""} {
                dict set entry size [dict get $array size]
                dict set entry name dummy
                dict set entry top vss
                dict set entry bottom vss
                lappend nets vss
            } else {
                dict set entry size [dict get $unit size]
                dict set entry name [dict get $unit name]
                dict set entry top [dict get $unit top_p]
                dict set entry bottom [dict get $unit bottom_p]
                dict set entry top_n [dict get $unit top_n]
                dict set entry bottom_n [dict get $unit bottom_n]
                lappend nets [dict get $unit bottom_p]
                # the track of its own net, in the gap outward or inward of it
                set net [dict get $unit top_p]
                set gap [expr {$net in [lindex $gaps $k] ? $k : $k + 1}]
                dict set entry track [dict get $track_at [list $gap $net]]
                # each track ends level with the top of the highest unit that it serves
                set unit_top [expr {[lindex $centres $r] + $body / 2 + ($r % 2 ? $::plate_rim : $::strip_reach)}]
                if {![dict exists $track_top [list $gap $net]] || [dict get $track_top [list $gap $net]] < $unit_top} {
                    dict set track_top [list $gap $net] $unit_top
                }
            }
            lappend units $entry
        }
        lappend row_nets [lsort -unique $nets]
    }
    return [dict create rows $rows columns $columns size $size body $body cell_width $cell_width \
        gaps $gaps track_at $track_at track_top $track_top column_inner $column_inner outer_edge $outer_edge \
        centres $centres top $top units $units row_nets $row_nets]
}


# drawing in a half's frame, mirrored for the n half
proc half_x {u} { expr {$::half_sign * ($u + $::shift_u)} }
proc half_y {y} { expr {$y + $::shift_y} }
proc half_rect {layer u0 y0 u1 y1} { rect $layer [half_x $u0] [half_y $y0] [half_x $u1] [half_y $y1] }
proc half_via {kind u y} { $kind [half_x $u] [half_y $y] }
proc half_label {net layer u y} {
    set x [half_x $u]
    set y [half_y $y]
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# A unit with its capacitor centred at (x, y), its strip above or below. Each unit is made
# at a height of its own before it moves into place, since Magic drops a cell that lands
# on an exact copy of itself, as one would on its way past a unit of the same column.
proc place_unit {name size x y strip_above mirrored} {
    set waiting [expr {-100000 - 4000 * [next_index waiting]}]
    box values 0 $waiting 0 $waiting
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $size
    dict set parameters l $size
    # The generator refuses units under 2 um, which the kit's rule capm.1 allows down to
    # 1 um, so its floor is lowered to the unit's size and the DRC deck judges the unit.
    dict set parameters wmin [expr {min($size, 2.0)}]
    dict set parameters lmin [expr {min($size, 2.0)}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    rotate [expr {$strip_above ? 270 : 90}]
    if {$mirrored} { sideways }
    lassign [instance list abutment $name] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) / 2}]
    set dy [expr {$y - ($y0 + $y1) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

proc next_unit_name {name side} {
    if {$name eq "dummy"} { return XCdummy[next_index cap_dummy] }
    return XC${name}_$side[next_index $name$side]
}

# the nets of one half: the p names, or their n twins
proc half_net {unit key side} {
    if {$side eq "p" || [dict get $unit $key] eq "vss"} { return [dict get $unit $key] }
    return [dict get $unit ${key}_n]
}

# One half of an array. The top plates reach their tracks by metal4 stubs, and the tracks run
# down to metal3 collectors below the array. The bottom plates drop through via2 and metal2
# stubs to metal1 lines under each row, which metal2 trunks join under the column of
# dummies on the trunks' side. Returns the vss trunk as {u y0 y1}.
proc draw_half {plan side trunk_outer} {
    set ::half_sign [expr {$side eq "p" ? -1 : 1}]
    set body [dict get $plan body]
    set cell_width [dict get $plan cell_width]
    set units [dict get $plan units]
    set via_side [expr {$trunk_outer ? -1 : 1}]

    # units, their top-plate stubs and their bottom-plate vias
    set stubs [dict create]
    set net_name [dict create vss vss]
    foreach unit $units {
        set size [dict get $unit size]
        set half [expr {[um $size] / 2}]
        set cu [dict get $unit u]
        set cy [dict get $unit y]
        set strip_above [expr {[dict get $unit row] % 2 == 0}]
        set outward [expr {$strip_above ? 1 : -1}]
        set name [next_unit_name [dict get $unit name] $side]
        place_unit $name $size [half_x $cu] [half_y $cy] $strip_above [expr {$side eq "n"}]
        set top [half_net $unit top $side]
        set bottom [half_net $unit bottom $side]
        dict set net_name [dict get $unit top] $top
        dict set net_name [dict get $unit bottom] $bottom

        set plate_edge [expr {$half - $::plate_inset}]
        if {$top eq "vss"} {
            # a dummy's top plate is tied to its own strip
            half_rect metal4 [expr {$cu - $::stub_width / 2}] [expr {$cy + $outward * $plate_edge}] \
                [expr {$cu + $::stub_width / 2}] [expr {$cy + $outward * ($half + $::strip_inner + 20)}]
        } else {
            set track [dict get $unit track]
            set toward [expr {$track > $cu ? 1 : -1}]
            half_rect metal4 [expr {$cu + $toward * $plate_edge}] [expr {$cy - $::stub_width / 2}] \
                [expr {$track + $toward * $::track_width / 2}] [expr {$cy + $::stub_width / 2}]
        }

        set via_u [expr {$cu + $via_side * min(200, $half - 40)}]
        set via_y [expr {$cy + $outward * ($half + $::via2_inset)}]
        half_via via2 $via_u $via_y
        dict lappend stubs [list [dict get $unit row] [dict get $unit bottom]] [list $via_u $via_y]
    }

    # metal1 lines under each row, one a bottom net, spread over the units' height, since
    # lines side by side would couple the bottom plates
    set centres [dict get $plan centres]
    set line_y [dict create]
    set row 0
    foreach nets [dict get $plan row_nets] {
        set count [llength $nets]
        set pitch [expr {$count > 1 ? min($::line_pitch_most, ($body - [um 0.8]) / ($count - 1)) : 0}]
        set index 0
        foreach net $nets {
            set y [expr {[lindex $centres $row] + int(round(($index - ($count - 1) / 2.0) * $pitch))}]
            dict set line_y [list $row $net] $y
            dict lappend net_rows $net $row
            incr index
        }
        incr row
    }

    # metal2 trunks under the column nearest the trunks' side, vss at the edge
    set trunk_nets {}
    dict for {net rows} $net_rows {
        if {[llength $rows] > 1} { lappend trunk_nets $net }
    }
    set trunk_nets [concat [lsearch -all -inline $trunk_nets vss] [lsort [lsearch -all -inline -not $trunk_nets vss]]]
    set trunk_u [dict create]
    set index 0
    foreach net $trunk_nets {
        if {$trunk_outer} {
            set u [expr {[dict get $plan outer_edge] - $::trunk_width - $index * $::trunk_pitch}]
        } else {
            set u [expr {$::plate_gap / 2 + $::trunk_width + $index * $::trunk_pitch}]
        }
        dict set trunk_u $net $u
        incr index
    }
    if {[llength $trunk_nets] > 0} {
        set last [dict get $trunk_u [lindex $trunk_nets end]]
        set column [expr {$trunk_outer ? 0 : [dict get $plan columns] - 1}]
        set centre [expr {[lindex [dict get $plan column_inner] $column] + $cell_width / 2}]
        set via_u [expr {$centre + $via_side * min(200, $body / 2 - 40)}]
        if {abs($via_u - $last) < $::trunk_width / 2 + 32 + 28} {
            error "the trunks reach the bottom-plate vias of the units above them"
        }
    }

    # stubs to the lines
    dict for {key places} $stubs {
        lassign $key row net
        set y [dict get $line_y [list $row $net]]
        foreach place $places {
            lassign $place u via_y
            half_rect metal2 [expr {$u - 30}] [expr {min($y, $via_y)}] [expr {$u + 30}] [expr {max($y, $via_y)}]
            half_via via1 $u $y
            dict lappend line_reach [list $row $net] $u
        }
    }
    dict for {key reach} $line_reach {
        lassign $key row net
        set y [dict get $line_y $key]
        if {[dict exists $trunk_u $net]} {
            lappend reach [dict get $trunk_u $net]
            half_via via1 [dict get $trunk_u $net] $y
        }
        if {$net eq "vss" && $::main_array} { lappend reach [expr {-$::shift_u}] }
        set u0 [tcl::mathfunc::min {*}$reach]
        set u1 [tcl::mathfunc::max {*}$reach]
        half_rect metal1 [expr {$u0 - 32}] [expr {$y - $::line_width / 2}] [expr {$u1 + 32}] [expr {$y + $::line_width / 2}]
        set line_place($net) [list $u0 $y]
    }
    dict for {net u} $trunk_u {
        set ys [lmap row [dict get $net_rows $net] { dict get $line_y [list $row $net] }]
        half_rect metal2 [expr {$u - $::trunk_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 32}] \
            [expr {$u + $::trunk_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 32}]
        set trunk_span($net) [list $u [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }

    # metal4 tracks in the gaps, down to metal3 collectors below the array
    set track_nets [dict create]
    dict for {key u} [dict get $plan track_at] {
        dict lappend track_nets [lindex $key 1] [list $u [dict get $plan track_top $key]]
    }
    set first [expr {$::plate_rim - $::capm_clearance - $::collector_width / 2}]
    set index 0
    dict for {net tracks} $track_nets {
        set places [lmap track $tracks { lindex $track 0 }]
        if {[llength $tracks] > 1} {
            set y [expr {$first - $index * $::collector_pitch}]
            set u0 [tcl::mathfunc::min {*}$places]
            set u1 [tcl::mathfunc::max {*}$places]
            half_rect metal3 [expr {$u0 - 42}] [expr {$y - $::collector_width / 2}] [expr {$u1 + 42}] [expr {$y + $::collector_width / 2}]
            foreach track $tracks {
                lassign $track u top
                half_rect metal4 [expr {$u - $::track_width / 2}] [expr {$y - 33}] [expr {$u + $::track_width / 2}] $top
                half_via via3 $u $y
            }
            half_label [dict get $net_name $net] metal3 $u0 $y
            incr index
        } else {
            lassign [lindex $tracks 0] u top
            half_rect metal4 [expr {$u - $::track_width / 2}] 0 [expr {$u + $::track_width / 2}] $top
            half_label [dict get $net_name $net] metal4 $u [expr {$top / 2}]
        }
    }

    # labels of the bottom nets, vss once
    foreach net [dict keys $net_rows] {
        if {$net eq "vss" && ($side ne "p" || !$::main_array)} continue
        if {[dict exists $trunk_u $net]} {
            lassign $trunk_span($net) u y0 y1
            half_label [dict get $net_name $net] metal2 $u [expr {($y0 + $y1) / 2}]
        } else {
            lassign $line_place($net) u y
            half_label [dict get $net_name $net] metal1 $u $y
        }
    }
    if {[info exists trunk_span(vss)]} { return $trunk_span(vss) }
    return ""
}

# the substrate tap, an nmos shorted under metal1, whose guard ring ties the substrate to
# vss where it would otherwise float in the extraction
proc substrate_tap {x y} {
    box values $x $y $x $y
    set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set parameters w 1
    dict set parameters l 0.15
    dict set parameters nf 1
    dict set parameters viagl 100
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMsubstrate_tap {*}$parameters
    lassign [instance list abutment XMsubstrate_tap] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) / 2}]
    set dy [expr {$y - ($y0 + $y1) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    # one sheet over the ring's metal1, the source, the drain and the gate contacts
    rect metal1 [expr {$x - 181}] [expr {$y - 252}] [expr {$x + 67}] [expr {$y + 252}]
}

proc finish_arrays {} {
    set main ""
    foreach array $::arrays {
        set plan [plan_array $array]
        if {$main eq ""} {
            set main $plan
            set ::main_array 1
            set ::shift_u 0
            set ::shift_y 0
        } else {
            set ::main_array 0
            set ::shift_u [expr {[dict get $main outer_edge] + $::array_gap - $::plate_gap / 2}]
            set ::shift_y [expr {[dict get $main top] - [dict get $plan top]}]
        }
        foreach side {p n} {
            set vss_trunk [draw_half $plan $side $::main_array]
            if {$::main_array} {
                set main_vss($side) $vss_trunk
                continue
            }
            # a further array's vss trunk joins the main array's by a metal2 bridge
            if {$vss_trunk eq "" || $main_vss($side) eq ""} { error "an array has no vss trunk to join" }
            lassign $vss_trunk u y0 y1
            lassign $main_vss($side) main_u main_y0 main_y1
            set y [expr {(max($y0 + $::shift_y, $main_y0) + min($y1 + $::shift_y, $main_y1)) / 2}]
            set ::half_sign [expr {$side eq "p" ? -1 : 1}]
            set x0 [expr {$::half_sign * $main_u}]
            set x1 [half_x $u]
            rect metal2 $x0 [expr {$y - $::trunk_width / 2}] $x1 [expr {$y + $::trunk_width / 2}]
        }
    }

    # the tap stands on the spine under the bottom row, whose only line is vss
    if {[lindex [dict get $main row_nets] 0] ne "vss"} { error "the bottom row holds more than dummies" }
    substrate_tap 0 [lindex [dict get $main centres] 0]

    select top cell
    gds write build/layout/$::cell.gds
}
