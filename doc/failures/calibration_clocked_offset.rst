Calibration clocked offset
==========================

Calibration decides on OTA1's outputs integrating open loop with the clock running, while the rows read the offset statically, with the clock stopped and OTA1 closed around the bench's feedback. The two differed by up to 0.18 mV at ss_hot, half a DAC step, so the half-step decision could hold the wrong code.

Reads before calibration from ramps and statically (``signoff sim`` of ``cal`` at ss_hot with ``ramp_read=1`` and ``read_only=1``, no mismatch, temporary configurations in a scratch copy of the project that chose which cells were simulated from their extraction) placed the difference. The table gives the ramp read less the static read.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Cells from their extraction
     - Before the fix (mV)
     - After the fix (mV)
   * - none
     - -0.009
     - not run
   * - clkgen
     - -0.008
     - not run
   * - caps1
     - 0.126
     - -0.011
   * - ota1
     - 0.062
     - 0.043
   * - every cell, with clkgen from its schematic after the fix
     - 0.182
     - 0.045

With the clock running in calibration, Cs1's bottom plates went from the input to a reference in every phase 2. The cal deck holds the quantizer's decision still, as the quantizer does once OTA2 saturates, so the p side's plates swung down by 0.5 V and the n side's up by 0.5 V, and their top plates floated with them. The extracted caps1 couples those plates into the summing nodes (15.4 fF from each top plate) and into Ci1's floating bottom plates (14.2 fF from each plate), and OTA1 rectifies the opposite kicks of the two sides into an offset that the static read does not see. Removing the couplings from the top plates to the summing nodes took the caps1 figure from 0.126 mV to 0.072 mV, and removing those to Ci1's bottom plates took it to 0.042 mV.

The clock generator now holds rp and rn low while ``cal_mode`` is high. A NOR of the decision and ``cal_mode`` drives each reference driver's enable, so Cs1's bottom plates stay at the input through calibration and neither plate swings. Conversion is unchanged. The rest of the difference, 0.045 mV at ss_hot, comes from OTA1's own extraction. Removing every coupling between OTA1's outputs, summing nodes or Ci1's plates and any other net moved it by less than 0.01 mV, so it is not a coupling of those nodes, and its cause was not isolated. The runs after the fix used the clock generator's schematic with the two NOR gates. The drawn clock generator with them is in the CI run.

That left the half-step row missed at ss_cold with -6 mV planted, 0.576 of a step in the CI run of ca1ae3a. The clock generator now holds every phase off while ``cal_mode`` is high. Both non-overlap nors take ``cal_mode`` as a third input, so neither side of the core, its delay chains or any phase driver moves in calibration, and the calibration strobe takes the buffered clock, which still runs (:doc:`calibration_strobe_runt`). OTA1 then integrates its offset with no switch moving, and the comparator decides on the offset that the static read sees. The SC CMFB holds its charge on Cc through the search, as it does between refreshes, and runs again once ``cal_mode`` falls. The gates of p1s, p2ei, rp and rn by ``cal_mode`` stay, though the held core already keeps those phases low.

With the hold, ``signoff run -j 3 signoff/calibration.toml`` met both planted-offset rows at every corner and sign. The largest residual was 0.498 of a step at tt with 6 mV planted, where 6 mV lies 17.5 steps from zero, and 0.488 at ss_cold with -6 mV. In the ten mismatch samples at tt (``signoff sim signoff/pucdsm.toml cal --corner tt --samples 10``) the largest residual was 0.475 of a step. Every cell was the project's extraction in these runs.
