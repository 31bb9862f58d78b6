.subckt pucdsm avdd dvdd vss vinp vinn vrefp vrefn vcm vcalp vcaln clk bitstream comp_cal
+ cal_mode cal_strobe cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 band dac_p_half dac_n_half

xbias avdd vss ib_ota1 ib_ota2 ib_dac bias

xintegrator1 avdd dvdd vss ib_ota1 ib_dac vcm vcalp vcaln vinp vinn vrefp vrefn x1p x1n
+ p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode cal_short int_reset
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 x2p x2n band dac_p_half
+ dac_n_half integ1

xintegrator2 avdd dvdd vss ib_ota2 vcm x1p x1n vrefp vrefn x2p x2n
+ p1s p1sb p1e p1eb p2 p2b p2e p2eb rp rpb rn rnb int_reset integ2

* quantizer and calibration comparator
xquantizer avdd vss x2p x2n strq v vb comp
xcalcomp avdd vss x1p x1n strc comp_cal comp_calb comp

xclock dvdd vss clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib
+ p1s p1sb rp rpb rn rnb strq strc bitstream clkgen
.ends
