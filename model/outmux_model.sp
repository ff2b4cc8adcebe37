* Post-dividers and the multiplexer's enable flops, digital ports

* Only the acknowledges are modelled, so the logic sees its multiplexer answer as the cell does. Each
* channel requests while sel picks it and off is low, starts only while every other enable is low, and
* passes the request through two flops on its own clock. mux_rst_n clears every enable at once, which
* the clk_hs channel of the cell does within two of its cycles instead.
.subckt outmux_model clk_hs ref_d sel0 sel1 sel2 off mux_rst_n pden0 pden1 pden2 ack0 ack1 ack2 ack3 ack4

* POST-DIVIDERS
ahalf d2b clk_hs zero ~pden0 d2 d2b outmux_model_flop
aquarter d4b d2 zero ~pden1 d4 d4b outmux_model_flop
aeighth d8b d4 zero ~pden2 d8 d8b outmux_model_flop

* REQUESTS
arequest0 [~sel2 ~sel1 ~sel0 ~off] request0 outmux_model_and
arequest1 [~sel2 ~sel1 sel0 ~off] request1 outmux_model_and
arequest2 [~sel2 sel1 ~sel0 ~off] request2 outmux_model_and
arequest3 [~sel2 sel1 sel0 ~off] request3 outmux_model_and
arequest4 [sel2 ~sel1 ~sel0 ~off] request4 outmux_model_and
aidle0 [ack1 ack2 ack3 ack4] idle0 outmux_model_nor
aidle1 [ack0 ack2 ack3 ack4] idle1 outmux_model_nor
aidle2 [ack0 ack1 ack3 ack4] idle2 outmux_model_nor
aidle3 [ack0 ack1 ack2 ack4] idle3 outmux_model_nor
aidle4 [ack0 ack1 ack2 ack3] idle4 outmux_model_nor
astart0 [request0 idle0] start0 outmux_model_and
astart1 [request1 idle1] start1 outmux_model_and
astart2 [request2 idle2] start2 outmux_model_and
astart3 [request3 idle3] start3 outmux_model_and
astart4 [request4 idle4] start4 outmux_model_and

* ENABLE FLOPS
async0 start0 clk_hs zero ~mux_rst_n sync0 null outmux_model_flop
async1 start1 d2 zero ~mux_rst_n sync1 null outmux_model_flop
async2 start2 d4 zero ~mux_rst_n sync2 null outmux_model_flop
async3 start3 d8 zero ~mux_rst_n sync3 null outmux_model_flop
async4 start4 ref_d zero ~mux_rst_n sync4 null outmux_model_flop
aenable0 sync0 clk_hs zero ~mux_rst_n ack0 null outmux_model_flop
aenable1 sync1 d2 zero ~mux_rst_n ack1 null outmux_model_flop
aenable2 sync2 d4 zero ~mux_rst_n ack2 null outmux_model_flop
aenable3 sync3 d8 zero ~mux_rst_n ack3 null outmux_model_flop
aenable4 sync4 ref_d zero ~mux_rst_n ack4 null outmux_model_flop

azero zero outmux_model_zero
.model outmux_model_zero d_pulldown load=1f
.model outmux_model_and d_and rise_delay=30p fall_delay=30p input_load=1f
.model outmux_model_nor d_nor rise_delay=30p fall_delay=30p input_load=1f
.model outmux_model_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f

.ends outmux_model
