Compact capacitor arrays
========================

caps1 and caps2 are drawn by ``layout/arrays.tcl``, which sets the kit's unit generator a quarter turned in rows whose bottom-plate strips face each other, runs the top plates on metal4 tracks in the gaps between columns down to metal3 collectors below the array, and drops the bottom plates through via2 to metal1 lines under each row. A top-plate track beside a unit of its own capacitor adds to that capacitor. Magic's full extraction gave 0.33 fF for a metal4 track 0.12 um outside a 4.85 um unit, 0.22 fF at 0.42 um and 0.05 fF at 2 um, against 50 fF for the unit, so the tracks are chosen such that every unit has exactly one track of its own top plate beside it, 0.42 um from its bottom plate and over its whole side. Three failures were met on the way.

The first draft of caps2 extracted 88 units of 110. Each unit was made at the origin, turned, and moved into place first along x and then along y. A unit of the third row, on its way, lay for a moment exactly on the unit of the bottom row in its column, and Magic, which refuses a cell placed on an exact copy of itself, dropped the new unit and moved the old one up in its place, so the bottom row went missing. Each unit is now made at a height of its own before it moves, as the row placer does for its local trunks.

The first caps2 that extracted whole failed met4.2 in Magic and m4.2 in the kit's KLayout deck at the foot of one gap. That gap holds two tracks, Cd2's beside its column and Cs2's beside the next, 0.3 um apart, and their via3 landings on the collectors are 0.33 um wide, which left 0.27 um between them. The two tracks of a shared gap now stand 0.4 um apart.

The metal1 lines of one row first stood 0.6 um apart, and caps1's Ci1 bottom plates carried 580 fF of wiring, 36 fF more than the array drawn with channels, 47.5 fF of it to Cs1's bottom plates. The lines now spread over the units' height, up to 2 um apart, and are 0.2 um wide, which brought the same nets to 572 fF and 32.7 fF.

``signoff run -j 2 signoff/capacitors.toml`` gives zero DRC errors and matched LVS in both cells. The largest error of the capacitor_ratios row is 0.020 % at ff_cold (0.96 % with the channels), and every p to n match is zero. The units fill 65.7 % of caps1 (24,524 um2) and 46.5 % of caps2 (5561 um2), and each summing node carries 415.6 fF in caps1 (461.4 fF with the channels) and 85.4 fF in caps2 (107.6 fF).
