* clock chain
.subckt clockgen vin vout sel0 sel1 sel2 phi1 phi2 ck vss
xovc vin vosc sel0 sel1 sel2 vout vss ovc
xring vosc ro vss ring
xbuf ro vosc vin ck vss clkbuf
xnoc ck phi1 phi2 vin vss noc
.ends clockgen
