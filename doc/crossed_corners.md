# Crossed corners

The sign-off corners pair slow devices with the low supply and cold, and fast devices with the high
supply and heat. The specification's ranges also allow the crossings below, so each block's bench
was run once at each of them, outside the sign-off, with `make crossed` (configuration
`corners/crossed.toml`). Every figure here is from the drawn and extracted rings with the other
blocks as schematics, in `signoff sim` runs whose commit each section names. Nothing stopped
working at any crossing. The one figure that fell below a limit the specification sets at another
corner is the tuning span with fast devices and wcs passives (see the transconductor below).

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `slow_high_supply` | ss | 1.32 V | -20 C | wcs |
| `fast_low_supply` | ff | 1.08 V | 105 C | bcs |
| `fast_slow_passives` | ff | 1.32 V | 105 C | wcs |
| `slow_fast_passives` | ss | 1.08 V | -20 C | bcs |

## Rings, tap buffers and power-down

`ring` holds a full-scale negative input, so VCO P runs at its lowest tail current and VCO N at its
highest. `powerdown` starts two copies of the core from vss and from vdda (runs of commit 6c3e228).

| Corner | Worst step | Lock | VCO P, VCO N | Ring supplies | Power-down current | Floating nodes |
|---|---|---|---|---|---|---|
| `slow_high_supply` | 1.19% | 8.0 ns | 278, 618 MHz | 0.71, 0.83 V | 0.00 uA | 0 |
| `fast_low_supply` | 0.92% | 8.0 ns | 404, 713 MHz | 0.54, 0.66 V | 1.03 uA | 0 |
| `fast_slow_passives` | 0.89% | 6.6 ns | 439, 706 MHz | 0.55, 0.65 V | 1.25 uA | 0 |
| `slow_fast_passives` | 2.18% | 14.6 ns | 234, 576 MHz | 0.68, 0.82 V | 0.00 uA | 0 |

Every row that these benches judge (steps at most 15%, lock within 20 ns, power-down current at
most 2 uA, no floating node) held at every crossing. The tap buffer, whose trip failed near a ring
supply of 0.72 V at ss, 1.32 V and -20 C in the first design, switched there with the ring supply at
0.71 V. The longest lock, 14.6 ns, and the largest step, 2.18%, came with slow devices and fast passives.

## Transconductor

`transfer` steps the input over the 17 DC levels from -0.4 to +0.4 V (runs of commit c286665, with
20 ns steps). The tail currents are those of VCO P at -0.4, 0 and +0.4 V, and the smallest output
Vsd is that of either output device over the whole stair.

| Corner | Raw INL | Span | VCO P tail | Smallest output Vsd |
|---|---|---|---|---|
| `slow_high_supply` | 0.052% | 340 MHz | 54, 99, 145 uA | 0.45 V |
| `fast_low_supply` | 0.086% | 309 MHz | 63, 101, 138 uA | 0.39 V |
| `fast_slow_passives` | 0.256% | 266 MHz | 71, 104, 137 uA | 0.63 V |
| `slow_fast_passives` | 0.258% | 341 MHz | 44, 90, 132 uA | 0.22 V |

The transconductor kept its tails and its output headroom at every crossing, and the raw INL stayed
far inside 3%. The span fell to 266 MHz with fast devices, 105 C and wcs resistors, below the
300 MHz that the specification holds at slow. The rsil degeneration sets the differential current,
and at 105 C with wcs resistors it is about 30% above its typical value, so the swing of the
tails falls from 85 uA at typical to 66 uA. The specification binds the span at slow only, so this
is listed here and not judged as a row. A converter used at that crossing has a full scale about a
fifth smaller than at typical.

## Whole converter

`adc_wake` wakes the whole IP at full-scale input and converts its first window, so it exercises
the dividers, the phase latches and the logic (runs of the one-window bench of commit c64c054, at
reltol 3e-4).

| Corner | First-window error | Code truth | Decoder disagreements (pairs compared) | Unknown cycles | Analog power |
|---|---|---|---|---|---|
| `slow_high_supply` | 0.011% | 0.40 LSB | 0 (1) | 0 | 1.02 mW |
| `fast_low_supply` | 0.003% | 0.16 LSB | 0 (1) | 0 | 0.87 mW |
| `fast_slow_passives` | 0.142% | 0.79 LSB | 0 (0) | 0 | 1.20 mW |
| `slow_fast_passives` | 0.034% | 0.32 LSB | 0 (1) | 0 | 0.70 mW |

Every row that this bench judges (first window within 1% of full scale, code truth within 1.5 LSB, no
decoder disagreement) held at every crossing. With fast devices and wcs passives neither VCO had
both decoders clear in the one window, so the decoders were not compared there.
