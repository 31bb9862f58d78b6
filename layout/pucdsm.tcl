source [file join [file dirname [info script]] rows.tcl]

foreach leaf {bias ota1 caps1 ota2 caps2 comp clkgen} {
    gds read build/layout/$leaf.gds
}
start_cell pucdsm

# Each leaf's origin lands on the given point in um, and v turns it upside down.
set origins [dict create]
proc place {name leaf x y {orientation 0}} {
    box values 0 0 0 0
    if {$orientation eq "0"} {
        getcell $leaf child 0 0 parent [um $x] [um $y]
    } else {
        getcell $leaf $orientation child 0 0 parent [um $x] [um $y]
    }
    select cell [lindex [what -list] 2 0]
    identify $name
    select clear
    dict set ::origins $name [list $x $y $orientation $leaf]
}

# a leaf pin in the top cell's um, from the label that the leaf's script drew
proc pin {name net} {
    lassign [dict get $::origins $name] x y orientation leaf
    load $leaf
    select top cell
    findlabel $net
    lassign [box values] x0 y0 x1 y1
    load pucdsm
    set px [expr {($x0 + $x1) / 400.0}]
    set py [expr {($y0 + $y1) / 400.0}]
    if {$orientation eq "v"} { set py [expr {-$py}] }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc pin_x {name net} { lindex [pin $name $net] 0 }
proc pin_y {name net} { lindex [pin $name $net] 1 }

# Magic's via4 is drawn with its metal4 enclosure, 1.18 um, and writes the 0.8 um cut inside.
proc via4 {x y} {
    rect metal5 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

# a strap of width w um along a path of points in um
proc strap {layer w points} {
    set half [expr {[um $w] / 2}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {[um [expr {min($x0, $x1)}]] - $half}] [expr {[um [expr {min($y0, $y1)}]] - $half}] \
            [expr {[um [expr {max($x0, $x1)}]] + $half}] [expr {[um [expr {max($y0, $y1)}]] + $half}]
    }
}

# a signal wire: metal5 at its minimum width, the lower metals with margin over theirs
proc wire {layer points} {
    strap $layer [expr {$layer eq "metal5" ? 1.6 : 0.4}] $points
}

proc box_um {layer x0 y0 x1 y1} {
    rect $layer [um $x0] [um $y0] [um $x1] [um $y1]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# vias from one metal up to another at a point in um
proc stack {x y from to} {
    set x [um $x]
    set y [um $y]
    if {$from <= 1 && $to >= 2} { via1 $x $y }
    if {$from <= 2 && $to >= 3} { via2 $x $y }
    if {$from <= 3 && $to >= 4} { via3 $x $y }
    if {$from <= 4 && $to >= 5} { via4 $x $y }
}

# A wire through points given as metal x y: each leg is drawn on the metal of the point it
# reaches, and vias join the metals where they change.
proc route {points} {
    lassign [lrange $points 0 2] layer x y
    foreach {next next_x next_y} [lrange $points 3 end] {
        if {$next != $layer} { stack $x $y [expr {min($layer, $next)}] [expr {max($layer, $next)}] }
        if {$next_x != $x || $next_y != $y} { wire metal$next [list $x $y $next_x $next_y] }
        lassign [list $next $next_x $next_y] layer x y
    }
}

# floorplan
place caps1 caps1 170 91 v
place ota1 ota1 170 105
place clkgen clkgen 56 110
place bias bias 56 230
place caps2 caps2 320 140 v
place ota2 ota2 320 150
place xcalcomp comp 245 360
place xquantizer comp 320 360

set width 400
set height 496

# A port is a strap reaching the outline with its label on it: on metal3 1 um wide for the
# minimum width with margin and 4 um long to leave room for the wire that meets it.
proc edge_port {net side position {layer metal3} {w 1}} {
    set inner [expr {max(4, $w / 2.0 + 1)}]
    set outer [expr {$w / 2.0}]
    switch $side {
        left { set points [list $outer $position $inner $position] }
        right { set points [list [expr {$::width - $outer}] $position [expr {$::width - $inner}] $position] }
        top { set points [list $position [expr {$::height - $outer}] $position [expr {$::height - $inner}]] }
        bottom { set points [list $position $outer $position $inner] }
    }
    strap $layer $w $points
    label $net c $layer
}

# supplies
# The supplies run on metal5, which the leaves leave free. From its port to the farthest OTA
# avdd's 0.28 mA drops under 0.4 mV on 6 um of metal5, and vss, whose port is farther away,
# is 8 um wide for the same; both carry under 0.05 mA a um, far below metal5's
# electromigration limit. dvdd's 3 um strap from the left edge takes clkgen's peaks of a few
# mA with under 2 mV.
set avdd_x 125
set avdd_row 301
set avdd_upper_row 452
edge_port avdd top $avdd_x metal5 6
strap metal5 6 [list $avdd_x 493 $avdd_x $avdd_row]
strap metal5 6 [list [pin_x bias avdd] $avdd_row [pin_x ota2 avdd] $avdd_row]
strap metal5 4 [list $avdd_x $avdd_upper_row [pin_x xquantizer avdd] $avdd_upper_row]
foreach leaf {bias ota1 ota2} { stack [pin_x $leaf avdd] $avdd_row 4 5 }
foreach leaf {ota1 xcalcomp xquantizer} { stack [pin_x $leaf avdd] $avdd_upper_row 4 5 }

set vss_x 385
set vss_row 241
set vss_upper_row 425
set clkgen_vss_x [pin_x clkgen vss]
edge_port vss top $vss_x metal5 8
strap metal5 8 [list $vss_x 492 $vss_x $vss_row 57.8 $vss_row]
strap metal5 4 [list $vss_x $vss_upper_row [pin_x xcalcomp vss] $vss_upper_row]
strap metal5 3 [list 57.8 $vss_row 57.8 191 $clkgen_vss_x 191]
foreach leaf {bias ota1 ota2} { stack [pin_x $leaf vss] $vss_row 4 5 }
foreach leaf {xcalcomp xquantizer} { stack [pin_x $leaf vss] $vss_upper_row 4 5 }
stack $clkgen_vss_x 191 4 5
# caps1's vss, which carries no current, hangs from the bottom of clkgen's vss trunk
route [list 4 $clkgen_vss_x 114 5 $clkgen_vss_x 32.2 5 29 32.2 4 29 27.4 3 30.6 27.4 3 30.6 24.2]
stack 30.5 24.2 2 3
box_um metal2 30.33 21.19 30.67 24.4
# caps2's vss through ota2's trunk
box_um metal2 249.71 120.23 250.05 142.8
route {2 249.88 142.6 3 248.2 142.6 4 248.2 147.4 3 335.4 147.4 4 335.4 151.4 4 336.2 151.4}

set dvdd_row 150
set dvdd_channel_x 108.8
edge_port dvdd left $dvdd_row metal5 3
strap metal5 3 [list 1.5 $dvdd_row $dvdd_channel_x $dvdd_row]
stack [pin_x clkgen dvdd] $dvdd_row 4 5
stack $dvdd_channel_x $dvdd_row 4 5
# dvdd of the two OTAs feeds a few switch drivers, so 0.6 um branches drop well under 1 mV.
# Their run up the channel left of ota1 lies nearest ota1, where it screens the phases in
# the channel from x1p's output plates at ota1's left edge.
strap metal4 0.8 [list $dvdd_channel_x 109 $dvdd_channel_x 385.9]
strap metal3 0.6 [list $dvdd_channel_x 385.9 127 385.9]
strap metal3 0.6 [list $dvdd_channel_x 168.2 281 168.2]
foreach {x y} [list $dvdd_channel_x 385.9 $dvdd_channel_x 168.2 281 168.2] { stack $x $y 3 4 }
route {4 281 168.2 4 281 161.9 3 281 161.9}

# integrator 1 summing nodes
# Each leaves its caps1 tab on metal4 and climbs on metal5 to its ota1 trunk. Where it
# passes over ota1's phase wires a metal4 vss plate lies under it, tied up through a vss
# guard beside it to the vss strap.
foreach {net tab x trunk guard shield_x0 shield_x1} {
    sump 157.43 147 163.4 143 142.4 148.8
    sumn 182.57 193 176.6 197 191.2 197.6
} {
    route [list 4 $tab 92.3 4 $tab 100.6 4 $x 100.6 5 $x 197 5 $trunk 197 4 $trunk 197]
    box_um metal4 $shield_x0 166.8 $shield_x1 187
    route [list 4 $guard 183 5 $guard 241]
}

# integrator 1 inputs
foreach {net x} {vinp 167.6 vinn 172.4} {
    edge_port $net bottom $x
    route [list 3 $x 4 5 $x 164.2 3 $x 164.2]
}

# references
foreach {net x ota1_y ota2_y ota2_x} {
    vrefp 178.4 189.1 169.4 293.8
    vrefn 181.6 190.3 170.6 300.2
} {
    edge_port $net bottom $x
    route [list 3 $x 4 5 $x $ota1_y 3 $x $ota1_y]
    route [list 5 $x $ota2_y 3 $x $ota2_y 3 $ota2_x $ota2_y 4 $ota2_x [expr {$ota2_y - 17.1}] 3 $ota2_x [expr {$ota2_y - 17.1}]]
}

# x1 to ota2
# The pair runs along the gap under ota1 and climbs mirrored about ota2's axis, and x1p
# doubles back under caps2 to match x1n's length.
route {4 169.4 109.8 4 169.4 96.6 3 319 96.6 4 319 98.2 3 262 98.2 5 262 188.8 3 262 188.8 3 270.6 188.8}
route {4 170.6 109.8 4 170.6 99.4 3 378 99.4 5 378 190 3 378 190 3 368.8 190}
# x1 to the calibration comparator
route {4 169.4 287 4 169.4 313.2 5 244.4 313.2 5 244.4 319.2 5 240.6 319.2 5 240.6 376 5 238.4 376
    5 238.4 385 4 238.4 385}
route {4 170.6 287 4 170.6 310 5 249.4 310 5 249.4 376 5 251.6 376 5 251.6 385 4 251.6 385}

# x2 to caps2, ota1 and the quantizer
box_um metal2 250.91 121.58 251.25 142
route {2 251.08 141.8 3 254 141.8 3 254 144.6 3 317 144.6 4 317 158.4}
box_um metal2 388.75 121.58 389.09 142
route {2 388.92 141.8 3 386 141.8 3 386 144.6 3 323 144.6 4 323 159.6}
route {3 142.6 164.2 4 142.6 150.6 3 250.6 150.6 4 250.6 144.6 3 254 144.6}
route {3 197.4 164.2 4 197.4 151.8 3 255 151.8 4 255 148.6 3 323 148.6 4 323 148.6}
route {4 317 331 5 317 371.4 5 313.4 371.4 5 313.4 385 4 313.4 385}
route {4 323 331 5 323 371.4 5 326.6 371.4 5 326.6 385 4 326.6 385}

# integrator 2 summing nodes
route {4 313.61 141.3 4 313.61 145 5 313.61 157 5 319.4 157 4 319.4 157}
route {4 326.39 141.3 4 326.39 145 5 326.39 160.4 5 320.6 160.4 4 320.6 160.4}

# ota1's phases from clkgen
# Each comes in on the row of its own ota1 track and joins the track's left end, since
# ota1's left half is crossed by x1p's tracks.
route {4 65.6 179.4 5 115.4 179.4 5 115.4 179.7 3 115.4 179.7}
foreach {net x feeder_y column} {
    p1b 44.2 145.8 106.8
    p2ei 63.4 158.6 105.8
    rp 33.8 113.8 102.8
} {
    lassign [pin ota1 $net] track_x track_y
    route [list 3 $x [pin_y clkgen $net] 4 $x $feeder_y 3 $column $feeder_y 4 $column $track_y \
        3 $track_x $track_y]
}
route {4 57.2 197.36 4 57.2 198.6 4 56.2 198.6 4 56.2 196.2 3 128.2 196.2 4 128.2 184.51 3 128.2 184.51}
route {3 69 137.32 4 69 184.2 3 126.6 184.2 3 126.6 185.8 3 130.6 185.8}
# p2eib and rnb wind between clkgen's own metal4
route {3 74.6 111.2 4 74.6 136.2 4 76.2 136.2 4 76.2 146.6 4 77 146.6 4 77 152.2 4 77.8 152.2 4 77.8 161
    4 78.6 161 4 78.6 237 3 133.8 237}
route {3 41.8 111.2 4 41.8 161 4 42.6 161 4 42.6 182.6 3 115.4 182.6 4 115.4 241.77 3 115.4 241.77}
route {3 90.6 110.4 4 90.6 185.8 3 118.6 185.8 4 118.6 238.17 3 118.6 238.17}
route {3 77.8 111.2 4 77.8 145 4 78.6 145 4 78.6 150.6 4 79.4 150.6 4 79.4 159.4 4 80.2 159.4
    4 80.2 239.4 3 121.8 239.4}

# ota2's phases through ota1's tracks
foreach {net x riser} {p2 212.6 240 p2b 209.4 242} {
    set y [pin_y ota1 $net]
    lassign [pin ota2 $net] end_x end_y
    route [list 3 $x $y 3 $riser $y 4 $riser $end_y 3 $end_x $end_y]
}
# The resets enter ota2's tracks from the left, clear of its summing tracks.
foreach {net x column} {rn 228.4 286.2 rnb 225.2 287.2 rp 222 288.2 rpb 218.9 289.2} {
    set y [pin_y ota1 $net]
    lassign [pin ota2 $net] end_x end_y
    route [list 3 $x $y 3 $column $y 4 $column $end_y 3 $end_x $end_y]
}

# ota2's other phases and the strobes
# They climb beside the bias cell and in the channel left of ota1, cross ota1 above its
# integrator nets, and come down the channel right of ota1.
set top_row [dict create p1s 327.4 p1sb 328.4 p1e 329.4 p2e 330.4 p1eb 331.4 p2eb 332.4 \
    strc 333.4 strq 334.4]
set channel_b [dict create p1s 259 p1sb 260 p1e 261 p2e 262 p1eb 263 p2eb 264 \
    strc [pin_x xcalcomp clk] strq 258]
foreach {net x feeder_y column} {
    strq 34.6 212.2 90
    p1eb 38.9 213.4 92
    p1sb 48 214.6 94
    p2eb 75 215.8 93
    strc 85 217.0 91
} {
    route [list 3 $x [pin_y clkgen $net] 4 $x $feeder_y 3 $column $feeder_y \
        4 $column [dict get $top_row $net]]
}
# p2e leaves its pad to the right, where its metal4 column is free
route [list 3 85.85 136.52 3 87.4 136.52 4 87.4 218.2 3 95 218.2 4 95 [dict get $top_row p2e]]
# p1s on metal5 under clkgen's own wires
route [list 3 59.4 110.4 4 59.4 112.2 4 61 112.2 5 100.6 112.2 4 100.6 [dict get $top_row p1s]]
# p1e to both OTAs
route [list 3 27.4 136.52 4 27.4 148.2 3 104.8 148.2 4 104.8 [dict get $top_row p1e]]
route [list 4 116.6 233.57 4 116.6 [dict get $top_row p1e] 3 116.6 [dict get $top_row p1e]]
foreach {net start} {strq 90 strc 91 p1eb 92 p2eb 93 p1sb 94 p2e 95 p1s 100.6 p1e 104.8} {
    set row [dict get $top_row $net]
    set end [dict get $channel_b $net]
    route [list 4 $start $row 3 $end $row 4 $end $row]
}
# strobes to the comparators' clock trunks
set x [pin_x xcalcomp clk]
wire metal4 [list $x [dict get $top_row strc] $x 368.2]
set x [pin_x xquantizer clk]
set column [dict get $channel_b strq]
route [list 4 $column [dict get $top_row strq] 4 $column 466 3 $x 466 4 $x 466 4 $x 427.5]
foreach net {p1s p1sb} {
    lassign [pin ota2 $net] end_x end_y
    set x [dict get $channel_b $net]
    route [list 4 $x [dict get $top_row $net] 4 $x $end_y 3 $end_x $end_y]
}
# p1eb to ota1's trunk
set x [dict get $channel_b p1eb]
route [list 4 $x [dict get $top_row p1eb] 4 $x 230 3 [pin_x ota1 p1eb] 230 4 [pin_x ota1 p1eb] 230]
# The early phases enter ota2's trunks from the sides on free rows, since every way in from
# above crosses a track of one of ota2's outputs. p1eb and p2eb go round over ota2's top.
foreach {net row trunk_top} {p1e 227.7 218.4 p2e 236.8 225.6} {
    set x [dict get $channel_b $net]
    set trunk [pin_x ota2 $net]
    route [list 4 $x [dict get $top_row $net] 4 $x $row 3 $trunk $row 4 $trunk $trunk_top]
}
foreach {net turn_y side row trunk_top} {p1eb 352.6 382.5 227.7 219.6 p2eb 353.8 383.5 236.8 226.8} {
    set x [dict get $channel_b $net]
    set trunk [pin_x ota2 $net]
    route [list 4 $x [dict get $top_row $net] 4 $x $turn_y 3 $side $turn_y 4 $side $row 3 $trunk $row \
        4 $trunk $trunk_top]
}
# vss shields under the x1 risers and under the x2 risers
box_um metal4 238.6 326.2 251.4 335.6
box_um metal4 250.8 334.8 255.4 336.2
wire metal4 {255.2 335.2 255.2 362.3}
# The x1 risers climb between vss strips, which keep strc's climb beside them off x1p, and
# a vss strip down from the vss strap screens the phases in the right channel from x2p's
# plates at ota2's top left corner.
box_um metal4 238.6 335.6 239.2 366.9
box_um metal4 250.8 335.6 251.4 366.9
route {5 266.6 244.2 4 266.6 244.2 4 266.6 351}
box_um metal4 315.2 351.2 324.8 355.2
box_um metal4 319.6 355.2 320.4 366.9
# vss shields over the comparators' clock tracks
foreach {x0 x1 via_x} {238.6 251.4 245 315.2 324.8 320} {
    box_um metal4 $x0 366.9 $x1 370.6
    stack $via_x 370.27 3 4
}

# integrator 1 capacitors, p side
# cgp_top
route {4 28.13 22.3 4 28.13 25.8 4 28.72 25.8 5 153.8 25.8 5 153.8 166.6 5 155 166.6 4 155 166.6}
# cgp_bot
box_um metal2 25.72 17.18 26 18.2
box_um metal2 20.1 17.9 26 18.2
stack 20.5 18.05 2 3
route {3 19 18.05 3 20.2 18.05 4 20.2 144.2 3 147.4 144.2 4 147.4 164.25 3 147.4 164.25}
# cip
box_um metal2 33.03 8 33.37 32.8
route {2 33.2 8.2 3 31.4 8.2 4 31.4 136.2 4 32.2 136.2 4 32.2 166.6 3 137 166.6 4 137 198.71 3 137 198.71}
# csp_bot
box_um metal2 33.63 70.37 33.97 93.2
route {2 33.8 93 3 55.4 93 3 55.4 93.8 3 96.2 93.8 4 96.2 152.2 3 153 152.2 4 153 158.6 4 152.6 158.6}
box_um metal4 152.38 158.4 152.82 159.25
# csp_top
box_um metal4 119.56 92.83 122.39 94
route {4 121.8 94.2 5 121.8 185.8 5 125 185.8 5 125 198.71 3 125 198.71}

# integrator 1 capacitors, n side
# cgn_top
route {4 311.87 22.3 4 311.87 26 4 312.46 26 5 312.46 3.4 5 186.2 3.4 5 186.2 166.6 5 185 166.6 4 185 166.6}
# cgn_bot
box_um metal2 314 17.18 314.28 18.2
box_um metal2 314 17.9 319.9 18.2
stack 319.5 18.05 2 3
route {3 319.5 18.05 3 320.2 18.05 4 320.2 19.4 5 320.2 29.6 5 246 29.6 5 246 145.4 3 190.6 145.4
    4 190.6 164.25 3 190.6 164.25}
# cin
box_um metal2 306.62 8 306.98 32.8
route {2 306.8 8.2 3 304.2 8.2 5 201.4 8.2 5 201.4 198.71 3 201.4 198.71}
# csn_bot
box_um metal2 306.03 70.37 306.37 93.2
route {2 306.2 93 3 284.2 93 3 284.2 93.8 3 244 93.8 4 244 144.2 3 187.4 144.2 4 187.4 159.4}
# csn_top
box_um metal4 217.61 92.83 220.44 94
route {4 218.2 94.2 5 214.6 94.2 5 214.6 195.4 4 214.6 198.71 3 214.6 198.71}

# integrator 2 capacitors
# csp_top
box_um metal4 294.27 110.4 294.61 111.22
route {4 294.6 110.6 4 269 110.6 4 269 105 4 268.2 105 4 268.2 102.6 4 269 102.6 4 269 99.4 5 278.6 99.4
    5 278.6 195.4 5 285 195.4 5 285 198.6 4 285 199.56 3 285 199.56}
# csn_top
box_um metal4 345.4 142.53 346.8 143.6
route {4 346.6 143.4 4 346.6 201.96 3 346.6 201.96}
# csp_bot
box_um metal2 250.31 122.93 250.65 146
route {2 250.48 145.8 3 273.8 145.8 4 273.8 200.76 3 273.8 200.76}
# csn_bot
box_um metal2 389.35 122.93 389.69 142.8
route {2 389.52 142.6 3 390.6 142.6 3 390.6 143.4 4 390.6 147.4 3 369 147.4 4 369 203.16 3 369 203.16}
# cdp_top and cdn_top
box_um metal4 307.06 141.83 308.4 142.8
route {4 308.2 142.6 4 308.2 163.1 3 308.2 163.1}
box_um metal4 332.62 141.83 334 142.8
route {4 333.8 142.6 4 333.8 165.5 3 333.8 165.5}
# cdp_bot
box_um metal2 304.87 123.2 305.19 123.6
route {2 305 123.4 2 304.2 123.4 2 304.2 143.4 3 301.8 143.4 4 301.8 164.3 3 301.8 164.3}
# caps2's cdn_bot is led out on metal1 under its right edge
box_um metal1 374 124.28 392.5 124.6
box_um metal2 392 124.24 393.4 124.64
stack 392.2 124.44 1 2
route {2 393.1 124.44 3 393.1 124.2 3 395.4 124.2}
route {3 393.1 124.2 4 393 124.2 4 393 145.8 3 357.8 145.8 4 357.8 166.7 3 357.8 166.7}

# bias currents
route {3 56.2 283.4 3 118.6 283.4 4 118.6 288.6}
route {3 62.6 282.16 4 62.6 243 3 231 243 4 231 246.1 3 309.8 246.1 4 309.8 243.6}
route {3 77.9 264 3 101.8 264 4 101.8 421 3 221 421 4 221 421}

# common mode
edge_port vcm bottom 44
route {3 43.4 4.2 4 43.4 5.8 3 17 5.8 4 17 157 3 113 157 4 113 173 3 281.8 173 5 303.8 173 4 303.8 173}

# calibration inputs
edge_port vcalp left 205
route {3 150.6 198.71 4 150.6 205 3 0.5 205}
edge_port vcaln right 315
route {3 189.4 198.71 4 189.4 207 3 246 207 4 246 315 3 399.5 315}

# controls
edge_port clk left 120
route {3 4.2 120 4 4.2 194.6 3 59.4 194.6 4 59.4 199.56 3 59.4 199.56}
edge_port cal_strobe left 126
route {3 2.6 126 4 2.6 175.4 3 35.4 175.4 4 35.4 179.72 3 35.4 179.72}
edge_port cal_mode left 132
route {3 4.2 132.2 2 4.2 132.2 2 5.8 132.2 3 5.8 132.2 3 27.4 132.2 3 27.4 131.4 3 46.4 131.4 4 46.4 133.5}
route {4 46.4 198.9 4 46.4 209.8 3 181 209.8 4 181 225 4 181.4 225}
box_um metal4 181.18 224.8 181.62 225.97
edge_port bitstream left 138
route {3 4.2 137.8 2 4.2 137.8 2 4.2 136.2 3 4.2 136.2 3 25 136.2 3 25 135.4 3 26.6 135.4 4 26.6 111.2 3 26.6 111.2}
edge_port comp_cal top 248.2 metal4 0.4
route {3 248.2 454.62 4 248.2 495.5}
# quantizer decision to clkgen
box_um metal4 29.38 151.98 29.82 153.2
route {4 29.6 153 4 29.8 153 4 29.8 158.6 4 30.6 158.6 4 30.6 453.8 3 321.8 453.8 3 321.8 454.6}
# integrator reset to ota2
route {4 117.8 239.4 4 120.2 239.4 4 120.2 219.4 3 283.4 219.4 4 283.4 175.76 3 283.4 175.76}
# ota1's controls to the top edge
foreach net {int_reset band cal_short dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p_half
        dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n_half} {
    set x [pin_x ota1 $net]
    wire metal4 [list $x 380 $x 495.5]
    edge_port $net top $x metal4 0.4
}

# the benches probe the integrator outputs by these names
foreach {net x y layer} {x1p 262 150 metal5 x1n 378 150 metal5 x2p 280 144.6 metal3 x2n 360 144.6 metal3} {
    box values [expr {[um $x] - 40}] [expr {[um $y] - 40}] [expr {[um $x] + 40}] [expr {[um $y] + 40}]
    label $net c $layer
}

# ports in the schematic's order
set schematic [open circuits/pucdsm.spice]
regexp -line {^\.subckt pucdsm (.*)$} [string map {"\n+" " "} [read $schematic]] -> port_list
close $schematic
set index 1
foreach net $port_list {
    findlabel $net
    port make $index
    incr index
}
foreach net {avdd dvdd} { findlabel $net; port use power; port class bidirectional }
findlabel vss
port use ground
port class bidirectional

select top cell
gds write build/layout/pucdsm.gds
# every other metal is an obstruction, so that the abstract shows the pins alone
lef write build/layout/pucdsm.lef -hide
quit -noprompt
