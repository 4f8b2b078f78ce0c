# clk_buf and bias: circuit and block results

## clk_buf

The eight ring phases are coupled through 34 fF MIM capacitors onto nodes held at the block's
bias diode voltage by 66 kohm resistors. Three identical converters read those nodes. Each
converter is a comparator with four LVT input pairs on one tail and one pair of PMOS diode
loads, followed by a PMOS and a folded NMOS mirror that push and pull the output at twice the
diode current. Select switches sit in the drains of the pairs, so only the enabled pair reaches
the loads. The even converter reads every pair p over n and the odd converter n over p. The
fixed converter has only pair 0 enabled and gives clk_fix, and its other pairs load ph45 to
ph135 as much as ph0 is loaded.

After the even and odd converters, a NAND swap hands the n-over-p converter to the even path
when sel2 is set. Each path then has one ramp stage for the fine delay, and a NOR latch joins
the two paths. clk_e rises on the even path and falls when the odd path rises, and clk_o the
other way round, so both duty cycles follow the even-to-odd spacing. The clk_fix path has no
swap and no ramp.

| stage | current at tt, fine 0 | what sets it |
|---|---|---|
| three converters | 130 uA | 15 uA tails, mirrors at twice the diode current |
| two ramp stages | 35 uA (98 uA at fine 7) | bank charge, 100 uA ramp current while switching |
| inverters, swap, latch | 79 uA | |
| output drivers | 230 uA | 60, 60 and 50 fF of load |

Currents are averages over four periods from a split-supply copy of the tt run. The ibias
input takes 10 uA from the bias block and is not included.

## Results

All figures are from the schematic, benches/blocks/clk_buf_tb.sp, with ring phases of 0.5 Vpp a
side at 1.25 V through 1 kohm and the loads of the slicers, demux and divider as capacitors.
Delays are from the selected crossing at the block pins to the clk_e rising edge.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| delay, phase_sel 0, fine 0 (ps) | 946 | 1198 | 1222 | 735 |
| spread of delay over phase_sel (ps) | 3.8 | 4.1 | 5.8 | 2.7 |
| fine range, code 7 (ps) | 261 | 258 | 347 | 228 |
| fine range, code 7 (UI) | 0.326 | 0.323 | 0.433 | 0.285 |
| smallest fine step (ps) | 28.0 | 25.0 | 37.6 | 27.9 |
| largest fine step (ps) | 43.0 | 43.5 | 54.6 | 36.7 |
| spacing, phase_sel 0, fine 0 (ps) | 799.8 | 799.4 | 799.4 | 800.0 |
| worst spacing over all codes (UI) | 0.9995 | 0.9980 | 0.9980 | 0.9999 |
| duty of clk_e, worst over all codes | 0.500 | 0.516 | 0.494 | 0.490 |
| clk_fix delay from ph0 (ps) | 535 | 673 | 692 | 398 |
| power at fine 0 (uW) | 853 | 791 | 723 | 960 |
| power at fine 7 (uW) | 964 | 903 | 828 | 1067 |

Delay against fine code at phase_sel 0 (ps, same runs):

| fine | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 946.1 | 1198.3 | 1221.8 | 735.4 |
| 1 | 974.1 | 1223.2 | 1259.4 | 763.2 |
| 2 | 1005.9 | 1253.2 | 1304.1 | 793.2 |
| 3 | 1041.4 | 1288.1 | 1353.4 | 824.8 |
| 4 | 1080.1 | 1327.5 | 1406.4 | 857.5 |
| 5 | 1121.3 | 1370.3 | 1461.0 | 891.5 |
| 6 | 1163.8 | 1413.8 | 1515.6 | 926.7 |
| 7 | 1206.8 | 1456.5 | 1568.4 | 963.4 |

The ring range was checked at every corner with the input at 0.9 and 1.6 V common mode and at
0.25 and 1.0 Vpp a side. Both common modes give the same figures, since only the swing passes
the coupling capacitors. At 0.25 Vpp the delay grows by 4 ps (ff_cold) to 61 ps (ss_cold)
and the spacing stays within 1 ps of 800 ps. The small-signal load of one phase node at
625 MHz is 5.7 fF on ph0 and 6.4 fF on ph45 (tt).

## bias

The 50 uA reference ends in an NMOS diode (ten units of W/L = 2/4). One unit feeds a 5 uA
PMOS diode (W/L = 8/2), and each output is two units of that PMOS. Figures are from the
schematic, benches/blocks/bias_tb.sp, with every output swept from 0.3 V to vdd - 0.5 V.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output at 0.8 V (uA) | 9.89 | 9.90 | 9.76 | 9.89 |
| lowest output over the range (uA) | 9.80 | 9.82 | 9.68 | 9.80 |
| highest output over the range (uA) | 9.94 | 9.96 | 9.81 | 9.95 |
| worst deviation from 10 uA (%) | 2.0 | 1.8 | 3.2 | 2.0 |
| power with the 50 uA reference (uW) | 295 | 280 | 277 | 310 |
| power of the block's own supply (uW) | 205 | 195 | 192 | 215 |

## Open items

- clk_buf power is over the 1.0 mW budget at ff_cold (960 uW at fine 0, 1067 uW at fine 7).
  The bank charge costs about 110 uW at fine 7 at every corner.
- The fine steps grow with the code, and at ss_cold the largest is 0.068 UI, so the phase
  search there can leave up to 0.034 UI against the 0.03 UI allowed.
- The delay from the ring to clk_e is 0.74 to 1.22 ns at fine 0 and reaches 1.57 ns at ss_cold
  and fine 7, well above the clock-buffer share that the budget of the sampling path assumed.
  clk_fix leads clk_e at phase_sel 0 and fine 0 by 337 to 530 ps over the corners.
- bias is over 0.3 mW at ff_cold (310 uW) when the 50 uA reference is counted. The reference
  and eleven 10 uA outputs alone come to 302 uW at 1.89 V.
