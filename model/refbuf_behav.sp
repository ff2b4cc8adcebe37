* Behavioural reference receiver, digital outputs

* The reference source places a breakpoint at the midpoint of every edge, and
* the threshold sits just below that midpoint, so the edge is taken exactly there
* and not at whichever time step follows. There is no input capacitance because
* it would move the crossing off that breakpoint.
.subckt refbuf_behav ref_in ref_a ref_d vdda vddd vss

asense [ref_in] [sensed] refbuf_sense
.model refbuf_sense adc_bridge in_low={0.4999*vdd} in_high={0.4999*vdd} rise_delay=50p fall_delay=50p

aanalog sensed ref_a refbuf_analog
.model refbuf_analog d_buffer rise_delay=1p fall_delay=1p
adigital sensed ref_d refbuf_digital
.model refbuf_digital d_buffer rise_delay=30p fall_delay=30p

.ends
