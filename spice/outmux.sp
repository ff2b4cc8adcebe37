* GATES

.subckt outmux_inv a y vddd vss wn=0.42 wp=0.84
* pull-down, width from the instance
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
* pull-up, width from the instance
XP y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends

.subckt outmux_nand2 a b y vddd vss wn=0.84 wp=0.84
* two in series, width from the instance
XNA mid a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
* see XNA
XNB y b mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
* width from the instance
XPA y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
* see XPA
XPB y b vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends

.subckt outmux_nor2 a b y vddd vss wn=0.42 wp=1.68
* width from the instance
XNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
* see XNA
XNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
* two in series, width from the instance
XPA mid a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
* see XPA
XPB y b mid vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends

.subckt outmux_nor4 a b c d y vddd vss
* minimum, select decode at the 100 MHz rate
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* minimum, select decode at the 100 MHz rate
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* minimum, select decode at the 100 MHz rate
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* minimum, select decode at the 100 MHz rate
XND y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* four in series, kept small because a slow rise only delays a switch by one clock
XPA m1 a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XPA
XPB m2 b m1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XPA
XPC m3 c m2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XPA
XPD y d m3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
.ends

.subckt outmux_tg a b on onb vddd vss
* minimum pass device, a latch node drives only one gate
XN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* equal to the nfet so the pair passes both levels
XP a onb b vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends

* FLIP-FLOPS

* Rising edge of cp, with cn its complement. A falling-edge flop is the same cell with cp and cn swapped.
.subckt outmux_flop d q qb cp cn vddd vss
Xin d m1 cn cp vddd vss outmux_tg
* ratio 2 for least delay, inverter table wn 0.42
Xm m1 m2 vddd vss outmux_inv wn=0.42 wp=0.84
* keeper, minimum so the input gate wins at once
Xmk m2 mk vddd vss outmux_inv wn=0.42 wp=0.42
Xmf mk m1 cp cn vddd vss outmux_tg
Xpass m2 s1 cp cn vddd vss outmux_tg
* ratio 2 for least delay, fan-out under 4
Xs s1 q vddd vss outmux_inv wn=0.42 wp=0.84
* keeper and complement, minimum
Xsk q qb vddd vss outmux_inv wn=0.42 wp=0.84
Xsf qb s1 cn cp vddd vss outmux_tg
.ends

* As outmux_flop, and clear low forces q low at once whatever the clock does.
.subckt outmux_flopc d q qb clear cp cn vddd vss
Xin d m1 cn cp vddd vss outmux_tg
* single device of the stack set to the inverter's nfet, ratio 2 pull-up kept
Xm m1 clear m2 vddd vss outmux_nand2 wn=0.84 wp=0.84
* keeper, minimum so the input gate wins at once
Xmk m2 mk vddd vss outmux_inv wn=0.42 wp=0.42
Xmf mk m1 cp cn vddd vss outmux_tg
Xpass m2 s1 cp cn vddd vss outmux_tg
* ratio 2 for least delay, fan-out 2
Xs s1 q vddd vss outmux_inv wn=0.64 wp=1.28
* keeper and complement, clear pulls its output high and q low through the slave
Xsk q clear qb vddd vss outmux_nand2 wn=0.84 wp=0.84
Xsf qb s1 cn cp vddd vss outmux_tg
.ends

* Rising-edge true single-phase flop for the clk_hs channel. Its nodes are dynamic, which holds while
* clk_hs runs.
.subckt outmux_tspc d qb clk vddd vss
* input stage, pull-up stack at 2.4x the nfet for equal drive
XP1 a d vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* see XP1
XP2 x clk a vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* minimum, single pull-down
XN3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* precharge, single device against a stack of two nfets
XP4 y clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* evaluate stack, 2x minimum
XN5 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XN5
XN6 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* output stage into one inverter, pfet at 2x the nfet stack
XP7 qb y vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
* stack of two at 2x minimum
XN8 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XN8
XN9 c y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
.ends

* CHANNEL

* Both flops take the rising edge of the channel's clock, and a latch passes the enable on while open is
* high. Open leads source, the inverted clock at the gate, by about the latch's own delay, so the gate
* opens and closes while source is high and the bus sits high. At 3.2 GHz a falling-edge flop driving the
* gate directly settled after the half period had ended.
* The enable may rise only while every other channel's enable is low.
.subckt outmux_channel cp cn source open openb req other1 other2 other3 other4 rst_n clear hold_clear en bus vddd vss
+ gaten=1 gatep=2.5 latchn=0.84 latchp=0.84 enn=0.42 enp=1.68
Xidle other1 other2 other3 other4 idle vddd vss outmux_nor4
* minimum, 100 MHz request
Xstartb req idle startb vddd vss outmux_nand2 wn=0.42 wp=0.42
* minimum, 100 MHz request
Xstart startb start vddd vss outmux_inv wn=0.42 wp=0.84
Xsync start sync syncb rst_n cp cn vddd vss outmux_flopc
Xenable sync flopped floppedq clear cp cn vddd vss outmux_flopc
* second rail for the latch, ratio 2 at fan-out 1, faster than the flop's own complement
Xflopb flopped floppedb vddd vss outmux_inv wn=0.64 wp=1.28

* GATE LATCH
* Both rails are latched, so that the gate's nfet and pfet drives each sit two gates after the latch and
* switch together well inside the gate's high half period.
* pass devices at twice minimum so the latch settles within a third of the 3.2 GHz half period
XLN flopped open held vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XLN
XLP flopped openb held vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XLN
XLNB floppedb open heldb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XLN
XLPB floppedb openb heldb vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* active-high copy of the latch clear, static
Xset hold_clear holdset vddd vss outmux_inv wn=0.42 wp=0.84
* Each latch node drives one light inverter, which also closes its keeper, and the gate drivers follow.
* With the drivers on the latch nodes, a latch node reached only half the supply in its open time at
* ss_hot and the keeper restored the old state.
* fan-out 3 into the gate driver and keeper
Xloop held loop vddd vss outmux_inv wn=0.64 wp=1.28
Xkeep loop kept vddd vss outmux_inv wn=0.42 wp=0.42
Xhold kept held openb open vddd vss outmux_tg
* fan-out 3 into the gate driver and keeper
Xloopb heldb loopb vddd vss outmux_inv wn=0.64 wp=1.28
Xkeepb loopb keptb vddd vss outmux_inv wn=0.42 wp=0.42
Xholdb keptb heldb openb open vddd vss outmux_tg
* gate pfet drive, width from the instance
Xgateb loopb hold_clear enb vddd vss outmux_nand2 wn={latchn} wp={latchp}
* gate nfet drive, width from the instance
Xgate loop holdset engate vddd vss outmux_nor2 wn={enn} wp={enp}
* enable for four request gates, the bus keeper and the acknowledge, kept off the gate's path, minimum
Xen enb en vddd vss outmux_inv wn=0.42 wp=0.84

* GATE
* width from the instance
XN source engate bus vss sky130_fd_pr__nfet_01v8 w={gaten} l=0.15 ad={0.29*gaten} as={0.29*gaten} pd={2*gaten+0.58} ps={2*gaten+0.58} nf=1
* see XN
XP source enb bus vddd sky130_fd_pr__pfet_01v8 w={gatep} l=0.15 ad={0.29*gatep} as={0.29*gatep} pd={2*gatep+0.58} ps={2*gatep+0.58} nf=1
.ends

* As outmux_channel, for clk_hs.
.subckt outmux_fastchannel clk source open openb req other1 other2 other3 other4 rstb hold_clear en bus vddd vss
+ gaten=1 gatep=1.3 latchn=0.84 latchp=0.84 enn=0.42 enp=1.68
Xidle other1 other2 other3 other4 idle vddd vss outmux_nor4
* minimum, 100 MHz request
Xstartb req idle startb vddd vss outmux_nand2 wn=0.42 wp=0.42
* Reset holds the request low, so the enable clears within two clock cycles. A static flop with clear
* lost its state at 3.2 GHz at ss_hot, so this channel has single-phase flops and no asynchronous clear.
* request gate with reset, minimum nfets and pfets at 2x for the stack
Xstart startb rstb start vddd vss outmux_nor2 wn=0.42 wp=1.68
Xsync start syncb clk vddd vss outmux_tspc
* minimum, fan-out 1
Xsyncq syncb sync vddd vss outmux_inv wn=0.42 wp=0.84
Xenable sync floppedq clk vddd vss outmux_tspc
* drives the latch and the second rail
Xflop floppedq flopped vddd vss outmux_inv wn=1 wp=2.6
* second rail for the latch
Xflopb flopped floppedb vddd vss outmux_inv wn=1 wp=2.6

* GATE LATCH
* pass devices at twice minimum so the latch settles within a third of the 3.2 GHz half period
XLN flopped open held vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XLN
XLP flopped openb held vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XLN
XLNB floppedb open heldb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XLN
XLPB floppedb openb heldb vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* active-high copy of the latch clear, static
Xset hold_clear holdset vddd vss outmux_inv wn=0.42 wp=0.84
* fan-out 3 into the gate driver and keeper
Xloop held loop vddd vss outmux_inv wn=0.64 wp=1.28
Xkeep loop kept vddd vss outmux_inv wn=0.42 wp=0.42
Xhold kept held openb open vddd vss outmux_tg
* fan-out 3 into the gate driver and keeper
Xloopb heldb loopb vddd vss outmux_inv wn=0.64 wp=1.28
Xkeepb loopb keptb vddd vss outmux_inv wn=0.42 wp=0.42
Xholdb keptb heldb openb open vddd vss outmux_tg
* gate pfet drive, width from the instance
Xgateb loopb hold_clear enb vddd vss outmux_nand2 wn={latchn} wp={latchp}
* gate nfet drive, width from the instance
Xgate loop holdset engate vddd vss outmux_nor2 wn={enn} wp={enp}
* enable for four request gates, the bus keeper and the acknowledge, kept off the gate's path, minimum
Xen enb en vddd vss outmux_inv wn=0.42 wp=0.84

* GATE
* width from the instance
XN source engate bus vss sky130_fd_pr__nfet_01v8 w={gaten} l=0.15 ad={0.29*gaten} as={0.29*gaten} pd={2*gaten+0.58} ps={2*gaten+0.58} nf=1
* see XN
XP source enb bus vddd sky130_fd_pr__pfet_01v8 w={gatep} l=0.15 ad={0.29*gatep} as={0.29*gatep} pd={2*gatep+0.58} ps={2*gatep+0.58} nf=1
.ends

* MULTIPLEXER

.subckt outmux clk_hs d2 d4 d8 ref_d sel0 sel1 sel2 off rst_n ack0 ack1 ack2 ack3 ack4 clk_out vddd vss

* SELECT DECODE
Cw_sel0 sel0 vss 3f $ wire estimate, 30 um from the logic
Cw_sel1 sel1 vss 3f $ wire estimate, 30 um from the logic
Cw_sel2 sel2 vss 3f $ wire estimate, 30 um from the logic
Cw_off off vss 3f $ wire estimate, 30 um from the logic
Cw_rst rst_n vss 3f $ wire estimate, 30 um from the logic
* minimum, static select lines
Xsel0b sel0 sel0b vddd vss outmux_inv wn=0.42 wp=0.84
* minimum, static select lines
Xsel1b sel1 sel1b vddd vss outmux_inv wn=0.42 wp=0.84
* minimum, static select lines
Xsel2b sel2 sel2b vddd vss outmux_inv wn=0.42 wp=0.84
* drives three clear gates and the clk_hs request, fan-out 3 (inverter table wn 1.0)
Xrstb rst_n rstb vddd vss outmux_inv wn=0.64 wp=1.28
Xreq0 off sel2 sel1 sel0 req0 vddd vss outmux_nor4
Xreq1 off sel2 sel1 sel0b req1 vddd vss outmux_nor4
Xreq2 off sel2 sel1b sel0 req2 vddd vss outmux_nor4
Xreq3 off sel2 sel1b sel0b req3 vddd vss outmux_nor4
Xreq4 off sel2b sel1 sel0 req4 vddd vss outmux_nor4

* CLOCK BUFFERS
* Each input inverter drives its channel's bus gate and clocks the channel's flops, and the second phase
* clocks the flops only. The 3.2 GHz path is tapered at fan-out 2, because at fan-out 3 an inverter at
* ss_hot takes 115 ps from 10% to 90% and no longer swings fully within a half period.
Cw_clk_hs clk_hs vss 3f $ wire estimate, 30 um from the buffer
* At ss_hot each stage of the 3.2 GHz path takes 35 to 70 ps from 20 to 80%, so the path widens any duty error
* that clk_hs brings. With the earlier delay line and drivers a clk_hs of 44% left clk_out at 38%.
* 3.2 GHz input, delay line and flop clock at fan-out 1 to keep its edges short. clk_hs swings only to the
* buffer's filtered rail, 0.14 to 0.17 V below VDDD, so the nfet is widened to ratio 1.7 to bring the threshold
* down towards its mid-swing. At ratio 2.6 the inverter cut clk_hs's high phase, and clk_out read 43% at ss_hot.
* The path's gain at ss_hot sets the ratio: 2.2 gave 50.1% at tt and 43.1% at ss_hot, 1.56 gave 53.6 and 49.3%.
Xc0n clk_hs c0n vddd vss outmux_inv wn=4.5 wp=7.8
* clock of the channel's two single-phase flops, fan-out 2
Xc0p c0n c0p vddd vss outmux_inv wn=1.5 wp=3.9
* The clk_hs gate sees c0n four inverters late and its latch two, so that the enable, which leaves its
* flop up to 130 ps after clk_hs rises at tt, waits at the latch, and the latch's 110 ps falls inside
* the gate's high half period.
* fan-out 2 into the next stage and the latch pfets. At 1/2.6 it was the slowest stage of the delay line and
* lengthened the high phase by 2.5% at ss_hot.
Xc0d c0n c0d vddd vss outmux_inv wn=1.25 wp=3.25
* fan-out 2 into the next stage and the latch nfets
Xc0e c0d c0e vddd vss outmux_inv wn=2 wp=5.2
* fan-out 2 into the last delay stage
Xc0f c0e c0f vddd vss outmux_inv wn=3 wp=7.8
* 45 fF of bus and gate at fan-out 2
Xc0g c0f c0g vddd vss outmux_inv wn=6 wp=15.6
* 1.6 GHz input, the bus at fan-out 4 through its gate, enough at half the rate of clk_hs
Xc1n d2 c1n vddd vss outmux_inv wn=1.5 wp=3.9
* two flops, minimum ratio 2
Xc1p c1n c1p vddd vss outmux_inv wn=0.42 wp=0.84
* 0.8 GHz input, the bus at fan-out 6 through its gate
Xc2n d4 c2n vddd vss outmux_inv wn=1 wp=2.6
* two flops, minimum ratio 2
Xc2p c2n c2p vddd vss outmux_inv wn=0.42 wp=0.84
* 0.4 GHz input, as d4
Xc3n d8 c3n vddd vss outmux_inv wn=1 wp=2.6
* two flops, minimum ratio 2
Xc3p c3n c3p vddd vss outmux_inv wn=0.42 wp=0.84
* reference, as d4, and the acknowledge flops
Xc4n ref_d c4n vddd vss outmux_inv wn=1 wp=2.6
* seven flops, fan-out 4
Xc4p c4n c4p vddd vss outmux_inv wn=0.84 wp=1.68

* CHANNELS
* The clk_hs channel clears through its request within two cycles of clk_hs.
* For the divided clocks, reset clears the enable flop only while its clock is high. The latch is
* then closed and passes the cleared enable at the start of the next low half period, so a reset cuts no
* pulse. A clock stopped low keeps its channel enabled until it runs again. The reference's flops and latch
* clear at once instead, because a stopped reference may sit high and must still be released.
* clear gates, minimum
Xclear1 rstb c1p clear1 vddd vss outmux_nand2 wn=0.42 wp=0.42
Xclear2 rstb c2p clear2 vddd vss outmux_nand2 wn=0.42 wp=0.42
Xclear3 rstb c3p clear3 vddd vss outmux_nand2 wn=0.42 wp=0.42
* clk_hs gate, about 300 ohm into the bus with the pfet sized for equal edges. At 3/7 the bus reached only
* 1.60 V at ss_hot and its slow edges moved clk_out's duty by up to 2.7% at the next inverter.
Xch0 c0p c0g c0e c0d req0 en1 en2 en3 en4 rstb vddd en0 bus vddd vss outmux_fastchannel gaten=5 gatep=12
+ latchn=2 latchp=4 enn=1 enp=3.2
* d2 gate. The default gates once had pfets of 1.3 um, and the slow rise of the
* bus cut the low half period of d4 at clk_out to 560 ps.
Xch1 c1p c1n c1n c1n c1p req1 en0 en2 en3 en4 rst_n clear1 vddd en1 bus vddd vss outmux_channel gaten=1.5 gatep=3.5
* slower clocks, default gates with the pfet at 2.5x for equal edges on the bus
Xch2 c2p c2n c2n c2n c2p req2 en0 en1 en3 en4 rst_n clear2 vddd en2 bus vddd vss outmux_channel
Xch3 c3p c3n c3n c3n c3p req3 en0 en1 en2 en4 rst_n clear3 vddd en3 bus vddd vss outmux_channel
Xch4 c4p c4n c4n c4n c4p req4 en0 en1 en2 en3 rst_n rst_n rst_n en4 bus vddd vss outmux_channel

* OUTPUT
* The bus carries the selected clock inverted, so only inverters and one pass gate lie between clk_hs and
* clk_out. A chain of two NAND gates here moved the duty cycle by 16% from tt to ss_hot, because the
* nfet stacks slowed far more than the pull-ups.
* bus keeper, holds the bus high while every gate is open, minimum because it never switches the bus
XK1 k1 en0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* see XK1
XK2 k2 en1 k1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* see XK1
XK3 k3 en2 k2 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* see XK1
XK4 k4 en3 k3 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* see XK1
XK5 bus en4 k4 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
Cw_bus bus vss 2f $ wire estimate, 20 um joining five gates
* fan-out 2 into the next stage
Xdrive1 bus drivea vddd vss outmux_inv wn=4 wp=10.4
* fan-out 2 into the last stage, ratio 3 sets the path's duty between tt and the two extremes
Xdrive2 drivea driveb vddd vss outmux_inv wn=6 wp=18
* 65 fF of load, wire and MIM edge at fan-out 2
Xdrive3 driveb clk_out vddd vss outmux_inv wn=12 wp=31
Cw_clk_out clk_out vss 5f $ wire estimate, 50 um to the pad ring

* ACKNOWLEDGE
* Each enable is sampled on the reference's falling edge, so the logic's own rising-edge flop sees it after a
* half cycle of settling.
Xack0 en0 ack0 ack0b c4n c4p vddd vss outmux_flop
Xack1 en1 ack1 ack1b c4n c4p vddd vss outmux_flop
Xack2 en2 ack2 ack2b c4n c4p vddd vss outmux_flop
Xack3 en3 ack3 ack3b c4n c4p vddd vss outmux_flop
Xack4 en4 ack4 ack4b c4n c4p vddd vss outmux_flop
Cw_ack0 ack0 vss 3f $ wire estimate, 30 um to the logic
Cw_ack1 ack1 vss 3f $ wire estimate, 30 um to the logic
Cw_ack2 ack2 vss 3f $ wire estimate, 30 um to the logic
Cw_ack3 ack3 vss 3f $ wire estimate, 30 um to the logic
Cw_ack4 ack4 vss 3f $ wire estimate, 30 um to the logic
.ends
