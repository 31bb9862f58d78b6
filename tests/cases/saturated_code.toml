# An offset beyond the DAC's range, as 14 mV planted at tt gives, holds code 31. The bench then reads
# code 30, the only neighbour, which lies on the far side of the residual. The static reads and the
# calibration's length build a wave record for measure/cal.py.
offset_before_mv = 14.0
held_code = 31
offset_after_mv = 3.367
neighbour_code = 30
offset_beside_mv = 3.716
cal_clocks = 150
