comparator decision time at 1 mV after the opposite decision
.param period=390.625n
.param input_mv=1
.param vcm_level=0.9

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* strobe through the last two inverters of clkgen's quantizer strobe, from a 1 ns edge
Vphase phase 0 pulse(0 {dvdd} 100n 1n 1n {period/2-1n} {period})
XMstrobe_first_n strobe_n phase 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrobe_first_p strobe_n phase dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMstrobe_last_n strobe strobe_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstrobe_last_p strobe strobe_n dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the strobe's wire estimate in clkgen
Cstrobe_wire strobe 0 20f

* input -1 mV, +1 mV, -1 mV at the three strobes, each sign set in the middle of the low phase before its strobe
Vsign sign 0 pwl(0 -1 {100n+0.75*period} -1 {100n+0.75*period+1n} 1 {100n+1.75*period} 1 {100n+1.75*period+1n} -1)
Binp inp 0 V={vcm_level}+0.5e-3*{input_mv}*v(sign)
Binn inn 0 V={vcm_level}-0.5e-3*{input_mv}*v(sign)

xdut avdd 0 inp inn strobe q qb comp

* each output carries the gates that v drives in clkgen, the v and bitstream inverters and
* one input of the rp nand, so that both outputs are judged alike
.subckt output_load dvdd vss in
XMinverter_v_n inverter_v in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinverter_v_p inverter_v in dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnand_n nand_stack in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnand_p nand in dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMinverter_bitstream_n inverter_bitstream in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinverter_bitstream_p inverter_bitstream in dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the nand's other input is not drawn, so its inner nodes are held by resistors
Rnand_stack nand_stack vss 100k
Rnand nand dvdd 100k
.ends output_load
xload_q dvdd 0 q output_load
xload_qb dvdd 0 qb output_load

.control
set num_threads=1
save v(strobe) v(q) v(qb) v(avdd) v(dvdd)
* With trtol at 1 the steps stay short through the regeneration and reach 0.1 ns between strobes.
* The decision time moved by at most 0.011 ns against a fixed 20 ps step at tt, ss_cold and ff_cold.
option trtol=1
tran 0.1n 1.3u
let half_avdd = v(avdd)[0] / 2
let half_dvdd = v(dvdd)[0] / 2
set half_avdd = "$&half_avdd"
set half_dvdd = "$&half_dvdd"

* the first strobe sets the negative decision, the second must raise q and the third lower it
let worst = 0
let failed = 0
foreach edge 2 3
  let strobe_time = -1
  meas tran strobe_time when v(strobe)=$half_dvdd rise=$edge > /dev/null
  if strobe_time lt 0
    let failed = 1
  else
    set from = "$&strobe_time"
    let q_before = -1
    let qb_before = -1
    meas tran q_before find v(q) at=$from > /dev/null
    meas tran qb_before find v(qb) at=$from > /dev/null
    let q_time = -1
    let qb_time = -1
    if $edge eq 2
      meas tran q_time when v(q)=$half_avdd rise=1 td=$from > /dev/null
      meas tran qb_time when v(qb)=$half_avdd fall=1 td=$from > /dev/null
      let held = q_before lt half_avdd and qb_before gt half_avdd
    else
      meas tran q_time when v(q)=$half_avdd fall=1 td=$from > /dev/null
      meas tran qb_time when v(qb)=$half_avdd rise=1 td=$from > /dev/null
      let held = q_before gt half_avdd and qb_before lt half_avdd
    end
    let late = q_time - strobe_time
    if qb_time gt q_time
      let late = qb_time - strobe_time
    end
    * both outputs must have moved from the opposite decision within the strobe's high phase
    if held eq 0 or q_time lt strobe_time or qb_time lt strobe_time or late gt 190e-9
      let failed = 1
    else
      if late gt worst
        let worst = late
      end
    end
  end
end
if failed eq 0
  let decision_ns = 1e9 * worst
  print decision_ns
else
  echo "a decision was missing, wrong or late, so there is no decision time"
end
.endc
.end
