# pulse_gen: width against the ring period

## Design

pulse_gen now takes its starving current from the ring. ring_osc sinks iring_pg, an eighth of a
stage tail current, out of a PMOS diode in pulse_gen (2/0.5, the same as v2i's termination of
iring). A 1:1 PMOS copy feeds an NMOS diode, and the starving NMOS devices are 35 copies of it.
The ibias port is gone.

Each delay line now has two starved stages, each followed by a plain inverter. A starved stage
only starves its pull-down, and its node falls from vdd to the threshold of the inverter behind
it, so the stage takes about C x vdd/2 / I. The timing line always sees a rising input. The width
capacitors are NMOS gates whose source and drain take the inverted code bit, so they need no pass
switch and no floating node. The midpoint of each line (after the first stage and its inverter)
feeds a second XOR, and tap_p rises at the pulse centre and falls at the next data edge.

## What failed

The width does not follow the ring period over the corners. The table gives the width at pw = 3,
rising and falling edges averaged, in the old scratch copy of the block testbench with an ideal
sink at the ring's iring_pg current in place of the ring
(`build/h_pulse/scratch/pg_ideal_*_tb.sp`, schematic). The ring currents are those of a ring at
its 625 MHz code with 15 fF on every phase, an idle v2i and phase_det
(`build/h_pulse/scratch/ring_code_tb.sp`: 8.07, 7.38, 7.24 and 9.41 uA at tt, ss_hot, ss_cold and
ff_cold, each within 0.1% of 625 MHz).

| version | tt | ss_hot | ss_cold | ff_cold | spread |
|---|---|---|---|---|---|
| committed design, fixed 10 uA (block testbench) | 293 ps | 342 ps | 313 ps | 267 ps | 25% |
| ring copy, L = 0.5 mirror, 1 x 1 um capacitors | 341 | 409 | pw 7 failed | 296 | 33% |
| ring copy, starving NMOS at L = 0.15 | 719 | 748 | pw 0 733 | 563 | |
| twice the ring copy less a res_xhigh_po current | 318 | 392 | 376 | 274 | 37% |
| ring copy, 1 x 0.8 um capacitors (landed) | 302 | 367 | 365 | 259 | 36% |

Spread is (max - min) / tt. The landed version with the real ring is in the results below.

## Cause

The ring and the starved line move in opposite directions over the corners. To hold 625 MHz the
ring needs 9 to 10% less tail current at ss_hot and ss_cold than at tt and 17% more at ff_cold,
so its delay per unit of current is shorter at the slow corners. A starved CMOS line at a fixed
current is slower at the slow corners: the capacitor part alone (pw 7 less pw 0) grew by 8.5% at
ss_hot and fell by 10% at ff_cold at the ring's currents, and the plain inverters, which took
about 45% of the line delay at tt (node timing of one rising edge,
run `build/h_pulse/scratch/nodes_tt` on the resistor version), add more. Starving on the
ring copy therefore widens the spread that the fixed 10 uA had.

The short-channel mirror moved ff_cold the wrong way and broke ss_cold. The resistor current was
meant to rise at the fast corner and fall at the slow ones, but the poly resistor's temperature
coefficient dominated (more current at 125 C, less at -40 C), so it made the spread worse.

## Fix still open

The width must come from a delay that behaves like a ring stage. Two ways are left:

- delay stages that copy the ring stage (differential pair, PMOS triode loads at the ring's load
  bias, tail from iring_pg), which needs the ring's vload as a port of ring_osc or a replica
  swing loop inside pulse_gen;
- a starving current that is the ring copy less a current set by the process alone (an NMOS near
  its zero-temperature-coefficient gate voltage from a resistor divider of vdd). The first-order
  numbers above ask for that current at 0.62 (ss) and 1.41 (ff_cold) of its tt value.

## Results

Block testbench benches/blocks/pulse_gen_tb.sp, schematic. Each generator takes iring_pg from
its own ring_osc at the corner's code (tt 194, ss_hot 124, ss_cold 219, ff_cold 303), with a
bias block, an idle v2i, a phase_det on tap_p and 15 fF on every phase. Share is the width over
the ring period measured in the same run; tap is tap_p's rise against the centre of pulse_p.

The rings in this testbench did not run at 625 MHz at those codes, although the same codes gave
624.4 to 624.9 MHz in the ring-only scratch deck, so the share against the measured period is
not the share at 625 MHz. The phase detector on tap_p and the injector are the loads that differ,
and the cause was not found. The row against 1600 ps gives the share at 625 MHz, since iring_pg
depends on the code and not on the frequency. The phase detector in these runs was the version
current when each run started.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ring frequency in the bench | 587.6 MHz | 521.1 MHz | 519.2 MHz | 692.6 MHz |
| width pw 0, rising / falling | 215 / 215 ps | 263 / 263 ps | 273 / 273 ps | 189 / 189 ps |
| width pw 3, rising / falling | 325 / 325 ps | 383 / 383 ps | 402 / 402 ps | 287 / 288 ps |
| width pw 7, rising / falling | 489 / 490 ps | 553 / 554 ps | merged at 1 UI, 580 to 600 at 2 UI | 440 / 442 ps |
| pw 3 in UI | 0.406 | 0.479 | 0.503 | 0.360 |
| pw 3 against 1600 ps | 0.203 | 0.240 | 0.251 | 0.180 |
| pw 0 / 3 / 7 against the measured period | 0.126 / 0.191 / 0.287 | 0.137 / 0.200 / 0.288 | 0.142 / 0.209 / no figure | 0.131 / 0.199 / 0.305 |
| tap_p against the centre, pw 0 / 3 / 7 | -19 / +4 / +10 ps | -79 / -9 / +13 ps | +0 / +17 / no figure | +1 / +8 / +12 ps |
| rise-fall difference, worst code | 1.3 ps | 1.0 ps | no figure | 1.4 ps |
| pulse_p-pulse_n width difference | 12.0 ps | 15.5 ps | no figure | 15.8 ps |
| delay, input crossing to pulse_p | 258 ps | 331 ps | 333 ps | 200 ps |
| power, PRBS density / every UI | 0.486 / 0.95 mW | 0.444 / 0.86 mW | no figure | 0.527 / 1.03 mW |

The ss_cold run stopped at pw 7, where the pulses of edges one UI apart merge; its other figures
come from the measure lines of that run, and it printed no power. The pw 3 width spans 288 to
402 ps (40% of the shortest, 0.36 to 0.50 UI), so the locked row holds at every corner. Against
the period measured in the same run the pw 3 share spans 0.191 to 0.209 (9%), but only because
the rings themselves ran between 519 and 693 MHz at their nominal codes. Against 1600 ps, which is
what the lane sees at 625 MHz, the spread is 40%.

## Second attempt

### Testbench at 625 MHz

The first attempt's rings did not run at 625 MHz because the code table in
benches/blocks/pulse_gen_tb.sp (194, 124, 219, 303) was found on the ring before its swing
reference became a resistor drop, and because 15 fF per phase loads the ring more than clk_buf
does. At tt and code 200 the same ring ran at 594.9 MHz with 15 fF per phase and at 621.3 MHz with
clk_buf, clk_div and 10 fF of routing (scratch ring decks `build/scratch/ringload*_tb.sp`,
schematic). The testbench now loads each ring as ring_osc_tb.sp does and takes that testbench's
625 MHz codes (200, 242, 317, 188). Its rings then run at 620.7 to 626.7 MHz. The testbench also
printed an empty ring code and an error line, which run_tb.py counted as a failed run. Both are
fixed.

The ring now needs more current at ss_hot and less at ff_cold, which is the opposite of what the
first attempt assumed from the older ring. Ring decks as above (schematic, 5 ps maximum step),
where swing is ph0p peak to peak and the reference is vdd - vref:

| corner | code | ring (MHz) | iring_pg (uA) | swing (V) | reference (V) | iring_pg per volt of swing, against tt |
|---|---|---|---|---|---|---|
| tt | 200 | 621.3 | 6.81 | 0.401 | 0.936 | 1.00 |
| ss_hot | 242 | 626.0 | 7.47 | 0.394 | 1.041 | 1.12 |
| ss_cold | 317 | 620.9 | 6.99 | 0.443 | 1.009 | 0.93 |
| ff_cold | 188 | 624.0 | 6.48 | 0.412 | 0.836 | 0.93 |

The current per volt of swing moves by 19% over the corners, so the ring stage's delay is not its
capacitance times its swing over its current with a fixed factor. It also carries the speed of its
devices. A pulse stage that copied the ring's swing and current, but not its devices, would still
miss by about that much.

### Committed block at 625 MHz

Block testbench benches/blocks/pulse_gen_tb.sp as changed above, schematic, runs
`build/pg2/base_<corner>` (the block is the first attempt's, unchanged). Widths are rising and
falling data edges; share is the pw 3 width over 1600 ps and, in brackets, over the period
measured in the same run.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ring code, frequency | 200, 621.4 MHz | 242, 626.7 MHz | 317, 620.7 MHz | 188, 626.2 MHz |
| width pw 0 (ps) | 214.7 / 214.8 | 259.2 / 259.2 | 266.7 / 266.8 | 194.8 / 194.9 |
| width pw 3 (ps) | 323.8 / 324.1 | 372.9 / 373.0 | 383.1 / 383.6 | 305.2 / 305.7 |
| width pw 7 (ps) | 486.5 / 487.8 | 521.8 / 522.4 | 554.1 / 556.0 | 480.1 / 482.0 |
| pw 3 share | 0.2025 (0.2013) | 0.2331 (0.2337) | 0.2396 (0.2380) | 0.1909 (0.1913) |
| pw 3 in UI | 0.405 | 0.466 | 0.479 | 0.382 |
| tap_p against the centre, pw 0 / 3 / 7 (ps) | -18 / +1 / +8 | no tap in the pulse / -10 / +9 | -1 / +15 / +29 | +7 / +16 / +21 |
| pulse_p-pulse_n width difference (ps) | 12.0 | 7.4 | 75.5 | 15.8 |
| power, PRBS density / every UI (mW) | 0.484 / 0.944 | 0.448 / 0.865 | 0.428 / 0.824 | 0.526 / 1.027 |

The pw 3 share spans 0.191 to 0.240, a spread of 24% of tt against the 10% target. Width range,
code order and power hold at every corner. At ss_hot and pw 0, tap_p rose only after the pulse
(the testbench printed 713 ps, which it does not flag), so the tap fails there.

### Where the corner dependence comes from

We timed the nodes of one line for a single rising edge after 4 ns of idle, at pw 3, with an ideal
sink at the ring's iring_pg (`build/scratch/nodes_tb.sp`, schematic). In the committed block each
stage spends about as long discharging its node to vdd/2 as its restoring inverter then takes to
switch (85 and 83 ps at tt), and both grow at ss_cold (101 and 108 ps).

- The 1.5 um switch in series with the starving devices limits the discharge at ss_hot. At 4 um
  the ss_hot width came within 1% of tt (variant D below).
- A restoring inverter driven by a slow ramp is slowest at ss_cold, where 1.71 V is little more
  than the sum of the two thresholds at -40 C, so near its switching point neither device
  conducts much. Low-threshold devices in the restoring inverters removed most of this (variant I).
- The ramp itself follows the ring. From 90% to 50% of vdd it took 34.2, 35.8, 36.1 and 35.3 ps at
  tt, ss_hot, ss_cold and ff_cold (variant D).

### Tries

Same single-edge deck, pw 3, widths in ps. Spread is (max - min) / tt.

| variant | change | tt | ss_hot | ss_cold | ff_cold | spread |
|---|---|---|---|---|---|---|
| committed | | 321.7 | 372.1 | 380.6 | 301.8 | 24.5% |
| A | restoring inverters 4 / 0.42 um (P / N) | 241.4 | 278.8 | 284.5 | 221.9 | 25.9% |
| B | A, input buffers 4 / 2 um | 243.5 | 291.0 | 279.8 | 215.8 | 30.9% |
| C | B, 70 starving devices, capacitors 2 x 0.8 um | 307.3 | 397.5 | 352.4 | 251.0 | 47.7% |
| D | B, switch 4 um | 203.9 | 204.3 | 250.3 | 190.8 | 29.2% |
| E | D, capacitors 2 x 0.8 um | 370.9 | 353.9 | 463.8 | 359.4 | 29.6% |
| F | E, a pull-down on the stage node, gated by the stage input and the inverter output | 393.6 | 377.0 | 490.4 | 380.5 | 28.8% |
| G | D, three inverters in place of each restoring inverter | 392 | 473 | 509 | 341 | 42.9% |
| H | stages inverted: PMOS copies of the iring_pg diode charge NMOS capacitors, NMOS side detects | 330.5 | 428.4 | 404.3 | 266.2 | 49.1% |
| I | E, low-threshold restoring inverters (PMOS 4 / 0.35, NMOS 0.84 / 0.15 um) | 350.3 | 369.1 | 376.2 | 338.6 | 10.7% |
| J | I, capacitors 2.5 x 0.8 um | 427.8 | 434.3 | 460.3 | 420.4 | 9.3% |
| K | J, low-threshold switch | 396.5 | 403.6 | 424.3 | 397.0 | 7.0% |
| L | I with the committed input buffers and a low-threshold switch | 308.9 | 315.7 | 337.0 | 314.2 | 9.1% |

K and L meet the spread on a single edge but fail in the block deck with twelve edges and ideal
sinks (`build/scratch/pg_ideal_tb.sp`, tt, schematic), which reproduces the block testbench's tt
widths within 0.1 ps on the committed block:

- K: the pw 7 pulses (699 ps on a single edge) run into the next edge one UI later and the run
  stops. With a fixed 2 x 2.25 x 0.8 um capacitor and 1 x 0.8 um code steps, pw 0 / 3 / 7 came to
  260 / 330 / 370 ps with 159 ps of spread over the edge pattern and 0.676 mW.
- L: pw 0 / 3 / 7 came to 147 / 288 / 267 ps, no longer in code order, with 441 ps of pattern
  spread, no tap at pw 0 and 0.662 mW.
- K with a 3 um precharge device, a fixed 2 x 2.5 x 0.8 um capacitor and 1.25 x 0.8 um code
  steps: 323 / 445 / 606 ps, 47 ps of pattern spread, tap 40 ps late, 0.716 mW.

The larger nodes are not recharged within one UI, so an edge that follows another by one UI starts
from a partly discharged line. The capacitance that the spread needs also costs 0.18 to 0.23 mW
over the committed block, which breaks the 0.6 mW budget.

### Cause of the miss

The width follows the ring only where it is made by the ramp. The switch and the restoring
inverters behave like logic and slow down by 25 to 30% at the ss corners, where the ring reaches
625 MHz with only 3 to 10% more current. Pushing the ramp to most of the width brings the spread
under 10%, but the capacitance it takes costs power beyond the budget and leaves too little time
to recharge the line between edges one UI apart. The block is therefore left as it was.

### Next

- Keep the stage of L (low-threshold restoring inverters, a wide low-threshold switch) and win
  back the rest: a precharge sized so that the line recovers within one UI at pw 7, a fixed
  capacitor with smaller code steps so that pw 7 stays near 0.7 UI, and a power breakdown of the
  committed block (input buffers, XOR, output drivers) to find the 0.1 to 0.2 mW that the larger
  ramp needs.
- Proposed interface change, for review: ring_osc exports its load bias (vload) to pulse_gen.
  The delay line is then built from one-eighth copies of the ring stage (the same pair and PMOS
  loads at vload, tails from iring_pg, loads scaled to an eighth of a ring phase), so the width
  follows the ring's capacitance, swing, current and device speed by construction. Only the
  converter from the last stage to CMOS adds a delay of its own. Exporting the swing reference
  alone would not be enough, by the table at the top of this section.

## Third attempt

### Design tried

We kept the stage of variant L and added a corner trim to the starving current (variant t4 below).
Ports and their order are unchanged. Against the committed block:

| part | committed | variant t4 |
|---|---|---|
| restoring inverters | 1.5 / 0.75 um | low-threshold, PMOS 2 / 0.35, NMOS 0.42 / 0.15 um |
| switch in the starved stage | 1.5 um | low-threshold, 4 um |
| precharge of the stage node | 1.5 um | 3 um |
| stage load | binary 1 x 0.8 um NMOS capacitors | fixed 2 x 0.8 um plus binary 0.5 x 0.8 um |
| input buffers | 1.5 / 0.75 um | 3 / 1.5 um |
| corner trim | none | four NMOS of 0.42 x 8 um in series from vbn to ground, gates at vdd |
| vbn decoupling | one 4 x 4 um gate | four |
| pulse_n pull-up | 3 um | 4 um |

The trim takes part of the ring copy away from the NMOS diode. Its current is set by mobility and
by vdd, so it is meant to be small at ss_hot and large at cold and at ff_cold, and the line then
gets relatively more of the ring's current where the ring needs more current for the same period.
With two 20 um devices it took 1.31 uA at tt and 2.23 uA at ff_cold (op runs
`build/s/op_<corner>`). The ss models fail their parameter check at 125 C for a length of 20 um,
so the trim is a stack of 8 um devices. The fixed capacitor with small code steps keeps pw 7 under
0.6 UI now that most of the width is ramp.

### Scratch deck

`build/s/mk.py` makes a deck from benches/blocks/pulse_gen_tb.sp without the rings. Each
generator's iring_pg is an ideal sink at a ring's 625 MHz current, the edges start at 2 ns, and
the share is taken against 1600 ps. The tries below used the currents of the table above (6.81,
7.47, 6.99 and 6.48 uA), which belong to the first ring; the results further down also use those
of the landed ring. On the committed block it gives the block testbench's pw 3 widths within 0.4 ps at every corner (323.9,
372.9, 383.3 and 305.5 ps) and the same 75 ps pulse_p-pulse_n difference at ss_cold. Its tap_p
carries 5 fF in place of phase_det, so its tap figures read earlier than the testbench's.

### Tries

Scratch deck, schematic, pw 3 width in ps (rising and falling edges averaged). Spread is
(max - min) / tt.

| variant | change | tt | ss_hot | ss_cold | ff_cold | spread |
|---|---|---|---|---|---|---|
| committed | | 323.9 | 372.9 | 383.3 | 305.5 | 24.0% |
| v1 | stage as above, no trim, committed buffers and decoupling | 266.7 | 285.5 | 279.1 | 254.1 | 11.8% |
| v4 | v1, trim of ten 8 um devices | 282.0 | 292.3 | 297.9 | 284.7 | 5.6% |
| v5 | v4, input buffers 3 / 1.5 um | 296.3 | 321.0 | 306.8 | 289.7 | 10.5% |
| v6 | v5, trim of six 8 um devices | 307.5 | 325.6 | 321.1 | 316.6 | 5.9% |
| v8 | v6, vbn decoupling x 4, diode and its copy doubled | 318.3 | 332.3 | 333.3 | 334.4 | 5.1% |
| v11 | v6, vbn decoupling x 4, pulse_n pull-up 4 um | 313.6 | 327.9 | 326.5 | 328.4 | 4.7% |
| v11 with drain areas | v11, ad and pd of the changed devices as in the rest of the block | 283.8 | 319.2 | 302.5 | 278.7 | 14.3% |
| t4 | the above, trim of four 8 um devices | 294.9 | 323.7 | 317.8 | 310.2 | 9.8% |

In v4 the tap at ss_hot and pw 0 rose 58 ps before the pulse centre. The committed input buffers
took 140 ps to swing the larger switch and precharge gates there, the line started as soon as
the switch conducted, and the XOR saw the edge only at mid-supply. The 3 / 1.5 um buffers fixed
the tap but lengthened the width at ss_hot.

v1 to v11 left ad, as, pd and ps off the changed devices, which the model reads as no junction
area. With the block's usual 0.29 um diffusion the spread went from 4.7 to 14.3%. The areas that
matter are those of the stage: with them removed from the stage alone, v11 with drain areas came
to 321.6 ps at tt and 337.9 ps at ss_hot (5.1%). The switch source and the 35 starving drains,
about 11 square micrometres of junction on sn, sit at ground between edges and take charge from the stage node
when the switch closes. That step is a head start of the ramp that does not follow the ring
current, and it is larger at tt than at ss_hot.

The width also drifts over a burst of edges. vbn rises by up to 20 mV during each discharge (v8,
ff_cold), probably because the starving devices leave triode and give back gate charge, and
between edges it settles about 0.5 mV lower each time. The pw 7 width of v8 then grew by 30 ps
over the twelve edges at ff_cold, and that of v6 by 34 ps. Four decoupling gates with the single
diode (v11) brought the pattern spread to 17.7 ps there. With drain areas t4's
pattern spread is 7.3, 4.3, 9.9 and 16.6 ps at tt, ss_hot, ss_cold and ff_cold, against 12.1, 4.2,
18.5 and 22.0 ps for the committed block in the same deck.

One try put the switch below the starving devices, so that sn would not share charge with the
stage node. It gave no pulse at all at tt and ss_hot and was not followed up.

### The testbench's ring codes

The block testbench still set the first ring's 625 MHz codes (200, 242, 317 and 188). The landed
ring (FL-15 second attempt) reaches 625 MHz at codes 178, 228, 297 and 138 with iring_pg of 6.55,
7.42, 7.20 and 5.88 uA (doc/notes/clock-ring-supply.md, ring_osc_tb.sp). Run `build/pg3/tt`
(block testbench, t4, tt, schematic) found its ring at 642.3 MHz at code 200. The landed ring
needs 13% more current than tt at ss_hot and 10% less at ff_cold, where the first ring needed
10% more and 5% less, so the second attempt's figures (0.191 to 0.240, 24%) describe the first
ring. The testbench now sets the landed ring's codes. The committed block ran in it at tt only
(`build/pg3/base_tt`, schematic): code 178, ring at 623.6 MHz, pw 0 / 3 / 7 of 215.8 / 327.3 /
495.2 ps, pw 3 at 0.204 of the measured period and 0.409 UI, tap -20 / +5 / +13 ps,
pulse_p-pulse_n 12.2 ps, 0.486 mW at PRBS density. Its pw 3 width is within 0.5 ps of the scratch
deck's at 6.55 uA. The other corners were not run at the new codes.

### Results

Scratch deck at the landed ring's currents, schematic, runs `build/s/r2base_<corner>` (committed
block) and `build/s/r2t4_<corner>` (t4). Widths are pw 0 / 3 / 7, rising and falling edges
averaged; share is against 1600 ps. Tap is tap_p's rise against the centre of pulse_p (5 fF in
place of phase_det). Power is at PRBS density and with an edge every UI.

| t4 | width (ps) | share | pw 3 in UI | power (mW) | tap (ps) | pulse_p-pulse_n width (ps) | pattern (ps) |
|---|---|---|---|---|---|---|---|
| tt | 244.9 / 300.7 / 380.1 | 0.153 / 0.188 / 0.238 | 0.376 | 0.534 / 1.044 | +6 / +12 / +18 | 6.5 | 7.7 |
| ss_hot | 278.1 / 324.4 / 387.0 | 0.174 / 0.203 / 0.242 | 0.406 | 0.495 / 0.963 | -1 / +7 / +14 | 23.1 | 4.3 |
| ss_cold | 251.2 / 311.9 / 396.6 | 0.157 / 0.195 / 0.248 | 0.390 | 0.466 / 0.908 | +10 / +16 / +23 | 14.2 | 9.3 |
| ff_cold | 252.8 / 337.6 / 463.3 | 0.158 / 0.211 / 0.290 | 0.422 | 0.585 / 1.148 | +18 / +26 / +34 | 2.1 | 15.8 |

| committed | width (ps) | share | pw 3 in UI | power (mW) | tap (ps) | pulse_p-pulse_n width (ps) | pattern (ps) |
|---|---|---|---|---|---|---|---|
| tt | 215.9 / 327.8 / 496.3 | 0.135 / 0.205 / 0.310 | 0.410 | 0.478 / 0.932 | -22 / -12 / -6 | 12.2 | 13.5 |
| ss_hot | 259.3 / 373.3 / 523.1 | 0.162 / 0.233 / 0.327 | 0.467 | 0.444 / 0.857 | -66 / -20 / -7 | 7.6 | 4.5 |
| ss_cold | 265.4 / 379.4 / 544.7 | 0.166 / 0.237 / 0.340 | 0.474 | 0.424 / 0.816 | -12 / -2 / +8 | 68.6 | 14.3 |
| ff_cold | 198.8 / 317.1 / 507.4 | 0.124 / 0.198 / 0.317 | 0.396 | 0.517 / 1.013 | -5 / +2 / +7 | 15.9 | 26.5 |

At the landed ring's currents the pw 3 share spans 0.188 to 0.211 for t4 (12.3% of tt) and 0.198
to 0.237 for the committed block (19.0%). t4 keeps the codes in order, the pw 3 width at 0.38 to
0.42 UI and every width between 0.30 and 0.58 UI, puts tap_p inside every pulse within 34 ps of
its centre (the committed block's tap at ss_hot and pw 0 comes 66 ps early here and after the
pulse in the testbench), cuts the pulse_p-pulse_n difference at ss_cold from 69 to 14 ps, and
stays under 0.6 mW at PRBS density (0.585 mW at ff_cold, where the block testbench may read about
8 uW more, as it did at tt). It misses the 10% spread.
Against the first ring's currents the same block came to 9.8% (table of tries), so the margin
was never more than a few percent.

Block testbench, schematic, t4 at tt with the old code 200 (`build/pg3/tt`, ring at 642.3 MHz):
pw 0 / 3 / 7 of 240.6 / 294.6 / 371.3 ps, 0.189 of the period measured in the run, 0.368 UI at
pw 3, 0.542 mW at PRBS density and 1.059 mW with an edge every UI, tap +20 / +28 / +36 ps,
pulse_p-pulse_n 6.5 ps, pattern 7.4 ps. Its widths agree with the scratch deck's at 6.81 uA
within 0.4 ps. The other corners were stopped when the stale codes were found.

A last try with larger restoring inverters (PMOS 3 / 0.35, NMOS 0.64 / 0.15 um) and a trim of five
8 um devices (`build/s/r2t5_<corner>`) came to 255.6, 276.6, 259.0 and 284.8 ps at pw 3 (11.4%) and
0.606 mW at ff_cold, over the budget.

The block is left as on main.

### Cause of the miss

The trim's current follows mobility and vdd together. It shortens ss_hot only by also lengthening
ff_cold, where the landed ring needs 10% less current than tt, so the two corners trade against
each other, and the best trim we found leaves 11 to 12%. The charge that sn takes from the stage node
when the switch closes gives a head start that does not follow the ring, and the part of the
width made by logic (switch, restoring inverters, XOR) still slows down at ss_hot.

### Next

- A trim that follows temperature but not the supply, for example an NMOS gate set by a diode at
  a fixed share of iring_pg, so that ss_hot can be corrected without moving ff_cold.
- Less charge on sn: the switch below the starving devices (the one try gave no pulses and needs
  a look at its idle state), or the starving devices drawn with shared drains and the areas
  entered as drawn.
- The testbench at the landed codes at ss_hot, ss_cold and ff_cold on the committed block, so
  that the state on main is known at 625 MHz.
- The vload proposal of the second attempt, after its review.
