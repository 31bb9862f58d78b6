Clock generator wiring
======================

The first drawing of the clock generator gave every net that spans two channels its own metal4 column in a central spine, and no two nets shared a column. The spine was about 100 um wide, the cell 107 um by 525 um, and the tracks ran out to the spine and the trunks down most of the cell. Magic's full extraction held 2294 fF of wiring, with 72 fF to 80 fF on the non-overlap NOR outputs and the early and late phases, and the delay chains of L = 1.1 um and 1.2 um devices were slowed by their wire far past their design. ``signoff run signoff/clkgen.toml`` gave a non-overlap gap of 12.32 ns at tt and 9.26 ns to 16.40 ns over the corners, although each delay chain was sized for about 2.5 ns, so a gap took up to 8 % of the 195 ns phase. The same wiring made every ``cal`` and ``mod`` transient about 40 % slower than with the clock generator's schematic (:doc:`transient_time`).

The row placer ``layout/rows.tcl`` now has the option ``local_trunks``, which puts each trunk in the column near its pins that adds the least track, lets nets whose channels do not overlap share a column and lets nets whose tracks do not overlap share a track. The clock generator uses it, with signals flowing down the cell row by row and each gate's nmos and pmos side by side. Every other cell keeps the spine and builds the same extraction as before. The redrawn cell is 87 um by 87 um (7560 um2), and Magic's full extraction holds 878 fF, with no internal net above 25 fF. The gap in the same sign-off is 5.20 ns at tt and 3.90 ns at ff_cold, the worst corner, against the 1.0 ns row. The schematic is unchanged.
