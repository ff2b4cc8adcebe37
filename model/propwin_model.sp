* Proportional window and line gates, digital ports

* The window is the last eight oscillator cycles of each divided period, fb and q4 both low. Inside it
* each enabled pair follows early: its centre-on line falls on a late decision and its centre-off line
* rises on an early one. delay is the gates' delay from q4 to the lines, the same at both window edges.
.subckt propwin_model q4 fb early en0 en1 en2 en3 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 delay=100p

* WINDOW
awindow [q4 fb] window propwin_model_nor
.model propwin_model_nor d_nor rise_delay=1p fall_delay=1p input_load=1f

* LINES
alate0 [en0 window ~early] prop0 propwin_model_nand
alate1 [en1 window ~early] prop1 propwin_model_nand
alate2 [en2 window ~early] prop2 propwin_model_nand
alate3 [en3 window ~early] prop3 propwin_model_nand
aearly0 [en0 window early] prop4 propwin_model_and
aearly1 [en1 window early] prop5 propwin_model_and
aearly2 [en2 window early] prop6 propwin_model_and
aearly3 [en3 window early] prop7 propwin_model_and
.model propwin_model_nand d_nand rise_delay={delay} fall_delay={delay} input_load=1f
.model propwin_model_and d_and rise_delay={delay} fall_delay={delay} input_load=1f

.ends propwin_model
