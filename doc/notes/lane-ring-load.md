# Lane: the ring ran fast without its routing load

The first lane runs wired the ring's eight phases straight to clk_buf, phase_det and v2i, with no
wire between them. The ring's own nodes carry little capacitance, so the missing routing moved it a
long way: with its real neighbours and no routing load, code 0 already ran at 622 MHz at tt and at
686 MHz at ss_hot, where no code reached 625 MHz. The ring's design assumed about 15 fF of buffer
load on each phase, as the lock bench has.

rx_slice.sp now carries 10 fF of estimated wire load on each phase (the route from the ring to the
clock buffers, the phase detector and the injector), and the lane's ring search deck carries the
same. The search then puts 625 MHz at code 175 (tt), 117 (ss_hot), 203 (ss_cold) and 270 (ff_cold),
with the range at tt running from 454 to 914 MHz (lane ring search deck, schematic). The estimate
goes when the ring is drawn and extracted.
