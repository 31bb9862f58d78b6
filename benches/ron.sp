transmission-gate on-resistance over the passed voltage
* supplies; every gate sits at a rail of dvdd, every pfet body at avdd
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vpassed passed 0 0.9

* Each gate copies one nfet and pfet size pair of the circuits. Its far side sits 1 mV above the
* passed voltage through a source that reads the current.

* input_sampling: ota1 XMswitch_input_*, XMswitch_ref_* and XMswitch_top_vcm_*
XNinput_sampling passed dvdd input_sampling 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPinput_sampling passed 0 input_sampling avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vinput_sampling input_sampling passed 1m

* summing: ota1 XMswitch_top_sum_*, top plates to the summing nodes
XNsumming passed dvdd summing 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPsumming passed 0 summing avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vsumming summing passed 1m

* ci_series: ota1 XMswitch_feedback_*, in series with the integrating capacitors
XNci_series passed dvdd ci_series 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPci_series passed 0 ci_series avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vci_series ci_series passed 1m

* cmfb: ota1 XMcmfb_*, XMswitch_reset_*, XMswitch_cal_* and XMswitch_short, and every ota2
* switch (XMswitch_*)
XNcmfb passed dvdd cmfb 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcmfb passed 0 cmfb avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcmfb cmfb passed 1m

* dac_bit: ota1 XMswitch_dac_*, regular devices
XNdac_bit passed dvdd dac_bit 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdac_bit passed 0 dac_bit avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Vdac_bit dac_bit passed 1m

.control
set num_threads=1
dc vpassed 0.4 1.4 0.005
let passed_v = v(passed)
foreach gate input_sampling summing ci_series cmfb dac_bit
  let current = abs(i(v{$gate}))
  if vecmin(current) > 0
    let ron_kohm = 1e-3/current/1e3
    let largest = vecmax(ron_kohm)
    let where = vecmax((ron_kohm ge largest)*passed_v)
    echo "ron_{$gate}_kohm = $&largest"
    echo "ron_{$gate}_at_v = $&where"
  else
    echo "the $gate gate carries no current at some passed voltage"
  end
end

* the dac bit switches pass the folding-node voltage, 0.05 V to 0.25 V below avdd
let in_use_low = v(avdd)[0] - 0.25
let in_use_high = v(avdd)[0] - 0.05
dc vpassed $&in_use_low $&in_use_high 0.005
let passed_v = v(passed)
let current = abs(i(vdac_bit))
if vecmin(current) > 0
  let ron_kohm = 1e-3/current/1e3
  let largest = vecmax(ron_kohm)
  let where = vecmax((ron_kohm ge largest)*passed_v)
  echo "ron_dac_bit_in_use_kohm = $&largest"
  echo "ron_dac_bit_in_use_at_v = $&where"
else
  echo "the dac_bit gate carries no current at some passed voltage"
end
.endc
.end
