# tisel

tisel is a VCO-based telemetry ADC for a power-management chip on IHP SG13G2. It digitises rail
voltages and current-sense outputs at 5 MS/s. A source-degenerated PMOS transconductor turns the
differential input into two tail currents in anti-phase, each tail current starves one
pseudo-differential five-stage ring VCO, and every 200 ns the logic counts each VCO's phase over a
180 ns gate in steps of a tenth of a period. The output is the difference of the two counts, one
signed code per window.

Each VCO has two rings, A and B, locked 180 degrees apart by minimum-size latch inverters. Phase is
always read on falling edges, taken alternately from ring A and ring B, so the ten steps of a period
are equal whatever the rise and fall delays are.

```
 vinp --+                   +-- itail_p --> VCO P: rings A,B --10 taps--> tisel_buf x10 --+--> tisel_latch x10 --+
        |-- tisel_gm -------+                                                            +--> tisel_tspc x4 ----+
 vinn --+      ^            +-- itail_n --> VCO N: rings A,B --10 taps--> tisel_buf x10 --+--> tisel_latch x10 --+
 ibias --------+                 ^                                                       +--> tisel_tspc x4 ----+
 enable ---- kit inverters ------+-- en, enb, ring release and start seed                                        |
 clk, enable --------------------> tisel_ctrl (SystemVerilog) <--------------------------------------------------+
                                   |--> count_en, sample        |--> code[11:0], valid
```

## Results

Every figure is from the schematic, with estimated wire loads, in the run named beside it. Runs
marked CI come from `signoff run` on commit 41d8437 in a clean clone. Runs marked sim come from
`signoff sim` of the same deck and cells: fe3d8b2 for `transfer` and the first `adc_convert` run,
00500a9 (the decoder as it is now) for `adc_wake`, and 875346c for `powerdown`. The whole-IP runs had
not finished in the CI run when this table was written. A row marked open stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Corner | Run | State |
|---|---|---|---|---|---|
| phase_step | at most 15% | 2.25% | typical | CI | open: no steps at slow |
| phase_step | | 2.01% | fast | CI | |
| phase_step_mismatch | at most 15%, 10 samples | not measured | typical | CI | open: a tap buffer misses edges |
| ring_startup | at most 20 ns | 18.0 ns | typical | CI | open: no lock at slow |
| ring_startup | | 14.9 ns | fast | CI | |
| tuning_span | at least 300 MHz at slow | not measured | slow | sim | open: VCO N stops |
| tuning_span | (slow only) | 405 MHz, 330 MHz | typical, fast | sim | |
| raw_inl | at most 3% | 0.44% | typical | sim | open: not measured at slow |
| raw_inl | | 0.25% | fast | sim | |
| raw_inl_stretch | at most 1% (stretch) | 0.44% | typical | sim | |
| offset | 3 sigma (stretch) | not run | typical | | bench out of the run |
| noise | estimate from .noise (stretch) | 238 uV | typical | CI | |
| noise | | 173 uV, 332 uV | slow, fast | CI | |
| wake_code | at most 1% | 0.14% | typical | sim | open: not measured at slow |
| wake_code | | 0% | fast | sim | |
| code_truth | at most 1.5 LSB | 0.82 LSB | typical | sim | open: not measured at slow |
| code_truth | | 0.68 LSB | fast | sim | |
| code_truth_typical | at most 1.5 LSB | 0.75 LSB | typical | sim 00500a9 | met |
| monotonic | 0 reversals | 0 | typical | sim 00500a9 | met |
| decoders_agree | 0 | 0 | typical, fast | sim | open: not measured at slow |
| power | at most 1.6 mW | 1.544 mW analog only | typical | sim | open: logic power not added |
| pd_current | at most 2 uA at fast | 1.17 uA | fast | sim | met |
| pd_floating | 0 nodes | 0 | every corner | sim | met |
| logic_leakage | reported (stretch) | 0.001 uA | typical | sim | kit buffers on vddd only |
| model_sndr, model_sndr_stretch, model_match | 52 dB, 55 dB, 1% of span | | slow; every corner | | open: no model |
| logic_bench, logic_reset | 0, 0 | | | | open: no bench around the model |
| flow_setup, flow_hold, flow_route | 0 ns, 0 ns, 0 | | | | open: no flow script |

At typical the five DC inputs of `adc_convert` gave codes -732, -360, 1, 359 and 732, in order,
in the run of 00500a9. In the run of fe3d8b2, before the decoder change, the fifth window VCO P's A0 counter lost one count at the window close, so that code was 10 steps
low (722, 9.68 LSB against the taps) and the two decoders of VCO P disagreed there. The decoder
now prefers counters that are settled at both window edges (`doc/failures.md`).
The analog power of 1.54 mW at typical covers vdda and the `ibias` pin; the kit buffers on vddd add
0.013 mW, and the logic in d_cosim is not counted.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vddd`, `vss` | supply | analog and logic supplies from one 1.08 to 1.32 V rail, routed apart, with `vddd` within 50 mV of `vdda`; common ground |
| `vinp`, `vinn` | analog in | 0.25 V common mode, -0.4 to +0.4 V differential, through 1 kOhm |
| `ibias` | analog in | 20 uA into the IP, opened by a series switch in power-down |
| `clk` | logic in | conversion clock, 100 MHz; one window is 20 cycles |
| `enable` | logic in | high to convert; low is power-down and holds the logic in reset |
| `code[11:0]`, `valid` | logic out | signed code of the last window, and its one-cycle strobe |

## Conversion

The logic leaves reset through a two-flop synchroniser and opens the first window on the next clock
edge, 20 to 30 ns after `enable` rises. The analog blocks are released by `enable` directly, through
kit inverters, so they are already running when the first window opens. `count_en` is high for
cycles 0 to 17, and `sample` rises on the same clock edges as `count_en` changes, so the 20 phase
latches capture the taps when the count gate opens and when it closes. The counters stand still in
cycles 18 and 19, the logic reads them in cycle 19, and the code appears with `valid` at the start
of the next window.

Each VCO counts the falling edges of taps A0, A2, B0 and B2 (comb positions 0, 2, 5 and 7) in a TSPC
divider followed by a ripple counter. A counter is trusted when neither window edge was latched at its own
position, the one before or the one after, because the divider takes in the gate for about a step
after its clock edge. Where no counter of a VCO is trusted, one clear of its own position and the
one before is taken. Each VCO takes its steps from ring A (A0, else A2) when that
ring has a trusted counter, otherwise from ring B (B0, else B2), and the code is the difference of
the two VCOs' steps. A latched pattern decodes to the position p whose tap is low while the tap at
p+1 is high. Where a pattern has several such boundaries, the one nearest to a clean pattern wins.

## Ring core layout

`layout/tisel_rings.py` reads the devices of `cells/tisel_rings.sp` and draws both VCOs with the
kit's PCells. Within a VCO, stage k of ring A, the latch pair and stage k of ring B share a slice,
and the slices are folded in the order 0, 4, 1, 3, 2 so that no ring wire is long. The two VCOs are
one drawn cell placed twice, mirrored about a grounded shield, each with its own ring supply and
ground. Every ring wire is shielded from the other ring wires of its VCO by grounded metal, and a
Metal3 trim plate on each node brings every node to the same capacitance to fixed nets, because
couplings between ring nodes that move at different phases make the steps uneven. The trim heights
(`TRIM` in the script) were set from the `ring_alone` bench and must be set again after any change
to the wiring. The GDS is built by `make layout` and never committed.

The ring core is judged twice: `signoff/tisel_rings.toml` (kind analog) holds its DRC, LVS,
extraction and the `ring_step` row of its own `ring_alone` bench, and every bench of
`signoff/tisel.toml` simulates the extracted rings.

## Files

| Path | Contents |
|---|---|
| `cells/` | the analog leaves, one hand-written SPICE subcircuit each |
| `layout/tisel_rings.py` | the klayout.db script that draws the ring core with the kit's PCells |
| `netlists/tisel_core.sp` | the analog core: the leaves with the kit buffers on enable, clock, count gate and sample |
| `netlists/tisel_top.sp` | the whole IP: the core, the bridges and `tisel_ctrl` in d_cosim |
| `rtl/tisel_ctrl.sv` | the conversion logic; `rtl/tisel_ctrl_cosim.sv` wraps it for d_cosim and logs each window |
| `benches/` | the ngspice benches |
| `measurement/` | the Python measurements that the benches' post scripts run |
| `tests/` | pytest tests of the measurements, an Icarus bench of the decoder, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`tisel.toml` for the converter, `tisel_rings.toml` for the drawn ring core), the locked limits and the pending list |
| `corners/crossed.toml` | the crossed corners, run by hand with `make crossed` |
| `doc/` | the design review table, the design failures and the crossed-corner results |

## Set-up and use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the
IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in the interpreter that `$PYTHON_EXE`
names, Python 3 with venv, and `signoff`, the project's sign-off tool.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which lists each open row with its
reason and each part that is not built yet.

Set up once:

```
make setup     # numpy, scipy, pytest and matplotlib in build/venv
make logic     # tisel_ctrl compiled for d_cosim, and checked in Yosys
make layout    # build/gds/tisel_rings.gds, drawn from the schematic's devices
```

Then:

```
make test      # pytest, then signoff run on both configurations
make sim       # the whole IP at typical: codes of five DC inputs, as five parallel runs
make deadband  # the same at 0, +/-1, +/-2 and +/-5 mV, where the two VCOs could lock
make crossed   # each block's bench once at the crossed corners
```

While you work on one bench, run it at one corner:

```
signoff sim signoff/tisel.toml ring --corner typical
```

## Run time

Each run is one ngspice process on one thread. The minutes below are wall time on this 8-core
machine while other runs shared it, so a run alone is faster. The figures name the runs they come
from; the plan's estimates are replaced by them.

| Bench | Simulated | Minutes | Measured in |
|---|---|---|---|
| `ring` (core, three inputs) | 120 ns | 5.4 to 8.5 | CI, 13 runs, 8 at a time |
| `transfer` (core, 17 inputs) | 461 ns | 16 to 24 | sim at three corners, 7 to 19 runs at a time |
| `noise` | .noise | under 0.1 | CI |
| `powerdown` (two cores) | 102.5 ns | 0.7 to 0.9 | sim at three corners |
| `adc_wake` (whole IP, two windows) | 430 ns | 19 to 30 | sim at three corners, 4 runs at a time |
| `adc_convert` (whole IP, five windows) | 1040 ns | 87 | sim at typical, 4 to 19 runs at a time |

The core costs about 2.5 s of CPU per simulated ns at typical, and the whole IP about twice that,
because any XSPICE bridge in a netlist doubles the number of time points. `adc_convert` is over the
plan's 25 minutes for one run and sets the length of the whole sign-off run, about 90 to 110
minutes on 8 cores. The `offset` bench, which reran the
ring deck 13 times, is out of the run until the core is cheaper.
