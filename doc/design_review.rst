Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete cases
through it by hand and with small step models; no circuit was simulated in the review. A second
reading of the plan and the specification added cases S1 to S3, a review of the amended plan after
the first closed loop added A1 to A5, a review of the first loop's results added B1 to B11, and a review of
the plan's second amendment added C1 to C5, and a review of the fourth landing added D1 to D5; E1 came from a held code's drift over temperature found after the fifth. The plan was fixed for every case below. A case is *open* until
the test or run in its last column exists and passes; the state column says what has been run so far,
and the README names each run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A coarse probe that reads the detector once sees phase modulo one divided period, so at tt with the
       tracking code at mid a band 4% fast reads slow and the search ends 255 MHz off.
     - Breaks lock
     - Each probe counts divided edges from the restart to the k-th reference edge; the count decides and
       the detector breaks a tie.
     - Logic bench cases near_code_2 and near_code_29; lock_time at every corner (model bench).
     - Logic bench: both cases end on the right band and lock (model, tt). lock_time: see the README's
       model table.
   * - R2
     - A restart that reaches the divider up to 1 ns late biases the tracking probes (12.6 MHz off at
       ss_hot) and starts acquisition 1 ns off, so lock takes 16 to 17.6 us.
     - Breaks lock_time
     - The divider restarts to a preset that is calibrated after the coarse search; acquisition runs on
       from the last probe, which restarted with it.
     - The model's divider carries the transistor divider's restart latency measured at the corner; logic
       bench case restart_latency (1 ns); lock_time at every corner.
     - restart_latency passes (first edge +38.7 ps, lock at 9.33 us, model, tt). The half-cycle target is the
       restart_edge row, out of reach for an asynchronous release (B2).
   * - R3
     - A 3 mA tail gives 0.38 V of differential swing into 200 ohm, not 0.8 V, so the buffer's slope is 2.6
       times low and the first divider stage may not toggle at ss_hot.
     - Breaks the design
     - 6 to 8 mA of tail; the oscillator takes 13 mW of the power budget.
     - The osc bench prints swing and tail current at every corner; the power row; the first divider
       stage's toggle test at ss_hot.
     - With the coarse bank's per-plate bias, the osc bench gives 0.910, 0.880 and 0.953 V peak with 6.47,
       7.58 and 5.90 mA of tail at tt, ss_hot and ff_cold (schematic, last CI run), and the first stage toggles at
       4.3 GHz at ss_hot. Open: the power row (no power bench), and the swing at the crossings of the ranges,
       0.46 V at ff with high passives and 1.55 V at ss with low passives (preset state, by hand), where the
       output buffer also stops at ss, -40 C.
   * - R4
     - With 0.4 ps steps and two cycles of latency the tracking gear sat at 3.6 MHz and the acquisition
       gear was a 3.4 ps rms limit cycle with negative phase margin.
     - Breaks the bandwidth rows
     - One cycle of latency, half-size proportional units, gains from the noise budget's detector jitter.
     - bw_tracking and bw_acquisition at every corner (model bench); the agreement rows.
     - Open: the budget's detector jitter is about 0.55 ps, not 1.5 ps, and at it the tracking gear's
       bandwidth is 15 to 17 MHz and the acquisition gear's phase margin is negative. Worked through the
       budget's loop, a proportional step of a quarter of the half-unit with a 1/512-unit integral gives
       2.2 MHz, which the kit's smallest devices cannot make as a unit; a proportional path that acts for a
       quarter of each reference period is the candidate, a change for a new review (doc/failures.rst).
   * - R5
     - A post-divider stopped together with its selection never lets its enable flop clear, so clk_out
       freezes and no acknowledge comes; power-down hangs the same way.
     - Breaks glitch_free and power-down
     - Start a post-divider before selecting it and stop it only after its acknowledge is low, on power-
       down and reset too; rst_n clears the multiplexer's enable flops.
     - Logic bench cases output_select, power_down and reset_divided; the modes bench on transistors.
     - The logic bench cases pass (model, tt). Open: the modes bench is not built.
   * - R6
     - The search could keep a band that leaves the target at its tracking end, so the tracking search ends
       one-sided and sets cal_fail though the next band fits, or lock and loss of lock alternate.
     - Breaks lock rows
     - Keep the nearer of the two neighbouring bands, step the band when the tracking search ends one-sided
       or loss of lock fires at an end, cal_fail only at the bank's end, tracking span of about 2.5 coarse
       steps.
     - Logic bench cases tracking_end, drift_through_end, out_of_range and out_of_range_low; osc_overlap at
       every corner.
     - All four cases pass (model, tt); osc_overlap is met at every corner (schematic).
   * - R7
     - With the reference stopped in lock, the lock flag stays high while the oscillator free-runs, and
       leaving bypass waits for a reference edge that never comes.
     - Breaks the design
     - A watchdog on the divided clock clears lock four reference periods after the last reference edge,
       sets ref_lost and releases the multiplexer's reference input. The register port needs the reference.
     - Logic bench cases reference_stop_lock and reference_stop_bypass; a modes bench case with the
       reference stopped in bypass.
     - Both logic bench cases pass, lock clearing 4.04 periods after the last edge (model, tt). Open: the
       modes bench.
   * - S1
     - After restart calibration the first divided edge can still be 156 ps off, which over a k = 8 probe
       reads as 6.2 MHz, so the search can end 5 MHz off and acquisition takes about 20 us.
     - Breaks lock_time
     - k = 50 for every tracking step, and a lock bench over target codes and starting phases.
     - The model bench's lock from reset over three target codes and four oscillator phases; lock_time at
       every corner.
     - k = 50 at every tracking step is in pll_ctrl. The model bench's figures are in the README.
   * - S2
     - In lock, a COARSE override one code away slips 55 ps per reference cycle while neither loss
       condition fires, so lock stays high with the output 0.55% off.
     - Breaks the lock flag
     - While locked, compare the running counts of divided and reference edges, and treat a change in their
       difference as loss of lock.
     - Logic bench case coarse_override.
     - Passes: lol set 0.89 us after the override (model, tt).
   * - S3
     - Judged against one threshold set by the 3.2 GHz output (141 ps), a 300 ps runt in a change from 0.4
       GHz to the reference passes, though it is a glitch for logic timed at 0.4 GHz.
     - Hides glitches
     - Judge each change against 90% of the shorter half period of the two clocks involved, or of the
       running clock for off.
     - The modes bench, and a test of its measurement with a 300 ps pulse in a 0.4 GHz to bypass change.
     - Open: the modes bench is not built. The multiplexer's block bench judges each change this way, and
       tests/test_mux.py checks the measurement with a 300 ps pulse in both directions.
   * - A1
     - The ten-cycle run started 15 ps early with the oscillator half a unit off its fit shows a correction
       decided by the misfit, not by the loop.
     - A correct loop fails, a dead one passes
     - Preset the proportional term to the late decision and judge the change of the divided period after
       the first correction; the fit and the decks take the same maximum step.
     - lock_sign_typical and lock_sign_corners (whole.step_ps).
     - The whole bench presets the proportional term, takes the fit and the deck at one step, and reads the
       change against a twin forked from the same paused run. On the schematic step_ps was 0.541, 0.624 and
       0.526 ps at tt, ss_hot and ff_cold (CI run of commit 7fc5cc9), and 0.513, 0.660 and 0.644 ps on the
       extracted core (.ci/run on a fresh clone of commit 19aa5d7).
   * - A2
     - The settling run and the model share the oscillator, divider and logic, so the agreement row was met
       by construction.
     - A binding row met by construction
     - Add agreement_step: the model started in the ten-cycle run's state against the transistors alone.
     - agreement and agreement_step at every corner.
     - agreement is 4.7, 2.3 and 6.0% at tt, ss_hot and ff_cold (.ci/run on commits 7b24a9b and 19aa5d7, extracted fit).
       agreement_step was 3.4, 8.6 and 6.6% on the schematic (CI run of commit 7fc5cc9), and 2.1, 3.9 and 2.1%
       on the extracted core (.ci/run on a fresh clone of commit 19aa5d7).
   * - A3
     - The loop bench as one serial chain of fit, settling run, ten cycles and model takes about 35 minutes
       a corner.
     - CI misses its aim
     - The ten-cycle run is a bench of its own (whole) that finds the detector's threshold itself.
     - The CI time in the README.
     - whole runs beside loop at every corner; the CI time is in the README.
   * - A4
     - A first divider stage that fails to toggle leaves no divided period, and a count row that counts
       wrong periods reads 0.
     - A dead divider passes
     - The figure is ten less the periods that count exactly 32.
     - lock_count_typical and lock_count_corners (whole.count_errors), and tests/test_loop.py.
     - count_errors counts a missing period as an error (tested); the figures are in the README.
   * - A5
     - Nothing could load the loop's state for the two runs, and a start from reset would take about 40 h a
       corner on transistors.
     - Blocks the ten-cycle run
     - pll_ctrl keeps a test load of codes, integrator fraction, modulator state, proportional term, gear,
       lock flag and divider preset, inactive in the product.
     - The logic bench (cases that start in lock) and the Icarus reset test.
     - The settling, ten-cycle and logic runs start from the test load; the reset test finds no unknown
       output after a normal start or a test load.
   * - B1
     - At the detector jitter the noise budget finds (0.5 to 0.7 ps), a full-period proportional half-unit
       with two cycles of latency puts the tracking gear at 14.5 to 17.1 MHz.
     - Breaks the bandwidth rows
     - A direct proportional path, windowed to the last 8 oscillator cycles of each divided period, with the
       step set from the corners' jitter.
     - bw_tracking, bw_acquisition, bw_tracking_check, bw_acquisition_check and lock_sign at every corner.
     - Built: propwin switches pairs of proportional units from the detector's decision for the last 8 cycles of
       each divided period, and the logic sets 1.625 to 2 pairs in the tracking gear and 4 in the acquisition gear.
       By hand on the extracted core (model): bw_tracking 2.55, 2.39 and 2.04 MHz and bw_acquisition 6.67, 6.23 and
       5.35 MHz at tt, ss_hot and ff_cold, checks 1.19, 0.97, 1.02 and 1.08, 0.90, 0.84 (runs s8/model/tt7,
       ss_hot7, ff_cold7). The README gives the sign-off run.
   * - B2
     - The oscillator's phase at each release of the divider is new, so no whole-cycle preset brings every
       restart's first edge within half a cycle; five sweep cases read 183 to 235 ps against 156 ps.
     - The plan's target is out of reach
     - Calibration leaves the edge within one cycle and acquisition pulls in the rest; the half-cycle target
       is judged as its own row, restart_edge.
     - restart_edge and lock_time.
     - The logic bench prints restart_edge_ps and no longer counts it among its failures. It reads 234.6 ps
       (model, tt), unmet, with three recorded attempts under doc/attempts/restart_edge/. logic_failures is
       0, and the planted probe comparison is caught.
   * - B3
     - A relock starts the band search with the output still selected, so the searching oscillator reaches
       clk_out.
     - Breaks the output during relock
     - Relock, lock lost and reference lost turn the output off, or to the reference in bypass, until lock.
     - A mode-order check in the logic bench's relock case.
     - Open: not built.
   * - B4
     - The watchdog is clocked by the divided clock, which stops while the divider is held, so a stopped
       reference in FAILED with bypass selected never sets ref_lost.
     - A hang in bypass, and lock_time
     - A watchdog clock that runs while the divider is held, and a reference gap restarts any search.
     - Logic bench cases with the reference stopped in FAILED and during the band search.
     - Open: not built.
   * - B5
     - The case named for the tracking end locks at code 137 and never reaches the band step after a
       one-sided tracking search.
     - R6's rule is untested
     - A case that forces a one-sided end.
     - That case in the logic bench.
     - Open: not built.
   * - B6
     - The swing follows an uncompensated tail, 0.46 to 1.55 V over corners and crossings, so the buffer
       stops at ss, -40 C, 1.71 V and the first divider stage fails at ss with low passives.
     - The PLL fails at a legal operating point
     - A tail reference that holds the swing over temperature, an amplitude search on a 4-bit scale, and a
       filtered tail gate.
     - The osc bench's swing at every corner, and the crossings as rows.
     - Open: the tail reference holds the swing at one code within 3% from -40 to 125 C at tt, ss and ff
       (runs bias/quick/fin1_*, extracted core); the 4-bit scale and the crossings as rows are not built.
   * - B7
     - The buffer's tail is in triode and its pair biased from VDDA, so clk_hs moves -19 to -62 ps/V; its
       driver halves switch at unrelated thresholds, so clk_out's duty is 55.5 to 63.1%.
     - Breaks supply_spur and duty
     - A saturated tail biased from ground, one stage driving both driver gates, a filtered local rail.
     - The supply and duty benches in sign-off, and the outbuf bench.
     - Open: the buffer with the tail and pair biased from ground, one pre-driver for the clk_hs driver and a
       100 ohm, 260 pF filtered rail is in the product, and the supply and duty benches are in sign-off. By
       hand it met supply_tie (1.55, 1.84 and 1.09 ps) and supply_spur (-47.2, -45.3 and -47.1 dBc) at tt,
       ss_hot and ff_cold (runs supply/final_*, extracted core), but it still moves clk_hs by up to -46.4 ps/V
       at 20 MHz at ss_hot (supply/outbuf20_ss_hot), and duty is missed at every corner, 42.1 to 56.1% over
       the samples (duty/final_*), because clk_hs swings only to the filtered rail and the multiplexer's
       3.2 GHz path gains duty error and mismatch (doc/failures.rst).
   * - B8
     - Every corner and crossing sets VDDD equal to VDDA, though each moves 5% on its own.
     - Duty and timing unverified at a legal point
     - The crossings add the two supplies 0.18 V apart in both directions.
     - The crossing runs and their rows.
     - Open: not run.
   * - B9
     - The benches cost about 12,000 s of CPU a corner on the schematic and CI took 6,990 of its 7,200 s, so
       the extracted core, the supply and duty benches, power and modes could not join.
     - Blocks the rows that need the extracted core, and the landing
     - Static units merged on the extracted netlist, one oscillator characterisation a bench, fixed-code
       decks loaded by the receivers' input stages, lock runs stopped at lock, a fine step only around the
       reference edges.
     - CI's time and the CPU table in the README.
     - Built. Every bench that uses the oscillator simulates the extracted core, and the osc, loop and model
       benches fell to 282 to 929 s a corner and the ten-cycle run takes 2,192 to 3,147 s with its twin, and
       .ci/run on a fresh clone of commit 19aa5d7 passed in 46 minutes with both configurations (README).
   * - B10
     - Bench figures that could not fail or came from typed numbers: the logic bench's analog parameters, a
       lock run that never locks printed as 16 us, a bandwidth check that only printed a note, a typed GEAR
       in the noise budget, a pending reason that named the wrong cause.
     - Figures that don't measure what they claim
     - Parameters over the corners' spread with their runs named, a run that never locks is an error, the
       bandwidth checks are rows, GEAR from the RTL's reset, pending reasons true at the commit.
     - bw_tracking_check and bw_acquisition_check; the logic bench's cases; the model bench's exit status.
     - The model bench fails on a lock run that never locks, the noise budget reads GEAR from the RTL, the
       bandwidth checks are rows (listed in signoff/pending), and signoff/pending says what is true at this
       commit. Open: the logic bench's oscillator and detector parameters are still typed.
   * - B11
     - The ten-cycle run started 0.9 to 2.4 MHz off 3.2 GHz, so its phase error grew from 16 to 44 to 90 ps
       and at ss_hot the loop's own period change had the wrong sign before the twin's drift came off.
     - lock_sign rests on a cancellation
     - The starting code and fraction set from the deck's own frequency, so that the divided period starts
       within 0.3 ps of the reference period, printed as a figure.
     - whole.start_period_error_ps and lock_sign at every corner.
     - The ten-cycle run reads the deck's own frequency in a warm-up and loads the start code and fraction
       from it. The start period error is +0.16, -0.48 and -0.12 ps at tt, ss_hot and ff_cold, and the phase
       error moves from about 16.5 ps to 10.1, 15.0 and 11.8 ps over the ten cycles (.ci/run on a fresh clone
       of commit 19aa5d7, extracted). Open: ss_hot misses the 0.3 ps after three start rules, because the
       deck's frequency moves by about half a unit after the second reset (doc/failures.rst).
   * - C1
     - The acquisition gear at two windowed steps and shift 5 needs 7 to 27 us to pull in what the searches
       leave.
     - Breaks lock_time
     - A slew term in the acquisition gear, and the integrator started from the tracking search's code.
     - lock_time at every corner over three target codes and four starting phases.
     - Built, changed: the slew as reviewed (8 units on six agreeing decisions) cycled at the logic's two-edge
       latency, so the slew starts on the twelfth agreeing decision and waits 64 edges after each episode, and
       the gear shifts only after two balanced windows in a row without a slew; with that rule the slew is
       4 units of the doubled tracking unit (GEAR 0x5e) and the model's slowest lock is 11.17, 11.69 and
       12.77 us at tt, ss_hot and ff_cold (runs integ/model3_*, extracted core; doc/failures.rst). Before, at
       4 units of the earlier unit and a one-window
       shift: lock_us 12.23, 11.71 and 14.07
       us by hand (s8/model/tt7, ss_hot7, ff_cold7); every logic bench case locks in 9.3 to 14.0 us
       (s8/slew/logic4a).
   * - C2
     - At ff_cold's fitted half-unit two windowed steps give 0.185 to 0.198 ps against 0.2 ps, and the twin
       latches the logic but not the retimed decision.
     - Breaks lock_sign or bw_tracking
     - The smallest setting sized from the lowest kprop, settings 10% apart, and the twin holds the retimed
       decision.
     - lock_sign and bw_tracking at every corner.
     - Built: settings of 1.625, 1.75, 1.875 and 2 pairs (7 to 8% apart), the smallest giving 0.203 ps for two
       steps at ff_cold's kprop; the reset is 1.875 pairs, because at 1.75 pairs the ten-cycle run read 0.191 ps
       at ff_cold (s8/loop/whole3_ff_cold; doc/failures.rst). At 1.875 pairs the ten-cycle run printed step_ps
       0.248, 0.248 and 0.222 ps and bw_tracking read 2.55, 2.39 and 2.04 MHz in the .ci/run of commit a50868b,
       where the bench then aborted at exit at tt and ss_hot (since mended, doc/failures.rst). The twin holds the detector's decision into propwin; the logic runs on in both, since
       holding its outputs stopped the integral modulator's carries.
   * - C3
     - Sigma was the old loop's; at a 2 MHz loop it is 0.43 ps at tt and 0.86 ps at ss_hot, so no fixed step
       holds bw_tracking everywhere.
     - Breaks bw_tracking
     - Sigma solved at the new loop, the reference's jitter an assumed input, the tail gate filtered.
     - bw_tracking and bw_tracking_check at every corner.
     - Sigma is solved at the new loop with the reference floor as an assumed input, whose allowed move the budget
       prints; sigma by hand is 0.67, 0.97 and 0.85 ps before the tail filter and 0.67, 0.79 and 0.77 ps after it
       (s8/model/tt3, ss_hot4, ff_cold3 and tt7, ss_hot7, ff_cold7).
       The tail gate is filtered at 101 kHz: noise decks read at 1 MHz give -124.8 against -115.4 dBc/Hz at tt and
       -116.8 against -97.1 at ss_hot (s8/tail/hand_*, extracted), but the budget reads its flicker at 100 kHz and
       moves less (doc/failures.rst).
   * - C4
     - A 12-cycle window decoded from the third to fifth stages carries the old decision above 53% reference
       duty and leaves a runt.
     - A step that depends on the reference duty
     - The last 8 cycles, decoded from the last two stages, opening 7.5 ns after the divided edge.
     - The whole bench at 45% and 55% reference duty, and propwin's own bench.
     - Built: the window is decoded from q4 and fb, opens 7.54 to 7.58 ns after the divided edge, and early has
       settled 1.27 ns before it at 55% duty at ss_hot, with no runt on any line (bench/propwin.py at 45% and 55%,
       runs s8/propwin/tt, ss_hot and ff_cold, schematic). The whole bench runs its loop at 55% duty, the late
       case, and not at 45%.
   * - C5
     - At ss the same amplitude code gives 3.92 mA cold and 7.58 mA hot, so a code found at one end fails at
       the other.
     - Breaks the output path at the temperature ends
     - A tail reference that rises with temperature, the amplitude search after the band choice and at
       every relock.
     - A row that finds the code at one temperature end and runs it at the other, at ss and ff.
     - Open: the tail at one code now rises only 1.06 to 1.16 times from -40 to 125 C (runs bias/quick/fin1_*);
       the amplitude code reaches no circuit and the row is not built.
   * - D1
     - The tail gate's filter (331 kohm, 3.2 pF, 1.58 us) is bypassed only for about 0.2 us after enable, so a
       250 ns amplitude step moves the tail 15% of the way and a binary search ends at code 0 or 15.
     - A wrong swing after every search, and lock_time
     - The logic holds the bypass on for the first reference cycles of each step through an active-low settle
       line into the bias; ampdet's hold node discharges within a step.
     - The amplitude search's logic case, and a transistor run of the bias, oscillator and ampdet through a
       search at ss and ff.
     - Open: the logic's settle_n is low for the first 5 of each step's 15 cycles and passes the logic bench
       (run integ4/logic, model). The bias's settle_n and scale were built and withdrawn (doc/failures.rst), so
       settle_n reaches no circuit, and the transistor run through a search is not built.
   * - D2
     - The model's slowest lock from reset is 14.07 us at ff_cold without an amplitude search, and four 250 ns
       steps after the band choice put it at 15.07 us.
     - Breaks lock_time
     - The search runs inside the start wait with the bypass held, at the coarse code with the least swing,
       and again at every relock.
     - lock_time at every corner with the search in the logic and its time in the model.
     - Built in the logic: the search runs in cycles 40 to 100 of the start wait at coarse 31 and again at
       every relock and loss of lock at the current band. Its first version moved the model's slowest lock at
       ff_cold to 15.43 us (run integ3/model_ff_cold); with the tracking search's probes at 64 edges and the
       gear shift on two windows, the slowest lock meets lock_time at every corner (C1; search in the logic
       against ampdet's model). Open: the model's oscillator does not carry the code's effect on frequency, and
       no bias scale takes the code.
   * - D3
     - A code found at 0.8 V at one temperature end runs at 0.68 V at the other, below the first divider
       stage's 0.7 V at 4.3 GHz.
     - The divider fails at a temperature end
     - A target of at least 0.85 V plus ampdet's offset, scale steps near 10%, and the largest code checked
       against 1.95 V across any device.
     - The swing row that finds the code at one temperature end and runs it at the other.
     - Open: not built.
   * - D4
     - outbuf has no enable, so in power-down its replica carries about 90 uA, the converters sit at their
       trip point and clk_hs and clk_fb rest at no defined level.
     - Power-down current, and undefined clocks into the dividers
     - An enable from the oscillator's enable that stops the replica, pulls the bias lines to their rails and
       holds both outputs low.
     - The power bench's power-down current, and the modes bench's power-down and power-up.
     - Open: the buffer's enable is built and draws 3.80, 3.50 and 4.53 uA in power-down at tt, ss_hot and
       ff_cold with both clocks held low (runs stall/outbuf_*, outbuf bench by hand). The power and modes
       benches are not built.
   * - D5
     - The restart records and the plan said that a release synchronous to the oscillator would meet half a
       cycle, but the oscillator's phase at each release is new, so the window stays one cycle wide.
     - A wrong claim in the records
     - The records say that only a delay of the release finer than one cycle could meet half a cycle.
     - restart_edge, printed unmet.
     - Done: the three records under doc/attempts/restart_edge/ and doc/failures.rst say so, and the limits
       record restart_edge as out of reach with them.
   * - E1
     - At ff a lock made at -40 C drifts 35 MHz by 125 C, past the 21 MHz of tracking left.
     - Breaks lock
     - Swing held over temperature; tracking unit doubled.
     - drift_heating, drift_cooling, drift_ramp.
     - Met at every corner (runs integ/drift_*; .ci/run of b944730).

The CPU time of the transistor closed loop could not be decided in the first review. It has been measured
since, and the README gives the figures with the runs that made them.
