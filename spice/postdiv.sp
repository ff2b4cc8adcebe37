* GATES

.subckt postdiv_inv a y vddd vss wn=0.42 wp=0.84
* pull-down, width from the instance
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
* pull-up, width from the instance
XP y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends

.subckt postdiv_tg a b on onb vddd vss
* minimum pass device, a latch node drives only one gate
XN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* equal to the nfet so the pair passes both levels
XP a onb b vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends

.subckt postdiv_nor2 a b y vddd vss
* minimum, pull-down of one device
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* minimum, pull-down of one device
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* two in series, each 2x the single-device ratio of 2.8 (nfet and pfet tables, L=0.15 at full drive)
XPA mid a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
* see XPA
XPB y b mid vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
.ends

.subckt postdiv_nor4 a b c d y vddd vss
* minimum, request gate at the 100 MHz rate
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* minimum, request gate at the 100 MHz rate
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* minimum, request gate at the 100 MHz rate
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* minimum, request gate at the 100 MHz rate
XND y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* four in series, kept small because a slow rise only delays a start by one clock
XPA m1 a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XPA
XPB m2 b m1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XPA
XPC m3 c m2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XPA
XPD y d m3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
.ends

* FLIP-FLOP

* Rising edge of cp, with cn its complement. Master and slave are static, so a stopped clock keeps the state.
.subckt postdiv_flop d q qb cp cn vddd vss
Xin d m1 cn cp vddd vss postdiv_tg
* first-cut ratio 2 for least delay, inverter table wn 0.42
Xm m1 m2 vddd vss postdiv_inv wn=0.42 wp=0.84
* keeper, minimum so the input gate wins at once
Xmk m2 mk vddd vss postdiv_inv wn=0.42 wp=0.42
Xmf mk m1 cp cn vddd vss postdiv_tg
Xpass m2 s1 cp cn vddd vss postdiv_tg
* next-state gate and keeper at fan-out 2
Xs s1 q vddd vss postdiv_inv wn=0.64 wp=1.28
* keeper and complement, drives the stage's output inverter at fan-out 2
Xsk q qb vddd vss postdiv_inv wn=0.64 wp=1.28
Xsf qb s1 cn cp vddd vss postdiv_tg
.ends

* Rising-edge true single-phase flop for the 3.2 GHz stage, where the static flop's local clock trailed
* clk_hs by 100 ps at ss_hot and the toggle stuck. Its nodes are dynamic, which holds while clk_hs runs.
.subckt postdiv_tspc d qb clk vddd vss
* input stage, pull-up stack at 2.4x the nfet for equal drive
XP1 a d vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* see XP1
XP2 x clk a vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* minimum, single pull-down
XN3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* precharge, single device against a stack of two nfets
XP4 y clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* evaluate stack, fast because the rising edge of qb waits on it
XN5 y x b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* see XN5
XN6 b clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* output pull-up, strong so that qb rises about as soon after clk as it falls
XP7 qb y vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* output pull-down stack, weak for the same reason, qb falls one gate after clk and rises two after
XN8 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* see XN8
XN9 c y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
.ends

* STAGES

* A stage toggles while its synchronised run bit is high. With the bit low the next rising edge brings q low
* if it is high, so a stop always ends on a whole pulse. The first stage, clocked by clk_hs, has
* single-phase flops and the later stages static ones.
.subckt postdiv_first clk want out s vddd vss
Xsync want sb clk vddd vss postdiv_tspc
* run bit for the request gate, minimum
Xs sb s vddd vss postdiv_inv wn=0.42 wp=0.84
Xnext sb q next vddd vss postdiv_nor2
Xtoggle next qb clk vddd vss postdiv_tspc
* next-state gate at fan-out 2
Xq qb q vddd vss postdiv_inv wn=0.64 wp=1.28
* output to the next stage, the multiplexer and 4 fF of wire at fan-out 2.5, ratio 2.6 (inverter table wn 1.0)
Xout qb out vddd vss postdiv_inv wn=1.5 wp=3.9
.ends

.subckt postdiv_stage clk want out s vddd vss
* local clock, fan-out 2 into eight pass gates and the second phase (inverter table wn 1.0)
Xcn clk cn vddd vss postdiv_inv wn=1 wp=2.6
* eight pass gates at fan-out 2
Xcp cn cp vddd vss postdiv_inv wn=0.64 wp=1.6
Cw_clock cp vss 1f $ wire estimate, 10 um
Xsync want s sb cp cn vddd vss postdiv_flop
Xnext sb q next vddd vss postdiv_nor2
Xtoggle next q qb cp cn vddd vss postdiv_flop
* output to the next stage, the multiplexer and 4 fF of wire at fan-out 2.5, ratio 2.6 (inverter table wn 1.0)
Xout qb out vddd vss postdiv_inv wn=1.5 wp=3.9
.ends

* DIVIDER

.subckt postdiv clk_hs en0 en1 en2 d2 d4 d8 vddd vss
Cw_input clk_hs vss 3f $ wire estimate, 30 um from the buffer
Xdiv2 clk_hs want0 d2 run0 vddd vss postdiv_first
Xdiv4 d2 want1 d4 run1 vddd vss postdiv_stage
Xdiv8 d4 en2 d8 run2 vddd vss postdiv_stage
Cw_d2 d2 vss 4f $ wire estimate, 40 um to the multiplexer
Cw_d4 d4 vss 4f $ wire estimate, 40 um to the multiplexer
Cw_d8 d8 vss 4f $ wire estimate, 40 um to the multiplexer

* RUN REQUESTS
* Each stage keeps the one before it running until it has stopped with its output low, so d4 and d8
* stop low whatever order en0 to en2 fall in.
Xwant1 en1 en2 run2 d8 want1b vddd vss postdiv_nor4
* minimum, 100 MHz request
Xwant1i want1b want1 vddd vss postdiv_inv wn=0.42 wp=0.84
Xwant0 en0 want1 run1 d4 want0b vddd vss postdiv_nor4
* minimum, 100 MHz request
Xwant0i want0b want0 vddd vss postdiv_inv wn=0.42 wp=0.84
.ends
