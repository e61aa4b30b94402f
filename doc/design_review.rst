Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was worked through it
later. Each row gives the failing case, its severity, the fix taken into the design (or the reason
for none), and the bench or test of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A starved ring's supply rises with its current. At slow, +0.4 V, the planned centre frequency
       needed 0.95 V of ring supply and pushed the VCO tail into triode, so the span fell to 210 to
       300 MHz.
     - blocker
     - Main inverters sized so the ring supply stays below 0.85 V at 140 uA at slow (N 1.6/0.2 um,
       P 2.6/0.13 um, PMOS wells on the ring supply). The buffer first stages run on the ring supply
       and are in the charge per period. The frequency table was rebuilt from a simulated f(I).
     - ``transfer`` at slow prints ``span_mhz``.
   * - R2
     - A 1 MHz sine turns 65 degrees inside the 180 ns gate, so a static LUT removes only part of the
       third harmonic. 52 dB of SNDR needs raw INL well below the 3% row.
     - major
     - Design target of 0.4% raw INL. The pair carries at most 0.4 of its tail current.
     - ``transfer`` prints ``inl_pct``. The ``model`` bench prints ``sndr_db`` and ``sndr_raw_db``
       at slow, on a -1 dBFS sine with and without the LUT.
   * - R3
     - Counting is race-free only while the gate-to-latch skew stays under a step. Separate buffers
       on ``sample`` and ``count_en`` gave about 190 ps, and the second decoder was not visible.
     - major
     - ``count_en`` and ``sample`` are registered on one clock edge and leave through equal kit
       buffers (sg13g2_buf_8), each with 40 fF of estimated wire. The sample line carries 20 latch
       clocks and the gate line 8 counter gates, so the loads are not yet matched. Both decoders'
       steps and clear flags are logged.
     - ``adc_wake`` prints ``skew_ps`` and ``decoder_disagreements``. The ``logic`` bench walks both
       window edges through every position with the count gate half a step before and after the
       latch aperture.
   * - R4
     - Buffers on the counted taps drive a counter as well as a latch, so they arrive late, and a
       step error measured at the ring nodes would not be the one the converter uses.
     - major
     - Every tap buffer drives one latch and one counter clock input: a real divider on A0, A2, B0
       and B2, and ``tisel_dummy``, a copy of the divider's four clock devices, on the other 12.
       The dummy's clock charge is within 5% of the divider's at typical. Steps are measured at the
       latch inputs.
     - ``ring`` at every corner and in the mismatch samples.
   * - R5
     - Ripple counters and ungated 100 MHz registers take the power to 1.64 to 1.75 mW, and a power
       figure from ngspice alone sees none of the logic.
     - blocker
     - The registers that load once a window are clock-gated. ``adc_wake`` prints the analog power
       apart.
     - ``adc_wake`` prints ``analog_power_mw``, ``logic_power_mw`` and ``power_mw``. The power row
       is unmet (see the design failures).
   * - R6
     - A parked ring pulls the shared supply down, and with no seed both rings start in the same
       state, so a run without mismatch can oscillate in phase.
     - blocker
     - Both rings are released together. Every ring node carries the same minimum NMOS as a seed
       capacitor, gate on the node. The plates of A0 and B1 rise with an edge made when the ring
       supply first passes one NMOS threshold, and every plate sits at vdda once running.
     - ``ring`` prints ``lock_ns`` and the first A0-to-B0 delay, without mismatch.
   * - R7
     - The analog enables came from the logic after the synchroniser, so the analog woke as the first
       window opened.
     - major
     - ``enable`` reaches the transconductor, tails and rings through kit inverters (sg13g2_inv_4).
       The logic opens the first window on the edge after its two-flop synchroniser.
     - ``adc_wake`` (enable 0.5 ns before an edge), ``adc_convert`` (enable late in a phase) and
       ``adc_restart`` (one-cycle enable drop while a window counts).
   * - R8
     - Behind an off header the switched rails and the outputs that follow them float.
     - major
     - Clamps on the ring supplies, pull-downs on ring nodes and block outputs, gate lines to their
       off rails, and the pair's sources and folded nodes clamped.
     - ``powerdown`` starts the IP from vss and from vdda and counts the nodes that disagree.
   * - R9
     - Wide current sources used as power-down cuts leak 1.8 to 3.1 uA at fast, 105 C.
     - major
     - Wide sources are held at Vds = 0 and each path is cut by a separate minimum-length switch.
     - ``powerdown`` at fast prints ``idd_ua`` and the leakage of each transconductor branch and
       cut (``leak_*_na``).
   * - R10
     - Held at vss in power-down, the ``ibias`` pin keeps sinking the bench's 20 uA.
     - major
     - A series switch opens the pin, and benches feed it from vdda through a PMOS mirror.
     - ``powerdown`` prints ``ibias_pin_ua``.
   * - R11
     - With minimum latches the A/B frequency mismatch sets the step error at about 2.25 times
       itself, 9 to 13% at three sigma with the planned main inverters.
     - blocker
     - Latches stay minimum size. Main inverters got area and overdrive, within the ring-supply
       limit of R1. Measured later, the free-running A/B mismatch is only 0.4 to 0.9%, and the
       steps are set by the spread of single stage and buffer delays near threshold. The row is
       unmet after three attempts (see the design failures).
     - ``ring`` in 10 mismatch samples (row ``phase_step_mismatch``).
   * - R12
     - A bias line charged by its own diode current needs tens of ns, so the tails start late and
       the first window is off by about 3% of full scale.
     - blocker
     - A release pulse of about 4 ns kicks the slow bias lines, and the folded nodes are held low
       until it ends.
     - ``adc_wake`` prints ``first_error_pct``.
   * - R13
     - Run time rested on an estimate. If every run needs reltol 1e-4, ``adc_convert`` passes 25
       minutes.
     - minor
     - Measured, see the run-time table in the README. ``adc_wake`` runs one window,
       ``adc_convert`` runs its five levels as five processes side by side, and the one-cycle
       enable drop has a bench of its own, ``adc_restart``.
     - The CPU table in the README.
   * - S1
     - With one ring chosen per code, a window where VCO P has no clear ring A counter and VCO N no
       clear ring B counter has no clear code at all (1.3% of windows).
     - major
     - Each VCO picks its own clear counter before the subtraction. A counter is trusted first
       when neither window edge lies at its tap, the position before or the position after, since
       the divider takes in the gate for about a step after its clock edge.
     - ``adc_wake`` and ``adc_convert`` compare each VCO's decoded steps with its taps. The
       ``logic`` bench forces windows with no clear ring A counter on P and no clear ring B counter
       on N, and the reverse.
   * - S2
     - Mapping a pattern to the nearest valid one can read phase on a rising edge when buffered taps
       rise late.
     - major
     - A position is the tap at that position low and the next tap high. Rising boundaries are
       ignored, and the nearest valid pattern is chosen only among falling boundaries.
     - ``adc_wake`` code truth against the taps. The model takes each corner's measured rise and
       fall skew, and the ``logic`` bench runs at that skew and one step beyond it.
   * - S3
     - OpenSTA power of the synthesised logic leaves out the clock tree, repair buffers and wires, so
       the power row could pass while the chip misses 1.6 mW.
     - major
     - The power row takes the logic's power from the routed netlist with its extracted parasitics,
       replayed on the inputs that d_cosim recorded in the same ``adc_wake`` run.
     - ``adc_wake`` prints ``logic_power_mw`` and ``power_mw``.
   * - D1
     - At slow, -0.4 V, ring P ran with its supply at 0.66 V, but the tap buffer's level shifter,
       whose pull-downs see only the ring swing, never flipped. The shifter tripped at a ring supply
       of 0.66 to 0.72 V at ss, -20 C, and all ten mismatch samples at typical dropped edges.
     - blocker
     - A tap buffer whose pull-up is a mirrored copy of a current with the ring swing on its gate,
       so its trip follows the ring supply and not vdda.
     - ``ring`` at every corner and in its 10 samples, saving the ring supplies and one node of each
       ring beside the buffer outputs.
   * - D2
     - The transconductor's mirrors took their references at other drain voltages than their
       copies, so at slow each output carried 79 uA at 0 V and 34 uA at -0.4 V.
     - major
     - A wide-swing sink reference whose level resistor puts its drain at the folded-node voltage,
       and a tail line that is a cascoded copy of it.
     - ``transfer`` prints both tail currents at -0.4, 0 and +0.4 V and the smallest output Vsd.
   * - D3
     - Analog power was 1.544 mW at typical, 0.87 mA of it in the transconductor, and the ripple
       counters would take the power row to 1.7 to 1.8 mW.
     - blocker
     - Transconductor at 0.44 mA: tails 2 x 60 uA, folded branches 2 x 50 uA into a 16:33 output
       mirror, one 20 uA line besides the pin current.
     - ``adc_wake`` prints ``analog_power_mw`` and each transconductor branch (``gm_*_ua``).
   * - D4
     - ``ring`` and ``transfer`` held the count gate low, so the counted taps carried stopped
       dividers, and the ring bench saved no ring node.
     - major
     - The count gate is held open in ``ring``, ``transfer`` and ``offset``, and the ring supplies
       and one node of each ring are saved.
     - ``ring`` and ``transfer`` at every corner.
   * - D5
     - A0's seed plate stayed high after release while the others sat low, about 0.2 fF more on A0.
     - major
     - Every seed plate sits at vdda once running, see R6.
     - ``ring`` at typical: 0.94% against 1.74% on the schematic.
   * - D6
     - Two VCOs side by side near 0 V pull each other into lock through a fraction of a fF.
     - major
     - Rings A and B interleaved within each VCO, the two VCOs mirrored halves behind a grounded
       shield with their own ring supplies and ground routing. Every ring wire is shielded from the
       other ring wires of its VCO, and trim plates equalise the node loads.
     - The ``coupling`` bench of ``signoff/tisel_rings.toml`` prints the largest extracted
       capacitance between a node of VCO P and a node of VCO N (row ``vco_coupling``, 0 fF).
       ``ring_alone`` there holds the drawn rings' steps. ``make deadband`` runs the extracted
       core at 0, +/-1, +/-2 and +/-5 mV (README, dead band).
   * - D7
     - ``ring_startup`` was 18.0 ns at typical, and the first A-to-B delay 3.4 steps from half a
       period, because the seed came before the rings could respond and the bias woke slowly.
     - major
     - A seed timed from the ring supply (R6) and a transconductor that settles in 10 ns at typical.
     - ``ring`` prints ``lock_ns`` and ``ab_first_delay_error_steps`` at every corner.
   * - D8
     - Count gate and sample lines leave kit buffers on ``vddd`` and drive PMOS gates on ``vdda``.
     - major
     - ``vddd`` comes from the same rail as ``vdda`` and stays within 50 mV of it (ports table).
     - One ``adc_wake`` run at typical with ``vdda`` 1.32 V and ``vddd`` 1.27 V (``signoff sim
       --at vdd=1.32 --at vddd=1.27`` of the two-window deck of commit c286665): both windows
       gave code 618, the first-window error was 0.017% of full scale, code truth 0.32 LSB, no
       unknown cycle and no decoder disagreement.
   * - D9
     - A clean-clone sign-off took 175 CPU minutes and 50 to 78 minutes on 8 cores, with
       ``adc_convert`` alone about 40 minutes.
     - major
     - ``ring`` holds one full-scale input for 36 ns, ``transfer`` steps every 16 ns, ``offset``
       reads zero before full scale, and ``adc_wake`` stops after its first window, each after a
       reading of the longer runs of the same circuit (README, run time). ``adc_convert`` runs its
       five levels side by side, and the logic is simulated only in the whole-IP benches.
     - The run-time table in the README.
   * - D10
     - Read at the single-ended tap buffers' outputs, the worst step of the 10 mismatch samples ran
       from 11.8 to 27.7%, while the same ring nodes read where A_k crosses B_k gave 2.6 to 7.0%.
       The rings are even, and the single-ended read spread the steps.
     - blocker
     - ``tisel_buf`` compares each ring node with its partner in the other ring (a PMOS pair with
       an NMOS mirror, on vdda) and restores to vdda, with its own bias line (``tisel_bias``).
       The ``phase_step_mismatch`` row is still unmet with it, because the buffer's own delay
       spreads more than the single-ended one's (design failures, rings and tap buffers).
     - ``ring`` in its 10 samples and at every corner prints ``step_error_pct`` at the latch
       inputs and ``crossing_step_error_pct`` at the ring crossings. ``transfer`` at slow prints
       ``span_mhz``.
   * - D11
     - The whole IP cost twice the core per simulated ns, because ngspice lowers trtol from 7 to 1
       whenever an XSPICE instance is in the netlist.
     - major
     - The whole-IP decks set ``xtrtol=3``. xtrtol 7 held on the single-ended buffer, but on the
       crossing buffer it moved VCO P's steps by 0.116% and the code by 2 LSB at typical, while 3
       held every figure at typical and fast. xtrtol 5 moved the power at fast by 1.14%. The
       benches that read only the VCO frequencies (``transfer``, ``offset`` and the model's runs
       at the 17 inputs) simulate the VCOs without the latches and counters, at half the cost.
     - The xtrtol comparisons and the cuts in the README (run time).
   * - E1
     - Five crossing buffers that use both output edges put half the comb on rising edges, which
       the dividers, the ripple counters and the falling-edge decoder cannot use, and on the
       latch's rising-input aperture.
     - blocker
     - Ten buffers per VCO, A_k against B_k for A_k's fall and B_k against A_k for B_k's fall, so
       every comb position is a falling edge through the same circuit.
     - ``ring`` reads falling edges only and checks their comb order at every corner.
   * - E5
     - Judging xtrtol by the code alone leaves out the steps before quantisation, fast (the
       smallest steps) and the gate-to-sample skew, and one LSB flips by chance.
     - moderate
     - Steps over the gate from the taps within 0.1%, the code within one LSB, the first-window
       error within 0.1% of full scale, ``skew_ps`` within 10% and power within 1%, at typical
       and fast, on the single-ended buffer and again on the crossing buffer.
     - ``adc_wake`` prints ``steps_p`` and ``steps_n``. The xtrtol comparisons in the README.
   * - E6
     - At slow, latch lead plus divider lag exceeded a step; a trusted counter missed its tap.
     - major
     - The decoder also distrusts a counter whose tap falls within two steps after the open.
     - ``adc_edge`` at slow, four leads; ``logic``, late opening.
   * - E7
     - At fast under mismatch, a divider holding q high stayed in contention in power-down.
     - major
     - A header cuts the divider's y pull-up in power-down.
     - ``powerdown_counted`` at fast, 5 mismatch samples.
