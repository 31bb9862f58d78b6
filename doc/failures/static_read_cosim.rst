Static offset read after the transient
======================================

The ramp reads of the ``cal`` deck took 82 clocks of every run, so the offsets were first to be read statically after the transient, from a DC sweep of the calibration input with the held code loaded. Two ways to do that failed. A second analysis in the same ngspice run could not restart the co-simulation ("This VVP simulation has already run and can not be reused"), and the controller's outputs fell to zero. Swapping the co-simulation for constant levels with ``.if`` after ``alterparam`` and ``reset`` made ngspice evaluate every parameter of the kit's model files, and it stopped on 45 undefined parameters of models that the design never uses.

The static reads now happen inside the transient. The bench sequencer runs on the source clock and stops the device clock on a falling edge, and the calibration references are closed around OTA1's outputs (``feedback``), as the offset deck closes them. The run keeps its co-simulation, its mismatch and its held code, and each read costs four stopped clock periods.
