.subckt refbuf ref_in ref_a ref_d vdda vddd vss

* RECEIVER
* The receiver leans on its nfet, so its threshold sits at 0.73 V and moves only 0.2 V per volt of VDDA.
* The rising ref_in edge, which decides phase, then takes up little supply noise.
xrn refbuf_bar ref_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1.8 mA (nfet L=0.15, 444 uA/um) pulls 12 fF down on the deciding edge
xrp refbuf_bar ref_in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ kn/kp 11 sets the 0.73 V threshold, 0.2 V/V of VDDA (dc sweep)

* DETECTOR CLOCK
xap ref_a refbuf_bar vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 950 uA (pfet L=0.15, 159 uA/um) into 20 fF, 43 ps edge at tt (bench)
xan ref_a refbuf_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ falling ref_a only precharges the detector, the high threshold answers refbuf_bar early

* LOGIC COPY ON VDDD
xd1n refbuf_d1 refbuf_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, keeps the VDDD branch light on refbuf_bar
xd1p refbuf_d1 refbuf_bar vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ Wp/Wn 2 balances rise and fall (inverter table)
xd2n refbuf_d2 refbuf_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fan-out 2.4 from refbuf_d1
xd2p refbuf_d2 refbuf_d1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Wp/Wn 2 (inverter table)
xd3n ref_d refbuf_d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ fan-out 3, then 30 fF of wire and two clock inputs at fan-out 5 (inverter table, 55 ps)
xd3p ref_d refbuf_d2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ Wp/Wn 2 (inverter table)
.ends
