source [file join [file dirname [info script]] rows.tcl]
start_cell clkgen
set local_trunks 1
# Tracks run 0.8 um apart, the first against its row, which shortens every stub; metal3 keeps 0.4 um spacing.
set track_pitch 160
set channel_margin 0

proc nmos {name w l drain gate source} { mos $name nfet_01v8 $w $l 1 $drain $gate $source vss }
proc pmos {name w l drain gate source} { mos $name pfet_01v8 $w $l 1 $drain $gate $source dvdd }

# Each gate keeps its nmos and pmos side by side, and neighbouring gates face each other
# so that their pmos share one n-well. Signals run down the cell: a row's drains feed the
# gates of the row below it.

# the nand and first inverter of a phase driver, reversed in odd places
proc driver_front {tag out stack input enable reversed} {
    set devices [list \
        [list nmos ${tag}NB 0.84 0.15 $stack $enable vss] \
        [list nmos ${tag}NA 0.84 0.15 ${out}_nand $input $stack] \
        [list pmos ${tag}PA 0.84 0.15 ${out}_nand $input dvdd] \
        [list pmos ${tag}PB 0.84 0.15 ${out}_nand $enable dvdd] \
        [list pmos ${tag}I1P 2 0.15 ${out}_mid ${out}_nand dvdd] \
        [list nmos ${tag}I1N 1 0.15 ${out}_mid ${out}_nand vss]]
    if {$reversed} { set devices [lreverse $devices] }
    foreach device $devices { {*}$device }
}

# the second inverter and the true and complement drivers, under the driver's front
proc driver_back {tag out reversed} {
    set devices [list \
        [list nmos ${tag}DTN 4 0.15 $out ${out}_pre vss] \
        [list pmos ${tag}DTP 8 0.15 $out ${out}_pre dvdd] \
        [list pmos ${tag}I2P 2 0.15 ${out}_pre ${out}_mid dvdd] \
        [list nmos ${tag}I2N 1 0.15 ${out}_pre ${out}_mid vss] \
        [list nmos ${tag}DCN 4 0.15 ${out}b ${out}_mid vss] \
        [list pmos ${tag}DCP 8 0.15 ${out}b ${out}_mid dvdd]]
    if {$reversed} { set devices [lreverse $devices] }
    foreach device $devices { {*}$device }
}

# phase drivers side by side, every other one reversed
proc driver_fronts {drivers} {
    set reversed 0
    foreach {tag out stack input enable} $drivers {
        driver_front $tag $out $stack $input $enable $reversed
        set reversed [expr {!$reversed}]
    }
}

proc driver_backs {drivers} {
    set reversed 0
    foreach {tag out stack input enable} $drivers {
        driver_back $tag $out $reversed
        set reversed [expr {!$reversed}]
    }
}

set late_drivers {
    XMRP rp rp_stack phase2_late v
    XMP1S p1s p1s_stack phase1_late cal_mode_n
    XMP2I p2ei p2i_stack phase2_early cal_mode_n
    XMRN rn rn_stack phase2_late v_n
}
set early_drivers {
    XMP1E p1e p1e_stack phase1_early dvdd
    XMP1L p1 p1l_stack phase1_late dvdd
    XMP2L p2 p2l_stack phase2_late dvdd
    XMP2E p2e p2e_stack phase2_early dvdd
}

# drivers, each group's back row below its front row
row late_back mos {
    nmos XMBS1N 0.42 0.15 bitstream_n v vss
    pmos XMBS1P 0.84 0.15 bitstream_n v dvdd
    pmos XMBS2P 4 0.15 bitstream bitstream_n dvdd
    nmos XMBS2N 2 0.15 bitstream bitstream_n vss
    driver_backs $late_drivers
}

row late_front mos {
    nmos XMCMN 0.42 0.15 cal_mode_n cal_mode vss
    pmos XMCMP 0.84 0.15 cal_mode_n cal_mode dvdd
    pmos XMVBP 0.84 0.15 v_n v dvdd
    nmos XMVBN 0.42 0.15 v_n v vss
    driver_fronts $late_drivers
}

row early_back mos { driver_backs $early_drivers }
row early_front mos { driver_fronts $early_drivers }

# falling-edge delays, from the outer edges in towards the centre
row fall_delay mos {
    nmos XMDC0N 0.42 1.1 phase1_fall_delay_1 phase1_early vss
    pmos XMDC0P 0.84 1.1 phase1_fall_delay_1 phase1_early dvdd
    pmos XMDC1P 0.84 1.1 phase1_fall_delay_2 phase1_fall_delay_1 dvdd
    nmos XMDC1N 0.42 1.1 phase1_fall_delay_2 phase1_fall_delay_1 vss
    nmos XMDC2N 0.42 1.1 phase1_fall_delay_3 phase1_fall_delay_2 vss
    pmos XMDC2P 0.84 1.1 phase1_fall_delay_3 phase1_fall_delay_2 dvdd
    pmos XMDC3P 0.84 1.1 phase1_fall_delay phase1_fall_delay_3 dvdd
    nmos XMDC3N 0.42 1.1 phase1_fall_delay phase1_fall_delay_3 vss
    nmos XMLANB 0.42 0.15 phase1_late_n phase1_fall_delay vss
    nmos XMLANA 0.42 0.15 phase1_late_n phase1_early vss
    pmos XMLAPA 1.68 0.15 la_stack phase1_early dvdd
    pmos XMLAPB 1.68 0.15 phase1_late_n phase1_fall_delay la_stack
    pmos XMLAP 1.68 0.15 phase1_late phase1_late_n dvdd
    nmos XMLAN 0.84 0.15 phase1_late phase1_late_n vss
    nmos XMLBN 0.84 0.15 phase2_late phase2_late_n vss
    pmos XMLBP 1.68 0.15 phase2_late phase2_late_n dvdd
    pmos XMLBPB 1.68 0.15 phase2_late_n phase2_fall_delay lb_stack
    pmos XMLBPA 1.68 0.15 lb_stack phase2_early dvdd
    nmos XMLBNA 0.42 0.15 phase2_late_n phase2_early vss
    nmos XMLBNB 0.42 0.15 phase2_late_n phase2_fall_delay vss
    nmos XMDD3N 0.42 1.1 phase2_fall_delay phase2_fall_delay_3 vss
    pmos XMDD3P 0.84 1.1 phase2_fall_delay phase2_fall_delay_3 dvdd
    pmos XMDD2P 0.84 1.1 phase2_fall_delay_3 phase2_fall_delay_2 dvdd
    nmos XMDD2N 0.42 1.1 phase2_fall_delay_3 phase2_fall_delay_2 vss
    nmos XMDD1N 0.42 1.1 phase2_fall_delay_2 phase2_fall_delay_1 vss
    pmos XMDD1P 0.84 1.1 phase2_fall_delay_2 phase2_fall_delay_1 dvdd
    pmos XMDD0P 0.84 1.1 phase2_fall_delay_1 phase2_early dvdd
    nmos XMDD0N 0.42 1.1 phase2_fall_delay_1 phase2_early vss
}

# rising-edge delays, from the centre out to the edges
row rise_delay mos {
    nmos XMEAN 0.84 0.15 phase1_early phase1_early_n vss
    pmos XMEAP 1.68 0.15 phase1_early phase1_early_n dvdd
    pmos XMEAPB 0.84 0.15 phase1_early_n phase1_rise_delay dvdd
    pmos XMEAPA 0.84 0.15 phase1_early_n phase1_nor dvdd
    nmos XMEANA 0.84 0.15 phase1_early_n phase1_nor ea_stack
    nmos XMEANB 0.84 0.15 ea_stack phase1_rise_delay vss
    nmos XMDA3N 0.42 1.2 phase1_rise_delay phase1_rise_delay_3 vss
    pmos XMDA3P 0.84 1.2 phase1_rise_delay phase1_rise_delay_3 dvdd
    pmos XMDA2P 0.84 1.2 phase1_rise_delay_3 phase1_rise_delay_2 dvdd
    nmos XMDA2N 0.42 1.2 phase1_rise_delay_3 phase1_rise_delay_2 vss
    nmos XMDA1N 0.42 1.2 phase1_rise_delay_2 phase1_rise_delay_1 vss
    pmos XMDA1P 0.84 1.2 phase1_rise_delay_2 phase1_rise_delay_1 dvdd
    pmos XMDA0P 0.84 1.2 phase1_rise_delay_1 phase1_nor dvdd
    nmos XMDA0N 0.42 1.2 phase1_rise_delay_1 phase1_nor vss
    nmos XMDB0N 0.42 1.2 phase2_rise_delay_1 phase2_nor vss
    pmos XMDB0P 0.84 1.2 phase2_rise_delay_1 phase2_nor dvdd
    pmos XMDB1P 0.84 1.2 phase2_rise_delay_2 phase2_rise_delay_1 dvdd
    nmos XMDB1N 0.42 1.2 phase2_rise_delay_2 phase2_rise_delay_1 vss
    nmos XMDB2N 0.42 1.2 phase2_rise_delay_3 phase2_rise_delay_2 vss
    pmos XMDB2P 0.84 1.2 phase2_rise_delay_3 phase2_rise_delay_2 dvdd
    pmos XMDB3P 0.84 1.2 phase2_rise_delay phase2_rise_delay_3 dvdd
    nmos XMDB3N 0.42 1.2 phase2_rise_delay phase2_rise_delay_3 vss
    nmos XMEBNB 0.84 0.15 eb_stack phase2_rise_delay vss
    nmos XMEBNA 0.84 0.15 phase2_early_n phase2_nor eb_stack
    pmos XMEBPA 0.84 0.15 phase2_early_n phase2_nor dvdd
    pmos XMEBPB 0.84 0.15 phase2_early_n phase2_rise_delay dvdd
    pmos XMEBP 1.68 0.15 phase2_early phase2_early_n dvdd
    nmos XMEBN 0.84 0.15 phase2_early phase2_early_n vss
}

# calibration strobe flip-flop and its nand
row strobe mos {
    nmos XMFC1N 0.42 0.15 flop_clock_n phase1_early vss
    pmos XMFC1P 0.84 0.15 flop_clock_n phase1_early dvdd
    pmos XMFC2P 0.84 0.15 flop_clock flop_clock_n dvdd
    nmos XMFC2N 0.42 0.15 flop_clock flop_clock_n vss
    nmos XMFM1N 0.42 0.15 cal_strobe flop_clock master
    pmos XMFM1P 0.42 0.15 cal_strobe flop_clock_n master
    pmos XMFM2P 0.84 0.15 master_n master dvdd
    nmos XMFM2N 0.42 0.15 master_n master vss
    nmos XMFM3N 0.42 0.15 master_feedback master_n vss
    pmos XMFM3P 0.84 0.15 master_feedback master_n dvdd
    pmos XMFM4P 0.42 0.15 master_feedback flop_clock master
    nmos XMFM4N 0.42 0.15 master_feedback flop_clock_n master
    nmos XMFS1N 0.42 0.15 master_n flop_clock_n slave
    pmos XMFS1P 0.42 0.15 master_n flop_clock slave
    pmos XMFS4P 0.42 0.15 slave_feedback flop_clock_n slave
    nmos XMFS4N 0.42 0.15 slave_feedback flop_clock slave
    nmos XMFS3N 0.42 0.15 slave_feedback strobe_retimed vss
    pmos XMFS3P 0.84 0.15 slave_feedback strobe_retimed dvdd
    pmos XMFS2P 0.84 0.15 strobe_retimed slave dvdd
    nmos XMFS2N 0.42 0.15 strobe_retimed slave vss
    nmos XMSC1NA 0.84 0.15 strc_n strobe_retimed sc1_stack
    nmos XMSC1NB 0.84 0.15 sc1_stack phase1_nor vss
    pmos XMSC1PB 0.84 0.15 strc_n phase1_nor dvdd
    pmos XMSC1PA 0.84 0.15 strc_n strobe_retimed dvdd
    pmos XMSC2P 2 0.15 strc strc_n dvdd
    nmos XMSC2N 1 0.15 strc strc_n vss
}

# clock input, non-overlap nors and quantizer strobe
row input mos {
    nmos XMSQ2N 1 0.15 strq strq_n vss
    pmos XMSQ2P 2 0.15 strq strq_n dvdd
    pmos XMSQ1P 0.84 0.15 strq_n phase1_nor dvdd
    nmos XMSQ1N 0.42 0.15 strq_n phase1_nor vss
    nmos XMNO1NB 0.42 0.15 phase1_nor p2 vss
    nmos XMNO1NA 0.42 0.15 phase1_nor clock_n vss
    pmos XMNO1PA 1.68 0.15 no1_stack clock_n dvdd
    pmos XMNO1PB 1.68 0.15 phase1_nor p2 no1_stack
    pmos XMCI1P 0.84 0.15 clock_n clk dvdd
    nmos XMCI1N 0.42 0.15 clock_n clk vss
    nmos XMCI2N 0.42 0.15 clock_buffered clock_n vss
    pmos XMCI2P 0.84 0.15 clock_buffered clock_n dvdd
    pmos XMNO2PB 1.68 0.15 phase2_nor p1 no2_stack
    pmos XMNO2PA 1.68 0.15 no2_stack clock_buffered dvdd
    nmos XMNO2NA 0.42 0.15 phase2_nor clock_buffered vss
    nmos XMNO2NB 0.42 0.15 phase2_nor p1 vss
}

set ports {dvdd vss clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib p1s p1sb rp rpb rn rnb
    strq strc bitstream}

finish_cell
quit -noprompt
