pucdsm first integrator noise estimate
.include "$ROOT/circuits/integ1.spice"

* supplies, references and the bias block
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
xbias avdd vss ibias ib_ota2 idac bias
Rota2_bias ib_ota2 0 100k
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 100
Vvrefp vrefp_src 0 dc 1.4 ac 0
Rvrefp vrefp_src vrefp 100
Vvrefn vrefn_src 0 dc 0.4 ac 0
Rvrefn vrefn_src vrefn 100
Vvinp vinp_src 0 0.9
Rvinp vinp_src vinp 1k
Vvinn vinn_src 0 0.9
Rvinn vinn_src vinn 1k

* static phases and controls
Vp1 p1 0 0
Vp1b p1b 0 {dvdd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {dvdd}
Vp2 p2 0 {dvdd}
Vp2b p2b 0 0
Vp2ei p2ei 0 0
Vp2eib p2eib 0 {dvdd}
Vrp rp 0 {dvdd}
Vrpb rpb 0 0
Vrn rn 0 0
Vrnb rnb 0 {dvdd}
Vcal cal_mode 0 {dvdd}
Vzero zero 0 0

Xdut avdd dvdd vss ibias idac vcm calp caln vinp vinn vrefp vrefn outp outn p1 p1b p1e p1eb p2 p2b
+ p2ei p2eib rp rpb rn rnb cal_mode zero zero zero zero zero zero zero zero zero zero zero zero
+ vcm vcm zero zero zero integ1

* second-integrator sampling capacitors and the calibration comparator
Ccs2p outp vcm 0.25p
Ccs2n outn vcm 0.25p

* noiseless DC servo from each output to its summing node, open in the band
Rservop outp xdut.sump 1e9 noisy=0
Rservon outn xdut.sumn 1e9 noisy=0
Lcalp outp calp 1e12
Lcaln outn caln 1e12
Ccalp calp acp 1
Ccaln caln acn 1
Vacp acp 0 dc 0.9 ac 1
Vacn acn 0 dc 0.9 ac 0

* CMFB control node held at its switched-capacitor equilibrium
Bcmhold cmhold 0 V = v(xdut.xota.vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)
Lcmhold cmhold xdut.xota.vctrl 1e12

* replica of one Cs1 with a resistor, whose total noise is kT/C at this corner
Vreplica replica_src 0 dc 0 ac 1
Rreplica replica_src replica 1k
XCreplica1 replica 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCreplica2 replica 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCreplica3 replica 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCreplica4 replica 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCreplica5 replica 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCreplica6 replica 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

.control
set num_threads=1
op
let outcm = 0.5*(v(outp)+v(outn))
let outdiff = 1000*(v(outp)-v(outn))
echo op_outcm_v = $&outcm
echo op_outdiff_mv = $&outdiff

* kT/C of Cs1
noise v(replica) vreplica dec 10 1 1t
let value = noise2.onoise_total^2
set ktc = $&value
setplot op1

* OTA1 input-referred noise in the band, open loop in the calibration configuration
noise v(outp,outn) vacp dec 20 117 10k
let value = noise4.inoise_total^2
set band = $&value
setplot op1
noise v(outp,outn) vacp lin 2 1meg 1.001meg
let value = noise5.inoise_spectrum[0]^2
set white = $&value
setplot op1

* noise bandwidth of the closed loop in phase 2, from its output spectrum
alter vcal dc = 0
alter vp2ei dc = {dvdd}
alter vp2eib dc = 0
op
noise v(outp,outn) vacp dec 20 100k 1g
let value = noise8.onoise_total^2/noise7.onoise_spectrum[0]^2
set bandwidth = $&value
setplot op1
if $bandwidth > 0
  let oversampling = 128
  let folded = $white*$bandwidth/oversampling
  let total = 4*$ktc/oversampling + $band + folded
  let snr = 20*log10(0.5/sqrt(total))
  let ktc_uv = 1e6*sqrt(4*$ktc/oversampling)
  let band_uv = 1e6*sqrt($band)
  let folded_uv = 1e6*sqrt(folded)
  let bandwidth_mhz = $bandwidth/1e6
  echo ktc_inband_uv = $&ktc_uv
  echo ota_inband_uv = $&band_uv
  echo ota_folded_uv = $&folded_uv
  echo noise_bandwidth_mhz = $&bandwidth_mhz
  echo snr_estimate_db = $&snr
end
.endc
.end
