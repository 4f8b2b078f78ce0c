* planted fault: an ideal current pulse starts the ring
vdd vdd 0 1.8
iref vdd iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 bias
xring vdd 0 0 vdd vdd 0 0 0 0 ib_ring iring iring_pg tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd 0 ring_osc
ikick 0 ph0p pwl(0 0 10p 20u 310p 20u 320p 0)
.end
