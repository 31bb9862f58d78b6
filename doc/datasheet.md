# pucdsm datasheet

pucdsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on SKY130 (sky130A). It samples a differential sense voltage at 2.56 MHz and delivers a bitstream whose 10 kHz band, at an oversampling ratio of 128, carries the signal. The first integrator's OTA has two 5-bit current DACs in its folded loads, and an on-chip controller trims them after reset to the code nearest the OTA's input offset. A static pin selects one of two noise-shaping modes. A calibrated code can be read out, stored and loaded back through an override.

The loop is the Boser-Wooley cascade of two delaying integrators with a1 = b1 = 0.2, a2 = 0.25 and b2 = 0.1, so that in the DC mode the noise transfer function is (1 - z^-1)^2 and the signal transfer function is z^-2. In the band mode a capacitor Cg of about 7.5 fF a side feeds the second integrator's output back into the first integrator's summing node, with g = Cg / Ci1 = 9.5e-4, which moves both zeros of the noise transfer function from DC to about 6.3 kHz. The references VREFP = 1.4 V and VREFN = 0.4 V set a differential full scale of 1.0 V, and the ones density is (1 + vin_diff / 1.0 V) / 2.

## Block diagram

```
 vinp, vinn --> integ1: Cs1 1.5 pF, Ci1 7.5 pF, ota1 --x1--> integ2: Cs2, Cd2, Ci2, ota2 --x2--> quantizer --> bitstream
 (1 kOhm each)   ota1: folded cascode, SC CMFB,      |                                              |
                 5-bit PMOS DAC on each folding node  +--> calibration comparator --> comp_cal        |
                       ^                                                               |              v
                       | dac_p, dac_n, cal_mode, cal_short, int_reset                  |      clkgen: phases,
                 pucdsm_ctrl (sky130_fd_sc_hd) <---------------------------------------+      early phases, strobes,
                 cal_start, ovr_en, ovr_code --> cal_done, cal_code                           reference gating by v
 bias (constant gm) --> ota1, ota2, DAC unit current
```

## Pins

| pin | direction | domain | min | typ | max | function |
|---|---|---|---|---|---|---|
| avdd | supply | analog | 1.7 V | 1.8 V | 1.9 V | bias, OTAs, comparators |
| dvdd | supply | digital | 1.7 V | 1.8 V | 1.9 V | clock generator, switch drivers, controller |
| vss | supply | both | | 0 V | | ground |
| vinp, vinn | in | avdd | 0.475 V | 0.9 V common mode | 1.325 V | differential input, driven through 1 kOhm each, at most 0.85 of full scale |
| vrefp | in | avdd | | 1.4 V | | upper reference |
| vrefn | in | avdd | | 0.4 V | | lower reference |
| vcm | in | avdd | | 0.9 V | | input and output common mode, CMFB reference |
| vcalp, vcaln | in | avdd | | 0.9 V | | OTA1's calibration inputs, pins of the analog macro that the chip ties to vcm |
| clk | in | dvdd | 0 V | 2.56 MHz | dvdd | clock, high is phase 1 |
| reset | in | dvdd | 0 V | | dvdd | active high, asynchronous assert, held for 10 us after avdd reaches 1.7 V |
| cal_start | in | dvdd | 0 V | | dvdd | a rising edge starts calibration, once after each reset |
| ovr_en | in | dvdd | 0 V | | dvdd | loads ovr_code at the release of reset |
| ovr_code[5:0] | in | dvdd | 0 V | | dvdd | code to load, bit 5 selects the DAC that raises outn |
| band_mode | in | dvdd | 0 V | | dvdd | high for the band mode, taken at the release of reset, steady from two clocks before it |
| bitstream | out | dvdd | 0 V | | dvdd | modulator output, changes after the rising clk edge by a delay that is not characterized and is longest at ss_cold and ss_hot, and is captured by the filter on the falling edge |
| cal_done | out | dvdd | 0 V | | dvdd | high while a valid code is held |
| cal_code[5:0] | out | dvdd | 0 V | | dvdd | the held code, to be stored |
| word[23:0] | out | dvdd | 0 V | | dvdd | decimated word at 20 kS/s, signed, full scale 2^21 |
| word_valid | out | dvdd | 0 V | | dvdd | high for one clock with each new word |

## Operation

After reset the integrators are shorted and the DAC code is zero. A rising edge on cal_start puts OTA1 in its open-loop calibration configuration. The clock generator then holds every phase off, so that no switch moves while OTA1 runs open loop, and OTA1's SC CMFB holds its charge on its capacitors until conversion starts. The clock must run for at least 16 clocks after power-up, with reset high or low, before cal_start, so that the CMFB has settled. Every eight clocks the controller shorts OTA1's outputs for one clock and applies the next code, the outputs integrate the residual offset for six clocks, and the calibration comparator decides its sign. The sign of the first decision picks the DAC that opposes the offset. The search then starts at code 0 with that DAC's half unit on, so each period weighs the code and a half step against the offset, and the code rises by one every eight clocks until a decision differs from the first. The code of that period is held with the half unit off, which is the code nearest the offset. The integrators are shorted for two clocks, cal_done rises, and conversion starts. A code of 31 without a change of sign is held too. No later cal_start changes the code before the next reset.

With ovr_en high at the release of reset, ovr_code is loaded once, cal_done rises at once and cal_start is ignored. A code read from cal_code can therefore be stored and loaded later without a calibration.

## Modes

| mode | band_mode | noise transfer function | suits |
|---|---|---|---|
| DC (default) | low | (1 - z^-1)^2, both zeros at DC | slow quantities such as temperature and supply voltages, read by averaging, where the quantization noise must vanish at DC |
| band | high | zeros at about 6.3 kHz | signals spread over the 10 kHz band, for the highest peak SNDR |

The controller takes band_mode at the release of reset, as it takes the override, and a change while converting has no effect until the next reset. Reset also clears the integrators and the held code, so a change of mode costs a calibration or a load of the stored code. The band capacitor is off during calibration in both modes, and calibration is the same in both.

The band mode trades noise at DC for noise in the band. Its loop has a DC gain of only b1 / g, so its mean output depends on the input a little and its distortion rises at the largest inputs with low tones. The figures of both modes are in the table below.

## Calibration

Calibration takes 8 clocks for the sign and 8 for each code searched, plus three clocks of synchronisation, so a code of k is held after about 8 (k + 2) + 3 clocks, and a code of 31 after at most 267. The DAC step is a fixed fraction of the tail current, so it rises with absolute temperature. The residual after calibration stays within half of the step on its side of the held code, plus the error of the half unit against half a step (at most 0.8 % of a step over the corners on the schematic) and the decision's error. The residual is read with OTA1 closed around its feedback, as in conversion. Since no switch moves while OTA1 integrates open loop, the comparator decides on the same offset that the static read sees ([calibration clocked offset](failures/calibration_clocked_offset.rst)).

![Calibration on transistors](plots/calibration.png)

The plot is the `cal` deck of `signoff/calibration.toml` in the CI run at tt with 6 mV planted in series with one calibration input (run `tt_planted_mv_6`, every leaf extracted). Each divided period starts with the outputs shorted, after which they run towards the rail that the residual offset points to, and the code stops at 17, where the residual with the half unit on changes sign. The flat stretches before cal_start and at the end are the deck's offset reads, with the clock stopped and OTA1 closed around the bench's feedback through its calibration inputs, the last with code 18 loaded through the override for the local step.

### Stored code

A code stored at one temperature can leave more than a step at another, because the step follows absolute temperature while threshold mismatch does not. `make stored-code` calibrated two mismatch samples at tt and 27 C with the `cal` deck and loaded each code through the override at -20 C and 85 C, where the deck read the offset statically with the code held. Every leaf is extracted in every run.

These runs were made before the half-step search and the reference gating of calibration, and were not run again.

| sample | offset before calibration | code | offset after calibration at 27 C | code loaded at -20 C | code loaded at 85 C |
|---|---|---|---|---|---|
| 1 | -0.069 mV | -1 | 0.279 mV | 0.239 mV | 0.340 mV |
| 2 | -0.962 mV | -3 | 0.101 mV | -0.041 mV | 0.282 mV |

A stored code held the offset within 0.34 mV over the temperature range in both samples, against the 1.0 mV that calibration must reach. Between 27 C and 85 C the residual moved by about 0.06 mV for each step of the code in these two samples, so by extrapolation a code of 11 or more can leave more than 1.0 mV at 85 C. Calibrate again after a change of temperature where the offset matters.

## Electrical characteristics

Every figure below comes from the run of `.ci/run` on a fresh clone of commit 8b87f66 with an empty HOME, named the CI run. It ran `signoff run` on `signoff/pucdsm.toml` and `signoff/calibration.toml` at tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, high resistors and capacitors), ss_hot (1.7 V, 85 C, high) and ff_cold (1.9 V, -20 C, low). Every row of the specification and every row of the project's own was met there, and every configuration ended SIGNOFF PASS. Minimum and maximum are over these four corners, and typical is tt. Every analog leaf is simulated from the project's extraction of its layout, which the source column calls extracted, and the `mod` bench simulates the project's extraction of the whole macro, which it calls macro extracted, and only the kit's standard cells that buffer the controller's outputs are simulated from their netlists. The model takes its OTA parameters from runs of the same extracted netlists at the same corner.

| parameter | condition | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| peak SNDR in 10 kHz, DC mode, sndr_peak row | tone 2.38 kHz, 2^16 clocks, 4 seeds | 83.25 (ss_hot) | 83.40 | 83.40 (tt and ss_cold) | dB | at least 78 | model, `model` bench |
| peak SNDR in 10 kHz, band mode, sndr_peak_stretch and sndr_peak_band rows | the same | 86.44 (ss_hot) | 86.72 | 86.89 (ss_cold) | dB | stretch 84, and at least 78 (own) | model, `model` bench |
| input at peak SNDR | DC mode and band mode | -4 and -4 | -4 and -4 | -4 and -3 (ss_cold) | dBFS | | model, `model` bench |
| SNDR at 0.85 of full scale, tone 1.02 kHz | DC mode | 82.28 (ss_hot) | 82.90 | 82.90 | dB | | model, `model` bench |
| SNDR at 0.85 of full scale, tone 1.02 kHz | band mode | 79.35 (ss_hot) | 79.99 | 80.78 (ff_cold) | dB | | model, `model` bench |
| noise density near DC, 117 Hz to 1 kHz | DC mode, -60 dBFS | 161.8 (ss_cold) | 176.1 | 192.1 (ss_hot) | nV/rtHz | | model, `model` bench |
| noise density near DC, 117 Hz to 1 kHz | band mode, -60 dBFS | 251.7 (ff_cold) | 283.7 | 314.4 (ss_cold) | nV/rtHz | | model, `model` bench |
| band capacitor Cg | extracted caps1, p side | | 7.43 | | fF | | extracted, `capacitors` bench of `signoff/capacitors.toml` |
| in-band SNR estimate, thermal noise alone | -3 dBFS, tt | | 91.3 | | dB | stretch, at least 86 | `.noise` of extracted OTA1 and kT/C, `noise` bench |
| figure of merit SNDR + 10 log10(10 kHz / P) | band mode | 159.2 (ff_cold) | 159.9 | 161.8 (ss_cold) | dB | | model SNDR and the macro's extracted power |
| ones density error | +0.5 of full scale, 96 clocks, DC mode | 0 | 0 | 0 | | at most 0.015 at tt, 0.025 | macro extracted, `mod` bench |
| ones density error | the same, band mode, tt | | 0.0104 | | | at most 0.015 (own) | macro extracted, `mod` bench |
| model against transistors | same window, DC mode | 0 | 0 | 0 | | at most 0.02 | macro extracted, `mod` bench |
| model against transistors | same window, band mode, tt | | 0.0104 | | | at most 0.02 (own) | macro extracted, `mod` bench |
| avdd current | converting | 174.6 (ss_cold) | 250.6 | 278.3 (ff_cold) | uA | at most 550 at tt | macro extracted, `mod` bench |
| dvdd current | converting, controller logic not included | 14.6 (ss_cold) | 16.2 | 17.3 (ff_cold) | uA | | macro extracted, `mod` bench |
| power | avdd and dvdd | 321.6 (ss_cold) | 480.2 | 561.5 (ff_cold) | uW | | macro extracted, `mod` bench |
| integrator swing margin | settled outputs against 0.4 V and avdd - 0.4 V, DC mode | 113.9 (ss_hot) | 230.7 | 230.7 | mV | at least 0 | macro extracted, `mod` bench |
| OTA1 transient margin | OTA1's outputs against the same limits at every time point, DC mode | 60.7 (ss_cold) | 185.2 | 185.2 | mV | at least 0 (own) | macro extracted, `mod` bench |
| OTA1 phase-2 kick | largest excursion in phase 2, DC mode | 255.1 | 255.1 | 279.6 (ss_cold) | mV | plan's budget 400 | macro extracted, `mod` bench |
| offset after calibration | no mismatch | 0.000 | 0.000 | 0.000 | mV | at most 1.0 | extracted, `cal` bench |
| offset after calibration | 6 mV planted, each sign | 0.001 (ss_hot) | 0.161 and 0.165 | 0.165 (tt, 6 mV) | mV | at most 1.0 | extracted, `cal` bench of `signoff/calibration.toml` |
| offset after calibration | 10 mismatch samples, tt | 0.014 | | 0.166 | mV | at most 1.0 | extracted, `cal` bench |
| residual in local steps | no mismatch | 0.000 | 0.000 | 0.000 | | at most 0.5 (own) | extracted, `cal` bench |
| residual in local steps | 6 mV planted, each sign | 0.001 (ss_hot) | 0.476 and 0.489 | 0.493 (ss_cold, 6 mV) | | at most 0.5 (own) | extracted, `cal` bench of `signoff/calibration.toml` |
| residual in local steps | 10 mismatch samples, tt | 0.044 | | 0.493 | | at most 0.5 (own) | extracted, `cal` bench |
| calibration time | no mismatch | 19 | 19 | 19 | clocks | at most 300 | extracted, `cal` bench |
| calibration time | 6 mV planted | 147 (ss_hot) | 155 | 187 (ss_cold) | clocks | at most 300 | extracted, `cal` bench of `signoff/calibration.toml` |
| DAC step, input-referred | 6 mV planted, code 0 to the held code | 0.279 (ss_cold) | 0.343 | 0.375 (ss_hot) | mV | | extracted, `cal` bench of `signoff/calibration.toml` |
| DAC step, input-referred, dac_lsb row | no mismatch, code 0 to 1 | | 0.344 | | mV | 0.30 to 0.40 at tt | extracted, `cal` bench |
| DAC range left after the offset | 10 mismatch samples, tt | 8.70 | | 10.78 | mV | at least 0 | extracted, `cal` bench |
| OTA1 DC gain, code zero | -20 C and 85 C | 69.71 (tt, -20 C) | 69.71 and 70.46 | 70.49 | dB | at least 60 | extracted, `ota1_ac` bench |
| OTA1 DC gain, full code | -20 C and 85 C | 68.50 (tt, -20 C) | 68.50 and 69.29 | 69.47 | dB | at least 60 | extracted, `ota1_ac` bench |
| gain lost at full code | | 1.02 (ss_hot) | 1.14 | 1.35 (ff_cold) | dB | at most 3 | extracted, `ota1_ac` bench |
| OTA1 phase margin | phases 1 and 2 | 65.59 (ss_cold) | 66.19 | 66.38 | deg | at least 55 | extracted, `ota1_ac` bench |
| OTA1 CMFB phase margin | phases 1 and 2 and calibration | 84.49 (ss_hot) | 84.68 | 84.90 | deg | at least 50 | extracted, `ota1_ac` bench |
| OTA2 phase margin | | 69.66 (ff_cold) | 70.50 | 71.72 | deg | at least 55 | extracted, `ota2_ac` bench |
| OTA2 CMFB phase margin | | 86.79 (ss_cold) | 87.06 | 87.39 | deg | at least 50 | extracted, `ota2_ac` bench |
| bias start-up | 1.7 V, -20 C, from all nodes at zero | 0.20 | 0.29 | 0.29 | us | at most 20 | extracted, `startup` bench |
| clock non-overlap gap | both ways, Magic's full extraction | 3.89 (ff_cold) | 5.20 | 6.99 | ns | at least 1.0 (own) | extracted, `signoff/clkgen.toml` |
| comparator decision time | 1 mV, after the opposite decision, Magic's full extraction | 0.99 | 1.31 | 2.19 (ss_cold) | ns | at most 10 (own) | extracted, `signoff/comp.toml` |

The SNR estimate adds the sampled kT/C of Cs1 to the `.noise` spectrum of OTA1, both referred to the input, and holds thermal noise alone. ngspice has no periodic noise analysis, so it is an estimate. The model adds flicker and quantization noise. In the band mode its peak SNDR meets the 84 dB stretch row at every corner, by 2.44 dB at ss_hot, and the DC mode's peak lies 3.2 dB to 3.5 dB below it. Near DC the DC mode's noise density is 1.5 to 1.9 times lower than the band mode's, since the band mode's quantization noise no longer vanishes there, so the DC mode suits slow quantities read by averaging. At 0.85 of full scale with a tone of 1.02 kHz the band mode loses 2.0 dB to 3.4 dB of SNDR against the DC mode, the distortion of its finite DC loop gain. The power counts avdd and dvdd as the `mod` bench measured them, where dvdd feeds the clock generator, the switch drivers and the controller's output buffers while the controller's logic runs in Icarus. Its lowest figure of merit over the corners, in the band mode, is 159.3 dB at ff_cold, where the power is highest.

## Plots

![Spectrum at the peak](plots/spectrum_peak.png)

The model's bitstream in both modes at ss_hot, the corner of the lowest peak SNDR, at -4 dBFS (the peak of both modes at that corner) with seed 1, from the CI run's `model` bench. The band mode's noise has its notch near 6 kHz and the DC mode's falls towards DC. The dashed line is the band edge.

![SNDR against amplitude](plots/sndr_amplitude.png)

SNDR against input amplitude at each corner in both modes, from the model in the CI run. The dashed line is the 78 dB limit.

![OTA1 loop gain](plots/ota1_loop_gain.png)

The loop gain of the extracted OTA1 in the phase-2 configuration with its load, from the `ota1_ac` bench at each corner of the CI run. It crosses unity between 20.9 MHz and 33.5 MHz.

![OTA1 layout](ota1_layout.png)

OTA1 as drawn by `layout/ota1.tcl`, with its capacitors at the bottom, Cg's switches in its two switch rows and the DAC's half units in the top row of its unit array. `signoff run signoff/ota1.toml` in the CI run found no DRC error with Magic or the kit's KLayout deck, matched it by LVS, and met ota1_pm on Magic's full extraction.

`make plots RUN=build/signoff/pucdsm` draws the first four plots from a whole signoff run, and `make layout-plot` draws the layout.

## Model

The real-number model `model/pucdsm_model.sv` computes both integrators once a clock. At the falling edge it takes the charge that Cs1, Cs2 and Cd2 bring to each summing node, with the references selected by the last decision, and in the band mode the charge -Cg x2 that Cg brings from the second integrator's output, and solves the summing node with finite DC gain for the settled output. The output then moves from its old value towards that target with slew-limited single-pole settling over 180 ns, and is clipped at the measured output levels. In calibration OTA1 integrates its residual offset in open loop towards A0 times it, and a short sets it to zero. Both comparators decide at the rising edge.

Noise comes from two seeded generators, so a run repeats exactly. The white one carries the sampled kT/C of Cs1 in both phases and sides with OTA1's thermal noise over its closed-loop noise bandwidth, and the kT/C of Cs2 and Cd2. The other gives OTA1's flicker noise as nine first-order processes, two for every decade from 10 Hz. OTA2's noise and the common-mode capacitors' noise are left out, since the first integrator's gain suppresses the former and the latter are common mode.

The `model` bench runs the `ota1_ac`, `ota2_ac`, `noise`, `benches/large_signal.sp` and `capacitors` decks on the corner's netlists, derives the parameters below, builds the model with the controller once in Verilator, runs it through reset and calibration and then, in each mode, over nine amplitudes of 2^16 clocks with four noise seeds each and at 0.85 of full scale with a tone in bin 26, and reads SNDR with `measure/sndr.py` (Hann window, coherent tone in bin 61, tone and one bin each side as signal, bins 0 and 1 left out, band up to and including the bin at 10 kHz, harmonics counted as distortion). Each amplitude's SNDR is the ratio of its four mean signal and noise powers, and the peak is the largest of the nine, so 36 records of 2^16 points stand behind each mode's figure at each corner. The noise density near DC is the mean of the four records at -60 dBFS from 117 Hz to 1 kHz. Cg is the ratio of each side's Cg to the Ci1 that it feeds in the extracted caps1, times the Ci1 of the unit counts. The quantizer's offset is three sigma of the comparator's recorded offset, 7.05 mV, since no bench of the model draws mismatch.

| parameter | tt | ss_cold | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| OTA1 DC gain, code zero (dB) | 70.61 | 69.75 | 70.49 | 69.94 | `ota1_ac` |
| OTA1 phase-2 loop crossover (MHz) | 26.5 | 20.9 | 21.7 | 33.5 | `ota1_ac` |
| DAC step (mV) | 0.344 | 0.280 | 0.374 | 0.322 | `ota1_ac`, code 0 and 31 |
| OTA1 slew, steepest slope of a 1.2 V step (V/us) | 326 | 339 | 339 | 298 | `large_signal` |
| OTA1 output limit, differential (V) | 1.74 | 1.68 | 1.66 | 1.81 | `large_signal` |
| OTA1 thermal noise, input-referred (nV/rtHz) | 15.0 | 15.5 | 18.5 | 12.2 | `noise` |
| OTA1 noise bandwidth (MHz) | 44.2 | 39.7 | 40.8 | 48.9 | `noise` |
| OTA1 flicker coefficient (V2) | 4.1e-12 | 3.5e-12 | 4.6e-12 | 3.7e-12 | `noise` |
| Cs1 (pF) | 1.50 | 1.70 | 1.70 | 1.32 | `noise`, kT/C of its replica |
| OTA2 DC gain (dB) | 65.62 | 65.30 | 65.04 | 65.71 | `ota2_ac` |
| OTA2 phase-2 loop crossover (MHz) | 29.9 | 23.6 | 23.4 | 38.9 | `ota2_ac` |
| OTA2 slew (V/us) | 101 | 122 | 138 | 64 | `large_signal` |
| Cg (fF) | 7.11 | 8.68 | 8.68 | 5.77 | `capacitors`, ratio to Ci1 of the extracted caps1 |
| peak SNDR, DC mode (dB) | 83.40 | 83.40 | 83.25 | 83.30 | model |
| peak SNDR, band mode (dB) | 86.72 | 86.89 | 86.44 | 86.71 | model |

The slew is the steepest slope that the largest step inside the swing reached, which is a lower bound of the slew limit. The output limits lie far outside the swing row's 0.4 V to avdd - 0.4 V, which the transistor runs hold. The `mod` bench runs the same model without noise and with the quantizer's offset at zero, as the comparator has none without mismatch, from the same int_reset release as the transistors, with OTA1's offset at the transistors' calibrated code. The planted fault `tests/faults/caps1_cs1_wrong_unit.patch`, which builds Cs1 from caps2's 50 fF unit, lowers the DC mode's peak SNDR to 74.99 dB at tt, below the 78 dB of sndr_peak, and `tests/faults/caps1_cg_wrong_unit.patch`, which builds Cg from the same unit, lowers the band mode's to 70.02 dB, below the 78 dB of sndr_peak_band. The CI run caught both.

## Controller

`rtl/pucdsm_ctrl.sv` runs on clk with a divide-by-8 enable. `tests/rtl/pucdsm_logic_tb.sv` puts it around the model's analog part and checks 10673 conditions, with calibrations over offsets from -32 to +32 steps in fifths and at 0.45 and 0.55 of a step, with a shortfall planted at code 16, and past the range in both signs, the half unit and the code in every clock of every calibration, the mode pin at and after the release of reset, comparator answers up to 380 ns late, reset and cal_start at every point of a calibration, the override and the code held after cal_done. In the CI run it reported no failure and no unknown output, and with the planted fault `tests/faults/ctrl_sign_every_decision.patch` it reported failures.

`flow/run.py` runs the stock OpenROAD flow on sky130_fd_sc_hd and times the routed design one corner at a time with the SPEF that the flow writes, with the ss 100 C 1.60 V and ff -40 C 1.95 V Liberty and a 5 % derate.

| figure | CI run | limit |
|---|---|---|
| routing DRC and antenna violations | 0 | 0 |
| setup slack, slow | 309.32 ns | at least 0 |
| hold slack, slow | 0.396 ns | at least 0 |
| setup slack, fast | 311.30 ns | at least 0 |
| hold slack, fast | 0.141 ns | at least 0 |
| standard-cell area | 1620.3 um2 | |
| die | 56.34 um by 56.34 um | |
| power, default activity | 6.73 uW | |

`make flow-digital` runs the same flow and timing on the digital top `rtl/pucdsm_digital.sv`, the controller with the decimation filter. It was run once, outside CI, on the filter as committed, and its routing alone took most of the 79.5 CPU minutes of the run, which with the rest of CI would pass the 150 CPU minutes that CI may take, so CI runs the controller alone and `signoff/pending` lists the digital top's flow. The power is OpenROAD's estimate with its default switching activity at the slow corner, not a simulated workload.

| figure | recorded run of the digital top | limit |
|---|---|---|
| routing DRC and antenna violations | 0 | 0 |
| setup slack, slow | 116.04 ns | at least 0 |
| hold slack, slow | 0.341 ns | at least 0 |
| setup slack, fast | 116.69 ns | at least 0 |
| hold slack, fast | 0.121 ns | at least 0 |
| standard-cell area | 172,799 um2 | |
| die | 626.12 um by 626.12 um at 40 % utilisation | |
| power, default activity | 2.93 mW | |

The setup slack is half a period less than the controller's, since the filter captures the bitstream on the falling edge. The FIR3 line, two rings of 57 words of 21 bits in flip-flops, holds about two thirds of the filter's 3313 flip-flops and most of its area. The die is larger than the analog macro, and a line in latches or an SRAM would shrink it, which was not tried.

Two behaviours are not specified and not checked. A cal_start held high across the release of reset starts a calibration, because the edge detector starts from low. A cal_start pulse of one clock within two clocks of the release is lost in the synchroniser.

## Decimation filter

`rtl/pucdsm_decimator.sv` turns the bitstream into signed words at 20 kS/s, a decimation by 128, with a CIC of order 4 by 16, two half-band FIRs of 11 and 23 taps each decimating by 2, and a symmetric FIR of 115 taps that decimates by 2, sets the band edge and corrects the droop of the stages before it. It runs on clk with enables, shares one multiplier between the three FIR stages and captures the bitstream on the falling edge. [plan_decimation.rst](plan_decimation.rst) gives the design, the word widths and the schedule, and the review cases D1 to D10 in [design_review.rst](design_review.rst) what was changed after its review. `rtl/pucdsm_digital.sv` holds it with the controller as one digital top, which takes cal_done from the controller and bitstream from the analog macro.

| output | format |
|---|---|
| word[23:0] | two's complement, full scale of the modulator (ones density 0 and 1) at -2^21 and +2^21, two guard bits, rounded half up |
| word_valid | high for one clock with each new word, every 128 clocks |

The filter runs while cal_done is high and reset is low. It starts from a cleared state, takes the first bit at the first clock that sees it running, and marks its first word valid 8354 clocks (3.263 ms) later, when every tap of the word lies after that bit. A word shows its input 4193 clocks (1.638 ms) after the middle of the bits that it weighs, and its strobe comes 83 clocks after its newest bit. cal_done falling, or reset, clears the filter at once and drops the word in progress. With the override, cal_done rises at the release of reset and the filter starts there.

The figures come from `make decimator` and `make decimator-response`, the `decimator` and `decimator_response` benches of `signoff/pucdsm.toml`, in the CI run. The RTL runs in Icarus on the model's bitstreams, with its default parameters, at -60 dBFS, at -4 dBFS with seeds 1 and 2 and without noise, and at +0.85 and -0.85 of full scale, on full-scale ones and zeros, a tone, a step, an unequal pair of levels in both orders, the bitstreams that drive a word to the filter's L1 norm in both polarities, and a record in which cal_done falls and reset comes in the middle of words. The SNDR is read by `measure/sndr.py` over DC to 9 kHz, the words' band, on the last 2^21 bits and the last 2^14 words of each record, with the tone in bin 1920 of both.

| figure | condition | value | limit |
|---|---|---|---|
| words that differ from the reference | every record, 16 records in all | 0 | 0 |
| unknown outputs after reset | every record | 0 | 0 |
| SNDR of the bitstream and of the words | -60 dBFS, seed 1 | 31.12 and 31.11 dB | |
| SNDR of the bitstream and of the words | -4 dBFS, seed 1 | 84.91 and 84.92 dB | |
| SNDR of the bitstream and of the words | -4 dBFS, seed 2 | 85.01 and 85.01 dB | |
| SNDR of the bitstream and of the words | -4 dBFS, model without noise | 85.00 and 84.98 dB | |
| largest SNDR loss, bitstream less words | the four records above | 0.022 dB | within 0.5 dB (own) |
| passband ripple | DC to 9 kHz, from the coefficients | 0.022 dB | at most 0.05 dB (own) |
| rejection | 11 kHz to 2.549 MHz, from the coefficients | 95.83 dB, least at 17.19 kHz | at least 90 dB (own) |
| first valid word after the first bit | every record | 8354 clocks | 8354 (own) |
| clocks between words | every record | 128 | 128 (own) |

The two seeds' losses differ by 0.010 dB, so records of 2^21 bits hold the figure to well within 0.1 dB. The planted fault `tests/faults/decimator_coefficient_sign.patch` flips the sign of FIR3's tap 40 from the centre. The RTL and the reference then still agree word for word, and the rejection falls to 48.79 dB, below the decimator_rejection row, and the ripple rises to 0.084 dB.

![Decimation filter response](plots/decimator_response.png)

The whole filter's gain against the input frequency, from the committed coefficients (`make decimator-plots`). The dashed line is the 90 dB of the rejection row and the dotted lines the stopband and passband edges.

![Decimated spectrum](plots/decimator_spectrum.png)

The words' spectrum at -4 dBFS with seed 1 from the `decimator` bench's run (`build/decimator/peak_seed1_words.txt`), 2^14 words with a Hann window, the modulator being the model. The tone lies at 2.34 kHz. Its third harmonic at 7.03 kHz, at -94.0 dBFS, lies in the bitstream at the same level, so it is the model's and not the filter's.

## Layout

The analog part is one macro, pucdsm, 400 um by 496 um (198,400 um2), which `layout/pucdsm.tcl` draws from the seven leaves and wires with explicit straps. Every pin lies on metal at the macro's edge, and the README's macro table gives each pin's side, layer and position. The analog inputs vinp, vinn, vrefp, vrefn and vcm enter at the bottom edge under OTA1, clk, cal_strobe, cal_mode, bitstream, dvdd and vcalp sit on the left edge, the DAC lines, the halves, band, cal_short and int_reset sit on the top edge above OTA1 beside avdd and vss, comp_cal leaves on the top edge above the calibration comparator, and vcaln sits on the right edge. `signoff/macro.toml` signs it off with DRC zero in both decks, LVS matched against `circuits/pucdsm.spice` and its LEF checked, and every `mod` row of the electrical characteristics simulates its extraction.

| power pin | side | layer | strap width | feeds |
|---|---|---|---|---|
| avdd | top | metal5 | 6 um, 4 um to the comparators | bias generator, OTA1, OTA2, both comparators |
| vss | top | metal5 | 8 um, 4 um to the comparators | every leaf |
| dvdd | left | metal5 | 3 um, 0.8 um and 0.6 um branches to the OTAs | clock generator, and the switch drivers in OTA1 and OTA2 |

The widths come from the currents of the `mod` bench, 278 uA from avdd at most and 17 uA on average from dvdd with switching peaks of a few mA. By hand from metal5's sheet resistance, not from a run, avdd and vss drop under 0.4 mV from their pins to the farthest OTA, and dvdd under 2 mV at its peaks. avdd and dvdd share no metal up to their pins, and vss is common.

The controller is a separate routed macro from `flow/run.py`, 56.34 um square on sky130_fd_sc_hd, with its supplies on metal5 straps and its pins on metal2 and metal3 on all four sides, placed by the flow. It sits above the analog macro's top edge, left of avdd, where most of its outputs land, and takes dvdd as its VDD and vss as its VSS. The chip's router joins its outputs, each driven by a sky130_fd_sc_hd__buf_2, to the DAC lines, halves, band, cal_short and int_reset on the top edge and to cal_mode and cal_strobe on the left edge, joins comp_cal from the top edge back to its input, and feeds clk to both macros. The flow places the controller's pins without regard to the analog macro, so the wires between the two are the chip's, and no run of this project includes them.

