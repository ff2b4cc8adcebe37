* Feedback divider by 32 with restart to a preset count, digital ports

* Stage k+1 is clocked by the q of stage k, so the count falls by one on every rising clk and fb rises
* when it wraps from 0 to 31. rst holds every q at its pre bit, and the stages follow clk again
* restart_delay after rst falls, which is the transistor chain's restart latency up to its first
* counted clock edge. stage_delay is one stage's clock-to-output delay.
.subckt div_model clk rst pre0 pre1 pre2 pre3 pre4 fb fbb q4 restart_delay=1n stage_delay=60p

* RESTART PATH
alatency rst restart div_model_latency
.model div_model_latency d_buffer rise_delay={restart_delay} fall_delay={restart_delay} input_load=1f

* ASYNCHRONOUS PRESET
aset0 [restart pre0] set0 div_model_gate
aset1 [restart pre1] set1 div_model_gate
aset2 [restart pre2] set2 div_model_gate
aset3 [restart pre3] set3 div_model_gate
aset4 [restart pre4] set4 div_model_gate
areset0 [restart ~pre0] reset0 div_model_gate
areset1 [restart ~pre1] reset1 div_model_gate
areset2 [restart ~pre2] reset2 div_model_gate
areset3 [restart ~pre3] reset3 div_model_gate
areset4 [restart ~pre4] reset4 div_model_gate
.model div_model_gate d_and rise_delay=1p fall_delay=1p input_load=1f

* TOGGLE STAGES
* The preset must land after any output a clock edge just before restart has scheduled. A d_dff
* whose reset comes inside clk_delay of a clock edge otherwise keeps the clocked level at its output
* while holding the reset state inside, and the stage then stops counting.
astage0 qb0 clk set0 reset0 q0 qb0 div_model_stage
astage1 qb1 q0 set1 reset1 q1 qb1 div_model_stage
astage2 qb2 q1 set2 reset2 q2 qb2 div_model_stage
astage3 qb3 q2 set3 reset3 q4 qb3 div_model_stage
astage4 fbb q4 set4 reset4 fb fbb div_model_stage
.model div_model_stage d_dff clk_delay={stage_delay - 1p} set_delay={stage_delay} reset_delay={stage_delay}
+ rise_delay=1p fall_delay=1p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f

.ends div_model
