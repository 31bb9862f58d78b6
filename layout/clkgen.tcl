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
proc driver_front {out stack input enable reversed} {
    set driver XMdriver_$out
    set devices [list \
        [list nmos ${driver}_nand_enable_n 0.84 0.15 $stack $enable vss] \
        [list nmos ${driver}_nand_input_n 0.84 0.15 ${out}_nand $input $stack] \
        [list pmos ${driver}_nand_input_p 0.84 0.15 ${out}_nand $input dvdd] \
        [list pmos ${driver}_nand_enable_p 0.84 0.15 ${out}_nand $enable dvdd] \
        [list pmos ${driver}_first_inverter_p 2 0.15 ${out}_mid ${out}_nand dvdd] \
        [list nmos ${driver}_first_inverter_n 1 0.15 ${out}_mid ${out}_nand vss]]
    if {$reversed} { set devices [lreverse $devices] }
    foreach device $devices { {*}$device }
}

# the second inverter and the true and complement drivers, under the driver's front
proc driver_back {out reversed} {
    set driver XMdriver_$out
    set devices [list \
        [list nmos ${driver}_true_n 4 0.15 $out ${out}_pre vss] \
        [list pmos ${driver}_true_p 8 0.15 $out ${out}_pre dvdd] \
        [list pmos ${driver}_second_inverter_p 2 0.15 ${out}_pre ${out}_mid dvdd] \
        [list nmos ${driver}_second_inverter_n 1 0.15 ${out}_pre ${out}_mid vss] \
        [list nmos ${driver}_complement_n 4 0.15 ${out}b ${out}_mid vss] \
        [list pmos ${driver}_complement_p 8 0.15 ${out}b ${out}_mid dvdd]]
    if {$reversed} { set devices [lreverse $devices] }
    foreach device $devices { {*}$device }
}

# phase drivers side by side, every other one reversed
proc driver_fronts {drivers} {
    set reversed 0
    foreach {out stack input enable} $drivers {
        driver_front $out $stack $input $enable $reversed
        set reversed [expr {!$reversed}]
    }
}

proc driver_backs {drivers} {
    set reversed 0
    foreach {out stack input enable} $drivers {
        driver_back $out $reversed
        set reversed [expr {!$reversed}]
    }
}

set late_drivers {
    rp rp_stack phase2_late rp_enable
    p1s p1s_stack phase1_late cal_mode_n
    p2ei p2i_stack phase2_early cal_mode_n
    rn rn_stack phase2_late rn_enable
}
set early_drivers {
    p1e p1e_stack phase1_early dvdd
    p1 p1l_stack phase1_late dvdd
    p2 p2l_stack phase2_late dvdd
    p2e p2e_stack phase2_early dvdd
}

# drivers, each group's back row below its front row
row late_back mos {
    nmos XMbitstream_inverter_n 0.42 0.15 bitstream_n v vss
    pmos XMbitstream_inverter_p 0.84 0.15 bitstream_n v dvdd
    pmos XMbitstream_driver_p 4 0.15 bitstream bitstream_n dvdd
    nmos XMbitstream_driver_n 2 0.15 bitstream bitstream_n vss
    driver_backs $late_drivers
}

row late_front mos {
    nmos XMinverter_cal_mode_n 0.42 0.15 cal_mode_n cal_mode vss
    pmos XMinverter_cal_mode_p 0.84 0.15 cal_mode_n cal_mode dvdd
    pmos XMinverter_v_p 0.84 0.15 v_n v dvdd
    nmos XMinverter_v_n 0.42 0.15 v_n v vss
    driver_fronts $late_drivers
}

# the early drivers' backs between the nors that enable the reference drivers, each nor
# above its driver's front
row early_back mos {
    pmos XMreference_enable_p_nor_decision_p 1.68 0.15 rp_enable_stack v_n dvdd
    pmos XMreference_enable_p_nor_cal_mode_p 1.68 0.15 rp_enable cal_mode rp_enable_stack
    nmos XMreference_enable_p_nor_cal_mode_n 0.42 0.15 rp_enable cal_mode vss
    nmos XMreference_enable_p_nor_decision_n 0.42 0.15 rp_enable v_n vss
    driver_backs $early_drivers
    nmos XMreference_enable_n_nor_decision_n 0.42 0.15 rn_enable v vss
    nmos XMreference_enable_n_nor_cal_mode_n 0.42 0.15 rn_enable cal_mode vss
    pmos XMreference_enable_n_nor_cal_mode_p 1.68 0.15 rn_enable cal_mode rn_enable_stack
    pmos XMreference_enable_n_nor_decision_p 1.68 0.15 rn_enable_stack v dvdd
}
row early_front mos { driver_fronts $early_drivers }

# falling-edge delays, from the outer edges in towards the centre
row fall_delay mos {
    nmos XMdelay_phase1_fall_stage1_n 0.42 1.1 phase1_fall_delay_1 phase1_early vss
    pmos XMdelay_phase1_fall_stage1_p 0.84 1.1 phase1_fall_delay_1 phase1_early dvdd
    pmos XMdelay_phase1_fall_stage2_p 0.84 1.1 phase1_fall_delay_2 phase1_fall_delay_1 dvdd
    nmos XMdelay_phase1_fall_stage2_n 0.42 1.1 phase1_fall_delay_2 phase1_fall_delay_1 vss
    nmos XMdelay_phase1_fall_stage3_n 0.42 1.1 phase1_fall_delay_3 phase1_fall_delay_2 vss
    pmos XMdelay_phase1_fall_stage3_p 0.84 1.1 phase1_fall_delay_3 phase1_fall_delay_2 dvdd
    pmos XMdelay_phase1_fall_stage4_p 0.84 1.1 phase1_fall_delay phase1_fall_delay_3 dvdd
    nmos XMdelay_phase1_fall_stage4_n 0.42 1.1 phase1_fall_delay phase1_fall_delay_3 vss
    nmos XMlate_nor_phase1_delay_n 0.42 0.15 phase1_late_n phase1_fall_delay vss
    nmos XMlate_nor_phase1_early_n 0.42 0.15 phase1_late_n phase1_early vss
    pmos XMlate_nor_phase1_early_p 1.68 0.15 la_stack phase1_early dvdd
    pmos XMlate_nor_phase1_delay_p 1.68 0.15 phase1_late_n phase1_fall_delay la_stack
    pmos XMlate_inverter_phase1_p 1.68 0.15 phase1_late phase1_late_n dvdd
    nmos XMlate_inverter_phase1_n 0.84 0.15 phase1_late phase1_late_n vss
    nmos XMlate_inverter_phase2_n 0.84 0.15 phase2_late phase2_late_n vss
    pmos XMlate_inverter_phase2_p 1.68 0.15 phase2_late phase2_late_n dvdd
    pmos XMlate_nor_phase2_delay_p 1.68 0.15 phase2_late_n phase2_fall_delay lb_stack
    pmos XMlate_nor_phase2_early_p 1.68 0.15 lb_stack phase2_early dvdd
    nmos XMlate_nor_phase2_early_n 0.42 0.15 phase2_late_n phase2_early vss
    nmos XMlate_nor_phase2_delay_n 0.42 0.15 phase2_late_n phase2_fall_delay vss
    nmos XMdelay_phase2_fall_stage4_n 0.42 1.1 phase2_fall_delay phase2_fall_delay_3 vss
    pmos XMdelay_phase2_fall_stage4_p 0.84 1.1 phase2_fall_delay phase2_fall_delay_3 dvdd
    pmos XMdelay_phase2_fall_stage3_p 0.84 1.1 phase2_fall_delay_3 phase2_fall_delay_2 dvdd
    nmos XMdelay_phase2_fall_stage3_n 0.42 1.1 phase2_fall_delay_3 phase2_fall_delay_2 vss
    nmos XMdelay_phase2_fall_stage2_n 0.42 1.1 phase2_fall_delay_2 phase2_fall_delay_1 vss
    pmos XMdelay_phase2_fall_stage2_p 0.84 1.1 phase2_fall_delay_2 phase2_fall_delay_1 dvdd
    pmos XMdelay_phase2_fall_stage1_p 0.84 1.1 phase2_fall_delay_1 phase2_early dvdd
    nmos XMdelay_phase2_fall_stage1_n 0.42 1.1 phase2_fall_delay_1 phase2_early vss
}

# rising-edge delays, from the centre out to the edges
row rise_delay mos {
    nmos XMearly_inverter_phase1_n 0.84 0.15 phase1_early phase1_early_n vss
    pmos XMearly_inverter_phase1_p 1.68 0.15 phase1_early phase1_early_n dvdd
    pmos XMearly_nand_phase1_delay_p 0.84 0.15 phase1_early_n phase1_rise_delay dvdd
    pmos XMearly_nand_phase1_nor_p 0.84 0.15 phase1_early_n phase1_nor dvdd
    nmos XMearly_nand_phase1_nor_n 0.84 0.15 phase1_early_n phase1_nor ea_stack
    nmos XMearly_nand_phase1_delay_n 0.84 0.15 ea_stack phase1_rise_delay vss
    nmos XMdelay_phase1_rise_stage4_n 0.42 1.2 phase1_rise_delay phase1_rise_delay_3 vss
    pmos XMdelay_phase1_rise_stage4_p 0.84 1.2 phase1_rise_delay phase1_rise_delay_3 dvdd
    pmos XMdelay_phase1_rise_stage3_p 0.84 1.2 phase1_rise_delay_3 phase1_rise_delay_2 dvdd
    nmos XMdelay_phase1_rise_stage3_n 0.42 1.2 phase1_rise_delay_3 phase1_rise_delay_2 vss
    nmos XMdelay_phase1_rise_stage2_n 0.42 1.2 phase1_rise_delay_2 phase1_rise_delay_1 vss
    pmos XMdelay_phase1_rise_stage2_p 0.84 1.2 phase1_rise_delay_2 phase1_rise_delay_1 dvdd
    pmos XMdelay_phase1_rise_stage1_p 0.84 1.2 phase1_rise_delay_1 phase1_nor dvdd
    nmos XMdelay_phase1_rise_stage1_n 0.42 1.2 phase1_rise_delay_1 phase1_nor vss
    nmos XMdelay_phase2_rise_stage1_n 0.42 1.2 phase2_rise_delay_1 phase2_nor vss
    pmos XMdelay_phase2_rise_stage1_p 0.84 1.2 phase2_rise_delay_1 phase2_nor dvdd
    pmos XMdelay_phase2_rise_stage2_p 0.84 1.2 phase2_rise_delay_2 phase2_rise_delay_1 dvdd
    nmos XMdelay_phase2_rise_stage2_n 0.42 1.2 phase2_rise_delay_2 phase2_rise_delay_1 vss
    nmos XMdelay_phase2_rise_stage3_n 0.42 1.2 phase2_rise_delay_3 phase2_rise_delay_2 vss
    pmos XMdelay_phase2_rise_stage3_p 0.84 1.2 phase2_rise_delay_3 phase2_rise_delay_2 dvdd
    pmos XMdelay_phase2_rise_stage4_p 0.84 1.2 phase2_rise_delay phase2_rise_delay_3 dvdd
    nmos XMdelay_phase2_rise_stage4_n 0.42 1.2 phase2_rise_delay phase2_rise_delay_3 vss
    nmos XMearly_nand_phase2_delay_n 0.84 0.15 eb_stack phase2_rise_delay vss
    nmos XMearly_nand_phase2_nor_n 0.84 0.15 phase2_early_n phase2_nor eb_stack
    pmos XMearly_nand_phase2_nor_p 0.84 0.15 phase2_early_n phase2_nor dvdd
    pmos XMearly_nand_phase2_delay_p 0.84 0.15 phase2_early_n phase2_rise_delay dvdd
    pmos XMearly_inverter_phase2_p 1.68 0.15 phase2_early phase2_early_n dvdd
    nmos XMearly_inverter_phase2_n 0.84 0.15 phase2_early phase2_early_n vss
}

# calibration strobe flip-flop and its nand
row strobe mos {
    nmos XMflop_clock_inverter_n 0.42 0.15 flop_clock_n clock_buffered vss
    pmos XMflop_clock_inverter_p 0.84 0.15 flop_clock_n clock_buffered dvdd
    pmos XMflop_clock_buffer_p 0.84 0.15 flop_clock flop_clock_n dvdd
    nmos XMflop_clock_buffer_n 0.42 0.15 flop_clock flop_clock_n vss
    nmos XMflop_master_switch_n 0.42 0.15 cal_strobe flop_clock master
    pmos XMflop_master_switch_p 0.42 0.15 cal_strobe flop_clock_n master
    pmos XMflop_master_inverter_p 0.84 0.15 master_n master dvdd
    nmos XMflop_master_inverter_n 0.42 0.15 master_n master vss
    nmos XMflop_master_feedback_inverter_n 0.42 0.15 master_feedback master_n vss
    pmos XMflop_master_feedback_inverter_p 0.84 0.15 master_feedback master_n dvdd
    pmos XMflop_master_feedback_switch_p 0.42 0.15 master_feedback flop_clock master
    nmos XMflop_master_feedback_switch_n 0.42 0.15 master_feedback flop_clock_n master
    nmos XMflop_slave_switch_n 0.42 0.15 master_n flop_clock_n slave
    pmos XMflop_slave_switch_p 0.42 0.15 master_n flop_clock slave
    pmos XMflop_slave_feedback_switch_p 0.42 0.15 slave_feedback flop_clock_n slave
    nmos XMflop_slave_feedback_switch_n 0.42 0.15 slave_feedback flop_clock slave
    nmos XMflop_slave_feedback_inverter_n 0.42 0.15 slave_feedback strobe_retimed vss
    pmos XMflop_slave_feedback_inverter_p 0.84 0.15 slave_feedback strobe_retimed dvdd
    pmos XMflop_slave_inverter_p 0.84 0.15 strobe_retimed slave dvdd
    nmos XMflop_slave_inverter_n 0.42 0.15 strobe_retimed slave vss
    nmos XMcalibration_strobe_nand_retimed_n 0.84 0.15 strc_n strobe_retimed sc1_stack
    nmos XMcalibration_strobe_nand_clock_n 0.84 0.15 sc1_stack clock_buffered vss
    pmos XMcalibration_strobe_nand_clock_p 0.84 0.15 strc_n clock_buffered dvdd
    pmos XMcalibration_strobe_nand_retimed_p 0.84 0.15 strc_n strobe_retimed dvdd
    pmos XMcalibration_strobe_driver_p 2 0.15 strc strc_n dvdd
    nmos XMcalibration_strobe_driver_n 1 0.15 strc strc_n vss
}

# clock input, non-overlap nors and quantizer strobe
row input mos {
    nmos XMquantizer_strobe_driver_n 1 0.15 strq strq_n vss
    pmos XMquantizer_strobe_driver_p 2 0.15 strq strq_n dvdd
    pmos XMquantizer_strobe_inverter_p 0.84 0.15 strq_n phase1_nor dvdd
    nmos XMquantizer_strobe_inverter_n 0.42 0.15 strq_n phase1_nor vss
    nmos XMnonoverlap_nor_phase1_feedback_n 0.42 0.15 phase1_nor p2 vss
    nmos XMnonoverlap_nor_phase1_clock_n 0.42 0.15 phase1_nor clock_n vss
    nmos XMnonoverlap_nor_phase1_calibration_n 0.42 0.15 phase1_nor cal_mode vss
    pmos XMnonoverlap_nor_phase1_calibration_p 2.52 0.15 no1_calibration_stack cal_mode dvdd
    pmos XMnonoverlap_nor_phase1_clock_p 2.52 0.15 no1_stack clock_n no1_calibration_stack
    pmos XMnonoverlap_nor_phase1_feedback_p 2.52 0.15 phase1_nor p2 no1_stack
    pmos XMclock_input_inverter_p 0.84 0.15 clock_n clk dvdd
    nmos XMclock_input_inverter_n 0.42 0.15 clock_n clk vss
    nmos XMclock_input_buffer_n 0.42 0.15 clock_buffered clock_n vss
    pmos XMclock_input_buffer_p 0.84 0.15 clock_buffered clock_n dvdd
    pmos XMnonoverlap_nor_phase2_feedback_p 2.52 0.15 phase2_nor p1 no2_stack
    pmos XMnonoverlap_nor_phase2_clock_p 2.52 0.15 no2_stack clock_buffered no2_calibration_stack
    pmos XMnonoverlap_nor_phase2_calibration_p 2.52 0.15 no2_calibration_stack cal_mode dvdd
    nmos XMnonoverlap_nor_phase2_calibration_n 0.42 0.15 phase2_nor cal_mode vss
    nmos XMnonoverlap_nor_phase2_clock_n 0.42 0.15 phase2_nor clock_buffered vss
    nmos XMnonoverlap_nor_phase2_feedback_n 0.42 0.15 phase2_nor p1 vss
}

set ports {dvdd vss clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib p1s p1sb rp rpb rn rnb
    strq strc bitstream}

finish_cell
quit -noprompt
