.subckt propwin q4 fb early en0 en1 en2 en3 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 vdda vss

* ENABLE RESTORE
* en0 to en3 come from the logic on vddd, up to 0.18 V away from vdda. A static line at vdda - 0.18 V leaves
* the restoring pfet 0.18 V short of its gate, well under its threshold, so the first inverter only leaks.
xe0bn en0_b en0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, static control
xe0bp en0_b en0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ Wp/Wn 2 (inverter table)
xe0an en0_a en0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, two gate inputs that settle 7 ns before the window
xe0ap en0_a en0_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ Wp/Wn 2 (inverter table)
xe1bn en1_b en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xe0bn
xe1bp en1_b en1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xe0bp
xe1an en1_a en1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xe0an
xe1ap en1_a en1_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xe0ap
xe2bn en2_b en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xe0bn
xe2bp en2_b en2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xe0bp
xe2an en2_a en2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xe0an
xe2ap en2_a en2_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xe0ap
xe3bn en3_b en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xe0bn
xe3bp en3_b en3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xe0bp
xe3an en3_a en3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as xe0an
xe3ap en3_a en3_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xe0ap

* DECISION
xdbn early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ about 4 fF on early, four line gates and xdan at fan-out 5
xdbp early_b early vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ Wp/Wn 2 (inverter table)
xdan early_a early_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ four line gates at fan-out 5
xdap early_a early_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ Wp/Wn 2 (inverter table)

* WINDOW DECODE
* While the window can open or close, fb is low and steady, so both window edges come from q4 through the
* same devices. The fb pfet sits at vdda so that the node between the two pfets is already charged when
* q4 falls. One minimum inverter's gate on each of q4 and fb, about 2 fF (nfet and pfet tables). With the
* 4 fF wire on q4 they delay q4 by 15 ps and the fb and fbb crossing by 29 ps at tt (propwin bench deck with
* and without the decoder). That adds to the divider's latency, and fb's rise moves 2.7 ps more than fbb's fall.
xwfn decode fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum input on fb
xwqn decode q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum input on q4
xwfp stack fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ minimum input on fb, Wp/Wn 2
xwqp decode q4 stack vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ minimum input on q4, the opening edge's pull-up
* The series pull-up makes decode rise slower than it falls. The next inverter is skewed the other way
* (strong nfet, weak pfet), so the window's two edges come through with about equal delay.
xwbn window_b decode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ fast fall on the opening edge
xwbp window_b decode vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ ratio 1, slower rise on the closing edge
xwan window window_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ eight line gate inputs, about 28 fF, fan-out 5
xwap window window_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.088 as=1.088 pd=8.08 ps=8.08 nf=1 $ Wp/Wn 2.5 for equal edges
cw_window window vss 3f $ wire estimate, 15 um along the eight gates

* LINE GATES
* Centre-on lines: prop0 to prop3 = NOT(en AND window AND NOT early), one NAND3 each. The window input sits
* next to the output, since it switches last. Each line drives a vco line buffer (about 1.3 fF) and 30 um of wire.
xl0n1 prop0 window l0m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ three in series pull down like a 0.42 um nfet, 9 fF in about 40 ps
xl0n2 l0m1 early_b l0m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ see xl0n1
xl0n3 l0m2 en0_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ see xl0n1
xl0p1 prop0 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ 2.5x the stack's equivalent width, equal edges
xl0p2 prop0 early_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ see xl0p1
xl0p3 prop0 en0_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ see xl0p1
xl1n1 prop1 window l1m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl1n2 l1m1 early_b l1m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl1n3 l1m2 en1_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl1p1 prop1 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl1p2 prop1 early_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl1p3 prop1 en1_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl2n1 prop2 window l2m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl2n2 l2m1 early_b l2m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl2n3 l2m2 en2_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl2p1 prop2 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl2p2 prop2 early_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl2p3 prop2 en2_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl3n1 prop3 window l3m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl3n2 l3m1 early_b l3m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl3n3 l3m2 en3_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xl3p1 prop3 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl3p2 prop3 early_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xl3p3 prop3 en3_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1

* Centre-off lines: prop4 to prop7 = en AND window AND early, the same NAND3 as the centre-on lines, so the
* window sees eight equal inputs, and an inverter to the line.
xh0n1 h0 window h0m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1, into the output inverter alone
xh0n2 h0m1 early_a h0m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xh0n3 h0m2 en0_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xl0n1
xh0p1 h0 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh0p2 h0 early_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh0p3 h0 en0_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xo0n prop4 h0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ line buffer and 30 um of wire, 9 fF at fan-out 3
xo0p prop4 h0 vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ ratio 2.5 for equal edges
xh1n1 h1 window h1m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh1n2 h1m1 early_a h1m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh1n3 h1m2 en1_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh1p1 h1 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh1p2 h1 early_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh1p3 h1 en1_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xo1n prop5 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xo0n
xo1p prop5 h1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ as xo0p
xh2n1 h2 window h2m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh2n2 h2m1 early_a h2m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh2n3 h2m2 en2_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh2p1 h2 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh2p2 h2 early_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh2p3 h2 en2_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xo2n prop6 h2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xo0n
xo2p prop6 h2 vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ as xo0p
xh3n1 h3 window h3m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh3n2 h3m1 early_a h3m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh3n3 h3m2 en3_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ as xh0n1
xh3p1 h3 window vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh3p2 h3 early_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xh3p3 h3 en3_a vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 nf=1 $ as xl0p1
xo3n prop7 h3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as xo0n
xo3p prop7 h3 vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ as xo0p
.ends propwin
