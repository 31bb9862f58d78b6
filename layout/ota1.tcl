source [file join [file dirname [info script]] rows.tcl]
start_cell ota1

# Tracks share channels and the capacitor rows' spine holds only their own trunks, so
# that the rows stack into a narrow column.
set packed_channels 1
set fitted_spine 1

# Capacitor rows sit at the bottom, next to the CMFB switches, so that only their own
# nets' trunks cross them and the spine between their halves stays narrow.
proc cap_half {side loads cmfb samples} {
    set units {}
    for {set i 0} {$i < $loads} {incr i} { lappend units [list XCload_$side[next_index load$side] out$side vss] }
    for {set i 0} {$i < $cmfb} {incr i} { lappend units [list XCcmfb_$side[next_index cmfb$side] vctrl out$side] }
    for {set i 0} {$i < $samples} {incr i} {
        lappend units [list XCcmfb_sample_$side[next_index sample$side] cmtop$side cmbot$side]
    }
    return $units
}
# Eleven load units a side, two more than before, since the short wires of this layout
# give the outputs less capacitance and the phase-2 kick grows as it falls.
foreach {name kind loads cmfb samples} {
    cap_1 cap_lower 4 1 1
    cap_2 cap_upper 3 2 0
    cap_3 cap_upper 4 1 1
} {
    set left [cap_half p $loads $cmfb $samples]
    set right [lreverse [cap_half n $loads $cmfb $samples]]
    row $name $kind {
        foreach unit $::left { cap {*}$unit }
        lappend ::current spine
        foreach unit $::right { cap {*}$unit }
    }
}

# switches in two rows, p side from the outer edge in, n side mirrored. The outer row
# takes the CMFB and Cg's bottom plates, so that x2 and the bottom plates' nets run in
# another channel than the summing nodes.
row switch_outer mos {
    gate XMcmfb_vcm_p cmbotp p1 p1b vcm 2
    gate XMcmfb_ref_p cmtopp p1 p1b vbref 2
    gate XMcmfb_out_p cmbotp p2 p2b outp 2
    gate XMcmfb_ctrl_p cmtopp p2 p2b vctrl 2
    gate XMswitch_band_bottom_x2_p x2p band bandb cgp_x2 0.42
    gate XMswitch_band_bottom_sample_p cgp_x2 p1 p1b cgp_bot 0.42
    gate XMswitch_band_bottom_vcm_p cgp_bot p2 p2b vcm 0.42
    gate XMswitch_band_top_vcm_p cgp_top p1e p1eb vcm 0.42
    gate XMswitch_input_p vinp p1 p1b csp_bot 4
    gate XMswitch_input_n vinn p1 p1b csn_bot 4 1
    gate XMswitch_band_top_vcm_n cgn_top p1e p1eb vcm 0.42 1
    gate XMswitch_band_bottom_vcm_n cgn_bot p2 p2b vcm 0.42 1
    gate XMswitch_band_bottom_sample_n cgn_x2 p1 p1b cgn_bot 0.42 1
    gate XMswitch_band_bottom_x2_n x2n band bandb cgn_x2 0.42 1
    gate XMcmfb_ctrl_n cmtopn p2 p2b vctrl 2 1
    gate XMcmfb_out_n cmbotn p2 p2b outn 2 1
    gate XMcmfb_ref_n cmtopn p1 p1b vbref 2 1
    gate XMcmfb_vcm_n cmbotn p1 p1b vcm 2 1
}
row switch_inner mos {
    gate XMswitch_ref_p_vrefp csp_bot rp rpb vrefp 4
    gate XMswitch_ref_p_vrefn csp_bot rn rnb vrefn 4
    gate XMswitch_top_vcm_p csp_top p1e p1eb vcm 4
    gate XMswitch_top_sum_p csp_top p2ei p2eib sump 8
    gate XMswitch_feedback_p cip cal_modeb cal_mode outp 10
    gate XMswitch_reset_p sump int_reset int_resetb cip 2
    gate XMswitch_cal_p sump cal_mode cal_modeb vcalp 2
    gate XMswitch_band_top_dump_p cgp_top p2ei p2eib cgp_sum 0.42
    gate XMswitch_band_top_sum_p cgp_sum band bandb sumn 0.42
    gate XMswitch_short outp cal_short cal_shortb outn 2
    gate XMswitch_band_top_sum_n cgn_sum band bandb sump 0.42 1
    gate XMswitch_band_top_dump_n cgn_top p2ei p2eib cgn_sum 0.42 1
    gate XMswitch_cal_n sumn cal_mode cal_modeb vcaln 2 1
    gate XMswitch_reset_n sumn int_reset int_resetb cin 2 1
    gate XMswitch_feedback_n cin cal_modeb cal_mode outn 10 1
    gate XMswitch_top_sum_n csn_top p2ei p2eib sumn 8 1
    gate XMswitch_top_vcm_n csn_top p1e p1eb vcm 4 1
    gate XMswitch_ref_n_vrefn csn_bot rp rpb vrefn 4 1
    gate XMswitch_ref_n_vrefp csn_bot rn rnb vrefp 4 1
}

# input pair, common centroid over two rows, each between halves of another row
proc input_unit {side index} {
    mos XMinput_$side$index nfet_01v8_lvt 18 1.5 1 fold$side sum$side tail vss
}

# sinks interdigitated around the upper input row, cascodes at the ends
row input_upper mos {
    mos XMcascode_sink_p nfet_01v8 6 0.5 1 outp vbnc srcp vss
    dummy XMsink_dummy1 nfet_01v8 10 6 1 vss
    foreach {side index} {p 1 n 1 p 2 n 2} {
        mos XMsink_$side$index nfet_01v8 10 6 1 src$side vctrl vss vss
    }
    dummy XMinput_dummy1 nfet_01v8_lvt 18 1.5 1 vss
    input_unit p 1
    input_unit n 1
    input_unit n 2
    input_unit p 2
    dummy XMinput_dummy2 nfet_01v8_lvt 18 1.5 1 vss
    foreach {side index} {n 3 p 3 n 4 p 4} {
        mos XMsink_$side$index nfet_01v8 10 6 1 src$side vctrl vss vss
    }
    dummy XMsink_dummy2 nfet_01v8 10 6 1 vss
    mos XMcascode_sink_n nfet_01v8 6 0.5 1 outn vbnc srcn vss
}

# PMOS cascodes at the ends, their bias and the NMOS bias around the lower input row,
# tail beside the pair. Four fingers keep the 48 um cascodes as low as the input units.
row input_lower mos {
    mos XMcascode_p pfet_01v8_lvt 48 1 4 outp vbpc foldp avdd
    mos XMcmfb_ref_bias pfet_01v8 6 2 1 vbref vbp avdd avdd
    mos XMload_diode pfet_01v8 12 2 1 vbp vbp avdd avdd
    mos XMcascode_p_diode pfet_01v8_lvt 0.42 1.5 1 vbpc vbpc avdd avdd
    mos XMcmfb_ref_diode nfet_01v8 3 6 1 vbref vbref vss vss
    mos XMcascode_n_diode nfet_01v8 0.42 5.5 1 vbnc vbnc vss vss
    mos XMload_bias nfet_01v8 2 1 1 vbp ibias vss vss
    dummy XMinput_dummy3 nfet_01v8_lvt 18 1.5 1 vss
    input_unit n 3
    input_unit p 3
    input_unit p 4
    input_unit n 4
    dummy XMinput_dummy4 nfet_01v8_lvt 18 1.5 1 vss
    mos XMtail nfet_01v8 32 1 8 tail ibias vss vss
    mos XMbias_ref nfet_01v8 4 1 1 ibias ibias vss vss
    mos XMcascode_p_bias nfet_01v8 1 1 1 vbpc ibias vss vss
    mos XMcascode_n_bias pfet_01v8 6 2 1 vbnc vbp avdd avdd
    mos XMcascode_n pfet_01v8_lvt 48 1 4 outn vbpc foldn avdd
}

# folded loads interdigitated
row load mos {
    dummy XMload_dummy1 pfet_01v8 24 2 2 avdd
    foreach {side index} {p 1 n 1 p 2 n 2 p 3 n 3 p 4 n 4 n 5 p 5 n 6 p 6 n 7 p 7 n 8 p 8} {
        mos XMload_$side$index pfet_01v8 24 2 2 fold$side vbp avdd avdd
    }
    dummy XMload_dummy2 pfet_01v8 24 2 2 avdd
}

# DAC bit switches between the loads and the DAC array, regular devices since
# the folding nodes sit near avdd, each as wide as its group has units
row dac_switch mos {
    foreach bit {4 3 2 1 0} {
        gate XMswitch_dac_p$bit dacp$bit dac_p$bit dac_p${bit}b foldp [expr {0.42 * (1 << $bit)}] 0 0.15 ""
    }
    gate XMswitch_dac_p_half dacp_half dac_p_half dac_p_halfb foldp 0.42 0 0.15 ""
    gate XMswitch_dac_n_half dacn_half dac_n_half dac_n_halfb foldn 0.42 1 0.15 ""
    foreach bit {0 1 2 3 4} {
        gate XMswitch_dac_n$bit dacn$bit dac_n$bit dac_n${bit}b foldn [expr {0.42 * (1 << $bit)}] 1 0.15 ""
    }
}

# Control inverters in their own dvdd wells, below the DAC array, so that their trunks
# down to the switches do not cross the array's idac tracks.
row inverter mos {
    foreach bit {4 3 2 1 0} { inverter dac_p$bit }
    inverter cal_mode
    inverter cal_short
    inverter int_reset
    inverter band
    inverter dac_p_half
    inverter dac_n_half 1
    foreach bit {0 1 2 3 4} { inverter dac_n$bit 1 }
}

# DAC unit array, top row first: lower case is a p DAC bit (a for bit 0), upper case
# the same n DAC bit, i the idac diode and x a dummy. Every group but bit 0 is
# point-symmetric about the centre, and the n DAC mirrors the p DAC. The half units
# sit in the top row, u for the device at avdd and l for the one below it.
set dac_map {
    xxxxxxxxulLUxxxxxxxx
    xeEdDeEcibBiCeEdDeEx
    xEeDdEeCiaAicEeDdEex
    xeEdDeEcixxiCeEdDeEx
    xEeDdEeCiBbicEeDdEex
    xxxxxxxxxxxxxxxxxxxx
}

foreach line [lreverse $dac_map] {
    set ::line $line
    row dac_[incr dac_row] mos {
        foreach symbol [split $::line ""] {
            if {$symbol eq "x"} {
                dummy XMdac_dummy[next_index dac_dummy] pfet_01v8 1 4 1 avdd
                continue
            }
            if {$symbol eq "i"} {
                mos XMdac_diode[next_index diode] pfet_01v8 1 4 1 idac idac avdd avdd
                continue
            }
            if {[string tolower $symbol] in {u l}} {
                set side [expr {[string is lower $symbol] ? "p" : "n"}]
                if {[string tolower $symbol] eq "u"} {
                    mos XMdac_${side}_half_upper pfet_01v8 1.1 4 1 dac${side}_half_stack idac avdd avdd
                } else {
                    mos XMdac_${side}_half_lower pfet_01v8 1.1 4 1 dac${side}_half idac dac${side}_half_stack avdd
                }
                continue
            }
            set side [expr {[string is lower $symbol] ? "p" : "n"}]
            set bit [expr {[scan [string tolower $symbol] %c] - [scan a %c]}]
            mos XMdac_$side${bit}_[next_index $side$bit] pfet_01v8 1 4 1 dac$side$bit idac avdd avdd
        }
    }
}

set ports {avdd dvdd vss ibias idac vcm vcalp vcaln vinp vinn vrefp vrefn csp_bot csp_top csn_bot
    csn_top sump sumn cip cin outp outn p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode
    cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 x2p x2n
    band cgp_top cgp_bot cgn_top cgn_bot dac_p_half dac_n_half}
set probes {vctrl vbref}

# spine: p nets to the left of the centre line, their n twins mirrored on the right
set twins {sump sumn foldp foldn outp outn srcp srcn cmtopp cmtopn cmbotp cmbotn csp_ csn_ cip cin
    vinp vinn vcalp vcaln vrefp vrefn dac_p dac_n dacp dacn cgp_ cgn_ x2p x2n}
set trunk_first {outp cmtopp cmbotp vctrl vss sump foldp srcp tail}
# vctrl, vss and tail get a trunk on each side, so that both summing nodes and both
# folding nodes have the same neighbours
set mirrored_trunks {vctrl vss tail}

finish_cell
quit -noprompt
