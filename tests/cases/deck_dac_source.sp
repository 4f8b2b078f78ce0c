* planted fault: ideal thresholds on the th_dac outputs, one through 10 kohm
vdd vdd 0 1.8
iref vdd iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 bias
xdac vdd 0 0 0 0 0 0 0 0 ib_th0 cm_ref th_p th_n vdd 0 th_dac
vth_p th_src 0 1.2
rth_p th_src th_p 10k
vth_n th_n 0 1.2
xslicer cp cn th_p th_n clk q qb vdd 0 slicer
.end
