* Bang-bang detector with its threshold as a timing offset and the retiming flop, digital ports

* The decision samples fb offset seconds after the rising ref edge, so fb must come offset after ref
* for the decision to flip (offset is the transistor detector's threshold, either sign). early is the
* sample retimed on the falling ref edge, as the transistor detector presents it.
.subckt bbpd_model ref fb fbb early offset=30p settle=500p retime=100p

* SAMPLING INSTANT
aref_late ref ref_late bbpd_model_ref_delay
.model bbpd_model_ref_delay d_buffer rise_delay={max(offset, 0) + 1p} fall_delay={max(offset, 0) + 1p} input_load=1f
afb_late fb fb_late bbpd_model_fb_delay
.model bbpd_model_fb_delay d_buffer rise_delay={max(-offset, 0) + 1p} fall_delay={max(-offset, 0) + 1p} input_load=1f

* LATCH
* settle is the time the latch takes to present its decision, well inside the half period.
alatch fb_late ref_late zero zero decision null bbpd_model_latch
.model bbpd_model_latch d_dff clk_delay={settle} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f
azero zero bbpd_model_zero
.model bbpd_model_zero d_pulldown load=1f

* RETIMING FLOP
aretime decision ~ref zero zero early null bbpd_model_retime
.model bbpd_model_retime d_dff clk_delay={retime} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f

.ends bbpd_model
