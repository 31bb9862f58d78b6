pucdsm calibration bench
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/benches/controller.spice"

.param planted_mv=0
.param period=390.625n
.param vcm_level=0.9
.param ramp_span_mv=48
.param ramp_clocks=16
.param ramp_read=0
.param read_only=0
.param ovr_en=0
.param ovr_code=0
.param band_mode=0

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefp_source vrefp_source 0 1.4
Rrefp vrefp_source vrefp 50
Vrefn_source vrefn_source 0 0.4
Rrefn vrefn_source vrefn 50
Vcm_source vcm_source 0 {vcm_level}
Rcm vcm_source vcm 50
Vclk_source clk_source 0 pulse(0 {dvdd} 0 1n 1n {period/2-1n} {period})
Bclock clk_gated 0 V=v(clk_source)*v(clock_run)
Rclk clk_gated clk 50

* inputs at the common mode through the source impedance
Rinp vcm vinp 1k
Rinn vcm vinn 1k

* bench sequencer on the source clock
.model bench_out dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
.model unit_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
Vmode mode 0 0
Vramp_read ramp_read 0 {dvdd*ramp_read}
Vread_only read_only 0 {dvdd*read_only}
* OTA1's output sign for the bench sequencer, smooth and held low outside the static reads, since a
* step that follows the open-loop outputs through every clock would cut the time step at each crossing.
Breads_positive reads_positive 0 V={dvdd}*v(feedback)*0.5*(1+tanh(2e4*(v(x1p)-v(x1n))))
asequencer_in [clk_source cal_done mode ramp_read read_only reads_positive] [d_clk d_cal_done d_mode
+ d_ramp_read d_read_only d_reads_positive] logic_in
asequencer_out [d_reset d_cal_start d_read d_window d_finished] [reset_source cal_start_source
+ read window finished] bench_out
aunit_out [d_ramp_up d_ramp_down d_window d_clock_run d_feedback] [ramp_up ramp_down window_level
+ clock_run feedback] unit_out
Rreset reset_source reset 1k
Rcal_start cal_start_source cal_start 1k

* Offset ramp and planted offset on the calibration references. For the static reads the
* sequencer stops the clock and closes the references around OTA1's outputs, as the offset deck does.
Bdirection direction 0 V=(v(ramp_up)-v(ramp_down))*(4-3*v(window_level))
.model ramp_integrator int(gain={ramp_span_mv*1e-3/(ramp_clocks*period)} out_lower_limit=-1 out_upper_limit=1 limit_range=1e-6 out_ic=0)
aramp direction ramp ramp_integrator
Bcalp vcalp_source 0 V={vcm_level}+0.5*({planted_mv}*1e-3+v(ramp))+v(feedback)*(v(x1p)-{vcm_level})
Bcaln vcaln_source 0 V={vcm_level}-0.5*({planted_mv}*1e-3+v(ramp))+v(feedback)*(v(x1n)-{vcm_level})
Rcalp vcalp_source vcalp 100
Rcaln vcaln_source vcaln 100

* The SC CMFB has no DC path, so the operating point holds its control node at the equilibrium
* of the switched capacitors (as the AC decks do), and the inductor leaves it free in the transient.
Bcmhold cmhold 0 V=v(xintegrator1.xota.vbref)+0.5*(v(x1p)+v(x1n))-v(vcm)
Lcmhold cmhold xintegrator1.xota.vctrl 1e12

* device under test
xbias avdd 0 ib_ota1 ib_ota2 ib_dac bias
Rota2_bias ib_ota2 0 100k
xintegrator1 avdd dvdd 0 ib_ota1 ib_dac vcm vcalp vcaln vinp vinn vrefp vrefn x1p x1n
+ p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode cal_short int_reset
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 vcm vcm band dac_p_half
+ dac_n_half integ1
xcalcomp avdd 0 x1p x1n strc comp_cal comp_calb comp
Vquantizer v 0 0
xclock dvdd 0 clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib
+ p1s p1sb rp rpb rn rnb strq strc bitstream clkgen
Cbitstream bitstream 0 50f

* wire estimates between the blocks, which benches/cal_macro.sp replaces with the macro's wiring
Cwire_p1 p1 0 40f
Cwire_p1b p1b 0 40f
Cwire_p1e p1e 0 40f
Cwire_p1eb p1eb 0 40f
Cwire_p2 p2 0 40f
Cwire_p2b p2b 0 40f
Cwire_p2e p2e 0 40f
Cwire_p2eb p2eb 0 40f
Cwire_p2ei p2ei 0 40f
Cwire_p2eib p2eib 0 40f
Cwire_p1s p1s 0 40f
Cwire_p1sb p1sb 0 40f
Cwire_rp rp 0 40f
Cwire_rpb rpb 0 40f
Cwire_rn rn 0 40f
Cwire_rnb rnb 0 40f
Cwire_strq strq 0 20f
Cwire_strc strc 0 20f

* second integrator's sampling switches, off in calibration
Cload_p x1p 0 20f
Cload_n x1n 0 20f

* override pins, static, with the code's sign on ovr_code5
Vovr_en ovr_en 0 {dvdd*ovr_en}
Vovr_code5 ovr_code5 0 {dvdd*(1-sgn(ovr_code+0.5))/2}
Vovr_code4 ovr_code4 0 {dvdd*(floor(abs(ovr_code)/16)-2*floor(abs(ovr_code)/32))}
Vovr_code3 ovr_code3 0 {dvdd*(floor(abs(ovr_code)/8)-2*floor(abs(ovr_code)/16))}
Vovr_code2 ovr_code2 0 {dvdd*(floor(abs(ovr_code)/4)-2*floor(abs(ovr_code)/8))}
Vovr_code1 ovr_code1 0 {dvdd*(floor(abs(ovr_code)/2)-2*floor(abs(ovr_code)/4))}
Vovr_code0 ovr_code0 0 {dvdd*(abs(ovr_code)-2*floor(abs(ovr_code)/2))}

Vband_mode band_mode 0 {dvdd*band_mode}

* controller, with the read request ored into cal_mode
xcontroller dvdd 0 clk reset cal_start ovr_en ovr_code5 ovr_code4 ovr_code3 ovr_code2 ovr_code1
+ ovr_code0 comp_cal cal_mode_logic cal_strobe cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3
+ dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 cal_done d_clk d_cal_done d_mode d_ramp_read d_read_only
+ d_reset d_cal_start d_read d_ramp_up d_ramp_down d_window d_finished d_clock_run d_feedback
+ d_reads_positive band_mode band dac_p_half dac_n_half controller
xread_or cal_mode_logic read 0 0 dvdd dvdd cal_mode sky130_fd_sc_hd__or2_1

.control
set num_threads=1
save v(clk) v(dvdd) v(x1p) v(x1n) v(ramp) v(window) v(ramp_up) v(ramp_down) v(feedback)
+ v(cal_start) v(cal_done) v(finished) v(dac_p0) v(dac_p1) v(dac_p2) v(dac_p3) v(dac_p4)
+ v(dac_n0) v(dac_n1) v(dac_n2) v(dac_n3) v(dac_n4) v(read_only)
stop when v(finished) > 0.5
tran 20n 400u
let clk = v(clk)
let dvdd = v(dvdd)
let outdiff = v(x1p) - v(x1n)
let ramp = v(ramp)
let window = v(window)
let ramp_up = v(ramp_up)
let ramp_down = v(ramp_down)
let feedback = v(feedback)
let cal_start = v(cal_start)
let cal_done = v(cal_done)
let dac_p0 = v(dac_p0)
let dac_p1 = v(dac_p1)
let dac_p2 = v(dac_p2)
let dac_p3 = v(dac_p3)
let dac_p4 = v(dac_p4)
let dac_n0 = v(dac_n0)
let dac_n1 = v(dac_n1)
let dac_n2 = v(dac_n2)
let dac_n3 = v(dac_n3)
let dac_n4 = v(dac_n4)
let read_only = v(read_only)
set wr_singlescale
set wr_vecnames
wrdata cal_waves.txt clk dvdd outdiff ramp window ramp_up ramp_down feedback cal_start cal_done
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 read_only
.endc
.end
