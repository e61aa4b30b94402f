# Crossed corners

The sign-off corners pair slow devices with the low supply and cold, and fast devices with the high
supply and heat. The specification's ranges also allow the crossings below, so each block's bench
was run once at each of them, outside the sign-off, with `make crossed` (configuration
`corners/crossed.toml`). Every figure here is from the drawn and extracted rings with the other
blocks as schematics, in `signoff sim` runs on the circuit and benches of commit fac3f27, with the
crossing tap buffer. The whole-IP runs were made at reltol 1e-4 and xtrtol 3, with other runs
sharing the machine.

At `fast_slow_passives` (fast devices, 1.32 V, 105 C, wcs resistors and capacitors) the crossing
tap buffers of VCO N miss edges, so `ring`, `transfer` and `adc_wake` stop with comb edges out of
order and give no figure there. The buffers' tail current is set by the rppd resistor of
`tisel_bias`, which is high at wcs, while the fast devices run VCO N near its top frequency (design
failures, rings and tap buffers). The tap buffers of the faster VCO also miss edges at full-scale
input with fast devices, 1.08 V, 105 C and wcs resistors and capacitors, so the converter does not
work there either; that crossing is not one of the corners of `corners/crossed.toml`, and no figure
for it stands in the tables below. No row of the specification binds at these crossings. The other
three crossings held every row that these benches judge.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `slow_high_supply` | ss | 1.32 V | -20 C | wcs |
| `fast_low_supply` | ff | 1.08 V | 105 C | bcs |
| `fast_slow_passives` | ff | 1.32 V | 105 C | wcs |
| `slow_fast_passives` | ss | 1.08 V | -20 C | bcs |

## Rings, tap buffers and power-down

`ring` holds a full-scale negative input, so VCO P runs at its lowest tail current and VCO N at its
highest. The worst step is read at the latch inputs and, in brackets, at the ring crossings ahead of
the buffers. `powerdown` starts two copies of the core from vss and from vdda.

| Corner | Worst step | Lock | VCO P, VCO N | Ring supplies | Power-down current | Floating nodes |
|---|---|---|---|---|---|---|
| `slow_high_supply` | 1.05% (0.34%) | 8.7 ns | 297, 676 MHz | 0.72, 0.86 V | 0.00 uA | 0 |
| `fast_low_supply` | 1.79% (0.23%) | 7.2 ns | 430, 773 MHz | 0.55, 0.68 V | 1.01 uA | 0 |
| `fast_slow_passives` | no figure, edges lost | | | | 1.24 uA | 0 |
| `slow_fast_passives` | 4.01% (0.65%) | 15.6 ns | 253, 628 MHz | 0.70, 0.85 V | 0.00 uA | 0 |

The longest lock, 15.6 ns, and the largest step, 4.01%, came with slow devices and fast passives.
Power-down held at every crossing.

## Transconductor

`transfer` steps the input over the 17 DC levels from -0.4 to +0.4 V. The tail currents are those
of VCO P at -0.4, 0 and +0.4 V, and the smallest output Vsd is that of either output device over the
whole stair.

| Corner | Raw INL | Span | VCO P tail | Smallest output Vsd |
|---|---|---|---|---|
| `slow_high_supply` | 0.310% | 379 MHz | 54, 99, 144 uA | 0.42 V |
| `fast_low_supply` | 0.125% | 343 MHz | 63, 101, 138 uA | 0.37 V |
| `fast_slow_passives` | no figure, edges lost | | | |
| `slow_fast_passives` | 0.174% | 376 MHz | 43, 89, 131 uA | 0.20 V |

The transconductor kept its tails and its output headroom at the three crossings that gave figures,
and the raw INL stayed far inside 3%. On the single-ended buffer (runs of commit c286665) the span at
`fast_slow_passives` was 266 MHz, because the rsil degeneration is about 30% above its typical value
at 105 C with wcs resistors, and a converter used there has a full scale about a fifth smaller than
at typical.

## Whole converter

`adc_wake` wakes the whole IP at full-scale input and converts its first window, so it exercises
the dividers, the phase latches and the logic.

| Corner | First-window error | Code truth | Decoder disagreements (pairs compared) | Unknown cycles | Analog power |
|---|---|---|---|---|---|
| `slow_high_supply` | 0.009% | 0.22 LSB | 0 (1) | 0 | 1.11 mW |
| `fast_low_supply` | 0.001% | 0.23 LSB | 0 (1) | 0 | 0.98 mW |
| `fast_slow_passives` | no figure, edges lost | | | | |
| `slow_fast_passives` | 0.014% | 0.50 LSB | 0 (0) | 0 | 0.75 mW |

Every row that this bench judges (first window within 1% of full scale, code truth within 1.5 LSB, no
decoder disagreement) held at the three crossings that gave figures.
