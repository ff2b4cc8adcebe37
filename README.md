# russet-gear

russet-gear is a 3.2 GHz bang-bang digital PLL for a SKY130 system on chip, meant as the chip's general
clock generator. An NMOS cross-coupled LC oscillator is divided by 32 in five TSPC stages, a sense-amplifier
detector compares the divided clock with the 100 MHz reference, and a proportional-integral filter in
SystemVerilog sets a unary tracking bank of switched MOS capacitors. A 5-bit MIM bank sets the band. The filter
runs in two gears: the acquisition gear is about four times wider than the tracking gear, and the integrator is
never rescaled at the shift, so the shift costs no phase. Post-dividers and a glitch-free multiplexer give 3.2,
1.6, 0.8 or 0.4 GHz, or the reference in bypass.

```
 ref_in --50 ohm--> refbuf --ref_a--> bbpd <--fb/fbb-- div2 x5 <--clk_fb--+
                      |                | early                           |
                      | ref_d          v                                 |
                      +----------> pll_ctrl (RTL, 100 MHz, VDDD)         |
                      |                | coarse[4:0] track[255:0] prop[7:0]
                      |                v                                 |
                      |   coil --- vco (pair, tail, banks) --> outbuf ---+
                      |             ^ pbias                       | clk_hs
                      |            bias                           v
                      +----------------------------> outmux <-- postdiv /2 /4 /8
                                                        |
                                                     clk_out
```

This is a first cut. Every analog block exists as a hand-written SPICE subcircuit on the kit's devices, and the
loop logic exists in RTL. The sequencer, band search, registers, the model, the noise budget, the layout and the
datasheet are not built yet; signoff/pending lists every part and row that is open.

## Use

Two commands set everything up and run:

| Command | What it does |
|---|---|
| `make loop` | builds the logic for ngspice (Verilator through vlnggen) and runs the closed-loop bench at tt (`CORNER=ss_hot` or `ff_cold` for the others) |
| `make test` | the tests: pytest on the measurement code, then `signoff run` on every configuration in signoff/ |

`make tables` writes the gm/ID and inverter delay tables under build/tables, from which the first-cut sizes were
read. `make osc` runs the oscillator bench at one corner, and `make lint` checks and synthesises the logic.
`bench/loop.py --transistor detector refbuf` (or `all`) runs the closed loop by hand with those blocks as
transistors and the others behavioural.

The tools needed are ngspice 45 with XSPICE, Verilator, Yosys with read_slang, Python 3.11 with NumPy and
pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff`
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending. `.ci/run` installs what it uses and runs `make test`. Its last run on a fresh clone, on 8 cores
shared with other simulations, took 47 minutes and ended in `SIGNOFF OPEN` with the three oscillator range rows
met at every corner.

## Results

Every figure below is from a simulation of the schematic (no layout exists yet) or of the behavioural model, as
the source column says. "By hand" runs are the named script at the named corner, run outside sign-off.

### Oscillator (schematic; `bench/osc.py` by hand at each corner with the final netlist)

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Lowest frequency over all codes (GHz) | 2.887 | 2.715 | 3.077 | osc_low, at most 3.12 |
| Highest frequency over all codes (GHz) | 3.531 | 3.344 | 3.734 | osc_high, at least 3.28 |
| Smallest overlap of adjacent bands (band) | 0.560 | 0.528 | 0.593 | osc_overlap, at least 0.3334 |
| Frequency at coarse 16, track 128, prop 4 (GHz) | 3.157 | 2.976 | 3.353 | |
| Differential swing, peak (V) | 0.941 | 0.925 | 0.968 | |
| Tail current (mA) | 6.78 | 8.05 | 6.08 | |
| Tracking unit (kHz) | 170.3 | 156.1 | 185.4 | |
| Proportional half-unit (kHz) | 85.3 | 79.3 | 92.7 | |
| Coarse step near code 16 (MHz) | 19.1 | 18.7 | 19.4 | |
| Largest voltage across a device on the tank (V) | 1.69 | 1.55 | 1.83 | |

The `osc` bench of the last CI run on a fresh clone met the three range rows at every corner with the netlist
before the coarse plates' rest level was raised to 0.2 V (tt 2.887 to 3.525 GHz, overlap 0.570). The oscillator
draws 12.2 mW and the bias 0.26 mW at tt (by hand, `build/run/vco` decks).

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

The duty cycle at ss_hot and the supply sensitivity at tt and ff_cold (budget 25 ps/V) are open, and the duty and
supply rows are not measured yet.

### Reference buffer and detector (schematic; `bench/bbpd.py` by hand)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Detector timing offset, fb against ref_a (ps) | 33.9 | 47.0 | 24.8 |
| Decision settled after the reference edge, 1 ps input (ps) | 578 | 797 | 425 |
| ref_in to ref_a delay (ps) | 54.9 | 63.5 | 41.9 |
| ref_a delay sensitivity to VDDA (ps/V) | -13.3 | -13.9 | -10.5 |
| Offset sigma under mismatch, 16 samples at tt (ps) | 0.79 | | |

### Logic (RTL)

| Figure | Value | Run |
|---|---|---|
| Verilator lint, -Wall | clean | `make lint` |
| Generic cells after Yosys synthesis | 2330 | `make lint` |

### Closed loop

| Figure | Value | Source and run |
|---|---|---|
| Tracking gear, 30 ps start, locked: within 10 ps from cycle | 46 | model, all blocks behavioural, `bench/loop.py --transistor` (none), tt, 120 cycles |
| Same run: cycles held within 10 ps with lock at the end | 74 of 120 | same run |
| Acquisition gear, 30 ps start, unlocked: lock asserted at cycle | 113 | model, `bench/loop.py --transistor --gear acquisition --unlocked --cycles 150`, tt |
| Same run: limit cycle after the gear shift (ps, peak) | 0.5 | same run |
| Oscillator fit at the corner: coarse code, tracking code, frequency (GHz) | 13, 181, 3.19994 | schematic, osc decks of the loop bench's fit, tt |
| Fitted tracking unit and proportional half-unit (kHz) | 177.2, 88.6 | same fit |
| Settling run: detector threshold, as ref_a minus fb crossing (ps) | -32.4 | model oscillator and divider with transistor refbuf and bbpd, the `loop` bench of `signoff run` (200 cycles), tt |
| Same run: start, measured from the threshold (ps) | 62.4 | same run |
| Same run: threshold crossed at cycle, then overshoot (ps) | 79, 22.3 | same run |
| Same run: error from the threshold at the end, and cycles held within 10 ps (ps, cycles) | -11.1, 0 of 200 | same run |
| Settling run at ss_hot: threshold, start from it (ps), cycles held | -46.0, 76.0, 0 of 200 | same bench, ss_hot |
| Whole transistor deck, CPU per simulated ns with the divider running | 25 s | schematic, search run of `make loop-whole`, tt |

The settling run with the transistor detector does not settle in 200 cycles. Its detector decides 32 ps away from
the mid-supply crossing of its inputs at tt, so a start 30 ps from the crossing is 62 ps from lock, and after the long
one-sided slew the tracking gear's integrator carries the phase 23 ps past the threshold and back only slowly.
The behavioural loop, whose detector has no offset, settles from 30 ps in 46 cycles. The bench must start the
step from the detector's own threshold; this is open and listed.

## Closed loop on transistors

The closed loop with every analog block as transistors is too slow to run to settling in CI. Its first run at
tt (the search run of `make loop-whole`, 36 ns of simulated time with the divider running) took 904 s of CPU,
about 25 s per simulated ns on one thread, with the time step held at 4 ps. Most of its 1,400 devices are the
tracking bank's 256 units. Settling from a 30 ps error and holding for 32 cycles needs about 0.9 us, so one corner
would take about 6 h, beyond CI's two hours and far beyond the 30 minutes a corner that the plan allowed.

The loop bench in CI therefore runs the first of the specification's two runs at every corner. It settles the
loop from preset codes with a 30 ps phase error in the tracking gear, with the oscillator and divider
behavioural, the oscillator fitted at that corner from its own decks (frequency, tracking and proportional
gains), and the reference buffer, detector and logic as in the product. The second run, ten reference cycles on
transistors alone started 8 ps from lock to show the divider's count and the sign of the correction, is
`make loop-whole`. It takes about 70 minutes of CPU a corner, and no run of it has finished yet. The settling
run's figures carry its name (`settle_*`), so the lock rows, whose figure is the hold count of a closed loop on
transistors alone, stay open.

The logic starts these runs locked in the tracking gear, the state in which the product meets a reference phase
step. Lock from reset with the gear shift has been run on the behavioural loop only (see the table).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and pll_top.sp joining them |
| rtl/ | pll_ctrl.sv and its d_cosim wrapper |
| bench/ | the benches (osc, loop, div, bbpd, mux) and their shared code; behav/ holds the behavioural blocks |
| scripts/ | the sizing tables |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design review table and the design failures |
| tests/ | pytest tests of the measurement code |
