source [file join [file dirname [info script]] rows.tcl]
start_cell caps2

# Cs2 (s), Cd2 (r) and Ci2 (i) share one centroid in each half, ringed by dummies (d)
set map {
    ddddddddddd
    diisiiisiid
    diriisiirid
    diisiiisiid
    ddddddddddd
}
# The arrays hold no transistor of their own, so a dummy's guard ring ties the substrate
# under them to vss, which would otherwise float in the extraction.
row substrate mos {
    dummy XMsubstrate_tap nfet_01v8 1 0.15 1 vss
}

cap_array $map {
    s {sample csp_top csp_bot csn_top csn_bot}
    r {reference cdp_top cdp_bot cdn_top cdn_bot}
    i {integrate sump outp sumn outn}
}

set ports {csp_top csp_bot csn_top csn_bot cdp_top cdp_bot cdn_top cdn_bot sump sumn outp outn vss}
set twins {csp_ csn_ cdp_ cdn_ sump sumn outp outn}

# A plate's two nets never run side by side, since their coupling would add to the unit's
# capacitance and the small capacitors' ratios would move with the wiring. The p and n
# halves take the same order of neighbours, so that both sides see the same coupling.
set track_order {csp_top csn_top sump sumn outp outn cdp_top cdn_top csp_bot csn_bot cdp_bot cdn_bot vss}
set trunk_first {sump csp_top outp cdp_top csp_bot cdp_bot}
set track_pitch 400
set trunk_pitch 400

finish_cell
quit -noprompt
