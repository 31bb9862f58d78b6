.subckt ota2 avdd dvdd vss ibias vcm x1p x1n vrefp vrefn csp_bot csp_top csn_bot csn_top cdp_bot cdp_top cdn_bot cdn_top sump sumn outp outn p1s p1sb p1e p1eb p2 p2b p2e p2eb rp rpb rn rnb int_reset

* bias input diode, 5 uA, L=2 unit of every nmos mirror, cascoded so that its drain sits where the sink drains sit
XMbias_diode diode_drain ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias_diode_cascode ibias vbnc diode_drain vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias branches, 5 uA each; the vbp mirror stays uncascoded so that the bias cannot latch off, and is 3 % narrower for its larger drain voltage
XMload_bias vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3.88 nf=1 ad=1.125 as=1.125 pd=8.34 ps=8.34
XMcascode_p_bias vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_diode replica_drain vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_diode_cascode vbp vbpc replica_drain avdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcascode_n_bias vbnc vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* long weak diodes put the cascode gates so that the mirror drains sit about 0.2 V from the rails
XMcascode_p_diode vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcascode_n_diode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* units are repeated on purpose so that each draws its own mismatch

* tail, 20 uA, four mirror units
XMtail_1 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_2 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_3 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_4 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 4 units a side, lvt for tail headroom at 0.9 V, gm/Id about 20
XMinput_p1 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_p2 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_p3 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_p4 foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n1 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n2 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n3 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinput_n4 foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folded loads, 20 uA a side, four units of the vbp diode, W=12 for Vsd about 0.22 V at tt so that outputs reach avdd - 0.4 V
XMload_p1 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_p2 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_p3 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_p4 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_n1 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_n2 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_n3 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMload_n4 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascodes, 10 uA a side, two units of the bias replica, wide for a small saturation voltage
XMcascode_p1 outp vbpc foldp avdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcascode_p2 outp vbpc foldp avdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcascode_n1 outn vbpc foldn avdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcascode_n2 outn vbpc foldn avdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascoded sinks, 10 uA a side, two mirror units, gates from the cmfb
XMcascode_sink_p1 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascode_sink_p2 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascode_sink_n1 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascode_sink_n2 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_p1 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_p2 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_n1 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_n2 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmfb sense capacitors, 50 fF units
XCcmfb_p1 outp cmfb sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCcmfb_n1 outn cmfb sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* cmfb refresh capacitors, charged to vcm less the bias diode voltage on p1e, across output and cmfb on p2
* every switch is an lvt transmission gate, n W=2 and p W=4, below 3.6 kOhm from 0.4 V to 1.4 V at ss_cold
XCrefresh_p1 crp_out crp_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCrefresh_n1 crn_out crn_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XMswitch_refresh_vcm_p_n crp_out p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_vcm_p_p crp_out p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_refresh_bias_p_n crp_in p1e ibias vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_bias_p_p crp_in p1eb ibias avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_refresh_out_p_n crp_out p2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_out_p_p crp_out p2b outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_refresh_cmfb_p_n crp_in p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_cmfb_p_p crp_in p2b cmfb avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_refresh_vcm_n_n crn_out p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_vcm_n_p crn_out p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_refresh_bias_n_n crn_in p1e ibias vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_bias_n_p crn_in p1eb ibias avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_refresh_out_n_n crn_out p2 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_out_n_p crn_out p2b outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_refresh_cmfb_n_n crn_in p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_refresh_cmfb_n_p crn_in p2b cmfb avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output load, 100 fF, keeps the phase-1 loop stable, where only the comparator loads the output
XCload_p1 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_p2 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n1 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCload_n2 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* sampling capacitor switches
XMswitch_input_p_n x1p p1s csp_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_input_p_p x1p p1sb csp_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_bottom_vcm_p_n csp_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_bottom_vcm_p_p csp_bot p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_top_vcm_p_n csp_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_top_vcm_p_p csp_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_top_sum_p_n csp_top p2e sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_top_sum_p_p csp_top p2eb sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_input_n_n x1n p1s csn_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_input_n_p x1n p1sb csn_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_bottom_vcm_n_n csn_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_bottom_vcm_n_p csn_bot p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_top_vcm_n_n csn_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_top_vcm_n_p csn_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_top_sum_n_n csn_top p2e sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_top_sum_n_p csn_top p2eb sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference capacitor switches; the bottom plates reset on p1e because this block has no plain p1
XMswitch_ref_bottom_vcm_p_n cdp_bot p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_bottom_vcm_p_p cdp_bot p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_p_vrefp_n cdp_bot rp vrefp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_p_vrefp_p cdp_bot rpb vrefp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_p_vrefn_n cdp_bot rn vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_p_vrefn_p cdp_bot rnb vrefn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_top_vcm_p_n cdp_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_top_vcm_p_p cdp_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_top_sum_p_n cdp_top p2e sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_top_sum_p_p cdp_top p2eb sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_bottom_vcm_n_n cdn_bot p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_bottom_vcm_n_p cdn_bot p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_n_vrefn_n cdn_bot rp vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_n_vrefn_p cdn_bot rpb vrefn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_n_vrefp_n cdn_bot rn vrefp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_n_vrefp_p cdn_bot rnb vrefp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_top_vcm_n_n cdn_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_top_vcm_n_p cdn_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_ref_top_sum_n_n cdn_top p2e sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_ref_top_sum_n_p cdn_top p2eb sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator reset
XMswitch_reset_p_n sump int_reset outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_reset_p_p sump int_resetb outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswitch_reset_n_n sumn int_reset outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswitch_reset_n_p sumn int_resetb outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* local inverter for int_reset
XMinverter_int_reset_n int_resetb int_reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinverter_int_reset_p int_resetb int_reset dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota2
