source [file join [file dirname [info script]] rows.tcl]
start_cell ota2

# switches in two rows, p side from the outer edge in, n side mirrored
proc switches {side group} {
    set x1 [expr {$side eq "p" ? "x1p" : "x1n"}]
    set up [expr {$side eq "p" ? "vrefp" : "vrefn"}]
    set down [expr {$side eq "p" ? "vrefn" : "vrefp"}]
    set cs cs$side
    set cd cd$side
    set cr cr$side
    if {$group eq "sampling"} {
        return [list \
            [list XMswitch_input_$side $x1 p1s p1sb ${cs}_bot] \
            [list XMswitch_bottom_vcm_$side ${cs}_bot p2 p2b vcm] \
            [list XMswitch_top_vcm_$side ${cs}_top p1e p1eb vcm] \
            [list XMswitch_top_sum_$side ${cs}_top p2e p2eb sum$side] \
            [list XMswitch_refresh_vcm_$side ${cr}_out p1e p1eb vcm] \
            [list XMswitch_refresh_bias_$side ${cr}_in p1e p1eb ibias] \
            [list XMswitch_refresh_out_$side ${cr}_out p2 p2b out$side] \
            [list XMswitch_refresh_cmfb_$side ${cr}_in p2 p2b cmfb]]
    }
    return [list \
        [list XMswitch_ref_bottom_vcm_$side ${cd}_bot p1e p1eb vcm] \
        [list XMswitch_ref_${side}_$up ${cd}_bot rp rpb $up] \
        [list XMswitch_ref_${side}_$down ${cd}_bot rn rnb $down] \
        [list XMswitch_ref_top_vcm_$side ${cd}_top p1e p1eb vcm] \
        [list XMswitch_ref_top_sum_$side ${cd}_top p2e p2eb sum$side] \
        [list XMswitch_reset_$side sum$side int_reset int_resetb out$side]]
}
proc switch_row {group} {
    foreach item [switches p $group] { gate {*}$item 2 }
    foreach item [lreverse [switches n $group]] { gate {*}$item 2 1 }
}

# the int_reset inverter sits at the outer end, where an nmos keeps its dvdd well apart
# from the avdd wells
row switch_reference mos {
    mos XMinverter_int_reset_p pfet_01v8 1 0.15 1 int_resetb int_reset dvdd dvdd
    mos XMinverter_int_reset_n nfet_01v8 0.5 0.15 1 int_resetb int_reset vss vss
    switch_row reference
}
row switch_sampling mos { switch_row sampling }

# bias, the diode amid the tail units
row bias mos {
    mos XMcascode_n_diode nfet_01v8 0.8 2 1 vbnc vbnc vss vss
    mos XMload_bias nfet_01v8 3.88 2 1 vbp ibias vss vss
    mos XMtail_1 nfet_01v8 4 2 1 tail ibias vss vss
    mos XMtail_2 nfet_01v8 4 2 1 tail ibias vss vss
    mos XMbias_diode nfet_01v8 4 2 1 diode_drain ibias vss vss
    mos XMtail_3 nfet_01v8 4 2 1 tail ibias vss vss
    mos XMtail_4 nfet_01v8 4 2 1 tail ibias vss vss
    mos XMcascode_p_bias nfet_01v8 4 2 1 vbpc ibias vss vss
    mos XMbias_diode_cascode nfet_01v8 2 0.5 1 ibias vbnc diode_drain vss
}

# input pair, common centroid in one row
row input mos {
    dummy XMinput_dummy1 nfet_01v8_lvt 2 0.5 1 vss
    foreach {side index} {p 1 n 1 n 2 p 2 n 3 p 3 p 4 n 4} {
        mos XMinput_$side$index nfet_01v8_lvt 2 0.5 1 fold$side sum$side tail vss
    }
    dummy XMinput_dummy2 nfet_01v8_lvt 2 0.5 1 vss
}

# sinks interdigitated, cascodes at the ends
row sink mos {
    mos XMcascode_sink_p1 nfet_01v8 2 0.5 1 outp vbnc sinkp vss
    mos XMcascode_sink_p2 nfet_01v8 2 0.5 1 outp vbnc sinkp vss
    dummy XMsink_dummy1 nfet_01v8 4 2 1 vss
    foreach {side index} {p 1 n 1 n 2 p 2} {
        mos XMsink_$side$index nfet_01v8 4 2 1 sink$side cmfb vss vss
    }
    dummy XMsink_dummy2 nfet_01v8 4 2 1 vss
    mos XMcascode_sink_n2 nfet_01v8 2 0.5 1 outn vbnc sinkn vss
    mos XMcascode_sink_n1 nfet_01v8 2 0.5 1 outn vbnc sinkn vss
}

# folded loads interdigitated about their bias diode
row load mos {
    dummy XMload_dummy1 pfet_01v8 12 1 1 avdd
    foreach {side index} {p 1 n 1 p 2 n 2} {
        mos XMload_$side$index pfet_01v8 12 1 1 fold$side vbp avdd avdd
    }
    mos XMload_diode pfet_01v8 12 1 1 replica_drain vbp avdd avdd
    foreach {side index} {n 3 p 3 n 4 p 4} {
        mos XMload_$side$index pfet_01v8 12 1 1 fold$side vbp avdd avdd
    }
    dummy XMload_dummy2 pfet_01v8 12 1 1 avdd
}

# PMOS cascodes at the ends, PMOS bias between them
row cascode mos {
    mos XMcascode_p1 pfet_01v8 12 0.5 1 outp vbpc foldp avdd
    mos XMcascode_p2 pfet_01v8 12 0.5 1 outp vbpc foldp avdd
    mos XMload_diode_cascode pfet_01v8 12 0.5 1 vbp vbpc replica_drain avdd
    mos XMcascode_p_diode pfet_01v8 4 2 1 vbpc vbpc avdd avdd
    mos XMcascode_n_bias pfet_01v8 12 1 1 vbnc vbp avdd avdd
    mos XMcascode_n2 pfet_01v8 12 0.5 1 outn vbpc foldn avdd
    mos XMcascode_n1 pfet_01v8 12 0.5 1 outn vbpc foldn avdd
}

# capacitors, p side on the left from the outer edge in, n side mirrored
row cap_lower cap_lower {
    cap XCload_p1 outp vss
    cap XCload_p2 outp vss
    cap XCrefresh_p1 crp_out crp_in
    cap XCcmfb_p1 outp cmfb
    lappend ::current spine
    cap XCcmfb_n1 outn cmfb
    cap XCrefresh_n1 crn_out crn_in
    cap XCload_n2 outn vss
    cap XCload_n1 outn vss
}

set ports {avdd dvdd vss ibias vcm x1p x1n vrefp vrefn csp_bot csp_top csn_bot csn_top cdp_bot cdp_top
    cdn_bot cdn_top sump sumn outp outn p1s p1sb p1e p1eb p2 p2b p2e p2eb rp rpb rn rnb int_reset}
set probes {cmfb}

# spine: p nets to the left of the centre line, their n twins mirrored on the right
set twins {sump sumn foldp foldn outp outn sinkp sinkn crp_ crn_ csp_ csn_ cdp_ cdn_ x1p x1n vrefp vrefn}
set trunk_first {sump foldp outp sinkp cmfb tail}

finish_cell
quit -noprompt
