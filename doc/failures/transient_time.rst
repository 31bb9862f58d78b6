Transient run time
==================

The first calibration deck took 29 s of CPU for each microsecond. Two causes were found. A transient without a maximum step takes the print step as its limit, which was 1 ns, so the print step is now 20 ns. ngspice lowers trtol to 1 when XSPICE devices are present, so the options set xtrtol = 7.

A third change was undone later. OTA1's units that share all four nets had been merged into one instance with the units as fingers. The layout draws each unit as its own device, so the schematic lists them again.

With Magic's full extraction of OTA1 in every run, a clean ``.ci/run`` took 35.1 minutes on eight cores and 178.6 CPU minutes, over both budgets. That netlist has 295 transistors, of which 60 are shorted dummies, and 1772 capacitances with 4094 fF in all among only 84 nets, so OTA1's part of the matrix is nearly full. The cal and mod runs of ``signoff/pucdsm.toml`` now simulate the project's extraction (``make layout``), which Magic makes from the flattened layout without the capacitances under 0.2 fF, and from which ``layout/netlist.py`` drops the transistors whose four terminals are on one net and sorts the capacitances by their nets. Magic writes the capacitances in an order that changes from run to run, which moved the swing margin of one mod run at tt from 239.1 mV to 210.6 mV by round-off, so the sorted order keeps the runs repeatable. It holds 692 capacitances with 3999 fF, 97.7 % of the full total, and 235 transistors. ``signoff/ota1.toml`` still signs off OTA1 on Magic's full extraction.

The planted-offset test reads only the offset before calibration, so it now sets ``read_only=1``, which stops the cal deck after its first read. Its two runs took 119 s of CPU in the last CI run against 408 s in the run before. With both changes the clean ``.ci/run`` took 23.5 minutes on eight cores and 131.0 CPU minutes, and the README gives its CPU time per bench and corner.

The same decks at tt (``signoff sim signoff/pucdsm.toml BENCH --corner tt --samples 0 -j 1``, one or two runs on the machine at a time) compare as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Full extraction
     - Project's extraction
   * - ``cal`` CPU time
     - 230 s
     - 158 s
   * - ``mod`` CPU time
     - 386 s
     - 345 s
   * - ``cal`` offset_after_mv
     - 0.34151
     - 0.34142
   * - ``cal`` lsb_mv
     - 0.33262
     - 0.33266
   * - ``ota1_ac`` gain_code0_db
     - 70.635
     - 70.635
   * - ``ota1_ac`` pm_deg
     - 63.203
     - 63.169
   * - ``ota1_ac`` cmfb_pm_deg
     - 83.879
     - 83.813
   * - ``mod`` swing_margin_mv
     - 217.2
     - 239.1
   * - ``mod`` cal_code
     - -1
     - +1

The offset before calibration is 0.009 mV at tt, so the last decision of the calibration is taken on almost no signal and either code is correct. The swing margin differs with the code that the run holds.

Once every leaf was drawn, the same decks grew slower again. The extracted clock generator alone holds 669 capacitances with 2.26 pF in all among its 202 transistors, where its schematic had 27 estimated loads. One ``cal`` run at tt that stops after its first offset read (``--at planted_mv=0 --at read_only=1``) took 96.5 s of CPU with every leaf extracted and 64.7 s with the clock generator on its schematic, and one whole ``mod`` run at tt took 544 s against the 282 s of the last CI run with only OTA1 drawn. These runs shared the machine with up to eight others, so each figure may be a little high.

KLU was tried on the ``cal`` and ``mod`` decks and taken out again. It took the same read-only ``cal`` run to 81.1 s, but in the CI run of commit 2b825cc the ``cal`` run at ss_cold stopped with "tran simulation(s) aborted", and the runs at tt sample 10 and at ss_cold with -6 mV planted had not finished after 60 minutes. With the default sparse solver, and with the device bypass below, ``signoff sim signoff/pucdsm.toml cal --corner ss_cold --samples 0 -j 3`` ran all three cases to the end in 1597 s of CPU (offset_after 0.320 mV, cal_time 19 clocks, and 0.205 mV and 0.042 mV with 6 mV planted of each sign).

The option ``bypass=1``, with which ngspice skips the model evaluation of a device whose terminal voltages have not moved since the last iteration, was tried and taken out again. Two read-only ``cal`` runs at tt made side by side took 76.6 s of analysis time with it and 90.1 s without it, and read offsets of 0.053 mV and 0.072 mV. But with it the ``startup`` deck at the crossing ff_passive_high (ff, 1.9 V, -20 C, high resistors and capacitors) found an operating point with 1.35 mA in the bias generator's tail reference, where the same deck without it finds 7.29 uA, and the start-up row could not be judged. A bypass that can settle on a wrong operating point has no place in a start-up check, so the options keep ``xtrtol=7`` alone.

Most of what is left was the clock generator's wiring. The same read-only run, with the bypass, took 50.2 s with the clock generator's 669 capacitances taken out and 89.0 s with them, run beside each other, and its accepted timepoints fell from 8221 to 5951. Saved at every timepoint, the run shows why. With the wiring in, about half of each clock's 176 timepoints fall 10 ns to 40 ns after a clock edge, where the delay chains of L = 1.1 um and 1.2 um devices charge 40 fF to 80 fF of wire each, and without it the same transitions end within 10 ns. Grounding the clock generator's coupling capacitances, which would have kept its total, gave 84.8 s and was not adopted. Reading the offset faster was tried as well, with each ramp in 8 clocks instead of 16, and read 3.071 mV for a planted 3 mV where 16 clocks read 3.051 mV, and -0.100 mV for none where 16 clocks read 0.053 mV, so the ramps keep their 16 clocks.

The clock generator was then redrawn with local trunks (:doc:`clkgen_wiring`), which took its wiring from 2294 fF to 878 fF in Magic's full extraction. The read-only ``cal`` run at tt took 69.5 s of CPU with it and 131.1 s with the first drawing, both with the bypass, the first alone on the machine and the second beside one other run.

The model's conversion runs moved from Icarus to Verilator. Each corner now builds the model once, with its parameters in ``model_parameters.svh`` and the seed given at run time, and one record of 2^16 points takes about 0.2 s where Icarus took 4 s. One whole ``model`` bench at tt with its four characterisation decks (``signoff sim``, with the bypass then in the options) took 36 s of CPU and gave a peak SNDR of 82.39 dB, where the last run in Icarus gave 82.32 dB. In the CI run the model gave 82.46 dB at tt. The records are not bit for bit the same, because the two simulators round the clock period and the sine differently, and a chaotic loop soon follows its own path.

The CI run of commit e92d001, with all of this and without the bypass, took 33.1 minutes on eight cores and 175.7 CPU minutes, of which the ngspice runs took 9903 s and the 22 ``cal`` runs 7271 s. That is still over the budgets of 30 minutes and 150 CPU minutes, and stands in ``signoff/pending``. Shorter delay devices in the clock generator were tried as well, with L = 0.5 um and 0.45 um in place of 1.2 um and 1.1 um in the schematic and the layout. The gap fell to 1.80 ns at ff_cold and 2.35 ns at tt (``signoff sim signoff/clkgen.toml clkgen``), but the read-only ``cal`` run at tt took 59.8 s of analysis time against 64.3 s with the drawn lengths, run side by side, so the lengths were kept. Each ``cal`` run simulates about 110 clocks without a planted offset and about 280 with 6 mV, of which the two offset reads take 82. Reads with ramps of 8 clocks would save about 17 % of the clocks but read up to 0.15 mV wrong, as above, and the linear search of the code is the specification's, so the clocks stay and the time per clock is what is left to cut.

The offsets are now read statically (:doc:`static_read_cosim`), which took the 82 ramp clocks out of every ``cal`` run. A ``cal`` run at tt without a planted offset simulates about 45 clocks, of which eight have the clock stopped, and one with 6 mV planted about 180. Three more options were tried on the new deck and not kept.

- Gear integration (``method=gear``) was slower. The ``cal`` run at tt without an offset had taken 186 s of CPU when it was stopped, where the trapezoidal rule took 95 s beside it.
- ``xtrtol=15`` took the same run from 6333 to 4097 time points and from 95 s to 50 s, and the run at ss_hot with -6 mV planted from 274 s to 172 s with the same code and an offset after calibration of -0.027 mV against -0.026 mV. But the ``mod`` run at tt gave a swing margin of 91.6 mV against 288.8 mV and a transient margin of 37.4 mV against 237.9 mV, so the tolerance stays at 7.
- ``rshunt=1e12`` took the operating point of the ``cal`` deck from 9.5 s to 2.3 s, where ngspice otherwise needs true gmin stepping, but the first 8 us of the transient from 24.8 s to 29.4 s, so it was not kept. ``itl4`` changed no iteration count.

ngspice's CPU time depends on how busy the machine is. Eight copies of the ``cal`` run at tt without an offset, started at once, took 84 s to 103 s each, and one alone 76 s to 81 s. The ``mod`` run at tt took 340 s beside three other runs, and 530 s and 513 s in the two CI runs below, which keep every core busy.

The first CI run with the static reads (commit c818263) ran the leaf configurations beside eight runs of ``signoff/pucdsm.toml`` at a lower priority. It took 26.1 minutes on eight cores and 148.0 CPU minutes, and its last minutes were the four ``cal`` runs with 6 mV planted at ss_hot and ff_cold, which the order of the rows starts last. The planted-offset row then moved into ``signoff/calibration.toml``, which CI starts at once on three cores beside ``signoff/pucdsm.toml`` on five, so that no more simulations run than there are cores. That run (commit 49da531) took 25.2 minutes and 149.0 CPU minutes, so splitting the cores moved the wall time and not the CPU time. Both runs are within the 30 minutes and 150 CPU minutes that CI must keep, and over the 25 minutes and 120 CPU minutes that ``ci:budget`` in ``signoff/pending`` asks for. What is left is the CPU time of each clock of the ``cal`` and ``mod`` runs, about 5.4 Newton iterations a time point and 22 % of the time points rejected in a ``cal`` run at tt, and the count of clocks that the linear search of the calibration code and the ``mod`` window need.

A profile of the ``cal`` deck's first 6 us at tt with 6 mV planted (plain ngspice under ``perf record``, the deck that ``signoff sim`` wrote) put 92 % of the time in ngspice itself and 0.2 % in the XSPICE code models, the Icarus bridge and Icarus together, so the controller's co-simulation costs little. The run took 2490 time points and 14006 Newton iterations for about 15 clocks, and 70 % of its analysis time went to loading the devices. The same 6 us with the clock generator's clock input held low took 828 time points and 7.2 s of analysis time against 24.4 s, so the edges of the phases and their delay chains set the cost of every clock.

The clock generator now holds every phase off in calibration (:doc:`calibration_clocked_offset`), which the design wants for the comparator's decision as well. ``signoff sim signoff/calibration.toml cal --corner tt --at planted_mv=6 -j 1`` then took 141 s of CPU against 657 s before, with the same code of 17, each beside one other job on the machine. ``signoff run -j 3 signoff/calibration.toml`` took 8.8 minutes and 23.1 CPU minutes for its eight runs, against 5344 s of ngspice CPU for the same runs in the CI run of ca1ae3a, and the ten mismatch samples and the run at tt of ``signoff/pucdsm.toml`` took 15.1 CPU minutes against 3222 s.
