# Logic flow and power

`tisel_ctrl` is placed and routed by the stock OpenROAD flow scripts on `ihp-sg13g2`. `make flow`
runs `flow/run_flow.sh`, which calls the flow's own Makefile with `flow/config.mk` and keeps all
work under `build/flow`. The three clock gates are `tisel_ctrl_clock_gate`, a behavioural latch
and AND gate in `rtl/tisel_ctrl_clock_gate.sv` for simulation, and the kit's `sg13g2_lgcp_1` in
`flow/tisel_ctrl_clock_gate.sv` for the flow.

## Constraints

`flow/constraint.sdc` is read by the flow and by both OpenSTA scripts.

| Signal | Constraint | Reason |
|---|---|---|
| `clk` | 10 ns clock | conversion clock |
| `tspc_q[r]` | 2 ns clock each, sign-off timing only | the taps fall at under 1 GHz and each TSPC stage halves its tap |
| ripple stage b of counter r | clock divided by 2^(b+1) from `tspc_q[r]`, sign-off timing only | each stage toggles on the falling edge of the one before |
| `taps[*]` | input delay 0.2 to 3 ns on `clk` | latched one cycle before any register reads them, stable until the next `sample` edge |
| `enable` | false path | asynchronous, passes a two-flop synchroniser |
| counters to and from `clk` | false path | counters stop a cycle before they are read and leave reset while `count_en` is low |
| outputs | 2 ns output delay on `clk`, 10 fF | |

The counter clocks are left out of the flow, because the tree builder gave each TSPC output a tree
of three to four clock buffers for its single register, and because with the slow and fast corners
in one session the flow gave the ripple stages the slow latency at the fast corner and repaired hold
misses that do not exist.

## Benches

The `flow` bench (`measurement/flow_bench.py`) times `6_final.v` with `6_final.spef` in OpenSTA
(`flow/timing.tcl`), once at the kit's slow Liberty and once at its fast Liberty, with cell and
wire delays derated by 5% either way, and prints the worst setup and hold slack of the two runs. It
reads the detailed router's violation report and checks it against the router's last count.

`adc_wake` adds the logic's power. During the d_cosim run, `rtl/tisel_ctrl_cosim.sv` records the
logic's inputs in `ctrl_inputs.vcd`. The post step replays them on the routed netlist in Icarus
with the kit's cell models (`flow/replay.sv`), fails unless the replay gives the same codes as the
RTL, and dumps every cell pin over the first conversion period, which is the span of
`analog_power_mw`. OpenSTA then reports the power with the extracted parasitics at the corner's
Liberty (`flow/power.tcl`). `power_mw` is the sum of `analog_power_mw`, `kit_cell_power_mw` (the
kit buffers on `vddd`) and `logic_power_mw`. The cell models have no delays, so glitches are not
counted.

## Results

`make flow` took 3.8 minutes on two threads in the clean-clone `.ci/run` of commit a59f2ca, which
made every figure below; the tool steps that print their CPU time add up to 5.5 CPU minutes.

| Figure | Value |
|---|---|
| `setup_slack_ns` | 0.256 ns (slow) |
| `hold_slack_ns` | 0.122 ns (fast) |
| `route_violations` | 0 |
| `logic_power_mw` | 0.92 mW at typical |
| `power_mw` | 1.95 mW at typical, against at most 1.6 mW |

The split below comes from `report_power -instances`, run by hand on the routed block and activity
of commit 7d890f3, before Metal2's routing adjustment and the cell padding changed, and was not
repeated. Of the logic's 0.91 mW then, the 64 ripple-counter registers take 0.33 mW, the 72 registers that
capture the counters 0.11 mW, the clock tree 0.10 mW and the decoder's gates about 0.16 mW. With
the flow's default tree of sg13g2_buf_16 the logic took 1.16 mW. OpenSTA lists the tree under
combinational cells, because only a virtual clock is defined for the power report.
