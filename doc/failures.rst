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
- With clk_hs loaded by the real post-dividers and multiplexer and rst_n high from the start, the operating
  point left the stopped d2 channel enabled, and the multiplexer keeps a stopped clock's channel enabled until
  that clock runs, so clk_out stayed low. The oscillator bench sets the multiplexer's channel enables low with a
  .nodeset.
- With the multiplexer passing clk_hs, the ss_hot transient stopped at its first time point on "timestep too
  small". An .ic on the channel flops and itl4=100 did not help; gmin=1e-10 did, and it moves the tt preset
  figures by under 1e-4.
- The output path's load made the oscillator bench about 3.5 times costlier, 3220 s of CPU at tt on one worker.
- The noise budget's first oscillator deck at ff_cold failed its operating point (KLU singular at the buffer's
  AC-coupled gate) and its tank had not reached its swing before the first kick. The budget now refuses a run
  whose tank has not reached its swing.

- The coarse plates shared one rest node of about 90 kohm at 0.2 V. The tank's common-mode drop at start-up
  pulled it to 0.097 V, it recovered over about 400 ns, and the open switches then saw -0.32 V on their
  sources under the swing, so the frequency still rose 53 kHz per 10 ns at 100 ns (free-running run
  coarse/free_before, tt, schematic). Each plate now has its own three-resistor divider driven from its bit's
  gates, to VDDA/2 open and VDDA/8 closed. The same run then settles within 6 kHz per 10 ns after 50 ns
  (coarse/free_after), and the lowest open plate sits at 0.34 V at tt.
- The first per-plate dividers pulled the minimum gate drivers off their rails (a closed gate at 1.74 V). The
  drivers now scale with the bit.
- With a 1 um sense device the bias had a second operating point at ss, -40 C and 1.71 V, where the start-up
  probe stayed on and the tail carried 0.92 mA instead of 4.3 mA. An 8 um sense device removes it, checked by
  an operating point started with the probe on at every corner and crossing (coarse/biasop). The oscillator
  bench now fails on a state whose probe is on or whose bank gates or plates are off their intended levels.
  The 4.6% reading at a crossing was not reproduced; this second state is the one found.
- The bank check's first tolerances failed the intended state at tt (a plate at 0.879 V against 0.9 V during
  the start-up dip). They allow 50 mV at the operating point and 0.2 V on the plates' mean over the cycles.
- Swing over the crossings, attempt 1: a weak-inversion beta multiplier with an n+ diffusion resistor held the
  tail to 4.95 to 9.49 mA in the operating point, but the oscillator deck's operating point then failed at ff,
  -40 C with high passives. Reverted.
- Swing over the crossings, attempt 2: a tail mirror four times stronger settles the tail gate faster but
  leaves the spread. The swing is 0.46 V at ff with high passives and 1.55 V at ss with low passives
  (coarse/final_preset_*, preset state). Still open: it needs a tail reference with little temperature
  coefficient, or an amplitude loop.
- Swing over the crossings, attempt 3: the beta multiplier's xhigh_po resistor was mixed with n+ diffusion to
  cancel its -2500 ppm/K. In a DC run of the bias and the tail device the current still rose 1.5 to 1.7 times from
  -40 to 125 C with up to 60% of the resistor in diffusion (runs tc/m1 to m4, schematic bias), because the core
  sits near weak inversion, where the current is proportional to the absolute temperature over R.
- Swing over the crossings, attempt 4: the core in moderate inversion (2 um / 1.5 um devices, 11.5 kohm of n+
  diffusion) held the swing at coarse 31 within +14% at ss and +1% at ff from -40 to 125 C (runs env/a_*,
  extracted core), but its current followed the mobility, so ss and ff differed by 1.48 times at one resistor
  corner. At ss with low passives code 0 gave 1.06 V at coarse 31 and code 15 put 2.41 V across a device (env/b_ss_lp).
  The core now runs in weak inversion (8 um / 1 um devices) on 5.5 kohm of n+ diffusion, where ss and ff differ by
  under 10% and the resistor's corner is most of the spread.
- With part of the resistor in isolated p-well (+3500 ppm/K) for a flatter core, one of the tt range states stopped
  on "timestep too small" at 56 fs, with the p-well's junction to its deep n-well named (run osc_tt, first
  attempt). The isolated p-well resistor was dropped. Diffusion alone holds the swing at one code within +4% from
  ff_cold to ff_hot, but it rises 19% at ss from -40 to 125 C (0.764 to 0.910 V at code 8, coarse 31, runs
  temps_ss), over the 15% intended. Still open: a resistor share with a steeper temperature coefficient, once it
  runs clean in the oscillator decks.
- The weak-inversion core had a second operating point at ss, -40 C, 1.71 V with the start-up probe on and the tail
  at 0.48 mA (op/ss_cold_plain). A start-up sense device of 32 um / 0.5 um with a 16 um pull-up removed it but
  left the core off for 0.7 us after enable at tt and over 1 us at ss_cold (settle runs). The sense device is
  now 8 um / 0.15 um, seven times n_ref's W/L on little drain area, with the 8 um pull-up: every corner and
  crossing lands on the right operating point from either start (op runs), and the tail is up within 0.6 us
  of enable at tt and ss_cold (settle runs).
- The amplitude scale first hung its gates on ncore. A code step kicked ncore through the switched branches'
  drains, the core took over 100 ns to recover, and a step with settle_n released after 60 ns was left 3% off and
  crept back through the filter over microseconds (settle runs, tt). The scale's gates now hang on a diode of
  their own, fed from the core's mirror.
- With 1 um bypass devices the filter's bypass left a step 3.4% off at ss_hot when settle_n rose after 60 ns; with
  3 um devices it is within 0.3% at every corner run (settle runs).
- The scale spans 2.5 to 1 so that a code puts the swing at 0.90 V at every corner run (codes 1 to 13), so its full
  code drives the tank far past that where the reference runs strong: 2.24 V across a device at ss with low
  passives and 1.98 V at ff_hot (runs osc_ss_low_passives, osc_ff_hot), against 1.95 V. Still open: the search
  never reaches code 15 there unless a lower code reads low, so a limit on the code in the logic, or a reference
  with less of the resistor's corner, would close it.
- The amplitude search's first window counted 5 cycles after 4 ns in a 5.8 ns run, which left 5 crossings at
  coarse 31 and failed the bench (osc_tt, first attempt). Its windows now leave room for their cycles at 2.6 GHz.

- The tail gate is filtered at 101 kHz (331 kohm xhigh_po and 3.2 pF), with a transmission gate across the
  resistor until a timer ends it, because through the resistor alone the tail came within 1% only after about 9 us
  against the 1 us that the logic waits. A plain RC was too slow, and a timer of 0.19 pF with an NMOS-only bypass
  opened before the capacitor had settled, leaving 0.4% on the tail (runs s8/tail/standin, schematic bias). A 2 um
  NMOS bypass dumped 0.15 mV onto pbias when it opened; it is 1 um. The minimum pull-up that holds pbias high in
  power-down leaked 8 nA through the resistor at ff_hot and moved the tail by 2%; at L = 0.5 um it moves it by 1%.
- With a pfet gate capacitor on the filtered node, oscillator and fit decks stopped on "timestep too small" 6 to
  50 fs into the transient, at the ss_hot fit state at coarse 5, track 256, and in tt gain states (runs
  s8/tail/after_*). In one ss_hot state run with VDDA nudged from -4 to +4 mV it failed 2 times in 9, and never with
  a linear capacitor, without the bypass, or with the bias unfiltered (s8/tail2/rep). The capacitor is a 40 by
  40 um MIM capacitor, and the osc bench and the noise fit then ran clean at tt, ss_hot and ff_cold (s8/tail2/osc_*
  and noise_*, extracted). The solver's mechanism was not found.
- The noise budget reads the oscillator's flicker at 100 kHz and takes it as 1/f from there, so it sees little of a
  filter whose pole is at 101 kHz: it reads L(1 MHz) -116.5 against -118.1 dBc/Hz before at tt, and -104.9 against
  -100.9 at ss_hot (s8/tail2/noise_*), while noise decks read at 1 MHz itself give -124.8 against -115.4 and -116.8
  against -97.1 dBc/Hz (s8/tail/hand_*). Not fixed; the budget should read its flicker term at 1 MHz.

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

- The slip check read edge counts sampled 1.5 reference periods earlier, so on the first filter edge after a
  restart it compared a window with no divided edge, and a test load in lock lost lock at once. The check is
  now armed one edge later.
- Each divider restart adds a random phase of up to one oscillator cycle, because the release is asynchronous
  to the oscillator. A single comparison at the critical preset could then read late, the preset ended a cycle
  low and biased the tracking search by 15 units, and lock took 20 us. Up to four tries of the next preset are
  now made.
- Restarting the divider again at the start of acquisition drew a new random phase and lengthened lock beyond
  15 us in 14 of 62 cases of a step model of the loop, 6 of which never locked in 20 us. Acquisition now runs
  on from the last tracking probe, which already restarted with the calibrated preset, and the gear shift
  ignores the first window after the search.
- The 256-cycle one-sided rule restarted the tracking search during normal acquisition swings when it applied
  before lock. It now applies only in lock.
- Verilator accepted signals used before their declaration, while Icarus and read_slang refused them. They
  are declared first.
- The reference watchdog cleared lock and released the bypass input 7.04 reference periods after the last
  reference edge (logic bench, model, tt), because two synchroniser stages and an edge compare came before a
  four-edge count. The reference count is now sampled on the falling fb edge and three more rising fb edges
  raise the alarm, which gives 4.04 periods.
- Still failing: after the last restart before lock, the first divided edge came 183 to 235 ps early in five
  sweep cases of the logic bench against half an oscillator cycle (156 ps). The oscillator runs on while the
  divider is held, so each restart places the first edge anywhere in a window one oscillator cycle wide, about 100 ps early of centre in the model, and a preset moves that window only in whole cycles.
  Three preset rules were tried: counting early reads of P+1 against late reads of P (5 of 13 first-edge
  cases failing, the same preset in every case), up to eight tries of P+1 (3 failing, calibration 0.52 us)
  and preferring P+1 unless P reads late (8 failing). The first rule is kept. Worked through, the plan's target
  of half a cycle cannot be met with one-cycle preset steps: the detector gives only the sign, so of the two
  presets whose first edges straddle the reference edge the logic cannot tell which is nearer, and the release
  finds the oscillator at a new phase each time, so up to one cycle remains, and a release synchronous to the
  oscillator would leave the same window. Only a delay of the release finer than one oscillator cycle could
  meet half a cycle, and the design has none.
- A relock started the band search with the tracking code that the last tracking search had left, not at mid,
  which moves the band search's frequency by up to about one coarse step. This was found by reading the logic,
  not in a run. The relock now sets the code to mid when it starts the amplitude search that comes first.

Logic bench
-----------

- A fixed test-load preset of 28 left the first divided edge about 1 ns off, which biased later tracking
  searches by 5 MHz, so the drift case never locked again. The bench now finds the preset that calibration
  would choose before it shifts the reference.
- An oscillator start delay of 200 ns stopped every test-load run, because no divided edge came at the
  restart. It is 20 ns.
- The mode-order check passed when it had nothing to judge. It now fails then.
- The first-edge check was counted among the bench's failed checks against half an oscillator cycle, so the
  five sweep cases that miss it kept logic_failures open and the planted probe comparison could not count. It
  is now a reading whose worst over the cases is printed as restart_edge_ps for its own row, and a case that
  should give it and cannot fails the bench. By hand at tt (model, run s6/logic/base): 0 failures,
  restart_edge_ps 234.6 ps in sweep_30, and the planted fault fails 84 checks (run s6/logic/fault). The row's
  limit is 156 ps, not the old check's 156.25 ps, so mid_range (156.1 ps) is a sixth case over it.
- The amplitude search's check first required the divider's restart within half a period of the search's
  last compare, and failed a correct made-up run from reset: there the divider is held through the start wait
  and is released one edge into the first probe. The check now allows up to one period, and its timing from
  reset is judged against the edge that leaves reset (cycles 40 to 100 of the 100-cycle wait).
- The drift case first expected its loss-of-lock search at band 17 and failed (run logic/bench1). Lock falls
  there on the one-sided rule with the tracking code at 247, one unit inside the end margin, so the band is
  stepped only by the tracking search that follows, and the amplitude search rightly ran at band 16. The case
  now expects 16.

Model and noise budget
----------------------

- The adc_bridge took each model oscillator edge at the next time step, up to 5 ps late. A 0.5 ps RC into
  1 pF, whose charge exceeds the solver's charge tolerance, makes the solver shorten the steps through each
  edge, leaving 0.1 ps rms at a 5 ps step.
- The Verilog-A quadrature pair ran 850 ppm (2.7 MHz) slow at 5 ps steps, the trapezoidal rule's error. Its
  rotation rate was raised to 2/h tan(wh/2), which left it fast wherever edges and events cut a step short.
- With that correction the model's settling took 54 cycles against the settling run's 44 at tt (agreement 22.7%).
  Free-running at codes 13, 204, 4 it ran at 3.2000949 GHz in the loop deck and 3.2000859 GHz alone, against
  3.2000090 GHz from its own parameters, because 9.4% of the run's time was in steps shorter than the 5 ps the
  correction assumed. The 80 kHz, about one proportional half-unit, put the model's balance point half a tracking
  unit above the test load's code: the loop spent its 40 lock cycles pulling the integral and met the step off
  balance. The phase itself is now the oscillator's state, a ramp that the integration follows exactly at any step,
  so the model runs at its fitted frequency (3.2000090 GHz in the loop deck) and settles in 48 cycles (9.1%,
  by hand at tt). The phase is no longer bounded: after 15 us it is about 3e5 rad, whose rounding is near 1e-20 s,
  and the equation is linear in it, so Newton's tolerances do not apply to it.
- Lock runs on unrefined 10 ps steps had 3 ps rms of edge error, several times the detector jitter, and two tt
  runs never locked. With refined edges (0.4 ps) those cases lock in 11.2 us.
- The restart latency's eight releases were 4 ns apart, not a whole number of clock periods, so they covered
  only 0.6 of a period. The spacing is rounded to whole periods.
- 256 bridged control lines into resistor sums cost 100 ms of CPU per simulated ns. The model oscillator now
  counts the thermometer codes in gates and bridges 19 levels, at 13 ms per ns.
- The model divider's stages took their preset 10 ps after a restart, while a clock edge just before the restart
  still had an output due 153 ps later. That output landed after the preset, the stage's output then disagreed
  with its state, and the stage stopped counting. With 3.2 GHz placed at coarse 29 and the oscillator started at
  90 degrees (tt), the band search ended on 28, restart calibration sank to preset 2 and every tracking search
  ended one-sided, so the loop never locked. The preset now lands one stage delay after the restart, and the case
  locks in 9.47 us.
- The model bench charged each run the CPU of every child that had finished meanwhile, up to 818 s against 136 s,
  while four workers ran. It reads ngspice's own analysis time.
- The model bench's CPU is 47 to 57 minutes a corner against the 10 minutes planned, most of it the twelve lock
  runs at 13 to 18 s of CPU per simulated microsecond. A shorter fit window and four workers brought its wall time
  to 15 to 19 minutes.
- The first .noise deck gave no per-device vectors, because ngspice writes them only when pts_per_summary is
  given.
- A DC supply step read the buffer at -119 ps/V at tt, about 3.4 times its 20 MHz figure, because the buffer's
  bias filters follow a step. The budget uses a 100 MHz ripple run, in both signs, taking half the difference,
  since a single-sign run picked up the start-up drift (clk_hs at ss_hot read +10 instead of -28 ps/V).
- The time-domain flicker generator of the budget's check had twice the intended power; a spectrum check
  caught it.
- A kick landing on a zero crossing read its phase as 0.99999 instead of 0. Phases are compared on the circle.
- Failed with the first loop (the windowed proportional path below replaced it): the bandwidth rows. The detector
  jitter that the budget finds in lock is about 0.55 ps at tt
  (0.65 ps at ss_hot), most of it the loop's own proportional dither and the modulator, not the 1.5 ps the plan
  assumed. Linearised at that sigma, the tracking gear's closed-loop bandwidth is 16.6 MHz (tt) against 1.4 to
  2.8 MHz, and the acquisition gear has a negative phase margin. Three settings were worked through the
  linearised loop at tt: GEAR 0x68 as designed (16.6 MHz, 50 degrees), the tracking integral halved to 1/128
  unit (0x6c, 16.5 MHz), and a proportional unit a quarter of the half-unit with 0x6c (3.0 MHz, and 5.6 MHz if
  sigma falls to 0.3 ps with the smaller dither). Meeting the rows needs a proportional step near a tenth of
  the present half-unit and an integral step below 1/256 unit, which the GEAR layout cannot hold, so the
  proportional bank and the GEAR fields must be redesigned together.
- A fourth setting was worked through the budget's self-consistent loop with the noise inputs of the last CI run
  at tt (white and flicker timing noise, pushing, buffer sensitivities): a proportional step of a quarter of the
  half-unit with a 1/512-unit tracking integral gives 2.2 MHz and 73 degrees at 0.54 ps of detector jitter and
  0.61 ps of output jitter, and the acquisition gear at two such steps and 1/64 unit gives 6.4 MHz and 56 degrees.
  A quarter of a unit much smaller still raises the jitter (an eighth with 1/1024 unit: 1.5 ps, 0.5 MHz), because
  the integral can no longer follow the oscillator's flicker. The kit cannot make that unit by size: the smallest
  varactor (0.42 by 0.15 um) keeps about 80% of today's step, and a series capacitor of the smallest MIM (1 by
  1 um, about 2.8 fF) keeps about 70% of that and leaves a floating node to bias. The proportional path must
  therefore act for a quarter of each reference period, for example while a window decoded from the divider's
  stages is open, which changes the architecture and goes to the design review before it is built.
- The bandwidth rows also conflict with lock_sign at this detector jitter. The ten-cycle run's step_ps is about
  two proportional steps, so lock_sign's 0.2 ps needs a step of at least 0.10 ps. Swept through the same
  self-consistent linearised loop at tt (scripts/proportional_sweep.py on the by-hand budget run noise2/tt with
  the schematic oscillator's fit), a 0.10 ps step gives 3.1 to 6.9 MHz over integral shifts 12 down to 4, and the
  half-unit of today (0.275 ps) 15.8 to 16.5 MHz. No proportional step meets both rows while the detector sees
  about 0.5 ps. Both would hold only near the 1.5 ps the plan assumed, so the bandwidth rows stay unmet, and a
  windowed proportional path would trade lock_sign for them.

- With this round's oscillator and buffer, the model bench's check of the acquisition gear's 1 MHz response
  stopped at tt and ss_hot in CI (commit 6ab475f): the logic left the acquisition gear after 157 cycles of the
  measurement, where the check needs 250, and the bench exited with an error after printing its figures, so
  jitter, lock_time and the bandwidth rows had no value at those corners. The test load set the gear's window as
  already seen, so the first window's end (256 cycles after the release, 157 into the measurement) could shift
  the gear, and a locked bang-bang loop balances a 256-cycle window exactly quite often. A test load into the
  acquisition gear now starts that gear as the search does, so it holds until a second window has ended (512
  cycles). By hand at tt (run s5/model_tt, schematic) the check then held 501 cycles and the bench exited 0.
- On the extracted core the noise budget's first kick at 5 ns came before the tank's swing was within 2% of its
  final value (7.7 ns at tt), and the start-up retry ran both kick runs again, about 1,600 s of CPU. The first
  kick now comes at 8.5 ns.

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
  past the threshold, from which it returned at about 0.5 ps a cycle. The settling run now starts in lock from
  the test load, locks for 40 cycles and then steps the reference by 30 ps, so the step starts from the
  threshold. It holds 64, 60 and 61 cycles at tt, ss_hot and ff_cold.
- The first settling run of that form started 144 ps late, because the reference shift had the wrong sign.
- ngspice stopped on "timestep too small" one ulp short of a PWL corner when the largest step was exactly 2 ps
  or 6.25 ps, in the detector's threshold deck and the free-running deck. PWL corners now lie on a 10 fs grid
  and the steps are 1.99 ps and 6.2 ps.
- The ten-cycle run's window check read the logic before the test values were out, since Verilator sees the
  reset only at the first reference edge. The check starts 1 ns after the release edge.
- The model oscillator never ran in the model's settling run, because it was enabled by the logic's en_osc,
  which stays low until the release edge. It is enabled from time zero there.
- The model's first divided edge fell outside the find window at ff_cold. The find run goes on for half a
  period more.
- The full (unmerged) free-running deck stopped at 28 ps with the default solver. The merge check uses KLU.
- At ff_cold the ten-cycle deck's operating point did not converge, and the line meant to switch off ngspice's
  pseudo-transient fallback (`optran 0 0 0 100p 2n 0`) did the opposite: it skipped the first iteration, gmin and
  source stepping and took a 2 ns pseudo-transient as the operating point. At tt that run started with the
  oscillator's tail gate at -0.4 V and the oscillator at 3.03 GHz, and read step_ps = -144 ps in CI; at ff_cold
  the 2 ns pseudo-transient failed. The line is gone. Two causes remained. The `.ic` that pinned the tank at
  0.85 and 0.75 V held the cross-coupled pair off balance, so the transient's operating point failed where the
  same deck's `op` converges; the tank now starts from a 100 fC current kick. Under HSPICE compatibility (the
  `ngbehavior=hsa` that sign-off sets) the transient's own operating point still failed at ff_cold in gmin and
  source stepping while `op` converged by source stepping, and ngspice then sat in its default 10 us
  pseudo-transient. The bench now runs `op` on the deck first and gives the answer to the transient as
  `.nodeset`; at ff_cold the run then converges at once and counts 0 errors.
- The ten-cycle run read step_ps = -0.57 ps at tt, because the transistor oscillator is still settling. Over a
  free-running run of 118 ns its frequency rose by 0.54 MHz, still 3 kHz a nanosecond at the end, while the coarse
  plates' rest level and the buffer's AC-coupled gate crept back (the off plates rectify on the negative peaks and
  pull their shared rest level from 0.2 to 0.13 V). Three ways were weighed: a warm-up of free-running oscillator
  before the loop starts (the drift is still 3 kHz/ns after 100 ns, so 300 ns or more, about 40 min of CPU a corner
  for the run and its find run), ngspice's pseudo-transient as a warm-up (tried: its operating point kept the
  oscillator's bias at 0.43 V against 0.56 V and the drift went on), and a twin run whose bank controls are held.
  The bench now runs the twin beside the loop and subtracts its change of period: 0.554, 0.600 and 0.409 ps at
  tt, ss_hot and ff_cold in the last CI run, with twin drifts of -1.29, -2.99 and -0.29 ps. The rectifying coarse plates remain a
  circuit item for the oscillator's crossings work.
- The model's step in the ten-cycle comparison read 0.710 ps at tt against the transistors' 0.554 ps (28%), and
  0.601 and 0.466 ps at the other corners, because single divided periods of the model scatter by a few tenths of
  a picosecond: each digital edge leaves the model's bridge at the first time step past its threshold, and the step
  compares one period before the correction with the mean after it. A 1 ps and a 0.5 ps step left the scatter
  (0.575 and 0.544 ps at tt). The model's divided edges are now taken on its oscillator's phase, which gives
  0.525, 0.579 and 0.490 ps (5.3, 3.5 and 19.9% in the last CI run). At ff_cold the transistors' period before
  the first correction already differs from the twin's by 0.09 ps, which the model does not show; the cause is not
  known, and the row is met there with almost no margin.
- KLU stopped the whole loop's operating point on a singular matrix at the output buffer's AC-coupled gate
  node. The loop decks use the default solver.
- The ten-cycle run on the extracted core was tried by hand at tt, unmerged, without the twin and with the KLU
  solver for the transient from the default solver's operating point (run s5/whole/ext_klu_tt, 36 min of CPU):
  count_errors 0, but step_ps 1.72 and agreement_pct 69%. The extracted oscillator's divided period still
  settles from start-up with a time constant of about 10 ns (short by 3.6, 1.2, 0.38 and 0.18 ps in 32-cycle
  blocks at 15, 25, 35 and 45 ns), which the twin removed. The twin's deck, with its latched logic outputs,
  stopped under KLU with 'doAnalyses: out of memory' and a segmentation fault, and without KLU it takes about
  88 min of CPU a corner. On the schematic, dropping the twin moved step_ps from 0.561 to 0.473 ps and
  agreement_pct from 1.9 to 16.3% at tt (s5/whole/sch_tt). Not kept: the bench still runs the schematic with
  its twin.

- On the extracted core the ten-cycle run's divided period still settled from start-up with a time constant of
  about 10 ns, so a run started from the operating point read step_ps 1.72 ps. The run now starts with a warm-up
  whose bank outputs are latched, reads the deck's own frequency there, loads the start code and fraction from it
  and then releases the loop; the twin is forked from the same paused ngspice process, so it carries the same
  state. An earlier version of this read step_ps 0.458 ps and agreement_pct 8.6% at tt with a start period error
  of -0.39 ps, outside the 0.3 ps aimed for (run s6/loop/exp/smoke5, extracted).
- ngspice took only the first part of an alter command of about 1,500 characters, so a paused run lost most of the
  reference pulses it was given. Each added pulse now has a source of its own in series with the reference.
- The ten-cycle run then stopped after its warm-up on "a reference edge has no divided edge within 5e-09 s" (runs
  s6/loop/whole_tt_2 and whole_ss_hot_1, extracted). The release edge's pulse was as short as the warm-up's other
  pulses, so the reference period that the logic counts from it (the count is sampled on the falling reference
  edge) held both the divider's first edge after the release and the next one. The slip check read that as a
  cycle slip, lock fell at 80.8 ns at ss_hot and the restart that followed dropped a divided edge. The same fault
  shows in 5 s on the deck with every block behavioural (run s7/warmup). At tt lock did not come back after the
  second reset at all; that run was not analysed further. The release edge now stays high for 14 ns, past the
  divider's first edge, and the bench fails if the first two divided edges do not straddle its fall. Lock then
  holds for all eleven edges at every corner (runs s7/loop/whole_tt, whole_ss_hot and whole_ff_cold, extracted).
- At ff_cold the op of the ten-cycle and probe decks on the merged extracted core failed in gmin and source
  stepping, and ngspice sat in its pseudo-transient for over 30 minutes of CPU (CI run of commit 7b24a9b, and
  by hand in run s7/op_ff). Taken apart, the oscillator with the whole output path converged only with gmin at
  0.1 nS, as the oscillator bench's decks use, and the whole deck converged with that gmin only when the first
  divider stage's clock was held at ground (op 31 s). The loop decks with the transistor oscillator now run at a
  gmin of 0.1 nS, and the op runs twice: first with that clock held, then on the deck itself from the first
  answer as .nodeset, which converges at once (19 s).
- Under sign-off the ten-cycle run's twin never ran: the forked process hung in libgomp at 0% CPU while the run
  itself went on (clean-clone run of .ci/run on commit 1a8c383, stopped after 20 minutes). The same hang would
  hold the bench to its time-out, which fits the clean-clone run of commit 7b24a9b, where the bench had not
  finished at tt and ss_hot after 50 minutes; that run was not examined for it. The bench's ngspice session is
  the library, which reads no .spiceinit from SPICE_USERINIT_DIR as the ngspice program does, and the session
  skipped its own set-up lines under sign-off, so it ran two OpenMP threads, and a fork keeps only the calling
  thread. The session now sets num_threads=1 and the other lines itself everywhere. A three-inverter ring paused, forked and resumed under the
  sign-off environment hung without the change and finished with it (run s7/forktest).
- Still missed: the start period at ss_hot. The warm-up read 3.20112 GHz at code 108, so the run started at code
  114 with a fraction of 181/1024, and its first period was 0.48 ps short of the reference period against the
  0.3 ps aimed for (run s7/loop/whole_ss_hot, extracted; tt and ff_cold read +0.16 and -0.12 ps). The twin shows
  the deck at 3.20014 GHz from 42 ns on at code 114, 0.58 of a unit above the prediction. Two causes add: the
  frequency was still rising through the reading window (3.20103 and 3.20115 GHz in its last two 6 ns blocks),
  and the probe, read at 8 to 14 ns while the oscillator still settles, put the warm-up's code 6 units from the
  start code, so the fit's unit (180.7 kHz) carried the move. Since the start period sees only the code, rounding
  alone can leave up to half a unit (0.28 ps at ss_hot) even with an exact prediction. A probe run through the
  whole warm-up and read, as the warm-up is, over its last 6 ns was tried (runs s7/loop/whole2_tt, whole2_ss_hot
  and whole2_ff_cold, extracted). The warm-up then ran at the start code itself at every corner (145, 114 and 81
  or 82), but the start period errors stayed +0.160, -0.465 and -0.125 ps. At ss_hot the warm-up read 3.20007 GHz
  at code 114 and the start period, at the same code, 0.44 of a unit faster, so the deck's frequency moves after
  the second reset by about that much (at tt by 0.3 of a unit the other way). Counting the earlier version's
  -0.39 ps at tt (run s6/loop/exp/smoke5), this is the third start rule that misses 0.3 ps at one corner. The
  longer probe cost 120 to 220 s more CPU a corner and was not kept; the rows of the ten-cycle run were met in
  every one of these runs.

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
- The first retiming flop, with a minimum slave gate and master inverter, moved early 0.55 to 0.62 ns after
  the falling reference edge at tt. Doubling both saved about 50 ps. Most of the rest is ref_a's falling edge,
  243 ps after ref_in's at tt against 56 ps for the rising edge, so early is steady from 4.46 ns (ss_hot) before
  the logic's capture edge, not the full 5 ns.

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
- The buffer's held gate drives were not held: the 450 fF holding capacitors let biasp lag vdda at 100 MHz,
  and the clk_hs pull-up return's 110 MHz corner sat inside the ripple band. With 1.8 pF holding capacitors and
  a 4.4 kohm return, clk_hs moves by -7.5, +1.9 and -2.3 ps/V in phase at 100 MHz at tt, ss_hot and ff_cold
  (bench/outbuf.py, runs outbuf/c11_*), against -33.6 and -34.7 before. Its quadrature term (-37, -60 and
  -23 ps/V) still exceeds the budget at tt and ss_hot.
- The 61% duty cycle of clk_hs at ss_hot came from the divider bench's 0.8 V sine. With the oscillator's own
  0.92 V swing the old buffer gave 51.4%, and the new first stage (0.6 mA) gives 50.0 to 50.9% at the three
  corners.
- Attempts at the buffer's supply sensitivity not kept: an AC-coupled pull-down (-47.5 ps/V on the rising
  edge), 2.9 kohm converter returns (+25 ps/V at ss_hot), a 220 kohm pull-up return (-77 ps/V in phase), a
  stronger keeper (65% duty or latched), and a 1.5 times wider converter (the oscillator deck's operating point
  failed under KLU).
- clk_fb, three attempts: a copy of the clk_hs driver on clk_fb gave +7.6 and +10.3 ps/V but swung only 0.96 to
  1.62 V at 4.3 GHz at ss_hot, so the divider failed; a single inverter from bp gave -7.3 ps/V at 62% duty; the
  two inverters from bn stay, at -44.5, -59.6 and -30.7 ps/V (outbuf/c11_*). Still over the budget.
- At ss, -40 C and 1.71 V the buffer's converter stopped switching about 8 ns into the divider bench and clk_fb
  stuck at one rail, so the chain never divided (crossings/div_ss_cold, the buffer before the mend above). Its
  bias sat at 0.80 V with gate swings of 0.50 to 1.07 V. The divider stage alone, clocked by kit inverters,
  toggles at 4.3 and 5.0 GHz there. Not fixed.
- With low passives at ss, 125 C and 1.71 V, clk_fb reached only 1.30 V at 4.3 GHz and the first divider
  stage stopped (crossings/div_ss_low_passives). Not fixed.
- The buffer bench timed clk_hs at half the rippled VDDA, but clk_hs's receivers sit on VDDD. Read at half
  VDDD, the buffer's clk_hs edge moves by -28.4 ps/V in phase at 100 MHz at tt (run s5/outbuf/ob_tt_c11,
  schematic), not -5.8, so the 25 ps/V budget is missed at tt too. The bench now times clk_hs at half VDDD,
  starts the ripple at 8 ns because the tank at ss, -40 C settles at 5.7 ns, and fails a run whose bias nodes
  leave the rails. The noise budget's ripple runs (model/phase_noise.py) still time clk_hs at half the rippled VDDA.
- Rerun on the buffer after its supply mend, the ss, -40 C, 1.71 V crossing still stops the buffer, driven by
  the oscillator's own 0.48 V swing (s5/outbuf/ob_ss_cold_c11). The first stage's tail sits at 0.20 to 0.32 V
  in triode, so its output swings only 0.55 V; the clk_hs converter side bp swings 0.12 to 0.88 V while bn goes
  rail to rail; and the keeper's bp-to-bn half wins over about 5 ns until both outputs stop. With low passives
  at ss the buffer works on the oscillator's 1.63 V swing (s5/outbuf/ob_ss_low_passives_c11), and the divider
  bench divides by 32 at both crossings, but its first stage fails at 4.3 GHz below 0.7 V of swing there.
- A one-way bn-to-bp inverter in place of the keeper, with 2.7 kohm loads, made ss, -40 C work (clk_fb rail to
  rail, clk_hs at least 1.53 V, s5/outbuf/final_*), but the oscillator deck's operating point failed at ff,
  -40 C with high passives, and ngspice's fallback state left both outputs still. It also cost 4 to 9% more
  power and moved clk_fb more at every corner. Withdrawn. Ten other changes were screened on sine-driven decks
  (a restoring inverter ahead of the clk_hs driver, wider or unequal converters, no keeper, a higher or
  diode-stack pair bias, a halved driver); none switched at ss, -40 C without a worse supply sensitivity.
- At ff, 125 C and 1.71 V, a reset released 97 ps before a rising clk_fb edge gave the first stage a short
  internal clock pulse, because rstb rises in about 120 ps, and the stage gained or lost a cycle. The error
  stays within the one cycle that an asynchronous release allows, so the divider was left as it is.
- The buffer's first ground-referenced reference mirrored the bias cell's unit device into a 4 um / 1 um pfet
  diode, which needed about 1.6 V at 100 uA, so the copy ran in triode at 48 uA and the tail carried 0.27 mA.
  The diode is now 40 um / 0.5 um (runs outbuf/quick/tt, sine-driven buffer deck, schematic).
- A pre-driver whose pull-up gate sat on o1n and whose pull-down came from an nfet mirror fed by a pfet on o1p,
  so that neither drive referred to vdda, never switched. The kit's pfets carry only 20 to 30 uA/um at the
  input stage's 1 V of swing, and the mirror's gate reached 0.17 to 0.72 V (runs outbuf/quick/tt). Dropped.
- With both gates of the clk_hs driver on the converter's bp, clk_hs moved by -52 ps/V in phase and -31 ps/V in
  quadrature at 100 MHz at tt, and stopped at ss, -40 C and at ss_hot, because bp could not drive the driver
  (outbuf/quick/base, b_sscold, b_sshot43, 0.85 V sine). A pre-driver on bn switched at every corner once the
  input stage carried 0.68 mA into 2.4 kohm, but on vdda the chain moved by -106 ps/V at tt and -250 ps/V at
  ss, -40 C (outbuf/quick/v7_*, v9_*), since its pull-ups gain drive with vdda while clk_hs is read at half
  VDDD. The earlier AC-coupled pull-up behind the new input stage stopped at ss, -40 C as well (v4_ss_cold).
- clk_fb taken from bn beside the clk_hs pre-driver reached only 1.6 V at 4.3 GHz at ss_hot, and the first
  divider stage stopped (v7_ss_hot4.3e9). Three inverters from bp keep it full swing there (v9_ss_hot4.3e9).
- The converter and drivers were first put alone on a filtered rail (130 ohm, 80 pF). The input stage's loads
  stayed on vdda, their ripple reached the converter's gates through the coupling capacitors against bias
  lines held to the rail, and clk_hs moved by +78 ps/V in quadrature at 100 MHz at ss_hot (final_ss_hot_0.85).
  With the loads on the rail too, at 100 ohm and 130 pF, it moves by -19 and -26 ps/V in phase and +14 ps/V
  in quadrature at tt and ss_hot (v13_*), but by -62 and -67 ps/V in phase and +51 and +56 ps/V in quadrature
  at 20 MHz, where the rail's 12 MHz pole filters little. Not fixed.
- On the oscillator the buffer moves clk_hs by -28.6 ps/V in phase at 100 MHz at ss_hot (run outbuf/ob_ss_hot,
  extracted core), over the 25 ps/V budget, and the supply bench reads 3.33 ps of TIE there against 3 ps (run
  outbuf/supply_ss_hot). Not fixed.
- At ss, -40 C and 1.71 V the oscillator still swings 0.48 V, below the 0.85 V that the amplitude search is to
  hold, and clk_hs stays under 0.19 V while clk_fb switches (run outbuf/ob_ss_cold). With a 0.85 V and a 1.3 V
  peak sine the buffer switches there, but clk_hs reaches only 1.41 V at 36.5% and 38.1% duty, and moves by -78
  and -72 ps/V at 100 MHz (outbuf/quick/v13_ss_cold_*), because the rail drops 0.15 V and the converter is
  weakest there. Not fixed.
- The supply bench's 20 MHz runs covered two and a half ripple periods, about 2,000 s of CPU a corner. They now cover
  one period after the input coupling settles (25 to 77.5 ns), since a sinusoidal error reaches its peak-to-peak
  within one period. The bench then took 1,128 s at tt, but 1,423 s at ss_hot and 1,739 s at ff_cold.
- The supply bench's 3.37 ps of TIE at ss_hot came almost all from the buffer. Split edge by edge against the
  tank's own zero crossings, the tank moved by 0.25 ps pk-pk, 2.4 MHz/V of pushing at 20 MHz, and the buffer's
  delay by 3.60 ps, -77.6 ps/V in phase and +45.8 ps/V in quadrature (runs supply/diag/base_ss_hot and
  supply/merged_ss_hot, extracted core). A static step of VDDA gives +1.6 MHz/V, +1.8 through the bias and -0.3
  through the core's own pin (supply/diag/static_ss_hot), and bench/outbuf.py at 20 MHz reads the buffer alone at
  -68.9 and +52.4 ps/V (supply/outbuf20_ss_hot). With the filtered rail's resistor fed from a steady supply the
  buffer moved by -33.4 and -29.7 ps/V and the TIE fell to 1.70 ps (supply/diag/bufpath_ss_hot/rail), so the rail
  carried about 87 ps/V at 60 degrees of lag, a DC sensitivity near -170 ps/V seen through its 12 MHz pole. Its
  gate capacitor is now 260 pF, with a pole near 6 MHz: -46.4 and +20.3 ps/V and 1.84 ps of TIE in the same run
  pair (bufpath_ss_hot/cap80 against cap80_clean). The remaining 50 ps/V is still twice the 25 ps/V budget, about
  34 ps/V of it from paths other than the rail. The enable inverters play no part (bufpath_ss_hot/enable, 3.36 ps).
  With the larger capacitor the supply bench reads supply_tie 1.55, 1.84 and 1.09 ps and supply_spur -47.2, -45.3
  and -47.1 dBc at tt, ss_hot and ff_cold, the buffer at -24.5, -46.4 and -24.2 ps/V in phase and pushing at 2.1,
  2.4 and 3.0 MHz/V (runs supply/final_*, extracted core).
- The rail's time constant is now about 26 ns. A deck that starts from an operating point with the buffer still
  sees the rail settle as the buffer starts switching, which once moved the ten-cycle run's start code out of its
  window at 13 ns (see the integration entries below). Not yet rerun with the larger capacitor.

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
- At ss, -40 C and 1.71 V the multiplexer's divided channels lengthened clk_out's high phase by 45 to 53 ps,
  where at ss, 125 C they shorten it by 5 to 13 ps. With d4 leaving the post-divider at 54% duty, 36 d4 low
  phases and 6 d2 low phases fell under the 90% limits (crossings/mux_ss_cold, short sequence). Not fixed.
- At ff, -40 C and 1.89 V with high passives, the d2 channel came up enabled while d2 was stopped low, and its
  clear waits for a high clock, so clk_hs was never passed (crossings/mux_ff_high_passives). Not fixed.
- The 3.2 GHz path added +1.3, +3.8 and +1.0% of duty over clk_hs at tt, ss_hot and ff_cold with the buffer of
  that time driven by a sine in place of the tank (runs duty/diag/base_*, schematic). The 3/7 clk_hs gate left the
  bus at 0.04 to 1.60 V at ss_hot with 67 and 82 ps edges from 20 to 80%, and the inverter after it moved the duty
  by 2.7%. A 5/12 gate behind a 6/15.6 last delay stage lets the bus swing fully.
- A first driver of 2/5.2, to unload the bus, slowed drivea and the path added 5.5% at ss_hot (duty/diag/A_*).
  A 1/3.4 second delay stage added 10% at ss_hot (duty/diag/F_*), because one stage's ratio moves the path's duty
  by about 3% per 30% of ratio there. The delay line keeps ratio 2.6, with the second stage at 1.25/3.25, and the
  second driver at ratio 3 set the path at -0.6, +0.9 and +0.5% (duty/diag/M_*).
- Those sizes failed with the reworked buffer. Its clk_hs reaches only 1.58 V at ss_hot from the buffer's filtered
  rail and reads 44.1% at half VDDD, and the path took it to 38.4% (duty/diag/merged_ss_hot). Each stage there takes
  35 to 70 ps from 20 to 80%, about half the half period, so the path widens whatever duty error it is given,
  starting at the first inverter, which switches near 0.9 V on every corner while half VDDD is 0.855 V at ss_hot.
  A stronger input inverter (3/7.8), third delay stage (2/5.2) and first driver (4/10.4) bring the path to -0.85,
  -2.9 and -1.4% at tt, ss_hot and ff_cold (duty/diag/N_*). Still over 1% at ss_hot.
- With those drivers the d2 channel's 24 short high phases at ss_hot in the block bench's short sequence are
  271 to 272 ps (the first 243 ps) against 277 to 278 ps (260 ps) before, at the same times and against the
  same 281 ps limit (runs duty/mux_before_ss_hot and duty/mux_after2_ss_hot, schematic). The larger clk_hs gate
  and first driver load the bus that the 1.5/3.5 d2 gate drives. Not fixed.

Oscillator layout
-----------------

- The first CI run with the drawn core's configuration ran it beside the pll configuration. Its tank bench's
  ngspice runs (about 1.6 GB each) ran the 23 GB machine out of memory, and the kernel killed three runs, two of
  them the pll configuration's osc and model benches at tt. The drawn core's configuration now runs apart
  (`make signoff-vco`).
- The first drawn core missed the cover row at tt by 32 MHz (extracted, tank bench). Metal 4 over the whole MIM
  top plates and tank lines 0.33 um apart added about 175 fF between the tank nodes. Narrow metal-4 strips,
  tank lines 1.5 um apart, gate contacts facing apart and the coarse groups moved against the spines brought
  the margin to +39.9 MHz at tt.
- A shield line between the tank lines took 27 fF off the coupling but added 47 fF to ground on each node.
  Removed.
- DRC and LVS caught the drawing errors: plate-resistor via stacks shorting plates to a rail in metal 2, tank
  jogs touching a unit's control pad, off-grid placement after fractional resistor lengths, and several
  spacing and enclosure rules. All were fixed in the script, which also refuses driver jogs that cross.
- LVS of the drawn core stopped on the schematic's estimated wire capacitors, ideal elements that cannot be
  drawn. They were removed once the models configuration took the extracted core; the drawn metal-4 output
  lines stay. LVS matches 1,135 devices and 278 ports.
- The cover row was missed at ss_hot by 114.1 MHz on the extracted core (fmax 3165.9 MHz), because the fixed
  tank capacitors had been sized on the schematic's estimates and extraction adds about 150 fF from each tank
  node to ground and 90 fF between them. The fixed pair went from 19.75 to 18.35 um (1.59 to 1.37 pF
  differential at tt), which leaves +207.5, +48.2 and +44.8 MHz at tt, ss_hot and ff_cold (run s5/vco/signoff_main,
  extracted).
- The osc bench read the coarse bank by the schematic's hierarchical names, which the flat extracted netlist does
  not have (xvco.xcoarse_gate0 there). It now takes the names from the vco cell it is given and fails when that
  cell has neither form.
- The re-centred fixed capacitors had waited for the models configuration to take the layout. Now that every bench
  simulates the extracted core, the product has the 18.35 um pair: the tank bench gives +207.1, +48.0 and
  +44.6 MHz of cover at tt, ss_hot and ff_cold (run s6/osc/tank_tt and `signoff sim` at the other two,
  extracted), and the osc bench meets the range rows at every corner (runs s6/osc/bench_*, extracted).

Duty bench
----------

- Under mismatch the operating point left the d8 channel's enable set, and a channel whose clock never runs
  cannot clear, so clk_hs was shut out. The duty bench holds the multiplexer's reset through a kit inverter for
  1.5 ns and starts the divided channels' enable flops cleared.
- An .ic on the flops alone set the d4 channel, because d4 started high and the flop's slave was transparent.
  Holding reset through the operating point clears that flop, so the .ic agrees with it.
- By-hand runs first picked up schematic edits between samples. The kit draws each device's deviation in
  netlist order, so a schematic change gives every seed a new sample. Runs by hand take a frozen copy of the
  cells.
- Seed 7 at tt never converged: its operating point failed gmin and source stepping, and the transient's own
  operating point ran 39 minutes of CPU before it was stopped. Not fixed.
- The duty row was missed at tt with 51.1 to 55.5% over 19 samples and at ss_hot with 55.6 to 63.1% over 6
  (duty/tt20 and duty/ss_hot_snap of an earlier session, schematic, taken while the buffer and oscillator edits
  were half made), with the multiplexer adding about 1.5% at tt and 6% at ss_hot. See the multiplexer's entries
  above for the design attempts.
- The bench ran the extracted core with every bank unit drawn out, at the oscillator bench's preset codes, which
  put the core at 2.98 GHz at ss_hot and 3.32 GHz at ff_cold. It now runs the binary-grouped core at codes
  that put each locked corner at 3.19 to 3.20 GHz, ten periods after 6 ns, at 29 to 63 s of ngspice analysis a
  sample (run duty/duty20_tt, extracted core).
- Seed 2 at ss_hot and seeds 1 and 6 at ff_cold never converged with the merged buffer and multiplexer: the operating
  point failed gmin and source stepping, and the transient's own operating point ran 17, 8 and 15 minutes of CPU
  before it was stopped (duty/duty20_ss_hot, duty20_ff_cold). Not fixed.

Windowed proportional path
--------------------------

- The slew term as first sized (8 tracking units after six agreeing decisions) turned into a limit cycle. A decision
  reaches the bank's code at the next reference edge and the divided edge one later, so the slew stays on for two
  periods past the threshold and overshoots by about 8.5 ps. The four pairs of the acquisition gear (0.27 ps a
  decision) need about 30 periods to take that back, so a new run of six always followed, and the limit cycle
  balanced the 16-cycle windows well enough to shift the gear with the integrator 2.5 units off. The tracking gear
  could not pull that in and the phase ran off by 400 ps: 17 of 20 lock cases of the logic bench never locked
  (runs s8/rtl/try1 and s8/rtl/full, model). Holding the gear while a run of six came in the window never let it
  shift (s8/rtl/try2), 4 units without a wait still cycled at about 4 ps (s8/rtl/try3_g45), and no slew at all
  rang at about 200 ps with a 5 us period (s8/rtl/try4_g05). A step model of the logic's exact latency
  (s8/slew/step.py) found 4 units with a wait of 64 edges after each slew settling within 10 ps in at most 318
  cycles at 0, 0.6 and 1.0 ps of detector jitter, while 8 units failed to lock in 3 of 64 cases. The slew is now 4
  units at reset (GEAR[7:6]), and a new slew waits 64 edges after the last one ends. Every logic bench case then
  locks, in 9.15 to 13.79 us (s8/rtl2/full2).
- With the tracking integral at 1/512 unit (GEAR 0x49) the case near_code_29 never locked (s8/slew/logic49): the gear
  shifted on a window that straddled the end of a slew, whose runs either side of the threshold balanced it, with
  about a unit of frequency left, and the tracking gear's 0.12 ps steps cannot hold the 0.5 ps a cycle that a unit
  drifts. A window in which the slew ran now never shifts the gear, and every case locks again at 0x49, in 9.15 to
  13.79 us (s8/slew/logic49w).
- The model oscillator counted its proportional lines as a thermometer code, from the code's boundaries. Inside
  the window a late decision turns off the centre-on lines from the bottom, which is no thermometer code, so late
  steps were miscounted: the model's ten-cycle step read 0.127 ps against the transistors' 0.33 ps and its 1 MHz
  response put the tracking gear at 0.53 times the linearised bandwidth (runs s8/loop/whole_tt and s8/model/tt1,
  model). Each proportional line now reaches the model tank as a level of its own, and the check reads 1.20
  (s8/model/tt2).
- The ten-cycle run's twin first held the logic's outputs as before, with the decision into propwin. Holding the
  tracking lines stops the integral modulator's carries, which in the run itself lengthen a period by a whole
  unit (0.53 ps) about a quarter of the time at the start fraction, so step_ps read 0.33 ps where the windowed steps
  give about 0.23 ps (s8/loop/whole_tt, extracted). The logic's decisions stay early in both runs, so its outputs
  stay alike; the twin now holds only the decision into propwin.
- The first decision of the ten-cycle run must be the late one, held by the twin. With the divider's preset of 28,
  fb sits high while the divider is held, so the detector read the release edge as early, and that decision
  reached the window of the period before the loop's first divided edge. The whole deck now presets 4, which
  keeps fb low, and its release edge falls after 7 ns, between the first two divided edges.
- propwin's window is 7.80 to 7.88 oscillator cycles long, not 8: the fourth divider stage's output falls 44 to
  82 ps later after its clock than it rises, so q4 is low for 7.74 to 7.86 cycles (bench/propwin.py, runs
  s8/propwin/tt, ss_hot and ff_cold, schematic). The step is 1.5 to 2.5% under 8 kprop/f0^2. Not fixed; it would
  need the stage balanced in div2.sp.
- Part of each window acts one period late. The window closes when q4 rises, four stage delays after the clock
  edge that makes the next divided edge, so 0.62 to 1.05 ns of it (2.0 to 3.4 cycles) moves the divided edge after
  next, and 55 to 75% of a step reaches the next edge. The loop's margin at 2 to 3 MHz hardly moves, and the
  ten-cycle run reads the mean over ten periods. Not fixed.
- The tracking step settings trade lock_sign against bw_tracking. The smallest setting, 1.625 pairs, gives 0.210 ps
  at ff_cold's kprop in the model's reading of the ten-cycle run, 5% over 0.2 ps, and 2.52, 1.91 and 2.49 MHz at
  tt, ss_hot and ff_cold with a 1/256-unit integral; 1.75 pairs gives 0.226 ps and 2.68, 2.08 and 2.65 MHz
  (sizing by scripts/proportional_sweep.py on runs s8/noise/tt, ss_hot and ff_cold, model on the extracted core).
  GEAR's reset was first 1.75 pairs with a 1/512-unit integral (0x49, 2.54, 1.83 and 2.51 MHz there).
- At 1.75 pairs the ten-cycle run read step_ps 0.227, 0.220 and 0.191 ps at tt, ss_hot and ff_cold (runs
  s8/loop/whole3_*, extracted), so lock_sign failed at ff_cold. Three things took the 8% that the sizing had left:
  the window is 7.87 cycles there, not 8; its last 2 cycles move the divided edge after next, so the first period
  after the correction carries about half a step and the tenth gives part of its step away; and the step modulator,
  started at zero, enabled 17 pairs in the ten periods, not 17.5. GEAR's reset is now 1.875 pairs (0x4a), and the
  modulator starts at half scale, so that the pairs of the first periods round the setting instead of truncating
  it.
- With the slew starting on the sixth agreeing decision, the acquisition gear's 1 MHz response read 3.8 times the
  linearised bandwidth at ss_hot (19.3 against 5.1 MHz), at a phase of -136 against 129 degrees (run s8/model/ss_hot2,
  model). Near lock a run of six comes once in 32 decisions, and each slew moves the phase by two steps of 2.2 ps. The
  same response with the slew written off read 1.17 (s8/model/acq_diag). The slew now starts on the twelfth
  agreeing decision, which near lock comes about once in 2,000; in the step model it acquires as fast (at most 495
  cycles over 64 starts at 0, 0.6 and 1.0 ps of jitter, s8/slew), and every logic bench case still locks, in 9.31
  to 14.43 us (s8/rtl3/full).
- The settling run started from the fit's whole tracking code, up to half a unit (80 kHz) off 3.2 GHz. The tracking
  gear's windowed steps (0.12 ps) cannot hold the 0.25 ps a cycle that half a unit drifts, so at ff_cold the loop
  never reached the threshold in its 40 lock cycles or after the step, and the bench stopped on a detector that never
  changed its decision (s8/loop/settle2_ff_cold). The integrator now starts with the fraction that puts the
  oscillator at 3.2 GHz, as the ten-cycle run's does.
- The model's ten-cycle step is read against its own twin. Its divided edges are moved onto the oscillator's phase
  from the loop's first divided edge on, but the period before the first correction starts one edge earlier, whose
  raw event time scatters by a few tenths of a picosecond, so the model's step read 0.345 ps against the transistors'
  0.227 ps (s8/loop/whole2_tt). Moving that edge too failed at ss_hot, because the first edge after the divider's
  release is off the oscillator's grid (s8/loop/whole3_ss_hot). Both runs share the period before the first
  correction, so the step is now the mean change of the periods after it from the twin's, and the earlier edge is
  not read.
- By hand, two runs side by side in one folder share its .spiceinit, and each rewrote it before starting. A run
  that read the file while another had just emptied it ran without the kit's compatibility mode, and the noise
  budget's ripple runs at ss_hot then differed by 48 kHz between their two signs, so the model bench stopped (run
  s8/model/ss_hot3; the same decks had passed in s8/model/ss_hot2). The file is now replaced whole, and only when
  it changes. Under sign-off the benches write no .spiceinit.
- In the clean-clone run of .ci/run on commit a50868b the ten-cycle bench printed every figure at tt and ss_hot and
  then aborted at exit in the ngspice library's own teardown ("munmap_chunk(): invalid pointer", "double free or
  corruption"), so sign-off took its figures as missing and the run ended in SIGNOFF ERROR; ff_cold exited cleanly.
  The same abort had shown at tt by hand (s8/loop/whole2_tt) and was missed there. bench/loop.py now flushes its
  output and leaves through os._exit, so the library's teardown never runs.
- The acquisition gear's 1 MHz response, lengthened to 2,000 cycles, ended after 925 at ff_cold, where a 256-cycle
  window balanced exactly and shifted the gear (s8/model/ff_cold2). The measurement keeps what came before the shift.
  From one seeded run the acquisition check then read 0.74 and 1.53 at tt, against 0.667 to 1.5, for the same
  acquisition gear on fits before and after the tail filter (s8/model/tt3 and tt6, the second ending at 925 cycles),
  so each gear's response is now the mean of four seeded runs. In the clean-clone run of commit a50868b the planted
  proportional varactor fault doubled kprop and put bw_tracking at 5.08, 4.96 and 4.48 MHz, but at tt one of the
  four acquisition runs ended after 413 cycles against the 500 each then needed, the model bench exited 1, and
  sign-off counted that corner as no value, so the fault was not counted as caught. Each run now needs one period
  of the modulation, and a gear's four runs 2,000 cycles together.
- The bandwidth rows rest on the assumed reference floor. At tt and ff_cold the floor of -150 dBc/Hz makes 0.52 ps
  of the detector's 0.63 to 0.66 ps, so a floor 2 dB lower puts bw_acquisition over 8 MHz and one 6 dB higher puts
  bw_tracking under 1.4 MHz (bench/noise.py prints both moves). The datasheet must state the reference's noise.

Bench time
----------

- The last two CI runs took 116 of their 120 minutes. The benches cost about 12,000 s of CPU a corner on the
  schematic, and the flat extracted core, with every tracking unit drawn out, about 25 s per simulated ns, so the
  extracted core could not join. Every deck at fixed codes now merges both banks into binary groups of units
  with m on each kit device (bench/oscillator.py), the loop decks merge the units outside a window about the
  code, clk_hs at fixed codes drives only its receivers' input stages, each bench characterises the oscillator
  once, the settling run keeps its fine step only around the reference edges, and the model's lock runs stop at
  lock. By hand on the extracted core, the osc bench fell from about 2,500 s (estimated from single states) to
  634, 604 and 984 s at tt, ss_hot and ff_cold, the loop bench to 390 s at tt and the model bench from 5,063 s
  to 1,412 s at tt (runs s6/osc/bench_*, s6/loop/loop_tt, s6/model/before_tt and model_tt, extracted).
- At ff_cold every merged oscillator deck's operating point needs dynamic gmin stepping, about 2.5 s a state, and
  about 20 s with the whole running output path on clk_hs.
- The supply bench spent most of its 1,130 to 1,740 s a corner on the extracted core's fingers (the tail's 70, the
  pair's 40 and the coarse switches' 124, of 357 MOS lines in the merged core). The supply deck has no mismatch,
  so it now merges parallel fingers into one line each with m and their summed junctions (87 lines). At ss_hot
  the bench took 1,102 s against 1,423 s, with tie_pp_ps 3.3665 against 3.366 and spur_dbc -43.877 against
  -43.862 (runs supply/merged_ss_hot, supply/diag/base_ss_hot and outbuf/supply_ss_hot). A longer largest step
  gains little, because the truncation error already holds most steps below it: a 20 ns deck at ff_cold took
  107, 101 and 61 s at 1.5, 2 and 3 ps (supply/diag/steps_ff_cold), and 3 ps was not checked for accuracy.
- A variant of the supply deck with the buffer's reference mirror on a steady supply stopped on "timestep too
  small" at 36 fs (supply/diag/bufpath_ss_hot/reference). It was not pursued.

Amplitude detector
------------------

- A copy of the bias's buffer current alone (an nfet on nbias into a pfet mirror) rises 32% from -40 to 125 C,
  and the kit's xhigh_po holds its value over temperature in the models, so a level taken from that current in a
  kit resistor would move the trip about as much (operating points at tt, ss and ff, run ampdet/probe). The level
  current is now the sum of that copy and an nfet's gate voltage over a resistor, which falls with temperature.
- The first gate-voltage reference sat under standard pfet diodes, whose 1.35 V of source-gate voltage at 5 uA
  left the reference loop's follower 30 mV of drain voltage at -40 C. The loop lost its gain and the reference
  voltage rose with temperature (0.47 to 0.60 V at tt) instead of falling. The level's mirrors are now lvt pfets
  and the reference nfet has a W/L of 10, and the level holds 0.457 to 0.489 V over tt, ss and ff from -40 to
  125 C (run ampdet/probe).
- The first transient search put the trip at 1.342 V at tt (run ampdet/r1/tt), because at the narrow 3.2 GHz
  peaks the followers' gate-source voltage is about 150 mV above the replica's, and hold rises only about 0.75 V
  per volt of peak. The step test then found amp_high low at 1.2 V and the bench exited 1. The level was cut from
  0.475 to 0.32 V, which puts the trip at 1.014 V at tt (run ampdet/r3/tt).
- With a level held flat over temperature in the operating point, the trip still rose with temperature: 0.963,
  0.982, 1.014, 1.035 and 1.045 V at ss_cold, ff_cold, tt, ff_hot and ss_hot (runs ampdet/r3/*), because the
  followers' offset at the narrow peaks grows from about 180 to 205 mV as the devices slow. The rising share of the
  level current was cut from 1.5 to 0.6 uA, so the level falls 8% from -40 to 125 C, and the sense resistors were
  lengthened to keep the level at 0.31 V.
- On the oscillator's own tank at tt the detector read low at 1.062 V and high at 1.184 V of swing (run
  ampdet/r3/tt_oscillator), above the 1.014 V that the bench's sine gives, because the tank's upper peak lies only
  0.46 to 0.50 of the differential swing above its mean (oscillator deck, runs ampdet/tankcm). The followers see
  only the upper peaks, so the swing at the trip on the real tank is up to 8% above the bench's figure.
- The first mismatch run, with every copy's own phase detector on ref_a, took 443 s of CPU for one step of 16
  copies (run ampdet/r3/tt_mismatch), so its six steps would have taken about 45 minutes, and it was stopped. The
  mismatched copies now leave the phase detector out, since the trip does not depend on ref_a's load, and the
  search starts from the nominal trip with five halvings.
- Under the kit's mismatch (16 copies at tt, seed 7, each with its own bias cell, run ampdet/r4/tt_mismatch) the
  trip spreads 42 mV a sigma about a mean of 0.979 V, from 0.913 to 1.044 V. The search's target of 0.85 V plus
  three sigma is then 0.977 V, which tt (0.998 V) meets and ss_cold (0.967 V) misses. Which devices carry the
  spread has not yet been worked out.

Integration of the output path and the amplitude scale
------------------------------------------------------

- With the reworked bias, buffer, multiplexer and logic together, the model bench at ss_hot read bw_tracking
  3.08 MHz and bw_acquisition 8.10 MHz, over their rows, at a solved detector jitter of 0.644 ps, and at tt two of
  the twelve lock runs from reset never locked within 16 us (runs integ/model_ss_hot and integ/model_tt, extracted
  core, GEAR 0x4a). The reworked bias was withdrawn, so the bias cell is the beta multiplier of before, with no
  amplitude scale and no settle_n. The bias entries above from the weak-inversion core onward describe that
  withdrawn design (its codes 1 to 13 put the swing at coarse 31 at 0.91 to 0.95 V over the corners and
  crossings). Still open: the bias's scale with a loop gain set for it.
- The reworked buffer alone lowered the solved detector jitter from 0.666 and 0.787 ps to 0.583 and 0.662 ps at tt
  and ss_hot, because clk_fb moves with VDDA by +5.8 and +14.9 ps/V instead of -43.9 and -57.6 ps/V, and the
  budget's assumed VDDA noise reaches the detector less. At the tracking step of 1.875 pairs bw_tracking read 2.93
  and 2.85 MHz, over the 2.8 MHz row (runs integ/nb_model_tt and nb_model_ss_hot, extracted core). At 1.75 pairs
  (GEAR 0x49) it read 2.74 and 2.64 MHz with lock_us 11.59 and 11.71 (runs integ2/model_tt and model_ss_hot, and
  the same figures in the clean-clone run of commit 716eeb1).
- With the reworked buffer and the old bias, the model bench at ff_cold never finished its oscillator fit: one
  transient of the fit (fitfine1) ran over 27 minutes of CPU after gmin and source stepping, where the whole fit
  had taken 352 s with the reworked bias (runs integ/nb_model_ff_cold, integ2/model_ff_cold and the clean-clone
  run of 716eeb1, whose model bench at ff_cold was stopped). Its cause was not found in the session, so the
  reworked buffer was withdrawn with the multiplexer's resizing made for it and the duty bench's sign-off
  sample mode, and the tracking step's reset went back to 1.875 pairs (GEAR 0x4a). The buffer entries above from
  the ground-referenced reference onward, and the multiplexer entries made with it, describe those withdrawn
  designs.
- The ten-cycle run at ss_hot by hand with the reworked buffer stopped before its loop: the warm-up ran at 3.20178 GHz where the short probe had read 3.19996 GHz, so the start
  code (108.9) fell outside the window of units drawn one by one (89 to 108) (run integ2/whole_ss_hot, extracted
  core). The difference came with the buffer's filtered rail, whose 13 ns time constant is about the probe's
  start; it went with the buffer.
- The logic's amplitude search in cycles 40 to 100 of the start wait, at coarse 31, passed the logic bench (35 cases,
  run logic/bench2) and kept lock_us at 12.07 us at tt (run logic/model_tt2), but the model's slowest lock
  from reset became 13.31 us at ss_hot and 15.43 us at ff_cold, against 15 us (3.2 GHz near coarse 29, phases 0 and
  270 degrees, runs integ3/model_ss_hot and model_ff_cold, extracted core), where it was 11.71 and 14.07 us. The
  search leaves the oscillator at coarse 31 until the band search, so the oscillator's phase at the first release
  is new, and at ff_cold the lock time has under 7% of margin. The search, its AMP register, the cosim wrapper's
  new ports and the logic bench's cases for them were withdrawn with it. Two finds of that work are still open:
  a relock starts the band search with the tracking code that the last search left instead of mid, found by
  reading the logic; and lock_time needs the band and tracking searches to win back time before the search can
  run, as the architecture's Start-up and lock section says.

Second integration of the output path and the searches
-------------------------------------------------------

The reworked buffer of the section above is back in the product, with its rail capacitor doubled (see the output
buffer's entries), the duty bench's sample mode and the multiplexer's input inverter for it, and the logic's
amplitude search with shorter band and tracking searches.

- The model bench's oscillator fit at ff_cold never finished with the reworked buffer because of ngspice's
  transient operating point, not the fit's transient. The operating point of the +50 mV state failed gmin and
  source stepping, and the fallback runs 10 us of the kicked tank at about 1.3 s of CPU a nanosecond (runs
  stall/r1 and stall/r2, extracted core). With the tank still, the buffer rests at its balance (bp and bn at
  0.79 V), so its three-inverter clk_fb chain rests high where the earlier buffer's rested low, and the first
  divider, tied out of reset in the oscillator decks, sits in its evaluate phase with dynamic nodes that only
  junction gmin holds at -40 C. Removing the divider, holding clk_fb low or holding the divider in reset each
  let dynamic gmin stepping converge; removing the rail capacitor, the enable's inverters, the rail resistor,
  the keeper or the clk_hs driver did not (op-only decks, stall/r2). The oscillator decks now start the first
  divider in reset, as the logic holds it while the oscillator starts, and release it at 150 ps, ahead of every
  settling window. The fit at ff_cold then took 182 s (stall/fit_ff_cold).
- With that change the outbuf bench's operating point at ff_cold lands on true gmin stepping, after which its
  transient takes about 22 Newton iterations a step instead of 3 (run stall/r4). Forcing source stepping
  restores the speed. Not mended; the outbuf bench runs by hand only.
- On the outbuf bench the buffer moves clk_hs by -53.8, -68.9 and -39.1 ps/V in phase at 20 MHz at tt, ss_hot
  and ff_cold with the 130 pF rail capacitor, and by -28.8 ps/V at 100 MHz at ss_hot, against the 25 ps/V
  budget (runs stall/outbuf_*, schematic buffer on the extracted core). With 260 pF, -46.4 ps/V remains at
  20 MHz at ss_hot (supply/outbuf20_ss_hot), about 34 ps/V of it from paths other than the rail. The supply
  rows are met with it, because the oscillator's pushing is far inside its share.
- The duty bench's samples that never converged (seed 2 at ss_hot, seeds 1 and 6 at ff_cold) started from an
  operating point in which the buffer's AC-coupled converters sit at their replica's trip point, the metastable
  point of the bp and bn keeper, and the multiplexer's and post-dividers' latches have no defined state.
  Stepping failed and the pseudo-transient ran the oscillator for its default 10 us (runs duty/s2). The bench
  now sets bp high and bn low through the transient's operating point, the state that the buffer's own holders
  give when it is off, and starts the tank from a 100 fC kick (duty/kick_ff_cold, duty/fix_ss_hot). Two of 20
  samples at ff_cold (seeds 9 and 15) still fall back on the pseudo-transient, which drops the holds, and fail
  the bench's rail check (duty/final_ff_cold). Not mended.
- The buffer's rail settles 10 to 14 ns after start, so a window at 6 to 9 ns read ss_hot about 7% high (49.9
  against 43.1%, runs duty/stage/C_ss_s0 and duty/long_ss_hot). The bench starts the rail at its settled level
  (1.645, 1.544 and 1.752 V at tt, ss_hot and ff_cold) and fails a sample whose rail moves more than 2 mV in
  its window.
- clk_hs swings only to the buffer's rail, 0.14 to 0.17 V below VDDD, so the multiplexer's input inverter
  (3/7.8, switching near half VDDD) cut its high phase by up to 6% at ss_hot. It is now 4.5/7.8. At ss_hot the
  3.2 GHz path gains about 1.15 to 1.3 in duty error a stage (runs duty/mc/B_ss_hot, duty/gain), and the
  mismatch sigma grows from 0.7% at bn to 1.4% at clk_hs and 3.0% at clk_out (duty/mc/base_ss_hot), against
  the 0.8% that the duty row needs. Twice the width on every path stage took sigma only from 3.05 to 2.69%
  (duty/mc/A_ss_hot), and the clk_hs driver at 1.5 times its width left the spread of two extreme samples at
  9.6% (duty/stage/D_*). Neither was kept. The row is missed at every corner: 50.7 to 56.1% at tt (20 samples),
  42.1 to 54.8% at ss_hot (16 samples, four with no steady clk_out while clk_hs peaked at 1.48 V) and 50.6 to
  53.7% at ff_cold (18 samples) (runs duty/final_*, extracted core). A shorter 3.2 GHz path, or clk_hs at the
  multiplexer's own swing, is the structural mend still open.
- The driver-ratio fault (pull-up and pull-down widths swapped) stops clk_out at tt, since clk_hs then peaks at
  0.91 V (duty/fault_tt), so the duty bench fails on missing edges instead of reading a duty, and the duty row
  fails without the fault too. The fault is not configured.
- The tracking search's probes of 50 edges misread codes up to 12 units from the target, because the first
  divided edge at the kept preset lay 87 to 335 ps early, so the search ended 8 to 12 units off and acquisition
  took up to 5.3 us (replays of the archived lock decks of integ3/model_ff_cold, model). It now takes six
  probes of 64 edges and ends at the 4-unit trial. Five probes of 50, 80 and 100 edges and seven of 50 gave a
  slowest lock of 16.40, 16.98, 13.42 (14.22 at ss_hot) and 15.74 us at ff_cold (lock/replays).
- A single balanced window shifted the gear while the phase slewed through zero with the integrator 0.6 units
  off, and the tracking gear then ran one-sided for 3.3 us (replay of integ3/model_ss_hot, reference phase 90
  degrees). The gear now shifts after two balanced windows in a row without a slew. With that rule the slew
  of 8 units locks every replay, where with the one-window shift it left one or two of 24 unlocked; the slew
  went back to 8 units (GEAR reset 0x89) and took the slowest lock at ff_cold from 14.05 to 12.13 us.
- Taking 4 or 5 units off the tracking search's result made ff_cold worse (13.93 and 15.69 us), since the kept
  preset's first edge was late about as often as early (lock/replays).
- A relock started the band search with the tracking code that the last search left. Every entry into the band
  search now sets the tracking code to mid, and the logic case relock_code fails on a copy without that
  (lock/logic_relock_bug2).
- With the quieter buffer the solved detector jitter is 0.580, 0.663 and 0.719 ps at tt, ss_hot and ff_cold, so
  at 1.75 pairs bw_tracking reads 2.75 MHz at tt against 2.8 and bw_acquisition 7.74 MHz against 8 (runs
  integ4/model_*, extracted core). Both are met with under 4% of margin.
- The ten-cycle bench's probe at ff_cold hung in its operating point with the reworked buffer: clk_fb rests high,
  and the logic's div_rst reads low in an operating point because XSPICE's digital outputs start low, so the
  first divider stage sat in its evaluate phase with floating dynamic nodes; the op failed gmin and source
  stepping and ran the pseudo-transient for 29 minutes before it was stopped (run integ4/whole_ff_cold, first
  try). The operating points of the loop decks now hold div_rst high from a source in place of its bridge, as
  the logic's reset does, and the op converged by true gmin stepping in about 70 s (integ4/optest). The
  transient's own operating point, with the bridge back, then needed true gmin stepping too and its transient
  crawled (over 17 minutes of CPU on the 14.5 ns probe before it was stopped). Set through the operating point
  by .ic from the reset-held answer and released at time zero, the divider stages' dynamic nodes start defined,
  and 0.3 ns of the probe then took about as long as its operating point alone (integ4/probetest, p1 and p3).
  Holding only the op's source stepping (gminsteps=0) failed (p2).

Held lock over temperature
--------------------------

- A lock made at one end of the temperature range was lost before the die reached the other end. On the
  extracted core with its real bias and loads (bench/drift.py by hand, runs drift/before_*), the held code's
  frequency fell 35.0 MHz from -40 to 125 C at ff (band 24, code 93) and 20.6 MHz at tt, while the swing grew
  from 0.88 to 1.33 V and from 0.72 to 1.18 V, so the lowest code clear of loss of lock ran 18.6 MHz short of
  the lock at ff, and cooling from a lock at 125 C overran the highest code by 4.4 MHz at tt and 24.3 MHz at ff.
  No bench had held a code while the temperature moved.
- Cause, measured at ff, band 24, code 117 with the bias resistor scaled by hand to set the tail (runs
  explore_ff_*): at equal swing (0.875 V at -40 C, 0.868 V at 125 C) the held code still fell 18.6 MHz, the
  devices' own share, and the swing's growth added about 16 MHz. The frequency peaks near 0.9 to 1.0 V of swing
  at both ends. Against the bank's states at equal swing the drift was 0.94 to 1.0% of the capacitance with no
  tracking unit on, whatever the coarse code, and a tracking unit grew about 22% from -40 to 125 C.
- Attempt 1, the swing held (bias alone, runs bias/drift_*): half of the tail reference is now a falling current,
  an lvt pfet's source-gate voltage over xhigh_po, so the tail rises only 1.06 to 1.16 times over the range and
  the swing at one code stays within 3%. The held code then drifted 15.0, 12.5 and 18.5 MHz at tt, ss_hot and
  ff_cold, but the reach still read -0.43 MHz heating at tt and -4.17 / -6.47 MHz at ff_cold, and the ss_hot
  margins fell from +21.0 / +15.2 to +0.57 / +4.18 MHz, because at ss the growing swing had hidden the devices'
  drift.
- Attempt 2, a tracking unit of twice the step (0.58 um gates, old bias, runs unit/drift_*): the reach read
  +26.8 / +22.8, +39.9 / +42.3 and +13.6 / +2.7 MHz, but the held code drifted 40 MHz at ff, more than the reach
  left from a lock about 30 units from mid, where the band choice can leave it.
- Both together meet the rows at every corner with 13.7 MHz or more (runs integ/drift_*).
- The bias's falling current first came from an nfet gate voltage over a resistor, as in ampdet, which fell only
  0.5 mV/K and left the tail rising 1.38 times. With the follower's body on VDDA its body effect left gate_ref at
  0.07 V at ss, -40 C, and an operating point at ss_hot settled on a meaningless state (a node at -2.4e9 V, which
  the xhigh_po model's voltage coefficient allows) with no error line; its body is now on its own source. At
  40/1 the loop's nfet rang 20 to 50% on a small step; at 20/0.5 under 4%. Its lvt leakage, mirrored six times,
  raised the power-down current at ff_hot to 855 nA; a minimum pull-down on its mirror holds it at 197 nA.
- The start-up kick into ncore was throttled by the sense device itself, so the core took 0.5 us to start at ss,
  -40 C and the bypass ended with pbias 2.5 mV off, leaving the tail 2% low. The kick now pulls pcore down and the
  tail reference is 124 uA; the tail is within 0.11% at the bypass's end at every corner and crossing run.
- A 0.58 um varactor gate did not fit the 2.90 um unit with its contacts beside the gate. The contacts now sit on
  the gate and the inverter's drain shares the last plate column. A length probed on a copy of the old
  extraction missed about 2 fF between the tank nodes, so the first fixed-capacitor size left the range 63.5 and
  75.6 MHz off centre at ss_hot and ff_cold; the capacitors were re-sized on the real extraction (17.99 um).
- With the doubled unit the tracking search's last trial of 4 units left up to 2 MHz, so acquisition grew by about
  a microsecond and the drift case's relock took 12.64 us against 12 (run logic_new). A last trial of 2 units added
  a seventh probe and was no faster (run logic_t2). The search now steps 32 units either way from mid down to one
  unit, six probes over 63 units, and steps the band when it ends at an end of that range (run integ/logic).
- The model bench's tracking-gear response run failed at every corner with the doubled unit (the loop shifted into
  the acquisition gear, runs integ/model_*): the test load's whole code left up to half a unit, 165 kHz, of
  frequency error, more than the tracking gear's proportional step holds while its integrator moves, so the
  one-sided rule dropped lock after 2.6 us. The run now loads the integrator's fraction as well.
- With the held swing the ff_cold oscillator runs at 1.0 V, past the frequency's peak against swing, so pushing
  rose from +0.16 to -13.8 MHz/V and the bias's flicker reached the phase 20 times stronger (runs
  integ/noise_ff_cold and noise_old_ff_cold, model fit). The detector jitter rose to 1.16 ps and bw_tracking fell to
  1.34 MHz against 1.4 at the tracking step of 1.75 pairs (run integ/model_ff_cold). The reset tracking step is now
  1.875 pairs (GEAR 0x5e).
- The drift bench's search window first left 8 crossings after 3 ns at coarse 31 and failed at tt and ss_hot; it
  stops at 6.6 ns. A temperature set by `option temp` before `reset` was dropped, since reset restores the deck's
  own; the decks set it after every reset.
- The first temperature ramp ran on the logic bench at about 1.8 s of CPU per simulated microsecond and slowed with
  its length, because ngspice searches a PWL source from its first point at every time point. The reference now
  repeats its last regular period (r=), which took a 230 us case from 412 to 190 s. On the drift measured before
  the repair, the ramp at ff heating lost lock once (run ramp/before).
- The repair's commits brought the open items and these notes up to date but not the README, which kept the old
  core's GEAR reset (0x89), tracking unit, fixed-capacitor size, swing and restart_edge figure, and said that the
  swing followed the bias's current. The README's tables were re-read from the run of .ci/run on a fresh clone of
  commit b944730 and from by-hand runs of the osc and tank benches on the current extraction (runs s10/*).
