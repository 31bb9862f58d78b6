ota1 input offset and calibration DAC range from operating points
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

xintegrator1 avdd dvdd 0 ibias idac vcm calp caln vinp vinn vrefp vrefn outp outn
+ p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode cal_short int_reset
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 vcm vcm 0 0 0 integ1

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

* supply levels for the code sources and the swing limits
op
let vd = v(dvdd)
set dv = $&vd
let high_limit = v(avdd) - 0.4
set high = $&high_limit
set saturated = 0

* code 0, then full code on the p side, then on the n side
foreach k 0 1 2
  set code = zero
  if $k = 1
    set code = p31
    alter vdp0 dc = $dv
    alter vdp1 dc = $dv
    alter vdp2 dc = $dv
    alter vdp3 dc = $dv
    alter vdp4 dc = $dv
  end
  if $k = 2
    set code = n31
    alter vdp0 dc = 0
    alter vdp1 dc = 0
    alter vdp2 dc = 0
    alter vdp3 dc = 0
    alter vdp4 dc = 0
    alter vdn0 dc = $dv
    alter vdn1 dc = $dv
    alter vdn2 dc = $dv
    alter vdn3 dc = $dv
    alter vdn4 dc = $dv
  end
  op
  let outdiff = 1000*(v(outp)-v(outn))
  let outcm = 0.5*(v(outp)+v(outn))
  echo outdiff_code_{$code}_mv = $&outdiff
  echo outcm_code_{$code}_v = $&outcm
  set outdiff_$code = $&outdiff
  if v(outp) < 0.4 | v(outn) < 0.4 | v(outp) > $high | v(outn) > $high
    echo an output left its swing at code $code and no figure is printed
    set saturated = 1
  end
end

* The outputs drive the calibration inputs, so the differential output is the input offset
* with its sign turned. The p DAC raises outp and so cancels a positive offset, as in the cal deck.
if $saturated = 0
  let offset = -$outdiff_zero
  let range_p = $outdiff_p31 - $outdiff_zero
  let range_n = $outdiff_zero - $outdiff_n31
  let range = range_p
  if offset < 0
    let range = range_n
  end
  let lsb = range/31
  let margin = range - abs(offset)
  echo offset_mv = $&offset
  echo range_p_mv = $&range_p
  echo range_n_mv = $&range_n
  echo lsb_mv = $&lsb
  echo range_margin_mv = $&margin
end
.endc
.end
