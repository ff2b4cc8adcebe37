* Reference receiver, digital outputs

* The reference source places a breakpoint at the midpoint of every edge, and the threshold sits just
* below that midpoint, so the edge is taken exactly there and not at whichever time step follows. There
* is no input capacitance because it would move the crossing off that breakpoint.
.subckt refbuf_model ref_in ref_a ref_d vdda vddd vss delay_a=55p delay_d=135p

asense [ref_in] [sensed] refbuf_model_sense
.model refbuf_model_sense adc_bridge in_low={0.4999*vdd} in_high={0.4999*vdd} rise_delay=1p fall_delay=1p

aanalog sensed ref_a refbuf_model_analog
.model refbuf_model_analog d_buffer rise_delay={delay_a - 1p} fall_delay={delay_a - 1p} input_load=1f
adigital sensed ref_d refbuf_model_digital
.model refbuf_model_digital d_buffer rise_delay={delay_d - 1p} fall_delay={delay_d - 1p} input_load=1f

.ends refbuf_model
