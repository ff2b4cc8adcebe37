.subckt outbuf inp inn clk_fb clk_hs nbias vdda vss

* INPUT STAGE
* The tank is AC-coupled, so the common mode of the oscillator (0.6 to 1.3 V) never reaches the pair.
xcip gp inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, 12x the pair gate, bottom plate on the tank side
xcin gn inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as xcip
xrgp gp gate vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ 147 kohm, input corner near 9 MHz, far below 3.2 GHz
xrgn gn gate vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrgp
xrgt vdda gate vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ 22 kohm top of the 0.7 VDDA divider, 25 uA
xrgb gate vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ 51 kohm bottom, keeps the pair out of triode at the larger swing
xcgt gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds the gate bias against the pair's kickback
xm1 o1n gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 0.3 mA a side at balance, table nfet L=0.15
xm2 o1p gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ as xm1
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ six times the 1/0.5 reference, 0.6 mA
xl1 vdda o1n vss sky130_fd_pr__res_high_po_1p41 l=6.5 $ 1.8 kohm, 1.1 V swing at 0.6 mA, pole near 4.5 GHz
xl2 vdda o1p vss sky130_fd_pr__res_high_po_1p41 l=6.5 $ as xl1
cw_o1n o1n vss 3f $ wire estimate, 15 um to the converter
cw_o1p o1p vss 3f $ wire estimate, 15 um to the converter

* CONVERTER BIAS
* Both gate bias nodes sit at the trip point of a replica, filtered below 1 MHz. The pfet node is held
* to vdda and the nfet node to vss, so supply ripple leaves both gate drives of the converter unchanged.
* The holding capacitors must be stiff against the gate returns and gate capacitance hung on them.
* At 450 fF each, biasp lagged vdda at 100 MHz and the converter's pfets gained drive with the ripple.
xrep_n rep rep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ a third of the converter nfet, same ratio
xrep_p rep rep vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ ratio 3 from the pfet and nfet tables at VGS 0.9
xrbp rep biasp vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ 294 kohm filter, corner 0.3 MHz with xcbp
xrbn rep biasn vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ as xrbp
xcbp biasp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to vdda
xcbn biasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to vss

* CONVERTER
* Each gate has its own coupling capacitor and an 11 kohm return to its bias node. The return holds
* the gate to its bias node at 20 MHz and takes almost none of the 3.2 GHz signal.
xcpp app o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, 7x the pfet gate
xcnp anp o1n sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, 10x the nfet gate
xrpp app biasp vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ 11 kohm, high-pass corner 200 MHz with xcpp
xrnp anp biasn vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ 11 kohm, high-pass corner 400 MHz with xcnp
xap bp app vdda vdda sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ ratio 3, fan-out 2 into the clk_hs driver
xan bp anp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ inverter table wn 1.0 ratio 3, fan-out 2
xcpn apn o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as xcpp
xcnn ann o1p sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ as xcnp
xrpn apn biasp vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ as xrpp
xrnn ann biasn vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ as xrnp
xapn bn apn vdda vdda sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ as xap
xann bn ann vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as xan
cw_bp bp vss 2f $ wire estimate, 10 um
cw_bn bn vss 2f $ wire estimate, 10 um

* COMPLEMENT KEEPER
xkpn bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, only aligns the two sides
xkpp bn bp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ ratio 3
xknn bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xkpn
xknp bp bn vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xkpp

* CLK_HS DRIVER
* The pull-up gate is AC-coupled to the vdda-held bias node, and its pull-down gate stays DC-coupled.
* The return's corner sits above the 20 to 100 MHz ripple band, so dp mostly follows vdda there.
* At 11 kohm (110 MHz) it followed only partly at 100 MHz, and the rising edge moved by -34 ps/V
* in phase and -49 ps/V in quadrature at tt. A lower return overshoots the other way at ss_hot.
xcdp dp bp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, 8x the pfet gate
xrdp dp biasp vss sky130_fd_pr__res_xhigh_po_0p35 l=0.6 $ 4.4 kohm, corner near 230 MHz with xcdp
xdhn clk_hs bp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ 50 fF load at fan-out 2.6
xdhp clk_hs dp vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1 $ ratio 3
cw_dp dp vss 2f $ bottom plate and wire estimate

* CLK_FB DRIVER
* A light inverter restores the swing of bn before the driver, so that clk_fb stays full swing at 4.3 GHz at ss_hot.
* A copy of the clk_hs driver on bp and dp moved with VDDA as clk_hs does, but clk_fb then swung only
* 0.96 to 1.62 V at 4.3 GHz at ss_hot.
xdfan fbpre bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ about 3 fF on bn
xdfap fbpre bn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ ratio 2 puts the trip near the middle of bn
xdfn clk_fb fbpre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ first div2 input and 8 fF of wire, fan-out 3
xdfp clk_fb fbpre vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ ratio 3
.ends outbuf
