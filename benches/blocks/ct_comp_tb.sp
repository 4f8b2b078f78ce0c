ct_comp block testbench

* Two comparators see the same PAM4 pattern at the smallest and largest outer level. Symbols are
* held one UI and every transition is a ramp through the CTLE's output resistance and wire load.
.param cm=1.2 a_small=0.15 a_large=0.3
.param ui={1/baud} t0=1n ramp={0.2*ui} rsrc=800
.csparam half={vdd/2}
.csparam ui_s={1/baud}
.csparam t0_s=1n
.csparam a_s={a_small}
.csparam tstop={t0+15*ui}

* SUPPLIES
* Each comparator has its own supply so that its power can be read; ibias is fed from it.
vdd_s vdd_s 0 {vdd}
vdd_l vdd_l 0 {vdd}
vdd vdd 0 {vdd}
ibias_s vdd_s bias_s 10u
ibias_l vdd_l bias_l 10u

* PAM4 SOURCES
vsrc_ps drv_ps 0 pwl(
+ 0 {cm-1*a_small/6} {t0+2*ui} {cm-1*a_small/6} {t0+2*ui+ramp} {cm+1*a_small/6}
+ {t0+3*ui} {cm+1*a_small/6} {t0+3*ui+ramp} {cm-1*a_small/6} {t0+4*ui} {cm-1*a_small/6}
+ {t0+4*ui+ramp} {cm-3*a_small/6} {t0+5*ui} {cm-3*a_small/6} {t0+5*ui+ramp} {cm+3*a_small/6}
+ {t0+6*ui} {cm+3*a_small/6} {t0+6*ui+ramp} {cm-3*a_small/6} {t0+7*ui} {cm-3*a_small/6}
+ {t0+7*ui+ramp} {cm-1*a_small/6} {t0+8*ui} {cm-1*a_small/6} {t0+8*ui+ramp} {cm+3*a_small/6}
+ {t0+9*ui} {cm+3*a_small/6} {t0+9*ui+ramp} {cm+1*a_small/6} {t0+10*ui} {cm+1*a_small/6}
+ {t0+10*ui+ramp} {cm-3*a_small/6} {t0+11*ui} {cm-3*a_small/6} {t0+11*ui+ramp} {cm+1*a_small/6}
+ {t0+12*ui} {cm+1*a_small/6} {t0+12*ui+ramp} {cm+3*a_small/6} {t0+13*ui} {cm+3*a_small/6}
+ {t0+13*ui+ramp} {cm-1*a_small/6})
vsrc_ns drv_ns 0 pwl(
+ 0 {cm+1*a_small/6} {t0+2*ui} {cm+1*a_small/6} {t0+2*ui+ramp} {cm-1*a_small/6}
+ {t0+3*ui} {cm-1*a_small/6} {t0+3*ui+ramp} {cm+1*a_small/6} {t0+4*ui} {cm+1*a_small/6}
+ {t0+4*ui+ramp} {cm+3*a_small/6} {t0+5*ui} {cm+3*a_small/6} {t0+5*ui+ramp} {cm-3*a_small/6}
+ {t0+6*ui} {cm-3*a_small/6} {t0+6*ui+ramp} {cm+3*a_small/6} {t0+7*ui} {cm+3*a_small/6}
+ {t0+7*ui+ramp} {cm+1*a_small/6} {t0+8*ui} {cm+1*a_small/6} {t0+8*ui+ramp} {cm-3*a_small/6}
+ {t0+9*ui} {cm-3*a_small/6} {t0+9*ui+ramp} {cm-1*a_small/6} {t0+10*ui} {cm-1*a_small/6}
+ {t0+10*ui+ramp} {cm+3*a_small/6} {t0+11*ui} {cm+3*a_small/6} {t0+11*ui+ramp} {cm-1*a_small/6}
+ {t0+12*ui} {cm-1*a_small/6} {t0+12*ui+ramp} {cm-3*a_small/6} {t0+13*ui} {cm-3*a_small/6}
+ {t0+13*ui+ramp} {cm+1*a_small/6})
vsrc_pl drv_pl 0 pwl(
+ 0 {cm-1*a_large/6} {t0+2*ui} {cm-1*a_large/6} {t0+2*ui+ramp} {cm+1*a_large/6}
+ {t0+3*ui} {cm+1*a_large/6} {t0+3*ui+ramp} {cm-1*a_large/6} {t0+4*ui} {cm-1*a_large/6}
+ {t0+4*ui+ramp} {cm-3*a_large/6} {t0+5*ui} {cm-3*a_large/6} {t0+5*ui+ramp} {cm+3*a_large/6}
+ {t0+6*ui} {cm+3*a_large/6} {t0+6*ui+ramp} {cm-3*a_large/6} {t0+7*ui} {cm-3*a_large/6}
+ {t0+7*ui+ramp} {cm-1*a_large/6} {t0+8*ui} {cm-1*a_large/6} {t0+8*ui+ramp} {cm+3*a_large/6}
+ {t0+9*ui} {cm+3*a_large/6} {t0+9*ui+ramp} {cm+1*a_large/6} {t0+10*ui} {cm+1*a_large/6}
+ {t0+10*ui+ramp} {cm-3*a_large/6} {t0+11*ui} {cm-3*a_large/6} {t0+11*ui+ramp} {cm+1*a_large/6}
+ {t0+12*ui} {cm+1*a_large/6} {t0+12*ui+ramp} {cm+3*a_large/6} {t0+13*ui} {cm+3*a_large/6}
+ {t0+13*ui+ramp} {cm-1*a_large/6})
vsrc_nl drv_nl 0 pwl(
+ 0 {cm+1*a_large/6} {t0+2*ui} {cm+1*a_large/6} {t0+2*ui+ramp} {cm-1*a_large/6}
+ {t0+3*ui} {cm-1*a_large/6} {t0+3*ui+ramp} {cm+1*a_large/6} {t0+4*ui} {cm+1*a_large/6}
+ {t0+4*ui+ramp} {cm+3*a_large/6} {t0+5*ui} {cm+3*a_large/6} {t0+5*ui+ramp} {cm-3*a_large/6}
+ {t0+6*ui} {cm-3*a_large/6} {t0+6*ui+ramp} {cm+3*a_large/6} {t0+7*ui} {cm+3*a_large/6}
+ {t0+7*ui+ramp} {cm+1*a_large/6} {t0+8*ui} {cm+1*a_large/6} {t0+8*ui+ramp} {cm-3*a_large/6}
+ {t0+9*ui} {cm-3*a_large/6} {t0+9*ui+ramp} {cm-1*a_large/6} {t0+10*ui} {cm-1*a_large/6}
+ {t0+10*ui+ramp} {cm+3*a_large/6} {t0+11*ui} {cm+3*a_large/6} {t0+11*ui+ramp} {cm-1*a_large/6}
+ {t0+12*ui} {cm-1*a_large/6} {t0+12*ui+ramp} {cm-3*a_large/6} {t0+13*ui} {cm-3*a_large/6}
+ {t0+13*ui+ramp} {cm+1*a_large/6})

* SOURCE IMPEDANCE AND CTLE-SIDE LOAD
rsrc_ps drv_ps cin_ps {rsrc}
rsrc_ns drv_ns cin_ns {rsrc}
rsrc_pl drv_pl cin_pl {rsrc}
rsrc_nl drv_nl cin_nl {rsrc}
cw_cin_ps cin_ps 0 50f
cw_cin_ns cin_ns 0 50f
cw_cin_pl cin_pl 0 50f
cw_cin_nl cin_nl 0 50f

* DEVICES UNDER TEST
xdut_s cin_ps cin_ns out_ps out_ns bias_s vdd_s 0 ct_comp
xdut_l cin_pl cin_nl out_pl out_nl bias_l vdd_l 0 ct_comp

* PULSE_GEN INPUT AND WIRE
xlpp_s lo_ps out_ps vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlpn_s lo_ps out_ps 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xlnp_s lo_ns out_ns vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlnn_s lo_ns out_ns 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xlpp_l lo_pl out_pl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlpn_l lo_pl out_pl 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xlnp_l lo_nl out_nl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlnn_l lo_nl out_nl 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
cw_out_ps out_ps 0 10f
cw_out_ns out_ns 0 10f
cw_out_pl out_pl 0 10f
cw_out_nl out_nl 0 10f

.control
set num_threads=1
tran 1p $&tstop
let diff_s = v(cin_ps) - v(cin_ns)
let diff_l = v(cin_pl) - v(cin_nl)
let bad = 0

* DELAYS
* Crossings sit at the symbol boundaries 2, 3, 5, 6, 8, 10, 11 and 13: the first two are the
* inner transitions (+-A/3), the next two the outer ones (+-A), the rest mix inner and outer.
* pulse_gen times its pulses from the rising edge of out_p (data rising) and of out_n (data
* falling), so the spread of those edges is the one that reaches the clock.
foreach amp s l
  let dmin = 1
  let dmax = 0
  let amin = 1
  let amax = 0
  let outer_min = 1
  let skew = 0
  foreach k 2 3 5 6 8 10 11 13
    let tb = t0_s + ($k - 0.5) * ui_s
    let tc = -1
    let dp = -1
    let dn = -1
    meas tran tc when diff_$amp=0 td=$&tb cross=1
    meas tran dp trig diff_$amp val=0 td=$&tb cross=1 targ v(out_p$amp) val=$&half td=$&tc cross=1
    meas tran dn trig diff_$amp val=0 td=$&tb cross=1 targ v(out_n$amp) val=$&half td=$&tc cross=1
    if dp <= 0 or dn <= 0 or dp >= ui_s or dn >= ui_s
      echo "error: no output edge for crossing $k of comparator $amp"
      let bad = 1
    end
    if dp > dmax
      let dmax = dp
    end
    if dn > dmax
      let dmax = dn
    end
    if dp < dmin
      let dmin = dp
    end
    if dn < dmin
      let dmin = dn
    end
    let act = dn
    if $k = 2 or $k = 5 or $k = 8 or $k = 11
      let act = dp
    end
    if act > amax
      let amax = act
    end
    if act < amin
      let amin = act
    end
    if abs(dp - dn) > skew
      let skew = abs(dp - dn)
    end
    if $k < 4
      let small_$amp = dmax
    end
    if $k = 5 or $k = 6
      if dp < outer_min
        let outer_min = dp
      end
      if dn < outer_min
        let outer_min = dn
      end
    end
  end
  let spread_$amp = dmax - dmin
  let large_lo_$amp = outer_min
  let active_$amp = amax - amin
  let skew_$amp = skew
end

* INPUT EDGE
let lo = -0.8 * a_s / 3
let hi = 0.8 * a_s / 3
let edge = -1
meas tran edge trig diff_s val=$&lo td=$&t0_s rise=1 targ diff_s val=$&hi td=$&t0_s rise=1

* POWER
let pwr = -1
meas tran pwr avg i(vdd_s) from=$&t0_s to=$&tstop

if edge <= 0 or pwr >= 0
  echo "error: input edge or supply current not measured"
  let bad = 1
end
if bad > 0
  quit 1
end

let delay_small = small_s * 1e12
let delay_large = large_lo_l * 1e12
let delay_spread = (small_s - large_lo_l) * 1e12
let spread_small = spread_s * 1e12
let spread_large = spread_l * 1e12
let active_ps = active_s * 1e12
if active_l > active_s
  let active_ps = active_l * 1e12
end
let skew_ps = skew_s * 1e12
if skew_l > skew_s
  let skew_ps = skew_l * 1e12
end
let edge_ui = edge / ui_s
let power_mw = -pwr * 2 * half * 1e3
echo "comp_delay_small_ps = $&delay_small"
echo "comp_delay_large_ps = $&delay_large"
echo "comp_delay_spread_ps = $&delay_spread"
echo "comp_spread_a150_ps = $&spread_small"
echo "comp_spread_a300_ps = $&spread_large"
echo "comp_rise_spread_ps = $&active_ps"
echo "comp_pn_skew_ps = $&skew_ps"
echo "comp_input_edge_ui = $&edge_ui"
echo "comp_power_mw = $&power_mw"
.endc
.end
