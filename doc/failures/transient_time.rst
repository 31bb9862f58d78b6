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

Once every leaf was drawn, the same decks grew slower again. The extracted clock generator alone holds 669 capacitances with 2.26 pF in all among its 202 transistors, where its schematic had 27 estimated loads. One ``cal`` run at tt that stops after its first offset read (``--at planted_mv=0 --at read_only=1``) took 96.5 s of CPU with every leaf extracted and 64.7 s with the clock generator on its schematic, and one whole ``mod`` run at tt took 544 s against the 282 s of the last CI run with only OTA1 drawn. These runs shared the machine with up to eight others, so each figure may be a little high. The ``cal`` and ``mod`` decks now solve with KLU (``option klu`` in their control blocks), which took the same read-only ``cal`` run to 81.1 s. KLU is not used for ``.noise``, which it breaks. Grounding the clock generator's coupling capacitances, which would have kept its total, gave 84.8 s and was not adopted.
