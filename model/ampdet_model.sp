* Amplitude detector, digital ports: amp_high = swing(code) >= trip, swing = s0 * (1 + step * code)

* The comparison is taken on the falling reference edge, so amp_high is settled at each rising edge.
.subckt ampdet_model amp0 amp1 amp2 amp3 ref amp_high s0=0.5 step=0.1 trip=0.85

* CODE
acode [amp0 amp1 amp2 amp3] [code0 code1 code2 code3] ampdet_model_code
.model ampdet_model_code dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=10p t_fall=10p

* SWING
bswing swing 0 v = {s0} * (1 + {step} * (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)))

* COMPARATOR
acompare [swing] [above] ampdet_model_compare
.model ampdet_model_compare adc_bridge in_low={trip} in_high={trip} rise_delay=1p fall_delay=1p
asample above ~ref zero zero amp_high null ampdet_model_sample
.model ampdet_model_sample d_dff clk_delay=100p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f
azero zero ampdet_model_zero
.model ampdet_model_zero d_pulldown load=1f

.ends ampdet_model
