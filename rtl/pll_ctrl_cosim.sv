// Port vectors of pll_ctrl for the d_cosim model in ngspice.

// The generated model lists its ports by width, and the shim that vlnggen
// compiles takes at most 32 bits a port, so the ports are packed into vectors
// of at most 32 bits and the build checks their order. bench/cosim.py holds
// the same packing.
module pll_ctrl_cosim (
    input  logic [20:0] in_codes,    // test_coarse test_div test_track test_gear test_lock
    input  logic [22:0] in_port,     // ref_d fb rst_n early amp_high wr addr wdata ack test_load
    input  logic [23:0] in_state,    // test_fraction test_residue
    output logic [24:0] out_loop,    // div_rst div_pre coarse prop_en lock status amp settle_n
    output logic [16:0] out_mode,    // en_osc mux_rst_n off sel pden rdata
    output logic [31:0] out_track7,  // track[255:224]
    output logic [31:0] out_track6,
    output logic [31:0] out_track5,
    output logic [31:0] out_track4,
    output logic [31:0] out_track3,
    output logic [31:0] out_track2,
    output logic [31:0] out_track1,
    output logic [31:0] out_track0   // track[31:0]
);

    logic         ref_d, fb, rst_n, early, amp_high, wr, test_load;
    logic [2:0]   addr;
    logic [7:0]   wdata;
    logic [4:0]   ack;
    logic [8:0]   test_track;
    logic [11:0]  test_fraction, test_residue;
    logic         test_gear, test_lock;
    logic [4:0]   test_coarse, test_div;
    logic [7:0]   rdata;
    logic [3:0]   prop_en;
    logic [2:0]   sel, pden;
    logic         off, mux_rst_n, en_osc, div_rst, lock;
    logic [4:0]   coarse, div_pre;
    logic [255:0] track;
    logic [3:0]   status, amp;
    logic         settle_n;

    assign {ref_d, fb, rst_n, early, amp_high, wr, addr[2:0], wdata[7:0], ack[4:0], test_load} = in_port;
    assign {test_fraction[11:0], test_residue[11:0]} = in_state;
    assign {test_coarse[4:0], test_div[4:0], test_track[8:0], test_gear, test_lock} = in_codes;

    pll_ctrl control (
        .ref_d         (ref_d),
        .fb            (fb),
        .rst_n         (rst_n),
        .early         (early),
        .addr          (addr),
        .wdata         (wdata),
        .wr            (wr),
        .rdata         (rdata),
        .ack           (ack),
        .sel           (sel),
        .off           (off),
        .mux_rst_n     (mux_rst_n),
        .pden          (pden),
        .en_osc        (en_osc),
        .amp           (amp),
        .settle_n      (settle_n),
        .amp_high      (amp_high),
        .coarse        (coarse),
        .track         (track),
        .prop_en       (prop_en),
        .div_rst       (div_rst),
        .div_pre       (div_pre),
        .lock          (lock),
        .status        (status),
        .test_load     (test_load),
        .test_coarse   (test_coarse),
        .test_track    (test_track),
        .test_fraction (test_fraction),
        .test_residue  (test_residue),
        .test_gear     (test_gear),
        .test_lock     (test_lock),
        .test_div      (test_div)
    );

    assign out_loop = {div_rst, div_pre[4:0], coarse[4:0], prop_en[3:0], lock, status[3:0], amp[3:0], settle_n};
    assign out_mode = {en_osc, mux_rst_n, off, sel[2:0], pden[2:0], rdata[7:0]};
    assign {out_track7, out_track6, out_track5, out_track4,
            out_track3, out_track2, out_track1, out_track0} = track;

endmodule
