Common mode of the static offset reads
======================================

The first static read after reset read 2.994 mV for a planted 3 mV at tt (a read-only ``cal`` run with ``signoff sim``), a loop gain of about 500 where OTA1 has about 3000. The SC CMFB has no DC path, so the operating point had left its control node at a value that put both outputs near 0.09 V, and four clocks did not bring them back to 0.9 V. The ramp reads had not shown this, because they began after tens of clocks. The ``cal`` deck now holds the control node at the switched capacitors' equilibrium through a 1e12 H inductor, as the AC decks do. The inductor fixes the operating point and carries no current in the transient. The same run then read 2.9992 mV.

The read after calibration then depended on what came before it. With the code held for eight clocks in the integrating configuration, OTA1's outputs ran to a rail and left the frozen CMFB off its equilibrium, and the read at tt with -6 mV planted gave 0.142 mV, where the same code read after the ramp reads gave 0.169 mV. The code is now held with OTA1 already closed around the bench's feedback, so the CMFB settles with the outputs near the common mode, and the read gave 0.165 mV.
