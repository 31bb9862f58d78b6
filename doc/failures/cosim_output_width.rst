d_cosim output width
====================

With the band mode's output and the two half-unit outputs, the wrapper ``benches/bench_cosim.sv`` had 33 outputs. A ``cal`` run at tt with 6 mV planted then took over 900 s of CPU for 30 us of simulation, where the same run of the design before the change took 108 s, and the first 0.3 us alone ran past 120 s against 6 s. Stack samples of the running ngspice stood in ``step()`` of ``ivlng.so`` every time. With the new outputs tied off and the old wrapper of 30 outputs, the same netlist ran the first 4 us in 20.2 s. The 4 us runs were plain ngspice runs of the deck that ``signoff sim`` wrote, one at a time.

The wrapper now keeps its outputs within 32 bits. The six cal_code bits, which no bench bridged, stay inside it, which leaves 27 outputs and runs the same 4 us in 29.4 s, against 15.5 s for the design before the change at the same number of time points. About 30 % of that comes from the added devices of OTA1, the clock generator and caps1 (20.2 s with the new outputs tied off), and the rest from the wrapper with its new inputs and outputs and their bridges and buffers, which was not isolated further.
