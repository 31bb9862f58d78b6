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

# channels
set gap_y 98.2
set channel_a {100.6 101.8 102.8 103.8 104.8 105.8 106.8 107.8 108.8}
set channel_b {259 260 261 262 263 264}

# supplies
# Every supply strap is metal5 4 to 6 um wide: avdd's 0.28 mA over 200 um of 6 um metal5
# drops 0.3 mV, and each um carries well under its electromigration limit.
edge_port avdd top 125 metal5 6
strap metal5 6 {125 493 125 301}
strap metal5 6 {54.2 301 314.6 301}
strap metal5 4 {125 452 308.6 452}
foreach x {54.2 159.8 314.6} { stack $x 301 4 5 }
foreach x {159.8 233.6 308.6} { stack $x 452 4 5 }

edge_port vss top 385 metal5 6
strap metal5 6 {385 493 385 241 57.8 241}
strap metal5 4 {385 425 234.8 425}
strap metal5 3 {57.8 241 57.8 191 54.8 191}
foreach x {59 164.6 336.2} { stack $x 241 4 5 }
foreach x {234.8 309.8} { stack $x 425 4 5 }
stack 54.8 191 4 5
# caps1's vss, which carries no current, hangs from the bottom of clkgen's vss trunk
stack 54.8 114 4 5
wire metal5 {54.8 114 54.8 32.2 29 32.2}
stack 29 32.2 4 5
wire metal4 {29 32.2 29 27.4}
stack 29 27.4 3 4
wire metal3 {29 27.4 30.6 27.4 30.6 24.2}
stack 30.5 24.2 2 3
box_um metal2 30.33 21.19 30.67 24.4
# caps2's vss reaches the bottom of ota2's vss trunk
stack 249.88 142.6 2 3
box_um metal2 249.71 120.23 250.05 142.8
wire metal3 {249.88 142.6 248.2 142.6}
stack 248.2 142.6 3 4
wire metal4 {248.2 142.6 248.2 147.4}
stack 248.2 147.4 3 4
wire metal3 {248.2 147.4 335.4 147.4}
stack 335.4 147.4 3 4
wire metal4 {335.4 147.4 335.4 151.4 336.2 151.4}

edge_port dvdd left 150 metal5 3
strap metal5 3 {1.5 150 56 150}
stack 56 150 4 5
# dvdd of the two OTAs feeds a few switch drivers, so a 0.6 um branch drops well under 1 mV.
# Its run up channel a lies nearest ota1, where it screens the phases in the channel from
# x1p's output plates at ota1's left edge.
wire metal4 {56 191.6 56 193}
stack 56 193 3 4
strap metal3 0.6 {56 193 108.8 193}
stack 108.8 193 3 4
strap metal4 0.8 {108.8 109 108.8 385.9}
stack 108.8 385.9 3 4
strap metal3 0.6 {108.8 385.9 127 385.9}
stack 108.8 168.2 3 4
strap metal3 0.6 {108.8 168.2 281 168.2}
stack 281 168.2 3 4
wire metal4 {281 168.2 281 161.9}
stack 281 161.9 3 4

# integrator 1 summing nodes
# Each leaves its caps1 tab on metal4 and climbs on metal5 to its ota1 trunk. Where it
# passes over the phase tracks p1 p1b p2 p2b of ota1 a metal4 vss plate lies under it,
# tied up through a vss guard beside it to the vss strap.
foreach {net tab x trunk guard shield_x0 shield_x1} {
    sump 157.43 147 163.4 143 142.4 148.8
    sumn 182.57 193 176.6 197 191.2 197.6
} {
    wire metal4 [list $tab 92.3 $tab 100.6 $x 100.6]
    stack $x 100.6 4 5
    wire metal5 [list $x 100.6 $x 202 $trunk 202]
    stack $trunk 202 4 5
    box_um metal4 $shield_x0 178.5 $shield_x1 187
    stack $guard 183 4 5
    wire metal5 [list $guard 183 $guard 241]
}

# integrator 1 inputs, straight up from the bottom edge
foreach {net x} {vinp 167.6 vinn 172.4} {
    edge_port $net bottom $x
    stack $x 4 3 5
    wire metal5 [list $x 4 $x 164.2]
    stack $x 164.2 3 5
}

# references: up to ota1's tracks, with a branch to ota2's
foreach {net x ota1_y ota2_y ota2_x} {
    vrefp 178.4 189.1 169.4 293.8
    vrefn 181.6 190.3 170.6 300.2
} {
    edge_port $net bottom $x
    stack $x 4 3 5
    wire metal5 [list $x 4 $x $ota1_y]
    stack $x $ota1_y 3 5
    stack $x $ota2_y 3 5
    wire metal3 [list $x $ota2_y $ota2_x $ota2_y]
    stack $ota2_x $ota2_y 3 4
    wire metal4 [list $ota2_x $ota2_y $ota2_x [expr {$ota2_y - 17.1}]]
    stack $ota2_x [expr {$ota2_y - 17.1}] 3 4
}

# x1 to ota2 along the gap under ota1, mirrored about ota2's axis at x 262 and 378; x1p
# doubles back under caps2 to match x1n's length.
wire metal4 {169.4 109.8 169.4 96.6}
stack 169.4 96.6 3 4
wire metal3 {169.4 96.6 319 96.6}
stack 319 96.6 3 4
wire metal4 {319 96.6 319 98.2}
stack 319 98.2 3 4
wire metal3 {319 98.2 262 98.2}
stack 262 98.2 3 5
wire metal5 {262 98.2 262 188.8}
stack 262 188.8 3 5
wire metal3 {262 188.8 270.6 188.8}
wire metal4 {170.6 109.8 170.6 99.4}
stack 170.6 99.4 3 4
wire metal3 {170.6 99.4 378 99.4}
stack 378 99.4 3 5
wire metal5 {378 99.4 378 190}
stack 378 190 3 5
wire metal3 {378 190 368.8 190}
# x1 to the calibration comparator, up from ota1's trunks
wire metal4 {169.4 287 169.4 325.2}
stack 169.4 325.2 4 5
wire metal5 {169.4 325.2 244.4 325.2 244.4 331.2 238.4 331.2 238.4 385}
stack 238.4 385 4 5
wire metal4 {170.6 287 170.6 322}
stack 170.6 322 4 5
wire metal5 {170.6 322 251.6 322 251.6 385}
stack 251.6 385 4 5

# x2 from ota2's trunks down to caps2 and across to ota1, and up to the quantizer
stack 251.08 141.8 2 3
box_um metal2 250.91 121.58 251.25 142
wire metal3 {251.08 141.8 254 141.8 254 144.6 317 144.6}
stack 317 144.6 3 4
wire metal4 {317 144.6 317 158.4}
stack 388.92 141.8 2 3
box_um metal2 388.75 121.58 389.09 142
wire metal3 {388.92 141.8 386 141.8 386 144.6 323 144.6}
stack 323 144.6 3 4
wire metal4 {323 144.6 323 159.6}
stack 142.6 164.2 3 4
wire metal4 {142.6 164.2 142.6 150.6}
stack 142.6 150.6 3 4
wire metal3 {142.6 150.6 250.6 150.6}
stack 250.6 150.6 3 4
wire metal4 {250.6 150.6 250.6 144.6}
stack 250.6 144.6 3 4
wire metal3 {250.6 144.6 254 144.6}
stack 197.4 164.2 3 4
wire metal4 {197.4 164.2 197.4 151.8}
stack 197.4 151.8 3 4
wire metal3 {197.4 151.8 255 151.8}
stack 255 151.8 3 4
wire metal4 {255 151.8 255 148.6}
stack 255 148.6 3 4
wire metal3 {255 148.6 323 148.6}
stack 323 148.6 3 4
stack 317 331 4 5
wire metal5 {317 331 317 371.4 313.4 371.4 313.4 385}
stack 313.4 385 4 5
stack 323 331 4 5
wire metal5 {323 331 323 371.4 326.6 371.4 326.6 385}
stack 326.6 385 4 5

# integrator 2 summing nodes, from caps2's plates to ota2's trunks
wire metal4 {313.61 141.3 313.61 145}
stack 313.61 145 4 5
wire metal5 {313.61 145 313.61 157 319.4 157}
stack 319.4 157 4 5
wire metal4 {326.39 141.3 326.39 145}
stack 326.39 145 4 5
wire metal5 {326.39 145 326.39 160.4 320.6 160.4}
stack 320.6 160.4 4 5

# ota1's phases from clkgen
# Each comes in on the row of its own ota1 track and joins the track's left end, since
# ota1's left half is crossed by x1p's tracks.
stack 65.6 179.4 4 5
wire metal5 {65.6 179.4 115.4 179.4}
stack 115.4 179.7 3 5
foreach {net pin_x pin_y feeder_y column track_y track_x} {
    p1b 44.2 137.32 145.8 106.8 180.91 117.73
    p2ei 63.4 111.2 158.6 105.8 235.77 130.45
    rp 33.8 111.2 113.8 107.8 240.57 111.37
} {
    stack $pin_x $pin_y 3 4
    wire metal4 [list $pin_x $pin_y $pin_x $feeder_y]
    stack $pin_x $feeder_y 3 4
    wire metal3 [list $pin_x $feeder_y $column $feeder_y]
    stack $column $feeder_y 3 4
    wire metal4 [list $column $feeder_y $column $track_y]
    stack $column $track_y 3 4
    wire metal3 [list $column $track_y [expr {$track_x + 0.4}] $track_y]
}
wire metal4 {57.2 197.36 57.2 198.6 56.2 198.6 56.2 196.2}
stack 56.2 196.2 3 4
wire metal3 {56.2 196.2 128.2 196.2}
stack 128.2 196.2 3 4
wire metal4 {128.2 196.2 128.2 184.5}
stack 128.2 184.51 3 4
stack 69 137.32 3 4
wire metal4 {69 137.32 69 184.2}
stack 69 184.2 3 4
wire metal3 {69 184.2 126.6 184.2 126.6 185.8 130.6 185.8}
stack 74.6 111.2 3 4
wire metal4 {74.6 111.2 74.6 136.2 76.2 136.2 76.2 146.6 77 146.6 77 152.2 77.8 152.2 77.8 161 78.6 161 78.6 237}
stack 78.6 237 3 4
wire metal3 {78.6 237 133.8 237}
stack 41.8 111.2 3 4
wire metal4 {41.8 111.2 41.8 161 42.6 161 42.6 182.6}
stack 42.6 182.6 3 4
wire metal3 {42.6 182.6 115.4 182.6}
stack 115.4 182.6 3 4
wire metal4 {115.4 182.6 115.4 241.8}
stack 115.4 241.77 3 4
stack 90.6 110.4 3 4
wire metal4 {90.6 110.4 90.6 185.8}
stack 90.6 185.8 3 4
wire metal3 {90.6 185.8 118.6 185.8}
stack 118.6 185.8 3 4
wire metal4 {118.6 185.8 118.6 238.2}
stack 118.6 238.17 3 4
stack 77.8 111.2 3 4
wire metal4 {77.8 111.2 77.8 145 78.6 145 78.6 150.6 79.4 150.6 79.4 159.4 80.2 159.4 80.2 239.4}
stack 80.2 239.4 3 4
wire metal3 {80.2 239.4 121.8 239.4}

# ota2's phases that ota1 also takes run on from the right ends of ota1's tracks
foreach {net y x riser top} {p2 184.51 212.6 240 223.02 p2b 185.71 209.4 242 224.22} {
    wire metal3 [list $x $y $riser $y]
    stack $riser $y 3 4
    wire metal4 [list $riser $y $riser $top]
    stack $riser $top 3 4
    wire metal3 [list $riser $top [expr {$riser + 39}] $top]
}
# The resets drop left of ota2's summing tracks and enter their own tracks from the left.
foreach {net y x column bottom track_x} {
    rn 238.17 228.4 286.2 182.96 298.93
    rnb 239.37 225.2 287.2 184.16 302.11
    rp 240.57 222 288.2 185.36 292.57
    rpb 241.77 218.9 289.2 186.56 295.75
} {
    wire metal3 [list $x $y $column $y]
    stack $column $y 3 4
    wire metal4 [list $column $y $column $bottom]
    stack $column $bottom 3 4
    wire metal3 [list $column $bottom [expr {$track_x + 0.4}] $bottom]
}

# ota2's other phases and the strobes cross above everything at the top of ota1: up from
# clkgen beside the bias cell and channel a, over ota1, and down channel b.
foreach {net x y feeder_y column band_y} {
    strq 34.6 190.58 212.2 90 483.6
    p1eb 38.9 137.32 213.4 92 480.6
    p1sb 48 111.2 214.6 94 470.8
    p2eb 75 137.32 215.8 93 481.6
    strc 85 179.72 217.0 91 482.6
} {
    stack $x $y 3 4
    wire metal4 [list $x $y $x $feeder_y]
    stack $x $feeder_y 3 4
    wire metal3 [list $x $feeder_y $column $feeder_y]
    stack $column $feeder_y 3 4
    wire metal4 [list $column $feeder_y $column $band_y]
    stack $column $band_y 3 4
}
# p2e leaves its pad to the right, where its metal4 column is free
wire metal3 {85.85 136.52 87.4 136.52}
stack 87.4 136.52 3 4
wire metal4 {87.4 136.52 87.4 218.2}
stack 87.4 218.2 3 4
wire metal3 {87.4 218.2 95 218.2}
stack 95 218.2 3 4
wire metal4 {95 218.2 95 472.8}
stack 95 472.8 3 4
stack 59.4 110.4 3 4
wire metal4 {59.4 110.4 59.4 112.2 61 112.2}
stack 61 112.2 4 5
wire metal5 {61 112.2 100.6 112.2}
stack 100.6 112.2 4 5
wire metal4 {100.6 112.2 100.6 469.8}
stack 100.6 469.8 3 4
# p1e climbs channel a and reaches ota1's p1e trunk from above
stack 27.4 136.52 3 4
wire metal4 {27.4 136.52 27.4 148.2}
stack 27.4 148.2 3 4
wire metal3 {27.4 148.2 104.8 148.2}
stack 104.8 148.2 3 4
wire metal4 {104.8 148.2 104.8 471.8}
stack 104.8 471.8 3 4
wire metal4 {116.6 233.57 116.6 471.8}
stack 116.6 471.8 3 4
foreach {net start y end} {
    strq 90 483.6 311
    strc 91 482.6 236
    p1eb 92 480.6 263
    p2eb 93 481.6 264
    p1sb 94 470.8 260
    p2e 95 472.8 262
    p1s 100.6 469.8 259
    p1e 104.8 471.8 261
} {
    wire metal3 [list $start $y $end $y]
    stack $end $y 3 4
}
wire metal4 {311 483.6 311 427.7}
wire metal4 {236 482.6 236 427.7}
foreach {net x y track_y track_x} {p1s 259 469.8 220.62 270.91 p1sb 260 470.8 221.82 274.09} {
    wire metal4 [list $x $y $x $track_y]
    stack $x $track_y 3 4
    wire metal3 [list $x $track_y $track_x $track_y]
}
# p1eb also feeds ota1's own p1eb trunk
wire metal4 {263 480.6 263 230}
stack 263 230 3 4
wire metal3 {263 230 223.4 230}
stack 223.4 230 3 4
# The early phases enter ota2's trunks from the sides on free rows, since every way in from
# above crosses a track of one of ota2's outputs. p1eb and p2eb go round over ota2's top.
foreach {net x y row trunk trunk_top} {
    p1e 261 471.8 227.7 308.6 218.4
    p2e 262 472.8 236.8 307.4 225.6
} {
    wire metal4 [list $x $y $x $row]
    stack $x $row 3 4
    wire metal3 [list $x $row $trunk $row]
    stack $trunk $row 3 4
    wire metal4 [list $trunk $row $trunk $trunk_top]
}
foreach {net x y turn_y side row trunk trunk_top} {
    p1eb 263 480.6 352.6 379 227.7 331.4 219.6
    p2eb 264 481.6 353.8 380 236.8 332.6 226.8
} {
    wire metal4 [list $x $y $x $turn_y]
    stack $x $turn_y 3 4
    wire metal3 [list $x $turn_y $side $turn_y]
    stack $side $turn_y 3 4
    wire metal4 [list $side $turn_y $side $row]
    stack $side $row 3 4
    wire metal3 [list $side $row $trunk $row]
    stack $trunk $row 3 4
    wire metal4 [list $trunk $row $trunk $trunk_top]
}
# vss under the x2 risers where p1eb and p2eb cross them, tied to the quantizer's vss trunk
box_um metal4 315.2 351.2 324.8 355.2
wire metal4 {309.8 362.1 309.8 356.4 317 356.4 317 355}

# integrator 1 capacitors
# p side from caps1's left corner
wire metal4 {28.13 22.3 28.13 25.8}
stack 28.72 25.8 4 5
wire metal5 {28.72 25.8 153.8 25.8 153.8 166.6 155 166.6}
stack 155 166.6 4 5
box_um metal2 25.72 17.18 26 18.2
box_um metal2 20.1 17.9 26 18.2
stack 20.5 18.05 2 3
wire metal3 {19 18.05 20.5 18.05}
stack 20.2 18.05 3 4
wire metal4 {20.2 18.05 20.2 144.2}
stack 20.2 144.2 3 4
wire metal3 {20.2 144.2 147.4 144.2}
stack 147.4 144.2 3 4
wire metal4 {147.4 144.2 147.4 164.2}
stack 147.4 164.25 3 4
box_um metal2 33.03 8 33.37 32.8
stack 33.2 8.2 2 3
wire metal3 {33.2 8.2 31.4 8.2}
stack 31.4 8.2 3 4
wire metal4 {31.4 8.2 31.4 136.2 32.2 136.2 32.2 166.6}
stack 32.2 166.6 3 4
wire metal3 {32.2 166.6 137 166.6}
stack 137 166.6 3 4
wire metal4 {137 166.6 137 198.7}
stack 137 198.71 3 4
box_um metal2 33.63 70.37 33.97 93.2
stack 33.8 93 2 3
wire metal3 {33.8 93 55.4 93 55.4 93.8 96.2 93.8}
stack 96.2 93.8 3 4
wire metal4 {96.2 93.8 96.2 152.2}
stack 96.2 152.2 3 4
wire metal3 {96.2 152.2 153 152.2}
stack 153 152.2 3 4
wire metal4 {153 152.2 153 158.6 152.6 158.6}
box_um metal4 152.38 158.4 152.82 159.25
box_um metal4 119.56 92.83 122.39 94
stack 121.8 94.2 4 5
wire metal5 {121.8 94.2 121.8 185.8 125 185.8 125 198.7}
stack 125 198.71 3 5
# n side from caps1's right corner
wire metal4 {311.87 22.3 311.87 26}
stack 312.46 26 4 5
wire metal5 {312.46 26 312.46 3.4 186.2 3.4 186.2 166.6 185 166.6}
stack 185 166.6 4 5
box_um metal2 314 17.18 314.28 18.2
box_um metal2 314 17.9 319.9 18.2
stack 319.5 18.05 2 3
wire metal3 {319.5 18.05 321 18.05}
stack 320.2 18.05 3 4
wire metal4 {320.2 18.05 320.2 19.4}
stack 320.2 19.4 4 5
wire metal5 {320.2 19.4 320.2 29.6 246 29.6 246 145.4}
stack 246 145.4 3 5
wire metal3 {246 145.4 190.6 145.4}
stack 190.6 145.4 3 4
wire metal4 {190.6 145.4 190.6 164.2}
stack 190.6 164.25 3 4
box_um metal2 306.62 8 306.98 32.8
stack 306.8 8.2 2 3
wire metal3 {306.8 8.2 304.2 8.2}
stack 304.2 8.2 3 5
wire metal5 {304.2 8.2 201.4 8.2 201.4 198.7}
stack 201.4 198.71 3 5
box_um metal2 306.03 70.37 306.37 93.2
stack 306.2 93 2 3
wire metal3 {306.2 93 284.2 93 284.2 93.8 244 93.8}
stack 244 93.8 3 4
wire metal4 {244 93.8 244 144.2}
stack 244 144.2 3 4
wire metal3 {244 144.2 187.4 144.2}
stack 187.4 144.2 3 4
wire metal4 {187.4 144.2 187.4 159.4}
box_um metal4 217.61 92.83 220.44 94
stack 218.2 94.2 4 5
wire metal5 {218.2 94.2 214.6 94.2 214.6 195.4}
stack 214.6 195.4 4 5
wire metal4 {214.6 195.4 214.6 198.7}
stack 214.6 198.71 3 4

# integrator 2 capacitors
box_um metal4 294.27 110.4 294.61 111.22
wire metal4 {294.6 110.6 269 110.6 269 105 268.2 105 268.2 102.6 269 102.6 269 99.4}
stack 269 99.4 4 5
wire metal5 {269 99.4 278.6 99.4 278.6 195.4 285 195.4 285 198.6}
stack 285 198.6 4 5
wire metal4 {285 198.6 285 199.56}
stack 285 199.56 3 4
box_um metal4 345.4 142.53 346.8 143.6
wire metal4 {346.6 143.4 346.6 201.96}
stack 346.6 201.96 3 4
box_um metal2 250.31 122.93 250.65 146
stack 250.48 145.8 2 3
wire metal3 {250.48 145.8 273.8 145.8}
stack 273.8 145.8 3 4
wire metal4 {273.8 145.8 273.8 200.76}
stack 273.8 200.76 3 4
box_um metal2 389.35 122.93 389.69 142.8
stack 389.52 142.6 2 3
wire metal3 {389.52 142.6 390.6 142.6 390.6 143.4}
stack 390.6 143.4 3 4
wire metal4 {390.6 143.4 390.6 147.4}
stack 390.6 147.4 3 4
wire metal3 {390.6 147.4 369 147.4}
stack 369 147.4 3 4
wire metal4 {369 147.4 369 203.16}
stack 369 203.16 3 4
box_um metal4 307.06 141.83 308.4 142.8
wire metal4 {308.2 142.6 308.2 163.1}
stack 308.2 163.1 3 4
box_um metal4 332.62 141.83 334 142.8
wire metal4 {333.8 142.6 333.8 165.5}
stack 333.8 165.5 3 4
box_um metal2 304.87 123.2 305.19 123.6
wire metal2 {305 123.4 304.2 123.4 304.2 143.4}
stack 304.2 143.4 2 3
wire metal3 {304.2 143.4 301.8 143.4}
stack 301.8 143.4 3 4
wire metal4 {301.8 143.4 301.8 164.3}
stack 301.8 164.3 3 4
# caps2's cdn_bot is led out on metal1 under its right edge
box_um metal1 374 124.28 392.5 124.6
box_um metal2 392 124.24 393.4 124.64
stack 392.2 124.44 1 2
stack 393.1 124.44 2 3
wire metal3 {393.1 124.44 393.1 124.2 395.4 124.2}
stack 393.1 124.2 3 4
wire metal4 {393 124.2 393 145.8}
stack 393 145.8 3 4
wire metal3 {393 145.8 357.8 145.8}
stack 357.8 145.8 3 4
wire metal4 {357.8 145.8 357.8 166.7}
stack 357.8 166.7 3 4

# bias currents
wire metal3 {56.2 283.4 118.6 283.4}
stack 118.6 283.4 3 4
wire metal4 {118.6 283.4 118.6 288.6}
stack 62.6 282.16 3 4
wire metal4 {62.6 282.16 62.6 243}
stack 62.6 243 3 4
wire metal3 {62.6 243 231 243}
stack 231 243 3 4
wire metal4 {231 243 231 246.1}
stack 231 246.1 3 4
wire metal3 {231 246.1 309.8 246.1}
stack 309.8 246.1 3 4
wire metal4 {309.8 246.1 309.8 243.6}
wire metal3 {77.9 264 101.8 264}
stack 101.8 264 3 4
wire metal4 {101.8 264 101.8 421}
stack 101.8 421 3 4
wire metal3 {101.8 421 221 421}
stack 221 421 3 4

# common mode
stack 43.4 4.2 3 4
edge_port vcm bottom 44
wire metal4 {43.4 4.2 43.4 5.8}
stack 43.4 5.8 3 4
wire metal3 {43.4 5.8 17 5.8}
stack 17 5.8 3 4
wire metal4 {17 5.8 17 157}
stack 17 157 3 4
wire metal3 {17 157 113 157}
stack 113 157 3 4
wire metal4 {113 157 113 173}
stack 113 173 3 4
wire metal3 {113 173 281.8 173}
stack 281.8 173 3 5
wire metal5 {281.8 173 303.8 173}
stack 303.8 173 4 5

# calibration inputs, through free metal3 rows above ota1's input pins
edge_port vcalp left 205
stack 150.6 198.71 3 4
wire metal4 {150.6 198.7 150.6 205}
stack 150.6 205 3 4
wire metal3 {150.6 205 0.5 205}
edge_port vcaln right 315
stack 189.4 198.71 3 4
wire metal4 {189.4 198.7 189.4 207}
stack 189.4 207 3 4
wire metal3 {189.4 207 246 207}
stack 246 207 3 4
wire metal4 {246 207 246 315}
stack 246 315 3 4
wire metal3 {246 315 399.5 315}

# controls
edge_port clk left 120
stack 4.2 120 3 4
wire metal4 {4.2 120 4.2 194.6}
stack 4.2 194.6 3 4
wire metal3 {4.2 194.6 59.4 194.6}
stack 59.4 194.6 3 4
wire metal4 {59.4 194.6 59.4 199.56}
stack 59.4 199.56 3 4
edge_port cal_strobe left 126
stack 2.6 126 3 4
wire metal4 {2.6 126 2.6 175.4}
stack 2.6 175.4 3 4
wire metal3 {2.6 175.4 35.4 175.4}
stack 35.4 175.4 3 4
wire metal4 {35.4 175.4 35.4 179.72}
stack 35.4 179.72 3 4
edge_port cal_mode left 132
stack 4.2 132.2 2 3
wire metal2 {4.2 132.2 5.8 132.2}
stack 5.8 132.2 2 3
wire metal3 {5.8 132.2 27.4 132.2 27.4 131.4 46.4 131.4}
stack 46.4 131.4 3 4
wire metal4 {46.4 131.4 46.4 133.5}
wire metal4 {46.4 198.9 46.4 209.8}
stack 46.4 209.8 3 4
wire metal3 {46.4 209.8 181 209.8}
stack 181 209.8 3 4
wire metal4 {181 209.8 181 225 181.4 225}
box_um metal4 181.18 224.8 181.62 225.97
edge_port bitstream left 138
stack 4.2 137.8 2 3
wire metal2 {4.2 137.8 4.2 136.2}
stack 4.2 136.2 2 3
wire metal3 {4.2 136.2 25 136.2 25 135.4 26.6 135.4}
stack 26.6 135.4 3 4
wire metal4 {26.6 135.4 26.6 111.2}
stack 26.6 111.2 3 4
edge_port comp_cal right 420
stack 248.2 454.62 3 4
wire metal4 {248.2 454.6 248.2 449}
stack 248.2 449 3 4
wire metal3 {248.2 449 396.2 449}
stack 396.2 449 3 4
wire metal4 {396.2 449 396.2 420}
stack 396.2 420 3 4
# the quantizer's decision back to clkgen
box_um metal4 29.38 151.98 29.82 153.2
wire metal4 {29.6 153 29.8 153 29.8 158.6 30.6 158.6 30.6 453.8}
stack 30.6 453.8 3 4
wire metal3 {30.6 453.8 321.8 453.8 321.8 454.6}
# the integrator reset runs from ota1's trunk to ota2's track
wire metal4 {117.8 239.4 120.2 239.4 120.2 219.4}
stack 120.2 219.4 3 4
wire metal3 {120.2 219.4 283.4 219.4}
stack 283.4 219.4 3 4
wire metal4 {283.4 219.4 283.4 175.76}
stack 283.4 175.76 3 4
# ota1's controls leave up their trunks to the top edge
foreach net {int_reset band cal_short dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p_half
        dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n_half} {
    set x [lindex [pin ota1 $net] 0]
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
