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
signoff/pending. `.ci/run` installs what it uses and runs `make test`.

## Results

Every figure below is from a simulation of the schematic (no layout exists yet) or of the behavioural model, as
the source column says. "By hand" runs are the named script at the named corner, run outside sign-off.

RESULTS_TABLE

## Closed loop on transistors

The closed loop with every analog block as transistors is too slow to run to settling in CI.
CPU_PARAGRAPH

The loop bench therefore runs the two-run form of the specification at every corner. The first run settles the
loop from preset codes with a 30 ps phase error in the tracking gear, with the oscillator and divider
behavioural, the oscillator fitted at that corner from its own bench (frequency, tracking and proportional
gains), and the reference buffer, detector and logic as in the product. The second run is ten reference cycles
on transistors alone, started 8 ps from lock, and shows the divider's count and the sign of the correction. Its
figures carry their run's name (`settle_*`, `whole_*`), so the lock rows, whose figure is the hold count of a
closed loop on transistors alone, stay open.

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
