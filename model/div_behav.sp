* Behavioural divide-by-32 with restart to a preset count, digital ports

* Stage k+1 is clocked by the q of stage k, and rst holds every q at its pre bit.
.subckt div_behav clk rst pre0 pre1 pre2 pre3 pre4 fb fbb q4 vdda vss restart_delay=0.5n

* Restart path latency
alatency rst restart div_latency
.model div_latency d_buffer rise_delay={restart_delay} fall_delay={restart_delay}

* Asynchronous preset
ainvert0 pre0 clear0 div_inverter
ainvert1 pre1 clear1 div_inverter
ainvert2 pre2 clear2 div_inverter
ainvert3 pre3 clear3 div_inverter
ainvert4 pre4 clear4 div_inverter
.model div_inverter d_inverter rise_delay=1p fall_delay=1p
aset0 [restart pre0] set0 div_gate
aset1 [restart pre1] set1 div_gate
aset2 [restart pre2] set2 div_gate
aset3 [restart pre3] set3 div_gate
aset4 [restart pre4] set4 div_gate
areset0 [restart clear0] reset0 div_gate
areset1 [restart clear1] reset1 div_gate
areset2 [restart clear2] reset2 div_gate
areset3 [restart clear3] reset3 div_gate
areset4 [restart clear4] reset4 div_gate
.model div_gate d_and rise_delay=1p fall_delay=1p

* Toggle stages
astage0 qb0 clk set0 reset0 q0 qb0 div_stage
astage1 qb1 q0 set1 reset1 q1 qb1 div_stage
astage2 qb2 q1 set2 reset2 q2 qb2 div_stage
astage3 qb3 q2 set3 reset3 q4 qb3 div_stage
astage4 fbb q4 set4 reset4 fb fbb div_stage
.model div_stage d_dff clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p

.ends
