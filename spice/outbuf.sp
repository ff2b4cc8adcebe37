.subckt outbuf inp inn en clk_fb clk_hs nbias vdda vss

* ENABLE
* en comes from the logic on vddd, up to 0.18 V below vdda, so it is restored on vdda first.
xenbn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, static line
xenbp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ ratio 2
xenan en_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, static line
xenap en_a en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ ratio 2

* REFERENCE
* One copy of the bias cell's buffer reference, mirrored from vdda into two ground-referenced levels.
xrn pd nbias rs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ the bias cell's unit device, 100 uA
xrs rs en_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ stops the replica, 10 mV drop at 100 uA
xpdi pd pd vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ 2.5 uA/um, vsg near 1.05 V keeps xrn saturated, long L for little supply gain in the copies
xpt vt pd vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ 100 uA into the tail diode
xpc vc pd vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ 50 uA into the input level
xpoff pd en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, holds the mirror off

* Tail level
xtd vt vt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ the tail's current density, 17 uA/um
xcvt vt vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds the tail gate against the pair's 6.4 GHz kick
xvtoff vt en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, holds the tail off

* Input level
* The pair's gates sit one pair gate-source voltage above 0.35 V, so the tail stays above its
* saturation voltage at every corner, and nothing in the level refers to vdda.
xcr vc vc vx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pair's density at 50 uA, 50 uA/um
xrx vx vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.1 $ 7 kohm, 0.35 V at 50 uA
xcvc vc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds the gate level against the pair's kickback
xvcoff vc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, holds the gates low

* INPUT STAGE
* The tank is AC-coupled, so the common mode of the oscillator (0.6 to 1.3 V) never reaches the pair.
xcip gp inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, 12x the pair gate, bottom plate on the tank side
xcin gn inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as xcip
xrgp gp vc vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ 147 kohm, input corner near 9 MHz, far below 3.2 GHz
xrgn gn vc vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ as xrgp
xm1 o1n gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 0.3 mA a side at balance, table nfet L=0.15
xm2 o1p gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ as xm1
xmt tail vt vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ 8x the tail diode, 0.68 mA at tt, 0.3 V or more across it against about 0.2 V of saturation voltage
xl1 vfil o1n vss sky130_fd_pr__res_high_po_1p41 l=8.7 $ 2.4 kohm, 1 V of swing at ss, -40 C, where the converter is weakest
xl2 vfil o1p vss sky130_fd_pr__res_high_po_1p41 l=8.7 $ as xl1
cw_o1n o1n vss 3f $ wire estimate, 15 um to the converter
cw_o1p o1p vss 3f $ wire estimate, 15 um to the converter

* LOCAL RAIL
* The input stage's loads, the converter and both drivers sit on vfil. On vdda itself their CMOS edges moved
* by about -100 ps/V, because clk_hs is read at half of vddd and the pull-ups gain drive with vdda.
* The loads must share the rail: on vdda, their ripple reached the converter's gates through its coupling
* capacitors against bias lines held to vfil, and clk_hs moved by +78 ps/V in quadrature at ss_hot.
xrfil vdda vfil vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ 100 ohm, 0.1 to 0.2 V drop at 1.1 to 2 mA
xcfil vss vfil vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=80 $ 260 pF of gate, pole near 6 MHz with xrfil, where 12 MHz passed half of a 20 MHz ripple

* CONVERTER BIAS
* Both gate bias nodes sit at the trip point of a replica, filtered below 1 MHz. The pfet node is held
* to vfil and the nfet node to vss, so ripple on vfil leaves both gate drives of the converter unchanged.
* At 450 fF each, biasp lagged its rail at 100 MHz and the converter's pfets gained drive with the ripple.
xrep_n rep rep rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ a third of the converter nfet, same ratio
xrep_p rep rep vfil vfil sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ ratio 3 from the pfet and nfet tables at VGS 0.9
xrep_s rn en_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stops the replica, a few mV at its current
xrbp rep biasp vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ 294 kohm filter, corner 0.3 MHz with xcbp
xrbn rep biasn vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ as xrbp
xcbp biasp vfil sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to vfil
xcbn biasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to vss
xbpoff biasp en_a vfil vfil sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, pfet bias line to its rail when off
xbnoff biasn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, nfet bias line to vss when off

* CONVERTER
* Each gate has its own coupling capacitor and an 11 kohm return to its bias node. The return holds
* the gate to its bias node at 20 MHz and takes almost none of the 3.2 GHz signal.
xcpp app o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, 7x the pfet gate
xcnp anp o1n sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, 10x the nfet gate
xrpp app biasp vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ 11 kohm, high-pass corner 200 MHz with xcpp
xrnp anp biasn vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ 11 kohm, high-pass corner 400 MHz with xcnp
xap bp app vfil vfil sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ ratio 3, fan-out 2 into the first clk_fb inverter
xan bp anp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ inverter table wn 1.0 ratio 3
xcpn apn o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as xcpp
xcnn ann o1p sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ as xcnp
xrpn apn biasp vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ as xrpp
xrnn ann biasn vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 $ as xrnp
xapn bn apn vfil vfil sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ as xap, fan-out 2 into the clk_hs pre-driver
xann bn ann vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as xan
cw_bp bp vss 2f $ wire estimate, 10 um
cw_bn bn vss 2f $ wire estimate, 10 um

* OUTPUTS HELD WHEN OFF
xbphold bp en_a vfil vfil sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, bp high, so clk_fb low
xbnhold bn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, bn low, so clk_hs low

* COMPLEMENT KEEPER
xkpn bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, only aligns the two sides
xkpp bn bp vfil vfil sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ ratio 3
xknn bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xkpn
xknp bp bn vfil vfil sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xkpp

* CLK_HS DRIVER
* Both gates of the driver are on hpre, so its two halves switch at one threshold.
xhpn hpre bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ fan-out 3 into the driver
xhpp hpre bn vfil vfil sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ ratio 2.5
xdhn clk_hs hpre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ receivers and 20 fF of wire, about 60 fF
xdhp clk_hs hpre vfil vfil sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ ratio 3

* CLK_FB DRIVER
* Three inverters from bp keep clk_fb in phase with clk_hs and restore full swing for the first divider
* stage at 4.3 GHz at ss_hot. Taken from bn beside the clk_hs pre-driver, it reached only 1.6 V there.
xf1n f1 bp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ loads bp about as the pre-driver loads bn
xf1p f1 bp vfil vfil sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ ratio 2.7
xf2n fbpre f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fan-out 2 into the driver
xf2p fbpre f1 vfil vfil sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ ratio 2.5
xdfn clk_fb fbpre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ first div2 input and 8 fF of wire, fan-out 3
xdfp clk_fb fbpre vfil vfil sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ ratio 3
.ends outbuf
