* Behavioural stand-ins for bringing up the lane bench. Never part of blocks/.

.subckt rx_term pad_p pad_n out_p out_n vdd vss
rp pad_p ct 50
rn pad_n ct 50
cct ct vss 2p
cpp pad_p vss 200f
cpn pad_n vss 200f
rop pad_p out_p 1
ron pad_n out_n 1
.ends

* LINEAR CTLE, ONE ZERO AND TWO POLES
.subckt ctle in_p in_n out_p out_n ibias vdd vss
rib ibias vss 10k
bd d vss v = 0.35*(v(in_p)-v(in_n))
rz d z 1k
cz d z 0.4p
rzg z vss 1.5k
bz z2 vss v = v(z)*2.5
r1 z2 p1 1k
c1 p1 vss 0.08p
bop out_p vss v = 1.2 + 0.5*v(p1)
bon out_n vss v = 1.2 - 0.5*v(p1)
.ends

.subckt ct_comp in_p in_n out_p out_n ibias vdd vss
rib ibias vss 10k
bx x vss v = v(vdd)/2*(1 + tanh((v(in_p)-v(in_n))/0.01))
rx x y 1k
cy y vss 40f
bop out_p vss v = v(y)
bon out_n vss v = v(vdd) - v(y)
.ends

.subckt pulse_gen in_p in_n pw2 pw1 pw0 ibias pulse_p pulse_n vdd vss
rib ibias vss 10k
rd in_p dl 10k
cd dl vss {0.4/1.25e9/10k/0.69}
bx x vss v = v(vdd)/2*(1 - tanh(20*(v(in_p)-v(vdd)/2)*(v(dl)-v(vdd)/2)))
rx x y 100
cy y vss 100f
bpp pulse_p vss v = v(y)
bpn pulse_n vss v = v(vdd) - v(y)
.ends

* The injector pulls stage 0's outputs toward their crossing while a pulse lasts
.subckt v2i pulse_p pulse_n inj3 inj2 inj1 inj0 iring ph135p ph135n ph0p ph0n tail2 vdd vss
rir iring vss 10k
bq ph0p ph0n i = 1e-2*(v(inj3)*8+v(inj2)*4+v(inj1)*2+v(inj0))/15/v(vdd)*v(pulse_p)/v(vdd)*(v(ph0p)-v(ph0n))
.ends


.subckt ring_osc ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ibias iring tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd vss
rib ibias vss 10k
rir iring vss 10k
bcode code vss v = (256*(v(ring8)>0.9) + 128*(v(ring7)>0.9) + 64*(v(ring6)>0.9) + 32*(v(ring5)>0.9)
+ + 16*(v(ring4)>0.9) + 8*(v(ring3)>0.9) + 4*(v(ring2)>0.9) + 2*(v(ring1)>0.9) + (v(ring0)>0.9))
x0 ph135n ph135p ph0p ph0n code vdd vss ring_osc_stage_c
x1 ph0p ph0n ph45p ph45n code vdd vss ring_osc_stage_c
x2 ph45p ph45n ph90p ph90n code vdd vss ring_osc_stage_c
x3 ph90p ph90n ph135p ph135n code vdd vss ring_osc_stage_c
rtail tail2 vss 1g
.ends

* Code 256 runs near 625 MHz; the small input offset starts the ring
.subckt ring_osc_stage_c ip in op on code vdd vss
bp op vss i = (-0.5*(1 + tanh((v(ip)-v(in)+1m)/0.05))*1e-3 + (v(op)-1.5)/300)*(1+v(code)/512)/1.5
bn on vss i = (-0.5*(1 + tanh((v(in)-v(ip)-1m)/0.05))*1e-3 + (v(on)-1.5)/300)*(1+v(code)/512)/1.5
cp op vss 0.9p
cn on vss 0.9p
.ends

.subckt phase_det pulse_p pulse_n ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n early vdd vss
be early vss v = v(vdd)/2*(1 + tanh((v(ph90p)-v(ph90n))/0.01))
.ends

.subckt clk_buf ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n sel2 sel1 sel0 fine2 fine1 fine0 ibias
+ clk_e clk_o clk_fix vdd vss
rib ibias vss 10k
bsel d vss v = (v(sel2) < 0.9 ? 1 : -1) * (
+   (v(sel1) < 0.9) ? ((v(sel0) < 0.9) ? v(ph0p)-v(ph0n) : v(ph45p)-v(ph45n))
+                   : ((v(sel0) < 0.9) ? v(ph90p)-v(ph90n) : v(ph135p)-v(ph135n)))
bfine f vss v = 4*(v(fine2) > 0.9) + 2*(v(fine1) > 0.9) + (v(fine0) > 0.9)
brd d dd i = (v(d) - v(dd))/(1k*(1 + v(f)))
cdd dd vss {0.03/1.25e9/1k}
be clk_e vss v = v(vdd)/2*(1 + tanh(v(dd)/0.02))
bo clk_o vss v = v(vdd)/2*(1 - tanh(v(dd)/0.02))
bf clk_fix vss v = v(vdd)/2*(1 + tanh((v(ph0p)-v(ph0n))/0.02))
.ends

* MASTER-SLAVE FLOP FROM SWITCHES, FOR THE DIGITAL STAND-INS
.model standin_sw sw vt=0.9 vh=0.01 ron=100 roff=1g
.subckt standin_dff d clk q vdd vss
bdr dr vss v = v(d) > v(vdd)/2 ? v(vdd) : 0
sm dr m vdd clk standin_sw
cm m vss 10f
ss m s clk vss standin_sw
cs s vss 10f
bq q vss v = v(s) > v(vdd)/2 ? v(vdd) : 0
.ends

.subckt slicer in_p in_n th_p th_n clk q qb vdd vss
bd d vss v = (v(in_p)-v(in_n)) > (v(th_p)-v(th_n)) ? v(vdd) : 0
rd d dd 100
cdd dd vss 10f
x1 dd clk qq vdd vss standin_dff
bq q vss v = v(qq)
bqb qb vss v = v(vdd) - v(qq)
.ends

.subckt th_dac code7 code6 code5 code4 code3 code2 code1 code0 ibias th_p th_n vdd vss
rib ibias vss 10k
bc c vss v = (-128*(v(code7)>0.9) + 64*(v(code6)>0.9) + 32*(v(code5)>0.9) + 16*(v(code4)>0.9)
+             + 8*(v(code3)>0.9) + 4*(v(code2)>0.9) + 2*(v(code1)>0.9) + (v(code0)>0.9))
bp th_p vss v = 1.2 + 0.0015*v(c)
bn th_n vss v = 1.2 - 0.0015*v(c)
.ends

.subckt therm_dec t_hi t_mid t_lo msb lsb vdd vss
bm msb vss v = v(t_mid)
bl lsb vss v = ((v(t_lo) > 0.9) != (v(t_hi) > 0.9)) ? v(vdd) : 0
.ends

.subckt demux14 msb lsb clk edge clk2 clk4 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss
bck ck vss v = (v(edge) > v(vdd)/2) ? v(vdd) - v(clk) : v(clk)
xrm msb ck rm vdd vss standin_dff
xrl lsb ck rl vdd vss standin_dff
xm0 rm clk m0 vdd vss standin_dff
xm1 m0 clk m1 vdd vss standin_dff
xm2 m1 clk m2 vdd vss standin_dff
xm3 m2 clk m3 vdd vss standin_dff
xl0 rl clk l0 vdd vss standin_dff
xl1 l0 clk l1 vdd vss standin_dff
xl2 l1 clk l2 vdd vss standin_dff
xl3 l2 clk l3 vdd vss standin_dff
xo7 m0 clk4 d7 vdd vss standin_dff
xo6 l0 clk4 d6 vdd vss standin_dff
xo5 m1 clk4 d5 vdd vss standin_dff
xo4 l1 clk4 d4 vdd vss standin_dff
xo3 m2 clk4 d3 vdd vss standin_dff
xo2 l2 clk4 d2 vdd vss standin_dff
xo1 m3 clk4 d1 vdd vss standin_dff
xo0 l3 clk4 d0 vdd vss standin_dff
.ends

.subckt clk_div clk clk2 clk_sym clk_word vdd vss
x1 n1 clk clk2 vdd vss standin_dff
b1 n1 vss v = v(vdd) - v(clk2)
x2 n2 clk2 clk_sym vdd vss standin_dff
b2 n2 vss v = v(vdd) - v(clk_sym)
x3 n3 clk_sym clk_word vdd vss standin_dff
b3 n3 vss v = v(vdd) - v(clk_word)
.ends

.subckt bias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd vss
rref iref vss 10k
i1 vdd ib_ctle 10u
i2 vdd ib_comp 10u
i3 vdd ib_pulse 10u
i4 vdd ib_ring 10u
i5 vdd ib_buf 10u
i6 vdd ib_th0 10u
i7 vdd ib_th1 10u
i8 vdd ib_th2 10u
i9 vdd ib_th3 10u
i10 vdd ib_th4 10u
i11 vdd ib_th5 10u
.ends
