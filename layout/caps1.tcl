source [file join [file dirname [info script]] arrays.tcl]
start_cell caps1
set cap_size 11.03

# Cs1 (s) and Ci1 (i) share one centroid in each half, ringed by dummies (d)
set map {
    ddddddddddd
    diiiisiiiid
    diisiiisiid
    diisiiisiid
    diiiisiiiid
    ddddddddddd
}
unit_array $map {
    s {sample csp_top csp_bot csn_top csn_bot}
    i {integrate sump cip sumn cin}
}

# Cg (g) stands beyond the outer dummies, level with the top of the array, so that its
# bottom plates, which swing by x2, lie far from the summing nodes' tracks.
set band_map {
    ddd
    dgd
    ddd
}
unit_array $band_map {
    g {band cgp_top cgp_bot cgn_top cgn_bot}
} 1.70

finish_arrays
quit -noprompt
