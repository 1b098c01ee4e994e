.subckt array vin vout phi1 phi2 bst1 bst2 split0 split1 split2 split3 run vss

* cells 1 and 2 start the output; the rest wait for run, which also stops their pull-ups
xcell1 vin n1 phi1 phi2 bst1 bst2 pua1 pua2 vout vin vout vss pump_cell
xcell2 n1 o2 phi1 phi2 bst1 bst2 pua1 pua2 vout vin vout vss pump_cell
xcell3 i3 o3 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell4 i4 o4 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell5 i5 n5 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell6 n5 o6 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell7 i7 n7 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell8 n7 o8 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell9 i9 o9 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell10 i10 o10 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell11 i11 n11 phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell
xcell12 n11 vout phi1 phi2 bst1 bst2 pub1 pub2 run vin vout vss pump_cell

* split boundaries: link off, output gate and input switch on
xlink2 o2 i3 splitb0 splitd0 vss sw_link
xout2 o2 vout splitd0 splitb0 vout vss sw_out
xin2 vin i3 splitg0 vss sw_in
xlink3 o3 i4 splitb1 splitd1 vss sw_link
xout3 o3 vout splitd1 splitb1 vout vss sw_out
xin3 vin i4 splitg1 vss sw_in
xlink4 o4 i5 splitb2 splitd2 vss sw_link
xout4 o4 vout splitd2 splitb2 vout vss sw_out
xin4 vin i5 splitg2 vss sw_in
xlink6 o6 i7 splitb3 splitd3 vss sw_link
xout6 o6 vout splitd3 splitb3 vout vss sw_out
xin6 vin i7 splitg3 vss sw_in
xlink8 o8 i9 splitb2 splitd2 vss sw_link
xout8 o8 vout splitd2 splitb2 vout vss sw_out
xin8 vin i9 splitg2 vss sw_in
xlink9 o9 i10 splitb1 splitd1 vss sw_link
xout9 o9 vout splitd1 splitb1 vout vss sw_out
xin9 vin i10 splitg1 vss sw_in
xlink10 o10 i11 splitb0 splitd0 vss sw_link
xout10 o10 vout splitd0 splitb0 vout vss sw_out
xin10 vin i11 splitg0 vss sw_in

* pull-up phases and their gate rail
xvg phi1 vin vout vg vss vgrail
xpua phi1 phi2 vout pua1 pua2 vg vout vss pudrv
xpub phi1 phi2 run pub1 pub2 vg vout vss pudrv

* control lines and the run enable; input switches take their gates from vg
xdrv0 split0 splitd0 splitb0 vout vss swdrv
xdrv1 split1 splitd1 splitb1 vout vss swdrv
xdrv2 split2 splitd2 splitb2 vout vss swdrv
xdrv3 split3 splitd3 splitb3 vout vss swdrv
xgdrv0 split0 splitg0 vg vout vss swgdrv
xgdrv1 split1 splitg1 vg vout vss swgdrv
xgdrv2 split2 splitg2 vg vout vss swgdrv
xgdrv3 split3 splitg3 vg vout vss swgdrv
xrun vout run vss runen
.ends array
