Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete cases
through it by hand and with small step models; no circuit was simulated in the review. A second
reading of the plan and the specification added cases S1 to S3, and a review of the amended plan after
the first closed loop added A1 to A5. The plan was fixed for every case below. A case is *open* until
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
     - restart_latency passes (first edge +38.7 ps, lock at 9.33 us, model, tt). Open: in five sweep cases
       the first divided edge is 183 to 235 ps from its reference edge against half an oscillator cycle.
       With one-cycle preset steps and sign-only decisions up to one cycle remains, so the half-cycle target
       needs finer restart steps, a change for a new review (doc/failures.rst).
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
     - The whole bench presets the proportional term, uses a 6.2 ps step in the fit and the deck, and reads
       the change against a twin run whose bank controls are held, since the transistor oscillator still
       drifts after its start. step_ps is 0.541, 0.624 and 0.526 ps at tt, ss_hot and ff_cold (schematic, last
       CI run; README). With the coarse bank's per-plate bias the twin's drift is a fraction of what it was.
   * - A2
     - The settling run and the model share the oscillator, divider and logic, so the agreement row was met
       by construction.
     - A binding row met by construction
     - Add agreement_step: the model started in the ten-cycle run's state against the transistors alone.
     - agreement and agreement_step at every corner.
     - agreement is 4.4, 2.1 and 4.1% and agreement_step 3.4, 8.6 and 6.6% at tt, ss_hot and ff_cold (last
       CI run; README).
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

The CPU time of the transistor closed loop could not be decided in the first review. It has been measured
since, and the README gives the figures with the runs that made them.
