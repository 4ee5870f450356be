* ===========================================================================
* sololock_pdcp.spice : phase detector and charge pump, one drawn cell
* ===========================================================================
* The switch gates up, upb, dn and dnb stay inside this cell, so the
* zero-charge crossing that depends on their load is extracted.

.subckt sololock_pdcp a b run nbias vdum out vdd vss
Xpd  a b run up upb dn dnb vdd vss sololock_pd
Xcp  up upb dn dnb nbias vdum out vdd vss sololock_cp
.ends sololock_pdcp
