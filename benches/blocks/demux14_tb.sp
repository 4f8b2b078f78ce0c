* demux14 testbench: PRBS7 words with the data swept through each capture edge, word timing at clk4, power
.param tper={2/baud}

* SUPPLIES
* Each demux and the divider have their own supply so that their power can be read alone.
vsup_rise vdd_rise 0 {vdd}
vsup_fall vdd_fall 0 {vdd}
vsup_div vdd_div 0 {vdd}
vsup_aux vdd_aux 0 {vdd}
vss vss 0 0

.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv

* FIXED CLOCK AND DIVIDER
vfix fix_src 0 pulse(0 {vdd} 0.3n 40p 40p {tper/2-40p} {tper})
Xfix1 fix_src fix_b vdd_aux vss tb_inv wn=1 wp=2
Xfix2 fix_b clk_fix vdd_aux vss tb_inv wn=2 wp=4
cw_clk_fix clk_fix 0 20f
Xdivider clk_fix clk2 clk4 clk_word vdd_div vss clk_div

* DIVIDER LOADS
* clk4 (clk_sym) and clk_word also reach the logic.
Xload4 clk4 load4 vdd_aux vss tb_inv wn=0.5 wp=1
Xloadw clk_word loadw vdd_aux vss tb_inv wn=0.5 wp=1
cw_clk2 clk2 0 20f
cw_clk4 clk4 0 30f
cw_clk_word clk_word 0 30f

* SLICED SYMBOLS
* PRBS7 symbols 0 to 87 (msb from bit 2k, lsb from bit 2k+1). Symbol k starts x after clk_fix
* source edge k (0.3 ns + k*tper). x is half a period for symbols 1 to 15 and from 76 on, and for
* symbols 16 to 75 it sweeps -160 to 20 ps in 20 ps steps, 28 to 340 ps in 8 ps steps and 360 to
* 540 ps in 20 ps steps. The edge = 0 demux takes a stream timed from the rising edges, the
* edge = 1 demux one timed from the falling edges. The second inverter matches the therm_dec
* output stage.
vmsb_r src_msb_r 0 pwl(0 0 {0.3n+3*tper+tper/2} 0 {0.3n+3*tper+tper/2+40p} {vdd}
+ {0.3n+4*tper+tper/2} {vdd} {0.3n+4*tper+tper/2+40p} 0
+ {0.3n+6*tper+tper/2} 0 {0.3n+6*tper+tper/2+40p} {vdd}
+ {0.3n+7*tper+tper/2} {vdd} {0.3n+7*tper+tper/2+40p} 0
+ {0.3n+9*tper+tper/2} 0 {0.3n+9*tper+tper/2+40p} {vdd}
+ {0.3n+11*tper+tper/2} {vdd} {0.3n+11*tper+tper/2+40p} 0
+ {0.3n+12*tper+tper/2} 0 {0.3n+12*tper+tper/2+40p} {vdd}
+ {0.3n+14*tper+tper/2} {vdd} {0.3n+14*tper+tper/2+40p} 0
+ {0.3n+15*tper+tper/2} 0 {0.3n+15*tper+tper/2+40p} {vdd}
+ {0.3n+16*tper-160p} {vdd} {0.3n+16*tper-160p+40p} 0
+ {0.3n+17*tper-140p} 0 {0.3n+17*tper-140p+40p} {vdd}
+ {0.3n+19*tper-100p} {vdd} {0.3n+19*tper-100p+40p} 0
+ {0.3n+20*tper-80p} 0 {0.3n+20*tper-80p+40p} {vdd}
+ {0.3n+24*tper+0p} {vdd} {0.3n+24*tper+0p+40p} 0
+ {0.3n+25*tper+20p} 0 {0.3n+25*tper+20p+40p} {vdd}
+ {0.3n+27*tper+36p} {vdd} {0.3n+27*tper+36p+40p} 0
+ {0.3n+30*tper+60p} 0 {0.3n+30*tper+60p+40p} {vdd}
+ {0.3n+32*tper+76p} {vdd} {0.3n+32*tper+76p+40p} 0
+ {0.3n+33*tper+84p} 0 {0.3n+33*tper+84p+40p} {vdd}
+ {0.3n+34*tper+92p} {vdd} {0.3n+34*tper+92p+40p} 0
+ {0.3n+36*tper+108p} 0 {0.3n+36*tper+108p+40p} {vdd}
+ {0.3n+37*tper+116p} {vdd} {0.3n+37*tper+116p+40p} 0
+ {0.3n+38*tper+124p} 0 {0.3n+38*tper+124p+40p} {vdd}
+ {0.3n+41*tper+148p} {vdd} {0.3n+41*tper+148p+40p} 0
+ {0.3n+42*tper+156p} 0 {0.3n+42*tper+156p+40p} {vdd}
+ {0.3n+45*tper+180p} {vdd} {0.3n+45*tper+180p+40p} 0
+ {0.3n+47*tper+196p} 0 {0.3n+47*tper+196p+40p} {vdd}
+ {0.3n+49*tper+212p} {vdd} {0.3n+49*tper+212p+40p} 0
+ {0.3n+51*tper+228p} 0 {0.3n+51*tper+228p+40p} {vdd}
+ {0.3n+52*tper+236p} {vdd} {0.3n+52*tper+236p+40p} 0
+ {0.3n+53*tper+244p} 0 {0.3n+53*tper+244p+40p} {vdd}
+ {0.3n+54*tper+252p} {vdd} {0.3n+54*tper+252p+40p} 0
+ {0.3n+55*tper+260p} 0 {0.3n+55*tper+260p+40p} {vdd}
+ {0.3n+56*tper+268p} {vdd} {0.3n+56*tper+268p+40p} 0
+ {0.3n+57*tper+276p} 0 {0.3n+57*tper+276p+40p} {vdd}
+ {0.3n+64*tper+332p} {vdd} {0.3n+64*tper+332p+40p} 0
+ {0.3n+70*tper+440p} 0 {0.3n+70*tper+440p+40p} {vdd}
+ {0.3n+71*tper+460p} {vdd} {0.3n+71*tper+460p+40p} 0
+ {0.3n+76*tper+tper/2} 0 {0.3n+76*tper+tper/2+40p} {vdd}
+ {0.3n+78*tper+tper/2} {vdd} {0.3n+78*tper+tper/2+40p} 0
+ {0.3n+82*tper+tper/2} 0 {0.3n+82*tper+tper/2+40p} {vdd}
+ {0.3n+83*tper+tper/2} {vdd} {0.3n+83*tper+tper/2+40p} 0
+ {0.3n+84*tper+tper/2} 0 {0.3n+84*tper+tper/2+40p} {vdd}
+ {0.3n+85*tper+tper/2} {vdd} {0.3n+85*tper+tper/2+40p} 0)
vlsb_r src_lsb_r 0 pwl(0 0 {0.3n+6*tper+tper/2} 0 {0.3n+6*tper+tper/2+40p} {vdd}
+ {0.3n+7*tper+tper/2} {vdd} {0.3n+7*tper+tper/2+40p} 0
+ {0.3n+12*tper+tper/2} 0 {0.3n+12*tper+tper/2+40p} {vdd}
+ {0.3n+14*tper+tper/2} {vdd} {0.3n+14*tper+tper/2+40p} 0
+ {0.3n+18*tper-120p} 0 {0.3n+18*tper-120p+40p} {vdd}
+ {0.3n+19*tper-100p} {vdd} {0.3n+19*tper-100p+40p} 0
+ {0.3n+20*tper-80p} 0 {0.3n+20*tper-80p+40p} {vdd}
+ {0.3n+21*tper-60p} {vdd} {0.3n+21*tper-60p+40p} 0
+ {0.3n+24*tper+0p} 0 {0.3n+24*tper+0p+40p} {vdd}
+ {0.3n+28*tper+44p} {vdd} {0.3n+28*tper+44p+40p} 0
+ {0.3n+30*tper+60p} 0 {0.3n+30*tper+60p+40p} {vdd}
+ {0.3n+31*tper+68p} {vdd} {0.3n+31*tper+68p+40p} 0
+ {0.3n+34*tper+92p} 0 {0.3n+34*tper+92p+40p} {vdd}
+ {0.3n+35*tper+100p} {vdd} {0.3n+35*tper+100p+40p} 0
+ {0.3n+36*tper+108p} 0 {0.3n+36*tper+108p+40p} {vdd}
+ {0.3n+38*tper+124p} {vdd} {0.3n+38*tper+124p+40p} 0
+ {0.3n+40*tper+140p} 0 {0.3n+40*tper+140p+40p} {vdd}
+ {0.3n+43*tper+164p} {vdd} {0.3n+43*tper+164p+40p} 0
+ {0.3n+44*tper+172p} 0 {0.3n+44*tper+172p+40p} {vdd}
+ {0.3n+45*tper+180p} {vdd} {0.3n+45*tper+180p+40p} 0
+ {0.3n+46*tper+188p} 0 {0.3n+46*tper+188p+40p} {vdd}
+ {0.3n+47*tper+196p} {vdd} {0.3n+47*tper+196p+40p} 0
+ {0.3n+49*tper+212p} 0 {0.3n+49*tper+212p+40p} {vdd}
+ {0.3n+54*tper+252p} {vdd} {0.3n+54*tper+252p+40p} 0
+ {0.3n+55*tper+260p} 0 {0.3n+55*tper+260p+40p} {vdd}
+ {0.3n+56*tper+268p} {vdd} {0.3n+56*tper+268p+40p} 0
+ {0.3n+60*tper+300p} 0 {0.3n+60*tper+300p+40p} {vdd}
+ {0.3n+63*tper+324p} {vdd} {0.3n+63*tper+324p+40p} 0
+ {0.3n+66*tper+360p} 0 {0.3n+66*tper+360p+40p} {vdd}
+ {0.3n+67*tper+380p} {vdd} {0.3n+67*tper+380p+40p} 0
+ {0.3n+69*tper+420p} 0 {0.3n+69*tper+420p+40p} {vdd}
+ {0.3n+70*tper+440p} {vdd} {0.3n+70*tper+440p+40p} 0
+ {0.3n+72*tper+480p} 0 {0.3n+72*tper+480p+40p} {vdd}
+ {0.3n+74*tper+520p} {vdd} {0.3n+74*tper+520p+40p} 0
+ {0.3n+75*tper+540p} 0 {0.3n+75*tper+540p+40p} {vdd}
+ {0.3n+77*tper+tper/2} {vdd} {0.3n+77*tper+tper/2+40p} 0
+ {0.3n+78*tper+tper/2} 0 {0.3n+78*tper+tper/2+40p} {vdd}
+ {0.3n+79*tper+tper/2} {vdd} {0.3n+79*tper+tper/2+40p} 0
+ {0.3n+80*tper+tper/2} 0 {0.3n+80*tper+tper/2+40p} {vdd}
+ {0.3n+82*tper+tper/2} {vdd} {0.3n+82*tper+tper/2+40p} 0
+ {0.3n+83*tper+tper/2} 0 {0.3n+83*tper+tper/2+40p} {vdd}
+ {0.3n+87*tper+tper/2} {vdd} {0.3n+87*tper+tper/2+40p} 0)
vmsb_f src_msb_f 0 pwl(0 0 {0.3n+tper/2+3*tper+tper/2} 0 {0.3n+tper/2+3*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+4*tper+tper/2} {vdd} {0.3n+tper/2+4*tper+tper/2+40p} 0
+ {0.3n+tper/2+6*tper+tper/2} 0 {0.3n+tper/2+6*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+7*tper+tper/2} {vdd} {0.3n+tper/2+7*tper+tper/2+40p} 0
+ {0.3n+tper/2+9*tper+tper/2} 0 {0.3n+tper/2+9*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+11*tper+tper/2} {vdd} {0.3n+tper/2+11*tper+tper/2+40p} 0
+ {0.3n+tper/2+12*tper+tper/2} 0 {0.3n+tper/2+12*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+14*tper+tper/2} {vdd} {0.3n+tper/2+14*tper+tper/2+40p} 0
+ {0.3n+tper/2+15*tper+tper/2} 0 {0.3n+tper/2+15*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+16*tper-160p} {vdd} {0.3n+tper/2+16*tper-160p+40p} 0
+ {0.3n+tper/2+17*tper-140p} 0 {0.3n+tper/2+17*tper-140p+40p} {vdd}
+ {0.3n+tper/2+19*tper-100p} {vdd} {0.3n+tper/2+19*tper-100p+40p} 0
+ {0.3n+tper/2+20*tper-80p} 0 {0.3n+tper/2+20*tper-80p+40p} {vdd}
+ {0.3n+tper/2+24*tper+0p} {vdd} {0.3n+tper/2+24*tper+0p+40p} 0
+ {0.3n+tper/2+25*tper+20p} 0 {0.3n+tper/2+25*tper+20p+40p} {vdd}
+ {0.3n+tper/2+27*tper+36p} {vdd} {0.3n+tper/2+27*tper+36p+40p} 0
+ {0.3n+tper/2+30*tper+60p} 0 {0.3n+tper/2+30*tper+60p+40p} {vdd}
+ {0.3n+tper/2+32*tper+76p} {vdd} {0.3n+tper/2+32*tper+76p+40p} 0
+ {0.3n+tper/2+33*tper+84p} 0 {0.3n+tper/2+33*tper+84p+40p} {vdd}
+ {0.3n+tper/2+34*tper+92p} {vdd} {0.3n+tper/2+34*tper+92p+40p} 0
+ {0.3n+tper/2+36*tper+108p} 0 {0.3n+tper/2+36*tper+108p+40p} {vdd}
+ {0.3n+tper/2+37*tper+116p} {vdd} {0.3n+tper/2+37*tper+116p+40p} 0
+ {0.3n+tper/2+38*tper+124p} 0 {0.3n+tper/2+38*tper+124p+40p} {vdd}
+ {0.3n+tper/2+41*tper+148p} {vdd} {0.3n+tper/2+41*tper+148p+40p} 0
+ {0.3n+tper/2+42*tper+156p} 0 {0.3n+tper/2+42*tper+156p+40p} {vdd}
+ {0.3n+tper/2+45*tper+180p} {vdd} {0.3n+tper/2+45*tper+180p+40p} 0
+ {0.3n+tper/2+47*tper+196p} 0 {0.3n+tper/2+47*tper+196p+40p} {vdd}
+ {0.3n+tper/2+49*tper+212p} {vdd} {0.3n+tper/2+49*tper+212p+40p} 0
+ {0.3n+tper/2+51*tper+228p} 0 {0.3n+tper/2+51*tper+228p+40p} {vdd}
+ {0.3n+tper/2+52*tper+236p} {vdd} {0.3n+tper/2+52*tper+236p+40p} 0
+ {0.3n+tper/2+53*tper+244p} 0 {0.3n+tper/2+53*tper+244p+40p} {vdd}
+ {0.3n+tper/2+54*tper+252p} {vdd} {0.3n+tper/2+54*tper+252p+40p} 0
+ {0.3n+tper/2+55*tper+260p} 0 {0.3n+tper/2+55*tper+260p+40p} {vdd}
+ {0.3n+tper/2+56*tper+268p} {vdd} {0.3n+tper/2+56*tper+268p+40p} 0
+ {0.3n+tper/2+57*tper+276p} 0 {0.3n+tper/2+57*tper+276p+40p} {vdd}
+ {0.3n+tper/2+64*tper+332p} {vdd} {0.3n+tper/2+64*tper+332p+40p} 0
+ {0.3n+tper/2+70*tper+440p} 0 {0.3n+tper/2+70*tper+440p+40p} {vdd}
+ {0.3n+tper/2+71*tper+460p} {vdd} {0.3n+tper/2+71*tper+460p+40p} 0
+ {0.3n+tper/2+76*tper+tper/2} 0 {0.3n+tper/2+76*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+78*tper+tper/2} {vdd} {0.3n+tper/2+78*tper+tper/2+40p} 0
+ {0.3n+tper/2+82*tper+tper/2} 0 {0.3n+tper/2+82*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+83*tper+tper/2} {vdd} {0.3n+tper/2+83*tper+tper/2+40p} 0
+ {0.3n+tper/2+84*tper+tper/2} 0 {0.3n+tper/2+84*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+85*tper+tper/2} {vdd} {0.3n+tper/2+85*tper+tper/2+40p} 0)
vlsb_f src_lsb_f 0 pwl(0 0 {0.3n+tper/2+6*tper+tper/2} 0 {0.3n+tper/2+6*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+7*tper+tper/2} {vdd} {0.3n+tper/2+7*tper+tper/2+40p} 0
+ {0.3n+tper/2+12*tper+tper/2} 0 {0.3n+tper/2+12*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+14*tper+tper/2} {vdd} {0.3n+tper/2+14*tper+tper/2+40p} 0
+ {0.3n+tper/2+18*tper-120p} 0 {0.3n+tper/2+18*tper-120p+40p} {vdd}
+ {0.3n+tper/2+19*tper-100p} {vdd} {0.3n+tper/2+19*tper-100p+40p} 0
+ {0.3n+tper/2+20*tper-80p} 0 {0.3n+tper/2+20*tper-80p+40p} {vdd}
+ {0.3n+tper/2+21*tper-60p} {vdd} {0.3n+tper/2+21*tper-60p+40p} 0
+ {0.3n+tper/2+24*tper+0p} 0 {0.3n+tper/2+24*tper+0p+40p} {vdd}
+ {0.3n+tper/2+28*tper+44p} {vdd} {0.3n+tper/2+28*tper+44p+40p} 0
+ {0.3n+tper/2+30*tper+60p} 0 {0.3n+tper/2+30*tper+60p+40p} {vdd}
+ {0.3n+tper/2+31*tper+68p} {vdd} {0.3n+tper/2+31*tper+68p+40p} 0
+ {0.3n+tper/2+34*tper+92p} 0 {0.3n+tper/2+34*tper+92p+40p} {vdd}
+ {0.3n+tper/2+35*tper+100p} {vdd} {0.3n+tper/2+35*tper+100p+40p} 0
+ {0.3n+tper/2+36*tper+108p} 0 {0.3n+tper/2+36*tper+108p+40p} {vdd}
+ {0.3n+tper/2+38*tper+124p} {vdd} {0.3n+tper/2+38*tper+124p+40p} 0
+ {0.3n+tper/2+40*tper+140p} 0 {0.3n+tper/2+40*tper+140p+40p} {vdd}
+ {0.3n+tper/2+43*tper+164p} {vdd} {0.3n+tper/2+43*tper+164p+40p} 0
+ {0.3n+tper/2+44*tper+172p} 0 {0.3n+tper/2+44*tper+172p+40p} {vdd}
+ {0.3n+tper/2+45*tper+180p} {vdd} {0.3n+tper/2+45*tper+180p+40p} 0
+ {0.3n+tper/2+46*tper+188p} 0 {0.3n+tper/2+46*tper+188p+40p} {vdd}
+ {0.3n+tper/2+47*tper+196p} {vdd} {0.3n+tper/2+47*tper+196p+40p} 0
+ {0.3n+tper/2+49*tper+212p} 0 {0.3n+tper/2+49*tper+212p+40p} {vdd}
+ {0.3n+tper/2+54*tper+252p} {vdd} {0.3n+tper/2+54*tper+252p+40p} 0
+ {0.3n+tper/2+55*tper+260p} 0 {0.3n+tper/2+55*tper+260p+40p} {vdd}
+ {0.3n+tper/2+56*tper+268p} {vdd} {0.3n+tper/2+56*tper+268p+40p} 0
+ {0.3n+tper/2+60*tper+300p} 0 {0.3n+tper/2+60*tper+300p+40p} {vdd}
+ {0.3n+tper/2+63*tper+324p} {vdd} {0.3n+tper/2+63*tper+324p+40p} 0
+ {0.3n+tper/2+66*tper+360p} 0 {0.3n+tper/2+66*tper+360p+40p} {vdd}
+ {0.3n+tper/2+67*tper+380p} {vdd} {0.3n+tper/2+67*tper+380p+40p} 0
+ {0.3n+tper/2+69*tper+420p} 0 {0.3n+tper/2+69*tper+420p+40p} {vdd}
+ {0.3n+tper/2+70*tper+440p} {vdd} {0.3n+tper/2+70*tper+440p+40p} 0
+ {0.3n+tper/2+72*tper+480p} 0 {0.3n+tper/2+72*tper+480p+40p} {vdd}
+ {0.3n+tper/2+74*tper+520p} {vdd} {0.3n+tper/2+74*tper+520p+40p} 0
+ {0.3n+tper/2+75*tper+540p} 0 {0.3n+tper/2+75*tper+540p+40p} {vdd}
+ {0.3n+tper/2+77*tper+tper/2} {vdd} {0.3n+tper/2+77*tper+tper/2+40p} 0
+ {0.3n+tper/2+78*tper+tper/2} 0 {0.3n+tper/2+78*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+79*tper+tper/2} {vdd} {0.3n+tper/2+79*tper+tper/2+40p} 0
+ {0.3n+tper/2+80*tper+tper/2} 0 {0.3n+tper/2+80*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+82*tper+tper/2} {vdd} {0.3n+tper/2+82*tper+tper/2+40p} 0
+ {0.3n+tper/2+83*tper+tper/2} 0 {0.3n+tper/2+83*tper+tper/2+40p} {vdd}
+ {0.3n+tper/2+87*tper+tper/2} {vdd} {0.3n+tper/2+87*tper+tper/2+40p} 0)
Xmsb_r1 src_msb_r msb_r_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xmsb_r2 msb_r_b msb_r vdd_aux vss tb_inv wn=0.84 wp=1.68
Xlsb_r1 src_lsb_r lsb_r_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlsb_r2 lsb_r_b lsb_r vdd_aux vss tb_inv wn=0.84 wp=1.68
Xmsb_f1 src_msb_f msb_f_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xmsb_f2 msb_f_b msb_f vdd_aux vss tb_inv wn=0.84 wp=1.68
Xlsb_f1 src_lsb_f lsb_f_b vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlsb_f2 lsb_f_b lsb_f vdd_aux vss tb_inv wn=0.84 wp=1.68
cw_msb_r msb_r 0 10f
cw_lsb_r lsb_r 0 10f
cw_msb_f msb_f 0 10f
cw_lsb_f lsb_f 0 10f

* DEVICES UNDER TEST
* Together they load clk_fix, clk2 and clk4 as the two banks do.
Xrise msb_r lsb_r clk_fix vss clk2 clk4 r7 r6 r5 r4 r3 r2 r1 r0 vdd_rise vss demux14
Xfall msb_f lsb_f clk_fix vdd_fall clk2 clk4 f7 f6 f5 f4 f3 f2 f1 f0 vdd_fall vss demux14

* OUTPUT LOADS
* A logic flop input and wire on every bit
Xlr7 r7 lr7 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr6 r6 lr6 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr5 r5 lr5 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr4 r4 lr4 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr3 r3 lr3 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr2 r2 lr2 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr1 r1 lr1 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlr0 r0 lr0 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf7 f7 lf7 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf6 f6 lf6 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf5 f5 lf5 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf4 f4 lf4 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf3 f3 lf3 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf2 f2 lf2 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf1 f1 lf1 vdd_aux vss tb_inv wn=0.42 wp=0.84
Xlf0 f0 lf0 vdd_aux vss tb_inv wn=0.42 wp=0.84
cw_r7 r7 0 10f
cw_r6 r6 0 10f
cw_r5 r5 0 10f
cw_r4 r4 0 10f
cw_r3 r3 0 10f
cw_r2 r2 0 10f
cw_r1 r1 0 10f
cw_r0 r0 0 10f
cw_f7 f7 0 10f
cw_f6 f6 0 10f
cw_f5 f5 0 10f
cw_f4 f4 0 10f
cw_f3 f3 0 10f
cw_f2 f2 0 10f
cw_f1 f1 0 10f
cw_f0 f0 0 10f

.control
set num_threads=1
option klu
save clk_fix clk4 vdd_aux msb_r lsb_r msb_f lsb_f src_msb_r src_lsb_r src_msb_f src_lsb_f
save r7 r6 r5 r4 r3 r2 r1 r0 f7 f6 f5 f4 f3 f2 f1 f0
save vsup_rise#branch vsup_fall#branch vsup_div#branch
tran 5p 150n

* CPU TIME
* ngspice's own analysis time is wall-clock time, so the CPU time (user and system, whole
* seconds, parsing included) is read from ps for this ngspice process.
set ngspice_pid = $$
shell ps -o cputimes -p $ngspice_pid | sed -n "2s/^ */cpu_seconds = /p"

* Everything below reads the waveforms on a uniform 5 ps grid. A crossing is interpolated
* between the two grid points around it.
linearize
let grid_step = time[1] - time[0]
let n = length(time)
let later = time[1,n-1]
let vh = v(vdd_aux)[0]/2
let t_end = time[n-1]

* CLOCK EDGES AT THE DEMUX PINS
let hi = v(clk_fix) gt vh
let turn = hi[1,n-1] - hi[0,n-2]
let pick = (turn eq 1)*(later gt 10n)
let k = floor(vecmin(later + 1 - pick)/grid_step + 0.5)
let rise_a = time[k-1] + grid_step*(vh - v(clk_fix)[k-1])/(v(clk_fix)[k] - v(clk_fix)[k-1])
let pick = (turn eq 1)*(later gt rise_a + 40n)
let k = floor(vecmin(later + 1 - pick)/grid_step + 0.5)
let rise_b = time[k-1] + grid_step*(vh - v(clk_fix)[k-1])/(v(clk_fix)[k] - v(clk_fix)[k-1])
let pick = (turn eq -1)*(later gt rise_a)
let k = floor(vecmin(later + 1 - pick)/grid_step + 0.5)
let fall_a = time[k-1] + grid_step*(vh - v(clk_fix)[k-1])/(v(clk_fix)[k] - v(clk_fix)[k-1])
if rise_b ge t_end or fall_a ge t_end
  echo "error: clk_fix has no edges"
  quit 1
end
let pick = (turn eq 1)*(later gt rise_a + 0.1n)
let k = floor(vecmin(later + 1 - pick)/grid_step + 0.5)
let tper = time[k-1] + grid_step*(vh - v(clk_fix)[k-1])/(v(clk_fix)[k] - v(clk_fix)[k-1]) - rise_a
let tper = (rise_b - rise_a)/floor((rise_b - rise_a)/tper + 0.5)
let high_time = fall_a - rise_a
let rise_0 = rise_a - tper*floor((rise_a - 0.3n)/tper + 0.5)
let fall_0 = rise_0 + high_time

* DATA DELAY
* From the source to the demux pin, for both directions of every data input. The source
* crosses half vdd 20 ps into its 40 ps edge.
let delays = vector(8)*0
let count = 0
foreach name msb_r lsb_r msb_f lsb_f
  let dir = 1
  while dir ge -1
    let hi = v(src_$name) gt vh
    let turn = hi[1,n-1] - hi[0,n-2]
    let pick = (turn eq dir)*(later gt 10n)
    let k = floor(vecmin(later + 1 - pick)/grid_step + 0.5)
    let t_src = time[k-1] + grid_step*(vh - v(src_$name)[k-1])/(v(src_$name)[k] - v(src_$name)[k-1])
    let hi = v($name) gt vh
    let turn = hi[1,n-1] - hi[0,n-2]
    let pick = (turn eq dir)*(later gt t_src)
    let k = floor(vecmin(later + 1 - pick)/grid_step + 0.5)
    if k ge n - 1
      echo "error: no data edge on $name"
      quit 1
    end
    let t_pin = time[k-1] + grid_step*(vh - v($name)[k-1])/(v($name)[k] - v($name)[k-1])
    let delays[count] = t_pin - t_src
    let count = count + 1
    let dir = dir - 2
  end
end
let spread = vecmax(delays) - vecmin(delays)

* x is the data change at the pin after the capture-side clk_fix edge at the pin.
let offset = vector(2)
let offset[0] = 0.32n + mean(delays[0,3]) - rise_0
let offset[1] = 0.32n + tper/2 + mean(delays[4,7]) - fall_0

* PATTERN AND SWEEP
let nsym = 88
compose part0 values 0 0 0 2 0 0 3 0 0 2 2 0 3 3 0 2 0 2 3 0 3 2 2 2 1 3 3 1 0 0
compose part1 values 3 2 0 2 1 0 3 1 2 2 3 1 3 2 3 0 1 2 2 1 1 3 1 3 0 3 0 2 2 2
compose part2 values 3 3 3 2 0 0 1 0 0 1 2 0 1 1 0 1 3 2 1 0 1 1 2 1 3 1 1 0
let sym = vector(nsym)*0
let xs = vector(nsym)*0
let k = 0
while k lt nsym
  if k lt 30
    let sym[k] = part0[k]
  else
    if k lt 60
      let sym[k] = part1[k - 30]
    else
      let sym[k] = part2[k - 60]
    end
  end
  let xs[k] = tper/2
  if k ge 16 and k le 25
    let xs[k] = -160p + 20p*(k - 16)
  end
  if k ge 26 and k le 65
    let xs[k] = 28p + 8p*(k - 26)
  end
  if k ge 66 and k le 75
    let xs[k] = 360p + 20p*(k - 66)
  end
  let k = k + 1
end

* WORDS
* Read at every clk4 rising edge from 16 ns on, where the logic reads them; slot 4w holds
* d1:d0 of word w.
let hi = v(clk4) gt vh
let turn = hi[1,n-1] - hi[0,n-2]
let wmax = 40
let reads = vector(wmax)*0
let nword = 0
let since = 16n
while nword lt wmax
  let pick = (turn eq 1)*(later gt since)
  let k = floor(vecmin(later + 1 - pick)/grid_step + 0.5)
  if k ge n - 1
    break
  end
  let reads[nword] = time[k-1] + grid_step*(vh - v(clk4)[k-1])/(v(clk4)[k] - v(clk4)[k-1])
  let since = reads[nword] + 1n
  let nword = nword + 1
end
if nword lt 20
  echo "error: only $&nword clk4 edges"
  quit 1
end
let nword = nword - 1
let nslot = 4*nword
let got = vector(2*nslot)*0
let unclear = 0
let side = 0
foreach dut r f
  let w = 0
  while w lt nword
    let k = floor(reads[w]/grid_step + 0.5)
    let p = 0
    while p lt 4
      let upper = v({$dut}7)[k]
      let lower = v({$dut}6)[k]
      if p = 0
        let upper = v({$dut}1)[k]
        let lower = v({$dut}0)[k]
      end
      if p = 1
        let upper = v({$dut}3)[k]
        let lower = v({$dut}2)[k]
      end
      if p = 2
        let upper = v({$dut}5)[k]
        let lower = v({$dut}4)[k]
      end
      if abs(upper - vh) lt 0.6*vh or abs(lower - vh) lt 0.6*vh
        let unclear = unclear + 1
      end
      let got[side*nslot + 4*w + p] = 2*(upper gt vh) + (lower gt vh)
      let p = p + 1
    end
    let w = w + 1
  end
  let side = side + 1
end
if unclear gt 0
  echo "error: $&unclear word bits between logic levels at the clk4 edge"
  quit 1
end

* CAPTURE
* The symbol that changes x after capture edge k is taken at that edge when x lies before the
* capture instant, or else the symbol before it is taken again. Each bit that changes is thus
* made or missed at its x. The bad zone runs from the latest x made to the earliest x missed
* (or the other way round where they overlap). A bit that does not change must come out right,
* and at the half-period x every symbol must.
let zone_lo = vector(2)
let zone_hi = vector(2)
let mixed = vector(2)*0
let wrong = vector(2)*0
let checked = vector(2)*0
let latency = vector(2)*0
let side = 0
while side lt 2
  let base = side*nslot
  let lag = -1
  let j = 1
  while j lt nsym - 8 and lag lt 0
    let good = 1
    let m = 0
    while m lt 8
      if got[base + m] ne sym[m + j - 1]
        let good = 0
        break
      end
      let m = m + 1
    end
    if good = 1
      let lag = j
    end
    let j = j + 1
  end
  if lag lt 0
    echo "error: the first words of edge = $&side match no stretch of the pattern"
    quit 1
  end
  let latency[side] = (reads[0] - rise_0 - side*high_time - (lag + 3)*tper)/tper
  let made_max = -1
  let missed_min = 1
  let m = 0
  while m lt nslot and m + lag lt nsym
    let new = sym[m + lag]
    let old = sym[m + lag - 1]
    let g = got[base + m]
    let x = xs[m + lag] + offset[side]
    let fails = 0
    let verdicts = 0
    let made = 0
    let bit = 0
    while bit lt 2
      let weight = 2 - bit
      let b_new = floor(new/weight) - 2*floor(new/(2*weight))
      let b_old = floor(old/weight) - 2*floor(old/(2*weight))
      let b_got = floor(g/weight) - 2*floor(g/(2*weight))
      if b_new = b_old
        if b_got ne b_new
          let fails = 1
        end
      else
        let verdicts = verdicts + 1
        if b_got = b_new
          let made = made + 1
          if x gt made_max
            let made_max = x
          end
        else
          if x lt missed_min
            let missed_min = x
          end
        end
      end
      let bit = bit + 1
    end
    if verdicts = 2 and made = 1
      let mixed[side] = mixed[side] + 1
    end
    if xs[m + lag] = tper/2 and g ne old
      let fails = 1
    end
    let wrong[side] = wrong[side] + fails
    let checked[side] = checked[side] + 1
    let m = m + 1
  end
  if made_max lt -0.5 or missed_min gt 0.5
    echo "error: edge = $&side never made or never missed a change"
    quit 1
  end
  let zone_lo[side] = made_max
  let zone_hi[side] = missed_min
  if missed_min lt made_max
    let zone_lo[side] = missed_min
    let zone_hi[side] = made_max
  end
  if zone_lo[side] le xs[16] + offset[side] or zone_hi[side] ge xs[75] + offset[side]
    echo "error: the bad zone of edge = $&side is not inside the sweep"
    quit 1
  end
  let side = side + 1
end

* BETTER EDGE
* Zones against the clk_fix rising edge; for each x on a 1 ps grid the better edge keeps the
* larger distance to its own zone.
let zone_lo[1] = zone_lo[1] + high_time
let zone_hi[1] = zone_hi[1] + high_time
let grid = vector(floor(tper/1p))*1p
let centre = (zone_lo[0] + zone_hi[0])/2
let half = (zone_hi[0] - zone_lo[0])/2
let phase = grid - centre - tper*floor((grid - centre)/tper)
let gap = phase*(phase le tper - phase) + (tper - phase)*(phase gt tper - phase)
let m_rise = (gap - half)*(gap gt half)
let centre = (zone_lo[1] + zone_hi[1])/2
let half = (zone_hi[1] - zone_lo[1])/2
let phase = grid - centre - tper*floor((grid - centre)/tper)
let gap = phase*(phase le tper - phase) + (tper - phase)*(phase gt tper - phase)
let m_fall = (gap - half)*(gap gt half)
let better = m_rise*(m_rise ge m_fall) + m_fall*(m_fall gt m_rise)
let worst = vecmin(better)

* WORD TIMING
* Setup is the clk4 rising edge less the last output change before it, hold the first change
* after it less the edge, over every read word.
let setup_time = vector(2)
let hold_time = vector(2)
let side = 0
foreach dut r f
  let moved = later*0
  foreach bit 7 6 5 4 3 2 1 0
    let hi = v({$dut}$bit) gt vh
    let moved = moved + (hi[1,n-1] ne hi[0,n-2])
  end
  let moved = moved gt 0
  let setup_time[side] = 1
  let hold_time[side] = 1
  let w = 1
  while w lt nword
    let ahead = vecmax(later*moved*(later lt reads[w])*(later gt reads[w - 1]))
    if ahead gt 0 and reads[w] - ahead lt setup_time[side]
      let setup_time[side] = reads[w] - ahead
    end
    let behind = vecmin(later + 1 - moved*(later gt reads[w])*(later lt reads[w + 1])) - grid_step
    if behind lt 1 - grid_step and behind - reads[w] lt hold_time[side]
      let hold_time[side] = behind - reads[w]
    end
    let w = w + 1
  end
  let side = side + 1
end

* POWER
* Over whole clk4 periods of the read words
let k0 = floor(reads[0]/grid_step + 0.5)
let k1 = floor(reads[nword]/grid_step + 0.5)
let p_rise = -mean(i(vsup_rise)[k0,k1])*2*vh
let p_fall = -mean(i(vsup_fall)[k0,k1])*2*vh
let p_div = -mean(i(vsup_div)[k0,k1])*2*vh

let figure = 1e12*zone_lo[0]
echo "bad_zone_rise_start_ps = $&figure"
let figure = 1e12*zone_hi[0]
echo "bad_zone_rise_stop_ps = $&figure"
let figure = 1e12*zone_lo[1]
echo "bad_zone_fall_start_ps = $&figure"
let figure = 1e12*zone_hi[1]
echo "bad_zone_fall_stop_ps = $&figure"
let figure = mixed[0]
echo "bad_zone_rise_mixed_symbols = $&figure"
let figure = mixed[1]
echo "bad_zone_fall_mixed_symbols = $&figure"
let figure = 1e12*worst
echo "better_edge_margin_min_ps = $&figure"
let figure = 1e12*spread
echo "data_change_spread_ps = $&figure"
let figure = 1e12*mean(delays)
echo "data_delay_ps = $&figure"
let figure = wrong[0]
echo "word_errors_edge0 = $&figure"
let figure = wrong[1]
echo "word_errors_edge1 = $&figure"
let figure = checked[0]
echo "symbols_checked_edge0 = $&figure"
let figure = checked[1]
echo "symbols_checked_edge1 = $&figure"
let figure = latency[0]
echo "word_latency_edge0_periods = $&figure"
let figure = latency[1]
echo "word_latency_edge1_periods = $&figure"
let figure = 1e12*setup_time[0]
echo "word_setup_edge0_ps = $&figure"
let figure = 1e12*hold_time[0]
echo "word_hold_edge0_ps = $&figure"
let figure = 1e12*setup_time[1]
echo "word_setup_edge1_ps = $&figure"
let figure = 1e12*hold_time[1]
echo "word_hold_edge1_ps = $&figure"
let figure = 1e6*p_rise
echo "demux_power_edge0_uw = $&figure"
let figure = 1e6*p_fall
echo "demux_power_edge1_uw = $&figure"
let figure = 1e6*p_div
echo "clk_div_power_uw = $&figure"
let figure = 1e6*(p_rise + p_fall + p_div)
echo "demux_pair_with_div_uw = $&figure"
quit 0
.endc
.end
