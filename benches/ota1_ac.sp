ota1 open-loop gain and loop margins
.include $ROOT/circuits/integ1.spice

* supplies, references and bias currents
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Xbias avdd vss ibias ib_ota2 idac bias
XMload_ota2 ib_ota2 ib_ota2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 100
Vvrefp vrefp_src 0 1.4
Rvrefp vrefp_src vrefp 100
Vvrefn vrefn_src 0 0.4
Rvrefn vrefn_src vrefn 100
Vvinp vinp_src 0 0.9
Rvinp vinp_src vinp 1k
Vvinn vinn_src 0 0.9
Rvinn vinn_src vinn 1k

* static phases and controls, set per configuration in the control section
Vp1 p1 0 0
Vp1b p1b 0 0
Vp1e p1e 0 0
Vp1eb p1eb 0 0
Vp2 p2 0 0
Vp2b p2b 0 0
Vp2ei p2ei 0 0
Vp2eib p2eib 0 0
Vrp rp 0 0
Vrpb rpb 0 0
Vrn rn 0 0
Vrnb rnb 0 0
Vcal cal_mode 0 0
Vcs cal_short 0 0
Vir int_reset 0 0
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

Xdut avdd dvdd vss ibias idac vcm calp caln vinp vinn vrefp vrefn outp outn p1 p1b p1e p1eb p2 p2b
+ p2ei p2eib rp rpb rn rnb cal_mode cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0
+ dac_n1 dac_n2 dac_n3 dac_n4 vcm vcm vss vss vss integ1

* second-integrator sampling capacitors, present in phase 1 only
Ccs2p outp vcm 1e-18
Ccs2n outn vcm 1e-18

* differential DC servo from each output to its summing node, corner near 20 Hz
Rservop outp xdut.sump 1e9
Rservon outn xdut.sumn 1e9

* calibration inputs: DC path from the outputs, AC drive through 1 F
Lcalp outp calp 1e12
Lcaln outn caln 1e12
Ccalp calp acp 1
Ccaln caln acn 1
Vacp acp 0 dc 0.9 ac 0
Vacn acn 0 dc 0.9 ac 0

* CMFB control node held at the SC CMFB equilibrium at DC, open at AC
Bcmhold cmhold 0 V = v(xdut.xota.vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)
Lcmhold cmhold xdut.xota.vctrl 1e12

* loop gain probes: currents into the summing nodes, the outputs and the CMFB control node
Iinjsp 0 xdut.sump dc 0 ac 0
Iinjsn 0 xdut.sumn dc 0 ac 0
Iinjop 0 outp dc 0 ac 0
Iinjon 0 outn dc 0 ac 0
Iinjc 0 xdut.xota.vctrl dc 0 ac 0

.control
set num_threads=1
set noaskquit
op
let vd = v(dvdd)
set dv = $&vd
alter vp1b dc = $dv
alter vp1eb dc = $dv
alter vp2eib dc = $dv
alter vrpb dc = $dv
alter vrnb dc = $dv

* open-loop gain in the calibration configuration at code 0, p31, n31
alter vcal dc = $dv
alter vp2 dc = $dv
alter vp1b dc = $dv
alter vp2b dc = 0
alter vacp acmag = 0.5
alter vacn acmag = 0.5
alter vacn acphase = 180
foreach k 0 1 2
  set code = 0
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
  let outcm = 0.5*(v(outp)+v(outn))
  let outdiff = 1000*(v(outp)-v(outn))
  echo op_outcm_code{$code}_v = $&outcm
  echo op_outdiff_code{$code}_mv = $&outdiff
  ac dec 5 1 100
  let gdb = db((v(outp)-v(outn))/(v(calp)-v(caln)))
  let g10 = -1e30
  meas ac g10 find gdb at=10 > /dev/null
  if g10 > -1e29
    set gain_$code = $&g10
  else
    set gain_$code = -1e30
  end
end
alter vdn0 dc = 0
alter vdn1 dc = 0
alter vdn2 dc = 0
alter vdn3 dc = 0
alter vdn4 dc = 0
alter vacp acmag = 0
alter vacn acmag = 0

* loop gains from two current injections each: the 2x2 impedance matrix between the
* controlling node and the driven node gives the return ratio of the active part,
* taking the rest of the network as reciprocal (capacitors, switches, servo)
set pmmin = 1e30
set cmpmmin = 1e30
* In calibration the clock generator holds every phase off, so the CMFB runs on its Cc alone; the
* two clocked calibration configurations stay, since they hold for a clock while cal_mode changes.
foreach k 1 2 3 4 5
  if $k = 1
    alter vp1 dc = 0
    alter vp1b dc = $dv
    alter vp1e dc = 0
    alter vp1eb dc = $dv
    alter vp2 dc = $dv
    alter vp2b dc = 0
    alter vp2ei dc = $dv
    alter vp2eib dc = 0
    alter vrp dc = $dv
    alter vrpb dc = 0
    alter vrn dc = 0
    alter vrnb dc = $dv
    alter vcal dc = 0
    alter ccs2p c = 1e-18
    alter ccs2n c = 1e-18
  end
  if $k = 2
    alter vp1 dc = $dv
    alter vp1b dc = 0
    alter vp1e dc = $dv
    alter vp1eb dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $dv
    alter vp2ei dc = 0
    alter vp2eib dc = $dv
    alter vrp dc = 0
    alter vrpb dc = $dv
    alter vrn dc = 0
    alter vrnb dc = $dv
    alter vcal dc = 0
    alter ccs2p c = 0.25p
    alter ccs2n c = 0.25p
  end
  if $k = 3
    alter vp1 dc = 0
    alter vp1b dc = $dv
    alter vp1e dc = 0
    alter vp1eb dc = $dv
    alter vp2 dc = $dv
    alter vp2b dc = 0
    alter vp2ei dc = 0
    alter vp2eib dc = $dv
    alter vrp dc = $dv
    alter vrpb dc = 0
    alter vrn dc = 0
    alter vrnb dc = $dv
    alter vcal dc = $dv
    alter ccs2p c = 1e-18
    alter ccs2n c = 1e-18
  end
  if $k = 4
    alter vp1 dc = $dv
    alter vp1b dc = 0
    alter vp1e dc = $dv
    alter vp1eb dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $dv
    alter vp2ei dc = 0
    alter vp2eib dc = $dv
    alter vrp dc = 0
    alter vrpb dc = $dv
    alter vrn dc = 0
    alter vrnb dc = $dv
    alter vcal dc = $dv
    alter ccs2p c = 1e-18
    alter ccs2n c = 1e-18
  end
  if $k = 5
    alter vp1 dc = 0
    alter vp1b dc = $dv
    alter vp1e dc = 0
    alter vp1eb dc = $dv
    alter vp2 dc = 0
    alter vp2b dc = $dv
    alter vp2ei dc = 0
    alter vp2eib dc = $dv
    alter vrp dc = 0
    alter vrpb dc = $dv
    alter vrn dc = 0
    alter vrnb dc = $dv
    alter vcal dc = $dv
    alter ccs2p c = 1e-18
    alter ccs2n c = 1e-18
  end
  set cfgname = phase2
  if $k = 2
    set cfgname = phase1
  end
  if $k = 3
    set cfgname = cal_phase2
  end
  if $k = 4
    set cfgname = cal_phase1
  end
  if $k = 5
    set cfgname = cal_held
  end
  op
  let outcm = 0.5*(v(outp)+v(outn))
  let outdiff = 1000*(v(outp)-v(outn))
  echo op_outcm_code0_{$cfgname}_v = $&outcm
  echo op_outdiff_code0_{$cfgname}_mv = $&outdiff
  foreach mode 0 1
    if $mode = 1 | $k < 3
      set loopname = common-mode
      if $mode = 0
        set loopname = differential
        alter iinjsp acmag = 1
        alter iinjsn acmag = 1
        alter iinjsn acphase = 180
      else
        alter iinjc acmag = 1
      end
      ac dec 20 1k 2g
      set pa = $curplot
      if $mode = 0
        let zc = v(xdut.sump)-v(xdut.sumn)
        let zo = v(outp)-v(outn)
      else
        let zc = v(xdut.xota.vctrl)
        let zo = 0.5*(v(outp)+v(outn))
      end
      alter iinjsp acmag = 0
      alter iinjsn acmag = 0
      alter iinjc acmag = 0
      alter iinjop acmag = 1
      if $mode = 0
        alter iinjon acmag = 1
        alter iinjon acphase = 180
      else
        alter iinjon acmag = 1
        alter iinjon acphase = 0
      end
      ac dec 20 1k 2g
      alter iinjop acmag = 0
      alter iinjon acmag = 0
      if $mode = 0
        let zco = v(xdut.sump)-v(xdut.sumn)
        let zoo = v(outp)-v(outn)
      else
        let zco = v(xdut.xota.vctrl)/2
        let zoo = 0.5*(v(outp)+v(outn))/2
      end
      let zcc = {$pa}.zc
      let zoc = {$pa}.zo
      let dz = zoo*zcc - zoc*zco
      let yoo = zcc/dz
      let ycc = zoo/dz
      let yoc = -zoc/dz
      let yco = -zco/dz
      let gact = yoc - yco
      let tloop = -yco*gact/(yoo*ycc - yco*yco)
      let tdb = db(tloop)
      let tph = 180/pi*cph(tloop)
      if $k = 1
        if $mode = 0
          * the phase-2 loop gain for the datasheet's plot
          set wr_singlescale
          set wr_vecnames
          wrdata ota1_loop_phase2.txt tdb tph
        end
      end
      let ugf = -1e30
      meas ac ugf when tdb=0 > /dev/null
      let phu = -1e30
      meas ac phu find tph when tdb=0 > /dev/null
      let pm = 180 + phu
      let t1k = tdb[0]
      if ugf > 0 & phu > -1e29
        let ugfm = ugf/1e6
        echo $loopname loop, $cfgname: unity gain $&ugfm MHz, margin $&pm deg, gain at 1 kHz $&t1k dB
        if $mode = 0
          if pm < $pmmin
            set pmmin = $&pm
          end
        else
          if pm < $cmpmmin
            set cmpmmin = $&pm
          end
        end
      else
        echo $loopname loop, $cfgname: no unity-gain crossing
      end
    end
  end
end
if $gain_0 > -1e29
  echo gain_code0_db = $gain_0
end
if $gain_p31 > -1e29
  if $gain_n31 > -1e29
    let gfull = $gain_p31
    if $gain_n31 < $gain_p31
      let gfull = $gain_n31
    end
    echo gain_full_db = $&gfull
    if $gain_0 > -1e29
      let gcost = $gain_0 - gfull
      echo gain_cost_db = $&gcost
    end
  end
end
if $pmmin < 1e29
  echo pm_deg = $pmmin
end
if $cmpmmin < 1e29
  echo cmfb_pm_deg = $cmpmmin
end
.endc
.end
