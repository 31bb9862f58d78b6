Design failures
===============

Each note below records one failure found while the design was built, with its cause and fix. The last column names the run that now shows the fixed behaviour. A run of ``signoff run signoff/pucdsm.toml`` is the one that ``.ci/run`` makes, and its benches run at tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Note
     - Block
     - Device or file changed
     - Run that shows the fix
   * - :doc:`bias_core_headroom`
     - bias
     - core mirror, now pfet_01v8_lvt
     - ``startup`` at ss_cold and ss_hot (bias_startup row) in the CI run
   * - :doc:`bias_dac_ratio`
     - bias
     - DAC bias sink, now 2.2 um wide
     - ``cal`` at tt (dac_lsb row) in the CI run
   * - :doc:`bias_startup_stuck`
     - bias
     - start-up pull-up and injector
     - ``startup`` at every corner, and the planted fault ``tests/faults/bias_startup_dead.patch``, in the CI run
   * - :doc:`bridge_unknown_state`
     - benches
     - ``benches/controller.spice``, bridge thresholds at 0.9 V
     - ``cal`` at ss_cold and ff_cold and ``mod`` at ff_cold in the CI run
   * - :doc:`calibration_clocked_offset`
     - clkgen
     - reference driver enables, now a NOR of the decision and ``cal_mode``, and the non-overlap nors, which hold every phase off in calibration
     - ``cal`` at every corner, in ten samples and with 6 mV planted (residual_half_step rows) in the CI run
   * - :doc:`calibration_dither`
     - ota1, controller
     - DAC half units and the search in ``rtl/pucdsm_ctrl.sv``
     - ``cal`` at every corner and with 6 mV planted (residual_half_step rows) in the CI run
   * - :doc:`calibration_strobe_runt`
     - clkgen
     - calibration strobe flip-flop and gate, both on the buffered clock
     - ``cal`` at every corner (cal_time and offset_after rows) in the CI run
   * - :doc:`capacitor_array_drawing`
     - caps1, caps2
     - ``layout/arrays.tcl``, units made at heights of their own, 0.4 um between the tracks of a shared gap, metal1 lines spread
     - ``signoff run -j 2 signoff/capacitors.toml`` (DRC, LVS, wiring and capacitor_ratios row)
   * - :doc:`capacitor_substrate`
     - caps1, caps2
     - substrate tap in ``layout/caps1.tcl`` and ``layout/caps2.tcl``
     - every bench that simulates integ1 or integ2 in the CI run
   * - :doc:`capacitor_wiring_ratio`
     - caps1, caps2
     - track order, trunk order and pitch in ``layout/caps1.tcl`` and ``layout/caps2.tcl``, ``track_order`` in ``layout/rows.tcl``
     - ``capacitors`` at every corner (capacitor_ratios row) in ``signoff run signoff/capacitors.toml``
   * - :doc:`clkgen_wiring`
     - clkgen
     - local trunks and shared tracks in ``layout/rows.tcl``, rows redrawn in ``layout/clkgen.tcl``
     - ``signoff/clkgen.toml`` (clock_gap row) and the CPU table of the README, in the CI run
   * - :doc:`cmfb_replica`
     - ota1, ota2
     - OTA1's CMFB reference replica, and OTA2's mirrors built of unit fingers
     - ``ota1_ac`` and ``ota2_ac`` at every corner, which print the output common mode, in the CI run
   * - :doc:`comparator_layout_offset`
     - comp
     - input pair in four units a side and tail in two, ``layout/comp.tcl``, mirrored devices, trunks and tracks in ``layout/rows.tcl``
     - ``comp`` at every corner (comp_decision row) in ``signoff run signoff/comp.toml``
   * - :doc:`comparator_memory`
     - comp
     - two inverters on each latch node before the SR latch
     - ``cal`` at every corner, whose last steps resolve inputs of one DAC step, in the CI run
   * - :doc:`comparator_offset`
     - comp
     - input pair, now W = 8 um, L = 0.5 um, lvt
     - the eight-seed runs of the design were not kept, and no bench of the CI run measures the comparator's offset alone
   * - :doc:`cosim_output_width`
     - benches
     - ``benches/bench_cosim.sv`` and ``benches/controller.spice``, cal_code kept inside the wrapper
     - every ``cal`` and ``mod`` run in the CI run
   * - :doc:`cosim_one_icarus`
     - benches
     - ``benches/bench_cosim.sv``, one wrapper for the controller and the sequencer
     - every ``cal`` and ``mod`` run
   * - :doc:`cosim_vector_order`
     - benches
     - ``benches/bench_cosim.sv``, ascending port ranges
     - every ``cal`` and ``mod`` run
   * - :doc:`dac_step`
     - ota1
     - DAC diode of eight units, wider input devices
     - ``cal`` at tt (dac_lsb row) in the CI run
   * - :doc:`macro_first_cut`
     - pucdsm
     - the first drawing of the macro, taken out again
     - none yet, the second drawing is open
   * - :doc:`model_bench_race`
     - model bench
     - input on the rising edge, bits read a quarter clock after it, in ``benches/model_bench.sv``
     - ``model`` at every corner in the CI run
   * - :doc:`noise_bandwidth`
     - benches
     - ``benches/noise.sp``, bandwidth from the output noise spectrum
     - ``noise`` at tt (snr_noise_stretch row) in the CI run
   * - :doc:`ota1_cascode_headroom`
     - ota1
     - PMOS cascodes, now pfet_01v8_lvt
     - ``ota1_ac`` at ss_cold and ss_hot (ota1_gain rows) in the CI run
   * - :doc:`ota1_compact_layout`
     - ota1
     - top capacitor row with its pins up, inverters below the DAC array, two more load units a side, in ``layout/ota1.tcl`` and ``circuits/ota1.spice``
     - ``signoff run signoff/ota1.toml`` (drc and pex), and ``mod`` at ss_cold and +0.85 of full scale (kick_mv)
   * - :doc:`ota1_flicker`
     - ota1
     - NMOS sinks, now 40 um by 6 um a side, and Cc of 200 fF
     - ``noise`` at tt, and ``ota1_ac`` (ota1_cmfb_pm row) at every corner, in the CI run
   * - :doc:`ota1_gain`
     - ota1
     - PMOS cascodes, now W = 48 um, L = 1 um
     - ``ota1_ac`` at every corner (ota1_gain and ota1_pm rows) in the CI run
   * - :doc:`ota2_cascode_bias`
     - ota2
     - cascode bias diodes
     - ``ota2_ac`` at every corner in the CI run
   * - :doc:`ota2_cmfb_loop_probe`
     - benches
     - ``benches/ota2_ac.sp``, CMFB loop opened by current injection
     - ``ota2_ac`` at every corner (ota2_pm row) in ``signoff run signoff/ota2.toml``
   * - :doc:`ota2_swing_gain`
     - ota2
     - loads and cascodes, cascode bias, 100 fF on each output
     - ``ota2_ac`` at every corner (ota2_pm row) and ``mod`` at ss_hot (swing row) in the CI run
   * - :doc:`quantizer_strobe`
     - clkgen
     - one-edge non-overlap delays, strobe from the non-overlap gate
     - ``mod`` at every corner (ones rows) in the CI run
   * - :doc:`static_read_cosim`
     - benches
     - ``benches/bench_sequencer.sv`` and ``benches/cal.sp``, reads with the device clock stopped
     - ``cal`` at every corner, and the planted-offset case of ``make test``, in the CI run
   * - :doc:`static_read_common_mode`
     - benches
     - ``benches/cal.sp``, CMFB node held at the operating point, and the code held in the closed loop
     - ``cal`` at every corner, and ``make ramp-read``, recorded in ``doc/sweeps.rst``
   * - :doc:`switch_on_resistance`
     - ota2
     - transmission gates, now 2 um and 4 um wide
     - ``make ron`` at ss_cold and the crossings, recorded in ``doc/design_review.rst``
   * - :doc:`transient_time`
     - benches, options
     - print step of 20 ns, ``xtrtol=7`` in ``signoff/pucdsm.toml``, ``layout/extract.tcl`` and ``layout/netlist.py`` for the simulated OTA1, the model in Verilator
     - the CPU table of the README, from the CI run

.. toctree::
   :hidden:

   bias_core_headroom
   bias_dac_ratio
   bias_startup_stuck
   bridge_unknown_state
   calibration_clocked_offset
   calibration_dither
   calibration_strobe_runt
   capacitor_array_drawing
   capacitor_substrate
   capacitor_wiring_ratio
   clkgen_wiring
   cmfb_replica
   comparator_layout_offset
   comparator_memory
   comparator_offset
   cosim_one_icarus
   cosim_output_width
   cosim_vector_order
   dac_step
   macro_first_cut
   model_bench_race
   noise_bandwidth
   ota1_cascode_headroom
   ota1_compact_layout
   ota1_flicker
   ota1_gain
   ota2_cascode_bias
   ota2_cmfb_loop_probe
   ota2_swing_gain
   quantizer_strobe
   static_read_common_mode
   static_read_cosim
   switch_on_resistance
   transient_time
