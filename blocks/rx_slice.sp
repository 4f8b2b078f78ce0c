.subckt rx_slice pad_p pad_n iref
+ ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 inj3 inj2 inj1 inj0 pw2 pw1 pw0 sel2 sel1 sel0 fine2 fine1 fine0 edge_e edge_o
+ eh7 eh6 eh5 eh4 eh3 eh2 eh1 eh0
+ em7 em6 em5 em4 em3 em2 em1 em0
+ el7 el6 el5 el4 el3 el2 el1 el0
+ oh7 oh6 oh5 oh4 oh3 oh2 oh1 oh0
+ om7 om6 om5 om4 om3 om2 om1 om0
+ ol7 ol6 ol5 ol4 ol3 ol2 ol1 ol0
+ de7 de6 de5 de4 de3 de2 de1 de0 do7 do6 do5 do4 do3 do2 do1 do0 clk_sym clk_word early vdd vss

* FRONT END
xterm pad_p pad_n in_p in_n vdd vss rx_term
xctle in_p in_n cp cn ib_ctle vdd vss ctle
cw_cp cp vss 30f
cw_cn cn vss 30f

* EDGE PATH AND INJECTION
xcomp cp cn comp_p comp_n ib_comp vdd vss ct_comp
xpulse comp_p comp_n pw2 pw1 pw0 ib_pulse pulse_p pulse_n vdd vss pulse_gen
xv2i pulse_p pulse_n inj3 inj2 inj1 inj0 iring ph135p ph135n ph0p ph0n tail2 vdd vss v2i

* RING AND CLOCKS
xring ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ib_ring iring tail2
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
xpd pulse_p pulse_n ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n early vdd vss phase_det
xbuf ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n sel2 sel1 sel0 fine2 fine1 fine0 ib_buf
+ clk_e clk_o clk_fix vdd vss clk_buf
xdiv clk_fix clk2 clk_sym clk_word vdd vss clk_div
cw_clk_e clk_e vss 20f
cw_clk_o clk_o vss 20f

* EVEN BANK
xseh cp cn theh_p theh_n clk_e te_hi te_hib vdd vss slicer
xsem cp cn them_p them_n clk_e te_mid te_midb vdd vss slicer
xsel cp cn thel_p thel_n clk_e te_lo te_lob vdd vss slicer
xdeh eh7 eh6 eh5 eh4 eh3 eh2 eh1 eh0 ib_th0 theh_p theh_n vdd vss th_dac
xdem em7 em6 em5 em4 em3 em2 em1 em0 ib_th1 them_p them_n vdd vss th_dac
xdel el7 el6 el5 el4 el3 el2 el1 el0 ib_th2 thel_p thel_n vdd vss th_dac
xdece te_hi te_mid te_lo msb_e lsb_e vdd vss therm_dec
xdmxe msb_e lsb_e clk_fix edge_e clk2 clk_sym de7 de6 de5 de4 de3 de2 de1 de0 vdd vss demux14

* ODD BANK
xsoh cp cn thoh_p thoh_n clk_o to_hi to_hib vdd vss slicer
xsom cp cn thom_p thom_n clk_o to_mid to_midb vdd vss slicer
xsol cp cn thol_p thol_n clk_o to_lo to_lob vdd vss slicer
xdoh oh7 oh6 oh5 oh4 oh3 oh2 oh1 oh0 ib_th3 thoh_p thoh_n vdd vss th_dac
xdom om7 om6 om5 om4 om3 om2 om1 om0 ib_th4 thom_p thom_n vdd vss th_dac
xdol ol7 ol6 ol5 ol4 ol3 ol2 ol1 ol0 ib_th5 thol_p thol_n vdd vss th_dac
xdeco to_hi to_mid to_lo msb_o lsb_o vdd vss therm_dec
xdmxo msb_o lsb_o clk_fix edge_o clk2 clk_sym do7 do6 do5 do4 do3 do2 do1 do0 vdd vss demux14

* BIAS
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd vss bias
.ends
