# Demux retiming onto clk_fix

## Design

demux14 no longer sees its bank clock. Its clk port takes clk_fix, the fixed ring phase that also
clocks clk_div, and every register in the block runs from clk_fix or from clk4 (clk_sym). The
slicers' SR latches hold msb and lsb for a whole bank period (1.6 ns), so a single edge-triggered
retiming flop can take them, provided its capture edge is far enough from the moment they change.
The static bit edge selects that capture edge.

| stage | clock | captures on | holds |
|---|---|---|---|
| retiming flops (msb, lsb) | clk_fix through a select | rising edge (edge = 0) or falling edge (edge = 1) | the bank's symbol |
| hand-off flops | clk_fix | rising edge | the retimed symbol |
| shift register, 4 deep | clk_fix | falling edge | the last four symbols |
| output register | clk4 | falling edge | d7:d6 newest, d1:d0 oldest |

The hand-off flop is there so that the stages after it see the same timing whatever edge does.
With edge = 0 the hand-off is a full-cycle path, and its clock leads the retiming clock by two
inverters and the select, which gives it hold margin. With edge = 1 it is a half-cycle path. The
shift register takes the hand-off output half a period later, and the output register loads on
the falling edge of clk4, a divider delay after a clk_fix rising edge. The shift register changes
after the clk_fix falling edge, so the load falls between two shifts. The logic samples d at the
clk4 rising edge, half a clk4 period away from the load. clk2 stays a port but is not used.

All flops are static master-slave flops with transmission-gate inputs. The select is a pair of
transmission gates that passes either the buffered clk_fix (two inverters) or its complement
(one inverter) to a two-inverter retiming clock driver.

## Bad zones

A bad zone is the range of the data change time x (msb and lsb crossing vdd/2 at the demux pins,
after a clk_fix rising edge at the demux pin, modulo 1.6 ns) in which the words come out wrong.
Zones are given as start and stop in ps, with start between -400 and 1200 ps.

Schematic, `benches/blocks/demux14_tb.sp`. clk_fix comes from a 2/4 um inverter and drives the
real clk_div and two demux14 (one with edge = 0, one with edge = 1), as in the slice. clk4 and
clk_word also drive a logic input and 30 fF of wire. msb and lsb are PRBS7 symbols from a
0.84/1.68 um inverter, the size of the therm_dec output, and every d output drives a logic input
and 10 fF. The symbols are held for longer than a clk_fix period, so each changes later against
clk_fix than the one before it. Run 0 steps x by 25 ps a symbol over 86 checked symbols (2.15 ns,
so every zone is crossed at least once with ten good symbols on each side). Runs 1 and 2 step x
by 5 ps a symbol through the zone found for each edge. The words are read at the clk4 rising
edges. Where the retiming flop moves to the next clk_fix edge, one symbol is repeated, and the
stretch before and the stretch after each hold consecutive symbols of the pattern. The zone runs
from the last symbol known to make the earlier edge to the first symbol known to miss it (a symbol
equal to its neighbour proves neither), so it is bounded by the step on each side.

| figure | tt | ss_hot |
|---|---|---|
| bad zone, edge = 0 (ps) | 159 to 194 | 207 to 237 |
| bad zone, edge = 1 (ps) | 911 to 946 | 939 to 984 |
| symbols with one new and one old bit, edge = 0 / edge = 1 | 0 / 2 | 1 / 0 |
| zones from the 25 ps run, edge = 0 (ps) | 160 to 185 | 192 to 267 |
| zones from the 25 ps run, edge = 1 (ps) | 885 to 935 | 892 to 992 |
| smallest margin with the better edge (ps) | 359 | 351 |
| spread of the four data edges at the pins (ps) | 3.9 | 5.5 |
| power of one demux, PRBS7 running (uW) | 346 | 320 |
| CPU time of the bench (min) | 13.5 | 15.7 |

Both zones sit where the retiming clock closes the master, a retiming clock delay after the clk_fix
edge (four inverters and the select for edge = 0, three and the select for edge = 1). Rising data
can change later than falling data and still be taken, so inside a zone a symbol in which msb and
lsb move in opposite directions can come out with one new bit and one old bit. These are the
symbols counted in the table. The other symbols in the zone come out early or late according to
their transition, which a real slicer output with jitter would turn into repeated or lost symbols.
Outside the zones every word was correct at both corners, including the hand-off, shift and load
hops with the real divider.

The margin is the distance from x to the zone of the better edge, at the worst x. Two capture edges
half a period apart can give at most 400 ps minus half a zone width (about 383 ps), whatever the
flop. The zones here are 753 ps (tt) and 740 ps (ss_hot) apart rather than 800 ps, because the
complement fed to the select is one inverter earlier than the true clock. In a scratch run of the
same netlist the retiming clock reached the flops 281 ps after the clk_fix rising edge with
edge = 0 and 224 ps after the falling edge with edge = 1 at tt (359 and 289 ps at ss_hot), and the
clk_fix high time at the pins was 801 ps (796 ps). The difference costs 23 ps at tt and 30 ps at
ss_hot at one of the two crossover points, and the other crossover gains the same (407 ps at tt).
A margin of 0.5 ns at every x is not reachable with two edges of clk_fix. It would need capture
clocks a quarter period apart (a quadrature fixed phase), which the demux does not receive.

The power of the two demuxes with clk_div (177 uW at tt and 164 uW at ss_hot, from
`slice-demux-clk_div.md`) comes to 0.87 mW at tt and 0.804 mW at ss_hot, against the 0.8 mW budget
for the demux and dividers. The retiming and hand-off flops, their clock buffers and the select add
about 100 uW a demux to the previous version (246 uW at tt).

## Bench method

Each point of a static sweep, with the clk_div start-up, the pipeline fill and enough words to
check, would need about 40 ns of simulation at 1.5 to 1.7 CPU s/ns for this netlist (KLU), or
about 70 CPU minutes a corner for 64 points. The moving-symbol runs give each symbol its own change
time, and a flop whose data settles for 1.6 ns before each event sees the same event as in a
static sweep, so one run covers the whole period. The deck stops with an error when a clock or data
edge is missing, when no stretch of correct words is found, when the offset steps by other than
one symbol, when one edge shows two zones, or when the fine run misses the zone or disagrees with
the coarse one by more than a coarse step.
