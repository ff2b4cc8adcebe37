Design failures
===============

Each entry is a design or bench failure met while building the blocks and the loop, with its cause
and fix. Entries are grouped by block, in the order they were met.

Oscillator and bias
-------------------

- The coil's two halves were first written in opposite directions, so the coupling of 0.6 subtracted and the
  differential inductance fell to 0.25 nH. The tank rang at 6.37 GHz and died. Both halves are now written
  along the differential current.
- The first tracking unit (L = 0.27 um), sized from a sweep with a driven sine, gave 146 kHz a unit, a span of
  only 2.07 coarse steps, because the tank's real swing and common mode differ from the sweep's. The unit is
  now L = 0.31 um (171 kHz at tt) and the proportional unit L = 0.19 um (85 kHz).
- Coarse-bank plates biased from the centre tap left the switches with little overdrive, and a closed bit had
  a Q of about 2. The plates were moved to a low rest level.
- With the plates resting at ground, a closed plate dipped to -0.14 V while the tank's common mode settled,
  which put 2.03 V across the MSB switch at ff_cold. The plates now rest at VDDA/9 through a kit-resistor
  divider with a 200 fF MIM, and the largest stress there is 1.83 V.
- The range sweep's window first left 4 of the 5 crossings it needs at 2.887 GHz, and the bench failed, as it
  should. The stop times are sized for 2.6 GHz.
- Stepping the coarse code from 17 to 15 inside one run dipped the frequency to 2.99 GHz and dropped the
  amplitude by 30% for over 4 ns. The bench starts each state fresh, and the band search will need a few
  nanoseconds after each coarse change before it probes.

Loop logic and cosimulation
---------------------------

- A ``dac_bridge`` with 200 or more ports crashed ngspice (``realloc -2147483648``). The control
  lines are bridged in groups of 32.
- vlnggen names the library ``.so`` for a ``.sv`` source and exits with status 0 after a failed
  compile. The Makefile renames the library and checks both its presence and Verilator's port
  order, which vlnggen sorts by width. Ports wider than 32 bits come out wrong in its shim, so the
  outputs are one status word and eight 32-bit words of tracking code.
- The cosimulation wrapper first had LOCKCFG at 0, a balance threshold of zero, and lock came at
  cycle 113 in the acquisition gear. The default threshold is now 3.
- Verilator warned of ``rst_n`` used both as an asynchronous reset and as data. The presets load on
  flops held by the reset.
- With the automatic gear shift added, the behavioural loop started in the acquisition gear shifted
  on the window in which the phase slewed through zero (5 early and 11 late decisions, within the
  threshold of 3). The integrator still held the acquisition gear's frequency offset, and the phase
  then drifted to -24 ps for over 100 cycles in the tracking gear. A balanced window now also needs
  the detector to change sides at least once every eight cycles. The same run then shifts near
  cycle 80, locks at cycle 113 and settles to a 0.5 ps limit cycle.

Behavioural loop bench
----------------------

- Analog bridges between behavioural blocks cost several picoseconds of timing error, because
  ramp-end breakpoints were missed and each ``adc_bridge`` snaps an edge to the time step.
  Behavioural blocks now connect digitally and edge times are read exactly with ``eprint``.
- The 200 ps reference edge into an ``adc_bridge`` jittered by up to one time step. The reference
  source has a corner at each edge's midpoint.
- Reference edge times written with 7 digits were rounded to 1 ps at microseconds. They are written
  with 12 digits.
- A transistor block feeding the behavioural detector through an ``adc_bridge`` offset the loop by
  5 ps at a 20 ps step. Mixed runs use a 2 ps maximum step.

Closed loop on transistors
--------------------------

- The closed loop with every block as transistors ran at about 25 s of CPU per simulated ns at tt (1,400
  devices, most of them in the 256-unit tracking bank), against the plan's estimate of 20 minutes for 2 us. A
  run long enough to settle and hold would take about 6 h a corner. CI therefore runs the settling run of the
  specification's two-run form, and the ten transistor cycles became a make target.
- The first settling run with the transistor detector at tt passed through zero edge-to-edge phase error at
  cycle 46 and was still moving at -47 ps after 110 cycles. The sense amplifier decides some tens of
  picoseconds away from the mid-supply crossing of its inputs, so the loop locks with a static phase offset. The
  bench now reads the detector's threshold from its own decisions and counts the phase error from it, and the
  run is 200 cycles long. The offset itself is left in the detector for now, because the output's phase to the
  reference is not specified.
- With the threshold read (-32.4 ps at tt in the loop bench), the 200-cycle run still did not settle. Its start was 62 ps from
  the threshold, not 30 ps, and after 80 one-sided cycles the tracking gear's integrator carried the phase 23 ps
  past the threshold, from which it returned at about 0.5 ps a cycle. Not fixed yet: the step must be applied
  from the detector's threshold, which the bench does not know before the run.
- KLU stopped the whole loop's operating point on a singular matrix at the output buffer's AC-coupled gate
  node. The loop decks use the default solver.

Reference buffer and detector
-----------------------------

- The first StrongARM latch had no switch between its internal nodes. When fb and fbb crossed inside the
  sampling window, the losing side lost its only path to ground and stalled at 0.82 V, so a 0.1 ps input took
  2078 ps to decide at tt (regeneration time constant 246 ps). A clocked minimum nfet between the nodes brought
  this to 658 ps and 19 ps.
- The detector bench's flip moved by about 1 ps between runs, because the time steps followed each run's own
  fb edges. Every run now has one fixed 1 ps breakpoint grid across the sampling window.
- Settling times were quantised by the 50 ps steps after that grid. The settling run has a 2 ps grid to the end
  and interpolates where early enters its final 10% band.
- At ff, 125 C and 1.71 V no flip was found, because a flip within 0.1 ps of a bracket edge fell on the other side
  in the next, finer run. Each level now reaches a few steps past the previous bracket.

Output buffer and divider
-------------------------

- The gate-bias divider of the buffer's input pair was written upside down and held the gates at
  0.36 V, so the input stage carried no signal. The ratio was corrected.
- A single converter inverter behind a 0.5 V input swing could not drive 50 fF. A gain stage was
  added.
- The divider's cross-coupled keeper latched and dropped cycles at 0.84 um and 0.5 um. It stays at
  0.42 um.
- A self-biased CMOS buffer moved its delay by -150 ps/V at 20 MHz of supply ripple. The split-gate
  converter with bias nodes held to vdda or vss brought this to about -35 ps/V at tt, still above
  the 25 ps/V budget (see the README).
- At ss_hot and 4.3 GHz, clk_fb swung only 0.4 to 1.7 V and the divider's clock gate never fell. A
  restoring inverter was added on clk_fb. clk_hs at ss_hot still has a 61% duty cycle.
- The divider bench first ordered edges wrongly and drove one PWL edge the wrong way. Both were
  fixed in the bench.

Post-dividers and output multiplexer
------------------------------------

- A NAND gate-and-merge moved the output duty by 16% from tt to ss_hot, and fan-out-4 stages swung only 1.0 V
  at ss_hot. The multiplexer now uses a pass-gate bus with an inverter-only path at fan-out 2.
- A falling-edge enable flop driving the gate directly settled after the 156 ps half period and cut the first
  clk_hs pulse to 135 ps at tt. Rising-edge flops, a latch on both rails and a delayed gate clock replaced it.
- A weak second clock phase (about 45 ps of skew) made the enable flop race, and en0 toggled. The clk_hs
  channel uses single-phase flops.
- Static flops at 3.2 GHz failed at ss_hot: the local clock trailed clk_hs by 100 ps, the post-divider's toggle
  stuck with d2 high, and the multiplexer's synchroniser lost its state. Single-phase flops are used there.
- The post-divider's toggle output at fan-out 5 divided by 4 at tt. Its output is buffered.
- The single-phase flop gave d2 a 60% duty cycle (249 ps low). The output stage was resized to 50.0% at tt and
  47.7% at ss_hot.
- A latch node loaded by the gate drivers reached only half the supply at ss_hot, and its keeper restored the
  old state. One light inverter now sits on each latch node, with the drivers after it.
- A 1.3 um gate pfet in the slow channels cut d4's low phase to about 560 ps at tt, and the block bench flagged
  76 runts over the full sequence. The pfet is 2.5 um (3.5 um for d2). Checked on d2 and d4 selections only.
- Still failing: at ss_hot the short sequence flags 24 d2 high phases of 277 to 280 ps against 281 ps, because
  d2 leaves the post-divider at 47.7% duty, and the first d2 pulse after the reference was 260 ps. Not fixed.
