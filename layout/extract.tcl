# Capacitances under 0.2 fF are left out, which makes the cal and mod runs about a
# quarter faster. They were 2.3 % of OTA1's total, and doc/failures/transient_time.rst
# compares the figures with and without them.

drc off
crashbackups stop
set cell $env(CELL)
gds read $cell.gds
load $cell

# The layout is flattened first, since Magic's hierarchical extraction gave 142 fF less
# between the n-wells and the substrate than a flat one.
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

# ports in the schematic's order
set schematic [open ../../circuits/$cell.spice]
set text [string map {"\n+" " "} [read $schematic]]
close $schematic
regexp -line "^\\.subckt $cell (.*)$" $text -> port_list
set index 1
foreach net $port_list {
    findlabel $net
    port make $index
    incr index
}

# extraction
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.2
ext2spice -o ${cell}_magic.spice
quit -noprompt
