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

A 4-deep shift register for msb and one for lsb, clocked on the falling edge of clk (the middle of
the symbol, since the slicers change just after clk rises), and an output register loaded on the
falling edge of clk4. d is then steady for half a clk4 period on each side of the clk4 rising edge
at which the logic samples it. d7:d6 hold the newest symbol and d1:d0 the oldest. clk2 is a port
but is not used, since clk4 alone cuts the word.

The load misses a word when the falling edge of clk4 falls where the shift register changes. The
clk4 falling edge is two clk periods after its rising edge, so the bad zone is given as the delay
from a clk4 rising edge to the next clk rising edge, in 0 to 1600 ps, at the demux pins.

Schematic, `benches/blocks/demux14_tb.sp`: clk_fix through the real clk_div, the bank clock from a
3/6 um inverter, msb and lsb from PRBS7 symbols arriving 0.3 ns after each sampling edge (a slow
slicer and decoder). The clk_fix delay is swept in 50 ps steps over one clk period, and then in 10
ps steps around the failing steps. A phase passes when five words read at the clk4 rising edges are
consecutive groups of four symbols of the pattern.

| figure | tt |
|---|---|
| bad zone, clk rising after clk4 rising (ps) | 631 to 661 |
| failing phases (50 ps steps, then 10 ps steps) | 1 of 32, 4 of 11 |
| power, pattern running (uW) | 246 |

The zone edges are known to the 10 ps step, so the lane should keep clk's rising edge outside
620 to 670 ps after clk4's rising edge at tt. The bench was not run at the other corners for lack of
time. The zone should move with the clk_div delay (264 to 457 ps over corners) and the
shift-register clock-to-output delay, so it must be measured there before the lane relies on it.
