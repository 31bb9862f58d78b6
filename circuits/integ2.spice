.subckt integ2 avdd dvdd vss ibias vcm x1p x1n vrefp vrefn outp outn p1s p1sb p1e p1eb p2 p2b p2e p2eb rp rpb rn rnb int_reset

XOTA avdd dvdd vss ibias vcm x1p x1n vrefp vrefn csp_bot csp_top csn_bot csn_top cdp_bot cdp_top cdn_bot cdn_top sump sumn outp outn p1s p1sb p1e p1eb p2 p2b p2e p2eb rp rpb rn rnb int_reset ota2

Xcapacitors csp_top csp_bot csn_top csn_bot cdp_top cdp_bot cdn_top cdn_bot sump sumn outp outn vss caps2

.ends integ2
