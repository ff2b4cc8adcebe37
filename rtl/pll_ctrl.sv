// Loop control, start-up sequencer, output multiplexer control and registers of the PLL.

module pll_ctrl (
    input  logic         ref_d,
    input  logic         fb,
    input  logic         rst_n,
    input  logic         early,          // detector decision of the previous edge
    input  logic [2:0]   addr,
    input  logic [7:0]   wdata,
    input  logic         wr,
    output logic [7:0]   rdata,
    input  logic [4:0]   ack,            // multiplexer enables, sampled on the falling reference edge
    output logic [2:0]   sel,
    output logic         off,
    output logic         mux_rst_n,
    output logic [2:0]   pden,
    output logic         en_osc,
    output logic [3:0]   amp,            // tail current scale, about 10% a step
    output logic         settle_n,       // holds the tail filter's bypass on while low
    input  logic         amp_high,       // swing above the detector's trip, settled at each rising edge
    output logic [4:0]   coarse,
    output logic [255:0] track,
    output logic [3:0]   prop_en,        // proportional pairs enabled in the coming window
    output logic         div_rst,
    output logic [4:0]   div_pre,
    output logic         lock,
    output logic [3:0]   status,         // gear, ref_lost, cal_fail, lol
    input  logic         test_load,
    input  logic [4:0]   test_coarse,
    input  logic [8:0]   test_track,
    input  logic [11:0]  test_fraction,
    input  logic [11:0]  test_residue,
    input  logic         test_gear,
    input  logic         test_lock,
    input  logic [4:0]   test_div
);

    localparam int UNITS = 256;
    localparam int FRACTION = 12;
    localparam int EDGE_MARGIN = 8;
    localparam int ONE_SIDED = 256;
    localparam logic [20:0] FULL_SCALE = 21'(UNITS) << FRACTION;
    localparam logic [3:0] ACQUISITION_PAIRS = 4'b1111;
    localparam logic [8:0] SLEW_RUN = 9'd12;        // agreeing decisions before the slew term
    localparam logic [5:0] SLEW_HOLDOFF = 6'd63;    // edges after a slew before the next may start
    localparam logic [8:0] TRACK_MID = 9'd128;
    localparam logic [4:0] BAND_MID = 5'd16;
    localparam logic [4:0] PRESET_START = 5'd28;   // restart preset before calibration
    localparam logic [6:0] START_CYCLES = 7'd100;   // bias and oscillator start, 1 us
    localparam logic [3:0] AMP_START = 4'd7;        // reset code, the search's first trial
    localparam logic [4:0] AMP_BAND = 5'd31;        // every coarse plate on, the least swing
    localparam logic [3:0] AMP_STEP = 4'd15;        // reference cycles an amplitude step
    localparam logic [2:0] AMP_SETTLE = 3'd5;       // cycles of each step with the filter bypassed
    localparam logic [6:0] AMP_FIRST = START_CYCLES - 7'd4 * 7'(AMP_STEP);
    localparam logic [6:0] BAND_PROBE = 7'd40;
    // The first divided edge of a tracking probe lies anywhere in about one oscillator cycle,
    // so a probe of 64 edges misreads a code within about five units of the target whatever its
    // trial. The search steps 32 units either way from mid and halves its step down to one unit,
    // six probes that reach 63 units either side, over half a coarse step.
    localparam logic [6:0] TRACK_PROBE = 7'd64;
    localparam logic [7:0] TRACK_FIRST = 8'h40;     // first trial of the tracking search, twice its step
    localparam logic [7:0] TRACK_LAST = 8'h02;      // last trial of the tracking search
    localparam logic [6:0] RESTART_PROBE = 7'd1;
    localparam logic [1:0] WATCH_LIMIT = 2'd3;

    // Sequencer phases
    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] START = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] RESTART = 3'd3;
    localparam logic [2:0] CHOOSE = 3'd4;
    localparam logic [2:0] SEARCH = 3'd5;
    localparam logic [2:0] LOOP = 3'd6;
    localparam logic [2:0] FAILED = 3'd7;

    // Multiplexer control states
    localparam logic [1:0] MUX_IDLE = 2'd0;
    localparam logic [1:0] MUX_START = 2'd1;
    localparam logic [1:0] MUX_ON = 2'd2;
    localparam logic [1:0] MUX_RELEASE = 2'd3;
    localparam logic [2:0] INPUT_REF = 3'd4;

    function automatic logic [UNITS-1:0] track_thermometer(input logic [8:0] count);
        logic [UNITS-1:0] bits;
        for (int i = 0; i < UNITS; i++) bits[i] = 9'(i) < count;
        return bits;
    endfunction

    function automatic logic [6:0] gray_to_binary(input logic [6:0] gray);
        logic [6:0] binary;
        binary[6] = gray[6];
        for (int i = 5; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // Post-dividers a multiplexer input needs: d2 runs for d4 and d8 too.
    function automatic logic [2:0] dividers_for(input logic [2:0] input_select);
        case (input_select)
            3'd1: return 3'b001;
            3'd2: return 3'b011;
            3'd3: return 3'b111;
            default: return 3'b000;
        endcase
    endfunction

    // RESET

    // The logic leaves reset on the first reference edge after rst_n rises. With
    // test_load high that edge takes the test values and releases the divider.
    logic in_reset;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) in_reset <= 1'b1;
        else in_reset <= 1'b0;
    end

    // REGISTERS

    logic [7:0] gear_setting, lock_setting;
    logic       enable, bypass, relock;
    logic [1:0] out_sel;
    logic [4:0] override_code;
    logic       override;
    logic [3:0] amp_override_code;
    logic       amp_override;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            bypass <= 1'b0;
            out_sel <= 2'd0;
            relock <= 1'b0;
            gear_setting <= 8'h5e;
            lock_setting <= 8'h03;
            override_code <= BAND_MID;
            override <= 1'b0;
            amp_override_code <= AMP_START;
            amp_override <= 1'b0;
        end else begin
            relock <= wr && addr == 3'd0 && wdata[4];
            if (wr) begin
                case (addr)
                    3'd0: {out_sel, bypass, enable} <= wdata[3:0];
                    3'd1: gear_setting <= wdata;
                    3'd2: lock_setting <= wdata;
                    3'd4: {override, override_code} <= wdata[5:0];
                    3'd7: {amp_override, amp_override_code} <= wdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // DIVIDED EDGE COUNTERS

    // Both counters run on fb. The probe count is cleared by div_rst itself and stops at
    // its top, so it never wraps. Its clear is released about a nanosecond before the
    // divider restarts, while fb is still static. The slip count wraps and only its steps
    // matter. Each leaves as a registered Gray code, so a sample taken during an increment
    // is either the old or the new count.
    logic       restart;
    logic [6:0] probe_binary, probe_gray;
    logic [2:0] slip_binary, slip_gray;

    always_ff @(posedge fb or posedge restart) begin
        if (restart) begin
            probe_binary <= '0;
            probe_gray <= '0;
        end else if (probe_binary != 7'h7f) begin
            probe_binary <= probe_binary + 7'd1;
            probe_gray <= (probe_binary + 7'd1) ^ ((probe_binary + 7'd1) >> 1);
        end
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            slip_binary <= '0;
            slip_gray <= '0;
        end else begin
            slip_binary <= slip_binary + 3'd1;
            slip_gray <= (slip_binary + 3'd1) ^ ((slip_binary + 3'd1) >> 1);
        end
    end

    // The counts are sampled on the falling reference edge, half a period from the
    // divided edges of a locked loop, and pass a second flop on the rising edge. A probe
    // that ends at reference edge k thus reads the divided edges before edge k + 1/2.
    logic [6:0] probe_sample, probe_synced;
    logic [2:0] slip_sample, slip_synced;

    always_ff @(negedge ref_d) begin
        probe_sample <= probe_gray;
        slip_sample <= slip_gray;
    end

    always_ff @(posedge ref_d) begin
        probe_synced <= probe_sample;
        slip_synced <= slip_sample;
    end

    // REFERENCE WATCHDOG

    // The Gray count of reference edges is sampled on the falling fb edge, half a period from
    // the reference edges in lock, which leaves that flop half a period to settle. The alarm
    // needs three rising fb edges with no new count after the one that saw the last reference
    // edge, four reference periods in lock. A running reference leaves at most two such edges
    // while fb stays below 200 MHz. The alarm clears lock and releases a selected reference at
    // once, and falls only after the reference logic has answered it.
    logic [1:0] reference_gray, watch_sample, watch_last;
    logic [1:0] watch_count, watch_next;
    logic       alarm, alarm_answer, answer_first, answer_second;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) reference_gray <= '0;
        else reference_gray <= {reference_gray[0], !reference_gray[1]};
    end

    assign watch_next = (watch_sample != watch_last) ? 2'd0 :
                        (watch_count == WATCH_LIMIT) ? watch_count : watch_count + 2'd1;

    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) watch_sample <= '0;
        else watch_sample <= reference_gray;
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            watch_last <= '0;
            watch_count <= '0;
            answer_first <= 1'b0;
            answer_second <= 1'b0;
            alarm <= 1'b0;
        end else begin
            watch_last <= watch_sample;
            watch_count <= watch_next;
            answer_first <= alarm_answer;
            answer_second <= answer_first;
            if (watch_next == WATCH_LIMIT) alarm <= 1'b1;
            else if (watch_next == 2'd0 && answer_second) alarm <= 1'b0;
        end
    end

    logic alarm_first, alarm_seen, alarm_event;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            alarm_first <= 1'b0;
            alarm_seen <= 1'b0;
            alarm_answer <= 1'b0;
        end else begin
            alarm_first <= alarm;
            alarm_seen <= alarm_first;
            alarm_answer <= alarm_seen;
        end
    end

    assign alarm_event = alarm_seen && !alarm_answer;

    // GEARS

    // GEAR fields: [1:0] tracking step setting, [3:2] tracking integral shift above 7,
    // [5:4] acquisition integral shift above 5, [7:6] slew in steps of 4 units.
    logic       gear;
    logic [3:0] ki_shift;      // integral step is 2^-ki_shift units
    logic [3:0] step_rate;     // eighths of a second pair in the tracking gear
    logic [8:0] slew_units;

    assign ki_shift = gear ? 4'd5 + 4'(gear_setting[5:4]) : 4'd7 + 4'(gear_setting[3:2]);
    assign step_rate = 4'd5 + 4'(gear_setting[1:0]);
    assign slew_units = {5'd0, gear_setting[7:6], 2'd0};

    // INTEGRAL PATH

    logic [20:0] integral, integral_next, step;
    logic [21:0] raised;
    logic [11:0] residue, residue_next;
    logic        carry;
    logic [8:0]  units_next;

    assign step = 21'(1) << (5'(FRACTION) - 5'(ki_shift));
    assign raised = {1'b0, integral} + {1'b0, step};

    // Early means the divided clock leads, so capacitance is added.
    assign integral_next = early ? ((raised > {1'b0, FULL_SCALE}) ? FULL_SCALE : raised[20:0]) :
                                   ((integral < step) ? '0 : integral - step);

    // A full-scale integral has no fraction, so the carry never takes the code past the bank.
    assign {carry, residue_next} = {1'b0, residue} + {1'b0, integral_next[FRACTION-1:0]};
    assign units_next = integral_next[20:FRACTION] + 9'(carry);

    // PROPORTIONAL PATH

    // The lines follow early inside the divider's window, so only the number of pairs is
    // set here. The tracking gear's step modulator enables a second pair on its carry. It
    // starts at half scale, so the pairs of the first N periods round N times the setting
    // instead of truncating it.
    localparam logic [2:0] STEP_START = 3'd4;
    logic [2:0] step_phase, step_phase_next;
    logic       second_pair;

    assign {second_pair, step_phase_next} = {1'b0, step_phase} + step_rate;

    // LOCK DETECTOR

    logic       running, running_next;   // filter running
    logic       window_seen;             // a whole window has passed since acquisition began
    logic       window_slewed;           // the slew term was on in this window
    logic       slew_ready, slewing;     // a run long enough for the slew term, and the term on from this edge

    // The window is 16 * (LOCKCFG[7:4] + 1) cycles and the threshold is LOCKCFG[3:0].
    logic [8:0] window_length, half_window;
    logic [7:0] cycle_count;
    logic [8:0] early_count, early_total;
    logic [8:0] change_count, change_total;
    logic [8:0] imbalance;
    logic       window_end, balanced, quiet;
    logic [1:0] balanced_windows, balanced_windows_next;
    logic       last_early;
    logic [8:0] run_length, run_next;
    logic       one_sided, near_end, near_low;
    logic [2:0] slip_offset, last_slip_offset;
    logic [2:0] reference_count;
    logic       slip, slip_armed;

    assign window_length = {1'b0, lock_setting[7:4], 4'd0} + 9'd16;
    assign half_window = window_length >> 1;
    assign window_end = {1'b0, cycle_count} == window_length - 9'd1;
    assign early_total = early_count + 9'(early);
    assign imbalance = (early_total > half_window) ? early_total - half_window : half_window - early_total;
    assign change_total = change_count + 9'(early != last_early);

    // A window in which the phase slews through zero can hold as many early as late
    // decisions, so a balanced window must also show the detector changing sides.
    assign balanced = imbalance <= 9'(lock_setting[3:0]) && change_total >= (window_length >> 3);

    assign run_next = (early != last_early || run_length == '0) ? 9'd1 :
                      (run_length == 9'(ONE_SIDED)) ? run_length : run_length + 9'd1;
    assign one_sided = run_next == 9'(ONE_SIDED);
    assign near_low = integral[20:FRACTION] <= 9'(EDGE_MARGIN);
    assign near_end = near_low || integral[20:FRACTION] >= 9'(UNITS - EDGE_MARGIN);

    // In the acquisition gear a window counts only once the first has passed, and only when the
    // slew term stayed off through it.
    assign quiet = balanced && (!gear || (window_seen && !(window_slewed || slew_ready)));

    always_comb begin
        balanced_windows_next = balanced_windows;
        if (window_end) begin
            if (!quiet) balanced_windows_next = 2'd0;
            else if (balanced_windows != 2'd2) balanced_windows_next = balanced_windows + 2'd1;
        end
    end

    // In lock every reference period holds one divided edge, so the difference of the
    // two running counts stays put. A step in it is a cycle slip. The count read on an
    // edge was sampled one and a half periods earlier, so the check waits one edge
    // after a restart before it is armed.
    assign slip_offset = {slip_synced[2], ^slip_synced[2:1], ^slip_synced} - reference_count;
    assign slip = slip_offset != last_slip_offset;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            reference_count <= '0;
            last_slip_offset <= '0;
            slip_armed <= 1'b0;
        end else begin
            reference_count <= reference_count + 3'd1;
            last_slip_offset <= slip_offset;
            slip_armed <= running;
        end
    end

    // SEQUENCER

    logic [2:0] phase, phase_next;
    logic [6:0] count, count_next;       // start-up wait, or reference edges into a probe
    logic       probing, probing_next;
    logic       restart_next;
    logic       tie, tie_next;           // decision on the probe's last edge
    logic [7:0] trial, trial_next;       // bit under trial in a binary search
    logic [1:0] tries, tries_next;       // tries of the preset above the calibration's result
    logic       calibrated;
    logic       osc_on, osc_on_next;
    logic       locked, locked_next;
    logic       lol, lol_set;
    logic       cal_fail, cal_fail_next;
    logic       ref_lost, ref_lost_set;
    logic       status_write;
    logic       ready, ready_next;       // locked once since power-up, so the output may be selected
    logic       gear_next;
    logic       filter_start;            // integrator loaded, lock detector cleared
    logic [4:0] band, band_next;
    logic [4:0] band_out, band_out_next;
    logic [8:0] code, code_next;
    logic [4:0] preset, preset_next;
    logic [4:0] restart_preset, restart_preset_next;
    logic       resume, resume_next;     // the amplitude search leads to the tracking search, not the band search
    logic       amp_begin;               // an amplitude search starts on this edge
    logic       amp_step;                // an amplitude step starts on this edge
    logic [3:0] amp_code, amp_code_next; // the search's code
    logic [3:0] amp_found, amp_found_next;
    logic [3:0] amp_bit, amp_bit_next;   // bit under trial
    logic [3:0] amp_wait, amp_wait_next; // edges left in the step
    logic [6:0] probe_length, probe_count;
    logic       probe_done, fast, loss;
    logic       osc_free;
    logic [1:0] mux_state;
    logic [4:0] ack_held;
    logic [2:0] pden_held, select;

    always_comb begin
        case (phase)
            RESTART: probe_length = RESTART_PROBE;
            SEARCH: probe_length = TRACK_PROBE;
            default: probe_length = BAND_PROBE;
        endcase
    end

    // A count above the probe length means the oscillator is fast and one below means
    // slow. Equal counts leave the last divided edge within half a period of the last
    // reference edge, where the detector's decision is the finer one.
    assign probe_count = gray_to_binary(probe_synced);
    assign probe_done = probing && count == probe_length + 7'd2;
    assign fast = probe_count > probe_length || (probe_count == probe_length && tie);

    // Loss of lock while the filter runs. Before lock the ends of the tracking range
    // restart the tracking search as well, so acquisition cannot strand at an end.
    assign loss = running && (near_end || (locked && (one_sided || (slip_armed && slip))));

    always_comb begin
        phase_next = phase;
        count_next = count;
        probing_next = probing;
        restart_next = restart;
        running_next = running;
        tie_next = tie;
        trial_next = trial;
        tries_next = tries;
        calibrated = 1'b0;
        osc_on_next = phase != OFF;
        locked_next = locked;
        lol_set = 1'b0;
        cal_fail_next = cal_fail;
        ref_lost_set = 1'b0;
        ready_next = ready;
        gear_next = gear;
        filter_start = 1'b0;
        band_next = band;
        band_out_next = band_out;
        code_next = code;
        preset_next = preset;
        restart_preset_next = restart_preset;
        resume_next = resume;
        amp_begin = 1'b0;
        amp_step = 1'b0;
        amp_code_next = amp_code;
        amp_found_next = amp_found;
        amp_bit_next = amp_bit;
        amp_wait_next = amp_wait;

        // Probe timing: the divider is held on the first edge, restarts on the next
        // one (R), and the result is read on edge R + k + 2.
        if (probing) begin
            count_next = count + 7'd1;
            if (count == 7'd0) restart_next = 1'b0;
            if (count == probe_length + 7'd1) tie_next = early;
            // The band comparison runs half the probe in each of the two bands.
            if (phase == CHOOSE && count == (BAND_PROBE >> 1)) band_out_next = band + 5'd1;
        end

        // After the test load's restart the divider is held one edge, and the first
        // decision after it was made with the divider still held, so it is skipped.
        if (phase == LOOP && !probing) begin
            restart_next = 1'b0;
            running_next = !restart;
        end

        // Gear shift and lock, each after two balanced windows in a row. The first window after
        // the search holds decisions taken where the last probe left the phase, so it never counts.
        // A window in which the slew term ran can balance its runs either side of the threshold
        // while the integrator is still a unit or more off, and so can a single window in which
        // the phase slews through zero. The tracking gear holds no more than half a unit of
        // frequency error, and its integrator takes about 1,000 cycles a unit, so a shift on
        // such a window cost up to 3 us before lock.
        if (running && !loss) begin
            if (gear) begin
                if (window_end && balanced_windows_next == 2'd2) gear_next = 1'b0;
            end else if (balanced_windows_next == 2'd2) begin
                locked_next = 1'b1;
                ready_next = 1'b1;
            end
        end

        case (phase)
            OFF: begin
                if (enable) begin
                    phase_next = START;
                    osc_on_next = 1'b1;
                    count_next = '0;
                    cal_fail_next = 1'b0;
                    resume_next = 1'b0;
                end
            end

            // The amplitude search takes the last four steps of the start wait. Each trial sets the
            // bits below the one under trial, and a swing below the trip keeps that bit, so the
            // search ends on the smallest code that reaches the trip. From reset it runs at the
            // coarse code with the least swing, and after a relock or loss of lock at the current band.
            START: begin
                count_next = count + 7'd1;
                if (count == AMP_FIRST - 7'd1) begin
                    amp_begin = 1'b1;
                    band_out_next = AMP_BAND;
                end else if (amp_bit != '0) begin
                    if (amp_wait != '0) begin
                        amp_wait_next = amp_wait - 4'd1;
                    end else begin
                        amp_found_next = amp_high ? amp_found : amp_found | amp_bit;
                        amp_bit_next = amp_bit >> 1;
                        amp_code_next = amp_bit[0] ? amp_found_next : amp_found_next | (amp_bit_next - 4'd1);
                        amp_wait_next = AMP_STEP - 4'd1;
                        amp_step = !amp_bit[0];
                    end
                end
                if (count == START_CYCLES - 7'd1) begin
                    if (resume) begin
                        phase_next = SEARCH;
                        code_next = TRACK_MID;
                        trial_next = TRACK_FIRST;
                    end else begin
                        phase_next = BAND;
                        band_next = BAND_MID;
                        code_next = TRACK_MID;
                        trial_next = 8'h10;
                    end
                end
            end

            BAND: begin
                if (probe_done) begin
                    band_next = (fast ? band : band & ~trial[4:0]) | (trial[4:0] >> 1);
                    trial_next = trial >> 1;
                    if (trial[0]) begin
                        phase_next = RESTART;
                        restart_preset_next = 5'h10;
                        trial_next = 8'h10;
                    end
                end
            end

            // A larger preset delays the first divided edge by whole oscillator cycles, so an early
            // edge keeps the bit. The release is asynchronous to the oscillator, so each restart
            // adds up to one cycle at random, and the one preset that reads either way can read
            // late. The binary search is therefore followed by up to four tries of the next preset,
            // which is kept if any try reads early.
            RESTART: begin
                if (probe_done && trial != 8'd0) begin
                    restart_preset_next = (fast ? restart_preset : restart_preset & ~trial[4:0]) | (trial[4:0] >> 1);
                    trial_next = trial >> 1;
                    if (trial[0]) begin
                        preset_next = fast ? restart_preset : restart_preset & ~trial[4:0];
                        restart_preset_next = preset_next + 5'd1;
                        tries_next = '0;
                        if (preset_next == 5'd31) calibrated = 1'b1;
                    end
                end else if (probe_done) begin
                    tries_next = tries + 2'd1;
                    if (fast) preset_next = restart_preset;
                    if (fast || tries == 2'd3) calibrated = 1'b1;
                end
                if (calibrated) begin
                    phase_next = (band == 5'd31) ? SEARCH : CHOOSE;
                    code_next = TRACK_MID;
                    trial_next = TRACK_FIRST;
                end
            end

            // The band search ends on the highest code that still read fast, so the target lies
            // between that band and the next code up. A probe spending half its time in each band
            // reads fast when their mean frequency is above the target, and then the next code up
            // is the nearer band.
            CHOOSE: begin
                if (probe_done) begin
                    band_next = fast ? band + 5'd1 : band;
                    band_out_next = fast ? band + 5'd1 : band;
                    phase_next = SEARCH;
                    code_next = TRACK_MID;
                    trial_next = TRACK_FIRST;
                end
            end

            SEARCH: begin
                if (probe_done) begin
                    code_next = fast ? code + 9'(trial[7:1]) : code - 9'(trial[7:1]);
                    trial_next = trial >> 1;
                    // A search that ends at an end of its range is one-sided: the band steps toward
                    // that end and the search runs again, so a lock starts within 63 units of mid.
                    if (trial == TRACK_LAST) begin
                        if (code_next <= TRACK_MID - 9'(TRACK_FIRST) + 9'd1) begin
                            if (band == 5'd0) phase_next = FAILED;
                            else band_next = band - 5'd1;
                            code_next = TRACK_MID;
                            trial_next = TRACK_FIRST;
                        end else if (code_next >= TRACK_MID + 9'(TRACK_FIRST) - 9'd1) begin
                            if (band == 5'd31) phase_next = FAILED;
                            else band_next = band + 5'd1;
                            code_next = TRACK_MID;
                            trial_next = TRACK_FIRST;
                        end else begin
                            // Acquisition runs on from the last probe, which restarted the divider with
                            // the calibrated preset and ended near zero phase. A further restart would draw
                            // a new phase of up to one oscillator cycle, because the divider's release is
                            // asynchronous to the oscillator, and the integrator would first run the wrong way.
                            phase_next = LOOP;
                            filter_start = 1'b1;
                            gear_next = 1'b1;
                            running_next = 1'b1;
                        end
                    end
                end
            end

            LOOP: begin
                if (loss) begin
                    locked_next = 1'b0;
                    lol_set = locked;
                    running_next = 1'b0;
                    phase_next = START;
                    count_next = AMP_FIRST;
                    amp_begin = 1'b1;
                    resume_next = 1'b1;
                    code_next = TRACK_MID;
                    if (near_end) begin
                        if (near_low && band != 5'd0) band_next = band - 5'd1;
                        if (!near_low && band != 5'd31) band_next = band + 5'd1;
                    end
                    band_out_next = band_next;
                end
            end

            default: ;
        endcase

        if (phase_next == FAILED && phase != FAILED) begin
            cal_fail_next = 1'b1;
            probing_next = 1'b0;
            restart_next = 1'b1;
        end

        // A reference that went missing stopped this logic, so lock is dropped and the
        // loop starts again from the tracking search, or from the band search before it.
        if (alarm_event) begin
            locked_next = 1'b0;
            running_next = 1'b0;
            ref_lost_set = 1'b1;
            if (phase == LOOP || phase == SEARCH || phase == CHOOSE) begin
                phase_next = SEARCH;
                code_next = TRACK_MID;
                trial_next = TRACK_FIRST;
            end else if (phase == RESTART) begin
                phase_next = BAND;
                band_next = BAND_MID;
                code_next = TRACK_MID;
                trial_next = 8'h10;
            end
        end

        // A reference gap in the amplitude search starts it again
        if (alarm_event && phase == START && count >= AMP_FIRST) begin
            count_next = AMP_FIRST;
            amp_begin = 1'b1;
        end

        // A relock runs the amplitude search at the current band, then the band search with the
        // tracking code at mid.
        if (relock && phase != OFF && phase != START) begin
            phase_next = START;
            count_next = AMP_FIRST;
            amp_begin = 1'b1;
            resume_next = 1'b0;
            code_next = TRACK_MID;
            band_out_next = band;
            locked_next = 1'b0;
            running_next = 1'b0;
            cal_fail_next = 1'b0;
        end

        // Power-down: lock drops at once, and the oscillator stops once the multiplexer
        // has let go of every input that it drives.
        if (!enable) begin
            locked_next = 1'b0;
            ready_next = 1'b0;
            if (phase != OFF && osc_free) begin
                phase_next = OFF;
                osc_on_next = 1'b0;
                running_next = 1'b0;
                restart_next = 1'b1;
                probing_next = 1'b0;
            end
        end

        // The search leaves an overridden code alone
        if (amp_begin && phase_next == START) begin
            amp_found_next = '0;
            amp_bit_next = 4'b1000;
            amp_code_next = AMP_START;
            amp_wait_next = AMP_STEP - 4'd1;
            amp_step = 1'b1;
        end
        if (amp_override || phase_next != START) begin
            amp_bit_next = '0;
            amp_step = 1'b0;
        end
        if (amp_override) amp_code_next = amp_code;

        // A new probe starts on every edge that enters or continues a search
        if ((phase_next == BAND || phase_next == RESTART || phase_next == CHOOSE || phase_next == SEARCH) &&
            (phase_next != phase || probe_done || !probing || relock || alarm_event)) begin
            probing_next = 1'b1;
            count_next = '0;
            restart_next = 1'b1;
            running_next = 1'b0;
            band_out_next = band_next;
        end else if (phase_next != BAND && phase_next != RESTART && phase_next != CHOOSE && phase_next != SEARCH) begin
            probing_next = 1'b0;
        end
    end

    assign status_write = wr && addr == 3'd3;
    assign osc_free = (mux_state == MUX_IDLE || select == INPUT_REF) && ack_held[3:0] == 4'd0;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            phase <= START;
            count <= '0;
            probing <= 1'b0;
            restart <= 1'b1;
            running <= 1'b0;
            tie <= 1'b0;
            trial <= '0;
            tries <= '0;
            locked <= 1'b0;
            lol <= 1'b0;
            cal_fail <= 1'b0;
            ref_lost <= 1'b0;
            ready <= 1'b0;
            gear <= 1'b1;
            resume <= 1'b0;
        end else if (in_reset) begin
            count <= '0;
            probing <= 1'b0;
            trial <= '0;
            resume <= 1'b0;
            if (test_load) begin
                phase <= LOOP;
                restart <= 1'b0;
                gear <= test_gear;
                locked <= test_lock;
                ready <= test_lock;
            end else begin
                phase <= enable ? START : OFF;
            end
        end else begin
            phase <= phase_next;
            count <= count_next;
            probing <= probing_next;
            restart <= restart_next;
            running <= running_next;
            tie <= tie_next;
            trial <= trial_next;
            tries <= tries_next;
            locked <= locked_next;
            lol <= lol_set || (lol && !(status_write && wdata[1]));
            cal_fail <= cal_fail_next;
            ref_lost <= ref_lost_set || (ref_lost && !(status_write && wdata[3]));
            ready <= ready_next;
            gear <= gear_next;
            resume <= resume_next;
        end
    end

    // The oscillator enable has no asynchronous reset: during reset it stays on while the
    // multiplexer still passes a clock derived from it, and the post-dividers likewise.
    always_ff @(posedge ref_d) ack_held <= ack;

    always_ff @(posedge ref_d) begin
        if (in_reset) osc_on <= ack_held[3:0] != 4'd0;
        else osc_on <= osc_on_next;
    end

    assign en_osc = osc_on || test_load;

    // AMPLITUDE

    // The code follows the search, or the override at once. A step of the search, and every other
    // change of the code, holds the tail filter's bypass on for AMP_SETTLE cycles, because through
    // the filter a step would take microseconds to settle.
    logic [3:0] amp_wanted;
    logic [2:0] settle_left;
    logic       settle_start;

    assign amp_wanted = amp_override ? amp_override_code : in_reset ? AMP_START : amp_code_next;
    assign settle_start = !in_reset && (amp_step || amp_wanted != amp);

    always_ff @(posedge ref_d) begin
        if (in_reset) begin
            amp_code <= AMP_START;
            amp_found <= '0;
            amp_bit <= '0;
            amp_wait <= '0;
        end else begin
            amp_code <= amp_code_next;
            amp_found <= amp_found_next;
            amp_bit <= amp_bit_next;
            amp_wait <= amp_wait_next;
        end
        amp <= amp_wanted;
    end

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            settle_n <= 1'b1;
            settle_left <= '0;
        end else if (settle_start) begin
            settle_n <= 1'b0;
            settle_left <= AMP_SETTLE - 3'd1;
        end else if (settle_left != '0) begin
            settle_left <= settle_left - 3'd1;
        end else begin
            settle_n <= 1'b1;
        end
    end

    // SLEW TERM

    // In the acquisition gear a run of agreeing decisions offsets the bank's code in their
    // direction, up to the ends of the bank. The integrator itself is left alone. Near lock a
    // run of twelve comes once in about 2,000 edges; runs of six came once in 32, and their
    // slews made the gear's 1 MHz response nearly four times as wide as the linear loop's.
    // A decision reaches the code at the next edge and the divided edge one later, so the
    // slew ends two periods past the threshold and overshoots by twice its step. A new slew
    // waits 64 edges, long enough for the proportional steps to take that overshoot back;
    // without the wait the slew restarted itself as a limit cycle.
    logic       slewed;
    logic [5:0] slew_wait;
    logic [9:0] raised_code;
    logic [8:0] bank_code;

    assign slew_ready = gear && run_next >= SLEW_RUN && slew_wait == '0;
    assign slewing = slew_ready && gear_next;
    assign raised_code = {1'b0, units_next} + {1'b0, slew_units};
    assign bank_code = !slewing ? units_next :
                       early ? ((raised_code > 10'(UNITS)) ? 9'(UNITS) : raised_code[8:0]) :
                       (units_next < slew_units) ? 9'd0 : units_next - slew_units;

    // LOOP DATA

    // These registers have no reset: while the logic is in reset every reference edge
    // loads the test values or the start-up codes.
    always_ff @(posedge ref_d) begin
        if (in_reset) begin
            if (test_load) begin
                integral <= (test_track >= 9'(UNITS)) ? FULL_SCALE : {test_track, test_fraction};
                residue <= test_residue;
                track <= track_thermometer(test_track);
                band <= test_coarse;
                band_out <= test_coarse;
                code <= test_track;
                div_pre <= test_div;
                preset <= test_div;
            end else begin
                integral <= {TRACK_MID, 12'd0};
                residue <= '0;
                track <= track_thermometer(TRACK_MID);
                band <= BAND_MID;
                band_out <= BAND_MID;
                code <= TRACK_MID;
                div_pre <= PRESET_START;
                preset <= PRESET_START;
            end
            restart_preset <= PRESET_START;
            prop_en <= '0;
            step_phase <= STEP_START;
            slewed <= 1'b0;
            slew_wait <= '0;
        end else begin
            band <= band_next;
            band_out <= band_out_next;
            code <= code_next;
            preset <= preset_next;
            restart_preset <= restart_preset_next;
            if (filter_start) begin
                integral <= {code_next, 12'd0};
                residue <= '0;
                track <= track_thermometer(code_next);
                div_pre <= preset_next;
                step_phase <= STEP_START;
                slewed <= 1'b0;
                slew_wait <= '0;
            end else if (phase == LOOP && phase_next == LOOP) begin
                if (running) begin
                    integral <= integral_next;
                    residue <= residue_next;
                    track <= track_thermometer(bank_code);
                    slewed <= slewing;
                    if (slewed && !slewing) slew_wait <= SLEW_HOLDOFF;
                    else if (slew_wait != '0) slew_wait <= slew_wait - 6'd1;
                end
            end else begin
                track <= track_thermometer(code_next);
                div_pre <= (phase_next == RESTART) ? restart_preset_next : preset_next;
            end

            // The window of the coming period carries the decision taken at this edge, so the
            // pairs follow the filter from the edge at which it starts to run.
            if (running_next && phase_next == LOOP) begin
                if (gear_next) begin
                    prop_en <= ACQUISITION_PAIRS;
                end else begin
                    prop_en <= {2'b00, second_pair, 1'b1};
                    step_phase <= step_phase_next;
                end
            end else begin
                prop_en <= '0;
            end
        end
    end

    assign coarse = override ? override_code : band_out;
    assign div_rst = restart;

    // LOCK DETECTOR REGISTERS

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            cycle_count <= '0;
            early_count <= '0;
            change_count <= '0;
            balanced_windows <= '0;
            last_early <= 1'b0;
            run_length <= '0;
            window_seen <= 1'b0;
            window_slewed <= 1'b0;
        end else if (in_reset) begin
            window_slewed <= 1'b0;
            balanced_windows <= test_load && test_lock ? 2'd2 : 2'd0;
            // A test load into the acquisition gear starts that gear as the search does:
            // it stays until a second window has ended.
            window_seen <= !(test_load && test_gear);
        end else if (filter_start || !running) begin
            cycle_count <= '0;
            early_count <= '0;
            change_count <= '0;
            run_length <= '0;
            window_slewed <= 1'b0;
            if (filter_start) begin
                balanced_windows <= '0;
                window_seen <= 1'b0;
            end
        end else begin
            if (window_end) window_seen <= 1'b1;
            cycle_count <= window_end ? '0 : cycle_count + 8'd1;
            early_count <= window_end ? '0 : early_total;
            change_count <= window_end ? '0 : change_total;
            window_slewed <= !window_end && (window_slewed || slewing);
            last_early <= early;
            run_length <= run_next;
            if (loss || gear_next != gear) balanced_windows <= '0;
            else balanced_windows <= balanced_windows_next;
        end
    end

    // MULTIPLEXER

    // Break before make: the old input is deselected (off) and its enable seen low on ack
    // before its post-divider stops. A new input's select lines and post-divider change
    // together, two reference edges before off falls.
    logic [2:0] mux_target;
    logic       deselect, mux_clear_n, mux_wanted, mux_begin;
    logic [1:0] mux_wait;

    assign mux_target = bypass ? INPUT_REF : {1'b0, out_sel};
    assign mux_wanted = bypass || (enable && ready);
    assign mux_begin = mux_state == MUX_IDLE && mux_wanted && ack_held == 5'd0 && !alarm_event;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            mux_state <= MUX_IDLE;
            select <= '0;
            deselect <= 1'b1;
            mux_clear_n <= 1'b0;
            mux_wait <= '0;
        end else if (in_reset) begin
            mux_clear_n <= 1'b1;
            if (test_load && test_lock) begin
                mux_state <= MUX_ON;
                deselect <= 1'b0;
                select <= '0;
            end
        end else begin
            case (mux_state)
                MUX_IDLE: begin
                    if (mux_begin) begin
                        mux_state <= MUX_START;
                        select <= mux_target;
                        mux_wait <= '0;
                    end
                end
                MUX_START: begin
                    mux_wait <= mux_wait + 2'd1;
                    if (!mux_wanted || mux_target != select) mux_state <= MUX_RELEASE;
                    else if (mux_wait == 2'd1) begin
                        mux_state <= MUX_ON;
                        deselect <= 1'b0;
                    end
                end
                MUX_ON: begin
                    if (!mux_wanted || mux_target != select || (alarm_event && select == INPUT_REF)) begin
                        mux_state <= MUX_RELEASE;
                        deselect <= 1'b1;
                    end
                end
                default: begin
                    if (ack_held == 5'd0) mux_state <= MUX_IDLE;
                end
            endcase
        end
    end

    always_ff @(posedge ref_d) begin
        if (mux_begin && !in_reset) begin
            pden_held <= dividers_for(mux_target);
        end else if (in_reset || mux_state == MUX_IDLE) begin
            // Keep a divider running while its input is still enabled
            pden_held <= {ack_held[3], ack_held[3] | ack_held[2], ack_held[3] | ack_held[2] | ack_held[1]};
        end else if (mux_state == MUX_RELEASE && ack_held == 5'd0) begin
            pden_held <= '0;
        end
    end

    // The watchdog releases a selected reference without the reference clock.
    assign sel = select;
    assign off = deselect || (alarm && select == INPUT_REF);
    assign mux_rst_n = mux_clear_n && !(alarm && select == INPUT_REF);
    assign pden = pden_held;

    // OUTPUTS

    assign lock = locked && !alarm;
    assign status = {gear, ref_lost || alarm, cal_fail, lol};

    logic [2:0] state;

    always_comb begin
        case (phase)
            OFF, START: state = 3'd0;
            BAND: state = 3'd1;
            RESTART: state = 3'd2;
            CHOOSE, SEARCH: state = 3'd3;
            LOOP: state = locked ? 3'd6 : gear ? 3'd4 : 3'd5;
            default: state = 3'd7;
        endcase
    end

    // READ PORT

    logic [8:0] tracking_code;

    assign tracking_code = phase == LOOP ? integral[20:FRACTION] : code;

    always_comb begin
        case (addr)
            3'd0: rdata = {4'd0, out_sel, bypass, enable};
            3'd1: rdata = gear_setting;
            3'd2: rdata = lock_setting;
            3'd3: rdata = {state, gear, status[2], cal_fail, lol, lock};
            3'd4: rdata = {2'd0, override, coarse};
            3'd5: rdata = tracking_code[8] ? 8'hff : tracking_code[7:0];
            3'd6: rdata = {3'd0, preset};
            3'd7: rdata = {3'd0, amp_override, amp};
        endcase
    end

endmodule
