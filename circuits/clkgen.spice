.subckt clkgen dvdd vss clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib p1s p1sb rp rpb rn rnb strq strc bitstream

* clock input buffer, minimum size
XMclock_input_inverter_n clock_n clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMclock_input_inverter_p clock_n clk dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMclock_input_buffer_n clock_buffered clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMclock_input_buffer_p clock_buffered clock_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* non-overlap core, each side released by the other side's last (late) output. In calibration both
* nors are held low, so that every phase stays off and no switch moves while OTA1 runs open loop;
* the pmos stack of three is 1.5 times as wide as the stack of two was, for the same rise.
XMnonoverlap_nor_phase1_clock_n phase1_nor clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnonoverlap_nor_phase1_feedback_n phase1_nor p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnonoverlap_nor_phase1_calibration_n phase1_nor cal_mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnonoverlap_nor_phase1_calibration_p no1_calibration_stack cal_mode dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMnonoverlap_nor_phase1_clock_p no1_stack clock_n no1_calibration_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMnonoverlap_nor_phase1_feedback_p phase1_nor p2 no1_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMnonoverlap_nor_phase2_clock_n phase2_nor clock_buffered vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnonoverlap_nor_phase2_feedback_n phase2_nor p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnonoverlap_nor_phase2_calibration_n phase2_nor cal_mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnonoverlap_nor_phase2_calibration_p no2_calibration_stack cal_mode dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMnonoverlap_nor_phase2_clock_p no2_stack clock_buffered no2_calibration_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMnonoverlap_nor_phase2_feedback_p phase2_nor p1 no2_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62

* non-overlap delay on the rising edge only, four L=1.2 inverters for about 2.5 ns at tt: the early phase falls two gates after its nor and rises after the chain
XMdelay_phase1_rise_stage1_n phase1_rise_delay_1 phase1_nor vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_rise_stage1_p phase1_rise_delay_1 phase1_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase1_rise_stage2_n phase1_rise_delay_2 phase1_rise_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_rise_stage2_p phase1_rise_delay_2 phase1_rise_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase1_rise_stage3_n phase1_rise_delay_3 phase1_rise_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_rise_stage3_p phase1_rise_delay_3 phase1_rise_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase1_rise_stage4_n phase1_rise_delay phase1_rise_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_rise_stage4_p phase1_rise_delay phase1_rise_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase1_nor_n phase1_early_n phase1_nor ea_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase1_delay_n ea_stack phase1_rise_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase1_nor_p phase1_early_n phase1_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase1_delay_p phase1_early_n phase1_rise_delay dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_inverter_phase1_n phase1_early phase1_early_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_inverter_phase1_p phase1_early phase1_early_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMdelay_phase2_rise_stage1_n phase2_rise_delay_1 phase2_nor vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_rise_stage1_p phase2_rise_delay_1 phase2_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase2_rise_stage2_n phase2_rise_delay_2 phase2_rise_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_rise_stage2_p phase2_rise_delay_2 phase2_rise_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase2_rise_stage3_n phase2_rise_delay_3 phase2_rise_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_rise_stage3_p phase2_rise_delay_3 phase2_rise_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase2_rise_stage4_n phase2_rise_delay phase2_rise_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_rise_stage4_p phase2_rise_delay phase2_rise_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase2_nor_n phase2_early_n phase2_nor eb_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase2_delay_n eb_stack phase2_rise_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase2_nor_p phase2_early_n phase2_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_nand_phase2_delay_p phase2_early_n phase2_rise_delay dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_inverter_phase2_n phase2_early phase2_early_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMearly_inverter_phase2_p phase2_early phase2_early_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* early to late delay on the falling edge only, four L=1.1 inverters for about 2.4 ns at tt: the late phase rises with the early one and falls after the chain
XMdelay_phase1_fall_stage1_n phase1_fall_delay_1 phase1_early vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_fall_stage1_p phase1_fall_delay_1 phase1_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase1_fall_stage2_n phase1_fall_delay_2 phase1_fall_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_fall_stage2_p phase1_fall_delay_2 phase1_fall_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase1_fall_stage3_n phase1_fall_delay_3 phase1_fall_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_fall_stage3_p phase1_fall_delay_3 phase1_fall_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase1_fall_stage4_n phase1_fall_delay phase1_fall_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase1_fall_stage4_p phase1_fall_delay phase1_fall_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlate_nor_phase1_early_n phase1_late_n phase1_early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlate_nor_phase1_delay_n phase1_late_n phase1_fall_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlate_nor_phase1_early_p la_stack phase1_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMlate_nor_phase1_delay_p phase1_late_n phase1_fall_delay la_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMlate_inverter_phase1_n phase1_late phase1_late_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlate_inverter_phase1_p phase1_late phase1_late_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMdelay_phase2_fall_stage1_n phase2_fall_delay_1 phase2_early vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_fall_stage1_p phase2_fall_delay_1 phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase2_fall_stage2_n phase2_fall_delay_2 phase2_fall_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_fall_stage2_p phase2_fall_delay_2 phase2_fall_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase2_fall_stage3_n phase2_fall_delay_3 phase2_fall_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_fall_stage3_p phase2_fall_delay_3 phase2_fall_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdelay_phase2_fall_stage4_n phase2_fall_delay phase2_fall_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdelay_phase2_fall_stage4_p phase2_fall_delay phase2_fall_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlate_nor_phase2_early_n phase2_late_n phase2_early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlate_nor_phase2_delay_n phase2_late_n phase2_fall_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlate_nor_phase2_early_p lb_stack phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMlate_nor_phase2_delay_p phase2_late_n phase2_fall_delay lb_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMlate_inverter_phase2_n phase2_late phase2_late_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlate_inverter_phase2_p phase2_late phase2_late_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* control input inverters, minimum size
XMinverter_cal_mode_n cal_mode_n cal_mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinverter_cal_mode_p cal_mode_n cal_mode dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMinverter_v_n v_n v vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinverter_v_p v_n v dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* phase drivers, all through a nand so that gated and plain phases have one delay; final stage W=4/8 for about 20 switch gates and their wire, 0.3 ns edges
XMdriver_p1e_nand_input_n p1e_nand phase1_early p1e_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1e_nand_enable_n p1e_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1e_nand_input_p p1e_nand phase1_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1e_nand_enable_p p1e_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1e_first_inverter_n p1e_mid p1e_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p1e_first_inverter_p p1e_mid p1e_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p1e_second_inverter_n p1e_pre p1e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p1e_second_inverter_p p1e_pre p1e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p1e_true_n p1e p1e_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p1e_true_p p1e p1e_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p1e_complement_n p1eb p1e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p1e_complement_p p1eb p1e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p1_nand_input_n p1_nand phase1_late p1l_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1_nand_enable_n p1l_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1_nand_input_p p1_nand phase1_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1_nand_enable_p p1_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1_first_inverter_n p1_mid p1_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p1_first_inverter_p p1_mid p1_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p1_second_inverter_n p1_pre p1_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p1_second_inverter_p p1_pre p1_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p1_true_n p1 p1_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p1_true_p p1 p1_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p1_complement_n p1b p1_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p1_complement_p p1b p1_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p1s_nand_input_n p1s_nand phase1_late p1s_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1s_nand_enable_n p1s_stack cal_mode_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1s_nand_input_p p1s_nand phase1_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1s_nand_enable_p p1s_nand cal_mode_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p1s_first_inverter_n p1s_mid p1s_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p1s_first_inverter_p p1s_mid p1s_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p1s_second_inverter_n p1s_pre p1s_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p1s_second_inverter_p p1s_pre p1s_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p1s_true_n p1s p1s_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p1s_true_p p1s p1s_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p1s_complement_n p1sb p1s_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p1s_complement_p p1sb p1s_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p2e_nand_input_n p2e_nand phase2_early p2e_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2e_nand_enable_n p2e_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2e_nand_input_p p2e_nand phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2e_nand_enable_p p2e_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2e_first_inverter_n p2e_mid p2e_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p2e_first_inverter_p p2e_mid p2e_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p2e_second_inverter_n p2e_pre p2e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p2e_second_inverter_p p2e_pre p2e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p2e_true_n p2e p2e_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p2e_true_p p2e p2e_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p2e_complement_n p2eb p2e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p2e_complement_p p2eb p2e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p2ei_nand_input_n p2ei_nand phase2_early p2i_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2ei_nand_enable_n p2i_stack cal_mode_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2ei_nand_input_p p2ei_nand phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2ei_nand_enable_p p2ei_nand cal_mode_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2ei_first_inverter_n p2ei_mid p2ei_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p2ei_first_inverter_p p2ei_mid p2ei_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p2ei_second_inverter_n p2ei_pre p2ei_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p2ei_second_inverter_p p2ei_pre p2ei_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p2ei_true_n p2ei p2ei_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p2ei_true_p p2ei p2ei_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p2ei_complement_n p2eib p2ei_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p2ei_complement_p p2eib p2ei_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p2_nand_input_n p2_nand phase2_late p2l_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2_nand_enable_n p2l_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2_nand_input_p p2_nand phase2_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2_nand_enable_p p2_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_p2_first_inverter_n p2_mid p2_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p2_first_inverter_p p2_mid p2_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p2_second_inverter_n p2_pre p2_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_p2_second_inverter_p p2_pre p2_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_p2_true_n p2 p2_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p2_true_p p2 p2_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_p2_complement_n p2b p2_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_p2_complement_p p2b p2_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference enables, low in calibration so that the first integrator's sampling capacitors do not swing into OTA1's summing nodes; nmos minimum, pmos four times for the series stack
* v stays put through phase 2, since the quantizer strobe rises only after every phase-2 switch is open, so the nors' delay costs nothing
XMreference_enable_p_nor_decision_n rp_enable v_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreference_enable_p_nor_cal_mode_n rp_enable cal_mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreference_enable_p_nor_decision_p rp_enable_stack v_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMreference_enable_p_nor_cal_mode_p rp_enable cal_mode rp_enable_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMreference_enable_n_nor_decision_n rn_enable v vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreference_enable_n_nor_cal_mode_n rn_enable cal_mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreference_enable_n_nor_decision_p rn_enable_stack v dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMreference_enable_n_nor_cal_mode_p rn_enable cal_mode rn_enable_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* reference switch drivers
XMdriver_rp_nand_input_n rp_nand phase2_late rp_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rp_nand_enable_n rp_stack rp_enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rp_nand_input_p rp_nand phase2_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rp_nand_enable_p rp_nand rp_enable dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rp_first_inverter_n rp_mid rp_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_rp_first_inverter_p rp_mid rp_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_rp_second_inverter_n rp_pre rp_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_rp_second_inverter_p rp_pre rp_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_rp_true_n rp rp_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_rp_true_p rp rp_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_rp_complement_n rpb rp_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_rp_complement_p rpb rp_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_rn_nand_input_n rn_nand phase2_late rn_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rn_nand_enable_n rn_stack rn_enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rn_nand_input_p rn_nand phase2_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rn_nand_enable_p rn_nand rn_enable dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdriver_rn_first_inverter_n rn_mid rn_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_rn_first_inverter_p rn_mid rn_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_rn_second_inverter_n rn_pre rn_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdriver_rn_second_inverter_p rn_pre rn_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdriver_rn_true_n rn rn_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_rn_true_p rn rn_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdriver_rn_complement_n rnb rn_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdriver_rn_complement_p rnb rn_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* quantizer strobe from the nor, which rises only after every phase-2 switch is open and skips the non-overlap delay
XMquantizer_strobe_inverter_n strq_n phase1_nor vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMquantizer_strobe_inverter_p strq_n phase1_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMquantizer_strobe_driver_n strq strq_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMquantizer_strobe_driver_p strq strq_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration strobe flip-flop, static master-slave on the falling edge of the buffered clock, which runs while the
* phases are held; it changes two gates after that edge has taken the nand that gates strc low, so strc cannot glitch
XMflop_clock_inverter_n flop_clock_n clock_buffered vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_clock_inverter_p flop_clock_n clock_buffered dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMflop_clock_buffer_n flop_clock flop_clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_clock_buffer_p flop_clock flop_clock_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMflop_master_switch_n cal_strobe flop_clock master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_master_switch_p cal_strobe flop_clock_n master dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_master_inverter_n master_n master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_master_inverter_p master_n master dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMflop_master_feedback_inverter_n master_feedback master_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_master_feedback_inverter_p master_feedback master_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMflop_master_feedback_switch_n master_feedback flop_clock_n master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_master_feedback_switch_p master_feedback flop_clock master dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_slave_switch_n master_n flop_clock_n slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_slave_switch_p master_n flop_clock slave dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_slave_inverter_n strobe_retimed slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_slave_inverter_p strobe_retimed slave dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMflop_slave_feedback_inverter_n slave_feedback strobe_retimed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_slave_feedback_inverter_p slave_feedback strobe_retimed dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMflop_slave_feedback_switch_n slave_feedback flop_clock slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflop_slave_feedback_switch_p slave_feedback flop_clock_n slave dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcalibration_strobe_nand_retimed_n strc_n strobe_retimed sc1_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcalibration_strobe_nand_clock_n sc1_stack clock_buffered vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcalibration_strobe_nand_retimed_p strc_n strobe_retimed dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcalibration_strobe_nand_clock_p strc_n clock_buffered dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcalibration_strobe_driver_n strc strc_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcalibration_strobe_driver_p strc strc_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bitstream buffer for the output pin, W=2/4 for about 100 fF
XMbitstream_inverter_n bitstream_n v vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbitstream_inverter_p bitstream_n v dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbitstream_driver_n bitstream bitstream_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbitstream_driver_p bitstream bitstream_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends clkgen
