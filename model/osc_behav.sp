* Behavioural oscillator, output buffer and bias, digital outputs

* Sixteen bank lines into the tuning node
.subckt osc_behav_row line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 tune runit=10k
r0 line0 tune {runit}
r1 line1 tune {runit}
r2 line2 tune {runit}
r3 line3 tune {runit}
r4 line4 tune {runit}
r5 line5 tune {runit}
r6 line6 tune {runit}
r7 line7 tune {runit}
r8 line8 tune {runit}
r9 line9 tune {runit}
r10 line10 tune {runit}
r11 line11 tune {runit}
r12 line12 tune {runit}
r13 line13 tune {runit}
r14 line14 tune {runit}
r15 line15 tune {runit}
.ends

.subckt osc_behav en coarse0 coarse1 coarse2 coarse3 coarse4 track0 track1 track2 track3 track4 track5 track6
+ track7 track8 track9 track10 track11 track12 track13 track14 track15 track16 track17 track18 track19 track20
+ track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31 track32 track33
+ track34 track35 track36 track37 track38 track39 track40 track41 track42 track43 track44 track45 track46
+ track47 track48 track49 track50 track51 track52 track53 track54 track55 track56 track57 track58 track59
+ track60 track61 track62 track63 track64 track65 track66 track67 track68 track69 track70 track71 track72
+ track73 track74 track75 track76 track77 track78 track79 track80 track81 track82 track83 track84 track85
+ track86 track87 track88 track89 track90 track91 track92 track93 track94 track95 track96 track97 track98
+ track99 track100 track101 track102 track103 track104 track105 track106 track107 track108 track109 track110
+ track111 track112 track113 track114 track115 track116 track117 track118 track119 track120 track121 track122
+ track123 track124 track125 track126 track127 track128 track129 track130 track131 track132 track133 track134
+ track135 track136 track137 track138 track139 track140 track141 track142 track143 track144 track145 track146
+ track147 track148 track149 track150 track151 track152 track153 track154 track155 track156 track157 track158
+ track159 track160 track161 track162 track163 track164 track165 track166 track167 track168 track169 track170
+ track171 track172 track173 track174 track175 track176 track177 track178 track179 track180 track181 track182
+ track183 track184 track185 track186 track187 track188 track189 track190 track191 track192 track193 track194
+ track195 track196 track197 track198 track199 track200 track201 track202 track203 track204 track205 track206
+ track207 track208 track209 track210 track211 track212 track213 track214 track215 track216 track217 track218
+ track219 track220 track221 track222 track223 track224 track225 track226 track227 track228 track229 track230
+ track231 track232 track233 track234 track235 track236 track237 track238 track239 track240 track241 track242
+ track243 track244 track245 track246 track247 track248 track249 track250 track251 track252 track253 track254
+ track255 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 clk_fb clk_hs vdda vss
+ f0=3.2g ktrack=170k kprop=85k preset=128

* The coarse bits and en are not modelled. Each line adds a unit of
* conductance to the tuning node, prop lines in the ratio kprop/ktrack, so
* v(tune)/vddd = (track units + prop units * kprop/ktrack) / weight.
.param runit=10k weight={257 + 8*kprop/ktrack} centre={preset + 4*kprop/ktrack}
xtrack0 track0 track1 track2 track3 track4 track5 track6 track7 track8 track9 track10 track11 track12 track13 track14 track15 tune osc_behav_row runit={runit}
xtrack1 track16 track17 track18 track19 track20 track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31 tune osc_behav_row runit={runit}
xtrack2 track32 track33 track34 track35 track36 track37 track38 track39 track40 track41 track42 track43 track44 track45 track46 track47 tune osc_behav_row runit={runit}
xtrack3 track48 track49 track50 track51 track52 track53 track54 track55 track56 track57 track58 track59 track60 track61 track62 track63 tune osc_behav_row runit={runit}
xtrack4 track64 track65 track66 track67 track68 track69 track70 track71 track72 track73 track74 track75 track76 track77 track78 track79 tune osc_behav_row runit={runit}
xtrack5 track80 track81 track82 track83 track84 track85 track86 track87 track88 track89 track90 track91 track92 track93 track94 track95 tune osc_behav_row runit={runit}
xtrack6 track96 track97 track98 track99 track100 track101 track102 track103 track104 track105 track106 track107 track108 track109 track110 track111 tune osc_behav_row runit={runit}
xtrack7 track112 track113 track114 track115 track116 track117 track118 track119 track120 track121 track122 track123 track124 track125 track126 track127 tune osc_behav_row runit={runit}
xtrack8 track128 track129 track130 track131 track132 track133 track134 track135 track136 track137 track138 track139 track140 track141 track142 track143 tune osc_behav_row runit={runit}
xtrack9 track144 track145 track146 track147 track148 track149 track150 track151 track152 track153 track154 track155 track156 track157 track158 track159 tune osc_behav_row runit={runit}
xtrack10 track160 track161 track162 track163 track164 track165 track166 track167 track168 track169 track170 track171 track172 track173 track174 track175 tune osc_behav_row runit={runit}
xtrack11 track176 track177 track178 track179 track180 track181 track182 track183 track184 track185 track186 track187 track188 track189 track190 track191 tune osc_behav_row runit={runit}
xtrack12 track192 track193 track194 track195 track196 track197 track198 track199 track200 track201 track202 track203 track204 track205 track206 track207 tune osc_behav_row runit={runit}
xtrack13 track208 track209 track210 track211 track212 track213 track214 track215 track216 track217 track218 track219 track220 track221 track222 track223 tune osc_behav_row runit={runit}
xtrack14 track224 track225 track226 track227 track228 track229 track230 track231 track232 track233 track234 track235 track236 track237 track238 track239 tune osc_behav_row runit={runit}
xtrack15 track240 track241 track242 track243 track244 track245 track246 track247 track248 track249 track250 track251 track252 track253 track254 track255 tune osc_behav_row runit={runit}
rprop0 prop0 tune {runit*ktrack/kprop}
rprop1 prop1 tune {runit*ktrack/kprop}
rprop2 prop2 tune {runit*ktrack/kprop}
rprop3 prop3 tune {runit*ktrack/kprop}
rprop4 prop4 tune {runit*ktrack/kprop}
rprop5 prop5 tune {runit*ktrack/kprop}
rprop6 prop6 tune {runit*ktrack/kprop}
rprop7 prop7 tune {runit*ktrack/kprop}
rground tune vss {runit}

* f = f0 - ktrack * (track units - preset) - kprop * (prop units - 4)
aosc tune clk_fb osc_behav_dco
.model osc_behav_dco d_osc cntl_array=[0 {vddd}] freq_array=[{f0 + ktrack*centre} {f0 - ktrack*(weight - centre)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
abuffer clk_fb clk_hs osc_behav_buffer
.model osc_behav_buffer d_buffer rise_delay=1p fall_delay=1p

.ends
