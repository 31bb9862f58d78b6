Calibration dither
==================

The first half-step search weighed two codes in one divided period. After the sign period the DAC took k - 1 and k in alternate clocks, in the order k - 1, k, k, k - 1, k - 1, k, so that the comparator would see the offset less the midpoint of the two codes' corrections. The logic bench and the model passed with it, since the model's DAC changes its current at once.

On transistors it held the wrong code. The ``cal`` run at ss_hot with 6 mV planted (``signoff sim signoff/calibration.toml cal --corner ss_hot --samples 0 --at planted_mv=6``, every leaf extracted) held code 15 with 0.391 mV left, 1.07 of a step, where the static reads put the offset 0.21 mV above the midpoint between 15 and 16. OTA1's output at the clock edges of that period showed why. In a clock right after a change of code the output moved by +54 mV and +67 mV with code 16 and by -34 mV and -37 mV with code 15, and in a clock without a change by -9 mV with code 16 and -64 mV with code 15. The steady slopes agree with the static reads, and each change of code added about 30 mV to 60 mV towards more correction, whichever way the code changed. Four changes in a period outweighed the 0.21 mV. The read-only runs with codes 15 and 16 loaded through the override, clock running, put the open-loop offset within 0.04 mV of the static read, so a held code does not carry this error. The likely cause is the channel charge of the long DAC units (L = 4 um) whose switch closes, which reaches the folding node as their drain falls, and a search that holds one code a period never sees it because its code changes while the outputs are shorted.

The search now uses a half unit that stays on through every search period, so the DAC changes only in the short at the start of a period (:doc:`../plan_band_mode`).
