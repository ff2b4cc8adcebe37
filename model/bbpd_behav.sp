* Behavioural bang-bang detector, digital ports

.subckt bbpd_behav ref fb fbb early vdda vss

* Decision ready 1 ns after the reference edge
aflop fb ref null null early null bbpd_flop
.model bbpd_flop d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1p fall_delay=1p

.ends
