* clock chain
.subckt clockgen vin vout vref sel0 sel1 sel2 skip phi1 phi2 bst1 bst2 ck vss
xovc vin vosc nwell sel0 sel1 sel2 vout vref vss ovc
xring vosc nwell vref ro rob vss ring
xshift ro rob vref ck ckb vout vss lvlshift
xnoc ck skip phi1 phi2 bst1 bst2 vout vss noc
.ends clockgen
