calibration DAC step at every code from operating points
.include "$ROOT/circuits/integ1.spice"

.param planted_mv=0

* supplies, references and bias currents
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
xbias avdd 0 ibias ib_ota2 idac bias
Rota2_bias ib_ota2 0 100k
Vcm_source vcm_source 0 0.9
Rcm vcm_source vcm 100
Vrefp_source vrefp_source 0 1.4
Rrefp vrefp_source vrefp 100
Vrefn_source vrefn_source 0 0.4
Rrefn vrefn_source vrefn 100
Rinp vcm vinp 1k
Rinn vcm vinn 1k

* calibration configuration: cal_mode high, phase 2, output short open
Vp1 p1 0 0
Vp1b p1b 0 {dvdd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {dvdd}
Vp2 p2 0 {dvdd}
Vp2b p2b 0 0
Vp2ei p2ei 0 0
Vp2eib p2eib 0 {dvdd}
Vrp rp 0 0
Vrpb rpb 0 {dvdd}
Vrn rn 0 0
Vrnb rnb 0 {dvdd}
Vcal cal_mode 0 {dvdd}
Vshort cal_short 0 0
Vreset int_reset 0 0

* dac codes, set for each operating point below
Vdp0 dac_p0 0 0
Vdp1 dac_p1 0 0
Vdp2 dac_p2 0 0
Vdp3 dac_p3 0 0
Vdp4 dac_p4 0 0
Vdn0 dac_n0 0 0
Vdn1 dac_n1 0 0
Vdn2 dac_n2 0 0
Vdn3 dac_n3 0 0
Vdn4 dac_n4 0 0
Vdp_half dac_p_half 0 0
Vdn_half dac_n_half 0 0

xintegrator1 avdd dvdd 0 ibias idac vcm calp caln vinp vinn vrefp vrefn outp outn
+ p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode cal_short int_reset
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 vcm vcm 0 dac_p_half dac_n_half integ1

* outputs back to the calibration inputs, with the cal deck's planted offset in series
Bcalp calp 0 V=v(outp)+0.5*{planted_mv}*1e-3
Bcaln caln 0 V=v(outn)-0.5*{planted_mv}*1e-3

* The SC CMFB has no DC path, so its control node is held at the equilibrium that the
* switched capacitors reach (vctrl - output common mode = vbref - vcm).
Bcmhold cmhold 0 V=v(xintegrator1.xota.vbref)+0.5*(v(outp)+v(outn))-v(vcm)
Rcmhold cmhold xintegrator1.xota.vctrl 1

.control
set num_threads=1
set noaskquit

* Each op makes a new plot, so the values that pass from one code to the next are variables.
op
let vd = v(dvdd)
set dv = $&vd
let high_limit = v(avdd) - 0.4
set high = $&high_limit
let zero_out = 1000*(v(outp)-v(outn))
set zero = $&zero_out
let offset = -zero_out
echo offset_mv = $&offset

* every code of the p DAC, then of the n DAC, after the half unit alone
foreach side p n
  alter vd{$side}_half dc = $dv
  op
  let half = abs(1000*(v(outp)-v(outn)) - $zero)
  set half_step = $&half
  echo half_{$side}_mv = $half_step
  alter vd{$side}_half dc = 0
  set previous = $zero
  set largest = 0
  set smallest = 1000
  foreach number 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let code = $number
    let bit0 = $dv*(code - 2*floor(code/2))
    let bit1 = $dv*(floor(code/2) - 2*floor(code/4))
    let bit2 = $dv*(floor(code/4) - 2*floor(code/8))
    let bit3 = $dv*(floor(code/8) - 2*floor(code/16))
    let bit4 = $dv*floor(code/16)
    alter vd{$side}0 dc = $&bit0
    alter vd{$side}1 dc = $&bit1
    alter vd{$side}2 dc = $&bit2
    alter vd{$side}3 dc = $&bit3
    alter vd{$side}4 dc = $&bit4
    op
    if v(outp) < 0.4 | v(outn) < 0.4 | v(outp) > $high | v(outn) > $high
      echo an output left its swing at code $number of the $side DAC
    end
    let out = 1000*(v(outp)-v(outn))
    let step = abs(out - $previous)
    echo step_{$side}{$number}_mv = $&step
    if step > $largest
      set largest = $&step
    end
    if step < $smallest
      set smallest = $&step
    end
    set previous = $&out
  end
  let mean = abs($previous - $zero)/31
  echo step_{$side}_mean_mv = $&mean
  let half_fraction = $half_step/mean
  echo half_{$side}_steps = $&half_fraction
  echo step_{$side}_largest_mv = $largest
  echo step_{$side}_smallest_mv = $smallest
  alter vd{$side}0 dc = 0
  alter vd{$side}1 dc = 0
  alter vd{$side}2 dc = 0
  alter vd{$side}3 dc = 0
  alter vd{$side}4 dc = 0
end
.endc
.end
