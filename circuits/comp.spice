.subckt comp avdd vss inp inn clk q qb

* units are repeated on purpose so that each draws its own mismatch

* tail switch, two units that mirror each other about the spine
XMtail_1 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail_2 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, four units a side, W=8 L=0.5 a side for matching; lvt keeps the decision within 10 ns down to 0.6 V common mode at ss_cold
XMinput_p1 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_p2 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_p3 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_p4 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n1 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n2 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n3 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n4 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pairs
* L=0.3 to keep their mismatch small against the input pair's
XMcross_n_p xp xn dinp vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross_n_n xn xp dinn vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross_p_p xp xn avdd avdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcross_p_n xn xp avdd avdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
XMprecharge_xp xp clk avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMprecharge_xn xn clk avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMprecharge_dinp dinp clk avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMprecharge_dinn dinn clk avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch output buffers
* two inverters give each latch node the same load whatever the sr latch holds; with the nand gates on the latch nodes the comparator kept its previous decision against a 1 mV input
XMbuffer_xp_p sp_b xp avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuffer_xp_n sp_b xp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMbuffer_set_p set_b sp_b avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuffer_set_n set_b sp_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMbuffer_xn_p sn_b xn avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuffer_xn_n sn_b xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMbuffer_reset_p reset_b sn_b avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuffer_reset_n reset_b sn_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* nand sr latch
* xp falls when inp is above inn and sets q_int
XMnand_set_p1 q_int set_b avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_set_p2 q_int qb_int avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_set_n1 q_int set_b sq vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_set_n2 sq qb_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_reset_p1 qb_int reset_b avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_reset_p2 qb_int q_int avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_reset_n1 qb_int reset_b sqb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_reset_n2 sqb q_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, each driven from the opposite latch node
XMoutput_q_p q qb_int avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoutput_q_n q qb_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoutput_qb_p qb q_int avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoutput_qb_n qb q_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comp
