Crossings of the corners
========================

The specification's corners pair slow transistors with high resistors and capacitors and a 1.7 V supply, and fast transistors with low passives, 1.9 V and -20 C. Its ranges also allow the combinations below, which no corner of the sign-off configuration covers. Each block's shortest bench was run once at each of them, outside CI.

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

Runs
----

The crossings are ``[[corner]]`` entries of ``sweeps/crossings.toml``, which includes ``signoff/pucdsm.toml`` and adds nothing to CI. ``make crossings`` runs, three at a time, one command a bench and crossing::

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING --at vdd=V --at temp=T --samples 0 -j 1 --out build/crossings/CROSSING/BENCH

The rows bias_startup, ota1_gain_code0 and ota1_gain_full carry their own supply or temperature, which would replace the crossing's, so every run sets the crossing's supply and temperature again with ``--at``. The ``cal`` runs add ``--at planted_mv=0``, so that the planted-offset rows add no runs at -6 mV and +6 mV, and ``--samples 0`` leaves the mismatch rows out. Each run's deck holds ``.temp``, ``.param vdd`` and ``.param dvdd`` of its crossing and the kit's parameter files of its transistor, resistor and capacitor corner, and its ngspice log reports the analysis at the crossing's temperature. The target fails when a run prints none of its bench's main figures, and a missed row is printed and recorded here.

.. list-table::
   :header-rows: 1
   :widths: 14 40

   * - Bench
     - Blocks on transistors
   * - ``startup``
     - bias and OTA1, from all nodes at zero
   * - ``ota1_ac``
     - OTA1 in the first integrator, with the bias
   * - ``ota2_ac``
     - OTA2 with the capacitors of the second integrator, with the bias
   * - ``noise``
     - the first integrator with the bias
   * - ``cal``
     - bias, first integrator, calibration comparator (``comp``) and ``clkgen``, with the controller co-simulated in Icarus

Every block is schematic, with the estimated wire loads. OTA1 has no layout yet, so no figure below comes from an extracted netlist. Once OTA1's layout key is in ``signoff/pucdsm.toml``, ``make crossings`` runs the extracted OTA1 and must be run again.

Results
-------

Every figure that each run printed is listed, from the schematic. A row is named where the specification has one, with its limit. The figures fc and phc of ``ota2_ac`` are the crossover frequency in Hz and the loop phase there in degrees, as the range over its four loops.

.. list-table::
   :header-rows: 1
   :widths: 10 30 24 12 12 12

   * - Bench
     - Figure
     - Row and limit
     - ff_hot_low
     - ff_passive_high
     - ss_passive_low
   * - ``startup``
     - startup_us
     - bias_startup, at most 20 us
     - 0.20705
     - 0.19
     - 0.34766
   * - ``ota1_ac``
     - op_outcm_code0_v
     -
     - 0.90893
     - 0.89874
     - 0.89472
   * - ``ota1_ac``
     - op_outdiff_code0_mv
     -
     - -5.8797e-10
     - 1.1546e-10
     - -3.3551e-10
   * - ``ota1_ac``
     - op_outcm_codep31_v
     -
     - 0.92367
     - 0.90687
     - 0.90987
   * - ``ota1_ac``
     - op_outdiff_codep31_mv
     -
     - 13.405
     - 9.1992
     - 13.173
   * - ``ota1_ac``
     - op_outcm_coden31_v
     -
     - 0.92367
     - 0.90687
     - 0.90987
   * - ``ota1_ac``
     - op_outdiff_coden31_mv
     -
     - -13.405
     - -9.1992
     - -13.173
   * - ``ota1_ac``
     - op_outcm_code0_phase2_v
     -
     - 0.90912
     - 0.89873
     - 0.89502
   * - ``ota1_ac``
     - op_outdiff_code0_phase2_mv
     -
     - 4.5619e-05
     - 2.9626e-05
     - 2.8821e-05
   * - ``ota1_ac``
     - op_outcm_code0_phase1_v
     -
     - 0.90902
     - 0.89874
     - 0.89487
   * - ``ota1_ac``
     - op_outdiff_code0_phase1_mv
     -
     - 1.7038e-09
     - -2.7504e-09
     - 8.491e-10
   * - ``ota1_ac``
     - op_outcm_code0_cal_phase2_v
     -
     - 0.90893
     - 0.89874
     - 0.89472
   * - ``ota1_ac``
     - op_outdiff_code0_cal_phase2_mv
     -
     - -2.8044e-10
     - 1.1546e-10
     - -3.3551e-10
   * - ``ota1_ac``
     - op_outcm_code0_cal_phase1_v
     -
     - 0.90893
     - 0.89874
     - 0.89472
   * - ``ota1_ac``
     - op_outdiff_code0_cal_phase1_mv
     -
     - 7.7716e-11
     - -8.0291e-10
     - 1.2867e-10
   * - ``ota1_ac``
     - gain_code0_db
     - ota1_gain_code0, at least 60 dB
     - 66.741
     - 67.562
     - 68.707
   * - ``ota1_ac``
     - gain_full_db
     - ota1_gain_full, at least 60 dB
     - 65.074
     - 65.96
     - 67.418
   * - ``ota1_ac``
     - gain_cost_db
     - dac_gain_cost, at most 3 dB
     - 1.6665
     - 1.6021
     - 1.2889
   * - ``ota1_ac``
     - pm_deg
     - ota1_pm, at least 55 deg
     - 62.361
     - 68.171
     - 60.518
   * - ``ota1_ac``
     - cmfb_pm_deg
     - ota1_cmfb_pm, at least 50 deg
     - 83.687
     - 82.489
     - 83.597
   * - ``ota2_ac``
     - op_outcm_v
     -
     - 0.90609
     - 0.90411
     - 0.903
   * - ``ota2_ac``
     - op_outdiff_mv
     -
     - 1.8729e-05
     - 2.5094e-05
     - -1.5556e-05
   * - ``ota2_ac``
     - gain_code0_db
     -
     - 64.709
     - 63.178
     - 66.812
   * - ``ota2_ac``
     - fc
     -
     - 1.6951e+07 to 1.4938e+08
     - 1.2683e+07 to 9.0957e+07
     - 1.8374e+07 to 1.5208e+08
   * - ``ota2_ac``
     - phc
     -
     - -111.77 to -89.258
     - -108.89 to -89.793
     - -112.49 to -87.975
   * - ``ota2_ac``
     - pm_deg
     - ota2_pm, at least 55 deg
     - 68.232
     - 71.112
     - 67.514
   * - ``ota2_ac``
     - cmfb_pm_deg
     - ota2_cmfb_pm, at least 50 deg
     - 90.723
     - 89.799
     - 91.592
   * - ``noise``
     - op_outcm_v
     -
     - 0.90893
     - 0.89874
     - 0.89472
   * - ``noise``
     - op_outdiff_mv
     -
     - 4.8783e-10
     - -7.7949e-10
     - -1.5987e-11
   * - ``noise``
     - ktc_inband_uv
     -
     - 10.839
     - 8.0042
     - 10.839
   * - ``noise``
     - ota_inband_uv
     -
     - 4.9124
     - 4.4106
     - 4.8885
   * - ``noise``
     - ota_folded_uv
     -
     - 12.079
     - 7.8428
     - 13.479
   * - ``noise``
     - noise_bandwidth_mhz
     -
     - 74.661
     - 38.636
     - 86.942
   * - ``noise``
     - snr_estimate_db
     - snr_noise_stretch, at least 86 dB at tt (stretch)
     - 89.393
     - 92.365
     - 88.887
   * - ``cal``
     - offset_before_mv
     -
     - 0.05474
     - 0.023433
     - 0.056154
   * - ``cal``
     - offset_after_mv
     - offset_after, at most 1.0 mV
     - 0.48137
     - 0.31991
     - 0.43616
   * - ``cal``
     - offset_before_signed_mv
     -
     - 0.05474
     - 0.023433
     - 0.056154
   * - ``cal``
     - offset_after_signed_mv
     -
     - -0.48137
     - -0.31991
     - 0.43616
   * - ``cal``
     - cal_clocks
     - cal_time, at most 300
     - 18.997
     - 18.997
     - 18.997
   * - ``cal``
     - cal_code
     -
     - 1
     - 1
     - -1
   * - ``cal``
     - lsb_mv
     - dac_lsb, 0.30 mV to 0.40 mV at tt
     - 0.53611
     - 0.34334
     - 0.38
   * - ``cal``
     - range_margin_mv
     - cal_range, at least 0 mV in every mismatch sample at tt
     - 16.564
     - 10.62
     - 11.724

Every block works at the three crossings and every row is met, with one exception that is no miss. The dac_lsb row holds the input-referred DAC step to 0.30 mV to 0.40 mV at typical only, and ``signoff sim --corner`` judges it at the crossing anyway. The step is 0.536 mV at ff_hot_low and 0.380 mV at ss_passive_low, at the same supply and temperature, so the rise comes with the fast transistors. The residual after calibration stays within one step, 0.481 mV at ff_hot_low against the 1.0 mV of offset_after, and the DAC range grows with the step.

The corner runs have no mismatch, so the offset before calibration is only the systematic 0.02 mV to 0.06 mV, and calibration ends at code 1 or -1 after 19 clocks in every case. The planted-offset and mismatch cases of the ``cal`` bench and the whole modulator (``mod``, which also holds the quantizer) were not run at the crossings. No block was changed for the crossings, so no case is kept as a new row.
