# tisel: 5 MS/s VCO-based telemetry ADC, IHP SG13G2

tisel digitises one differential analog input, such as a divided rail voltage or a current-sense
output, into a signed 12-bit code every 200 ns. It is built for the housekeeping channel of a
power-management chip on IHP SG13G2 and uses only the kit's 1.2 V devices (sg13_lv) and standard
cells.

A source-degenerated PMOS transconductor turns the input into two tail currents that move in
anti-phase. Each tail current starves one voltage-controlled oscillator, VCO P or VCO N, made of two
pseudo-differential five-stage rings (A and B) held 180 degrees apart. Over a 180 ns gate the logic
counts each VCO's phase in tenths of a period, reading only falling edges taken alternately from
rings A and B, and the output code is the count of VCO P minus that of VCO N. Because the phase of
each VCO runs on from one window to the next, the quantisation error of one window is carried into
the next, and no window loses a step.

## Block diagram

```
 vinp --+                   +-- itail_p --> VCO P: rings A,B --10 taps--> tap buffers --+--> phase latches x10 --+
        |-- transconductor -+                                                          +--> dividers x4 --------+
 vinn --+      ^            +-- itail_n --> VCO N: rings A,B --10 taps--> tap buffers --+--> phase latches x10 --+
 ibias --------+                 ^                                                     +--> dividers x4 --------+
 enable ---- release and start seed                                                                            |
 clk, enable ---------------------> conversion logic <---------------------------------------------------------+
                                    |--> count gate, sample       |--> code[11:0], valid
```

| Block | Cell | Function |
|---|---|---|
| Transconductor | `tisel_gm` | input pair with rsil degeneration, folded and mirrored out to two tail currents of about 104 +/- 40 uA at typical |
| Ring core | `tisel_rings` | two VCOs, each two five-stage rings locked in anti-phase, drawn and extracted |
| Tap buffer | `tisel_buf` | compares each ring node with its partner in the other ring and gives a falling `vdda` edge where the node falls through it, ten per VCO |
| Buffer bias | `tisel_bias` | the tap buffers' own tail line, set by a resistor and kicked by the release edge |
| Phase latch | `tisel_latch` | samples the ten taps of a VCO when the gate opens and closes |
| Divider | `tisel_tspc` | TSPC divide-by-two on taps A0, A2, B0 and B2, stopped by the count gate |
| Conversion logic | `tisel_ctrl` | synchroniser, window sequence, ripple counters, phase decoder and subtraction, in SystemVerilog on the kit's standard cells |

## Ports

| Pin | Direction | Description |
|---|---|---|
| `vdda` | supply | analog supply, 1.08 to 1.32 V |
| `vddd` | supply | logic supply, from the same rail as `vdda`, routed apart |
| `vss` | supply | common ground |
| `vinp`, `vinn` | analog in | differential input, 0.25 V common mode |
| `ibias` | analog in | reference current into the IP, opened by a series switch in power-down |
| `clk` | logic in | conversion clock; one window is 20 cycles |
| `enable` | logic in | high to convert; low is power-down and holds the logic in reset |
| `code[11:0]` | logic out | signed code of the last window, two's complement |
| `valid` | logic out | high for one clock cycle when a new code is out |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| `vdda` | 1.08 | 1.2 | 1.32 | V |
| `vddd` - `vdda` | -50 | 0 | 50 | mV |
| Junction temperature | -20 | 27 | 105 | C |
| Input common mode | | 0.25 | | V |
| Differential input, full scale | -0.4 | | 0.4 | V |
| Source impedance, each input | | 1 | | kOhm |
| `ibias` | | 20 | | uA |
| `clk` frequency | | 100 | | MHz |

The count gate and sample lines leave kit buffers on `vddd` and drive PMOS gates on `vdda`, so the
two supplies must stay within 50 mV of each other.

Hold `enable` low while the supplies come up. The start-up and first-window figures hold once
power-down has settled; after a fast supply ramp, keep `enable` low until it has. The logic is reset
only by a falling edge or low level of `enable`, so a converter powered up with `enable` already
high can give codes and `valid` from registers that were never reset until `enable` has been low
once. The corners named below are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors
and capacitors) and fast (ff, 1.32 V, 105 C, bcs resistors and capacitors).

## Conversion timing

The logic leaves reset through a two-flop synchroniser and opens the first window on the next clock
edge, 20 to 30 ns after `enable` rises. The analog blocks are released by `enable` directly, so they
are running before the first window opens. The count gate is open for cycles 0 to 17 of each
window, the phase latches sample when it opens and when it closes, and the code of a window appears
with `valid` at the start of the next one. The first code therefore comes 220 to 230 ns after
`enable` rises, and every 200 ns after that.

| Quantity | Value |
|---|---|
| Sample rate | 5 MS/s at 100 MHz `clk` |
| Gate per window | 180 ns (18 cycles) |
| Latency, window close to `valid` | 2 cycles |
| First code after `enable` | 220 to 230 ns |
| LSB | one tenth of a VCO period, counted over the gate |
| Full-scale code at typical | about +/-674 |

## Electrical characteristics

A figure in % of full scale is a share of the code or frequency span from -0.4 to +0.4 V, twice the
full-scale code. Every figure below names its corner, its source and the run that made it. The
source is "model" for the real-number model, "schematic" for transistor-level blocks with estimated
wire loads, and "extracted" for runs in which the drawn ring core is simulated from its extraction
and every other analog block as its schematic. "CI a59f2ca" is the clean-clone `.ci/run` of commit
a59f2ca. A figure marked unmet misses the specification's limit and is listed in `signoff/pending`.

| Parameter | Limit | Figure | Unit | Corner | Source | Run |
|---|---|---|---|---|---|---|
| Phase step error, worst | at most 15 | 0.94, 2.57, 1.20 | % of period/10 | typical, slow, fast | extracted | CI a59f2ca |
| Phase step error, 10 mismatch samples | at most 15 | 23.7 to 95.6 (unmet) | % of period/10 | typical | extracted | CI a59f2ca |
| Ring start-up, enable to anti-phase lock | at most 20 | 7.6, 11.7, 6.1 | ns | typical, slow, fast | extracted | CI a59f2ca |
| Differential tuning span | at least 300 at slow | 374, 353, 360 | MHz | typical, slow, fast | extracted | CI a59f2ca |
| Raw INL, end-point line, 17 inputs | at most 3 | 0.282, 0.156, 0.138 | % of full scale | typical, slow, fast | extracted | CI a59f2ca |
| Offset before correction, mean +/- 3 sigma of 10 samples | reported | -9.3 to +9.9 | % of full scale | typical | extracted | CI a59f2ca |
| Input-referred noise (estimate from .noise) | reported | 286, 273, 352 | uV | typical, slow, fast | schematic | CI a59f2ca |
| First-window code error after `enable` | at most 1 | 0.024, 0.108, 0.095 | % of full scale | typical, slow, fast | extracted | CI a59f2ca |
| Decoded count against tap phase | at most 1.5 | 0.31, 0.63, 0.75 | LSB | typical, slow, fast | extracted | CI a59f2ca |
| Decoded count against tap phase, five inputs | at most 1.5 | 0.90 | LSB | typical | extracted | CI a59f2ca |
| Code reversals, five rising inputs | 0 | 0 | | typical | extracted | CI a59f2ca |
| Ring A and ring B decoder disagreements | 0 | 0 | | typical, slow, fast | extracted | CI a59f2ca |
| Decoded count against tap phase, window edges just after a counted tap | at most 1.5 | 0.42 to 0.66 | LSB | slow, four `enable` leads | extracted | CI a59f2ca |
| Decoder disagreements, the same four windows | 0 | 0 | | slow | extracted | CI a59f2ca |
| Restart after a one-cycle `enable` drop, unknown cycles | 0 | 0 | | typical | extracted | CI a59f2ca |
| Restart, decoded count against tap phase | at most 1.5 | 0.43 | LSB | typical | extracted | CI a59f2ca |
| Analog power, `vdda` and `ibias` | | 1.02 | mW | typical | extracted | CI a59f2ca |
| Power while converting, both supplies and logic | at most 1.6 | 1.95 (unmet) | mW | typical | extracted and routed logic | CI a59f2ca |
| Logic power, routed netlist with parasitics | | 0.92 | mW | typical | routed logic | CI a59f2ca |
| Power-down current, analog | at most 2 | 1.27 | uA | fast | extracted | CI a59f2ca |
| Power-down logic supply current | reported | 0.21 | uA | fast | extracted | CI a59f2ca |
| Floating nodes in power-down | 0 | 0 | | typical, slow, fast | extracted | CI a59f2ca |
| Power-down current after counting, 5 mismatch samples | at most 2 | 1.30 to 1.32 | uA | fast | extracted | CI a59f2ca |
| Divider nodes off their power-down level after counting, 5 mismatch samples | 0 | 0 | | fast | extracted | CI a59f2ca |
| Largest capacitance between the two VCOs | at most 0.01 | 0 | fF | extraction | extracted | CI a59f2ca |
| Model against transistors, differential frequency | at most 1 | 0.238, 0.418, 0.179 | % of span | typical, slow, fast | model and extracted | CI a59f2ca |
| SNDR, -1 dBFS sine near 1 MHz, with 64-entry LUT | at least 52 | 55.9 | dB | slow | model | CI a59f2ca |
| SNDR, the same without the LUT | | 54.5 | dB | slow | model | CI a59f2ca |
| Logic bench failures | 0 | 0 (1279 windows) | | | RTL and model | CI a59f2ca |
| Unknown logic outputs after reset | 0 | 0 | | | RTL and model | CI a59f2ca |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 0.256 (slow) | ns | slow, fast | routed logic | CI a59f2ca |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.122 (fast) | ns | slow, fast | routed logic | CI a59f2ca |
| Router violations | 0 | 0 | | | routed logic | CI a59f2ca |
| Ring core area | | 3057 | um2 | | drawn | `make layout` |

The model's SNDR leaves out the circuit's noise, and the noise figure above is an estimate from
.noise. The figure of merit P / (2^ENOB fs) is 767 fJ per conversion step, with P the power while
converting at typical (1.95 mW), ENOB = (SNDR - 1.76) / 6.02 = 8.99 bits from the model's SNDR with
the LUT at slow, and fs = 5 MS/s (CI a59f2ca). The two figures come from different corners, because the
specification sets the power at typical and the SNDR at slow.

## Crossed corners

The specification's ranges also allow slow devices with the high supply, fast devices with the low
supply, and each device corner with the other corner's resistors and capacitors. Each block's bench
was run once at each crossing with `make crossed`, outside the sign-off, on the circuit of commit
fac3f27 (`doc/crossed_corners.md`). At fast devices and 105 C with wcs resistors and capacitors,
at 1.32 V and also at 1.08 V, the tap buffers of the faster VCO miss edges at full-scale input and
the converter does not work, because the buffers' tail current is set by a resistor that is high
there. `make crossed` runs the 1.32 V crossing; the 1.08 V one is not among its corners. The other
three crossings that it runs held every row that the benches judge.

| Crossing | Worst step | Lock | Raw INL | Span | First-window error | Code truth |
|---|---|---|---|---|---|---|
| ss, 1.32 V, -20 C, wcs | 1.05% | 8.7 ns | 0.310% | 379 MHz | 0.009% | 0.22 LSB |
| ff, 1.08 V, 105 C, bcs | 1.79% | 7.2 ns | 0.125% | 343 MHz | 0.001% | 0.23 LSB |
| ff, 1.32 V, 105 C, wcs | edges lost | | | | | |
| ss, 1.08 V, -20 C, bcs | 4.01% | 15.6 ns | 0.174% | 376 MHz | 0.014% | 0.50 LSB |

## Typical performance curves

The curves are drawn by `python3 -m measurement.datasheet_plots RUN` (`make plots`) from the raw
files of a sign-off run. The pictures below were drawn from CI a59f2ca, and each PNG names its
source in a comment.

![Differential frequency and raw INL at each corner](tisel_transfer.png)

The differential frequency of the two VCOs at the 17 DC inputs, and its deviation from the
end-point line as a share of full scale.

![Phase steps at each corner](tisel_phase_steps.png)

The error of each of the ten steps of a period, as a share of period/10, at -0.4 V input, where VCO
P runs at its lowest tail current and VCO N at its highest.

![First window after enable](tisel_first_window.png)

The steps counted since the first window opened, VCO P minus VCO N, less the settled rate of the
last 40 ns of that gate, at full-scale input. Its value at the end of the gate is the first window's
code error.

![Spectrum at slow, with and without the LUT](tisel_spectrum_slow.png)

The model's output spectrum at slow for a -1 dBFS coherent sine near 1 MHz, 8192 windows, with and
without the 64-entry LUT trained on the model's DC transfer at slow.

![Ring core layout](tisel_rings_layout.png)

The drawn ring core, 3057 um2. VCO P is the upper half and VCO N the lower, with the grounded shield
between them.

## Correction

The raw code is corrected by a 64-entry table with linear interpolation between entries, trained on
the DC transfer of the same corner. The table is applied outside the IP. The specification's later
work, a split-ADC background calibration of the table with a second channel and dither, is not part
of this release.
