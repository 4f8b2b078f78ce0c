# Analog front end: rx_term and ctle

The front end takes the PAM4 signal from the package channel at the pads, terminates it in
100 ohm, and equalises it in one source-degenerated stage that drives the edge comparator and the
six slicers. All figures below are from the schematic.

## rx_term

| part | size | note |
|---|---|---|
| termination | 4 x res_high_po_5p73, l = 2.25 um, in parallel a side | 100.1 ohm differential at tt, 84 to 118 ohm over corners |
| centre tap | cap_mim_m3_1, 30 x 30 um | about 1.8 pF to vss; the common mode (0.9 V) comes from the driver |
| ggNMOS clamp | nfet_01v8, 4 x 10 um, L = 0.18 um | gate, source and body on vss |
| gate-tied PMOS clamp | pfet_01v8, 4 x 10 um, L = 0.18 um | gate, source and body on vdd |
| pad metal | cw_pad_p, cw_pad_n, 147 fF | estimated wire load |
| series resistor | res_high_po_5p73, l = 0.5 um | 101 ohm from each pad to out |

The clamps add 42 to 50 fF a pad over the corners (46.5 fF at tt). With the pad metal and the
resistor parasitics a pad carries 203 fF at tt before the CTLE input, which adds about 64 fF seen
through the series resistor.

## ctle

One NMOS pair with split tails, Rs and Cs between the sources and res_high_po loads. The pair is
LVT because a standard-threshold pair runs its tails in triode at the 0.9 V input common mode
(see afe-ctle-headroom.md).

| part | size |
|---|---|
| ibias diode | nfet_01v8, 4 um / 0.5 um |
| tails | nfet_01v8, 56 x 4 um / 0.5 um each |
| input pair | nfet_01v8_lvt, 16 x 5 um / 0.15 um each |
| Rs | 3.5 units of 500 ohm (res_high_po_1p41, l = 0.96 um), 1.75 kohm |
| Cs | cap_mim_m3_1, 6 x 6 um, about 75 fF |
| loads | 2 units of 500 ohm a side, 1 kohm |

Rs and the loads use one resistor unit, so the DC gain follows their ratio. The gain is set for an
outer level A near 200 mV through the project channel (see afe-ctle-gain.md), and Cs cancels the
output pole without over-equalising (see afe-ctle-peaking.md).

## Operating point

Operating point and .ac run of rx_term and ctle with 150 fF on each output, ibias from a 10 uA
source, schematic:

| corner | tail current | source node | out CM | ctle power | DC gain pad to out | gain at 625 MHz | peak |
|---|---|---|---|---|---|---|---|
| tt | 517 uA | 0.25 V | 1.28 V | 1.86 mW | -0.43 dB | +0.75 dB | +1.4 dB at 1.5 GHz |
| ss_hot | 518 uA | 0.24 V | 1.11 V | 1.77 mW | -0.11 dB | +1.73 dB | +2.2 dB at 1.2 GHz |
| ss_cold | 496 uA | 0.17 V | 1.16 V | 1.70 mW | +0.45 dB | +2.12 dB | +2.8 dB at 1.4 GHz |
| ff_cold | 516 uA | 0.28 V | 1.45 V | 1.95 mW | -0.66 dB | -0.10 dB | +0.4 dB at 1.6 GHz |

The power excludes the 10 uA that the bias block sources into ibias.

The output common mode falls outside the 1.1 to 1.35 V aim at ff_cold (1.45 V) and sits at its
edge at ss_hot. The tail current is a fixed multiple of ibias while the loads move with the
resistor corner and vdd moves by 5%, so no fixed current holds both ends. A tail current that
tracks 1/R (or a common-mode loop) would fix it. The slicers and the edge comparator must accept
1.11 to 1.46 V until then.

## Results

`signoff sim signoff/crux_ring.toml rl --corner X` and `... eye --corner X`, schematic, with the
project driver and channel, ct_comp, six slicers clocked at the eye centre and the bias block.
The eye bench runs 170 symbols and counts symbols 40 to 166 (127). The eye is the worst of the
three vertical openings at the common sampling delay that maximises it, the width is the span of
delays around that one where all three stay open, and the edge is the slowest one-symbol swing
between -3 and +3, 10 to 90% of the outer level medians.

| corner | return loss | worst eye | width | slowest edge | outer level A | out CM |
|---|---|---|---|---|---|---|
| tt | 31.5 dB | 131.9 mV | 0.89 UI | 0.196 UI | 199.7 mV | 1.29 V |
| ss_hot | 21.0 dB | 154.2 mV | 0.88 UI | 0.198 UI | 240.0 mV | 1.12 V |
| ss_cold | 24.4 dB | 158.9 mV | 0.89 UI | 0.192 UI | 243.9 mV | 1.18 V |
| ff_cold | 21.2 dB | 110.6 mV | 0.88 UI | 0.211 UI | 171.6 mV | 1.46 V |

Return loss is the smallest over 10 to 625 MHz with a 100 ohm reference, and the lowest corners
are those where the termination moves furthest from 100 ohm. The pads themselves show a slowest
edge of 0.34 to 0.46 UI and a worst eye of 110 to 125 mV, so the CTLE mainly sharpens the edges.
