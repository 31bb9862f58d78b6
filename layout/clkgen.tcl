source [file join [file dirname [info script]] rows.tcl]
start_cell clkgen

proc nmos {name w l drain gate source} { mos $name nfet_01v8 $w $l 1 $drain $gate $source vss }
proc pmos {name w l drain gate source} { mos $name pfet_01v8 $w $l 1 $drain $gate $source dvdd }

# one half of a phase driver: nand, two inverters, and the true and complement drivers
proc driver {side tag out stack input enable} {
    if {$side eq "n"} {
        nmos ${tag}NA 0.84 0.15 ${out}_nand $input $stack
        nmos ${tag}NB 0.84 0.15 $stack $enable vss
        nmos ${tag}I1N 1 0.15 ${out}_mid ${out}_nand vss
        nmos ${tag}I2N 1 0.15 ${out}_pre ${out}_mid vss
        nmos ${tag}DTN 4 0.15 $out ${out}_pre vss
        nmos ${tag}DCN 4 0.15 ${out}b ${out}_mid vss
    } else {
        pmos ${tag}PA 0.84 0.15 ${out}_nand $input dvdd
        pmos ${tag}PB 0.84 0.15 ${out}_nand $enable dvdd
        pmos ${tag}I1P 2 0.15 ${out}_mid ${out}_nand dvdd
        pmos ${tag}I2P 2 0.15 ${out}_pre ${out}_mid dvdd
        pmos ${tag}DTP 8 0.15 $out ${out}_pre dvdd
        pmos ${tag}DCP 8 0.15 ${out}b ${out}_mid dvdd
    }
}

# drivers, each row's nmos halves below its pmos halves
foreach {group drivers} {
    phase1 {XMP1E p1e p1e_stack phase1_early dvdd XMP1L p1 p1l_stack phase1_late dvdd XMP1S p1s p1s_stack phase1_late cal_mode_n}
    phase2 {XMP2E p2e p2e_stack phase2_early dvdd XMP2I p2ei p2i_stack phase2_early cal_mode_n XMP2L p2 p2l_stack phase2_late dvdd}
    reference {XMRP rp rp_stack phase2_late v XMRN rn rn_stack phase2_late v_n}
} {
    foreach side {n p} {
        set ::arguments $drivers
        set ::side $side
        row ${group}_$side mos {
            foreach {tag out stack input enable} $::arguments { driver $::side $tag $out $stack $input $enable }
        }
    }
}

row input_n mos {
    nmos XMCI1N 0.42 0.15 clock_n clk vss
    nmos XMCI2N 0.42 0.15 clock_buffered clock_n vss
    nmos XMNO1NA 0.42 0.15 phase1_nor clock_n vss
    nmos XMNO1NB 0.42 0.15 phase1_nor p2 vss
    nmos XMNO2NA 0.42 0.15 phase2_nor clock_buffered vss
    nmos XMNO2NB 0.42 0.15 phase2_nor p1 vss
    nmos XMCMN 0.42 0.15 cal_mode_n cal_mode vss
    nmos XMVBN 0.42 0.15 v_n v vss
    nmos XMSQ1N 0.42 0.15 strq_n phase1_nor vss
    nmos XMSQ2N 1 0.15 strq strq_n vss
    nmos XMBS1N 0.42 0.15 bitstream_n v vss
    nmos XMBS2N 2 0.15 bitstream bitstream_n vss
}

row input_p mos {
    pmos XMCI1P 0.84 0.15 clock_n clk dvdd
    pmos XMCI2P 0.84 0.15 clock_buffered clock_n dvdd
    pmos XMNO1PA 1.68 0.15 no1_stack clock_n dvdd
    pmos XMNO1PB 1.68 0.15 phase1_nor p2 no1_stack
    pmos XMNO2PA 1.68 0.15 no2_stack clock_buffered dvdd
    pmos XMNO2PB 1.68 0.15 phase2_nor p1 no2_stack
    pmos XMCMP 0.84 0.15 cal_mode_n cal_mode dvdd
    pmos XMVBP 0.84 0.15 v_n v dvdd
    pmos XMSQ1P 0.84 0.15 strq_n phase1_nor dvdd
    pmos XMSQ2P 2 0.15 strq strq_n dvdd
    pmos XMBS1P 0.84 0.15 bitstream_n v dvdd
    pmos XMBS2P 4 0.15 bitstream bitstream_n dvdd
}

row rise_delay_n mos {
    nmos XMDA0N 0.42 1.2 phase1_rise_delay_1 phase1_nor vss
    nmos XMDA1N 0.42 1.2 phase1_rise_delay_2 phase1_rise_delay_1 vss
    nmos XMDA2N 0.42 1.2 phase1_rise_delay_3 phase1_rise_delay_2 vss
    nmos XMDA3N 0.42 1.2 phase1_rise_delay phase1_rise_delay_3 vss
    nmos XMEANA 0.84 0.15 phase1_early_n phase1_nor ea_stack
    nmos XMEANB 0.84 0.15 ea_stack phase1_rise_delay vss
    nmos XMEAN 0.84 0.15 phase1_early phase1_early_n vss
    nmos XMDB0N 0.42 1.2 phase2_rise_delay_1 phase2_nor vss
    nmos XMDB1N 0.42 1.2 phase2_rise_delay_2 phase2_rise_delay_1 vss
    nmos XMDB2N 0.42 1.2 phase2_rise_delay_3 phase2_rise_delay_2 vss
    nmos XMDB3N 0.42 1.2 phase2_rise_delay phase2_rise_delay_3 vss
    nmos XMEBNA 0.84 0.15 phase2_early_n phase2_nor eb_stack
    nmos XMEBNB 0.84 0.15 eb_stack phase2_rise_delay vss
    nmos XMEBN 0.84 0.15 phase2_early phase2_early_n vss
}

row rise_delay_p mos {
    pmos XMDA0P 0.84 1.2 phase1_rise_delay_1 phase1_nor dvdd
    pmos XMDA1P 0.84 1.2 phase1_rise_delay_2 phase1_rise_delay_1 dvdd
    pmos XMDA2P 0.84 1.2 phase1_rise_delay_3 phase1_rise_delay_2 dvdd
    pmos XMDA3P 0.84 1.2 phase1_rise_delay phase1_rise_delay_3 dvdd
    pmos XMEAPA 0.84 0.15 phase1_early_n phase1_nor dvdd
    pmos XMEAPB 0.84 0.15 phase1_early_n phase1_rise_delay dvdd
    pmos XMEAP 1.68 0.15 phase1_early phase1_early_n dvdd
    pmos XMDB0P 0.84 1.2 phase2_rise_delay_1 phase2_nor dvdd
    pmos XMDB1P 0.84 1.2 phase2_rise_delay_2 phase2_rise_delay_1 dvdd
    pmos XMDB2P 0.84 1.2 phase2_rise_delay_3 phase2_rise_delay_2 dvdd
    pmos XMDB3P 0.84 1.2 phase2_rise_delay phase2_rise_delay_3 dvdd
    pmos XMEBPA 0.84 0.15 phase2_early_n phase2_nor dvdd
    pmos XMEBPB 0.84 0.15 phase2_early_n phase2_rise_delay dvdd
    pmos XMEBP 1.68 0.15 phase2_early phase2_early_n dvdd
}

row fall_delay_n mos {
    nmos XMDC0N 0.42 1.1 phase1_fall_delay_1 phase1_early vss
    nmos XMDC1N 0.42 1.1 phase1_fall_delay_2 phase1_fall_delay_1 vss
    nmos XMDC2N 0.42 1.1 phase1_fall_delay_3 phase1_fall_delay_2 vss
    nmos XMDC3N 0.42 1.1 phase1_fall_delay phase1_fall_delay_3 vss
    nmos XMLANA 0.42 0.15 phase1_late_n phase1_early vss
    nmos XMLANB 0.42 0.15 phase1_late_n phase1_fall_delay vss
    nmos XMLAN 0.84 0.15 phase1_late phase1_late_n vss
    nmos XMDD0N 0.42 1.1 phase2_fall_delay_1 phase2_early vss
    nmos XMDD1N 0.42 1.1 phase2_fall_delay_2 phase2_fall_delay_1 vss
    nmos XMDD2N 0.42 1.1 phase2_fall_delay_3 phase2_fall_delay_2 vss
    nmos XMDD3N 0.42 1.1 phase2_fall_delay phase2_fall_delay_3 vss
    nmos XMLBNA 0.42 0.15 phase2_late_n phase2_early vss
    nmos XMLBNB 0.42 0.15 phase2_late_n phase2_fall_delay vss
    nmos XMLBN 0.84 0.15 phase2_late phase2_late_n vss
}

row fall_delay_p mos {
    pmos XMDC0P 0.84 1.1 phase1_fall_delay_1 phase1_early dvdd
    pmos XMDC1P 0.84 1.1 phase1_fall_delay_2 phase1_fall_delay_1 dvdd
    pmos XMDC2P 0.84 1.1 phase1_fall_delay_3 phase1_fall_delay_2 dvdd
    pmos XMDC3P 0.84 1.1 phase1_fall_delay phase1_fall_delay_3 dvdd
    pmos XMLAPA 1.68 0.15 la_stack phase1_early dvdd
    pmos XMLAPB 1.68 0.15 phase1_late_n phase1_fall_delay la_stack
    pmos XMLAP 1.68 0.15 phase1_late phase1_late_n dvdd
    pmos XMDD0P 0.84 1.1 phase2_fall_delay_1 phase2_early dvdd
    pmos XMDD1P 0.84 1.1 phase2_fall_delay_2 phase2_fall_delay_1 dvdd
    pmos XMDD2P 0.84 1.1 phase2_fall_delay_3 phase2_fall_delay_2 dvdd
    pmos XMDD3P 0.84 1.1 phase2_fall_delay phase2_fall_delay_3 dvdd
    pmos XMLBPA 1.68 0.15 lb_stack phase2_early dvdd
    pmos XMLBPB 1.68 0.15 phase2_late_n phase2_fall_delay lb_stack
    pmos XMLBP 1.68 0.15 phase2_late phase2_late_n dvdd
}

row strobe_n mos {
    nmos XMFC1N 0.42 0.15 flop_clock_n phase1_early vss
    nmos XMFC2N 0.42 0.15 flop_clock flop_clock_n vss
    nmos XMFM1N 0.42 0.15 cal_strobe flop_clock master
    nmos XMFM2N 0.42 0.15 master_n master vss
    nmos XMFM3N 0.42 0.15 master_feedback master_n vss
    nmos XMFM4N 0.42 0.15 master_feedback flop_clock_n master
    nmos XMFS1N 0.42 0.15 master_n flop_clock_n slave
    nmos XMFS2N 0.42 0.15 strobe_retimed slave vss
    nmos XMFS3N 0.42 0.15 slave_feedback strobe_retimed vss
    nmos XMFS4N 0.42 0.15 slave_feedback flop_clock slave
    nmos XMSC1NA 0.84 0.15 strc_n strobe_retimed sc1_stack
    nmos XMSC1NB 0.84 0.15 sc1_stack phase1_nor vss
    nmos XMSC2N 1 0.15 strc strc_n vss
}

row strobe_p mos {
    pmos XMFC1P 0.84 0.15 flop_clock_n phase1_early dvdd
    pmos XMFC2P 0.84 0.15 flop_clock flop_clock_n dvdd
    pmos XMFM1P 0.42 0.15 cal_strobe flop_clock_n master
    pmos XMFM2P 0.84 0.15 master_n master dvdd
    pmos XMFM3P 0.84 0.15 master_feedback master_n dvdd
    pmos XMFM4P 0.42 0.15 master_feedback flop_clock master
    pmos XMFS1P 0.42 0.15 master_n flop_clock slave
    pmos XMFS2P 0.84 0.15 strobe_retimed slave dvdd
    pmos XMFS3P 0.84 0.15 slave_feedback strobe_retimed dvdd
    pmos XMFS4P 0.42 0.15 slave_feedback flop_clock_n slave
    pmos XMSC1PA 0.84 0.15 strc_n strobe_retimed dvdd
    pmos XMSC1PB 0.84 0.15 strc_n phase1_nor dvdd
    pmos XMSC2P 2 0.15 strc strc_n dvdd
}

set ports {dvdd vss clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib p1s p1sb rp rpb rn rnb
    strq strc bitstream}

finish_cell
quit -noprompt
