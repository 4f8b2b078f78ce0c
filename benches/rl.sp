* crux-ring differential input return loss

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 bias

* PORT
* 100 ohm differential port at the driver's 0.9 V common mode. With 1 V across
* the port, S11 = 2 (v(pad_p) - v(pad_n)) - 1.
vport_p src_p 0 dc 0.9 ac 0.5
vport_n src_n 0 dc 0.9 ac 0.5 180
rport_p src_p pad_p 50
rport_n src_n pad_n 50

* DEVICE
xterm pad_p pad_n in_p in_n vdd 0 rx_term
xctle in_p in_n out_p out_n ib_ctle cm_ref vdd 0 ctle

* COMPARATOR, SLICERS AND WIRE
cload_p out_p 0 150f
cload_n out_n 0 150f

.control
set num_threads=1
ac dec 100 10meg 625meg
let s11 = 2 * (v(pad_p) - v(pad_n)) - 1
let return_loss = -db(s11)
let worst_db = vecmin(return_loss)
if length(return_loss) < 100
  echo "Error: the sweep holds too few points"
else
  print worst_db
end
.endc
.end
