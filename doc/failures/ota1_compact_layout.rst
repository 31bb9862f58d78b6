OTA1 compact layout
===================

OTA1 was redrawn from a single tall column of 120,530 um2 into a narrow one of 45,739 um2, with packed channels and the capacitor rows at the bottom (``layout/ota1.tcl``, options ``packed_channels`` and ``fitted_spine`` in ``layout/rows.tcl``). Three failures came up on the way.

The first drawing put the topmost capacitor row with its pins down, so that the switches' channel began 0.5 um above its MIM plates, the margin of a transistor row's channel. ``signoff run signoff/ota1.toml`` failed DRC with 10 errors of capm.2b_a in KLayout (1.2 um from the bottom plate to other metal3) and 40 of capm.11 in Magic (1.34 um). That row now takes its pins up, so that its own channel, 2 um from the plates, lies between the capacitors and the switches.

With the control inverters drawn above the DAC array, their trunks ran down across every row of the array to the switches at the bottom, and idac, whose tracks cross the array, carried 336 fF of wiring in Magic's full extraction against 313 fF in the tall layout. The inverters now sit between the DAC switches and the array, no control trunk crosses it, and idac carries 306 fF.

The shorter wires also took capacitance from the nodes that set the phase-2 kick. At tt the output node fell from 857 fF to 801 fF and the summing node from 464 fF to 437 fF, devices and wiring together, and with Cs1 = 1.5 pF and Ci1 = 7.5 pF the first-order kick Ci1 Cs1 / (Ci1 (Cs1 + Cp) + Co (Cs1 + Cp + Ci1)) rose by 3.0 % to 3.5 %. Each output now has two more load units of 4.85 um by 4.85 um, in the schematic and the layout alike, which bring it to 909 fF and 911 fF, so that the same expression falls by 1.3 % to 1.6 % against the tall layout. In ``make full-scale`` on the final leaves, the ``mod`` bench at ss_cold and +0.85 of full scale in the DC mode gave a kick of 374.0 mV against 373.6 mV with the tall layout, so the simulated kick stayed within 0.1 % of its value before, and OTA1's outputs stayed 54.9 mV inside the swing limits. The row x1_transient_margin now holds that distance to at least 0 mV at every corner.
