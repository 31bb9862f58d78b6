.subckt caps2 csp_top csp_bot csn_top csn_bot cdp_top cdp_bot cdn_top cdn_bot sump sumn outp outn vss

* every unit is its own instance, so that each draws its own mismatch

* Cs2, 5 units of 50 fF a side
XCsample_p1 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_p2 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_p3 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_p4 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_p5 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_n1 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_n2 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_n3 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_n4 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCsample_n5 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* Cd2, 2 units a side
XCreference_p1 cdp_top cdp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCreference_p2 cdp_top cdp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCreference_n1 cdn_top cdn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCreference_n2 cdn_top cdn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* Ci2, 20 units a side for a2 = 0.25 and b2 = 0.1
XCintegrate_p1 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p2 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p3 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p4 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p5 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p6 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p7 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p8 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p9 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p10 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p11 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p12 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p13 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p14 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p15 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p16 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p17 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p18 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p19 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_p20 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n1 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n2 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n3 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n4 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n5 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n6 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n7 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n8 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n9 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n10 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n11 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n12 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n13 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n14 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n15 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n16 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n17 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n18 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n19 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCintegrate_n20 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

.ends caps2
