.subckt bias en pbias nbias vdda vss

* ENABLE BUFFERS
xen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_bp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)
xen_an en_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_ap en_a en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)

* CORE
* The current is 2 (1 - 1/sqrt(4))^2 / (k' (W/L) R^2), about 11 uA at tt with 9.1 kohm. Near weak inversion on
* the flat xhigh_po it rises about 1.7 times from -40 to 125 C. nbias follows it, and so does half of the tail reference.
xn_ref ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.5 uA/um, vgs 0.79, gm/ID 9, table nfet L=1
xn_wide pcore ncore rsrc vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4 against n_ref, weak inversion edge
xr_src rsrc vss vss sky130_fd_pr__res_xhigh_po w=1 l=4.3 $ 9.1 kohm sets 11 uA, 2 kohm/sq
xp_diode pcore pcore vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.1 uA/um, vsg 1.18, table pfet L=1
xp_copy ncore pcore vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches p_diode

* START-UP
* The probe pulls the core out of its zero-current state and lets go once the core carries a tenth of
* its current. With a sense device of 1 um the probe stayed on at ss_cold and held the tail at a fifth
* of its current, a second operating point that the solver can land on.
xs_load start en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA pull-up, long L
xs_sense start ncore vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x n_ref's density, beats s_load at a tenth of the core current
* The kick pulls pcore to ground. Into ncore it was throttled by s_sense itself, and at ss_cold the core
* took 0.5 us to start, after which the bypass ended before pbias had settled (settle runs).
xs_kick pcore start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls pcore down until ncore is up

* FALLING CURRENT
* The tank loses more hot, so a constant swing needs the tail to rise only about 1.1 to 1.3 times over the range,
* and with the core's current alone it rose twice. Half of the tail reference is therefore a falling current,
* an lvt pfet's vsg over xhigh_po. On the core's resistor type the resistor's corner leaves the split alone, and
* the vsg is higher at ss than at ff, which makes the law flatter at ss, where the tank needs it. A core resistor
* with a rising coefficient would have taken nbias along.
xn_seed gate_ref ncore vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about half of n_ref, 4.8 uA at tt
xp_vgs gate_ref vsg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, vsg 0.40 V at tt falling 1.5 mV/K, short so its gate leaves the loop's second pole high
xp_follow ctat gate_ref vsg vsg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10.5 uA at tt, own well on its source, so the body effect leaves it 0.4 V of drain at ss_cold
xr_vsg vdda vsg vss sky130_fd_pr__res_xhigh_po w=1 l=18 $ 38 kohm, 10.5 uA at tt, 13.3 at -40 C and 6.9 at 125 C
xc_vsg gate_ref vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, a small step settles without overshoot at tt, ss_cold and ff_hot
xn_ctat ctat ctat vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.3 uA/um, vgs 0.67, so p_follow keeps its drain at ss_cold

* TAIL REFERENCE
* 124 uA at tt, half rising and half falling. From -40 to 125 C the tail rises 1.10 times at tt, 1.06 at ss with
* high passives and 1.16 at ff with low passives, and the swing at one code stays within 3%. With 88 uA pbias
* was still 2 mV off when the bypass ended at ss_cold, once the core started at once (settle runs).
xn_tail tail_ref ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6x n_ref, the rising half
xn_fall tail_ref ctat vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6x n_ctat, the falling half
xp_tail tail_ref tail_ref vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 m=6 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 9.4 uA/um, vsg 1.23, gm/gds 50, table pfet L=0.35, slews the filtered tail gate in about 50 ns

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
* core runs, reaches the inverter's threshold. It then stays off, so the core's noise sees the filter only.
xb_n tail_ref bypass pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts at the final level, 1.3 kohm
xb_p tail_ref timer pbias vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts near vdda, at the start
xt_charge timer pcore vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1/48 of p_diode's W/L
xt_cap vss timer vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.23 pF, ends the bypass about 0.2 us after the core starts
xt_n bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xt_p bypass timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)

* BUFFER REFERENCE
* nbias sits near 1.35 V, where a 1 um / 0.5 um nfet in saturation carries about 100 uA.
xp_buf nbias pcore vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 10x p_diode, 110 uA
xn_buf nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the buffer's unit device, 1 um / 0.5 um

* POWER-DOWN
xd_core ncore en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds ncore low
xd_start start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps s_kick off
xd_pcore pcore en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds pcore high
xd_pbias pbias en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds pbias high, long L for little leakage through the filter resistor
xd_timer timer en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, empties the timer, so the bypass is on at the next enable
xd_nbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds nbias low
xd_gate gate_ref en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds p_follow off
xd_ctat ctat en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds n_fall off against p_follow's leakage

* WIRE LOADS
c_pbias pbias vss 20f $ estimate, 200 um line to the oscillator
c_nbias nbias vss 20f $ estimate, 200 um line to the buffer

.ends bias
