.model bench_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_cosim"]

* A bridge with a band between in_low and in_high passes an unknown state, which Verilog
* counts as a second edge, so both thresholds sit at mid-supply.
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

.subckt controller dvdd vss clk reset cal_start ovr_en ovr_code5 ovr_code4 ovr_code3
+ ovr_code2 ovr_code1 ovr_code0 comp_cal cal_mode cal_strobe cal_short int_reset
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 cal_done
+ d_clk d_cal_done d_mode d_ramp_read d_read_only d_reset d_cal_start d_read d_ramp_up
+ d_ramp_down d_window d_finished d_clock_run d_feedback d_reads_positive band_mode band
+ dac_p_half dac_n_half

* input bridges
ainputs [clk reset cal_start ovr_en ovr_code0 ovr_code1 ovr_code2 ovr_code3 ovr_code4
+ ovr_code5 comp_cal band_mode] [c_clk c_reset c_cal_start c_ovr_en c_ovr0 c_ovr1 c_ovr2 c_ovr3
+ c_ovr4 c_ovr5 c_comp_cal c_band_mode] logic_in

* controller and bench sequencer in one icarus run
alogic [c_clk c_reset c_cal_start c_ovr_en c_ovr0 c_ovr1 c_ovr2 c_ovr3 c_ovr4 c_ovr5 c_comp_cal
+ d_clk d_cal_done d_mode d_ramp_read d_read_only d_reads_positive c_band_mode] [c_cal_mode
+ c_cal_strobe c_cal_short c_int_reset c_dac_p0 c_dac_p1 c_dac_p2 c_dac_p3 c_dac_p4 c_dac_n0
+ c_dac_n1 c_dac_n2 c_dac_n3 c_dac_n4 c_cal_done
+ d_reset d_cal_start d_read d_ramp_up d_ramp_down d_window d_finished d_clock_run d_feedback
+ c_band c_dac_p_half c_dac_n_half] bench_logic

* output bridges at the register outputs
* The cal_code pins carry the same bits as the DAC lines and the sign, so the benches read
* the code from the DAC lines and leave the cal_code bits inside the logic.
.model controller_out dac_bridge(out_low=0 out_high={dvdd} t_rise=500p t_fall=500p)
aoutputs [c_cal_mode c_cal_strobe c_cal_short c_int_reset c_dac_p0 c_dac_p1 c_dac_p2
+ c_dac_p3 c_dac_p4 c_dac_n0 c_dac_n1 c_dac_n2 c_dac_n3 c_dac_n4 c_cal_done c_band c_dac_p_half
+ c_dac_n_half]
+ [q_cal_mode q_cal_strobe q_cal_short q_int_reset q_dac_p0 q_dac_p1 q_dac_p2 q_dac_p3
+ q_dac_p4 q_dac_n0 q_dac_n1 q_dac_n2 q_dac_n3 q_dac_n4 q_cal_done q_band q_dac_p_half q_dac_n_half]
+ controller_out

* output buffers
xbuffer_cal_mode q_cal_mode vss vss dvdd dvdd cal_mode sky130_fd_sc_hd__buf_2
xbuffer_cal_strobe q_cal_strobe vss vss dvdd dvdd cal_strobe sky130_fd_sc_hd__buf_2
xbuffer_cal_short q_cal_short vss vss dvdd dvdd cal_short sky130_fd_sc_hd__buf_2
xbuffer_int_reset q_int_reset vss vss dvdd dvdd int_reset sky130_fd_sc_hd__buf_2
xbuffer_dac_p0 q_dac_p0 vss vss dvdd dvdd dac_p0 sky130_fd_sc_hd__buf_2
xbuffer_dac_p1 q_dac_p1 vss vss dvdd dvdd dac_p1 sky130_fd_sc_hd__buf_2
xbuffer_dac_p2 q_dac_p2 vss vss dvdd dvdd dac_p2 sky130_fd_sc_hd__buf_2
xbuffer_dac_p3 q_dac_p3 vss vss dvdd dvdd dac_p3 sky130_fd_sc_hd__buf_2
xbuffer_dac_p4 q_dac_p4 vss vss dvdd dvdd dac_p4 sky130_fd_sc_hd__buf_2
xbuffer_dac_n0 q_dac_n0 vss vss dvdd dvdd dac_n0 sky130_fd_sc_hd__buf_2
xbuffer_dac_n1 q_dac_n1 vss vss dvdd dvdd dac_n1 sky130_fd_sc_hd__buf_2
xbuffer_dac_n2 q_dac_n2 vss vss dvdd dvdd dac_n2 sky130_fd_sc_hd__buf_2
xbuffer_dac_n3 q_dac_n3 vss vss dvdd dvdd dac_n3 sky130_fd_sc_hd__buf_2
xbuffer_dac_n4 q_dac_n4 vss vss dvdd dvdd dac_n4 sky130_fd_sc_hd__buf_2
xbuffer_cal_done q_cal_done vss vss dvdd dvdd cal_done sky130_fd_sc_hd__buf_2
xbuffer_band q_band vss vss dvdd dvdd band sky130_fd_sc_hd__buf_2
xbuffer_dac_p_half q_dac_p_half vss vss dvdd dvdd dac_p_half sky130_fd_sc_hd__buf_2
xbuffer_dac_n_half q_dac_n_half vss vss dvdd dvdd dac_n_half sky130_fd_sc_hd__buf_2
.ends
