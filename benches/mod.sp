pucdsm whole modulator bench
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"
.include "$ROOT/circuits/pucdsm.spice"
.include "$ROOT/benches/controller.spice"

.param period=390.625n
.param input_fraction=0.5
.param band_mode=0
.param override=0

* supplies ramp from zero in 1 us
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* references, clock and input through real source impedances
Vrefp_source vrefp_source 0 pwl(0 0 1u 1.4)
Rrefp vrefp_source vrefp 50
Vrefn_source vrefn_source 0 pwl(0 0 1u 0.4)
Rrefn vrefn_source vrefn 50
Vcm_source vcm_source 0 pwl(0 0 1u 0.9)
Rcm vcm_source vcm 50
Vclk_source clk_source 0 pulse(0 {dvdd} 0 1n 1n {period/2-1n} {period})
Rclk clk_source clk 50
Vinp_source vinp_source 0 pwl(0 0 1u {0.9+0.5*input_fraction})
Rinp vinp_source vinp 1k
Vinn_source vinn_source 0 pwl(0 0 1u {0.9-0.5*input_fraction})
Rinn vinn_source vinn 1k

* bench sequencer: reset until 10 us after avdd reaches 1.7 V, then calibrate and convert
.model bench_out dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
Vmode mode 0 {dvdd}
asequencer_in [clk cal_done mode 0 0 0] [d_clk d_cal_done d_mode d_ramp_read d_read_only
+ d_reads_positive] logic_in
asequencer_out [d_reset d_cal_start d_finished] [reset_source cal_start_source finished] bench_out
Rreset reset_source reset 1k
Rcal_start cal_start_source cal_start 1k

* device under test
xdut avdd dvdd 0 vinp vinn vrefp vrefn vcm vcm vcm clk bitstream comp_cal cal_mode cal_strobe cal_short
+ int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 band dac_p_half
+ dac_n_half pucdsm
Cbitstream bitstream 0 50f
* The override loads code 0 at reset in place of the search, for the macro's short conversion run.
Vovr_en ovr_en 0 {dvdd*override}
Vovr ovr 0 0
Vband_mode band_mode 0 pwl(0 0 1u {dvdd*band_mode})
xcontroller dvdd 0 clk reset cal_start ovr_en ovr ovr ovr ovr ovr ovr comp_cal cal_mode
+ cal_strobe cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2
+ dac_n3 dac_n4 cal_done d_clk d_cal_done d_mode d_ramp_read d_read_only d_reset d_cal_start
+ d_read d_ramp_up d_ramp_down d_window d_finished d_clock_run d_feedback d_reads_positive
+ band_mode band dac_p_half dac_n_half controller

.control
set num_threads=1
save v(clk) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(bitstream) v(cal_start) v(cal_done) v(int_reset)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(finished) v(dac_p0) v(dac_p1) v(dac_p2)
+ v(dac_p3) v(dac_p4) v(dac_n0) v(dac_n1) v(dac_n2) v(dac_n3) v(dac_n4) v(vinp_source) v(vinn_source)
+ v(band)
stop when v(finished) > 0.9
tran 20n 300u uic
let clk = v(clk)
let avdd = v(avdd)
let dvdd = v(dvdd)
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let bitstream = v(bitstream)
let cal_start = v(cal_start)
let cal_done = v(cal_done)
let int_reset = v(int_reset)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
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
* full scale is 1.0 V differential, so the source difference in volts is the input fraction
let input_fraction = v(vinp_source) - v(vinn_source)
let band = v(band)
set wr_singlescale
set wr_vecnames
wrdata mod_waves.txt clk avdd dvdd iavdd idvdd bitstream cal_start cal_done int_reset x1p x1n x2p x2n
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 input_fraction band
.endc
.end
