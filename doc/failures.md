# Design failures

Each entry names what failed, why, and what was changed. Entries are grouped by block, in the order
they were met.

## Transconductor

- **Wide PMOS fingers.** A single 100 um finger gave about 1/40 of the expected current in the PSP
  model. Fingers are now 5 um or less.
- **No headroom for a tail cut switch.** At slow the pair's sources sit at 0.92 V with 0.45 V in, so
  a switch in the tail pushed the tail source out of saturation. The cut moved to the pair's
  drains, and the sources are clamped to vdda in power-down.
- **Pair-drain switch too narrow.** A 2 um switch dropped 0.12 V, pushed the pair towards triode and
  raised the current INL to 0.3%. It is now 6 um (30 mV).
- **Cascode gate from a plain diode.** The folded node sat at 0.115 V at slow and 0.35 V at fast,
  which put the pair in triode and gave 2.1% INL at fast. A replica cascode standing on an rppd
  foot now holds the folded nodes at 0.10 to 0.18 V at every corner.
- **Sinks on the reference line.** Hanging the sinks on the reference diode made that line, and the
  tails fed from it, slow to wake. The sinks have their own line.
- **Short-channel kicks overshot.** The sink line reached 0.58 V against 0.38 V, and recovery in weak
  inversion took 45 to 100 ns. The kick devices are long (l = 1 um) and the bias lines carry 40 uA.
- **Charge dump into the folded nodes.** The pair's sources wake from vdda and parked the folded
  nodes at 0.75 V, so the cascodes stayed off until about 35 ns. The folded nodes are now held low
  until the release pulse ends.
- **Output currents low.** The sinks sat at 0.15 to 0.2 V while their diode sat at 0.38 V, so they
  gave 225 uA instead of 260 uA, and the tail reference's drain sat far from the pair's sources. At
  slow each output carried 79 uA at 0 V and 34 uA at -0.4 V, because the output is a difference of
  sink and pair currents and magnified a sink error 2.4 to 5.8 times. The sink reference is now a
  wide-swing cascode whose level resistor puts its drain at the folded-node voltage, and the tail
  line is a cascoded copy of it.
- **Transconductor power.** The first cut drew 0.87 mA at typical, of which 0.21 mA reached the
  rings. It now draws 0.44 mA (tails 2 x 60 uA, folded branches 2 x 50 uA through a 16:33 output
  mirror, one 20 uA line besides the pin current).
- **Folded nodes above the replica at fast.** The replica cascode had only 0.1 to 0.2 V across it
  while the main cascodes had 0.8 V, so the folded nodes sat 0.05 to 0.07 V high, the pair at
  -0.4 V fell to 0.09 V Vsd, and current INL reached 0.46% at fast. The main cascodes now run at 1.7
  times the replica's density, the sinks are 44 um in 4 um fingers, and the level resistor is 26 um
  long.
- **Folded nodes set too low.** A shorter level resistor fixed fast but put the sinks in triode at
  slow, where the swing fell to +/-25 uA. The density offset above is the fix, not the resistor
  alone.
- **Unequal finger widths in a mirror.** 45 um sinks in 5 um fingers against a reference in 4 um
  fingers gave 7% more current than 44 um in 4 um fingers, because the model depends on finger
  width. Every mirror now uses one finger width.
- **Kick on the cascode line.** While the folded nodes were held low, the kicked cascodes pulled the
  mirror gates 80 mV too far, the outputs reached 350 uA and the ring supplies 1.0 V, and the
  differential current settled only after 35 to 40 ns. The cascode line has no kick of its own and
  follows the sink line through the level resistor.
- **Slow tail line.** With l = 1 um tails the tail line carried about 1.5 pF on a 20 uA diode, a time
  constant of 4 to 6 ns, and 0.1% came only after 40 ns. The tails are now l = 0.5 um (current INL
  changed by less than 0.01%) with a 0.15/1 um kick. At slow the differential current is still
  0.22% off at 20 ns (open); at typical 0.03%.
- **Span at slow on the drawn rings.** The shielded wiring of the drawn rings (about 9.5 fF per node)
  lowered the ring frequencies by about 30%, and the span at slow came to 320 MHz against the
  360 MHz design target (limit 300 MHz). A variant with 100 uA pair tails, a 49:20 output mirror and
  tails of 50 to 150 uA at slow gave 375 MHz and 0.39% INL at slow, but its differential current was
  still 0.73% off at 20 ns at slow against 0.21% for the design in use, because kicks sized for its
  larger bias lines overshoot where the release pulse is longest. It is not taken yet (open).
- **Ring nearly stopped while the bias settled.** In the typical ring run of the first cut, ring P
  nearly stopped from 8 to 16 ns: its ring supply rose to 0.84 V at 6.5 ns, fell to 0.44 V at 13 ns
  and reached 0.65 V only by 52 ns, so ``ring_startup`` read 18 ns. With the transconductor above
  it reads 7.7 ns at typical.

## Rings and tap buffers

- **Seed capacitors wired as diodes.** With the wrong terminal order the seed NMOS was a diode to
  vss on eight nodes, VCO N stuck at 60 uA and the steps were off by 12%. The ring node is now on
  source and drain and the gate is the driven plate.
- **Ring supply too high.** The ring supply was 0.98 V at 100 uA at typical, from short, weak NMOS,
  PMOS wells on vdda and a 2 fF MIM seed capacitor. NMOS length 0.2 um, PMOS wells on the ring
  supply and a MOS seed capacitor bring it to 0.834 V at 140 uA at slow.
- **Cut switch dropped 85 mV.** Body effect with the well on vdda. The well moved to the tail and the
  switch widened to 16 um.
- **Buffer outputs stopped at 0.65 V at slow.** The measured edge rose through a weak long pull-up.
  The output is now taken from the node that the NMOS pulls down.
- **A buffer node floated in power-down.** The first stage's output sat near 0.4 V once the ring
  supply was clamped. It has its own pull-down.
- **Tap buffer never switched at the low end.** Its cross-coupled shifter fought full-vdda pull-ups
  with NMOS gates at the ring swing, so it needed a ring supply of 0.70 to 0.74 V at slow, and at
  slow, -0.4 V, ring P ran at 0.66 V with no edge reaching a latch. The buffer's pull-up is now a
  cut PMOS mirror fed by an NMOS with the ring node on its gate, with a trickle keeper, so it follows
  the ring down to 0.50 V at slow whatever vdda is. Its trip at three sigma of its own devices is
  about 0.57 V at ss, -20 C (open against the 0.55 V aimed at).
- **Untimed edge lost at 0.55 V, slow.** With a 0.13 um first-stage NMOS, its output fell too
  slowly and the pull-down held the shifter node against the mirror. That NMOS is now l = 0.15 um.
- **Larger pull-down slowed the ring.** A 1.0 um pull-down doubled the charge each buffer draws from
  the ring supply and cut the typical frequencies by 9.5%. It is 0.8 um, costing about 8%.
- **Mismatch (open after four attempts).** The row asks for every step within 15% in each of 10
  samples at typical, and the steps read at the latch inputs miss it.
  1. The first tap buffer dropped edges in every sample at the low end, so no figure was read.
  2. With the mirrored tap buffer no edge is lost, and the samples gave 11.7% to 27.7% on the drawn
     rings, 2 of 10 within 15% (CI on 7aed7eb). This is the best figure.
  3. Resizing was tried on the schematic rings, with `signoff sim` of `ring --schematic --samples
     10` at typical on commit c286665 and with small one-VCO and one-buffer benches that are not
     part of the project. The unchanged schematic gave 13.0% to 43.6% (one sample over 50%, 1 of 10
     within 15%), and main inverters at 0.69 of their width gave 11.5% to 40.8% (1 of 10) but raised
     the ring supply at the top current at slow from 0.81 to 0.87 V, above the 0.85 V of design
     review R1. Twice the width lowered the ring supply to 0.55 V and lost buffer edges, 80 uA of
     lowest tail current improved the worst steps by 10 to 30%, and a 1.6 um buffer input PMOS
     took the worst buffer-output steps of three draws from 23.9, 31.8 and 47.3% to 13.2, 28.2 and
     35.3% but cut the frequency by 9.4%, which would put the span at slow near 290 MHz.
  4. The tap buffer was replaced by one on vdda that trips where a ring node crosses its partner
     (`tisel_buf` and its bias line `tisel_bias`), with `signoff sim` of `ring --samples 10` at
     typical on commit d3c5600 and the drawn rings. The bench's own read stopped in the lock search
     in samples 1, 2, 4, 6 and 7, and gave 25.7%, 29.4%, 44.0%, 46.7% and 39.8% in samples 3, 5, 8,
     9 and 10. Read from the same runs' waveforms over 25 to 36 ns, the worst step at the latch
     inputs was 13.7% to 34.1% on VCO P and 25.8% to 92.3% on VCO N, while at the crossings it was
     2.2% to 6.2% on VCO P and 2.8% to 6.8% on VCO N. This is worse than attempt 2, see the entry on
     the crossing buffer's mismatch. Two earlier sizings of the crossing buffer had been run in the
     same 10 samples at typical: the one of commit 20a4e90 (output capped below its inverter's trip)
     stopped in every sample with comb edges out of order, and one with the mirror diode on the
     tap's side read no comb edge at the nominal corner and at most 10 edges in each sample.

  The rings are not the cause. Read where A_k crosses B_k, the worst step of each of the 10
  samples is 2.6% to 7.0% on both VCOs, while the same nodes read at half their own ring supply
  give 7.6% to 25.6% (design review D10). The single-ended read spreads the steps, because each
  node's own swing and threshold set the moment it is read, and the pseudo-differential pair
  already carries an even comb. The first estimate in this entry blamed the ring devices and
  asked for about nine times their area, which was wrong. The single-ended tap buffer delays an
  edge by 445 ps, two steps, with a spread of 14 to 15 ps (6.5% of a step), most of it from its
  input PMOS on the ring supply (14.8 ps alone) and its pull-down (8.7 ps). The ring bench now
  prints `crossing_step_error_pct` beside `step_error_pct`, so every run shows the two apart.
- **Crossing buffer output capped below its inverter's trip.** The first crossing buffer drove
  its output up through the device whose gate is the falling tap, and an NMOS inverter read it.
  That output cannot rise above the pair's common source, about 0.6 V once the tap is low, while
  the inverter trips near 0.5 V, so the edge crawled to the trip and the buffer delayed it by about
  0.8 ns. The ring bench at typical gave 1.31%, but every mismatch sample stopped with comb edges
  out of order. The timed edge now falls from the common source through the mirror, and a PMOS
  inverter reads it.
- **Mirror held the output down at VCO N.** With the mirror diode on the tap's side, the mirror
  current dies away slowly in weak inversion once the tap rises, and the output did not recover
  within half a period of VCO N. The ring bench at typical read no comb edge. A trickle of about
  1 uA drains the mirror node, switched by `en`.
- **Buffer bias line took 20 ns to wake.** The resistor-fed line and the gates of 20 tails came
  down from vdda at 16 uA and settled within 3 mV only 20 ns after release, so the ring bench's
  lock time rose from 9.2 to 12.1 ns. The line is now decoupled to `enb`, whose falling edge
  carries it most of the way at once, and the lock time at typical is 7.6 ns.
- **VCO N's taps lost at slow.** The resistor bias gives about two thirds of its typical current at
  slow, 1.08 V, -20 C, and the first inverter tripped only when the output fell below about 0.4 V.
  VCO N's buffer outputs stopped at 0.59 V and the ring bench found one comb edge. The first
  inverter's PMOS is now 1 um against a 0.2 um NMOS and the bias resistor is 36 kOhm, and slow
  reads 2.61%.
- **Crossing buffer mismatch (open).** The crossing buffer spreads its delay more than the
  single-ended one (attempt 4 of the mismatch entry). In a one-buffer bench that is not part of the
  project (ideal ramps at VCO P's 4.3 V/ns and VCO N's 10 V/ns, ten buffers, 3 to 6 draws each),
  an earlier sizing of this buffer (7 uA tails) spread its delay by 12 ps at VCO P and 22 ps at
  VCO N. With 4 uA tails and mismatch left in the mirror alone it spread by 10 ps of 12. The
  mirror runs at 3 to 8 uA in weak inversion, where a few mV of threshold shift change its current
  by tens of percent, and the output falls at only about 2 V/ns, so the first inverter's trip spread
  costs about 5 ps more. Meeting the row needs about 3 ps. Variants tried in the same bench were no
  better: a fully differential comparator with long sinks (13 ps at VCO P), a single-output comparator with a long sink in place of the mirror
  (its output did not settle within half a period of VCO N, or took 0.5 to 0.8 ns, at the same
  power), and a 1:2 mirror or a weaker first-inverter NMOS (36 and 43 ps at VCO N). A buffer that
  meets it must time its edge from a strong-inversion current and slew its output several times
  faster. At 20 buffers that costs more than the analog budget of 1.05 mW at typical allows, since
  this buffer already raises the ring bench's vdda current by 74 uA (0.09 mW) over the single-ended
  one.
- **A0's seed plate high after release.** A0's seed capacitor had its gate on the delayed release
  edge, so its channel stayed inverted while B0's gate sat low like every other node's, and A0
  carried about 0.2 fF more than the other nodes. The step error in the ring bench at typical was
  1.74% with it and 0.94% with every plate at vdda after release.
- **Seed edge too early.** The seed edge came about 150 ps after release, while the ring supply was
  still near 0 V, so both rings left their rest point together and the first A-to-B delay was 3.4
  steps from half a period. The seed edge is now made by a detector on the ring supply, and pushes
  A0 up and B1 up together, both of which favour the anti-phase mode. In the typical ring run the
  rings then ran in anti-phase from their first period.
- **Seed detector fired twice.** While the transconductor settled, the ring supply dipped back below
  the detector's trip (0.44 V at 13 ns) and the seed line fell again, leaving the A0 and B1 plates
  low. The detector now holds its state until power-down.
- **Seed capacitors in the extraction.** Magic gives a device whose source and drain are one net the
  whole diffusion area of that net, so with the ring node on source and drain every seed device
  doubled its node's junction area (1.83 against 0.10 um2). The seed devices now have their gate on
  the ring node and their source and drain on the plate.
- **First drawn rings.** The extracted rings carried 4.3 to 5.8 fF of wiring per node against the
  1.5 fF estimate, and node-to-node coupling was uneven (0.87 fF between A3 and B3 of VCO P). The
  frequencies fell by 15% and the step error in the ring bench at typical rose from 0.94% to 11.3%.
  Equalising each node's load, with couplings weighted by the phase difference of the two nodes,
  left a weighted spread of 0.6% but a step error of 7.2%, so that weighting does not describe the
  steps: a coupling acts on a falling edge through what the other node does during that edge.
- **Crossing buffer lost edges at slow near the top ring current.** In the model bench's ring run
  at slow on commit e217b96, the tap outputs of both VCOs fell out of comb order at a tail current of
  157.8 uA (tail node 0.91 V). A run of that deck at 135.4 and 157.8 uA with the ring nodes saved
  gave a worst step of 6.4% at the tap outputs at 135.4 uA (0.88 V), while the ring crossings stayed
  within 0.4% at both currents. The buffer's comparator output rests near the ring supply plus a
  PMOS threshold, about 0.73 V there, which at 1.08 V leaves the restoring PMOS partly on, so its
  output stopped at 0.36 V instead of going to vss. The ring run's top level lies 16% above the
  largest current the transconductor gives at slow (135.7 uA at +0.4 V), but that operating top is
  already in the degraded range. With the buffer of commit 380d072 (7 uA tails and a trickle on the
  mirror) the same two-level run gave no falling edge at all at the tap outputs: the node between
  the comparator and the output stage rose only to 0.71 V at 135.4 uA and 0.51 V at 157.8 uA. The
  first inverter of commit d3b9b73, which trips higher, fixed it: the model bench's ring run at slow
  read every level in comb order, with a worst step of 8.3% at 157.8 uA, 5.0% at VCO P's 45.6 uA
  and at most 1.9% from 68.0 to 135.4 uA.
- **Crossing buffer too slow at the fast-devices, slow-resistors crossing (open).** In `make crossed`
  on commit 9bea779, the ring bench at ff, 1.32 V, 105 C with wcs resistors and capacitors stopped
  with comb edges out of order. VCO N's ring nodes crossed 12 to 13 times after 20 ns, but its tap
  outputs fell only 8 to 10 times and rose no higher than 0.86 to 0.93 V of the 1.32 V supply, so
  the buffers missed edges. The tail current of the buffers is set by the rppd resistor of
  `tisel_bias`, which is high at wcs, while the fast devices run VCO N near its highest frequency.
  The same buffers passed at fast with bcs resistors (1.07%). The fix is a buffer bias that follows
  the reference current rather than a resistor, together with the faster buffer that the mismatch
  row needs.

## Counters, latches and logic

- **Counter hold glitch.** Holding with q high, the TSPC state node glitched past mid-rail (0.65 V at
  typical), which is a false count in the ripple counter during the two still cycles. The clock
  device moved next to the supply, the state pull-up became weak and the pull-down stronger. The
  glitch is now 0.2 V.
- **Wrapped counter gave negative steps.** A cast of the 9-bit difference to 14 bits subtracted at
  14 bits, so a wrapped counter went 5120 steps low. The difference is taken in 9 bits first.
- **Reset missed at time zero.** An enable already low at time zero gives no edge in the Icarus
  co-simulation, so the synchroniser left a reset it never saw. The co-simulation wrapper adds a
  1 ps power-on pulse.

- **Extra count when the gate fell during clock high.** The first hold path of the slimmed divider
  was a pass device from the state node to the sample node, but the state node floats while the
  clock is high, so the pass device only shared charge and the divider counted 43 edges of 41. A
  hold pull-up stack gated by gate and q replaced it.
- **False count at slow.** The held-low sample node was pulled only through a PMOS whose source is
  the gate line, so it stopped near 0.45 V, the next stage rose too slowly and the state node
  glitched to 0.8 V. An NMOS from that node to the gate line, gated by q, holds it low.
- **Floating stack nodes in power-down.** The latch's evaluate stack node and the divider's node
  between its clock and gate devices differed by 0.18 V and 0.89 V between the two power-down
  starts. The latch's clock device moved to the top of its stack, and the divider got a clamp.
- **Divider node floats with the gate high in power-down.** With the gate line high and enable low,
  one divider node floats and the cell draws 2.5 uA. The logic holds the count gate low in reset,
  so this state does not occur in the IP.
- **Divider stuck in contention in power-down at fast.** In power-down the tap is low, so the two
  PMOS of the evaluate stack pull y up whenever x is low, and a divider that holds q high holds x
  low. Only the minimum clamp on y pulled against them, and at fast mismatch decided: in the
  `powerdown_counted` bench (fast, 5 fixed-seed mismatch samples, power-down entered after 20 ns of
  counting), 4 of 5 samples left one divider with y mid-rail and q high, drawing 100.3 to 105.9 uA
  against 2 uA. A header PMOS on enb now cuts the stack's supply in power-down, with a clamp on the
  node below it, so y is pulled low against nothing and every divider ends with q low whatever it
  held. The same bench then read 1.30 to 1.32 uA and no divider node off its level in all 5 samples,
  and 0 nodes off at typical, slow and fast on nominal devices. The `powerdown` bench read 1.27 uA
  at fast and no floating node at any corner (`signoff sim` runs of the working tree before this
  commit). In a one-divider harness outside the project (kit buffer on the gate line, 1.52 ns tap
  period at slow) the header moved the divider's gate acceptance by at most 20 ps, towards less lag.

- **Clock trees on the counter clocks.** In the first routed run the TSPC outputs were clocks in the
  flow, and the tree builder gave each of them three to four clock buffers for its single register.
  Those trees took 1.3 mW of the logic's 2.6 mW in `adc_wake` at typical. The counter clocks are now
  constrained only in the sign-off timing of the `flow` bench, not in the flow.
- **Logic power over the power row.** With those trees gone the routed logic still took 1.16 mW of
  the run's 2.10 mW at typical, against 1.6 mW for the whole IP (first recorded attempt). The 64
  ripple-counter registers take 0.33 mW, the first stage of each about 29 uW at a 350 MHz clock.
  The 72 registers that capture the counters take 0.11 mW, because their D pins follow the running
  counters. The 100 MHz clock tree took 0.35 mW in 17 sg13g2_buf_16 cells, ten of them delay buffers
  that balance the gated and ungated registers. The logic's budget in the plan was 0.30 mW.
  In the second attempt the tree was built of sg13g2_buf_2 and sg13g2_buf_4 (`CTS_BUF_LIST`), and
  its 49 buffers and 9 delay buffers took 0.10 mW. The logic then took 0.91 mW and the run 1.86 mW
  (post step of the same `adc_wake` run at typical, repeated on the new routed block), with 0.30 ns
  of setup and 0.11 ns of hold slack left. What remains is the ripple counters (0.33 mW), the
  capture registers (0.13 mW), about 0.16 mW spread over the decoder's gates, which change once or
  twice a window, and 0.93 mW of analog power. Meeting 1.6 mW needs about 0.26 mW less, which the
  clock tree alone can no longer give.
  A third attempt, in a copy, left the ports unbuffered (`DONT_BUFFER_PORTS`), because the port
  buffers on `tspc_q` toggle at the TSPC rate. Replayed on the inputs of the CI run of 7d890f3 at
  typical, the logic took 0.86 mW and the run 1.80 mW, with 0.15 ns of setup and 0.016 ns of hold
  slack in the `flow` bench. It is not taken into the design yet, because it leaves 16 ps of hold
  margin and has not been through CI. The row stays unmet after three attempts. Meeting it needs
  about 0.2 mW less in the ripple counters, the capture registers or the decoder, or less analog
  power.

## Whole converter

- **Slow corner did not convert.** At slow, 1.08 V, -20 C the ring ran, but the tap buffers' level
  shifters never flipped at a ring supply of 0.66 V, so no comb edge reached a latch. It was first
  booked against the transconductor, whose tails were also low there. With the new tap buffer and
  transconductor, ``adc_wake`` at slow gives a first-window error of 0.087% of full scale, 0.77 LSB
  of code truth and no decoder disagreement.

- **Lost count at the window close.** In the fifth window of ``adc_convert`` at typical, VCO P
  closed at position 1, one step after A0 fell, and the ring A decoder trusted A0. The divider had
  not yet settled when the count gate fell about 110 ps after its clock edge: its sample node
  discharges into the gate line through the pull-up and the hold pull-down until the state node
  flips, 150 to 200 ps after the edge. A0 was one count short, the code 10 steps low (9.68 LSB
  against the taps), and the ring A and ring B decoders disagreed (1633 against 1643). The decoder
  now takes a settled counter first, one whose tap is also clear of the position after it, from ring
  A and then ring B, and falls back to the old rule only where no counter of a VCO is settled. With
  counters at positions 0, 2, 5 and 7 that fallback remains in about 2% of windows per VCO (a
  window opening at 1 and closing at 6, for one), so the divider must also settle within about
  half a step of the gate edge (open).

- **Window edge just before a counted tap lost a period at slow.** With the first window opening at
  position 0, A0 had fallen and B1, which fell 50 to 90 ps before the sample edge, still read high,
  because the latch's aperture leads its clock edge by about 90 ps at slow. The decoder then trusted
  A2, but A2's tap fell only about 80 to 120 ps after the count gate reached the dividers, which
  still missed it: the divider's first stage takes its pull-up from the gate line and takes an
  opening gate only about 130 ps before a tap falls when it holds s high. Latch lead and divider lag
  together exceed the 152 ps step at full scale, while the decoder distrusted only a counter whose
  tap was at a latched position or the one before. In the new `adc_edge` bench (slow, +0.4 V,
  enable 1.29, 1.33, 1.37 and 1.41 ns before a clock edge) the old decoder gave code 627 against
  636 at the first three leads, 9.3 to 10.3 LSB of code truth, and ring A and ring B disagreed by
  ten steps at 1.29 ns. The latch and divider were characterised one at a time in a harness
  outside the project, at each corner, before choosing where to mend: a wider divider stack took
  the opening gate sooner but then counted after the close, and a wider latch pull-up cut the lead
  only from 90 to 77 ps, so neither cell alone closes the gap at slow. The decoder now also
  distrusts a counter whose tap is two positions after the open sample, and a settled counter must
  also be clear of that position at the close; with counters at 0, 2, 5 and 7 a usable counter
  always remains. The same four leads then gave code 636 and 637, 0.42 to 0.66 LSB and no
  disagreement, with the divider of the power-down fix (`signoff sim` runs of the working tree before
  this commit, made before the settled rule's guard of the position after the tap, which it kept
  from the old rule, was put back; at these four leads that guard picks the same counters). The
  `logic` bench now also opens the gate 1.5 steps after the latch aperture; the old decoder failed
  100 of its 1279 windows there, the new one none.

## Benches and simulation

- **xtrtol 7 on the crossing tap buffer.** On the single-ended buffer `adc_wake` at xtrtol 7 held
  every figure against trtol 1 but the total power at fast (+1.54%). On the crossing buffer (merge
  c0bcc1d) xtrtol 7 moved VCO P's steps over the gate by 0.116% and the code by 2 LSB at typical,
  and the code by 2 LSB and the power by 1.0% at fast. xtrtol 3 held every figure at both corners,
  so the whole-IP decks set 3, at about 1.3 times the CPU time of 7.
- **Tap buffer fault read as an error.** The planted fault that puts one tap buffer's tail gate on
  vss was caught on a copy at typical (24.9%), but in the CI run of 5491169 the faulted ring bench
  at slow stopped in its lock search and printed no figure, so the sign-off found no item that went
  from pass to fail. The ring bench now gives its step figures when the rings never lock, and then
  gives as lock time the whole run after the release, a lower bound that fails `ring_startup`. On a
  copy of commit 2a27467 with the fault applied, `signoff sim ... ring --corner slow` then read a
  94.6% step and a 33.9 ns lock time.
- **Whole-IP runs over their time limit.** The first core took 3.3 s of CPU per simulated ns (about
  1,400 PSP devices at about 10 us each per evaluation), and the whole IP with the logic's bridges
  about 6 s per ns, because each bridge event cuts the time step. Four windows would take about an
  hour. The latch went from 24 to 13 devices and the divider from 22 to 17, and the 12 uncounted
  taps drive a 4-device dummy clock input instead of a whole divider, which halved the cost of the
  sampling path. Any XSPICE bridge in the netlist still doubled the number of time points, whether
  or not its input moved, because ngspice then lowers trtol from 7 to 1. The whole-IP decks now set
  `xtrtol=7`, which took `adc_wake` from 1525 to 849 s of CPU at typical and from 1774 to 1063 s
  at fast (README, run time).
- **Power at fast moved with the time step.** In the side-by-side `adc_wake` at fast, xtrtol 7
  moved `power_mw` by 1.54% against the 1% that the comparison allowed, while the analog power
  moved by 0.20%. The gate closed at another comb position, so the decoder took ring B instead of
  ring A and the logic's combinational power rose by 7.8%. This is quantisation of the logic's
  activity, not an error of the solver, and the `power` row at typical moved by 0.08%. Nothing was
  changed.
- **`make sim` failed on a fresh clone and still exited 0.** It built the logic but not the ring
  core's GDS that the configuration's layout key names, and its output went through `grep`, which
  hid the status. `make crossed` ignored every failure. Every target now builds what it uses, and
  the Makefile runs each recipe under `pipefail`.
- **Loose reltol moved the code truth.** The whole-IP decks ran at reltol 3e-4 with no recorded
  comparison. Side by side with 1e-4, `adc_wake` at typical gave the same code, but its code truth
  moved from 0.45 to 0.67 LSB, more than a tenth of its margin, because the phase at the window
  edges shifts with the accumulated frequency error. Every bench now runs at 1e-4.
- **Operating point failed in mismatch samples.** The parked circuit's operating point did not
  converge in two of ten mismatch samples, even with gmin and source stepping, so those runs wrote
  nothing. Every bench now starts its transient from a zero state (uic), which is a power-down
  start, and raises enable a few ns later.
- **Lock time never found.** The lock search ran past the first input level, where the frequency
  jumps by up to 85%, and counted those steps as unlocked. It now stops at the end of the first
  level.
- **First A0-to-B0 delay read against the settled period.** While the transconductor wakes, the
  first periods are up to twice the settled one, so the delay looked 4.8 steps off. It is now read
  against that same A0 period.
- **LUT worse than none at fast.** Trained on 12 windows at each DC input, the 64-entry table
  carried its own quantisation of the mean codes, and at fast the model's SNDR with the table was
  0.04 dB below the raw SNDR (slow gave 55.04 dB). The table is now trained on 40 windows at each
  input, and it helps at every corner (55.23 dB at slow against 54.95 dB raw).
- **Ring stair too short at slow.** Cut to a 26 ns first level read from 12 ns after `enable` and
  13 ns levels, which typical had passed side by side, the model bench's ring run read VCO P's
  lowest level at slow 0.107% fast, because that ring was still settling from its wake, and an 8 ns
  reading held less than two of its 243 MHz periods. The first level is now read from 16 ns after
  `enable`, and every level on 10 ns.
- **Model skew moved with the VCOs alone.** With the latches, counters and dummies left out of the
  model bench's ring deck, the taps rose faster into their lighter load, and the rise skew read
  262.7 ps against 274.8 ps at typical (commit f5ae0c8). The frequencies held within 0.03%. The
  ring deck now keeps the whole core, and its skew read 274.8 ps again. Only the 17-input runs,
  which read frequencies alone, simulate the VCOs without the readout.
- **Metal2 congestion in the routed logic.** The global router put about half the signal wire on
  Metal2, where every pin via also lands, and the detailed router needed six passes from 1,359
  violations, 15 of the flow's 19 CPU minutes in CI. Metal2's routing adjustment was raised from
  0.3 to 0.85 and every cell got one free site beside it, so the router needs four passes and
  the flow took 12.4 instead of 26.2 CPU minutes on the same machine (README, flow run time).
- **Sign-off over its CPU time.** The clean-clone `.ci/run` of 5568718 took 56.6 minutes but 318
  CPU minutes, against at most 300, after three cuts recorded in the README (the whole-IP decks at
  xtrtol 3, the VCO-only frequency benches and the offset read 14 ns after enable, and the flow's
  Metal2 adjustment and cell padding). xtrtol 5 was tried and moved the power at fast by 1.14%.
  The nine whole-IP runs alone take about 145 CPU minutes, so the target needs cheaper whole-IP
  runs (fewer devices per tap in the buffers and latches) or fewer of them. The clean-clone
  `.ci/run` of a59f2ca, with four more whole-IP runs and five more core runs, took 37.7 minutes and
  228 CPU minutes on a machine on which each shared bench ran 1.5 to 2 times faster, so the target
  is met there but not shown on the slower machine. Open.
