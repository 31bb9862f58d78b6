# Capacitances under 0.2 fF are left out, which makes the cal and mod runs about a
# quarter faster. They are 2.3 % of the total, and doc/failures/transient_time.rst
# compares the figures with and without them.

drc off
crashbackups stop
gds read ota1.gds
load ota1

# The layout is flattened first, since Magic's hierarchical extraction gave 142 fF less
# between the n-wells and the substrate than a flat one.
flatten ota1_flat
load ota1_flat
cellname delete ota1
cellname rename ota1_flat ota1
select top cell

# ports in the schematic's order
set index 1
foreach net {avdd dvdd vss ibias idac vcm vcalp vcaln vinp vinn vrefp vrefn csp_bot csp_top csn_bot
    csn_top sump sumn cip cin outp outn p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode
    cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4} {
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
ext2spice -o ota1_magic.spice
quit -noprompt
