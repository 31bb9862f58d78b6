pucdsm integrator slew and output clipping in phase 2
.include "$ROOT/circuits/integ1.spice"
.include "$ROOT/circuits/integ2.spice"

* supplies, references and bias
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 100
Vvrefp vrefp_src 0 1.4
Rvrefp vrefp_src vrefp 100
Vvrefn vrefn_src 0 0.4
Rvrefn vrefn_src vrefn 100
Xbias avdd 0 ib_ota1 ib_ota2 idac bias

* first integrator held in phase 2 with v = 1, loaded by Cs2 of 0.25 pF
Xint1 avdd dvdd 0 ib_ota1 idac vcm vcm vcm vcm vcm vrefp vrefn out1p out1n 0 dvdd 0 dvdd dvdd 0
+ dvdd 0 dvdd 0 0 dvdd 0 0 0 0 0 0 0 0 0 0 0 0 0 vcm vcm 0 0 0 integ1
Ccs2p out1p vcm 0.25p
Ccs2n out1n vcm 0.25p
Rservo1p out1p xint1.sump 1e9
Rservo1n out1n xint1.sumn 1e9
Bcmhold1 cmhold1 0 V = v(xint1.xota.vbref) + 0.5*(v(out1p)+v(out1n)) - v(vcm)
Lcmhold1 cmhold1 xint1.xota.vctrl 1e12

* second integrator held in phase 2 with v = 1, loaded by the quantizer's input
Xint2 avdd dvdd 0 ib_ota2 vcm vcm vcm vrefp vrefn out2p out2n 0 dvdd 0 dvdd dvdd 0 dvdd 0 dvdd 0
+ 0 dvdd 0 integ2
Ccomp2p out2p 0 40f
Ccomp2n out2n 0 40f
Rservo2p out2p xint2.sump 1e9
Rservo2n out2n xint2.sumn 1e9
Bcmhold2 cmhold2 0 V = v(ib_ota2) + 0.5*(v(out2p)+v(out2n)) - v(vcm)
Rcmhold2 cmhold2 xint2.xota.cmfb 1e9

* Charge pulses into the summing nodes stand for a reference step. Each moves its output by
* 1.2 V differential once settled, the largest step inside the swing, and kicks the summing
* node far past the input pair's range.
Iq1p 0 xint1.sump dc 0 pulse(0 4.5m 20n 0.1n 0.1n 1n 1)
Iq1n xint1.sumn 0 dc 0 pulse(0 4.5m 20n 0.1n 0.1n 1n 1)
Iq2p 0 xint2.sump dc 0 pulse(0 0.6m 20n 0.1n 0.1n 1n 1)
Iq2n xint2.sumn 0 dc 0 pulse(0 0.6m 20n 0.1n 0.1n 1n 1)

.control
set num_threads=1
op
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
echo op_out1_mv = $&out1
echo op_out2_mv = $&out2

* slew, the steepest slope of each differential output after the pulse
tran 0.1n 200n
let step1 = v(out1p) - v(out1n)
let step2 = v(out2p) - v(out2n)
let slope1 = abs(deriv(step1))
let slope2 = abs(deriv(step2))
let slew1 = -1
let slew2 = -1
meas tran slew1 max slope1 from=22n to=200n > /dev/null
meas tran slew2 max slope2 from=22n to=200n > /dev/null
meas tran settled1 find step1 at=200n > /dev/null
meas tran settled2 find step2 at=200n > /dev/null
if slew1 > 0 & slew2 > 0
  let slew1_v_per_us = slew1/1e6
  let slew2_v_per_us = slew2/1e6
  echo slew1_v_per_us = $&slew1_v_per_us
  echo slew2_v_per_us = $&slew2_v_per_us
  echo step1_v = $&settled1
  echo step2_v = $&settled2
end
setplot op1

* clipping, outputs driven past their swing at DC through the servo resistors
alter iq1p dc = 4n
alter iq1n dc = 4n
alter iq2p dc = 4n
alter iq2n dc = 4n
op
let low1 = v(out1p)
let high1 = v(out1n)
let low2 = v(out2p)
let high2 = v(out2n)
alter iq1p dc = -4n
alter iq1n dc = -4n
alter iq2p dc = -4n
alter iq2n dc = -4n
op
let clip1 = min(op2.high1 - op2.low1, v(out1p) - v(out1n))
let clip2 = min(op2.high2 - op2.low2, v(out2p) - v(out2n))
echo out1_low_v = $&op2.low1
echo out1_high_v = $&op2.high1
echo out2_low_v = $&op2.low2
echo out2_high_v = $&op2.high2
echo clip1_v = $&clip1
echo clip2_v = $&clip2
.endc
.end
