.subckt ampdet ind_p ind_n ref_a nbias amp_high vdda vss

* LEVEL CURRENT
* A copy of the bias's current rises by about 30% from -40 to 125 C and the kit's xhigh_po holds its value,
* so a level from that copy alone would move the trip as much. A second current, an nfet's gate voltage over a resistor, falls with
* temperature. The sum is weighted so that the level falls a little with temperature, because the followers'
* offset at the narrow peaks rises.
xn_copy ptat nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 6.4 uA at tt, 1/17 of the unit's W/L, long for matching against it
xp_ptat ptat ptat vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the rising current, lvt so the reference loop below fits under it
xp_seed gate_ref ptat vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of p_ptat, 1.6 uA into the reference nfet
xn_vgs gate_ref vgs vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10 keeps it in weak inversion at 1.6 uA, vgs 0.56 V falling 0.6 mV/K
xn_follow ctat gate_ref vgs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries vgs over r_vgs, the loop gain of n_vgs holds it
xr_vgs vgs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=29 $ about 210 kohm, 2.6 uA at tt
xp_ctat ctat ctat vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the falling current
xc_vgs gate_ref vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, steadies the two-nfet loop

* LEVEL
* The sum flows into the midpoint of two resistors from the tank nodes, so the replica's gate sits a fixed
* level above the tank's mean.
xp_sum_ptat level ptat vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.74 l=4 ad=0.215 as=0.215 pd=2.06 ps=2.06 $ 0.6 uA, so the level falls 8% from -40 to 125 C against the followers' rising offset
xp_sum_ctat level ctat vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.6 uA, equal to p_ctat
xr_sense_p ind_p level vss sky130_fd_pr__res_xhigh_po w=0.35 l=26 $ 193 kohm, with its twin 97 kohm, 0.31 V at 3.2 uA
xr_sense_n ind_n level vss sky130_fd_pr__res_xhigh_po w=0.35 l=26 $ matches r_sense_p
xc_level level vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, holds the tank's second harmonic under 1 mV

* BLEED
xp_seed_bleed bleed ptat vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.7 uA, lvt as p_ptat
xn_bleed bleed bleed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low overdrive, so the sinks stay saturated at 0.3 V
xn_sink_hold hold bleed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.2 uA empties 110 fF by 0.14 V in about 13 ns
xn_sink_ref ref bleed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches n_sink_hold

* PEAK DETECTOR
* The followers and the sense resistors sit beside the tank, so the 100 um lines to the comparator carry
* hold and level and add nothing to the tank.
xn_peak_p vdda ind_p hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.6 to 2.8 fF a tank node with the stub and sense resistor (bench)
xn_peak_n vdda ind_n hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches n_peak_p
xc_hold hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, ripple about 2 mV over half a cycle
xn_replica vdda level ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8x the followers' width offsets part of their higher vgs at the narrow peaks
xc_ref ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches c_hold, so both inputs take the same kickback

* COMPARATOR
* A pfet sense amplifier, because hold and ref sit near 0.4 V. It decides while ref_a is low, half a period
* away from the edge on which the logic samples amp_high.
xc_tail tail ref_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while ref_a is low, about 3 fF on ref_a with the four clears
xc_in_a xa hold tail vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 for a few mV of offset
xc_in_b xb ref tail vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches c_in_a
xc_pa outa outb xa vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xc_pb outb outa xb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches c_pa
xc_na outa outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ returns the losing side to ground
xc_nb outb outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches c_na
xc_ra outa ref_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears outa in the high half
xc_rb outb ref_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches c_ra
xc_rxa xa ref_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears xa
xc_rxb xb ref_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches c_rxa

* DECISION INVERTERS
* High thresholds, so the rise that both outputs share at the start of a decision never reaches the latch.
xd_an set_b outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xd_ap set_b outa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pfet puts the threshold near 1 V
xd_bn reset_b outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches d_an
xd_bp reset_b outb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches d_ap

* SR LATCH
* NAND pair on active-low inputs, both high while the sense amplifier is cleared
xl_qp1 q set_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static latch, edge time uncritical
xl_qp2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ with l_qp1
xl_qn1 q set_b q_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xl_qn2 q_s qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ with l_qn1
xl_bp1 qb reset_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches l_qp1
xl_bp2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches l_qp2
xl_bn1 qb reset_b qb_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches l_qn1
xl_bn2 qb_s q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches l_qn2

* OUTPUT
* q is set when ref wins, that is when the swing is below the trip
xo_n amp_high q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF of wire and a flop input in under 0.5 ns
xo_p amp_high q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (inverter table)

* WIRE LOADS
c_hold_line hold vss 10f $ estimate, 100 um line from the followers at the tank
c_level_line level vss 10f $ estimate, 100 um line from the sense resistors at the tank
c_stub_p ind_p vss 1f $ estimate, 10 um stub from the tank to a follower and a resistor
c_stub_n ind_n vss 1f $ matches c_stub_p
.ends ampdet
