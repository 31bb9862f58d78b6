# The offset deck must read a known offset planted in series with one calibration input, in
# each sign, and take its margin from the DAC that the cal deck chooses for that sign.
corner = "tt"
planted_mv = 6.0
tolerance_mv = 0.05
