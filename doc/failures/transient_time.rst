Transient run time
==================

The first calibration deck took 29 s of CPU for each microsecond. Two causes were found. A transient without a maximum step takes the print step as its limit, which was 1 ns, so the print step is now 20 ns. ngspice lowers trtol to 1 when XSPICE devices are present, so the options set xtrtol = 7.

A third change was undone later. OTA1's units that share all four nets had been merged into one instance with the units as fingers. The layout draws each unit as its own device, so the schematic lists them again, and the extracted OTA1 has 242 devices and 1772 wiring capacitors. With the first two fixes, one ``cal`` run at tt with the extracted OTA1 took 230 s of CPU and one ``mod`` run 386 s, each on one thread while other single-thread runs used up to six more of the eight cores (``signoff sim signoff/pucdsm.toml BENCH --corner tt --samples 0 -j 1`` under ``/usr/bin/time``).
