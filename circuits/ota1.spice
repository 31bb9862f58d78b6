.subckt ota1 avdd dvdd vss ibias idac vcm vcalp vcaln vinp vinn vrefp vrefn csp_bot csp_top csn_bot
+ csn_top sump sumn cip cin outp outn p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode
+ cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 x2p x2n
+ band cgp_top cgp_bot cgn_top cgn_bot dac_p_half dac_n_half

* bias reference, 10 uA from ibias
XMbias_ref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 8 fingers for 80 uA; 0.3 V across it against 0.11 V Vdsat at ss, 1.7 V, -20 C
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* load bias, 5 uA into one load finger
XMload_bias vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_diode vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS cascode bias, 2.5 uA into a narrow diode for about 0.3 V across the loads
XMcascode_p_bias vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcascode_p_diode vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS cascode bias, 2.5 uA into a long diode for about 0.3 V across the sinks
XMcascode_n_bias vbnc vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcascode_n_diode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=5.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CMFB reference, a sink replica at 2.5 uA, widened for its larger Vds
XMcmfb_ref_bias vbref vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcmfb_ref_diode vbref vbref vss vss sky130_fd_pr__nfet_01v8 L=6 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* units are repeated on purpose so that each draws its own mismatch

* input pair, 4 units a side, W*L = 108 um2 a side for about 1.4 mV offset sigma, gm/Id 18
XMinput_p1 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMinput_p2 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMinput_p3 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMinput_p4 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMinput_n1 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMinput_n2 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMinput_n3 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMinput_n4 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* folded loads, 8 units of two 5 uA fingers a side, L=2 for matching and ro
XMload_p1 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_p2 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_p3 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_p4 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_p5 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_p6 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_p7 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_p8 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n1 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n2 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n3 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n4 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n5 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n6 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n7 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMload_n8 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* PMOS cascodes, lvt to leave vbpc headroom at 1.7 V, L=1 for ro, 4 fingers to sit in a row
* of the input units' height
XMcascode_p outp vbpc foldp avdd sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
XMcascode_n outn vbpc foldn avdd sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16

* NMOS cascodes
XMcascode_sink_p outp vbnc srcp vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcascode_sink_n outn vbnc srcn vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS sinks, 4 units of 10 uA a side under CMFB control, long and wide against flicker noise
XMsink_p1 srcp vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_p2 srcp vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_p3 srcp vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_p4 srcp vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_n1 srcn vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_n2 srcn vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_n3 srcn vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_n4 srcn vctrl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switched-capacitor CMFB, Cc 200 fF and Cs 100 fF a side
XCcmfb_p1 vctrl outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_p2 vctrl outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_p3 vctrl outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_p4 vctrl outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_sample_p1 cmtopp cmbotp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_sample_p2 cmtopp cmbotp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_n1 vctrl outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_n2 vctrl outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_n3 vctrl outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_n4 vctrl outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_sample_n1 cmtopn cmbotn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_sample_n2 cmtopn cmbotn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XMcmfb_vcm_p_n cmbotp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_vcm_p_p cmbotp p1b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmfb_ref_p_n cmtopp p1 vbref vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_ref_p_p cmtopp p1b vbref avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmfb_out_p_n cmbotp p2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_out_p_p cmbotp p2b outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmfb_ctrl_p_n cmtopp p2 vctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_ctrl_p_p cmtopp p2b vctrl avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmfb_vcm_n_n cmbotn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_vcm_n_p cmbotn p1b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmfb_ref_n_n cmtopn p1 vbref vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_ref_n_p cmtopn p1b vbref avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmfb_out_n_n cmbotn p2 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_out_n_p cmbotn p2b outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmfb_ctrl_n_n cmtopn p2 vctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmfb_ctrl_n_p cmtopn p2b vctrl avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output load, about 0.9 pF on each output with the CMFB capacitors and the wiring
XCload_p1 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p2 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p3 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p4 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p5 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p6 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p7 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p8 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p9 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
* two more units a side for the output wiring that the compact layout no longer has, so that
* the phase-2 kick does not grow with the lighter summing nodes
XCload_p10 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p11 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n1 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n2 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n3 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n4 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n5 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n6 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n7 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n8 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n9 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n10 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n11 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* DAC unit sources, 1/8 of the 2 uA diode each for 0.35 mV at the input; L=4 for ratio
XMdac_diode1 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_diode2 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_diode3 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_diode4 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_diode5 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_diode6 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_diode7 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_diode8 idac idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p0_1 dacp0 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p1_1 dacp1 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p1_2 dacp1 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p2_1 dacp2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p2_2 dacp2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p2_3 dacp2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p2_4 dacp2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_1 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_2 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_3 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_4 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_5 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_6 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_7 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p3_8 dacp3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_1 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_2 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_3 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_4 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_5 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_6 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_7 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_8 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_9 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_10 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_11 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_12 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_13 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_14 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_15 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_p4_16 dacp4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n0_1 dacn0 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n1_1 dacn1 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n1_2 dacn1 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n2_1 dacn2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n2_2 dacn2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n2_3 dacn2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n2_4 dacn2 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_1 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_2 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_3 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_4 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_5 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_6 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_7 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n3_8 dacn3 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_1 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_2 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_3 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_4 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_5 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_6 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_7 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_8 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_9 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_10 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_11 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_12 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_13 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_14 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_15 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_n4_16 dacn4 idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC half units, on only while calibration searches. Two units in series give 0.49 of a unit,
* since each has half the drain voltage, so both are 10 % wider for 0.494 to 0.508 over the corners.
XMdac_p_half_upper dacp_half_stack idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMdac_p_half_lower dacp_half idac dacp_half_stack avdd sky130_fd_pr__pfet_01v8 L=4 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMdac_n_half_upper dacn_half_stack idac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMdac_n_half_lower dacn_half idac dacn_half_stack avdd sky130_fd_pr__pfet_01v8 L=4 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* DAC bit switches, regular devices since the folding nodes sit near avdd, each as wide as its
* group has units so that every group's units see the same drop and the carries keep their step
XMswitch_dac_p0_n dacp0 dac_p0 foldp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_dac_p0_p dacp0 dac_p0b foldp avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_dac_p1_n dacp1 dac_p1 foldp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_dac_p1_p dacp1 dac_p1b foldp avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMswitch_dac_p2_n dacp2 dac_p2 foldp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMswitch_dac_p2_p dacp2 dac_p2b foldp avdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMswitch_dac_p3_n dacp3 dac_p3 foldp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMswitch_dac_p3_p dacp3 dac_p3b foldp avdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMswitch_dac_p4_n dacp4 dac_p4 foldp vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMswitch_dac_p4_p dacp4 dac_p4b foldp avdd sky130_fd_pr__pfet_01v8 L=0.15 W=13.44 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMswitch_dac_n0_n dacn0 dac_n0 foldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_dac_n0_p dacn0 dac_n0b foldn avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_dac_n1_n dacn1 dac_n1 foldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_dac_n1_p dacn1 dac_n1b foldn avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMswitch_dac_n2_n dacn2 dac_n2 foldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMswitch_dac_n2_p dacn2 dac_n2b foldn avdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMswitch_dac_n3_n dacn3 dac_n3 foldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMswitch_dac_n3_p dacn3 dac_n3b foldn avdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMswitch_dac_n4_n dacn4 dac_n4 foldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMswitch_dac_n4_p dacn4 dac_n4b foldn avdd sky130_fd_pr__pfet_01v8 L=0.15 W=13.44 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMswitch_dac_p_half_n dacp_half dac_p_half foldp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_dac_p_half_p dacp_half dac_p_halfb foldp avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_dac_n_half_n dacn_half dac_n_half foldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_dac_n_half_p dacn_half dac_n_halfb foldn avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* control inverters
XMinverter_cal_mode_n cal_modeb cal_mode vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_cal_mode_p cal_modeb cal_mode dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_cal_short_n cal_shortb cal_short vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_cal_short_p cal_shortb cal_short dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_int_reset_n int_resetb int_reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_int_reset_p int_resetb int_reset dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_p_half_n dac_p_halfb dac_p_half vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_p_half_p dac_p_halfb dac_p_half dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_n_half_n dac_n_halfb dac_n_half vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_n_half_p dac_n_halfb dac_n_half dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_band_n bandb band vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_band_p bandb band dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_p0_n dac_p0b dac_p0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_p0_p dac_p0b dac_p0 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_p1_n dac_p1b dac_p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_p1_p dac_p1b dac_p1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_p2_n dac_p2b dac_p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_p2_p dac_p2b dac_p2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_p3_n dac_p3b dac_p3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_p3_p dac_p3b dac_p3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_p4_n dac_p4b dac_p4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_p4_p dac_p4b dac_p4 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_n0_n dac_n0b dac_n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_n0_p dac_n0b dac_n0 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_n1_n dac_n1b dac_n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_n1_p dac_n1b dac_n1 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_n2_n dac_n2b dac_n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_n2_p dac_n2b dac_n2 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_n3_n dac_n3b dac_n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_n3_p dac_n3b dac_n3 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter_dac_n4_n dac_n4b dac_n4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter_dac_n4_p dac_n4b dac_n4 dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input sampling
XMswitch_input_p_n vinp p1 csp_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_input_p_p vinp p1b csp_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswitch_input_n_n vinn p1 csn_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_input_n_p vinn p1b csn_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference switches
XMswitch_ref_p_vrefp_n csp_bot rp vrefp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_p_vrefp_p csp_bot rpb vrefp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswitch_ref_p_vrefn_n csp_bot rn vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_p_vrefn_p csp_bot rnb vrefn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswitch_ref_n_vrefn_n csn_bot rp vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_n_vrefn_p csn_bot rpb vrefn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswitch_ref_n_vrefp_n csn_bot rn vrefp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_n_vrefp_p csn_bot rnb vrefp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top plates to vcm
XMswitch_top_vcm_p_n csp_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_top_vcm_p_p csp_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswitch_top_vcm_n_n csn_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_top_vcm_n_p csn_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top plates to summing nodes, wide since they sit inside the loop
XMswitch_top_sum_p_n csp_top p2ei sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswitch_top_sum_p_p csp_top p2eib sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMswitch_top_sum_n_n csn_top p2ei sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswitch_top_sum_n_p csn_top p2eib sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Ci1 series switches, wide since they sit inside the loop
XMswitch_feedback_p_n cip cal_modeb outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswitch_feedback_p_p cip cal_mode outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMswitch_feedback_n_n cin cal_modeb outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswitch_feedback_n_p cin cal_mode outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* integrator reset
XMswitch_reset_p_n sump int_reset cip vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_reset_p_p sump int_resetb cip avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_reset_n_n sumn int_reset cin vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_reset_n_p sumn int_resetb cin avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration inputs
XMswitch_cal_p_n sump cal_mode vcalp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_cal_p_p sump cal_modeb vcalp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_cal_n_n sumn cal_mode vcaln vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_cal_n_p sumn cal_modeb vcaln avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output short
XMswitch_short_n outp cal_short outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_short_p outp cal_shortb outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band capacitor switches, all of minimum size, since Cg settles in picoseconds and a wider
* gate only injects more charge

* band bottom plates to x2, through the mode gate and then p1
XMswitch_band_bottom_x2_p_n x2p band cgp_x2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_bottom_x2_p_p x2p bandb cgp_x2 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_bottom_sample_p_n cgp_x2 p1 cgp_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_bottom_sample_p_p cgp_x2 p1b cgp_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_bottom_x2_n_n x2n band cgn_x2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_bottom_x2_n_p x2n bandb cgn_x2 avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_bottom_sample_n_n cgn_x2 p1 cgn_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_bottom_sample_n_p cgn_x2 p1b cgn_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* band top plates to vcm
XMswitch_band_top_vcm_p_n cgp_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_top_vcm_p_p cgp_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_top_vcm_n_n cgn_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_top_vcm_n_p cgn_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* band bottom plates to vcm
XMswitch_band_bottom_vcm_p_n cgp_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_bottom_vcm_p_p cgp_bot p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_bottom_vcm_n_n cgn_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_bottom_vcm_n_p cgn_bot p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* band top plates to the summing nodes, through p2ei and then the mode gate. Both
* integrators invert, so the p side's Cg dumps into sumn and the n side's into sump.
XMswitch_band_top_dump_p_n cgp_top p2ei cgp_sum vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_top_dump_p_p cgp_top p2eib cgp_sum avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_top_sum_p_n cgp_sum band sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_top_sum_p_p cgp_sum bandb sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_top_dump_n_n cgn_top p2ei cgn_sum vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_top_dump_n_p cgn_top p2eib cgn_sum avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswitch_band_top_sum_n_n cgn_sum band sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch_band_top_sum_n_p cgn_sum bandb sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ota1
