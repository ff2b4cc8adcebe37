Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete cases
through it by hand and with small step models; no circuit was simulated in the review. A second
reading of the plan and the specification added cases S1 to S3. The plan was fixed for every case
below. A case is *open* until the test or run in its last column exists and passes; the state
column says what has been run so far.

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
     - A coarse probe that reads the detector once sees phase modulo one divided period, so at tt
       with the tracking code at mid a band 4% fast reads slow and the search ends 255 MHz off.
     - Breaks lock
     - Each probe counts divided edges from the restart to the k-th reference edge; the count
       decides and the detector breaks a tie.
     - Logic bench cases with the target near code 2 and near code 29; lock_time at every corner.
     - Open: the band search is not built yet.
   * - R2
     - A restart that reaches the divider up to 1 ns late biases the tracking probes (12.6 MHz off at
       ss_hot) and starts acquisition 1 ns off, so lock takes 16 to 17.6 us.
     - Breaks lock_time
     - The divider restarts to a preset that is calibrated after the coarse search to within half an
       oscillator cycle; acquisition restarts with it.
     - The model's divider carries the measured restart latency; a logic bench case with 1 ns of
       latency; lock_time at every corner.
     - Open: the divider restarts to a preset (div2); calibration, model and logic bench are not
       built yet.
   * - R3
     - A 3 mA tail gives 0.38 V of differential swing into 200 ohm, not 0.8 V, so the buffer's slope
       is 2.6 times low and the first divider stage may not toggle at ss_hot.
     - Breaks the design
     - 6 to 8 mA of tail; the oscillator takes 13 mW of the power budget.
     - The osc bench prints swing and tail current at every corner; the power row; the first
       divider stage's toggle test at ss_hot.
     - Partly run: the osc bench gives 0.93, 0.92 and 0.96 V peak with 6.8, 8.0 and 6.1 mA at tt,
       ss_hot and ff_cold, and the first divider stage toggles at 4.3 GHz at ss_hot from a 0.8 V
       swing (schematic). The power row is not measured yet.
   * - R4
     - With 0.4 ps steps and two cycles of latency the tracking gear sat at 3.6 MHz and the
       acquisition gear was a 3.4 ps rms limit cycle with negative phase margin.
     - Breaks the bandwidth rows
     - One cycle of latency, half-size proportional units, gains from the noise budget's detector
       jitter.
     - bw_tracking and bw_acquisition at every corner; the agreement row.
     - Open: one cycle of latency is in pll_ctrl, and the behavioural loop settles in both gears; the
       model and its bandwidth figures are not built yet.
   * - R5
     - A post-divider stopped together with its selection never lets its enable flop clear, so
       clk_out freezes and no acknowledge comes; power-down hangs the same way.
     - Breaks glitch_free and power-down
     - Start a post-divider before selecting it and stop it only after its acknowledge is low, on
       power-down and reset too; rst_n clears the multiplexer's enable flops.
     - The modes bench with every select change both ways, power-down from each output and reset
       with a divided output selected.
     - Open: the multiplexer and post-dividers exist as transistors; the mode control and the modes
       bench are not built yet.
   * - R6
     - The search could keep a band that leaves the target at its tracking end, so the tracking search
       ends one-sided and sets cal_fail though the next band fits, or lock and loss of lock alternate.
     - Breaks lock rows
     - Keep the nearer of the two neighbouring bands, step the band when the tracking search ends
       one-sided or loss of lock fires at an end, cal_fail only at the bank's end, tracking span of
       about 2.5 coarse steps.
     - Logic bench cases at a band's tracking end, with slow drift, and with the target outside the
       coarse range; osc_overlap at every corner.
     - Open: the sequencer and the code sweep of the osc bench are not built yet.
   * - R7
     - With the reference stopped in lock, the lock flag stays high while the oscillator free-runs, and
       leaving bypass waits for a reference edge that never comes.
     - Breaks the design
     - A watchdog on the divided clock clears lock after four missing reference edges, sets ref_lost
       and releases the multiplexer's reference input. The datasheet states that the register port
       needs the reference.
     - A logic bench case that stops the reference in lock and in bypass; a modes bench case with
       the reference stopped in bypass.
     - Open: the watchdog is not built yet.
   * - S1
     - After restart calibration the first divided edge can still be 156 ps off, which over a k = 8
       probe reads as 6.2 MHz. With the right code 29 units below mid, a wrong first decision cannot
       be undone, the search ends 5 MHz off and acquisition then takes about 20 us.
     - Breaks lock_time
     - Use k = 50 for every tracking step (about 2 us more, 13.2 us in all), and sweep the target
       code and the oscillator's starting phase in the lock bench.
     - The model's lock bench over target codes and starting phases; lock_time at every corner.
     - Open: the tracking search is not built yet; the rule stands in its description.
   * - S2
     - In lock, a COARSE override one code away slips 55 ps per reference cycle, the detector changes
       side every 91 cycles and the tracking code stays clear of its ends, so neither loss condition
       fires and lock stays high with the output 0.55% off frequency.
     - Breaks the lock flag
     - While locked, compare the running counts of divided and reference edges, and treat a change
       in their difference as loss of lock.
     - A logic bench case with the override in lock.
     - Open: the edge-count comparison belongs to the watchdog, which is not built yet.
   * - S3
     - Judged against one threshold set by the 3.2 GHz output (141 ps), a 300 ps runt in a change
       from 0.4 GHz to the reference passes, though it is a glitch for logic timed at 0.4 GHz.
     - Hides glitches
     - Judge each change against 90% of the shorter half period of the two clocks involved, or of
       the running clock for off.
     - The modes bench, and a test of its measurement with a 300 ps pulse in a 0.4 GHz to bypass
       change.
     - Open: the modes bench is not built yet. The multiplexer's block bench already judges each
       change this way, and tests/test_mux.py checks that measurement with a 300 ps pulse in a 0.4 GHz
       to bypass change, in both directions.

The CPU time of the transistor closed loop could not be decided in the review. It has been measured
since, and the README gives the figure with the run that made it.
