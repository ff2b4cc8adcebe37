# russet-gear

russet-gear is a 3.2 GHz bang-bang digital PLL for a SKY130 system on chip, meant as the chip's general
clock generator. An NMOS cross-coupled LC oscillator is divided by 32 in five TSPC stages, a sense-amplifier
detector compares the divided clock with the 100 MHz reference, and a proportional-integral filter in
SystemVerilog sets a unary tracking bank of switched MOS capacitors. A 5-bit MIM bank sets the band. The
proportional path bypasses the logic: the detector's decision switches pairs of proportional units for the last
eight oscillator cycles of each divided period (propwin), so it moves the very next divided edge, and the logic
only chooses how many pairs follow it. The filter runs in two gears: the acquisition gear is about three times
wider than the tracking gear and adds a slew term on long runs of agreeing decisions, and the integrator is never
rescaled at the shift, so the shift costs no phase. Post-dividers and a glitch-free multiplexer give 3.2,
1.6, 0.8 or 0.4 GHz, or the reference in bypass.

Lock holds over the whole temperature range of -40 to 125 C (table "Held lock over temperature" below). Half of the
oscillator's tail reference is the beta multiplier's current, which rises with temperature, and half a current that
falls with it, and the tracking bank's 256 units of about 330 kHz span 4.1 to 4.7 coarse steps, more than a held
code drifts over the range.

```
 ref_in --50 ohm--> refbuf --ref_a--> bbpd <--fb/fbb-- div2 x5 <--clk_fb--+
                      |                | early   q4, fb |                |
                      | ref_d          +-----> propwin <+                |
                      +----------> pll_ctrl     ^   | prop[7:0]          |
                      |                | prop_en[3:0] |                  |
                      |                | coarse[4:0] track[255:0]         |
                      |                v            v                    |
                      |   coil --- vco (pair, tail, banks) --> outbuf ---+
                      |    |        ^ pbias                       | clk_hs
                      |  ampdet    bias                           v
                      |    | amp_high                             |
                      +----------------------------> outmux <-- postdiv /2 /4 /8
                                                        |
                                                     clk_out
```

Every analog block exists as a hand-written SPICE subcircuit on the kit's devices. The loop logic in RTL holds the
start-up sequencer, the band search by frequency count, restart calibration, the tracking search, the integral path
in both gears with the step settings of the proportional path and the acquisition gear's slew term, lock and loss
of lock with the slip check, the reference watchdog, mode control and the registers. The behavioural model (a
Verilog-A oscillator built with OpenVAF, XSPICE dividers, detector and proportional window, the RTL through d_cosim
with Verilator) is fitted at each corner to the blocks' own decks, and a noise budget in Python estimates the
jitter. The oscillator core is drawn, passes DRC and LVS, and every bench that uses the oscillator simulates its
extracted netlist, with the coil's pi model outside it. The output buffer has a ground-referenced tail and input
level, one pre-driver for both gates of its clk_hs driver, a filtered local rail and an enable, and the supply and
duty benches run in sign-off. The logic runs an amplitude search in the last 0.6 us of the start wait and has an
AMP register, and ampdet, the amplitude detector, is drawn as a schematic with its own bench, but the bias has no
amplitude scale yet, so amp and settle_n are left unconnected in pll_top. The tail reference holds the swing at one
code within 3% from -40 to 125 C, and the process and resistor corner still spread it, from 0.76 V at ss_hot to
1.07 V at ff_cold at the preset state. The power and modes benches, the logic's flow and the datasheet are not
built yet. signoff/pending lists every part and row that is open, with its reason and best figure.

## Use

Two commands set everything up and run. Each installs what it needs first (`make setup`: the system packages
with apt-get when run as root, and NumPy, pytest and gdstk in build/venv), so a fresh machine needs only make.

| Command | What it does |
|---|---|
| `make loop` | builds the logic for ngspice (Verilator through vlnggen) and the model (OpenVAF), and runs the settling run at tt (`CORNER=ss_hot` or `ff_cold` for the others) |
| `make test` | the tests: pytest on the measurement code, then `signoff run signoff/pll.toml`, then `signoff run signoff/vco.toml` |

Other targets: `make whole` runs the ten reference cycles on transistors alone, `make model-bench` the model's lock
from reset, bandwidths and noise budget, `make logic` the self-checking logic bench, `make osc` the oscillator
bench, `make propwin` the proportional window's block bench, `python3 bench/drift.py` the held lock over
temperature at the corner, `python3 bench/logic.py --cases tests/cases/ramp.toml` the logic bench's temperature
ramps, `make lint` Verilator and Yosys on the logic (mapped onto sky130_fd_sc_hd), and `make tables` the gm/ID and
inverter delay tables under build/tables from which the first-cut sizes were read. `make layout` draws the
oscillator core into build/gds/vco.gds, and `make signoff-vco` signs it off (signoff/vco.toml, run after the pll
configuration because the two side by side once ran the machine out of memory). `python3 bench/noise.py` prints the
noise budget at a corner, and `python3 bench/reset.py` runs the Icarus reset test. Benches run by hand simulate the
schematic oscillator unless `VCO_NETLIST` names another vco netlist, for instance the extracted core that `signoff
extract signoff/vco.toml vco` writes to build/extracted/vco.spice.

The tools needed are ngspice 45 with XSPICE, Verilator, Icarus Verilog 13, OpenVAF, Yosys with read_slang, Python
3.11 with NumPy and pytest (and gdstk, Magic, netgen and KLayout for the layout), the sky130A kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. `.ci/run` installs make if it
is missing, runs `make test`, and prints the open items and its own time at the end.

## Results

Every figure below is from a simulation of the extracted oscillator core, of a block's schematic, or of the
behavioural model, as each heading or its run line says. "By hand" runs are the named script at the named corner,
run outside sign-off, with the run folder under build/run or the RUN_DIR it was given.

### CPU of the benches

One thread a ngspice run; each figure is the bench's own cpu_s (the CPU of its ngspice processes) at tt, ss_hot
and ff_cold.

| Bench | Before: CI of commit 7fc5cc9, schematic (s) | After: .ci/run on a fresh clone of commit 19aa5d7, extracted (s) | Windowed path: .ci/run on a fresh clone of commit a50868b, extracted (s) | Reworked buffer: .ci/run on a fresh clone of commit e4a1088, extracted (s) | Held lock: .ci/run on a fresh clone of commit b944730, extracted (s) | Plan's budget (s) |
|---|---|---|---|---|---|---|
| osc, two workers | 2741, 2700, 4360 | 503, 473, 623 | 434, 400, 519 | 591, 578, 812 | 468, 483, 553 | 1,200 |
| loop | 1614, 1626, 838 for the settling run and threshold alone, and two oscillator fits besides | 285, 285, 282 | 606, 589, 555 | 717, 684, 678 | 628, 638, 608 | 1,200 |
| whole, with its twin | 2733, 2321, 3081 for the loop, twin, find run and threshold, and two fits besides | 2518, 2192, 3147 | 2650, 2262, 3561 | 2666, 2245, 3251 | 2802, 2193, 3863 | 2,000 |
| model, two workers | 3715, 3640, 4356 | 852, 853, 929 | 829, 808, 879 | 1111, 1080, 1194 | 927, 930, 984 | 1,800 |
| supply, two workers | | | | 1176, 1148, 1011 | 970, 941, 893 | 1,200 |
| duty, 20 samples at tt only | | | | 648 | 594 | 800 |
| logic, once | not recorded | 345 | 353 | 494 | 404 | 900 |
| drift, once a corner | | | | | 737, 751, 742 | not in the plan |
| ramp, two cases | | | | | 2727 | not in the plan |

The before column ran with every bench of the three corners side by side, at a load of about 22 on 8 cores, in the
CI run of commit 7fc5cc9, and left CI too little of its time for the benches still to come. On the extracted core by
hand at tt, before the changes, the model bench took 5,063 s (run s6/model/before_tt, load 2 to 4) and the osc
bench about 2,500 s (estimated from single states, runs s6/osc/t0_full_fullpath_*).

The after column is a run of .ci/run on a fresh clone of commit 19aa5d7 with an empty HOME and nothing else on the
machine. It passed in 46 minutes with both configurations: pytest and the build, then `signoff run
signoff/pll.toml` (SIGNOFF OPEN, 16 of 30 specification rows met, every failing row listed in signoff/pending,
the logic fault caught) in 44 minutes, then `signoff run signoff/vco.toml` (SIGNOFF PASS) in under a minute.
Sign-off ran eight bench jobs at a time, so the load was about 12 for the first ten minutes, while the osc,
model and loop benches ran, and 2 to 6 after. The ten-cycle runs started 8 minutes in and took 29, 25 and 36
minutes at tt, ss_hot and ff_cold, and set the time; their time-out is 60 minutes.
A second run on a fresh clone of commit 55fbcd5, after the ten-cycle bench's names and its gmin constant were
tidied, passed in 43 minutes with the same verdicts and the same figures of the ten-cycle run.

The windowed-path column is a run of .ci/run on a fresh clone of commit a50868b, with an empty HOME and a by-hand
ten-cycle run beside it for its last 8 minutes. It took 59 minutes and failed: `signoff run signoff/pll.toml` ended
in SIGNOFF FAIL after 50 minutes of benches and 9 of faults, and `signoff run signoff/vco.toml` was not reached
(by hand on the same cells it passed). Every row that its benches measured was met, among them every bandwidth row
and check, lock_time, jitter and the settling and ten-cycle rows, but two commands failed after printing:
- the ten-cycle bench at tt and ss_hot aborted at exit in the ngspice library's teardown, so sign-off counted its
  figures as missing (SIGNOFF ERROR in spec);
- under the planted proportional varactor fault, which doubled kprop and put bw_tracking at 5.08, 4.96 and 4.48 MHz,
  the model bench at tt exited 1 on a short acquisition response run, so sign-off did not count the fault as caught.
Both commands were mended after the run (doc/failures.rst). By hand after the mends, the ten-cycle bench at tt exited 0
with the same figures (run s8/loop/whole7_tt) and the model bench's responses at tt gave the same checks (run
s8/model/tt8, without the lock runs). The landing run of .ci/run on commit 6ec06bb, after both mends, exited 0 in
2,865 s (48 minutes), so `signoff run signoff/pll.toml` ended in SIGNOFF OPEN with every failing row listed in
signoff/pending, both planted faults caught, and `signoff run signoff/vco.toml` passed. A run of .ci/run on a fresh clone of
commit 7d01208 (empty HOME) exited 0 in 54 minutes: SIGNOFF OPEN for signoff/pll.toml (20 of 30 specification
items met, every failing row in signoff/pending, both faults caught) and SIGNOFF PASS for signoff/vco.toml, with
the same figures as the tables below. That run's printout was not
kept, so its figures are not in these tables; the tables give the run of commit a50868b.

The reworked-buffer column is a run of .ci/run on a fresh clone of commit e4a1088 with an empty HOME, which exited 0
in 68 minutes: `signoff run signoff/pll.toml` ended in SIGNOFF OPEN (22 of 30 specification items met, every
failing row listed in signoff/pending, both faults caught; 59 minutes of benches and 8 of faults), and `signoff run
signoff/vco.toml` in SIGNOFF PASS. Its figures are in the supply and ten-cycle tables below; its model and settling figures equal the by-hand
runs named in those tables. Sign-off runs the duty row's 20 mismatch samples at tt only, where they read 50.6 to
56.0%; the ss_hot and ff_cold duty figures are by hand. The ten-cycle run at ff_cold set the time, ending 58 minutes
in. After e4a1088 the README changed, the bank merge and the finger merge in bench/oscillator.py came to share
one drain-and-source orientation (their output on the extracted core is byte for byte the same), and the loop decks'
reset hold fails on a transistor divider without a div_rst bridge; pytest passed on them, and .ci/run was not run
again.

The held-lock column is the run of .ci/run on a fresh clone of commit b944730 with an empty HOME, which exited 0 in
73 minutes: pytest passed its 558 tests, `signoff run signoff/pll.toml` ended in SIGNOFF OPEN (26 of 34
specification items met, every failing row listed in signoff/pending, both planted faults caught) after 3,876 s of
benches and 476 s of faults, and `signoff run signoff/vco.toml` in SIGNOFF PASS. The drift and ramp benches came
into sign-off with the held-lock repair.

### Oscillator (extracted core; `bench/osc.py`)

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Lowest frequency over all codes (GHz) | 2.875 | 2.716 | 3.050 | osc_low, at most 3.12 |
| Highest frequency over all codes (GHz) | 3.507 | 3.354 | 3.667 | osc_high, at least 3.28 |
| Smallest overlap of adjacent bands (band) | 0.730 | 0.716 | 0.749 | osc_overlap, at least 0.3334 |
| Frequency at coarse 16, track 128, prop 4 (GHz) | 3.139 | 2.978 | 3.309 | |
| Differential swing, peak (V) | 0.926 | 0.758 | 1.072 | |
| Tail current through the coil, and supply current (mA) | 6.50, 6.74 | 6.23, 6.42 | 6.97, 7.26 | |
| Lowest voltage on an open coarse plate (V) | 0.293 | 0.279 | 0.355 | |
| Tracking unit (kHz) | 330.1 | 315.0 | 342.9 | |
| Proportional half-unit (kHz) | 81.0 | 78.4 | 86.9 | |
| Coarse step near code 16 (MHz) | 19.3 | 19.5 | 18.7 | |
| Largest voltage across a device on the tank or a coarse switch (V) | 1.70 | 1.61 | 1.85 | |
| CPU, two workers (s) | 512 | 536 | 622 | |

Runs: the osc bench by hand on the extracted core (`VCO_NETLIST=build/extracted/vco.spice`, OSC_WORKERS=2), run
folders s10/osc_tt, osc_ss_hot and osc_ff_cold, with the machine's load at about 7. Every state runs at fixed
codes, so both banks are merged into binary groups of units (bench/oscillator.py) and clk_hs is loaded by the input
stages of the post-dividers and the multiplexer. On the earlier core, against the full extracted deck the merged
banks ran within 2 to 5 ppm at coarse 16, track 128 and at coarse 3, track 40 (tt, runs s6/osc/e3_full_rcv_a and _b
against e3_window_rcv_a, _b and e2_binary_rcv, e3_binary_rcv), and the receivers in place of the running output
path moved the preset state by 17 Hz (runs e2_binary_fullpath and e2_binary_rcv). The range sweep's short window
reads each band's high end up to 4.3 MHz low and its low end up to 2.4 MHz high against a 12 ns run, so the range
rows read on the safe side.

### Held lock over temperature (extracted core, `bench/drift.py` by hand; the ramps on the model)

A lock made anywhere from -40 to 125 C holds while the die moves to either end of the range, at every corner. The
drift bench runs the extracted core with the coil's pi model, the bias, the output buffer, ampdet on the tank and
the first divider stage, at static codes with four proportional half-units on (the window's centre). At each end
of the range it finds the lock at 3.2 GHz in the band the logic's choice keeps (the one nearest at mid tracking) and
its tracking code, and runs that code at the other end, and there also the last code clear of loss of lock: 9 units
when the die heats, 247 when it cools. drift_heating and drift_cooling are how far that last code reaches past the
lock frequency, and must not be negative.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Lock at -40 C: band and tracking code | 13, 152 | 6, 98 | 23, 143 | |
| Held code's drift from -40 to 125 C (MHz) | -19.38 | -13.73 | -23.33 | |
| Reach at 125 C with 9 units (MHz) | +33.8 | +19.1 | +28.5 | drift_heating, at least 0 |
| Lock at 125 C: band and tracking code | 12, 143 | 5, 120 | 22, 117 | |
| Held code's drift from 125 to -40 C (MHz) | +19.25 | +15.06 | +21.89 | |
| Reach at -40 C with 247 units (MHz) | +13.7 | +26.2 | +19.4 | drift_cooling, at least 0 |
| Tracking unit at the lock and at the far end, heating (kHz) | 316.0, 372.0 | 320.2, 368.7 | 318.8, 386.6 | |
| The same, cooling (kHz) | 370.4, 317.3 | 365.6, 324.8 | 383.9, 317.8 | |

Runs: the drift bench in the run of .ci/run on a fresh clone of commit b944730, which read the same figures as the
by-hand runs integ/drift_*; the corners are tt at 1.8 V, ss at 1.71 V with high passives and ff at 1.89 V with low
passives, each run at -40 and 125 C.

In the tracking gear the integral path moves at most one tracking unit in 1,024 reference periods (its step is
2^-10 of a unit a decision), about 32 MHz/ms, so the loop follows a drift slower than that, and a faster one
outruns the integrator and drops lock. The ramp bench shows the hold at ff, where the held code drifts most: the
logic bench's model, locked at one end of the range at the lock code above, follows the drift measured at ff_cold
(-23.33 and +21.89 MHz, with the tracking unit's change) to the other end over 1.5 ms, about 15 MHz/ms, with no
loss of lock in either direction, the tracking code ending at 82 and 186 (drift_ramp and drift_ramp_cases, in the
run of .ci/run on a fresh clone of commit b944730, GEAR 0x5e).

### Oscillator layout (extracted; the tank bench of `make signoff-vco`)

The core is drawn by layout/vco.py: the pair and tail at the bottom, the coarse bank's five bits as MIM groups on
both sides of a central spine with their switches and drivers, the 16 by 16 tracking array and the proportional
units at the top, and the fixed tank capacitors between them (doc/vco_layout.png). It measures 111 by 347.9 um
(38,614 um2). The fixed tank capacitors are 17.99 um squares (1.32 pF), sized on the extracted core so that the
cover margins at ss_hot and ff_cold come out about equal.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Highest frequency, coarse 0, no tracking or proportional unit (MHz) | 3508.1 | 3354.7 | 3666.9 |
| Lowest frequency, coarse 31, every unit (MHz) | 2873.2 | 2712.9 | 3050.2 |
| Cover margin, the smaller of fmax - 3280 and 3120 - fmin (MHz) | 228.1 | 74.6 | 69.8 |

Runs: the tank bench by hand (runs s10/tank_tt, tank_ss_hot and tank_ff_cold, on build/extracted/vco.spice from
`signoff extract signoff/vco.toml vco`), with the coil's pi model and the receivers' load. In `signoff run
signoff/vco.toml` by hand on the same layout (SIGNOFF PASS, its cover figure, the worst corner's, also 69.8 MHz),
DRC (the kit's KLayout deck and Magic's full rules) and extraction pass, and LVS matches 1,135 devices and 278
ports. The layout fault tests/faults/vco_gate_strap.patch (the coarse switches' gate straps start their via stack
on metal 2, so the five gates float) is caught by LVS.

### Output buffer and divider (schematic; `bench/div.py` by hand, 0.8 V peak differential input at 3.2 GHz)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Division ratio | 32 | 32 | 32 |
| Restart latency, preset 0 (ns) | 1.186 | 1.426 | 1.000 |
| Output buffer power (mW) | 2.38 | 1.74 | 3.01 |
| Divider chain power (mW) | 0.80 | 0.74 | 0.86 |
| clk_hs duty cycle (%) | 51.5 | 61.1 | 49.3 |
| clk_hs delay sensitivity to VDDA, mean (ps/V) | -35.5 | 0.3 | -26.1 |
| First stage's highest toggle frequency (GHz) | 5.0 | 4.3 | 6.4 |

These figures are from the buffer before its rework (tail and pair biased from VDDA, no local rail), and the divider
bench was not run on the reworked buffer. The 61.1% at ss_hot comes from the bench's 0.8 V sine: driven by the
oscillator itself, that buffer gave 51.4%.

### Output buffer driven by the oscillator (schematic buffer on the extracted core; `bench/outbuf.py` by hand, 20 mV peak ripple)

The buffer's first stage is an nfet pair on a saturated tail, both biased from a copy of the bias cell's reference
held to ground, so neither the pair's level nor the tail's current follows VDDA. One pre-driver drives both gates of
the clk_hs driver, so its halves switch at one threshold. The loads, converters and drivers sit on a local rail
behind 100 ohm and 260 pF of nfet gate (a pole near 6 MHz), and the enable stops the replica, pulls the bias lines
to their rails and holds clk_hs and clk_fb low.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clk_hs rising-edge delay against VDDA at 20 MHz, in phase / quadrature (ps/V), 130 pF rail | -53.8 / +43.9 | -68.9 / +52.4 | -39.1 / +29.2 |
| The same at 20 MHz with the 260 pF rail (ps/V) | not run | -46.4 / +20.3 | not run |
| The same at 100 MHz (ps/V), 130 pF rail | -16.8 / +11.9 | -28.8 / +20.3 | -11.6 / +8.0 |
| clk_hs duty cycle at 100 MHz ripple (%), 130 pF rail | 50.2 | 45.4 | 50.0 |
| Current in power-down (uA) | 3.80 | 3.50 | 4.53 |

clk_hs is timed at half VDDD, where its receivers switch. The table was measured before the held-lock repair, on
the oscillator's earlier swing and tracking unit. Runs stall/outbuf_* (the rail at 130 pF, before it was doubled;
the ff_cold ripple rows from the bench before its first divider started in reset) and supply/outbuf20_ss_hot (260
pF). The buffer misses its 25 ps/V budget at 20 MHz, about 34 ps/V of it at ss_hot from paths other than the rail,
but the supply rows below are met because the oscillator's pushing is far inside its share. On the outbuf bench at
ff_cold the operating point now lands on true gmin stepping, after which the transient runs about seven times
slower (doc/failures.rst), so the 20 MHz run there was stopped.

### Supply and duty (extracted core; both benches in sign-off)

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Added TIE at clk_hs, 20 mV at 20 MHz on VDDA (ps pk-pk) | 1.68 | 1.84 | 0.70 | supply_tie, at most 3 |
| The tank's share and the buffer's (ps pk-pk) | 0.30, 1.61 | 0.53, 1.72 | 0.99, 1.32 | |
| Oscillator pushing seen at 20 MHz (MHz/V) | 3.0 | 4.9 | 10.2 | |
| Spur at 3.2 GHz +/- 100 MHz, 20 mV at 100 MHz (dBc) | -47.3 | -44.7 | -48.5 | supply_spur, at most -40 |
| CPU of the supply bench, two processes (s) | 970 | 941 | 893 | |
| clk_out duty cycle under mismatch, smallest and largest (%) | 49.2, 56.6 | not run | not run | duty, 47 to 53 |
| Samples measured of 20, mean and sigma (%) | 20; 52.2, 1.74 | | | |
| CPU of the 20 duty samples (s) | 594 | | | |

Runs: the supply bench and the duty bench's 20 samples at tt in the run of .ci/run on a fresh clone of commit
b944730 (schematic bias and buffer on the extracted core with its units and fingers merged; the duty bench one
fixed-seed sample a run, the output path running from the extracted core). The supply bench splits the TIE edge by
edge into the tank's own error and the buffer's change of delay. The TIE misses the stretch goal of 1.5 ps at tt
and ss_hot. Sign-off runs the duty samples at tt only; at ss_hot and ff_cold the duty bench was last run before the
held-lock repair, on the oscillator's earlier swing, when it read 42.1 to 54.8% over 16 samples (four gave clk_out
no steady clock in the window) and 50.6 to 53.7% over 18 (two fell back on ngspice's pseudo-transient operating
point and failed the bench's rail check; runs duty/final_*). At tt clk_hs itself reads 49.4% on average with a
sigma of 1.69% over the samples, and the multiplexer adds 2.8% on average, so the duty row is missed
(signoff/pending).

### Amplitude detector (schematic; `bench/ampdet.py` by hand)

ampdet has two nfet followers on the tank that charge a hold node, a replica follower on a level held above the
tank's mean by a current taken from nbias, and a pfet sense amplifier that decides while ref_a is low, so amp_high
is steady at the logic's rising reference edge. The level's current is the sum of a copy of nbias's current, which
rises with temperature, and a gate voltage over a resistor, which falls with it.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Trip, differential peak swing (V) | 0.998 | 1.006 | 0.990 | 0.967 | 1.006 |
| Load on each tank node (fF) | 2.72 | 2.80 | 2.65 | 2.75 | 2.69 |
| Supply current (uA) | 24.3 | 26.3 | 26.4 | 19.0 | 29.3 |
| Reference edges until amp_high falls after a step to 10 mV under the trip | 2 | 3 | 2 | 3 | 2 |
| CPU (s) | 159 | 157 | 141 | 137 | 144 |

Runs ampdet/r4/*. Under mismatch at tt the trip is 0.979 V on average with a sigma of 42 mV over 16 samples
(0.913 to 1.044 V, run ampdet/r4/tt_mismatch), so 0.85 V plus three sigma is 0.977 V, which the trip misses at
ss_cold. On the oscillator's own tank the trip read about 5 to 10% above the bench's sine at tt (run
ampdet/r3/tt_oscillator, an earlier design), because the tank's upper peak is 0.46 to 0.50 of the differential
swing. ampdet is placed in pll_top with amp_high as a port for the logic, but the bias has no amplitude scale yet, so no
bench closes the logic's search through it (signoff/pending).

### Reference buffer and detector (schematic; `bench/bbpd.py` by hand)

The detector's retiming flop, on the falling reference edge, presents the decision to the logic half a period
after the sense amplifier decides.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Detector timing offset, fb against ref_a, fb and fbb edges together (ps) | 34.3 | 47.6 | 25.2 |
| Latch decision settled after the reference edge, 0.1 / 1 / 10 ps input (ps) | 509 / 448 / 398 | 690 / 604 / 524 | 384 / 334 / 300 |
| early settled after the falling reference edge (ps) | 581 | 752 | 464 |
| early steady before / after the logic's capture edge (ns) | 4.59 / 5.20 | 4.46 / 5.25 | 4.69 / 5.17 |
| ref_in to ref_a delay (ps) | 56.3 | 65.0 | 43.1 |
| ref_a delay sensitivity to VDDA (ps/V) | -14.2 | -14.9 | -11.2 |
| Offset sigma under mismatch, 16 samples at tt (ps) | 0.64 | | |

### Crossings of the ranges (schematic, by hand, shortest bench of each block)

The crossings are ss at -40 C and 1.71 V (ss_cold), ff at 125 C and 1.71 V (ff_hot), and ss and ff transistors with
the opposite passives (ss_low_passives at 125 C and 1.71 V, ff_high_passives at -40 C and 1.89 V). Benches take
them as `CORNER=name` by hand.

| Block and bench | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| Output buffer and divider chain (`div.py`) | stopped switching on the earlier swing (see below) | works, toggles to 5.0 GHz | fails: clk_fb reaches 1.30 V at 4.3 GHz | works, toggles to 5.0 GHz |
| Detector (`bbpd.py`), offset (ps) | 43.8 | 33.6 | 47.6 | 25.2 |
| Detector threshold (`threshold.py`) | works | works | works | works |
| Multiplexer (`mux.py --short`), short phases | 42 | 0 | 24 | run failed: a stopped channel came up enabled |
| Oscillator at the preset state (`osc.py --preset-only`, extracted core), swing (V) / tail (mA) | 0.794 / 5.86 | 1.017 / 7.41 | 1.317 / 10.07 | 0.625 / 4.48 |

Runs crossings/div_*, bbpd_*, mux_* and the threshold runs (the buffer before its supply mend), and s10/preset_*
(the oscillator as it is now). The detector, reference buffer and divider stage work at every crossing. The buffer,
the multiplexer and the oscillator's swing do not, and signoff/pending lists them. The buffer row was run before
the held-lock repair: at ss_cold the buffer stopped switching on the oscillator's swing of about 0.5 V then; on the
held swing it switches, and both supply rows fail there on clk_hs's rising edge.

### Logic (RTL)

| Figure | Value | Run |
|---|---|---|
| Verilator lint, -Wall | clean | `make lint` |
| Cells after mapping onto sky130_fd_sc_hd (tt), and their area | 3658, 31,934 um2 | `make lint` |
| Outputs unknown after reset and after a test load (Icarus) | 0 of 293 bits | `python3 bench/reset.py` |
| Logic bench: cases, and checks failed | 36, 0 | `bench/logic.py` (model, tt) in the run of .ci/run on a fresh clone of commit b944730 |
| Worst distance of the first divided edge after the last restart before lock from the detector's threshold (ps), restart_edge at most 156 | 318.3 (sweep_10) | same run |

The logic bench closes the logic's loops around the model at tt: the RTL through d_cosim, the model's divider,
detector, reference buffer and proportional window, an XSPICE oscillator with the coarse bands (the Verilog-A
oscillator is too slow for 32 runs of up to 31 us), and an XSPICE model of the multiplexer's enable flops. Every
lock from reset takes 9.25 to 12.13 us, and the bench took 404 s of CPU. Every check passes, among them the bands
near codes 2 and 29, 1 ns of restart latency, the tracking end and a drift through it, the COARSE override in lock,
the reference stopped in lock and in bypass (lock clears 4.04 periods after the last edge), two targets outside the
coarse range (cal_fail, no lock), every mode change, the mean pairs of each tracking step setting (1.625 to 2
pairs, exact over 96 periods), the slew term starting on the twelfth agreeing decision and ending on the first that
disagrees, with its 64-edge hold-off, the gear shift costing no phase, the amplitude search with its override and
at a relock, and a relock that starts its band search at mid tracking (relock_code). The amplitude search runs
against a model of ampdet whose trip the code crosses at a set value; no transistor run has closed it. The planted
fault tests/faults/logic_probe_compare.patch made the same bench fail 84 checks before the proportional path was
changed (run s6/logic/fault), and sign-off plants it in a copy in every run. The table's restart_edge figure is
read, as the row reads it, from the detector's threshold, which lies the detector's offset after the reference
edge, and the row holds it to half an oscillator cycle (156 ps). The oscillator's phase at each release is new and
the detector gives only a sign, so no preset rule with one-cycle steps meets half a cycle, whether the release is
synchronous to the oscillator or not; only a delay of the release finer than one cycle could. Three rules were
tried (doc/attempts/restart_edge/), and the restart_edge row is recorded out of reach in the limits and stays open.

### Registers

The register port is synchronous to the reference, so it needs the reference running.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | RW | [0] enable (reset 1), [1] bypass, [3:2] out_sel (3.2, 1.6, 0.8, 0.4 GHz), [4] relock (clears itself) |
| 1 | GEAR | RW | [1:0] tracking step, (13 + n) / 8 pairs; [3:2] tracking integral shift above 7; [5:4] acquisition integral shift above 5; [7:6] slew, 4n units (reset 0x5e: 1.875 pairs, integral shifts of 10 and 6, a slew of 4 units) |
| 2 | LOCKCFG | RW | [3:0] balance threshold, [7:4] window of 16 (n + 1) cycles (reset 0x03) |
| 3 | STATUS | RO, W1C | [0] lock, [1] lol (sticky), [2] cal_fail, [3] ref_lost (sticky), [4] gear, [7:5] state |
| 4 | COARSE | RW | [4:0] override value, reads the code in use, [5] override enable |
| 5 | TRACK | RO | integrator's integer part in the loop, the search code otherwise, saturated at 255 |
| 6 | PRESET | RO | calibrated divider preset |
| 7 | AMP | RW | [3:0] amplitude code, reads the code in use (reset 7), [4] override enable |

The state field reads 0 off or oscillator start, 1 band search, 2 restart calibration, 3 band choice and tracking
search, 4 acquisition gear, 5 tracking gear, 6 locked and 7 failed. The status pins are lol, cal_fail, ref_lost and
gear.

### Proportional window (schematic; `bench/propwin.py` by hand)

propwin opens its window when the fourth divider stage falls in the second half of the divided period, and closes it
when that stage rises again, so both edges pass the same gates. Inside the window each enabled pair follows the
detector's retimed decision: its centre-on line falls on a late decision and its centre-off line rises on an early
one. The bench drives the transistor buffer and divider chain from a 3.2 GHz input and the transistor reference
buffer and detector from a reference placed a few ps either side of the detector's threshold, so that the decision
changes every cycle, and steps prop_en through 1, 2, 4 and 0 pairs.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Window length (oscillator cycles) | 7.82 to 7.84 | 7.80 to 7.82 | 7.86 to 7.88 |
| Window opening after the divided edge (ns) | 7.55 | 7.57 | 7.54 |
| Window end after the clock edge that makes the next divided edge (ps) | 792 | 1048 | 618 |
| Decision settled before the window opens, 45% and 55% reference duty (ns) | 2.45, 1.43 | 2.29, 1.27 | 2.54, 1.53 |
| Runts, lines off their state, lines off centre outside the window | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CPU (s) | 199 | 185 | 192 |

Runs s8/propwin/tt, ss_hot and ff_cold. The window is 2 to 2.5% short of 8 cycles because the fourth stage's output
falls later after its clock than it rises, and its last 2 to 3.4 cycles move the divided edge after next
(doc/failures.rst).

### Closed loop on transistors

The closed loop with every analog block as transistors runs at about 25 s of CPU per simulated ns with all 256
tracking units drawn out (the search run of the first closed loop at tt, 36 ns), so settling from a phase step and
holding 32 cycles would take about 6 h a corner. Lock on transistors therefore takes the specification's two-run
form, as two benches of one script, bench/loop.py, that run side by side at every corner.

The settling run (bench `loop`) has the oscillator and divider behavioural (XSPICE), fitted at the corner from the
extracted oscillator's own decks, and the reference buffer, detector, proportional window and logic as in the
product. One fit serves the behavioural oscillator and the Verilog-A model. The run starts in the tracking gear with
lock asserted (the logic's test load) from the fitted code and the fraction that puts the oscillator at 3.2 GHz,
locks for 40 cycles, then delays the reference by 30 ps and runs 200 cycles more. Its largest step is 50 ps, and a
PWL source with a corner every 2 ps holds the step fine for 0.5 ns from each reference edge, where the detector
decides. The phase error is counted from the threshold that the run reads from its own decisions. The model's
settling from the same step gives the agreement.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Fitted codes, coarse and tracking | 12, 174 | 5, 123 | 23, 145 |
| Tracking unit and proportional half-unit at the fit (kHz) | 337.6, 83.7 | 360.1, 89.1 | 316.6, 79.8 |
| Detector threshold read from the run's decisions (ps) | -33.5 | -46.3 | -24.7 |
| Cycles to settle within 10 ps, and overshoot (ps) | 109, 1.7 | 104, 1.3 | 113, 1.1 |
| settle_hold_cycles, row at least 32 | 91 | 96 | 87 |
| Model: cycles to settle, and agreement_pct (row at most 20) | 113, 3.7 | 106, 1.9 | 113, 0.0 |
| CPU of the bench (s) | 628 | 638 | 608 |

Runs: the `loop` bench in the run of .ci/run on a fresh clone of commit b944730 (GEAR 0x5e, extracted core for the
fit, schematic refbuf, bbpd and propwin, model oscillator and divider). The settling is slower than the first
loop's 43 to 50 cycles, because the windowed step moves the edge about 0.23 ps a cycle (step_ps below).

The ten-cycle run (bench `whole`) has every block as transistors, with the extracted core's tracking units merged
outside a window of 20 units drawn one by one about the code (bench/oscillator.py). It first finds the detector's
threshold from a short run of the transistor reference buffer and detector alone, and reads the deck's own
frequency from a short probe. It then runs a warm-up with the logic's bank outputs and prop_en latched, reads the
deck's own frequency there, loads the start code and fraction that put the divided period on the reference period
through the logic's test load, and releases the loop with lock asserted in the tracking gear and the divided edge
15 ps early of that threshold. The divider is preset to 4, so fb is low while it is held and the detector decides
late on the release edge, whose fall 7 ns later retimes that decision into the proportional window of the period
before the loop's first divided edge. The loop's reference edges stay high for 55% of the period, the latest
retiming allowed. The run is paused a nanosecond before the first divided edge and the ngspice process forked; the
twin continues from exactly the same state with the decision into propwin held at late. The logic runs on in both
runs, whose decisions stay early, so step_ps, the mean change of the ten divided periods from the twin's, is the
correction that the decisions make through the window.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Deck's own frequency at the end of the warm-up (GHz), and the start code and fraction (of 4096) | 3.20090; 165, 0 | 3.20117; 115, 1042 | 3.20048; 138, 0 |
| start_period_error_ps, the twin's mean period, aimed within 0.3 ps | -0.726 | -1.345 | +0.043 |
| Phase error from the threshold at the first and the eleventh edge (ps) | 16.3, 21.3 | 16.4, 27.5 | 16.3, 13.4 |
| count_errors (lock_count rows, exactly 0) | 0 | 0 | 0 |
| Lock asserted at the eleven edges | 11 | 11 | 11 |
| step_ps (lock_sign rows, at least 0.2) | 0.226 | 0.240 | 0.241 |
| Model's step (ps), and agreement_pct (agreement_step, at most 20) | 0.249, 9.9 | 0.264, 10.2 | 0.237, 1.9 |
| CPU of the ten-cycle session and its twin, and of the bench (s) | 2515, 1001; 2802 | 1937, 750; 2193 | 3294, 1146; 3863 |

Runs: the whole bench in the run of .ci/run on a fresh clone of commit b944730 (GEAR 0x5e, extracted core,
schematic for the other blocks, model for the model's step). The start period error at tt and ss_hot is 2.4 and 4.5
times the aim, and the phase error there grows by 5 and 11 ps over the ten cycles; the start rule was not revisited
after the buffer's rework.

### Model and noise budget

The model bench (`bench/model.py`) fits the oscillator model at the corner to the extracted oscillator's own decks
(frequency against coarse bits, tracking and proportional codes, and VDDA pushing), measures the transistor
divider's restart latency and the detector's threshold at the corner, and runs the noise budget. It then runs
lock from reset, band search included, with 3.2 GHz placed at coarse codes near 2, mid-range and near 29 (the
fitted fixed capacitance is moved for each) and four starting phases of the oscillator each, and checks the
linearised bandwidths against the model's own response to a 1 MHz reference phase modulation of half the budget's
detector jitter in each gear, the mean of four seeded runs of up to 2,000 cycles. Both the lock runs and the responses carry the budget's detector jitter
on the reference edges as seeded random displacements, and each lock run stops 1 us after lock; a run that never
locks, or drops lock within that microsecond, fails the bench. The model's proportional window is XSPICE gates on
the model divider's fourth stage and fb. These runs use an event-driven oscillator (XSPICE d_osc with the Verilog-A
model's frequency law and parameters), because a lock run on the Verilog-A oscillator cost 123 to 205 s of CPU
against 6 to 11 s (tt, runs s6/model/before_tt and model_tt); over 1 us on one code sequence the two agreed to a
constant 0.50 ps and 0.09 ps/us (run s6/model/event_check). The Verilog-A oscillator runs the model's settling and
ten-cycle comparisons, and signoff/pending lists the difference.

| Figure (model fitted at the corner to the extracted core) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Fitted codes, coarse and tracking | 13, 131 | 5, 125 | 23, 153 |
| Tracking unit and proportional half-unit (kHz) | 322.7, 80.0 | 352.8, 86.1 | 300.7, 77.4 |
| Pushing, VDDA (MHz/V) | -0.44 | +6.51 | -13.77 |
| lock_us over 12 runs, all locked (row at most 15) | 11.17 | 11.69 | 12.77 |
| jitter_ps (row at most 2.5), and detector sigma (ps) | 0.344, 0.632 | 0.512, 0.737 | 0.989, 1.104 |
| bw_tracking_mhz (row 1.4 to 2.8), phase margin (degrees) | 2.687, 82.5 | 2.476, 82.5 | 1.489, 82.0 |
| bw_tracking above 1.4 and below 2.8 MHz (MHz) | 1.287, 0.113 | 1.076, 0.324 | 0.089, 1.311 |
| bw_acquisition_mhz (row at most 8) | 7.03 | 6.48 | 3.97 |
| Tracking gear, error at 1 MHz simulated and linearised | 0.465, 0.414 | 0.500, 0.445 | 0.654, 0.660 |
| bw_tracking_check_ratio and bw_acquisition_check_ratio (rows 0.667 to 1.5) | 0.873, 0.880 | 0.871, 0.690 | 1.014, 0.906 |
| CPU, two workers (s) | 927 | 930 | 984 |

Runs: the model bench in the run of .ci/run on a fresh clone of commit b944730, at GEAR 0x5e (1.875 pairs, integral
shifts of 10 and 6, a slew of 4 units); by hand on the extracted core (MODEL_WORKERS=2, runs integ/model3_*) it
gave the same figures. At ff_cold the held swing of 1.07 V at the preset state (run s10/osc_ff_cold) lies past the
frequency's peak against swing, so the fit's pushing is negative and large, the bias's flicker reaches the phase 20
times stronger than before the repair (runs integ/noise_ff_cold and noise_old_ff_cold, model fit) and raises the
detector's sigma to 1.10 ps, and bw_tracking keeps 0.09 MHz above its row; at 1.75 pairs it read 1.34 MHz (run
integ/model_ff_cold; doc/failures.rst). At ss_hot the acquisition check keeps 3% of margin.

The noise budget (model/budget.py, with the linearised loop in model/linear_loop.py and the oscillator's phase
noise in model/phase_noise.py) adds the oscillator's phase noise, from 20 charge kicks in one transient of the
transistor oscillator (impulse sensitivity) and .noise at 12 bias points of the cycle, the dither of the windowed
proportional step and of the step modulator, the tracking step through the integral modulator, supply pushing
through the oscillator and the output buffer, and the reference's own noise. The linearised loop is G(z) = z^-1 /
(1 - z^-1) (a + b z^-1 / (1 - z^-1)), with a the enabled pairs times 8 kprop / f0^2 and b the integral step, at the
detector gain sqrt(2/pi)/sigma, and sigma is solved so that the loop at that gain gives it. The oscillator decks
are the extracted core with both banks merged into binary groups. Every input is simulated at the corner except the
decision dither's variance (1 - 2/pi) and the modulators' residues, which are hand-derived, the VDDA noise density,
assumed at 1 uV/rtHz flat, the reference's phase noise floor, assumed at -150 dBc/Hz flat, and GEAR, which is read
from the RTL's reset value (0x5e). `python3 bench/noise.py` prints how far the floor may move before a bandwidth
row or the jitter row fails. It was last run by hand before the held-lock repair, at GEAR 0x58 with the old
tracking unit, when the floor could rise 6.2, 2.8 and 5.6 dB and fall 2.3 and 2.1 dB at tt and ff_cold (runs
s8/noise/tt, ss_hot and ff_cold); with bw_tracking now close to its row at ff_cold (table above), the floor there
has little room to fall. The bandwidth rows rest on that assumption, and the datasheet must state the reference's
noise. Before the repair the detector's jitter at tt was mostly the assumed reference floor (0.52 of 0.63 ps) and
at ss_hot the bias's flicker.

The tail gate is filtered at 101 kHz (a 331 kohm xhigh_po resistor and a 3.2 pF MIM capacitor, with a timed bypass
for start-up). Before the held-lock repair, noise decks read at 1 MHz gave the oscillator's phase noise there as
-124.8 against -115.4 dBc/Hz before the filter at tt, and -116.8 against -97.1 dBc/Hz at ss_hot (runs
s8/tail/hand_*, extracted). The budget reads its flicker term at 100 kHz, on the filter's pole, and shows less of
it (doc/failures.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and pll_top.sp joining them |
| rtl/ | pll_ctrl.sv and its d_cosim wrapper |
| model/ | the behavioural model: Verilog-A oscillator, XSPICE divider, detector, reference buffer and multiplexer, the fit, the block measurements and the noise budget |
| bench/ | the benches (osc, loop with whole, model, logic, div, bbpd, mux, noise, outbuf, ampdet, supply, duty, tank) and their shared and measurement code |
| layout/ | the gdstk script that draws the oscillator core |
| mk/ | make fragments for the logic, the model and the layout |
| scripts/ | the sizing tables, the layout plot and the bandwidth sweep of the linearised loop |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design review table and the design failures |
| tests/ | pytest tests of the measurement code, the logic bench's cases and the planted faults |
