* Verilog-A LC oscillator fitted to the vco, analog control levels and digital outputs

* The core takes the two sum nodes, so osc_model (one line a unit, as the vco) and the counted
* variant that model/counter.py writes share it.
.subckt osc_model_core en coarse0 coarse1 coarse2 coarse3 coarse4 track_sum prop_sum clk_fb clk_hs vdda vss
+ l_tank=1n c_fixed=2.4p c_coarse0=8f c_coarse1=16f c_coarse2=32f c_coarse3=64f c_coarse4=128f
+ c_track=0.27f c_prop=0.135f push=0 vdda_nom=1.8 vlogic=1.8
+ track_weight=257 prop_weight=9 phase=0 sharpness=60 smooth=0.5 edge_cap=1p c_state=1e-12
ntank en coarse0 coarse1 coarse2 coarse3 coarse4 track_sum prop_sum vdda vss angle swing osc_model_tank
.model osc_model_tank osc_model l_tank={l_tank} c_fixed={c_fixed} c_coarse0={c_coarse0} c_coarse1={c_coarse1}
+ c_coarse2={c_coarse2} c_coarse3={c_coarse3} c_coarse4={c_coarse4} c_track={c_track} c_prop={c_prop}
+ push={push} vdda_nom={vdda_nom} vlogic={vlogic} track_weight={track_weight} prop_weight={prop_weight}
+ sharpness={sharpness} c_state={c_state}
.ic v(angle)={phase*3.141592653589793/180}

* OUTPUT
* With edge_cap at 1p the 0.5 ps filter holds the time step short through each edge, so the bridges
* take the crossing within about 0.1 ps and not at the next full step. A cap under the charge
* tolerance (1f) leaves the steps long and each edge up to one step late.
rsmooth swing edge {smooth}
csmooth edge vss {edge_cap}
afeedback [edge] [clk_fb] osc_model_bridge
ahigh [edge] [clk_hs] osc_model_bridge
.model osc_model_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.ends osc_model_core


* The same tank with its edges scheduled as events. The frequency is the Verilog-A model's, and d_osc
* integrates the phase from it and queues each edge at its own instant, so no time step has to resolve an
* edge. The phase runs while en is low, as the Verilog-A model's does, and en gates the outputs.
.subckt osc_model_event_core en coarse0 coarse1 coarse2 coarse3 coarse4 track_sum prop_sum clk_fb clk_hs vdda vss
+ l_tank=1n c_fixed=2.4p c_coarse0=8f c_coarse1=16f c_coarse2=32f c_coarse3=64f c_coarse4=128f
+ c_track=0.27f c_prop=0.135f push=0 vdda_nom=1.8 vlogic=1.8
+ track_weight=257 prop_weight=9 phase=0 sharpness=60 smooth=0.5 edge_cap=1p c_state=1e-12

* FREQUENCY, 1 V AND 1 V A GIGAHERTZ
bfrequency frequency vss v = 1 + 1e-9 / 6.283185307179586 * (1 + {push} * (v(vdda, vss) - {vdda_nom}))
+ / sqrt({l_tank} * ({c_fixed} + ({c_coarse0} * v(coarse0, vss) + {c_coarse1} * v(coarse1, vss)
+ + {c_coarse2} * v(coarse2, vss) + {c_coarse3} * v(coarse3, vss) + {c_coarse4} * v(coarse4, vss)
+ + {c_track} * {track_weight} * v(track_sum, vss) + {c_prop} * {prop_weight} * v(prop_sum, vss)) / {vlogic}))

* EDGES
* d_osc rises half a cycle into its phase and falls at the whole cycle, so its phase lags the Verilog-A
* model's angle by a quarter cycle for the same edges. It puts each edge out at its instant, whatever its
* delays are set to, and the gates add their 1 ps. The control is offset by 1 V because d_osc reads it at
* 0 V before the first iteration, where the table still gives a positive frequency.
aclock frequency clock osc_model_event_clock
.model osc_model_event_clock d_osc cntl_array=[0 1 11] freq_array=[1e9 0 10e9] duty_cycle=0.5
+ init_phase={phase - 90}
aenable [en] [enabled] osc_model_event_enable
.model osc_model_event_enable adc_bridge in_low={vlogic / 2} in_high={vlogic / 2} rise_delay=1p fall_delay=1p
afeedback [clock enabled] clk_fb osc_model_event_gate
ahigh [clock enabled] clk_hs osc_model_event_gate
.model osc_model_event_gate d_and rise_delay=1p fall_delay=1p input_load=1f
.ends osc_model_event_core


.subckt osc_model en coarse0 coarse1 coarse2 coarse3 coarse4 track0 track1 track2 track3 track4 track5 track6 track7
+ track8 track9 track10 track11 track12 track13 track14 track15 track16 track17 track18 track19
+ track20 track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31
+ track32 track33 track34 track35 track36 track37 track38 track39 track40 track41 track42 track43
+ track44 track45 track46 track47 track48 track49 track50 track51 track52 track53 track54 track55
+ track56 track57 track58 track59 track60 track61 track62 track63 track64 track65 track66 track67
+ track68 track69 track70 track71 track72 track73 track74 track75 track76 track77 track78 track79
+ track80 track81 track82 track83 track84 track85 track86 track87 track88 track89 track90 track91
+ track92 track93 track94 track95 track96 track97 track98 track99 track100 track101 track102
+ track103 track104 track105 track106 track107 track108 track109 track110 track111 track112 track113
+ track114 track115 track116 track117 track118 track119 track120 track121 track122 track123 track124
+ track125 track126 track127 track128 track129 track130 track131 track132 track133 track134 track135
+ track136 track137 track138 track139 track140 track141 track142 track143 track144 track145 track146
+ track147 track148 track149 track150 track151 track152 track153 track154 track155 track156 track157
+ track158 track159 track160 track161 track162 track163 track164 track165 track166 track167 track168
+ track169 track170 track171 track172 track173 track174 track175 track176 track177 track178 track179
+ track180 track181 track182 track183 track184 track185 track186 track187 track188 track189 track190
+ track191 track192 track193 track194 track195 track196 track197 track198 track199 track200 track201
+ track202 track203 track204 track205 track206 track207 track208 track209 track210 track211 track212
+ track213 track214 track215 track216 track217 track218 track219 track220 track221 track222 track223
+ track224 track225 track226 track227 track228 track229 track230 track231 track232 track233 track234
+ track235 track236 track237 track238 track239 track240 track241 track242 track243 track244 track245
+ track246 track247 track248 track249 track250 track251 track252 track253 track254 track255 prop0
+ prop1 prop2 prop3 prop4 prop5 prop6 prop7 clk_fb clk_hs vdda vss
+ l_tank=1n c_fixed=2.4p c_coarse0=8f c_coarse1=16f c_coarse2=32f c_coarse3=64f c_coarse4=128f
+ c_track=0.27f c_prop=0.135f push=0 vdda_nom=1.8 vlogic=1.8
+ phase=0 sharpness=60 smooth=0.5 edge_cap=1p

* CONTROL SUMS
* Every line adds one conductance to its sum node, which also has one to vss, so the node sits at
* vlogic times the lines on over 257 (tracking) or 9 (proportional).
rtrack0 track0 track_sum 10k
rtrack1 track1 track_sum 10k
rtrack2 track2 track_sum 10k
rtrack3 track3 track_sum 10k
rtrack4 track4 track_sum 10k
rtrack5 track5 track_sum 10k
rtrack6 track6 track_sum 10k
rtrack7 track7 track_sum 10k
rtrack8 track8 track_sum 10k
rtrack9 track9 track_sum 10k
rtrack10 track10 track_sum 10k
rtrack11 track11 track_sum 10k
rtrack12 track12 track_sum 10k
rtrack13 track13 track_sum 10k
rtrack14 track14 track_sum 10k
rtrack15 track15 track_sum 10k
rtrack16 track16 track_sum 10k
rtrack17 track17 track_sum 10k
rtrack18 track18 track_sum 10k
rtrack19 track19 track_sum 10k
rtrack20 track20 track_sum 10k
rtrack21 track21 track_sum 10k
rtrack22 track22 track_sum 10k
rtrack23 track23 track_sum 10k
rtrack24 track24 track_sum 10k
rtrack25 track25 track_sum 10k
rtrack26 track26 track_sum 10k
rtrack27 track27 track_sum 10k
rtrack28 track28 track_sum 10k
rtrack29 track29 track_sum 10k
rtrack30 track30 track_sum 10k
rtrack31 track31 track_sum 10k
rtrack32 track32 track_sum 10k
rtrack33 track33 track_sum 10k
rtrack34 track34 track_sum 10k
rtrack35 track35 track_sum 10k
rtrack36 track36 track_sum 10k
rtrack37 track37 track_sum 10k
rtrack38 track38 track_sum 10k
rtrack39 track39 track_sum 10k
rtrack40 track40 track_sum 10k
rtrack41 track41 track_sum 10k
rtrack42 track42 track_sum 10k
rtrack43 track43 track_sum 10k
rtrack44 track44 track_sum 10k
rtrack45 track45 track_sum 10k
rtrack46 track46 track_sum 10k
rtrack47 track47 track_sum 10k
rtrack48 track48 track_sum 10k
rtrack49 track49 track_sum 10k
rtrack50 track50 track_sum 10k
rtrack51 track51 track_sum 10k
rtrack52 track52 track_sum 10k
rtrack53 track53 track_sum 10k
rtrack54 track54 track_sum 10k
rtrack55 track55 track_sum 10k
rtrack56 track56 track_sum 10k
rtrack57 track57 track_sum 10k
rtrack58 track58 track_sum 10k
rtrack59 track59 track_sum 10k
rtrack60 track60 track_sum 10k
rtrack61 track61 track_sum 10k
rtrack62 track62 track_sum 10k
rtrack63 track63 track_sum 10k
rtrack64 track64 track_sum 10k
rtrack65 track65 track_sum 10k
rtrack66 track66 track_sum 10k
rtrack67 track67 track_sum 10k
rtrack68 track68 track_sum 10k
rtrack69 track69 track_sum 10k
rtrack70 track70 track_sum 10k
rtrack71 track71 track_sum 10k
rtrack72 track72 track_sum 10k
rtrack73 track73 track_sum 10k
rtrack74 track74 track_sum 10k
rtrack75 track75 track_sum 10k
rtrack76 track76 track_sum 10k
rtrack77 track77 track_sum 10k
rtrack78 track78 track_sum 10k
rtrack79 track79 track_sum 10k
rtrack80 track80 track_sum 10k
rtrack81 track81 track_sum 10k
rtrack82 track82 track_sum 10k
rtrack83 track83 track_sum 10k
rtrack84 track84 track_sum 10k
rtrack85 track85 track_sum 10k
rtrack86 track86 track_sum 10k
rtrack87 track87 track_sum 10k
rtrack88 track88 track_sum 10k
rtrack89 track89 track_sum 10k
rtrack90 track90 track_sum 10k
rtrack91 track91 track_sum 10k
rtrack92 track92 track_sum 10k
rtrack93 track93 track_sum 10k
rtrack94 track94 track_sum 10k
rtrack95 track95 track_sum 10k
rtrack96 track96 track_sum 10k
rtrack97 track97 track_sum 10k
rtrack98 track98 track_sum 10k
rtrack99 track99 track_sum 10k
rtrack100 track100 track_sum 10k
rtrack101 track101 track_sum 10k
rtrack102 track102 track_sum 10k
rtrack103 track103 track_sum 10k
rtrack104 track104 track_sum 10k
rtrack105 track105 track_sum 10k
rtrack106 track106 track_sum 10k
rtrack107 track107 track_sum 10k
rtrack108 track108 track_sum 10k
rtrack109 track109 track_sum 10k
rtrack110 track110 track_sum 10k
rtrack111 track111 track_sum 10k
rtrack112 track112 track_sum 10k
rtrack113 track113 track_sum 10k
rtrack114 track114 track_sum 10k
rtrack115 track115 track_sum 10k
rtrack116 track116 track_sum 10k
rtrack117 track117 track_sum 10k
rtrack118 track118 track_sum 10k
rtrack119 track119 track_sum 10k
rtrack120 track120 track_sum 10k
rtrack121 track121 track_sum 10k
rtrack122 track122 track_sum 10k
rtrack123 track123 track_sum 10k
rtrack124 track124 track_sum 10k
rtrack125 track125 track_sum 10k
rtrack126 track126 track_sum 10k
rtrack127 track127 track_sum 10k
rtrack128 track128 track_sum 10k
rtrack129 track129 track_sum 10k
rtrack130 track130 track_sum 10k
rtrack131 track131 track_sum 10k
rtrack132 track132 track_sum 10k
rtrack133 track133 track_sum 10k
rtrack134 track134 track_sum 10k
rtrack135 track135 track_sum 10k
rtrack136 track136 track_sum 10k
rtrack137 track137 track_sum 10k
rtrack138 track138 track_sum 10k
rtrack139 track139 track_sum 10k
rtrack140 track140 track_sum 10k
rtrack141 track141 track_sum 10k
rtrack142 track142 track_sum 10k
rtrack143 track143 track_sum 10k
rtrack144 track144 track_sum 10k
rtrack145 track145 track_sum 10k
rtrack146 track146 track_sum 10k
rtrack147 track147 track_sum 10k
rtrack148 track148 track_sum 10k
rtrack149 track149 track_sum 10k
rtrack150 track150 track_sum 10k
rtrack151 track151 track_sum 10k
rtrack152 track152 track_sum 10k
rtrack153 track153 track_sum 10k
rtrack154 track154 track_sum 10k
rtrack155 track155 track_sum 10k
rtrack156 track156 track_sum 10k
rtrack157 track157 track_sum 10k
rtrack158 track158 track_sum 10k
rtrack159 track159 track_sum 10k
rtrack160 track160 track_sum 10k
rtrack161 track161 track_sum 10k
rtrack162 track162 track_sum 10k
rtrack163 track163 track_sum 10k
rtrack164 track164 track_sum 10k
rtrack165 track165 track_sum 10k
rtrack166 track166 track_sum 10k
rtrack167 track167 track_sum 10k
rtrack168 track168 track_sum 10k
rtrack169 track169 track_sum 10k
rtrack170 track170 track_sum 10k
rtrack171 track171 track_sum 10k
rtrack172 track172 track_sum 10k
rtrack173 track173 track_sum 10k
rtrack174 track174 track_sum 10k
rtrack175 track175 track_sum 10k
rtrack176 track176 track_sum 10k
rtrack177 track177 track_sum 10k
rtrack178 track178 track_sum 10k
rtrack179 track179 track_sum 10k
rtrack180 track180 track_sum 10k
rtrack181 track181 track_sum 10k
rtrack182 track182 track_sum 10k
rtrack183 track183 track_sum 10k
rtrack184 track184 track_sum 10k
rtrack185 track185 track_sum 10k
rtrack186 track186 track_sum 10k
rtrack187 track187 track_sum 10k
rtrack188 track188 track_sum 10k
rtrack189 track189 track_sum 10k
rtrack190 track190 track_sum 10k
rtrack191 track191 track_sum 10k
rtrack192 track192 track_sum 10k
rtrack193 track193 track_sum 10k
rtrack194 track194 track_sum 10k
rtrack195 track195 track_sum 10k
rtrack196 track196 track_sum 10k
rtrack197 track197 track_sum 10k
rtrack198 track198 track_sum 10k
rtrack199 track199 track_sum 10k
rtrack200 track200 track_sum 10k
rtrack201 track201 track_sum 10k
rtrack202 track202 track_sum 10k
rtrack203 track203 track_sum 10k
rtrack204 track204 track_sum 10k
rtrack205 track205 track_sum 10k
rtrack206 track206 track_sum 10k
rtrack207 track207 track_sum 10k
rtrack208 track208 track_sum 10k
rtrack209 track209 track_sum 10k
rtrack210 track210 track_sum 10k
rtrack211 track211 track_sum 10k
rtrack212 track212 track_sum 10k
rtrack213 track213 track_sum 10k
rtrack214 track214 track_sum 10k
rtrack215 track215 track_sum 10k
rtrack216 track216 track_sum 10k
rtrack217 track217 track_sum 10k
rtrack218 track218 track_sum 10k
rtrack219 track219 track_sum 10k
rtrack220 track220 track_sum 10k
rtrack221 track221 track_sum 10k
rtrack222 track222 track_sum 10k
rtrack223 track223 track_sum 10k
rtrack224 track224 track_sum 10k
rtrack225 track225 track_sum 10k
rtrack226 track226 track_sum 10k
rtrack227 track227 track_sum 10k
rtrack228 track228 track_sum 10k
rtrack229 track229 track_sum 10k
rtrack230 track230 track_sum 10k
rtrack231 track231 track_sum 10k
rtrack232 track232 track_sum 10k
rtrack233 track233 track_sum 10k
rtrack234 track234 track_sum 10k
rtrack235 track235 track_sum 10k
rtrack236 track236 track_sum 10k
rtrack237 track237 track_sum 10k
rtrack238 track238 track_sum 10k
rtrack239 track239 track_sum 10k
rtrack240 track240 track_sum 10k
rtrack241 track241 track_sum 10k
rtrack242 track242 track_sum 10k
rtrack243 track243 track_sum 10k
rtrack244 track244 track_sum 10k
rtrack245 track245 track_sum 10k
rtrack246 track246 track_sum 10k
rtrack247 track247 track_sum 10k
rtrack248 track248 track_sum 10k
rtrack249 track249 track_sum 10k
rtrack250 track250 track_sum 10k
rtrack251 track251 track_sum 10k
rtrack252 track252 track_sum 10k
rtrack253 track253 track_sum 10k
rtrack254 track254 track_sum 10k
rtrack255 track255 track_sum 10k
rtrack_ground track_sum vss 10k
rprop0 prop0 prop_sum 10k
rprop1 prop1 prop_sum 10k
rprop2 prop2 prop_sum 10k
rprop3 prop3 prop_sum 10k
rprop4 prop4 prop_sum 10k
rprop5 prop5 prop_sum 10k
rprop6 prop6 prop_sum 10k
rprop7 prop7 prop_sum 10k
rprop_ground prop_sum vss 10k

xcore en coarse0 coarse1 coarse2 coarse3 coarse4 track_sum prop_sum clk_fb clk_hs vdda vss osc_model_core
+ track_weight=257 prop_weight=9 l_tank={l_tank} c_fixed={c_fixed} c_coarse0={c_coarse0} c_coarse1={c_coarse1}
+ c_coarse2={c_coarse2} c_coarse3={c_coarse3} c_coarse4={c_coarse4} c_track={c_track} c_prop={c_prop}
+ push={push} vdda_nom={vdda_nom} vlogic={vlogic} phase={phase} sharpness={sharpness} smooth={smooth}
+ edge_cap={edge_cap}
.ends osc_model
