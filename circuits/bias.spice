.subckt bias avdd vss ib_ota1 ib_ota2 ib_dac

* units are repeated on purpose so that each draws its own mismatch

* core pmos mirror
* lvt keeps the pair's drain above its source at ss, 1.7 V; L=4 for ro and matching to the outputs
XMcore_mirror_diode pgate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore_mirror_out ngate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core nmos pair, ratio four in units of W=5
XMcore_pair_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcore_pair_wide_1 pgate ngate degen vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcore_pair_wide_2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcore_pair_wide_3 pgate ngate degen vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcore_pair_wide_4 pgate ngate degen vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration, about 16 kOhm for 5 uA a branch at tt
XRdegeneration_1 degen rmid vss sky130_fd_pr__res_high_po_0p69 L=16
XRdegeneration_2 rmid vss vss sky130_fd_pr__res_high_po_0p69 L=16

* outputs
* the pmos drains sit near the nmos diode voltage of the loads, as the core mirror's does, so the ratio holds over supply
XMout_ota1_1 ib_ota1 pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout_ota1_2 ib_ota1 pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout_ota2 ib_ota2 pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=2.2 rather than 2 makes up for the narrow-width shift against the pair diode's W=5
XMout_dac ib_dac ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=2.2 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98

* start-up
* the pull-up charges start from pgate while ngate is low; once the core runs, pgate sits within a few hundred mV of ngate, so the pull-up is off and the start-up draws only leakage
* the pull-up and the sense device are small since they only move the start node; the injector is short to pull pgate down hard
XMstart_pullup start ngate pgate avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstart_sense start ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstart_injector pgate start vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias line decoupling, four 4.85 um units of 50 fF on each line, 0.200 pF against the 0.206 pF of the 10 um square they replace
* each line is tied to its own rail, so both lines power up in the zero-current state and the start-up has to act
XCdecouple_p_1 avdd pgate sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCdecouple_p_2 avdd pgate sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCdecouple_p_3 avdd pgate sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCdecouple_p_4 avdd pgate sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCdecouple_n_1 ngate vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCdecouple_n_2 ngate vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCdecouple_n_3 ngate vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCdecouple_n_4 ngate vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

.ends bias
