* bias testbench: output currents over the output voltage range, and power
.param vout_nominal=0.8

* SUPPLIES
vsup vdd 0 {vdd}
vsup_ref vdd_ref 0 {vdd}
vss vss 0 0

* REFERENCE CURRENT INTO IREF
iiref vdd_ref iref 50u

* OUTPUTS
* Every port drives one meter into a common swept voltage, standing in for the blocks' diodes.
vout vout 0 {vout_nominal}
vm_ctle ib_ctle vout 0
vm_comp ib_comp vout 0
vm_pulse ib_pulse vout 0
vm_ring ib_ring vout 0
vm_buf ib_buf vout 0
vm_th0 ib_th0 vout 0
vm_th1 ib_th1 vout 0
vm_th2 ib_th2 vout 0
vm_th3 ib_th3 vout 0
vm_th4 ib_th4 vout 0
vm_th5 ib_th5 vout 0

* DEVICE UNDER TEST
Xdut iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd vss bias

.control
set num_threads=1
let target = 10e-6

* POWER AND CURRENTS AT THE NOMINAL OUTPUT VOLTAGE
op
let vsupply = v(vdd)
let i_block = -i(vsup)
let i_ref = -i(vsup_ref)
if i_block <= 0 or i_ref <= 0
  echo "error: no supply current"
  quit 1
end
let p_block_uw = 1e6*vsupply*i_block
let p_total_uw = 1e6*vsupply*(i_block + i_ref)
echo "bias_power_uw = $&p_total_uw"
echo "bias_power_own_supply_uw = $&p_block_uw"
let i_ua = 1e6*i(vm_ctle)
echo "bias_ctle_ua = $&i_ua"
let i_ua = 1e6*i(vm_comp)
echo "bias_comp_ua = $&i_ua"
let i_ua = 1e6*i(vm_pulse)
echo "bias_pulse_ua = $&i_ua"
let i_ua = 1e6*i(vm_ring)
echo "bias_ring_ua = $&i_ua"
let i_ua = 1e6*i(vm_buf)
echo "bias_buf_ua = $&i_ua"
let i_ua = 1e6*i(vm_th0)
echo "bias_th0_ua = $&i_ua"
let i_ua = 1e6*i(vm_th1)
echo "bias_th1_ua = $&i_ua"
let i_ua = 1e6*i(vm_th2)
echo "bias_th2_ua = $&i_ua"
let i_ua = 1e6*i(vm_th3)
echo "bias_th3_ua = $&i_ua"
let i_ua = 1e6*i(vm_th4)
echo "bias_th4_ua = $&i_ua"
let i_ua = 1e6*i(vm_th5)
echo "bias_th5_ua = $&i_ua"

* COMPLIANCE FROM 0.3 V TO VDD - 0.5 V
let vmax = vsupply - 0.5
dc vout 0.3 $&vmax 0.01
let points = length(v(vout))
if points < 10
  echo "error: output sweep did not run"
  quit 1
end
let i_min = 1
let i_max = -1
foreach port vm_ctle vm_comp vm_pulse vm_ring vm_buf vm_th0 vm_th1 vm_th2 vm_th3 vm_th4 vm_th5
  let i_port = i($port)
  if vecmin(i_port) < i_min
    let i_min = vecmin(i_port)
  end
  if vecmax(i_port) > i_max
    let i_max = vecmax(i_port)
  end
end
if i_min <= 0 or i_max <= 0 or i_max > 1
  echo "error: output currents not measured"
  quit 1
end
let i_min_ua = 1e6*i_min
let i_max_ua = 1e6*i_max
let err_low = (target - i_min)/target
let err_high = (i_max - target)/target
let err_pct = 100*err_low
if err_high > err_low
  let err_pct = 100*err_high
end
echo "bias_iout_min_ua = $&i_min_ua"
echo "bias_iout_max_ua = $&i_max_ua"
echo "bias_iout_deviation_pct = $&err_pct"
quit 0
.endc
.end
