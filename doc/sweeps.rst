Sweeps outside CI
=================

Seven sweeps check the design beyond the corners that CI runs, and the crossings include four corners with split supplies. Each is a make target that runs ``signoff sim`` on one bench at a time with ``--samples 0`` unless it is a mismatch sweep, one ngspice thread a run. The configurations ``sweeps/crossings.toml``, ``sweeps/mismatch.toml`` and ``sweeps/dac_steps.toml`` include ``signoff/pucdsm.toml`` and add nothing to CI.

The crossings, split-supply and full-scale runs below were made on the design as it stands, with OTA1 and the capacitor arrays compacted and every phase held in calibration. They simulate every analog leaf from its layout, in the project's extraction (``make layout``) that ``signoff/pucdsm.toml`` names: OTA1, OTA2, both comparators, the bias generator, the clock generator and the capacitor arrays caps1 and caps2. Only the kit's standard cells that buffer the controller's outputs stay schematic, which each run's log names in its line ``Not a sign-off. Schematic of ...``. They ran with ngspice's default sparse solver and the options ``xtrtol=7`` alone (:doc:`failures/transient_time`), and each ``mod`` run converts in the DC mode and again in the band mode. The on-resistance and mismatch sweeps were run earlier with Magic's full extraction of OTA1 and every other block on its schematic, and their ``cal`` runs read the offsets from ramps. They were not run again. The stored-code and offset-read runs simulate every leaf extracted, with the static offset reads of the ``cal`` deck. The DAC steps were run with the band capacitor Cg and its switches, the DAC half units with the bit switches sized by group, and the reference phases held off in calibration. The on-resistance, mismatch, stored-code, offset-read and DAC-step sweeps were all run before the clock generator came to hold every phase off in calibration and before OTA1 and the arrays were compacted, so their ramp reads ran with the phases switching. The phase hold moves no figure of the DAC steps deck, whose phases are static, and those sweeps were not run again. No figure comes from the model, except the model's density that the ``mod`` runs print beside the transistors'.

Crossings
---------

The specification's corners pair slow transistors with high resistors and capacitors at 1.7 V, and fast transistors with low passives at 1.9 V and -20 C. Its ranges also allow the three combinations below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 20

   * - Crossing
     - Transistors
     - avdd, dvdd
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ff_passive_high
     - ff
     - 1.9 V
     - -20 C
     - high
   * - ss_passive_low
     - ss
     - 1.7 V
     - 85 C
     - low

``make crossings`` runs each block's shortest bench once at each crossing, three at a time::

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING --at vdd=V --at temp=T --samples 0 -j 1 --out build/crossings/CROSSING/BENCH

The rows bias_startup, ota1_gain_code0 and ota1_gain_full carry their own supply or temperature, which would replace the crossing's, so every run sets the crossing's supply and temperature again with ``--at``. The ``cal`` runs add ``--at planted_mv=0`` and leave out the planted-offset runs. The target fails when a run prints none of its bench's main figures.

.. list-table::
   :header-rows: 1
   :widths: 30 30 13 13 13

   * - Bench and figure
     - Row and limit
     - ff_hot_low
     - ff_passive_high
     - ss_passive_low
   * - ``startup`` startup_us
     - bias_startup, at most 20 us
     - 0.190
     - 0.030
     - 0.310
   * - ``ota1_ac`` gain_code0_db
     - ota1_gain_code0, at least 60 dB
     - 66.77
     - 67.85
     - 68.65
   * - ``ota1_ac`` gain_full_db
     - ota1_gain_full, at least 60 dB
     - 65.18
     - 66.33
     - 67.42
   * - ``ota1_ac`` gain_cost_db
     - dac_gain_cost, at most 3 dB
     - 1.59
     - 1.53
     - 1.23
   * - ``ota1_ac`` pm_deg
     - ota1_pm, at least 55 deg
     - 63.84
     - 68.97
     - 62.28
   * - ``ota1_ac`` cmfb_pm_deg
     - ota1_cmfb_pm, at least 50 deg
     - 85.13
     - 84.54
     - 84.90
   * - ``ota2_ac`` gain_code0_db
     -
     - 65.00
     - 63.57
     - 66.52
   * - ``ota2_ac`` pm_deg
     - ota2_pm, at least 55 deg
     - 69.82
     - 71.88
     - 69.80
   * - ``ota2_ac`` cmfb_pm_deg
     - ota2_cmfb_pm, at least 50 deg
     - 87.70
     - 86.60
     - 89.13
   * - ``noise`` snr_estimate_db
     - snr_noise_stretch, at least 86 dB at tt (stretch), an estimate from ``.noise`` and kT/C without quantization noise
     - 89.95
     - 92.77
     - 89.52
   * - ``cal`` offset_before_mv
     -
     - 0.001
     - 0.000
     - 0.000
   * - ``cal`` offset_after_mv
     - offset_after, at most 1.0 mV
     - 0.001
     - 0.000
     - 0.000
   * - ``cal`` cal_clocks
     - cal_time, at most 300
     - 19
     - 19
     - 19
   * - ``cal`` cal_code
     -
     - 0
     - 0
     - 0
   * - ``cal`` lsb_mv
     - dac_lsb, 0.30 mV to 0.40 mV at tt only
     - 0.432
     - 0.293
     - 0.432
   * - ``cal`` range_margin_mv
     - cal_range, at least 0 mV
     - 13.38
     - 9.09
     - 13.39

Every block works at the three crossings and every row that applies there is met. The lowest figure against its limit is OTA1's phase margin of 62.28 deg at ss_passive_low, where the low capacitors leave the load lightest. The run prints dac_lsb as missed at all three crossings, because ``signoff sim --corner`` judges a row at the corner that it is given, but the row holds the DAC step at tt alone. Without mismatch the static read finds less than 1 uV of offset before calibration, so calibration holds code 0 after 19 clocks, and the step printed is the change that the neighbouring code makes when the deck loads it through the override. No block was changed for the crossings, so no case was added as a row.

Split supplies
--------------

avdd and dvdd come from separate pins, and nothing in the specification ties them together, so the four corners below set one supply to each end of the range. ``make crossings`` runs the whole modulator (``mod``) at each of them, with ``--at vdd=V --at dvdd=V --at temp=T``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 20

   * - Corner
     - Transistors
     - avdd, dvdd
     - Temperature
     - Resistors and capacitors
   * - ff_hot_avdd_low
     - ff
     - 1.7 V, 1.9 V
     - 85 C
     - low
   * - ff_hot_dvdd_low
     - ff
     - 1.9 V, 1.7 V
     - 85 C
     - low
   * - ss_cold_avdd_low
     - ss
     - 1.7 V, 1.9 V
     - -20 C
     - high
   * - ss_cold_dvdd_low
     - ss
     - 1.9 V, 1.7 V
     - -20 C
     - high

.. list-table::
   :header-rows: 1
   :widths: 26 18 14 14 14 14

   * - Figure
     - Row and limit
     - ff_hot_avdd_low
     - ff_hot_dvdd_low
     - ss_cold_avdd_low
     - ss_cold_dvdd_low
   * - ones_density, DC mode
     -
     - 0.7500
     - 0.7604
     - 0.7396
     - 0.7396
   * - ones_density_model, DC mode
     -
     - 0.7500
     - 0.7500
     - 0.7500
     - 0.7500
   * - ones_agreement, DC mode
     - model_agreement, at most 0.02
     - 0.0000
     - 0.0104
     - 0.0104
     - 0.0104
   * - ones_density, band mode
     -
     - 0.7500
     - 0.7500
     - 0.7396
     - 0.7500
   * - ones_agreement, band mode
     - model_agreement_band, at most 0.02
     - 0.0000
     - 0.0000
     - 0.0104
     - 0.0000
   * - iavdd_ua
     -
     - 363.5
     - 376.7
     - 174.5
     - 181.7
   * - idvdd_ua
     -
     - 20.9
     - 16.4
     - 14.2
     - 12.4
   * - swing_margin_mv, DC mode
     - swing, at least 0 mV
     - 152.1
     - 109.8
     - 173.2
     - 221.7
   * - swing_margin_mv, band mode
     - swing, at least 0 mV
     - 105.3
     - 207.5
     - 173.5
     - 172.7
   * - x1_transient_margin_mv, DC mode
     - x1_transient_margin, at least 0 mV
     - 106.8
     - 65.3
     - 92.8
     - 139.3
   * - x1_transient_margin_mv, band mode
     - x1_transient_margin, at least 0 mV
     - 64.5
     - 160.8
     - 95.2
     - 93.7
   * - kick_mv, DC mode
     - plan's budget 400 mV
     - 245.3
     - 240.5
     - 304.4
     - 295.2
   * - kick_mv, band mode
     - plan's budget 400 mV
     - 244.4
     - 232.0
     - 301.1
     - 290.8
   * - code_moves
     - code_hold, 0
     - 0
     - 0
     - 0
     - 0

Every row that applies is met at each split, in both modes. The case to watch was ff, 85 C, avdd at 1.7 V and dvdd at 1.9 V, where the switch drivers' edges are fastest against the slowest analog supply. An early run of that case, with every leaf but OTA1 on its schematic, left OTA1's outputs 16.9 mV inside the swing limits during a phase-2 kick. Here the least transient margin of the four splits is 64.5 mV, in the band mode at that corner, and 65.3 mV in the DC mode at ff_hot_dvdd_low, so no circuit was changed. The earlier run of these splits, on the design before the phase hold in calibration and the compaction of OTA1 and the arrays, left at least 127.2 mV. Both changes move the trajectory after calibration, as the section on the swing margin at ss_hot shows for the phase hold, so the counted window holds other steps of the loop's pattern. The runs were not repeated one change at a time, so the fall is not split between the two. One count of the 96 counted clocks is 0.0104, which is the largest difference from the ideal density and from the model.

Full scale
----------

``make full-scale`` runs the whole modulator (``mod``) at +0.85 and -0.85 of full scale at ss_cold and ss_hot, in both modes, three at a time::

    signoff sim sweeps/crossings.toml mod --corner CORNER --at input_fraction=F --samples 0 -j 1 --out build/full-scale/CORNER/F

The ones density is compared with (1 + F) / 2, and one count in the 96 counted clocks is 0.0104. The swing margin is taken on the settled outputs of both integrators at the end of each phase, the transient margin on OTA1's outputs at every time point of the counted window, and the kick is the largest excursion of an OTA1 output in phase 2 beyond its values at the start and end of the phase.

.. list-table::
   :header-rows: 1
   :widths: 26 14 15 15 15 15

   * - Figure
     - Limit
     - ss_cold, +0.85
     - ss_cold, -0.85
     - ss_hot, +0.85
     - ss_hot, -0.85
   * - ones_density, DC mode
     -
     - 0.9271
     - 0.0729
     - 0.9271
     - 0.0729
   * - ones_density_ideal
     -
     - 0.925
     - 0.075
     - 0.925
     - 0.075
   * - ones_density_difference, DC mode
     -
     - +0.0021
     - -0.0021
     - +0.0021
     - -0.0021
   * - ones_density_model, DC mode
     -
     - 0.9271
     - 0.0729
     - 0.9271
     - 0.0729
   * - ones_density, band mode
     -
     - 0.9271
     - 0.0833
     - 0.9271
     - 0.0729
   * - ones_density_model, band mode
     -
     - 0.9271
     - 0.0833
     - 0.9271
     - 0.0833
   * - swing_margin_mv, DC mode (swing row)
     - at least 0 mV
     - 74.2
     - 101.7
     - 107.7
     - 104.1
   * - swing_margin_mv, band mode (swing row)
     - at least 0 mV
     - 80.4
     - 82.5
     - 114.1
     - 134.1
   * - x1_transient_margin_mv, DC mode (x1_transient_margin row)
     - at least 0 mV
     - 54.9
     - 79.2
     - 104.3
     - 100.9
   * - x1_transient_margin_mv, band mode (x1_transient_margin row)
     - at least 0 mV
     - 53.3
     - 54.0
     - 110.8
     - 130.9
   * - kick_mv, DC mode
     - plan's budget 400 mV
     - 374.0
     - 375.9
     - 336.6
     - 336.7
   * - kick_mv, band mode
     - plan's budget 400 mV
     - 370.3
     - 372.5
     - 333.4
     - 333.1
   * - kick_recovery_ns, both modes
     -
     - 0
     - 0
     - 0
     - 0
   * - code_moves, both modes (code_hold row)
     - 0
     - 0
     - 0
     - 0
     - 0

The modulator converts at both ends of the accepted input range at both slow corners in both modes, within one count of the ideal density, and neither integrator leaves its swing. The largest kick, 375.9 mV at ss_cold and -0.85 in the DC mode, stays under the plan's budget of 400 mV. OTA1's outputs stay at least 53.3 mV inside the swing limits at every time point of every run, the least at ss_cold and +0.85 in the band mode, so a kick recovery time of 0 ns means that no output left the swing at all. The smallest settled swing margin is 74.2 mV, at ss_cold and +0.85 in the DC mode. The earlier full-scale runs, on the design before the phase hold in calibration and the compaction, converted in the DC mode alone and gave a largest kick of 381.4 mV and a least transient margin of 64.5 mV, both at ss_cold and +0.85. With the tall OTA1 and the phase hold, the same DC-mode run gave a kick of 373.6 mV, and the compacted OTA1 with its two more load units a side gives 374.0 mV (:doc:`failures/ota1_compact_layout`). The ones_typ, ones_corners and ones_band rows are printed as missed in these runs because they compare the density with 0.75, which holds at +0.5 of full scale only.

Swing margin at ss_hot
----------------------

The swing row's figure at ss_hot fell from 198.2 mV in the CI run of ca1ae3a to 152.8 mV in the CI run of 4dc8392, when the clock generator came to hold every phase off in calibration. ``signoff sim signoff/pucdsm.toml mod --corner ss_hot --samples 0 -j 1`` on each of the two commits gave the same figures again, 198.16 mV and 152.82 mV, and their waveforms place the change. Every leaf is the project's extraction in both runs.

The two runs release ``int_reset`` at the same instant and follow the same trajectory. At the end of each clock from the release, OTA1's and OTA2's differential outputs agree within 1 mV for 62 clocks. Both reach 0.499 V of differential output on OTA1 at the third clock after the release, before the counted window starts 16 clocks after it. The common modes differ a little, since the CMFB of OTA1 held its charge through the search in the later run. OTA1's output common mode lies about 4 mV lower and OTA2's about 8 mV lower at the release, and OTA2's differential output drifts apart by up to 0.9 mV in those 62 clocks.

At the 62nd clock OTA2's differential output was -2.3 mV in the later run and -1.4 mV in the earlier one, both within a few millivolts of the quantizer's decision level, and the quantizer decided 0 in the first and 1 in the second. From there the two runs follow different patterns of the same loop at +0.5 of full scale. The later run's pattern brings OTA1's differential output back to 0.497 V inside the counted window, where x1p reaches 1.147 V, 152.8 mV below avdd less the 0.4 V limit. The earlier run's window held excursions up to 0.399 V only. The swing that the loop needs was the same in both runs, and the earlier window did not include its largest step. The full-scale runs hold OTA1's outputs at +-0.85 of full scale, where the excursions are largest.

Switch on-resistance
--------------------

``make ron`` runs ``benches/ron.sp`` at ss_cold and at the three crossings. The bench copies each size pair of transmission gate in the circuits, holds its gates at the rails of dvdd, and sweeps the passed voltage from 0.4 V to 1.4 V with 1 mV across the gate. The DAC bit gates are also swept over the voltages that they pass in use, the folding node from avdd - 0.25 V to avdd - 0.05 V.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Gate type, largest kOhm from 0.4 V to 1.4 V
     - ss_cold
     - ff_hot_low
     - ff_passive_high
     - ss_passive_low
   * - input sampling (OTA1 input, reference, VCM top plate)
     - 1.74
     - 0.96
     - 0.68
     - 1.41
   * - summing (top plates to the summing nodes)
     - 0.85
     - 0.48
     - 0.34
     - 0.69
   * - ci_series (in series with Ci1)
     - 0.67
     - 0.38
     - 0.27
     - 0.55
   * - cmfb (CMFB, reset, calibration, short, every OTA2 switch)
     - 3.74
     - 2.01
     - 1.43
     - 3.00
   * - dac_bit, regular threshold
     - 656.8
     - 13.3
     - 15.9
     - 50.3
   * - dac_bit in use, avdd - 0.25 V to avdd - 0.05 V
     - 7.66
     - 5.05
     - 4.40
     - 6.90

Every gate that passes mid-rail voltages stays under the 5 kOhm of the settling budget at every corner run, with 3.74 kOhm at ss_cold as the largest. The DAC bit gates use regular-threshold devices and pass only the folding-node voltage near avdd, so the 5 kOhm budget of mid-rail gates does not apply to them, and from 0.4 V to 1.4 V they barely conduct at ss_cold. In use they reach 7.66 kOhm at ss_cold. They carry the DAC's DC current of at most 4 uA (sixteen units of 0.25 uA) and switch only when the code moves, so their largest drop is about 31 mV, which the cal runs' DAC step and range already include.

Mismatch
--------

``make mismatch`` runs two benches of ``sweeps/mismatch.toml`` with the kit's mismatch models and fixed seeds. The ``offset`` bench finds OTA1's input offset and its DAC range in each direction from operating points in the calibration configuration, with the outputs fed back to the calibration inputs, in 200 samples at each of tt, ss_cold and ff_cold. The ``cal_mismatch`` bench is the full ``cal`` deck, with the comparator on transistors and the controller co-simulated, in 10 samples at ss_cold. ``python3 -m measure.mismatch`` summarises both, and the target fails when a sample is absent or a figure was not printed::

    signoff sim sweeps/mismatch.toml offset --corner tt,ss_cold,ff_cold --samples 200 -j 4 --out build/mismatch/offset
    signoff sim sweeps/mismatch.toml cal_mismatch --corner ss_cold --samples 10 -j 4 --out build/mismatch/cal

The range margin of a sample is the DAC range on the side that cancels its offset, less the offset's magnitude, and the DAC step is that range over the 31 steps.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 18 14 16 16

   * - Corner
     - Offset mean
     - Offset sigma
     - Largest offset (sample)
     - DAC step mean
     - Least DAC step (sample)
     - Least range margin (sample)
   * - tt
     - -0.008 mV
     - 0.921 mV
     - 2.802 mV (49)
     - 0.343 mV
     - 0.316 mV (26)
     - 7.901 mV (49)
   * - ss_cold
     - -0.008 mV
     - 0.922 mV
     - 2.818 mV (49)
     - 0.279 mV
     - 0.252 mV (122)
     - 5.928 mV (49)
   * - ff_cold
     - -0.008 mV
     - 0.923 mV
     - 2.801 mV (49)
     - 0.321 mV
     - 0.296 mV (26)
     - 7.242 mV (49)

No sample of the 600 lies out of the DAC's range. The step is smallest when cold, and the least margin, 5.93 mV at ss_cold, is more than twice the largest offset.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 16 14

   * - Sample at ss_cold
     - Offset before calibration
     - Offset after calibration
     - cal_clocks
     - Code
   * - 1
     - -1.666 mV
     - 0.103 mV
     - 59
     - -6
   * - 2
     - 1.009 mV
     - -0.101 mV
     - 43
     - +4
   * - 3
     - -1.232 mV
     - 0.266 mV
     - 51
     - -5
   * - 4
     - 0.955 mV
     - 0.096 mV
     - 35
     - +3
   * - 5
     - -0.518 mV
     - 0.073 mV
     - 27
     - -2
   * - 6
     - -1.832 mV
     - 0.132 mV
     - 67
     - -7
   * - 7
     - -0.962 mV
     - 0.174 mV
     - 43
     - -4
   * - 8
     - -0.006 mV
     - 0.330 mV
     - 19
     - -1
   * - 9
     - 0.639 mV
     - 0.070 mV
     - 27
     - +2
   * - 10
     - -0.999 mV
     - 0.211 mV
     - 43
     - -4

Every sample ends within 0.330 mV of zero, against the 1.0 mV of offset_after, and within 67 clocks, against the 300 of cal_time. No sample went on ``signoff/pending``.

Stored code
-----------

Design review R10 asks what a code stored at one temperature leaves at another. ``make stored-code`` runs ``measure/stored_code.py``, which calibrates the first two mismatch samples of ``sweeps/mismatch.toml`` at tt and 27 C with the full ``cal`` deck, and then runs the deck again for each sample at -20 C and 85 C with ``read_only=1``, ``ovr_en=1`` and the sample's code on ``ovr_code``. The controller loads the code at the release of reset, and the deck reads the offset statically once with the code held. Every leaf is the project's extraction in these runs::

    signoff sim sweeps/mismatch.toml cal_mismatch --corner tt --samples 2 -j 3 --out build/stored-code/calibrate
    signoff sim sweeps/mismatch.toml cal_mismatch --corner tt --samples 2 -j 3 --at temp=-20,85 --at read_only=1 --at ovr_en=1 --at ovr_code=CODE --out build/stored-code/override_sample_N

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 20 20 20

   * - Sample
     - Offset before calibration, 27 C
     - Code
     - Offset after calibration, 27 C
     - Code loaded, -20 C
     - Code loaded, 85 C
   * - 1
     - -0.069 mV
     - -1
     - 0.279 mV
     - 0.239 mV
     - 0.340 mV
   * - 2
     - -0.962 mV
     - -3
     - 0.101 mV
     - -0.041 mV
     - 0.282 mV

The stored codes stay within 0.34 mV of zero over the temperature range, against the 1.0 mV that calibration must reach. The residual moved by about 0.06 mV for each step of the code between 27 C and 85 C, so by extrapolation a code of 11 or more could leave more than 1.0 mV at 85 C. The datasheet states this, and no row holds a stored code.

Offset reads
------------

The ``cal`` deck reads OTA1's offset before and after calibration statically. The bench sequencer stops the device clock on a falling edge, and the calibration references are closed around OTA1's outputs, so the output difference settles to the offset with its sign turned and is averaged over the last 0.4 us of four stopped periods. The code is held for eight clocks with the loop already closed and the clock running, and the last four of those periods give a third read, ``clocked_offset_after_signed_mv``. Earlier decks read the offset from a ramp of the calibration input, up and down over 16 clocks each with the clock running and OTA1 open loop, and took the mean of the two crossings (design review R9). That read costs 82 clocks a run and stays as ``make ramp-read``, which runs the deck with ``ramp_read=1`` so that each ramp read comes just before the static read of the same run, on the same sample, corner and code. Every leaf is extracted::

    signoff sim signoff/pucdsm.toml cal --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at planted_mv=-6,0,6 --at ramp_read=1 -j 7 --out build/ramp-read/corners
    signoff sim signoff/pucdsm.toml cal --corner tt --samples 0 --at planted_mv=3.0 --at ramp_read=1 -j 7 --out build/ramp-read/case
    signoff sim signoff/pucdsm.toml cal --corner tt --samples 10 --at ramp_read=1 -j 7 --out build/ramp-read/samples

``python3 -m measure.mismatch reads`` lists both reads of every run and names the runs whose reads differ by more than 0.05 mV. The sample run also repeats the runs at tt without mismatch, which gave the same figures as the corner run. These runs were made before the bench sequencer started calibration two clocks earlier and ended the ``mod`` window eight clocks sooner, which moves no read.

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 12 12 12 12

   * - Corner and planted offset
     - Code
     - Static before (mV)
     - Ramp before (mV)
     - Static after (mV)
     - Clocked after (mV)
     - Ramp after (mV)
   * - tt, -6 mV
     - -18
     - -5.997
     - -5.922
     - 0.170
     - 0.182
     - 0.264
   * - tt, 0 mV
     - +1
     - -0.001
     - 0.070
     - -0.344
     - -0.345
     - -0.264
   * - tt, 6 mV
     - +18
     - 5.999
     - 6.065
     - -0.166
     - -0.181
     - -0.090
   * - tt, 3 mV (tests/cases)
     - +9
     - 3.000
     - 3.066
     - -0.090
     - -0.094
     - -0.013
   * - ss_cold, -6 mV
     - -22
     - -5.996
     - -5.935
     - 0.138
     - 0.177
     - 0.219
   * - ss_cold, 0 mV
     - +1
     - 0.003
     - 0.060
     - -0.279
     - -0.281
     - -0.267
   * - ss_cold, 6 mV
     - +22
     - 5.998
     - 6.050
     - -0.137
     - -0.170
     - -0.160
   * - ss_hot, -6 mV
     - -17
     - -5.996
     - -5.823
     - 0.346
     - 0.362
     - 0.490
   * - ss_hot, 0 mV
     - +1
     - 0.000
     - 0.183
     - -0.379
     - -0.380
     - -0.180
   * - ss_hot, 6 mV
     - +16
     - 6.000
     - 6.169
     - 0.030
     - 0.015
     - 0.212
   * - ff_cold, -6 mV
     - -19
     - -5.997
     - -5.982
     - 0.121
     - 0.145
     - 0.094
   * - ff_cold, 0 mV
     - -1
     - -0.001
     - -0.026
     - 0.324
     - 0.326
     - 0.271
   * - ff_cold, 6 mV
     - +19
     - 5.998
     - 5.960
     - -0.116
     - -0.132
     - -0.136

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 12 12 12 12

   * - Sample at tt
     - Code
     - Static before (mV)
     - Ramp before (mV)
     - Static after (mV)
     - Clocked after (mV)
     - Ramp after (mV)
   * - 1
     - -1
     - -0.067
     - -0.009
     - 0.282
     - 0.284
     - 0.334
   * - 2
     - -3
     - -0.961
     - -1.043
     - 0.108
     - 0.110
     - 0.179
   * - 3
     - +5
     - 1.466
     - 1.341
     - -0.163
     - -0.167
     - -0.097
   * - 4
     - -2
     - -0.519
     - -0.440
     - 0.168
     - 0.169
     - 0.243
   * - 5
     - -2
     - -0.471
     - -0.377
     - 0.244
     - 0.244
     - 0.319
   * - 6
     - -3
     - -0.749
     - -0.770
     - 0.290
     - 0.290
     - 0.328
   * - 7
     - -3
     - -0.695
     - -0.703
     - 0.335
     - 0.341
     - 0.380
   * - 8
     - -3
     - -0.907
     - -0.882
     - 0.101
     - 0.098
     - 0.191
   * - 9
     - -3
     - -0.726
     - -0.713
     - 0.298
     - 0.300
     - 0.371
   * - 10
     - +1
     - 0.226
     - 0.277
     - -0.105
     - -0.108
     - -0.041

Both reads find a planted offset. Against the run without one at the same corner, the static read gives 5.996 mV to 6.000 mV for 6 mV of either sign at every corner and 3.001 mV for the 3 mV case of ``tests/cases``, and the ramp read gives 5.955 mV to 6.005 mV and 2.995 mV.

The two reads still differ by more than 0.05 mV in most runs. Before calibration the difference follows the corner and not the sign of the offset. The ramp read lies above the static one by 0.066 mV to 0.075 mV at tt, 0.052 mV to 0.061 mV at ss_cold and 0.169 mV to 0.182 mV at ss_hot, and between 0.038 mV below and 0.016 mV above it at ff_cold. After calibration the difference lies between -0.052 mV and +0.199 mV, largest at ss_hot again. In the mismatch samples at tt it lies between -0.124 mV and +0.094 mV before calibration and between +0.038 mV and +0.090 mV after. Three findings place it.

- The clocked read, with the loop closed and the clock running, lies within 0.04 mV of the static read in every run, and within 0.007 mV where the code is 5 or less. Switching alone does not make the difference.
- On the schematic (``--schematic``, tt, -6 mV planted, ``ramp_read=1``) the two reads before calibration were -5.9977 mV and -5.9988 mV, 0.001 mV apart, and 0.040 mV apart after it at code -18. The extracted layout adds the rest.
- The difference appears where OTA1 runs open loop with the clock running, as it does in the ramp read and in calibration. Calibration sees it too. At ss_hot with no offset planted, the static read before calibration is 0.000 mV and the ramp read 0.183 mV, and calibration took code +1, the sign of the ramp read, which leaves 0.379 mV by the static read.

So the open-loop configuration with the clock running carries an offset of its own, up to 0.2 mV at ss_hot, which comes from the extracted layout's parasitics. Which coupling causes it was not isolated. The rows judge the static read, which is the offset that OTA1 shows closed around its feedback, as it is in conversion, and the calibration's residual by that read includes this shift. The largest static residual in these runs is 0.379 mV, against the 1.0 mV of offset_after.

DAC steps
---------

``make dac-steps`` runs ``benches/dac_steps.sp`` at tt and ss_hot without mismatch, with every leaf from the project's extraction. The deck holds OTA1 closed around its calibration inputs, as the static reads of the ``cal`` deck do, and finds its operating point at every code from 1 to 31 on each DAC, and with the half unit of the search alone. The step of code k is the input-referred offset at k less that at k - 1.

.. code-block:: sh

    signoff sim sweeps/dac_steps.toml dac_steps --corner tt,ss_hot --samples 0 -j 2 --out build/dac-steps

The first column of each corner comes from a run with every bit switch of minimum size, before the half unit was added. The second comes from the DAC as drawn now, with each bit switch as wide as its group has units.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Step (mV)
     - tt, minimum switches
     - tt, drawn
     - ss_hot, minimum switches
     - ss_hot, drawn
   * - mean over the 31 codes
     - 0.3430
     - 0.3436
     - 0.3737
     - 0.3743
   * - code 8
     - 0.3412
     - 0.3435
     - 0.3723
     - 0.3743
   * - code 16
     - 0.3327
     - 0.3435
     - 0.3647
     - 0.3744
   * - code 24
     - 0.3413
     - 0.3438
     - 0.3725
     - 0.3747
   * - smallest
     - 0.3327 (16)
     - 0.3434
     - 0.3647 (16)
     - 0.3739
   * - largest
     - 0.3442 (31)
     - 0.3443
     - 0.3748 (31)
     - 0.3749
   * - half unit, in steps
     -
     - 0.501
     -
     - 0.508

The p and n DACs give the same steps to 0.0001 mV. With minimum switches every step lay within 0.6 % of the mean except at the carries into the larger groups, which fell short by 0.5 % at 8 and 24 and by 3.0 % (tt) and 2.4 % (ss_hot) at 16. A schematic run of the same deck during design, with a configuration that was not kept, gave the same steps, so the shortfall was the circuit's and not the layout's. The units run with little drain voltage, since the folding nodes sit near avdd, so their current follows the drop across their group's switch, and the 16 units of the largest group shared one switch of the size that bit 0 has. With each switch as wide as its group, every step lies within 0.3 % of the mean. The half unit, two units in series each 10 % wider than a unit, gives 0.501 of the mean step at tt and 0.508 at ss_hot, and the schematic gives 0.494 at ss_cold and at ff_cold.

Clock coupling in the leaves
----------------------------

The macro's wiring will run the clock phases past the summing nodes and the integrator outputs. Before it is drawn, ``layout/coupling.py`` lists the coupling that the leaves hold themselves, from Magic's full extraction of OTA1 and OTA2 that ``signoff run`` wrote in the CI run (``build/signoff/ota1/netlists/ota1.spice`` and ``build/signoff/ota2/netlists/ota2.spice``)::

    python3 layout/coupling.py build/signoff/ota1/netlists/ota1.spice sump,sumn outp,outn --phases p1,p1b,p1e,p1eb,p2,p2b,p2ei,p2eib,rp,rpb,rn,rnb
    python3 layout/coupling.py build/signoff/ota2/netlists/ota2.spice sump,sumn outp,outn --phases p1s,p1sb,p1e,p1eb,p2,p2b,p2e,p2eb,rp,rpb,rn,rnb

Each figure sums every capacitance between the two nets, and the difference is the p side less the n side. The table gives the largest of each leaf. The capacitor arrays hold no phase.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Leaf and pair
     - Phase
     - p side (fF)
     - n side (fF)
     - Difference (fF)
   * - OTA1, sump and sumn
     - p2eib
     - 0.533
     - 0.533
     - -0.000
   * - OTA1, sump and sumn, largest difference
     - p2ei
     - 0.318
     - 0.325
     - -0.006
   * - OTA1, outp and outn
     - p2b
     - 0.207
     - 0.207
     - +0.000
   * - OTA2, sump and sumn
     - p2eb
     - 0.410
     - 0.493
     - -0.083
   * - OTA2, sump and sumn
     - p1eb
     - 0.147
     - 0.234
     - -0.086
   * - OTA2, outp and outn
     - p1eb
     - 0.154
     - 0.296
     - -0.142

OTA1's summing nodes see every phase alike to 0.006 fF. OTA2's see the early phases up to 0.086 fF apart, but each phase and its complement differ by nearly the same amount with opposite signs (p1e +0.082 fF and p1eb -0.086 fF, p2e +0.080 fF and p2eb -0.083 fF), so a complementary pair's edges inject at most 0.004 fF times the phase swing differentially, and the second integrator's errors are shaped by the first. The macro's figures follow, listed the same way from its own extraction.

Clock coupling in the macro
---------------------------

The macro's second drawing (``layout/pucdsm.tcl``) was listed from Magic's full extraction of the macro that ``signoff run -j 3 signoff/macro.toml`` wrote on the branch that brought it (``build/signoff/macro/netlists/pucdsm.spice``), where signoff names each inner net by its schematic path::

    python3 layout/coupling.py build/signoff/macro/netlists/pucdsm.spice x1p,x1n x2p,x2n xintegrator1_sump,xintegrator1_sumn xintegrator2_sump,xintegrator2_sumn

Each figure sums every capacitance between the two nets in the flat extraction, so it holds the leaves' own coupling beside the macro's wiring. The table gives the largest figure and the largest differences of each pair.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Pair
     - Aggressor
     - p side (fF)
     - n side (fF)
     - Difference (fF)
   * - x1p and x1n
     - strc
     - 0.392
     - 0.309
     - +0.083
   * - x1p and x1n
     - p1e
     - 0.181
     - 0.162
     - +0.019
   * - x2p and x2n
     - strq
     - 0.381
     - 0.337
     - +0.044
   * - x2p and x2n
     - p1eb
     - 0.194
     - 0.337
     - -0.142
   * - OTA1's sump and sumn
     - p2eib
     - 0.538
     - 0.537
     - +0.000
   * - OTA1's sump and sumn
     - p1e
     - 0.090
     - 0.076
     - +0.014
   * - OTA2's sump and sumn
     - p2eb
     - 0.410
     - 0.493
     - -0.083
   * - OTA2's sump and sumn
     - p1e
     - 0.249
     - 0.167
     - +0.082
   * - OTA2's sump and sumn
     - rpb
     - 0.157
     - 0.079
     - +0.078

OTA1's summing nodes see p2eib alike to 0.001 fF, and 0.533 fF of it lies inside OTA1, as the leaf's own list above shows. The differences on x2 from p1eb and on OTA2's summing nodes from the early phases are those of OTA2 alone, within 0.003 fF. The largest differences that the lists of OTA1 and OTA2 do not hold are strc into x1 (0.083 fF), where the strobe climbs to the calibration comparator beside x1's risers between vss strips, and rpb into OTA2's summing nodes (0.078 fF). The comparator's own coupling from its strobe into its inputs was not listed apart, so the share of the wiring in the first is not known. The first drawing coupled rpb 5.06 fF into x1n against 0.39 fF into x1p, and p2b 1.48 fF into OTA1's sump against 0.41 fF into sumn (:doc:`failures/macro_first_cut`).

Calibration on the macro
------------------------

``make cal-macro`` runs the ``cal`` deck's sequence on the macro (``benches/cal_macro.sp`` in ``sweeps/macro.toml``) at tt with 6 mV planted in series with one calibration input in each sign, on the project's extraction of the macro, so that the calibrated offset includes the wiring between the blocks, OTA2's sampling switches on x1 and the quantizer. It was run once on the second drawing (``signoff sim sweeps/macro.toml cal_macro --corner tt --samples 0 --at planted_mv=-6,6 -j 2``), and took 5.5 minutes of CPU for each run. The leaves' figures are those of ``signoff/calibration.toml`` in the CI run of 9c668d6, the same as in the CI run of c38b39f, since the macro places the leaves unchanged.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Planted
     - Code, macro
     - Offset after, macro (mV)
     - Code, leaves
     - Offset after, leaves (mV)
   * - -6 mV
     - -17
     - -0.154
     - -17
     - -0.161
   * - +6 mV
     - 17
     - 0.153
     - 17
     - 0.165

Both calibrations hold the same code after 155 clocks. The residual moves by 0.007 mV and 0.012 mV towards zero on the macro, about a thirtieth of the DAC step of 0.34 mV, so the wiring between the blocks shifts the calibrated offset by far less than the row's 1.0 mV.

