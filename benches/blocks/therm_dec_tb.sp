* therm_dec testbench: the four thermometer codes, decoder delay into the demux flops, and power
.param t0=1n
.csparam half={vdd/2}
.csparam symbol_s=1.6n
.csparam t0_s=1n

* SUPPLIES
vsup vdd 0 {vdd}
vsup_drv vdd_drv 0 {vdd}
vsup_load vdd_load 0 {vdd}

* SLICER OUTPUT DRIVERS
* The drivers have the size of the slicer's SR latch outputs. Symbols last one period of a bank
* clock, and the sequence holds every code and every transition between codes 0 and 3.
.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv
vsrc_hi drv_hi 0 pwl(0 {vdd} 5.80n {vdd} 5.85n 0 7.40n 0 7.45n {vdd} 12.20n {vdd} 12.25n 0
+ 13.80n 0 13.85n {vdd} 18.60n {vdd} 18.65n 0 20.20n 0 20.25n {vdd} 21.80n {vdd} 21.85n 0
+ 23.40n 0 23.45n {vdd})
vsrc_mid drv_mid 0 pwl(0 {vdd} 4.20n {vdd} 4.25n 0 9.00n 0 9.05n {vdd} 12.20n {vdd} 12.25n 0
+ 13.80n 0 13.85n {vdd} 15.40n {vdd} 15.45n 0 17.00n 0 17.05n {vdd} 18.60n {vdd} 18.65n 0
+ 20.20n 0 20.25n {vdd} 21.80n {vdd} 21.85n 0 23.40n 0 23.45n {vdd})
vsrc_lo drv_lo 0 pwl(0 {vdd} 2.60n {vdd} 2.65n 0 10.60n 0 10.65n {vdd} 12.20n {vdd} 12.25n 0
+ 13.80n 0 13.85n {vdd} 15.40n {vdd} 15.45n 0 17.00n 0 17.05n {vdd} 18.60n {vdd} 18.65n 0
+ 23.40n 0 23.45n {vdd})
xdrv_hi drv_hi t_hi vdd_drv 0 tb_inv wn=1.5 wp=2.5
xdrv_mid drv_mid t_mid vdd_drv 0 tb_inv wn=1.5 wp=2.5
xdrv_lo drv_lo t_lo vdd_drv 0 tb_inv wn=1.5 wp=2.5
cw_t_hi t_hi 0 5f
cw_t_mid t_mid 0 5f
cw_t_lo t_lo 0 5f

* DEVICE UNDER TEST
xdut t_hi t_mid t_lo msb lsb vdd 0 therm_dec

* DEMUX RETIMING LATCHES
* The input of demux14's retiming latch, held open, so that the decoder sees its pass gate and inverter.
.subckt tb_latch_input d vdd vss
Xpass_n d vdd s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_p d vss s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_n q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_p q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkeep_n s q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_p s q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_q q vss 5f
.ends tb_latch_input
xload_msb msb vdd_load 0 tb_latch_input
xload_lsb lsb vdd_load 0 tb_latch_input
cw_msb msb 0 10f
cw_lsb lsb 0 10f

.control
set num_threads=1
tran 5p 25.5n
compose count values 0 1 2 3 2 1 0 3 0 2 0 3 1 3 0
let symbols = length(count)

* CODES
* Gray code of the levels (00, 01, 11, 10 for 0 to 3 thresholds passed), each symbol read 0.1 ns
* before the next input change.
let wrong = 0
let k = 0
while k < symbols
  let n = count[k]
  let msb_want = n ge 2
  let lsb_want = (n eq 1) + (n eq 2)
  let t_read = t0_s + (k + 1)*symbol_s - 0.1n
  let v_msb = -1
  let v_lsb = -1
  meas tran v_msb find v(msb) at=$&t_read
  meas tran v_lsb find v(lsb) at=$&t_read
  if v_msb < 0 or v_lsb < 0
    echo "error: outputs not read at symbol $&k"
    quit 1
  end
  if (v_msb gt half) ne msb_want or (v_lsb gt half) ne lsb_want
    echo "therm_dec: code $&n read msb $&v_msb lsb $&v_lsb at symbol $&k"
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo "therm_dec_wrong_codes = $&wrong"

* DELAY
* From the last input that changes to each output that changes, over every transition.
let delay_max = 0
let delay_min = 1
let k = 1
while k < symbols
  let n_old = count[k - 1]
  let n_new = count[k]
  let t_from = t0_s + k*symbol_s
  let t_in = 0
  let lim = 1
  while lim le 3
    if (n_old ge lim) ne (n_new ge lim)
      let t_cross = -1
      if lim eq 1
        meas tran t_cross when v(t_lo)=$&half td=$&t_from cross=1
      end
      if lim eq 2
        meas tran t_cross when v(t_mid)=$&half td=$&t_from cross=1
      end
      if lim eq 3
        meas tran t_cross when v(t_hi)=$&half td=$&t_from cross=1
      end
      if t_cross lt t_from
        echo "error: input $&lim did not switch at symbol $&k"
        quit 1
      end
      if t_cross gt t_in
        let t_in = t_cross
      end
    end
    let lim = lim + 1
  end
  let msb_turns = (n_old ge 2) ne (n_new ge 2)
  let lsb_old = (n_old eq 1) + (n_old eq 2)
  let lsb_new = (n_new eq 1) + (n_new eq 2)
  if msb_turns
    let t_out = -1
    meas tran t_out when v(msb)=$&half td=$&t_from cross=1
    let d = t_out - t_in
    if t_out lt t_from or d gt symbol_s
      echo "error: msb did not switch at symbol $&k"
      quit 1
    end
    let delay_max = max(delay_max, d)
    let delay_min = min(delay_min, d)
  end
  if lsb_old ne lsb_new
    let t_out = -1
    meas tran t_out when v(lsb)=$&half td=$&t_from cross=1
    let d = t_out - t_in
    if t_out lt t_from or d gt symbol_s
      echo "error: lsb did not switch at symbol $&k"
      quit 1
    end
    let delay_max = max(delay_max, d)
    let delay_min = min(delay_min, d)
  end
  let k = k + 1
end
let delay_max_ps = 1e12*delay_max
let delay_min_ps = 1e12*delay_min
echo "therm_dec_delay_max_ps = $&delay_max_ps"
echo "therm_dec_delay_min_ps = $&delay_min_ps"

* POWER
* A code change on every symbol from 1.6 ns to 24 ns.
let i_dut = 0
meas tran i_dut avg i(vsup) from=1.6n to=24.6n
let p_uw = -1e6*i_dut*2*half
echo "therm_dec_power_uw = $&p_uw"
quit 0
.endc
.end
