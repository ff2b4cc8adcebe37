// Counts the output bits of pll_ctrl that are unknown after reset, with and without the test load.
`timescale 1ps/1ps

module reset_tb;

    logic         ref_d = 1'b0, fb = 1'b0, rst_n = 1'b0, early = 1'b0, wr = 1'b0;
    logic [2:0]   addr = 3'd0;
    logic [7:0]   wdata = 8'd0;
    logic [4:0]   ack = 5'd0;
    logic         test_load = 1'b0, amp_high = 1'b0;
    logic [4:0]   test_coarse = 5'd21, test_div = 5'd28;
    logic [8:0]   test_track = 9'd100;
    logic [11:0]  test_fraction = 12'd2048, test_residue = 12'd3;
    logic         test_gear = 1'b0, test_lock = 1'b1;
    logic [7:0]   rdata;
    logic [3:0]   prop_en;
    logic [2:0]   sel, pden;
    logic         off, mux_rst_n, en_osc, div_rst, lock;
    logic [4:0]   coarse, div_pre;
    logic [255:0] track;
    logic [3:0]   status, amp;
    logic         settle_n;

    pll_ctrl control (.*);

    // CLOCKS

    // 100 MHz reference, and a divided clock 3% fast that drifts through every phase
    always #5000 ref_d = !ref_d;
    always #4850 fb = !fb;
    always @(negedge ref_d) early <= !early;
    always @(negedge ref_d) amp_high <= !amp_high;

    // CHECK

    logic [297:0] outputs;
    integer       unknowns = 0;

    assign outputs = {rdata, sel, off, mux_rst_n, pden, en_osc, amp, settle_n, coarse, track, prop_en, div_rst, div_pre, lock, status};

    task automatic count_unknowns(input string label);
        integer found;
        found = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        $display("%s: %0d unknown output bits", label, found);
        unknowns += found;
    endtask

    // Every register is read once, so the read port is checked at each address.
    task automatic read_all(input string label);
        for (int register = 0; register < 8; register++) begin
            addr = 3'(register);
            #100;
            count_unknowns($sformatf("%s, address %0d", label, register));
        end
        addr = 3'd0;
    endtask

    // SEQUENCE

    initial begin
        // Reset released at mid cycle after five reference edges
        #52500 rst_n = 1'b1;
        repeat (4) @(posedge ref_d);
        #2500 read_all("start-up");

        test_load = 1'b1;
        rst_n = 1'b0;
        repeat (5) @(posedge ref_d);
        #5000 rst_n = 1'b1;
        repeat (4) @(posedge ref_d);
        #2500 read_all("test load");

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
