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

Every figure below comes from the clean-clone run of `.ci/run` on commit a59f2ca (`signoff run` on
both configurations), unless the Run column names another. The source "extracted rings" means the
drawn ring core with its extracted capacitance and every other block as its schematic with
estimated wire loads, and "model" the real-number model (`doc/model.md`) with the RTL of the logic.
A row marked open stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Corner | Source | Run | State |
|---|---|---|---|---|---|---|
| phase_step | at most 15% | 0.94%, 2.57%, 1.20% | typical, slow, fast | extracted rings | CI | met |
| phase_step_mismatch | at most 15% in each of 10 samples | 23.7% to 95.6%; in samples 3, 8, 9 and 10 the steps never came within half a step of even | typical | extracted rings | CI | open: unmet after three attempts with the crossing buffer |
| ring_startup | at most 20 ns | 7.6, 11.7, 6.1 ns (34 ns, the whole run, in samples 3, 8, 9 and 10, which the row does not judge) | typical, slow, fast | extracted rings | CI | met |
| ring_step (ring core alone) | at most 15% | 0.34%, 0.73%, 0.48% | typical, slow, fast | extracted | CI | met |
| vco_coupling (ring core alone) | at most 0.01 fF | 0 fF | extraction | extracted | CI | met |
| tuning_span | at least 300 MHz at slow | 353.0 MHz | slow | extracted rings | CI | met |
| tuning_span (for reference) | | 374.0, 359.5 MHz | typical, fast | extracted rings | CI | |
| raw_inl | at most 3% | 0.282%, 0.156%, 0.138% | typical, slow, fast | extracted rings | CI | met |
| raw_inl_stretch | at most 1% (stretch) | as raw_inl | every corner | extracted rings | CI | met |
| offset | 3 sigma of 10 samples (stretch) | -9.3% to +9.9% of full scale (mean +0.29%, sigma 3.20%); samples from -6.4% to +4.5% | typical | extracted rings | CI | reported |
| noise | estimate from .noise (stretch) | 286, 273, 352 uV | typical, slow, fast | schematic | CI | reported |
| wake_code | at most 1% | 0.024%, 0.108%, 0.095% | typical, slow, fast | extracted rings | CI | met |
| code_truth | at most 1.5 LSB | 0.31, 0.63, 0.75 LSB | typical, slow, fast | extracted rings | CI | met |
| decoders_agree | 0 | 0 (no decoder pair compared at any corner) | typical, slow, fast | extracted rings | CI | met |
| code_truth_typical | at most 1.5 LSB | 0.90 LSB | typical | extracted rings | CI | met |
| monotonic | 0 reversals | 0 | typical | extracted rings | CI | met |
| restart_unknown, restart_code_truth | 0, at most 1.5 LSB | 0, 0.43 LSB | typical | extracted rings | CI | met |
| edge_code_truth, edge_decoders_agree | at most 1.5 LSB, 0 | 0.42 to 0.66 LSB, 0 (one decoder pair compared) | slow, `enable` 1.29, 1.33, 1.37 and 1.41 ns before a clock edge | extracted rings | CI | met |
| power | at most 1.6 mW | 1.95 mW: 1.02 analog, 0.01 kit buffers, 0.92 routed logic | typical | extracted rings and routed logic | CI | open: unmet after three attempts |
| pd_current | at most 2 uA at fast | 1.27 uA | fast | extracted rings | CI | met |
| pd_floating | 0 nodes | 0 | every corner | extracted rings | CI | met |
| pd_counted_current, pd_counted_dividers | at most 2 uA, 0 nodes, in each of 5 samples | 1.30 to 1.32 uA, 0 | fast, mismatch | extracted rings | CI | met |
| logic_leakage | reported (stretch) | 0.21 uA | fast | extracted rings | CI | kit buffers on vddd only |
| model_match | at most 1% of span | 0.238%, 0.418%, 0.179% | typical, slow, fast | model and extracted rings | CI | met |
| model_sndr | at least 52 dB | 55.9 dB (54.5 dB without the LUT) | slow | model | CI | met |
| model_sndr_stretch | at least 55 dB (stretch) | 55.9 dB | slow | model | as model_sndr | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 (1279 windows) | once | model and RTL | CI | met |
| flow_setup, flow_hold | at least 0 ns | 0.256 ns (slow), 0.122 ns (fast) | slow and fast Liberty, 5% derate | routed logic | CI | met |
| flow_route | 0 | 0 | once | routed logic | CI | met |

The `ring` bench prints two step figures for each VCO. `step_error_pct` is read at the latch
inputs, after the tap buffers, and is the one the rows judge. `crossing_step_error_pct` is read
where each ring node falls through its partner in the other ring, ahead of the buffers, so you can
tell a ring fault from a buffer fault. In the CI run the crossings read 0.20%, 0.31% and 0.27% at
typical, slow and fast, and 3.0% to 6.6% in the 10 mismatch samples. The rings meet the mismatch
row, and the crossing tap buffer's own delay spread is what misses it (design failures, rings and
tap buffers). Where the steps never come within half a step of even, the bench still gives them,
and gives as lock time the whole run after the release.

All six planted faults were caught in that run: the pin switch (pd_current), the two decoder
guards (logic_bench, 102 and 224 failed windows), the doubled degeneration (model_sndr), the tap
buffer's tail gate on vss (phase_step) and the seed plates (LVS of the ring core).

At typical the five DC inputs of `adc_convert` gave codes -674, -342, 0, 342 and 674, in order.
`adc_wake` converts one window after `enable` and reads the settled code from the rates of the taps
over the last 40 ns of that window, so `decoders_agree` compares the two decoders only where both
were clear in that window. In this run no VCO had both clear at any corner, because the decoder now
trusts fewer counters whose taps fall near a window edge, so the row compared no pair there;
`adc_edge` compared one, at the 1.41 ns lead. The row does not judge the five windows of
`adc_convert` or the restart window. The analog power of 1.02 mW at typical covers vdda and the
`ibias` pin. It is 0.09 mW above that of the single-ended tap buffer, because the crossing buffers
and their bias line draw a static current from vdda. The kit buffers on vddd add 0.011 mW. The
logic's power comes from its routed netlist, replayed on the inputs that d_cosim recorded in the
same run, with the extracted wire load (`doc/logic_flow.md`). The datasheet is `doc/datasheet.md`.
The drawn ring core is 3057 um2. The crossed corners are in `doc/crossed_corners.md`.

The `logic` bench runs the RTL of `tisel_ctrl` around the model in Icarus. It walks the open and
close positions of both VCOs through all ten positions, at the measured rise/fall skew and one step
beyond it, with the count gate half a step before and after the latch aperture, and with the gate
opening 1.5 steps and closing half a step after it, as the divider's lag at slow does. It forces
windows with no clear ring A counter on one VCO and no clear ring B counter on the other, drops
`enable` for one cycle in the middle of a window, and holds each VCO's decoded steps to its true
phase within 1.027 steps. The model's divider takes the gate at one instant, apart from that
delayed opening, so it does not exercise the settled rule's guard of the position after a tap: a
copy with that guard removed passed the bench (a `signoff sim` run of the working tree), and only
the transistor benches cover it. The two planted decoder faults, which narrow the open guard or
move the close guard, fail the bench. `adc_edge` converts the first window at slow with `enable`
stepped by 40 ps over one ring step, so that its edges land just after a counted tap falls.

Two VCOs that run at nearly the same frequency near 0 V could pull each other into lock and leave a
dead band of a few codes that the 50 mV transfer grid never shows. The `coupling` bench of
`signoff/tisel_rings.toml` prints the largest extracted capacitance between a node of VCO P and a
node of VCO N (row `vco_coupling`, at most 0.01 fF), and `make deadband` converts one window of the
whole IP with the extracted rings at inputs close to 0 V. Its run with the crossing tap buffer, on
the circuit and benches of commit fac3f27 (typical, reltol 1e-4, xtrtol 3, seven parallel processes
sharing the machine with other runs), gave the codes below, with no reversal and 0.60 LSB of code
truth. The codes follow the input at about 1.8 codes per mV within their quantisation, and at -1 mV
the two VCOs counted 983 and 985 steps, at +1 mV 985 and 983, so they did not lock. The run took
30.7 minutes and 122 CPU minutes.

| Input | -5 mV | -2 mV | -1 mV | 0 | +1 mV | +2 mV | +5 mV |
|---|---|---|---|---|---|---|---|
| Code | -9 | -3 | -2 | 0 | 2 | 3 | 9 |

The same target on the single-ended tap buffer (working tree of commit c286665, reltol 3e-4) gave
-8, -2, -2, 0, 2, 2 and 8.

The supplies may differ by at most 50 mV, because the count gate and sample lines leave kit buffers on
`vddd` and drive PMOS gates on `vdda`. One `adc_wake` run at typical with `vdda` at 1.32 V and `vddd`
at 1.27 V (`signoff sim --at vdd=1.32 --at vddd=1.27`, two-window deck of commit c286665 at reltol
3e-4) gave code 618 in both windows, a first-window error of 0.017% of full scale and 0.32 LSB of
code truth, with no unknown cycle.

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
divider followed by a ripple counter. A counter is trusted when neither window edge was latched at
its own position, the two before it or the one after it. The latch reads its taps before the sample
edge and the divider takes the gate after it, up to about 1.5 steps together at slow, and the
divider goes on taking in the gate for about a step after its clock edge. Where no counter of a VCO
is trusted, one is taken whose tap is clear of its own position and the two before it at the open,
and of its own position and the one before it at the close; with counters at 0, 2, 5 and 7 there is
always one. Each VCO takes its steps from ring A (A0, else A2) when that
ring has a trusted counter, otherwise from ring B (B0, else B2), and the code is the difference of
the two VCOs' steps. A latched pattern decodes to the position p whose tap is low while the tap at
p+1 is high. Where a pattern has several such boundaries, the one nearest to a clean pattern wins.

## Start-up and power-down

When `enable` rises, a release pulse of 5 to 8 ns kicks the transconductor's sink and tail bias
lines, and its folded nodes are held low until the pulse ends. Each VCO's ring supply rises with its
tail current, and when it first passes about one NMOS threshold a detector on that supply raises the
seed plates of A0 and B1, which starts the two rings in anti-phase. The detector holds its state
until power-down, because the supply can dip while the bias settles. In power-down every wide
current source sits at Vds = 0 behind a minimum-length cut, the `ibias` pin is opened, the ring
supplies are clamped to `vss` and every node is held at a rail. A header on each divider's
evaluate stack cuts it from `vdda`, so every divider enters power-down with q low whatever count it
held.

## Ring core layout

`layout/tisel_rings.py` reads the devices of `cells/tisel_rings.sp` and draws both VCOs with the
kit's PCells. Within a VCO, stage k of ring A, the latch pair and stage k of ring B share a slice,
and the slices are folded in the order 0, 4, 1, 3, 2 so that no ring wire is long. The two VCOs are
one drawn cell placed twice, mirrored about a grounded shield, each with its own ring supply and
ground. Every ring wire is shielded from the other ring wires of its VCO by grounded metal, and a
Metal3 trim plate on each node brings every node to the same capacitance to fixed nets, because
couplings between ring nodes that move at different phases make the steps uneven. The trim heights
(`TRIM` in the script) were set from the `ring_alone` bench and must be set again after any change
to the wiring. The crossing tap buffers load every node with two pair gates, alike on all
nodes, and with them `ring_alone` read 0.34%, 0.73% and 0.48% at typical, slow and fast (`signoff
sim`, commit 1ef198d), so the heights were kept. The GDS is built by `make layout` and never committed.

![tisel_rings as drawn](doc/tisel_rings_layout.png)

The picture above is made from the GDS by `make layout-plot`, which runs `layout/plot_layout.py`.
VCO P is the upper half and VCO N the lower, with the grounded shield between them.

The ring core is judged twice: `signoff/tisel_rings.toml` (kind analog) holds its DRC, LVS,
extraction and the `ring_step` row of its own `ring_alone` bench, and every bench of
`signoff/tisel.toml` simulates the extracted rings.

## Files

| Path | Contents |
|---|---|
| `cells/` | the analog leaves, one hand-written SPICE subcircuit each |
| `layout/tisel_rings.py` | the klayout.db script that draws the ring core with the kit's PCells |
| `layout/plot_layout.py` | the script that renders the drawn core into `doc/tisel_rings_layout.png` |
| `netlists/tisel_vcos.sp` | the two VCOs: the transconductor, the rings, the tap buffers and their bias, and the kit inverters on enable |
| `netlists/tisel_core.sp` | the analog core: the VCOs, the phase latches, the counters and their dummies, and the kit buffers on clock, count gate and sample |
| `netlists/tisel_top.sp` | the whole IP: the core, the bridges and `tisel_ctrl` in d_cosim |
| `rtl/tisel_ctrl.sv` | the conversion logic, with its clock gates in `rtl/tisel_ctrl_clock_gate.sv`; `rtl/tisel_ctrl_cosim.sv` wraps it for d_cosim, logs each window and records the logic's inputs |
| `rtl/tisel_model.sv` | the real-number model of the analog core (`doc/model.md`) |
| `model/` | the model's committed parameters at each corner, written by the `model` bench, and its Icarus conversion testbench |
| `flow/` | the stock-flow script, its configuration and constraints, and the OpenSTA scripts for timing and power (`doc/logic_flow.md`) |
| `benches/` | the ngspice benches, and the logic testbench in `benches/logic/` |
| `measurement/` | the Python measurements and command benches that the sign-off runs, and the datasheet curves |
| `tests/` | pytest tests of the measurements, an Icarus bench of the decoder, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`tisel.toml` for the converter, `tisel_rings.toml` for the drawn ring core), the locked limits and the pending list |
| `corners/crossed.toml` | the crossed corners, run by hand with `make crossed` |
| `doc/` | the datasheet and its curves, the model and logic-flow notes, the design review table, the design failures, the crossed-corner results and the layout picture |

## Set-up and use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the
OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and OpenSTA, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in the interpreter that `$PYTHON_EXE`
names, Python 3 with venv, and `signoff`, the project's sign-off tool.

On a fresh clone you need two commands:

```
make sim       # the whole IP at typical: codes of five DC inputs, in build/sim
make test      # pytest beside the flow build, then signoff run on both configurations
```

Each target first builds what it uses: the Python packages in `build/venv` (`make setup`),
`tisel_ctrl` compiled for d_cosim and checked in Yosys (`make logic`), the ring core's GDS
(`make layout`) and, for the sign-off, the routed logic (`make flow`, about 11 minutes on two
threads).
Every target exits non-zero when one of its runs fails, and `make sim` also when a row that it
judges is missed. On a machine with fewer cores, `make test SIGNOFF_FLAGS="-j 2"` holds the
sign-off to two runs at a time.

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which lists each open row with its
reason and each part that is not built yet.

Other targets:

```
make deadband  # the whole IP at 0, +/-1, +/-2 and +/-5 mV, where the two VCOs could lock
make crossed   # each block's bench once at the crossed corners
make model     # a -1 dBFS sine through the model from model/slow.params, with its SNDR (CORNER=typical or fast for the others)
make plots     # the datasheet curves in doc/ from the raw files of build/signoff/tisel (RUN=folder for another run)
```

`make plots` runs the sign-off first when its folder holds no report. While you work on one bench,
run it at one corner:

```
signoff sim signoff/tisel.toml ring --corner typical --samples 0
```

## Run time

Each run is one ngspice process on one thread. `adc_convert` starts one process per level, as many
at once as the machine gives it cores, and `model` runs up to four ngspice processes side by side
and then Icarus. The whole-IP decks (`adc_wake`, `adc_convert`, `adc_restart`, `adc_edge`) set
`xtrtol=3`, because ngspice otherwise lowers its truncation-error tolerance from 7 to 1 for the
XSPICE bridges and d_cosim ("Reducing trtol to 1 for xspice 'A' devices" in the log) and takes about
1.5 times the time points. At 7, the value of the core decks, which hold no XSPICE instance, the
crossing tap buffer's steps and codes moved too far (see below). Every deck runs at reltol 1e-4.
`adc_edge` takes the setting of the other whole-IP decks; no side-by-side run of its own figures at
another xtrtol was made.

### Whole runs

`make test` must take at most 60 minutes and 300 CPU minutes on 8 cores, and at most half the CPU
time of commit ae9ece8 on the machine where it is measured. The CPU time is the `time` line that
`.ci/run` prints, summed over every process. Each new clean-clone run of `.ci/run` is added as a
row.

| Run | Commit | Machine | `make test` | CPU time | Sign-off of `signoff/tisel.toml` |
|---|---|---|---|---|---|
| clean-clone `.ci/run` at landing | 7d890f3 (benches as at ae9ece8) | 8 cores, up to 17 processes sharing it | 105.0 min | 579 min | 93.6 min, its planted faults 5.9 |
| clean-clone `.ci/run` of the design review (D11) | ae9ece8 | 8 cores, quieter | 57 min | 301 min | |
| clean-clone `.ci/run`, crossing tap buffer, xtrtol 3 | 5491169 | 8 cores, other runs on 4 of them for its first 10 minutes | 71.1 min | 391 min | 53.1 min for the rows, its planted faults 5.6 (one not caught) |
| clean-clone `.ci/run` on this machine | ae9ece8 | 8 cores, with the flow and simulations of this work on top (load average up to about 24) | 134.3 min | 397 min | rows failed: two `transfer` runs hit their 60-minute time-out |
| clean-clone `.ci/run`, VCO-only frequency benches, new routing | ff5a157 | 8 cores, the run above still on 1 to 5 of them for its first 30 minutes | 57.3 min | 308 min | 46.8 min for the rows, its planted faults 3.7 |
| clean-clone `.ci/run`, the same with the model's sine at slow only | 5568718 | 8 cores, nothing else running | 56.6 min | 318 min | 45.6 min for the rows, its planted faults 3.5 |
| clean-clone `.ci/run`, with `adc_edge` and `powerdown_counted` | a59f2ca | 8 cores, nothing else running | 37.7 min | 228 min | 29.4 min for the rows, its planted faults 3.8 |

The run of a59f2ca is within 60 minutes and 300 CPU minutes, though it added four whole-IP runs
(`adc_edge`) and five core runs (`powerdown_counted`) to the sign-off; each bench that both runs
hold ran 1.5 to 2 times faster than in the run of 5568718, while their circuits changed only in the
divider, so most of the difference is likely the machine's, and the 318 CPU minutes of 5568718 say
what a slower machine of this kind takes. Neither run is half of any run of ae9ece8. The run of
ae9ece8 on this machine shared it with other work and lost two runs to their time-out, so it is no
reference, and the design review's 301 CPU minutes still stand as the reference (half of it, about
150 CPU minutes). Most of the CPU time goes to the thirteen whole-IP runs (`adc_wake` at three
corners, `adc_convert` at five levels, `adc_restart` and `adc_edge` at four leads), which simulate
about 3,200 ns of the whole IP, nearly all of it in the kit's PSP devices. The sign-off starts its
runs in the order of its rows, so `adc_restart` and `adc_edge`, whose rows follow the locked ones,
started 10 to 16 minutes into the sign-off and ended it. `make flow` took 3.8 minutes on two threads
beside pytest. On a 2-core machine the same CPU time alone would take about 115 minutes, close to
CI's 120 (an estimate, not a run).

### Each bench

The minutes are the wall time of each run in the clean-clone `.ci/run` on commit a59f2ca, read
from the times of its run folder's files, with up to 20 processes sharing the 8 cores, so a run
alone is faster. The `model` bench prints the CPU minutes of its own runs. The CPU minutes of the
last column were measured with `signoff sim BENCH --corner C` and `/usr/bin/time`, one bench at a
time on the commit named, with other runs sharing the machine.

| Bench | Simulated | Runs in the sign-off | Minutes each in CI of a59f2ca | CPU minutes each, own run | Commit of the own run |
|---|---|---|---|---|---|
| `ring` (core, one full-scale input) | 36 ns | 3 corners and 10 samples | 0.6 to 1.3 | 2.0 typical | f5ae0c8 |
| `offset` (VCOs alone, zero then full scale) | 36 ns | 10 samples | 0.4 to 0.5 | 1.8 per sample on the whole core | 2a27467 with the 36 ns deck |
| `transfer` (VCOs alone, 17 inputs) | 296 ns | 3 corners | 3.3 to 9.1 | 5.1 slow | f5ae0c8 |
| `noise` | .noise | 3 corners | under 0.1 | under 0.1 | af78968 |
| `powerdown` (two cores) | 102.5 ns | 3 corners | 0.6 to 0.9 | 0.7 fast | f5ae0c8 |
| `adc_wake` (whole IP, one window, then the routed logic's power) | 230 ns | 3 corners | 13.0 to 21.9 | 14.4 typical, 16.8 fast at xtrtol 3 | c0bcc1d (crossing buffer) |
| `adc_convert` (whole IP, five levels side by side) | 5 x 240 ns | typical | 20.1 for the five | 12.4 to 14.0 per level at xtrtol 7 | 14960fe (single-ended buffer) |
| `adc_restart` (whole IP, enable dropped for a cycle) | 310 ns | typical | 19.5 | 16.9 at xtrtol 7 | cd68201 (single-ended buffer) |
| `adc_edge` (whole IP, first window at slow) | 247 ns | slow, four `enable` leads | 9.3 to 11.3 | not run | |
| `powerdown_counted` (core, counting then power-down) | 177 ns | fast, 5 samples | 1.8 to 2.4 | not run | |
| `model` (block runs on the core, the VCOs alone at 17 inputs, the model in Icarus) | 101 ns of rings, two runs of 168 and 152 ns | 3 corners | 4.7 to 8.1, with 9.2, 6.6 and 11.4 CPU minutes (printed by the bench) | 9.7 slow | f5ae0c8 |
| `logic` (Icarus) | 342 model runs | once | 0.6 | not run | |
| `flow` (OpenSTA at slow and fast) | none | once | 0.1 | not run | |
| `ring_alone` (drawn rings with their loads) | 40 ns | 3 corners | 0.4 to 0.6 | not run | |
| `coupling` (reads the extraction) | none | once | under 0.1 | not run | |

Outside the sign-off, the flow (inputs as at ae9ece8) took the times below, and every thread count
gave the same routed database, so `make flow` runs it on two threads.

| Flow threads | CPU minutes | Minutes |
|---|---|---|
| 8 | 29.6 | 10.4 |
| 2 | 18.0 | 10.8 |
| 1 | 19.3 | 19.6 |

The detailed router's first pass used to leave 1,359 violations, nearly all Metal2 spacing and
shorts, and it took six passes to reach none. The global router had put half the signal wire on
Metal2, the layer that every pin via lands on, although Metal4 was almost empty. With Metal2's
layer adjustment raised from 0.3 to 0.85 in `flow/fastroute.tcl` the vertical runs move to
Metal4, and four passes clear the block. A free site beside every cell
(`CELL_PAD_IN_SITES_DETAIL_PLACEMENT` in `flow/config.mk`) also cuts the router's pin access,
which otherwise works out each row of abutting cells as one group, from about 110 to 25 CPU
seconds in each of global and detailed routing. Every run below is `make flow` on two threads under `/usr/bin/time`, one at a time, with
other simulations sharing the machine (load average about 9 for the first run and 13 to 29 for
the others), so the two runs made at about the same load compare best. The capacitance is the
sum of the `*D_NET` totals in `6_final.spef`, and the cell area is that of the 3,945 cells of
`6_final.v`, the same in every run. The slacks are those of the `flow` bench.

| Routing setting | Commit | CPU minutes | Minutes | Router passes | Violations after the first pass | Setup slack | Hold slack | Capacitance | Cell area |
|---|---|---|---|---|---|---|---|---|---|
| Metal2 at 0.3, no padding (before) | 2a27467 | 26.2 and 25.1 | 15.2 and 14.7 | 6 | 1,359 | 0.305 ns | 0.114 ns | 15.37 pF | 48,577 um2 |
| Metal2 at 0.7, no padding | 2a27467, `fastroute.tcl` changed | 17.2 | 10.4 | 4 | 912 | 0.400 ns | 0.114 ns | 14.74 pF | 48,577 um2 |
| Metal2 at 0.85, no padding | 2a27467, `fastroute.tcl` changed | 15.5 | 9.5 | 4 | 746 | 0.438 ns | 0.110 ns | 14.48 pF | 48,577 um2 |
| Metal2 at 0.85, a free site beside each cell (now) | 6034b44 | 12.2, 14.7 and 12.4 | 7.9, 9.4 and 8.0 | 4 | 685 | 0.390 ns | 0.113 ns | 15.12 pF | 48,577 um2 |

The second run of each of the first and last rows ran at a load average of about 25, and at that
load the present setting takes 41% less CPU time and 36% less time than the old one. Every run of
a setting gave the same `6_final.odb` and `6_final.v` and the same figures. The padding costs
about 4% more wire capacitance than Metal2 at 0.85 alone, which is still 1.6% below the old
block. The logic's power in `adc_wake` was not rerun on the new block.

### Transient tolerance of the whole IP

The first comparison ran on the single-ended tap buffer. `adc_wake` was run over its full window at typical and
at fast with both settings, four runs side by side, on the circuit of commit ae9ece8 with the bench
measurement of commit 44630d7 (`signoff sim ... adc_wake --corner typical -j 1`, and the same
deck with `set xtrtol=7` before `tran`). The flow and other runs shared the machine. The CPU time
is that of `signoff sim` with all its processes, of which ngspice took all but about 5 s. The steps
are each VCO's phase advance over the gate, read from the taps before quantisation (`steps_p`,
`steps_n`).

| Figure | Typical, trtol 1 | Typical, xtrtol 7 | Change | Fast, trtol 1 | Fast, xtrtol 7 | Change | Allowed change |
|---|---|---|---|---|---|---|---|
| CPU time | 1525 s | 849 s | 1.80 times less | 1774 s | 1063 s | 1.67 times less | |
| Wall time | 27.7 min | 16.2 min | | 31.8 min | 19.9 min | | |
| Time points | 28,465 | 13,127 | 2.17 times fewer | 33,155 | 15,679 | 2.11 times fewer | |
| `steps_p` | 1186.670 | 1186.157 | -0.043% | 1320.231 | 1319.626 | -0.046% | 0.1% |
| `steps_n` | 583.211 | 583.146 | -0.011% | 732.537 | 732.425 | -0.015% | 0.1% |
| First code | 603 | 603 | 0 | 587 | 586 | -1 LSB | 1 LSB |
| `first_error_pct` | 0.040% | 0.003% | -0.037% of full scale | 0.060% | 0.105% | +0.045% of full scale | 0.1% of full scale |
| `code_error_lsb` | 0.67 | 0.16 | | 0.46 | 0.63 | | stays at most 1.5 |
| `skew_ps` | 12.57 | 12.63 | +0.4% | 9.61 | 9.72 | +1.2% | 10% |
| `analog_power_mw` | 0.932 | 0.931 | -0.10% | 1.199 | 1.201 | +0.20% | |
| `logic_power_mw` | 0.912 | 0.911 | -0.05% | 1.173 | 1.208 | +2.93% | |
| `power_mw` | 1.855 | 1.854 | -0.08% | 2.387 | 2.424 | +1.54% | 1% |

Every figure stayed within its allowed change except the total power at fast. There the analog
power moved by 0.20% and the logic's registers by 0.1%, and the rest came from the logic's
combinational part (+7.8%). At xtrtol 7, VCO P's gate closed at comb position 1 instead of 2, so its
ring A counter was not trusted and the code came from ring B, which exercises other gates. Like the
code, the logic's power over one window follows the latched positions, and a shift of a fraction of
a step can move it by a few percent. The `power` row is held at typical, where the total moved by
0.08%. The code truth is a quantisation residue that moves with any change of time step, so it
only has to stay within its row.

The comparison was repeated on the crossing tap buffer (circuit of commit 1ef198d with the benches
of commit d58ec8a, merged as c0bcc1d), at typical with trtol 1 and xtrtol 2, 3 and 7, and at fast
with trtol 1 and xtrtol 3 and 7, up to five runs side by side. There xtrtol 7 no longer holds:
at typical VCO P's steps moved by 0.116% and the code by 2 LSB, and at fast the code moved by 2 LSB
and the power by 1.0%. xtrtol 3 holds every figure at both corners, so the whole-IP decks set
`xtrtol=3`.

| Figure | Typical, trtol 1 | xtrtol 2 | xtrtol 3 | xtrtol 7 | Fast, trtol 1 | xtrtol 3 | xtrtol 7 | Allowed change |
|---|---|---|---|---|---|---|---|---|
| CPU time | 1229 s | 990 s | 863 s | 671 s | 1344 s | 1007 s | 773 s | |
| Time points | 23,294 | 17,966 | 15,288 | 10,643 | 27,532 | 18,397 | 12,993 | |
| `steps_p` | 1296.6 | -0.023% | -0.046% | -0.116% | 1424.9 | -0.028% | -0.084% | 0.1% |
| `steps_n` | 621.36 | -0.005% | -0.006% | -0.021% | 776.29 | -0.005% | -0.019% | 0.1% |
| First code | 676 | -1 | -1 | -2 | 648 | -1 | -2 | 1 LSB |
| `first_error_pct` | 0.053% | 0.002% | 0.022% | 0.008% | 0.048% | 0.096% | 0.117% | 0.1% of full scale |
| `code_error_lsb` | 0.41 | 0.33 | 0.32 | 0.23 | 0.70 | 0.75 | 0.86 | stays at most 1.5 |
| `skew_ps` | 13.21 | +0.2% | -0.1% | -0.9% | 9.96 | -0.3% | +1.0% | 10% |
| `analog_power_mw` | 1.020 | -0.02% | +0.03% | +0.04% | 1.506 | +0.03% | +0.05% | |
| `power_mw` | 1.965 | +0.63% | +0.36% | -0.22% | 2.790 | +0.13% | +1.01% | 1% |

xtrtol 5 was tried on the same circuit (commit 2a27467 with `set xtrtol=5`), `adc_wake` at typical
and at fast side by side, against the trtol 1 runs above. At typical every figure held: `steps_p`
-0.077%, `steps_n` -0.013%, code 675 (-1), `first_error_pct` 0.051%, `skew_ps` 13.21 and power
1.961 mW (-0.22%). At fast the steps moved by -0.056% and -0.013%, the code by -1 and `skew_ps` by
+0.4%, but the power moved by +1.14% (2.822 mW), all of it in the logic's share, so the decks stay at
xtrtol 3.

### Cuts

Each bench simulates only what its figures need, and each cut was checked side by side against the
longer run of the same circuit. The first four were read from the CI run of commit 7aed7eb.

| Bench | Cut | Figures moved by |
|---|---|---|
| `ring` | 44 to 36 ns | worst step of each of the 13 runs by at most 0.06 points |
| `transfer` | 20 to 16 ns per input, read after 6 ns instead of 10 | INL by at most 0.065% of full scale, span by at most 0.5 MHz |
| `offset` | full scale then zero, 60 ns, to zero then full scale, 52 ns | zero-input difference frequency by at most 0.015 MHz in two samples |
| `adc_wake` | two windows, 430 ns, to one, 230 ns | settled code from the last 40 ns of the first window within 0.04 steps of the second window's tap advance, power within 0.4% |
| `adc_wake`, `adc_convert`, `adc_restart` | trtol 1 to 3 (`xtrtol=3`) | see the tables above |
| `adc_restart` | enable dropped in cycle 9 of the first window, 370 ns, to cycle 3, 310 ns | steps over the window after the restart by 0.007 steps, code 300 in both, code truth 0.592 and 0.597 LSB, CPU from 1227 s to 1017 s |
| `transfer`, `offset`, `model` | the VCOs alone (`netlists/tisel_vcos.sp`): the latches, counters and dummies behind the tap buffers left out | `transfer` at slow: INL from 0.124% to 0.156%, span from 352.6 to 353.0 MHz, CPU from 618 s to 307 s; `model` at slow: `match_error_pct` from 0.309 to 0.283, `sndr_db` from 55.9 to 56.1, ngspice CPU from 14.8 to 7.1 minutes |
| `offset` | zero read from 25 ns after enable to 14 ns, full scale 6 ns sooner, 52 to 36 ns | `offset_pct` of samples 1 to 3 from 0.679, 0.588 and 2.767% to 0.672, 0.626 and 2.769%, CPU of the three from 500 s to 331 s |

The tap buffers load only the ring nodes, so nothing behind their outputs reaches the rings'
frequency, and the VCO-only runs moved the figures by no more than a change of time steps does. The
`ring` bench keeps the whole core, because its steps are read at the latch inputs with their real
loads. The `transfer` pair is `signoff sim ... transfer --corner slow -j 1` on commit 9d2b8bb and on
the code of f5ae0c8. The `model` pair is the CI run of 5491169 against `signoff sim ... model
--corner slow` on f5ae0c8. The `offset` pair is `signoff sim ... offset --samples 3` of the 52 ns
deck on 9d2b8bb and of the 36 ns deck on the whole core, side by side; the 36 ns deck on the VCOs
alone was first run in the CI run of ff5a157. Each shared the machine with other runs.

At slow the 16 ns transfer gave 0.098% INL and 320.2 MHz of span against 0.112% and 320.5 MHz with
20 ns steps. The `adc_restart` pair ran at typical at xtrtol 7 on commit 50eee9e, side by side.

The whole-IP decks ran at reltol 3e-4 until commit 6a595e8. Side by side with the configuration's
1e-4, `adc_wake` at typical gave the same code (603), a first-window error of 0.040% against 0.024%
and code truth of 0.67 against 0.45 LSB. The code truth moved by more than a tenth of its margin, so
every bench runs at 1e-4.

### make sim

`make sim` runs the five levels of `adc_convert`, as many at once as it has cores. On a fresh clone
of commit 14960fe with nothing built, given three cores (`taskset -c 0-2 make sim`) while other
runs shared the machine, it built the Python packages, the logic and the ring core's GDS, ran the
levels in two rounds and exited 0 after 29.1 minutes and 68 CPU minutes. It printed codes -603,
-301, 0, 301 and 604, no reversal and 0.82 LSB of code truth. Each level took 12.4 to 14.0 CPU
minutes, so with five free cores the levels take about 14 minutes and `make sim` about 15, at its
15-minute target.
