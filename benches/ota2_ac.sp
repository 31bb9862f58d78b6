ota2 open-loop gain and loop margins in the integrating configuration

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* references through real source impedances, one set a circuit so that the injections stay apart
.subckt refs vcm vrefp vrefn
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 100
Vrefp vrefp_src 0 1.4
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn 100
.ends refs

* One ota2 with the capacitors of integ2, unit for unit, and a 40 fF comparator input, broken
* at its outputs (a: ota2 side, b: load side) for Tian's voltage and current injection; integ2
* itself cannot be used because its outputs cannot be broken.
* Ports s1..s12 take the static switch levels in the order of the ota2 control ports.
* rservo holds each output at its summing node at DC; rhold keeps the cmfb node at the
* steady state of the switched-capacitor cmfb, v(cmfb) = v(bias) + v(outcm) - v(vcm).
* icm injects a current into the cmfb node for the common-mode loop.
.subckt loopdut avdd dvdd s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 vinj=0 iinj=0 sn=1 icm=0
Xrefs vcm vrefp vrefn refs
Xbias avdd 0 ib_ota1 ibias ib_dac bias
XMload_ota1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_dac ib_dac ib_dac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
Xota avdd dvdd 0 ibias vcm vcm vcm vrefp vrefn csp_bot csp_top csn_bot csn_top cdp_bot cdp_top cdn_bot cdn_top
+ sump sumn oap oan s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 0 ota2
Vinjp obp oap dc 0 ac {vinj}
Vinjn obn oan dc 0 ac {sn*vinj}
Iinjp 0 oap dc 0 ac {iinj}
Iinjn 0 oan dc 0 ac {sn*iinj}
Xcsp0 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsp1 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsp2 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsp3 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsp4 csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsn0 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsn1 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsn2 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsn3 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcsn4 csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcdp0 cdp_top cdp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcdp1 cdp_top cdp_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcdn0 cdn_top cdn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcdn1 cdn_top cdn_bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip0 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip1 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip2 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip3 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip4 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip5 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip6 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip7 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip8 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip9 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip10 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip11 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip12 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip13 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip14 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip15 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip16 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip17 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip18 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcip19 sump obp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin0 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin1 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin2 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin3 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin4 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin5 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin6 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin7 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin8 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin9 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin10 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin11 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin12 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin13 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin14 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin15 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin16 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin17 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin18 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcin19 sumn obn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Ccomp_p obp 0 40f
Ccomp_n obn 0 40f
Rservo_p obp sump 1e9
Rservo_n obn sumn 1e9
Bhold hold 0 v = v(ibias) + 0.5*(v(obp) + v(obn)) - v(vcm)
Rhold hold xota.cmfb 1e9
Iinjc 0 xota.cmfb dc 0 ac {icm}
.ends loopdut

* phase 1: p1s p1e on, p2 p2e rp rn off
.subckt loop1 avdd dvdd vinj=0 iinj=0 sn=1 icm=0
Xd avdd dvdd dvdd 0 dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd loopdut vinj={vinj} iinj={iinj} sn={sn} icm={icm}
.ends loop1

* phase 2 with v = 1: p2 p2e rp on
.subckt loop2 avdd dvdd vinj=0 iinj=0 sn=1 icm=0
Xd avdd dvdd 0 dvdd 0 dvdd dvdd 0 dvdd 0 dvdd 0 0 dvdd loopdut vinj={vinj} iinj={iinj} sn={sn} icm={icm}
.ends loop2

* differential loop: Tian's pair for each phase
Xl1dv avdd dvdd loop1 vinj=1 iinj=0 sn=-1
Xl1di avdd dvdd loop1 vinj=0 iinj=1 sn=-1
Xl2dv avdd dvdd loop2 vinj=1 iinj=0 sn=-1
Xl2di avdd dvdd loop2 vinj=0 iinj=1 sn=-1

* common-mode loop: one current into the cmfb node, one into both outputs in phase
Xl1cc avdd dvdd loop1 icm=1
Xl1co avdd dvdd loop1 iinj=1 sn=1
Xl2cc avdd dvdd loop2 icm=1
Xl2co avdd dvdd loop2 iinj=1 sn=1

* open loop: summing nodes driven through a huge capacitor, outputs servoed to them at DC
Xrefs vcm vrefp vrefn refs
Xolbias avdd 0 olib_ota1 ibol olib_dac bias
XMolload_ota1 olib_ota1 olib_ota1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMolload_dac olib_dac olib_dac avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
Xol avdd dvdd 0 ibol vcm vcm vcm vrefp vrefn olcsp_bot olcsp_top olcsn_bot olcsn_top olcdp_bot olcdp_top olcdn_bot olcdn_top
+ olsump olsumn oloutp oloutn 0 dvdd 0 dvdd dvdd 0 dvdd 0 dvdd 0 0 dvdd 0 ota2
Vacp olacp 0 dc 0 ac 0.5
Vacn olacn 0 dc 0 ac -0.5
Cbigp olacp olsump 1
Cbign olacn olsumn 1
Rolservo_p oloutp olsump 1e9
Rolservo_n oloutn olsumn 1e9
Bolhold olhold 0 v = v(ibol) + 0.5*(v(oloutp) + v(oloutn)) - v(vcm)
Rolhold olhold xol.cmfb 1e9

.control
set num_threads=1
op
let outcm = 0.5*(v(xl2dv.xd.oap) + v(xl2dv.xd.oan))
let outdiff = 1000*(v(xl2dv.xd.oap) - v(xl2dv.xd.oan))
echo "op_outcm_v = $&outcm"
echo "op_outdiff_mv = $&outdiff"

ac dec 20 1 10g
let gol = (v(oloutp) - v(oloutn))/(v(olsump) - v(olsumn))
let gol_db = db(gol)
let gain_code0_db = gol_db[0]
echo "gain_code0_db = $&gain_code0_db"

* differential: tv = -v(a)/v(b) with the voltage probe, ti = i(a)/i(b) with the current probe,
* t = (tv ti - 1)/(tv + ti + 2)
* common mode: the 2x2 impedance matrix between the cmfb node (c) and the output common mode
* (o) gives the return ratio of the sinks' gm, taking the rest of the network as reciprocal,
* so that no device's internals are read and the extracted netlist can be measured alike
let margins = vector(4)
let k = 0
foreach loop l1d l2d l1c l2c
  if k < 2
    let tv = -v(x{$loop}v.xd.oap)/v(x{$loop}v.xd.obp)
    let ib = -i(v.x{$loop}i.xd.vinjp)
    let ti = (1 - ib)/ib
    let tt = (tv*ti - 1)/(tv + ti + 2)
  else
    let zcc = v(x{$loop}c.xd.xota.cmfb)
    let zoc = 0.5*(v(x{$loop}c.xd.oap) + v(x{$loop}c.xd.oan))
    let zco = v(x{$loop}o.xd.xota.cmfb)/2
    let zoo = 0.5*(v(x{$loop}o.xd.oap) + v(x{$loop}o.xd.oan))/2
    let dz = zoo*zcc - zoc*zco
    let yoo = zcc/dz
    let ycc = zoo/dz
    let yoc = -zoc/dz
    let yco = -zco/dz
    let gact = yoc - yco
    let tt = -yco*gact/(yoo*ycc - yco*yco)
  end
  let tmag = mag(tt)
  let tph = 180*cph(tt)/pi
  let fc = -1
  meas ac fc when tmag=1 fall=last
  if fc > 0
    meas ac phc find tph at=fc
    let pm = 180 + phc
    echo "$loop: crossover $&fc Hz, margin $&pm deg"
    let margins[k] = pm
  else
    echo "$loop: no crossover found"
    let margins[k] = -999
  end
  let k = k + 1
end
if margins[0] > -999 & margins[1] > -999
  let pm_deg = min(margins[0], margins[1])
  echo "pm_deg = $&pm_deg"
end
if margins[2] > -999 & margins[3] > -999
  let cmfb_pm_deg = min(margins[2], margins[3])
  echo "cmfb_pm_deg = $&cmfb_pm_deg"
end
.endc
.end
