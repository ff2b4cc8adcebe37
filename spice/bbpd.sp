.subckt bbpd ref fb fbb early vdda vss

* SENSE AMPLIFIER
xtail bbpd_tail ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.9 mA at full clock (nfet L=0.15, 444 uA/um), aperture 25 to 48 ps after ref's midpoint (bench)
xina bbpd_xa fb bbpd_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ gm/ID 8 at the 0.9 V crossing (nfet L=0.15, vgs 0.9), 1.5 fF on each divider output
xinb bbpd_xb fbb bbpd_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches xina
xna bbpd_outa bbpd_outb bbpd_xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ regeneration, 0.3 mS at the 0.9 V balance point into 7 fF (nfet L=0.15, vgs 0.9)
xnb bbpd_outb bbpd_outa bbpd_xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xna
xpa bbpd_outa bbpd_outb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ restores the winning output, 3x weaker than the nfet at 0.9 V so the pull-down leads
xpb bbpd_outb bbpd_outa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xpa
xprea bbpd_outa ref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ precharges 7 fF in about 100 ps of the 5 ns low phase (pfet L=0.15, 159 uA/um)
xpreb bbpd_outb ref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xprea
xprexa bbpd_xa ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, clears the last decision's charge from xa
xprexb bbpd_xb ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matches xprexa
* The switch joins xa and xb while ref is high. Without it the losing side loses its only path to ground
* when fb and fbb swap inside the aperture, and a decision near the flip hung at mid-rail for up to 2 ns.
xshort bbpd_xa ref bbpd_xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, 2.4 kohm (dc) keeps most of the input pair's imbalance

* DECISION INVERTERS
* The thresholds sit low, so the common-mode dip of outa and outb at the start of a decision never reaches the latch.
xsan bbpd_set bbpd_outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ kn/kp 6.6 puts the threshold at 0.77 V (dc sweep), under the 0.9 V balance point
xsap bbpd_set bbpd_outa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, raises one NOR input of 3 fF in about 50 ps
xsbn bbpd_reset bbpd_outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xsan
xsbp bbpd_reset bbpd_outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matches xsap

* SR LATCH
xqn1 bbpd_q bbpd_reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ NOR pull-down, twice minimum against the 2 um pfet stack
xqn2 bbpd_q bbpd_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ matches xqn1
xqp1 bbpd_qs bbpd_reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two in series, 2.4x the nfet for a 2.8 mobility ratio (nfet and pfet tables)
xqp2 bbpd_q bbpd_qb bbpd_qs vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches xqp1
xbn1 bbpd_qb bbpd_set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ matches xqn1
xbn2 bbpd_qb bbpd_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ matches xqn1
xbp1 bbpd_qbs bbpd_set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches xqp1
xbp2 bbpd_qb bbpd_q bbpd_qbs vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches xqp1

* RETIMING FLOP
* The latch decides within 1 ns of the rising reference edge, so a flop on the falling edge moves early half a
* period away from the edge at which the logic captures it. The master is open while ref is high and the slave
* while ref is low. Its clock phases come from two local inverters, so ref_a carries only one small gate more.
xrbn bbpd_clkb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, the only added load on ref (about 1 fF)
xrbp bbpd_clkb ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ Wp/Wn 2 (inverter table)
xrcn bbpd_clk bbpd_clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, four gate halves (about 4 fF), and its edges come 4 ns after the data has settled
xrcp bbpd_clk bbpd_clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ with xrcn

* The flop reads qb through its own inverter, and q drives a copy of it, so both latch nodes carry one
* minimum gate and no transmission gate kicks charge back into the latch.
xdin bbpd_d bbpd_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, drives one gate pair and a diffusion at 100 MHz
xdip bbpd_d bbpd_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ Wp/Wn 2 (inverter table)
xsdn bbpd_spare bbpd_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ copy of xdin, gives q the load that qb carries
xsdp bbpd_spare bbpd_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ copy of xdip

* master
xmtn bbpd_d bbpd_clk bbpd_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, the master node has the 4 ns left of the high phase to follow the latch
xmtp bbpd_d bbpd_clkb bbpd_m1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum
xm1n bbpd_m2 bbpd_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ twice minimum, drives the output driver's 5 fF gate through the slave gate
xm1p bbpd_m2 bbpd_m1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ Wp/Wn 2 (inverter table)
xmfn bbpd_mf bbpd_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, the keeper loop is closed only while the input gate is shut, so it never fights it
xmfp bbpd_mf bbpd_m2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xmkn bbpd_mf bbpd_clkb bbpd_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, closes the keeper loop while ref is low
xmkp bbpd_mf bbpd_clk bbpd_m1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum

* slave
xstn bbpd_m2 bbpd_clkb bbpd_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ twice minimum, about 1.5 kohm into the output driver's 5 fF gate
xstp bbpd_m2 bbpd_clk bbpd_s1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ with xstn
xs1n bbpd_s2 bbpd_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, feeds only the keeper
xs1p bbpd_s2 bbpd_s1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ Wp/Wn 2 (inverter table)
xsfn bbpd_sf bbpd_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xsfp bbpd_sf bbpd_s2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xskn bbpd_sf bbpd_clk bbpd_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, closes the keeper loop while ref is high
xskp bbpd_sf bbpd_clkb bbpd_s1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum

* OUTPUT
* d and m1 carry the level of q, m2 and s1 that of qb, so early, the inverse of s1, follows q as before.
xon early bbpd_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 20 fF of wire and a flop input, fan-out 6, under 100 ps (inverter table)
xop early bbpd_s1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 nf=1 $ Wp/Wn 2.5 balances rise and fall (inverter table)
.ends
