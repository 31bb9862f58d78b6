.subckt integ1 avdd dvdd vss ibias idac vcm vcalp vcaln vinp vinn vrefp vrefn outp outn p1 p1b p1e
+ p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode cal_short int_reset dac_p0 dac_p1 dac_p2 dac_p3
+ dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 x2p x2n band dac_p_half dac_n_half

Xota avdd dvdd vss ibias idac vcm vcalp vcaln vinp vinn vrefp vrefn csp_bot csp_top csn_bot csn_top
+ sump sumn cip cin outp outn p1 p1b p1e p1eb p2 p2b p2ei p2eib rp rpb rn rnb cal_mode cal_short
+ int_reset dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 x2p x2n band
+ cgp_top cgp_bot cgn_top cgn_bot dac_p_half dac_n_half ota1

Xcapacitors csp_top csp_bot csn_top csn_bot sump sumn cip cin cgp_top cgp_bot cgn_top cgn_bot vss
+ caps1
.ends integ1
