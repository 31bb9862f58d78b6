Calibration strobe runt
=======================

A calibration strobe flip-flop clocked directly by CLK could change while the strobe gate was still open, which gave a runt pulse. The flip-flop was then clocked on the falling edge of early phase 1, after the gating gate had closed.

Since the phases are held in calibration (:doc:`calibration_clocked_offset`), early phase 1 no longer runs there. The flip-flop and the strobe gate now both take the buffered clock. The gate closes as soon as the buffered clock falls, and the flip-flop moves three gates later, after its clock inverter, its slave switch and its output inverter.
