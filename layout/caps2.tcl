source [file join [file dirname [info script]] arrays.tcl]
start_cell caps2

# Cs2 (s), Cd2 (r) and Ci2 (i) share one centroid in each half, ringed by dummies (d)
set map {
    ddddddddddd
    diisiiisiid
    diriisiirid
    diisiiisiid
    ddddddddddd
}
unit_array $map {
    s {sample csp_top csp_bot csn_top csn_bot}
    r {reference cdp_top cdp_bot cdn_top cdn_bot}
    i {integrate sump outp sumn outn}
}

finish_arrays
quit -noprompt
