# Real-number model

`rtl/tisel_model.sv` stands in for the analog core in Icarus. It takes the two input pins as real
numbers and drives the same latched taps (`q0` to `q19`) and divider outputs (`c0` to `c7`) as
`netlists/tisel_core.sp`, so the real `rtl/tisel_ctrl.sv` decodes it unchanged.

Each VCO's frequency is a cubic in its own input about the common mode,
f = f0 + k1 x + k2 x^2 + k3 x^3 with x = vinp - vcm for VCO P and x = vinn - vcm for VCO N. The
phase of each VCO is carried in periods and advanced one period at a time, from one fall of A0 to
the next, at the frequency extrapolated to the middle of that period. Within a period the ten taps
fall at the measured step fractions. Each tap rises the measured skew after its partner five comb
positions on falls, because the tap buffers of A_k and B_k compare the same two ring nodes with
their inputs swapped. The phase runs on from window to window while `enable` is high. When `enable` falls the
VCOs park at their start phases, and they start again `start_delay` after it rises.

The dividers toggle on each fall of A0, A2, B0 and B2 while the count gate is high, and the latches
take the level of every tap at the rising edge of `sample`. Both gate and sample reach the core
through identical kit buffers, so they share one delay.

## Parameters

The model reads a plain text file named by `+model=PATH` at time 0. Each line holds one key and its
value, `#` starts a comment, and an unknown, missing or garbled key stops the simulation.

| Key | Unit | Meaning |
|---|---|---|
| `vcm` | V | input common mode about which the cubics are written |
| `f0_p`, `k1_p`, `k2_p`, `k3_p` | Hz, Hz/V, Hz/V^2, Hz/V^3 | cubic of VCO P in vinp |
| `f0_n`, `k1_n`, `k2_n`, `k3_n` | as above | cubic of VCO N in vinn |
| `step_p_0` to `step_p_9`, `step_n_0` to `step_n_9` | share of a period | step k runs from the fall of comb tap k to that of tap k+1, and the ten sum to 1 |
| `skew_p`, `skew_n` | s | how much later a tap rises than its partner five comb positions on falls |
| `phase0_p`, `phase0_n` | steps, 0 to 10 | phase of each VCO when it starts |
| `start_delay` | s | from the rise of `enable` to the first in-order edge |
| `sample_delay`, `gate_delay` | s | from `sample` to the latch aperture, and from `count_en` to the divider gate |
| `latch_delay`, `divider_delay` | s | from the aperture to `taps`, and from a tap's fall to `tspc_q` |

The outputs `phase_p` and `phase_n` give each VCO's phase in steps (ten a period), starting at
`phase0` when the VCO starts. They are updated at every fall of A0 and at each latch aperture, so
read them just after a sample edge. A tap at comb position k falls when the phase passes 10 times
the sum of the steps before it.

## Characterisation

The `model` bench of `signoff/tisel.toml` (`python3 -m measurement.model_bench`) writes the
parameters at its own corner from three block runs:

- The transconductor alone, in a nested DC sweep of the differential input against the voltage at
  which both outputs are held.
- The core with its transconductor replaced by a stair of six tail currents into each VCO, with the
  tap buffers, latches and dividers as their loads. Each level gives the frequency, the average tail
  voltage, the step fractions and the rise skew at the latch inputs (`dp_*`, `dn_*`). The step
  fractions come from the falls of the ten taps in comb order, and the skew from each tap's rise
  against its partner's fall, which is where a buffer comparing A_k with B_k switches back.
- The tail current at each input is where the transconductor's output current meets the rings' own
  tail voltage against current. The cubic of each VCO is fitted to the rings' frequency at that
  current, on 25 mV points that lie between the 50 mV comparison inputs.

The ring run drives the tails itself, so the rings settle within 2 ns of a current step, and within
16 ns of `enable` at slow. Its first level is held for 31 ns and read from 16 ns after `enable`, and
each further level is held for 14 ns and read from 3 ns after its step. Each reading then spans 10
ns, at least two periods of the slowest ring (243 MHz at slow on commit ae9ece8).

The delays of the latch and divider paths are fixed estimates, because the decoder only needs
their order. The bench then steps the whole core through the 17 inputs of the `transfer` bench, in
two runs side by side (9 and 8 inputs) with the transfer bench's timing, runs the model at the same
inputs, and prints `match_error_pct`, the worst difference of fP - fN as a share of the core's
span. The core settles more slowly than the rings after an input step. Read from 8 ns after each
step instead of 6 ns, its differential frequency at typical moves by up to 0.11% of span, and read
from 4 ns by up to 0.26%, so the core's steps are not shortened.

The bench runs at most four ngspice processes at once, and all its Icarus runs side by side. Set
`TISEL_PROCESSES` to run fewer of either at once. It prints the CPU minutes of its ngspice runs
(`spice_cpu_min`, split into `gm_cpu_min`, `rings_cpu_min` and `core_cpu_min`), of everything it
started (`cpu_min`) and its wall time (`wall_min`). No deck of the bench holds an XSPICE instance,
so ngspice keeps its truncation-error tolerance and `xtrtol` does not apply.

## Bench cost

The table compares the bench at typical before and after its cuts, run one process at a time
(`TISEL_PROCESSES=1`) on the circuits of commit ae9ece8. The first run had a ring stair of 40 ns and
five 16 ns levels, read from 25 ns after `enable` and 6 ns after each step, and three core runs of
6, 6 and 5 inputs. The second (commit 4a69259) had a ring stair of 26 ns and five 13 ns levels, read
from 12 ns after `enable` and 3 ns after each step, and two core runs.

| Figure | Before | After |
|---|---|---|
| ngspice CPU, rings | 6.82 min | 4.55 min |
| ngspice CPU, core at 17 inputs | 19.98 min | 17.29 min |
| CPU of the whole bench | 29.29 min | 24.71 min |
| `match_error_pct` | 0.1439% | 0.1301% |
| `span_mhz` | 334.59 | 334.57 |
| `sndr_db`, `sndr_raw_db` | 55.786, 55.481 dB | 55.769, 55.486 dB |

The core's differential frequency moved by at most 0.044% of span at any input, and the model's by
at most 0.042%. The first six inputs gave the same readings in both, because their runs were the
same. Of the parameters, f0 moved by at most 0.007%, k1 by 0.043%, k2 by 0.057%, the step fractions
by at most 0.09% of their value and the skews by 0.04%. Only k3 moved much (by 12% on VCO P), and
it is small, so its term stays below 0.1 MHz over the input range. Read level by level, the rings'
frequencies moved by at most 0.014%, their tail voltages by 0.05 mV and their skews by 0.15 ps.

A ring run at slow with the long stair showed that 12 ns after `enable` is too early there. Read
from then, VCO P's lowest level (243 MHz) came out 0.107% fast, and an 8 ns reading held less than
two of its periods. Read from 16 ns on 10 ns, every level of both VCOs stayed within 0.025% of the
long stair's reading, the tail voltages within 0.06 mV and the skews within 0.05 ps, so the ring
stair now has the timing above (101 ns in all, against 120 ns before and 91 ns in the run of the
table).

## Figures on the crossing tap buffer

The committed `model/CORNER.params` come from the runs below, made with
`signoff sim signoff/tisel.toml model --corner CORNER` and `TISEL_PROCESSES=1` on commit d3b9b73,
which has the tap buffer that trips where A_k and B_k cross. CPU is that of the whole bench, one
process at a time.

| Corner | `match_error_pct` | `span_mhz` | `sndr_db` | `sndr_raw_db` | `skew_p_ps` | `step_spread_p_pct` | CPU |
|---|---|---|---|---|---|---|---|
| typical | 0.234% | 374.05 | 56.51 dB | 55.49 dB | 274.8 | 0.73% | 21.3 min |
| slow | 0.309% | 352.65 | 55.94 dB | 54.74 dB | -115.5 | 3.16% | 13.6 min |
| fast | 0.201% | 359.23 | 56.30 dB | 55.63 dB | 476.7 | 0.75% | 26.4 min |

With the crossing buffer the rise skew changes with the ring current, because the buffer's rising
output follows a slower path than its timed fall. At slow it runs from +100 ps at 45.6 uA to
-434 ps at 157.8 uA, and at fast from 523 ps (0.21 of a period) at 58.8 uA to 463 ps (0.39 of a
period) at 154.9 uA. The model takes the mean over the six levels. From the committed `model/slow.params`,
`make model` gives the bench's 55.94 dB and 54.74 dB again. The `logic` bench, which
reads `model/typical.params`, gave no failure and no unknown output on these parameters.

## SNDR

At slow, where the specification holds the SNDR, the bench runs the model with `tisel_ctrl` on a
-1 dBFS coherent sine near 1 MHz (bin 1637 of 8192 windows at 5 MS/s), converted as four
consecutive stretches side by side. A
64-entry table with linear interpolation is trained on the model's own DC transfer at 85 inputs, and
maps raw codes to the line through the codes at -0.4 V and +0.4 V. The training runs beside the
sine, because the table is applied afterwards. The bench prints `sndr_db` through the table and
`sndr_raw_db` without it. `make model CORNER=typical` or `CORNER=fast` gives the same figures
at the other corners.

`make model` (slow unless `CORNER` is given) repeats the table and sine conversion from the
committed `model/CORNER.params`. Confined to one core at slow, it took 139 s and 116 s of CPU on
commits 262c7f7 and faa3c0a against 161 s on commit ae9ece8, with the same codes. On this shared
machine the same run varies by about 10%. Its eight Icarus runs go side
by side, so with eight free cores it takes about as long as one sine stretch of 2048 windows (about
22 s of CPU). Most of each window goes to the model's events and to the decoders and ripple
counters of `tisel_ctrl`, so it does not run in seconds.

Those parameter files are written by the `model` bench at their corner and committed by hand. The
`model` bench never reads them, because it characterises its own corner, but the `logic` bench
takes its typical figures from `model/typical.params`.
