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
  voltage, the step fractions and the rise skew at the latch inputs (`dp_*`, `dn_*`).
- The tail current at each input is where the transconductor's output current meets the rings' own
  tail voltage against current. The cubic of each VCO is fitted to the rings' frequency at that
  current, on 25 mV points that lie between the 50 mV comparison inputs.

The delays of the latch and divider paths are fixed estimates, because the decoder only needs
their order. The bench then steps the whole core through the 17 inputs of the `transfer` bench, in
three runs side by side, runs the model at the same inputs, and prints `match_error_pct`, the worst
difference of fP - fN as a share of the core's span.

## SNDR

At slow the bench runs the model with `tisel_ctrl` on a -1 dBFS coherent sine near 1 MHz (bin 1637
of 8192 windows at 5 MS/s), converted as four consecutive stretches side by side. A 64-entry table
with linear interpolation is trained on the model's own DC transfer at 85 inputs, and maps raw codes
to the line through the codes at -0.4 V and +0.4 V. The bench prints `sndr_db` through the table and
`sndr_raw_db` without it.

`make model` (slow unless `CORNER` is given) repeats the table and sine conversion from the
committed `model/CORNER.params` in about a minute. Those files are written by the `model` bench at
their corner and committed by hand. The `model` bench never reads them, because it characterises its
own corner, but the `logic` bench takes its typical figures from `model/typical.params`.
