# Crossed corners

The sign-off corners pair slow devices with the low supply and cold, and fast devices with the high
supply and heat. The specification's ranges also allow the crossings below, so each block's bench
was run once at each of them, outside the sign-off, with `make crossed` (configuration
`corners/crossed.toml`). Every figure here is from the drawn and extracted rings with the other
blocks as schematics, in `signoff sim` runs of commit 6c3e228.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `slow_high_supply` | ss | 1.32 V | -20 C | wcs |
| `fast_low_supply` | ff | 1.08 V | 105 C | bcs |
| `fast_slow_passives` | ff | 1.32 V | 105 C | wcs |
| `slow_fast_passives` | ss | 1.08 V | -20 C | bcs |

## Rings, tap buffers and power-down

`ring` holds a full-scale negative input, so VCO P runs at its lowest tail current and VCO N at its
highest. `powerdown` starts two copies of the core from vss and from vdda.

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

## Not run yet

`transfer` (transconductor) and `adc_wake` (dividers and latches) were not run at the crossed
corners in this session, for lack of CPU time. `make crossed` runs them.
