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

# A port is a metal3 strap reaching the outline with its label on it, 1 um wide for the
# minimum width with margin and 4 um long to leave room for the wire that meets it.
proc edge_port {net side position} {
    switch $side {
        left { set points [list 0.5 $position 4 $position] }
        right { set points [list [expr {$::width - 0.5}] $position [expr {$::width - 4}] $position] }
        top { set points [list $position [expr {$::height - 0.5}] $position [expr {$::height - 4}]] }
        bottom { set points [list $position 0.5 $position 4] }
    }
    strap metal3 1 $points
    label $net c metal3
    dict set ::ports $net [lrange $points 2 3]
}
set ports [dict create]

# ports near the leaves that they feed
set y 120
foreach net {clk cal_strobe cal_mode bitstream} {
    edge_port $net left $y
    incr y 6
}
set y 340
foreach net {int_reset cal_short band dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_p_half dac_n_half} {
    edge_port $net left $y
    incr y 6
}
set x 20
foreach net {vinp vinn vcalp vcaln vcm vrefp vrefn} {
    edge_port $net bottom $x
    incr x 6
}
edge_port comp_cal right 420
edge_port avdd top 200
edge_port dvdd top 20
edge_port vss top 380

# wiring
source [file join [file dirname [info script]] pucdsm_wires.tcl]
dict for {net pieces} $wires {
    foreach piece $pieces {
        if {[lindex $piece 0] eq "via"} {
            stack {*}[lrange $piece 1 end]
        } elseif {[lindex $piece 0] eq "box"} {
            lassign $piece - layer x0 y0 x1 y1
            rect $layer [um $x0] [um $y0] [um $x1] [um $y1]
        } else {
            set layer [lindex $piece 0]
            # metal5 at its minimum width, the lower metals with margin over theirs
            strap $layer [expr {$layer eq "metal5" ? 1.6 : 0.4}] [lrange $piece 1 end]
        }
    }
}

# the benches probe the integrator outputs by these names
foreach net {x1p x1n x2p x2n} {
    foreach piece [dict get $wires $net] {
        if {[lindex $piece 0] in {via box}} continue
        lassign [lrange $piece 1 2] x y
        box values [expr {[um $x] - 40}] [expr {[um $y] - 40}] [expr {[um $x] + 40}] [expr {[um $y] + 40}]
        label $net c [lindex $piece 0]
        break
    }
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
