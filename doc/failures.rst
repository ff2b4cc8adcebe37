Design failures
===============

Each entry is a design or bench failure met while building the blocks and the loop, with its cause
and fix. Entries are grouped by block, in the order they were met.

Loop logic and cosimulation
---------------------------

- A ``dac_bridge`` with 200 or more ports crashed ngspice (``realloc -2147483648``). The control
  lines are bridged in groups of 32.
- vlnggen names the library ``.so`` for a ``.sv`` source and exits with status 0 after a failed
  compile. The Makefile renames the library and checks both its presence and Verilator's port
  order, which vlnggen sorts by width. Ports wider than 32 bits come out wrong in its shim, so the
  outputs are one status word and eight 32-bit words of tracking code.
- The cosimulation wrapper first had LOCKCFG at 0, a balance threshold of zero, and lock came at
  cycle 113 in the acquisition gear. The default threshold is now 3.
- Verilator warned of ``rst_n`` used both as an asynchronous reset and as data. The presets load on
  flops held by the reset.
- With the automatic gear shift added, the behavioural loop started in the acquisition gear shifted
  on the window in which the phase slewed through zero (5 early and 11 late decisions, within the
  threshold of 3). The integrator still held the acquisition gear's frequency offset, and the phase
  then drifted to -24 ps for over 100 cycles in the tracking gear. A balanced window now also needs
  the detector to change sides at least once every eight cycles. The same run then shifts near
  cycle 80, locks at cycle 113 and settles to a 0.5 ps limit cycle.

Behavioural loop bench
----------------------

- Analog bridges between behavioural blocks cost several picoseconds of timing error, because
  ramp-end breakpoints were missed and each ``adc_bridge`` snaps an edge to the time step.
  Behavioural blocks now connect digitally and edge times are read exactly with ``eprint``.
- The 200 ps reference edge into an ``adc_bridge`` jittered by up to one time step. The reference
  source has a corner at each edge's midpoint.
- Reference edge times written with 7 digits were rounded to 1 ps at microseconds. They are written
  with 12 digits.
- A transistor block feeding the behavioural detector through an ``adc_bridge`` offset the loop by
  5 ps at a 20 ps step. Mixed runs use a 2 ps maximum step.

Output buffer and divider
-------------------------

- The gate-bias divider of the buffer's input pair was written upside down and held the gates at
  0.36 V, so the input stage carried no signal. The ratio was corrected.
- A single converter inverter behind a 0.5 V input swing could not drive 50 fF. A gain stage was
  added.
- The divider's cross-coupled keeper latched and dropped cycles at 0.84 um and 0.5 um. It stays at
  0.42 um.
- A self-biased CMOS buffer moved its delay by -150 ps/V at 20 MHz of supply ripple. The split-gate
  converter with bias nodes held to vdda or vss brought this to about -35 ps/V at tt, still above
  the 25 ps/V budget (see the README).
- At ss_hot and 4.3 GHz, clk_fb swung only 0.4 to 1.7 V and the divider's clock gate never fell. A
  restoring inverter was added on clk_fb. clk_hs at ss_hot still has a 61% duty cycle.
- The divider bench first ordered edges wrongly and drove one PWL edge the wrong way. Both were
  fixed in the bench.
