// Loop control of the PLL, clocked by the reference.

module pll_ctrl (
    input  logic         ref_d,
    input  logic         rst_n,
    input  logic         early,          // detector decision of the previous edge
    input  logic [4:0]   coarse_preset,
    input  logic [8:0]   track_preset,
    input  logic         gear_preset,    // 1 for the acquisition gear
    input  logic         lock_preset,
    input  logic [4:0]   div_preset,
    input  logic [7:0]   gear_setting,   // GEAR layout
    input  logic [7:0]   lock_setting,   // LOCKCFG layout
    output logic [4:0]   coarse,
    output logic [255:0] track,
    output logic [7:0]   prop,
    output logic         div_rst,
    output logic [4:0]   div_pre,
    output logic         gear,
    output logic         lock,
    output logic         lol
);

    localparam int UNITS = 256;
    localparam int FRACTION = 10;
    localparam int EDGE_MARGIN = 8;
    localparam int ONE_SIDED = 256;
    localparam logic [18:0] FULL_SCALE = 19'(UNITS) << FRACTION;
    localparam logic [3:0] PROP_CENTRE = 4'd4;

    function automatic logic [UNITS-1:0] track_thermometer(input logic [8:0] count);
        logic [UNITS-1:0] bits;
        for (int i = 0; i < UNITS; i++) bits[i] = 9'(i) < count;
        return bits;
    endfunction

    function automatic logic [7:0] prop_thermometer(input logic [3:0] count);
        logic [7:0] bits;
        for (int i = 0; i < 8; i++) bits[i] = 4'(i) < count;
        return bits;
    endfunction

    // RESTART

    // The first decision after the divider restart was made with the divider
    // still held, so the filter waits one more edge before it runs.
    logic in_reset, running;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            in_reset <= 1'b1;
            running <= 1'b0;
        end else begin
            in_reset <= 1'b0;
            running <= !in_reset;
        end
    end

    assign div_rst = in_reset;

    // GEARS

    // GEAR holds the tracking gear in [3:0] and the acquisition gear in [7:4]. In each
    // half the low field is kp - 1 and the high field is added to a base shift of 4 or 2.
    logic [3:0] kp;            // proportional step in half-units
    logic [2:0] ki_shift;      // integral step is 2^-ki_shift units

    assign kp = gear ? 4'(gear_setting[5:4]) + 4'd1 : 4'(gear_setting[1:0]) + 4'd1;
    assign ki_shift = gear ? 3'd2 + 3'(gear_setting[7:6]) : 3'd4 + 3'(gear_setting[3:2]);

    // INTEGRAL PATH

    logic [18:0] integral, integral_next, step;
    logic [19:0] raised;
    logic [9:0]  residue, residue_next;
    logic        carry;
    logic [8:0]  units_next;

    assign step = 19'(1) << (5'(FRACTION) - 5'(ki_shift));
    assign raised = {1'b0, integral} + {1'b0, step};

    // Early means the divided clock leads, so capacitance is added.
    assign integral_next = early ? ((raised > {1'b0, FULL_SCALE}) ? FULL_SCALE : raised[18:0]) :
                                   ((integral < step) ? '0 : integral - step);

    // A full-scale integral has no fraction, so the carry never takes the code past the bank.
    assign {carry, residue_next} = {1'b0, residue} + {1'b0, integral_next[FRACTION-1:0]};
    assign units_next = integral_next[18:FRACTION] + 9'(carry);

    // PROPORTIONAL PATH

    logic [3:0] prop_units;

    assign prop_units = early ? PROP_CENTRE + kp : PROP_CENTRE - kp;

    // FILTER REGISTERS

    // Presets load on every edge while the loop is held.
    always_ff @(posedge ref_d) begin
        if (in_reset) begin
            integral <= (track_preset > 9'(UNITS)) ? FULL_SCALE : {track_preset, 10'd0};
            residue <= '0;
            track <= track_thermometer(track_preset);
            prop <= prop_thermometer(PROP_CENTRE);
            coarse <= coarse_preset;
            div_pre <= div_preset;
        end else if (running) begin
            integral <= integral_next;
            residue <= residue_next;
            track <= track_thermometer(units_next);
            prop <= prop_thermometer(prop_units);
        end
    end

    // LOCK DETECTOR

    // The window is 16 * (LOCKCFG[7:4] + 1) cycles and the threshold is LOCKCFG[3:0].
    logic [8:0] window_length, half_window;
    logic [7:0] cycle_count;
    logic [8:0] early_count, early_total;
    logic [8:0] change_count, change_total;
    logic [8:0] imbalance;
    logic       window_end, balanced;
    logic [1:0] balanced_windows, balanced_windows_next;
    logic       last_early;
    logic [8:0] run_length, run_next;
    logic       one_sided, near_end;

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
    assign near_end = integral[18:FRACTION] <= 9'(EDGE_MARGIN) ||
                      integral[18:FRACTION] >= 9'(UNITS - EDGE_MARGIN);

    always_comb begin
        balanced_windows_next = balanced_windows;
        if (window_end) begin
            if (!balanced) balanced_windows_next = 2'd0;
            else if (balanced_windows != 2'd2) balanced_windows_next = balanced_windows + 2'd1;
        end
    end

    // The acquisition gear shifts to the tracking gear after one balanced window, and
    // lock follows two more balanced windows in the tracking gear.
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            cycle_count <= '0;
            early_count <= '0;
            change_count <= '0;
            balanced_windows <= '0;
            last_early <= 1'b0;
            run_length <= '0;
            gear <= 1'b1;
            lock <= 1'b0;
            lol <= 1'b0;
        end else if (in_reset) begin
            gear <= gear_preset;
            lock <= lock_preset;
            balanced_windows <= lock_preset ? 2'd2 : 2'd0;
        end else if (running) begin
            cycle_count <= window_end ? '0 : cycle_count + 8'd1;
            early_count <= window_end ? '0 : early_total;
            change_count <= window_end ? '0 : change_total;
            last_early <= early;
            run_length <= run_next;
            if (lock && (near_end || one_sided)) begin
                lock <= 1'b0;
                lol <= 1'b1;
                balanced_windows <= '0;
            end else if (gear) begin
                if (window_end && balanced) gear <= 1'b0;
            end else begin
                balanced_windows <= balanced_windows_next;
                if (balanced_windows_next == 2'd2) lock <= 1'b1;
            end
        end
    end

endmodule
