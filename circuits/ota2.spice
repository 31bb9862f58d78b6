.subckt ota2 avdd dvdd vss ibias vcm x1p x1n vrefp vrefn csp_bot csp_top csn_bot csn_top cdp_bot cdp_top cdn_bot cdn_top sump sumn outp outn p1s p1sb p1e p1eb p2 p2b p2e p2eb rp rpb rn rnb int_reset

* bias input diode, 5 uA, L=2 unit of every nmos mirror, cascoded so that its drain sits where the sink drains sit
XMB0 diode_drain ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB0C ibias vbnc diode_drain vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias branches, 5 uA each; the vbp mirror stays uncascoded so that the bias cannot latch off, and is 3 % narrower for its larger drain voltage
XMB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3.88 nf=1 ad=1.125 as=1.125 pd=8.34 ps=8.34
XMB2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 replica_drain vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB3C vbp vbpc replica_drain avdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB4 vbnc vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* long weak diodes put the cascode gates so that the mirror drains sit about 0.2 V from the rails
XMB5 vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* tail, 20 uA, four mirror units
XMT_0 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* input pair, lvt for tail headroom at 0.9 V, gm/Id about 20
XMIP foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIN foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folded loads, 20 uA each, four units of the vbp diode, W=12 for Vsd about 0.22 V at tt so that outputs reach avdd - 0.4 V
XMLP_0 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMLN_0 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* pmos cascodes, 10 uA, two units of the bias replica, wide for a small saturation voltage
XMCP_0 outp vbpc foldp avdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMCN_0 outn vbpc foldn avdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cascoded sinks, 10 uA each, two mirror units, gates from the cmfb
XMKP_0 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMKN_0 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMSP_0 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMSN_0 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cmfb sense capacitors, 50 fF units
XCCP0 outp cmfb sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCCN0 outn cmfb sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* cmfb refresh capacitors, charged to vcm less the bias diode voltage on p1e, across output and cmfb on p2
* every switch is an lvt transmission gate, n W=2 and p W=4, below 3.6 kOhm from 0.4 V to 1.4 V at ss_cold
XCRP0 crp_out crp_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCRN0 crn_out crn_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XMR1N crp_out p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1P crp_out p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2N crp_in p1e ibias vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2P crp_in p1eb ibias avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3N crp_out p2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3P crp_out p2b outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4N crp_in p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4P crp_in p2b cmfb avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5N crn_out p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5P crn_out p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6N crn_in p1e ibias vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6P crn_in p1eb ibias avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7N crn_out p2 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR7P crn_out p2b outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR8N crn_in p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR8P crn_in p2b cmfb avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output load, 100 fF, keeps the phase-1 loop stable, where only the comparator loads the output
XCLP0 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCLN0 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCLP1 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCLN1 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* sampling capacitor switches
XMSP1N x1p p1s csp_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP1P x1p p1sb csp_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP2N csp_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP2P csp_bot p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP3N csp_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP3P csp_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP4N csp_top p2e sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP4P csp_top p2eb sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN1N x1n p1s csn_bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1P x1n p1sb csn_bot avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN2N csn_bot p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2P csn_bot p2b vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN3N csn_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3P csn_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN4N csn_top p2e sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN4P csn_top p2eb sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference capacitor switches; the bottom plates reset on p1e because this block has no plain p1
XMDP1N cdp_bot p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP1P cdp_bot p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP2N cdp_bot rp vrefp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP2P cdp_bot rpb vrefp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP3N cdp_bot rn vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP3P cdp_bot rnb vrefn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP4N cdp_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP4P cdp_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP5N cdp_top p2e sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP5P cdp_top p2eb sump avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN1N cdn_bot p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN1P cdn_bot p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2N cdn_bot rp vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2P cdn_bot rpb vrefn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN3N cdn_bot rn vrefp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN3P cdn_bot rnb vrefp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN4N cdn_top p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN4P cdn_top p1eb vcm avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN5N cdn_top p2e sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN5P cdn_top p2eb sumn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator reset
XMIRPN sump int_reset outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIRPP sump int_resetb outp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIRNN sumn int_reset outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIRNP sumn int_resetb outn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* local inverter for int_reset
XMIRP int_resetb int_reset dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRN int_resetb int_reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
Cw1 ibias vss 5f
Cw2 diode_drain vss 2f
Cw3 replica_drain vss 2f
Cw4 vbp vss 5f
Cw5 vbpc vss 5f
Cw6 vbnc vss 5f
Cw7 tail vss 5f
Cw8 foldp vss 5f
Cw9 foldn vss 5f
Cw10 sinkp vss 3f
Cw11 sinkn vss 3f
Cw12 outp vss 10f
Cw13 outn vss 10f
Cw14 cmfb vss 5f
Cw15 sump vss 5f
Cw16 sumn vss 5f
Cw17 crp_out vss 3f
Cw18 crp_in vss 3f
Cw19 crn_out vss 3f
Cw20 crn_in vss 3f
Cw21 int_resetb vss 3f

.ends ota2
