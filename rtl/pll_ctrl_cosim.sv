// Port vectors of pll_ctrl for the d_cosim model in ngspice.

// The generated model lists its ports by width, and the shim that vlnggen
// compiles takes at most 32 bits a port, so the outputs are 32-bit words and
// the build checks their order.
module pll_ctrl_cosim #(
    parameter logic [7:0] GEAR_SETTING = 8'h68,
    parameter logic [7:0] LOCK_SETTING = 8'h03
) (
    input  logic [23:0] in_vector,   // ref_d rst_n early coarse_preset track_preset gear_preset lock_preset div_preset
    output logic [31:0] out_status,  // 10 zeros, lock lol gear div_rst div_pre coarse prop
    output logic [31:0] out_track7,  // track[255:224]
    output logic [31:0] out_track6,
    output logic [31:0] out_track5,
    output logic [31:0] out_track4,
    output logic [31:0] out_track3,
    output logic [31:0] out_track2,
    output logic [31:0] out_track1,
    output logic [31:0] out_track0   // track[31:0]
);

    logic [255:0] track;
    logic [7:0]   prop;
    logic [4:0]   coarse, div_pre;
    logic         div_rst, gear, lock, lol;

    pll_ctrl control (
        .ref_d         (in_vector[23]),
        .rst_n         (in_vector[22]),
        .early         (in_vector[21]),
        .coarse_preset (in_vector[20:16]),
        .track_preset  (in_vector[15:7]),
        .gear_preset   (in_vector[6]),
        .lock_preset   (in_vector[5]),
        .div_preset    (in_vector[4:0]),
        .gear_setting  (GEAR_SETTING),
        .lock_setting  (LOCK_SETTING),
        .coarse        (coarse),
        .track         (track),
        .prop          (prop),
        .div_rst       (div_rst),
        .div_pre       (div_pre),
        .gear          (gear),
        .lock          (lock),
        .lol           (lol)
    );

    assign out_status = {10'd0, lock, lol, gear, div_rst, div_pre, coarse, prop};
    assign {out_track7, out_track6, out_track5, out_track4,
            out_track3, out_track2, out_track1, out_track0} = track;

endmodule
