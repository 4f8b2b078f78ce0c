* demux14 testbench: word order against the clk phase (bad zone) and power
.param tper=1.6n

* SUPPLIES
vsup vdd 0 {vdd}
vsup_aux vdd_aux 0 {vdd}
vss vss 0 0

.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv

* BANK CLOCK
* Rising edges of the source at 1.0n + k*1.6n; symbol k is sampled there.
vclk clk_src 0 pulse(0 {vdd} 1.0n 50p 50p {tper/2-50p} {tper})
Xclk1 clk_src clk_b vdd_aux vss tb_inv wn=1 wp=2
Xclk2 clk_b clk vdd_aux vss tb_inv wn=3 wp=6
cw_clk clk 0 20f

* FIXED-PHASE CLOCKS
* clk_fix runs through the real divider; its delay is swept in the control section.
vfix fix_src 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Xfix1 fix_src fix_b vdd_aux vss tb_inv wn=1 wp=2
Xfix2 fix_b clk_fix vdd_aux vss tb_inv wn=2 wp=4
Xdivider clk_fix clk2 clk4 clk_word vdd_aux vss clk_div
cw_clk4 clk4 0 30f

* SLICED SYMBOLS
* Symbols k = 0 to 33 of the PRBS7 pattern (msb from bit 2k, lsb from bit 2k+1). Each reaches
* the demux 0.3 ns after its sampling edge of the source clock, as from a slow slicer and decoder.
vmsb msb_src 0 pwl(0 0 6.10n 0 6.15n {vdd} 7.70n {vdd} 7.75n 0 10.90n 0 10.95n {vdd} 
+ 12.50n {vdd} 12.55n 0 15.70n 0 15.75n {vdd} 18.90n {vdd} 18.95n 0 20.50n 0 20.55n {vdd} 
+ 23.70n {vdd} 23.75n 0 25.30n 0 25.35n {vdd} 26.90n {vdd} 26.95n 0 28.50n 0 28.55n {vdd} 
+ 31.70n {vdd} 31.75n 0 33.30n 0 33.35n {vdd} 39.70n {vdd} 39.75n 0 41.30n 0 41.35n {vdd} 
+ 44.50n {vdd} 44.55n 0 49.30n 0 49.35n {vdd} 52.50n {vdd} 52.55n 0 54.10n 0 54.15n {vdd})
vlsb lsb_src 0 pwl(0 0 10.90n 0 10.95n {vdd} 12.50n {vdd} 12.55n 0 20.50n 0 20.55n {vdd} 
+ 23.70n {vdd} 23.75n 0 30.10n 0 30.15n {vdd} 31.70n {vdd} 31.75n 0 33.30n 0 33.35n {vdd} 
+ 34.90n {vdd} 34.95n 0 39.70n 0 39.75n {vdd} 46.10n {vdd} 46.15n 0 49.30n 0 49.35n {vdd} 
+ 50.90n {vdd} 50.95n 0)
Xmsb1 msb_src msb_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xmsb2 msb_b msb vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlsb1 lsb_src lsb_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlsb2 lsb_b lsb vdd_aux vss tb_inv wn=0.42 wp=0.84

* DEVICE UNDER TEST
Xdut msb lsb clk clk2 clk4 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss demux14
cw_d7 d7 0 10f
cw_d6 d6 0 10f
cw_d5 d5 0 10f
cw_d4 d4 0 10f
cw_d3 d3 0 10f
cw_d2 d2 0 10f
cw_d1 d1 0 10f
cw_d0 d0 0 10f

.control
set num_threads=1
op
set vdd_value = "$&v(vdd)"
destroy
let vh = $vdd_value/2
compose expect values 0 0 0 2 0 0 3 0 0 2 2 0 3 3 0 2 0 2 3 0 3 2 2 2 1 3 3 1 0 0 3 2 0 2
let steps = 32
let offset = vector(32)
let good = vector(32)
let word = vector(4)
let found = vector(2)
let s = 0
while s lt steps
  let tfix = s*50p
  alter @vfix[pulse] = [ 0 $vdd_value $&tfix 50p 50p 750p 1.6n ]
  tran 10p 52n

  * phase of clk against clk4 at the demux pins
  let t4 = -1
  let tc = -1
  meas tran t4 when v(clk4)=$&vh rise=1 td=20n
  meas tran tc when v(clk)=$&vh rise=1 td=$&t4
  if t4 lt 0 or tc lt 0
    echo "error: missing clock edge at step $&s"
    quit 1
  end
  let offset[s] = tc - t4

  * words at the clk4 rising edges after 14 ns, matched against the pattern
  let found[0] = -1
  let found[1] = 1
  let w = 1
  while w lt 6
    let tw = -1
    meas tran tw when v(clk4)=$&vh rise=$&w td=14n
    if tw lt 0
      echo "error: missing clk4 edge at step $&s"
      quit 1
    end
    let j = 0
    while j lt 4
      let hi = 7 - 2*j
      let lo = 6 - 2*j
      let vm = -1
      let vl = -1
      meas tran vm find v(d$&hi) at=$&tw
      meas tran vl find v(d$&lo) at=$&tw
      if vm lt -0.5 or vl lt -0.5
        echo "error: output read failed at step $&s"
        quit 1
      end
      let word[j] = 2*(vm gt vh) + (vl gt vh)
      let j = j + 1
    end
    if w = 1
      let k = 3
      while k lt 34
        if found[0] lt 0 and word[0] = expect[k] and word[1] = expect[k-1] and word[2] = expect[k-2] and word[3] = expect[k-3]
          let found[0] = k
        end
        let k = k + 1
      end
      if found[0] lt 0
        let found[1] = 0
      end
    else
      let k = found[0] + 4*(w - 1)
      if found[0] lt 0 or k gt 33
        let found[1] = 0
      else
        if word[0] ne expect[k] or word[1] ne expect[k-1] or word[2] ne expect[k-2] or word[3] ne expect[k-3]
          let found[1] = 0
        end
      end
    end
    let w = w + 1
  end
  let good[s] = found[1]

  * power with the pattern running, first step only
  if s = 0
    let i_dut = 0
    meas tran i_dut avg i(vsup) from=20n to=45.6n
    let p_uw = -1e6*i_dut*$vdd_value
    set demux_power = "$&p_uw"
  end
  destroy
  let s = s + 1
end

* BAD ZONE
* The bad zone is the run of failing steps, in clk-after-clk4 delay; it may wrap past 1.6 ns.
let fails = 0
let first_bad = -1
let last_bad = -1
let s = 0
while s lt steps
  if good[s] = 0
    let fails = fails + 1
    let prev = s - 1
    if prev lt 0
      let prev = steps - 1
    end
    if good[prev] = 1
      let first_bad = offset[s]
    end
    let next = s + 1
    if next = steps
      let next = 0
    end
    if good[next] = 1
      let last_bad = offset[s]
    end
  end
  let s = s + 1
end
if fails = steps
  echo "error: no clk phase gives correct words"
  quit 1
end
echo "demux_power_uw = $demux_power"
echo "demux_fail_steps = $&fails"
if fails gt 0
  let z0 = 1e12*first_bad
  let z1 = 1e12*last_bad
  echo "demux_bad_zone_start_ps = $&z0"
  echo "demux_bad_zone_end_ps = $&z1"
end
let o0 = 1e12*offset[0]
echo "demux_offset_step0_ps = $&o0"
quit 0
.endc
.end
