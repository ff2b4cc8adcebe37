.subckt div2 clk rst pre q qb vdda vss

* CONTROL INPUTS
* rst and pre come from the logic on vddd and are restored on vdda before they reach a latch node.
xrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, static control
xrbp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ drives the clock gate and two forcing gates
xran rsta rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, static control
xrap rsta rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ ratio 2 is enough for a static line
xpbn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, static control
xpbp preb pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ ratio 2 is enough for a static line

* CLOCK GATE
* While rst is high the internal clock is held high, so the stage rests in its evaluate phase and
* releasing rst can never make a rising edge. The first rising clk after the release toggles q.
xcbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 3 fF input, inverter table wn 1.0 fan-out 2
xcbp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ ratio 2.5 for equal edges on the input clock
xgna ck clkb gm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ two in series, fall of ck near the inverter's, 9 fF load
xgnb gm rstb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ see xgna
xgpa ck clkb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ one pull-up, ratio 3 to one nfet of the stack
xgpb ck rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ holds ck high in reset only

* INPUT LATCH
xp1 x1 s3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ two in series charge x within half a 4.3 GHz cycle at ss
xp2 x ck x1 vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ see xp1
xn3 x s3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ pulls x low after the edge, timing not critical
xnrx x rsta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, clears x in reset

* PRECHARGE STAGE
xp4 y ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ precharge within the low phase
xn5 y x y1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ series pair, evaluation is the critical path
xn6 y1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ see xn5
xpy1 y2 rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ sets y = pre in reset, no opposing device is on
xpy2 y preb y2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ see xpy1
xny1 y rsta y3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ clears y in reset when pre is low
xny2 y3 preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ see xny1

* OUTPUT STAGE
xp7 s3 y vdda vdda sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ ratio 1.2 to the nfet stack, drives the output inverter and the feedback
xn8 s3 ck y4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ series pair as xn5
xn9 y4 y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ see xn8
cw_s3 s3 vss 1f $ wire estimate, feedback to the input latch

* OUTPUTS
* qb is q inverted once more rather than a second dynamic node, so it is a static complement.
xqn q s3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ next stage clock input and qb inverter, fan-out 3
xqp q s3 vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ ratio 2.5
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ matches q so the detector sees equal edges
xqbp qb q vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ ratio 2.5
.ends div2
