.subckt clkgen dvdd vss clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib p1s p1sb rp rpb rn rnb strq strc bitstream

* clock input buffer, minimum size
XMCI1N clock_n clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCI1P clock_n clk dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCI2N clock_buffered clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCI2P clock_buffered clock_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* non-overlap core, each side released by the other side's last (late) output
XMNO1NA phase1_nor clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO1NB phase1_nor p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO1PA no1_stack clock_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNO1PB phase1_nor p2 no1_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNO2NA phase2_nor clock_buffered vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO2NB phase2_nor p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO2PA no2_stack clock_buffered dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNO2PB phase2_nor p1 no2_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* non-overlap delay on the rising edge only, four L=1.2 inverters for about 2.5 ns at tt: the early phase falls two gates after its nor and rises after the chain
XMDA0N phase1_rise_delay_1 phase1_nor vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDA0P phase1_rise_delay_1 phase1_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDA1N phase1_rise_delay_2 phase1_rise_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDA1P phase1_rise_delay_2 phase1_rise_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDA2N phase1_rise_delay_3 phase1_rise_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDA2P phase1_rise_delay_3 phase1_rise_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDA3N phase1_rise_delay phase1_rise_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDA3P phase1_rise_delay phase1_rise_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEANA phase1_early_n phase1_nor ea_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEANB ea_stack phase1_rise_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEAPA phase1_early_n phase1_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEAPB phase1_early_n phase1_rise_delay dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEAN phase1_early phase1_early_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEAP phase1_early phase1_early_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDB0N phase2_rise_delay_1 phase2_nor vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDB0P phase2_rise_delay_1 phase2_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDB1N phase2_rise_delay_2 phase2_rise_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDB1P phase2_rise_delay_2 phase2_rise_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDB2N phase2_rise_delay_3 phase2_rise_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDB2P phase2_rise_delay_3 phase2_rise_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDB3N phase2_rise_delay phase2_rise_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDB3P phase2_rise_delay phase2_rise_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEBNA phase2_early_n phase2_nor eb_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEBNB eb_stack phase2_rise_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEBPA phase2_early_n phase2_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEBPB phase2_early_n phase2_rise_delay dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEBN phase2_early phase2_early_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEBP phase2_early phase2_early_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* early to late delay on the falling edge only, four L=1.1 inverters for about 2.4 ns at tt: the late phase rises with the early one and falls after the chain
XMDC0N phase1_fall_delay_1 phase1_early vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDC0P phase1_fall_delay_1 phase1_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDC1N phase1_fall_delay_2 phase1_fall_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDC1P phase1_fall_delay_2 phase1_fall_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDC2N phase1_fall_delay_3 phase1_fall_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDC2P phase1_fall_delay_3 phase1_fall_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDC3N phase1_fall_delay phase1_fall_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDC3P phase1_fall_delay phase1_fall_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLANA phase1_late_n phase1_early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLANB phase1_late_n phase1_fall_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLAPA la_stack phase1_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLAPB phase1_late_n phase1_fall_delay la_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLAN phase1_late phase1_late_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLAP phase1_late phase1_late_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDD0N phase2_fall_delay_1 phase2_early vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDD0P phase2_fall_delay_1 phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDD1N phase2_fall_delay_2 phase2_fall_delay_1 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDD1P phase2_fall_delay_2 phase2_fall_delay_1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDD2N phase2_fall_delay_3 phase2_fall_delay_2 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDD2P phase2_fall_delay_3 phase2_fall_delay_2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDD3N phase2_fall_delay phase2_fall_delay_3 vss vss sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDD3P phase2_fall_delay phase2_fall_delay_3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=1.1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLBNA phase2_late_n phase2_early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLBNB phase2_late_n phase2_fall_delay vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLBPA lb_stack phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLBPB phase2_late_n phase2_fall_delay lb_stack dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLBN phase2_late phase2_late_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLBP phase2_late phase2_late_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* control input inverters, minimum size
XMCMN cal_mode_n cal_mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCMP cal_mode_n cal_mode dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMVBN v_n v vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMVBP v_n v dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* phase drivers, all through a nand so that gated and plain phases have one delay; final stage W=4/8 for about 20 switch gates and their wire, 0.3 ns edges
XMP1ENA p1e_nand phase1_early p1e_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1ENB p1e_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1EPA p1e_nand phase1_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1EPB p1e_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1EI1N p1e_mid p1e_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1EI1P p1e_mid p1e_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1EI2N p1e_pre p1e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1EI2P p1e_pre p1e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1EDTN p1e p1e_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1EDTP p1e p1e_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1EDCN p1eb p1e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1EDCP p1eb p1e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1LNA p1_nand phase1_late p1l_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1LNB p1l_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1LPA p1_nand phase1_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1LPB p1_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1LI1N p1_mid p1_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1LI1P p1_mid p1_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1LI2N p1_pre p1_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1LI2P p1_pre p1_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1LDTN p1 p1_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1LDTP p1 p1_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1LDCN p1b p1_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1LDCP p1b p1_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1SNA p1s_nand phase1_late p1s_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1SNB p1s_stack cal_mode_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1SPA p1s_nand phase1_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1SPB p1s_nand cal_mode_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1SI1N p1s_mid p1s_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1SI1P p1s_mid p1s_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1SI2N p1s_pre p1s_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1SI2P p1s_pre p1s_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1SDTN p1s p1s_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1SDTP p1s p1s_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1SDCN p1sb p1s_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1SDCP p1sb p1s_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2ENA p2e_nand phase2_early p2e_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2ENB p2e_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2EPA p2e_nand phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2EPB p2e_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2EI1N p2e_mid p2e_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2EI1P p2e_mid p2e_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2EI2N p2e_pre p2e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2EI2P p2e_pre p2e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2EDTN p2e p2e_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2EDTP p2e p2e_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2EDCN p2eb p2e_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2EDCP p2eb p2e_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2INA p2ei_nand phase2_early p2i_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2INB p2i_stack cal_mode_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2IPA p2ei_nand phase2_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2IPB p2ei_nand cal_mode_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2II1N p2ei_mid p2ei_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2II1P p2ei_mid p2ei_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2II2N p2ei_pre p2ei_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2II2P p2ei_pre p2ei_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2IDTN p2ei p2ei_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2IDTP p2ei p2ei_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2IDCN p2eib p2ei_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2IDCP p2eib p2ei_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2LNA p2_nand phase2_late p2l_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2LNB p2l_stack dvdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2LPA p2_nand phase2_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2LPB p2_nand dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2LI1N p2_mid p2_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2LI1P p2_mid p2_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2LI2N p2_pre p2_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2LI2P p2_pre p2_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2LDTN p2 p2_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2LDTP p2 p2_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2LDCN p2b p2_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2LDCP p2b p2_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference switch drivers, v stays put through phase 2
XMRPNA rp_nand phase2_late rp_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRPNB rp_stack v vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRPPA rp_nand phase2_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRPPB rp_nand v dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRPI1N rp_mid rp_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPI1P rp_mid rp_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPI2N rp_pre rp_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPI2P rp_pre rp_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPDTN rp rp_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPDTP rp rp_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRPDCN rpb rp_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPDCP rpb rp_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRNNA rn_nand phase2_late rn_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRNNB rn_stack v_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRNPA rn_nand phase2_late dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRNPB rn_nand v_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRNI1N rn_mid rn_nand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNI1P rn_mid rn_nand dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNI2N rn_pre rn_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNI2P rn_pre rn_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNDTN rn rn_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRNDTP rn rn_pre dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRNDCN rnb rn_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRNDCP rnb rn_mid dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* quantizer strobe from the nor, which rises only after every phase-2 switch is open and skips the non-overlap delay
XMSQ1N strq_n phase1_nor vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSQ1P strq_n phase1_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSQ2N strq strq_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSQ2P strq strq_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration strobe flip-flop, static master-slave on the falling edge of early phase 1; it changes just after the falling CLK edge has taken the nor that gates strc low, so strc cannot glitch
XMFC1N flop_clock_n phase1_early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFC1P flop_clock_n phase1_early dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFC2N flop_clock flop_clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFC2P flop_clock flop_clock_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFM1N cal_strobe flop_clock master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFM1P cal_strobe flop_clock_n master dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFM2N master_n master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFM2P master_n master dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFM3N master_feedback master_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFM3P master_feedback master_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFM4N master_feedback flop_clock_n master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFM4P master_feedback flop_clock master dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS1N master_n flop_clock_n slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS1P master_n flop_clock slave dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS2N strobe_retimed slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS2P strobe_retimed slave dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFS3N slave_feedback strobe_retimed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS3P slave_feedback strobe_retimed dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFS4N slave_feedback flop_clock slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFS4P slave_feedback flop_clock_n slave dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSC1NA strc_n strobe_retimed sc1_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSC1NB sc1_stack phase1_nor vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSC1PA strc_n strobe_retimed dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSC1PB strc_n phase1_nor dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSC2N strc strc_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC2P strc strc_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bitstream buffer for the output pin, W=2/4 for about 100 fF
XMBS1N bitstream_n v vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS1P bitstream_n v dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBS2N bitstream bitstream_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS2P bitstream bitstream_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends clkgen
