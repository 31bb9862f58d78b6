capacitor ratios of the integrator arrays

* every plate net on a 0 V source, so that one net can be driven and another's current read
Xfirst first_csp_top first_csp_bot first_csn_top first_csn_bot first_sump first_sumn first_cip first_cin
+ first_cgp_top first_cgp_bot first_cgn_top first_cgn_bot 0 caps1
Xsecond second_csp_top second_csp_bot second_csn_top second_csn_bot second_cdp_top second_cdp_bot
+ second_cdn_top second_cdn_bot second_sump second_sumn second_outp second_outn 0 caps2

Vfirst_csp_top first_csp_top 0 dc 0 ac 0
Vfirst_csp_bot first_csp_bot 0 dc 0 ac 0
Vfirst_csn_top first_csn_top 0 dc 0 ac 0
Vfirst_csn_bot first_csn_bot 0 dc 0 ac 0
Vfirst_sump first_sump 0 dc 0 ac 0
Vfirst_sumn first_sumn 0 dc 0 ac 0
Vfirst_cip first_cip 0 dc 0 ac 0
Vfirst_cin first_cin 0 dc 0 ac 0
Vfirst_cgp_top first_cgp_top 0 dc 0 ac 0
Vfirst_cgp_bot first_cgp_bot 0 dc 0 ac 0
Vfirst_cgn_top first_cgn_top 0 dc 0 ac 0
Vfirst_cgn_bot first_cgn_bot 0 dc 0 ac 0
Vsecond_csp_top second_csp_top 0 dc 0 ac 0
Vsecond_csp_bot second_csp_bot 0 dc 0 ac 0
Vsecond_csn_top second_csn_top 0 dc 0 ac 0
Vsecond_csn_bot second_csn_bot 0 dc 0 ac 0
Vsecond_cdp_top second_cdp_top 0 dc 0 ac 0
Vsecond_cdp_bot second_cdp_bot 0 dc 0 ac 0
Vsecond_cdn_top second_cdn_top 0 dc 0 ac 0
Vsecond_cdn_bot second_cdn_bot 0 dc 0 ac 0
Vsecond_sump second_sump 0 dc 0 ac 0
Vsecond_sumn second_sumn 0 dc 0 ac 0
Vsecond_outp second_outp 0 dc 0 ac 0
Vsecond_outn second_outn 0 dc 0 ac 0

.control
set num_threads=1

* Each capacitor is the charge that its top plate moves onto its bottom plate alone. Each value is
* kept in a variable, because every ac run starts a new plot.
alter @vfirst_csp_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vfirst_csp_bot))/(2*pi*1e6)
set cs1p = "$&capacitance"
alter @vfirst_csp_top[acmag] = 0
alter @vfirst_csn_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vfirst_csn_bot))/(2*pi*1e6)
set cs1n = "$&capacitance"
alter @vfirst_csn_top[acmag] = 0
alter @vfirst_sump[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vfirst_cip))/(2*pi*1e6)
set ci1p = "$&capacitance"
alter @vfirst_sump[acmag] = 0
alter @vfirst_sumn[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vfirst_cin))/(2*pi*1e6)
set ci1n = "$&capacitance"
alter @vfirst_sumn[acmag] = 0
alter @vfirst_cgp_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vfirst_cgp_bot))/(2*pi*1e6)
set cgp = "$&capacitance"
alter @vfirst_cgp_top[acmag] = 0
alter @vfirst_cgn_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vfirst_cgn_bot))/(2*pi*1e6)
set cgn = "$&capacitance"
alter @vfirst_cgn_top[acmag] = 0
alter @vsecond_csp_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vsecond_csp_bot))/(2*pi*1e6)
set cs2p = "$&capacitance"
alter @vsecond_csp_top[acmag] = 0
alter @vsecond_csn_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vsecond_csn_bot))/(2*pi*1e6)
set cs2n = "$&capacitance"
alter @vsecond_csn_top[acmag] = 0
alter @vsecond_cdp_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vsecond_cdp_bot))/(2*pi*1e6)
set cd2p = "$&capacitance"
alter @vsecond_cdp_top[acmag] = 0
alter @vsecond_cdn_top[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vsecond_cdn_bot))/(2*pi*1e6)
set cd2n = "$&capacitance"
alter @vsecond_cdn_top[acmag] = 0
alter @vsecond_sump[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vsecond_outp))/(2*pi*1e6)
set ci2p = "$&capacitance"
alter @vsecond_sump[acmag] = 0
alter @vsecond_sumn[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = mag(i(vsecond_outn))/(2*pi*1e6)
set ci2n = "$&capacitance"

* ratios against the unit counts, in percent
let cs1p = $cs1p
let cs1n = $cs1n
let ci1p = $ci1p
let ci1n = $ci1n
let cgp = $cgp
let cgn = $cgn
let cs2p = $cs2p
let cs2n = $cs2n
let cd2p = $cd2p
let cd2n = $cd2n
let ci2p = $ci2p
let ci2n = $ci2n
let a1p_error_pct = 100*(cs1p/ci1p/0.2 - 1)
let a1n_error_pct = 100*(cs1n/ci1n/0.2 - 1)
let a2p_error_pct = 100*(cs2p/ci2p/0.25 - 1)
let a2n_error_pct = 100*(cs2n/ci2n/0.25 - 1)
let b2p_error_pct = 100*(cd2p/ci2p/0.1 - 1)
let b2n_error_pct = 100*(cd2n/ci2n/0.1 - 1)
let cs1_match_pct = 100*(cs1p/cs1n - 1)
let ci1_match_pct = 100*(ci1p/ci1n - 1)
let cs2_match_pct = 100*(cs2p/cs2n - 1)
let cd2_match_pct = 100*(cd2p/cd2n - 1)
let ci2_match_pct = 100*(ci2p/ci2n - 1)
let cg_match_pct = 100*(cgp/cgn - 1)
* The band capacitor has no count of units against Ci1, so its ratio is printed for the model. Each
* side's Cg feeds the other side's summing node.
let band_ratio_p = cgp/ci1n
let band_ratio_n = cgn/ci1p
let cs1_pf = cs1p*1e12
let ci1_pf = ci1p*1e12
let cg_ff = cgp*1e15
let cs2_ff = cs2p*1e15
let cd2_ff = cd2p*1e15
let ci2_ff = ci2p*1e15
echo "cs1_pf = $&cs1_pf"
echo "ci1_pf = $&ci1_pf"
echo "cg_ff = $&cg_ff"
echo "band_ratio_p = $&band_ratio_p"
echo "band_ratio_n = $&band_ratio_n"
echo "cs2_ff = $&cs2_ff"
echo "cd2_ff = $&cd2_ff"
echo "ci2_ff = $&ci2_ff"
echo "a1p_error_pct = $&a1p_error_pct"
echo "a1n_error_pct = $&a1n_error_pct"
echo "a2p_error_pct = $&a2p_error_pct"
echo "a2n_error_pct = $&a2n_error_pct"
echo "b2p_error_pct = $&b2p_error_pct"
echo "b2n_error_pct = $&b2n_error_pct"
echo "cs1_match_pct = $&cs1_match_pct"
echo "ci1_match_pct = $&ci1_match_pct"
echo "cs2_match_pct = $&cs2_match_pct"
echo "cd2_match_pct = $&cd2_match_pct"
echo "ci2_match_pct = $&ci2_match_pct"
echo "cg_match_pct = $&cg_match_pct"
let errors = vector(12)
let errors[0] = abs(a1p_error_pct)
let errors[1] = abs(a1n_error_pct)
let errors[2] = abs(a2p_error_pct)
let errors[3] = abs(a2n_error_pct)
let errors[4] = abs(b2p_error_pct)
let errors[5] = abs(b2n_error_pct)
let errors[6] = abs(cs1_match_pct)
let errors[7] = abs(ci1_match_pct)
let errors[8] = abs(cs2_match_pct)
let errors[9] = abs(cd2_match_pct)
let errors[10] = abs(ci2_match_pct)
let errors[11] = abs(cg_match_pct)
let ratio_error_pct = vecmax(errors)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
