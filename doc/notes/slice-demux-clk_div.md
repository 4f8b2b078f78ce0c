# Decoder, demultiplexer and divider

## therm_dec

Static CMOS. msb is t_mid through two inverters, and lsb is a complementary XNOR of t_lo and t_hi
followed by an inverter. All eight input states were checked at tt by operating points (scratch
deck, not committed): the four thermometer codes give 00, 01, 11 and 10, and lsb is the XOR of
t_lo and t_hi in the other four.

## clk_div

A synchronous 3-bit binary counter of static master-slave flops on clk (clk_fix). A binary counter
visits every state, so it needs no reset. The outputs are the inverted bits through three equal
two-stage buffers, so clk2, clk_sym and clk_word all rise on the clock edge at which the count
wraps to zero, and clk2 and clk_sym also rise together at the middle of the count.

Schematic, `benches/blocks/clk_div_tb.sp`: clk from a 2/4 um inverter, outputs loaded as in the lane
(demux clock inputs, logic inputs and 20 to 30 fF of wire). Start-up is checked twice: vdd ramps
from zero in 2 ns with the clock running, and then every latch node starts at vdd/2 (the metastable
point) with vdd up. Both runs divide by 2, 4 and 8 at every corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| clk2 / clk_sym / clk_word period (clk periods) | 2 / 4 / 8 | 2 / 4 / 8 | 2 / 4 / 8 | 2 / 4 / 8 |
| rising skew clk_sym to clk2 (ps) | 11.9 | 13.1 | 16.4 | 10.9 |
| rising skew clk_word to clk_sym (ps) | 24.1 | 30.7 | 28.7 | 19.2 |
| delay clk to clk2 (ps) | 344 | 454 | 457 | 264 |
| duty clk2 / clk_sym (%) | 50.2 / 49.9 | 50.4 / 50.1 | 49.9 / 49.7 | 50.6 / 50.1 |
| power with loads (uW) | 177 | 164 | 155 | 192 |

## demux14

demux14 runs entirely on the fixed clocks: clk is clk_fix, the same clock as clk_div's input, and
clk2 and clk4 (clk_sym) come from clk_div. A master-slave retiming flop takes msb and lsb on the clk
rising edge (edge = 0) or falling edge (edge = 1). The rest is static latches, each open while clk
is low in one of the four clk periods of a clk4 period: three pairs of symbol latches hold the older
symbols, and eight word latches load the word from them and from the retiming flop. d7:d6 hold the
newest symbol and d1:d0 the oldest. The word latches close a clk rising edge before clk4 falls, so d
is steady for about two clk periods before the clk4 rising edge, at which the logic reads it, and
1.5 periods after it.

| port | direction | level |
|---|---|---|
| msb, lsb | in | therm_dec outputs, held for a bank period by the slicers' SR latches |
| clk | in | clk_fix, CMOS, 625 MHz |
| edge | in | static CMOS bit, 0 captures on the clk rising edge, 1 on the falling edge |
| clk2, clk4 | in | clk_div outputs (312.5 and 156.25 MHz) |
| d7 ... d0 | out | CMOS, loaded while clk is low in the clk period before clk4 falls |

The block has 194 MOSFETs, against 342 in the previous design of twenty master-slave flops (for each
bit a retiming flop, a hand-off flop and a 4-deep shift register, and an 8-bit output register
loaded on the clk4 falling edge). The timing, the bad zones of the retiming flop and the power are
in `slice-demux-retiming.md`.
