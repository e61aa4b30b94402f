# tisel_ctrl constraints

set clk_period 10.0
set tspc_period 2.0
set output_delay 2.0

# Conversion clock
create_clock -name clk -period $clk_period [get_ports clk]

# Counter clocks
# The TSPC outputs and ripple stages are clocks only where one corner is loaded
# (::tisel_one_corner), for the sign-off's timing and never for the flow. Each
# drives a single register, but the tree builder gave every TSPC output a tree
# of three to four clock buffers, which took 1.3 mW of the logic's 2.6 mW in
# adc_wake at typical. With both corners in one session the flow also gave the
# ripple stages the slow latency at the fast corner and buffered their toggle
# loops against hold misses of 1.5 ns that do not exist.
if {[info exists ::tisel_one_corner] && $::tisel_one_corner} {

  # Take each TSPC output as a clock of its own. The taps fall at under 1 GHz
  # at every corner and each divider halves its tap, so a 2 ns period covers
  # them with margin.
  for {set counter 0} {$counter < 8} {incr counter} {
    create_clock -name tspc_$counter -period $tspc_period [get_ports "tspc_q\[$counter\]"]
  }

  # Take each ripple stage as a clock divided down from its TSPC output. Stage b
  # toggles on every falling edge of stage b-1, so it rises at edge 2^(b+1) of
  # the TSPC clock and has a period 2^(b+1) times as long. Each takes its source
  # at the TSPC port, because OpenSTA hangs on a source at the stage's own clock
  # pin. Synthesis names stage b of counter r after bit 9r+b+1 of count.
  for {set counter 0} {$counter < 8} {incr counter} {
    for {set stage 0} {$stage < 7} {incr stage} {
      set register [format {count\[%d\]$_DFF_NN0_} [expr {9 * $counter + $stage + 1}]]
      set edge [expr {2 << $stage}]
      create_generated_clock -name ripple_${counter}_$stage -source [get_ports "tspc_q\[$counter\]"] \
        -edges [list $edge [expr {2 * $edge}] [expr {3 * $edge}]] [get_pins $register/Q]
    }
  }
}

# Latched taps
# The phase latches capture the taps on the clock edge that raises sample, one
# cycle before any register here reads them, and hold them until the next such
# edge. The input delays cover the sample register, the kit buffers and the
# latch after that edge.
set taps [get_ports "taps\[*\]"]
set_input_delay -max 3.0 -clock clk $taps
set_input_delay -min 0.2 -clock clk $taps

# Enable is asynchronous and passes a two-flop synchroniser
set_input_delay 0.0 -clock clk [get_ports enable]
set_false_path -from [get_ports enable]

# The counters stop when count_en falls and are read a cycle later, and they
# leave reset while count_en is still low, so no path between the counters and
# the conversion clock is timed.
set counter_clocks [get_clocks -quiet {tspc_* ripple_*}]
set_false_path -from $counter_clocks -to [get_clocks clk]
set_false_path -from [get_clocks clk] -to $counter_clocks

# Outputs
set_output_delay $output_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Time the built tree as it is
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
