# pucdsm

pucdsm is the telemetry modulator of a power-management chip. It is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on SKY130 (sky130A) that samples a differential sense voltage at 2.56 MHz and delivers a bitstream for a 10 kHz band at an oversampling ratio of 128. The first integrator's OTA carries two 5-bit current DACs in its folded loads, and an on-chip controller trims them after reset to the code nearest the OTA's input offset, with a half-size unit that sets the midpoint between codes. A static pin selects the DC mode, with both noise-transfer zeros at DC, or the band mode, with the zeros moved to about 6.3 kHz by a small capacitor Cg from the second integrator's output into the first integrator's summing node.

## Block diagram

```
              +--------------------- integ1 ---------------------+    +------------ integ2 ------------+
 vinp --1k--> | Cs1 1.5 pF --> ota1 (folded cascode, SC CMFB,     | x1 | Cs2, Cd2 --> ota2 (folded      |  x2
 vinn --1k--> |                 5-bit DAC and half unit each side)|--->|               cascode) --Ci2 1 pF|----+
              |                                    --Ci1 7.5 pF   |    |                                |    |
              | Cg 7.5 fF from x2 in the band mode <--------------|----|--------------------------------|----+
 vrefp, vrefn | reference switches gated by v                     |    | reference switches gated by v  |    |
 vcm -------> +---------------------------------------------------+    +--------------------------------+    |
                  ^ dac_p, dac_n, halves, band, cal_mode, cal_short,     |                                 |
                  | int_reset                                            |                                 |
                  |                                        x1 --> comp (calibration) -- comp_cal      comp (quantizer) --> v
        +---------+-----------+                                         |                                 |
        | pucdsm_ctrl (RTL)   | <---------------------------------------+          clkgen <---------------+--> bitstream
        | divide by 8, sign,  |                                                    phases, early phases,
        | counter, override   | --> cal_done, cal_code                             strobes, reference gating
        +---------------------+                         bias (constant gm) --> ota1, ota2, DAC unit current
```

The loop is the Boser-Wooley cascade of two delaying integrators with a1 = b1 = 0.2, a2 = 0.25 and b2 = 0.1, so NTF = (1 - z^-1)^2 in the DC mode. The band mode adds -g x2 to the first integrator with g = Cg / Ci1 = 9.5e-4, which puts the zeros at 1 +- j sqrt(g a2). [doc/plan_band_mode.rst](doc/plan_band_mode.rst) gives the design of both changes and [doc/datasheet.md](doc/datasheet.md) which mode suits which use. Full scale is set by VREFP = 1.4 V and VREFN = 0.4 V, and the ones density is (1 + vin_diff / 1.0 V) / 2.

## Results

Every figure below comes from the run of `.ci/run` on a fresh clone of commit 8b87f66 with an empty HOME, named the CI run. It exited with status 0. `signoff run` ended SIGNOFF PASS on `bias`, `calibration`, `capacitors`, `clkgen`, `comp`, `macro`, `ota1`, `ota2` and `pucdsm`, with one row of the project's own in `signoff/pending`, `decimator:flow`, since the digital top with the decimation filter is routed in a recorded run outside CI (see [Run time](#run-time)). The run took 22.4 minutes and 133.7 CPU minutes. Every analog leaf is drawn (see [Drawn leaves](#drawn-leaves)) and placed in the drawn macro (see [Macro](#macro)). The `mod` bench of `signoff/pucdsm.toml` simulates the project's extraction of the whole macro at every corner, wiring between the blocks included, and every other bench simulates each leaf that it holds from the project's extraction of that leaf: OTA1, OTA2, both comparators, the bias generator, the clock generator and the capacitor arrays caps1 and caps2. Only the kit's standard cells that buffer the controller's outputs (sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__or2_1) are simulated from their SPICE netlists, which is why signoff's table writes "met on the schematic" in the rows of the `cal` and `mod` benches. The model rows come from the model with its OTA parameters simulated on the same extracted netlists at the same corner. The worst corner is the worst of tt, ss_cold, ss_hot and ff_cold, and [doc/datasheet.md](doc/datasheet.md) gives the same figures with minimum, typical and maximum.

| row | figure | limit | tt | worst corner | source |
|---|---|---|---|---|---|
| sndr_peak | model.sndr_peak_dc_db, DC mode, 9 amplitudes of 2^16 points, 4 seeds each | at least 78 dB | 83.40 dB | 83.25 dB (ss_hot) | model |
| sndr_peak_stretch | model.sndr_peak_band_db, band mode, the same records | at least 84 dB, stretch | 86.72 dB | 86.44 dB (ss_hot), met at every corner | model |
| sndr_peak_band (own) | model.sndr_peak_band_db, band mode | at least 78 dB | 86.72 dB | 86.44 dB (ss_hot) | model |
| snr_noise_stretch | noise.snr_estimate_db, an estimate from .noise and kT/C, thermal noise alone | at least 86 dB at tt, stretch | 91.32 dB | | every leaf extracted |
| ones_typ, ones_corners | mod.ones_error, DC mode | 0.015 at tt, 0.025 at every corner | 0 | 0 (all four) | macro extracted |
| ones_band (own) | mod.ones_error, band mode at tt | at most 0.015 | 0.0104 | | macro extracted |
| model_agreement | mod.ones_agreement, DC mode | at most 0.02 | 0 | 0 (all four) | model and transistors, macro extracted |
| model_agreement_band (own) | mod.ones_agreement, band mode at tt | at most 0.02 | 0.0104 | | model and transistors, macro extracted |
| supply_current | mod.iavdd_ua | at most 550 uA at tt | 250.6 uA | 278.3 uA at ff_cold, where no limit applies | macro extracted |
| swing | mod.swing_margin_mv, DC mode | at least 0 mV | 230.7 mV | 113.9 mV (ss_hot) | macro extracted |
| x1_transient_margin (own) | mod.x1_transient_margin_mv, DC mode | at least 0 mV | 185.2 mV | 60.7 mV (ss_cold) | macro extracted |
| code_hold | mod.code_moves | 0 | 0 | 0 (all four) | macro extracted |
| phase-2 kick (no row) | mod.kick_mv, DC mode | plan's budget 400 mV | 255.1 mV | 279.6 mV (ss_cold) | macro extracted |
| offset_after | cal.offset_after_mv | at most 1.0 mV | 0.000 mV | 0.000 mV (all four, code 0) | every leaf extracted |
| offset_after_planted (own, `signoff/calibration.toml`) | cal.offset_after_mv with 6 mV planted, each sign | at most 1.0 mV | 0.165 mV | 0.165 mV (tt, 6 mV) | every leaf extracted |
| offset_after_samples (own) | cal.offset_after_mv, 10 mismatch samples at tt | at most 1.0 mV | largest 0.166 mV | | every leaf extracted |
| residual_half_step (own) | cal.residual_steps | at most 0.5 | 0.000 | 0.000 (all four) | every leaf extracted |
| residual_half_step_samples (own) | cal.residual_steps, 10 mismatch samples at tt | at most 0.5 | largest 0.493 | | every leaf extracted |
| residual_half_step_planted (own, `signoff/calibration.toml`) | cal.residual_steps with 6 mV planted, each sign | at most 0.5 | 0.489 | 0.493 (ss_cold, 6 mV) | every leaf extracted |
| cal_time | cal.cal_clocks | at most 300 | 19 (155 with 6 mV planted) | 19 (187 at ss_cold with 6 mV planted) | every leaf extracted |
| dac_lsb | cal.lsb_mv | 0.30 mV to 0.40 mV at tt | 0.344 mV | | every leaf extracted |
| cal_range | cal.range_margin_mv, 10 mismatch samples at tt | at least 0 mV | smallest 8.70 mV | | every leaf extracted |
| ota1_gain_code0 | ota1_ac.gain_code0_db at -20 C and 85 C | at least 60 dB | 69.71 dB | 69.71 dB (tt, -20 C) | OTA1, bias and caps1 extracted |
| ota1_gain_full | ota1_ac.gain_full_db at -20 C and 85 C | at least 60 dB | 68.50 dB | 68.50 dB (tt, -20 C) | OTA1, bias and caps1 extracted |
| dac_gain_cost | ota1_ac.gain_cost_db | at most 3 dB | 1.14 dB | 1.35 dB (ff_cold) | OTA1, bias and caps1 extracted |
| ota1_pm | ota1_ac.pm_deg | at least 55 deg | 66.19 deg | 65.59 deg (ss_cold) | OTA1, bias and caps1 extracted |
| ota1_cmfb_pm | ota1_ac.cmfb_pm_deg | at least 50 deg | 84.68 deg | 84.49 deg (ss_hot) | OTA1, bias and caps1 extracted |
| ota2_pm | ota2_ac.pm_deg | at least 55 deg | 70.50 deg | 69.66 deg (ff_cold) | OTA2 and bias extracted |
| ota2_cmfb_pm | ota2_ac.cmfb_pm_deg | at least 50 deg | 87.06 deg | 86.79 deg (ss_cold) | OTA2 and bias extracted |
| bias_startup | startup.startup_us at 1.7 V and -20 C | at most 20 us | 0.285 us | 0.285 us (tt) | bias, OTA1 and caps1 extracted |
| logic_bench | logic.failures, Icarus | 0 | 0 | | RTL and model |
| logic_reset | logic.unknown_outputs, Icarus | 0 | 0 | | RTL and model |
| flow_drc | flow.drc_violations | 0 | 0 | | OpenROAD flow |
| flow_setup_slow, flow_hold_slow | flow.setup_slack_slow_ns, flow.hold_slack_slow_ns | at least 0 ns | 309.32 ns, 0.396 ns | | OpenROAD flow |
| flow_setup_fast, flow_hold_fast | flow.setup_slack_fast_ns, flow.hold_slack_fast_ns | at least 0 ns | 311.30 ns, 0.141 ns | | OpenROAD flow |
| decimator_match (own) | decimator.mismatches, RTL in Icarus against the numpy reference | 0 | 0 | | RTL, model bitstreams and patterns |
| decimator_reset (own) | decimator.unknown_outputs, Icarus | 0 | 0 | | RTL |
| decimator_sndr_loss (own) | decimator.sndr_loss_db, bitstream less words, DC to 9 kHz | -0.5 dB to 0.5 dB | 0.022 dB (model without noise, -4 dBFS) | | RTL and model |
| decimator_ripple (own) | decimator_response.ripple_db, DC to 9 kHz | at most 0.05 dB | 0.022 dB | | coefficients |
| decimator_rejection (own) | decimator_response.rejection_db, 11 kHz to 2.549 MHz | at least 90 dB | 95.83 dB (at 17.19 kHz) | | coefficients |
| decimator_latency (own) | decimator.first_valid_clock | 8354 clocks | 8354 clocks | | RTL |
| decimator_word_period (own) | decimator.word_period_clocks | 128 clocks | 128 clocks | | RTL |

The `cal` deck reads OTA1's offset statically, before and after calibration in the same run. The bench sequencer stops the device clock and closes the calibration inputs around OTA1's outputs, so the outputs settle to the offset, and the read costs no clocks of ramps. [doc/sweeps.rst](doc/sweeps.rst) compares it with the ramp read of earlier runs, which `make ramp-read` keeps. The two find a planted offset alike, and in those runs the ramp read lay up to 0.2 mV higher at ss_hot, an offset of the open-loop configuration with the clock running that the extracted layout added. The clock generator now holds every phase off in calibration, so that no switch moves while OTA1 runs open loop and the comparator decides on the offset that the static read sees ([doc/failures/calibration_clocked_offset.rst](doc/failures/calibration_clocked_offset.rst)). That also cut the CPU time of a `cal` run by about four fifths ([doc/failures/transient_time.rst](doc/failures/transient_time.rst)). After the reads at the held code, the deck loads the code next to it on the residual's side through the override and reads again, which gives the local step and the residual in steps.

The noise row is an estimate from `.noise` of the first integrator and the kT/C of its capacitors, and holds thermal noise alone. The model adds flicker and quantization noise. In the band mode its peak SNDR meets the 84 dB stretch row at every corner, by 2.44 dB at ss_hot, and the DC mode's lies 3.2 dB to 3.5 dB lower, above the specification's 78 dB row.

The model bench's tone now takes its phase from the count of clocks. Before, the clock toggled every 195.3125 ns under a 1 ps time precision, so the period was 390.626 ns, the tone lay 1.6e-4 of a bin off its bin, and its leak into the bins two away, at about -93 dBc, counted as noise. On the netlists of the CI run of 4dc8392 at tt, the same bench gave a peak SNDR of 82.51 dB in the DC mode and 85.04 dB in the band mode with the old tone, and 83.47 dB and 86.35 dB with the coherent one. In the CI run the compacted leaves give 83.40 dB and 86.72 dB at tt. `tests/test_model.py::test_model_bench_tone_is_coherent` runs a record without noise and fails when the bins two away from the tone lie within 110 dB of it.

The CI run caught all five planted faults. `tests/faults/bias_startup_dead.patch` failed bias_startup, `tests/faults/caps1_cs1_wrong_unit.patch` (Cs1 built from caps2's 50 fF unit) failed sndr_peak, the DC mode, with 74.99 dB at tt (74.83 dB to 75.13 dB over the corners, while the band mode kept 79.20 dB to 80.33 dB), `tests/faults/caps1_cg_wrong_unit.patch` (Cg built from the same 50 fF unit) failed sndr_peak_band with 70.02 dB at tt (69.82 dB to 70.02 dB, while the DC mode kept 83.24 dB to 83.42 dB), `tests/faults/ctrl_sign_every_decision.patch` (the calibration sign rewritten by every decision) failed logic_bench with 1771 failures, and `tests/faults/ota1_dac_switch_fold.patch` in the layout failed LVS in `signoff/ota1.toml`.

At typical the whole modulator, drawn as the macro and simulated from the project's extraction of it with the controller co-simulated in Icarus, powers up from zero, calibrates OTA1 in 20 clocks to code 0 and gives 72 ones in the 96 counted clocks at +0.5 of full scale in the DC mode and 73 in the band mode, where the model without noise gives 72 in both from the same int_reset release. On the leaves with the estimated wire loads, in the CI run of c38b39f, the same runs gave 71 and 72.

## Drawn leaves

Every analog leaf is drawn by its own Magic script (`layout/CELL.tcl`) on the row placer `layout/rows.tcl`, which places the kit's device generators in rows and wires them with boxes and vias. The input pairs are common-centroid arrays with dummies, the folded loads and sinks are interdigitated, and both DACs of OTA1 share one unit array with their binary groups spread. The capacitor cells caps1 and caps2 are drawn by `layout/arrays.tcl` as common-centroid arrays of one cap_mim_m3_1 unit with a ring of dummies around each half, so each ratio holds by unit count. Their top plates run on metal4 tracks between the columns and their bottom plates on metal1 under the rows, and every unit has exactly one track of its own top plate beside it, so that the wiring adds the same to each unit ([doc/failures/capacitor_array_drawing.rst](doc/failures/capacitor_array_drawing.rst)). caps1 also holds the band capacitor Cg, one 1.70 um unit a side in its own ring of dummies beyond the outer columns, whose ratio to Ci1 the `capacitors` deck reads from the extraction. The clock generator uses the placer's local trunks, so that each net is wired near its pins ([doc/failures/clkgen_wiring.rst](doc/failures/clkgen_wiring.rst)). `make layout` writes `build/layout/CELL.gds` and the project's extraction of each leaf, and `make layout-plot` draws `doc/CELL_layout.png`.

Each leaf is signed off on Magic's full extraction by a configuration of kind analog, which also carries the leaves that its decks hold. In the CI run every one of them ended SIGNOFF PASS, with zero DRC errors in Magic and in the kit's KLayout deck and LVS matched for every cell.

| leaf | configuration | area | wiring capacitance | LVS | row on the extracted leaf, worst corner |
|---|---|---|---|---|---|
| ota1 | `signoff/ota1.toml` | 45,739 um2 | 3593 fF | 280 devices, 56 ports | ota1_pm 65.58 deg at ss_cold, at least 55 |
| ota2 | `signoff/ota2.toml` | 20,293 um2 | 1051 fF | 107 devices, 34 ports | ota2_pm 69.81 deg at ff_cold, at least 55 |
| bias | `signoff/bias.toml` | 4972 um2 | 188 fF | 24 devices, 5 ports | bias_startup 0.286 us at 1.7 V and -20 C, at most 20 |
| comp | `signoff/comp.toml` | 2373 um2 | 193 fF | 38 devices, 7 ports | decision time at 1 mV 2.19 ns at ss_cold, at most 10 (own) |
| clkgen | `signoff/clkgen.toml` | 7815 um2 | 954 fF | 214 devices, 25 ports | non-overlap gap 3.89 ns at ff_cold, at least 1.0 (own) |
| caps1 | `signoff/capacitors.toml` | 24,524 um2 | 1534 fF | 74 devices, 13 ports | largest ratio error 0.0204 % at ff_cold, at most 1 (own), Cg's p to n match included |
| caps2 | `signoff/capacitors.toml` | 5561 um2 | 424 fF | 54 devices, 13 ports | the same row as caps1 |

OTA1, caps1 and caps2 were redrawn compact. OTA1 is now one narrow column of rows with packed channels, its capacitor rows at the bottom, and two more load units of 4.85 um by 4.85 um on each output, in the schematic and the layout alike, so that its output node keeps the capacitance that holds the phase-2 kick ([doc/failures/ota1_compact_layout.rst](doc/failures/ota1_compact_layout.rst)). The arrays keep one ring of dummies, and every top-plate route stays off the units of its own capacitor. The table compares the CI run of 4dc8392, the last before the redrawing, with the CI run. Areas and total wiring are signoff's figures on Magic's full extraction in each run. The wiring of single nets sums the capacitances that touch each net in the same extraction, which `signoff extract` wrote for 4dc8392, and which the CI run's `build/signoff/ota1/netlists` and `build/signoff/capacitors/netlists` hold. The share of the area counts each unit of caps1 and caps2, dummies included, as its capacitor's square.

| leaf | figure | CI run of 4dc8392 | CI run |
|---|---|---|---|
| ota1 | area | 120,530 um2 | 45,739 um2 |
| ota1 | wiring capacitance | 5008 fF | 3593 fF |
| ota1 | vss and avdd | 2346 fF and 1538 fF | 1872 fF and 1387 fF |
| ota1 | largest other net | 313 fF (idac) | 307 fF (idac) |
| ota1 | ota1_pm, worst corner | 64.56 deg (ss_cold) | 65.59 deg (ss_cold) |
| ota1 | ota1_cmfb_pm, worst corner | 83.48 deg (ss_cold) | 84.49 deg (ss_hot) |
| caps1 | area | 71,584 um2 | 24,524 um2 |
| caps1 | units' share of the area | 22.5 % | 65.7 % |
| caps1 | wiring capacitance | 1577 fF | 1534 fF |
| caps1 | sump and sumn | 461 fF and 466 fF | 416 fF and 416 fF |
| caps1 | largest net other than vss | 547 fF (cin) | 571 fF (cip and cin) |
| caps2 | area | 24,884 um2 | 5561 um2 |
| caps2 | units' share of the area | 10.4 % | 46.5 % |
| caps2 | wiring capacitance | 488 fF | 424 fF |
| caps2 | sump and sumn | 108 fF and 111 fF | 85 fF and 85 fF |
| caps2 | largest net other than vss | 132 fF (outn) | 125 fF (outp and outn) |
| caps1 and caps2 | capacitor_ratios, worst corner | 0.96 % (ff_cold) | 0.0204 % (ff_cold) |

The ota1_pm and ota1_cmfb_pm figures are those of `signoff/pucdsm.toml`, on the project's extraction of OTA1, the bias generator and caps1. The bottom plates of Ci1, cip and cin, gained 24 fF, which loads OTA1's outputs through the series switches and lowers the kick. Every row that was met before the redrawing is met in the CI run.

The layout fault `tests/faults/ota1_dac_switch_fold.patch` failed LVS in `signoff/ota1.toml`, and `tests/faults/bias_startup_dead.patch` failed bias_startup in `signoff/bias.toml`.

![OTA1 layout](doc/ota1_layout.png)

The other leaves are drawn in [doc/ota2_layout.png](doc/ota2_layout.png), [doc/bias_layout.png](doc/bias_layout.png), [doc/comp_layout.png](doc/comp_layout.png), [doc/clkgen_layout.png](doc/clkgen_layout.png), [doc/caps1_layout.png](doc/caps1_layout.png) and [doc/caps2_layout.png](doc/caps2_layout.png).

Every bench of `signoff/pucdsm.toml` simulates the project's extraction of each leaf, and `mod` that of the macro, rather than Magic's full one, for run time. Magic makes it from the flattened layout without the coupling capacitances under 0.2 fF, and `layout/netlist.py` drops the shorted dummies and writes the capacitances in a fixed order, so that runs repeat. For OTA1 it holds 97.7 % of the full capacitance, and in the CI run signoff matched every project extraction against its schematic with netgen before the benches ran. [doc/failures/transient_time.rst](doc/failures/transient_time.rst) compares the two for OTA1.

## Macro

`layout/pucdsm.tcl` places the seven leaves in the analog macro pucdsm, 400 um by 496 um (198,400 um2), and wires every net of `circuits/pucdsm.spice` with explicit straps and vias through named points on the leaves' pins and on shared rows and channels. caps1 lies at the bottom with OTA1 above it on one centre line. The clock generator sits left of OTA1's lower part with the bias generator above it, caps2 lies under OTA2 right of OTA1, and both comparators sit above OTA2. The supplies run on metal5, which no leaf uses. avdd is 6 um wide and vss 8 um wide, both from the top edge, and dvdd is 3 um wide from the left edge, with no piece shared between avdd and dvdd. The phases leave the clock generator up the channel left of OTA1 and enter each OTA1 track on its own row. OTA2's phases cross OTA1 above its integrator nets and come down the channel right of it. Where a phase or a comparator clock crosses an integrator net, a vss strip on metal4 lies between. The summing nodes, the integrator outputs, the inputs and the references run as pairs, mirrored about their OTA's axis or side by side. The calibration inputs vcalp and vcaln are pins, which the chip ties to vcm, so that the `cal` deck can plant and read an offset on the macro. `make layout` draws the macro after the leaves and writes its LEF to `build/layout/pucdsm.lef`.

![Macro layout](doc/pucdsm_layout.png)

`signoff/macro.toml` signs off the macro on Magic's full extraction. In the CI run it ended SIGNOFF PASS with the figures below, and `signoff/pucdsm.toml` simulates the project's extraction of the macro in every `mod` run, at every corner and in the band mode, in place of the leaves and the estimated wire loads that the top level carried before.

| check or row | figure | limit |
|---|---|---|
| DRC, Magic and the kit's KLayout deck | no violation | zero |
| LVS against `circuits/pucdsm.spice` | 833 devices and 30 ports match | matched |
| LEF, `build/layout/pucdsm.lef` | 30 pins, 400 by 496 um, no metal outside a PIN or OBS | passes |
| wiring capacitance | 10,385 fF | |
| ones_macro (own), conversion.ones_error at +0.5 of full scale, tt | 0 | at most 0.015 |
| x1_transient_margin_macro (own), conversion.x1_transient_margin_mv, tt | 227.3 mV | at least 0 mV |

The conversion run loads code 0 through the override at reset, skips the search, and counts 96 clocks after 16 settling clocks as the `mod` bench does. On Magic's full extraction it gave 72 ones, 250.6 uA from avdd, a swing margin of 271.0 mV and a phase-2 kick of 252.6 mV, and took 11.5 minutes of CPU. On the project's extraction the `mod` rows hold at every corner with less margin than on the leaves with the estimated wire loads in the CI run of c38b39f: the swing margin at ss_hot is 113.9 mV against 159.0 mV and OTA1's transient margin at ss_cold 60.7 mV against 90.8 mV. Which part of the wiring takes the margin was not isolated. `make cal-macro` calibrates the macro at tt with 6 mV planted in each sign, and [doc/sweeps.rst](doc/sweeps.rst) gives its figures beside the leaves' and the coupling from every phase into the summing nodes and the integrator outputs. The first drawing and why it was taken out are in [doc/failures/macro_first_cut.rst](doc/failures/macro_first_cut.rst).

| pin | side | layer | position (um) | width (um) |
|---|---|---|---|---|
| avdd | top | metal5 | x = 125.0 | 6.0 |
| vss | top | metal5 | x = 385.0 | 8.0 |
| dvdd | left | metal5 | y = 150.0 | 3.0 |
| vinp, vinn | bottom | metal3 | x = 167.6, 172.4 | 1.0 |
| vrefp, vrefn | bottom | metal3 | x = 178.4, 181.6 | 1.0 |
| vcm | bottom | metal3 | x = 44.0 | 1.0 |
| vcalp | left | metal3 | y = 205.0 | 1.0 |
| vcaln | right | metal3 | y = 315.0 | 1.0 |
| clk, cal_strobe, cal_mode, bitstream | left | metal3 | y = 120.0, 126.0, 132.0, 138.0 | 1.0 |
| dac_p_half, dac_p4, dac_p3, dac_p2, dac_p1, dac_p0 | top | metal4 | x = 132.2, 134.6, 137.0, 139.4, 141.8, 144.2 | 0.4 |
| int_reset | top | metal4 | x = 117.8 | 0.4 |
| comp_cal | top | metal4 | x = 248.2 | 0.4 |
| band, cal_short | top | metal4 | x = 180.2, 182.6 | 0.4 |
| dac_n0, dac_n1, dac_n2, dac_n3, dac_n4, dac_n_half | top | metal4 | x = 195.8, 198.2, 200.6, 203.0, 205.4, 207.8 | 0.4 |

## Run time

The CI run took 22.4 minutes on eight cores and 133.7 CPU minutes (131.5 user and 2.2 system, as `time bash .ci/run` printed), within the 30 minutes and 150 CPU minutes that CI must keep. The CI run of 9c668d6, with the macro and before the decimation filter, took 21.9 minutes and 127.2 CPU minutes. The filter adds its `decimator` bench, which took about 6.3 minutes of CPU in Icarus and Verilator in a run outside CI, and its `decimator_response` bench of a few seconds. The digital top with the filter takes 79.5 CPU minutes in the stock flow (`make flow-digital`), so CI's flow rows time the controller alone and `signoff/pending` lists the digital top's flow. The macro's configuration took 691.7 s of CPU in its conversion run. The run of 56a3af7, with the macro's configuration first in the loop of leaf configurations at the lower priority, took 26.0 minutes, and starting it at once at full priority took the wall time below 23 minutes. Clean runs on this machine have moved by about 10 CPU minutes from run to run for the same work. On a machine with two cores the same work would take about 67 minutes, an estimate from the CPU time that was not run.

The same work is over both limits on a machine that is slower per core. `.ci/run` on a fresh clone of a1399b6, with an empty HOME, took 32.0 minutes and 192.2 CPU minutes there (189.4 user and 2.8 system) and ended with the same verdicts. On that machine `signoff sim signoff/pucdsm.toml ota1_ac --corner tt -j 1` took 30.9 s of user time, signoff's own Python included, where the CI run's ngspice took 22.3 s for that bench at tt. CI's cost has to come down by about a quarter to keep the limits on such a machine, and that has not been done.

`.ci/run` builds the layouts and runs the tests with `make -j`, then starts `signoff/calibration.toml` on a quarter of the cores, `signoff/pucdsm.toml` on the rest and `signoff/macro.toml` on one core beside them, and runs the leaf configurations one after the other on two more cores at a lower priority. signoff starts a configuration's runs in the order of its rows, the locked rows first.

The table gives the CPU seconds of the ngspice runs, which `python3 tools/run_cpu.py sample` read from `/proc` once a second while CI ran, so each figure may be up to a second short. The tests are `make test`, and a fault is a bench run again under its patch. The `mod` runs include the two AC decks of the model's agreement (and the `capacitors` deck in the band mode), and the `model` runs its characterisation decks. The model's Verilator builds and runs, the logic bench, the decimator bench and the flow are not in the table.

| configuration | bench | tt | ss_cold | ss_hot | ff_cold | runs at each corner |
|---|---|---|---|---|---|---|
| tests | `cal` with `read_only=1` | 32.2 |  |  |  | 2 (planted 0 mV and 3 mV) |
| tests | `offset` | 3.8 |  |  |  | 3 (planted -6, 0 and 6 mV) |
| bias | `startup` | 9.4 | 11.5 | 12.3 | 9.8 | 1 |
| capacitors | `capacitors` | 0.2 | 0.2 | 0.2 | 0.2 | 1 |
| clkgen | `clkgen` | 9.2 | 10.4 | 7.7 | 7.0 | 1 |
| comp | `comp` | 3.1 | 3.0 | 2.4 | 2.6 | 1 |
| ota1 | `ota1_ac` | 8.7 | 12.7 | 7.2 | 7.4 | 1 |
| ota2 | `ota2_ac` | 4.5 | 3.9 | 5.0 | 4.4 | 1 |
| macro | `conversion` | 691.7 |  |  |  | 1, on Magic's full extraction of the macro |
| calibration | `cal` | 358.6 | 331.0 | 340.6 | 501.9 | 2 (planted -6 mV and 6 mV) |
| pucdsm | `startup` | 4.3 | 3.8 | 4.1 | 4.3 | 1 |
| pucdsm | `ota1_ac` | 22.3 | 23.2 | 25.4 | 17.0 | 3 (-20 C, 85 C and the corner's own) |
| pucdsm | `ota2_ac` | 3.5 | 4.0 | 4.6 | 3.7 | 1 |
| pucdsm | `noise` | 1.4 |  |  |  | 1 |
| pucdsm | `cal` | 1096.3 | 66.2 | 80.0 | 129.7 | 1, and 10 mismatch samples at tt |
| pucdsm | `mod` | 972.4 | 509.1 | 440.3 | 612.0 | 1 on the macro's extraction, and 2 AC decks; at tt also the band mode |
| pucdsm | `model` | 26.4 | 27.7 | 24.9 | 24.7 | its decks |
| pucdsm | `model` under the two caps1 patches | 51.8 | 55.6 | 51.6 | 55.3 | its decks, twice |
| bias and pucdsm | `startup` under `bias_startup_dead.patch` | 11.0 | 12.7 | 14.2 | 14.9 | 2, one in each configuration |

The ngspice runs took 6801 s of CPU in all, against 6745 s in the CI run of 9c668d6 and 6067 s in the CI run of c38b39f, before the macro, and the rest of the 133.7 CPU minutes went to Verilator, Magic, Netgen, KLayout, Icarus, Yosys, OpenROAD and Python. [doc/failures/transient_time.rst](doc/failures/transient_time.rst) records what was tried to bring the run time down.

## Ports

| pin | direction | function |
|---|---|---|
| avdd, dvdd, vss | supply | 1.7 V to 1.9 V and one ground; avdd feeds the analog blocks, dvdd the clock generator, switch drivers and controller |
| vinp, vinn | in | differential input, full scale 1.0 V, driven through 1 kOhm each |
| vrefp, vrefn, vcm | in | 1.4 V, 0.4 V and 0.9 V |
| clk | in | 2.56 MHz, high is phase 1 |
| reset | in | active high, asynchronous assert; must stay high, with clk running, until 10 us after avdd reaches 1.7 V |
| cal_start | in | a rising edge starts calibration, accepted once after each reset while ovr_en is low |
| ovr_en, ovr_code[5:0] | in | static override loaded at the release of reset; ovr_code[5] selects the DAC that raises outn |
| band_mode | in | static, high for the band mode, taken at the release of reset |
| bitstream | out | modulator output v |
| cal_done | out | high while a valid code is held |
| cal_code[5:0] | out | the held code, to be stored and loaded back through the override |
| word[23:0] | out | decimated word at 20 kS/s, signed, full scale 2^21 |
| word_valid | out | high for one clock with each new word |

## Set-up

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (the controller's co-simulation and the logic bench), Verilator 5 with a C++ compiler (the model's conversion runs), Magic, Netgen and KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with numpy and pytest (and matplotlib for `make plots` alone), the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification, and only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything not met stands in `signoff/pending`.

Run the whole modulator on transistors at typical:

    make mod

Pass the tests (the logic bench in Icarus, the measurement, model and netlist tests, and the planted-offset cases of the calibration and offset decks):

    make test

| target | what it does |
|---|---|
| `make layout` | draws every analog leaf and then the macro with Magic into `build/layout/CELL.gds`, writes the project's extraction of each and the macro's LEF |
| `make layout-plot` | draws `doc/CELL_layout.png` of every leaf and of the macro from its GDS with KLayout |
| `make BENCH CORNER=ss_cold` | runs one bench (`startup`, `ota1_ac`, `ota2_ac`, `noise`, `cal`, `mod`, `model`) at one corner |
| `make logic` | runs the logic bench around the model and prints its failures and unknown outputs |
| `make flow` | runs the controller through the stock OpenROAD flow and prints its violations, slacks, area and power |
| `make flow-digital` | runs the digital top, the controller with the decimation filter, through the same flow, a recorded run outside CI |
| `make decimator` | runs the decimation filter's RTL in Icarus against its reference on the model's bitstreams and fixed patterns |
| `make decimator-response` | prints the filter's ripple and rejection from its committed coefficients |
| `make decimator-plots` | draws the filter's response and its words' spectrum into `doc/plots/` from a `make decimator` run |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make ci` | runs what CI runs |
| `make crossings` | runs each block's shortest bench at the three crossings of the ranges, and `mod` at four corners with split supplies |
| `make full-scale` | runs `mod` at +0.85 and -0.85 of full scale at ss_cold and ss_hot |
| `make ron` | sweeps the on-resistance of every transmission-gate type at ss_cold and the crossings |
| `make mismatch` | runs 200 offset samples at tt, ss_cold and ff_cold and 10 `cal` samples at ss_cold |
| `make stored-code` | calibrates two mismatch samples at 27 C and loads each code through the override at -20 C and 85 C |
| `make dac-steps` | prints the DAC's input-referred step at every code and its half unit, at tt and ss_hot |
| `make cal-macro` | calibrates the macro's extraction at tt with 6 mV planted in each sign |
| `make ramp-read` | reads the offsets of the `cal` deck from ramps beside its static reads, with 0 mV and 6 mV of each sign planted at every corner, the planted case of `tests/cases` and 10 mismatch samples at tt |
| `make plots RUN=FOLDER` | draws the datasheet's plots into `doc/plots/` from a whole signoff run of `signoff/pucdsm.toml` |

The eight targets before the last are sweeps outside CI, and [doc/sweeps.rst](doc/sweeps.rst) records their figures with their runs.

## Contents

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `bias`, `ota1`, `ota2`, `comp`, `clkgen`, `caps1`, `caps2` (the leaf cells), and `integ1`, `integ2`, `pucdsm` (the levels above) |
| `layout/` | the row placer and router `rows.tcl`, the capacitor array drawer `arrays.tcl`, one Magic script a leaf that draws it with them, the macro's script `pucdsm.tcl`, the extraction script, the netlist step after the extraction, the plot script, and `coupling.py`, which lists the coupling from the clock nets into chosen pairs of nets of a flat extraction |
| `rtl/` | the controller `pucdsm_ctrl.sv`, the decimation filter `pucdsm_decimator.sv` with its coefficients `pucdsm_decimator_coefficients.svh` (generated by `python3 -m decimation.design --write`), and the digital top `pucdsm_digital.sv` that holds both |
| `decimation/` | the filter's coefficient design and response, its fixed-point reference in numpy, the ideal modulator and patterns of its tests, and the driver of its Icarus bench |
| `model/` | the real-number model of the analog part, `pucdsm_model.sv` |
| `flow/` | the OpenROAD flow configuration, constraints and script of the controller |
| `benches/` | the ngspice decks (among them `comp`, `clkgen` and `capacitors` for the leaves' own rows), the calibration deck on the macro `cal_macro.sp`, the controller's transistor-level output buffers, the bench sequencer that runs with the controller under d_cosim, and the model's conversion bench |
| `measure/` | the figure extractors of the `cal` and `mod` decks and of the macro's conversion run, the command that runs the `mod` deck on the netlist of the leaves that it and the model's agreement need (`mod_command.py`), the model bench, the SNDR measurement, and the summaries of the mismatch and stored-code runs |
| `signoff/` | the sign-off configurations (`pucdsm.toml` for the specification's rows, `calibration.toml` for the planted-offset row, one of kind analog for each drawn leaf, and `macro.toml` for the macro), the cells and the `cal` bench that both of the first two include (`parts/leaves.toml`), the locked limits and the pending list |
| `sweeps/` | the configurations of the sweeps outside CI |
| `tests/` | the logic bench, the measurement, model and netlist tests, the test cases and the planted faults |
| `tools/` | the sampler of ngspice CPU time per run and the datasheet's plot scripts |
| `doc/` | the datasheet ([datasheet.md](doc/datasheet.md)) with its plots, the review findings ([design_review.rst](doc/design_review.rst)), the sweeps ([sweeps.rst](doc/sweeps.rst)), the notes on design failures with their index ([failures/index.rst](doc/failures/index.rst)), and a layout plot of each leaf |
