* TRACKING UNIT
.subckt vco_track_unit tank_p tank_n ctrl vdda vss
xbuf_n plate ctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line into 2 fF of channel
xbuf_p plate ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xvar_p plate tank_p plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.58 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 330 kHz at tt, twice the step at l=0.31 (osc bench), grown in length for the least added overlap and off-state capacitance
xvar_n plate tank_n plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.58 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches var_p
.ends vco_track_unit

* TRACKING ROW
.subckt vco_track_row tank_p tank_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdda vss
xunit0 tank_p tank_n t0 vdda vss vco_track_unit
xunit1 tank_p tank_n t1 vdda vss vco_track_unit
xunit2 tank_p tank_n t2 vdda vss vco_track_unit
xunit3 tank_p tank_n t3 vdda vss vco_track_unit
xunit4 tank_p tank_n t4 vdda vss vco_track_unit
xunit5 tank_p tank_n t5 vdda vss vco_track_unit
xunit6 tank_p tank_n t6 vdda vss vco_track_unit
xunit7 tank_p tank_n t7 vdda vss vco_track_unit
xunit8 tank_p tank_n t8 vdda vss vco_track_unit
xunit9 tank_p tank_n t9 vdda vss vco_track_unit
xunit10 tank_p tank_n t10 vdda vss vco_track_unit
xunit11 tank_p tank_n t11 vdda vss vco_track_unit
xunit12 tank_p tank_n t12 vdda vss vco_track_unit
xunit13 tank_p tank_n t13 vdda vss vco_track_unit
xunit14 tank_p tank_n t14 vdda vss vco_track_unit
xunit15 tank_p tank_n t15 vdda vss vco_track_unit
.ends vco_track_row

* PROPORTIONAL UNIT
.subckt vco_prop_unit tank_p tank_n ctrl vdda vss
xbuf_n plate ctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as in the tracking unit
xbuf_p plate ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xvar_p plate tank_p plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 81 kHz at tt, a quarter of the tracking step (osc bench)
xvar_n plate tank_n plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches var_p
.ends vco_prop_unit

* COARSE BANK
* Each plate is held by three resistors, to its bit's inverted gate, to ground and to its own gate, so an open
* plate rests at VDDA/2 and a closed one at VDDA/8, each through about 89 kohm / n for n units (8 ns).
* An open plate then swings between about 0.4 and 1.3 V with its switch well off, and a closed plate
* that dips while the tank's common mode settles stays above ground, so no switch sees over 1.95 V.
* The drivers carry the dividers' current, up to 160 uA at bit 4, within 20 mV of their rails.
.subckt vco_coarse tank_p tank_n
+ coarse0 coarse1 coarse2 coarse3 coarse4 vdda vss

* BIT 0
xin0_n gate0_b coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xin0_p gate0_b coarse0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 10 uA into the open plates' dividers
xdr0_n gate0 gate0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate of 22 fF
xdr0_p gate0 gate0_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA into the closed plates' dividers
xcap0_p tank_p plate0_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=1 $ 1 unit of 71 fF, LSB 20.5 MHz at tt (osc bench)
xcap0_n tank_n plate0_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=1 $ matches cap0_p
xsw0 plate0_p gate0 plate0_n vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=3.62 as=5.44 pd=26.16 ps=39.24 $ 25 um for Q 45 when in, 17 fF a unit when out at a 0.2 V rest (unit sweep)
xup0_p plate0_p gate0_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=24 $ 178 kohm
xdown0_p plate0_p vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=32 $ 237 kohm
xhold0_p plate0_p gate0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=96 $ 711 kohm
xup0_n plate0_n gate0_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=24 $ matches up0_p
xdown0_n plate0_n vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=32 $ matches down0_p
xhold0_n plate0_n gate0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=96 $ matches hold0_p

* BIT 1
xin1_n gate1_b coarse1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1_p gate1_b coarse1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA into the open plates' dividers
xdr1_n gate1 gate1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate of 43 fF
xdr1_p gate1 gate1_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8.8 uA into the closed plates' dividers
xcap1_p tank_p plate1_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=2 $ 2 units of 71 fF, LSB 20.5 MHz at tt (osc bench)
xcap1_n tank_n plate1_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=2 $ matches cap1_p
xsw1 plate1_p gate1 plate1_n vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=7.25 as=9.06 pd=52.32 ps=65.40 $ 50 um for Q 45 when in, 17 fF a unit when out at a 0.2 V rest (unit sweep)
xup1_p plate1_p gate1_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 $ 89 kohm
xdown1_p plate1_p vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=16 $ 118 kohm
xhold1_p plate1_p gate1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=48 $ 356 kohm
xup1_n plate1_n gate1_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 $ matches up1_p
xdown1_n plate1_n vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=16 $ matches down1_p
xhold1_n plate1_n gate1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=48 $ matches hold1_p

* BIT 2
xin2_n gate2_b coarse2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2_p gate2_b coarse2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA into the open plates' dividers
xdr2_n gate2 gate2_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate of 86 fF
xdr2_p gate2 gate2_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 18 uA into the closed plates' dividers
xcap2_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=4 $ 4 units of 71 fF, LSB 20.5 MHz at tt (osc bench)
xcap2_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=4 $ matches cap2_p
xsw2 plate2_p gate2 plate2_n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=16 ad=14.50 as=16.31 pd=104.64 ps=117.72 $ 100 um for Q 45 when in, 17 fF a unit when out at a 0.2 V rest (unit sweep)
xup2_p plate2_p gate2_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ 44.5 kohm
xdown2_p plate2_p vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ 59.2 kohm
xhold2_p plate2_p gate2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24 $ 178 kohm
xup2_n plate2_n gate2_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ matches up2_p
xdown2_n plate2_n vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ matches down2_p
xhold2_n plate2_n gate2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=24 $ matches hold2_p

* BIT 3
xin3_n gate3_b coarse3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin3_p gate3_b coarse3 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA into the open plates' dividers
xdr3_n gate3 gate3_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gate of 172 fF
xdr3_p gate3 gate3_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 35 uA into the closed plates' dividers
xcap3_p tank_p plate3_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=8 $ 8 units of 71 fF, LSB 20.5 MHz at tt (osc bench)
xcap3_n tank_n plate3_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=8 $ matches cap3_p
xsw3 plate3_p gate3 plate3_n vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=32 ad=29.00 as=30.81 pd=209.28 ps=222.36 $ 200 um for Q 45 when in, 17 fF a unit when out at a 0.2 V rest (unit sweep)
xup3_p plate3_p gate3_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 $ 22.2 kohm
xdown3_p plate3_p vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ 29.6 kohm
xhold3_p plate3_p gate3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 $ 88.9 kohm
xup3_n plate3_n gate3_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 $ matches up3_p
xdown3_n plate3_n vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ matches down3_p
xhold3_n plate3_n gate3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 $ matches hold3_p

* BIT 4
xin4_n gate4_b coarse4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin4_p gate4_b coarse4 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 160 uA into the open plates' dividers
xdr4_n gate4 gate4_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch gate of 344 fF
xdr4_p gate4 gate4_b vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 70 uA into the closed plates' dividers
xcap4_p tank_p plate4_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=16 $ 16 units of 71 fF, LSB 20.5 MHz at tt (osc bench)
xcap4_n tank_n plate4_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=16 $ matches cap4_p
xsw4 plate4_p gate4 plate4_n vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=64 ad=58.00 as=59.81 pd=418.56 ps=431.64 $ 400 um for Q 45 when in, 17 fF a unit when out at a 0.2 V rest (unit sweep)
xup4_p plate4_p gate4_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.5 $ 11.1 kohm
xdown4_p plate4_p vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2 $ 14.8 kohm
xhold4_p plate4_p gate4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ 44.4 kohm
xup4_n plate4_n gate4_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.5 $ matches up4_p
xdown4_n plate4_n vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2 $ matches down4_p
xhold4_n plate4_n gate4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ matches hold4_p

.ends vco_coarse

* OSCILLATOR
.subckt vco ind_p ind_n ct outp outn en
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
+ pbias vdda vss

* ENABLE
xen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_bp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)
xen_an en_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_ap en_a en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)
xpass_n pbias en_a tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 kohm into the tail gate, a 100 MHz pole against bias noise
xpass_p pbias en_b tail_gate vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches pass_n
xtail_off tail_gate en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the tail off

* CORE
xtail ct tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=770 l=0.35 nf=70 ad=111.65 as=114.84 pd=790.3 ps=812.9 $ 87.5x the bias diode for 6.5 mA, 8.4 uA/um at vsg 1.24, gm/gds 50, table pfet L=0.35
xpair_p ind_p ind_n vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 34 uA/um at vgs 0.86, gm/ID 8.4, -2/gm of 70 ohm against 200 ohm, table nfet L=0.15
xpair_n ind_n ind_p vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ matches pair_p

* FIXED TANK CAPACITANCE
* Two plates cross-connected, so each tank node sees one top and one bottom plate.
xfix_a ind_p ind_n sky130_fd_pr__cap_mim_m3_1 w=17.99 l=17.99 $ with fix_b, 1.32 pF balances the extracted cover margins at ss_hot and ff_cold (tank bench)
xfix_b ind_n ind_p sky130_fd_pr__cap_mim_m3_1 w=17.99 l=17.99 $ matches fix_a

* BANKS
xcoarse ind_p ind_n coarse0 coarse1 coarse2 coarse3 coarse4 vdda vss vco_coarse
xrow0 ind_p ind_n
+ track0 track1 track2 track3 track4 track5 track6 track7 track8 track9 track10 track11 track12 track13 track14 track15
+ vdda vss vco_track_row
xrow1 ind_p ind_n
+ track16 track17 track18 track19 track20 track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31
+ vdda vss vco_track_row
xrow2 ind_p ind_n
+ track32 track33 track34 track35 track36 track37 track38 track39 track40 track41 track42 track43 track44 track45 track46 track47
+ vdda vss vco_track_row
xrow3 ind_p ind_n
+ track48 track49 track50 track51 track52 track53 track54 track55 track56 track57 track58 track59 track60 track61 track62 track63
+ vdda vss vco_track_row
xrow4 ind_p ind_n
+ track64 track65 track66 track67 track68 track69 track70 track71 track72 track73 track74 track75 track76 track77 track78 track79
+ vdda vss vco_track_row
xrow5 ind_p ind_n
+ track80 track81 track82 track83 track84 track85 track86 track87 track88 track89 track90 track91 track92 track93 track94 track95
+ vdda vss vco_track_row
xrow6 ind_p ind_n
+ track96 track97 track98 track99 track100 track101 track102 track103 track104 track105 track106 track107 track108 track109 track110 track111
+ vdda vss vco_track_row
xrow7 ind_p ind_n
+ track112 track113 track114 track115 track116 track117 track118 track119 track120 track121 track122 track123 track124 track125 track126 track127
+ vdda vss vco_track_row
xrow8 ind_p ind_n
+ track128 track129 track130 track131 track132 track133 track134 track135 track136 track137 track138 track139 track140 track141 track142 track143
+ vdda vss vco_track_row
xrow9 ind_p ind_n
+ track144 track145 track146 track147 track148 track149 track150 track151 track152 track153 track154 track155 track156 track157 track158 track159
+ vdda vss vco_track_row
xrow10 ind_p ind_n
+ track160 track161 track162 track163 track164 track165 track166 track167 track168 track169 track170 track171 track172 track173 track174 track175
+ vdda vss vco_track_row
xrow11 ind_p ind_n
+ track176 track177 track178 track179 track180 track181 track182 track183 track184 track185 track186 track187 track188 track189 track190 track191
+ vdda vss vco_track_row
xrow12 ind_p ind_n
+ track192 track193 track194 track195 track196 track197 track198 track199 track200 track201 track202 track203 track204 track205 track206 track207
+ vdda vss vco_track_row
xrow13 ind_p ind_n
+ track208 track209 track210 track211 track212 track213 track214 track215 track216 track217 track218 track219 track220 track221 track222 track223
+ vdda vss vco_track_row
xrow14 ind_p ind_n
+ track224 track225 track226 track227 track228 track229 track230 track231 track232 track233 track234 track235 track236 track237 track238 track239
+ vdda vss vco_track_row
xrow15 ind_p ind_n
+ track240 track241 track242 track243 track244 track245 track246 track247 track248 track249 track250 track251 track252 track253 track254 track255
+ vdda vss vco_track_row
xprop0 ind_p ind_n prop0 vdda vss vco_prop_unit
xprop1 ind_p ind_n prop1 vdda vss vco_prop_unit
xprop2 ind_p ind_n prop2 vdda vss vco_prop_unit
xprop3 ind_p ind_n prop3 vdda vss vco_prop_unit
xprop4 ind_p ind_n prop4 vdda vss vco_prop_unit
xprop5 ind_p ind_n prop5 vdda vss vco_prop_unit
xprop6 ind_p ind_n prop6 vdda vss vco_prop_unit
xprop7 ind_p ind_n prop7 vdda vss vco_prop_unit

* OUTPUT LINES
r_out_p ind_p outp sky130_fd_pr__res_generic_m4 w=2 l=60 $ 60 um of metal 4 to the buffer
r_out_n ind_n outn sky130_fd_pr__res_generic_m4 w=2 l=60 $ matches r_out_p
.ends vco
