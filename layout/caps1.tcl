source [file join [file dirname [info script]] rows.tcl]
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
# The arrays hold no transistor of their own, so a dummy's guard ring ties the substrate
# under them to vss, which would otherwise float in the extraction.
row substrate mos {
    dummy XMsubstrate_tap nfet_01v8 1 0.15 1 vss
}

cap_array $map {
    s {sample csp_top csp_bot csn_top csn_bot}
    i {integrate sump cip sumn cin}
}

# Cg (g) stands in rows of its own above the array, so that its bottom plates, which swing
# by x2, share no channel with the summing nodes that they feed through OTA1's switches.
set band_map {
    ddd
    dgd
    ddd
}
cap_array $band_map {
    g {band cgp_top cgp_bot cgn_top cgn_bot}
} 1.70

set ports {csp_top csp_bot csn_top csn_bot sump sumn cip cin cgp_top cgp_bot cgn_top cgn_bot vss}
set twins {csp_ csn_ sump sumn cip cin cgp_ cgn_}

# A plate's two nets never run side by side, since their coupling would add to the unit's
# capacitance and the small capacitors' ratios would move with the wiring. The p and n
# halves take the same order of neighbours, so that both sides see the same coupling.
set track_order {csp_top csn_top sump sumn cip cin csp_bot csn_bot vss}
# Cg's p and n plates share the tracks above its row, the eighth, so that both units reach
# them by stubs of one length.
dict set channel_tracks "cap_row8 above" {{cgp_top cgn_top} vss {cgp_bot cgn_bot}}
set trunk_first {sump csp_top cip vss csp_bot}
set track_pitch 400
set trunk_pitch 400

finish_cell
quit -noprompt
