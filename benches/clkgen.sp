clock generator non-overlap gaps

Vdvdd dvdd 0 {dvdd}
.param period = {1/2.56meg}

* clock through a source impedance with 1 ns edges
Vclk clk_source 0 pulse(0 {dvdd} 10n 1n 1n {period/2-1n} {period})
Rclk clk_source clk 50

* static controls: v high so that rp follows phase 2, calibration off so that every gated phase runs
Vv v 0 {dvdd}
Vcal_mode cal_mode 0 0
Vcal_strobe cal_strobe 0 0

Xdut dvdd 0 clk v cal_mode cal_strobe p1 p1b p1e p1eb p2 p2b p2e p2eb p2ei p2eib p1s p1sb rp rpb rn rnb
+ strq strc bitstream clkgen

* Each phase and its complement drive about 20 transmission gates, n W=2 to 8 and p twice that at
* L=0.35, whose gates are about 0.25 pF, and 40 fF of wire between the blocks.
Cp1 p1 0 290f
Cp1b p1b 0 290f
Cp1e p1e 0 290f
Cp1eb p1eb 0 290f
Cp2 p2 0 290f
Cp2b p2b 0 290f
Cp2e p2e 0 290f
Cp2eb p2eb 0 290f
Cp2ei p2ei 0 290f
Cp2eib p2eib 0 290f
Cp1s p1s 0 290f
Cp1sb p1sb 0 290f
Crp rp 0 290f
Crpb rpb 0 290f
Crn rn 0 290f
Crnb rnb 0 290f
Cstrq strq 0 60f
Cstrc strc 0 60f
Cbitstream bitstream 0 70f


.control
set num_threads=1
* With trtol at 1 the steps stay short on the edges and reach 0.5 ns between them, where the
* default of 7 moved the gap by 0.06 ns at a 0.2 ns step. The second period's gaps equal those of
* later periods within 1 ps, so the run ends after it.
option trtol=1
tran 0.5n 0.85u

* the second clock period: phase 1 falls at its falling edge, and phase 2 ends at the next rising edge
let half = 0.5*v(dvdd)[0]
meas tran p1_fall when v(p1)=$&half fall=2
meas tran p1e_fall when v(p1e)=$&half fall=2
meas tran p1s_fall when v(p1s)=$&half fall=2
meas tran p2_rise when v(p2)=$&half rise=2
meas tran p2e_rise when v(p2e)=$&half rise=2
meas tran p2ei_rise when v(p2ei)=$&half rise=2
meas tran rp_rise when v(rp)=$&half rise=2
meas tran p2_fall when v(p2)=$&half fall=3
meas tran p2e_fall when v(p2e)=$&half fall=3
meas tran p2ei_fall when v(p2ei)=$&half fall=3
meas tran rp_fall when v(rp)=$&half fall=3
meas tran p1_rise when v(p1)=$&half rise=3
meas tran p1e_rise when v(p1e)=$&half rise=3
meas tran p1s_rise when v(p1s)=$&half rise=3
let phase1_falls = vector(3)
let phase1_falls[0] = p1_fall
let phase1_falls[1] = p1e_fall
let phase1_falls[2] = p1s_fall
let phase2_rises = vector(4)
let phase2_rises[0] = p2_rise
let phase2_rises[1] = p2e_rise
let phase2_rises[2] = p2ei_rise
let phase2_rises[3] = rp_rise
let phase2_falls = vector(4)
let phase2_falls[0] = p2_fall
let phase2_falls[1] = p2e_fall
let phase2_falls[2] = p2ei_fall
let phase2_falls[3] = rp_fall
let phase1_rises = vector(3)
let phase1_rises[0] = p1_rise
let phase1_rises[1] = p1e_rise
let phase1_rises[2] = p1s_rise
let phase1_last_fall = vecmax(phase1_falls)
let phase2_first_rise = vecmin(phase2_rises)
let phase2_last_fall = vecmax(phase2_falls)
let phase1_first_rise = vecmin(phase1_rises)
let gap_1_to_2_ns = 1e9*(phase2_first_rise - phase1_last_fall)
let gap_2_to_1_ns = 1e9*(phase1_first_rise - phase2_last_fall)
let early_lead_ns = 1e9*(p1_fall - p1e_fall)
echo "gap_1_to_2_ns = $&gap_1_to_2_ns"
echo "gap_2_to_1_ns = $&gap_2_to_1_ns"
echo "early_lead_ns = $&early_lead_ns"
let gaps = vector(2)
let gaps[0] = gap_1_to_2_ns
let gaps[1] = gap_2_to_1_ns
let gap_ns = vecmin(gaps)
echo "gap_ns = $&gap_ns"
.endc
.end
