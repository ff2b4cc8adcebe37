.subckt bias en amp0 amp1 amp2 amp3 settle_n pbias nbias vdda vss

* ENABLE BUFFERS
xen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_bp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)
xen_an en_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_ap en_a en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)

* CODE BUFFERS
* The amplitude code and settle_n come from the logic on VDDD and are restored on VDDA.
xamp0_bn amp0_b amp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xamp0_bp amp0_b amp0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)
xamp0_an amp0_a amp0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xamp0_ap amp0_a amp0_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)
xamp1_bn amp1_b amp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xamp1_bp amp1_b amp1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0
xamp1_an amp1_a amp1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xamp1_ap amp1_a amp1_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0
xamp2_bn amp2_b amp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xamp2_bp amp2_b amp2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0
xamp2_an amp2_a amp2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xamp2_ap amp2_a amp2_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0
xamp3_bn amp3_b amp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xamp3_bp amp3_b amp3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0
xamp3_an amp3_a amp3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xamp3_ap amp3_a amp3_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0
xsettle_bn settle_b settle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xsettle_bp settle_b settle_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0
xsettle_an settle_a settle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as amp0
xsettle_ap settle_a settle_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as amp0

* CORE
* The devices sit in weak inversion, where the current is n VT ln 4 / R and rises as the absolute temperature.
* The n+ diffusion resistor rises at +1400 ppm/K, which leaves the tail rising 1.34 times from -40 to 125 C at ss
* and 1.23 times from ff_cold to ff_hot, against the tank's loss: the swing at one code rises 19% at ss and 4% at
* ff (osc bench). In weak inversion the current does not follow the mobility, so ss and ff differ by under 10%,
* and the resistor's corner is most of the spread.
xn_ref ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.4 uA/um, vgs 0.64, weak inversion
xn_wide pcore ncore rsrc vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ K = 4 against n_ref
xr_src rsrc vss vss sky130_fd_pr__res_generic_nd w=1 l=46 $ 5.5 kohm at 120 ohm/sq sets 10 uA at tt, 1 um wide against the active CD's corners
xp_diode pcore pcore vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.1 uA/um, vsg 1.18, table pfet L=1
xp_copy ncore pcore vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches p_diode

* START-UP
* The probe pulls the core out of its zero-current state and lets go once the core carries a tenth of
* its current. With a sense device of 1 um the probe stayed on at ss_cold and held the tail at a fifth
* of its current, a second operating point that the solver can land on.
xs_load start en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA pull-up, long L
xs_sense start ncore vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7x n_ref's W/L at little drain area, beats s_load below a tenth of the core current
xs_kick pcore start ncore vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ injects until ncore is up

* SCALE GATE LINE
* The scale's gates hang on a diode of their own, fed from the core's mirror, rather than on ncore. Switching
* a branch kicks its gates through the drain, and on ncore the core took over 100 ns to recover, so a step
* released after 60 ns was left 3% off and crept back through the filter (settle runs).
xp_line line pcore vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4x p_copy, 44 uA
xn_line line line vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units, so a unit below carries n_ref's current

* TAIL REFERENCE
* Ten units always on and a binary scale of 1, 2, 4 and 8 units, so a code step is 10% at code 0 and 4% at
* code 15. Each unit copies n_line's, and each branch has a switch scaled to its current, so every branch sees
* the same drain voltage.
xn_base base line vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 units of n_ref
xs_base tail_ref vdda base vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, 0.5 um a unit as the switches
xn_amp0 drain0 line vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit
xs_amp0 tail_ref amp0_a drain0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit, under 20 mV at ss
xn_amp1 drain1 line vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units
xs_amp1 tail_ref amp1_a drain1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a unit
xn_amp2 drain2 line vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units
xs_amp2 tail_ref amp2_a drain2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a unit
xn_amp3 drain3 line vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units
xs_amp3 tail_ref amp3_a drain3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um a unit
xp_tail tail_ref tail_ref vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 m=7 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ tail is 50x, 0.5 mA a unit at tt, 11 uA/um at code 5

* TAIL GATE FILTER
* The core's flicker noise, mirrored onto the tail gate, sets the phase noise at 1 MHz. A pole at 100 kHz
* takes it 20 dB down there. The capacitor returns to vdda, the tail's own source.
xr_filter pbias tail_ref vss sky130_fd_pr__res_xhigh_po w=0.69 l=105 $ 331 kohm, with 4.7 pF (this and the tail gate) a pole at 101 kHz
* The capacitor is a MIM capacitor, linear in its voltage. With a pfet gate capacitor of the same value
* (w=10 l=2 m=24) some oscillator decks stopped on "timestep too small" in their first femtoseconds.
xc_filter pbias vdda sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF at 2 fF/um2, linear

* FILTER BYPASS
* Through the resistor alone the tail would come within 1% of its current only after about 9 us.
* A transmission gate shorts the resistor from enable until a timer, charged from the core's mirror once the
* core runs, reaches the gate's threshold, and again while settle_n is low, so an amplitude step settles in
* tens of ns. Otherwise it stays off, so the core's noise sees the filter only.
xb_n tail_ref bypass pbias vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ conducts at the final level, 0.45 kohm at tt, so a step at ss_hot is within 1% in 60 ns
xb_p tail_ref bypass_b pbias vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ conducts near vdda, at the start
xt_charge timer pcore vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1/48 of p_diode's W/L
xt_cap vss timer vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.23 pF, ends the bypass about 0.2 us after the core starts
xt_nt bypass timer hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND stack, twice the minimum
xt_ns hold settle_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND stack, twice the minimum
xt_pt bypass timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the table inverter's pfet
xt_ps bypass settle_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the table inverter's pfet
xt_bn bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xt_bp bypass_b bypass vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)

* BUFFER REFERENCE
* nbias sits near 1.35 V, where a 1 um / 0.5 um nfet in saturation carries about 100 uA.
xp_buf nbias pcore vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 10x p_diode, 110 uA
xn_buf nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the buffer's unit device, 1 um / 0.5 um

* POWER-DOWN
xd_core ncore en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds ncore low
xd_line line en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the scale's gates low
xd_start start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps s_kick off
xd_pcore pcore en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds pcore high
xd_pbias pbias en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds pbias high, long L for little leakage through the filter resistor
xd_timer timer en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, empties the timer, so the bypass is on at the next enable
xd_nbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds nbias low

* WIRE LOADS
c_pbias pbias vss 20f $ estimate, 200 um line to the oscillator
c_nbias nbias vss 20f $ estimate, 200 um line to the buffer

.ends bias
