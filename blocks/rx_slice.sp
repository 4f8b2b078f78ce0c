.subckt rx_slice pad_p pad_n iref
+ ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 inj3 inj2 inj1 inj0 pw2 pw1 pw0
+ sel2 sel1 sel0 fine2 fine1 fine0 pdtrim3 pdtrim2 pdtrim1 pdtrim0
+ cp cn cm_ref clk_e clk_o clk_fix clk2 clk_sym clk_word early
+ ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd vss

* FRONT END
xterm pad_p pad_n in_p in_n vdd vss rx_term
xctle in_p in_n cp cn ib_ctle cm_ref vdd vss ctle
cw_cp cp vss 30f
cw_cn cn vss 30f
cw_cm_ref cm_ref vss 20f

* EDGE PATH AND INJECTION
xcomp cp cn comp_p comp_n ib_comp vdd vss ct_comp
xpulse comp_p comp_n pw2 pw1 pw0 iring_pg pulse_p pulse_n tap_p vdd vss pulse_gen
xv2i pulse_p pulse_n inj3 inj2 inj1 inj0 iring ph135p ph135n ph0p ph0n tail2 vdd vss v2i

* RING AND CLOCKS
xring ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ib_ring iring iring_pg tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd vss ring_osc
* Routing from the ring to clk_buf, phase_det and v2i
cw_ph0p ph0p vss 10f
cw_ph0n ph0n vss 10f
cw_ph45p ph45p vss 10f
cw_ph45n ph45n vss 10f
cw_ph90p ph90p vss 10f
cw_ph90n ph90n vss 10f
cw_ph135p ph135p vss 10f
cw_ph135n ph135n vss 10f
xpd tap_p pdtrim3 pdtrim2 pdtrim1 pdtrim0 ib_pulse ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n early vdd vss phase_det
xbuf ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n sel2 sel1 sel0 fine2 fine1 fine0 ib_buf
+ clk_e clk_o clk_fix vdd vss clk_buf
xdiv clk_fix clk2 clk_sym clk_word vdd vss clk_div
cw_clk_e clk_e vss 20f
cw_clk_o clk_o vss 20f
* clk_fix and the divided clocks run to both banks, early to the logic
cw_clk_fix clk_fix vss 30f
cw_clk2 clk2 vss 30f
cw_clk_sym clk_sym vss 30f
cw_clk_word clk_word vss 30f
cw_early early vss 30f

* BIAS
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd vss bias
* each bias line crosses the slice to its block
cw_ib_ctle ib_ctle vss 20f
cw_ib_comp ib_comp vss 20f
cw_ib_pulse ib_pulse vss 20f
cw_ib_ring ib_ring vss 20f
cw_ib_buf ib_buf vss 20f
cw_ib_th0 ib_th0 vss 20f
cw_ib_th1 ib_th1 vss 20f
cw_ib_th2 ib_th2 vss 20f
cw_ib_th3 ib_th3 vss 20f
cw_ib_th4 ib_th4 vss 20f
cw_ib_th5 ib_th5 vss 20f
.ends rx_slice

* One bank of three slicers, their threshold DACs, the decoder and the demultiplexer. The banks are
* instances of their own beside rx_slice because ngspice connects at most 100 nodes on one
* instance line and quietly leaves the rest open.
.subckt rx_bank cp cn cm_ref clk clk_fix edge clk2 clk_sym
+ h7 h6 h5 h4 h3 h2 h1 h0 m7 m6 m5 m4 m3 m2 m1 m0 l7 l6 l5 l4 l3 l2 l1 l0 rng_h rng_l
+ ib_h ib_m ib_l d7 d6 d5 d4 d3 d2 d1 d0 vdd vss
xsh cp cn th_hp th_hn clk t_hi t_hib vdd vss slicer
xsm cp cn th_mp th_mn clk t_mid t_midb vdd vss slicer
xsl cp cn th_lp th_ln clk t_lo t_lob vdd vss slicer
xdh h7 h6 h5 h4 h3 h2 h1 h0 rng_h ib_h cm_ref th_hp th_hn vdd vss th_dac
xdm m7 m6 m5 m4 m3 m2 m1 m0 vss ib_m cm_ref th_mp th_mn vdd vss th_dac
xdl l7 l6 l5 l4 l3 l2 l1 l0 rng_l ib_l cm_ref th_lp th_ln vdd vss th_dac
xdec t_hi t_mid t_lo msb lsb vdd vss therm_dec
xdmx msb lsb clk_fix edge clk2 clk_sym d7 d6 d5 d4 d3 d2 d1 d0 vdd vss demux14

* WIRE LOADS
* DAC to slicer and slicer to decoder are short local nets; the words run to the logic
cw_th_hp th_hp vss 5f
cw_th_hn th_hn vss 5f
cw_th_mp th_mp vss 5f
cw_th_mn th_mn vss 5f
cw_th_lp th_lp vss 5f
cw_th_ln th_ln vss 5f
cw_t_hi t_hi vss 5f
cw_t_mid t_mid vss 5f
cw_t_lo t_lo vss 5f
cw_t_hib t_hib vss 2f
cw_t_midb t_midb vss 2f
cw_t_lob t_lob vss 2f
cw_msb msb vss 5f
cw_lsb lsb vss 5f
cw_d7 d7 vss 20f
cw_d6 d6 vss 20f
cw_d5 d5 vss 20f
cw_d4 d4 vss 20f
cw_d3 d3 vss 20f
cw_d2 d2 vss 20f
cw_d1 d1 vss 20f
cw_d0 d0 vss 20f
.ends rx_bank
