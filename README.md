# pucdsm

pucdsm is the telemetry modulator of a power-management chip. It is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on SKY130 (sky130A) that samples a differential sense voltage at 2.56 MHz and delivers a bitstream for a 10 kHz band at an oversampling ratio of 128. The first integrator's OTA carries two 5-bit current DACs in its folded loads, and an on-chip controller trims them after reset until the OTA's input offset is below 1.0 mV.

## Block diagram

```
              +--------------------- integ1 ---------------------+    +------------ integ2 ------------+
 vinp --1k--> | Cs1 1.5 pF --> ota1 (folded cascode, SC CMFB,     | x1 | Cs2, Cd2 --> ota2 (folded      |  x2
 vinn --1k--> |                 5-bit DAC each side) --Ci1 7.5 pF|--->|               cascode) --Ci2 1 pF|----+
 vrefp, vrefn | reference switches gated by v                     |    | reference switches gated by v  |    |
 vcm -------> +---------------------------------------------------+    +--------------------------------+    |
                  ^ dac_p, dac_n, cal_mode, cal_short, int_reset         |                                 |
                  |                                        x1 --> comp (calibration) -- comp_cal      comp (quantizer) --> v
        +---------+-----------+                                         |                                 |
        | pucdsm_ctrl (RTL)   | <---------------------------------------+          clkgen <---------------+--> bitstream
        | divide by 8, sign,  |                                                    phases, early phases,
        | counter, override   | --> cal_done, cal_code                             strobes, reference gating
        +---------------------+                         bias (constant gm) --> ota1, ota2, DAC unit current
```

The loop is the Boser-Wooley cascade of two delaying integrators with a1 = b1 = 0.2, a2 = 0.25 and b2 = 0.1, so NTF = (1 - z^-1)^2. Full scale is set by VREFP = 1.4 V and VREFN = 0.4 V, and the ones density is (1 + vin_diff / 1.0 V) / 2.

## Results

### Every leaf drawn

Every analog leaf is now drawn, each by its own Magic script on the row placer `layout/rows.tcl`, and signed off in a configuration of kind analog. In the run of `.ci/run` on a fresh clone of commit 4f60d38 with an empty HOME, named the leaf CI run, `signoff run` ended SIGNOFF PASS on `signoff/bias.toml`, `capacitors.toml`, `clkgen.toml`, `comp.toml`, `ota1.toml` and `ota2.toml`, each with zero DRC errors in Magic and the kit's KLayout deck, LVS matched, and its row met at every corner on Magic's full extraction. `signoff/pucdsm.toml`, which simulated every leaf from the project's extraction, met 25 of its 28 items and failed three, offset_after, cal_time and offset_after_planted, because the `cal` run at ss_cold stopped in its transient once the deck used the KLU solver. Those three now stand in `signoff/pending`. The same run took 78.3 minutes on eight cores and 409.8 CPU minutes, far over the budgets of 30 minutes and 150 CPU minutes, almost all of it in the `cal` runs with the extracted clock generator ([doc/failures/transient_time.rst](doc/failures/transient_time.rst)).

| row | figure | limit | tt | worst corner | source |
|---|---|---|---|---|---|
| sndr_peak | model.sndr_peak_db, four seeds an amplitude | at least 78 dB | 82.32 dB | 82.31 dB (ff_cold) | model, every leaf extracted |
| ones_typ, ones_corners | mod.ones_error | 0.015 at tt, 0.025 | 0 | 0 | every leaf extracted |
| model_agreement | mod.ones_agreement | at most 0.02 | 0 | 0 | every leaf extracted |
| supply_current | mod.iavdd_ua | at most 550 uA at tt | 250.8 uA | | every leaf extracted |
| swing | mod.swing_margin_mv | at least 0 mV | 242.1 mV | 148.3 mV | every leaf extracted |
| offset_after_samples (own) | cal.offset_after_mv, 10 samples at tt | at most 1.0 mV | largest 0.378 mV | | every leaf extracted |
| cal_range | cal.range_margin_mv, 10 samples at tt | at least 0 mV | smallest 7.58 mV | | every leaf extracted |
| dac_lsb | cal.lsb_mv | 0.30 mV to 0.40 mV at tt | 0.324 mV | | every leaf extracted |
| ota1_pm | ota1_ac.pm_deg | at least 55 deg | 65.76 deg | 65.16 deg | OTA1, bias and caps1 extracted |
| ota2_pm | ota2_ac.pm_deg | at least 55 deg | 70.50 deg | 69.66 deg | OTA2 and bias extracted |
| ota2_cmfb_pm | ota2_ac.cmfb_pm_deg | at least 50 deg | 87.06 deg | 86.79 deg | OTA2 and bias extracted |
| bias_startup | startup.startup_us at 1.7 V and -20 C | at most 20 us | 0.285 us | 0.285 us (tt) | bias, OTA1 and caps1 extracted |

The table below and the sections after it are from the earlier CI run, with OTA1 alone drawn, and have not been brought up to the leaf CI run yet.

Every figure below comes from the run of `.ci/run` in a fresh clone of commit 4aa54ec with an empty HOME, named the CI run, in which `signoff run` ended SIGNOFF PASS on `signoff/ota1.toml` and on `signoff/pucdsm.toml` with `signoff/pending` empty. In that run OTA1 is its extracted layout, in the project's extraction (`make layout`, see [Drawn OTA1](#drawn-ota1)), and the bias generator, OTA2, both comparators and the clock generator are schematic. So every OTA1 row and every mod row below is from the extracted OTA1 with the other blocks on their schematics, the OTA2 rows are schematic, and the model rows come from the model with its OTA parameters simulated on the same netlists at the same corner. signoff's table `spec/values.csv` writes "schematic" in every simulated row, because some block of each run is schematic. Its notes name the blocks that each bench simulated from a SPICE netlist, and OTA1 is not among them. The worst corner is the worst of tt, ss_cold, ss_hot and ff_cold. [doc/datasheet.md](doc/datasheet.md) gives the same figures with minimum, typical and maximum.

| row | figure | limit | tt | worst corner | source |
|---|---|---|---|---|---|
| sndr_peak | model.sndr_peak_db | at least 78 dB | 82.53 dB | 81.68 dB (ss_hot) | model, OTA1 extracted |
| sndr_peak_stretch | model.sndr_peak_db | at least 84 dB, stretch | 82.53 dB | 81.68 dB (ss_hot), missed at every corner | model, OTA1 extracted |
| model_agreement | mod.ones_agreement | at most 0.02 | 0.0104 | 0.0104 (tt, ff_cold) | model and transistors, OTA1 extracted |
| ones_typ, ones_corners | mod.ones_error | 0.015 at tt, 0.025 at every corner | 0.0104 | 0.0104 (tt, ff_cold) | OTA1 extracted |
| supply_current | mod.iavdd_ua | at most 550 uA at tt | 250.5 uA | 275.0 uA at ff_cold, where no limit applies | OTA1 extracted |
| swing | mod.swing_margin_mv | at least 0 mV | 239.1 mV | 150.5 mV (ss_hot) | OTA1 extracted |
| code_hold | mod.code_moves | 0 | 0 | 0 (all four) | OTA1 extracted |
| phase-2 kick (no row) | mod.kick_mv | plan's budget 400 mV | 293.7 mV | 317.8 mV (ss_cold) | OTA1 extracted |
| offset_after | cal.offset_after_mv | at most 1.0 mV | 0.341 mV | 0.425 mV (ss_hot) | OTA1 extracted |
| offset_after_planted (own) | cal.offset_after_mv with 6 mV planted, each sign | at most 1.0 mV | 0.184 mV | 0.201 mV (ss_cold) | OTA1 extracted |
| offset_after_samples (own) | cal.offset_after_mv, 10 mismatch samples at tt | at most 1.0 mV | largest 0.346 mV | | OTA1 extracted |
| cal_time | cal.cal_clocks | at most 300 | 19 (155 with 6 mV planted) | 19 (187 at ss_cold with 6 mV planted) | OTA1 extracted |
| dac_lsb | cal.lsb_mv | 0.30 mV to 0.40 mV at tt | 0.333 mV | | OTA1 extracted |
| cal_range | cal.range_margin_mv, 10 mismatch samples at tt | at least 0 mV | smallest 8.96 mV | | OTA1 extracted |
| ota1_gain_code0 | ota1_ac.gain_code0_db at -20 C and 85 C | at least 60 dB | 69.75 dB | 69.75 dB (tt, -20 C) | OTA1 extracted |
| ota1_gain_full | ota1_ac.gain_full_db at -20 C and 85 C | at least 60 dB | 68.45 dB | 68.45 dB (tt, -20 C) | OTA1 extracted |
| dac_gain_cost | ota1_ac.gain_cost_db | at most 3 dB | 1.20 dB | 1.42 dB (ff_cold) | OTA1 extracted |
| ota1_pm | ota1_ac.pm_deg | at least 55 deg | 63.17 deg | 62.52 deg (ff_cold) | OTA1 extracted |
| ota1_cmfb_pm | ota1_ac.cmfb_pm_deg | at least 50 deg | 83.81 deg | 83.49 deg (ss_cold) | OTA1 extracted |
| ota2_pm | ota2_ac.pm_deg | at least 55 deg | 69.02 deg | 67.55 deg (ff_cold) | schematic |
| ota2_cmfb_pm | ota2_ac.cmfb_pm_deg | at least 50 deg | 90.11 deg | 89.91 deg (ss_cold) | schematic |
| bias_startup | startup.startup_us at 1.7 V and -20 C | at most 20 us | 0.39 us | 0.55 us (ss_cold, ss_hot) | OTA1 extracted |
| snr_noise_stretch | noise.snr_estimate_db, an estimate from .noise and kT/C, thermal noise alone | at least 86 dB at tt, stretch | 91.1 dB | | OTA1 extracted |
| logic_bench | logic.failures, Icarus | 0 | 0 | | RTL and model |
| logic_reset | logic.unknown_outputs, Icarus | 0 | 0 | | RTL and model |
| flow_drc | flow.drc_violations | 0 | 0 | | OpenROAD flow |
| flow_setup_slow, flow_hold_slow | flow.setup_slack_slow_ns, flow.hold_slack_slow_ns | at least 0 ns | 309.22 ns, 0.220 ns | | OpenROAD flow |
| flow_setup_fast, flow_hold_fast | flow.setup_slack_fast_ns, flow.hold_slack_fast_ns | at least 0 ns | 311.35 ns, 0.104 ns | | OpenROAD flow |

The noise row is an estimate from `.noise` of the first integrator and the kT/C of its capacitors, and holds thermal noise alone. The model adds flicker and quantization noise. Its peak SNDR meets the 78 dB row at every corner and misses the 84 dB stretch row, which gates nothing, by 1.45 dB to 2.32 dB.

The CI run caught all four planted faults. `tests/faults/bias_startup_dead.patch` failed bias_startup, `tests/faults/integ1_cs1_wrong_unit.patch` (Cs1 built from integ2's 50 fF unit) failed sndr_peak, `tests/faults/ctrl_sign_every_decision.patch` (the calibration sign rewritten by every decision) failed logic_bench, and `tests/faults/ota1_dac_switch_fold.patch` in the layout failed LVS in `signoff/ota1.toml`.

At typical the whole modulator, with every analog block on transistors and the controller co-simulated in Icarus, powers up from zero, calibrates OTA1 in 19 clocks to code +1 and gives 71 ones in the 96 counted clocks at +0.5 of full scale, where the model without noise gives 72 from the same int_reset release.

## Drawn OTA1

OTA1 is drawn by `layout/ota1.tcl`, a Magic script that places the kit's device generators in rows and wires them with boxes and vias. The input pair is a common-centroid array with dummies, the folded loads and sinks are interdigitated, both DACs share one unit array with their binary groups spread and dummies around it, and the CMFB and load capacitors are one cap_mim_m3_1 array. `make layout` writes `build/layout/ota1.gds` and extracts it, and `make layout-plot` draws `doc/ota1_layout.png`.

![OTA1 layout](doc/ota1_layout.png)

`signoff run signoff/ota1.toml` signs off the drawn core on Magic's full extraction. In the CI run it gave SIGNOFF PASS.

| check | result in the CI run |
|---|---|
| DRC, Magic and the kit's KLayout deck | zero errors |
| LVS, netgen | circuits match uniquely |
| area | 104,960 um2 |
| wiring capacitance | 4094 fF on 84 nets |
| ota1_pm on the full extraction | 63.20 deg at tt, 62.57 deg at ff_cold (worst) |
| layout fault `tests/faults/ota1_dac_switch_fold.patch` | caught by lvs |

Every bench of `signoff/pucdsm.toml` and of the configurations that include it simulates the project's extraction, `build/layout/ota1_extracted.spice`, although the sweeps recorded in `doc/sweeps.rst` were run on Magic's full one. Magic makes it from the flattened layout without the capacitances under 0.2 fF, which are 2.3 % of the total, and `layout/netlist.py` drops the 60 shorted dummies and writes the capacitances in a fixed order. In the CI run signoff matched it against the schematic with netgen (circuits match uniquely) before the benches ran. [doc/failures/transient_time.rst](doc/failures/transient_time.rst) compares it with the full extraction.

## Run time

The CI run took 23.0 minutes on eight cores and 121.1 CPU minutes (user plus system, as `time bash .ci/run` printed). The table gives the CPU seconds of the ngspice runs in it, which `python3 tools/run_cpu.py sample` read from `/proc` once a second while CI ran, so each figure may be up to a second short and a run shorter than a second may be missed. The tests are `make test`, ota1 is `signoff/ota1.toml`, and a fault is a bench run again under its patch. The `mod` runs include the two AC decks of the model's agreement, and the `model` runs its four characterisation decks. The model's Icarus runs, the logic bench and the flow are not in the table.

| configuration | bench | tt | ss_cold | ss_hot | ff_cold | runs at each corner |
|---|---|---|---|---|---|---|
| tests | `cal` with `read_only=1` | 110.3 | | | | 2 (planted 0 mV and 3 mV) |
| tests | `offset` | 1.9 | | | | 3 (planted -6, 0 and 6 mV) |
| ota1 | `ota1_ac` | 5.9 | 7.9 | 5.9 | 5.9 | 1 |
| pucdsm | `startup` | 3.3 | 3.0 | 3.0 | 2.7 | 1 |
| pucdsm | `ota1_ac` | 13.4 | 14.3 | 11.8 | 11.6 | 3 (-20 C, 85 C and the corner's own) |
| pucdsm | `ota2_ac` | 3.1 | 2.9 | 2.6 | 2.3 | 1 |
| pucdsm | `noise` | 0.7 | | | | 1 |
| pucdsm | `cal` | 2362.1 | 897.9 | 703.1 | 1196.0 | 3 (planted 0 mV and +-6 mV), and 10 mismatch samples at tt |
| pucdsm | `mod` | 281.6 | 299.5 | 282.4 | 380.9 | 1, and 2 AC decks |
| pucdsm | `model` | 16.1 | 17.5 | 15.5 | 16.3 | 4 decks |
| pucdsm | `model` under `integ1_cs1_wrong_unit.patch` | 16.0 | 17.9 | 14.4 | 15.5 | 4 decks |
| pucdsm | `startup` under `bias_startup_dead.patch` | 2.2 | 3.2 | 3.0 | 2.9 | 1 |

The ngspice runs took 6757 s of CPU in all, and the rest of the 121.1 CPU minutes went to Magic, Netgen, KLayout, Icarus, Yosys, OpenROAD and Python.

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
| bitstream | out | modulator output v |
| cal_done | out | high while a valid code is held |
| cal_code[5:0] | out | the held code, to be stored and loaded back through the override |

## Set-up

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Magic, Netgen and KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with numpy and pytest (and matplotlib for `make plots` alone), the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification, and only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything not met stands in `signoff/pending`.

Run the whole modulator on transistors at typical:

    make mod

Pass the tests (the logic bench in Icarus, the measurement, model and netlist tests, and the planted-offset cases of the calibration and offset decks):

    make test

| target | what it does |
|---|---|
| `make layout` | draws every analog leaf with Magic into `build/layout/CELL.gds` and writes the project's extraction of each |
| `make layout-plot` | draws `doc/CELL_layout.png` of every leaf from its GDS with KLayout |
| `make BENCH CORNER=ss_cold` | runs one bench (`startup`, `ota1_ac`, `ota2_ac`, `noise`, `cal`, `mod`, `model`) at one corner |
| `make logic` | runs the logic bench around the model and prints its failures and unknown outputs |
| `make flow` | runs the controller through the stock OpenROAD flow and prints its violations and slacks |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make ci` | runs what CI runs |
| `make crossings` | runs each block's shortest bench at the three crossings of the ranges, and `mod` at four corners with split supplies |
| `make full-scale` | runs `mod` at +0.85 and -0.85 of full scale at ss_cold and ss_hot |
| `make ron` | sweeps the on-resistance of every transmission-gate type at ss_cold and the crossings |
| `make mismatch` | runs 200 offset samples at tt, ss_cold and ff_cold and 10 `cal` samples at ss_cold |
| `make stored-code` | calibrates two mismatch samples at 27 C and loads each code through the override at -20 C and 85 C |
| `make plots RUN=FOLDER` | draws the datasheet's plots into `doc/plots/` from a whole signoff run of `signoff/pucdsm.toml` |

The five targets before the last are sweeps outside CI, and [doc/sweeps.rst](doc/sweeps.rst) records their figures with their runs.

## Contents

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `bias`, `ota1`, `ota2`, `comp`, `clkgen`, `caps1`, `caps2` (the leaf cells), and `integ1`, `integ2`, `pucdsm` (the levels above) |
| `layout/` | the row placer and router `rows.tcl`, one Magic script a leaf that draws it with them, the extraction script, the netlist step after the extraction, and the plot script |
| `rtl/` | the controller `pucdsm_ctrl.sv` |
| `model/` | the real-number model of the analog part, `pucdsm_model.sv` |
| `flow/` | the OpenROAD flow configuration, constraints and script of the controller |
| `benches/` | the ngspice decks (among them `comp`, `clkgen` and `capacitors` for the leaves' own rows), the controller's transistor-level output buffers, the bench sequencer that runs with the controller under d_cosim, and the model's conversion bench |
| `measure/` | the figure extractors of the `cal` and `mod` decks, the model bench, the SNDR measurement, and the summaries of the mismatch and stored-code runs |
| `signoff/` | the sign-off configurations (`pucdsm.toml` for the specification's rows, and one of kind analog for each drawn leaf), the locked limits and the pending list |
| `sweeps/` | the configurations of the sweeps outside CI |
| `tests/` | the logic bench, the measurement, model and netlist tests, the test cases and the planted faults |
| `tools/` | the sampler of ngspice CPU time per run and the datasheet's plot script |
| `doc/` | the datasheet ([datasheet.md](doc/datasheet.md)) with its plots, the review findings ([design_review.rst](doc/design_review.rst)), the sweeps ([sweeps.rst](doc/sweeps.rst)), the notes on design failures with their index ([failures/index.rst](doc/failures/index.rst)), and a layout plot of each leaf |
