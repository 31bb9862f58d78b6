bias and ota1 start-up from all nodes at zero
.include "$ROOT/circuits/integ1.spice"
* the dc values give the live operating point; the pwl ramps drive the transient from zero
Vavdd avdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vdvdd dvdd 0 DC {dvdd} PWL(0 0 1u {dvdd})
Vlogic_high logic_high 0 DC {dvdd} PWL(0 0 1u {dvdd})
Vlogic_low logic_low 0 0

* references ramp with the supplies, each through a source impedance
Vvcm vcm_source 0 DC 0.9 PWL(0 0 1u 0.9)
Vvrefp vrefp_source 0 DC 1.4 PWL(0 0 1u 1.4)
Vvrefn vrefn_source 0 DC 0.4 PWL(0 0 1u 0.4)
Rvcm vcm_source vcm 100
Rvrefp vrefp_source vrefp 100
Rvrefn vrefn_source vrefn 100

Xbias avdd 0 ib_ota1 ib_ota2 ib_dac bias

* zero-volt probes in the bias lines of ota1
Vprobe_ibias ib_ota1 ibias 0
Vprobe_idac idac ib_dac 0

* ota2's bias input is an nmos diode
XMota2_bias ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* every switch control low, complements at dvdd
Xintegrator1 avdd dvdd 0 ibias idac vcm vcm vcm vcm vcm vrefp vrefn outp outn
+ logic_low logic_high logic_low logic_high logic_low logic_high logic_low logic_high
+ logic_low logic_high logic_low logic_high
+ logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ vcm vcm logic_low logic_low logic_low integ1

* slow dc servo from each output to its summing node sets the operating point
Rservo_p outp xintegrator1.sump 1g
Rservo_n outn xintegrator1.sumn 1g

.control
set num_threads=1
op
let ilive = i(vprobe_ibias)
set ilive_value = "$&ilive"
echo "live tail reference current $ilive_value A"

tran 10n 41u 0 20n uic
let ifinal = $ilive_value
let itail = i(vprobe_ibias)
let outside = abs(itail - ifinal) gt 0.05 * ifinal
let tsettle = vecmax(outside * time)
let ipeak = vecmax(itail)
let iend = itail[length(itail) - 1]
echo "tail reference current at the end of the window $&iend A"
if ifinal lt 1e-6
  echo "the live operating point carries no tail reference current, so there is no startup figure"
else
  if ipeak lt 0.95 * ifinal
    echo "the tail current never reached 95 % of the live value in the window"
  else
    if tsettle ge 40e-6
      echo "the tail current did not stay within 5 % of the live value to the end of the window"
    else
      let startup_us = 1e6 * (tsettle - 1e-6)
      if startup_us lt 0
        let startup_us = 0
      end
      print startup_us
    end
  end
end
.endc
