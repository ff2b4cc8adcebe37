.subckt pll_top ref_in en_osc div_rst rst_n off
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ track0 track1 track2 track3 track4 track5 track6 track7 track8 track9 track10 track11 track12 track13 track14 track15
+ track16 track17 track18 track19 track20 track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31
+ track32 track33 track34 track35 track36 track37 track38 track39 track40 track41 track42 track43 track44 track45 track46 track47
+ track48 track49 track50 track51 track52 track53 track54 track55 track56 track57 track58 track59 track60 track61 track62 track63
+ track64 track65 track66 track67 track68 track69 track70 track71 track72 track73 track74 track75 track76 track77 track78 track79
+ track80 track81 track82 track83 track84 track85 track86 track87 track88 track89 track90 track91 track92 track93 track94 track95
+ track96 track97 track98 track99 track100 track101 track102 track103 track104 track105 track106 track107 track108 track109 track110 track111
+ track112 track113 track114 track115 track116 track117 track118 track119 track120 track121 track122 track123 track124 track125 track126 track127
+ track128 track129 track130 track131 track132 track133 track134 track135 track136 track137 track138 track139 track140 track141 track142 track143
+ track144 track145 track146 track147 track148 track149 track150 track151 track152 track153 track154 track155 track156 track157 track158 track159
+ track160 track161 track162 track163 track164 track165 track166 track167 track168 track169 track170 track171 track172 track173 track174 track175
+ track176 track177 track178 track179 track180 track181 track182 track183 track184 track185 track186 track187 track188 track189 track190 track191
+ track192 track193 track194 track195 track196 track197 track198 track199 track200 track201 track202 track203 track204 track205 track206 track207
+ track208 track209 track210 track211 track212 track213 track214 track215 track216 track217 track218 track219 track220 track221 track222 track223
+ track224 track225 track226 track227 track228 track229 track230 track231 track232 track233 track234 track235 track236 track237 track238 track239
+ track240 track241 track242 track243 track244 track245 track246 track247 track248 track249 track250 track251 track252 track253 track254 track255
+ prop_en0 prop_en1 prop_en2 prop_en3
+ pre0 pre1 pre2 pre3 pre4
+ pden0 pden1 pden2
+ sel0 sel1 sel2
+ early ref_d fb clk_out
+ ack0 ack1 ack2 ack3 ack4
+ amp_high
+ vdda vddd vss

* BIAS AND OSCILLATOR
xbias en_osc pbias nbias vdda vss bias
xcoil ind_p ind_n ct vss coil
xvco ind_p ind_n ct outp outn en_osc
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ track0 track1 track2 track3 track4 track5 track6 track7 track8 track9 track10 track11 track12 track13 track14 track15
+ track16 track17 track18 track19 track20 track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31
+ track32 track33 track34 track35 track36 track37 track38 track39 track40 track41 track42 track43 track44 track45 track46 track47
+ track48 track49 track50 track51 track52 track53 track54 track55 track56 track57 track58 track59 track60 track61 track62 track63
+ track64 track65 track66 track67 track68 track69 track70 track71 track72 track73 track74 track75 track76 track77 track78 track79
+ track80 track81 track82 track83 track84 track85 track86 track87 track88 track89 track90 track91 track92 track93 track94 track95
+ track96 track97 track98 track99 track100 track101 track102 track103 track104 track105 track106 track107 track108 track109 track110 track111
+ track112 track113 track114 track115 track116 track117 track118 track119 track120 track121 track122 track123 track124 track125 track126 track127
+ track128 track129 track130 track131 track132 track133 track134 track135 track136 track137 track138 track139 track140 track141 track142 track143
+ track144 track145 track146 track147 track148 track149 track150 track151 track152 track153 track154 track155 track156 track157 track158 track159
+ track160 track161 track162 track163 track164 track165 track166 track167 track168 track169 track170 track171 track172 track173 track174 track175
+ track176 track177 track178 track179 track180 track181 track182 track183 track184 track185 track186 track187 track188 track189 track190 track191
+ track192 track193 track194 track195 track196 track197 track198 track199 track200 track201 track202 track203 track204 track205 track206 track207
+ track208 track209 track210 track211 track212 track213 track214 track215 track216 track217 track218 track219 track220 track221 track222 track223
+ track224 track225 track226 track227 track228 track229 track230 track231 track232 track233 track234 track235 track236 track237 track238 track239
+ track240 track241 track242 track243 track244 track245 track246 track247 track248 track249 track250 track251 track252 track253 track254 track255
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7
+ pbias vdda vss vco
xbuf outp outn en_osc clk_fb clk_hs nbias vdda vss outbuf
xamp ind_p ind_n ref_a nbias amp_high vdda vss ampdet

* FEEDBACK DIVIDER
xdiv1 clk_fb div_rst pre0 q1 q1b vdda vss div2
xdiv2 q1 div_rst pre1 q2 q2b vdda vss div2
xdiv3 q2 div_rst pre2 q3 q3b vdda vss div2
xdiv4 q3 div_rst pre3 q4 q4b vdda vss div2
xdiv5 q4 div_rst pre4 fb fbb vdda vss div2

* REFERENCE AND DETECTOR
xref ref_in ref_a ref_d vdda vddd vss refbuf
xpd ref_a fb fbb early vdda vss bbpd

* PROPORTIONAL WINDOW
xwin q4 fb early prop_en0 prop_en1 prop_en2 prop_en3 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 vdda
+ vss propwin

* OUTPUT PATH
xpost clk_hs pden0 pden1 pden2 d2 d4 d8 vddd vss postdiv
xmux clk_hs d2 d4 d8 ref_d sel0 sel1 sel2 off rst_n ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux

* WIRE LOADS
* Estimates from the floorplan distances, metal 2 and 3 at about 0.2 fF/um.
cw_clk_fb clk_fb vss 8f $ buffer to first divider, 40 um
cw_clk_hs clk_hs vss 20f $ buffer to output path, 100 um
cw_fb fb vss 6f $ divider to detector, 30 um
cw_fbb fbb vss 6f $ divider to detector, 30 um
cw_ref_a ref_a vss 10f $ reference buffer to detector, 50 um
cw_amp_high amp_high vss 20f $ amplitude detector to logic, 100 um
cw_ref_d ref_d vss 30f $ reference to logic and multiplexer, 150 um
cw_early early vss 20f $ detector to logic, 100 um
cw_clk_out clk_out vss 10f $ multiplexer to output pin driver, 50 um
cw_q4 q4 vss 4f $ fourth divider stage to window decoder, 20 um
cw_prop_en0 prop_en0 vss 20f $ logic to window gates, 100 um
cw_prop_en1 prop_en1 vss 20f $ as prop_en0
cw_prop_en2 prop_en2 vss 20f $ as prop_en0
cw_prop_en3 prop_en3 vss 20f $ as prop_en0
cw_prop0 prop0 vss 6f $ window gates to the oscillator's line buffers, 30 um
cw_prop1 prop1 vss 6f $ as prop0
cw_prop2 prop2 vss 6f $ as prop0
cw_prop3 prop3 vss 6f $ as prop0
cw_prop4 prop4 vss 6f $ as prop0
cw_prop5 prop5 vss 6f $ as prop0
cw_prop6 prop6 vss 6f $ as prop0
cw_prop7 prop7 vss 6f $ as prop0
.ends pll_top
