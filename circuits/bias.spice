.subckt bias avdd vss ib_ota1 ib_ota2 ib_dac

* core pmos mirror
* lvt keeps the m2 drain above its source at ss, 1.7 V; L=4 for ro and matching to the outputs
XM4 pgate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 ngate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core nmos pair, ratio four
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2a pgate ngate degen vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* degeneration, about 16 kOhm for 5 uA a branch at tt
XR1 degen rmid vss sky130_fd_pr__res_high_po_0p69 L=16
XR2 rmid vss vss sky130_fd_pr__res_high_po_0p69 L=16

* outputs
* the pmos drains sit near the nmos diode voltage of the loads, as m3's does, so the ratio holds over supply
XMo1a ib_ota1 pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo2 ib_ota2 pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=2.2 rather than 2 makes up for the narrow-width shift against m1's W=5
XMo3 ib_dac ngate vss vss sky130_fd_pr__nfet_01v8 L=4 W=2.2 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98

* start-up
* ms1 charges start from pgate while ngate is low; once the core runs, pgate sits within a few hundred mV of ngate, so ms1 is off and the start-up draws only leakage
* ms1 and ms2 are small since they only move the start node; ms3 is short to pull pgate down hard
XMs1 start ngate pgate avdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 start ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 pgate start vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias line decoupling, 0.2 pF each
* each line is tied to its own rail, so both lines power up in the zero-current state and the start-up has to act
XCp avdd pgate sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCn ngate vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* wire estimates
Cw1 pgate vss 8f
Cw2 ngate vss 8f
Cw3 degen vss 3f
Cw4 start vss 2f

.ends bias
