Model bench race
================

The model's conversion bench changed its input on the falling clock edge, the same edge on which the model samples it. Which of the two processes ran first was left to the simulator, so Icarus and Verilator sampled different values, and with noise off their records differed from the fifth bit. The bench also read each output bit half a clock after the rising edge, which fell on the falling edge, and in Verilator the model's falling-edge processes stopped after the first such read, so the record held one value and the SNDR came out at -30 dB.

The input now changes on the rising edge, half a clock before the model samples it, and each bit is read a quarter clock after the rising edge. The bit changes 3 ns after the edge, so the same bits are read. The two simulators still give different records, because they round the clock period and the sine differently and the loop soon follows its own path, so they are compared on the SNDR. At tt the ``model`` bench in Verilator gave a peak SNDR of 82.39 dB (``signoff sim signoff/pucdsm.toml model --corner tt --samples 0``, with the device bypass then in the options), against 82.32 dB from the last run in Icarus, four seeds an amplitude in both. In the CI run of commit e92d001 it gave 82.46 dB at tt.
