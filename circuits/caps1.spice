.subckt caps1 csp_top csp_bot csn_top csn_bot sump sumn cip cin cgp_top cgp_bot cgn_top cgn_bot vss

* every unit is its own instance, so that each draws its own mismatch

* Cs1, 6 units of 0.25 pF a side
XCsample_p1 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_p2 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_p3 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_p4 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_p5 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_p6 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_n1 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_n2 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_n3 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_n4 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_n5 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCsample_n6 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* Ci1, 30 units of 0.25 pF a side, top plate on the summing node for a1 = b1 = 0.2
XCintegrate_p1 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p2 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p3 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p4 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p5 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p6 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p7 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p8 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p9 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p10 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p11 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p12 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p13 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p14 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p15 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p16 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p17 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p18 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p19 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p20 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p21 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p22 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p23 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p24 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p25 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p26 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p27 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p28 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p29 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_p30 sump cip sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n1 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n2 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n3 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n4 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n5 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n6 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n7 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n8 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n9 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n10 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n11 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n12 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n13 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n14 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n15 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n16 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n17 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n18 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n19 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n20 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n21 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n22 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n23 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n24 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n25 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n26 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n27 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n28 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n29 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCintegrate_n30 sumn cin sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* Cg, one unit of about 7 fF a side for g = Cg / Ci1 in the band mode
XCband_p cgp_top cgp_bot sky130_fd_pr__cap_mim_m3_1 W=1.70 L=1.70 MF=1
XCband_n cgn_top cgn_bot sky130_fd_pr__cap_mim_m3_1 W=1.70 L=1.70 MF=1

.ends caps1
